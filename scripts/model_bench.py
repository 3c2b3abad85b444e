#!/usr/bin/env python3
"""Model of the converter characterised at one corner"""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import characterise  # noqa: E402
from characterise import FULL_SCALE  # noqa: E402
from model import adc, spectrum  # noqa: E402
from sample_check import DumpError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's jitter and start phases")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = characterise.signoff_paths()
        rise, fall = characterise.sampler_delays()
        corner = characterise.characterise_corner(folder, header, netlist, ROOT, "model")
        curve_p, curve_n, jitter = corner["curve_p"], corner["curve_n"], corner["jitter"]
        residual, seconds = corner["residual"], corner["seconds"]
        print("model: sine of -3 dBFS over 0.1 s, no tuning-curve correction", flush=True)
        figures = adc.sine_figures(curve_p, curve_n, jitter, rise, fall, args.seed)
    except (characterise.CharacterisationError, DumpError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Figures
    for name, coefficients in (("p", curve_p), ("n", curve_n)):
        low = adc.frequency(coefficients, -FULL_SCALE) / 1e6
        high = adc.frequency(coefficients, FULL_SCALE) / 1e6
        print(f"f{name}_neg_mhz = {low:.4f}")
        print(f"f{name}_pos_mhz = {high:.4f}")
        linear = coefficients[1] * FULL_SCALE
        print(f"c3_over_c1_{name} = {coefficients[3] * FULL_SCALE ** 3 / linear:.5f}")
    print(f"fit_residual_khz = {residual / 1e3:.3f}")
    print(f"stage_jitter_fs = {jitter * 1e15:.3f}")
    print(f"code_span_states = {adc.code_span_states(curve_p, curve_n):.4f}")
    for name in ("hd2_dbc", "hd3_dbc", "inband_noise_dbfs", "sndr_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"model: {seconds:.1f} s of ngspice analysis")

    # Save the output spectrum for the datasheet's plot
    frequency, power = spectrum.power_spectrum(figures["record"], adc.SAMPLE_RATE_HZ / adc.DECIMATION)
    relative = power / (figures["full_scale"] ** 2 / 2)
    with open(os.path.join(folder, "spectrum.csv"), "w") as table:
        table.write("frequency_hz,power_dbfs\n")
        for hertz, value in zip(frequency, relative):
            table.write(f"{hertz:.2f},{10 * math.log10(max(value, 1e-30)):.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
