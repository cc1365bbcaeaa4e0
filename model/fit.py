#!/usr/bin/env python3
"""The model bench: block simulations -> model parameters -> Icarus -> against the transistors.

Run by signoff as the command of bench `model`, once for each corner and RANGE, in $SIGNOFF_DIR:
1. simulates each block with its real neighbours through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
   (the drawn blocks' extraction): the divider's ratio and resistance (model/decks/div.sp), the
   shunt's drain current over VGS and VDS (shunt.sp), the bias's start-up time, working VRECT
   and each block's supply current against VRECT (bias.sp), the amplifier's offset, unity-gain
   rate and step rates (amp.sp);
2. fits the parameters and writes them to model.par;
3. runs the model (model/vistaglimiter.sv, model/tb_agree.sv) in Icarus on the vlim stimulus, and
   at RANGE 1 on the peak ramp and the field gap;
4. runs the transistor limiter on the same stimuli (bench/vlim.sp, bench/peak.sp,
   model/decks/gap.sp) and prints the figures of the rows model_agreement (vlim_err_mv),
   model_vlim (model_vlim_err_mv), model_peak (peak_diff_mv) and model_gap (gap_diff_mv); as in
   bench/vlim.sp, a run that doesn't settle at 1 mA gives the 1e6 sentinel, which fails the row.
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


def bias(t, v, enb, ibn, ib, ia, ish, t_rise=1e-6, t_hold=301e-6, t_down=1.301e-3):
    """(tstart, vwork, IQ table) from the bias deck's three phases.

    Hold at 1.5 V (from t_rise to t_hold): IBN settled over its last 10 us; the amplifier's
    release is ENB falling through VRECT/2. Down-ramp (to t_down): vwork is VRECT where IBN
    first falls below 90% of its settled value; tstart is the release's time after VRECT first
    reached vwork on the way up. Up-ramp (after t_down): the bias's and amplifier's (with the
    shunt's leakage) supply currents against VRECT, every 50 mV from 0.5 V."""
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
    for volts in np.arange(0.05, vu[-1] - 1e-9, 0.05):
        when = float(np.interp(max(volts, vu[0]), vu, t[up]))
        share = min(volts / vu[0], 1.0)                # below the ramp's start, towards zero
        table.append((float(volts), share * at(t, ib, when), share * at(t, np.asarray(ia) + np.asarray(ish), when)))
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
FALLS = ((3e-3, 100e-6), (10e-3, 100e-6), (40e-3, 100e-6), (100e-3, 100e-6), (300e-3, 20e-6), (1.0, 20e-6))
RISE_TO, FALL_TO = 0.9, 0.3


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


def amplifier(t, out, err, phases):
    """(vos, wu, rise table, fall table) from the amp deck: vos the mean error at balance; wu
    1/tau of OUT's answer to the target's 4 mV step (the loop OUT -> VFB has gain 1, so
    dOUT/dt = wu (VFB - VREF - vos) gives tau = 1/wu); each step's rate less wu e as the boost."""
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
    tables = {}
    for side in ("rise", "fall"):
        rows = []
        for _, start, stop in phases[side]:
            e = window_mean(t, err, start + 1e-6, stop) - vos
            rate = step_rate(t, out, start, stop, side == "rise", RISE_TO if side == "rise" else FALL_TO)
            if (side == "rise") != (e > 0) or (side == "rise") != (rate > 0):
                raise Failed(f"a {side} step gave error {e:g} V and rate {rate:g} V/s")
            rows.append((abs(e), max(abs(rate) - wu * abs(e), 0.0)))
        tables[side] = rows
    return vos, wu, tables["rise"], tables["fall"]


def write_par(path, head, p):
    lines = [f"# {line}" for line in head]
    lines += [f"RATIO0 {p['ratio'][0]:.9g}", f"RATIO1 {p['ratio'][1]:.9g}", f"RDIV {p['rdiv']:.6g}",
              f"VOS {p['vos']:.6g}", f"WU {p['wu']:.6g}", f"VWORK {p['vwork']:.6g}",
              f"TSTART {p['tstart']:.6g}"]
    lines += [f"RISE {e:.6g} {b:.6g}" for e, b in p["rise"]]
    lines += [f"FALL {e:.6g} {b:.6g}" for e, b in p["fall"]]
    lines += [f"IQ {v:.4g} {ib:.6g} {ia:.6g}" for v, ib, ia in p["iq"]]
    gs0, dgs, ngs, ds0, dds, nds, logid = p["shunt"]
    lines += [f"GRID {gs0:.6g} {dgs:.6g} {ngs} {ds0:.6g} {dds:.6g} {nds}", "LOGID"]
    lines += [" ".join(f"{x:.5f}" for x in logid[k:k + ngs]) for k in range(0, len(logid), ngs)]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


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
    s = read_table(os.path.join(where, "shunt.dat"), ["vgs", "vds", "id"])
    p["shunt"] = shunt_grid(s["vgs"], s["vds"], s["id"])
    spice("bias", deck("bias"), {"ratio": p["ratio"][rng]}, where)
    b = read_table(os.path.join(where, "bias.dat"), ["t", "v", "enb", "ibn", "ib", "ia", "ish", "out"])
    p["tstart"], p["vwork"], p["iq"] = bias(b["t"], b["v"], b["enb"], b["ibn"], b["ib"], b["ia"], b["ish"])
    ph, tgt, vst, tstop, phases = amp_schedule(vnom)
    pwl = lambda points: " ".join(f"{when:.9g} {value:.9g}" for when, value in points)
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
             "gbw_khz": p["wu"] / 2 / math.pi / 1e3, "vwork_v": p["vwork"], "tstart_us": p["tstart"] * 1e6}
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
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, StopIteration) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
