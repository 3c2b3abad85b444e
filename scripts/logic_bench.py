#!/usr/bin/env python3
"""Logic bench: mkp_digital in Icarus against the model"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from characterise import SAMPLER_DELAYS  # noqa: E402
from model import logic, vco  # noqa: E402

RTL = ["rtl/mkp_phase.sv", "rtl/mkp_sinc2.sv", "rtl/mkp_digital.sv"]
TESTBENCH = "tests/tb_logic.sv"

SAMPLE_PERIOD = 25e-9
CENTRE_HZ = 19e6
DEVIATION_HZ = 7.6e6
SINE_HZ = 21e3

# Sampler decisions at tt
RISE_DELAY, FALL_DELAY = SAMPLER_DELAYS["tt"]

RESET_LOW = [(0, 4), (3300, 3302)]
PD_HIGH = [(1500, 1540), (2400, 2401), (4500, 4510)]
BUBBLES = [(700, "p", 3), (701, "n", 0), (930, "p", 6), (2011, "n", 4), (2950, "p", 1), (5203, "n", 5)]


def stimulus(cycles):
    """Tap words of both rings for a sine near full scale, with pd, rst_n and a few bubbles"""
    time = np.arange(cycles) * SAMPLE_PERIOD
    swing = DEVIATION_HZ * np.sin(2 * np.pi * SINE_HZ * time)
    words = {}
    for name, sign, start in (("p", 1, 5.3), ("n", -1, 9.7)):
        frequency = CENTRE_HZ + sign * swing
        phase = vco.phase(frequency, SAMPLE_PERIOD, start_states=start, jitter_states=0.02, seed=7)
        states = vco.sampled_states(phase, frequency, SAMPLE_PERIOD, RISE_DELAY, FALL_DELAY)
        words[name] = vco.tap_words(states).astype(np.int64)

    # Flip one tap in a few words, moving on from taps whose flip gives another state
    states = set(int(word) for word in vco.tap_words(np.arange(vco.STATES)))
    for cycle, name, tap in BUBBLES:
        if cycle >= cycles:
            continue
        word = int(words[name][cycle])
        flips = [word ^ (1 << ((tap + step) % vco.TAPS)) for step in range(vco.TAPS)]
        words[name][cycle] = next(flip for flip in flips if flip not in states)

    pd = np.zeros(cycles, dtype=bool)
    rst_n = np.ones(cycles, dtype=bool)
    for first, last in PD_HIGH:
        pd[first:last] = True
    for first, last in RESET_LOW:
        rst_n[first:last] = False
    return words["p"], words["n"], pd, rst_n


def write_vectors(folder, qp, qn, pd, rst_n):
    expected = logic.run(qp, qn, pd=pd, rst_n=rst_n)
    cycles = qp.size
    stimulus_path = os.path.join(folder, "logic_stimulus.txt")
    expected_path = os.path.join(folder, "logic_expected.txt")
    with open(stimulus_path, "w") as f:
        f.write(f"cycles {cycles}\n")
        for row in zip(qp, qn, pd.astype(int), rst_n.astype(int)):
            f.write("%02x %02x %x %x\n" % row)
    with open(expected_path, "w") as f:
        f.write(f"cycles {cycles}\n")
        for row in zip(expected["code_p"], expected["code_n"], expected["code"] & 0x1F,
                       expected["dout"] & 0x7FFFF, expected["dout_valid"].astype(int)):
            f.write("%x %x %02x %05x %x\n" % row)
    return stimulus_path, expected_path, expected


def simulate(folder, stimulus_path, expected_path):
    binary = os.path.join(folder, "tb_logic.vvp")
    sources = [os.path.join(ROOT, name) for name in [TESTBENCH] + RTL]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources, check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+stimulus={stimulus_path}", f"+expected={expected_path}"],
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise RuntimeError(f"vvp exited with {result.returncode}")

    # Keep the testbench's counts for the figures below
    counts = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(compared|mismatches|unknown_outputs) = (\d+)", line)
        if not found:
            print(f"  {line}")
        elif found.group(1) in counts:
            raise RuntimeError(f"the testbench printed {found.group(1)} twice")
        else:
            counts[found.group(1)] = int(found.group(2))
    missing = {"compared", "mismatches", "unknown_outputs"} - set(counts)
    if missing:
        raise RuntimeError(f"the testbench printed no {', '.join(sorted(missing))} count")
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=6000)
    parser.add_argument("--out", help="folder for vectors and the compiled testbench")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        scratch = tempfile.TemporaryDirectory(prefix="logic_bench_")
        folder = scratch.name
    os.makedirs(folder, exist_ok=True)

    # Build the vectors from the model
    print(f"logic: {args.cycles} cycles of vectors in {folder}", flush=True)
    qp, qn, pd, rst_n = stimulus(args.cycles)
    stimulus_path, expected_path, expected = write_vectors(folder, qp, qn, pd, rst_n)
    valid_words = int(expected["dout_valid"].sum())
    print(f"logic: {valid_words} valid dout words expected, {len(BUBBLES)} bubbles", flush=True)
    if valid_words == 0:
        raise RuntimeError("the vectors hold no valid dout word")

    # Run the testbench
    print("logic: running tests/tb_logic.sv in Icarus", flush=True)
    try:
        counts = simulate(folder, stimulus_path, expected_path)
    except (subprocess.CalledProcessError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if counts["compared"] != args.cycles:
        print(f"logic: {counts['compared']} of {args.cycles} cycles compared", file=sys.stderr)
        return 1

    print(f"failures = {counts['mismatches']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"vectors = {counts['compared']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
