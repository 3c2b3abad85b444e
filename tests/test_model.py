"""Ring model and converter model"""
import numpy as np
import pytest

from model import adc, logic, vco
from quantizer import taps_of_state

PERIOD = 25e-9
RATE = 1 / PERIOD


def word_of(state):
    return sum(bit << k for k, bit in enumerate(taps_of_state(state)))


def test_words_match_the_quantizer():
    for state in range(vco.STATES):
        assert vco.tap_words(np.array([state]))[0] == word_of(state)
    assert vco.tap_words(np.array([0, 7])).tolist() == [0b1010101, 0b0101010]
    assert np.array_equal(logic.decode(vco.tap_words(np.arange(14))), np.arange(14))


def test_rising_boundaries_from_the_taps():
    for state in range(vco.STATES):
        before = taps_of_state(state - 1)
        after = taps_of_state(state)
        changed = [k for k in range(vco.TAPS) if before[k] != after[k]]
        assert len(changed) == 1
        rising = after[changed[0]] == 1
        print(f"entering state {state}: tap T{changed[0]} {'rises' if rising else 'falls'}")
        assert vco.RISING[state] == rising
    assert vco.RISING.tolist() == [state % 2 == 0 for state in range(vco.STATES)]


def test_constant_frequency_gives_its_mean_code():
    samples = 200_000
    for frequency_hz in (11.3e6, 23.3e6, 35.9e6):
        frequency = np.full(samples, frequency_hz)
        phase = vco.phase(frequency, PERIOD, start_states=0.37)
        states = vco.sampled_states(phase, frequency, PERIOD)
        codes = np.mod(np.diff(states), vco.STATES)
        expected = vco.STATES * PERIOD * frequency_hz
        print(f"{frequency_hz / 1e6} MHz: mean code {codes.mean():.6f} against {expected:.6f}")
        assert abs(codes.mean() - expected) <= 1.0 / (samples - 1)


def test_constant_input_through_the_logic():
    samples = 50_000
    line_p = [23.3e6, 40e6, 0.0, 0.0]
    line_n = [23.3e6, -40e6, 0.0, 0.0]
    outputs = adc.simulate(np.full(samples, 0.1), line_p, line_n, seed=4)
    valid = slice(adc.LEAD_IN, None)
    expected_p = vco.STATES * PERIOD * 27.3e6
    expected_n = vco.STATES * PERIOD * 19.3e6
    count = samples - adc.LEAD_IN
    assert abs(outputs["code_p"][valid].mean() - expected_p) <= 1.0 / count
    assert abs(outputs["code_n"][valid].mean() - expected_n) <= 1.0 / count
    words = outputs["words"]
    expected_dout = adc.DOUT_GAIN * (expected_p - expected_n)
    print(f"mean dout {words.mean():.1f} against {expected_dout:.1f}")
    assert abs(words.mean() - expected_dout) <= 2 * adc.DOUT_GAIN / adc.DECIMATION


def test_states_without_delays_are_the_phase_floor():
    generator = np.random.default_rng(3)
    phase = generator.uniform(0, 1000, 10_000)
    frequency = generator.uniform(8e6, 36e6, phase.size)
    states = vco.sampled_states(phase, frequency, PERIOD)
    assert np.array_equal(states, np.mod(np.floor(phase), vco.STATES).astype(int))


@pytest.mark.parametrize("rise_delay, fall_delay, rising_seen, falling_seen", [
    (200e-12, 50e-12, True, False),
    (50e-12, 200e-12, False, True),
])
def test_delays_move_each_kind_of_boundary(rise_delay, fall_delay, rising_seen, falling_seen):
    frequency = np.full(2, 20e6)

    # Put the phase 0.03 states short of an even (rising) and an odd (falling) boundary,
    # between the 0.014 and 0.056 states that 50 ps and 200 ps reach at 20 MHz
    rising_phase = 4 - 0.03 + vco.STATES * np.array([0, 3])
    falling_phase = 5 - 0.03 + vco.STATES * np.array([0, 3])
    rising = vco.sampled_states(rising_phase, frequency, PERIOD, rise_delay, fall_delay)
    falling = vco.sampled_states(falling_phase, frequency, PERIOD, rise_delay, fall_delay)
    print(f"rise {rise_delay * 1e12:.0f} ps, fall {fall_delay * 1e12:.0f} ps: "
          f"states {rising.tolist()} and {falling.tolist()}")
    assert rising.tolist() == [4 if rising_seen else 3] * 2
    assert falling.tolist() == [5 if falling_seen else 4] * 2

    # A phase just past either boundary reads the new state whatever the delays
    assert vco.sampled_states(rising_phase + 0.04, frequency, PERIOD, rise_delay, fall_delay).tolist() == [4, 4]
    assert vco.sampled_states(falling_phase + 0.04, frequency, PERIOD, rise_delay, fall_delay).tolist() == [5, 5]


def test_delays_of_a_whole_state_apart_fail():
    with pytest.raises(ValueError, match="whole state"):
        vco.sampled_states(np.array([3.5]), np.array([36e6]), PERIOD, 2.1e-9, 0.0)


def test_jitter_accumulates():
    frequency = np.full(20_001, 20e6)
    sigma = vco.stage_jitter_states(20e6, PERIOD, 1e-12)
    assert sigma == pytest.approx(vco.STATES * 20e6 * 1e-12 * np.sqrt(7.0))
    ends = []
    for seed in range(200):
        phase = vco.phase(frequency, PERIOD, 0.0, 0.01, seed=seed)
        ends.append(phase[-1] - vco.STATES * PERIOD * 20e6 * 20_000)
    spread = np.std(ends)
    print(f"phase spread after 20000 samples {spread:.3f} states against {0.01 * np.sqrt(20_000):.3f}")
    assert spread == pytest.approx(0.01 * np.sqrt(20_000), rel=0.15)


def sinc2_gain(frequency_hz):
    angle = np.pi * frequency_hz / RATE
    return (np.sin(adc.DECIMATION * angle) / (adc.DECIMATION * np.sin(angle))) ** 2


@pytest.mark.parametrize("c2, c3", [(2.0e6, 2.5e6), (3.6e5, 1.4e7)])
def test_curvature_gives_its_harmonics(c2, c3):
    slope = 40e6
    line_p = [20.3e6, slope, c2, c3]
    line_n = [19.9e6, -slope, 0.0, -c3]
    figures = adc.sine_figures(line_p, line_n)

    # Expand x^2 and x^3 of the -3 dBFS sine into its harmonics
    amplitude = adc.FULL_SCALE_V * 10 ** (-3 / 20)
    fundamental = 2 * slope * amplitude + 2 * 0.75 * c3 * amplitude ** 3
    tone_hz = figures["tone_hz"]
    droop = [20 * np.log10(sinc2_gain(order * tone_hz) / sinc2_gain(tone_hz)) for order in (2, 3)]
    hd2 = 20 * np.log10(c2 * amplitude ** 2 / 2 / fundamental) + droop[0]
    hd3 = 20 * np.log10(2 * c3 * amplitude ** 3 / 4 / fundamental) + droop[1]
    print(f"hd2 {figures['hd2_dbc']:.2f} dBc against {hd2:.2f}, hd3 {figures['hd3_dbc']:.2f} dBc "
          f"against {hd3:.2f}, sndr {figures['sndr_db']:.2f} dB")
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.2)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.2)
    assert figures["sndr_db"] < min(-hd2, -hd3)


def test_frequency_beyond_a_sample_fails():
    with pytest.raises(ValueError, match="outside"):
        adc.simulate(np.zeros(1000), [41e6, 0, 0, 0], [20e6, 0, 0, 0])
