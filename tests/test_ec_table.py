import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ec"
sys.path.insert(0, str(ROOT / "tools"))
import ec_table  # noqa: E402

TABLE = [
    "| Parameter | Conditions | Min | Typ | Max | Limits | Unit | Source |",
    "|---|---|---|---|---|---|---|---|",
    "| Limit error | both ranges, 0, 27 and 70 C | -3.5 | -1.25 to 0.5 | 5.25 | -50 to 50 | mV | extracted |",
    "| Limit error at RANGE 1 | RANGE 1, each corner | -2.25 | -0.75 | 1.5 | -50 to 50 | mV | extracted |",
    "| Quiescent current | ss, 70 C | 366.5 | none (ss at 70 C only) | 366.5 | at most 1000 | nA | schematic |",
    "| Phase margin | 0 and 70 C | 79.5 | 82.25 to 88.5 (tt at 0 and 70 C) | 96.5 | at least 45 | deg | extracted |",
    r"| Spread (sigma) | 30 samples \| tt | 4.75 | 4.75 | 4.75 | at most 10 | mV | extracted |",
    "| Model error | RANGE 1 | 0.005 | 0.0625 | 0.125 | at most 10 | mV | model, extracted |",
    "| Slew | 3 samples | 114.5 | 114.5 to 254.5 | 254.5 | at least 40 | V/ms | extracted |",
    "| Slew, stretch | 3 samples | 114.5 | 114.5 to 254.5 | 254.5 | at least 80 (stretch) | V/ms | extracted |",
]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root holding the case's configuration, mapping and run."""
    for name in ("ec_case.toml", "ec_case.limits.toml", "electrical.toml"):
        shutil.copy(CASE / name, tmp_path / name)
    spec = tmp_path / "build" / "signoff" / "ec_case" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASE / "values.csv", spec / "values.csv")
    monkeypatch.chdir(tmp_path)
    return spec / "values.csv"


def rewrite(values, change):
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *change(lines)]) + "\n")


def section():
    return ec_table.section("ec_case.toml", "electrical.toml", "the case's run")


def test_known_answer(project):
    body = section()
    assert body.startswith("Run: the case's run, `ec_case.toml`.")
    assert body.split("\n\n")[-1].splitlines() == TABLE


@pytest.mark.parametrize("order", [
    lambda lines: lines[::-1],
    lambda lines: sorted(lines, key=lambda line: float(line.rsplit(",", 3)[1])),
    lambda lines: sorted(lines, key=lambda line: -float(line.rsplit(",", 3)[1])),
])
def test_min_max_and_typ_in_any_order(project, order):
    rewrite(project, order)
    assert section().split("\n\n")[-1].splitlines() == TABLE


def test_typ_is_the_tt_entry_at_27_c(project):
    rewrite(project, lambda lines: [line.replace("offset,tt range=1,-0.75", "offset,tt range=1 temp=70,-0.75")
                                    .replace("offset,ss range=1,1.5", "offset,tt range=1 temp=27,1.5") for line in lines])
    assert "| Limit error at RANGE 1 | RANGE 1, each corner | -2.25 | 1.5 | 1.5 |" in section()


def test_a_corner_without_its_temperature_is_its_own(project):
    rewrite(project, lambda lines: [line for line in lines if not line.startswith("offset,tt")])
    assert "| -2.25 | none (ff and ss at 0 and 70 C only) | 1.5 |" in section()


def test_main_writes_between_the_markers(project):
    document = project.parents[4] / "datasheet.md"
    document.write_text(f"# Head\n\n{ec_table.BEGIN}\nplaceholder\n{ec_table.END}\n\n## Tail\n")
    ec_table.main(["ec_table.py", str(document), "the case's run", "ec_case.toml", "electrical.toml"])
    text = document.read_text()
    assert text.startswith(f"# Head\n\n{ec_table.BEGIN}\nRun: the case's run")
    assert text.endswith(TABLE[-1] + f"\n{ec_table.END}\n\n## Tail\n")
    assert "placeholder" not in text
    document.write_text("# No markers\n")
    with pytest.raises(SystemExit, match="no markers"):
        ec_table.main(["ec_table.py", str(document), "run", "ec_case.toml", "electrical.toml"])


def test_a_configured_row_with_no_mapping_fails(project):
    mapping = pathlib.Path("electrical.toml")
    mapping.write_text(mapping.read_text().replace("[margin]", "[other_row]"))
    with pytest.raises(SystemExit, match="no parameter and conditions in the mapping: margin"):
        section()


@pytest.mark.parametrize("entry", [
    '[margin]\nparameter = "Phase margin"\n',
    '[margin]\nparameter = "Phase margin"\nconditions = ""\n',
    '[margin]\nparameter = "Phase margin"\nconditions = "0 C"\nnote = "x"\n',
    'margin = "Phase margin"\n',
])
def test_a_mapping_entry_without_both_texts_fails(project, entry):
    pathlib.Path("electrical.toml").write_text(entry)
    with pytest.raises(SystemExit, match="needs parameter and conditions"):
        section()


def test_a_mapped_row_with_no_values_fails(project):
    rewrite(project, lambda lines: [line for line in lines if not line.startswith("margin,")])
    with pytest.raises(SystemExit, match="no values in the run: margin"):
        section()


def test_a_missing_run_fails(project):
    project.unlink()
    with pytest.raises(SystemExit, match="values.csv is missing"):
        section()


@pytest.mark.parametrize("old, new, message", [
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,1.5.0,mV,configured", "not a finite number"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,,mV,configured", "not a finite number"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,nan,mV,configured", "not a finite number"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,1.5,mV", "4 columns"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,1.5,mV,configured,x", "6 columns"),
    ("offset,ss range=1,1.5,mV,configured", "offset,1.5,mV,configured", "4 columns"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,1.5,V,configured", "unit is 'mV'"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range=1,1.5,mV,drawn", "netlist 'drawn'"),
    ("offset,ss range=1,1.5,mV,configured", "lost_row,ss range=1,1.5,mV,configured", "not in the configuration"),
    ("offset,ss range=1,1.5,mV,configured", "offset,sf range=1,1.5,mV,configured", "names no corner"),
    ("offset,ss range=1,1.5,mV,configured", "offset,,1.5,mV,configured", "no where"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss range 1,1.5,mV,configured", "'range' is not a condition"),
    ("offset,ss range=1,1.5,mV,configured", "offset,ss temp=hot,1.5,mV,configured", "'temp=hot' is not a condition"),
    ("slew,tt sample 2,", "slew,tt sample two,", "'sample' is not a condition"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "the header"),
])
def test_a_garbled_line_fails(project, old, new, message):
    text = project.read_text()
    assert old in text
    project.write_text(text.replace(old, new))
    with pytest.raises(SystemExit, match=message):
        section()


def test_the_command_fails_with_a_message(project):
    project.unlink()
    document = project.parents[4] / "datasheet.md"
    document.write_text(f"{ec_table.BEGIN}\n{ec_table.END}\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ec_table.py"), str(document), "run",
                           "ec_case.toml", "electrical.toml"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv is missing" in done.stderr
    assert document.read_text() == f"{ec_table.BEGIN}\n{ec_table.END}\n"


def test_the_datasheet_mapping_covers_every_configured_row(monkeypatch):
    monkeypatch.chdir(ROOT)
    _, specs, _ = ec_table.load(pathlib.Path("signoff/vistaglimiter.toml"))
    names = ec_table.mapping(ROOT / "doc" / "electrical.toml")
    assert specs and [spec["name"] for spec in specs if spec["name"] not in names] == []
    text = (ROOT / "doc" / "datasheet.md").read_text()
    assert text.index(ec_table.BEGIN) < text.index(ec_table.END) < text.index("<!-- results:")
