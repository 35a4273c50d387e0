"""Post script of bench clamp_step: VOUT's overshoot after the VREFC step and the load release."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

PERIOD = 1 / 13.56e6
T_REF, T_LOAD, STOP = 18e-6, 30e-6, 42e-6     # benches/clamp_step.sp
CYCLES = 20
MIN_STEP_V = 10e-3          # the VREFC step must move VOUT this much: the clamp holds it
POINTS = {"light": "v(voa)", "full": "v(vob)"}


def cycle_means(t, v, t0, t1):
    """Centres and means of VOUT over the whole RF cycles in [t0, t1]."""
    k0, k1 = int(np.ceil(t0 / PERIOD - 1e-9)), int(np.floor(t1 / PERIOD + 1e-9))
    if k1 - k0 < 1:
        raise measure.MeasureError(f"no whole RF cycle from {t0:.4g} to {t1:.4g} s")
    grid = (np.arange(k0, k1)[:, None] + (np.arange(50) + 0.5)[None, :] / 50) * PERIOD
    return grid.mean(axis=1), np.interp(grid, t, v).mean(axis=1)


def level(t, v, t1, what):
    """VOUT's mean over the CYCLES whole cycles ending at t1, which must be settled."""
    keep = t <= t1 + 1e-15
    try:
        t0, _ = measure.settled(t[keep], v[keep], PERIOD, CYCLES)
    except measure.MeasureError as e:
        raise measure.MeasureError(f"{what}: {e}") from e
    return float(cycle_means(t, v, t0, t1)[1].mean())


def overshoots(t, v, what):
    """{vrefc,load}_{over,step}_mv: each step's final change of VOUT and the peak of its
    cycle means over the final level after it."""
    if t[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"{what}: the run stopped at {t[-1]:.4g} s")
    start = level(t, v, np.floor(T_REF / PERIOD) * PERIOD, f"{what}, before the VREFC step")
    out = {}
    for name, t0, t1, before in (("vrefc", T_REF, np.floor(T_LOAD / PERIOD) * PERIOD, start),
                                 ("load", T_LOAD, t[-1], None)):
        final = level(t, v, t1, f"{what}, after the {name} step")
        if before is None:
            before = out["vrefc_final"]
        _, means = cycle_means(t, v, t0, t1)
        out[f"{name}_step_mv"] = 1e3 * (final - before)
        out[f"{name}_over_mv"] = 1e3 * (float(means.max()) - final)
        out[f"{name}_final"] = final
    if not out["vrefc_step_mv"] > 1e3 * MIN_STEP_V:
        raise measure.MeasureError(
            f"{what}: VOUT moved {out['vrefc_step_mv']:.1f} mV with VREFC's step: the clamp "
            "does not hold this point")
    return {k: val for k, val in out.items() if k.endswith("_mv")}


def main():
    w = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "clamp_step.txt",
                            list(POINTS.values()))
    for point, vec in POINTS.items():
        for name, value in overshoots(w["t"], w[vec], point).items():
            print(f"{point}_{name} = {value:.3f}")


if __name__ == "__main__":
    post.run(main, "clamp_step")
