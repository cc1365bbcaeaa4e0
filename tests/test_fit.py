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
    # OUT 2 us ahead of the integrator: the same move in its time plus tz
    assert fit.step_rate(t, rise, 0, 100e-6, True, 0.9, tz=2e-6) == pytest.approx(0.9 / 21e-6, rel=1e-3)


def test_lead_known_and_none():
    t = np.linspace(0, 400e-6, 40001)
    x = 0.5 + 0.3 * np.sin(2 * np.pi * t / 50e-6) + np.where(t > 300e-6, 0.2 * (t - 300e-6) / 1e-6, 0)
    n1 = 0.46 + 0.02 * np.sin(2 * np.pi * t / 7e-6)   # stage 2's input moves NZ, not Cc's charge
    nz = x + n1
    out = nz + 2.3e-6 * np.gradient(x, t)
    assert fit.lead(t, out, nz, n1) == pytest.approx(2.3e-6, rel=1e-3)
    with pytest.raises(fit.Failed):
        fit.lead(t, nz, nz, n1)                         # OUT on NZ: no zero


def trip_time(e):
    """The synthetic fast pull-down: it trips after 0.5 us / e (volts) beyond 50 mV under balance."""
    return 0.5e-6 / e if e > 0.05 else None


def falling(e):
    """The synthetic downward adaptive current: 1e6 V/s per volt beyond 7 mV under balance."""
    return 1e6 * max(e - 0.007, 0.0)


def drain(vgs):
    """The synthetic shunt: 1 mA at 0.85 V, square law above 0.5 V."""
    return 1e-3 * max(vgs - 0.5, 0.0) ** 2 / 0.35 ** 2


def amp_waveforms(vos=-0.2e-3, wu=1.1e4, boost_rise=5e5, cap=2e7):
    """OUT and the error through the amp deck's schedule, from a gate that moves at wu e +
    boost (every rise step beyond 20 mV), and on a fall step at wu e + falling(e) (capped at cap
    times the shunt's current at the step's gate) until the fast pull-down trips (trip_time)
    and then collapses at 1e6 e V/s."""
    _, _, _, tstop, phases = fit.amp_schedule(3.0, 0.85)
    t = np.arange(0, tstop, 0.05e-6)
    err = np.full_like(t, vos)
    out = np.full_like(t, 0.9)
    w0, w1 = phases["wu"]
    late = t >= w0
    out[late] = 0.9 + 0.004 * (1 - np.exp(-(t[late] - w0) * wu))
    out[t >= w1] = 1.2                                   # servoed to 1.2 V between the falls
    out[t >= phases["fall"][-1][2]] = 0.85               # then to the 1 mA gate
    out[t >= phases["cap"][2]] = 0.0                     # low between the rises
    for e, start, stop in phases["rise"]:
        inside = (t >= start) & (t <= stop + 0.05e-6)
        err[inside] = vos + e
        out[inside] = np.clip((wu * e + boost_rise * (e > 0.02)) * (t[inside] - start), 0, 3)
    for e, start, stop in phases["fall"] + [phases["cap"]]:
        inside = (t >= start) & (t <= stop + 0.05e-6)
        err[inside] = vos - e
        s = t[inside] - start
        begin = 1.2 if start < phases["cap"][1] else 0.85
        line = begin - (wu * e + min(falling(e), cap * drain(begin))) * s
        if trip_time(e) is not None:
            line = np.where(s > trip_time(e), line - 1e6 * e * (s - trip_time(e)), line)
        out[inside] = np.clip(line, 0, 3)
    return t, out, err, phases


def test_amplifier_known():
    t, out, err, phases = amp_waveforms()
    vos, wu, rise, fall, cap = fit.amplifier(t, out, err, phases, drain)
    assert vos == pytest.approx(-0.2e-3, abs=1e-6)
    assert wu == pytest.approx(1.1e4, rel=0.02)
    assert [e for e, _ in rise] == pytest.approx([3e-3, 10e-3, 40e-3, 150e-3], abs=1e-5)
    assert rise[0][1] == pytest.approx(0, abs=2) and rise[2][1] == pytest.approx(5e5, rel=0.02)
    assert [row[0] for row in fall] == pytest.approx([e for e, _ in fit.FALLS], abs=1e-5)
    for e, boost, rate, collapse in fall:
        if e < 1.0:                                      # at 1 V the trip comes within the boost's 50 mV
            assert boost == pytest.approx(min(falling(e), 2e7 * drain(1.2)), rel=0.02, abs=200), e
        if trip_time(e) is None:
            assert rate == 0 and collapse == 0
        else:
            # seen once OUT is TRIP_DROP under its line: after the trip, collapsing
            seen = trip_time(e) + fit.TRIP_DROP / (1e6 * e)
            assert rate == pytest.approx(1 / seen, rel=0.02) and collapse == pytest.approx(1e6 * e, rel=0.02)
    # the cap step: 2e7 V/s/A at 1 mA, 20 V/ms against the 93 V/ms that 100 mV asks
    assert cap == pytest.approx(2e7, rel=0.02)


def test_amplifier_with_the_gate_ahead_finds_the_integrators_rates():
    # OUT = G + tz dG/dt: the rates of G, read on OUT with tz, as those read on G alone (the
    # cap step from the 1 mA gate is a mean over its first 2 us, which the lead's edge blurs)
    t, g, err, phases = amp_waveforms()
    out = g.copy()
    for _, start, stop in phases["rise"] + phases["fall"] + [phases["cap"], (0,) + phases["wu"]]:
        inside = (t > start + 1e-9) & (t < stop)         # the lead within each step, not on its jumps
        out[inside] += 0.5e-6 * np.gradient(g[inside], t[inside])
    plain, led = fit.amplifier(t, g, err, phases, drain), fit.amplifier(t, out, err, phases, drain, 0.5e-6)
    assert led[1] == pytest.approx(plain[1], rel=0.03)            # a fixed exponential: the lead's jump, wu tz
    assert [r[1] for r in led[2]] == pytest.approx([r[1] for r in plain[2]], rel=0.05, abs=200)
    for mine, theirs in zip(led[3], plain[3]):
        if mine[0] < 1.0:                                # at 1 V the trip comes within the boost's 50 mV
            assert mine[1] == pytest.approx(theirs[1], rel=0.05, abs=200), mine[0]
        collapse = 1e6 * mine[0]
        if trip_time(mine[0]) is not None and 0.5e-6 * collapse < fit.TRIP_DROP:
            # seen TRIP_DROP under the line sooner by the collapse's own lead (past it, the lead's
            # step is itself the crossing and part of the read collapse)
            seen = trip_time(mine[0]) + (fit.TRIP_DROP - 0.5e-6 * collapse) / collapse
            assert mine[2] == pytest.approx(1 / seen, rel=0.03), mine[0]
            assert mine[3] == pytest.approx(theirs[3], rel=0.05), mine[0]


def test_amplifier_cap_not_seen_keeps_its_bound():
    t, out, err, phases = amp_waveforms(cap=1e12)
    cap = fit.amplifier(t, out, err, phases, drain)[4]
    assert cap == pytest.approx(falling(0.1) / 1e-3, rel=0.02)


def test_boost_cap_known_and_dead_gate():
    fall = [(0.04, 3.3e4, 0, 0), (0.1, 9.3e4, 1e5, 1e5), (0.3, 2.9e5, 3e5, 3e5)]
    assert fit.boost_cap(fall, 0.1, 2e4, 1e-3) == pytest.approx(2e7)
    assert fit.boost_cap(list(reversed(fall)), 0.1, 2e4, 1e-3) == pytest.approx(2e7)
    assert fit.boost_cap(fall, 0.1, 9.0e4, 1e-3) == pytest.approx(9.3e7)
    with pytest.raises(fit.Failed):
        fit.boost_cap(fall, 0.1, 2e4, 0.0)


def test_falling_boost_known():
    t = np.linspace(0, 20e-6, 20001)
    out = 1.2 - 3e4 * t                                  # 30 mV/us at e = 40 mV, wu 1e4
    assert fit.falling_boost(t, out, 0.04, 1e4, 0, 20e-6) == pytest.approx(3e4 - 400, rel=1e-3)
    slow = 1.2 - 100 * t                                 # the integrator alone, under its wu e
    assert fit.falling_boost(t, slow, 0.04, 1e4, 0, 20e-6) == 0.0


def test_trip_known_and_none():
    t = np.linspace(0, 20e-6, 2001)
    out = np.where(t < 5e-6, 1.2 - 1e3 * t, 1.2 - 1e3 * t - 2e5 * (t - 5e-6))    # 1 mV/us, then 0.2 V/us more
    rate, collapse = fit.trip(t, out, 0.1, 1e4, 0, 20e-6)
    assert rate == pytest.approx(1 / 5.5e-6, rel=1e-3) and collapse == pytest.approx(2e5, rel=1e-3)
    assert fit.trip(t, 1.2 - 1e3 * t, 0.1, 1e4, 0, 20e-6) == (0.0, 0.0)
    # a drop that then falls slower than the line is no trip
    slow = np.where(t < 5e-6, 1.2 - 1e4 * t, 1.2 - 1e4 * 5e-6 - 0.15 - 100 * (t - 5e-6))
    assert fit.trip(t, slow, 1.0, 1e4, 0, 20e-6) == (0.0, 0.0)
    # with a boost the line falls faster: the same OUT trips later
    fast = 1.2 - 1e4 * t - np.where(t > 5e-6, 2e5 * (t - 5e-6), 0)
    assert fit.trip(t, fast, 0.1, 1e4, 0, 20e-6, boost=9e3)[0] == pytest.approx(1 / 5.5e-6, rel=1e-3)


def test_release_takes_the_step_nearest_300_mv_in_either_order():
    fall = [(0.1, 0, 1 / 17e-6, 4e5), (0.3, 0, 1 / 7e-6, 9e5), (1.0, 0, 1 / 0.4e-6, 1.2e7), (0.04, 0, 0.0, 0.0)]
    assert fit.release(fall) == pytest.approx(7e-6 / 2.5)
    assert fit.release(list(reversed(fall))) == pytest.approx(7e-6 / 2.5)
    with pytest.raises(fit.Failed):
        fit.release([(0.04, 0, 0.0, 0.0)])


def test_amplifier_wrong_sign_fails():
    t, out, err, phases = amp_waveforms()
    with pytest.raises(fit.Failed):
        fit.amplifier(t, 1.8 - out, err, phases, drain)


def test_amplifier_that_does_not_answer_the_step_fails():
    t, out, err, phases = amp_waveforms()
    w0, w1 = phases["wu"]
    out[(t >= w0) & (t < w1)] = 0.9
    with pytest.raises(fit.Failed):
        fit.amplifier(t, out, err, phases, drain)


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


def test_current_at_known_and_as_the_table_reads():
    vgs, vds, main, _ = shunt_sweep()
    table = fit.shunt_grid(vgs, vds, main)
    assert fit.current_at(table, 3.0, 1.2) == pytest.approx(1e-3 * 0.7 ** 2 * 1.3, rel=1e-6)
    # between VDS lines, linear in ID
    assert fit.current_at(table, 2.75, 1.2) == pytest.approx(1e-3 * 0.7 ** 2 * 1.275, rel=1e-6)


def test_kick_known_either_sign_and_still():
    t = np.linspace(0, 5e-6, 5001)
    gsh = np.where(t < 1e-6, 0.85, 0.85 - 0.2 * np.exp(-(t - 1e-6) / 0.3e-6))
    depth, tau = fit.kick(t, gsh, 1e-6, 4e-6)
    assert depth == pytest.approx(0.2, rel=1e-3) and tau == pytest.approx(0.3e-6, rel=0.01)
    assert fit.kick(t, np.full_like(t, 0.85), 1e-6, 4e-6) == (0.0, pytest.approx(3e-6))
    up = np.where(t < 1e-6, 0.85, 0.85 + 0.05 * np.exp(-(t - 1e-6) / 0.2e-6))
    depth, tau = fit.kick(t, up, 1e-6, 4e-6)
    assert depth == pytest.approx(-0.05, rel=1e-3) and tau == pytest.approx(0.2e-6, rel=0.01)
    # up 0.2 V then down 0.1 V, each for about 0.1 us: it nets a rise
    ring = 0.85 + np.where((t > 1e-6) & (t < 1.1e-6), 0.2, 0.0) - np.where((t > 1.2e-6) & (t < 1.3e-6), 0.1, 0.0)
    depth, tau = fit.kick(t, ring, 1e-6, 4e-6)
    assert tau == pytest.approx(0.15e-6, rel=0.02) and depth * tau == pytest.approx(-0.01e-6, rel=0.03)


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


GUARD_P = {"eps_g1": 0.02, "hys_g1": 0.004, "irep_g1": 2e-7, "eps_g5": 0.05, "hys_g5": 0.008, "irep_g5": 6.9e-7,
           "qcut": 30e-15, "qrel": 50e-15, "ifloor": 3e-9, "nrep": 5000.0,
           "tfrz": 25e-6, "tfree": 1.6e-6, "pd": 1e3,
           "c": 0.94, "k": 1.0, "a": 0.03, "b": 0.03, "kup": 5.0, "dup": 0.01, "sup": 0.03, "leak": 28000.0}
UP_P = dict(GUARD_P, c=1.0, k=2800.0, a=0.036, b=0.0259, kup=20.0, sup=0.036)   # a slope sense with a standby


def test_sense_at_rest_and_on_a_slow_ramp():
    sub = fit.sense(UP_P, np.full(50, 3.0))
    assert np.allclose(sub[:, 3], UP_P["k"] * fit.GUARD_DT) and np.allclose(sub[:, 4], UP_P["k"] * fit.GUARD_DT)
    # a rise of 20 mV/us held: q settles where the net current carries it, k (e^(q/a) - e^(-q/b)) = c s
    rate = 2e4
    for p in (UP_P, GUARD_P):
        sub = fit.sense(p, 3.0 + rate * fit.GUARD_DT * np.arange(4000))
        net = (sub[-1, 3] - sub[-1, 4]) / sub[-1, 5]
        assert net == pytest.approx(p["c"] * rate, rel=1e-3)
        assert sub[-1, 3] > 5 * sub[-1, 4]                               # a rise: the rise side carries it
        assert sub[-1, 6] == pytest.approx(p["a"] * math.log(p["c"] * rate / p["k"]), abs=2e-3)


def test_paths_up_path_charges_gg_above_vref_only_and_not_while_cut():
    ts = np.arange(0, 15e-6, fit.GUARD_DT)
    v = np.interp(ts, [0, 2e-6, 2.1e-6, 15e-6], [3.0, 3.0, 3.1, 3.1])
    sub = fit.sense(UP_P, v)
    high = fit.paths(UP_P, sub, ts, np.full_like(ts, 0.1))
    low = fit.paths(UP_P, sub, ts, np.full_like(ts, -0.1))
    assert high.max() > 0.5 and low.max() == 0.0
    # kup (2 fB - 1) times the rise of 0.1 V, less what the slope sense keeps: a few tenths of kup x 0.1 V
    assert 0.2 * UP_P["kup"] * 0.1 < high.max() < UP_P["kup"] * 0.1
    cut = ts > 2.05e-6
    assert fit.paths(UP_P, sub, ts, np.full_like(ts, 0.1), cut=cut)[ts > 2.05e-6].max() == 0.0
    with pytest.raises(fit.Failed):
        fit.paths({key: x for key, x in UP_P.items() if key != "kup"}, sub, ts, np.zeros_like(ts))


def sense_waves(p, dt=fit.GUARD_DT):
    """VRECT down and up 0.8 V at 10 mV/us, then up 0.5 V at 1 V/us, down at 10 mV/us, up at 10
    mV/us and 0.5 V at 5 V/us, and Q from fit.sense on it."""
    t = np.arange(0, 400e-6, dt)
    v = np.interp(t, [0, 10e-6, 90e-6, 170e-6, 170.5e-6, 180e-6, 310e-6, 390e-6, 390.1e-6, 400e-6],
                  [3.0, 3.0, 2.2, 3.0, 3.5, 3.5, 2.2, 3.0, 3.5, 3.5])
    sub = fit.sense(p, v)
    q = np.concatenate(([0.0], sub[sub[:, 1] == 1.0][:, 6]))
    return t, v, q


def test_slope_sense_known():
    t, v, q = sense_waves(GUARD_P)
    c, k, a, b = fit.slope_sense(t, v, q, [(0, 400e-6)])
    assert c == pytest.approx(0.94, rel=0.01) and a == pytest.approx(0.03, rel=0.05)
    assert b == pytest.approx(0.03, rel=0.1) and math.log(k) == pytest.approx(0.0, abs=0.3)
    # the two sides unequal, in either role
    t, v, q = sense_waves(dict(GUARD_P, a=0.04, b=0.025))
    c, k, a, b = fit.slope_sense(t, v, q, [(0, 400e-6)])
    assert a == pytest.approx(0.04, rel=0.05) and b == pytest.approx(0.025, rel=0.1)


@pytest.mark.parametrize("case", ["flat", "a wire", "no fall"])
def test_slope_sense_garbled_fails(case):
    t, v, q = sense_waves(GUARD_P)
    if case == "flat":
        q = np.zeros_like(q)
    elif case == "a wire":
        q = v - 3.0
    else:
        q = np.maximum(q, 0.0)
    with pytest.raises(fit.Failed):
        fit.slope_sense(t, v, q, [(0, 400e-6)])


def test_delay_charge_known_in_any_order():
    bias = [0.0, 2e-7, 6.9e-7]
    delay = [30e-15 / (i + 3e-9) for i in bias]
    # in fC and nA: pytest.approx's own absolute floor (1e-12) would pass any charge
    q, floor = fit.delay_charge(bias, delay)
    assert q * 1e15 == pytest.approx(30, rel=1e-3) and floor * 1e9 == pytest.approx(3, rel=1e-3)
    q, floor = fit.delay_charge(bias[::-1], delay[::-1])
    assert q * 1e15 == pytest.approx(30, rel=1e-3) and floor * 1e9 == pytest.approx(3, rel=1e-3)
    assert fit.charge_at(bias, [50e-15 / (i + 3e-9) for i in bias], 3e-9) * 1e15 == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("bias, delay", [([1e-7, 1e-7], [1e-7, 1e-7]), ([0.0, 1e-7], [1e-5, -1e-8]),
                                         ([0.0, 1e-7, 2e-7], [1e-5, 1e-7])])
def test_delay_charge_garbled_fails(bias, delay):
    with pytest.raises(fit.Failed):
        fit.delay_charge(bias, delay)


def test_freeze_known():
    # a long cut of 60 us with FRZ for 25 us, then releases of 0.5, 1.0, 1.5, 2.0 us with cuts
    # of 3 us; FRZ renewed after the release of 2.0 us only: tfree between 1.5 and 2.0 us
    holds, now = [(100e-6, 160e-6)], 160e-6
    for gap in (0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6):
        holds.append((now + gap, now + gap + 3e-6))
        now += gap + 3e-6
    frz = [(100e-6, 125e-6), (holds[-1][0], holds[-1][1])]
    assert fit.freeze(holds, frz, 100e-6, (0.5e-6, 1e-6, 1.5e-6, 2e-6)) == pytest.approx((25e-6, 1.75e-6))


@pytest.mark.parametrize("case", ["no renewal", "renewed at once", "no long cut", "never frozen"])
def test_freeze_garbled_fails(case):
    holds, now = [(100e-6, 160e-6)], 160e-6
    for gap in (0.5e-6, 1.0e-6):
        holds.append((now + gap, now + gap + 3e-6))
        now += gap + 3e-6
    frz = {"no renewal": [(100e-6, 125e-6)], "renewed at once": [(100e-6, 125e-6), holds[1]],
           "no long cut": [(100e-6, 125e-6)], "never frozen": []}[case]
    start = 300e-6 if case == "no long cut" else 100e-6
    with pytest.raises(fit.Failed):
        fit.freeze(holds, frz, start, (0.5e-6, 1e-6))


def test_pulldown_known_and_short():
    t = np.linspace(0, 40e-6, 4001)
    assert fit.pulldown(t, 1.1 - 8e3 * t, 5e-6, 35e-6) == pytest.approx(8e3, rel=1e-6)
    assert fit.pulldown(t, 0.5 + 8e3 * t, 5e-6, 35e-6) == pytest.approx(-8e3, rel=1e-6)
    with pytest.raises(fit.Failed):
        fit.pulldown(t, 1.1 - 8e3 * t, 5e-6, 6e-6)


GATES = {"off": 0.0, "g1": 0.85, "g5": 1.15}


def synthetic_guard_deck(p, vnom=3.0, dt=5e-9, vos=0.0, wu=1e4):
    """The guard deck's waveforms from the guard's three statements with known parameters:
    the comparator's charge (drain(GSH) / nrep + floor) counted exactly from VFB's crossing,
    FRZ per cut, the gate servoed to its target until the freeze event and then falling at pd
    (plus the amplifier's own wu (-vos)) while cut and not frozen, dipping 0.2 V (0.3 us) as
    each cut ends; GG and Q from fit.sense and fit.paths; the guard's supply 10 nA plus the
    replica's share."""
    vr, fb, ph, tgt, tstop, ev = fit.guard_schedule(vnom, GATES)
    t = np.arange(250e-6, tstop, dt)
    v = np.interp(t, *zip(*vr))
    e = np.interp(t, *zip(*fb)) - fit.VREF
    target = np.interp(t, *zip(*tgt))
    gate, low, frz = np.empty(len(t)), np.zeros(len(t), bool), np.zeros(len(t), bool)
    edges, cut, charge, held_for, free_for, g = [], False, 0.0, 0.0, 1.0, target[0]
    for k in range(len(t)):
        if t[k] < ev["fz"]:
            g = target[k]
        f = min(max((drain(g) / p["nrep"] - p["irep_g1"]) / (p["irep_g5"] - p["irep_g1"]), 0.0), 1.0)
        eps = p["eps_g1"] + f * (p["eps_g5"] - p["eps_g1"])
        level = p["hys_g1"] + f * (p["hys_g5"] - p["hys_g1"]) - eps if cut else -eps
        beyond = e[k] > level if cut else e[k] < level
        bias = drain(g) / p["nrep"] + p["ifloor"]
        if not beyond:
            charge = 0.0
        else:
            was = e[k - 1] > level if cut else e[k - 1] < level
            charge += bias * (dt if was else (t[k] - (t[k - 1] + dt * (e[k - 1] - level) / (e[k - 1] - e[k]))))
            need = p["qrel"] if cut else p["qcut"]
            if charge >= need:
                edges.append((t[k] - (charge - need) / bias, not cut))
                cut, charge = not cut, 0.0
        if not cut:
            free_for += dt
            if free_for >= p["tfree"]:
                held_for = 0.0
        else:
            free_for = 0.0
            held_for += dt
        frz[k] = cut and held_for < p["tfrz"]
        low[k] = cut
        if cut and not frz[k] and t[k] >= ev["fz"]:
            g -= (p["pd"] + wu * vos) * dt
        gate[k] = g
    gsh = gate.copy()
    for when, state in edges:
        if not state:
            late = t > when
            gsh[late] -= 0.2 * np.exp(-(t[late] - when) / 0.3e-6)
    ts = np.arange(t[0], tstop, fit.GUARD_DT)
    vs = np.interp(ts, t, v)
    cuts = np.interp(ts, t, low.astype(float)) > 0.5
    sub = fit.sense(p, vs)
    gg = np.interp(t, ts, fit.paths(p, sub, ts, np.interp(ts, t, e), cut=cuts))
    q = np.interp(t, ts, np.concatenate(([0.0], sub[sub[:, 1] == 1.0][:, 6])))
    sw = np.where(low, 0.0, v)
    ig = 10e-9 + np.array([drain(x) for x in gate]) / p["nrep"]
    return (t, v, e + fit.VREF, gg, sw, np.where(frz, v, 0.0), np.full(len(t), 20e-9), gsh, ig, q), ev


@pytest.fixture(scope="module")
def synthetic():
    return GUARD_P, synthetic_guard_deck(GUARD_P)


def test_guard_recovers_known_parameters(synthetic):
    """The deck's events made by the three statements give back their parameters (the up
    pair's slope the rise diode's, by construction)."""
    p, (waves, ev) = synthetic
    got = fit.guard(*waves, ev, drain, (0.0, 1e4))
    assert got["nrep"] == pytest.approx(p["nrep"], rel=0.01)
    for name in ("eps_g1", "hys_g1", "eps_g5", "hys_g5"):
        assert got[name] == pytest.approx(p[name], abs=0.5e-3), name
    assert got["irep_g5"] * 1e9 == pytest.approx(p["irep_g5"] * 1e9, rel=0.02)
    for name in ("qcut", "qrel", "ifloor"):                             # fC and nA: approx's own floor is 1e-12
        assert got[name] * 1e15 == pytest.approx(p[name] * 1e15, rel=0.03), name
    assert got["tfrz"] == pytest.approx(p["tfrz"], rel=0.02) and got["pd"] == pytest.approx(p["pd"], rel=0.03)
    assert got["tfree"] == pytest.approx(p["tfree"], abs=0.15e-6)
    for name in ("kup", "a", "c"):
        assert got[name] == pytest.approx(p[name], rel=0.03), name
    assert got["b"] == pytest.approx(p["b"], rel=0.1) and math.log(got["k"]) == pytest.approx(math.log(p["k"]), abs=0.3)
    assert got["leak"] == pytest.approx(p["leak"], rel=0.1) and got["dup"] == pytest.approx(p["dup"], abs=3e-3)
    assert got["kon"] == pytest.approx(0.2, rel=0.05) and got["ton"] == pytest.approx(0.3e-6, rel=0.1)


def test_guard_that_never_cuts_fails(synthetic):
    p, (waves, ev) = synthetic
    t, v, vfb, gg, sw, frz, ibn, gsh, ig, q = waves
    with pytest.raises(fit.Failed):
        fit.guard(t, v, vfb, gg, v, frz, ibn, gsh, ig, q, ev, drain)             # SW never falls


def test_guard_without_a_replica_fails(synthetic):
    p, (waves, ev) = synthetic
    t, v, vfb, gg, sw, frz, ibn, gsh, ig, q = waves
    with pytest.raises(fit.Failed):
        fit.guard(t, v, vfb, gg, sw, frz, ibn, gsh, np.full_like(t, 10e-9), q, ev, drain)


# ---------------------------------------------------------------- the ASK agreement

def test_ask_diff_known_either_order_and_sentinel():
    a = {"vmax_v": 3.111, "ishunt_ma": 1.0, "ripple_mv": 0.01}
    b = {"vmax_v": 3.087, "ishunt_ma": 0.99, "ripple_mv": 0.0}
    assert fit.ask_diff(a, b) == pytest.approx(24.0) and fit.ask_diff(b, a) == pytest.approx(24.0)
    assert fit.ask_diff(a, dict(b, ishunt_ma=0.5)) == 1e6                # not settled at 1 mA
    assert fit.ask_diff(dict(a, ripple_mv=20), b) == 1e6                 # not still
    with pytest.raises(fit.Failed):
        fit.ask_diff({"ishunt_ma": 1.0, "ripple_mv": 0}, b)              # no vmax_v


def model_par(tmp_path, guard, still=False):
    """A parameter file that the Icarus model reads: small made-up tables and the guard's;
    still: an integrator that does not move by itself (wu tiny, no boosts, no pull-down)."""
    gs, ds = np.arange(0, 3.6001, 0.05), np.arange(0, 3.6001, 0.1)
    vgs, vds = np.tile(gs, len(ds)), np.repeat(ds, len(gs))
    p = {"ratio": [0.48, 0.4], "rdiv": 15e6, "vos": 0.0, "wu": 1e-3 if still else 1.1e4, "vwork": 0.8,
         "tstart": 20e-6, "rise": [(0.01, 0.0)] if still else [(0.01, 1e3), (0.04, 4e4)],
         "fall": ([(0.01, 0.0, 0.0, 0.0), (1.4, 0.0, 1e-3, 0.0)] if still
                  else [(0.04, 3e4, 0, 0), (0.1, 9e4, 6e4, 4e5), (0.3, 2.9e5, 1.5e5, 9e5)]),
         "fcap": 0.0 if still else 2e7, "tz": 2e-6,
         "iq": [(0.05 * k, 40e-9, 100e-9) for k in range(60)], "share": [(0.3 + 0.1 * k, 0.5 + 0.01 * k) for k in range(30)],
         "guard": dict(guard, kon=0.2, ton=0.3e-6), "shunt": fit.shunt_grid(vgs, vds, square_law(vgs, vds))}
    p["iq"][0] = (0.0, 0.0, 0.0)
    path = tmp_path / "model.par"
    fit.write_par(str(path), ["test"], p)
    return str(path), p["shunt"]


@pytest.fixture(scope="module")
def guard_run(tmp_path_factory):
    """The Icarus model on tests/cases/guard_tb.sv: each step's VRECT, gate, GG, cut, FRZ, SW's
    last change and the amplifier's integrator."""
    where = tmp_path_factory.mktemp("guard")
    par, table = model_par(where, GUARD_P, still=True)
    vvp = where / "g.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), os.path.join(ROOT, "model", "vistaglimiter.sv"),
                    os.path.join(HERE, "cases", "guard_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+par={par}"], capture_output=True, text=True, check=True).stdout
    rows = np.array([[float(x) for x in line.split()[1:]] for line in out.split("\n") if line.startswith("s ")])
    return dict(zip(("t", "v", "g", "gg", "cut", "frz", "edge", "gi"), rows.T)), table


def edges_of(run):
    """SW's changes (time, state) as the model placed them."""
    changed = np.flatnonzero(np.diff(run["cut"]) != 0) + 1
    return [(run["edge"][k], bool(run["cut"][k])) for k in changed]


def delay_at(table, vrect, gate, q):
    return q / (fit.current_at(table, vrect, gate) / GUARD_P["nrep"] + GUARD_P["ifloor"])


def test_model_cut_is_forced_until_the_bias_and_released_on_its_floor(guard_run):
    run, table = guard_run
    assert run["cut"][run["t"] < 19e-6].all()
    (when, state), = [x for x in edges_of(run) if x[0] < 60e-6]
    # released qrel / floor after the bias is ready at 20 us, the gate at 0 V
    assert not state and when == pytest.approx(20e-6 + GUARD_P["qrel"] / GUARD_P["ifloor"], rel=0.01)


def test_model_cut_delay_follows_the_replica(guard_run):
    run, table = guard_run
    cut, free = [x for x in edges_of(run) if 99e-6 < x[0] < 151.5e-6]
    # VFB = 0.4 VRECT passes VREF - eps at 2.95 V, 50 ns into the 1 V/us fall at 100 us
    assert cut[1] and cut[0] == pytest.approx(100.05e-6 + delay_at(table, 2.85, 1.0, GUARD_P["qcut"]), abs=10e-9)
    # and VREF - eps + hys at 2.96 V on the way back at 150 us, the gate lower by now
    gate = float(np.interp(150.16e-6, run["t"], run["g"]))
    assert not free[1] and free[0] == pytest.approx(150.16e-6 + delay_at(table, 2.96, gate, GUARD_P["qrel"]), abs=10e-9)


def test_model_freeze_per_cut_and_its_pull_down(guard_run):
    run, table = guard_run
    t, g, frz = run["t"], run["g"], run["frz"].astype(bool)
    cut = edges_of(run)[1][0]
    frozen = t[frz & (t > 90e-6) & (t < 151e-6)]
    assert frozen[0] == pytest.approx(cut, abs=25e-9) and frozen[-1] - frozen[0] == pytest.approx(GUARD_P["tfrz"], abs=50e-9)
    held = (t > cut + 1e-6) & (t < cut + 24e-6)
    assert np.ptp(g[held]) < 1e-9                                       # frozen: the gate holds
    late = (t > 130e-6) & (t < 148e-6)
    assert -np.polyfit(t[late], g[late], 1)[0] == pytest.approx(GUARD_P["pd"], rel=1e-3)
    # then a release of about 0.9 us does not renew FRZ, one of about 3.8 us does
    assert not frz[(t > 152e-6) & (t < 155e-6)].any() and run["cut"][(t > 152e-6) & (t < 155e-6)].all()
    assert frz[(t > 160e-6) & (t < 165e-6)].all()


def test_model_gate_leads_its_integrator_and_is_clamped_until_the_bias(guard_run):
    run, table = guard_run
    t, g, gi = run["t"], run["g"], run["gi"]
    assert np.all(g[t < 19e-6] == 0.0)                                  # ENB's clamp
    late = (t > 130e-6) & (t < 148e-6)                                  # cut, not frozen: falling at pd
    assert np.allclose(g[late], gi[late] - 2e-6 * GUARD_P["pd"], atol=1e-9)
    held = (t > 110e-6) & (t < 120e-6)                                  # frozen: no current in Rz
    assert np.allclose(g[held], gi[held], atol=1e-12)


def test_model_up_path_steps_as_fit_does(guard_run):
    run, table = guard_run
    t, v, gg = run["t"], run["v"], run["gg"]
    # the model steps VRECT from the last step's value, 0 V before the first: the same samples,
    # one step earlier
    ts = np.concatenate(([t[0] - fit.GUARD_DT], t))
    vs = np.concatenate(([0.0], v))
    cut = np.concatenate(([True], run["cut"].astype(bool)))
    mine = fit.paths(GUARD_P, fit.sense(GUARD_P, vs), ts, 0.4 * vs - 1.2, cut=cut, bias=True)
    late = t > 25e-6                                                     # the leak once the amplifier runs
    assert np.max(np.abs(mine[1:][late] - gg[late])) < 1e-6
    assert gg.max() > 0.1 and gg[run["cut"].astype(bool)].max() == 0.0   # it rose, and never while cut
