"""MBAR's area: the drawn core from its GDS, every other block estimated from its devices.

Usage: python3 tools/area.py [ROOT]     (make area; ROOT is the project's root, default .)

mbar_core is drawn (layout/core.tcl): its area is the bounding box of the top cell
mbar_core in build/layout/mbar_core.gds (make layout), read with KLayout's Python module.

The other blocks (spice/mbar_gbias, mbar_iref, mbar_div, mbar_clamp, mbar_pgood, mbar_ovp .spice)
are not drawn. Their area here is an ESTIMATE, not a layout: the sum of their devices'
areas, read from the subcircuit's device lines, times PACKING for spacing, wells, guard
rings, dummies and wiring. Device areas (um^2), from the kit's own figures where it has
them (the ngspice models of IHP SG13G2, sg13g2_moshv_mod.lib and resistors_mod.lib):
  sg13_hv_nmos, sg13_hv_pmos  m x (w / ng) x (ng l + 2 z1 + (ng - 1) z2): the channels
      and the source/drain diffusion per finger, z1 = 0.34 um at each end of the row and
      z2 = 0.38 um between fingers (the kit's defaults, from which its model takes as
      and ad); wells, their spacing to other devices and taps are in PACKING.
  rhigh, rppd  m x w x (l + lhead), lhead = 0.86 um for both heads (the kit's model
      parameter); only b = 0 (no bends) is read. Folding a long resistor costs its
      spacing, which is in PACKING.
  cap_cmim  m x w x l, the MIM; its Metal5 enclosure is in PACKING.
  cparasitic  an estimated wire load, not a device: no area, not counted.
Any other cell, element or parameter, a value that is not a plain SPICE number, or a
line that cannot be read fails the script (exit 1): nothing is left out silently.

PACKING = 3.0. The one drawn block gives the only measured ratio: by the same count
mbar_core's devices come to 22,430 um^2 in a 60,686 um^2 bounding box, 2.71 times (the
script prints it on each run). The core is mostly large MIM squares and long transistor
arrays, which pack well; the estimated blocks are small matched devices, long folded
resistors and MIM squares, which pack worse, so the factor is rounded up from 2.7 to
3.0. It is a judgement, not a measurement: the estimate is good to perhaps +-50 %, and
only a layout of each block gives its area.

Prints a markdown table (block, devices, device area, area, where the area is from) and
the total, the drawn core plus the estimates. The core's devices and device area are
counted from its schematic (spice/mbar_core.spice) the same way, for the ratio above. The
total leaves out what joins the blocks (no top level is drawn): their spacing, the wiring
between them and any pads.
"""

import re
import sys
from pathlib import Path

CORE = "mbar_core"
CORE_GDS = "build/layout/mbar_core.gds"
ESTIMATED = ("mbar_gbias", "mbar_iref", "mbar_div", "mbar_clamp", "mbar_pgood", "mbar_ovp")
PACKING = 3.0

Z1_UM = 0.34       # sg13_hv: source/drain diffusion at each end of the finger row
Z2_UM = 0.38       # sg13_hv: diffusion between two fingers
LHEAD_UM = 0.86    # rhigh, rppd: both heads together

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RES = ("rhigh", "rppd")
# cell: (terminals, parameters it may carry, parameters it must carry)
CELLS = {
    **{c: (4, {"w", "l", "ng", "m"}, {"w", "l"}) for c in MOS},
    **{c: (3, {"w", "l", "b", "m"}, {"w", "l"}) for c in RES},
    "cap_cmim": (2, {"w", "l", "m"}, {"w", "l"}),
    "cparasitic": (2, {"c"}, {"c"}),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?",
                    re.IGNORECASE)


class AreaError(Exception):
    """An input that gives no trustworthy area."""


def spice_number(text):
    """'3000u' -> 3e-3, '1.2e-6' -> 1.2e-6; anything but a plain number with an optional
    scale raises AreaError (a unit after the scale, an expression, a word)."""
    m = NUMBER.fullmatch(text.strip())
    if not m:
        raise AreaError(f"not a plain SPICE number: '{text}'")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """(line number, line) with '+' continuations joined, comments and blanks dropped."""
    out = []
    for i, raw in enumerate(text.splitlines(), 1):
        s = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise AreaError(f"line {i}: a continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((i, s))
    return out


def subckt_devices(text, name):
    """[(instance, cell, {param: value in SI})] of the device lines of subcircuit `name`.

    Every line inside it must be an X line calling a cell of CELLS with its number of
    terminals and its parameters (names in lower case); anything else raises AreaError,
    as does a subcircuit that is missing, defined twice or not closed.
    """
    name = name.lower()
    found, inside, devices = 0, False, []
    for num, line in logical_lines(text):
        tokens = line.split()
        low = tokens[0].lower()
        if low == ".subckt":
            if inside:
                raise AreaError(f"line {num}: a .subckt inside {name}")
            if len(tokens) > 1 and tokens[1].lower() == name:
                inside, found = True, found + 1
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        where = f"{name}, line {num}"
        if not low.startswith("x"):
            raise AreaError(f"{where}: not a device line the estimate reads: {line}")
        words = [t for t in tokens if "=" not in t]
        params = [t for t in tokens if "=" in t]
        if tokens[:len(words)] != words:
            raise AreaError(f"{where}: a parameter before the cell's name: {line}")
        if len(words) < 3:
            raise AreaError(f"{where}: no cell: {line}")
        cell = words[-1].lower()
        if cell not in CELLS:
            raise AreaError(f"{where}: unknown device {words[-1]}: {line}")
        nterm, allowed, required = CELLS[cell]
        if len(words) - 2 != nterm:
            raise AreaError(f"{where}: {cell} with {len(words) - 2} terminals, not {nterm}")
        values = {}
        for p in params:
            key, _, val = p.partition("=")
            key = key.lower()
            if not key or not val:
                raise AreaError(f"{where}: garbled parameter '{p}'")
            if key not in allowed:
                raise AreaError(f"{where}: parameter {key} of {cell} is not read by the estimate")
            if key in values:
                raise AreaError(f"{where}: parameter {key} given twice")
            try:
                values[key] = spice_number(val)
            except AreaError as e:
                raise AreaError(f"{where}: {e}") from None
        missing = required - set(values)
        if missing:
            raise AreaError(f"{where}: {cell} without {', '.join(sorted(missing))}")
        devices.append((words[0], cell, values))
    if inside:
        raise AreaError(f"subcircuit {name} has no .ends")
    if found != 1:
        raise AreaError(f"subcircuit {name} is defined {found} times, not once")
    return devices


def _count(values, key, default):
    v = values.get(key, default)
    if v != int(v) or v < 1:
        raise AreaError(f"{key} = {v:g}: not a whole number of 1 or more")
    return int(v)


def device_area_um2(cell, values):
    """One device's area in um^2 (the module's docstring); None for a wire load."""
    if cell == "cparasitic":
        return None
    w, l = values["w"] * 1e6, values["l"] * 1e6
    if not (w > 0 and l > 0):
        raise AreaError(f"{cell}: w = {w:g} um, l = {l:g} um, not both positive")
    m = _count(values, "m", 1)
    if cell in MOS:
        ng = _count(values, "ng", 1)
        return m * (w / ng) * (ng * l + 2 * Z1_UM + (ng - 1) * Z2_UM)
    if cell in RES:
        if values.get("b", 0) != 0:
            raise AreaError(f"{cell} with b = {values['b']:g}: bends are not read")
        return m * w * (l + LHEAD_UM)
    return m * w * l   # cap_cmim


def block_devices(path, name):
    """(devices, device area in um^2) of subcircuit `name` in the file at `path`."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise AreaError(f"cannot read {path}: {e}") from None
    count, total = 0, 0.0
    for inst, cell, values in subckt_devices(text, name):
        try:
            a = device_area_um2(cell, values)
        except AreaError as e:
            raise AreaError(f"{path} {name} {inst}: {e}") from None
        if a is not None:
            count += 1
            total += a
    if count == 0:
        raise AreaError(f"{path}: subcircuit {name} holds no device")
    return count, total


def gds_bbox_um(path, cell):
    """(width, height) in um of the bounding box of `cell` in the GDS at `path`."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no GDS at {path} (make layout)")
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise AreaError(f"cannot read {path}: {e}") from None
    if not layout.has_cell(cell):
        raise AreaError(f"{path} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"cell {cell} of {path} is empty")
    return box.width(), box.height()


def table(root):
    """The rows (block, devices, device um^2, area um^2, from) and the core's ratio."""
    root = Path(root)
    rows = []
    n, dev = block_devices(root / "spice" / f"{CORE}.spice", CORE)
    w, h = gds_bbox_um(root / CORE_GDS, CORE)
    rows.append((CORE, n, dev, w * h, f"drawn: GDS bounding box {w:.1f} x {h:.1f} um"))
    ratio = w * h / dev
    for name in ESTIMATED:
        n, dev = block_devices(root / "spice" / f"{name}.spice", name)
        rows.append((name, n, dev, dev * PACKING, f"estimate: device area x {PACKING:.1f}"))
    return rows, ratio


def main(argv):
    root = argv[0] if argv else "."
    try:
        rows, ratio = table(root)
    except AreaError as e:
        print(f"area: FAILED: {e}", file=sys.stderr)
        return 1
    print("| block | devices | device area (um²) | area (um²) | area from |")
    print("|---|---:|---:|---:|---|")
    for name, n, dev, area, how in rows:
        print(f"| {name} | {n} | {dev:,.0f} | {area:,.0f} | {how} |")
    print(f"| total | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):,.0f} | "
          f"{sum(r[3] for r in rows):,.0f} | drawn core + estimates |")
    print()
    print(f"Packing factor of the estimates: {PACKING:.1f}. The drawn core's bounding box is "
          f"{ratio:.2f} times its own device area by the same count.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
