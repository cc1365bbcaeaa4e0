#!/usr/bin/env python3
"""The model's long records (make records): parameters at each corner and RANGE, then the I-V
staircase, the quiescent sweep and the burst sequences in Icarus, written to doc/records/.

For each corner (tt, ss, ff) and RANGE (0, 1), `signoff sim signoff/vistaglimiter.toml model`
fits the model's parameters from block simulations of the drawn blocks (model/fit.py) into
build/records/CORNER_rRANGE/; model/tb_records.sv then runs on them:
  iv     16 source levels, each reached at 6.5 mA/ms and held (4 ms below the limit, 20 ms
         for 10 to 50 uA of shunt current, 2 ms above);
  iq     VRECT forced from 0 V to the limit at 0.5 V/ms, read every 10 mV;
  burst  Tari 6.25, 12.5 and 25 us at the source levels giving 10 uA, 1 mA and 5 mA of shunt
         current, 100 ms of frames after a 1 ms ramp and 1 ms of carrier.
Each record prints its failures as a count; a record that can't run, or prints a line that
can't be read, stops this script with exit status 1 before anything is written. With every
record run it writes the CSV files and doc/records/README.md (the summary), and exits 1 if the
records hold any failure, 0 if none.
"""

import argparse
import datetime
import glob
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss", "ff")
RANGES = (0, 1)
TARIS_US = (6.25, 12.5, 25.0)
LEVELS_MA = (0.01, 1.0, 5.0)
DURATION_MS = 100.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUMMARY = ("highest_v", "lowest_v", "failures")
BURST_SUMMARY = ("gaps", "frames", "activity_ms", "over_misses", "settle_misses")


class Failed(Exception):
    """A record that can't run, or output that can't be read."""


def pairs(text):
    """{key: float} of 'key=number' words on one line; a word that isn't one fails."""
    found = {}
    for word in text.split():
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if not match:
            raise Failed(f"can't read {word!r} in {text!r}")
        found[match.group(1)] = float(match.group(2))
    return found


def parse(text, case):
    """A record's output -> {'summary': {...}, 'points': [...], 'gaps': [...], 'frames': [...]}.
    Every line is one of the bench's known lines, a 'miss ...' line, or Icarus's $finish note."""
    out = {"summary": {}, "points": [], "gaps": [], "frames": [], "misses": []}
    for line in text.strip().split("\n"):
        line = line.strip()
        head, _, rest = line.partition(" ")
        if re.fullmatch(rf"\w+ = {NUMBER}", line):
            out["summary"][head] = float(line.split("=")[1])
        elif head in ("iv", "iq") and head == case:
            out["points"].append(pairs(rest))
        elif head == "gap" and case == "burst":
            index, _, rest = rest.partition(" ")
            if not index.isdigit():
                raise Failed(f"can't read {line!r}")
            out["gaps"].append(pairs(rest))
        elif head == "frame_end" and case == "burst":
            out["frames"].append(pairs(rest))
        elif head == "miss":
            out["misses"].append(rest)
        elif re.search(r"\$finish called at", line):
            pass
        else:
            raise Failed(f"can't read {line!r}")
    needed = SUMMARY + (BURST_SUMMARY if case == "burst" else ())
    missing = [name for name in needed if name not in out["summary"]]
    if missing:
        raise Failed(f"no {', '.join(missing)} printed")
    rows = out["gaps"] if case == "burst" else out["points"]
    if not rows:
        raise Failed(f"the {case} record printed no points")
    if case == "burst" and len(out["gaps"]) != out["summary"]["gaps"]:
        raise Failed(f"{len(out['gaps'])} gap lines for gaps = {out['summary']['gaps']:g}")
    if case != "burst" and len(out["misses"]) != out["summary"]["failures"]:
        raise Failed(f"{len(out['misses'])} miss lines for failures = {out['summary']['failures']:g}")
    return out


def worst_share(gaps):
    """The largest share of a gap's charge that the limiter took (against the node's 2 kOhm)."""
    if not gaps:
        raise Failed("no gaps")
    return max(gap["qshare"] for gap in gaps)


def run(command, cwd, may_fail=False):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode and not may_fail:
        raise Failed(f"{' '.join(command)} exited {done.returncode}: {(done.stdout + done.stderr)[-400:]}")
    return done.stdout + done.stderr


def parameters(corner, rng, build):
    """Runs the model bench at one corner and RANGE; its model.par and signoff's line naming the run."""
    out = os.path.join(build, f"{corner}_r{rng}")
    # at RANGE 0 the peak, gap and ask rows (RANGE 1 only) are not measured, and sim exits 1 for them
    text = run(["signoff", "sim", "signoff/vistaglimiter.toml", "model", "--corner", corner,
                "--at", f"range={rng}", "--out", out, "-j", "1"], ROOT, may_fail=(rng == 0))
    unmeasured = [line for line in text.split("\n") if line.startswith("row ") and ", met:" not in line
                  and ", missed:" not in line]
    if any(not (rng == 0 and re.match(r"row model_(peak|gap|ask), not measured:", line)) for line in unmeasured):
        raise Failed(f"the model bench at {corner} RANGE {rng}: {unmeasured}")
    found = glob.glob(os.path.join(out, "spec", "model", f"{corner}_range_{rng}*", "model.par"))
    line = next((line for line in text.split("\n") if line.startswith(f"model {corner} ")), None)
    netlists = next((line for line in text.split("\n") if line.startswith("Not a sign-off.")), "")
    if len(found) != 1 or line is None:
        raise Failed(f"the model bench at {corner} RANGE {rng} left no model.par or figures")
    return found[0], line, netlists


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=4, help="runs at once")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "records"))
    args = parser.parse_args()
    build = os.path.join(ROOT, "build", "records")
    os.makedirs(build, exist_ok=True)
    run(["iverilog", "-g2012", "-o", "rec.vvp"] +
        [os.path.join(ROOT, "model", name) for name in ("vistaglimiter.sv", "vgl_watch.sv", "tb_records.sv")], build)

    with ThreadPoolExecutor(args.j) as pool:
        params = {(c, r): pool.submit(parameters, c, r, build) for c in CORNERS for r in RANGES}
        params = {key: job.result() for key, job in params.items()}
        jobs = {}
        for (c, r), (par, _, _) in params.items():
            plus = [f"+par={par}", f"+range={r}"]
            jobs[(c, r, "iv", 0, 0)] = plus + ["+case=iv"]
            jobs[(c, r, "iq", 0, 0)] = plus + ["+case=iq"]
            for tari in TARIS_US:
                for level in LEVELS_MA:
                    jobs[(c, r, "burst", tari, level)] = plus + ["+case=burst", f"+tari_us={tari}",
                                                                f"+level_ma={level}", f"+dur_ms={DURATION_MS}"]
        runs = {key: pool.submit(run, ["vvp", "-n", "rec.vvp"] + plus, build) for key, plus in jobs.items()}
        results = {key: parse(job.result(), key[2]) for key, job in runs.items()}

    write_tables(args.out, results)
    total = sum(int(res["summary"]["failures"]) for res in results.values())
    write_summary(os.path.join(args.out, "README.md"), params, results, total)
    print(f"records written to {os.path.relpath(args.out, ROOT)}; failures = {total}")
    return 1 if total else 0


def write_tables(out, results):
    """iv.csv, iq.csv and bursts.csv from the parsed records, keyed (corner, range, case, tari, level)."""
    os.makedirs(out, exist_ok=True)
    head = "# generated by model/records.py (make records) from the runs named in README.md beside it\n"
    def points(name, columns, case, line):
        with open(os.path.join(out, name), "w") as file:
            file.write(head + f"corner,range,{columns}\n")
            for c in CORNERS:
                for r in RANGES:
                    file.writelines(f"{c},{r},{line(p)}\n" for p in results[(c, r, case, 0, 0)]["points"])

    points("iv.csv", "isrc_ma,ishunt_ma,vrect_v", "iv",
           lambda p: f"{p['isrc_ma']:.6f},{p['ishunt_ma']:.9f},{p['vrect_v']:.6f}")
    points("iq.csv", "vrect_v,iq_na", "iq", lambda p: f"{p['vrect_v']:.4f},{p['iq_na']:.5f}")
    with open(os.path.join(out, "bursts.csv"), "w") as file:
        file.write(head + "corner,range,tari_us,level_ma,activity_ms,frames,gaps,highest_v,lowest_v,"
                   "qshare_max,over_misses,settle_misses,failures\n")
        for c in CORNERS:
            for r in RANGES:
                for tari in TARIS_US:
                    for level in LEVELS_MA:
                        s = results[(c, r, "burst", tari, level)]
                        m = s["summary"]
                        file.write(f"{c},{r},{tari:g},{level:g},{m['activity_ms']:.3f},{m['frames']:.0f},"
                                   f"{m['gaps']:.0f},{m['highest_v']:.4f},{m['lowest_v']:.4f},"
                                   f"{worst_share(s['gaps']):.4f},{m['over_misses']:.0f},"
                                   f"{m['settle_misses']:.0f},{m['failures']:.0f}\n")


def stamp():
    """The run's date and commit, and whether the tree held uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode or dirty.returncode:
        raise Failed("git can't name the commit that these records come from")
    changes = ", with uncommitted changes" if dirty.stdout.strip() else ""
    return f"{datetime.date.today().isoformat()}, commit {commit.stdout.strip()}{changes}"


def write_summary(path, params, results, total):
    lines = ["# The model's long records", "",
             f"Run: make records, {stamp()}.", "",
             "Generated by model/records.py (`make records`); not edited by hand. Each record runs the",
             "real-number model (model/vistaglimiter.sv) in Icarus on model/tb_records.sv with the",
             "parameters that the model bench fitted at that corner and RANGE, in these runs:", ""]
    for (c, r), (_, line, netlists) in sorted(params.items()):
        lines.append(f"- `signoff sim signoff/vistaglimiter.toml model --corner {c} --at range={r}`: {line} ({netlists})")
    lines += ["", "Failures: iv, a level from 10 uA to 5 mA of shunt current settled outside 50 mV of",
              "the limit, or not settled (ripple over 10 mV, 1 mV of drift, or the shunt current more",
              "than 10% from its level); iv and iq, over 1.0 uA",
              "drawn at or below 0.9 x the limit; burst, VRECT above the limit + 0.30 V (3.30 V at",
              "RANGE 1, the peak row's bound; 2.80 V at RANGE 0) after a gap (over), or VRECT not within",
              "50 mV of the limit at a frame's end (settle). qshare_max is a figure, not a check: the",
              "largest share of a gap's charge that the limiter took, against the node's own 2 kOhm.", "",
              "| record | corner | RANGE | highest VRECT (V) | lowest VRECT (V) | failures |",
              "|---|---|---|---|---|---|"]
    for key in sorted(results, key=lambda k: (k[2], k[0], k[1], k[3], k[4])):
        c, r, case, tari, level = key
        m = results[key]["summary"]
        name = case if case != "burst" else f"burst, Tari {tari:g} us, {level:g} mA"
        lines.append(f"| {name} | {c} | {r} | {m['highest_v']:.4f} | {m['lowest_v']:.4f} | {m['failures']:.0f} |")
    lines += ["", f"Failures in all: {total}.", ""]
    with open(path, "w") as file:
        file.write("\n".join(lines))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Failed as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
