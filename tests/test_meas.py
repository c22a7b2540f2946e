"""Tests of benches/gotref_meas.py: each signal has a known answer."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gotref_meas as gm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
TEMPS = np.arange(-40.0, 126.0, 5.0)


# read_wrdata

def test_wrdata_columns():
    cols = gm.read_wrdata(CASES / "two_vectors.txt", ncols=4)
    assert len(cols) == 4
    assert cols[1].tolist() == [1.0, 1.1, 1.2]
    assert cols[3].tolist() == [0.5, 0.4, 0.3]


def test_wrdata_vectors():
    x, v1, v2 = gm.read_wrdata_vectors(CASES / "two_vectors.txt", 2)
    assert x.tolist() == [0.0, 5e-10, 1e-9]
    assert v1.tolist() == [1.0, 1.1, 1.2]
    assert v2.tolist() == [0.5, 0.4, 0.3]


@pytest.mark.parametrize("name", ["ragged.txt", "non_numeric.txt", "nan.txt",
                                  "empty.txt", "no_such_file.txt"])
def test_wrdata_bad_files(name):
    with pytest.raises(gm.BadDataError):
        gm.read_wrdata(CASES / name)


def test_wrdata_wrong_ncols():
    with pytest.raises(gm.BadDataError):
        gm.read_wrdata(CASES / "two_vectors.txt", ncols=2)


def test_wrdata_x_columns_differ():
    with pytest.raises(gm.BadDataError):
        gm.read_wrdata_vectors(CASES / "x_mismatch.txt", 2)


# read_prints

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(b) = 5.000000e-01
vtap5 = 3.512e-01
vout                =  3.512000e-01
vavg                =  4.010000e-01 from=  0.000000e+00 to=  5.000000e-06
 meas op x find v(zz) failed!
"""


def test_prints_values():
    p = gm.read_prints(LOG)
    assert p == {"v(b)": 0.5, "vtap5": 0.3512, "vout": 0.3512, "vavg": 0.401}
    assert gm.require(p, ["vout", "vavg"]) == {"vout": 0.3512, "vavg": 0.401}


def test_prints_missing_name():
    with pytest.raises(gm.BadDataError, match="x"):
        gm.require(gm.read_prints(LOG), ["vout", "x"])


def test_prints_nan_and_conflict():
    with pytest.raises(gm.BadDataError):
        gm.read_prints("vout = nan\n")
    with pytest.raises(gm.BadDataError):
        gm.read_prints("vout = 0.40\nvout = 0.41\n")


# best_code

STEP = 0.002


def test_best_code_exact_tap():
    taps = 0.380 + STEP * np.arange(32)
    assert gm.best_code(taps) == 10


def test_best_code_nearer_from_below():
    taps = 0.3794 + STEP * np.arange(32)  # tap 10 = 0.3994, tap 11 = 0.4014
    assert gm.best_code(taps) == 10


def test_best_code_nearer_from_above():
    taps = 0.3806 + STEP * np.arange(32)  # tap 9 = 0.3986, tap 10 = 0.4006
    assert gm.best_code(taps) == 10


def test_best_code_other_target():
    taps = 0.380 + STEP * np.arange(32)
    assert gm.best_code(taps, target_v=0.4213) == 21  # 0.422 is 0.7 mV away


def test_best_code_tie_takes_lower():
    taps = 0.380 + STEP * np.arange(32)
    assert gm.best_code(taps, target_v=0.401) == 10
    # decimal rounding puts 0.456 5e-17 V nearer to tap 22 (0.458) than to tap 21
    taps = 0.370 + 0.004 * np.arange(32)
    assert gm.best_code(taps, target_v=0.456) == 21
    # exact binary tie
    taps = 0.375 + 2.0**-7 * np.arange(32)
    assert gm.best_code(taps, target_v=0.375 + 10.5 * 2.0**-7) == 10


@pytest.mark.parametrize("taps", [
    np.zeros(32),                         # dead reference
    1e-12 * np.arange(32),                # dead reference, noise-level steps
    0.380 + STEP * np.arange(31),         # wrong length
    0.380 + STEP * np.arange(33),
    (0.380 + STEP * np.arange(32))[::-1],  # decreasing
    np.where(np.arange(32) == 7, np.nan, 0.380 + STEP * np.arange(32)),
    np.where(np.arange(32) == 7, 0.5, 0.380 + STEP * np.arange(32)),
])
def test_best_code_bad(taps):
    with pytest.raises(gm.BadDataError):
        gm.best_code(taps)


# err_pct

def test_err_pct():
    assert gm.err_pct(0.401) == pytest.approx(0.25, rel=1e-9)
    assert gm.err_pct(0.398) == pytest.approx(0.5, rel=1e-9)
    assert gm.err_pct(0.4) == 0.0


@pytest.mark.parametrize("v", [math.nan, math.inf, "abc", None])
def test_err_pct_bad(v):
    with pytest.raises(gm.BadDataError):
        gm.err_pct(v)


# box_tc_ppm

def test_box_tc_linear():
    tc = 50e-6
    v = 0.4 * (1 + tc * (TEMPS - 27.0))
    mean = 0.4 * (1 + tc * (42.5 - 27.0))  # mean of T over -40..125 is 42.5
    assert gm.box_tc_ppm(TEMPS, v) == pytest.approx(0.4 * tc * 165.0 / (mean * 165.0) * 1e6,
                                                    rel=1e-9)
    assert gm.box_tc_ppm(TEMPS, v[::-1]) == pytest.approx(gm.box_tc_ppm(TEMPS, v), rel=1e-12)


def test_box_tc_s_curve():
    # x^3 - 3 c^2 x with c = 60 around 40 degC: maximum +2c^3 at -20 degC and
    # minimum -2c^3 at 100 degC, both inside the range and beyond the ends.
    x = TEMPS - 40.0
    f = x**3 - 3 * 60.0**2 * x
    assert f.max() == 2 * 60.0**3 and f.min() == -2 * 60.0**3
    k = 1e-10
    v = 0.4 + k * f
    assert gm.box_tc_ppm(TEMPS, v) == pytest.approx(4 * 60.0**3 * k / (0.4 * 165.0) * 1e6,
                                                    rel=1e-4)


@pytest.mark.parametrize("temps, v", [
    ([0.0, 50.0], [0.4, 0.401]),                   # too few points
    (TEMPS, np.full(TEMPS.size - 1, 0.4)),         # unequal lengths
    ([0.0, 50.0, 25.0], [0.4, 0.401, 0.402]),      # unsorted
    ([0.0, 25.0, 25.0], [0.4, 0.401, 0.402]),      # repeated
    ([0.0, 25.0, 50.0], [0.4, math.nan, 0.402]),   # nan
    (TEMPS, np.zeros(TEMPS.size)),                 # dead reference
    (TEMPS, np.full(TEMPS.size, -0.4)),
])
def test_box_tc_bad(temps, v):
    with pytest.raises(gm.BadDataError):
        gm.box_tc_ppm(temps, v)


# check_sweep

def test_check_sweep_ok():
    assert gm.check_sweep(TEMPS + 1e-9).size == 34
    assert gm.check_sweep([0.0, 10.0, 20.0], start=0, stop=20, step=10).tolist() == [0, 10, 20]


@pytest.mark.parametrize("temps", [
    TEMPS[:-1],                                    # missing last
    np.delete(TEMPS, 5),                           # missing inside
    np.append(TEMPS, 130.0),                       # extra
    np.where(TEMPS == 25.0, 25.001, TEMPS),        # off by 1 m degC
    TEMPS[::-1],                                   # reversed
    np.where(TEMPS == 25.0, np.nan, TEMPS),
])
def test_check_sweep_bad(temps):
    with pytest.raises(gm.BadDataError):
        gm.check_sweep(temps)


# settle_time

def test_settle_exponential_rise():
    tau, t0 = 2e-6, 1e-6
    t = np.linspace(0, 30e-6, 30001)
    v = np.where(t < t0, 0.0, 0.4 * (1 - np.exp(-(t - t0) / tau)))
    assert gm.settle_time(t, v, t0, 0.4) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_exponential_fall():
    tau, t0 = 1e-6, 2e-6
    t = np.linspace(0, 20e-6, 20001)
    v = np.where(t < t0, 1.0, 0.4 + 0.6 * np.exp(-(t - t0) / tau))
    # band is 1 % of 0.4 V = 4 mV: 0.6 exp(-x/tau) = 0.004
    assert gm.settle_time(t, v, t0, 0.4) == pytest.approx(tau * math.log(150), rel=0.01)


def test_settle_ringing_reenters():
    # enters the 10 mV band at 0.99, leaves at 1.2, comes back at 2.8
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 1.0, 1.05, 1.0, 1.0, 1.0]
    assert gm.settle_time(t, v, 0.0, 1.0) == pytest.approx(2.8, rel=1e-12)
    assert gm.settle_time(t, v, 0.5, 1.0) == pytest.approx(2.3, rel=1e-12)


def test_settle_already_in_band():
    t = np.linspace(0, 1, 11)
    v = 0.4 + 0.001 * np.sin(7 * t)
    assert gm.settle_time(t, v, 0.3, 0.4) == 0.0


def test_settle_min_hold():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.0, 0.0, 1.0]
    assert gm.settle_time(t, v, 0.0, 1.0) == pytest.approx(2.99, rel=1e-12)
    with pytest.raises(gm.NoEventError):
        gm.settle_time(t, v, 0.0, 1.0, min_hold=0.1)


def test_settle_bad():
    t = np.linspace(0, 1, 11)
    ramp = t * 0.4
    with pytest.raises(gm.NoEventError):
        gm.settle_time(t, ramp * 0.5, 0.0, 0.4)       # never gets there
    with pytest.raises(gm.NoEventError):
        gm.settle_time(t, 0.4 + 0.1 * np.cos(40 * t), 0.0, 0.4)  # keeps leaving
    with pytest.raises(gm.BadDataError):
        gm.settle_time(t, ramp, 1.5, 0.4)             # record ends before t0
    with pytest.raises(gm.BadDataError):
        gm.settle_time(t[::-1], ramp, 0.0, 0.4)       # time not increasing
    with pytest.raises(gm.BadDataError):
        gm.settle_time(t, ramp, 0.0, 0.0)             # final ~0
    with pytest.raises(gm.BadDataError):
        gm.settle_time(t, ramp[:-1], 0.0, 0.4)        # length
    with pytest.raises(gm.BadDataError):
        gm.settle_time(t, np.where(t == 0.5, np.nan, ramp), 0.0, 0.4)


# crossing_time

def test_crossing_ramp():
    t = np.linspace(0, 1e-3, 11)
    v = 1.8 * t / 1e-3
    assert gm.crossing_time(t, v, 0.9) == pytest.approx(0.5e-3, rel=1e-12)
    assert gm.crossing_time(t, v, 0.45) == pytest.approx(0.25e-3, rel=1e-12)
    with pytest.raises(gm.NoEventError):
        gm.crossing_time(t, v, 0.9, rising=False)
    with pytest.raises(gm.NoEventError):
        gm.crossing_time(t, v, 2.0)


def test_crossing_triangle_edges():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 1.8, 0.0]
    assert gm.crossing_time(t, v, 0.9, rising=True) == pytest.approx(0.5)
    assert gm.crossing_time(t, v, 0.9, rising=False) == pytest.approx(1.5)


def test_crossing_first_of_several():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert gm.crossing_time(t, v, 0.25) == pytest.approx(0.25)
    assert gm.crossing_time(t, v, 0.25, rising=False) == pytest.approx(1.75)


def test_crossing_bad():
    with pytest.raises(gm.BadDataError):
        gm.crossing_time([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(gm.BadDataError):
        gm.crossing_time([0.0, 1.0], [0.0, math.nan], 0.5)
    with pytest.raises(gm.BadDataError):
        gm.crossing_time([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# within

def test_within():
    assert gm.within(0.4029, 0.4, 0.75)      # +0.725 %
    assert gm.within(0.3971, 0.4, 0.75)      # -0.725 %
    assert not gm.within(0.4031, 0.4, 0.75)  # +0.775 %
    assert not gm.within(0.3969, 0.4, 0.75)  # -0.775 %
    assert gm.require_within(0.4029, 0.4, 0.75, "final vref") == 0.4029
    with pytest.raises(gm.SpecError, match="final vref"):
        gm.require_within(0.3969, 0.4, 0.75, "final vref")
    with pytest.raises(gm.SpecError):
        gm.require_within(0.0, 0.4, 0.75, "final vref")


def test_within_bad():
    with pytest.raises(gm.BadDataError):
        gm.within(math.nan, 0.4, 0.75)
    with pytest.raises(gm.BadDataError):
        gm.within(0.4, 0.0, 0.75)
    with pytest.raises(gm.BadDataError):
        gm.require_within(0.4, 0.4, -1.0, "final vref")


# ngspice

def test_check_log():
    gm.check_log("Note: Transient op finished successfully\nvout = 0.4\n")
    gm.check_log("Warning: singular matrix:  check node c\nNote: gmin stepping completed\n")
    # the warning printed into a model's debug line (interleaved output streams)
    gm.check_log("OSDI(debug) n.x1.xWarning: singular matrix:  check node x1.n3\n"
                 "Note: Source stepping completed\n")
    for line in ["Error on line 3 or its substitute:",
                 "binary file error: short read",
                 "singular matrix:  check node c",
                 "OSDI(debug) n.x1: singular matrix:  check node x1.n3",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "doanalyses: timestep too small",
                 "run simulation(s) aborted",
                 "Warning: 'r1 a' is not a valid resistor instance line, ignored!"]:
        with pytest.raises(gm.SimError):
            gm.check_log("vout = 0.4\n" + line + "\n")


def test_run_ngspice_divider(tmp_path):
    shutil.copy(CASES / "divider.cir", tmp_path)
    log = tmp_path / "divider.log"
    text = gm.run_ngspice("divider.cir", tmp_path, log)
    assert log.read_text() == text
    assert gm.require(gm.read_prints(text), ["v(b)"])["v(b)"] == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(gm.BadDataError):
        gm.run_ngspice("no_such.cir", tmp_path, log)


def test_copy_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(gm.BadDataError):
        gm.copy_spiceinit(tmp_path)
    src = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    src.mkdir(parents=True)
    (src / ".spiceinit").write_text("* init\n")
    dest = tmp_path / "run"
    dest.mkdir()
    assert gm.copy_spiceinit(dest).read_text() == "* init\n"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(gm.BadDataError):
        gm.copy_spiceinit(dest)


# reach_room: taps (344 + 4 k)/400 of tap 14, as the string gives them

def string_taps(v14):
    return v14 * (344 + 4 * np.arange(32)) / 400


def test_reach_room_known():
    foot, top = gm.reach_room(string_taps(0.400), 14)
    assert foot * 1e3 == pytest.approx(400 - 397 * 400 / 468, abs=1e-9)   # 60.684 mV
    assert top * 1e3 == pytest.approx(403 * 400 / 344 - 400, abs=1e-9)    # 68.605 mV


def test_reach_room_outside_is_negative():
    foot, top = gm.reach_room(string_taps(0.3326), 14)   # below code 31's reach
    assert foot * 1e3 == pytest.approx(332.6 - 339.316, abs=1e-3)
    assert top > 0
    foot, top = gm.reach_room(string_taps(0.4725), 14)   # above code 0's
    assert top * 1e3 == pytest.approx(468.605 - 472.5, abs=1e-3)
    assert foot > 0


def test_reach_room_tolerance_and_nominal():
    foot, top = gm.reach_room(string_taps(0.400), 14, tol_pct=1.5)
    assert foot * 1e3 == pytest.approx(400 - 394 * 400 / 468, abs=1e-9)
    assert top * 1e3 == pytest.approx(406 * 400 / 344 - 400, abs=1e-9)
    # the room is the nominal tap's, not tap 13's
    foot13, _ = gm.reach_room(string_taps(0.400), 13)
    assert foot13 * 1e3 == pytest.approx(396 - 397 * 396 / 468, abs=1e-9)


@pytest.mark.parametrize("taps,nominal", [
    (np.zeros(32), 14),
    (string_taps(0.4)[::-1], 14),
    (string_taps(0.4)[:31], 14),
    (np.where(np.arange(32) == 3, np.nan, string_taps(0.4)), 14),
    (string_taps(0.4), 32),
    (string_taps(0.4), -1),
    (string_taps(0.4), 14.0),
    (string_taps(0.4) - 0.36, 14),   # tap 0 below zero
])
def test_reach_room_bad(taps, nominal):
    with pytest.raises(gm.BadDataError):
        gm.reach_room(taps, nominal)
