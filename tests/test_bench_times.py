import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def make_run(folder, bench, point, start, seconds):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.sp").write_text("deck\n")
    (run / "run.log").write_text("log\n")
    os.utime(run / "run.sp", (start, start))
    os.utime(run / "run.log", (start + seconds, start + seconds))


def test_known_answer(tmp_path):
    make_run(tmp_path, "loop", "a", 1000, 40)
    make_run(tmp_path, "loop", "b", 1000, 280)
    make_run(tmp_path, "vlim", "a", 2000, 6)
    found = bench_times.times(tmp_path)
    assert found["loop"] == (2, 320, 280)
    assert found["vlim"] == (1, 6, 6)


@pytest.mark.parametrize("first,second", [(12, 90), (90, 12)])
def test_longest_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "peak", "p1", 1000, first)
    make_run(tmp_path, "peak", "p2", 1000, second)
    assert bench_times.times(tmp_path)["peak"] == (2, 102, 90)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "iq", "a", 1000, 5)
    (tmp_path / "spec" / "iq" / "a" / "run.log").unlink()
    with pytest.raises(bench_times.Unreadable):
        bench_times.times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "iq", "a", 1000, -5)
    with pytest.raises(bench_times.Unreadable):
        bench_times.times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.Unreadable):
        bench_times.times(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.Unreadable):
        bench_times.times(tmp_path)


def test_command_bench_known_answer_and_missing_log(tmp_path):
    run = tmp_path / "spec" / "model" / "tt_range_1"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 model/fit.py\n")
    (run / "command.log").write_text("ratio = 0.4\n")
    os.utime(run / "command.log.cmd", (1000, 1000))
    os.utime(run / "command.log", (1033, 1033))
    assert bench_times.times(tmp_path)["model"] == (1, 33, 33)
    (run / "command.log").unlink()
    with pytest.raises(bench_times.Unreadable):
        bench_times.times(tmp_path)
