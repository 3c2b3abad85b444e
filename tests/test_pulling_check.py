"""Known answers for the pulling ratio"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import pulling_check  # noqa: E402

WINDOWS = ["--low", "low:-0.1:2.0:2.5", "--high", "high:0.1:2.75:3.0", "--test", "test:0.005:3.25:13.0"]
LEVELS = [(0.0, 2.5e-6, -0.1), (2.5e-6, 3.0e-6, 0.1), (3.0e-6, 13.0e-6, 0.005)]
F0 = 20e6
SLOPE = 15e6


def edges(sign, lock=None, offset=0.0, end=13.0e-6):
    """Ring edges whose frequency is F0 plus or minus half of SLOPE times the input"""
    times = [1e-9]
    while times[-1] < end:
        now = times[-1]
        level = next(value for start, stop, value in LEVELS if start <= now < stop)
        frequency = F0 + sign * 0.5 * SLOPE * level
        if level != 0.005 and sign > 0:
            frequency += offset
        if lock is not None and level == 0.005:
            frequency = F0 + sign * lock
        times.append(now + 1 / frequency)
    return times[:-1]


def write_case(folder, lock=None, names=("dtp0", "dtn0"), cut=None, offset=0.0):
    lines = ["$timescale 1 fs $end", f"$var wire 1 ! {names[0]} $end", f"$var wire 1 \" {names[1]} $end",
             "$enddefinitions $end", "$dumpvars", "0!", "0\"", "$end"]
    events = []
    for symbol, sign in (("!", 1), ("\"", -1)):
        for t in edges(sign, lock, offset):
            events.append((t, f"1{symbol}"))
            events.append((t + 10e-9, f"0{symbol}"))
    events.sort()
    for t, word in events:
        if cut is not None and t > cut:
            break
        lines += [f"#{int(round(t * 1e15))}", word]
    (folder / "pulling.vcd").write_text("\n".join(lines) + "\n")


def run(folder, capsys, monkeypatch, taps=("dtp0", "dtn0")):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = pulling_check.main(["pulling.vcd", *WINDOWS, "--taps", *taps])
    output = capsys.readouterr().out
    return code, {k: float(v) for k, v in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_free_rings_give_a_ratio_of_one(tmp_path, capsys, monkeypatch):
    write_case(tmp_path)
    code, figures = run(tmp_path, capsys, monkeypatch)
    assert code == 0
    # P - N is SLOPE times the input: 75 kHz at +0.5% of full scale
    assert abs(figures["df_expected_khz"] - 75.0) < 0.5
    assert abs(figures["pulling_ratio"] - 1.0) < 0.01


def test_locked_and_halved_differences_are_seen(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, lock=0.0)
    _, locked = run(tmp_path, capsys, monkeypatch)
    assert abs(locked["pulling_ratio"]) < 0.01
    write_case(tmp_path, lock=0.25 * SLOPE * 0.005)
    _, halved = run(tmp_path, capsys, monkeypatch)
    assert abs(halved["pulling_ratio"] - 0.5) < 0.01


def test_swapped_rings_give_a_negative_difference(tmp_path, capsys, monkeypatch):
    write_case(tmp_path)
    _, swapped = run(tmp_path, capsys, monkeypatch, taps=("dtn0", "dtp0"))
    assert abs(swapped["df_measured_khz"] + 75.0) < 0.5
    assert abs(swapped["pulling_ratio"] - 1.0) < 0.01


def test_missing_truncated_and_garbled_inputs_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulling_check.main(["pulling.vcd", *WINDOWS, "--taps", "dtp0", "dtn0"]) != 0
    write_case(tmp_path, cut=8e-6)
    assert pulling_check.main(["pulling.vcd", *WINDOWS, "--taps", "dtp0", "dtn0"]) != 0
    write_case(tmp_path, names=("dtp0", "other"))
    assert pulling_check.main(["pulling.vcd", *WINDOWS, "--taps", "dtp0", "dtn0"]) != 0
    write_case(tmp_path)
    assert pulling_check.main(["pulling.vcd", "--low", "low:-0.1:2.5:2.0", "--high", "high:0.1:2.75:3.0",
                               "--test", "test:0.005:3.25:13.0", "--taps", "dtp0", "dtn0"]) != 0
    (tmp_path / "pulling.vcd").write_text("$timescale 1 fs $end\n$var wire 1 ! dtp0 $end\n"
                                          "$enddefinitions $end\n#10\n1!\ngarbage\n")
    assert pulling_check.main(["pulling.vcd", *WINDOWS, "--taps", "dtp0", "dtn0"]) != 0


def test_common_offset_of_the_references_is_not_taken(tmp_path, capsys, monkeypatch):
    # Ring P alone runs 20 kHz fast in both reference windows: the slope is unchanged
    write_case(tmp_path, offset=20e3)
    _, figures = run(tmp_path, capsys, monkeypatch)
    assert abs(figures["df_expected_khz"] - 75.0) < 0.5
    assert abs(figures["pulling_ratio"] - 1.0) < 0.01
