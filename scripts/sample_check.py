#!/usr/bin/env python3
"""Bad samples of the whole circuit from its event dump"""
import argparse
import os
import sys

STATES = 14
TAPS = 7
# The logic reports the advance over (t[n-1], t[n]] after the falling edge that follows t[n+1]
LATENCY = 1


class DumpError(Exception):
    pass


def read_vcd(path):
    """Signal name to list of (time_ps, value) from a VCD of one-bit wires"""
    if not os.path.exists(path):
        raise DumpError(f"{path}: no such dump")
    codes = {}
    changes = {}
    scale = None
    time = None
    last_time = 0
    in_definitions = True
    with open(path) as dump:
        for number, line in enumerate(dump, 1):
            word = line.strip()
            if not word:
                continue
            if in_definitions:
                if word.startswith("$timescale"):
                    scale = timescale_ps(word, path, number)
                elif word.startswith("$var"):
                    parts = word.split()
                    if len(parts) < 6 or parts[2] != "1":
                        raise DumpError(f"{path}:{number}: unreadable $var line")
                    codes[parts[3]] = parts[4].lower()
                    changes[parts[4].lower()] = []
                elif word.startswith("$enddefinitions"):
                    in_definitions = False
                continue
            if word.startswith("#"):
                if scale is None:
                    raise DumpError(f"{path}: no $timescale line")
                try:
                    time = int(word[1:]) * scale
                except ValueError:
                    raise DumpError(f"{path}:{number}: bad time stamp") from None
                if time < last_time:
                    raise DumpError(f"{path}:{number}: time runs backwards")
                last_time = time
            elif word.startswith("$"):
                continue
            elif word[0] in "01xzXZ" and word[1:] in codes:
                value = {"0": 0, "1": 1}.get(word[0])
                changes[codes[word[1:]]].append((time if time is not None else 0, value))
            else:
                raise DumpError(f"{path}:{number}: unparsed line {word!r}")
    if in_definitions:
        raise DumpError(f"{path}: no $enddefinitions, the dump is cut short")
    return changes, last_time


UNITS_PS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


def timescale_ps(line, path, number):
    """One time unit of the dump in picoseconds"""
    words = line.replace("$timescale", "").replace("$end", "").split()
    text = "".join(words)
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    unit = text[len(digits):]
    if digits not in ("1", "10", "100") or unit not in UNITS_PS:
        raise DumpError(f"{path}:{number}: unreadable $timescale")
    return int(digits) * UNITS_PS[unit]


def value_at(history, time_ps):
    """Last value of a signal at or before a time"""
    value = None
    for when, level in history:
        if when > time_ps:
            break
        value = level
    return value


def rising_edges(history):
    edges = []
    previous = None
    for when, level in history:
        if previous == 0 and level == 1:
            edges.append(when)
        previous = level
    return edges


def ring_edges(changes, prefix):
    """Time-ordered tap transitions of one ring: (time_ps, tap)"""
    edges = []
    for tap in range(TAPS):
        name = f"{prefix}{tap}"
        if name not in changes:
            raise DumpError(f"tap {name} is missing from the dump")
        previous = None
        for when, level in changes[name]:
            if previous is not None and level is not None and level != previous:
                edges.append((when, tap))
            previous = level
    edges.sort()
    return edges


def advances(edges, instants):
    """Edges counted between sampling instants; None where the ring broke its tap order"""
    result = []
    index = 0
    last_tap = None
    for start, end in zip(instants[:-1], instants[1:]):
        while index < len(edges) and edges[index][0] <= start:
            last_tap = edges[index][1]
            index += 1
        count = 0
        ordered = True
        while index < len(edges) and edges[index][0] <= end:
            tap = edges[index][1]
            if last_tap is not None and tap != (last_tap + 1) % TAPS:
                ordered = False
            last_tap = tap
            count += 1
            index += 1
        result.append(count if ordered else None)
    return result


def code_value(changes, prefix, time_ps):
    value = 0
    for bit in range(3, -1, -1):
        name = f"{prefix}{bit}"
        if name not in changes:
            raise DumpError(f"code bit {name} is missing from the dump")
        level = value_at(changes[name], time_ps)
        if level is None:
            return None
        value = 2 * value + level
    return value


def in_ranges(time_ps, ranges):
    return any(start * 1000 <= time_ps <= end * 1000 for start, end in ranges)


def judge(changes, end_ps, from_ns, period_ns, clock="ck", positive=(), negative=()):
    if clock not in changes:
        raise DumpError(f"clock {clock} is missing from the dump")
    instants = [t for t in rising_edges(changes[clock]) if t >= from_ns * 1000 - period_ns * 1000 * (LATENCY + 2)]
    period_ps = period_ns * 1000
    report = {"samples": 0, "bad_samples": 0}
    codes = {}
    for ring, taps, code in (("p", "tp", "code_p"), ("n", "tn", "code_n")):
        edges = ring_edges(changes, taps)
        counted = advances(edges, instants)
        bad = 0
        judged = 0
        for n in range(1, len(instants) - LATENCY - 1):
            if instants[n] < from_ns * 1000:
                continue
            read_at = instants[n + LATENCY] + 0.75 * period_ps
            if read_at > end_ps:
                break
            advance = counted[n - 1]
            value = code_value(changes, code, read_at)
            judged += 1
            codes.setdefault(n, {})[ring] = value
            if advance is None or value is None or abs(value - advance) >= 2:
                bad += 1
        if judged and len(edges) > 1:
            span = (edges[-1][0] - edges[0][0]) * 1e-12
            report[f"f{ring}_mhz"] = (len(edges) - 1) / STATES / span / 1e6
        else:
            report[f"f{ring}_mhz"] = 0.0
        report[f"bad_{ring}"] = bad
        report["bad_samples"] += bad
        report["samples"] = judged

    # Check the sign of code_p - code_n where the input's sign is known
    wrong = 0
    for n, pair in codes.items():
        if pair.get("p") is None or pair.get("n") is None:
            continue
        difference = pair["p"] - pair["n"]
        if in_ranges(instants[n], positive) and difference <= 0:
            wrong += 1
        if in_ranges(instants[n], negative) and difference >= 0:
            wrong += 1
    report["sign_errors"] = wrong
    report["bad_samples"] += wrong
    return report


def parse_ranges(words):
    ranges = []
    for word in words or []:
        start, _, end = word.partition(":")
        ranges.append((float(start), float(end)))
    return ranges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dump", help="VCD written by the bench (eprvcd)")
    parser.add_argument("--from-ns", type=float, required=True, help="first sample judged")
    parser.add_argument("--to-ns", type=float, required=True, help="end of the run")
    parser.add_argument("--period-ns", type=float, default=25.0)
    parser.add_argument("--min-samples", type=int, required=True)
    parser.add_argument("--positive-ns", nargs="*", help="START:END ranges of positive input")
    parser.add_argument("--negative-ns", nargs="*", help="START:END ranges of negative input")
    args = parser.parse_args(argv)
    path = args.dump
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    print(f"sample_check: reading {path}", flush=True)
    try:
        changes, last = read_vcd(path)
        if last < args.to_ns * 1000 - 2 * args.period_ns * 1000:
            raise DumpError(f"dump ends at {last / 1000:.1f} ns, before {args.to_ns:.1f} ns")
        report = judge(changes, last, args.from_ns, args.period_ns,
                       positive=parse_ranges(args.positive_ns), negative=parse_ranges(args.negative_ns))
    except DumpError as error:
        print(f"sample_check: error: {error}", file=sys.stderr)
        return 2
    if report["samples"] < args.min_samples:
        print(f"sample_check: error: {report['samples']} samples judged, {args.min_samples} needed", file=sys.stderr)
        return 2
    for name in ("samples", "bad_p", "bad_n", "sign_errors", "fp_mhz", "fn_mhz", "bad_samples"):
        value = report[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
