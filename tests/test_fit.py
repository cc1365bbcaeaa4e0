"""Tests of the model bench's measurements and fit (model/fit.py) on waveforms with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "x.dat"
    path.write_text(text)
    return str(path)


def test_read_table_known(tmp_path):
    got = fit.read_table(write(tmp_path, "time v(a) i\n0 1 2\n1e-6 3 -4e-3\n2e-6 5 6\n"), ["t", "a", "i"])
    assert got["a"].tolist() == [1, 3, 5] and got["i"][1] == -4e-3


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1 x\n2 3\n", "time v(a)\n0 1 7\n1 2 8\n2 3 9\n",
                                  "time v(a)\n0 1\n", "time v(a)\n0 nan\n1 2\n2 3\n", ""])
def test_read_table_garbled_fails(tmp_path, text):
    with pytest.raises(fit.Failed):
        fit.read_table(write(tmp_path, text), ["t", "a"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(fit.Failed):
        fit.read_table(str(tmp_path / "none.dat"), ["t", "a"])


def test_figures_reads_measures_and_echoes():
    got = fit.figures("vmax_v              =  3.144957e+00 at=  2.4e-04\nerr_mv = -0.065\nnoise here\nx = y\n")
    assert got == {"vmax_v": 3.144957, "err_mv": -0.065}


def test_crossing_both_directions():
    t = np.linspace(0, 1, 11)
    y = np.concatenate((np.linspace(0, 1, 6), np.linspace(0.8, 0, 5)))
    assert fit.crossing(t, y, 0.5, True) == pytest.approx(0.25)
    # falling: 0.6 at t = 0.7, 0.4 at t = 0.8
    assert fit.crossing(t, y, 0.5, False) == pytest.approx(0.75)
    assert fit.crossing(t, y, 2.0, True) is None
    assert fit.crossing(t, y, 0.5, True, start=0.3) is None


def test_window_mean_of_a_ramp_and_its_window():
    t = np.array([0, 1e-3, 3e-3, 4e-3])
    y = 2 * t
    assert fit.window_mean(t, y, 1e-3, 3e-3) == pytest.approx(4e-3)
    with pytest.raises(fit.Failed):
        fit.window_mean(t, y, 1e-3, 5e-3)


def test_divider_known_and_wrong_sign():
    v = np.linspace(1.5, 3.6, 43)
    ratio, rdiv = fit.divider(v, 0.4 * v, v / 15e6, 3.0)
    assert ratio == pytest.approx(0.4) and rdiv == pytest.approx(15e6)
    with pytest.raises(fit.Failed):
        fit.divider(v, 0.4 * v, -v / 15e6, 3.0)
    with pytest.raises(fit.Failed):
        fit.divider(v, 0.4 * v, v / 15e6, 4.0)


def square_law(vgs, vds):
    return 1e-3 * np.maximum(vgs - 0.5, 0) ** 2 * (1 + 0.1 * vds) + 1e-12


def test_shunt_grid_known():
    gs, ds = np.arange(0, 2.0001, 0.05), np.arange(0, 3.0001, 0.5)
    vgs, vds = np.tile(gs, len(ds)), np.repeat(ds, len(gs))
    gs0, dgs, ngs, ds0, dds, nds, logid = fit.shunt_grid(vgs, vds, square_law(vgs, vds))
    assert (ngs, nds) == (len(gs), len(ds)) and dgs == pytest.approx(0.05) and dds == pytest.approx(0.5)
    k = 2 * ngs + 30                                     # VDS 1.0, VGS 1.5
    assert 10 ** logid[k] == pytest.approx(1e-3 * 1.0 * 1.1, rel=1e-6)


def test_shunt_grid_garbled_fails():
    gs = np.arange(0, 2.0001, 0.05)
    vgs, vds = np.tile(gs, 3)[:-1], np.repeat([0, 1, 2], len(gs))[:-1]
    with pytest.raises(fit.Failed):
        fit.shunt_grid(vgs, vds, square_law(vgs, vds))


def bias_waveforms(vwork=0.8, release=20e-6, vnom=3.0):
    """The bias deck's phases with a known working VRECT and release time."""
    t = np.arange(0, 2.301e-3, 0.5e-6)
    v = np.interp(t, [0, 1e-6, 301e-6, 1.301e-3, 2.301e-3], [0, 1.5, 1.5, 0.5, 0.98 * vnom])
    t_up = vwork / 1.5 * 1e-6
    enb = np.where(t < t_up + release, v, 0.0)
    ibn = np.where(v >= vwork, 20e-9, 20e-9 * 0.5)
    ibn[t < t_up] = 0
    ib = 40e-9 * np.minimum(v / 1.5, 1)
    ia = 30e-9 * v / 3
    return t, v, enb, ibn, ib, ia, np.zeros_like(t)


def test_bias_known():
    tstart, vwork, table = fit.bias(*bias_waveforms())
    assert tstart == pytest.approx(20e-6, abs=1e-6)
    assert vwork == pytest.approx(0.8, abs=0.01)
    volts = [row[0] for row in table]
    assert volts[0] == 0 and np.allclose(np.diff(volts), 0.05)
    row = table[30]                                     # 1.5 V
    assert row[0] == pytest.approx(1.5) and row[1] == pytest.approx(40e-9, rel=0.01) and row[2] == pytest.approx(15e-9, rel=0.01)
    assert table[5][1] == pytest.approx(40e-9 * 0.5 / 1.5 * 0.25 / 0.5, rel=0.01)   # 0.25 V: scaled below 0.5 V


def test_bias_that_never_starts_fails():
    t, v, enb, ibn, ib, ia, ish = bias_waveforms()
    with pytest.raises(fit.Failed):
        fit.bias(t, v, enb, np.zeros_like(t), ib, ia, ish)
    with pytest.raises(fit.Failed):
        fit.bias(t, v, v, ibn, ib, ia, ish)             # ENB never falls


def test_step_rate_both_directions():
    t = np.linspace(0, 100e-6, 1001)
    rise = np.clip((t - 10e-6) * 1e5, 0, 3)             # 0.1 V/us after a 10 us delay
    assert fit.step_rate(t, rise, 0, 100e-6, True, 0.9) == pytest.approx(0.9 / 19e-6, rel=1e-3)
    fall = np.clip(1.2 - t * 2e4, 0, 3)                 # 20 mV/us
    assert fit.step_rate(t, fall, 0, 100e-6, False, 0.3) == pytest.approx(-2e4 * 1e0, rel=1e-3)
    slow = 1.2 - t * 100.0                              # never reaches 0.3: the window's mean
    assert fit.step_rate(t, slow, 0, 100e-6, False, 0.3) == pytest.approx(-100.0, rel=1e-3)


def amp_waveforms(vos=-0.2e-3, wu=1.1e4, boost_rise=5e5, boost_fall=3e6):
    """OUT and the error through the amp deck's schedule, from a gate that moves at
    wu e + boost (rise) or wu e - boost (fall) for every step beyond 20 mV."""
    _, _, _, tstop, phases = fit.amp_schedule(3.0)
    t = np.arange(0, tstop, 0.1e-6)
    err = np.full_like(t, vos)
    out = np.full_like(t, 0.9)
    w0, w1 = phases["wu"]
    late = t >= w0
    out[late] = 0.9 + 0.004 * (1 - np.exp(-(t[late] - w0) * wu))
    out[t >= w1] = 1.2                                   # servoed to 1.2 V between the falls
    out[t >= phases["fall"][-1][2]] = 0.0                # low between the rises
    for side, sign in (("fall", -1), ("rise", 1)):
        for e, start, stop in phases[side]:
            inside = (t >= start) & (t <= stop + 0.05e-6)
            err[inside] = vos + sign * e
            rate = wu * e + (boost_rise if side == "rise" else boost_fall) * (e > 0.02)
            base = 1.2 if side == "fall" else 0.0
            out[inside] = np.clip(base + sign * rate * (t[inside] - start), 0, 3)
    return t, out, err, phases


def test_amplifier_known():
    t, out, err, phases = amp_waveforms()
    vos, wu, rise, fall = fit.amplifier(t, out, err, phases)
    assert vos == pytest.approx(-0.2e-3, abs=1e-6)
    assert wu == pytest.approx(1.1e4, rel=0.02)
    assert [e for e, _ in rise] == pytest.approx([3e-3, 10e-3, 40e-3, 150e-3], abs=1e-5)
    assert rise[0][1] == pytest.approx(0, abs=2) and rise[2][1] == pytest.approx(5e5, rel=0.02)
    assert fall[1][1] == pytest.approx(0, abs=2) and fall[3][1] == pytest.approx(3e6, rel=0.02)


def test_amplifier_wrong_sign_fails():
    t, out, err, phases = amp_waveforms()
    with pytest.raises(fit.Failed):
        fit.amplifier(t, 1.8 - out, err, phases)


def test_amplifier_that_does_not_answer_the_step_fails():
    t, out, err, phases = amp_waveforms()
    w0, w1 = phases["wu"]
    out[(t >= w0) & (t < w1)] = 0.9
    with pytest.raises(fit.Failed):
        fit.amplifier(t, out, err, phases)
