# =============================================================================
# test_bench_times.py  Wall times of a sign-off run folder
# =============================================================================

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_times)


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_deck_and_command_runs_are_timed(tmp_path):
    deck = tmp_path / "spec" / "pattern" / "slow"
    touch(deck / "run.sp", 1000)
    touch(deck / "run.log", 1600)
    command = tmp_path / "spec" / "access" / "slow_temp_85"
    touch(command / "command.log.cmd", 2000)
    touch(command / "run.sp", 2010)
    touch(command / "run.log", 2100)
    touch(command / "command.log", 2120)
    found = sorted(bench_times.runs(tmp_path))
    assert found == [("access", "slow_temp_85", 120), ("pattern", "slow", 600)]


def test_a_run_without_its_start_is_left_out(tmp_path):
    touch(tmp_path / "spec" / "io" / "typical" / "run.log", 50)
    assert list(bench_times.runs(tmp_path)) == []


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.main(["bench_times.py", str(tmp_path / "none")])


def test_folder_with_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.main(["bench_times.py", str(tmp_path)])
