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

# Tuning-curve inputs, in fractions of full scale
LEVELS = (-1.0, -0.6, -0.2, 0.2, 0.6, 1.0)

# Tap crossing against CK at which a latch's decision flips, rising and falling taps, in s
# (make sampler, schematic, bisection at tt, ss and ff)
SAMPLER_DELAYS = {
    "tt": (165e-12, 51e-12),
    "ss": (251e-12, 94e-12),
    "ff": (132e-12, 37e-12),
}


def characterise_corner(folder, header, netlist):
    """Both rings' cubic tuning curves, their worst fit residuals and the stage jitter"""
    inputs = [level * FULL_SCALE for level in LEVELS]
    log = characterise.run_ngspice(characterise.level_deck(header, netlist, ROOT, inputs), "levels", folder, ROOT)
    seconds = characterise.analysis_seconds(log)
    frequencies = characterise.level_frequencies(folder, len(inputs))
    for vid, (ring_p, ring_n) in zip(inputs, frequencies):
        print(f"model: {vid * 1e3:+7.1f} mV  ring P {ring_p / 1e6:8.4f} MHz  ring N {ring_n / 1e6:8.4f} MHz")
    curve_p, residual_p = characterise.fit_cubic(inputs, [pair[0] for pair in frequencies])
    curve_n, residual_n = characterise.fit_cubic(inputs, [pair[1] for pair in frequencies])

    # Stage jitter at the centre frequency, an estimate from .noise
    log = characterise.run_ngspice(characterise.noise_deck(header, netlist, ROOT), "source_noise", folder, ROOT)
    seconds += characterise.analysis_seconds(log)
    currents = characterise.read_figure(log, "source_currents_ua", 2)
    densities = [characterise.read_figure(log, name)[0] for name in ("nsource_density_ua", "psource_density_ua")]
    centre = (curve_p[0] + curve_n[0]) / 2
    jitter = characterise.stage_jitter(currents, densities, centre)
    print(f"model: ring sources {currents[0]:.2f} and {currents[1]:.2f} uA, thermal noise "
          f"{densities[0] * 1e6:.3f} and {densities[1] * 1e6:.3f} pA/rtHz")
    return curve_p, curve_n, max(residual_p, residual_n), jitter, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's jitter and start phases")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = characterise.signoff_paths()
        process = os.environ.get("SIGNOFF_PROCESS", "")
        if process not in SAMPLER_DELAYS:
            raise characterise.CharacterisationError(f"no sampler delays for process {process!r}")
        rise, fall = SAMPLER_DELAYS[process]

        curve_p, curve_n, residual, jitter, seconds = characterise_corner(folder, header, netlist)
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
