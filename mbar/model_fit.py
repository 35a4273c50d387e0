"""The real-number model's device equations in numpy, and their fit to DC sweeps.

Hand-written. ekv() is the same equation as model/mbar.sv section 2 (the EKV
interpolation, "An analytical MOS transistor model valid in all regions of operation and
dedicated to low-voltage and low-current applications", section 3), so the parameters
fitted here are the model's:

    I(a -> b) = I_spec [F(V_p - V_b) - F(V_p - V_a)],  F(x) = ln^2(1 + exp(x / 2 U_T)),
    V_p = (V_g - V_T) / n,  V_T = V_T0 - sigma |V_a - V_b|,  I_spec = 2 n beta U_T^2,

every voltage from the bulk (VSS). fit_ekv() finds V_T0, n, beta and, when asked, sigma
(drain-induced barrier lowering), by Gauss-Newton on the logarithm of the current, so that a decade of current
weighs the same everywhere in the sweep.
"""

import math

import numpy as np

K_B_Q = 8.617333262e-5      # Boltzmann's constant over q, V/K


class FitError(Exception):
    """Sweep data that cannot be fitted, or a fit that does not describe its data."""


def thermal_voltage(temp_c):
    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise FitError(f"temperature {temp_c} C is not a temperature")
    return K_B_Q * (temp_c + 273.15)


def _f(x, ut):
    y = x / (2.0 * ut)
    # ln(1 + e^y) without overflow: y + ln(1 + e^-y) for large y
    soft = np.where(y > 30.0, y + np.log1p(np.exp(-np.minimum(y, 700.0))),
                    np.log1p(np.exp(np.minimum(y, 30.0))))
    return soft * soft


def ekv(vg, va, vb, ut, vt0, n, beta, sigma=0.0):
    """The channel current from terminal a to terminal b (A), arrays broadcast."""
    vg, va, vb = (np.asarray(x, dtype=float) for x in (vg, va, vb))
    vt = vt0 - sigma * np.abs(va - vb)
    vp = (vg - vt) / n
    return 2.0 * n * beta * ut * ut * (_f(vp - vb, ut) - _f(vp - va, ut))


def fit_ekv(vg, va, vb, current, ut, fit_sigma=False, i_min=1e-9, rms_limit=0.25,
            beta=None):
    """Fit V_T0, n, beta (and sigma if asked) to measured currents a -> b; a given beta is
    held (below threshold only beta exp(-V_T0 / n U_T) is seen, so a device measured
    there takes its beta from elsewhere).

    vg, va, vb, current: equal 1-D arrays of the sweep's points. Points whose |current| is
    below i_min are left out. Returns dict(vt0, n, beta, sigma, rms, points); rms
    is the root-mean-square of ln(I_fit / I_measured). Raises FitError on arrays that are
    empty, unequal, not finite, on a point whose current has the other sign than its
    terminal voltages give, or when the fit's rms exceeds rms_limit (0.25: 28 %).
    """
    arrays = [np.asarray(x, dtype=float) for x in (vg, va, vb, current)]
    if any(a.ndim != 1 for a in arrays) or len({a.size for a in arrays}) != 1:
        raise FitError("fit_ekv: vg, va, vb and current must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise FitError("fit_ekv: the sweep holds a number that is not finite")
    vg, va, vb, cur = arrays
    keep = np.abs(cur) >= i_min
    if np.count_nonzero(keep) < 8:
        raise FitError(f"fit_ekv: {np.count_nonzero(keep)} points above {i_min:g} A, 8 needed")
    vg, va, vb, cur = vg[keep], va[keep], vb[keep], cur[keep]
    direction = np.sign(va - vb)
    if np.any(direction == 0) or np.any(np.sign(cur) != direction):
        raise FitError("fit_ekv: a current flows against its terminal voltage, or with none")
    target = np.log(np.abs(cur))

    if beta is not None and not (math.isfinite(beta) and beta > 0):
        raise FitError(f"fit_ekv: a held beta must be positive, not {beta}")
    names = ["vt0", "n"] + (["lnbeta"] if beta is None else []) \
        + (["sigma"] if fit_sigma else [])

    def unpack(p):
        q = dict(zip(names, p))
        b = math.exp(q["lnbeta"]) if beta is None else beta
        return q["vt0"], q["n"], b, q.get("sigma", 0.0)

    def resid(p):
        vt0, n, beta, sigma = unpack(p)
        i = ekv(vg, va, vb, ut, vt0, n, beta, sigma)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.log(np.abs(i)) - target

    # start: a mid-range threshold and slope, beta from the largest current
    start = {"vt0": 0.5, "n": 1.3, "lnbeta": math.log(10.0 * np.max(np.abs(cur))),
             "sigma": 0.02}
    lower = {"vt0": -1.0, "n": 1.0, "lnbeta": math.log(1e-12), "sigma": 0.0}
    upper = {"vt0": 2.0, "n": 4.0, "lnbeta": math.log(1e3), "sigma": 0.5}
    p = np.array([start[k] for k in names])
    lo = np.array([lower[k] for k in names])
    hi = np.array([upper[k] for k in names])
    # Levenberg-Marquardt: the damping grows while a step does not lower the error
    lam = 1e-3
    r = resid(p)
    if not np.all(np.isfinite(r)):
        raise FitError("fit_ekv: the starting point gives no finite current")
    cost = float(r @ r)
    for _ in range(300):
        jac = np.empty((r.size, p.size))
        for k in range(p.size):
            dp = np.zeros_like(p)
            dp[k] = 1e-6 * max(abs(p[k]), 1e-3)
            jac[:, k] = (resid(p + dp) - r) / dp[k]
        jtj, jtr = jac.T @ jac, jac.T @ r
        better = False
        for _ in range(40):
            step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-12), -jtr)
            trial = np.clip(p + step, lo, hi)
            rt = resid(trial)
            if np.all(np.isfinite(rt)) and float(rt @ rt) < cost:
                better = True
                break
            lam *= 10.0
        if not better:
            break
        moved = np.max(np.abs(trial - p) / np.maximum(np.abs(p), 1e-3))
        p, r, cost = trial, rt, float(rt @ rt)
        lam = max(lam / 10.0, 1e-9)
        if moved < 1e-10:
            break
    r = resid(p)
    rms = float(np.sqrt(np.mean(r * r)))
    if not rms <= rms_limit:
        raise FitError(f"fit_ekv: the fit misses its data by {rms:.3f} rms in ln(I), "
                       f"more than {rms_limit}")
    vt0, n, beta, sigma = unpack(p)
    return {"vt0": float(vt0), "n": float(n), "beta": float(beta), "sigma": float(sigma),
            "rms": rms, "points": int(vg.size)}


def fourier_gain(t, y, ref_phase_t0, period, amplitude):
    """The component of y in phase with sin(2 pi (t - ref_phase_t0) / period), over
    amplitude, and y's mean: (k, mean). t must cover whole cycles uniformly sampled; the
    caller resamples. A zero or negative amplitude raises FitError."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.size != y.size or t.size < 16:
        raise FitError("fourier_gain: t and y must be equal 1-D arrays of 16 points or more")
    if not amplitude > 0:
        raise FitError(f"fourier_gain: the amplitude must be positive, not {amplitude}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise FitError("fourier_gain: a number that is not finite")
    s = np.sin(2 * np.pi * (t - ref_phase_t0) / period)
    mean = float(np.mean(y))
    return float(2.0 * np.mean((y - mean) * s) / amplitude), mean
