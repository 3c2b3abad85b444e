"""Ring phase and its sampling"""
import numpy as np

STATES = 14
TAPS = 7

ODD_TAPS = 0b0101010


def _word_of_state(state):
    if state <= 7:
        level = [int(k >= state) for k in range(TAPS)]
    else:
        level = [int(k <= state - 8) for k in range(TAPS)]
    return sum(bit << k for k, bit in enumerate(level)) ^ ODD_TAPS


WORDS = np.array([_word_of_state(state) for state in range(STATES)], dtype=np.uint8)


def _rising_boundaries():
    """True where the tap that changes on entering state m goes from 0 to 1"""
    rising = np.zeros(STATES, dtype=bool)
    for state in range(STATES):
        before = int(WORDS[state - 1])
        after = int(WORDS[state])
        changed = before ^ after
        if bin(changed).count("1") != 1:
            raise RuntimeError(f"states {state - 1} and {state} differ in more than one tap")
        rising[state] = bool(after & changed)
    return rising


RISING = _rising_boundaries()


def stage_jitter_states(frequency_hz, sample_period_s, stage_jitter_s):
    """Standard deviation of one sample's phase advance, in states, from a stage's jitter"""
    frequency = np.asarray(frequency_hz, dtype=float)
    delays_per_sample = STATES * frequency * sample_period_s
    return STATES * frequency * stage_jitter_s * np.sqrt(delays_per_sample)


def phase(frequency_hz, sample_period_s, start_states=0.0, jitter_states=0.0, seed=1):
    """Phase in states at each sample instant, from the frequency over each sample"""
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency_hz must be a non-empty 1-D array, one value a sample")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("frequency_hz holds a non-finite value")
    advance = STATES * sample_period_s * frequency

    # Add the accumulated jitter of each sample
    sigma = np.broadcast_to(np.asarray(jitter_states, dtype=float), advance.shape)
    if np.any(sigma < 0):
        raise ValueError("jitter_states must not be negative")
    if np.any(sigma > 0):
        draws = np.random.default_rng(seed).standard_normal(advance.size)
        advance = advance + sigma * draws

    # Sum about the mean advance, so that a constant frequency lands on exact multiples
    mean = advance.mean()
    steps = np.arange(advance.size, dtype=float)
    residue = np.concatenate(([0.0], np.cumsum(advance[:-1] - mean)))
    return start_states + steps * mean + residue


def sampled_states(phase_states, frequency_hz, sample_period_s, rise_delay_s=0.0, fall_delay_s=0.0):
    """State 0..13 that the flip-flops read at each sample

    A flip-flop decides its tap a delay after the clock edge, so a tap edge that crosses
    before the clock edge plus that delay is seen. The delay is the sampler bench's flip
    point of tap crossing against CK, rising or falling. The common part of the two delays
    only shifts every sample in time, and their difference makes the states unequal.
    """
    phase_states = np.asarray(phase_states, dtype=float)
    frequency = np.broadcast_to(np.asarray(frequency_hz, dtype=float), phase_states.shape)
    seen_rising = phase_states + STATES * frequency * rise_delay_s
    seen_falling = phase_states + STATES * frequency * fall_delay_s
    if np.any(np.abs(seen_rising - seen_falling) >= 1.0):
        raise ValueError("sampler delays differ by a whole state or more; the word would not be a state")

    # Take the highest boundary that either kind of tap could have passed
    ahead = np.maximum(seen_rising, seen_falling)
    highest = np.floor(ahead).astype(np.int64)
    rising = RISING[np.mod(highest, STATES)]
    seen = np.where(rising, seen_rising, seen_falling)
    passed = seen >= highest
    return np.mod(np.where(passed, highest, highest - 1), STATES).astype(np.int64)


def tap_words(states):
    """7-bit sampled words, bit k is tap Tk as its flip-flop reads it"""
    states = np.asarray(states)
    if np.any((states < 0) | (states >= STATES)):
        raise ValueError("states must lie in 0..13")
    return WORDS[states.astype(np.int64)]
