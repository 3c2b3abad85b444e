#!/usr/bin/env python3
"""Ideal-VCO bench of the model"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import adc, spectrum, vco  # noqa: E402

BAND_HZ = spectrum.BAND_HZ


def predicted_noise_dbfs(span_p_hz, span_n_hz, sample_rate_hz=adc.SAMPLE_RATE_HZ):
    """In-band quantization noise of the ring pair, in dBFS

    The prediction is equation (4) of "Review of time-based sigma-delta modulators,
    VCO-based and TDC-based", section 2. It gives the SNR of one quantizer whose code
    moves by f_span*N_ph/f_s states over full scale, with one error of a state's uniform
    variance shaped by (1 - z^-1). The differential code moves by the sum of the two
    spans, so f_span is that sum. Each ring adds its own error of the same variance,
    whatever its span, so the noise is 3 dB above that of one quantizer.
    """
    osr = sample_rate_hz / (2 * BAND_HZ[1])
    states = (span_p_hz + span_n_hz) * vco.STATES / sample_rate_hz
    snr_db = 20 * np.log10(states) + 30 * np.log10(osr) - 3.41
    return -snr_db + 10 * np.log10(2)


def power_mean_db(levels_db):
    return float(10 * np.log10(np.mean(10 ** (np.asarray(levels_db) / 10))))


def run_centre(centre_hz, span_hz, seed, fit_hz):
    """Figures of one run with straight tuning lines, rising in P and falling in N"""
    slope = span_hz / (2 * adc.FULL_SCALE_V)
    line_p = [centre_hz, slope, 0.0, 0.0]
    line_n = [centre_hz, -slope, 0.0, 0.0]
    span_states = adc.code_span_states(line_p, line_n)
    samples = adc.RECORD_WORDS * adc.DECIMATION
    input_v, tone_hz = adc.sine_input(samples + adc.LEAD_IN)
    outputs = adc.simulate(input_v, line_p, line_n, seed=seed)

    # Measure the code before decimation, because equation (4) assumes an ideal band filter
    code = outputs["code"][-samples:].astype(float)
    code_result = spectrum.analyse(code, adc.SAMPLE_RATE_HZ, span_states / 2, tone_hz=tone_hz)
    frequency, density = spectrum.noise_density(code, adc.SAMPLE_RATE_HZ)

    # Measure dout too, which the decimator's droop lowers near the band edge
    words = outputs["words"][-adc.RECORD_WORDS:]
    dout_result = spectrum.analyse(words, adc.SAMPLE_RATE_HZ / adc.DECIMATION,
                                   adc.DOUT_GAIN * span_states / 2, tone_hz=tone_hz)
    return {
        "span_states": span_states,
        "tone_hz": tone_hz,
        "noise_dbfs": code_result["inband_noise_dbfs"],
        "dout_noise_dbfs": dout_result["inband_noise_dbfs"],
        "frequency": frequency,
        "density": density,
        "slope": spectrum.fit_slope(frequency, density, *fit_hz),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--centre-mhz", type=float, default=20.0, help="middle of the centre frequencies")
    parser.add_argument("--span-mhz", type=float, default=16.0, help="each ring from -FS to +FS")
    parser.add_argument("--centres", type=int, default=8, help="runs, spread over one state a sample")
    parser.add_argument("--fit-low-mhz", type=float, default=0.5)
    parser.add_argument("--fit-high-mhz", type=float, default=5.0)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    span = arguments.span_mhz * 1e6
    fit_hz = (arguments.fit_low_mhz * 1e6, arguments.fit_high_mhz * 1e6)
    predicted = predicted_noise_dbfs(span, span)

    # Spread the centres over one state of advance a sample. A single centre is one
    # deterministic pattern of quantization error, within about 1 dB of the white-error
    # prediction away from whole states a sample and up to 5 dB off near one.
    step = adc.SAMPLE_RATE_HZ / (vco.STATES * arguments.centres)
    offsets = (np.arange(arguments.centres) - (arguments.centres - 1) / 2) * step
    centres = arguments.centre_mhz * 1e6 + offsets
    print(f"ideal: {arguments.centres} runs, rings at {centres[0] / 1e6:.3f} to {centres[-1] / 1e6:.3f} MHz "
          f"with {arguments.span_mhz} MHz of span, no jitter, no sampler asymmetry", flush=True)

    # Run each centre
    runs = []
    for centre in centres:
        run = run_centre(centre, span, arguments.seed, fit_hz)
        runs.append(run)
        print(f"ideal: {centre / 1e6:.3f} MHz, {run['noise_dbfs'] - predicted:+.2f} dB against the "
              f"prediction, slope {run['slope']:.2f} dB a decade", flush=True)

    # Average the noise power over the runs
    density = np.mean([run["density"] for run in runs], axis=0)
    slope_db = spectrum.fit_slope(runs[0]["frequency"], density, *fit_hz)
    measured = power_mean_db([run["noise_dbfs"] for run in runs])
    errors = [run["noise_dbfs"] - predicted for run in runs]
    print(f"slope_db_per_decade = {slope_db:.3f}")
    print(f"floor_error_db = {abs(measured - predicted):.3f}")
    print(f"floor_offset_db = {measured - predicted:.3f}")
    print(f"quant_noise_dbfs = {measured:.3f}")
    print(f"predicted_noise_dbfs = {predicted:.3f}")
    print(f"code_span_states = {runs[0]['span_states']:.4f}")
    print(f"floor_offset_min_db = {min(errors):.3f}")
    print(f"floor_offset_max_db = {max(errors):.3f}")
    print(f"dout_noise_dbfs = {power_mean_db([run['dout_noise_dbfs'] for run in runs]):.3f}")


if __name__ == "__main__":
    main()
