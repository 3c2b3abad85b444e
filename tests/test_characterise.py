"""Tuning-curve, jitter and mean-code measurements of the model's benches"""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, ".."))

import agreement_bench  # noqa: E402
import characterise  # noqa: E402
from sample_check import DumpError  # noqa: E402


def ring_changes(name, frequency_hz, end_ps, offset_ps=0.0):
    """Tap waveforms of an ideal ring: each of its 14 states lasts 1/(14 f)"""
    state_ps = 1e12 / (14 * frequency_hz)
    changes = {f"dt{name}{k}": [(0, 0)] for k in range(7)}
    edge = 0
    time = offset_ps + state_ps
    while time < end_ps:
        tap = edge % 7
        level = 1 if (edge // 7) % 2 == 0 else 0
        changes[f"dt{name}{tap}"].append((time, level))
        edge += 1
        time += state_ps
    return changes


def both_rings(frequency_p, frequency_n, end_ps=2e6):
    changes = ring_changes("p", frequency_p, end_ps, 130.0)
    changes.update(ring_changes("n", frequency_n, end_ps, 770.0))
    return changes


# Ring frequency from tap edges
def test_frequency_of_an_ideal_ring():
    edges = characterise.tap_edges(both_rings(21.3e6, 13.1e6))
    assert characterise.ring_frequency(edges["p"], 1e5) == pytest.approx(21.3e6, rel=1e-6)
    assert characterise.ring_frequency(edges["n"], 1e5) == pytest.approx(13.1e6, rel=1e-6)


def test_frequency_needs_whole_periods():
    edges = characterise.tap_edges(both_rings(20e6, 20e6, end_ps=1.2e5))
    with pytest.raises(DumpError):
        characterise.ring_frequency(edges["p"], 1e5)


def test_frequency_from_part_of_the_edges_in_a_short_window():
    # 1.6 periods of a 16 MHz ring hold a whole period of most kinds of edge
    edges = characterise.tap_edges(both_rings(16e6, 16e6, end_ps=1e5 + 1.6e12 / 16e6))
    assert characterise.ring_frequency(edges["p"], 1e5) == pytest.approx(16e6, rel=1e-6)


def test_missing_tap_fails():
    changes = both_rings(20e6, 18e6)
    del changes["dtn3"]
    with pytest.raises(DumpError):
        characterise.tap_edges(changes)


# Cubic fit
def test_cubic_fit_returns_the_curve():
    coefficients = [20e6, 80e6, -3e7, 2e8]
    inputs = [-0.2, -0.12, -0.04, 0.04, 0.12, 0.2]
    values = np.polynomial.polynomial.polyval(inputs, coefficients)
    fitted, residual = characterise.fit_cubic(inputs, values)
    assert fitted == pytest.approx(coefficients, rel=1e-6)
    assert residual < 1e-3


def test_cubic_fit_refuses_three_points_and_nan():
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_cubic([-0.2, 0.0, 0.2], [1e7, 2e7, 3e7])
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_cubic([-0.2, -0.1, 0.1, 0.2], [1e7, float("nan"), 2e7, 3e7])


# Stage jitter from the ramp sources' noise
def test_stage_jitter_closed_form():
    # 1 pA/rtHz on 10 uA over a stage of 1/(14 x 20 MHz): sqrt(S T / 2) / I
    stage = 1 / (14 * 20e6)
    expected = math.sqrt((1e-6) ** 2 * stage / 2) / 10
    assert characterise.stage_jitter([10, 10], [1e-6, 1e-6], 20e6) == pytest.approx(expected, rel=1e-9)


def test_stage_jitter_averages_both_sources_in_either_order():
    first = characterise.stage_jitter([10, 20], [1e-6, 4e-6], 20e6)
    second = characterise.stage_jitter([20, 10], [4e-6, 1e-6], 20e6)
    quiet = characterise.stage_jitter([10, 10], [1e-6, 1e-6], 20e6)
    assert first == pytest.approx(second)
    assert first > quiet


def test_stage_jitter_refuses_a_dead_source():
    with pytest.raises(characterise.CharacterisationError):
        characterise.stage_jitter([0, 10], [1e-6, 1e-6], 20e6)


# Figures read from a log
def test_read_figure():
    log = "noise\nsource_currents_ua = 28.2 29.5\nnsource_density_ua = 3.2e-06\n"
    assert characterise.read_figure(log, "source_currents_ua", 2) == [28.2, 29.5]
    assert characterise.read_figure(log, "nsource_density_ua") == [3.2e-06]


def test_read_figure_fails_when_missing_or_garbled():
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_figure("nothing here\n", "nsource_density_ua")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_figure("nsource_density_ua = nan\n", "nsource_density_ua")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_figure("source_currents_ua = 28.2\n", "source_currents_ua", 2)


# Mean code of the transistors over whole samples
def test_mean_code_of_two_ideal_rings():
    # 14 x 25 ns x (20 MHz - 12 MHz) = 2.8 states a sample
    code, samples = agreement_bench.mean_code(both_rings(20e6, 12e6), 1e5, 1.9e6)
    assert samples == 72
    assert code == pytest.approx(2.8, abs=1e-6)


def test_mean_code_sign_follows_the_faster_ring():
    ahead, _ = agreement_bench.mean_code(both_rings(25e6, 15e6), 1e5, 1.9e6)
    behind, _ = agreement_bench.mean_code(both_rings(15e6, 25e6), 1e5, 1.9e6)
    assert ahead == pytest.approx(3.5, abs=1e-6)
    assert behind == pytest.approx(-3.5, abs=1e-6)


def test_mean_code_fails_on_a_short_window():
    with pytest.raises(DumpError):
        agreement_bench.mean_code(both_rings(20e6, 12e6), 1e5, 1.5e5)
