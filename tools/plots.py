"""The datasheet's plots in doc/plots/, each drawn from a signoff sim run of its bench or from the model's records.

    python3 tools/plots.py                 every plot (make plots)
    python3 tools/plots.py loop peak       some of them
    python3 tools/plots.py --redraw loop   again from the last run's folder, without simulating
"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loopgain  # noqa: E402  the loop bench's own reading of its AC runs

CONFIG = "signoff/vistaglimiter.toml"
SENTINEL = 1e6   # what a bench prints in place of a figure it could not measure


@dataclasses.dataclass(frozen=True)
class Run:
    plot: str
    bench: str
    corner: str
    at: tuple            # (name, value) pairs, each one --at; temp always among them
    samples: int = 0

    def command(self):
        at = [word for name, value in self.at for word in ("--at", f"{name}={value}")]
        samples = ["--samples", str(self.samples)] if self.samples else []
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, *at, *samples,
                "--out", f"build/plots/{self.plot}", "-j", "1"]


@dataclasses.dataclass(frozen=True)
class Record:
    plot: str
    path: str
    header: tuple


# The runs, one a plot: the loop's point of least phase margin, the peak row at ss and 0 C, the
# start-up row's fastest ramp (1 us) at ss and 0 C, the mismatch row's 30 fixed seeds, the
# fastest power-up of the fast events (1 us) at ss and 0 C, and the ASK bursts at tt, RANGE 1.
RUNS = [
    Run("loop", "loop", "ff", (("range", "0"), ("ishunt", "1e-3"), ("temp", "70"))),
    Run("peak", "peak", "ss", (("range", "1"), ("temp", "0"))),
    Run("startup", "startup", "ss", (("tramp", "1e-6"), ("temp", "0"))),
    Run("mismatch", "vlim", "tt", (("range", "1"), ("temp", "27")), samples=30),
    Run("powerup", "powerup", "ss", (("range", "1"), ("tramp", "1e-6"), ("temp", "0"))),
    Run("ask", "ask", "tt", (("range", "1"), ("temp", "27"))),
]
# The real-number model's records, one a plot.
RECORDS = [
    Record("iv", "doc/records/iv.csv", ("corner", "range", "isrc_ma", "ishunt_ma", "vrect_v")),
    Record("iq", "doc/records/iq.csv", ("corner", "range", "vrect_v", "iq_na")),
]
CORNERS = ("tt", "ss", "ff")
RANGES = (0, 1)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Unreadable(Exception):
    """A run or a file that is missing, garbled, failed, or gives no figure."""


# --- reading a run -------------------------------------------------------------------------

def signoff_said(text, run):
    """(the point as signoff printed it, netlists) from the printed output of a run's signoff sim.

    Refuses a run that failed, a point other than the one asked for, or an unknown netlist line."""
    wanted = " mismatch" if run.samples else ""
    points = re.findall(rf"(?m)^{re.escape(run.bench)} (\S+(?: \S+=\S+)*)({wanted}): (.*)$", text)
    if not points:
        raise Unreadable(f"signoff printed no result of bench {run.bench}{wanted}")
    point, _, summary = points[0]
    if "; see " in summary or "runs failed" in summary or summary.startswith("no line") or "=" not in summary:
        raise Unreadable(f"the run of {run.bench} failed: {summary}")
    corner, *changes = point.split()
    given = dict(change.split("=", 1) for change in changes)
    if corner != run.corner or set(given) != {name for name, _ in run.at} or any(
            not same(given[name], value) for name, value in run.at):
        raise Unreadable(f"signoff ran {point}, not {run.corner} {dict(run.at)}")
    said = re.findall(r"(?m)^Not a sign-off\. ([^;]+);", text)
    if not said:
        raise Unreadable("signoff printed no netlist line ('Not a sign-off. ...')")
    # kind models says 'Configured netlists' when every cell of the bench has a layout, which it extracts
    if said[-1] in ("Configured netlists", "Extracted netlists"):
        netlists = "extracted"
    elif said[-1].startswith("Schematic of "):
        netlists = "schematic of " + said[-1][len("Schematic of "):]
    else:
        raise Unreadable(f"signoff's netlist line is {said[-1]!r}")
    return f"{run.bench} {point}{wanted}", netlists


def same(printed, asked):
    try:
        return math.isclose(float(printed), float(asked), rel_tol=1e-9)
    except ValueError:
        return printed == asked


def logged(path, name):
    """The last value printed as 'name = number' (echo, print or meas) in a log, refusing a bench's sentinel."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
    if not found:
        raise Unreadable(f"{path}: no line '{name} = number'")
    value = float(found[-1])
    if not math.isfinite(value) or abs(value) >= SENTINEL:
        raise Unreadable(f"{path}: {name} = {value:g}, the bench's sign that it measured nothing")
    return value


def read_wave(path, names):
    """{name: array} of an ngspice wrdata file of real vectors against time (wr_singlescale, wr_vecnames)."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().strip().split("\n")]
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    want = ["time", *names]
    if [word.lower() for word in rows[0]] != want:
        raise Unreadable(f"{path}: header {' '.join(rows[0])!r}, expected {' '.join(want)!r}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise Unreadable(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or len(table) < 10 or table.shape[1] != len(want) or not np.all(np.isfinite(table)):
        raise Unreadable(f"{path}: fewer than 10 rows, rows of the wrong width, or nan")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise Unreadable(f"{path}: times are not rising")
    return {name: table[:, k] for k, name in enumerate(want)}


def one_folder(out, run):
    """The run folder of a run without samples (spec/BENCH/POINT)."""
    found = [path for path in sorted((out / "spec" / run.bench).glob("*")) if path.is_dir()]
    if len(found) != 1:
        raise Unreadable(f"{out}/spec/{run.bench} holds {len(found)} run folders, not one")
    return found[0]


def sample_values(out, run, name):
    """{seed: the last 'name = number' of that sample's run log}, for every seed 1 to run.samples."""
    folders = {int(match[1]): path for path in (out / "spec" / run.bench).glob("*_sample_*")
               if (match := re.search(r"_sample_(\d+)$", path.name))}
    if sorted(folders) != list(range(1, run.samples + 1)):
        raise Unreadable(f"{out}/spec/{run.bench} holds samples {sorted(folders)}, not 1 to {run.samples}")
    return {seed: logged(folders[seed] / "run.log", name) for seed in sorted(folders)}


# --- reading a record ----------------------------------------------------------------------

def read_record(record, root=None):
    """{(corner, range): {column: array}} of a model record, sorted by its first numeric column.

    Needs the exact header (after any '#' lines), numbers in every row, and every corner at both
    ranges."""
    path = (root or ROOT) / record.path
    try:
        text = path.read_text()
    except OSError as error:
        raise Unreadable(f"{record.path}: {error.strerror}; the {record.plot} plot needs this record of the "
                         f"real-number model (name the other plots to draw them alone)") from None
    # '#' lines: the generator's note
    rows = list(csv.reader(line for line in text.strip().split("\n") if not line.startswith("#")))
    if not rows:
        raise Unreadable(f"{record.path}: no header and no rows")
    if tuple(word.strip() for word in rows[0]) != record.header:
        raise Unreadable(f"{record.path}: header {','.join(rows[0])!r}, expected {','.join(record.header)!r}")
    series = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(record.header):
            raise Unreadable(f"{record.path}:{number}: {len(row)} fields, not {len(record.header)}")
        corner, level = row[0].strip(), row[1].strip()
        try:
            values = [float(word) for word in row[2:]]
        except ValueError:
            raise Unreadable(f"{record.path}:{number}: a field that is not a number") from None
        if corner not in CORNERS or level not in ("0", "1") or not all(map(math.isfinite, values)):
            raise Unreadable(f"{record.path}:{number}: corner {corner!r}, range {level!r} or a value that is not finite")
        series.setdefault((corner, int(level)), []).append(values)
    missing = [f"{corner} RANGE {level}" for corner in CORNERS for level in RANGES if len(series.get((corner, level), [])) < 2]
    if missing:
        raise Unreadable(f"{record.path}: fewer than two rows for {', '.join(missing)}")
    columns = record.header[2:]
    return {key: {name: column for name, column in zip(columns, np.array(sorted(rows_)).T)}
            for key, rows_ in series.items()}


def provenance(record, root=None):
    """The record's path and the commit that last changed it, or 'uncommitted'."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=root or ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", record.path)
    changed = git("status", "--porcelain", "--", record.path)
    return f"{record.path} at commit {commit}" if commit and not changed else f"{record.path} (uncommitted)"


# --- drawing -------------------------------------------------------------------------------

def figure(rows=1, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    fig, axes = plt.subplots(rows, 1, figsize=(5, height), dpi=100, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def finish(fig, title, caption, png):
    fig.suptitle(title, fontsize=9)
    fig.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", color="0.25")
    fig.tight_layout(rect=(0, 0.03 + 0.027 * caption.count("\n"), 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(fig)


def finish_time_pair(fig, axes, unit, title, caption, png):
    """A time plot of two panels: the time axis, the grids, the title and caption."""
    axes[-1].set_xlabel(f"time ({unit})")
    for axis in axes:
        axis.grid(True, lw=0.3)
    finish(fig, title, caption, png)


def run_caption(point, netlists, figures):
    return f"signoff sim {point}, {netlists}\n{figures}"


def where(run):
    """The run's RANGE, corner and temperature, for a title."""
    at = dict(run.at)
    return ", ".join(([f"RANGE {at['range']}"] if "range" in at else []) + [run.corner, f"{at['temp']} C"])


def draw_loop(run, out, point, netlists, png):
    folder = one_folder(out, run)
    try:
        freq, loop = loopgain.loop_gain(str(folder))
    except loopgain.Unreadable as error:
        raise Unreadable(f"{folder}: {error}") from None
    pm, fc = logged(folder / "post.log", "pm_deg"), logged(folder / "post.log", "fc_hz")
    fig, (mag, phase) = figure(2, 3.6)
    mag.semilogx(freq, 20 * np.log10(np.abs(loop)), color="C0")
    mag.axhline(0, color="0.5", lw=0.6)
    mag.set_ylabel("|T| (dB)")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), color="C1")
    phase.axhline(-180, color="0.5", lw=0.6)
    phase.annotate("", xy=(fc, -180 + pm), xytext=(fc, -180), arrowprops={"arrowstyle": "<->", "color": "C3", "lw": 0.8})
    phase.text(fc * 1.3, -180 + pm / 2, f"PM {pm:.1f} deg", color="C3", va="center")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (mag, phase):
        axis.axvline(fc, color="C3", lw=0.6, ls="--")
        axis.grid(True, which="major", lw=0.3)
    finish(fig, f"Loop gain T at {float(dict(run.at)['ishunt']) * 1e3:g} mA shunt, {where(run)} (Tian probe at the shunt gate)",
           run_caption(point, netlists, f"pm_deg = {pm:g}, fc_hz = {fc:g} (bench/loopgain.py)"), png)
    return f"pm_deg = {pm:g}, fc_hz = {fc:g}"


def draw_peak(run, out, point, netlists, png):
    folder = one_folder(out, run)
    wave = read_wave(folder / "peak_wave.txt", ["v(vrect)", "i(vsense)"])
    vmax = logged(folder / "run.log", "vmax_v")
    fig, (volts, amps) = figure(2, 3.4)
    ms = wave["time"] * 1e3
    volts.plot(ms, wave["v(vrect)"], color="C0")
    volts.axhline(vmax, color="C3", lw=0.6, ls="--")
    volts.set_ylim(top=vmax * 1.15)
    volts.text(ms[-1], vmax, f"vmax_v = {vmax:.4g} V", color="C3", ha="right", va="bottom")
    volts.set_ylabel("VRECT (V)")
    amps.plot(ms, wave["i(vsense)"] * 1e3, color="C1")
    amps.set_ylabel("limiter current (mA)")
    finish_time_pair(fig, (volts, amps), "ms", f"Peak: source ramped over 1 ms to the 5 mA level, {where(run)}",
           run_caption(point, netlists, f"vmax_v = {vmax:g} V; current is the shunt's plus the quiescent"), png)
    return f"vmax_v = {vmax:g}"


def draw_startup(run, out, point, netlists, png):
    folder = one_folder(out, run)
    wave = read_wave(folder / "startup_wave.txt", ["v(vr)", "v(en)", "i(vib)"])
    start = logged(folder / "run.log", "t_start_us")
    fig, (volts, amps) = figure(2, 3.4)
    us = wave["time"] * 1e6
    volts.plot(us, wave["v(vr)"], color="C0", label="VRECT")
    volts.plot(us, wave["v(en)"], color="C2", lw=0.8, label="EN")
    volts.set_ylabel("V")
    volts.legend(loc="lower right", frameon=False)
    amps.plot(us, wave["i(vib)"] * 1e9, color="C1")
    # linear to 30 nA (the settled 12 nA), logarithmic beyond (the microampere spikes at EN's edges)
    amps.set_yscale("symlog", linthresh=30)
    amps.set_yticks([-1000, -100, 0, 20, 100, 1000], ["-1000", "-100", "0", "20", "100", "1000"])
    amps.minorticks_off()
    amps.set_ylabel("IBN (nA, log beyond 30)")
    finish_time_pair(fig, (volts, amps), "us", f"Start-up: VRECT ramp of {float(dict(run.at)['tramp']) * 1e6:g} us to 1.5 V, then EN low and high, {where(run)}",
           run_caption(point, netlists, f"t_start_us = {start:g} (the later of the ramp's and EN's settling)"), png)
    return f"t_start_us = {start:g}"


def draw_mismatch(run, out, point, netlists, png):
    errors = sample_values(out, run, "err_mv")
    fig, (axis,) = figure(1, 3.2)
    axis.hist(list(errors.values()), bins=12, color="C0", edgecolor="white")
    axis.set_xlabel("err_mv: limiting voltage minus 3.00 V (mV)")
    axis.set_ylabel("samples")
    axis.grid(True, lw=0.3)
    row = re.findall(r"(?m)^row mismatch, .*$", (out.parent / f"{run.plot}.log").read_text())
    if not row:
        raise Unreadable(f"build/plots/{run.plot}.log: signoff printed no line of the row mismatch")
    finish(fig, f"Limiting-voltage error at 1 mA, {where(run)}: {len(errors)} mismatch samples",
           run_caption(f"{point} (seeds 1 to {run.samples})", netlists, row[0]), png)
    return f"{len(errors)} samples of err_mv"


def draw_record(record, data, png, column, label, title):
    """One curve a corner and range, VRECT against a current on a log axis; points at or below zero
    can't be drawn there and are left out."""
    fig, (axis,) = figure(1, 3.4)
    for corner in CORNERS:
        for level in RANGES:
            columns = data[corner, level]
            keep = columns[column] > 0
            if keep.sum() < 2:
                raise Unreadable(f"{record.path}: fewer than two rows of {corner} RANGE {level} with {column} above 0")
            axis.semilogy(columns["vrect_v"][keep], columns[column][keep], ("-", "--")[level],
                          color=f"C{CORNERS.index(corner)}", label=f"{corner} RANGE {level}")
    axis.set_xlabel("VRECT (V)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(frameon=False, ncol=3)
    finish(fig, title, provenance(record), png)


def draw_iv(record, data, png):
    draw_record(record, data, png, "ishunt_ma", "shunt current (mA)", "I-V of the limiter, both ranges (real-number model)")


def draw_iq(record, data, png):
    draw_record(record, data, png, "iq_na", "quiescent current (nA)", "Quiescent current against VRECT (real-number model)")


def draw_powerup(run, out, point, netlists, png):
    folder = one_folder(out, run)
    wave = read_wave(folder / "powerup_wave.txt", ["v(vrect)", "v(en)", "v(xdut.gg)"])
    vmax = logged(folder / "run.log", "vmax_v")
    fig, (volts, gate) = figure(2, 3.4)
    us = wave["time"] * 1e6
    keep = us <= 40.0                       # the event and the hand-over; the hold is flat
    volts.plot(us[keep], wave["v(vrect)"][keep], color="C0", label="VRECT")
    volts.plot(us[keep], wave["v(en)"][keep], color="C2", lw=0.8, label="EN")
    volts.axhline(vmax, color="C3", lw=0.6, ls="--")
    volts.text(us[keep][-1], vmax, f"vmax_v = {vmax:.4g} V", color="C3", ha="right", va="bottom")
    volts.set_ylabel("V")
    volts.legend(loc="lower right", frameon=False)
    gate.plot(us[keep], wave["v(xdut.gg)"][keep], color="C1")
    gate.set_ylabel("guard gate GG (V)")
    finish_time_pair(fig, (volts, gate), "us", f"Power-up in 1 us to the 5 mA level, storage front, {where(run)}",
                     run_caption(point, netlists, f"vmax_v = {vmax:g} V; first 40 us of the 301 us run"), png)
    return f"vmax_v = {vmax:g}"


def draw_ask(run, out, point, netlists, png):
    folder = one_folder(out, run)
    wave = read_wave(folder / "ask_wave.txt", ["v(vrect)", "v(voc)"])
    over = logged(folder / "run.log", "over_1m_mv")
    vpre = logged(folder / "run.log", "vpre_1m_t25_v")   # the pre-burst level, printed by the bench
    fig, (volts, source) = figure(2, 3.4)
    ms = wave["time"] * 1e3
    found = re.search(rf"ask_tb2 = ({NUMBER})", (folder / "run.sp").read_text())
    if not found:
        raise Unreadable(f"{folder}/run.sp: no ask_tb2, the start of the 1 mA burst")
    start = float(found[1]) * 1e3
    keep = (ms >= start - 0.05) & (ms <= start + 0.75)   # the 1 mA burst at Tari 25 us and its hold
    volts.plot(ms[keep], wave["v(vrect)"][keep], color="C0")
    volts.axhline(vpre, color="C3", lw=0.6, ls="--")
    volts.set_ylabel("VRECT (V)")
    source.plot(ms[keep], wave["v(voc)"][keep], color="C1")
    source.set_ylabel("VOC (V)")
    finish_time_pair(fig, (volts, source), "ms", f"ASK burst at the 1 mA level, Tari 25 us, storage front, {where(run)}",
                     run_caption(point, netlists, f"over_1m_mv = {over:g} mV; dashed: the pre-burst level"), png)
    return f"over_1m_mv = {over:g}"


DRAW = {"loop": draw_loop, "peak": draw_peak, "startup": draw_startup, "mismatch": draw_mismatch,
        "iv": draw_iv, "iq": draw_iq, "powerup": draw_powerup, "ask": draw_ask}


# --- running -------------------------------------------------------------------------------

def simulate(run):
    """Runs the bench; its printed output, after the command, is build/plots/PLOT.log."""
    log = ROOT / "build" / "plots" / f"{run.plot}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        stream.write("$ " + " ".join(run.command()) + "\n")
        stream.flush()
        done = subprocess.run(run.command(), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    return run, done.returncode, time.monotonic() - start


def draw_run(run):
    out = ROOT / "build" / "plots" / run.plot
    try:
        text = (out.parent / f"{run.plot}.log").read_text()
    except OSError as error:
        raise Unreadable(f"build/plots/{run.plot}.log: {error.strerror}; run without --redraw") from None
    if not text.startswith("$ " + " ".join(run.command()) + "\n"):
        raise Unreadable(f"build/plots/{run.plot}.log is not the output of {' '.join(run.command())}")
    point, netlists = signoff_said(text, run)
    png = ROOT / "doc" / "plots" / f"{run.plot}.png"
    figures = DRAW[run.plot](run, out, point, netlists, png)
    print(f"plots: {png.relative_to(ROOT)} from signoff sim {point}, {netlists}: {figures}")


def main(argv):
    names = [run.plot for run in RUNS] + [record.plot for record in RECORDS]
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("plots", nargs="*", metavar="PLOT", help="any of " + ", ".join(names) + "; all when none")
    parser.add_argument("--redraw", action="store_true", help="draw from the last runs' folders in build/plots/")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="runs at once, each on one core")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.plots if name not in names]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(names)}")
    wanted = args.plots or names
    try:
        # the records first: a missing one stops the script before any run
        records = [(record, read_record(record)) for record in RECORDS if record.plot in wanted]
        runs = [run for run in RUNS if run.plot in wanted]
        if not args.redraw:
            with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
                for run, code, seconds in pool.map(simulate, runs):
                    print(f"plots: {' '.join(run.command())}: exit {code}, {seconds:.0f} s")
        for run in runs:
            draw_run(run)
        for record, data in records:
            png = ROOT / "doc" / "plots" / f"{record.plot}.png"
            DRAW[record.plot](record, data, png)
            print(f"plots: {png.relative_to(ROOT)} from {provenance(record)}")
    except Unreadable as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
