import os

import pytest

from fogs import runtime


def run_folder(path, start, files):
    path.mkdir(parents=True)
    command = path / "run.log.cmd"
    command.write_text("cd here && ngspice -b run.sp\n")
    os.utime(command, (start, start))
    for name, time in files.items():
        (path / name).parent.mkdir(parents=True, exist_ok=True)
        (path / name).write_text("x")
        os.utime(path / name, (time, time))


def test_runs_are_timed_from_their_command_line(tmp_path):
    run_folder(tmp_path / "fogs/spec/step/slow", 1000, {"run.log": 1090, "cells.spice": 10})
    run_folder(tmp_path / "fogs/spec/linearity/typical_sample_1", 2000, {"run.log": 2030, "model_ramp/out.txt": 2300})
    run_folder(tmp_path / "fogs/spec/linearity/typical_sample_2", 3000, {"run.log": 3100})
    run_folder(tmp_path / "fogs/faults/switch_lsb_drained/spec/linearity/slow", 4000, {"run.log": 4050})
    lines = runtime.table(tmp_path).splitlines()
    assert "| fogs: linearity with mismatch | 2 | 100 to 300 | 400 |" in lines
    assert "| fogs: step | 1 | 90 | 90 |" in lines
    assert "| fogs: fault switch_lsb_drained | 1 | 50 | 50 |" in lines
    assert lines[2].startswith("| fogs: linearity with mismatch")
    assert lines[-1] == "| all runs | 4 | | 540 |"


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        runtime.table(tmp_path)


def test_a_run_without_its_command_line_fails(tmp_path):
    (tmp_path / "fogs/spec/step/slow").mkdir(parents=True)
    (tmp_path / "fogs/spec/step/slow/run.log").write_text("x")
    with pytest.raises(SystemExit):
        runtime.table(tmp_path)
