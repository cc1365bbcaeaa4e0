"""layout/latchup.py (LU.b measured on every part of N+ Activ) on small drawn cases."""
import json
import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "latchup"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}

# writes the case's boxes (layer x1 y1 x2 y2 in um, after a title line) as a GDS, top cell CASE
WRITE = """
import json
import sys
import klayout.db as db
case, gds, layers = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(case.rsplit("/", 1)[-1].split(".")[0])
for line in open(case).read().splitlines()[1:]:
    name, *xy = line.split()
    cell.shapes(layout.layer(*layers[name])).insert(db.DBox(*map(float, xy)))
layout.write(gds)
"""

FIGURE = re.compile(r"^(\S+): LU\.b(?::| MISSED:) N\+ Activ (?:at most )?(\S+) um "
                    r"from a substrate tie")


def run(*paths):
    out = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "latchup.py"), *map(str, paths)],
                         capture_output=True, text=True, timeout=120)
    return out.returncode, out.stdout + out.stderr


def measure(name, tmp_path):
    gds = tmp_path / f"{name}.gds"
    subprocess.run([PYTHON_EXE, "-c", WRITE, str(CASES / f"{name}.txt"), str(gds),
                    json.dumps(LAYERS)], check=True, timeout=60)
    code, out = run(gds)
    match = FIGURE.match(out)
    assert match and match.group(1) == name, out
    return code, float(match.group(2)), out


@pytest.mark.parametrize("name, figure, met", [
    ("near_15", 15.0, True),
    ("far_25", 25.0, False),
    ("long_strip", 31.0, False),
    ("diagonal", 13 * math.sqrt(2), True),
    ("two_parts_near_first", 17.0, True),
    ("two_parts_far_first", 17.0, True),
    ("well_ptap", 29.0, False),
    ("well_ntap", 4.0, True),
])
def test_known_distance(name, figure, met, tmp_path):
    code, d, out = measure(name, tmp_path)
    assert d == pytest.approx(figure, abs=0.02), out
    assert code == (0 if met else 1), out
    assert ("MISSED" in out) != met, out


def test_no_tie_misses(tmp_path):
    code, d, out = measure("no_tie", tmp_path)
    assert code == 1 and math.isinf(d), out


def test_a_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "none.gds")
    assert code == 1 and "not measured" in out, out


def test_a_garbled_file_fails():
    code, out = run(CASES / "not_gds.txt")
    assert code == 1 and "not measured" in out, out


def test_a_miss_among_good_cells_fails(tmp_path):
    paths = []
    for name in ("near_15", "far_25"):
        paths.append(tmp_path / f"{name}.gds")
        subprocess.run([PYTHON_EXE, "-c", WRITE, str(CASES / f"{name}.txt"), str(paths[-1]),
                        json.dumps(LAYERS)], check=True, timeout=60)
    for order in (paths, paths[::-1]):
        code, out = run(*order)
        assert code == 1 and out.count("MISSED") == 1, out
