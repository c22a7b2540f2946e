"""Tests of the readers of benches/plots.py (make plots): each on a curve with a known
answer, written as the bench writes it, and on missing, garbled, off-grid or foreign
input, which must fail. matplotlib is not needed: only the readers are run."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gotref_meas as gm  # noqa: E402
import plots  # noqa: E402
import startup as su  # noqa: E402


def wrdata(path, x, *ys):
    """A file as ngspice's wrdata writes it: an x, y pair per vector."""
    with open(path, "w") as f:
        for k in range(len(x)):
            f.write(" ".join(f" {x[k]:.10e}  {y[k]:.10e}" for y in ys) + " \n")


# conditions


def test_conditions_known_and_repeated(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at slow\n.temp -40\n.param vdd=0.9\n.include cells.spice\n"
                    ".param vdd=0.9\n.param signoff_spare0=0\n")
    assert plots.conditions(deck) == (0.9, -40.0)


def test_conditions_fail(tmp_path):
    deck = tmp_path / "run.sp"
    with pytest.raises(gm.BadDataError):
        plots.conditions(deck)                                  # missing
    deck.write_text(".temp 27\n.param vdd=1.0\n.param vdd=1.32\n")
    with pytest.raises(gm.BadDataError):
        plots.conditions(deck)                                  # two supplies
    deck.write_text(".param vdd=1.0\n")
    with pytest.raises(gm.BadDataError):
        plots.conditions(deck)                                  # no temperature
    deck.write_text(".temp hot\n.param vdd=1.0\n")
    with pytest.raises(gm.BadDataError):
        plots.conditions(deck)                                  # garbled


# line


def line_run(tmp_path, vref, printed=None):
    run = tmp_path / "line"
    run.mkdir(exist_ok=True)
    vdd = plots.LINE_SUPPLY
    wrdata(run / "line_curve.txt", vdd, vref)
    v0, v1 = (vref[0], vref[-1]) if printed is None else printed
    line = abs(v1 - v0) / np.mean(vref) / 0.42 * 100
    (run / "run.log").write_text(f"Doing analysis\nvref_0v9_mv = {v0 * 1e3:.6g}\n"
                                 f"vref_1v32_mv = {v1 * 1e3:.6g}\nline_pct_per_v = {line:.6g}\n")
    return run


def test_line_known_answer(tmp_path):
    # 1 mV per volt about 400 mV: 0.42 mV over the sweep, 0.25 %/V
    vref = 0.400 + 1e-3 * (plots.LINE_SUPPLY - 1.11)
    vdd, v, line = plots.read_line(line_run(tmp_path, vref))
    assert vdd.size == 43 and vdd[0] == pytest.approx(0.9) and vdd[-1] == pytest.approx(1.32)
    assert v[-1] - v[0] == pytest.approx(0.42e-3, rel=1e-6)
    assert line == pytest.approx(0.25, rel=1e-4)


def test_line_foreign_or_garbled_fails(tmp_path):
    vref = 0.400 + 1e-3 * (plots.LINE_SUPPLY - 1.11)
    # the printed end points are not this curve's (swapped ends): a stale file
    with pytest.raises(gm.BadDataError):
        plots.read_line(line_run(tmp_path, vref, printed=(vref[-1], vref[0])))
    run = line_run(tmp_path, vref)
    # no figures printed (the core was not running): no plot
    (run / "run.log").write_text("line: core not running over the sweep\n")
    with pytest.raises(gm.BadDataError):
        plots.read_line(run)
    # another supply grid (0.9 to 1.32 V in 0.02 V steps)
    run = line_run(tmp_path, vref)
    wrdata(run / "line_curve.txt", plots.LINE_SUPPLY[::2], vref[::2])
    with pytest.raises(gm.BadDataError):
        plots.read_line(run)
    # a garbled token, and an empty file
    (run / "line_curve.txt").write_text(" 9.0e-01 3.97e-01\n 9.1e-01 nan\n")
    with pytest.raises(gm.BadDataError):
        plots.read_line(run)
    (run / "line_curve.txt").write_text("")
    with pytest.raises(gm.BadDataError):
        plots.read_line(run)
    (run / "line_curve.txt").unlink()
    with pytest.raises(gm.BadDataError):
        plots.read_line(run)


# psrr


def psrr_run(tmp_path, db, printed):
    run = tmp_path / "psrr"
    run.mkdir(exist_ok=True)
    wrdata(run / "psrr_curve.txt", plots.PSRR_FREQ, db)
    least = -np.max(np.asarray(db)[plots.PSRR_RANGE])
    (run / "run.log").write_text(f"psrr_1k_db = {printed:.6g}\npsrr_10k_db = 0\n"
                                 f"psrr_min_db = {least:.6g}\n")
    return run


def test_psrr_known_answer_and_sign(tmp_path):
    # a one-pole rise of the supply's gain: -56 dB at dc, a zero at 10 kHz
    f = plots.PSRR_FREQ
    db = -56 + 10 * np.log10(1 + (f / 1e4) ** 2)
    freq, psrr, p1k, pmin = plots.read_psrr(psrr_run(tmp_path, db, 56 - 10 * np.log10(1.01)))
    assert freq[plots.PSRR_1K] == pytest.approx(1e3)
    assert pmin == pytest.approx(16.0, abs=0.01)                 # least at 1 MHz, the range's end
    assert psrr[0] == pytest.approx(56.0, abs=1e-4)              # PSRR positive: -vdb
    assert psrr[-1] == pytest.approx(16.0, abs=0.01)             # 40 dB less at 1 MHz
    assert p1k == pytest.approx(55.957, abs=1e-3)
    # the printed figure with the curve's sign (vdb, not -vdb) is not this curve
    with pytest.raises(gm.BadDataError):
        plots.read_psrr(psrr_run(tmp_path, db, -56 + 10 * np.log10(1.01)))


def test_psrr_grid_and_missing_fail(tmp_path):
    f = plots.PSRR_FREQ
    run = psrr_run(tmp_path, -56 + 0 * f, 56)
    assert plots.read_psrr(run)[2] == 56
    wrdata(run / "psrr_curve.txt", f * 2, -56 + 0 * f)           # an octave off
    with pytest.raises(gm.BadDataError):
        plots.read_psrr(run)
    run = psrr_run(tmp_path, -56 + 0 * f, 56)
    (run / "run.log").write_text("psrr: core not running in the operating point\n")
    with pytest.raises(gm.BadDataError):
        plots.read_psrr(run)


# startup


def startup_run(tmp_path, tramp, vdd_c=1.0, final=0.401826, tau=10e-6, printed=None):
    """A record on the bench's own supply: Vref rises with tau after the supply's
    0.9 V crossing of each power-up."""
    run = tmp_path / f"tt_tramp_{tramp}"
    run.mkdir(exist_ok=True)
    (run / "header.spice").write_text(f"* tt tramp={tramp}\n.temp 27\n.param vdd={vdd_c}\n")
    pts, starts, stop = su.supply(vdd_c, su.seconds(tramp))
    t = np.linspace(0, stop, 20001)
    pt, pv = zip(*pts)
    vdd = np.interp(t, pt, pv)
    vref = np.zeros_like(t)
    for t0 in starts:
        t9 = t0 + su.seconds(tramp) * 0.9 / vdd_c
        on = t >= t9
        vref[on] = final * (1 - np.exp(-(t[on] - t9) / tau))
    wrdata(run / "startup.txt", t, vref, vdd)
    fin = final if printed is None else printed
    (run / "command.log").write_text(f"settle_first_us = 46.05\nfinal_first_mv = {fin * 1e3:.6g}\n"
                                     f"code = 15\nsettle_us = 46.05\n")
    return run, stop


def test_startup_first_power_up_window(tmp_path):
    run, stop = startup_run(tmp_path, "10u")
    t, vdd, vref, f = plots.read_startup(run, "10u")
    # the first power-up only: 0 to 10 us + 300 us of hold
    assert t[0] == 0 and t[-1] == pytest.approx(310e-6, abs=stop / 20000)
    assert vdd.max() == pytest.approx(1.0)
    assert vref[-1] == pytest.approx(0.401826, rel=1e-6)
    assert f["code"] == 15 and f["settle_first_us"] == 46.05


def test_startup_slow_ramp_window(tmp_path):
    run, stop = startup_run(tmp_path, "1m", vdd_c=0.9)
    t, vdd, vref, f = plots.read_startup(run, "1m")
    assert t[-1] == pytest.approx(1.3e-3, abs=stop / 20000)
    assert vdd.max() == pytest.approx(0.9)


def test_startup_foreign_or_missing_fail(tmp_path):
    # the run's final Vref is not the curve's
    run, _ = startup_run(tmp_path, "10u", printed=0.3983)
    with pytest.raises(gm.BadDataError):
        plots.read_startup(run, "10u")
    # a 10 us record read as the 1 ms ramp's (another length)
    run, _ = startup_run(tmp_path, "10u")
    with pytest.raises(gm.BadDataError):
        plots.read_startup(run, "1m")
    # the header names another supply than the record's
    (run / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.32\n")
    with pytest.raises(gm.BadDataError):
        plots.read_startup(run, "10u")
    run, _ = startup_run(tmp_path, "10u")
    (run / "command.log").write_text("startup: first power-up, final vref: 0.09 is -99 %\n")
    with pytest.raises(gm.BadDataError):
        plots.read_startup(run, "10u")
    run, _ = startup_run(tmp_path, "10u")
    (run / "startup.txt").unlink()
    with pytest.raises(gm.BadDataError):
        plots.read_startup(run, "10u")


# noise


def noise_run(tmp_path, en, printed_1k_nv):
    run = tmp_path / "noise"
    run.mkdir(exist_ok=True)
    wrdata(run / "noise_curve.txt", plots.NOISE_FREQ, en)
    (run / "run.log").write_text(f"rppd_ratio_1khz = 1\nen_1khz_nv = {printed_1k_nv:.6g}\n"
                                 "vn_0p1_10hz_uv = 181.6\nvn_10hz_100khz_uv = 362.6\n")
    return run


def test_noise_known_answer(tmp_path):
    # 1/f in power: the density falls by sqrt(10) a decade; 2.865 uV/rtHz at 1 kHz
    f = plots.NOISE_FREQ
    en = 2.865e-6 * np.sqrt(1e3 / f)
    freq, e, fig = plots.read_noise(noise_run(tmp_path, en, 2865.0))
    assert e[0] / e[-1] == pytest.approx(1e3, rel=1e-9)          # six decades, sqrt(1e6)
    assert fig["vn_0p1_10hz_uv"] == 181.6
    # printed in V/rtHz instead of nV/rtHz: not this curve
    with pytest.raises(gm.BadDataError):
        plots.read_noise(noise_run(tmp_path, en, 2.865e-6))
    # twice the density: not this curve
    with pytest.raises(gm.BadDataError):
        plots.read_noise(noise_run(tmp_path, 2 * en, 2865.0))


def test_noise_garbled_fails(tmp_path):
    f = plots.NOISE_FREQ
    run = noise_run(tmp_path, 0 * f, 0.0)
    with pytest.raises(gm.BadDataError):                         # zero density
        plots.read_noise(run)
    run = noise_run(tmp_path, 1e-6 + 0 * f, 1000.0)
    (run / "run.log").write_text("noise: core not running, frequency grid not as expected, "
                                 "or the resistor check failed\n")
    with pytest.raises(gm.BadDataError):
        plots.read_noise(run)


# mismatch run


def mismatch_run(tmp_path, n=30, drop=None, order=1, log_err=None):
    """values.csv as signoff sim writes it, and each sample's command log: sample k has
    error 0.01*k %, code 10 + k % 7, untrimmed Vref 380 + k mV."""
    spec = tmp_path / "spec"
    (spec / "trim").mkdir(parents=True, exist_ok=True)
    un = np.array([380.0 + k for k in range(1, n + 1)])
    m, d = un.mean(), 3 * un.std(ddof=1)
    rows = ["row,where,value,unit,netlist",
            "function_tt,tt temp=27 vdd=1.0,0.4673,%,schematic",
            "function,tt,0.4673,%,schematic"]
    for k in list(range(1, n + 1))[::order]:
        if k == drop:
            continue
        rows.append(f"trimmed_accuracy,tt temp=27 vdd=1.0 sample {k},{0.01 * k:.4f},%,schematic")
    rows += [f'untrimmed_spread,"tt temp=27 vdd=1.0, 3sigma of {n} samples",{float(m - d)!r},mV,schematic',
             f'untrimmed_spread,"tt temp=27 vdd=1.0, 3sigma of {n} samples",{float(m + d)!r},mV,schematic',
             "trim_code_crossings,tt passives=bcs temp=27 vdd=1.0,13.0,,schematic"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    for k in range(1, n + 1):
        run = spec / "trim" / f"tt_temp_27_vdd_1.0_sample_{k}"
        run.mkdir(exist_ok=True)
        e = 0.01 * k if log_err is None or k != log_err[0] else log_err[1]
        (run / "command.log").write_text(f"tap0_mv = 340.0\ncode = {10 + k % 7}\n"
                                         f"vref_untrimmed_mv = {380 + k:.3f}\n"
                                         f"vref_mv = 401.0\nerr_pct = {e:.4f}\n")
    return spec


def test_samples_known_answer_both_orders(tmp_path):
    for order in (1, -1):
        spec = mismatch_run(tmp_path, order=order)
        s = plots.read_samples(spec / "values.csv")
        assert s["err_pct"][0] == pytest.approx(0.01) and s["err_pct"][29] == pytest.approx(0.30)
        assert s["err_pct"].size == 30
        lo, hi = s["untrimmed_band"]
        assert (lo + hi) / 2 == pytest.approx(395.5)            # mean of 381..410 mV
        assert (hi - lo) / 6 == pytest.approx(8.80341, rel=1e-5)  # sample sigma of 30 steps
        codes, un = plots.read_sample_runs(spec, s)
        assert codes[0] == 11 and codes[6] == 10 and un[4] == pytest.approx(385.0)


def test_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(gm.BadDataError):                          # sample 17 missing
        plots.read_samples(mismatch_run(tmp_path, drop=17) / "values.csv")
    with pytest.raises(gm.BadDataError):                          # 29 samples, 30 asked
        plots.read_samples(mismatch_run(tmp_path, n=29) / "values.csv")
    p = mismatch_run(tmp_path) / "values.csv"
    p.write_text(p.read_text() + "trimmed_accuracy,tt temp=27 vdd=1.0 sample 3,0.5,%,schematic\n")
    with pytest.raises(gm.BadDataError):                          # sample 3 twice, two values
        plots.read_samples(p)
    p = mismatch_run(tmp_path) / "values.csv"
    p.write_text(p.read_text().replace("sample 4,0.0400", "sample 4,abc"))
    with pytest.raises(gm.BadDataError):
        plots.read_samples(p)
    p = mismatch_run(tmp_path) / "values.csv"
    p.write_text("\n".join(x for x in p.read_text().splitlines() if "untrimmed" not in x))
    with pytest.raises(gm.BadDataError):                          # no 3-sigma bounds
        plots.read_samples(p)
    p.write_text("a,b,c\n1,2,3\n")
    with pytest.raises(gm.BadDataError):                          # not a values.csv
        plots.read_samples(p)
    with pytest.raises(gm.BadDataError):
        plots.read_samples(tmp_path / "none.csv")


def test_sample_runs_other_passives_ignored(tmp_path):
    # the same corner's samples with other passives sit beside the row's run: not read
    spec = mismatch_run(tmp_path)
    for pas in ("bcs", "wcs"):
        for k in range(1, 31):
            run = spec / "trim" / f"tt_passives_{pas}_temp_27_vdd_1.0_sample_{k}"
            run.mkdir()
            (run / "command.log").write_text("code = 30\nvref_untrimmed_mv = 300.000\n"
                                             "err_pct = 2.0000\n")
    s = plots.read_samples(spec / "values.csv")
    codes, un = plots.read_sample_runs(spec, s)
    assert codes[0] == 11 and un[4] == pytest.approx(385.0)


@pytest.mark.parametrize("where", ["tt temp=27 vdd=1.0", "../x sample 3", "tt temp=27 vdd=1.0 sample 99"])
def test_sample_run_bad_place(tmp_path, where):
    spec = mismatch_run(tmp_path)
    with pytest.raises(gm.BadDataError):
        plots.sample_run(spec, where)


def test_sample_runs_foreign_fail(tmp_path):
    # a sample's log whose error is not values.csv's: another run's log
    spec = mismatch_run(tmp_path, log_err=(12, 0.2))
    s = plots.read_samples(spec / "values.csv")
    with pytest.raises(gm.BadDataError):
        plots.read_sample_runs(spec, s)
    # the logs' untrimmed values do not give values.csv's 3-sigma bounds
    spec = mismatch_run(tmp_path)
    s = plots.read_samples(spec / "values.csv")
    log = spec / "trim" / "tt_temp_27_vdd_1.0_sample_5" / "command.log"
    log.write_text(log.read_text().replace("vref_untrimmed_mv = 385.000", "vref_untrimmed_mv = 405.000"))
    with pytest.raises(gm.BadDataError):
        plots.read_sample_runs(spec, s)
    # a sample's run folder missing
    spec = mismatch_run(tmp_path)
    (spec / "trim" / "tt_temp_27_vdd_1.0_sample_9" / "command.log").unlink()
    with pytest.raises(gm.BadDataError):
        plots.read_sample_runs(spec, s)
