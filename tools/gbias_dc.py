"""DC operating point of the gate bias (mbar_gbias fed by mbar_iref), for its header.

mbar_iref and mbar_gbias as bench bias_dc loads them (the clamp's and the comparator's
bias inputs as NMOS diodes of 10/2, the gates as 4 pF), VOUT a source at 1.2 V and then
1.0 V; and the switch's threshold (Vgs at 0.1 uA per um, Vds 0.1 V, as bench pce takes
it). Printed per corner: v_gb (the node GB, to which the gate resistors return), the gap
vth_sw - v_gb, v_ibg (the replica's gate, node IBG), the IBG leg's current, and GB's
move from 1.2 V to 1.0 V of VOUT; with --headroom, the IBG leg's source-drain voltage at
VOUT = 1.0 V.

The corner comes from signoff's header of a deck run that holds both blocks:

    signoff sim signoff/mbar.toml bias_dc --corner tt,slow,fast --out build/so/bias_dc
    python3 tools/gbias_dc.py build/so/bias_dc/spec/bias_dc/{slow,tt,fast}

--split also runs the typical corner with one thing changed at a time (the temperature to
-40 C and 105 C; the resistors to wcs and bcs), edited into a copy of the tt header, so
that the gap's temperature and resistor-corner parts can be read apart.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from vgb_sweep import spiceinit  # noqa: E402

SPLIT = {"tt -40 C": (".temp 27", ".temp -40"), "tt 105 C": (".temp 27", ".temp 105"),
         "tt res wcs": ("res_typ", "res_wcs"), "tt res bcs": ("res_typ", "res_bcs")}


def header_of(run_dir):
    run_dir = Path(run_dir).resolve()
    lines = (run_dir / "run.sp").read_text().splitlines()
    cut = [i for i, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if len(cut) != 1:
        raise SystemExit(f"{run_dir}/run.sp: no single '.include cells.spice' line")
    cells = (run_dir / "cells.spice").read_text()
    for cell in ("mbar_iref", "mbar_gbias"):
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE):
            raise SystemExit(f"{run_dir}/cells.spice does not define {cell}")
    return "\n".join(lines[:cut[0]]), run_dir / "cells.spice"


DECK = """* gate bias DC
{header}
.include "{cells}"
VS VOUT 0 1.2
XREF VOUT IBG IBC IBP 0 mbar_iref
XGB IBG G1 G2 0 mbar_gbias
CG1 G1 0 4p
CG2 G2 0 4p
XDC IBC IBC 0 0 sg13_hv_nmos w=10u l=2u ng=1
XDP IBP IBP 0 0 sg13_hv_nmos w=10u l=2u ng=1
XM D G 0 0 sg13_hv_nmos w=3000u l=0.6u ng=150
VD D 0 0.1
VG G 0 0.5
.control
op
let gb12 = v(xgb.gb)
let ibg12 = v(ibg)
let ileg12 = @n.xref.xmpg.nsg13_hv_pmos[ids]
echo "gb12 = $&gb12"
echo "ibg12 = $&ibg12"
echo "ileg12 = $&ileg12"
alter VS dc=1.0
op
let gb10 = v(xgb.gb)
let ibg10 = v(ibg)
let ileg10 = @n.xref.xmpg.nsg13_hv_pmos[ids]
echo "gb10 = $&gb10"
echo "ibg10 = $&ibg10"
echo "ileg10 = $&ileg10"
dc VG 0.2 1.2 0.0005
let id = -i(VD)
meas dc vth when id=300e-6
.endc
.end
"""


def run(name, header, cells):
    folder = ROOT / "build" / "gbias_dc" / re.sub(r"\W+", "_", name)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / "deck.sp").write_text(DECK.format(header=header, cells=cells))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    got = {}
    for key in ("gb12", "ibg12", "ileg12", "gb10", "ibg10", "ileg10", "vth"):
        m = re.search(rf"^{key}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        if not m:
            raise SystemExit(f"{folder}: ngspice printed no {key}")
        got[key] = float(m.group(1))
    return got


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="signoff run folders (run.sp, cells.spice)")
    parser.add_argument("--split", action="store_true", help="also the tt corner, one change at a time")
    args = parser.parse_args()
    cases = []
    for run_dir in args.runs:
        header, cells = header_of(run_dir)
        cases.append((Path(run_dir).name, header, cells))
        if args.split and Path(run_dir).name == "tt":
            for name, (old, new) in SPLIT.items():
                if old not in header:
                    raise SystemExit(f"the tt header holds no '{old}'")
                cases.append((name, header.replace(old, new), cells))
    for name, header, cells in cases:
        g = run(name, header, cells)
        # the leg is a PMOS: its drain current is negative in the model's sign
        print(f"{name}: v_gb {g['gb12']:.4f} V, vth_sw {g['vth']:.4f} V, gap {g['vth'] - g['gb12']:.4f} V, "
              f"v_ibg {g['ibg12']:.4f} V, i_leg {abs(g['ileg12']) * 1e6:.3f} uA at VOUT 1.2 V; "
              f"at 1.0 V: v_gb {g['gb10']:.4f} V ({1e3 * (g['gb10'] - g['gb12']):+.1f} mV), "
              f"i_leg {abs(g['ileg10']) * 1e6:.3f} uA, leg Vsd {1.0 - g['ibg10']:.3f} V")


if __name__ == "__main__":
    main()
