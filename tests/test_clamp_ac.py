"""Tests of the clamp_ac bench's own measurements: the Tian combination and the fit of the
rectifier's equivalent. Hand-written; the inputs are made here, with known answers."""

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

def synthetic(r_o=150.0, r_f=15.0, tau=380e-9, vth=1.9, ripple=0.05, stop=None):
    """The stepped RF run of clamp_ac on a rectifier that is exactly
    Z(s) = r_f + (r_o - r_f)/(1 + s tau): bench source V_B behind R_B; ripple at twice
    the carrier on both the current and VOUT (zero mean over each half period)."""
    stop = ca.T_STEP + ca.T_AFTER if stop is None else stop
    dt = ca.STEP / 2
    t = np.arange(0, stop + dt / 2, dt)
    vb0 = ca.V_SET - ca.R_B * 3e-3
    i1 = (vth - vb0) / (r_o + ca.R_B)
    i2 = (vth - vb0 - ca.DV_B) / (r_o + ca.R_B)
    di0 = -ca.DV_B / (r_f + ca.R_B)
    tau_p = tau * (r_f + ca.R_B) / (r_o + ca.R_B)
    after = t >= ca.T_STEP
    i = np.where(after, i2 + (di0 - (i2 - i1)) * np.exp(-(t - ca.T_STEP) / tau_p), i1)
    i = i + ripple * i1 * np.sin(4 * np.pi * ca.F0 * t)
    vb = np.where(after, vb0 + ca.DV_B, vb0)
    v = vb + ca.R_B * i
    return t, v, i


def test_fit_recovers_a_known_rectifier():
    t, v, i = synthetic()
    eq = ca.fit_equivalent(t, v, i)
    assert eq["r_o"] == pytest.approx(150.0, rel=0.01)
    assert eq["r_f"] == pytest.approx(15.0, rel=0.05)
    assert eq["tau"] == pytest.approx(380e-9, rel=0.05)


def test_fit_tells_two_rectifiers_apart():
    # Twice the output resistance and half the time constant must show as such.
    a = ca.fit_equivalent(*synthetic(r_o=100.0, tau=500e-9))
    b = ca.fit_equivalent(*synthetic(r_o=200.0, tau=250e-9))
    assert b["r_o"] / a["r_o"] == pytest.approx(2.0, rel=0.02)
    assert a["tau"] / b["tau"] == pytest.approx(2.0, rel=0.1)


def test_fit_fails_on_a_truncated_run():
    t, v, i = synthetic()
    keep = t <= ca.T_STEP + 0.3e-6
    with pytest.raises(ca.BenchError):
        ca.fit_equivalent(t[keep], v[keep], i[keep])


def test_fit_fails_on_a_dead_output():
    t, _, _ = synthetic()
    zero = np.zeros_like(t)
    with pytest.raises(ca.BenchError):
        ca.fit_equivalent(t, zero, zero)


def test_fit_fails_on_a_response_that_does_not_decay():
    # r_f = r_o: no envelope, the current steps straight to its final value.
    t, v, i = synthetic(r_f=150.0)
    with pytest.raises(ca.BenchError):
        ca.fit_equivalent(t, v, i)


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
