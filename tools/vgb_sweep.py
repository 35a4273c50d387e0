"""Design experiment for the gate bias: PCE and VOUT against an ideal V_GB.

The whole of mbar as spice/mbar.spice joins it, except that mbar_gbias is replaced by an
ideal DC source VGB through two rhigh gate resistors of 0.5 x 18.3 um (50 kohm at tt),
those of mbar_gbias. The coil of benches/coil.sp and the PMU and load of
benches/common.sp are those of benches/rf.py, and P_out is taken at that rload. For each
V_GB, a search on the coil's open-circuit amplitude (at most 6 runs) to VOUT = 1.200 V
+- 5 mV, then PCE, VCE, k_eff, the switch's threshold and the turn-on phase, by
mbar.measure as the `pce` bench takes them. With --amplitude VA there is no search: one
run at that amplitude for each V_GB, which gives the V_GB that makes the most VOUT there.

Each run starts from the operating point with VOUT held at --ic (1.2 V), so the coupling
capacitors start charged and V_GB is ideal from t = 0; RF is on from t = 0 and each run
lasts --stop. A run that has not settled (mbar.measure.settled) gives no figure.

The corner comes from signoff's own header: run a deck bench that includes every leaf
block at the corner first, then point this script at its run folder, whose run.sp gives
the header (models, .temp, seed, options) and cells.spice the leaf blocks:

    signoff sim signoff/mbar.toml iq --corner tt,slow,fast --out build/hdr
    python3 tools/vgb_sweep.py --corner slow --run build/hdr/spec/iq/slow \
        --gap 0.60 0.55 0.50 0.45 0.40 0.35
    python3 tools/vgb_sweep.py --corner slow --run build/hdr/spec/iq/slow \
        --amplitude 1.0 --ic 0.75 --stop 40e-6 --vgb 0.30 0.36 0.42 0.48

--gap lists the V_GB points as gaps below the switch's threshold at that corner (Vgs at
0.1 uA per um, Vds 0.1 V, as `pce` prints vth_sw); --vgb gives them in volts instead.
Output: build/vgb/<corner>.csv (or <corner>_va<VA>.csv) and one line a point; runs in
build/vgb/<corner>/.
"""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import rf  # noqa: E402
from benches.pce import CLAMPED, RUNS, TARGET, TOLERANCE, TOP  # noqa: E402
from mbar import measure  # noqa: E402

SAVES = ["v(la)", "v(lb)", "v(vout)", "i(vla)", "i(vlb)", "v(xdut.g1)"]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def corner_files(run_dir):
    """signoff's header lines and leaf netlist from one of its deck runs."""
    run_dir = Path(run_dir).resolve()
    deck, cells = run_dir / "run.sp", run_dir / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise rf.RunFailed(f"{run_dir} holds no run.sp and cells.spice of a signoff run")
    lines = deck.read_text().splitlines()
    cut = [i for i, line in enumerate(lines) if re.fullmatch(r"\.include\s+cells\.spice\s*", line.strip())]
    if len(cut) != 1:
        raise rf.RunFailed(f"{deck}: no single '.include cells.spice' line ends its header")
    header = lines[:cut[0]]
    if not any(line.startswith(".temp") for line in header) or \
            not any("cornerMOShv.lib" in line for line in header):
        raise rf.RunFailed(f"{deck}: its header has no .temp or no hv MOS corner")
    text = cells.read_text()
    for cell in ("mbar_core", "mbar_iref", "mbar_div", "mbar_clamp", "mbar_pgood"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise rf.RunFailed(f"{cells} does not define {cell}")
    return "\n".join(header) + "\n", cells


def spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI if (osdi / name).is_file()]
    if len(lines) < 4:
        raise rf.RunFailed(f"the kit's OSDI models are not in {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(header, cells, va, vgb, stop, preset=True, ic_vout=TARGET):
    ic = f".ic v(vout)={ic_vout}\n" if preset else ""
    return f"""* mbar with an ideal gate bias {vgb:.4f} V, RF-on at {va:.6g} V per half-winding
.include "{header}"
.include "{cells}"
.include "{rf.COMMON}"
.include "{ROOT}/benches/coil.sp"
* mbar of spice/mbar.spice less mbar_gbias; GB is the ideal gate bias.
.subckt mbar_vgb LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG GB
XCORE LA LB G1 G2 VOUT SG TRIM1 TRIM0 VSS mbar_core
XREF VOUT IBC IBP VSS mbar_iref
XDIV VOUT FBC FBP HYS VSS mbar_div
XCL FBC VREFC IBC SG VOUT VSS mbar_clamp
XPG FBP VREFP IBP PG HYS VOUT VSS mbar_pgood
XR1 GB G1 VSS rhigh w=0.5u l=18.3u b=0
XR2 GB G2 VSS rhigh w=0.5u l=18.3u b=0
.ends mbar_vgb
XCOIL CA CB VOUT mbar_coil va={va:.6g}
VLA CA LA 0
VLB CB LB 0
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG GB mbar_vgb
VGB GB 0 {vgb:.5f}
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {{rload}}
CLOAD VOUT 0 {{cload}}
{ic}{rf.run_lines(stop, SAVES)}"""


def threshold(header, folder):
    """The switch's Vgs at 0.1 uA/um, Vds 0.1 V (benches/rf.py, as benches/pce.py takes it)."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    return rf.threshold(header, folder)


def one(header, cells, folder, va, vgb, stop, vth, preset=True, ic_vout=TARGET):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    rf.run(deck(header, cells, va, vgb, stop, preset, ic_vout), folder.name, folder)
    w = measure.load_wrdata(folder / "wave.txt", SAVES)
    if w["t"][-1] < stop * (1 - 1e-6):
        raise rf.RunFailed(f"{folder} stopped at {w['t'][-1]:.4g} s, before {stop:g} s")
    got = rf.conversion(w)
    t0, t1 = measure.settled(w["t"], w["v(vout)"], rf.PERIOD)
    grid = np.linspace(t0, t1, 20 * 400, endpoint=False)
    g1 = np.interp(grid, w["t"], w["v(xdut.g1)"])
    la = np.interp(grid, w["t"], w["v(la)"])
    got["k_eff"] = float(np.ptp(g1) / 2 / got["va_v"])
    try:
        got["phase_deg"] = measure.turn_on_phase(grid, g1, la, vth, rf.PERIOD)
    except measure.MeasureError:
        got["phase_deg"] = float("nan")   # the gate never reaches vth: printed as such
    got["cpu_s"] = rf.cpu_seconds(folder)
    return got


def search(header, cells, work, vgb, stop, vth, start, preset):
    """Amplitude for VOUT = 1.200 V +- 5 mV: secant between unclamped points, bisection
    inside the bracket when the secant leaves it or a point sits on the clamp."""
    tried, lo, hi = [], None, None
    va = start
    for n in range(RUNS):
        got = one(header, cells, work / f"vgb{vgb:.4f}_{n}", va, vgb, stop, vth, preset)
        y = got["vout_v"]
        print(f"  vgb {vgb:.4f} run {n}: va {va:.4f} -> vout {y:.4f}, pce {got['pce_pct']:.2f} %, "
              f"cpu {got['cpu_s']:.0f} s", flush=True)
        tried.append((va, y, got))
        if abs(y - TARGET) <= TOLERANCE:
            return va, got, tried
        if y < TARGET:
            lo = va if lo is None else max(lo, va)
        else:
            hi = va if hi is None else min(hi, va)
        free = [(x, v) for x, v, _ in tried if v < CLAMPED]
        if len(free) >= 2 and free[-1][1] != free[-2][1]:
            (x0, y0), (x1, y1) = free[-2], free[-1]
            nxt = x1 - (y1 - TARGET) * (x1 - x0) / (y1 - y0)
        elif y >= CLAMPED:
            nxt = va - 0.15
        else:
            nxt = va + (TARGET - y) / 0.9      # about 0.9 V of VOUT a volt of amplitude
        if lo is not None and hi is not None and not lo < nxt < hi:
            nxt = (lo + hi) / 2
        va = float(min(max(nxt, 0.8), TOP))
    raise rf.RunFailed(f"V_GB {vgb:.4f}: no amplitude within {RUNS} runs gave {TARGET} V")


def point(args):
    header, cells, work, vgb, stop, vth, start, preset = args
    try:
        va, got, tried = search(header, cells, work, vgb, stop, vth, start, preset)
        return dict(vgb=vgb, gap=vth - vgb, va_open=va, runs=len(tried), **got)
    except (measure.MeasureError, rf.RunFailed) as error:
        print(f"V_GB {vgb:.4f}: no figure: {error}", file=sys.stderr)
        return dict(vgb=vgb, gap=vth - vgb, va_open=float("nan"), pce_pct=float("nan"))


def fixed(args):
    """One run at a fixed amplitude: VOUT, PCE and VCE there (no search)."""
    header, cells, work, vgb, stop, vth, va, preset, ic_vout = args
    try:
        got = one(header, cells, work / f"vgb{vgb:.4f}_va{va:g}", va, vgb, stop, vth, preset, ic_vout)
        return dict(vgb=vgb, gap=vth - vgb, va_open=va, runs=1, **got)
    except (measure.MeasureError, rf.RunFailed) as error:
        print(f"V_GB {vgb:.4f}: no figure: {error}", file=sys.stderr)
        return dict(vgb=vgb, gap=vth - vgb, va_open=va, pce_pct=float("nan"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, help="the name the run folder's corner has")
    parser.add_argument("--run", required=True, help="a signoff run folder (run.sp, cells.spice)")
    parser.add_argument("--gap", type=float, nargs="*", default=[], help="V_GB as Vth minus this, V")
    parser.add_argument("--vgb", type=float, nargs="*", default=[], help="V_GB, V")
    parser.add_argument("--stop", type=float, default=20e-6, help="each run's length from RF-on, s")
    parser.add_argument("--start", type=float, default=1.5, help="first amplitude tried, V")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--from-rf-on", action="store_true", help="start with VOUT at 0 V, not --ic")
    parser.add_argument("--amplitude", type=float, help="one run at this amplitude, no search")
    parser.add_argument("--ic", type=float, default=TARGET, help="VOUT at the start, V")
    args = parser.parse_args()
    header_text, cells = corner_files(args.run)
    work = ROOT / "build" / "vgb" / args.corner
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.sp"
    header.write_text(header_text)
    vth = threshold(header, work / "vth")
    print(f"corner {args.corner}: vth_sw = {vth:.4f} V", flush=True)
    points = [vth - g for g in args.gap] + list(args.vgb)
    if not points:
        raise SystemExit("give --gap or --vgb")
    with ThreadPoolExecutor(args.jobs) as pool:
        if args.amplitude is None:
            if args.ic != TARGET:
                raise SystemExit("--ic goes with --amplitude: the search starts at the target")
            rows = list(pool.map(point, [(header, cells, work, v, args.stop, vth, args.start,
                                          not args.from_rf_on) for v in points]))
        else:
            rows = list(pool.map(fixed, [(header, cells, work, v, args.stop, vth, args.amplitude,
                                          not args.from_rf_on, args.ic) for v in points]))
    keys = ["vgb", "gap", "pce_pct", "vce_pct", "va_open", "va_v", "vout_v", "k_eff",
            "phase_deg", "runs", "cpu_s"]
    name = args.corner if args.amplitude is None else f"{args.corner}_va{args.amplitude:g}"
    out = ROOT / "build" / "vgb" / f"{name}.csv"
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, keys, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{k}={row[k]:.4g}" if isinstance(row.get(k), float) else f"{k}={row.get(k)}"
                       for k in keys))
    if any(not np.isfinite(row["pce_pct"]) for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
