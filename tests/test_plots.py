"""Tests of the plot generator's readers (tools/plots.py): what they refuse, without drawing."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402

LOOP = plots.RUNS[0]
SAID = """$ signoff sim ...
loop ff ishunt=0.001 range=0.0 temp=70.0: vr1=2.4999, pm_deg=79.547, fc_hz=11577
row phase_margin, met: 79.547 deg (at least 45) at ff ishunt=0.001 range=0.0 temp=70.0
Not a sign-off. Configured netlists; runs in build/plots/loop/spec
"""


def test_the_point_and_netlists_as_signoff_printed():
    assert plots.signoff_said(SAID, LOOP) == ("loop ff ishunt=0.001 range=0.0 temp=70.0", "extracted")
    schematic = SAID.replace("Configured netlists", "Schematic of vgl_amp")
    assert plots.signoff_said(schematic, LOOP)[1] == "schematic of vgl_amp"


@pytest.mark.parametrize("old, new", [
    ("vr1=2.4999, pm_deg=79.547, fc_hz=11577", "ngspice: Error on line 3; see build/plots/loop/run.log"),
    ("range=0.0", "range=1.0"),
    ("loop ff", "loop ss"),
    (" ishunt=0.001", ""),
    ("Not a sign-off. Configured netlists;", ""),
    ("Configured netlists", "Some netlists"),
])
def test_a_failed_or_other_run_is_refused(old, new):
    with pytest.raises(plots.Unreadable):
        plots.signoff_said(SAID.replace(old, new), LOOP)


def test_a_sample_run_needs_its_mismatch_line():
    run = plots.RUNS[3]
    plain = "vlim tt range=1.0 temp=27.0: err_mv=-0.065\nNot a sign-off. Configured netlists; runs\n"
    with pytest.raises(plots.Unreadable):
        plots.signoff_said(plain, run)
    both = plain + "vlim tt range=1.0 temp=27.0 mismatch: err_mv=-9.183..15.618(sigma 4.75)\n"
    assert plots.signoff_said(both, run)[0] == "vlim tt range=1.0 temp=27.0 mismatch"


def test_logged_takes_the_last_value_and_refuses_sentinels(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vmax_v              =  3.153933e+00 at=  2.4e-04\nerr_mv = -0.5\nerr_mv = 2.5\n")
    assert plots.logged(log, "vmax_v") == pytest.approx(3.153933)
    assert plots.logged(log, "err_mv") == 2.5
    with pytest.raises(plots.Unreadable):
        plots.logged(log, "t_start_us")
    log.write_text("err_mv = 1e6\n")
    with pytest.raises(plots.Unreadable):
        plots.logged(log, "err_mv")
    with pytest.raises(plots.Unreadable):
        plots.logged(tmp_path / "none.log", "err_mv")


def test_samples_must_be_all_there(tmp_path):
    run = plots.RUNS[3]
    for seed in range(1, 31):
        folder = tmp_path / "spec" / "vlim" / f"tt_range_1.0_temp_27.0_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"err_mv = {seed - 15}\n")
    values = plots.sample_values(tmp_path, run, "err_mv")
    assert values[1] == -14 and values[30] == 15 and len(values) == 30
    (folder / "run.log").write_text("err_mv = 1e6\n")
    with pytest.raises(plots.Unreadable):
        plots.sample_values(tmp_path, run, "err_mv")
    folder.rename(tmp_path / "spec" / "vlim" / "moved")
    with pytest.raises(plots.Unreadable):
        plots.sample_values(tmp_path, run, "err_mv")


def test_wave_header_and_rows_are_checked(tmp_path):
    wave = tmp_path / "w.txt"
    rows = "".join(f" {k * 1e-6:e} {k / 10:e} {k * 1e-6:e}\n" for k in range(20))
    wave.write_text(" time v(vrect) i(vsense)\n" + rows)
    got = plots.read_wave(wave, ["v(vrect)", "i(vsense)"])
    assert got["v(vrect)"][3] == pytest.approx(0.3) and got["i(vsense)"][3] == pytest.approx(3e-6)
    wave.write_text(" time i(vsense) v(vrect)\n" + rows)
    with pytest.raises(plots.Unreadable):
        plots.read_wave(wave, ["v(vrect)", "i(vsense)"])
    wave.write_text(" time v(vrect) i(vsense)\n" + rows + " 1e-3 nan 0\n")
    with pytest.raises(plots.Unreadable):
        plots.read_wave(wave, ["v(vrect)", "i(vsense)"])


def write_iq(root, skip=None, header="corner,range,vrect_v,iq_na"):
    (root / "doc" / "records").mkdir(parents=True, exist_ok=True)
    rows = [header] + [f"{corner},{level},{volts},{100 + volts}" for corner in plots.CORNERS for level in (0, 1)
                       for volts in (2.0, 1.5, 3.0) if (corner, level) != skip]
    (root / "doc" / "records" / "iq.csv").write_text("\n".join(rows) + "\n")


def test_records_are_read_sorted_and_checked(tmp_path):
    record = plots.RECORDS[1]
    write_iq(tmp_path)
    data = plots.read_record(record, tmp_path)
    assert list(data["ss", 1]["vrect_v"]) == [1.5, 2.0, 3.0]
    assert list(data["ss", 1]["iq_na"]) == [101.5, 102.0, 103.0]
    for garble in ({"skip": ("ff", 1)}, {"header": "corner,range,iq_na,vrect_v"}):
        write_iq(tmp_path, **garble)
        with pytest.raises(plots.Unreadable):
            plots.read_record(record, tmp_path)
    write_iq(tmp_path)
    with open(tmp_path / "doc" / "records" / "iq.csv", "a") as out:
        out.write("tt,0,2.5,lots\n")
    with pytest.raises(plots.Unreadable):
        plots.read_record(record, tmp_path)


def test_a_missing_record_stops_the_script_and_names_the_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    assert plots.main(["iv", "iq"]) == 1
    assert "doc/records/iv.csv" in capsys.readouterr().err
    write_iq(tmp_path)
    (tmp_path / "doc" / "records" / "iv.csv").write_text("corner,range,isrc_ma,ishunt_ma,vrect_v\n")
    assert plots.main(["iq", "iv"]) == 1
    assert "fewer than two rows" in capsys.readouterr().err
