"""Tests of the rise benches' measurement (benches/rise_post.py) on waveforms made here, with
known answers."""

import numpy as np
import pytest

from benches import rise_post as rise
from mbar.measure import MeasureError

PERIOD = rise.PERIOD
STOP = 40e-6


def run(last=1.24, previous=None, sx_at=None, pg_drop=None, pg_rise=5e-6, stop=STOP):
    """VOUT with a 27.12 MHz ripple of 100 mV peak to peak: `previous` over the next-to-last
    60 cycles and `last` over the last 60, 1.2 V before; SX at VSS but for a pulse to 1.2 V
    at `sx_at`; PG up at `pg_rise`, down from `pg_drop`."""
    t = np.linspace(0, stop, int(stop / (PERIOD / 100)) + 1)
    window = 60 * PERIOD
    vout = np.full_like(t, 1.2)
    vout[t >= stop - 2 * window] = last if previous is None else previous
    vout[t >= stop - window] = last
    vout = vout + 0.05 * np.sin(4 * np.pi * t / PERIOD)
    sx = np.zeros_like(t)
    if sx_at is not None:
        sx[(t >= sx_at) & (t < sx_at + 50e-9)] = 1.2
    pg = np.where(t >= pg_rise, vout, 0.0)
    if pg_drop is not None:
        pg[t >= pg_drop] = 0.0
    return t, vout, sx, pg


def test_known_answer():
    out = rise.figures(*run(last=1.240, previous=1.243), STOP)
    assert out["settle_mv"] == pytest.approx(3.0, abs=0.05)
    assert out["vout_v"] == pytest.approx(1.240, abs=1e-4)
    assert out["sx_max_v"] == pytest.approx(0.0)
    assert out["pg_extra_edges"] == 0
    assert out["pg_end_v"] == pytest.approx(1.24, abs=0.06)


@pytest.mark.parametrize("previous, last", [(1.20, 1.26), (1.26, 1.20)])
def test_settling_either_way(previous, last):
    out = rise.figures(*run(last=last, previous=previous), STOP)
    assert out["settle_mv"] == pytest.approx(60.0, abs=0.1)
    assert out["vout_v"] == pytest.approx(last, abs=1e-4)


def test_sx_pulse_in_the_last_window_and_not_before():
    inside = rise.figures(*run(sx_at=STOP - 20 * PERIOD), STOP)
    assert inside["sx_max_v"] == pytest.approx(1.2)
    before = rise.figures(*run(sx_at=STOP - 100 * PERIOD), STOP)
    assert before["sx_max_v"] == pytest.approx(0.0)


def test_power_good_that_falls():
    out = rise.figures(*run(pg_drop=30e-6), STOP)
    assert out["pg_extra_edges"] == 1 and out["pg_end_v"] == pytest.approx(0.0)


def test_power_good_that_never_rises():
    out = rise.figures(*run(pg_rise=2 * STOP), STOP)
    assert out["pg_extra_edges"] == 1


def test_truncated_run_fails():
    t, vout, sx, pg = run()
    keep = t < 0.9 * STOP
    with pytest.raises(MeasureError, match="stopped"):
        rise.figures(t[keep], vout[keep], sx[keep], pg[keep], STOP)


def test_garbled_input_fails():
    t, vout, sx, pg = run()
    vout[100] = np.nan
    with pytest.raises(MeasureError):
        rise.figures(t, vout, sx, pg, STOP)
