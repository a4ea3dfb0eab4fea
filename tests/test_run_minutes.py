import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import run_minutes  # noqa: E402
from run_minutes import BadRun, bench_minutes, table  # noqa: E402

T0 = 1_700_000_000


def make_run(root, path, start_name, start, end_name, end):
    folder = root / path
    folder.mkdir(parents=True)
    for name, when in ((start_name, start), (end_name, end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (T0 + when, T0 + when))
    return folder


def test_runs_are_grouped_and_timed(tmp_path):
    make_run(tmp_path, "spec/settle/tt", "run.sp", 0, "run.log", 120)
    make_run(tmp_path, "spec/settle/ss_cold", "run.sp", 30, "run.log", 90)
    make_run(tmp_path, "spec/gain_trim/tt_sample_1", "command.log.cmd", 10, "command.log", 19)
    groups = bench_minutes(tmp_path)
    assert groups == {"spec/settle": [60, 120], "spec/gain_trim": [9]}
    text, total = table([tmp_path])
    assert total == pytest.approx(3.15)
    assert "spec/settle" in text and "3.0" in text


def test_queue_time_is_not_counted(tmp_path):
    # the start is the deck's time, not the folder's; a longer wait must not lengthen the run
    folder = make_run(tmp_path, "spec/hold/tt", "run.sp", 600, "run.log", 660)
    os.utime(folder, (T0, T0))
    assert bench_minutes(tmp_path) == {"spec/hold": [60]}


def test_longest_is_found_in_either_order(tmp_path):
    make_run(tmp_path, "a/spec/x/r1", "run.sp", 0, "run.log", 300)
    make_run(tmp_path, "a/spec/x/r2", "run.sp", 0, "run.log", 60)
    make_run(tmp_path, "b/spec/x/r1", "run.sp", 0, "run.log", 60)
    make_run(tmp_path, "b/spec/x/r2", "run.sp", 0, "run.log", 300)
    for root in (tmp_path / "a", tmp_path / "b"):
        text, total = table([root])
        assert total == pytest.approx(6.0)
        assert text.splitlines()[1].split()[-1] == "5.0"


def test_log_without_start_fails(tmp_path):
    folder = tmp_path / "spec/x/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x\n")
    with pytest.raises(BadRun, match="no run.log.cmd or run.sp"):
        bench_minutes(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "spec/x/tt", "run.sp", 100, "run.log", 50)
    with pytest.raises(BadRun, match="older than its command line"):
        bench_minutes(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(BadRun, match="no runs"):
        bench_minutes(tmp_path)
    with pytest.raises(BadRun, match="not a folder"):
        bench_minutes(tmp_path / "none")
    assert run_minutes.main(["run_minutes.py", str(tmp_path / "none")]) == 1


def test_fault_wrapper_is_not_counted_twice(tmp_path):
    wrapper = make_run(tmp_path, "faults/x", "run.log.cmd", 0, "run.log", 600)
    make_run(wrapper, "run/spec/model/tt", "command.log.cmd", 10, "command.log", 130)
    assert bench_minutes(tmp_path) == {"faults/x/run/spec/model": [120]}


def test_command_with_runs_of_its_own_counts_through_them(tmp_path):
    command = make_run(tmp_path, "spec/model/tt", "command.log.cmd", 0, "command.log", 200)
    make_run(command, "dac", "run.sp", 10, "run.log", 70)
    make_run(command, "column0", "run.sp", 20, "run.log", 140)
    make_run(tmp_path, "spec/model/ss_cold", "command.log.cmd", 0, "command.log", 90)
    assert bench_minutes(tmp_path) == {"spec/model": [60, 90, 120]}


def test_command_and_its_run_in_one_folder_count_once(tmp_path):
    folder = make_run(tmp_path, "spec/gain_trim/tt_sample_1", "command.log.cmd", 0, "command.log", 100)
    for name, when in (("run.sp", 10), ("run.log", 90)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (T0 + when, T0 + when))
    for name, when in (("post.log.cmd", 95), ("post.log", 96)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (T0 + when, T0 + when))
    assert bench_minutes(tmp_path) == {"spec/gain_trim": [1, 80]}


def test_drc_steps_are_grouped_by_cell(tmp_path):
    make_run(tmp_path, "cells/clema_bias", "extract.log.cmd", 0, "extract.log", 30)
    make_run(tmp_path, "cells/clema_bias/drc", "main.log.cmd", 0, "main.log", 60)
    assert bench_minutes(tmp_path) == {"cells/clema_bias": [30, 60]}
