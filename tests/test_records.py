"""Tests of the model's record benches: vgl_watch in Icarus, and model/records.py's reading."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import records  # noqa: E402

IV = """iv isrc_ma=1.500000 ishunt_ma=0.000000004 vrect_v=2.999224 ilim_na=387.8 ripple_mv=0.0 drift_mv=0.0
iv isrc_ma=6.500000 ishunt_ma=4.999652730 vrect_v=3.061000 ilim_na=5000040.6 ripple_mv=0.0 drift_mv=0.0
miss window at 5.00 mA
highest_v = 3.061000
lowest_v = 2.999224
failures = 1
/x/model/tb_records.sv:212: $finish called at 65000000000 (1ps)
"""

BURST = """gap 0 t_us=2000.000 frame=1 vlow_v=0.004743 vhigh_v=10.615657 qshare=0.930135
gap 1 t_us=2016.250 frame=0 vlow_v=2.636733 vhigh_v=12.986282 qshare=0.000199
frame_end t_us=2755.313 vrect_v=2.999919
gaps = 2
frames = 1
activity_ms = 0.755
over_misses = 2
settle_misses = 0
highest_v = 12.986282
lowest_v = 0.004743
failures = 2
"""


def test_parse_iv_known():
    got = records.parse(IV, "iv")
    assert [p["vrect_v"] for p in got["points"]] == [2.999224, 3.061]
    assert got["points"][1]["ishunt_ma"] == pytest.approx(4.99965273)
    assert got["summary"] == {"highest_v": 3.061, "lowest_v": 2.999224, "failures": 1}


def test_parse_burst_and_worst_share_both_orders():
    got = records.parse(BURST, "burst")
    assert records.worst_share(got["gaps"]) == pytest.approx(0.930135)
    assert records.worst_share(list(reversed(got["gaps"]))) == pytest.approx(0.930135)
    assert got["frames"][0]["vrect_v"] == pytest.approx(2.999919)


@pytest.mark.parametrize("text", [
    IV.replace("vrect_v=3.061000", "vrect_v=3.06x"),            # a garbled number
    IV.replace("failures = 1\n", ""),                            # no failure count
    IV.replace("miss window at 5.00 mA\n", ""),                  # a count without its miss
    IV + "Error: something\n",                                   # a line the bench never prints
    "",
])
def test_parse_garbled_or_missing_fails(text):
    with pytest.raises(records.Failed):
        records.parse(text, "iv")


def test_parse_burst_short_of_gaps_fails():
    with pytest.raises(records.Failed):
        records.parse(BURST.replace("gaps = 2", "gaps = 3"), "burst")
    with pytest.raises(records.Failed):
        records.worst_share([])


def test_watch_both_orders(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "w.vvp"), os.path.join(ROOT, "model", "vgl_watch.sv"),
                    os.path.join(HERE, "cases", "watch_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "w.vvp")], capture_output=True, text=True, check=True).stdout
    assert "a hi=3.000 lo=-0.250 n=4" in out
    assert "b hi=3.000 lo=-0.250 n=4" in out
    assert "c hi=0.700 lo=0.700 n=1" in out


def test_tables_round_trip_the_committed_records(tmp_path):
    """write_tables gives back doc/records' CSV files from the values that they hold."""
    folder = os.path.join(ROOT, "doc", "records")
    rows = lambda name: [line.split(",") for line in open(os.path.join(folder, name)).read().split("\n")[2:] if line]
    results = {}
    for c, r, *v in rows("iv.csv"):
        results.setdefault((c, int(r), "iv", 0, 0), {"points": []})["points"].append(
            dict(zip(("isrc_ma", "ishunt_ma", "vrect_v"), map(float, v))))
    for c, r, *v in rows("iq.csv"):
        results.setdefault((c, int(r), "iq", 0, 0), {"points": []})["points"].append(
            dict(zip(("vrect_v", "iq_na"), map(float, v))))
    names = ("activity_ms", "frames", "gaps", "highest_v", "lowest_v", "qshare", "over_misses", "settle_misses",
             "failures")
    for c, r, tari, level, *v in rows("bursts.csv"):
        m = dict(zip(names, map(float, v)))
        results[(c, int(r), "burst", float(tari), float(level))] = {"summary": m, "gaps": [{"qshare": m["qshare"]}]}
    records.write_tables(str(tmp_path), results)
    for name in ("iv.csv", "iq.csv", "bursts.csv"):
        assert (tmp_path / name).read_text() == open(os.path.join(folder, name)).read()
