"""Sizing tables against known device behaviour"""
import csv
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)

import kit  # noqa: E402
import tables  # noqa: E402


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    subprocess.run([sys.executable, os.path.join(SCRIPTS, "tables.py"), "--out", str(out), "--corners", "tt"],
                   check=True)
    return out


def rows(path):
    with open(path) as f:
        return list(csv.DictReader(f))


def test_gm_over_id_falls_from_weak_to_strong_inversion(typical):
    table = [r for r in rows(typical / "gmid_nfet_01v8_tt.csv") if float(r["l_um"]) == 4]
    weak = [float(r["gm_id_per_v"]) for r in table if float(r["id_per_w_ua_per_um"]) < 0.01]
    strong = [float(r["gm_id_per_v"]) for r in table if float(r["id_per_w_ua_per_um"]) > 10]
    # Weak inversion sits near 1/(n kT/q), strong inversion far below it
    assert 15 < max(weak) < 32
    assert max(strong) < 6


def test_pfet_current_density_rises_with_gate_drive(typical):
    table = [r for r in rows(typical / "gmid_pfet_01v8_tt.csv") if float(r["l_um"]) == 1]
    densities = [float(r["id_per_w_ua_per_um"]) for r in table]
    assert densities == sorted(densities)
    assert densities[-1] > 100 * densities[0]


def test_stage_delay_follows_load_over_current(typical):
    table = {(int(r["i_ua"]), int(r["c_ff"])): float(r["t_pair_ns"]) for r in rows(typical / "stage_delay_tt.csv")}
    assert table[(30, 200)] > table[(30, 120)] > table[(30, 60)]
    assert table[(20, 150)] > table[(45, 150)]
    # The ramp sets the delay, so it scales near 45/20 = 2.25, less the fixed delays
    assert 1.7 < table[(20, 200)] / table[(45, 200)] < 2.8


def test_a_failed_simulation_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(RuntimeError):
        kit.run_ngspice(str(deck), str(tmp_path / "broken.log"))


def test_a_short_sweep_is_refused(tmp_path, monkeypatch):
    folder = tmp_path / "runs"
    folder.mkdir()
    monkeypatch.setattr(kit, "run_ngspice", lambda deck, log: "")
    (folder / "gmid.dat").write_text("0.1 1 0.1 1\n")
    with pytest.raises(RuntimeError):
        tables.write_gmid("tt", str(folder), str(tmp_path))
