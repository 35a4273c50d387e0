"""Stress margins per device: the tables of docs/notes/stress-margins.md from stress runs.

Reads stress_devices.csv (benches/stress.py) of the tt, slow and fast runs of bench
stress, for example

    python3 tools/stress_margins.py build/signoff/mbar/spec/stress/{tt,slow,fast}_vdd_2.4

and prints, in Markdown, the summary by device group and one table a corner. A device
that the runs hold and ROLES does not name, a role that no run holds, a missing or
garbled file, or corners that do not list the same devices is an error.
"""

import csv
import sys
from pathlib import Path

LIMIT = 3.3
BLOCKS = {"xcore": "mbar_core", "xgb": "mbar_gbias", "xref": "mbar_iref", "xdiv": "mbar_div",
          "xcl": "mbar_clamp", "xpg": "mbar_pgood", "xovp": "mbar_ovp"}
ROLES = {
    ("mbar_core", "MN1"): "switch (LA)", ("mbar_core", "MN2"): "switch (LB)",
    ("mbar_core", "MX"): "coil shunt LA-LB", ("mbar_core", "MS"): "VOUT shunt",
    ("mbar_core", "ST1A"): "trim switch, bit 1, G1", ("mbar_core", "ST1B"): "trim switch, bit 1, G2",
    ("mbar_core", "ST0A"): "trim switch, bit 0, G1", ("mbar_core", "ST0B"): "trim switch, bit 0, G2",
    ("mbar_gbias", "MR"): "replica",
    ("mbar_iref", "MP3"): "mirror diode", ("mbar_iref", "MP4"): "mirror",
    ("mbar_iref", "MN1"): "core diode", ("mbar_iref", "MN2"): "core, 8 units",
    ("mbar_iref", "MNS"): "start-up sense", ("mbar_iref", "MSU"): "start-up device",
    ("mbar_iref", "MPC"): "IBC leg", ("mbar_iref", "MPP"): "IBP leg",
    ("mbar_div", "MSW"): "hysteresis switch", ("mbar_div", "MHI"): "HYS inverter P",
    ("mbar_div", "MHN"): "HYS inverter N",
    ("mbar_clamp", "MN6"): "bias diode", ("mbar_clamp", "MN7"): "bias leg",
    ("mbar_clamp", "MP6"): "tail's diode", ("mbar_clamp", "MP5"): "tail",
    ("mbar_clamp", "MP1"): "pair (FBC)", ("mbar_clamp", "MP2"): "pair (VREFC)",
    ("mbar_clamp", "MN3"): "mirror diode", ("mbar_clamp", "MN4"): "mirror out (SG)",
    ("mbar_clamp", "MN8"): "SG sink",
    ("mbar_pgood", "MB"): "bias diode", ("mbar_pgood", "MT"): "tail",
    ("mbar_pgood", "MN4"): "stage-2 sink", ("mbar_pgood", "MN1"): "pair (FBP)",
    ("mbar_pgood", "MN2"): "pair (VREFP)", ("mbar_pgood", "MP1"): "mirror diode",
    ("mbar_pgood", "MP2"): "mirror out", ("mbar_pgood", "MP3"): "stage 2",
    ("mbar_pgood", "MPU"): "default-low pull-up", ("mbar_pgood", "MGP"): "PG inverter P",
    ("mbar_pgood", "MGN"): "PG inverter N", ("mbar_pgood", "MHP"): "HYS inverter P",
    ("mbar_pgood", "MHN"): "HYS inverter N",
    ("mbar_pgood", "MA"): "rail detector source", ("mbar_pgood", "MS1"): "rail detector sink",
    ("mbar_pgood", "MS2"): "rail detector sink", ("mbar_pgood", "MYP"): "detector inverter P",
    ("mbar_pgood", "MYN"): "detector inverter N", ("mbar_pgood", "MPD"): "PG pull-down",
    ("mbar_pgood", "MZN"): "reset hold N", ("mbar_pgood", "MZP"): "reset hold P",
    ("mbar_pgood", "MPZ"): "comparator reset",
    ("mbar_core", "MF"): "fast coil shunt LA-LB",
    ("mbar_ovp", "MPB"): "bias diode", ("mbar_ovp", "MPT"): "tail",
    ("mbar_ovp", "MP1"): "pair (FBO)", ("mbar_ovp", "MP2"): "pair (VREFC)",
    ("mbar_ovp", "MN1"): "mirror out", ("mbar_ovp", "MN2"): "mirror diode",
    ("mbar_ovp", "MK1"): "hysteresis sink", ("mbar_ovp", "MK2"): "hysteresis switch",
    ("mbar_ovp", "I1P"): "inverter 1 P", ("mbar_ovp", "I1N"): "inverter 1 N",
    ("mbar_ovp", "I2P"): "inverter 2 P", ("mbar_ovp", "I2N"): "inverter 2 N",
    ("mbar_ovp", "I4P"): "SX pull-up", ("mbar_ovp", "MPR"): "release bias",
    ("mbar_ovp", "MNB"): "release bias diode", ("mbar_ovp", "MNR"): "SX release",
    ("mbar_ovp", "ILP"): "hold-down inverter P", ("mbar_ovp", "ILN"): "hold-down inverter N",
    ("mbar_ovp", "MNE"): "hold-down enable", ("mbar_ovp", "MNH"): "SX hold-down",
    ("mbar_ovp", "MHK"): "hold-down keeper",
    ("mbar_ovp", "MPP"): "SG pump", ("mbar_ovp", "MRS"): "SG replica switch",
    ("mbar_ovp", "MRR"): "SG replica", ("mbar_ovp", "MRK"): "replica keeper", ("mbar_ovp", "Q1P"): "preset inverter 1 P",
    ("mbar_ovp", "Q1N"): "preset inverter 1 N", ("mbar_ovp", "Q2P"): "preset inverter 2 P",
    ("mbar_ovp", "Q2N"): "preset inverter 2 N",
    ("mbar_ovp", "MA"): "rail detector source", ("mbar_ovp", "MS1"): "rail detector sink",
    ("mbar_ovp", "MS2"): "rail detector sink", ("mbar_ovp", "MYP"): "detector inverter P",
    ("mbar_ovp", "MYN"): "detector inverter N", ("mbar_ovp", "MFO"): "O hold-up",
    ("mbar_ovp", "MFR"): "SX forced release",
}
GROUPS = [("MN1 (switch, LA)", [("mbar_core", "MN1")]), ("MN2 (switch, LB)", [("mbar_core", "MN2")]),
          ("MX (coil shunt)", [("mbar_core", "MX")]), ("MF (fast coil shunt)", [("mbar_core", "MF")]),
          ("MS (VOUT shunt, L 0.5 um)", [("mbar_core", "MS")]),
          ("trim switches, the worst of four", [("mbar_core", d) for d in ("ST1A", "ST1B", "ST0A", "ST0B")])]


class TableError(Exception):
    pass


def read(folder):
    """{(block, device): (pair, peak_v, time_us)} of one run's stress_devices.csv."""
    path = Path(folder) / "stress_devices.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as handle:
        for n, row in enumerate(csv.DictReader(handle), 2):
            try:
                _, block, dev = row["device"].split(".")
                key = (BLOCKS[block], dev.upper().removeprefix("X"))
                rows[key] = (row["pair"], float(row["peak_v"]), float(row["time_us"]))
            except (KeyError, ValueError, AttributeError) as error:
                raise TableError(f"{path}: line {n} is not a device row ({error})") from None
    if not rows:
        raise TableError(f"{path} holds no device")
    unnamed = sorted(set(rows) - set(ROLES))
    if unnamed:
        raise TableError(f"{path}: no role for {unnamed}")
    missing = sorted(set(ROLES) - set(rows))
    if missing:
        raise TableError(f"{path}: the run holds none of {missing}")
    return rows


def cell(r):
    return f"{r[1]:.3f} V, {LIMIT - r[1]:.3f} V"


def tables(runs):
    """Markdown: the summary, then a table a corner; runs is [(corner, rows)]."""
    if len({frozenset(rows) for _, rows in runs}) != 1:
        raise TableError("the corners do not hold the same devices")
    out = ["| device | worst pair | " + " | ".join(f"{c}: peak, margin" for c, _ in runs) + " |",
           "|---|---|" + "---|" * len(runs)]
    for name, keys in GROUPS + [("the other blocks' devices, the worst",
                                 [k for k in ROLES if k[0] != "mbar_core"])]:
        worst = [max(((rows[k], k) for k in keys), key=lambda x: x[0][1]) for _, rows in runs]
        pair = worst[0][0][0] if len(keys) == 1 else ", ".join(
            sorted({f"{k[0]} {k[1]} {r[0]}" for r, k in worst}))
        out.append(f"| {name} | {pair} | " + " | ".join(cell(r) for r, _ in worst) + " |")
    for corner, rows in runs:
        out += ["", f"### {corner}", "",
                "| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |",
                "|---|---|---|---|---:|---:|---:|"]
        for key in ROLES:
            pair, peak, time = rows[key]
            out.append(f"| {key[0]} | {key[1]} | {ROLES[key]} | {pair} | {time:.2f} us | "
                       f"{peak:.3f} V | {LIMIT - peak:.3f} V |")
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("give the tt, slow and fast run folders")
    try:
        print(tables([(c, read(f)) for c, f in zip(("tt", "slow", "fast"), argv)]))
    except TableError as error:
        raise SystemExit(f"stress_margins: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
