"""Tests of the loop bench's phase-margin extraction (bench/loopgain.py) on loops with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loopgain  # noqa: E402

FREQ = np.logspace(0, 7, 141)


def second_order(gain, f1, f2):
    s = 2j * math.pi * FREQ
    return gain / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def exact_pm(gain, f1, f2):
    """The phase margin of gain/((1+s/w1)(1+s/w2)), from |T| = 1 solved in closed form."""
    # |T|^2 = 1: (1 + x/f1^2)(1 + x/f2^2) = gain^2 with x = f^2, a quadratic in x
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), fc


@pytest.mark.parametrize("f2", [2e3, 1e4, 5e4])
def test_second_order_known_answer(f2):
    pm, fc = loopgain.phase_margin(FREQ, second_order(1000, 10, f2))
    want, want_fc = exact_pm(1000, 10, f2)
    assert abs(pm - want) < 0.5
    assert abs(fc / want_fc - 1) < 0.02


def test_second_pole_at_half_gives_another_margin():
    # moving the second pole by a factor of 2 moves the margin by far more than the tolerance
    near, _ = loopgain.phase_margin(FREQ, second_order(1000, 10, 1e4))
    far, _ = loopgain.phase_margin(FREQ, second_order(1000, 10, 2e4))
    assert far - near > 5


def test_positive_feedback_is_refused():
    with pytest.raises(loopgain.Unreadable):
        loopgain.phase_margin(FREQ, -second_order(1000, 10, 1e4))


def test_no_crossover_is_refused():
    with pytest.raises(loopgain.Unreadable):
        loopgain.phase_margin(FREQ, second_order(0.5, 10, 1e4))
    with pytest.raises(loopgain.Unreadable):
        loopgain.phase_margin(FREQ[:60], second_order(1e6, 1e3, 1e6)[:60])


def test_tian_combination_matches_the_loaded_loop():
    # driver: Thevenin source -G v_y behind Zo; load ZL; the true loop gain is G ZL/(Zo + ZL)
    s = 2j * math.pi * FREQ
    g = 300 / (1 + s / (2 * math.pi * 50))
    zo = 1e5 / (1 + s * 1e5 * 1e-12)
    zl = 1 / (s * 2e-12) + 1e3
    r = zo / zl
    tv, ti = g + r, (1 + g) / r
    assert np.allclose(loopgain.tian(tv, ti), g * zl / (zo + zl), rtol=1e-9)


def two_crossings(first_worse):
    """|T| crosses 0 dB downward twice (down, up again, down), with phases chosen per crossing."""
    freq = np.array([1.0, 10, 100, 1e3, 1e4, 1e5])
    mag_db = np.array([40, 10, -5, 5, 10, -20])
    first, second = (-150, -120) if first_worse else (-120, -150)
    phase = np.array([0, first, first, second, second, second])
    return freq, 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_crossing_is_taken_in_either_order(first_worse):
    pm, _ = loopgain.phase_margin(*two_crossings(first_worse))
    assert abs(pm - 30) < 1e-6


def write_run(folder, target=1e-3, ish_tran=1e-3, ish_op=1e-3, vop=3.0, drift=2e-6, header=None, loop=None):
    loop = second_order(1000, 10, 1e4) if loop is None else loop
    # a driver of zero output impedance into a gate: Tv = T and Ti is huge; give v(y) = 1
    vx, vy = -loop, np.ones_like(loop)
    ii = np.full_like(loop, 1 - 1e-9)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(f"ish_target = {target}\nish_tran = {ish_tran}\nvrect_tran = 3.0\n")
        if drift is not None:
            log.write(f"ish_drift = {drift}\n")
    with open(os.path.join(folder, "ac.log"), "w") as log:
        log.write(f"ish_op = {ish_op}\nvrect_op = {vop}\n")
    with open(os.path.join(folder, "loop_v.txt"), "w") as out:
        out.write(header or " frequency v(x) v(x) v(y) v(y)\n")
        for f, a, b in zip(FREQ, vx, vy):
            out.write(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}\n")
    with open(os.path.join(folder, "loop_i.txt"), "w") as out:
        out.write(" frequency i(vinj) i(vinj)\n")
        for f, a in zip(FREQ, ii):
            out.write(f" {f:.8e} {a.real:.12e} {a.imag:.8e}\n")


def test_figures_from_files(tmp_path):
    write_run(tmp_path)
    pm, _ = loopgain.figures(str(tmp_path))
    assert abs(pm - exact_pm(1000, 10, 1e4)[0]) < 0.5


@pytest.mark.parametrize("field", ["ish_tran", "ish_op"])
def test_wrong_shunt_current_gives_no_figure(tmp_path, field):
    write_run(tmp_path, **{field: 1.2e-3})
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))


@pytest.mark.parametrize("drift", [1.2e-5, -1.2e-5])
def test_drifting_transient_gives_no_figure(tmp_path, drift):
    # 1.2% of 1 mA over the window in either direction; 0.8% passes
    write_run(tmp_path, drift=drift)
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))
    write_run(tmp_path, drift=drift * 2 / 3)
    assert abs(loopgain.figures(str(tmp_path))[0] - exact_pm(1000, 10, 1e4)[0]) < 0.5


def test_drift_is_judged_against_the_target(tmp_path):
    # 0.5 uA is 0.05% of 1 mA but 5% of 10 uA
    write_run(tmp_path, target=1e-5, ish_tran=1e-5, ish_op=1e-5, drift=5e-7)
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))
    write_run(tmp_path, drift=5e-7)
    loopgain.figures(str(tmp_path))


def test_missing_or_garbled_drift_gives_no_figure(tmp_path):
    write_run(tmp_path, drift=None)
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))
    write_run(tmp_path, drift=None)
    with open(tmp_path / "run.log", "a") as log:
        log.write("ish_drift = nan\n")
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))


def test_unsettled_operating_point_gives_no_figure(tmp_path):
    write_run(tmp_path, vop=3.02)
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))


def test_garbled_and_missing_inputs_fail(tmp_path, capsys):
    write_run(tmp_path, header=" frequency v(y) v(y) v(x) v(x)\n")
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))
    with open(tmp_path / "loop_i.txt", "a") as out:
        out.write(" 2e7 nonsense 0\n")
    write_run(tmp_path)
    with open(tmp_path / "loop_i.txt", "a") as out:
        out.write(" 2e7 nonsense 0\n")
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))
    os.remove(tmp_path / "loop_v.txt")
    with pytest.raises(loopgain.Unreadable):
        loopgain.figures(str(tmp_path))
    # the command itself then prints the failing sentinel, never a margin
    assert loopgain.main(["loopgain.py", str(tmp_path)]) == 0
    assert "pm_deg = -1e+06" in capsys.readouterr().out


DECK = """loop deck
Isrc 0 vr dc {isrc}
.param isrc=1e-3
.control
tran 1u 1m
wrnodev nodes.ic
.endc
.end
"""
NODES = "* Intermediate Transient Solution\n" + "".join(f".ic v(xdut.n{k}) = {0.1 * k}\n" for k in range(12))


def test_ac_deck_takes_the_settled_state():
    text = loopgain.ac_deck(DECK, NODES, 2.5e-3)
    assert ".nodeset v(xdut.n3)=0.30000000000000004" in text or ".nodeset v(xdut.n3)=0.3" in text
    assert text.count(".control") == 1 and "tran 1u 1m" not in text and "ac dec" in text
    # the settled source level comes after the deck's own default, so it wins
    assert text.index(".param isrc=0.0025") > text.index(".param isrc=1e-3")
    assert text.rstrip().endswith(".end")


def test_ac_deck_refuses_garbled_inputs():
    with pytest.raises(loopgain.Unreadable):
        loopgain.ac_deck(DECK, NODES.split("\n", 5)[0], 1e-3)
    with pytest.raises(loopgain.Unreadable):
        loopgain.ac_deck(DECK.replace(".control", "*"), NODES, 1e-3)
    with pytest.raises(loopgain.Unreadable):
        loopgain.run_ac("/nonexistent-folder")
