#!/usr/bin/env python3
# OpenROAD flow of the logic

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "mkp_digital"
PLATFORM = "sky130hd"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        fail(f"no line for {what}")
    return int(found[-1])


def figure(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)):
        fail(f"no figure {key} in the final metrics")
    return float(value)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"

    # Start from an empty work area
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run the stock flow from the work area
    # make runs in the work area because the final report writes a scratch file to its
    # working folder, which would otherwise be $FLOW_HOME.
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}", f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}",
    ]
    log_path = work / "flow.log"
    start = time.time()
    with open(log_path, "w") as log:
        for step in STEPS:
            print(f"flow: {step} ...", flush=True)
            result = subprocess.run(command + [step], cwd=work, stdout=log,
                                    stderr=subprocess.STDOUT)
            if result.returncode != 0:
                fail(f"{step} failed with exit code {result.returncode}, see {log_path}")
            print(f"flow: {step} done at {time.time() - start:.0f} s", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Read slack after routing
    # The final report times the routed layout with its extracted parasitics, both Liberty
    # corners loaded and the SDC's derates, so each figure is the worse of the two corners.
    metrics_path = logs / "6_report.json"
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError:
        fail(f"cannot parse {metrics_path}")
    setup = figure(metrics, "finish__timing__setup__ws")
    hold = figure(metrics, "finish__timing__hold__ws")
    final = read(reports / "6_finish.rpt")
    if "Corner: slow" not in final or "Corner: fast" not in final:
        fail("the final report does not time both corners")

    # Count violations
    # Counted: the detailed router's DRC violations, the antenna checker's net and pin
    # violations after routing, and the final report's max-slew, max-cap and max-fanout
    # violations. KLayout DRC and LVS of the GDS (make drc, make lvs) are not run.
    route_log = read(logs / "5_2_route.log")
    drc = last_count(route_log, r"Number of violations = (\d+)", "routing violations")
    drc_report = read(reports / "5_route_drc.rpt")
    if drc != drc_report.count("violation type:"):
        fail("the router's count disagrees with its DRC report")
    antenna_nets = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna nets")
    antenna_pins = last_count(route_log, r"ANT-0001\] Found (\d+) pin violations", "antenna pins")
    slew = last_count(final, r"max slew violation count (\d+)", "max slew")
    cap = last_count(final, r"max cap violation count (\d+)", "max cap")
    fanout = last_count(final, r"max fanout violation count (\d+)", "max fanout")
    violations = drc + antenna_nets + antenna_pins + slew + cap + fanout

    print(f"routing_drc = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"max_slew = {slew}")
    print(f"max_cap = {cap}")
    print(f"max_fanout = {fanout}")
    cells = figure(metrics, "finish__design__instance__count__stdcell")
    cells -= figure(metrics, "finish__design__instance__count__class:tap_cell")
    print(f"cells = {cells:.0f}")
    print(f"core_utilization = {figure(metrics, 'finish__design__instance__utilization'):.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
