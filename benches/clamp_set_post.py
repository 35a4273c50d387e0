"""Post script of bench clamp_set: the clamp's set point at about 100 uA and 5 mA of shunt
current (benches/clamp_set.sp). Figures: vout_light_v, vout_full_v (rows
clamp_set_light and clamp_set_full: mean + 3 sigma of 30 mismatch samples at most
1.3 V), drift_light_mv, drift_full_mv. A run short of its stop time or not settled
(1 mV or more between the last two 10 us means of a step) is no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

STOP = 200e-6
STEPS = {"light": 100e-6, "full": 200e-6}   # the end of each current step
DRIFT_LIMIT_V = 1e-3


def mean(t, v, t0, t1):
    return float(np.mean(np.interp(np.linspace(t0, t1, 2000), t, v)))


def levels(path):
    """{"light": (VOUT, drift_mv), "full": (...)} from the clamp_set.txt at path."""
    w = measure.load_wrdata(path, ["v(vout)"])
    t, v = w["t"], w["v(vout)"]
    if t[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {t[-1]:.4g} s, before {STOP:g} s")
    out = {}
    for name, end in STEPS.items():
        late, early = mean(t, v, end - 10e-6, end), mean(t, v, end - 20e-6, end - 10e-6)
        if abs(late - early) >= DRIFT_LIMIT_V:
            raise measure.MeasureError(
                f"VOUT drifted {1e3 * (late - early):+.2f} mV over the {name} step's last "
                "10 us: not settled")
        out[name] = (mean(t, v, end - 20e-6, end), 1e3 * abs(late - early))
    return out


def main():
    out = levels(Path(os.environ["SIGNOFF_DIR"]) / "clamp_set.txt")
    for name, (level, drift) in out.items():
        print(f"vout_{name}_v = {level:.5f}")
        print(f"drift_{name}_mv = {drift:.4f}")


if __name__ == "__main__":
    post.run(main, "clamp_set")
