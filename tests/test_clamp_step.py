"""Tests of clamp_step's post script: overshoots of known step responses."""

import math

import numpy as np
import pytest

from benches import clamp_step_post as cs
from mbar.measure import MeasureError


def second_order(t, t0, size, zeta, f_n=400e3):
    """The step response of a second-order loop: size at the end, overshoot by zeta."""
    w = 2 * math.pi * f_n
    x = np.clip(t - t0, 0, None)
    wd = w * math.sqrt(1 - zeta ** 2)
    r = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2)
                                     * np.sin(wd * x))
    return size * np.where(t >= t0, r, 0.0)


def wave(zeta=0.5, ref=0.037, load=0.003, stop=cs.STOP):
    """VOUT with a 30 mV ripple at twice the carrier, a VREFC step of ref and a load step
    of load (each response second-order with damping zeta)."""
    t = np.arange(0, stop + cs.PERIOD / 200, cs.PERIOD / 100)
    v = 1.24 + second_order(t, cs.T_REF, ref, zeta) + second_order(t, cs.T_LOAD, load, zeta)
    return t, v + 0.015 * np.sin(4 * math.pi * t / cs.PERIOD)


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def test_known_overshoot():
    got = cs.overshoots(*wave(zeta=0.5), "test")
    assert got["vrefc_step_mv"] == pytest.approx(37, rel=0.01)
    assert got["vrefc_over_mv"] == pytest.approx(37 * overshoot_pct(0.5) / 100, rel=0.05)
    assert got["load_over_mv"] == pytest.approx(3 * overshoot_pct(0.5) / 100, rel=0.1)


def test_less_damping_more_overshoot():
    # damping 0.5 against 0.3: 16.3 % against 37.2 % of the step
    a = cs.overshoots(*wave(zeta=0.5), "a")
    b = cs.overshoots(*wave(zeta=0.3), "b")
    assert b["vrefc_over_mv"] / a["vrefc_over_mv"] == pytest.approx(37.2 / 16.3, rel=0.05)


def test_a_damped_loop_has_none():
    got = cs.overshoots(*wave(zeta=0.95), "test")
    assert 0 <= got["vrefc_over_mv"] < 0.1


def test_truncated_run_fails():
    t, v = wave()
    keep = t < 30e-6
    with pytest.raises(MeasureError):
        cs.overshoots(t[keep], v[keep], "test")


def test_unsettled_before_the_step_fails():
    t, v = wave()
    with pytest.raises(MeasureError):
        cs.overshoots(t, v + 1e3 * np.where(t < cs.T_REF, t, cs.T_REF), "test")


def test_a_point_the_clamp_does_not_hold_fails():
    # VREFC's step moves VOUT by 2 mV only
    with pytest.raises(MeasureError):
        cs.overshoots(*wave(ref=0.002), "test")
