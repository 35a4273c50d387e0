"""Tests of clamp_ac's own measurements: the Tian combination and the rectifier's fit."""

import math

import numpy as np
import pytest

from benches import clamp_ac as ca


# --- the Tian / Middlebrook combination -------------------------------------------------

def probe_runs(y11, y12, y21, y22):
    """What the two probe runs measure on a loop broken at one node, described by the
    admittances of the rest of the circuit seen from the forward side F and the return
    side R: i_F = y11 v_F + y12 v_R, -i_V = y21 v_F + y22 v_R (i_V flows from R to F
    through the series source, i_F into F's network).

    Run 1: series source 1 V (v_R - v_F = 1), no current injected: returns v_R, v_F.
    Run 2: series source 0 V, 1 A injected into F: returns i_V.
    """
    # Run 1: unknowns v_F, i_V with v_R = v_F + 1.
    # i_V = y11 v_F + y12 (v_F + 1); -i_V = y21 v_F + y22 (v_F + 1)
    v_f = -(y12 + y22) / (y11 + y12 + y21 + y22)
    v_r = v_f + 1
    # Run 2: v_R = v_F = v; i_V + 1 = (y11 + y12) v; -i_V = (y21 + y22) v
    v = 1 / (y11 + y12 + y21 + y22)
    i_v = -(y21 + y22) * v
    return v_r, v_f, i_v


def unilateral(f, gm=2e-3, pole=1e5, r_o=50e3, c_o=2e-12, c_in=0.5e-12):
    """A one-way loop: F's network is a capacitance; a transconductance gm with a pole
    drives R's node (r_o || c_o). Its return ratio is known: T = G / (Y_in + Y_o)."""
    s = 2j * np.pi * f
    y_in = s * c_in
    y_o = 1 / r_o + s * c_o
    g = gm / (1 + s / (2 * np.pi * pole))
    # The stage sinks g v_F from R's node (an inverting stage: negative feedback), so the
    # current into R's network from the break is y_o v_R + g v_F: y21 = g.
    return (y_in, 0 * f, g, y_o), g / (y_in + y_o)


def test_tian_returns_the_known_loop_gain():
    f = np.logspace(2, 9, 71)
    ys, t_true = unilateral(f)
    t = ca.tian(*probe_runs(*ys))
    assert np.allclose(t, t_true, rtol=1e-9, atol=0)
    # Negative feedback: real and positive at low frequency (gm r_o = 100).
    assert abs(t[0].real - 100) < 0.5 and abs(t[0].imag) < 1


def test_tian_keeps_the_sign_of_positive_feedback():
    f = np.logspace(2, 6, 9)
    (y11, y12, y21, y22), t_true = unilateral(f)
    t = ca.tian(*probe_runs(y11, y12, -y21, y22))
    assert np.allclose(t, -t_true, rtol=1e-9, atol=0)
    assert t[0].real < 0


def test_tian_is_not_the_voltage_ratio_alone_when_the_input_loads_the_tap():
    # A heavy input load (c_in large against r_o's node) makes -v_R/v_F differ from T;
    # the combination must still give T.
    f = np.logspace(3, 8, 51)
    ys, t_true = unilateral(f, c_in=20e-12, c_o=0.1e-12)
    v_r, v_f, i_v = probe_runs(*ys)
    tv = -v_r / v_f
    assert np.max(np.abs(tv / t_true - 1)) > 0.1
    assert np.allclose(ca.tian(v_r, v_f, i_v), t_true, rtol=1e-9, atol=0)


# --- the rectifier's equivalent ---------------------------------------------------------

def rise(t, t0, tau):
    return np.where(t >= t0, 1 - np.exp(-np.clip(t - t0, 0, None) / tau), 0.0)


def synthetic(g_f=30e-3, g_1=-20e-3, tau_1=0.15e-6, g_2=4e-3, tau_2=2e-6,
              gx_1=8e-3, tau_x1=0.1e-6, gx_2=1e-3, tau_x2=3e-6, stop=None):
    """The open run of clamp_ac on a rectifier that is exactly the bench's model: VOUT
    steps by DV_B at T_STEP and stays; the current from CT answers with the admittance
    and, from T_SG, with MX's path to the gate's step DSG; ripple at twice the carrier
    on both (zero mean over each half period)."""
    stop = ca.T_SG + ca.T_AFTER if stop is None else stop
    t = np.arange(0, stop, ca.STEP / 2)
    v0, i0 = 1.24, 1.5e-3
    step = rise(t, ca.T_STEP, 1e-12)
    v = v0 + ca.DV_B * step
    i = i0 - ca.DV_B * (g_f * step + g_1 * rise(t, ca.T_STEP, tau_1)
                        + g_2 * rise(t, ca.T_STEP, tau_2))
    i -= ca.DSG * (gx_1 * rise(t, ca.T_SG, tau_x1) + gx_2 * rise(t, ca.T_SG, tau_x2))
    ripple = np.sin(4 * np.pi * ca.F0 * t)
    return t, v + 0.03 * ripple, i + 2e-3 * ripple


def test_fit_recovers_a_known_rectifier():
    eq, mx = ca.fit_rectifier(*synthetic())
    assert eq["g_f"] == pytest.approx(30e-3, rel=0.1)
    assert eq["r_o"] == pytest.approx(1 / 14e-3, rel=0.05)
    assert eq["tau_2"] == pytest.approx(2e-6, rel=0.3)
    assert mx["g_x"] == pytest.approx(9e-3, rel=0.05)
    assert mx["g_1"] == pytest.approx(8e-3, rel=0.15)


def test_fit_keeps_a_negative_fast_conductance():
    # G_F + G_1 below zero between the two poles, as at the full point
    eq, _ = ca.fit_rectifier(*synthetic(g_1=-36e-3, g_2=8e-3))
    assert eq["g_f"] + eq["g_1"] < -3e-3
    assert eq["r_o"] == pytest.approx(500, rel=0.05)


def test_fit_tells_two_rectifiers_apart():
    # Twice the conductance, and MX's path with the opposite split, must show as such.
    a_eq, a_mx = ca.fit_rectifier(*synthetic())
    b_eq, b_mx = ca.fit_rectifier(*synthetic(g_f=60e-3, g_1=-40e-3, g_2=8e-3, gx_1=4e-3,
                                             gx_2=2e-3))
    assert a_eq["r_o"] / b_eq["r_o"] == pytest.approx(2.0, rel=0.05)
    assert a_mx["g_x"] / b_mx["g_x"] == pytest.approx(1.5, rel=0.05)


def test_fit_refuses_a_gate_step_that_raises_the_current():
    # MX's path with its sign swapped: the gate's step raises the rectifier's current
    with pytest.raises(ca.BenchError):
        ca.fit_rectifier(*synthetic(gx_1=-8e-3, gx_2=-1e-3))


def test_fit_fails_on_a_truncated_run():
    t, v, i = synthetic()
    keep = t <= ca.T_SG + 0.3e-6
    with pytest.raises(ca.BenchError):
        ca.fit_rectifier(t[keep], v[keep], i[keep])


def test_fit_fails_on_a_dead_output():
    t, _, _ = synthetic()
    zero = np.zeros_like(t)
    with pytest.raises(ca.BenchError):
        ca.fit_rectifier(t, zero, zero)


def test_fit_fails_on_a_response_that_no_model_explains():
    # a current that swings as a square wave after the step
    t, v, i = synthetic()
    square = 1e-3 * np.sign(np.sin(2 * np.pi * t / 0.7e-6))
    with pytest.raises(ca.BenchError):
        ca.fit_rectifier(t, v, np.where(t > ca.T_STEP, i + square, i))


def test_lowpass_is_a_first_order_lag():
    h = 1e-9
    y = ca.lowpass(np.ones(2000), h, 100e-9)
    assert y[99] == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert y[-1] == pytest.approx(1.0, rel=1e-6)


def test_load_columns_refuses_a_garbled_file(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text("1 2 1 3\n2 nan 2 4\n")
    with pytest.raises(ca.BenchError):
        ca.load_columns(p, 2)
    p.write_text("1 2 1\n")
    with pytest.raises(ca.BenchError):
        ca.load_columns(p, 2)
    with pytest.raises(ca.BenchError):
        ca.load_columns(tmp_path / "missing.txt", 2)
