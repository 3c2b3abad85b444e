"""Model of the whole converter"""
import numpy as np

from model import logic, spectrum, vco

SAMPLE_RATE_HZ = 40e6
SAMPLE_PERIOD_S = 1 / SAMPLE_RATE_HZ
FULL_SCALE_V = 0.2
DECIMATION = logic.DECIMATION
DOUT_GAIN = DECIMATION ** 2

# Sine record: 0.1 s of dout gives 10 Hz bins, and 1009 whole cycles put the tone on a bin
RECORD_WORDS = 31250
TONE_CYCLES = 1009
SINE_LEVEL_DBFS = -3.0

# Samples before the record: reset, reload and the decimator's flush
LEAD_IN = 4 * DECIMATION + logic.RELOAD_SAMPLES


def frequency(coefficients, input_v):
    """Ring frequency in Hz from its cubic c0..c3 against the differential input in V"""
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.shape != (4,) or not np.all(np.isfinite(coefficients)):
        raise ValueError("a tuning curve is four finite coefficients c0..c3")
    return np.polynomial.polynomial.polyval(np.asarray(input_v, dtype=float), coefficients)


def code_span_states(coefficients_p, coefficients_n, sample_period_s=SAMPLE_PERIOD_S):
    """Differential code from -FS to +FS, in states a sample"""
    ends = np.array([-FULL_SCALE_V, FULL_SCALE_V])
    difference = frequency(coefficients_p, ends) - frequency(coefficients_n, ends)
    return float(vco.STATES * sample_period_s * (difference[1] - difference[0]))


def simulate(input_v, coefficients_p, coefficients_n, stage_jitter_s=0.0, rise_delay_s=0.0,
             fall_delay_s=0.0, seed=1, sample_period_s=SAMPLE_PERIOD_S):
    """Codes and dout for input samples, one a clk cycle

    Each ring starts at a phase drawn from the seed and has its own jitter stream. The
    logic starts in reset, so its codes and dout are those of a power-up.
    """
    input_v = np.asarray(input_v, dtype=float)
    if input_v.ndim != 1 or input_v.size == 0:
        raise ValueError("input_v must be a non-empty 1-D array")
    generator = np.random.default_rng(seed)
    starts = generator.uniform(0, vco.STATES, 2)
    ring_seeds = generator.integers(2 ** 31, size=2)

    # Phase and sampled word of each ring
    words = {}
    frequencies = {}
    for ring, coefficients, start, ring_seed in zip(
            ("p", "n"), (coefficients_p, coefficients_n), starts, ring_seeds):
        ring_frequency = frequency(coefficients, input_v)
        advance = vco.STATES * sample_period_s * ring_frequency
        if np.any(advance <= 0) or np.any(advance >= vco.STATES):
            raise ValueError(f"ring {ring} runs from {ring_frequency.min() / 1e6:.2f} MHz to "
                             f"{ring_frequency.max() / 1e6:.2f} MHz, outside what one sample can decode")
        jitter = vco.stage_jitter_states(ring_frequency, sample_period_s, stage_jitter_s)
        phase = vco.phase(ring_frequency, sample_period_s, start, jitter, ring_seed)
        states = vco.sampled_states(phase, ring_frequency, sample_period_s, rise_delay_s, fall_delay_s)
        words[ring] = vco.tap_words(states)
        frequencies[ring] = ring_frequency

    # Decode, difference and decimate
    outputs = logic.run(words["p"], words["n"])
    outputs["qp"] = words["p"]
    outputs["qn"] = words["n"]
    outputs["frequency_p"] = frequencies["p"]
    outputs["frequency_n"] = frequencies["n"]
    outputs["words"] = outputs["dout"][outputs["dout_valid"]]
    return outputs


def sine_input(samples, level_dbfs=SINE_LEVEL_DBFS, cycles=TONE_CYCLES, record_words=RECORD_WORDS,
               sample_period_s=SAMPLE_PERIOD_S):
    """Sine in V with a whole number of cycles in the dout record, and its frequency"""
    record_s = record_words * DECIMATION * sample_period_s
    tone_hz = cycles / record_s
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    time = np.arange(samples) * sample_period_s
    return amplitude * np.sin(2 * np.pi * tone_hz * time), tone_hz


def sine_figures(coefficients_p, coefficients_n, stage_jitter_s=0.0, rise_delay_s=0.0,
                 fall_delay_s=0.0, seed=1):
    """SNDR, HD2, HD3 and in-band noise of a -3 dBFS sine near 10 kHz over 0.1 s of dout

    The curves are used as given, with no correction, and full scale is the dout that the
    curves give at +-200 mV.
    """
    samples = RECORD_WORDS * DECIMATION + LEAD_IN
    input_v, tone_hz = sine_input(samples)
    outputs = simulate(input_v, coefficients_p, coefficients_n, stage_jitter_s,
                       rise_delay_s, fall_delay_s, seed)
    words = outputs["words"]
    if words.size < RECORD_WORDS:
        raise RuntimeError(f"only {words.size} valid dout words, {RECORD_WORDS} needed")
    record = words[-RECORD_WORDS:]

    full_scale = DOUT_GAIN * code_span_states(coefficients_p, coefficients_n) / 2
    result = spectrum.analyse(record, SAMPLE_RATE_HZ / DECIMATION, abs(full_scale), tone_hz=tone_hz)
    return {
        "sndr_db": result["sndr_db"],
        "hd2_dbc": result["hd2_dbc"],
        "hd3_dbc": result["hd3_dbc"],
        "inband_noise_dbfs": result["inband_noise_dbfs"],
        "signal_dbfs": result["signal_dbfs"],
        "tone_hz": result["tone_hz"],
        "record": record,
        "full_scale": abs(full_scale),
    }
