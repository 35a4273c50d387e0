"""Bench curves: PCE and VCE against the coil's open-circuit amplitude, 1 kohm || 400 pF.

One RF-on run of STOP (30 us, benches/pce.py) at each amplitude of AMPLITUDES, one after the other, at
the corner's trim code (the default, 10, unless the corner sets trim1 and trim0: benches/
rf.py, trim_code). Each run is bench pce's (pce.one): the same deck, the same settling
check on VOUT (its last 20 cycles, mbar.measure.settled inside mbar.measure.conversion)
and on the gate bias GB (its last 10 us, mbar.measure.drift), the same figures
(architecture, definitions), at the load of benches/common.sp that the deck includes
(benches/rf.py, load); V_GB is GB's mean over the settled cycles.

Writes curves.csv in $SIGNOFF_DIR, one row an amplitude (CSV_COLUMNS), and prints each
point's figures as NAME_aXY_UNIT = number, XY the amplitude in tenths of a volt
(pce_a18_pct at 1.8 V). A point whose run fails (ngspice error, not settled, dead VOUT)
is named on stderr and written to the CSV with "failed" in every column but va_open_v;
the other points are kept, and the bench exits 1 at the end if any point failed.
"""

import csv
import math
import resource
import sys

import numpy as np

sys.path.insert(0, ".")
from benches import pce, rf  # noqa: E402
from mbar import measure  # noqa: E402

AMPLITUDES = (1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)  # V per half-winding, open circuit
CSV_COLUMNS = ("va_open_v", "va_v", "vout_v", "ripple_v", "pin_mw", "pout_mw", "pce_pct",
               "vce_pct", "v_gb_v", "cpu_s")
FAILED = "failed"


def tag(va):
    """'a18' for 1.8 V: the amplitude in tenths of a volt, for figure names. An amplitude
    that is not a positive whole number of tenths raises ValueError."""
    if not (math.isfinite(va) and va > 0 and abs(va * 10 - round(va * 10)) < 1e-6):
        raise ValueError(f"amplitude {va!r} V is not a positive whole number of tenths")
    return f"a{round(va * 10)}"


def point(va, n):
    """One amplitude: bench pce's run and checks, V_GB over its settled cycles."""
    got, w = pce.one(va, n)
    v_gb = float(np.mean(pce.window(w, got)[pce.GB]))
    return {"va_open_v": va, "va_v": got["va_v"], "vout_v": got["vout_v"],
            "ripple_v": got["ripple_v"], "pin_mw": got["pin_w"] * 1e3,
            "pout_mw": got["pout_w"] * 1e3, "pce_pct": got["pce_pct"],
            "vce_pct": got["vce_pct"], "v_gb_v": v_gb, "cpu_s": got["cpu_s"]}


def figures(row):
    """The figure lines of one point, or none for a failed one."""
    if row["pce_pct"] == FAILED:
        return []
    a = tag(row["va_open_v"])
    names = {"va_v": f"va_{a}_v", "vout_v": f"vout_{a}_v", "ripple_v": f"ripple_{a}_v",
             "pin_mw": f"pin_{a}_mw", "pout_mw": f"pout_{a}_mw", "pce_pct": f"pce_{a}_pct",
             "vce_pct": f"vce_{a}_pct", "v_gb_v": f"v_gb_{a}_v", "cpu_s": f"cpu_{a}_s"}
    return [f"{name} = {row[key]:.4f}" for key, name in names.items()]


def write_csv(path, rows):
    """rows: one dict a point with every column of CSV_COLUMNS, a number or FAILED."""
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(CSV_COLUMNS)
        for row in rows:
            if set(row) != set(CSV_COLUMNS):
                raise ValueError(f"write_csv: a row with columns {sorted(row)}")
            out.writerow([row[c] if row[c] == FAILED else f"{float(row[c]):.6g}"
                          for c in CSV_COLUMNS])


def main():
    print(f"trim_code = {rf.trim_code()}")
    rows, failed = [], []
    for n, va in enumerate(AMPLITUDES):
        tag(va)
        try:
            row = point(va, n)
        except (rf.RunFailed, measure.MeasureError) as error:
            print(f"curves: the point at {va:.1f} V failed: {error}", file=sys.stderr)
            failed.append(va)
            row = {c: FAILED for c in CSV_COLUMNS} | {"va_open_v": va}
        rows.append(row)
    write_csv(rf.Path(rf.env("SIGNOFF_DIR")) / "curves.csv", rows)
    for row in rows:
        for line in figures(row):
            print(line)
    print(f"points_failed = {len(failed)}")
    print(f"cpu_s = {sum(r['cpu_s'] for r in rows if r['cpu_s'] != FAILED):.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    if failed:
        print(f"curves: {len(failed)} of {len(AMPLITUDES)} points failed, at "
              f"{', '.join(f'{va:.1f}' for va in failed)} V", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except rf.RunFailed as error:
        print(f"curves bench failed: {error}", file=sys.stderr)
        sys.exit(1)
