#!/usr/bin/env python3
"""The model bench: block simulations -> model parameters -> Icarus -> against the transistors.

Run by signoff as the command of bench `model`, once for each corner and RANGE, in $SIGNOFF_DIR:
1. simulates each block with its real neighbours through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
   (the drawn blocks' extraction): the divider's ratio and resistance (model/decks/div.sp), the
   shunt's drain current over VGS and VDS and the guard section's share of it (shunt.sp), the
   bias's start-up time, working VRECT and each block's supply current against VRECT (bias.sp),
   the guard's slope sense, paths, reset, timer, switch delay and the main gate's dip (guard.sp),
   the amplifier's offset, unity-gain rate, rising boost and fast pull-down trip (amp.sp);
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


def kick(t, gsh, start, stop):
    """(depth, tau) of the main gate's dip after the source switch closes at start: the depth
    below its level just before, and the time constant of an exponential of the same area."""
    t, gsh = np.asarray(t, float), np.asarray(gsh, float)
    level = at(t, gsh, start - 50e-9)
    keep = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[keep], [stop]))
    below = np.maximum(level - np.interp(grid, t, gsh), 0.0)
    depth = float(below.max())
    if depth <= 1e-3:
        raise Failed(f"the main gate did not move as the switch closed ({1e3 * depth:.2f} mV)")
    area = float(np.sum((below[1:] + below[:-1]) * np.diff(grid)) / 2)
    return depth, area / depth


CROWBAR_BIN, CROWBAR_SPAN = 1e-6, 60e-6


def crowbar(t, ig, start, end):
    """The guard's extra supply current through a hold from start (the cut) to end: its mean
    in each CROWBAR_BIN from 0.5 us after the cut (past the fall's own current through the
    slope sense) to CROWBAR_SPAN or the hold's end, less its mean over the 5 us before the cut,
    and never below zero. Rows (time from the cut to the bin's middle, current)."""
    t, ig = np.asarray(t, float), np.asarray(ig, float)
    base = window_mean(t, ig, start - 5.5e-6, start - 0.5e-6)
    stop = min(end, start + CROWBAR_SPAN)
    if stop - start < 5 * CROWBAR_BIN:
        raise Failed(f"a hold of {1e6 * (end - start):.2f} us is too short to read the guard's current")
    rows, edge = [], start + 0.5e-6
    while edge + CROWBAR_BIN <= stop:
        rows.append((edge + CROWBAR_BIN / 2 - start, max(window_mean(t, ig, edge, edge + CROWBAR_BIN) - base, 0.0)))
        edge += CROWBAR_BIN
    return rows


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


def step_rate(t, out, start, stop, rising, level):
    """dOUT/dt after a step at start, as the model's gate needs it: the mean rate from start to
    OUT passing level (the rise from OUT low to the shunt's conduction, the fall from 1.2 V to
    its cut-off, delays included), or over the whole window if OUT doesn't get there."""
    begin = at(t, out, start)
    reached = crossing(t, out, level, rising, start=start, stop=stop)
    if reached is not None and reached > start:
        return (level - begin) / (reached - start)
    return (at(t, out, stop) - begin) / (stop - start)


RISES = ((3e-3, 100e-6), (10e-3, 150e-6), (40e-3, 60e-6), (150e-3, 30e-6))
FALLS = ((3e-3, 100e-6), (10e-3, 100e-6), (40e-3, 100e-6), (60e-3, 100e-6), (70e-3, 100e-6), (80e-3, 100e-6),
         (90e-3, 100e-6), (100e-3, 100e-6), (150e-3, 50e-6), (300e-3, 50e-6), (1.0, 20e-6))
RISE_TO, FALL_TO = 0.9, 0.3
TRIP_DROP = 0.1          # V: the fast pull-down has tripped once OUT is this far under its wu line


def amp_schedule(vnom):
    """The amp deck's schedule: PWL lists of ph, tgt and vst, the end, and the phases read.
    Balance at OUT = 0.9 V (1 ms), a 4 mV step of the target (0.6 ms), then falls from OUT at
    1.2 V (servo 100 us, then the step for its window) and rises from OUT low (vst = -300 mV for
    20 us, then -20 mV for 40 us: the fast pull-down, which trips near -65 mV, let go as on a
    source ramp); every step has a 0.1 us edge and is timed from its start."""
    edge = 1e-7
    ph, tgt, vst = [(0, 1)], [(0, 0.9), (1e-3, 0.9), (1e-3 + edge, 0.904)], [(0, 0)]
    phases = {"balance": (0.8e-3, 1e-3), "wu": (1e-3, 1.6e-3), "fall": [], "rise": []}
    now = 1.6e-3
    tgt += [(now, 0.904), (now + edge, 1.2)]
    for err, width in FALLS:
        now += 100e-6                                  # servo to 1.2 V
        ph += [(now, 1), (now + edge, 0)]
        vst += [(now, 0), (now + edge, -err)]
        phases["fall"].append((err, now, now + width))
        now += width
        ph += [(now, 0), (now + edge, 1)]
        vst += [(now, -err), (now + edge, 0)]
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


def trip(t, out, e, wu, start, stop):
    """(1/T, collapse rate) of the fast pull-down on one fall step of error -e (e > 0), OUT
    from about 1.2 V: it trips once OUT is TRIP_DROP under the line of the integrator's own
    fall, wu e, and then collapses; T is the time from the step to the trip, the collapse rate
    the mean rate from there to FALL_TO. (0, 0) if it doesn't trip within the window."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    begin = at(t, out, start)
    below = out - (begin - wu * e * (t - start))
    tripped = crossing(t, below, -TRIP_DROP, False, start=start, stop=stop)
    if tripped is None or tripped <= start:
        return 0.0, 0.0
    level = at(t, out, tripped)
    reached = crossing(t, out, FALL_TO, False, start=tripped, stop=stop)
    if reached is not None and reached > tripped:
        rate = (level - FALL_TO) / (reached - tripped)
    else:
        rate = (level - at(t, out, stop)) / (stop - tripped)
    if rate <= 0:
        raise Failed(f"OUT tripped at {1e3 * e:.0f} mV under balance and did not fall")
    return 1 / (tripped - start), rate


def amplifier(t, out, err, phases):
    """(vos, wu, rise table, fall table) from the amp deck: vos the mean error at balance; wu
    1/tau of OUT's answer to the target's 4 mV step (the loop OUT -> VFB has gain 1, so
    dOUT/dt = wu (VFB - VREF - vos) gives tau = 1/wu); each rise step's rate less wu e as the
    adaptive boost; each fall step's trip of the fast pull-down (1/T and its collapse rate)."""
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
        rate = step_rate(t, out, start, stop, True, RISE_TO)
        if e <= 0 or rate <= 0:
            raise Failed(f"a rise step gave error {e:g} V and rate {rate:g} V/s")
        rise.append((e, max(rate - wu * e, 0.0)))
    fall = []
    for _, start, stop in phases["fall"]:
        e = vos - window_mean(t, err, start + 1e-6, stop)
        if e <= 0 or at(t, out, start) < 1.0:
            raise Failed(f"a fall step gave error {-e:g} V from OUT at {at(t, out, start):g} V")
        fall.append((e,) + trip(t, out, e, wu, start, stop))
    if not any(row[1] > 0 for row in fall):
        raise Failed("the fast pull-down never tripped, not even at the largest fall step")
    return vos, wu, rise, fall


# ---------------------------------------------------------------- the guard

VREF = 1.2               # V: the bandgap, as every deck drives it
CD = 1e-12               # F: the guard's slope-sense capacitor XCD
I0_OF_IBN = 0.1          # the slope sense's standby current: XPB (1u/20u) against the amplifier's diode (4u/8u)
GUARD_DT = 20e-9         # s: the model's step
SUB_DV = 10e-3           # V: VRECT's change in one substep of the guard, at most
QLIN = 1e-3              # V: the slope sense linearised this close to rest
ESTEP = 1e-6             # V: the steering shares found again once VFB - VREF has moved this much
SUB_MAX = 64


GUARD_NAMES = ("k", "a", "b", "kup", "dup", "sup", "leak", "eps", "sf", "qh", "dz", "sr", "dr", "rmax",
               "td", "tfrz", "ktm", "tlo")           # and kon, ton: the main gate's dip, for the model only


def sense(p, vs):
    """The guard's slope sense over VRECT's samples vs, one a model step (GUARD_DT): each step
    in substeps of at most SUB_DV of VRECT (SUB_MAX at most), dq/dt = dV/dt - k (exp(q/a) -
    exp(-q/b)) implicit (backward Euler, Newton; linearised within QLIN of rest), from rest
    (q = 0). Per substep: its step,
    its place in the step (1..n of n), VRECT, and the rise and fall charges ir = k exp(q/a) h,
    jf = k exp(-q/b) h (volts of VRECT: charge over CD), h its length."""
    k, a, b = p["k"], p["a"], p["b"]
    rows, q = [], 0.0
    for step in range(1, len(vs)):
        v0, v1 = vs[step - 1], vs[step]
        n = min(SUB_MAX, int(abs(v1 - v0) / SUB_DV) + 1)
        h, dv = GUARD_DT / n, (v1 - v0) / n
        for j in range(1, n + 1):
            if -QLIN < q < QLIN and -QLIN < q + dv < QLIN:
                q = (q + dv) / (1 + h * k * (1 / a + 1 / b))
                rows.append((step, j / n, v0 + dv * j, h * k * (1 + q / a), h * k * (1 - q / b), h))
                continue
            x = q + dv
            for _ in range(60):
                ea, eb = math.exp(x / a), math.exp(-x / b)
                move = -(x - q - dv + h * k * (ea - eb)) / (1 + h * k * (ea / a + eb / b))
                x += max(-0.02, min(0.02, move))
                if abs(move) < 1e-10:
                    break
            q = x
            rows.append((step, j / n, v0 + dv * j, h * k * math.exp(x / a), h * k * math.exp(-x / b), h))
    return np.array(rows).reshape(-1, 6)


class Run:
    """What the guard did over a replay: HOLD's changes (time, state), placed within their
    substep where h or r crossed its threshold (SW's are td later), and GG, HOLD and FRZ at the
    end of each model step."""
    def __init__(self, n, gg):
        self.edges = []
        self.gg = np.full(n, gg, float)
        self.hold = np.zeros(n, bool)
        self.frz = np.zeros(n, bool)


def paths(p, sub, ts, es, gg=0.0, fb=None, gb=None, until=None, en=True, bias=True):
    """vgl_guard's paths on the slope sense's substeps (sense()), as model/vistaglimiter.sv
    steps them; ts and es are the model grid's times and VFB - VREF, fb and gb override the
    steering shares (currents in volts of VRECT per second, over CD):
      up path    dGG/dt = kup (ir (2 fB - 1) - (1 - gB) jf) - leak, 0 <= GG <= V, 0 with EN low
      fall path  dh/dt = gB jf - ir - dz, 0 <= h <= 2 qh; HOLD sets once h >= qh
      reset      dr/dt = ir - sr, 0 <= r <= rmax (rmax before the bias starts); HOLD clears
                 while r >= dr, and with EN low
      timer      dtau/dt = -1 while HOLD, else ktm, -tlo <= tau <= tfrz; FRZ = HOLD and tau > 0
      switch     SW follows HOLD td later (the latch's inverters and the switch driver)
    with fB = 1 / (1 + exp(-(e - dup) / sup)) and gB = 1 / (1 + exp((e + eps) / sf)), the
    shares of the rise and fall currents steered to the VFB side, e = VFB - VREF (found again
    once e has moved ESTEP since they last were). until =
    (time, state) stops it at HOLD's first change to state after that time."""
    missing = [name for name in GUARD_NAMES if name not in p]
    if missing:
        raise Failed(f"the guard has no {', '.join(missing)}")
    run = Run(len(ts), gg)
    if not len(sub):
        return run
    steps = sub[:, 0].astype(int)
    e = (es[steps - 1] + (es[steps] - es[steps - 1]) * sub[:, 1]).tolist()
    for m in range(1, len(e)):                       # the shares are found again once e moves ESTEP
        if abs(e[m] - e[m - 1]) <= ESTEP:
            e[m] = e[m - 1]
    e = np.array(e)
    up = np.full(len(sub), fb) if fb is not None else 1 / (1 + np.exp(-(e - p["dup"]) / p["sup"]))
    down = np.full(len(sub), gb) if gb is not None else 1 / (1 + np.exp((e + p["eps"]) / p["sf"]))
    gain = p["kup"] * (sub[:, 3] * (2 * up - 1) - (1 - down) * sub[:, 4]) - (p["leak"] * sub[:, 5] if bias else 0.0)
    fill = down * sub[:, 4] - sub[:, 3] - p["dz"] * sub[:, 5]
    drain = sub[:, 3] - p["sr"] * sub[:, 5]
    qh, hmax, dr, rmax, ktm, tlo, tfrz = p["qh"], 2 * p["qh"], p["dr"], p["rmax"], p["ktm"], -p["tlo"], p["tfrz"]
    h = r = 0.0
    hold, tau = False, tfrz
    for m, (step, part, v, length, grow, charge, empty) in enumerate(zip(
            steps.tolist(), sub[:, 1].tolist(), sub[:, 2].tolist(), sub[:, 5].tolist(), gain.tolist(),
            fill.tolist(), drain.tolist())):
        if en:
            gg += grow
            gg = 0.0 if gg < 0.0 else gg
            gg = v if gg > v else gg
        else:
            gg = 0.0
        h_was, r_was = h, r
        h += charge
        h = 0.0 if h < 0.0 else hmax if h > hmax else h
        if bias:
            r += empty
            r = 0.0 if r < 0.0 else rmax if r > rmax else r
        else:
            r = rmax
        was = hold
        if r >= dr or not en:
            hold = False
        elif h >= qh:
            hold = True
        tau += -length if hold else ktm * length
        tau = tlo if tau < tlo else tfrz if tau > tfrz else tau
        if part == 1.0:
            run.gg[step], run.hold[step], run.frz[step] = gg, hold, hold and tau > 0
        if hold != was:
            # when within the substep: h through qh or r back under dr (a cut), r through dr (a release)
            if not en:
                frac = 1.0
            elif hold:
                frac = (qh - h_was) / (h - h_was) if h_was < qh else 0.0
                if r_was >= dr:
                    frac = max(frac, (r_was - dr) / (r_was - r))
            else:
                frac = (dr - r_was) / (r - r_was) if r_was < dr else 0.0
            when = ts[step - 1] + GUARD_DT * part - length + length * frac
            run.edges.append((when, hold))
            if until and hold == until[1] and when > until[0]:
                run.gg[step:] = gg
                return run
    return run
    return run
    return run


def replay(p, t, v, e, start, stop, gg=0.0, fb=None, gb=None, until=None, cache=None):
    """The guard from rest (GG at gg) through the measured VRECT and VFB - VREF from start to
    stop on the model's grid: its Run. cache: a dict that keeps the slope sense's substeps."""
    grid = np.arange(start, stop + GUARD_DT / 2, GUARD_DT)
    key = (p["k"], p["a"], p["b"], start, stop)
    sub = cache.get(key) if cache is not None else None
    if sub is None:
        sub = sense(p, np.interp(grid, t, v))
        if cache is not None:
            cache[key] = sub
    return paths(p, sub, grid, np.interp(grid, t, e), gg, fb, gb, until)


def first_edge(guard, after, state):
    """The first time after `after` at which HOLD became state, or None."""
    return next((when for when, now in guard.edges if when > after and now == state), None)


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


TIMER_GAPS = (25e-6, 45e-6)


def guard_schedule(vnom, ratio=0.4):
    """The guard deck's schedule: PWL lists of VRECT and VFB, the end, and each event's start.
    VRECT rests at vnom and VFB 150 mV under VREF (e = -0.15 V) between events, 60 us or more
    apart (the reset node back at rest); VFB moves 20 us before an event that needs another e.
    f1, f5: falls of 0.4 V at 1 and 5 V/us, r1, r5 the returns at the same rates 10 us later;
    fs: a fall at 10 mV/us; fe0: a 1 V/us fall at e = 0; ft: the field's fall on the storage
    front at the 1 mA level, VFB following VRECT at the divider's ratio; rs: a rise at 15 mV/us
    10 us after a fall; tr: a fall at 20 mV/us right after a 1 V/us rise of 0.4 V; u0, u1, u2:
    rises of 0.1 V at 1 V/us at e = +100, +60 and +40 mV, e back to -0.15 V 15 us later; t1: a
    hold of 80 us; t2: holds of 12 and 80 us, the second fall 3 us after the first return (the
    reset node, floored by the return, lets it cut some 10 us later); t3: holds of 80 us,
    TIMER_GAPS apart (falls of 0.2 V and returns at 1 V/us)."""
    vr, fb = [(0.0, 0.0), (100e-6, vnom)], [(0.0, VREF - 0.15)]
    ev = {}

    def go(when, to, rate):
        level = vr[-1][1]
        vr.extend([(when, level), (when + abs(to - level) / rate, to)])
        return vr[-1][0]

    def aim(when, e):
        fb.extend([(when, fb[-1][1]), (when + 2e-6, VREF + e)])

    now = 400e-6
    for name, rate in (("1", 1e6), ("5", 5e6)):
        ev["f" + name] = now
        go(now, vnom - 0.4, rate)
        ev["r" + name] = now + 10e-6
        now = go(now + 10e-6, vnom, rate) + 60e-6
    ev["fs"] = now
    end = go(now, vnom - 0.3, 1e4)
    now = go(end + 5e-6, vnom, 1e6) + 60e-6
    aim(now - 20e-6, 0.0)
    ev["fe0"] = now
    go(now, vnom - 0.4, 1e6)
    aim(now + 5e-6, -0.15)
    now = go(now + 10e-6, vnom, 1e6) + 60e-6
    # ft: the field's fall on the storage front at the 1 mA level (VRECT gathers speed over
    # 0.2 us to 1 V/us), VFB following VRECT as the divider gives it
    aim(now - 20e-6, 0.0)
    ev["ft"] = now
    edge = [(0.0, 0.0), (100e-9, 0.012), (200e-9, 0.069), (531e-9, 0.4)]
    vr.extend((now + dt, vnom - dv) for dt, dv in edge)
    fb.extend((now + dt, VREF - ratio * dv) for dt, dv in edge)
    aim(now + 5e-6, -0.15)
    now = go(now + 10e-6, vnom, 1e6) + 60e-6
    go(now, vnom - 0.4, 1e6)
    ev["rs"] = now + 10e-6
    end = go(now + 10e-6, vnom + 0.05, 1.5e4)
    now = go(end, vnom, 2e3) + 60e-6
    go(now, vnom - 0.4, 1e6)
    ev["tr"] = go(now + 10e-6, vnom, 1e6)
    end = go(ev["tr"], vnom - 0.4, 2e4)
    now = go(end + 5e-6, vnom, 1e6) + 60e-6
    for name, e in (("u0", 0.1), ("u1", 0.06), ("u2", 0.04)):
        aim(now - 20e-6, e)
        ev[name] = now
        go(now, vnom + 0.1, 1e6)
        aim(now + 15e-6, -0.15)
        now = go(now + 35e-6, vnom, 2e3) + 30e-6
    ev["t1"] = now
    go(now, vnom - 0.2, 1e6)
    now = go(now + 80e-6, vnom, 1e6) + 200e-6
    ev["t2"] = now
    go(now, vnom - 0.2, 1e6)
    end = go(now + 12e-6, vnom, 1e6)
    go(end + 3e-6, vnom - 0.2, 1e6)
    now = go(end + 83e-6, vnom, 1e6) + 200e-6
    ev["t3"] = now
    go(now, vnom - 0.2, 1e6)
    for gap in TIMER_GAPS:
        end = go(now + 80e-6, vnom, 1e6)
        now = end + gap
        go(now, vnom - 0.2, 1e6)
    now = go(now + 80e-6, vnom, 1e6) + 20e-6
    fb.append((now, fb[-1][1]))
    return vr, fb, now, ev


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


def timer(holds, frz, span):
    """(tfrz, ktm, tlo) from the timer's events: holds and frz are the (start, end) pairs of HOLD
    (SW low) and FRZ over span, which begins with the timer full (tfrz of freeze left). The
    first hold (t1) is long: FRZ's length is tfrz. The next two (t2, 12 us, then the next as
    soon as the reset lets it) give the recharge rate ktm, unless the timer came back full
    between them; the rest (t3: after holds of 80 us, at the floor -tlo) give
    tlo, from each probe that is neither empty nor full; if every one is, tlo is the bound
    that they set."""
    s0, s1 = span
    holds = [h for h in holds if s0 <= h[0] < s1]
    if len(holds) != 4 + len(TIMER_GAPS):
        raise Failed(f"{len(holds)} holds in the timer's events, expected {4 + len(TIMER_GAPS)}")

    def frozen(hold):
        inside = [min(f[1], hold[1]) - max(f[0], hold[0]) for f in frz if f[0] < hold[1] and f[1] > hold[0]]
        return max(inside) if inside else 0.0
    lengths = [frozen(h) for h in holds]
    tfrz = lengths[0]
    if not 0 < tfrz < 0.95 * (holds[0][1] - holds[0][0]):
        raise Failed(f"FRZ lasted {1e6 * tfrz:.2f} us of a {1e6 * (holds[0][1] - holds[0][0]):.1f} us hold")
    short, gap = holds[1][1] - holds[1][0], holds[2][0] - holds[1][1]
    if short >= tfrz or lengths[1] < 0.95 * short:
        raise Failed(f"FRZ lasted {1e6 * lengths[1]:.2f} us of the short hold, {1e6 * short:.2f} us")
    if lengths[2] > 0.97 * tfrz:
        raise Failed(f"the timer came back full in the {1e6 * gap:.2f} us between t2's holds: no recharge rate")
    ktm = (lengths[2] - tfrz + short) / gap
    if ktm <= 0:
        raise Failed(f"the timer did not recharge between holds (ktm {ktm:g})")

    def predicted(tlo):
        tau, out, last = tfrz, [], holds[0][0]
        for start, end in holds:
            tau = min(tau + ktm * (start - last), tfrz)
            out.append(min(max(tau, 0.0), end - start))
            tau, last = max(tau - (end - start), -tlo), end
        return out
    probes = range(4, len(holds))
    inside = [k for k in probes if 0.02 * tfrz < lengths[k] < 0.97 * tfrz]
    if inside:
        tlo = solve(lambda x: -sum(predicted(x)[k] - lengths[k] for k in inside), 0.0, 0.0, 20 * tfrz)
    elif all(lengths[k] <= 0.02 * tfrz for k in probes):
        tlo = ktm * (holds[-1][0] - holds[-2][1])
    else:
        tlo = max(ktm * (holds[4][0] - holds[3][1]) - tfrz, 0.0)
    return tfrz, ktm, tlo


def guard(t, v, vfb, gg, sw, frz, ibn, gsh, ig, ev, temp, passes=3):
    """The guard's parameters (GUARD_NAMES, kon, ton, crowbar) from the guard deck at
    temperature temp (C). b = kT/q (the follower XMF, driven at its source); k, the slope
    sense's standby, IBN / 10 (XPB against the amplifier's diode); sup = a (the up pair and the
    rise diode both in weak inversion); the timer from HOLD's and FRZ's lengths (timer()). The
    rest by matching the guard's equations, replayed on the deck's own VRECT and VFB
    (replay()), to the deck's events, one parameter to one event: qh and td to the cuts of
    the 1 and 5 V/us falls f1 and f5, dz to that of the 10 mV/us fall fs; gB at e = 0 to fe0's
    cut, fixing eps / sf, then sf to the cut of ft (a field's fall, VFB falling with VRECT);
    dr and a to the releases of the 1 and 5 V/us rises r1 and r5, sr to that of the 15 mV/us
    rise rs; rmax to tr's cut; kup to u0's highest GG (e = +100 mV), dup to u1's and u2's
    (+60 and +40 mV) together, leak to u0's GG 8 us after VFB falls back. Each pass but the
    last takes a bracket's end where an event lies beyond it. The main gate's dip as the
    switch closes at the end of r1 gives kon and ton (kick()), the guard's own current through
    t1's hold its crowbar rows (crowbar())."""
    t = np.asarray(t, float)
    e = np.asarray(vfb, float) - VREF
    ibn_set = window_mean(t, ibn, ev["f1"] - 60e-6, ev["f1"] - 10e-6)
    if not ibn_set > 0:
        raise Failed(f"IBN is {ibn_set:g} A before the guard's events: the bias did not start")
    holds = intervals(t, np.asarray(v) - np.asarray(sw), v, ev["f1"] - 20e-6, t[-1])
    if not holds:
        raise Failed("the guard never cut the shunt (SW never fell)")
    cut = lambda when, within: next((h[0] for h in holds if when <= h[0] <= when + within), None)
    free = lambda when, within: next((h[1] for h in holds if when <= h[1] <= when + within), None)
    seen = {name: cut(ev[name], 50e-6) for name in ("f1", "f5", "fs", "fe0", "ft", "tr")}
    seen |= {name: free(ev[name], 60e-6) for name in ("r1", "r5", "rs")}
    blank = [name for name, when in seen.items() if when is None]
    if blank:
        raise Failed(f"the guard deck shows no {'cut' if blank[0][0] in 'ft' else 'release'} for event {blank[0]}")
    peaks = {name: float(np.max(np.asarray(gg)[(t >= ev[name]) & (t <= ev[name] + 14e-6)])) for name in ("u0", "u1", "u2")}
    decay = (at(t, gg, ev["u0"] + 17e-6), at(t, gg, ev["u0"] + 25e-6))
    if not decay[0] > decay[1] > 0.05:
        raise Failed(f"GG fell from {decay[0]:g} to {decay[1]:g} V after u0: no decay to read")
    p = {"k": I0_OF_IBN * ibn_set / CD, "a": 0.036, "b": 8.617e-5 * (273.15 + temp), "kup": 7.0, "dup": 0.025,
         "sup": 0.036, "leak": 7e3, "eps": 0.025, "sf": 0.036, "qh": 0.04, "dz": 4e3, "sr": 8e3, "dr": 0.07,
         "rmax": 0.2, "td": 10e-9}
    p["tfrz"], p["ktm"], p["tlo"] = timer(holds, intervals(t, frz, v, ev["t1"] - 5e-6, t[-1]), (ev["t1"] - 5e-6, t[-1]))
    p["kon"], p["ton"] = kick(t, gsh, seen["r1"], seen["r1"] + 3e-6)
    p["crowbar"] = crowbar(t, ig, *next(h for h in holds if h[0] >= ev["t1"]))

    cache = {}

    def set_time(name, lead=2e-6, **override):
        start = ev[name] - lead
        q = {**p, **override.get("p", {})}
        run = replay(q, t, v, e, start, ev[name] + 40e-6, gb=override.get("gb"), until=(ev[name] - 1e-6, True), cache=cache)
        edge = first_edge(run, ev[name] - 1e-6, True)
        return None if edge is None else edge + q["td"]

    def reset_time(name, **override):
        start = ev[name] - 12e-6                       # from before the fall that set HOLD
        q = {**p, **override}
        run = replay(q, t, v, e, start, ev[name] + 45e-6, until=(ev[name] - q["td"], False), cache=cache)
        edge = first_edge(run, ev[name] - q["td"], False)
        return None if edge is None else edge + q["td"]

    def peak(name, **override):
        start = ev[name] - 2e-6
        return float(replay({**p, **override}, t, v, e, start, ev[name] + 14e-6, gg=at(t, gg, start), cache=cache).gg.max())

    def left(leak):
        start = ev["u0"] + 17e-6
        return -float(replay({**p, "leak": leak}, t, v, e, start, start + 8e-6, gg=decay[0], cache=cache).gg[-1])

    for last in [False] * (passes - 1) + [True]:
        fix = lambda f, target, lo, hi: solve(f, target, lo, hi, strict=last)
        for _ in range(2):
            p["qh"] = fix(lambda x: set_time("f1", p={"qh": x}), seen["f1"], 1e-4, 1.0)
            p["td"] = fix(lambda x: set_time("f5", p={"td": x}), seen["f5"], 0.0, 200e-9)
        p["dz"] = fix(lambda x: set_time("fs", p={"dz": x}), seen["fs"], 0.0, 1e5)
        # gB = 1 / (1 + exp((e + eps) / sf)): its value at e = 0 from fe0 fixes eps / sf, and
        # ft (VFB falling with VRECT) then sf
        eps_sf = math.log(1 / (1 - fix(lambda x: set_time("fe0", gb=1 - x), seen["fe0"], 0.001, 0.99)) - 1)
        p["sf"] = fix(lambda x: set_time("ft", p={"sf": x, "eps": eps_sf * x}), seen["ft"], 0.003, 0.3)
        p["eps"] = eps_sf * p["sf"]
        for _ in range(2):
            p["dr"] = fix(lambda x: reset_time("r1", dr=x), seen["r1"], 1e-3, 1.5)
            p["a"] = fix(lambda x: reset_time("r5", a=x), seen["r5"], 2e-3, 0.2)
        p["sr"] = fix(lambda x: reset_time("rs", sr=x), seen["rs"], 0.0, 1e5)
        tr = lambda x: set_time("tr", lead=13e-6, p={"rmax": x})
        p["rmax"] = p["dr"] if (tr(p["dr"]) or math.inf) >= seen["tr"] else fix(tr, seen["tr"], p["dr"], p["dr"] + 3.0)
        # the up pair's slope taken as the rise diode's (both n UT in weak inversion)
        p["sup"] = p["a"]
        for _ in range(3):
            p["kup"] = fix(lambda x: peak("u0", kup=x), peaks["u0"], 0.3, 300.0)
            p["dup"] = fix(lambda x: -sum(peak(name, dup=x) - peaks[name] for name in ("u1", "u2")), 0.0, -0.1, 0.1)
            p["leak"] = fix(left, -decay[1], 0.0, 1e6)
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
    tripping = [(e, r) for e, r, _ in fall if r > 0]
    if not tripping:
        raise Failed("the fast pull-down never tripped")
    e, r = min(tripping, key=lambda row: abs(row[0] - 0.3))
    return 1 / (2.5 * r)


GUARD_PAR = (("GK", "k"), ("GA", "a"), ("GB", "b"), ("GKUP", "kup"), ("GDUP", "dup"), ("GSUP", "sup"),
             ("GLEAK", "leak"), ("GEPS", "eps"), ("GSF", "sf"), ("GQH", "qh"), ("GDZ", "dz"), ("GSR", "sr"),
             ("GDR", "dr"), ("GRMAX", "rmax"), ("GTD", "td"), ("GKON", "kon"), ("GTON", "ton"), ("GTFRZ", "tfrz"),
             ("GKTM", "ktm"), ("GTLO", "tlo"))


def write_par(path, head, p):
    lines = [f"# {line}" for line in head]
    lines += [f"RATIO0 {p['ratio'][0]:.9g}", f"RATIO1 {p['ratio'][1]:.9g}", f"RDIV {p['rdiv']:.6g}",
              f"VOS {p['vos']:.6g}", f"WU {p['wu']:.6g}", f"VWORK {p['vwork']:.6g}",
              f"TSTART {p['tstart']:.6g}", f"TREL {release(p['fall']):.6g}"]
    lines += [f"RISE {e:.6g} {b:.6g}" for e, b in p["rise"]]
    lines += [f"FALL {e:.6g} {r:.6g} {c:.6g}" for e, r, c in p["fall"]]
    lines += [f"IQ {v:.4g} {ib:.6g} {ia:.6g}" for v, ib, ia in p["iq"]]
    lines += [f"SHARE {v:.4g} {x:.6g}" for v, x in p["share"]]
    lines += [f"{key} {p['guard'][name]:.6g}" for key, name in GUARD_PAR]
    lines += [f"CROWBAR {1e6 * when:.4g} {current:.6g}" for when, current in p["guard"]["crowbar"]]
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
    vr, fb, tstop, events = guard_schedule(vnom, p["ratio"][rng])
    body = deck("guard").replace("@vr@", pwl(vr)).replace("@fb@", pwl(fb))
    vg1 = gate_for(p["shunt"], vnom, 1e-3)
    spice("guard", body.replace("@tstop@", f"{tstop:.9g}"), {"vnom": vnom, "vg1": vg1}, where)
    g = read_table(os.path.join(where, "guard.dat"), ["t", "v", "vfb", "gg", "sw", "frz", "ibn", "gsh", "ig"])
    p["guard"] = guard(g["t"], g["v"], g["vfb"], g["gg"], g["sw"], g["frz"], g["ibn"], g["gsh"], g["ig"], events,
                       float(os.environ.get("SIGNOFF_TEMP", "27")))
    ph, tgt, vst, tstop, phases = amp_schedule(vnom)
    body = deck("amp").replace("@ph@", pwl(ph)).replace("@tgt@", pwl(tgt)).replace("@vst@", pwl(vst))
    spice("amp", body.replace("@tstop@", f"{tstop:.9g}"), {"vnom": vnom}, where)
    a = read_table(os.path.join(where, "amp.dat"), ["t", "out", "err", "ph"])
    p["vos"], p["wu"], p["rise"], p["fall"] = amplifier(a["t"], a["out"], a["err"], phases)
    par = os.path.join(where, "model.par")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_par(par, [f"vistaglimiter model parameters, generated by model/fit.py from the block simulations in this folder",
                    f"corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, RANGE {rng}"], p)

    # 3-4. the model and the transistors on the same stimuli
    shown = {"ratio": p["ratio"][rng], "rdiv_mohm": p["rdiv"] / 1e6, "vos_mv": p["vos"] * 1e3,
             "gbw_khz": p["wu"] / 2 / math.pi / 1e3, "vwork_v": p["vwork"], "tstart_us": p["tstart"] * 1e6,
             "guard_tfrz_us": p["guard"]["tfrz"] * 1e6, "guard_kup": p["guard"]["kup"]}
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
