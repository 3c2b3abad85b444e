"""Known answers for the bad-sample count"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import quantizer  # noqa: E402
import sample_check  # noqa: E402

SAMPLES = 200


def run(tmp_path, capsys, extra=(), **options):
    rings = options.pop("rings", {"p": quantizer.Ring(27.1e6, 0.3), "n": quantizer.Ring(10.4e6, 5.6)})
    path = tmp_path / "run.vcd"
    end = quantizer.write_dump(str(path), rings, SAMPLES, **options)
    code = sample_check.main([str(path), "--from-ns", "100", "--to-ns", str(end * 1e9 - 60),
                              "--min-samples", "150", *extra])
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return code, figures


def test_ideal_quantizer_with_jitter_has_no_bad_sample(tmp_path, capsys):
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert int(figures["bad_samples"]) == 0
    assert int(figures["samples"]) >= 150
    assert abs(float(figures["fp_mhz"]) - 27.1) < 0.2
    assert abs(float(figures["fn_mhz"]) - 10.4) < 0.2


def test_femtosecond_dump_reads_the_same(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, unit="fs")
    assert code == 0
    assert int(figures["bad_samples"]) == 0
    assert abs(float(figures["fp_mhz"]) - 27.1) < 0.2


def test_missing_timescale_fails(tmp_path, capsys):
    path = tmp_path / "notime.vcd"
    path.write_text("$var wire 1 ! ck $end\n$enddefinitions $end\n#10\n1!\n")
    assert sample_check.main([str(path), "--from-ns", "0", "--to-ns", "0", "--min-samples", "0"]) != 0


def test_code_sign_is_held_to_the_input(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, extra=["--positive-ns", "0:5000"])
    assert int(figures["sign_errors"]) == 0 and int(figures["bad_samples"]) == 0
    code, figures = run(tmp_path, capsys, extra=["--negative-ns", "0:5000"])
    assert int(figures["sign_errors"]) > 150
    assert int(figures["bad_samples"]) == int(figures["sign_errors"])


def test_swapped_taps_give_many_bad_samples(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, tap_order=(0, 2, 1, 3, 4, 5, 6))
    assert code == 0
    assert int(figures["bad_samples"]) > SAMPLES // 2


def test_doubled_code_is_caught(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, code_scale=2)
    assert int(figures["bad_samples"]) > SAMPLES // 2


def test_inverted_code_is_caught(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, code_sign=-1)
    assert int(figures["bad_samples"]) > SAMPLES // 2


@pytest.mark.parametrize("ring", ["p", "n"])
def test_each_ring_is_judged_on_its_own(tmp_path, capsys, ring):
    code, figures = run(tmp_path, capsys, bad_ring=ring)
    other = "n" if ring == "p" else "p"
    assert int(figures[f"bad_{ring}"]) > 40
    assert int(figures[f"bad_{other}"]) == 0
    assert int(figures["bad_samples"]) == int(figures[f"bad_{ring}"])


def test_missing_dump_fails(tmp_path, capsys):
    assert sample_check.main([str(tmp_path / "none.vcd"), "--from-ns", "0", "--to-ns", "100",
                              "--min-samples", "1"]) != 0


def test_truncated_dump_fails(tmp_path, capsys):
    rings = {"p": quantizer.Ring(20e6), "n": quantizer.Ring(20e6)}
    path = tmp_path / "cut.vcd"
    end = quantizer.write_dump(str(path), rings, SAMPLES, cut_at=2e-6)
    assert sample_check.main([str(path), "--from-ns", "100", "--to-ns", str(end * 1e9 - 60),
                              "--min-samples", "150"]) != 0


def test_empty_and_garbled_dumps_fail(tmp_path, capsys):
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    assert sample_check.main([str(empty), "--from-ns", "0", "--to-ns", "100", "--min-samples", "1"]) != 0
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$timescale 1 ps $end\n$var wire 1 ! ck $end\n$enddefinitions $end\n#10\nhello\n")
    assert sample_check.main([str(garbled), "--from-ns", "0", "--to-ns", "0", "--min-samples", "0"]) != 0


def test_decoder_model_matches_every_state():
    for state in range(14):
        assert quantizer.decode(quantizer.taps_of_state(state)) == state
