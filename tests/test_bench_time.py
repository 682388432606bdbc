import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_time  # noqa: E402


def run_folder(root, parts, name, seconds, start=1_000_000.0):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.cmd", folder / name
    command.write_text("cd . && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_are_summed_by_bench(tmp_path):
    run_folder(tmp_path, ("spec", "modulator", "typical"), "command.log", 300)
    run_folder(tmp_path, ("spec", "modulator", "slow_cold", "1"), "command.log", 420)
    run_folder(tmp_path, ("spec", "ota_ac", "typical"), "run.log", 20)
    run_folder(tmp_path, ("faults", "startup_disabled"), "run.log", 9)
    run_folder(tmp_path, ("spec", "ota_ac", "typical"), "ignored.log", 1000)
    times, runs = bench_time.bench_times(tmp_path)
    assert times == {"modulator": 720, "ota_ac": 20, "fault startup_disabled": 9}
    assert runs == {"modulator": 2, "ota_ac": 1, "fault startup_disabled": 1}


@pytest.mark.parametrize("first, second", [(60, 600), (600, 60)])
def test_the_total_is_printed_in_minutes(tmp_path, capsys, first, second):
    run_folder(tmp_path, ("spec", "step", "typical"), "run.log", first)
    run_folder(tmp_path, ("spec", "step", "fast_hot"), "run.log", second)
    assert bench_time.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "step: 2 runs, 11.0 min" in printed
    assert "benches and faults: 11.0 core-minutes" in printed


def test_a_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, ("spec", "step", "typical"), "run.log", -5)
    with pytest.raises(bench_time.RunError, match="older"):
        bench_time.bench_times(tmp_path)


def test_a_command_without_its_log_fails(tmp_path):
    run_folder(tmp_path, ("spec", "step", "typical"), "run.log", 5)
    (tmp_path / "spec" / "step" / "typical" / "run.log").unlink()
    with pytest.raises(bench_time.RunError, match="no log"):
        bench_time.bench_times(tmp_path)


@pytest.mark.parametrize("make", [lambda root: None, lambda root: (root / "spec").mkdir()])
def test_a_folder_without_runs_fails(tmp_path, capsys, make):
    make(tmp_path)
    assert bench_time.main([str(tmp_path)]) == 1
    assert "bench_time:" in capsys.readouterr().err
