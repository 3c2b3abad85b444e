#!/usr/bin/env python3
"""Settle times after power-down release"""
import argparse
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sample_check import DumpError, read_vcd, rising_edges  # noqa: E402

LINES = {"bias": ["pbp", "pbn", "nbp", "nbn"], "x": ["xp", "xn"]}


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    if not os.path.exists(path):
        raise DumpError(f"{path}: no such table")
    with open(path) as table:
        header = table.readline().split()
        if not header or header[0] != "time":
            raise DumpError(f"{path}: no header line")
        names = [name.lower().replace("v(xadc.", "").rstrip(")") for name in header[1:]]
        columns = {name: [] for name in ["time"] + names}
        for number, line in enumerate(table, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise DumpError(f"{path}:{number}: {len(words)} columns, {len(header)} expected")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise DumpError(f"{path}:{number}: unparsed number") from None
            for name, value in zip(["time"] + names, values):
                columns[name].append(value)
    if len(columns["time"]) < 10:
        raise DumpError(f"{path}: too few points")
    return columns


def level_settle(times, values, release, tolerance=0.01, tail=0.3e-6):
    """Time after release from which a level stays within tolerance of its final value"""
    end = times[-1]
    final = statistics.fmean(v for t, v in zip(times, values) if t >= end - tail)
    band = abs(final) * tolerance
    last_out = release
    for t, v in zip(times, values):
        if t >= release and abs(v - final) > band:
            last_out = t
    return last_out - release


def period_settle(edges, release, tolerance=0.01, tail=0.5e-6):
    """Time after release from which every period lies within tolerance of the settled one"""
    edges = [t for t in edges if t >= release]
    if len(edges) < 8:
        raise DumpError(f"only {len(edges)} ring periods after release")
    periods = list(zip(edges[:-1], edges[1:]))
    settled = statistics.median(b - a for a, b in periods if b >= edges[-1] - tail)
    last_out = release
    for a, b in periods:
        if abs((b - a) - settled) > tolerance * settled:
            last_out = b
    return last_out - release, settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dump", default="wakeup.vcd")
    parser.add_argument("--table", default="wakeup.dat")
    parser.add_argument("--release-us", type=float, required=True)
    parser.add_argument("--to-us", type=float, required=True)
    parser.add_argument("--taps", nargs=2, default=["tp0", "tn0"], metavar=("P", "N"),
                        help="names in the dump of a tap of ring P and of ring N")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dump = args.dump if os.path.isabs(args.dump) else os.path.join(folder, args.dump)
    table = args.table if os.path.isabs(args.table) else os.path.join(folder, args.table)
    release = args.release_us * 1e-6
    print(f"wakeup_check: reading {dump} and {table}", flush=True)
    try:
        changes, last = read_vcd(dump)
        if last * 1e-12 < args.to_us * 1e-6 - 0.1e-6:
            raise DumpError(f"dump ends at {last * 1e-6:.3f} us")
        columns = read_table(table)
        if columns["time"][-1] < args.to_us * 1e-6 - 0.1e-6:
            raise DumpError(f"table ends at {columns['time'][-1] * 1e6:.3f} us")
        figures = {}
        for ring, name in zip(("p", "n"), args.taps):
            if name not in changes:
                raise DumpError(f"tap {name} is missing from the dump")
            edges = [t * 1e-12 for t in rising_edges(changes[name])]
            settle, period = period_settle(edges, release)
            figures[f"ring_{ring}_settle_us"] = settle * 1e6
            figures[f"ring_{ring}_mhz"] = 1e-6 / period
        for group, names in LINES.items():
            worst = 0.0
            for name in names:
                if name not in columns:
                    raise DumpError(f"{name} is missing from the table")
                settle = level_settle(columns["time"], columns[name], release)
                figures[f"{name}_settle_us"] = settle * 1e6
                worst = max(worst, settle)
            figures[f"{group}_settle_us"] = worst * 1e6
    except DumpError as error:
        print(f"wakeup_check: error: {error}", file=sys.stderr)
        return 2
    figures["settle_us"] = max(figures["ring_p_settle_us"], figures["ring_n_settle_us"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
