"""Phase decoder of the logic against the ring's states"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import quantizer  # noqa: E402


def decoded_states(tmp_path):
    binary = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(HERE, "tb_phase_decode.sv"),
                    os.path.join(HERE, "..", "rtl", "mkp_phase.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    states = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "word":
            states[int(parts[1])] = int(parts[3])
    assert len(states) == 128, output
    return states


def word_of(taps):
    return sum(bit << k for k, bit in enumerate(taps))


def circular_distance(a, b):
    return min((a - b) % 14, (b - a) % 14)


def test_every_state_decodes_exactly(tmp_path):
    states = decoded_states(tmp_path)
    for state in range(14):
        assert states[word_of(quantizer.taps_of_state(state))] == state


def test_a_single_bubble_moves_the_state_by_one_at_most(tmp_path):
    states = decoded_states(tmp_path)
    for state in range(14):
        taps = quantizer.taps_of_state(state)
        for k in range(7):
            bubbled = list(taps)
            bubbled[k] ^= 1
            assert circular_distance(states[word_of(bubbled)], state) <= 1, (state, k)


def test_odd_taps_are_inverted_not_even(tmp_path):
    states = decoded_states(tmp_path)
    assert states[0b1010101] == 0
    assert states[0b0101010] == 7
