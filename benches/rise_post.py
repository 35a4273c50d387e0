"""Post script of benches rise_step and rise_ramp: whether the rail settles after the amplitude rises into the clamp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

PERIOD = 1 / 13.56e6
CYCLES = 60
NAMES = ["v(vout)", "v(xdut.sx)", "v(pg)"]


def figures(t, vout, sx, pg, stop):
    """The bench's figures from its waveforms; a run that did not reach `stop` is none."""
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {t[-1]:.4g} s, before {stop:g} s")
    previous, last = measure.window_means(t, vout, PERIOD, CYCLES)
    rising, falling = measure.count_edges(t, pg, high=0.7 * last, low=0.3)
    return {
        "settle_mv": abs(last - previous) * 1e3,
        "vout_v": last,
        "sx_max_v": measure.window_max(t, sx, PERIOD, CYCLES),
        "pg_extra_edges": abs(rising - 1) + falling,
        "pg_end_v": float(pg[-1]),
    }


def main():
    stop = float(sys.argv[1]) * 1e-6
    w = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "rise.txt", NAMES)
    out = figures(w["t"], w["v(vout)"], w["v(xdut.sx)"], w["v(pg)"], stop)
    for key, value in out.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    post.run(main, "rise")
