"""Merge the fingers of an extracted subcircuit back into its schematic's transistors.

Usage: python3 tools/merge_fingers.py EXTRACTED SCHEMATIC OUT

Magic extracts each finger of a multi-finger MOS as its own device (mbar_core: 388 of
them for 8 transistors, 4 of them trim switches), which makes every RF run of the whole
circuit several times slower. This writes the same subcircuit with each schematic
transistor as one device again: the fingers that share gate, bulk, length, model and
the unordered pair {drain, source} become one instance named as in the schematic, with
w and ng added up and the junction areas and perimeters (ad, as, pd, ps) summed on the
side each finger's diffusion sits (a finger drawn source-to-drain flipped gives its ad
to the source). Every other line (capacitors, the extraction's wire capacitance, the
.subckt and .ends lines) is copied as it stands, so the netlist keeps all of Magic's
capacitance. signoff reads the result through the cell's `extracted` key and matches it
against the schematic.

Fails (exit 1, no output file) unless every finger joins a schematic transistor and
every schematic transistor gets fingers whose widths add up to its w within 1 %, with
its ng.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    """An extracted netlist that does not fold back onto its schematic."""


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not m:
        raise MergeError(f"cannot read the number '{text}'")
    return float(m.group(1)) * SI[m.group(2)]


def logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, {param: text}) of an X line calling a kit MOS, or None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    pos = [w for w in words if "=" not in w]
    if len(pos) < 6 or pos[5].lower() not in MOS:
        return None
    params = dict(w.split("=", 1) for w in words if "=" in w)
    return pos[0], *pos[1:5], pos[5].lower(), {k.lower(): v for k, v in params.items()}


def key(d, g, s, b, model, l):
    """Nets compared without case, as ngspice does; drain and source as a pair."""
    return (model, g.lower(), b.lower(), frozenset((d.lower(), s.lower())),
            round(value(l) * 1e9))


def merge(extracted, schematic):
    """The merged netlist's text, from the extracted and the schematic subcircuits' text."""
    targets = {}
    for line in logical(schematic):
        m = parse_mos(line)
        if m:
            name, d, g, s, b, model, p = m
            k = key(d, g, s, b, model, p["l"])
            if k in targets:
                raise MergeError(f"schematic devices {targets[k][0]} and {name} share their nets")
            targets[k] = (name, d, g, s, b, p)
    if not targets:
        raise MergeError("the schematic holds no transistor")
    groups = defaultdict(list)
    kept, first_mos = [], None
    for line in logical(extracted):
        m = parse_mos(line)
        if not m:
            kept.append(line)
            continue
        name, d, g, s, b, model, p = m
        k = key(d, g, s, b, model, p.get("l", "0"))
        if k not in targets:
            raise MergeError(f"extracted device {name} ({d} {g} {s} {b} l={p.get('l')}) "
                             "matches no schematic transistor")
        groups[k].append((d, s, p))
        if first_mos is None:
            first_mos = len(kept)
    if first_mos is None:
        raise MergeError("the extracted netlist holds no transistor")
    missing = [targets[k][0] for k in targets if k not in groups]
    if missing:
        raise MergeError(f"no extracted fingers for schematic devices {', '.join(missing)}")
    out = []
    for k, (name, d, g, s, b, p) in targets.items():
        fingers = groups[k]
        w = sum(value(f[2]["w"]) for f in fingers)
        ng = sum(int(f[2].get("ng", "1")) for f in fingers)
        want_w, want_ng = value(p["w"]), int(p.get("ng", "1"))
        if abs(w - want_w) > 0.01 * want_w or ng != want_ng:
            raise MergeError(f"{name}: fingers add up to w={w * 1e6:.4g}u ng={ng}, the "
                             f"schematic has w={want_w * 1e6:.4g}u ng={want_ng}")
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for fd, fs, fp in fingers:
            flip = (fd.lower(), fs.lower()) != (d.lower(), s.lower())
            for side, other in (("d", "s"), ("s", "d")):
                to = other if flip else side
                area["a" + to] += value(fp.get("a" + side, "0"))
                area["p" + to] += value(fp.get("p" + side, "0"))
        model = k[0]
        out.append(f"{name} {d} {g} {s} {b} {model} w={w * 1e6:.6g}u l={p['l']} ng={ng} "
                   f"ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} "
                   f"ps={area['ps']:.6g} pre_layout=0")
    header = ["* Written by tools/merge_fingers.py from Magic's extraction: each transistor's",
              "* fingers merged into one device named as in the schematic; all capacitance kept."]
    return "\n".join(header + kept[:first_mos] + out + kept[first_mos:]) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT", file=sys.stderr)
        return 2
    try:
        text = merge(Path(argv[0]).read_text(), Path(argv[1]).read_text())
    except (OSError, MergeError, KeyError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
