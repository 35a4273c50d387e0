"""Design experiment for the conduction window (review R1, R2), at one corner.

The rectifier (mbar_core) with its gate bias (mbar_gbias) fed by an ideal IBG, on the coil
of benches/coil.sp into 1 kohm || 400 pF: for each gate-bias current and each trim code,
a secant search on the coil amplitude to VOUT = 1.200 V +- 5 mV, then PCE, VCE, k_eff and
V_GB. The transient starts from the operating point, where the ideal IBG has already set
V_GB, so each run is short. The results go into docs/notes/r1-window.md.

    python3 tools/window_sweep.py [--corner tt] [--out build/window_tt.csv]
"""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import rf  # noqa: E402
from mbar import measure  # noqa: E402

PERIOD = 1 / 13.56e6
IBGS = (25e-9, 50e-9, 100e-9)
CORNERS = {"tt": ("tt", 27, "typ"), "slow": ("ss", -40, "wcs"), "fast": ("ff", 105, "bcs")}
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
SAVES = ["v(la)", "v(lb)", "v(vout)", "i(vla)", "i(vlb)", "v(g1)", "v(ibg)"]


def deck(corner, va, ibg, code, stop=60e-6):
    process, temp, passive = CORNERS[corner]
    return f"""* window sweep
.lib {MODELS}/cornerMOShv.lib mos_{process}
.lib {MODELS}/cornerCAP.lib cap_{passive}
.lib {MODELS}/cornerRES.lib res_{passive}
.temp {temp}
.include {ROOT}/spice/mbar_core.spice
.include {ROOT}/spice/mbar_gbias.spice
.include {ROOT}/benches/coil.sp
XCOIL CA CB VOUT mbar_coil va={va:.6g}
VLA CA LA 0
VLB CB LB 0
XCORE LA LB G1 G2 VOUT SG T1 T0 0 mbar_core
XGB IBG G1 G2 0 mbar_gbias
IBG 0 IBG {ibg:.4g}
VT1 T1 0 {1.2 * int(code[0])}
VT0 T0 0 {1.2 * int(code[1])}
VSG SG 0 0
RL VOUT 0 1k
CL VOUT 0 400p
.options method=gear reltol=1e-4
.tran 0.18n {stop:.4g} 0 0.37n
.save {' '.join(SAVES)}
.control
run
wrdata wave.txt {' '.join(SAVES)}
.endc
.end
"""


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}/psp103.osdi\nosdi {OSDI}/r3_cmc.osdi\n")
    rf.run(text, folder.name, folder)
    w = measure.load_wrdata(folder / "wave.txt", SAVES)
    got = measure.conversion(w["t"], w["v(la)"], w["v(lb)"], w["v(vout)"], w["i(vla)"], w["i(vlb)"], 1e3, PERIOD)
    t0, t1 = measure.settled(w["t"], w["v(vout)"], PERIOD)
    inside = (w["t"] >= t0) & (w["t"] <= t1)
    got["k_eff"] = float(np.ptp(w["v(g1)"][inside]) / 2 / got["va_v"])
    got["v_gb"] = float(np.mean(w["v(ibg)"][inside]))
    return got


def point(args):
    corner, ibg, code, work, stop = args
    try:
        return search(corner, ibg, code, work, stop)
    except (measure.MeasureError, rf.RunFailed) as error:
        print(f"{corner} ibg {ibg:.3g} code {code}: no figure: {error}", file=sys.stderr)
        return dict(corner=corner, ibg_na=ibg * 1e9, code=code, va_open=float("nan"), pce_pct=float("nan"))


def search(corner, ibg, code, work, stop):
    tried = []
    for n in range(6):
        if n < 2:
            va = (1.65, 1.75)[n]
        else:
            (x0, y0), (x1, y1) = tried[-2], tried[-1]
            if y1 == y0:
                raise rf.RunFailed("the secant search met a flat VOUT")
            va = x1 - (y1 - 1.2) * (x1 - x0) / (y1 - y0)
        got = simulate(work / f"{corner}_{ibg:.3g}_{code}_{n}", deck(corner, va, ibg, code, stop))
        tried.append((va, got["vout_v"]))
        if abs(got["vout_v"] - 1.2) <= 0.005:
            return dict(corner=corner, ibg_na=ibg * 1e9, code=code, va_open=va, **got)
    return dict(corner=corner, ibg_na=ibg * 1e9, code=code, va_open=float("nan"), pce_pct=float("nan"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--ibg", type=float, nargs="*", default=IBGS, help="gate-bias currents, A")
    parser.add_argument("--stop", type=float, default=60e-6, help="transient length, s")
    parser.add_argument("--codes", nargs="*", default=("00", "01", "10", "11"))
    args = parser.parse_args()
    work = ROOT / "build" / "window" / args.corner
    jobs = [(args.corner, ibg, code, work, args.stop) for ibg in args.ibg
            for code in args.codes]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(point, jobs))
    out = Path(args.out or ROOT / "build" / f"window_{args.corner}.csv")
    out.parent.mkdir(parents=True, exist_ok=True)
    keys = ["corner", "ibg_na", "code", "va_open", "vout_v", "pce_pct", "vce_pct", "k_eff", "v_gb"]
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, keys, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{key}={row.get(key, float('nan')):.4g}" if isinstance(row.get(key), float) else f"{key}={row.get(key)}" for key in keys))


if __name__ == "__main__":
    main()
