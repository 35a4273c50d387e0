"""Writes the small layouts on which tests/test_own_rules.py holds mbar.own_rules to known
answers. Generated on demand into a folder (pytest's tmp_path); no GDS is committed.

    python3 tests/cases/make_rule_layouts.py OUTDIR [CASE ...] [--top NAME]

writes OUTDIR/CASE.gds for each case named (all when none is), top cell "case" unless
--top says otherwise. Units are um, on the kit's 1 nm grid; layers are the kit's GDS
numbers (mbar.own_rules lists them). Each case's answer is in the test that reads it,
worked by hand from the geometry here, or for lub_random_* found by brute force.
"""

import random
import sys
from pathlib import Path

import klayout.db as kdb

DBU = 0.001
ACTIV, CONT, PSD, IND, NWELL = (1, 0), (6, 0), (14, 0), (27, 0), (31, 0)
M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TM2 = (134, 0)


def box(layer, x1, y1, x2, y2):
    return ("box", layer, (x1, y1, x2, y2))


def poly(layer, *pts):
    return ("poly", layer, pts)


def ring(layer, outer, inner):
    """A box OUTER (x1, y1, x2, y2) with the box INNER cut out of it."""
    return ("ring", layer, (outer, inner))


def nplus(x1, y1, x2, y2):
    """N+ Activ: Activ with no pSD over it."""
    return [box(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    """A substrate tie: p+ Activ (Activ under pSD) with one 0.16 um contact in its middle."""
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
            box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)]


def beside(layer, width, gap, run, length=5.0, x0=0.0, y0=0.0):
    """A line WIDTH wide and LENGTH long at (x0, y0), and a 0.2 um line GAP above it that
    runs RUN along it from x0 + 1."""
    return [box(layer, x0, y0, x0 + length, y0 + width),
            box(layer, x0 + 1, y0 + width + gap, x0 + 1 + run, y0 + width + gap + 0.2)]


# --- LU.b -------------------------------------------------------------------------------------

def lub_at(d):
    """N+ 2 x 2 um at the origin; a tie whose near side is D um from the N+'s far side."""
    return nplus(0, 0, 2, 2) + tie(d, 0, d + 1, 2)


def random_lub(seed):
    """(N+ boxes, tie boxes), in um: four N+ boxes and three ties, drawn with a fixed seed,
    no tie within 0.5 um of an N+ box, so that N+ and the ties are the boxes themselves."""
    rng = random.Random(seed)
    areas, ties = [], []
    for _ in range(4):
        x, y = rng.uniform(0, 40), rng.uniform(0, 40)
        areas.append((round(x, 3), round(y, 3), round(x + rng.uniform(1, 15), 3),
                      round(y + rng.uniform(1, 15), 3)))
    while len(ties) < 3:
        x, y = rng.uniform(-10, 60), rng.uniform(-10, 60)
        b = (round(x, 3), round(y, 3), round(x + rng.uniform(0.5, 3), 3),
             round(y + rng.uniform(0.5, 3), 3))
        if all(b[0] > a[2] + 0.5 or b[2] < a[0] - 0.5 or b[1] > a[3] + 0.5 or b[3] < a[1] - 0.5
               for a in areas + ties):
            ties.append(b)
    return areas, ties


def random_shapes(seed):
    areas, ties = random_lub(seed)
    return [s for a in areas for s in nplus(*a)] + [s for t in ties for s in tie(*t)]


L_SHAPE = [poly(ACTIV, (0, 0), (10, 0), (10, 2), (2, 2), (2, 12), (0, 12))]

CASES = {
    "lub_19p5": lambda: lub_at(19.5),
    "lub_20p5": lambda: lub_at(20.5),
    # An L of N+; its far corner (0, 12) is the worst point.
    "lub_l_near": lambda: L_SHAPE + tie(14, -3, 15, -1),
    # The same L with its tie in a child cell, placed by an instance (see write()).
    "lub_l_far": lambda: L_SHAPE + [("inst", "tie_cell", (15, -4), tie(0, 0, 1, 2))],
    # N+ ringed by a tie: the worst point is the middle of the N+, no corner or edge.
    "lub_ring": lambda: (nplus(1, 1, 29, 29)
                         + [ring(ACTIV, (-1, -1, 31, 31), (0, 0, 30, 30)),
                            ring(PSD, (-1.2, -1.2, 31.2, 31.2), (0.5, 0.5, 29.5, 29.5)),
                            box(CONT, 14.92, -0.58, 15.08, -0.42)]),
    # N+ in an n-well 100 um from any tie must not count; the N+ outside it is 7 um away.
    "lub_nwell": lambda: (nplus(0, 0, 2, 2) + tie(7, 0, 8, 2)
                          + nplus(100, 0, 102, 2) + [box(NWELL, 99, -1, 103, 3)]),
    # Two N+ areas, 12 um and 17 um from their ties; _ba writes them in the other order.
    "lub_two_ab": lambda: (nplus(0, 0, 2, 2) + tie(12, 0, 13, 2)
                           + nplus(0, 50, 2, 52) + tie(17, 50, 18, 52)),
    "lub_two_ba": lambda: (nplus(0, 50, 2, 52) + tie(17, 50, 18, 52)
                           + nplus(0, 0, 2, 2) + tie(12, 0, 13, 2)),
    "lub_no_nplus": lambda: tie(0, 0, 1, 2) + [box(M[1], 0, 0, 5, 0.5)],
    "lub_no_tie": lambda: nplus(0, 0, 2, 2) + [box(M[1], 0, 0, 5, 0.5)],
    # p+ Activ with no contact ties nothing.
    "lub_tie_no_cont": lambda: nplus(0, 0, 2, 2) + [box(ACTIV, 5, 0, 6, 2), box(PSD, 4.8, -0.2, 6.2, 2.2)],
    # --- space beside wide lines (Metal1 0.22 um beside lines wider than 0.3 um, run > 1 um)
    "m1_error": lambda: beside(M[1], 0.5, 0.20, 4.0),
    "m1_clean": lambda: beside(M[1], 0.5, 0.22, 4.0),
    "m1_not_wide": lambda: beside(M[1], 0.30, 0.20, 4.0),
    "m1_run_under": lambda: beside(M[1], 0.5, 0.20, 0.99),
    "m1_run_exact": lambda: beside(M[1], 0.5, 0.20, 1.00),
    "m1_run_over": lambda: beside(M[1], 0.5, 0.20, 1.01),
    "m1_both_wide": lambda: [box(M[1], 0, 0, 5, 0.5), box(M[1], 0, 0.7, 5, 1.2)],
    "m1_notch": lambda: [poly(M[1], (0, 0), (1.2, 0), (1.2, 3.5), (0.7, 3.5), (0.7, 0.5),
                              (0.5, 0.5), (0.5, 3.5), (0, 3.5))],
    # Two errors, spaces 0.19 and 0.21 um, 20 um apart; _ba writes them in the other order.
    "m1_two_ab": lambda: beside(M[1], 0.5, 0.19, 4.0) + beside(M[1], 0.5, 0.21, 4.0, y0=20),
    "m1_two_ba": lambda: beside(M[1], 0.5, 0.21, 4.0, y0=20)[::-1] + beside(M[1], 0.5, 0.19, 4.0)[::-1],
    # Metal2 to 5: 0.24 um beside lines wider than 0.39 um
    **{f"m{n}_error": (lambda n=n: beside(M[n], 0.5, 0.23, 4.0)) for n in range(2, 6)},
    **{f"m{n}_clean": (lambda n=n: beside(M[n], 0.5, 0.24, 4.0)) for n in range(2, 6)},
    "m2_not_wide": lambda: beside(M[2], 0.39, 0.22, 4.0),
    "m1_at_m2_space": lambda: beside(M[1], 0.5, 0.23, 4.0),
    # 0.6 um beside lines wider than 10 um over a run above 10 um
    "w10_error": lambda: beside(M[3], 12, 0.5, 15, length=20),
    "w10_clean": lambda: beside(M[3], 12, 0.6, 15, length=20),
    "w10_short": lambda: beside(M[3], 12, 0.5, 9.9, length=20),
    "w10_not_wide": lambda: beside(M[3], 10, 0.5, 15, length=20),
    "w10_m1_error": lambda: beside(M[1], 12, 0.5, 15, length=20),
    # TopMetal2: 5 um beside lines wider than 5 um over a run above 50 um
    "tm2_error": lambda: [box(TM2, 0, 0, 60, 6), box(TM2, 2, 10, 57, 12)],
    "tm2_clean": lambda: [box(TM2, 0, 0, 60, 6), box(TM2, 2, 11, 57, 13)],
    "tm2_short": lambda: [box(TM2, 0, 0, 60, 6), box(TM2, 2, 10, 51, 12)],
    "tm2_not_wide": lambda: [box(TM2, 0, 0, 60, 5), box(TM2, 2, 9, 57, 11)],
    "tm2_ind": lambda: [box(TM2, 0, 0, 60, 6), box(TM2, 2, 10, 57, 12), box(IND, -1, -1, 61, 7)],
    # A cell with no shapes at all
    "empty_cell": lambda: [],
    # Random N+ and ties with fixed seeds, for a brute-force comparison
    **{f"lub_random_{k}": (lambda k=k: random_shapes(k)) for k in range(1, 4)},
}


def write(case, path, top="case"):
    """Write CASE to PATH (a GDS file) with its shapes in the cell TOP."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for item in CASES[case]():
        if item[0] == "inst":
            _, name, (dx, dy), inner = item
            child = layout.create_cell(name)
            for kind, layer, data in inner:
                _shape(layout, child, kind, layer, data)
            cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(dx, dy))))
        else:
            _shape(layout, cell, *item)
    layout.write(str(path))
    return Path(path)


def _shape(layout, cell, kind, layer, data):
    li = layout.layer(*layer)
    if kind == "box":
        cell.shapes(li).insert(kdb.DBox(*data))
    elif kind == "ring":
        shape = kdb.DPolygon(kdb.DBox(*data[0]))
        shape.insert_hole(kdb.DBox(*data[1]))
        cell.shapes(li).insert(shape)
    else:
        cell.shapes(li).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in data]))


def main(argv):
    top = "case"
    if "--top" in argv:
        i = argv.index("--top")
        top = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    if not argv:
        sys.exit(__doc__)
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    names = argv[1:] or list(CASES)
    for name in names:
        if name not in CASES:
            sys.exit(f"make_rule_layouts: no case {name!r}")
        print(write(name, out / f"{name}.gds", top))


if __name__ == "__main__":
    main(sys.argv[1:])
