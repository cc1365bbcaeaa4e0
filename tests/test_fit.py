"""Tests of the model bench's measurements and fit (model/fit.py) on waveforms with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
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


def trip_time(e):
    """The synthetic fast pull-down: it trips after 0.5 us / e (volts) beyond 50 mV under balance."""
    return 0.5e-6 / e if e > 0.05 else None


def amp_waveforms(vos=-0.2e-3, wu=1.1e4, boost_rise=5e5):
    """OUT and the error through the amp deck's schedule, from a gate that moves at wu e +
    boost (every rise step beyond 20 mV), and on a fall step at wu e until the fast pull-down
    trips (trip_time) and then collapses at 1e6 e V/s."""
    _, _, _, tstop, phases = fit.amp_schedule(3.0)
    t = np.arange(0, tstop, 0.1e-6)
    err = np.full_like(t, vos)
    out = np.full_like(t, 0.9)
    w0, w1 = phases["wu"]
    late = t >= w0
    out[late] = 0.9 + 0.004 * (1 - np.exp(-(t[late] - w0) * wu))
    out[t >= w1] = 1.2                                   # servoed to 1.2 V between the falls
    out[t >= phases["fall"][-1][2]] = 0.0                # low between the rises
    for e, start, stop in phases["rise"]:
        inside = (t >= start) & (t <= stop + 0.05e-6)
        err[inside] = vos + e
        out[inside] = np.clip((wu * e + boost_rise * (e > 0.02)) * (t[inside] - start), 0, 3)
    for e, start, stop in phases["fall"]:
        inside = (t >= start) & (t <= stop + 0.05e-6)
        err[inside] = vos - e
        s = t[inside] - start
        line = 1.2 - wu * e * s
        if trip_time(e) is not None:
            line = np.where(s > trip_time(e), 1.2 - wu * e * s - 1e6 * e * (s - trip_time(e)), line)
        out[inside] = np.clip(line, 0, 3)
    return t, out, err, phases


def test_amplifier_known():
    t, out, err, phases = amp_waveforms()
    vos, wu, rise, fall = fit.amplifier(t, out, err, phases)
    assert vos == pytest.approx(-0.2e-3, abs=1e-6)
    assert wu == pytest.approx(1.1e4, rel=0.02)
    assert [e for e, _ in rise] == pytest.approx([3e-3, 10e-3, 40e-3, 150e-3], abs=1e-5)
    assert rise[0][1] == pytest.approx(0, abs=2) and rise[2][1] == pytest.approx(5e5, rel=0.02)
    assert [row[0] for row in fall] == pytest.approx([e for e, _ in fit.FALLS], abs=1e-5)
    for e, rate, collapse in fall:
        if trip_time(e) is None:
            assert rate == 0 and collapse == 0
        else:
            # seen once OUT is TRIP_DROP under the integrator's line: after the trip, collapsing
            seen = trip_time(e) + fit.TRIP_DROP / (1e6 * e)
            assert rate == pytest.approx(1 / seen, rel=0.02) and collapse == pytest.approx(1e6 * e, rel=0.02)


def test_trip_known_and_none():
    t = np.linspace(0, 20e-6, 2001)
    out = np.where(t < 5e-6, 1.2 - 1e3 * t, 1.2 - 1e3 * t - 2e5 * (t - 5e-6))    # 1 mV/us, then 0.2 V/us more
    rate, collapse = fit.trip(t, out, 0.1, 1e4, 0, 20e-6)
    assert rate == pytest.approx(1 / 5.5e-6, rel=1e-3) and collapse == pytest.approx(2e5 + 1e3, rel=1e-3)
    assert fit.trip(t, 1.2 - 1e3 * t, 0.1, 1e4, 0, 20e-6) == (0.0, 0.0)


def test_release_takes_the_step_nearest_300_mv_in_either_order():
    fall = [(0.1, 1 / 17e-6, 4e5), (0.3, 1 / 7e-6, 9e5), (1.0, 1 / 0.4e-6, 1.2e7), (0.04, 0.0, 0.0)]
    assert fit.release(fall) == pytest.approx(7e-6 / 2.5)
    assert fit.release(list(reversed(fall))) == pytest.approx(7e-6 / 2.5)
    with pytest.raises(fit.Failed):
        fit.release([(0.04, 0.0, 0.0)])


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


def test_bias_adds_the_guard_to_the_amplifier_column():
    t, v, enb, ibn, ib, ia, ish = bias_waveforms()
    _, _, plain = fit.bias(t, v, enb, ibn, ib, ia, ish)
    _, _, guarded = fit.bias(t, v, enb, ibn, ib, ia, ish, ig=np.full_like(t, 10e-9))
    assert guarded[30][2] == pytest.approx(plain[30][2] + 10e-9, rel=1e-6)   # 1.5 V
    assert guarded[30][1] == plain[30][1]


# ---------------------------------------------------------------- the shunt's share and gate

def shunt_sweep(section=0.5):
    gs, ds = np.arange(0, 2.0001, 0.05), np.arange(0, 3.6001, 0.5)
    vgs, vds = np.tile(gs, len(ds)), np.repeat(ds, len(gs))
    main = square_law(vgs, vds)
    return vgs, vds, main, section * main * (1 + 0.2 * (vds > 2.7))     # another share off the 3.0 V line


def test_guard_share_known_on_the_line_nearest_vnom():
    vgs, vds, main, guard = shunt_sweep()
    rows = fit.guard_share(vgs, vds, main, guard, 2.9)                  # nearest line 3.0 V
    assert rows[0][0] == pytest.approx(0.3) and rows[1][0] - rows[0][0] == pytest.approx(0.1)
    assert all(x == pytest.approx(0.6) for _, x in rows)
    rows = fit.guard_share(vgs, vds, main, guard, 2.6)                  # nearest line 2.5 V
    assert all(x == pytest.approx(0.5) for _, x in rows)


def test_guard_share_of_a_dead_section_fails():
    vgs, vds, main, _ = shunt_sweep()
    with pytest.raises(fit.Failed):
        fit.guard_share(vgs, vds, main, np.zeros_like(main), 3.0)


def test_gate_for_known_and_out_of_reach():
    vgs, vds, main, _ = shunt_sweep()
    table = fit.shunt_grid(vgs, vds, main)
    # square_law at VDS 3.0: 1e-3 (VGS - 0.5)^2 1.3 = 1 mA at VGS = 0.5 + 1/sqrt(1.3)
    assert fit.gate_for(table, 3.0, 1e-3) == pytest.approx(0.5 + 1 / math.sqrt(1.3), abs=3e-3)
    with pytest.raises(fit.Failed):
        fit.gate_for(table, 3.0, 1.0)


def test_crowbar_known_and_short():
    t = np.linspace(0, 100e-6, 100001)
    ig = 10e-9 + 3e-6 * ((t > 28e-6) & (t < 30e-6)) + 1e-6 * ((t > 40e-6) & (t < 41e-6))
    rows = fit.crowbar(t, ig, 20e-6, 80e-6)                          # a hold from 20 to 80 us
    assert rows[0][0] == pytest.approx(1e-6) and rows[1][0] - rows[0][0] == pytest.approx(1e-6)
    assert rows[-1][0] <= fit.CROWBAR_SPAN
    got = dict((round(w * 1e6, 3), i) for w, i in rows)
    # bins of 1 us from 0.5 us after the cut: 3 uA from 8 to 10 us, 1 uA from 20 to 21 us
    assert got[9.0] == pytest.approx(3e-6, rel=1e-3) and got[8.0] == pytest.approx(1.5e-6, rel=3e-3)
    assert got[20.0] == pytest.approx(0.5e-6, rel=1e-2) and got[5.0] == pytest.approx(0, abs=1e-10)
    assert sum(i for _, i in rows) * 1e-6 == pytest.approx(7e-12, rel=0.01)    # the charge, 7 pC
    with pytest.raises(fit.Failed):
        fit.crowbar(t, ig, 20e-6, 22e-6)


def test_kick_known_and_still():
    t = np.linspace(0, 5e-6, 5001)
    gsh = np.where(t < 1e-6, 0.85, 0.85 - 0.2 * np.exp(-(t - 1e-6) / 0.3e-6))
    depth, tau = fit.kick(t, gsh, 1e-6, 4e-6)
    assert depth == pytest.approx(0.2, rel=1e-3) and tau == pytest.approx(0.3e-6, rel=0.01)
    with pytest.raises(fit.Failed):
        fit.kick(t, np.full_like(t, 0.85), 1e-6, 4e-6)


# ---------------------------------------------------------------- the guard

def test_solve_known_outside_and_soft():
    assert fit.solve(lambda x: x * x, 2.0, 0.0, 3.0) == pytest.approx(math.sqrt(2), abs=1e-6)
    assert fit.solve(lambda x: None if x > 2 else x, 1.5, 0.0, 3.0) == pytest.approx(1.5, abs=1e-6)
    with pytest.raises(fit.Failed):
        fit.solve(lambda x: x, 5.0, 0.0, 3.0)
    assert fit.solve(lambda x: x, 5.0, 0.0, 3.0, strict=False) == 3.0
    assert fit.solve(lambda x: x, -5.0, 0.0, 3.0, strict=False) == 0.0


def test_intervals_known():
    t = np.linspace(0, 10, 1001)
    v = np.full_like(t, 3.0)
    y = np.where(((t > 2) & (t < 4)) | (t > 8), 3.0, 0.0)
    pairs = fit.intervals(t, y, v, 0, 10)
    assert len(pairs) == 2
    assert pairs[0] == pytest.approx((2.005, 3.995), abs=0.01) and pairs[1] == pytest.approx((8.005, 10), abs=0.01)
    assert fit.intervals(t, y, v, 3, 5)[0] == pytest.approx((3, 3.995), abs=0.01)


GUARD_P = {"k": 2800.0, "a": 0.036, "b": 0.0259, "kup": 20.0, "dup": 0.01, "sup": 0.036, "leak": 28000.0,
           "eps": 0.03, "sf": 0.05, "qh": 0.035, "dz": 2800.0, "sr": 5000.0, "dr": 0.07, "rmax": 0.11,
           "td": 12e-9, "tfrz": 28e-6, "ktm": 0.7, "tlo": 15e-6}


def test_sense_at_rest_and_on_a_slow_ramp():
    sub = fit.sense(GUARD_P, np.full(50, 3.0))
    assert np.allclose(sub[:, 3], GUARD_P["k"] * fit.GUARD_DT) and np.allclose(sub[:, 4], GUARD_P["k"] * fit.GUARD_DT)
    # a rise of 20 mV/us held: q settles where the net current carries it, k (e^(q/a) - e^(-q/b)) = s
    rate = 2e4
    sub = fit.sense(GUARD_P, 3.0 + rate * fit.GUARD_DT * np.arange(3000))
    net = (sub[-1, 3] - sub[-1, 4]) / sub[-1, 5]
    assert net == pytest.approx(rate, rel=1e-3)
    assert sub[-1, 3] > 5 * sub[-1, 4]                                   # a rise: the rise side carries it


def test_paths_cut_on_a_fast_fall_and_release_on_the_rise():
    ts = np.arange(0, 30e-6, fit.GUARD_DT)
    v = np.interp(ts, [0, 2e-6, 2.4e-6, 12e-6, 12.4e-6, 30e-6], [3.0, 3.0, 2.6, 2.6, 3.0, 3.0])
    run = fit.paths(GUARD_P, fit.sense(GUARD_P, v), ts, np.full_like(ts, -0.15))
    cut, free = fit.first_edge(run, 0, True), fit.first_edge(run, 0, False)
    assert 2e-6 < cut < 2.4e-6 and 12e-6 < free < 12.4e-6
    assert run.frz[int(5e-6 / fit.GUARD_DT)] and not run.frz[int(20e-6 / fit.GUARD_DT)]
    # the same fall with the fall path steered away (gB small) cuts later, or not at all
    late = fit.first_edge(fit.paths(GUARD_P, fit.sense(GUARD_P, v), ts, np.full_like(ts, -0.15), gb=0.3), 0, True)
    assert late is None or late > cut
    with pytest.raises(fit.Failed):
        fit.paths({key: x for key, x in GUARD_P.items() if key != "qh"}, fit.sense(GUARD_P, v), ts, np.zeros_like(ts))


def test_paths_up_path_charges_gg_above_vref_only():
    ts = np.arange(0, 15e-6, fit.GUARD_DT)
    v = np.interp(ts, [0, 2e-6, 2.1e-6, 15e-6], [3.0, 3.0, 3.1, 3.1])
    sub = fit.sense(GUARD_P, v)
    high = fit.paths(GUARD_P, sub, ts, np.full_like(ts, 0.1)).gg.max()
    low = fit.paths(GUARD_P, sub, ts, np.full_like(ts, -0.1)).gg.max()
    assert high > 0.5 and low == 0.0


def timer_events(tfrz=28e-6, ktm=0.7, tlo=15e-6):
    """HOLD's and FRZ's pairs for the guard deck's timer schedule from a known timer."""
    holds, now = [(0.0, 80e-6)], 80e-6 + 200e-6
    holds += [(now, now + 12e-6), (now + 21e-6, now + 101e-6)]
    now += 101e-6 + 200e-6
    holds.append((now, now + 80e-6))
    for gap in fit.TIMER_GAPS:
        now = holds[-1][1] + gap
        holds.append((now, now + 80e-6))
    frz, tau, last = [], tfrz, 0.0
    for start, end in holds:
        tau = min(tau + ktm * (start - last), tfrz)
        if tau > 0:
            frz.append((start, start + min(tau, end - start)))
        tau, last = max(tau - (end - start), -tlo), end
    return holds, frz


def test_timer_known():
    holds, frz = timer_events()
    tfrz, ktm, tlo = fit.timer(holds, frz, (-1e-6, 1e-3))
    assert tfrz == pytest.approx(28e-6) and ktm == pytest.approx(0.7) and tlo == pytest.approx(15e-6, rel=1e-4)


def test_timer_with_a_hold_missing_fails():
    holds, frz = timer_events()
    with pytest.raises(fit.Failed):
        fit.timer(holds[:-1], frz, (-1e-6, 1e-3))
    with pytest.raises(fit.Failed):
        fit.timer(holds, [], (-1e-6, 1e-3))                             # FRZ never rose


def synthetic_guard_deck(p, vnom=3.0):
    """The guard deck's waveforms made by the model's own equations from known parameters:
    SW low from td after each hold to td after its end, the main gate dipping by 0.2 V (0.3 us)
    as SW closes, both sampled at their edges exactly."""
    vr, fb, tstop, ev = fit.guard_schedule(vnom)
    start = 300e-6                                                       # from rest, after the start-up
    ts = np.arange(start, tstop, fit.GUARD_DT)
    v = np.interp(ts, *zip(*vr))
    e = np.interp(ts, *zip(*fb)) - fit.VREF
    run = fit.paths(p, fit.sense(p, v), ts, e)
    edges = [(when + p["td"], state) for when, state in run.edges]
    t = np.unique(np.concatenate((ts, [w + d for w, _ in edges for d in (-1e-12, 1e-12)])))
    held = np.zeros(len(t), bool)
    for (on, _), (off, _) in zip(edges[0::2], edges[1::2] + [(t[-1] + 1, False)]):
        held |= (t > on) & (t < off)
    vt = np.interp(t, *zip(*vr))
    gsh = np.full(len(t), 0.85)
    for when, state in edges:
        if not state:
            late = t > when
            gsh[late] -= 0.2 * np.exp(-(t[late] - when) / 0.3e-6)
    step = np.minimum(((t - start) / fit.GUARD_DT).astype(int), len(ts) - 1)
    # the guard's own current: 10 nA, and 2 uA from 3 to 5 us into each hold
    ig = np.full(len(t), 10e-9)
    for (on, _), (off, _) in zip(edges[0::2], edges[1::2] + [(t[-1] + 1, False)]):
        ig[(t > on + 3e-6) & (t < min(on + 5e-6, off))] += 2e-6
    waves = (t, vt, np.interp(t, *zip(*fb)), run.gg[step], np.where(held, 0.0, vt), np.where(run.frz[step], vt, 0.0),
             np.full(len(t), 10 * p["k"] * fit.CD), gsh, ig)
    return waves, ev


@pytest.mark.parametrize("temp", [27])
def test_guard_recovers_known_parameters(temp):
    """The deck's events made by the model's own equations give back their parameters (the
    slope sense's b is kT/q, and the up pair's slope the rise diode's, by construction)."""
    p = dict(GUARD_P, b=8.617e-5 * (273.15 + temp), sup=GUARD_P["a"], leak=GUARD_P["kup"] * GUARD_P["k"] / 2)
    waves, ev = synthetic_guard_deck(p)
    got = fit.guard(*waves, ev, temp)
    for name in ("qh", "td", "dz", "dr", "a", "sr", "rmax", "kup", "k", "tfrz", "ktm", "tlo"):
        assert got[name] == pytest.approx(p[name], rel=0.03), name
    assert got["leak"] == pytest.approx(p["leak"], rel=0.1)
    assert got["eps"] == pytest.approx(p["eps"], abs=3e-3) and got["sf"] == pytest.approx(p["sf"], rel=0.1)
    assert got["dup"] == pytest.approx(p["dup"], abs=3e-3)
    assert got["kon"] == pytest.approx(0.2, rel=0.02) and got["ton"] == pytest.approx(0.3e-6, rel=0.05)
    extra = dict((round(w * 1e6, 3), i) for w, i in got["crowbar"])
    assert extra[4.0] == pytest.approx(2e-6, rel=0.02) and extra[2.0] == pytest.approx(0, abs=1e-9)


def test_guard_that_never_cuts_fails():
    p = dict(GUARD_P, leak=GUARD_P["kup"] * GUARD_P["k"] / 2)
    waves, ev = synthetic_guard_deck(p)
    t, v, vfb, gg, sw, frz, ibn, gsh, ig = waves
    with pytest.raises(fit.Failed):
        fit.guard(t, v, vfb, gg, v, frz, ibn, gsh, ig, ev, 27)           # SW never falls


# ---------------------------------------------------------------- the ASK agreement

def test_ask_diff_known_either_order_and_sentinel():
    a = {"vmax_v": 3.111, "ishunt_ma": 1.0, "ripple_mv": 0.01}
    b = {"vmax_v": 3.087, "ishunt_ma": 0.99, "ripple_mv": 0.0}
    assert fit.ask_diff(a, b) == pytest.approx(24.0) and fit.ask_diff(b, a) == pytest.approx(24.0)
    assert fit.ask_diff(a, dict(b, ishunt_ma=0.5)) == 1e6                # not settled at 1 mA
    assert fit.ask_diff(dict(a, ripple_mv=20), b) == 1e6                 # not still
    with pytest.raises(fit.Failed):
        fit.ask_diff({"ishunt_ma": 1.0, "ripple_mv": 0}, b)              # no vmax_v


def model_par(tmp_path, guard):
    """A parameter file that the Icarus model reads: small made-up tables and the guard's."""
    gs, ds = np.arange(0, 3.6001, 0.05), np.arange(0, 3.6001, 0.1)
    vgs, vds = np.tile(gs, len(ds)), np.repeat(ds, len(gs))
    p = {"ratio": [0.48, 0.4], "rdiv": 15e6, "vos": 0.0, "wu": 1.1e4, "vwork": 0.8, "tstart": 20e-6,
         "rise": [(0.01, 1e3), (0.04, 4e4)], "fall": [(0.04, 0, 0), (0.1, 6e4, 4e5), (0.3, 1.5e5, 9e5)],
         "iq": [(0.05 * k, 40e-9, 100e-9) for k in range(60)], "share": [(0.3 + 0.1 * k, 0.5 + 0.01 * k) for k in range(30)],
         "guard": dict(guard, kon=0.2, ton=0.3e-6, crowbar=[(0.5e-6 + 1e-6 * k, 1e-7) for k in range(20)]),
         "shunt": fit.shunt_grid(vgs, vds, square_law(vgs, vds))}
    p["iq"][0] = (0.0, 0.0, 0.0)
    path = tmp_path / "model.par"
    fit.write_par(str(path), ["test"], p)
    return str(path)


def test_model_guard_steps_as_fit_does(tmp_path):
    """The Icarus model's guard and model/fit.py's paths() on the same forced VRECT: the same
    GG, latch and FRZ at every step."""
    par = model_par(tmp_path, GUARD_P)
    vvp = tmp_path / "g.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), os.path.join(ROOT, "model", "vistaglimiter.sv"),
                    os.path.join(HERE, "cases", "guard_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+par={par}"], capture_output=True, text=True, check=True).stdout
    rows = np.array([[float(x) for x in line.split()[1:]] for line in out.split("\n") if line.startswith("s ")])
    t, v, gg, hold, frz = rows.T
    # the model steps VRECT from the last step's value: the same samples, one step earlier
    ts = np.concatenate(([t[0] - fit.GUARD_DT], t))
    vs = np.concatenate(([3.0], v))
    run = fit.paths(GUARD_P, fit.sense(GUARD_P, vs), ts, 0.4 * vs - 1.2)
    assert np.max(np.abs(run.gg[1:] - gg)) < 1e-6
    assert np.array_equal(run.hold[1:], hold.astype(bool)) and np.array_equal(run.frz[1:], frz.astype(bool))
    assert hold.any() and gg.max() > 0.1                                # it cut, and GG rose
