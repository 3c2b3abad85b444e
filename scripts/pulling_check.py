#!/usr/bin/env python3
"""Frequency difference of the two rings near zero input, against the expected one"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sample_check import DumpError, read_vcd, rising_edges  # noqa: E402

MIN_EDGES = 4


def window_frequency(edges_ps, start_ps, end_ps):
    """Mean frequency in Hz over the whole periods that lie in a window"""
    inside = [t for t in edges_ps if start_ps <= t <= end_ps]
    if len(inside) < MIN_EDGES:
        raise DumpError(f"{len(inside)} edges between {start_ps * 1e-6:.3f} and {end_ps * 1e-6:.3f} us")
    return (len(inside) - 1) / ((inside[-1] - inside[0]) * 1e-12)


def expected_difference(low, high, test):
    """Slope between the (input, difference) pairs low and high, taken at the test input

    The line is taken through zero: the two sides are drawn alike, and the mean of the short
    reference windows carries a beat between the rings that is larger than any offset.
    """
    (x_low, d_low), (x_high, d_high) = low, high
    if x_high == x_low:
        raise DumpError("the two reference inputs are equal")
    return (d_high - d_low) / (x_high - x_low) * test


def parse_window(text):
    """NAME:INPUT:START_US:END_US, input in fractions of full scale"""
    parts = text.split(":")
    if len(parts) != 4:
        raise DumpError(f"window {text!r} is not NAME:INPUT:START_US:END_US")
    try:
        value, start, end = (float(part) for part in parts[1:])
    except ValueError:
        raise DumpError(f"window {text!r} has an unparsed number") from None
    if end <= start:
        raise DumpError(f"window {text!r} ends before it starts")
    return parts[0], value, start * 1e6, end * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dump", help="VCD written by the bench (eprvcd) with tp0 and tn0")
    parser.add_argument("--low", required=True, help="first reference window")
    parser.add_argument("--high", required=True, help="second reference window")
    parser.add_argument("--test", required=True, help="window near zero input")
    parser.add_argument("--taps", nargs=2, default=["tp0", "tn0"], help="ring P and ring N tap names")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dump = args.dump if os.path.isabs(args.dump) else os.path.join(folder, args.dump)
    print(f"pulling_check: reading {dump}", flush=True)
    try:
        changes, last = read_vcd(dump)
        windows = {role: parse_window(text) for role, text in
                   (("low", args.low), ("high", args.high), ("test", args.test))}
        # The dump's last stamp is its last event, a ring edge or two before the end of the run
        end = max(window[3] for window in windows.values())
        if last < end - 0.1e6:
            raise DumpError(f"dump ends at {last * 1e-6:.3f} us, before the last window")
        edges = {}
        for ring, name in zip(("p", "n"), args.taps):
            if name not in changes:
                raise DumpError(f"tap {name} is missing from the dump")
            edges[ring] = rising_edges(changes[name])
        differences = {}
        for role, (name, value, start, end) in windows.items():
            f_p = window_frequency(edges["p"], start, end)
            f_n = window_frequency(edges["n"], start, end)
            print(f"pulling_check: {name} at {value:+.4f} FS: ring P {f_p * 1e-6:.4f} MHz, "
                  f"ring N {f_n * 1e-6:.4f} MHz", flush=True)
            differences[role] = (value, f_p - f_n)
        expected = expected_difference(differences["low"], differences["high"], differences["test"][0])
        if abs(expected) < 1e3:
            raise DumpError(f"expected difference of {expected:.1f} Hz is too small to judge")
    except DumpError as error:
        print(f"pulling_check: error: {error}", file=sys.stderr)
        return 2
    measured = differences["test"][1]
    print(f"df_measured_khz = {measured * 1e-3:.4f}")
    print(f"df_expected_khz = {expected * 1e-3:.4f}")
    print(f"pulling_ratio = {measured / expected:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
