"""Bit-exact reference of the logic"""
import numpy as np

STATES = 14
RELOAD_SAMPLES = 96
DECIMATION = 128
DOUT_BITS = 19
FLUSH_WORDS = 2

ODD_TAPS = 0b0101010
MASK = (1 << DOUT_BITS) - 1


def _decode_word(word):
    level = [((word ^ ODD_TAPS) >> k) & 1 for k in range(7)]

    # Take the majority of each tap and its neighbours, inverted across the wrap
    before = [1 - level[6]] + level[:6]
    after = level[1:] + [1 - level[0]]
    cleaned = [int(before[k] + level[k] + after[k] >= 2) for k in range(7)]

    ones = sum(cleaned)
    if not cleaned[0]:
        return 7 - ones
    return 0 if ones == 7 else 7 + ones


TABLE = np.array([_decode_word(word) for word in range(128)], dtype=np.int64)


def decode(words):
    """State 0..13 of each sampled 7-bit word, single bubbles corrected as in mkp_phase"""
    words = np.asarray(words)
    if np.any((words < 0) | (words > 127)):
        raise ValueError("tap words must lie in 0..127")
    return TABLE[words.astype(np.int64)]


def _levels(values, length, default, name):
    if values is None:
        return np.full(length, default, dtype=bool)
    values = np.asarray(values)
    if values.shape != (length,):
        raise ValueError(f"{name} must hold one level a cycle")
    return values.astype(bool)


def _last_index(mark):
    """Index of the latest True at or before each cycle, -1 before the first"""
    index = np.where(mark, np.arange(mark.size), -1)
    return np.maximum.accumulate(index)


def _delayed(values, fill):
    if values.size == 0:
        return values.copy()
    return np.concatenate(([fill], values[:-1]))


def _signed(values):
    values = np.asarray(values, dtype=np.int64) & MASK
    return values - ((values >> (DOUT_BITS - 1)) << DOUT_BITS)


def run(qp, qn, pd=None, rst_n=None):
    """Outputs of mkp_digital after each clk cycle

    qp and qn hold the tap words that the falling edge of each cycle captures, and pd and
    rst_n the levels during that cycle (default: pd low, rst_n high). The logic enters the
    record in reset, as if rst_n had been low before cycle 0.

    Latency: code_p after cycle m is the advance from the word of cycle m-2 to that of
    cycle m-1. The codes read 0 from three cycles after pd rises until 98 cycles after
    the last cycle with pd high, and until 100 cycles after the last cycle with rst_n
    low, while the synchronisers settle and the phase memory reloads. The decimator
    starts on the first cycle s after the reload, and its word k is read out after cycle s+127+128k. That word is
    the triangle-weighted sum of code over cycles s+128k-130 to s+128k+124, and dout_valid
    is high for that one cycle from word 2 onwards.
    """
    qp = np.asarray(qp)
    qn = np.asarray(qn)
    if qp.ndim != 1 or qp.shape != qn.shape:
        raise ValueError("qp and qn must be 1-D arrays of the same length")
    cycles = qp.size
    pd = _levels(pd, cycles, False, "pd")
    rst_n = _levels(rst_n, cycles, True, "rst_n")
    cycle = np.arange(cycles)

    # Release reset two edges after rst_n rises
    active = rst_n & _delayed(rst_n, False) & _delayed(_delayed(rst_n, False), False)

    # Synchronise power-down, held asserted in reset
    pd_late = np.where(active & _delayed(active, False), _delayed(pd, True), True)

    # Count the reload down from each hold
    hold = ~active | _delayed(pd_late, True)
    since_hold = cycle - _last_index(hold)
    reload_count = np.maximum(RELOAD_SAMPLES - since_hold, 0)
    reload = _delayed(reload_count, RELOAD_SAMPLES) != 0

    # Decode and difference each ring
    codes = {}
    for name, words in (("code_p", qp), ("code_n", qn)):
        state = np.where(active, decode(words), TABLE[0])
        previous = np.where(active, _delayed(state, TABLE[0]), 0)
        advance = np.mod(_delayed(state, TABLE[0]) - _delayed(previous, 0), STATES)
        codes[name] = np.where(active & ~reload, advance, 0)
    code = codes["code_p"] - codes["code_n"]

    # Integrate over each run of the decimator
    running = active & ~reload
    start = _last_index(~running) + 1
    step = np.where(running, _delayed(code, 0), 0)
    total = np.cumsum(step)
    first = total - np.where(start > 0, total[np.maximum(start - 1, 0)], 0)
    step = np.where(running, _delayed(first, 0), 0)
    total = np.cumsum(step)
    second = total - np.where(start > 0, total[np.maximum(start - 1, 0)], 0)

    # Comb the second integral at each decimation edge
    fire = running & ((cycle - start) % DECIMATION == DECIMATION - 1)
    edges = np.flatnonzero(fire)
    word = (edges - start[edges]) // DECIMATION
    sample = second[edges - 1]
    one_back = np.where(word >= 1, _delayed(sample, 0), 0)
    two_back = np.where(word >= 2, _delayed(_delayed(sample, 0), 0), 0)
    words_out = _signed(sample - 2 * one_back + two_back)

    # Hold each word until the next, cleared when the decimator stops
    event = np.zeros(cycles, dtype=np.int64)
    event[edges] = words_out
    latest = _last_index(fire | ~running)
    dout = np.where(latest >= 0, event[np.maximum(latest, 0)], 0)
    dout_valid = np.zeros(cycles, dtype=bool)
    dout_valid[edges[word >= FLUSH_WORDS]] = True

    return {
        "code_p": codes["code_p"],
        "code_n": codes["code_n"],
        "code": code,
        "dout": dout,
        "dout_valid": dout_valid,
    }
