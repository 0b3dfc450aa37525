import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_times", Path(__file__).parents[1] / "design/bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def run_folder(root, bench, run, start, end):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.sp", start - 1), ("run.log", end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))


def test_seconds_from_command_file_to_last_write(tmp_path):
    run_folder(tmp_path, "ac", "tt", 1000.0, 1012.5)
    assert bench_times.collect(tmp_path) == {("ac", "tt"): [12.5, 1]}


def test_samples_add_up_under_their_corner(tmp_path):
    run_folder(tmp_path, "ac", "tt", 1000.0, 1003.0)
    run_folder(tmp_path, "ac", "tt_sample_1", 1000.0, 1002.0)
    run_folder(tmp_path, "ac", "slow_hot", 1000.0, 1007.0)
    table = bench_times.collect(tmp_path)
    assert table[("ac", "tt")] == [5.0, 2]
    assert table[("ac", "slow_hot")] == [7.0, 1]
    text = bench_times.render("divbalun", table)
    assert "5 (2)" in text and text.index("tt") < text.index("slow_hot")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(tmp_path / "absent")


def test_run_without_command_file_fails(tmp_path):
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x")
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(tmp_path)
