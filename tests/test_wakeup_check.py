"""Known answers for the wake-up settle times"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import wakeup_check  # noqa: E402

RELEASE = 0.5e-6
END = 3.5e-6


def ring_edges(frequency, tau, start=RELEASE + 20e-9):
    """A ring whose period starts 20% long and relaxes with tau"""
    edges = [start]
    while edges[-1] < END:
        age = edges[-1] - RELEASE
        period = (1 + 0.2 * math.exp(-age / tau)) / frequency
        edges.append(edges[-1] + period)
    return edges[:-1]


def expected_ring_settle(frequency, tau, start=RELEASE + 20e-9):
    edges = ring_edges(frequency, tau, start)
    settled = 1 / frequency
    last = RELEASE
    for a, b in zip(edges[:-1], edges[1:]):
        if abs((b - a) - settled) > 0.01 * settled:
            last = b
    return last - RELEASE


def write_case(folder, tau_p, tau_n, tau_bias=0.1e-6, tau_x=0.2e-6, cut=None, drop=None):
    lines = ["$timescale 1 ps $end", "$var wire 1 ! tp0 $end", "$var wire 1 \" tn0 $end",
             "$enddefinitions $end", "$dumpvars", "0!", "0\"", "$end"]
    events = []
    for symbol, edges in (("!", ring_edges(20e6, tau_p)), ("\"", ring_edges(15e6, tau_n))):
        for t in edges:
            events.append((t, f"1{symbol}"))
            events.append((t + 10e-9, f"0{symbol}"))
    events.append((END, "0!"))
    events.sort()
    for t, word in events:
        if cut is not None and t > cut:
            break
        lines += [f"#{int(round(t * 1e12))}", word]
    (folder / "wakeup.vcd").write_text("\n".join(lines) + "\n")

    names = ["pbp", "pbn", "nbp", "nbn", "xp", "xn"]
    if drop:
        names.remove(drop)
    rows = ["time " + " ".join(f"v(xadc.{n})" for n in names)]
    steps = int(END / 10e-9)
    for i in range(steps + 1):
        t = i * 10e-9
        values = []
        for name in names:
            tau = tau_x if name.startswith("x") else tau_bias
            final = 0.8 if name.startswith("x") else 1.1
            values.append(0.0 if t < RELEASE else final * (1 - math.exp(-(t - RELEASE) / tau)))
        rows.append(f"{t:.6e} " + " ".join(f"{v:.6e}" for v in values))
    (folder / "wakeup.dat").write_text("\n".join(rows) + "\n")


def run(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5"])
    output = capsys.readouterr().out
    return code, {k: float(v) for k, v in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_known_settle_times(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, 0.2e-6, 0.1e-6)
    code, figures = run(tmp_path, capsys, monkeypatch)
    assert code == 0
    assert abs(figures["ring_p_settle_us"] - expected_ring_settle(20e6, 0.2e-6) * 1e6) < 0.06
    assert abs(figures["ring_n_settle_us"] - expected_ring_settle(15e6, 0.1e-6) * 1e6) < 0.08
    # An exponential enters a 1% band after tau times ln(100)
    assert abs(figures["bias_settle_us"] - 0.1 * math.log(100)) < 0.03
    assert abs(figures["x_settle_us"] - 0.2 * math.log(100)) < 0.03
    assert abs(figures["ring_p_mhz"] - 20) < 0.1


def test_worst_ring_is_taken_in_either_order(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, 0.3e-6, 0.05e-6)
    _, first = run(tmp_path, capsys, monkeypatch)
    write_case(tmp_path, 0.05e-6, 0.3e-6)
    _, second = run(tmp_path, capsys, monkeypatch)
    assert first["settle_us"] == first["ring_p_settle_us"] > first["ring_n_settle_us"]
    assert second["settle_us"] == second["ring_n_settle_us"] > second["ring_p_settle_us"]
    assert first["settle_us"] > 2 * expected_ring_settle(20e6, 0.05e-6) * 1e6


def test_doubled_time_constant_doubles_the_settle_time(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, 0.1e-6, 0.1e-6, tau_x=0.1e-6)
    _, short = run(tmp_path, capsys, monkeypatch)
    write_case(tmp_path, 0.1e-6, 0.1e-6, tau_x=0.2e-6)
    _, long = run(tmp_path, capsys, monkeypatch)
    assert abs(long["x_settle_us"] / short["x_settle_us"] - 2) < 0.1


def test_missing_truncated_and_incomplete_inputs_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5"]) != 0
    write_case(tmp_path, 0.1e-6, 0.1e-6, cut=2e-6)
    assert wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5"]) != 0
    write_case(tmp_path, 0.1e-6, 0.1e-6, drop="xn")
    assert wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5"]) != 0
    write_case(tmp_path, 0.1e-6, 0.1e-6)
    (tmp_path / "wakeup.dat").write_text("time v(xadc.xp)\n1e-9 abc\n")
    assert wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5"]) != 0


def test_taps_are_read_under_the_names_given(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, 0.2e-6, 0.1e-6)
    dump = tmp_path / "wakeup.vcd"
    dump.write_text(dump.read_text().replace(" tp0 ", " dtp0 ").replace(" tn0 ", " dtn0 "))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5"]) != 0
    code = wakeup_check.main(["--release-us", "0.5", "--to-us", "3.5", "--taps", "dtp0", "dtn0"])
    assert code == 0
    figures = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines()
                                        if " = " in line)}
    assert abs(figures["ring_n_mhz"] - 15) < 0.1
