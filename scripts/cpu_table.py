#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run, from ngspice's own count

Every bench deck ends with `rusage time`, which prints the CPU time (user and
system) that its ngspice process spent in analyses as "Total analysis time
(seconds) = N"; loading the netlist and the models (a few seconds a run) is
not in it. This script reads every run.log under a sign-off folder and sums
them per bench.
A run whose log lacks the line is reported, and the script then exits 1.
A command bench leaves command.log instead, and its ngspice runs leave their
own logs beside it, which are summed the same way; the flow prints its own
CPU time as flow_cpu_s. A command bench that runs neither (the logic and
the ideal-VCO model) is listed as not counted.
"""
import argparse
import os
import re
import sys
from collections import defaultdict

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
FLOW = re.compile(r"^flow_cpu_s = ([0-9.eE+-]+)", re.M)
NOT_COUNTED = "not counted"


def command_seconds(folder, files):
    """ngspice's count over a command bench's own logs, plus the flow's CPU time"""
    seconds = []
    for name in files:
        if name.endswith(".log") and name != "command.log":
            with open(os.path.join(folder, name), errors="replace") as log:
                seconds += [float(value) for value in LINE.findall(log.read())]
    with open(os.path.join(folder, "command.log"), errors="replace") as log:
        seconds += [float(value) for value in FLOW.findall(log.read())]
    return sum(seconds) if seconds else NOT_COUNTED


def collect(root):
    """{(group, bench): [seconds or None, ...]} for every run.log under root"""
    runs = defaultdict(list)
    for folder, _dirs, files in os.walk(root):
        if "run.log" not in files and "command.log" not in files:
            continue
        # spec/BENCH/RUN, or faults/FAULT/run/spec/BENCH/RUN for a planted fault
        parts = os.path.relpath(folder, root).split(os.sep)
        if len(parts) == 3 and parts[0] == "spec":
            group, bench = "spec", parts[1]
        elif len(parts) == 6 and parts[0] == "faults" and parts[3] == "spec":
            group, bench = "fault " + parts[1], parts[4]
        else:
            continue
        if "run.log" not in files:
            runs[(group, bench)].append(command_seconds(folder, files))
            continue
        with open(os.path.join(folder, "run.log"), errors="replace") as log:
            found = LINE.findall(log.read())
        runs[(group, bench)].append(float(found[-1]) if found else None)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="a sign-off folder, such as build/signoff/adc")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.root):
        print(f"cpu_table: {args.root}: no such folder", file=sys.stderr)
        return 1
    runs = collect(args.root)
    if not runs:
        print(f"cpu_table: no run.log under {args.root}", file=sys.stderr)
        return 1
    missing = 0
    total = 0.0
    print("| Bench | Runs | Analysis CPU time, all runs (s) | Longest run (s) |")
    print("|---|---|---|---|")
    for (group, bench), times in sorted(runs.items()):
        if all(t == NOT_COUNTED for t in times):
            name = bench if group == "spec" else f"{bench} ({group})"
            print(f"| {name} | {len(times)}, no ngspice or flow run | not counted | |")
            continue
        times = [t for t in times if t != NOT_COUNTED]
        known = [t for t in times if t is not None]
        missing += len(times) - len(known)
        total += sum(known)
        name = bench if group == "spec" else f"{bench} ({group})"
        note = "" if len(known) == len(times) else f", {len(times) - len(known)} without a count"
        longest = f"{max(known):.0f}" if known else "none"
        print(f"| {name} | {len(times)}{note} | {sum(known):.0f} | {longest} |")
    print(f"| all | {sum(len(t) for t in runs.values())} | {total:.0f} | |")
    if missing:
        print(f"cpu_table: {missing} run(s) printed no CPU time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
