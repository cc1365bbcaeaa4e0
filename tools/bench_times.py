#!/usr/bin/env python3
"""Each bench's simulation time in a signoff run folder: for every run of a bench (one folder
spec/BENCH/POINT holding run.sp and run.log, or for a command bench command.log.cmd and
command.log), the seconds from the deck's (or command line's) writing to the log's last write;
per bench the number of runs, their sum and the longest.

    python3 tools/bench_times.py build/signoff/vistaglimiter
"""

import pathlib
import sys


class Unreadable(Exception):
    """A run folder that is missing, empty, or holds a run without its deck or log."""


def run_seconds(point):
    """A deck's run (run.sp to run.log), or a command bench's (command.log.cmd to command.log)."""
    deck, log = point / "run.sp", point / "run.log"
    if not deck.is_file() and (point / "command.log.cmd").is_file():
        deck, log = point / "command.log.cmd", point / "command.log"
    if not deck.is_file() or not log.is_file():
        raise Unreadable(f"{point}: no run.sp and run.log, nor command.log.cmd and command.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise Unreadable(f"{point}: {log.name} is older than {deck.name}")
    return seconds


def times(folder):
    """{bench: (runs, total seconds, longest seconds)} of a run folder."""
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise Unreadable(f"{folder}: no spec folder")
    found = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [run_seconds(point) for point in sorted(bench.iterdir()) if point.is_dir()]
        if not runs:
            raise Unreadable(f"{bench}: no runs")
        found[bench.name] = (len(runs), sum(runs), max(runs))
    if not found:
        raise Unreadable(f"{folder}: no bench ran")
    return found


def table(found):
    lines = ["| Bench | Runs | Total (s) | Longest run (s) |", "|---|---|---|---|"]
    lines += [f"| {b} | {n} | {t:.0f} | {m:.0f} |" for b, (n, t, m) in found.items()]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    try:
        print(table(times(sys.argv[1])))
    except Unreadable as error:
        raise SystemExit(f"bench_times: {error}")
