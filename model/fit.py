#!/usr/bin/env python3
"""The model bench: block simulations -> model parameters -> Icarus -> against the transistors.

Run by signoff as the command of bench `model`, once for each corner and RANGE, in $SIGNOFF_DIR:
1. simulates each block with its real neighbours through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
   (the drawn blocks' extraction): the divider's ratio and resistance (model/decks/div.sp), the
   shunt's drain current over VGS and VDS and the guard section's share of it (shunt.sp), the
   bias's start-up time, working VRECT and each block's supply current against VRECT (bias.sp),
   the amplifier's offset, unity-gain rate, rising and falling boosts and fast pull-down trip
   (amp.sp), the guard's cut levels and delays against its replica's bias, its freeze, its
   pull-down, its up path and the main gate's dip (guard.sp);
2. fits the parameters and writes them to model.par;
3. runs the model (model/vistaglimiter.sv, model/tb_agree.sv) in Icarus on the vlim stimulus, and
   at RANGE 1 on the peak ramp, the field gap and one ASK pulse on the storage front;
4. runs the transistor limiter on the same stimuli (bench/vlim.sp, bench/peak.sp,
   model/decks/gap.sp, model/decks/ask.sp) and prints the figures of the rows model_agreement
   (vlim_err_mv), model_vlim (model_vlim_err_mv), model_peak (peak_diff_mv), model_gap
   (gap_diff_mv) and model_ask (ask_diff_mv); as in bench/vlim.sp, a run that doesn't settle at
   1 mA gives the 1e6 sentinel, which fails the row.
Any simulation that fails, and any waveform that gives no figure, stops it with exit status 1.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's complaints that void a run (as signoff reads them)
SPICE_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                          r"no such vector|unable to open|is not a valid|undefined parameter|"
                          r"too (few|many) parameters")


class Failed(Exception):
    """A simulation that failed, or an input that is missing, garbled or gives no figure."""


# ---------------------------------------------------------------- reading simulations

def read_table(path, names):
    """{name: array} from an ngspice wrdata file (wr_singlescale, wr_vecnames): the scale, then
    each vector, each named in the header line; names lists the columns in order."""
    try:
        text = open(path).read().strip()
    except OSError as error:
        raise Failed(f"{path}: {error.strerror}") from None
    lines = [line.split() for line in text.split("\n")]
    if len(lines) < 3:
        raise Failed(f"{path}: fewer than two data rows")
    if len(lines[0]) != len(names):
        raise Failed(f"{path}: header {' '.join(lines[0])!r}, expected {len(names)} columns")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise Failed(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise Failed(f"{path}: rows of the wrong width, or nan")
    return {name: table[:, k] for k, name in enumerate(names)}


def figures(text):
    """{name: value} of every 'name = number' line (ngspice's measures and echoes, vvp's prints)."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found


def crossing(t, y, level, rising, start=None, stop=None):
    """The first time within [start, stop] at which y passes level upward (rising) or downward,
    linearly interpolated; None if it doesn't."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = np.ones(len(t), bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    t, y = t[keep], y[keep]
    above = y >= level if rising else y <= level
    for k in range(1, len(t)):
        if above[k] and not above[k - 1]:
            return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return None


def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop] (trapezoids on the simulator's own steps)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not (t[0] <= start < stop <= t[-1]):
        raise Failed(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def at(t, y, when):
    return float(np.interp(when, t, y))


# ---------------------------------------------------------------- the blocks' parameters

def divider(v, vfb, idiv, vnom):
    """(ratio VFB/VRECT, whole resistance) at vnom from the divider's DC sweep."""
    if not (v[0] <= vnom <= v[-1]):
        raise Failed(f"the divider's sweep ({v[0]:g} to {v[-1]:g} V) misses {vnom:g} V")
    current = float(np.interp(vnom, v, idiv))
    if current <= 0:
        raise Failed(f"the divider draws {current:g} A at {vnom:g} V")
    return float(np.interp(vnom, v, vfb)) / vnom, vnom / current


def shunt_grid(vgs, vds, ids):
    """The shunt's table on its sweep's grid: (gs0, dgs, ngs, ds0, dds, nds, log10 ID by VDS
    then VGS). The sweep runs VGS inside VDS, as ngspice's nested dc gives it."""
    vgs, vds, ids = (np.asarray(a, float) for a in (vgs, vds, ids))
    starts = np.flatnonzero(np.diff(vgs) < 0) + 1
    ngs = starts[0] if len(starts) else len(vgs)
    if len(vgs) % ngs or ngs < 2:
        raise Failed("the shunt's sweep is not a whole grid")
    nds = len(vgs) // ngs
    gs, ds = vgs.reshape(nds, ngs), vds.reshape(nds, ngs)
    if np.ptp(gs - gs[0], axis=None) > 1e-9 or np.ptp(ds, axis=1).max() > 1e-6 or nds < 2:
        raise Failed("the shunt's sweep is not a whole grid")
    dgs, dds = np.diff(gs[0]), np.diff(ds[:, 0])
    if np.ptp(dgs) > 1e-9 or np.ptp(dds) > 1e-6 or dgs[0] <= 0 or dds[0] <= 0:
        raise Failed("the shunt's sweep is not evenly spaced")
    logid = np.log10(np.maximum(ids, 1e-18))
    return float(gs[0, 0]), float(dgs[0]), int(ngs), float(ds[0, 0]), float(dds[0]), int(nds), logid


def gate_for(shunt, vds, current):
    """The main shunt's VGS that carries current at vds, from its table (shunt_grid's)."""
    gs0, dgs, ngs, ds0, dds, nds, logid = shunt
    rows = np.asarray(logid, float).reshape(nds, ngs)
    k = min(max((vds - ds0) / dds, 0.0), nds - 1.001)
    line = rows[int(k)] + (k - int(k)) * (rows[int(k) + 1] - rows[int(k)])
    above = np.flatnonzero(line >= math.log10(current))
    if not len(above) or above[0] == 0:
        raise Failed(f"the shunt's table does not carry {current:g} A at {vds:g} V")
    j = above[0]
    return float(gs0 + dgs * (j - 1 + (math.log10(current) - line[j - 1]) / (line[j] - line[j - 1])))


def current_at(shunt, vds, vgs):
    """The main shunt's drain current at vgs and vds from its table (shunt_grid's), as the
    model reads it: log10 ID linear in VGS on the two VDS lines around vds, ID linear between."""
    gs0, dgs, ngs, ds0, dds, nds, logid = shunt
    rows = np.asarray(logid, float).reshape(nds, ngs)
    fg = min(max((vgs - gs0) / dgs, 0.0), ngs - 1.001)
    fd = min(max((vds - ds0) / dds, 0.0), nds - 1.001)
    kg, kd = int(fg), int(fd)
    line = lambda r: 10 ** (rows[r, kg] + (fg - kg) * (rows[r, kg + 1] - rows[r, kg]))
    return float(line(kd) + (fd - kd) * (line(kd + 1) - line(kd)))


def kick(t, gsh, start, stop):
    """(depth, tau) of the main gate's move after the source switch closes at start, as one
    exponential: tau the area of its departure from the level just before over its largest
    departure, depth its signed area (positive: a dip) over tau, so that a move that rings
    either way counts by what it nets; (0, stop - start) where it stays within 0.5 mV."""
    t, gsh = np.asarray(t, float), np.asarray(gsh, float)
    level = at(t, gsh, start - 50e-9)
    keep = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[keep], [stop]))
    below = level - np.interp(grid, t, gsh)
    peak = float(np.max(np.abs(below)))
    if peak <= 0.5e-3:
        return 0.0, stop - start
    area = lambda y: float(np.sum((y[1:] + y[:-1]) * np.diff(grid)) / 2)
    tau = area(np.abs(below)) / peak
    return area(below) / tau, tau


def bias(t, v, enb, ibn, ib, ia, ish, ig=None, t_rise=1e-6, t_hold=301e-6, t_down=1.301e-3):
    """(tstart, vwork, IQ table) from the bias deck's three phases.

    Hold at 1.5 V (from t_rise to t_hold): IBN settled over its last 10 us; the amplifier's
    release is ENB falling through VRECT/2. Down-ramp (to t_down): vwork is VRECT where IBN
    first falls below 90% of its settled value; tstart is the release's time after VRECT first
    reached vwork on the way up. Up-ramp (after t_down): the bias's and amplifier's (with the
    shunt's leakage, and the guard's, ig) supply currents against VRECT, every 50 mV from 0.5 V."""
    t = np.asarray(t, float)
    ibn_set = window_mean(t, ibn, t_hold - 10e-6, t_hold)
    if not ibn_set > 0:
        raise Failed(f"IBN settles at {ibn_set:g} A at 1.5 V: the bias did not start")
    cut = crossing(t, ibn, 0.9 * ibn_set, False, start=t_hold, stop=t_down)
    if cut is None:
        raise Failed("IBN never left 90% of its value on the down-ramp")
    vwork = at(t, v, cut)
    t_up = crossing(t, v, vwork, True, stop=t_hold)
    release = crossing(t, np.asarray(enb) - np.asarray(v) / 2, 0.0, False, start=0, stop=t_hold)
    if t_up is None or release is None:
        raise Failed("the amplifier was never released during the hold at 1.5 V")
    up = t > t_down
    vu = np.asarray(v)[up]
    if np.any(np.diff(vu) < -1e-3) or vu[0] > 0.55:
        raise Failed("VRECT does not rise from 0.5 V through the up-ramp")
    table = [(0.0, 0.0, 0.0)]
    rest = np.asarray(ia) + np.asarray(ish) + (0 if ig is None else np.asarray(ig))
    for volts in np.arange(0.05, vu[-1] - 1e-9, 0.05):
        when = float(np.interp(max(volts, vu[0]), vu, t[up]))
        share = min(volts / vu[0], 1.0)                # below the ramp's start, towards zero
        table.append((float(volts), share * at(t, ib, when), share * at(t, rest, when)))
    return max(release - t_up, 0.0), vwork, table


def step_rate(t, out, start, stop, rising, level, tz=0.0):
    """The integrator's rate after a step at start, as the model's gate needs it: OUT's move
    from start to OUT passing level (the rise from OUT low to the shunt's conduction, the fall
    from 1.2 V to its cut-off, delays included), or over the whole window if OUT doesn't get
    there, over that time plus tz (the gate leads the integrator by tz times its rate)."""
    begin = at(t, out, start)
    reached = crossing(t, out, level, rising, start=start, stop=stop)
    if reached is not None and reached > start:
        return (level - begin) / (reached - start + tz)
    return (at(t, out, stop) - begin) / (stop - start + tz)


def lead(t, out, nz, n1, start=100e-6, step=10e-9):
    """tz of OUT = NZ + tz d(NZ - N1)/dt on the amp deck: the compensation's Rz times Cc (NZ
    its node between them, N1 stage 2's input), least squares on an even grid from start."""
    t = np.asarray(t, float)
    grid = np.arange(start, t[-1], step)
    if len(grid) < 3:
        raise Failed("the amp deck is too short to read the zero")
    o, z, n = (np.interp(grid, t, np.asarray(y, float)) for y in (out, nz, n1))
    rate = np.gradient(z - n, grid)
    tz = float(np.sum((o - z) * rate) / np.sum(rate * rate)) if np.any(rate) else 0.0
    if not tz > 0:
        raise Failed(f"OUT leads NZ by {tz:g} s times Cc's rate: no compensation zero to read")
    return tz


RISES = ((3e-3, 100e-6), (10e-3, 150e-6), (40e-3, 60e-6), (150e-3, 30e-6))
FALLS = ((3e-3, 100e-6), (10e-3, 100e-6), (20e-3, 100e-6), (40e-3, 100e-6), (60e-3, 100e-6), (70e-3, 100e-6),
         (80e-3, 100e-6), (90e-3, 100e-6), (100e-3, 100e-6), (150e-3, 50e-6), (300e-3, 50e-6), (1.0, 20e-6))
CAP_FALL = (100e-3, 30e-6)   # a fall step from the 1 mA gate: the falling boost against its cap
RISE_TO, FALL_TO = 0.9, 0.3
TRIP_DROP = 0.1          # V: the fast pull-down has tripped once OUT is this far under its line
BOOST_SPAN, BOOST_DROP = 2e-6, 0.05   # the falling boost: OUT's mean rate over 2 us or its first 50 mV


def amp_schedule(vnom, vg1=0.85):
    """The amp deck's schedule: PWL lists of ph, tgt and vst, the end, and the phases read.
    Balance at OUT = 0.9 V (1 ms), a 4 mV step of the target (0.6 ms), then falls from OUT at
    1.2 V (servo 100 us, then the step for its window), one fall (CAP_FALL) from OUT at vg1, the
    main shunt's gate at 1 mA (servo 200 us), and rises from OUT low (vst = -300 mV for 20 us,
    then -20 mV for 40 us: the fast pull-down, which trips near -65 mV, let go as on a source
    ramp); every step has a 0.1 us edge and is timed from its start."""
    edge = 1e-7
    ph, tgt, vst = [(0, 1)], [(0, 0.9), (1e-3, 0.9), (1e-3 + edge, 0.904)], [(0, 0)]
    phases = {"balance": (0.8e-3, 1e-3), "wu": (1e-3, 1.6e-3), "fall": [], "rise": []}
    now = 1.6e-3
    tgt += [(now, 0.904), (now + edge, 1.2)]

    def fall(err, width, servo):
        nonlocal now
        now += servo
        ph.extend([(now, 1), (now + edge, 0)])
        vst.extend([(now, 0), (now + edge, -err)])
        window = (err, now, now + width)
        now += width
        ph.extend([(now, 0), (now + edge, 1)])
        vst.extend([(now, -err), (now + edge, 0)])
        return window

    for err, width in FALLS:
        phases["fall"].append(fall(err, width, 100e-6))
    tgt += [(now, 1.2), (now + edge, vg1)]
    phases["cap"] = fall(*CAP_FALL, 200e-6)
    ph += [(now + 2 * edge, 1), (now + 3 * edge, 0)]
    now += 3 * edge
    for err, width in RISES:
        vst += [(now, vst[-1][1]), (now + edge, -0.3)]
        now += 20e-6                                   # OUT pulled low, from as high as VRECT
        vst += [(now, -0.3), (now + edge, -0.02)]
        now += 40e-6                                   # pull-down released, as VFB nears VREF on a ramp
        vst += [(now, -0.02), (now + edge, err)]
        phases["rise"].append((err, now, now + width))
        now += width
    now += 10e-6
    return ph, tgt, vst, now, phases


def falling_boost(t, out, e, wu, start, stop, tz=0.0):
    """The downward adaptive current's rate on one fall step of error -e (e > 0): OUT's fall
    from the step over BOOST_SPAN or its first BOOST_DROP, whichever comes first, over that time
    plus tz (the gate's lead), less the integrator's own wu e; never below zero."""
    begin = at(t, out, start)
    end = min(stop, start + BOOST_SPAN)
    reached = crossing(t, out, begin - BOOST_DROP, False, start=start, stop=end)
    span = (reached if reached is not None and reached > start else end) - start
    return max((begin - at(t, out, start + span)) / (span + tz) - wu * e, 0.0)


def trip(t, out, e, wu, start, stop, boost=0.0, tz=0.0):
    """(1/T, collapse rate) of the fast pull-down on one fall step of error -e (e > 0), OUT
    from about 1.2 V: it trips once OUT is TRIP_DROP under the line of the integrator's own
    fall with its falling boost, wu e + boost (OUT tz times that ahead of it), and then
    collapses; T is the time from the step to the trip, the collapse rate the mean rate from
    there to FALL_TO beyond that line's (the collapse's own lead is in OUT by then). (0, 0) if
    it doesn't trip within the window, or falls no faster than the line after."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    begin = at(t, out, start)
    line = wu * e + boost
    below = out - (begin - line * (t - start + tz))
    tripped = crossing(t, below, -TRIP_DROP, False, start=start, stop=stop)
    if tripped is None or tripped <= start:
        return 0.0, 0.0
    level = at(t, out, tripped)
    reached = crossing(t, out, FALL_TO, False, start=tripped, stop=stop)
    end = reached if reached is not None and reached > tripped else stop
    rate = (level - at(t, out, end)) / (end - tripped) - line
    if rate <= 0:                    # the boost grew, no faster after the drop: no trip
        return 0.0, 0.0
    return 1 / (tripped - start), rate


def boost_cap(fall, e, boost, current):
    """The falling boost's cap per ampere of shunt current (V/s/A): the boost seen on a step of
    error -e from a gate that carries current, against the fall table's boost at e (steps from
    OUT at 1.2 V); where it reaches 0.9 of that, the cap is not seen and its bound is kept."""
    rows = sorted(fall)
    full = float(np.interp(e, [row[0] for row in rows], [row[1] for row in rows]))
    if not current > 0:
        raise Failed(f"the shunt carries {current:g} A at the cap step's gate")
    return (full if boost >= 0.9 * full else boost) / current


def amplifier(t, out, err, phases, drain=None, tz=0.0):
    """(vos, wu, rise table, fall table, cap) from the amp deck: vos the mean error at balance;
    wu 1/tau of OUT's answer to the target's 4 mV step (the loop OUT -> VFB has gain 1, so
    dOUT/dt = wu (VFB - VREF - vos) gives tau = 1/wu; the gate's lead moves it by wu tz, under
    0.1%); each rise step's rate less wu e as the rising boost; each fall step's falling boost
    and its trip of the fast pull-down (1/T and its collapse rate); the boost's cap per ampere
    from the step at the 1 mA gate (boost_cap), drain giving the main shunt's current at a gate
    voltage. Every rate is the integrator's, OUT leading it by tz times it (lead())."""
    b0, b1 = phases["balance"]
    vos = window_mean(t, err, b0, b1)
    w0, w1 = phases["wu"]
    begin, end = at(t, out, w0), at(t, out, w1)
    if not 0.003 < end - begin < 0.005:
        raise Failed(f"OUT moved {1e3 * (end - begin):.3f} mV for the target's 4 mV step")
    t63 = crossing(t, out, begin + (end - begin) * (1 - math.exp(-1)), True, start=w0, stop=w1)
    if t63 is None:
        raise Failed("OUT never reached 63% of the target's step")
    wu = 1 / (t63 - w0)
    rise = []
    for _, start, stop in phases["rise"]:
        e = window_mean(t, err, start + 1e-6, stop) - vos
        rate = step_rate(t, out, start, stop, True, RISE_TO, tz)
        if e <= 0:
            raise Failed(f"a rise step gave error {e:g} V")
        rise.append((e, max(rate - wu * e, 0.0)))
    fall = []
    for _, start, stop in phases["fall"]:
        e = vos - window_mean(t, err, start + 1e-6, stop)
        if e <= 0 or at(t, out, start) < 1.0:
            raise Failed(f"a fall step gave error {-e:g} V from OUT at {at(t, out, start):g} V")
        boost = falling_boost(t, out, e, wu, start, stop, tz)
        fall.append((e, boost) + trip(t, out, e, wu, start, stop, boost, tz))
    if not any(row[2] > 0 for row in fall):
        raise Failed("the fast pull-down never tripped, not even at the largest fall step")
    cap = 0.0
    if drain is not None:
        _, start, stop = phases["cap"]
        e = vos - window_mean(t, err, start + 1e-6, stop)
        if e <= 0:
            raise Failed(f"the cap step gave error {-e:g} V")
        cap = boost_cap(fall, e, falling_boost(t, out, e, wu, start, stop, tz), drain(at(t, out, start)))
    return vos, wu, rise, fall, cap


# ---------------------------------------------------------------- the guard

VREF = 1.2               # V: the bandgap, as every deck drives it
GUARD_DT = 20e-9         # s: the model's step
SUB_DV = 10e-3           # V: VRECT's change in one substep of the slope sense, at most
QLIN = 1e-3              # V: the slope sense linearised this close to rest
ESTEP = 1e-6             # V: the up path's share found again once VFB - VREF has moved this much
SUB_MAX = 64

UP_NAMES = ("c", "k", "a", "b", "kup", "dup", "sup", "leak")


def sense(p, vs):
    """The guard's slope sense over VRECT's samples vs, one a model step (GUARD_DT): each step
    in substeps of at most SUB_DV of VRECT (SUB_MAX at most), dq/dt = c dV/dt - k (exp(q/a) -
    exp(-q/b)) implicit (backward Euler, Newton; linearised within QLIN of rest), from rest
    (q = 0); c is CD's share of the node's capacitance. Per substep: its step, its place in
    the step (1..n of n), VRECT, the rise and fall charges ir = k exp(q/a) h, jf = k exp(-q/b) h
    (volts: charge over the node's capacitance), h its length, and q."""
    k, a, b = p["k"], p["a"], p["b"]
    rows, q = [], 0.0
    for step in range(1, len(vs)):
        v0, v1 = vs[step - 1], vs[step]
        n = min(SUB_MAX, int(abs(v1 - v0) / SUB_DV) + 1)
        h, dv = GUARD_DT / n, p["c"] * (v1 - v0) / n
        for j in range(1, n + 1):
            if -QLIN < q < QLIN and -QLIN < q + dv < QLIN:
                q = (q + dv) / (1 + h * k * (1 / a + 1 / b))
                rows.append((step, j / n, v0 + (v1 - v0) * j / n, h * k * (1 + q / a), h * k * (1 - q / b), h, q))
                continue
            x = q + dv
            for _ in range(60):
                ea, eb = math.exp(x / a), math.exp(-x / b)
                move = -(x - q - dv + h * k * (ea - eb)) / (1 + h * k * (ea / a + eb / b))
                x += max(-0.02, min(0.02, move))
                if abs(move) < 1e-10:
                    break
            q = x
            rows.append((step, j / n, v0 + (v1 - v0) * j / n, h * k * math.exp(x / a), h * k * math.exp(-x / b), h, q))
    return np.array(rows).reshape(-1, 7)


def paths(p, sub, ts, es, gg=0.0, fb=None, cut=None, en=True, bias=True):
    """GG at the end of each model step, vgl_guard's up path on the slope sense's substeps
    (sense()) as model/vistaglimiter.sv steps it; ts and es are the model grid's times and
    VFB - VREF, fb overrides the up pair's share, cut (one flag a step) clears GG:
      dGG/dt = kup (ir (2 fB - 1) - jf / 2) - leak (the leak once the amplifier runs), 0 <= GG <= V,
    GG = 0 while cut or with EN low, fB = 1 / (1 + exp(-(e - dup) / sup)) the share of the
    rise current steered to the VFB side (found again once e has moved ESTEP); GG takes twice
    the steered rise current and loses the fall current once (XMPG against XGD)."""
    missing = [name for name in UP_NAMES if name not in p]
    if missing:
        raise Failed(f"the guard's up path has no {', '.join(missing)}")
    out = np.full(len(ts), gg, float)
    if not len(sub):
        return out
    steps = sub[:, 0].astype(int)
    e = (es[steps - 1] + (es[steps] - es[steps - 1]) * sub[:, 1]).tolist()
    for m in range(1, len(e)):
        if abs(e[m] - e[m - 1]) <= ESTEP:
            e[m] = e[m - 1]
    e = np.array(e)
    up = np.full(len(sub), fb) if fb is not None else 1 / (1 + np.exp(-(e - p["dup"]) / p["sup"]))
    gain = p["kup"] * (sub[:, 3] * (2 * up - 1) - sub[:, 4] / 2) - (p["leak"] * sub[:, 5] if bias else 0.0)
    off = np.zeros(len(sub), bool) if cut is None else np.asarray(cut, bool)[steps]
    for step, part, v, grow, clear in zip(steps.tolist(), sub[:, 1].tolist(), sub[:, 2].tolist(), gain.tolist(),
                                          off.tolist()):
        gg += grow
        gg = 0.0 if gg < 0.0 else v if gg > v else gg
        if clear or not en:
            gg = 0.0
        if part == 1.0:
            out[step] = gg
    return out


def replay(p, t, v, e, start, stop, gg=0.0, fb=None, cache=None):
    """GG from gg at start to stop on the model's grid, the up path driven by the measured VFB -
    VREF and by the slope sense run on the measured VRECT from the waveforms' start (its node
    holds its history for milliseconds). cache: a dict that keeps the slope sense's substeps."""
    grid = np.arange(t[0], t[-1], GUARD_DT)
    key = (p["c"], p["k"], p["a"], p["b"])
    sub = cache.get(key) if cache is not None else None
    if sub is None:
        sub = sense(p, np.interp(grid, t, v))
        if cache is not None:
            cache[key] = sub
    k0, k1 = int((start - t[0]) / GUARD_DT), min(int((stop - t[0]) / GUARD_DT), len(grid) - 1)
    rows = sub[(sub[:, 0] > k0) & (sub[:, 0] <= k1)].copy()
    rows[:, 0] -= k0
    ts = grid[k0:k1 + 1]
    return paths(p, rows, ts, np.interp(ts, t, e), gg, fb)


SENSE_DT = 10e-9         # s: the grid on which the slope sense's current is read
SENSE_MIN = 3e3          # V/s: the least current (over CD) that counts, past the standby's noise
SENSE_Q = 0.08           # V: Q this far from rest, where the other side's current is negligible


def slope_sense(t, v, q, spans):
    """(c, k, a, b) of the slope sense dq/dt = c dV/dt - k (exp(q/a) - exp(-q/b)) from its node
    Q on the guard deck, on a SENSE_DT grid within spans ((start, stop) pairs). Where VRECT
    moves faster than SENSE_MIN with Q within SENSE_Q of rest (no diode conducts), c is the
    ratio of the two slopes (least squares). Then the net current c dV/dt - dQ/dt against Q:
    above SENSE_MIN with Q over SENSE_Q, q = a ln(net) - a ln k (a line: a and k); under
    -SENSE_MIN with Q under -SENSE_Q, q = -b ln(-net / k) (b, k given)."""
    t, v, q = (np.asarray(x, float) for x in (t, v, q))
    dv, dq, qs = [], [], []
    for start, stop in spans:
        grid = np.arange(start, stop, SENSE_DT)
        dv.append(np.gradient(np.interp(grid, t, v), SENSE_DT))
        dq.append(np.gradient(np.interp(grid, t, q), SENSE_DT))
        qs.append(np.interp(grid, t, q))
    dv, dq, qs = np.concatenate(dv), np.concatenate(dq), np.concatenate(qs)
    idle = (np.abs(dv) > SENSE_MIN) & (np.abs(qs) < SENSE_Q)
    if idle.sum() < 10:
        raise Failed("the slope sense's node never moves with VRECT near rest: no coupling to read")
    c = float(np.sum(dv[idle] * dq[idle]) / np.sum(dv[idle] ** 2))
    if not 0.3 < c <= 1.05:
        raise Failed(f"the slope sense's node follows {c:.3f} of VRECT's moves near rest")
    net = c * dv - dq
    rise = (net > SENSE_MIN) & (qs > SENSE_Q)
    fall = (net < -SENSE_MIN) & (qs < -SENSE_Q)
    if rise.sum() < 10 or fall.sum() < 10:
        raise Failed(f"the slope sense's node shows {rise.sum()} rising and {fall.sum()} falling samples: too few to read")
    x = np.log(net[rise])
    if np.ptp(x) < 1.0:
        raise Failed("the slope sense's rises span less than a factor e of current")
    a, intercept = np.polyfit(x, qs[rise], 1)
    if not 5e-3 < a < 0.2:
        raise Failed(f"the slope sense's node moves {1e3 * a:.2f} mV per e of current: not a diode's logarithm")
    k = math.exp(-intercept / a)
    logs = np.log(-net[fall] / k)
    b = float(-np.sum(qs[fall] * logs) / np.sum(logs * logs))
    if not 5e-3 < b < 0.2:
        raise Failed(f"the slope sense's fall side gives b = {b:g} V")
    return c, k, float(a), b


def solve(f, target, lo, hi, n=24, strict=True):
    """x in [lo, hi] where f(x) = target, for f rising in x (None counts as beyond any value).
    A target outside f's range fails, or (strict=False) gives the nearer end."""
    value = lambda x: math.inf if f(x) is None else f(x)
    if not value(lo) <= target <= value(hi):
        if strict:
            raise Failed(f"no value from {lo:g} to {hi:g} gives {target:g} ({value(lo):g} to {value(hi):g})")
        return lo if target < value(lo) else hi
    for _ in range(n):
        mid = (lo + hi) / 2
        if value(mid) < target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def intervals(t, y, v, start, stop):
    """(rise, fall) pairs of a logic output y (high above v/2) from start to stop; a last one
    still high at stop ends there."""
    t = np.asarray(t, float)
    x = np.asarray(y, float) - np.asarray(v, float) / 2
    pairs, when = [], start
    high = at(t, x, start) > 0
    begin = start if high else None
    while True:
        edge = crossing(t, x, 0.0, not high, start=when, stop=stop)
        if edge is None:
            break
        if high:
            pairs.append((begin, edge))
        else:
            begin = edge
        high, when = not high, edge + 1e-12
    if high:
        pairs.append((begin, stop))
    return pairs


LEVELS = ("off", "g1", "g5")     # GSH for the delay events: the amplifier low, the 1 and 5 mA gates
DELAY_RATE = 0.4e6       # V/s of VFB: the delay events' edges (VRECT 1 V/us at RANGE 1)
DELAY_DEPTH = 0.3        # V: VFB under VREF in a delay event (at the 5 mA gate eps is over 0.1 V)
DELAY_OVER = 0.05        # V: VFB over VREF after it, as after a rise past the limit
DELAY_HOLD = {"off": 100e-6, "g1": 8e-6, "g5": 8e-6}  # s: a delay event's cut (at "off" SW falls on its
                                                       # driver's 20 nA floor, tens of us)
DELAY_REST = {"off": 150e-6, "g1": 20e-6, "g5": 20e-6}  # s: after it, for the release, before the gate moves
LEVEL_RATE, LEVEL_DEPTH = 1e4, 0.3    # V/s, V: the level events' slow edges of VFB
FREEZE_HOLD = 150e-6     # s: the long cut, past the freeze
RELEASES = tuple(0.25e-6 * k for k in range(1, 8)) + tuple(0.5e-6 * k for k in range(4, 17)) + (10e-6, 12e-6, 15e-6)
                         # s: VFB's releases after it, in turn
RELEASE_CUT = 3e-6       # s: VFB's cut after each
SENSE_SWING = 0.8        # V: VRECT's slow swing under vnom in the slope sense's and the up path's events
SLOW = 1e4               # V/s: its slow edges
UP_STEP = 0.5            # V: the fast rises above vnom


def guard_schedule(vnom, gates, ratio=0.4):
    """The guard deck's schedule: PWL lists of VRECT, the guard's VFB, the amplifier's mode ph
    (1: its own VFB servoes GSH to tgt; 0: its VFB at VREF) and tgt, the end, and each event's
    start. VRECT rests at vnom and VFB at VREF (e = 0: no cut, the up path idle) between events.
    gates: tgt for each of LEVELS (below 0 V: the amplifier held low).
    i_L: 20 us at rest with GSH at level L, for the guard's supply current (the replica's share);
    d_L: VFB falls DELAY_DEPTH at DELAY_RATE, holds DELAY_HOLD[L], comes back to DELAY_OVER
    over VREF and rests DELAY_REST[L] (the cut's and the release's delays at that bias);
    lv_L: at the 1 and 5 mA gates, VFB falls LEVEL_DEPTH at LEVEL_RATE and comes back at it
    (the levels there);
    fz: the amplifier's VFB at VREF, VFB down for FREEZE_HOLD (FRZ's length and the gate's
    defined fall after it), then released for each of RELEASES in turn with RELEASE_CUT cuts
    between (the release that renews FRZ);
    ss, s1, sf, s5: at e = 0, the ends of a rise from vnom - SENSE_SWING to vnom at SLOW, then
    of UP_STEP more at 1 V/us, of a fall back at SLOW, and of a rise at SLOW and UP_STEP at
    5 V/us (the slope sense's node Q read through all of them);
    u0, u1, u2: VRECT up from vnom - SENSE_SWING to vnom at SLOW, e at +100, +60 and +40 mV
    from 3 us before its end, then UP_STEP more at 1 V/us; e back to 0 15 us later, VRECT back
    at SLOW (the up path)."""
    vr, fb, ph, tgt = [(0.0, 0.0), (100e-6, vnom)], [(0.0, VREF)], [(0.0, 1.0)], [(0.0, gates["off"])]
    ev = {}

    def move(wave, when, to, rate=None):
        level = wave[-1][1]
        end = when + (abs(to - level) / rate if rate else 0.1e-6)
        wave.extend(([] if when <= wave[-1][0] else [(when, level)]) + [(end, to)])
        return end

    now = 200e-6                                       # the bias and the amplifier started
    for name in LEVELS:
        move(tgt, now, gates[name])
        now += 100e-6                                  # the gate servoed to its level
        ev["i_" + name] = now - 20e-6
        ev["d_" + name] = now
        end = move(fb, now, VREF - DELAY_DEPTH, DELAY_RATE)
        end = move(fb, end + DELAY_HOLD[name], VREF + DELAY_OVER, DELAY_RATE)
        now = move(fb, end + DELAY_REST[name], VREF, DELAY_RATE) + 5e-6
        if name != "off":
            ev["lv_" + name] = now
            end = move(fb, now, VREF - LEVEL_DEPTH, LEVEL_RATE)
            now = move(fb, end + 1e-6, VREF, LEVEL_RATE) + 30e-6
    ev["fz"] = now
    move(ph, now - 0.1e-6, 0.0)
    end = move(fb, now, VREF - DELAY_DEPTH, DELAY_RATE) + FREEZE_HOLD
    ev["releases"] = []
    for gap in RELEASES:
        up = move(fb, end, VREF, DELAY_RATE)
        ev["releases"].append(end)
        end = move(fb, up + gap, VREF - DELAY_DEPTH, DELAY_RATE) + RELEASE_CUT
    now = move(fb, end, VREF, DELAY_RATE) + 30e-6
    move(ph, now, 1.0)
    now += 20e-6
    low = vnom - SENSE_SWING
    ev["ss"] = move(vr, move(vr, now, low, SLOW), vnom, SLOW)
    ev["s1"] = move(vr, ev["ss"], vnom + UP_STEP, 1e6)
    ev["sf"] = move(vr, ev["s1"] + 10e-6, low, SLOW)
    ev["s5"] = move(vr, move(vr, ev["sf"], vnom, SLOW), vnom + UP_STEP, 5e6)
    now = move(vr, ev["s5"] + 10e-6, low, SLOW)
    for name, e in (("u0", 0.1), ("u1", 0.06), ("u2", 0.04)):
        ev[name] = move(vr, now, vnom, SLOW)
        move(fb, ev[name] - 3e-6, VREF + e, 1e5)
        end = move(vr, ev[name], vnom + UP_STEP, 1e6)
        move(fb, end + 15e-6, VREF, 1e5)
        now = move(vr, end + 15e-6, low, SLOW)
    now = move(vr, now, vnom, SLOW) + 10e-6
    for wave in (vr, fb, ph, tgt):
        wave.append((now, wave[-1][1]))
    return vr, fb, ph, tgt, now, ev


def delay_charge(bias, delay):
    """(q, floor) of the comparator's delay td = q / (I + floor) from (I, td) pairs, the
    replica's current I and the delay measured at it: least squares in log td (each delay
    counts alike, from the floor's microseconds to the 5 mA gate's tens of ns), over floors from
    1 pA to 10 uA. Fewer than two distinct currents, or a delay that is not positive, fail."""
    bias, delay = np.asarray(bias, float), np.asarray(delay, float)
    if len(bias) != len(delay) or len(np.unique(bias)) < 2 or not np.all(delay > 0) or not np.all(bias >= 0):
        raise Failed(f"the comparator's delays {delay.tolist()} at {bias.tolist()} A give no charge")

    def misfit(floor):
        log_q = np.mean(np.log(delay) + np.log(bias + floor))
        return float(np.sum((np.log(delay) - log_q + np.log(bias + floor)) ** 2)), math.exp(log_q)
    grid = np.logspace(-12, -5, 281)
    best = min(range(len(grid)), key=lambda k: misfit(grid[k])[0])
    lo, hi = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):                              # golden section in log floor
        x1, x2 = lo * (hi / lo) ** 0.382, lo * (hi / lo) ** 0.618
        if misfit(x1)[0] < misfit(x2)[0]:
            hi = x2
        else:
            lo = x1
    floor = math.sqrt(lo * hi)
    return misfit(floor)[1], floor


def charge_at(bias, delay, floor):
    """The charge q of td = q / (I + floor) that fits the (I, td) pairs best in log td, the
    floor given."""
    bias, delay = np.asarray(bias, float), np.asarray(delay, float)
    if len(bias) != len(delay) or not len(bias) or not np.all(delay > 0):
        raise Failed(f"the comparator's delays {delay.tolist()} give no charge")
    return float(math.exp(np.mean(np.log(delay) + np.log(bias + floor))))


def edge_after(pairs, when, within, falling):
    """The first cut's start (falling: SW falls) or end (SW rises) from when to when + within,
    in the (start, end) pairs of SW low; None if there is none."""
    return next((pair[0 if falling else 1] for pair in pairs if when <= pair[0 if falling else 1] <= when + within), None)


def freeze(holds, frz, long_cut, releases):
    """(tfrz, tfree) from the freeze event: holds and frz are the (start, end) pairs of SW low
    and of FRZ. tfrz is FRZ's length in the long cut (the one that starts at long_cut). Then
    the releases that follow, in order of length: tfree lies between the longest one after which
    the next cut had no FRZ and the first one after which it had (FRZ for more than half the
    cut); its middle."""
    def frozen(hold):
        inside = [min(f[1], hold[1]) - max(f[0], hold[0]) for f in frz if f[0] < hold[1] and f[1] > hold[0]]
        return max(inside) if inside else 0.0
    first = next((k for k, h in enumerate(holds) if abs(h[0] - long_cut) < 5e-6), None)
    if first is None:
        raise Failed("the long cut of the freeze event did not happen")
    tfrz = frozen(holds[first])
    if not 0 < tfrz < 0.95 * (holds[first][1] - holds[first][0]):
        raise Failed(f"FRZ lasted {1e6 * tfrz:.2f} us of a {1e6 * (holds[first][1] - holds[first][0]):.1f} us cut")
    later, short = holds[first + 1:first + 1 + len(releases)], []
    for before, hold in zip(holds[first:], later):
        length = hold[0] - before[1]
        if frozen(hold) > 0.5 * (hold[1] - hold[0]):
            if not short:
                raise Failed(f"the first release ({1e6 * length:.2f} us) already renewed FRZ: tfree is shorter")
            return tfrz, (max(short) + length) / 2
        short.append(length)
    raise Failed(f"no release up to {1e6 * max(short, default=0):.2f} us renewed FRZ")


def pulldown(t, gsh, start, stop):
    """The gate's fall rate (V/s, positive) from start to stop: the slope of a straight line
    fitted to GSH there."""
    t, gsh = np.asarray(t, float), np.asarray(gsh, float)
    keep = (t >= start) & (t <= stop)
    if stop - start < 2e-6 or keep.sum() < 5:
        raise Failed(f"{1e6 * (stop - start):.2f} us of the unfrozen cut is too short to read the gate's fall")
    return -float(np.polyfit(t[keep], gsh[keep], 1)[0])


def guard(t, v, vfb, gg, sw, frz, ibn, gsh, ig, q, ev, drain, amp=(0.0, 0.0), passes=3):
    """The guard's parameters from the guard deck; drain gives the main shunt's current at a gate
    voltage, amp is the amplifier's (vos, wu).
    The cut: each delay event's cut and release, timed from VFB passing the levels, at the
    replica's current ID(GSH) / nrep, give qcut and the floor (delay_charge), and the release
    at the 1 mA gate qrel (charge_at: over the three levels the law misses the floor's release,
    80 us after a deep cut, by a factor of 2); the level events' slow edges give eps and hys at the 1 and 5 mA gates (the
    comparator's pair leaves weak inversion on the larger replica), each taken back by its delay;
    both are found again in turn (passes). nrep from the guard's supply current at rest, from the
    1 mA gate to the 5 mA gate, against the main shunt's.
    The freeze: tfrz and tfree (freeze()); pd, the gate's fall in the long cut after FRZ, less
    the amplifier's own rate at its VFB (VREF), wu (-vos).
    The up path: the slope sense's c, k, a and b from its node Q (slope_sense()); sup = a (the up
    pair and the rise diode both in weak inversion); kup to u0's highest GG, dup to u1's and
    u2's together, leak to u0's GG as it falls to half (at most 8 us) after VFB falls back, by the up path's equations
    replayed on the deck's own VRECT and VFB (replay()). The main gate's dip as the switch
    closes after d_g1 gives kon and
    ton (kick())."""
    t = np.asarray(t, float)
    e = np.asarray(vfb, float) - VREF
    ibn_set = window_mean(t, ibn, ev["i_off"], ev["i_off"] + 20e-6)
    if not ibn_set > 0:
        raise Failed(f"IBN is {ibn_set:g} A before the guard's events: the bias did not start")
    holds = intervals(t, np.asarray(v) - np.asarray(sw), v, ev["i_off"], t[-1])
    if not holds:
        raise Failed("the guard never cut the shunt (SW never fell)")
    p = {}

    # the replica: its current from the 1 mA gate to the 5 mA gate (both long after the power-up)
    rest = {name: window_mean(t, ig, ev["i_" + name], ev["i_" + name] + 20e-6) for name in LEVELS}
    gate = {name: at(t, gsh, ev["d_" + name]) for name in LEVELS}
    extra = rest["g5"] - rest["g1"]
    if not extra > 0 or not gate["g5"] > gate["g1"] > gate["off"]:
        raise Failed(f"the guard draws {1e9 * extra:.3g} nA more at GSH {gate['g5']:.3f} V than at "
                     f"{gate['g1']:.3f} V: no replica to read")
    p["nrep"] = (drain(gate["g5"]) - drain(gate["g1"])) / extra
    bias = [drain(gate[name]) / p["nrep"] for name in LEVELS]

    # the comparator: delays from VFB's crossings, levels taken back by the delays; eps and hys
    # at the 1 and 5 mA gates (the floor's delay event crosses the 1 mA gate's)
    edges = {}
    for name in ("g1", "g5"):
        went, back = edge_after(holds, ev["lv_" + name], 70e-6, True), edge_after(holds, ev["lv_" + name], 70e-6, False)
        if went is None or back is None or back <= went:
            raise Failed(f"the level event at {name} shows no cut and release")
        edges[name] = (went, back)
        p["eps_" + name], p["hys_" + name] = -at(t, e, went), at(t, e, back) - at(t, e, went)
    p["irep_g1"], p["irep_g5"] = bias[1], bias[2]
    for _ in range(passes):
        cuts, frees = [], []
        for name in LEVELS:
            d, level = ev["d_" + name], "g1" if name == "off" else name
            down = crossing(t, e, -p["eps_" + level], False, start=d, stop=d + 2e-6)
            up = crossing(t, e, p["hys_" + level] - p["eps_" + level], True, start=d, stop=d + DELAY_HOLD[name] + 2e-6)
            went = edge_after(holds, d, DELAY_HOLD[name], True)
            back = edge_after(holds, d, DELAY_HOLD[name] + DELAY_REST[name], False)
            if None in (down, up, went, back) or went <= down or back <= up:
                raise Failed(f"the delay event at {name} shows no cut and release after VFB's crossings")
            cuts.append(went - down)
            frees.append(back - up)
        p["qcut"], p["ifloor"] = delay_charge(bias, cuts)
        p["qrel"] = charge_at(bias[1:2], frees[1:2], p["ifloor"])
        for name, current in (("g1", bias[1]), ("g5", bias[2])):
            went, back = edges[name]
            p["eps_" + name] = -at(t, e, went - p["qcut"] / (current + p["ifloor"]))
            p["hys_" + name] = at(t, e, back - p["qrel"] / (current + p["ifloor"])) + p["eps_" + name]
    for name in ("g1", "g5"):
        if not p["eps_" + name] > 0 or p["hys_" + name] < 0:
            raise Failed(f"the comparator cuts at VFB - VREF = {-1e3 * p['eps_' + name]:.2f} mV, releases "
                         f"{1e3 * p['hys_' + name]:.2f} mV above at {name}: not a cut below VREF")
    p["cuts_ns"], p["frees_ns"] = [1e9 * x for x in cuts], [1e9 * x for x in frees]

    # the freeze
    frozen = intervals(t, frz, v, ev["i_off"], t[-1])
    p["tfrz"], p["tfree"] = freeze(holds, frozen, ev["fz"], RELEASES)
    long_cut = next(h for h in holds if abs(h[0] - ev["fz"]) < 5e-6)
    vos, wu = amp
    p["pd"] = max(pulldown(t, gsh, long_cut[0] + p["tfrz"] + 1e-6, long_cut[1] - 0.5e-6) - wu * vos, 0.0)

    # the up path
    p["c"], p["k"], p["a"], p["b"] = slope_sense(t, v, q, [(ev["ss"] - 2 * SENSE_SWING / SLOW, ev["s5"] + 5e-6)])
    p |= {"kup": 7.0, "dup": 0.025, "sup": p["a"], "leak": 7e3}
    peaks = {name: float(np.max(np.asarray(gg)[(t >= ev[name]) & (t <= ev[name] + 14e-6)])) for name in ("u0", "u1", "u2")}
    # GG's fall from 17 us after u0 to half of it, or 8 us (at ff it is gone in 8 us)
    first = at(t, gg, ev["u0"] + 17e-6)
    half = crossing(t, gg, first / 2, False, start=ev["u0"] + 17e-6, stop=ev["u0"] + 25e-6) or ev["u0"] + 25e-6
    decay = (first, at(t, gg, half))
    if not decay[0] > decay[1] > 0.02:
        raise Failed(f"GG fell from {decay[0]:g} to {decay[1]:g} V after u0: no decay to read")
    cache = {}

    def peak(name, **override):
        start = ev[name] - 5e-6
        return float(replay({**p, **override}, t, v, e, start, ev[name] + 14e-6, gg=at(t, gg, start), cache=cache).max())

    def left(leak):
        start = ev["u0"] + 17e-6
        return -float(replay({**p, "leak": leak}, t, v, e, start, half, gg=decay[0], cache=cache)[-1])

    for last in [False] * (passes - 1) + [True]:
        fix = lambda f, target, lo, hi: solve(f, target, lo, hi, strict=last)
        p["kup"] = fix(lambda x: peak("u0", kup=x), peaks["u0"], 0.3, 300.0)
        p["dup"] = fix(lambda x: -sum(peak(name, dup=x) - peaks[name] for name in ("u1", "u2")), 0.0, -0.1, 0.1)
        p["leak"] = fix(left, -decay[1], 0.0, 1e6)

    # the main gate's dip as the switch closes
    closed = edge_after(holds, ev["d_g1"], DELAY_HOLD["g1"] + DELAY_REST["g1"], False)
    p["kon"], p["ton"] = kick(t, gsh, closed, closed + 3e-6)
    return p


def guard_share(vgs, vds, ids, idg, vnom):
    """The guard section's current over the main shunt's table at the same VGS, on the sweep's
    VDS line nearest vnom, every 0.1 V of VGS from 0.3 V on (the main devices' source switch
    degenerates them as they carry more: about 0.5 in weak inversion, more at mA)."""
    vgs, vds, ids, idg = (np.asarray(a, float) for a in (vgs, vds, ids, idg))
    line = vds[np.argmin(np.abs(vds - vnom))]
    keep = np.abs(vds - line) < 1e-6
    gs, main, section = vgs[keep], ids[keep], idg[keep]
    rows = []
    for volts in np.arange(0.3, gs[-1] + 1e-9, 0.1):
        a, b = float(np.interp(volts, gs, main)), float(np.interp(volts, gs, section))
        if a <= 0 or not 0.1 < b / a < 10:
            raise Failed(f"the guard section carries {b:g} A against the main shunt's {a:g} A at VGS {volts:.1f} V")
        rows.append((float(volts), b / a))
    if len(rows) < 2:
        raise Failed("the shunt's sweep gives no guard share")
    return rows


def release(fall):
    """The time in which the fast pull-down's trip node empties at balance: it charges at
    about one sense tail (I(B), 300 mV under balance: the step that trips nearest 0.3 V) and
    empties at 6 I(A) - I(B) = 2.5 tails at balance."""
    tripping = [(row[0], row[2]) for row in fall if row[2] > 0]
    if not tripping:
        raise Failed("the fast pull-down never tripped")
    e, r = min(tripping, key=lambda row: abs(row[0] - 0.3))
    return 1 / (2.5 * r)


GUARD_PAR = (("GEPS1", "eps_g1"), ("GHYS1", "hys_g1"), ("GIREP1", "irep_g1"), ("GEPS5", "eps_g5"),
             ("GHYS5", "hys_g5"), ("GIREP5", "irep_g5"), ("GQCUT", "qcut"), ("GQREL", "qrel"), ("GIFL", "ifloor"),
             ("GNREP", "nrep"), ("GTFRZ", "tfrz"), ("GTREL", "tfree"), ("GPD", "pd"), ("GKON", "kon"), ("GTON", "ton"),
             ("GC", "c"), ("GK", "k"), ("GA", "a"), ("GB", "b"), ("GKUP", "kup"), ("GDUP", "dup"), ("GSUP", "sup"), ("GLEAK", "leak"))


def write_par(path, head, p):
    lines = [f"# {line}" for line in head]
    lines += [f"RATIO0 {p['ratio'][0]:.9g}", f"RATIO1 {p['ratio'][1]:.9g}", f"RDIV {p['rdiv']:.6g}",
              f"VOS {p['vos']:.6g}", f"WU {p['wu']:.6g}", f"VWORK {p['vwork']:.6g}",
              f"TSTART {p['tstart']:.6g}", f"TREL {release(p['fall']):.6g}", f"FCAP {p['fcap']:.6g}", f"TZ {p['tz']:.6g}"]
    lines += [f"RISE {e:.6g} {b:.6g}" for e, b in p["rise"]]
    lines += [f"FALL {e:.6g} {b:.6g} {r:.6g} {c:.6g}" for e, b, r, c in p["fall"]]
    lines += [f"IQ {v:.4g} {ib:.6g} {ia:.6g}" for v, ib, ia in p["iq"]]
    lines += [f"SHARE {v:.4g} {x:.6g}" for v, x in p["share"]]
    lines += [f"{key} {p['guard'][name]:.6g}" for key, name in GUARD_PAR]
    gs0, dgs, ngs, ds0, dds, nds, logid = p["shunt"]
    lines += [f"GRID {gs0:.6g} {dgs:.6g} {ngs} {ds0:.6g} {dds:.6g} {nds}", "LOGID"]
    lines += [" ".join(f"{x:.5f}" for x in logid[k:k + ngs]) for k in range(0, len(logid), ngs)]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


def ask_diff(model, transistors):
    """|model - transistors| of the highest VRECT after the ASK pulse, in mV; the 1e6 sentinel
    unless both had settled before it: the limiter's current within 10% of 1 mA, VRECT still
    (under 10 mV peak to peak), as bench/vlim.sp asks. Each is the figures of one run."""
    def settled(found, where):
        return (abs(need(found, "ishunt_ma", where) - 1.0) <= 0.1 and need(found, "ripple_mv", where) <= 10)
    if not (settled(model, "the model's ask") and settled(transistors, "ask.sp")):
        return 1e6
    return abs(need(model, "vmax_v", "the model's ask") - need(transistors, "vmax_v", "ask.sp")) * 1e3


# ---------------------------------------------------------------- running the simulators

def run(command, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    with open(os.path.join(cwd, log), "w") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"{' '.join(command)} exited {done.returncode}; see {log}")
    return done.stdout + done.stderr


def spice(name, body, params, where):
    """Writes and runs one deck: the corner's header, the cells, the bench's driver, params."""
    lines = body.split("\n")
    deck = [lines[0], f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{ROOT}/bench/tb_front.inc"']
    rest = [line for line in lines[1:] if not re.match(r"(?i)\.include\s+\S*(netlist/|tb_front)", line)]
    split = next(k for k, line in enumerate(rest) if line.strip().lower() == ".control")
    deck += rest[:split] + [f".param {key}={value}" for key, value in params.items()] + rest[split:]
    path = os.path.join(where, f"{name}.sp")
    with open(path, "w") as file:
        file.write("\n".join(deck) + "\n")
    text = run(["ngspice", "-b", f"{name}.sp"], f"{name}.log", where)
    # a failed measure voids nothing by itself (need() asks for each figure that is used)
    bad = [line for line in text.split("\n") if SPICE_ERRORS.search(line) and "measure" not in line.lower()]
    if bad:
        raise Failed(f"{name}.sp: {bad[0].strip()}; see {name}.log")
    return text


def icarus(case, rng, par, where):
    """The model on one stimulus; its figures."""
    if not os.path.exists(os.path.join(where, "agree.vvp")):
        run(["iverilog", "-g2012", "-o", "agree.vvp", f"{ROOT}/model/vistaglimiter.sv", f"{ROOT}/model/tb_agree.sv"],
            "iverilog.log", where)
    text = run(["vvp", "-n", "agree.vvp", f"+par={par}", f"+case={case}", f"+range={rng}"], f"model_{case}.log", where)
    if re.search(r"(?i)fatal|error", text):
        raise Failed(f"the model on {case}: see model_{case}.log")
    return figures(text)


def need(found, name, where):
    if name not in found:
        raise Failed(f"{where} printed no {name}")
    return found[name]


def main():
    where = os.environ.get("SIGNOFF_DIR", os.getcwd())
    given = os.environ.get("SIGNOFF_RANGE", "")
    if not re.fullmatch(r"[01](\.0*)?", given):
        raise Failed(f"SIGNOFF_RANGE is {given!r}, not 0 or 1")
    rng = int(float(given))
    vnom = 2.5 + 0.5 * rng
    deck = lambda name: open(os.path.join(ROOT, "model", "decks", f"{name}.sp")).read()

    # 1-2. the blocks and their parameters
    p = {"ratio": [0.0, 0.0]}
    for r in (0, 1):
        spice(f"div{r}", deck("div"), {"range": r}, where)
        d = read_table(os.path.join(where, "div.dat"), ["v", "vfb", "idiv"])
        p["ratio"][r], rdiv = divider(d["v"], d["vfb"], d["idiv"], 2.5 + 0.5 * r)
        if r == rng:
            p["rdiv"] = rdiv
    spice("shunt", deck("shunt"), {}, where)
    s = read_table(os.path.join(where, "shunt.dat"), ["vgs", "vds", "id", "idg"])
    p["shunt"] = shunt_grid(s["vgs"], s["vds"], s["id"])
    p["share"] = guard_share(s["vgs"], s["vds"], s["id"], s["idg"], vnom)
    spice("bias", deck("bias"), {"ratio": p["ratio"][rng]}, where)
    b = read_table(os.path.join(where, "bias.dat"), ["t", "v", "enb", "ibn", "ib", "ia", "ish", "ig", "out"])
    p["tstart"], p["vwork"], p["iq"] = bias(b["t"], b["v"], b["enb"], b["ibn"], b["ib"], b["ia"], b["ish"], b["ig"])
    pwl = lambda points: " ".join(f"{when:.9g} {value:.9g}" for when, value in points)
    drain = lambda vgs: current_at(p["shunt"], vnom, vgs)
    vg1, vg5 = gate_for(p["shunt"], vnom, 1e-3), gate_for(p["shunt"], vnom, 5e-3)
    ph, tgt, vst, tstop, phases = amp_schedule(vnom, vg1)
    body = deck("amp").replace("@ph@", pwl(ph)).replace("@tgt@", pwl(tgt)).replace("@vst@", pwl(vst))
    spice("amp", body.replace("@tstop@", f"{tstop:.9g}"), {"vnom": vnom}, where)
    a = read_table(os.path.join(where, "amp.dat"), ["t", "out", "err", "ph", "nz", "n1"])
    p["tz"] = lead(a["t"], a["out"], a["nz"], a["n1"])
    p["vos"], p["wu"], p["rise"], p["fall"], p["fcap"] = amplifier(a["t"], a["out"], a["err"], phases, drain, p["tz"])
    vr, fb, ph, tgt, tstop, events = guard_schedule(vnom, {"off": -1.0, "g1": vg1, "g5": vg5}, p["ratio"][rng])
    body = deck("guard")
    for name, points in (("vr", vr), ("fb", fb), ("ph", ph), ("tgt", tgt)):
        body = body.replace(f"@{name}@", pwl(points))
    spice("guard", body.replace("@tstop@", f"{tstop:.9g}"), {"vnom": vnom}, where)
    g = read_table(os.path.join(where, "guard.dat"), ["t", "v", "vfb", "gg", "sw", "frz", "ibn", "gsh", "ig", "q"])
    p["guard"] = guard(g["t"], g["v"], g["vfb"], g["gg"], g["sw"], g["frz"], g["ibn"], g["gsh"], g["ig"], g["q"],
                       events, drain, (p["vos"], p["wu"]))
    par = os.path.join(where, "model.par")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_par(par, [f"vistaglimiter model parameters, generated by model/fit.py from the block simulations in this folder",
                    f"corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, RANGE {rng}"], p)

    # 3-4. the model and the transistors on the same stimuli
    shown = {"ratio": p["ratio"][rng], "rdiv_mohm": p["rdiv"] / 1e6, "vos_mv": p["vos"] * 1e3,
             "gbw_khz": p["wu"] / 2 / math.pi / 1e3, "tz_us": p["tz"] * 1e6, "vwork_v": p["vwork"], "tstart_us": p["tstart"] * 1e6,
             "fcap": p["fcap"], "guard_eps1_mv": p["guard"]["eps_g1"] * 1e3, "guard_hys1_mv": p["guard"]["hys_g1"] * 1e3,
             "guard_eps5_mv": p["guard"]["eps_g5"] * 1e3, "guard_hys5_mv": p["guard"]["hys_g5"] * 1e3,
             "guard_qcut_fc": p["guard"]["qcut"] * 1e15, "guard_qrel_fc": p["guard"]["qrel"] * 1e15,
             "guard_ifloor_na": p["guard"]["ifloor"] * 1e9, "guard_nrep": p["guard"]["nrep"],
             "guard_tfrz_us": p["guard"]["tfrz"] * 1e6, "guard_tfree_us": p["guard"]["tfree"] * 1e6,
             "guard_pd_vpms": p["guard"]["pd"] * 1e-3, "guard_kup": p["guard"]["kup"]}
    shown |= {f"guard_cut_{name}_ns": x for name, x in zip(LEVELS, p["guard"]["cuts_ns"])}
    shown |= {f"guard_free_{name}_ns": x for name, x in zip(LEVELS, p["guard"]["frees_ns"])}
    # as bench/vlim.sp: no figure (the 1e6 sentinel, beyond the rows' limits) unless the shunt
    # carries 1 mA within 10% and VRECT is still (under 10 mV peak to peak)
    model = icarus("vlim", rng, par, where)
    vlim_model = need(model, "vlim_v", "the model's vlim")
    model_ok = (abs(need(model, "ishunt_ma", "the model's vlim") - 1.0) <= 0.1
                and need(model, "ripple_mv", "the model's vlim") <= 10)
    bench = spice("vlim", open(os.path.join(ROOT, "bench", "vlim.sp")).read(), {"range": rng}, where)
    err_tr = need(figures(bench), "err_mv", "bench/vlim.sp")
    tr_ok = abs(err_tr) < 1e5
    vlim_tr = vnom + err_tr / 1e3
    if model_ok:
        shown["vlim_model_v"] = vlim_model
    if tr_ok:
        shown["vlim_tr_v"] = vlim_tr
    shown["model_vlim_err_mv"] = (vlim_model - vnom) * 1e3 if model_ok else 1e6
    shown["vlim_err_mv"] = abs(vlim_model - vlim_tr) * 1e3 if model_ok and tr_ok else 1e6
    if rng == 1:
        peak_m = need(icarus("peak", rng, par, where), "vmax_v", "the model's peak")
        peak_t = need(figures(spice("peak", open(os.path.join(ROOT, "bench", "peak.sp")).read(), {"range": rng}, where)),
                      "vmax_v", "bench/peak.sp")
        gap = icarus("gap", rng, par, where)
        gap_t = figures(spice("gap", deck("gap"), {"range": rng}, where))
        shown |= {"peak_model_v": peak_m, "peak_tr_v": peak_t, "peak_diff_mv": abs(peak_m - peak_t) * 1e3,
                  "gap_model_v": need(gap, "vmin_v", "the model's gap"), "gap_tr_v": need(gap_t, "vmin_v", "gap.sp"),
                  "gap_back_model_v": need(gap, "vback_v", "the model's gap"), "gap_back_tr_v": need(gap_t, "vback_v", "gap.sp")}
        shown["gap_diff_mv"] = abs(shown["gap_model_v"] - shown["gap_tr_v"]) * 1e3
        ask_m, ask_t = icarus("ask", rng, par, where), figures(spice("ask", deck("ask"), {"range": rng}, where))
        shown |= {"ask_model_v": need(ask_m, "vmax_v", "the model's ask"), "ask_tr_v": need(ask_t, "vmax_v", "ask.sp")}
        shown["ask_diff_mv"] = ask_diff(ask_m, ask_t)
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, StopIteration) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
