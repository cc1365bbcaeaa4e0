#!/usr/bin/env python3
"""Writes the datasheet's electrical characteristics from one configuration's signoff run.

    python3 tools/ec_table.py doc/datasheet.md "make test, <date>, <commit>" signoff/NAME.toml doc/electrical.toml

Each [[spec]] row of the configuration (own and included) becomes one line, in the order of the
mapping file, which gives its parameter and conditions. Min and max are taken over every value
of the row in build/signoff/NAME/spec/values.csv, typ from the tt corner at 27 C."""

import csv
import math
import pathlib
import sys
import tomllib

from results_table import NETLIST, load, splice

BEGIN = "<!-- electrical characteristics -->"
END = "<!-- end of electrical characteristics -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = ("tt", 27)


def mapping(path):
    """{row: (parameter, conditions)} in the file's order."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}")
    found = {}
    for row, entry in data.items():
        if not isinstance(entry, dict) or set(entry) != {"parameter", "conditions"} \
                or not all(isinstance(text, str) and text.strip() for text in entry.values()):
            raise SystemExit(f"{path}: [{row}] needs parameter and conditions, and nothing else")
        found[row] = (entry["parameter"].strip(), entry["conditions"].strip())
    return found


def values(path, specs):
    """{row: [(where, value, netlist)]} from signoff's spec/values.csv, each line checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the configuration has no full run (make test)")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise SystemExit(f"{path}: the header is not {','.join(COLUMNS)}")
    units = {spec["name"]: spec.get("unit", "") for spec in specs}
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise SystemExit(f"{path}, line {number}: {len(line)} columns, not {len(COLUMNS)}: {line}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"{path}, line {number}: the value {text!r} is not a finite number")
        if row not in units:
            raise SystemExit(f"{path}, line {number}: row {row} is not in the configuration (an older run?)")
        if unit != units[row]:
            raise SystemExit(f"{path}, line {number}: row {row} in {unit!r}, the configuration's unit is {units[row]!r}")
        if netlist not in NETLIST:
            raise SystemExit(f"{path}, line {number}: netlist {netlist!r} is none of {', '.join(NETLIST)}")
        if not where.strip():
            raise SystemExit(f"{path}, line {number}: no where")
        found.setdefault(row, []).append((where, value, netlist))
    return found


def point(where, corners):
    """(process, temperature) of a value's where: 'tt range=1 temp=70', 'tt sample 8' or
    'tt range=1, sigma of 30 samples'."""
    words = where.split(",")[0].split()
    corner = corners.get(words[0]) if words else None
    if corner is None:
        raise SystemExit(f"where {where!r} names no corner of the configuration ({', '.join(corners)})")
    temp, rest = corner.get("temp"), words[1:]
    while rest:
        word = rest.pop(0)
        name, equals, text = word.partition("=")
        try:
            if equals and name == "temp":
                temp = float(text)
            elif word == "sample" and rest:
                int(rest.pop(0))
            elif not (equals and name and text):
                raise ValueError
        except ValueError:
            raise SystemExit(f"where {where!r}: {word!r} is not a condition") from None
    if temp is None or "process" not in corner:
        raise SystemExit(f"where {where!r}: corner {words[0]} has no process or temperature")
    return corner["process"], float(temp)


def number(value):
    return f"{value:.5g}"


def spread(numbers):
    low, high = min(numbers), max(numbers)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def listed(items):
    items = [f"{item:g}" if isinstance(item, float) else item for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def typical(found, corners):
    """The tt values at 27 C; else what the row ran instead, said in the cell."""
    points = [(point(where, corners), value) for where, value, _ in found]
    chosen = [value for place, value in points if place == TYPICAL]
    if chosen:
        return spread(chosen)
    typical_process = [(temp, value) for (process, temp), value in points if process == TYPICAL[0]]
    if typical_process:
        temps = sorted({temp for temp, _ in typical_process})
        return f"{spread([value for _, value in typical_process])} (tt at {listed(temps)} C)"
    ran = sorted({process for (process, _), _ in points})
    temps = sorted({temp for (_, temp), _ in points})
    return f"none ({listed(ran)} at {listed(temps)} C only)"


def limits(spec):
    low, high = spec.get("min"), spec.get("max")
    words = (f"{low:g} to {high:g}" if low is not None and high is not None
             else f"at least {low:g}" if low is not None
             else f"at most {high:g}" if high is not None else "none")
    return words + " (stretch)" * bool(spec.get("stretch"))


def source(spec, found):
    kinds = " and ".join(sorted({NETLIST[netlist] for _, _, netlist in found}))
    return f"model, {kinds}" if spec["figure"].startswith("model.") else kinds


def cell(text):
    return text.replace("|", r"\|")


def table(specs, corners, names, found):
    """The table's lines: every configured row must be mapped and have values."""
    configured = {spec["name"]: spec for spec in specs}
    if unmapped := [row for row in configured if row not in names]:
        raise SystemExit(f"rows with no parameter and conditions in the mapping: {', '.join(unmapped)}")
    if empty := [row for row in names if row in configured and row not in found]:
        raise SystemExit(f"rows with no values in the run: {', '.join(empty)}")
    corners = {corner["name"]: corner for corner in corners}
    lines = ["| Parameter | Conditions | Min | Typ | Max | Limits | Unit | Source |", "|---" * 8 + "|"]
    for row, (parameter, conditions) in names.items():
        if row not in configured:
            continue
        spec, numbers = configured[row], [value for _, value, _ in found[row]]
        lines.append("| " + " | ".join(map(cell, [
            parameter, conditions, number(min(numbers)), typical(found[row], corners), number(max(numbers)),
            limits(spec), spec.get("unit", ""), source(spec, found[row])])) + " |")
    return lines


def section(config, names_path, run):
    config = pathlib.Path(config)
    name, specs, corners = load(config)
    found = values(pathlib.Path("build/signoff") / name / "spec" / "values.csv", specs)
    lines = table(specs, corners, mapping(names_path), found)
    return (f"Run: {run}, `{config}`.\n\nMin and max are taken over every corner, condition and sample "
            "that the row runs, typ at the tt corner at 27 C (where a row has no such run, the cell "
            "says what it shows). Limits are the row's own.\n\n" + "\n".join(lines))


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    target = pathlib.Path(argv[1])
    body = section(argv[3], argv[4], argv[2])
    target.write_text(splice(target.read_text(), body, BEGIN, END))


if __name__ == "__main__":
    main(sys.argv)
