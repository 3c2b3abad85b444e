"""Reference model of the logic"""
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

import quantizer  # noqa: E402
from model import logic  # noqa: E402

WORDS = np.array([sum(bit << k for k, bit in enumerate(quantizer.taps_of_state(state))) for state in range(14)])
TRIANGLE = np.convolve(np.ones(128, dtype=np.int64), np.ones(128, dtype=np.int64))


def words_of(advances, start=3):
    """Tap words of a ring that moves by the given states each cycle"""
    return WORDS[(start + np.cumsum(advances)) % 14]


def constant(cycles, code_p, code_n, **levels):
    qp = words_of(np.full(cycles, code_p))
    qn = words_of(np.full(cycles, code_n), start=11)
    return logic.run(qp, qn, **levels)


def first_run_cycle(result):
    return int(np.flatnonzero(result["code_p"] != 0)[0])


def test_every_state_decodes_exactly():
    for state in range(14):
        assert logic.decode(WORDS[state]) == state == quantizer.decode(quantizer.taps_of_state(state))


def test_decode_matches_the_rtl_on_every_word(tmp_path):
    binary = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(HERE, "tb_phase_decode.sv"),
                    os.path.join(ROOT, "rtl", "mkp_phase.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rtl = {int(parts[1]): int(parts[3]) for parts in map(str.split, output.splitlines())
           if len(parts) == 4 and parts[0] == "word"}
    assert sorted(rtl) == list(range(128))
    assert list(logic.decode(np.arange(128))) == [rtl[word] for word in range(128)]


def test_a_single_bubble_moves_the_state_by_one_at_most():
    for state in range(14):
        for tap in range(7):
            decoded = int(logic.decode(WORDS[state] ^ (1 << tap)))
            assert min((decoded - state) % 14, (state - decoded) % 14) <= 1, (state, tap)


def test_dc_code_gives_its_value_times_128_squared():
    for code_p, code_n in ((9, 4), (3, 12), (13, 0), (7, 7)):
        result = constant(1500, code_p, code_n)
        assert np.all(result["code"][first_run_cycle(result):] == code_p - code_n)
        valid = result["dout"][result["dout_valid"]]
        assert valid.size == 8
        assert np.all(valid == (code_p - code_n) * 128 ** 2)


def test_integrators_wrap_at_19_bits_without_error():
    cycles = 60_000
    generator = np.random.default_rng(3)
    result = logic.run(words_of(generator.integers(8, 14, cycles)), words_of(generator.integers(2, 8, cycles)))
    code = result["code"]
    start = first_run_cycle(result)
    assert np.abs(np.cumsum(code)).max() > 2 ** 18

    # Compare each valid word with the plain triangle-weighted sum
    edges = np.flatnonzero(result["dout_valid"])
    exact = np.convolve(code, TRIANGLE)
    assert np.array_equal(result["dout"][edges], exact[edges - 3])
    assert np.all(np.abs(result["dout"]) < 2 ** 18)
    assert edges[0] == start + 127 + 2 * 128


def test_dout_valid_is_one_cycle_a_word_after_a_flush_of_two_words():
    result = constant(3000, 10, 4)
    start = first_run_cycle(result)
    assert start == 100
    edges = np.flatnonzero(result["dout_valid"])
    assert edges[0] == start + 383
    assert np.all(np.diff(edges) == 128)
    assert edges.size == (3000 - start - 127) // 128 - 2 + 1


def test_restart_after_pd_and_after_reset():
    cycles = 3000
    pd = np.zeros(cycles, dtype=bool)
    pd[1000:1010] = True
    rst_n = np.ones(cycles, dtype=bool)
    rst_n[2000:2003] = False
    result = constant(cycles, 11, 5, pd=pd, rst_n=rst_n)
    code = result["code"]
    valid = np.flatnonzero(result["dout_valid"])

    # Codes stop during the reload and start again on the cycle after it
    after_pd = 1009 + 99
    after_reset = 2002 + 101
    assert np.all(code[1003:after_pd] == 0) and code[after_pd] == 6
    assert np.all(code[2000:after_reset] == 0) and code[after_reset] == 6

    # The first two words after each restart are not valid
    assert list(valid[(valid > 1000) & (valid < 2000)]) == [after_pd + 383 + 128 * k for k in range(4)]
    assert valid[valid > 2000][0] == after_reset + 383
    assert np.all(result["dout"][valid] == 6 * 128 ** 2)
    assert np.all(result["dout"][1003:after_pd + 127] == 0)


def test_four_million_cycles_run_in_seconds():
    cycles = 4_000_000
    generator = np.random.default_rng(5)
    qp = words_of(generator.integers(2, 14, cycles))
    qn = words_of(generator.integers(2, 14, cycles))
    result = logic.run(qp, qn)
    assert result["dout_valid"].sum() == (cycles - 100 - 127) // 128 - 1
