import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ask_pwl  # noqa: E402


def test_committed_include_is_the_generators():
    made = subprocess.run([sys.executable, str(ROOT / "tools" / "ask_pwl.py")], capture_output=True,
                          text=True, check=True).stdout
    assert (ROOT / "bench" / "ask_voc.inc").read_text() == made


def test_bursts():
    points, bursts, end = ask_pwl.timeline()
    assert len(bursts) == 6
    assert [round(width * 1e9) for _, _, width in bursts] == [12500, 3125] * 3
    for start, stop, width in bursts:
        tari = 2 * width
        lows = [t for t, v in points if start < t < stop - ask_pwl.HOLD and v == "0"]
        assert len(lows) == 2 * ask_pwl.SYMBOLS     # each low: the end of its fall, the start of its rise
        assert abs(stop - ask_pwl.HOLD - start - 8 * 3 * tari) < 1e-12
    assert end == bursts[-1][1]


def test_times_rise_and_ramps_are_slow():
    points, _, _ = ask_pwl.timeline()
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    level = {"0": 0.0, **{f"{{{name}}}": ask_pwl.voc_range1(current) for name, current, _ in ask_pwl.LEVELS}}
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        step = level[v1] - level[v0]
        if step > 0 and level[v0] > 0 or v0 == "0" and t0 == 0:
            assert step / (t1 - t0) <= 13e3          # ramps between levels, as the peak row's


def test_held_before_and_after_each_burst():
    points, bursts, _ = ask_pwl.timeline()
    for start, stop, _ in bursts:
        before = [v for t, v in points if t <= start][-1]
        inside = {v for t, v in points if start <= t <= stop}
        after = [v for t, v in points if t >= stop][0]
        assert after == before and inside == {before, "0"}
        last_low = max(t for t, v in points if t < stop and v == "0")
        assert len([t for t, v in points if last_low < t <= stop]) == 2    # the rise's end, the hold's
