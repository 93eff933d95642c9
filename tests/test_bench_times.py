import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def make_run(root, bench, run, seconds, log_name="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    command, log = folder / (log_name + ".cmd"), folder / log_name
    command.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_times_and_budget(tmp_path, capsys):
    make_run(tmp_path, "wake", "tt", 200.0)
    make_run(tmp_path, "wake", "ss_cold", 400.0)
    make_run(tmp_path, "mc", "tt_sample_2", 30.0)
    make_run(tmp_path, "mc", "tt_sample_1", 90.0)
    assert bench_times.main([str(tmp_path)]) == 0
    lines = {tuple(line.split()[:2]): line for line in capsys.readouterr().out.splitlines()}
    assert "200.0 s over budget" in lines[("wake", "tt")]
    assert "over budget" not in lines[("wake", "ss_cold")]
    assert "over budget" not in lines[("mc", "tt_sample_2")]
    assert "90.0 s over budget" in lines[("mc", "tt_sample_1")]


@pytest.mark.parametrize("run,expected", [
    ("tt", 180.0), ("tt_tramp_0.001", 180.0), ("tt_sample_7", 60.0),
    ("ss_cold_sample_7", 60.0), ("ff_hot", None), ("ss_cold_tramp_1e-06", None),
])
def test_budget_by_folder(run, expected):
    assert bench_times.budget(run) == expected


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "wake", "tt", 10.0)
    (tmp_path / "spec" / "wake" / "tt" / "run.log").unlink()
    assert bench_times.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1


def test_command_benches_are_timed(tmp_path, capsys):
    make_run(tmp_path, "model", "tt", 190.0, log_name="command.log")
    make_run(tmp_path, "seq_bench", "tt", 2.0, log_name="command.log")
    assert bench_times.main([str(tmp_path)]) == 0
    lines = {tuple(line.split()[:2]): line for line in capsys.readouterr().out.splitlines()}
    assert "190.0 s over budget" in lines[("model", "tt")]
    assert "over budget" not in lines[("seq_bench", "tt")]


def test_missing_command_log_fails(tmp_path):
    make_run(tmp_path, "model", "tt", 10.0, log_name="command.log")
    (tmp_path / "spec" / "model" / "tt" / "command.log").unlink()
    assert bench_times.main([str(tmp_path)]) == 1
