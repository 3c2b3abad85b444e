"""The CPU table sums ngspice's own count and refuses a run without one"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import cpu_table  # noqa: E402


def write_log(root, parts, text):
    folder = os.path.join(root, *parts)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(text)


def test_sums_runs_per_bench(tmp_path, capsys):
    write_log(tmp_path, ["spec", "noise", "tt"], "vn_uvrms = 40\nTotal analysis time (seconds) = 2.5\n")
    write_log(tmp_path, ["spec", "noise", "ss"], "Total analysis time (seconds) = 3.5\n")
    write_log(tmp_path, ["faults", "bug", "run", "spec", "sleep", "ff"], "Total analysis time (seconds) = 7\n")
    assert cpu_table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| noise | 2 | 6 | 4 |" in out
    assert "| sleep (fault bug) | 1 | 7 | 7 |" in out
    assert "| all | 3 | 13 | |" in out


def test_run_without_count_fails(tmp_path, capsys):
    write_log(tmp_path, ["spec", "steps", "tt"], "Total analysis time (seconds) = 100\n")
    write_log(tmp_path, ["spec", "steps", "ss"], "a run cut short\n")
    assert cpu_table.main([str(tmp_path)]) == 1
    assert "1 without a count" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path / "nothing")]) == 1
    assert cpu_table.main([str(tmp_path)]) == 1


def write_command(root, parts, logs):
    folder = os.path.join(root, *parts)
    os.makedirs(folder)
    for name, text in logs.items():
        with open(os.path.join(folder, name), "w") as log:
            log.write(text)


def test_command_benches_sum_their_own_logs(tmp_path, capsys):
    write_command(tmp_path, ["spec", "model", "tt"], {
        "command.log": "sndr_db = 58\n",
        "levels.log": "Total analysis time (seconds) = 300\n",
        "source_noise.log": "Total analysis time (seconds) = 2\n"})
    write_command(tmp_path, ["spec", "flow", "tt"], {"command.log": "setup_slack_ns = 0.4\nflow_cpu_s = 429\n"})
    write_command(tmp_path, ["spec", "logic", "tt"], {"command.log": "failures = 0\n"})
    assert cpu_table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| model | 1 | 302 | 302 |" in out
    assert "| flow | 1 | 429 | 429 |" in out
    assert "| logic | 1, no ngspice or flow run | not counted | |" in out
    assert "| all | 3 | 731 | |" in out
