"""The datasheet's loss budget at the pce point, from the runs of bench model.

Hand-written. Reads the figures that bench model printed (command.log in each corner's
folder of a run: build/signoff/mbar/spec/model/CORNER after `make test`, or the folder
that `signoff sim signoff/mbar.toml model --out DIR` used) and prints, as markdown, where
P_in goes on the transistors at each corner, in uW and in points of PCE (each loss over
P_in), adding up with the PCE to 100 points, with the model's losses beside them.

    python3 tools/loss_budget.py build/signoff/mbar/spec/model [tt slow fast]

A corner whose log lacks a figure, or whose losses do not add up to P_in - P_out within
0.1 uW, stops it with an error.
"""

import re
import sys
from pathlib import Path

ROWS = [  # (label, transistor figures summed, model figure or None)
    ("switch conduction (drain below VSS)", ["tr_cond_uw"], "model_cond_uw"),
    ("reverse conduction (drain above VSS)", ["tr_rev_uw"], "model_rev_uw"),
    ("gate drive (gate resistors, closed trim switches)", ["tr_gate_uw"], "model_gate_uw"),
    ("quiescent: reference", ["tr_reference_uw"], None),
    ("quiescent: gate bias", ["tr_gate_bias_uw"], None),
    ("quiescent: clamp OTA (with its IBC leg)", ["tr_clamp_uw"], None),
    ("quiescent: power-good (with its IBP leg)", ["tr_pgood_uw"], None),
    ("quiescent: dividers", ["tr_dividers_uw"], None),
    ("quiescent: overvoltage comparator", ["tr_ovp_uw"], None),
    ("quiescent, all of the above", ["tr_reference_uw", "tr_gate_bias_uw", "tr_clamp_uw",
                                     "tr_pgood_uw", "tr_dividers_uw", "tr_ovp_uw"],
     "model_quiescent_uw"),
    ("shunt: coil shunt MX (leakage across LA-LB)", ["tr_coil_shunt_uw"], "model_coil_shunt_uw"),
    ("shunt: fast coil shunt MF", ["tr_fast_shunt_uw"], None),
    ("shunt: VOUT shunt MS", ["tr_vout_shunt_uw"], "model_clamp_uw"),
    ("other (junctions, capacitors, resampling)", ["tr_other_uw"], None),
]
SUMMED = {"quiescent, all of the above"}   # not added again in the total


class BudgetError(Exception):
    pass


def figures(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise BudgetError(f"no {log}")
    found = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M):
        if name in found:
            raise BudgetError(f"{log} prints {name} twice")
        found[name] = float(value)
    return found


def table(runs):
    """runs: {corner: figures}. Returns the markdown lines."""
    need = {"tr_pin_uw", "tr_pout_uw", "pce_tr_pct", "pce_model_pct"} \
        | {n for _, names, _ in ROWS for n in names} | {m for _, _, m in ROWS if m}
    for corner, f in runs.items():
        missing = sorted(need - set(f))
        if missing:
            raise BudgetError(f"{corner}: no figure {', '.join(missing)}")
        losses = sum(f[n] for label, names, _ in ROWS if label not in SUMMED for n in names)
        if abs(losses - (f["tr_pin_uw"] - f["tr_pout_uw"])) > 0.1:
            raise BudgetError(f"{corner}: the losses add up to {losses:.3f} uW, P_in - P_out "
                              f"is {f['tr_pin_uw'] - f['tr_pout_uw']:.3f} uW")
    corners = list(runs)
    head = "| loss | " + " | ".join(f"{c}: transistors, uW (points) | {c}: model, uW"
                                     for c in corners) + " |"
    lines = [head, "|---|" + "---:|---:|" * len(corners)]
    for label, names, model in ROWS:
        cells = []
        for c in corners:
            f = runs[c]
            uw = sum(f[n] for n in names)
            cells.append(f"{uw:.1f} ({100 * uw / f['tr_pin_uw']:.2f})")
            cells.append(f"{f[model]:.1f}" if model else "")
        name = f"*{label}*" if label in SUMMED else label
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    for label, key, mkey in (("P_in", "tr_pin_uw", None), ("P_out", "tr_pout_uw", None)):
        lines.append(f"| {label} | " + " | ".join(f"{runs[c][key]:.1f} | " for c in corners) + " |")
    lines.append("| **PCE** | " + " | ".join(
        f"**{runs[c]['pce_tr_pct']:.2f} %** | {runs[c]['pce_model_pct']:.2f} %" for c in corners)
        + " |")
    return lines


def main(argv):
    if not argv:
        raise BudgetError("give the bench's run folder (its corner folders inside)")
    root = Path(argv[0])
    corners = argv[1:] or ["tt", "slow", "fast"]
    print("\n".join(table({c: figures(root / c) for c in corners})))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BudgetError as e:
        print(f"loss_budget: {e}", file=sys.stderr)
        sys.exit(1)
