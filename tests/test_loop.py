"""Tests of the loop-gain probe and the phase margin (benches/gotref_meas.py)."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gotref_meas as gm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loop"


def probe(g, zd, zl):
    """b and c of the probe for a driver g*v_y into x (impedance zd), load zl."""
    vy = -(1 / zd) / (g + 1 / zd + 1 / zl)
    b = vy + 1
    v = 1 / (g + 1 / zd + 1 / zl)
    return b, v / zl


def test_tian_known_answer_both_impedance_orders():
    f = np.logspace(0, 8, 50)
    s = 2j * np.pi * f
    for zd, zl in [(1e4 / (1 + s * 1e-7), 1e6), (1e6, 1e4 / (1 + s * 1e-7))]:
        g = 1e-2 / (1 + s / (2 * np.pi * 1e3))
        zd = np.broadcast_to(zd, f.shape)
        zl = np.broadcast_to(zl, f.shape)
        b, c = probe(g, zd, zl)
        t = gm.tian_loop_gain(b, c)
        assert np.allclose(t, g * zd * zl / (zd + zl), rtol=1e-9)


def test_phase_margin_two_poles():
    f = np.logspace(0, 9, 400)
    s = 2j * np.pi * f
    t = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    pm, fu = gm.phase_margin(f, t)
    # |T| = 1 at 786.1 kHz: 180 - atan(786.1) - atan(0.7861) = 51.9 deg
    assert pm == pytest.approx(51.90, abs=0.05)
    assert fu == pytest.approx(786.07e3, rel=2e-3)
    # a third pole at the crossing takes 38 deg more
    t3 = t / (1 + s / (2 * np.pi * 1e6))
    assert gm.phase_margin(f, t3)[0] < pm - 20


def test_phase_margin_rejects_bad_loops():
    f = np.logspace(0, 9, 100)
    s = 2j * np.pi * f
    t = 1000 / (1 + s / (2 * np.pi * 1e3))
    with pytest.raises(gm.BadDataError):       # probe reversed: positive feedback
        gm.phase_margin(f, -t)
    with pytest.raises(gm.NoEventError):       # never falls below 1
        gm.phase_margin(f[:20], t[:20])
    with pytest.raises(gm.NoEventError):       # below 1 from the start
        gm.phase_margin(f, t / 1e4)
    with pytest.raises(gm.BadDataError):
        gm.phase_margin(f[::-1], t)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(gm.BadDataError):
        gm.phase_margin(f, bad)
    with pytest.raises(gm.BadDataError):
        gm.tian_loop_gain(t[:10], t[:9])


def test_probe_in_ngspice(tmp_path):
    shutil.copy(CASES / "known_loop.sp", tmp_path)
    gm.run_ngspice("known_loop.sp", tmp_path, tmp_path / "known_loop.log")
    f, br, bi, cr, ci = gm.read_wrdata_vectors(tmp_path / "known_loop.txt", 4)
    t = gm.tian_loop_gain(br + 1j * bi, cr + 1j * ci)
    assert abs(t[0]) == pytest.approx(99.01, rel=1e-3)
    s = 2j * np.pi * f
    r = 1 / (1 / 10e3 + 1 / 1e6)
    expect = 10 * 1e-3 * r / ((1 + s * 10e3 * 15.9e-9) * (1 + s * r * 15.9e-12))
    assert np.allclose(t, expect, rtol=1e-4)
    assert gm.phase_margin(f, t)[0] == pytest.approx(gm.phase_margin(f, expect)[0], abs=0.05)


# --- the loop bench's redone operating point (benches/loop.py) ---

import loop  # noqa: E402


def test_seed_nets_follow_the_break():
    # the load side of each break has its own net, and it is seeded; supply and ground not
    assert "ms_load" in loop.seed_nets("fvf") and "c2" in loop.seed_nets("fvf")
    assert "vg_load" in loop.seed_nets("amp") and "x_load" in loop.seed_nets("r2")
    assert "ms_load" not in loop.seed_nets("amp")
    for lp in loop.LOOPS:
        nets = loop.seed_nets(lp)
        assert "vdd" not in nets and "0" not in nets and "vref" in nets
        assert len(nets) == len(set(nets))


def test_nodeset_lines_known_answer():
    text = loop.nodeset_lines({"vg": 0.4716742, "dp": 0.0788781})
    assert text.splitlines() == [".nodeset v(dp)=0.0788781", ".nodeset v(vg)=0.471674"]


def test_nodeset_lines_garbled_fail():
    with pytest.raises(gm.BadDataError):
        loop.nodeset_lines({})
    with pytest.raises(gm.BadDataError):
        loop.nodeset_lines({"vg": float("nan")})
    with pytest.raises(gm.BadDataError):
        loop.nodeset_lines({"vg": "0.47"})
