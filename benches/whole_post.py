"""Post script of bench whole: judges the RF-on waveform that whole.sp wrote.

Figures: ok = 1 when the reference started, VOUT settled and power-good asserted once and
stayed high to the end; pg_peak_v, the highest PG over the whole run (row pg_low at 1.0 V).
Also printed: the times at which each happened, the settled VOUT and its ripple.
A run that fails is never a figure (review R9): the post exits non-zero when the run did
not reach its stop time, when VOUT did not settle at a plausible level, when the gate
bias (mbar_gbias's GB) moved by 1 mV or more over the run's last 10 us (review R11), or
when the reference is not up; the same checks hold at 1.0 V, so a dead circuit cannot pass
pg_low by printing a low PG.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

PERIOD = 1 / 13.56e6
STOP = 50e-6
NAMES = ["v(vout)", "v(pg)", "v(xdut.xgb.gb)", "v(xdut.ibc)", "v(xdut.sg)"]
REF_UP_V = 0.25     # the clamp's bias diode (IBC) at its current; about 0 with no reference


def first_time(t, y, level):
    idx = np.nonzero(y >= level)[0]
    return float(t[idx[0]]) if len(idx) else None


def main():
    w = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "whole.txt", NAMES)
    t, vout, pg, ibc = w["t"], w["v(vout)"], w["v(pg)"], w["v(xdut.ibc)"]
    if t[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {t[-1]:.4g} s, before {STOP:g} s")
    t0, t1 = measure.settled(t, vout, PERIOD)
    settled = (t >= t0) & (t <= t1)
    v_dc = float(np.mean(vout[settled]))
    if not 0.5 <= v_dc <= 1.5:
        raise measure.MeasureError(f"VOUT settled at {v_dc:.3f} V, outside a plausible 0.5 to 1.5 V")
    v_gb_drift = measure.drift(t, w["v(xdut.xgb.gb)"], PERIOD, span=10e-6, what="V_GB")
    ibc_end = float(np.mean(ibc[settled]))
    if ibc_end < REF_UP_V:
        raise measure.MeasureError(f"the reference is not up: IBC's diode is at {ibc_end:.3f} V at the end")
    t_ref = first_time(t, ibc, 0.9 * ibc_end)
    t_vout = first_time(t, vout, 0.98 * v_dc)
    rising, falling = measure.count_edges(t, pg, 0.7 * v_dc, 0.3 * v_dc)
    high_at_end = bool(np.min(pg[settled]) > 0.7 * v_dc)
    ok = rising == 1 and falling == 0 and high_at_end
    t_pg = first_time(t, pg, 0.5 * v_dc)
    print(f"ok = {int(ok)}")
    print(f"pg_peak_v = {float(np.max(pg)):.4f}")
    print(f"vout_v = {v_dc:.4f}")
    print(f"ripple_v = {float(np.ptp(vout[settled])):.4f}")
    print(f"v_gb_v = {float(np.mean(w['v(xdut.xgb.gb)'][settled])):.4f}")
    print(f"v_gb_drift_mv = {v_gb_drift * 1e3:.4f}")
    print(f"pg_rising_edges = {rising}")
    print(f"pg_falling_edges = {falling}")
    print(f"t_ref_us = {t_ref * 1e6:.3f}")
    print(f"t_vout_us = {t_vout * 1e6:.3f}")
    if t_pg is not None:
        print(f"t_pg_us = {t_pg * 1e6:.3f}")


if __name__ == "__main__":
    post.run(main, "whole")
