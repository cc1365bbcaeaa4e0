#!/usr/bin/env python3
"""Loop gain and phase margin from a Tian probe (post script of the loop bench).

The loop bench opens the loop between the amplifier's output X (the driving side) and the
shunt's gate Y (the loaded side) with a series voltage source Vinj (Y positive, X negative) and a
current source Iinj from ground into Y. It settles the loop by one transient from power-up and
writes every node's final voltage (nodes.ic). This script then runs ngspice once more on the
same deck (run.sp) with those voltages as nodesets, so that the AC runs linearise the settled
state and not another DC solution, and takes two AC analyses:

  voltage run (Vinj = 1, Iinj = 0): Tv = -v(X) / v(Y)
  current run (Vinj = 0, Iinj = 1): Ti = -i_out / i_load, where the driver's output current is
      i_out = -i(Vinj) (ngspice counts a source's current from + to - inside it) and the current
      into the load is i_load = i_out + 1, so Ti = i / (1 - i) with i = i(Vinj).

Middlebrook's combination of the two gives the loop gain with both loadings in place:
  T = (Tv Ti - 1) / (Tv + Ti + 2)
(for a driver of output impedance Zo into a load ZL this is exactly G ZL / (Zo + ZL)).
Negative feedback means T is real and positive at low frequency. The phase margin is
180 deg plus the phase of T where |T| falls through 1; with several crossings the worst one is
taken. A check that can't be made gives the failing sentinel -1e6 (the row is a min row).
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

FAIL = -1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Unreadable(Exception):
    """An input that is missing, garbled or can't give a figure."""


def read_wrdata(path, names):
    """{name: complex array} and the frequencies from an ngspice wrdata file of complex vectors.

    With wr_singlescale and wr_vecnames the file has one header line, 'frequency' and then each
    vector's name twice (real, imaginary)."""
    try:
        lines = [line.split() for line in open(path).read().strip().split("\n")]
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    header, rows = lines[0], lines[1:]
    want = ["frequency"] + [part for name in names for part in (name, name)]
    if [word.lower() for word in header] != want:
        raise Unreadable(f"{path}: header {' '.join(header)!r}, expected {' '.join(want)!r}")
    if not rows:
        raise Unreadable(f"{path}: no data rows")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise Unreadable(f"{path}: a row that is not numbers") from None
    if table.shape[1] != len(want) or not np.all(np.isfinite(table)):
        raise Unreadable(f"{path}: rows of the wrong width, or nan")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise Unreadable(f"{path}: frequencies are not rising")
    return freq, {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}


def tian(tv, ti):
    """Middlebrook's combination of the voltage-injection and current-injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(freq, loop):
    """(frequency, phase in degrees) at each downward crossing of |T| = 1, interpolated in log f."""
    mag = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for k in range(len(freq) - 1):
        if mag[k] >= 0 > mag[k + 1]:
            share = mag[k] / (mag[k] - mag[k + 1])
            logf = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
            found.append((10 ** logf, phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def phase_margin(freq, loop):
    """(phase margin in degrees, crossover in Hz) of the worst crossing; raises Unreadable when
    the loop is not negative feedback at low frequency or never crosses 0 dB in the band."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if len(freq) < 3:
        raise Unreadable("too few frequencies")
    if not (abs(loop[0]) > 1 and loop[0].real > 0):
        raise Unreadable(f"T at {freq[0]:g} Hz is {loop[0]:.3g}: not negative feedback with gain above 1")
    if abs(loop[-1]) >= 1:
        raise Unreadable(f"|T| is still {abs(loop[-1]):.3g} at {freq[-1]:g} Hz: no crossover in the band")
    found = crossings(freq, loop)
    if not found:
        raise Unreadable("no downward crossing of 0 dB")
    worst = min(found, key=lambda one: 180 + one[1])
    return 180 + worst[1], worst[0]


def logged(path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise Unreadable(f"{path}: no line '{name} = number'")
    return float(found[-1])


AC_CONTROL = """.control
op
let vop = v(vrect)
let iop = i(vshd)
echo "ish_op = $&iop"
echo "vrect_op = $&vop"
set wr_singlescale
set wr_vecnames
alterparam vac = 1
alterparam iac = 0
reset
ac dec 20 1 10meg
wrdata loop_v.txt v(x) v(y)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1 10meg
wrdata loop_i.txt i(vinj)
.endc
"""


def ac_deck(deck, nodes, isrc):
    """The bench's deck with its control block replaced by the AC runs, every node's settled
    voltage as a nodeset, and the source at the level the transient settled with."""
    found = re.findall(r"(?im)^\.ic\s+v\(([^)\s]+)\)\s*=\s*(" + NUMBER + r")\s*$", nodes)
    if len(found) < 10:
        raise Unreadable(f"the settled state holds {len(found)} node voltages")
    body, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n", "", deck)
    if count != 1 or not re.search(r"(?im)^\.end\s*$", body):
        raise Unreadable("the deck has no single control block, or no .end")
    lines = [f".nodeset v({name})={value}" for name, value in found] + [f".param isrc={isrc!r}", AC_CONTROL]
    return re.sub(r"(?im)^\.end\s*$", lambda _: "\n".join(lines) + "\n.end", body, count=1)


def run_ac(folder, ngspice="ngspice"):
    """Writes ac.sp beside the run and simulates it there; its log is ac.log."""
    log = os.path.join(folder, "run.log")
    try:
        deck = open(os.path.join(folder, "run.sp")).read()
        nodes = open(os.path.join(folder, "nodes.ic")).read()
    except OSError as error:
        raise Unreadable(f"{error.filename}: {error.strerror}") from None
    open(os.path.join(folder, "ac.sp"), "w").write(ac_deck(deck, nodes, logged(log, "isrc_set")))
    with open(os.path.join(folder, "ac.log"), "w") as out:
        done = subprocess.run([ngspice, "-b", "ac.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=600)
    text = open(os.path.join(folder, "ac.log")).read()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|aborted", text):
        raise Unreadable("the AC runs failed; see ac.log")


def figures(folder):
    """The loop bench's figures from the files of one run: pm_deg and fc_hz, or the sentinel."""
    log = os.path.join(folder, "run.log")
    ac_log = os.path.join(folder, "ac.log")
    target = logged(log, "ish_target")
    drift = logged(log, "ish_drift")
    if not abs(drift) <= 0.01 * target:
        raise Unreadable(f"the shunt current drifted {drift:.3g} A over the window: not settled to 1% of {target:.4g} A")
    for name, where in (("ish_tran", log), ("ish_op", ac_log)):
        got = logged(where, name)
        if not abs(got - target) <= 0.1 * target:
            raise Unreadable(f"{name} = {got:.4g} A, not within 10% of {target:.4g} A")
    vtran, vop = logged(log, "vrect_tran"), logged(ac_log, "vrect_op")
    if not abs(vtran - vop) <= 5e-3:
        raise Unreadable(f"the operating point (VRECT {vop:.4f} V) is not the settled transient's ({vtran:.4f} V)")
    return phase_margin(*loop_gain(folder))


def loop_gain(folder):
    """(frequencies, complex T) from the two AC runs' wrdata files in a run's folder."""
    freq, volts = read_wrdata(os.path.join(folder, "loop_v.txt"), ["v(x)", "v(y)"])
    freq_i, amps = read_wrdata(os.path.join(folder, "loop_i.txt"), ["i(vinj)"])
    if len(freq) != len(freq_i) or np.any(np.abs(freq - freq_i) > 1e-9 * freq):
        raise Unreadable("the two AC runs have different frequencies")
    tv = -volts["v(x)"] / volts["v(y)"]
    i = amps["i(vinj)"]
    ti = i / (1 - i)
    return freq, tian(tv, ti)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        run_ac(folder)
        pm, fc = figures(folder)
    except (Unreadable, subprocess.TimeoutExpired) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        print(f"pm_deg = {FAIL:g}")
        return 0
    print(f"pm_deg = {pm:.3f}")
    print(f"fc_hz = {fc:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
