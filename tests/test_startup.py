"""Tests of the start-up bench's zero-state judgement (benches/startup.py, zero_figures)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gotref_meas as gm  # noqa: E402
import startup  # noqa: E402

T = np.linspace(0.0, 600e-6, 1201)      # 0.5 us steps, as the bench's transient


def rise(t_on, v_final=0.400, tau=5e-6):
    """Vref at 0 until t_on, then an exponential rise to v_final."""
    return np.where(T < t_on, 0.0, v_final * (1.0 - np.exp(-(T - t_on) / tau)))


def test_known_settling():
    # 1 % band of an exponential: tau * ln(100) after t_on
    settle, final, started = startup.zero_figures(T, rise(50e-6), np.full(T.size, 1.0), 1.0)
    assert started
    assert final == pytest.approx(0.400, abs=1e-6)
    assert settle == pytest.approx(50e-6 + 5e-6 * np.log(100), rel=0.02)


def test_later_start_settles_later():
    a = startup.zero_figures(T, rise(40e-6), np.full(T.size, 1.0), 1.0)[0]
    b = startup.zero_figures(T, rise(120e-6), np.full(T.size, 1.0), 1.0)[0]
    assert b - a == pytest.approx(80e-6, rel=0.02)


def test_dead_core_gives_the_record_length():
    # stays near 0 (a start-up that never fires): a failing figure, not a pass
    settle, final, started = startup.zero_figures(T, np.full(T.size, 0.8e-3),
                                                   np.full(T.size, 1.0), 1.0)
    assert not started
    assert settle == pytest.approx(600e-6)
    assert settle * 1e6 > 200                       # the row's limit can't be met
    assert final == pytest.approx(0.8e-3)


def test_wrong_state_is_no_start():
    # settled, but 20 mV off (5 %): not the reference
    settle, final, started = startup.zero_figures(T, rise(20e-6, v_final=0.420),
                                                   np.full(T.size, 1.0), 1.0)
    assert not started and settle == pytest.approx(600e-6)


def test_not_from_the_zero_state_fails():
    with pytest.raises(gm.BadDataError):
        startup.zero_figures(T, rise(50e-6), np.full(T.size, 0.5), 1.0)


def test_garbled_records_fail():
    with pytest.raises(gm.BadDataError):
        startup.zero_figures(T[:10], rise(50e-6), np.full(T.size, 1.0), 1.0)
    with pytest.raises(gm.BadDataError):
        v = rise(50e-6)
        v[-1] = np.nan
        startup.zero_figures(T, v, np.full(T.size, 1.0), 1.0)
