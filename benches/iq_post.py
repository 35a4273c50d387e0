"""Post script of bench iq: the quiescent current into VOUT at 1.2 V, judged on a live
circuit (review R15). Reads iq.txt that benches/iq.sp wrote; mbar.measure.quiescent fails
the run unless VOUT is 1.2 V +- 10 mV over the window and IBC and IBP are up.
Figures: iq_ua (row iq), leak_ua (the switches' leakage through LA and LB, beside it),
vout_v, ibc_v, ibp_v.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from mbar import measure, post  # noqa: E402

STOP = 1e-3
WINDOW = (0.9e-3, 1e-3)
NAMES = ["i(viq)", "i(vla)", "i(vlb)", "v(vout)", "v(xm.ibc)", "v(xm.ibp)"]


def main():
    w = measure.load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "iq.txt", NAMES)
    t = w["t"]
    if t[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {t[-1]:.4g} s, before {STOP:g} s")
    got = measure.quiescent(t, w["i(viq)"], w["v(vout)"],
                            {"ibc": w["v(xm.ibc)"], "ibp": w["v(xm.ibp)"]}, *WINDOW)
    g = np.linspace(*WINDOW, 1000)
    leak = float(np.mean(np.interp(g, t, w["i(vla)"] + w["i(vlb)"])))
    print(f"iq_ua = {got['iq_a'] * 1e6:.4f}")
    print(f"leak_ua = {leak * 1e6:.4f}")
    print(f"vout_v = {got['vout_v']:.4f}")
    print(f"ibc_v = {got['refs']['ibc']:.4f}")
    print(f"ibp_v = {got['refs']['ibp']:.4f}")


if __name__ == "__main__":
    post.run(main, "iq")
