import os

import pytest

from sram10t import schedule as ci_schedule


def test_makespan_of_a_known_schedule():
    # Two cores: 30 and 10 start together, 20 follows the 10 and ends at 30, 5 follows at 30.
    assert ci_schedule.makespan([30, 10, 20, 5], 2) == 35
    assert ci_schedule.makespan([30, 10, 20, 5], 1) == 65
    assert ci_schedule.makespan([30, 10, 20, 5], 4) == 30


def test_order_matters():
    assert ci_schedule.makespan([10, 10, 40], 2) == 50
    assert ci_schedule.makespan([40, 10, 10], 2) == 40


def folder(root, bench, run, start, seconds, log=True):
    path = root / "signoff" / "cfg" / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.sp").write_text("deck\n")
    os.utime(path / "run.sp", (start, start))
    if log:
        (path / "run.log").write_text("log\n")
        os.utime(path / "run.log", (start + seconds, start + seconds))


def test_runs_in_start_order(tmp_path):
    folder(tmp_path, "wm", "tt", 1000, 20)
    folder(tmp_path, "macro", "tt", 500, 600)
    found = ci_schedule.runs(tmp_path)
    assert [bench for _, _, bench in found] == ["macro", "wm"]
    assert [seconds for _, seconds, _ in found] == [600, 20]


def test_command_run_from_first_file_to_last_log(tmp_path):
    path = tmp_path / "signoff" / "cfg" / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    for name, when in (("read.sp", 100), ("read.log", 160), ("cap.sp", 170), ("cap.log", 400)):
        (path / name).write_text("x\n")
        os.utime(path / name, (when, when))
    assert ci_schedule.runs(tmp_path) == [(100, 300, "model")]


def test_run_without_log_fails(tmp_path):
    folder(tmp_path, "macro", "tt", 500, 600, log=False)
    with pytest.raises(FileNotFoundError):
        ci_schedule.runs(tmp_path)


def test_empty_build_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ci_schedule.runs(tmp_path)
