"""The datasheet's curves (docs/datasheet.md): PCE and VCE against amplitude, transistors
and model, and against load, model. Hand-written; `make datasheet-plots`, outside CI.

Reads the transistors' points from build/sweeps/curves/CORNER.csv (`make curves`) and
runs the real-number model (model/mbar.sv through model/mbar_point.sv, in Icarus) with
model/params/CORNER.txt (`make model-params`):
  - over the amplitude, 1.0 to 2.4 V per half-winding in 0.05 V steps, 1 kohm || 400 pF;
  - at 1.2 V out (the amplitude searched, as bench pce does) against the load resistance,
    500 ohm to 12 kohm, || 400 pF.
Writes docs/datasheet/pce_amplitude.png, docs/datasheet/pce_load.png and the model's
points as build/datasheet/model_amplitude.csv and build/datasheet/model_load.csv (the
figures the datasheet quotes). A missing table, a model that gives no point, or a point
that is not a number stops it with an error: no plot is drawn from part of the data.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": "tt, 27 C", "slow": "slow: ss, -40 C", "fast": "fast: ff, 105 C"}
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
AMPS = np.round(np.arange(1.0, 2.4001, 0.05), 3)
LOADS = [500, 700, 1000, 1500, 2000, 3000, 5000, 7000, 10000, 12000]


class PlotError(Exception):
    pass


def transistors(corner):
    path = ROOT / "build/sweeps/curves" / f"{corner}.csv"
    if not path.is_file():
        raise PlotError(f"no {path}: run make curves")
    rows = list(csv.DictReader(path.open()))
    out = [(float(r["va_open_v"]), float(r["pce_pct"]), float(r["vce_pct"]))
           for r in rows if r["pce_pct"] != "failed"]
    failed = [float(r["va_open_v"]) for r in rows if r["pce_pct"] == "failed"]
    if not out:
        raise PlotError(f"{path} holds no point")
    return out, failed


def compile_model(corner, folder):
    params = ROOT / "model/params" / f"{corner}.txt"
    if not params.is_file():
        raise PlotError(f"no {params}: run make model-params")
    vvp = folder / f"mbar_point_{corner}.vvp"
    done = subprocess.run(["iverilog", "-g2012", f'-Pmbar_point.PARAMS="{params}"', "-o",
                           str(vvp), str(ROOT / "model/mbar.sv"),
                           str(ROOT / "model/mbar_point.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"iverilog: {done.stderr[:300]}")
    return vvp


def point(vvp, *plusargs):
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    out = done.stdout
    if "mbar_point: done" not in out or "error" in out.lower() or "out of reach" in out:
        raise PlotError(f"the model gave no point at {plusargs}: {out[-300:]}")
    got = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    for k in ("pce_pct", "vce_pct", "vout_v", "va_open_v"):
        if not np.isfinite(got.get(k, np.nan)):
            raise PlotError(f"the model's {k} at {plusargs} is not a number")
    return got


def main():
    build = ROOT / "build/datasheet"
    build.mkdir(parents=True, exist_ok=True)
    out = ROOT / "docs/datasheet"
    out.mkdir(parents=True, exist_ok=True)
    amp_rows, load_rows = [], []
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    fig2, (bx1, bx2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, label in CORNERS.items():
        vvp = compile_model(corner, build)
        model = [point(vvp, f"+va={a}", "+rload=1000", "+cload=400e-12") for a in AMPS]
        for a, m in zip(AMPS, model):
            amp_rows.append([corner, a, m["vout_v"], m["pce_pct"], m["vce_pct"]])
        tr, failed = transistors(corner)
        c = COLOURS[corner]
        ax1.plot(AMPS, [m["pce_pct"] for m in model], color=c, label=f"{label}, model")
        ax1.plot([p[0] for p in tr], [p[1] for p in tr], "o", color=c, ms=4,
                 label=f"{label}, transistors")
        ax2.plot(AMPS, [m["vce_pct"] for m in model], color=c)
        ax2.plot([p[0] for p in tr], [p[2] for p in tr], "o", color=c, ms=4)
        for a in failed:
            ax1.plot([a], [3], "x", color=c, ms=7,
                     label=f"{label}, {a:.1f} V: run not settled, no figure")
        loads = [point(vvp, "+vout=1.2", f"+rload={r}", "+cload=400e-12", "+va_max=3.0")
                 for r in LOADS]
        for r, m in zip(LOADS, loads):
            load_rows.append([corner, r, m["va_open_v"], m["pce_pct"], m["vce_pct"]])
        bx1.semilogx(LOADS, [m["pce_pct"] for m in loads], "o-", color=c, ms=3, label=label)
        bx2.semilogx(LOADS, [m["vce_pct"] for m in loads], "o-", color=c, ms=3)
    ax1.set(xlabel="open-circuit amplitude per half-winding (V)", ylabel="PCE (%)",
            ylim=(0, 100), title="PCE, 1 kohm || 400 pF")
    ax2.set(xlabel="open-circuit amplitude per half-winding (V)", ylabel="VCE (%)",
            ylim=(60, 100), title="VCE, 1 kohm || 400 pF")
    ax1.legend(fontsize=6, loc="lower left")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "pce_amplitude.png", dpi=100)
    bx1.set(xlabel="load resistance (ohm), || 400 pF", ylabel="PCE (%)", ylim=(40, 100),
            title="PCE at 1.2 V out, model")
    bx2.set(xlabel="load resistance (ohm), || 400 pF", ylabel="VCE (%)", ylim=(80, 100),
            title="VCE at 1.2 V out, model")
    bx1.legend(fontsize=7)
    for ax in (bx1, bx2):
        ax.grid(alpha=0.3, which="both")
    fig2.tight_layout()
    fig2.savefig(out / "pce_load.png", dpi=100)
    with (build / "model_amplitude.csv").open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "va_open_v", "vout_v", "pce_pct", "vce_pct"])
        w.writerows(amp_rows)
    with (build / "model_load.csv").open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "rload_ohm", "va_open_v", "pce_pct", "vce_pct"])
        w.writerows(load_rows)
    print(f"wrote {out / 'pce_amplitude.png'}, {out / 'pce_load.png'}, "
          f"{build / 'model_amplitude.csv'}, {build / 'model_load.csv'}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        sys.exit(1)
