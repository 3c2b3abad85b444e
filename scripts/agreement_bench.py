#!/usr/bin/env python3
"""Mean code of the model against the transistors at DC inputs between the characterisation points"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import characterise  # noqa: E402
from characterise import FULL_SCALE, LEVELS, STATES  # noqa: E402
from model import adc  # noqa: E402
from sample_check import DumpError, read_vcd  # noqa: E402

# Test inputs, in fractions of full scale, each between two characterisation levels
TESTS = (-0.8, -0.4, 0.0, 0.4, 0.8)
SAMPLE_PERIOD_PS = 25e3
MODEL_SAMPLES = 20000


def phase_at(edges_ps, time_ps):
    """Ring phase in states at a time, from the sorted times of all its tap edges

    Each tap edge is one state; between two edges the phase is interpolated.
    """
    index = int(np.searchsorted(edges_ps, time_ps, side="right"))
    if index == 0 or index >= len(edges_ps):
        raise DumpError(f"no tap edge on both sides of {time_ps * 1e-6:.4f} us")
    before, after = edges_ps[index - 1], edges_ps[index]
    return index - 1 + (time_ps - before) / (after - before)


def mean_code(changes, start_ps, end_ps):
    """Mean of code_p - code_n a sample over the whole samples between two times"""
    samples = int((end_ps - start_ps) // SAMPLE_PERIOD_PS)
    if samples < 4:
        raise DumpError(f"{samples} whole samples between {start_ps} and {end_ps} ps")
    stop_ps = start_ps + samples * SAMPLE_PERIOD_PS
    advance = {}
    for ring in "pn":
        edges = []
        for k in range(characterise.TAPS):
            name = f"dt{ring}{k}"
            if name not in changes:
                raise DumpError(f"no wire {name} in the dump")
            edges += [time for time, _ in changes[name][1:]]
        edges = np.sort(np.array(edges, dtype=float))
        advance[ring] = (phase_at(edges, stop_ps) - phase_at(edges, start_ps)) / samples
    return advance["p"] - advance["n"], samples


def model_mean_code(curve_p, curve_n, vid, jitter, rise, fall):
    """Mean code a sample of the model at a DC input, over whole samples after the reload"""
    outputs = adc.simulate(np.full(MODEL_SAMPLES, vid), curve_p, curve_n, jitter, rise, fall)
    code = outputs["code"][adc.LEAD_IN:]
    return float(np.mean(code))


def main():
    try:
        header, netlist, folder = characterise.signoff_paths()
        rise, fall = characterise.sampler_delays()

        # Characterise, then run the test inputs in the same deck
        tests = [test * FULL_SCALE for test in TESTS]
        corner = characterise.characterise_corner(folder, header, netlist, ROOT, "agreement", tests)
        frequencies = corner["frequencies"]
        curve_p, curve_n, jitter = corner["curve_p"], corner["curve_n"], corner["jitter"]

        # Full-scale range of the code, from the characterised ends
        span = STATES * SAMPLE_PERIOD_PS * 1e-12 * (
            (frequencies[-1][0] - frequencies[-1][1]) - (frequencies[0][0] - frequencies[0][1]))
        if span <= 0:
            raise characterise.CharacterisationError(f"the code's full-scale range is {span:.3f} states")

        errors = []
        for index, vid in enumerate(tests, start=len(LEVELS)):
            changes, end = read_vcd(os.path.join(folder, f"level{index}.vcd"))
            transistors, samples = mean_code(changes, characterise.SETTLE_S * 1e12, end)
            model = model_mean_code(curve_p, curve_n, vid, jitter, rise, fall)
            error = (model - transistors) / span * 100
            errors.append(error)
            print(f"agreement: {vid * 1e3:+6.1f} mV  transistors {transistors:+.4f} over {samples} samples  "
                  f"model {model:+.4f} states  error {error:+.3f}%")
    except (characterise.CharacterisationError, DumpError, ValueError, RuntimeError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    worst = max(errors, key=abs)
    print(f"code_span_states = {span:.4f}")
    print(f"signed_error_pct = {worst:.4f}")
    print(f"error_pct = {abs(worst):.4f}")
    print(f"agreement: {corner['seconds']:.1f} s of ngspice analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
