"""Tests of the rf_gap bench's measurement (benches/rf_gap_post.py) on waveforms made here,
with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import rf_gap_post as gap
from mbar.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = gap.PERIOD
OFF, BACK, STOP = 14e-6, 19e-6, 34e-6


def run(pg_cold=4e-6, pg_back=3e-6, ref_cold=1e-6, ref_back=0.8e-6, stop=STOP,
        gap_vout=0.0, gap_pg=0.1, pg_drop=None):
    """A run of the bench's shape: VOUT 1.2 V with ripple, PG and IBP's diode stepping up
    at the given times after RF-on and after RF's return."""
    t = np.linspace(0, stop, int(stop / (PERIOD / 50)) + 1)
    env = np.where((t >= OFF) & (t < BACK), 0.0, 1.8)
    ripple = 0.05 * np.sin(2 * np.pi * 2 * t / PERIOD)
    vout = np.where(env > 0, 1.2, gap_vout) + ripple
    pg = np.zeros_like(t)
    pg[(t >= pg_cold) & (t < OFF)] = 1.2
    pg[(t >= OFF) & (t < BACK)] = gap_pg
    pg[t >= BACK + pg_back] = 1.2
    if pg_drop is not None:
        pg[t >= pg_drop] = 0.0
    ibp = np.full_like(t, 0.1) + 0.01 * ripple
    ibp[(t >= ref_cold) & (t < OFF)] = 0.6
    ibp[t >= BACK + ref_back] = 0.6
    return t, vout, pg, ibp, env


def test_known_answer():
    got = gap.gap_return(*run())
    assert got["pg_cold_us"] == pytest.approx(4.0, abs=0.01)
    assert got["pg_return_us"] == pytest.approx(3.0, abs=0.01)
    assert got["return_ratio"] == pytest.approx(0.75, abs=0.005)
    # The reference's times carry the one-period average's delay at most.
    assert 1.0 <= got["ref_cold_us"] <= 1.0 + 1e6 * PERIOD
    assert 0.8 <= got["ref_return_us"] <= 0.8 + 1e6 * PERIOD
    assert got["vout_v"] == pytest.approx(1.2, abs=0.005)
    assert got["vout_gap_v"] == pytest.approx(0.0, abs=0.01)


def test_a_slow_return_is_not_a_fast_one():
    fast = gap.gap_return(*run(pg_cold=4e-6, pg_back=3e-6))
    slow = gap.gap_return(*run(pg_cold=3e-6, pg_back=4e-6))
    assert fast["return_ratio"] == pytest.approx(0.75, abs=0.005)
    assert slow["return_ratio"] == pytest.approx(4 / 3, abs=0.005)


def test_truncated_run_fails():
    with pytest.raises(MeasureError, match="stopped"):
        gap.gap_return(*run(stop=30e-6))


def test_pg_never_back_fails():
    with pytest.raises(MeasureError, match="pg_return"):
        gap.gap_return(*run(pg_back=20e-6))


def test_pg_high_through_the_gap_fails():
    with pytest.raises(MeasureError, match="PG is still"):
        gap.gap_return(*run(gap_pg=1.2))


def test_vout_not_collapsed_fails():
    with pytest.raises(MeasureError, match="did not collapse"):
        gap.gap_return(*run(gap_vout=0.5))


def test_pg_low_at_the_end_fails():
    with pytest.raises(MeasureError, match="end of the run"):
        gap.gap_return(*run(pg_drop=33e-6))


def test_no_gap_fails():
    t, vout, pg, ibp, env = run()
    with pytest.raises(MeasureError, match="no RF gap"):
        gap.gap_return(t, vout, pg, ibp, np.full_like(t, 1.8))


def test_dead_vout_fails():
    t, vout, pg, ibp, env = run()
    with pytest.raises(MeasureError, match="plausible"):
        gap.gap_return(t, 0.05 * vout, pg, ibp, env)


def test_missing_waveform_is_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/rf_gap_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert " = " not in done.stdout


def test_garbled_waveform_is_no_figure(tmp_path):
    (tmp_path / "rf_gap.txt").write_text("0 1.2 0 0 0 0.1\nnot numbers\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/rf_gap_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert " = " not in done.stdout
