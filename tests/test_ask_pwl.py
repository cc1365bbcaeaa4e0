import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ask_pwl  # noqa: E402


def test_committed_include_is_the_generators():
    made = subprocess.run([sys.executable, str(ROOT / "tools" / "ask_pwl.py")], capture_output=True,
                          text=True, check=True).stdout
    assert (ROOT / "bench" / "ask_voc.inc").read_text() == made


def test_bursts():
    points, bursts, end = ask_pwl.timeline()
    assert len(bursts) == 7
    assert [round(width * 1e9) for _, _, width, _ in bursts] == [12500, 3125] * 3 + [13125]
    for (start, stop, width, _), taris in zip(bursts, [24] * 6 + [16]):
        tari = 2 * width if taris == 24 else width / 0.525
        lows = [t for t, v in points if start < t < stop - ask_pwl.HOLD and v == "0"]
        assert len(lows) == 2 * 16     # each low: the end of its fall, the start of its rise
        assert abs(stop - ask_pwl.HOLD - start - taris * tari) < 1e-12
    assert end == bursts[-1][1]


def test_data0_burst_at_the_5ma_level():
    points, bursts, _ = ask_pwl.timeline()
    start, stop, width, ends = bursts[-1]
    assert [v for t, v in points if start <= t <= stop] == ["{voc5m}", "0", "0", "{voc5m}"] * 16 + ["{voc5m}"]
    assert len(ends) == 16
    assert abs(ends[0] - (start + 25e-6 - 0.25e-6)) < 1e-12
    assert all(abs(b - a - 25e-6) < 1e-12 for a, b in zip(ends, ends[1:]))
    for low_end in ends:
        k = [t for t, _ in points].index(low_end)
        fall_end, rise_end = points[k - 1][0], points[k + 1][0]
        assert points[k][1] == "0" and points[k + 1][1] == "{voc5m}"
        # width at the edges' midpoints: 0.525 Tari
        assert abs((rise_end - 0.25e-6) - (fall_end - 0.25e-6) - 0.525 * 25e-6) < 1e-12


def test_only_the_last_burst_gives_low_ends():
    _, bursts, _ = ask_pwl.timeline()
    text = (ROOT / "bench" / "ask_voc.inc").read_text()
    assert text.count(".csparam ask_lowend") == 16
    assert f".csparam ask_lowend15 = {bursts[-1][3][-1]:.7e}" in text


def test_a_low_longer_than_its_symbol_is_refused():
    with pytest.raises(ValueError):
        ask_pwl.burst(0.0, 25e-6, ask_pwl.DATA0, 1.0, "{voc5m}")
    with pytest.raises(ValueError):
        ask_pwl.burst(0.0, 25e-6, ask_pwl.PIE, 0.0, "{voc5m}")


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
    for start, stop, _, _ in bursts:
        before = [v for t, v in points if t <= start][-1]
        inside = {v for t, v in points if start <= t <= stop}
        after = [v for t, v in points if t >= stop][0]
        assert after == before and inside == {before, "0"}
        last_low = max(t for t, v in points if t < stop and v == "0")
        assert len([t for t, v in points if last_low < t <= stop]) == 2    # the rise's end, the hold's
        settled = [t for t, v in points if t < start][-1]
        assert start - settled >= 0.3e-3 - 1e-12                           # held before it too
