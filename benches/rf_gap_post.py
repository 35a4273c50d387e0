"""Post script of bench rf_gap: power-good's and the reference's return after an RF gap, beside their cold start."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

PERIOD = 1 / 13.56e6
STOP = 34e-6
NAMES = ["v(vout)", "v(pg)", "v(xdut.ibp)", "v(env)"]
WINDOW = 2e-6            # the settled span before RF stops, and the span at the end
GAP_VOUT_V = 0.3         # VOUT must be below this when RF returns: well under the reference's start
REF_WITHIN_V = 3e-3      # IBP's diode this close to its settled level is within about 10 % of its current


def cycle_mean(t, y, period):
    """y averaged over one RF period ending at each point of a uniform grid: (grid, mean)."""
    step = period / measure.SAMPLES_PER_CYCLE
    grid = np.arange(t[0], t[-1], step)
    y = np.interp(grid, t, y)
    kernel = np.ones(measure.SAMPLES_PER_CYCLE) / measure.SAMPLES_PER_CYCLE
    mean = np.convolve(y, kernel, mode="full")[:len(grid)]
    keep = grid >= t[0] + period
    return grid[keep], mean[keep]


def first_at_or_above(t, y, level, after):
    """The time from `after` until y first reaches `level`, or None."""
    idx = np.nonzero((t >= after) & (y >= level))[0]
    return float(t[idx[0]] - after) if len(idx) else None


def gap_return(t, vout, pg, ibp, env, period=PERIOD, stop=STOP):
    """Cold-start and return times of PG and the reference around the RF gap in ENV.

    RF stops where ENV first falls below 99 % of its level at t = 0, and returns where it
    next rises above 1 % of that level after having fallen below it. PG counts as high at
    half the VOUT settled before the gap; the reference is up when IBP's diode, averaged
    over an RF period, is within REF_WITHIN_V of its settled level. A run that stopped
    early, has no whole gap, was not settled with PG high before the gap, kept VOUT or PG
    up through the gap, or did not bring PG and the reference back raises MeasureError.
    """
    t, vout, pg, ibp, env = measure._check_wave(t, vout, pg, ibp, env)
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {t[-1]:.4g} s, before {stop:g} s")
    level = float(env[0])
    if not level > 0:
        raise measure.MeasureError(f"ENV starts at {level:g} V: no RF-on at t = 0")
    off = np.nonzero(env < 0.99 * level)[0]
    if not len(off):
        raise measure.MeasureError("ENV never falls: the run has no RF gap")
    t_off = float(t[off[0]])
    down = np.nonzero((t > t_off) & (env < 0.01 * level))[0]
    back = np.nonzero((t > t[down[0]]) & (env > 0.01 * level))[0] if len(down) else []
    if not len(back):
        raise measure.MeasureError("ENV does not fall to zero and return: the run has no whole gap")
    t_back = float(t[back[0]])
    if t_off < 2 * WINDOW or t_back > t[-1] - 2 * WINDOW:
        raise measure.MeasureError("the gap leaves too little run before or after it")

    before = (t >= t_off - WINDOW) & (t < t_off)
    v_set = float(np.mean(vout[before]))
    if not 0.5 <= v_set <= 1.5:
        raise measure.MeasureError(f"VOUT before the gap is {v_set:.3f} V, outside a plausible 0.5 to 1.5 V")
    if not pg[0] < 0.3 * v_set:
        raise measure.MeasureError(f"PG starts at {pg[0]:.3f} V, so its cold start is not measured")
    if not np.all(pg[before] >= 0.7 * v_set):
        raise measure.MeasureError("PG was not high before the gap, so its return is not measured")
    grid, ibp_mean = cycle_mean(t, ibp, period)
    ibp_set = float(np.mean(ibp_mean[(grid >= t_off - WINDOW) & (grid < t_off)]))

    last = (t >= t_back - period) & (t < t_back)
    vout_gap = float(np.mean(vout[last]))
    pg_gap = float(np.max(pg[last]))
    if not vout_gap < GAP_VOUT_V:
        raise measure.MeasureError(f"VOUT is still {vout_gap:.3f} V when RF returns: the gap did not collapse it")
    if not pg_gap <= 0.3 * v_set:
        raise measure.MeasureError(f"PG is still {pg_gap:.3f} V when RF returns, so its return is not measured")

    times = {
        "pg_cold": first_at_or_above(t, pg, 0.5 * v_set, 0.0),
        "pg_return": first_at_or_above(t, pg, 0.5 * v_set, t_back),
        "ref_cold": first_at_or_above(grid, ibp_mean, ibp_set - REF_WITHIN_V, 0.0),
        "ref_return": first_at_or_above(grid, ibp_mean, ibp_set - REF_WITHIN_V, t_back),
    }
    for name, value in times.items():
        if value is None:
            raise measure.MeasureError(f"{name}: not reached within the run")
    if not times["pg_cold"] < t_off:
        raise measure.MeasureError("PG first rose only after RF stopped")
    if not np.all(pg[t >= t[-1] - WINDOW] >= 0.7 * v_set):
        raise measure.MeasureError("PG is not high at the end of the run")
    out = {f"{name}_us": value * 1e6 for name, value in times.items()}
    out["return_ratio"] = times["pg_return"] / times["pg_cold"]
    out["vout_v"] = v_set
    out["vout_gap_v"] = vout_gap
    out["ibp_gap_v"] = float(np.mean(ibp[last]))
    return out


def main():
    w = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "rf_gap.txt", NAMES)
    got = gap_return(w["t"], w["v(vout)"], w["v(pg)"], w["v(xdut.ibp)"], w["v(env)"])
    for name in ["return_ratio", "pg_cold_us", "pg_return_us", "ref_cold_us", "ref_return_us",
                 "vout_v", "vout_gap_v", "ibp_gap_v"]:
        print(f"{name} = {got[name]:.4f}")


if __name__ == "__main__":
    post.run(main, "rf_gap")
