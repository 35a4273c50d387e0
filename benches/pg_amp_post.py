"""Post script of bench pg_amp: counts power-good's edges on the amplitude profile of
pg_amp.sp. Figures: extra_edges, how many edges differ from exactly one rising edge on
the slow ramp and one falling edge after the drop (row pg_one_edge: 0); pg_end_v, PG at
the end, at 1.0 V amplitude (row pg_drop_low: at most 0.3 V). Printed beside them: the
VOUT at which PG rose and the time from the drop to PG's fall. The run is no figure unless
it reached its stop time and PG was high before the drop (else pg_end_v would pass a
circuit whose PG never rose).
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

STOP, DROP = 95e-6, 75e-6


def main():
    w = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "pg_amp.txt", ["v(vout)", "v(pg)", "v(env)"])
    t, vout, pg = w["t"], w["v(vout)"], w["v(pg)"]
    if t[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {t[-1]:.4g} s, before {STOP:g} s")
    before = (t > DROP - 5e-6) & (t < DROP)
    if not np.all(pg[before] > 0.7 * vout[before]):
        raise measure.MeasureError("PG was not high before the drop, so its fall is not measured")
    high, low = 0.7 * float(np.mean(vout[before])), 0.3
    rising, falling = measure.count_edges(t, pg, high, low)
    rise_at = np.nonzero((pg[1:] >= high) & (pg[:-1] < high))[0]
    fall_at = np.nonzero((pg[1:] <= low) & (pg[:-1] > low) & (t[1:] > DROP))[0]
    print(f"extra_edges = {abs(rising - 1) + abs(falling - 1)}")
    print(f"pg_end_v = {float(pg[-1]):.4f}")
    print(f"rising_edges = {rising}")
    print(f"falling_edges = {falling}")
    if len(rise_at):
        print(f"vout_at_rise_v = {float(vout[rise_at[0]]):.4f}")
    if len(fall_at):
        print(f"fall_delay_us = {(float(t[fall_at[0]]) - DROP) * 1e6:.3f}")
        print(f"vout_at_fall_v = {float(vout[fall_at[0]]):.4f}")


if __name__ == "__main__":
    post.run(main, "pg_amp")
