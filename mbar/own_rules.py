"""Two of the kit's layout rules, measured by the project's own geometry (specification,
"The check", its last paragraph): LU.b, the farthest point of N+ outside a well from a
substrate tie, and the space beside wide metal lines.

Layers and derived areas follow the kit's KLayout deck (IHP SG13G2, libs.tech/klayout,
layers_def.drc and the common derivations of ihp-sg13g2.drc); the code is the project's:

    N+ outside a well   Activ (1/0) not pSD (14/0) and not nSD:block (7/21), outside
                        NWell (31/0), PWell:block (46/21) and the DigiSub (60/0) border
    substrate tie       Activ and pSD in the same well-free area, and holding a Cont (6/0);
                        the kit's LU.b takes any p+ Activ there, contact or not: a p+ area
                        with no contact ties nothing, so this measurement does not count it
    wide-line space     Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0,
                        TopMetal2 134/0 (drawing only; IND 27/0 keeps TopMetal2 under it
                        from counting as a wide line, as in the kit's TM2.bR)

LU.b as measured here is stricter than the kit's deck, which flags an N+ area only when
no part of it comes within 20 um of a tie: here every point counts. The figure is the
true Euclidean distance from the farthest point of N+ to the nearest tie, found by
bisection on the radius by which the ties grow, swept by a polygonal disc drawn inside
the circle (so a covered point is truly within the radius). The figure is an upper
bound, at most about 0.004 um above the exact one (1 nm of bisection, 2 nm of snapping to
the grid, 0.2 nm of the polygon's shortfall), whether the worst point is a corner, a
point on an edge or one inside the area (the middle of an N+ area ringed by a tie);
tests/test_own_rules.py holds it to known answers and to a brute-force search.

Every function here returns a figure or raises RuleError: a missing, empty or unreadable
GDS, a missing top cell or a top cell with no shapes is never a figure. N+ with no tie
at all gives an infinite distance, which fails any limit.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as kdb
except ImportError as e:  # a check that cannot run fails
    raise ImportError(
        "mbar.own_rules needs the klayout Python module: run under $PYTHON_EXE "
        "(/opt/eda/bin/python3) or install the klayout package") from e

import numpy as np


class RuleError(Exception):
    """A layout that cannot give a trustworthy figure."""


# GDS layer/datatype pairs of the kit (layers_def.drc, sg13g2.lyp).
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LUB_LIMIT_UM = 20.0  # LU.b; the locked row latchup_tie holds the figure to it

# Wide-line classes, from the specification's last paragraph (the kit's M1.e, M1.f,
# Mn.e, Mn.f and TM2.bR): on LAYER, a line wider than WIDTH faces other metal of the
# same layer closer than SPACE over a parallel run longer than RUN (um).
@dataclass(frozen=True)
class WideClass:
    layer: str
    space: float
    width: float
    run: float

    @property
    def name(self):
        return f"{self.layer} {self.space:g} um (wider than {self.width:g}, run over {self.run:g})"


WIDE_CLASSES = (
    [WideClass("Metal1", 0.22, 0.30, 1.0), WideClass("Metal1", 0.60, 10.0, 10.0)]
    + [c for n in range(2, 6) for c in (WideClass(f"Metal{n}", 0.24, 0.39, 1.0),
                                        WideClass(f"Metal{n}", 0.60, 10.0, 10.0))]
    + [WideClass("TopMetal2", 5.0, 5.0, 50.0)]
)

# Sides of the inscribed disc polygon: (1 - cos(pi/N)) times the radius is the part of a
# radius it may miss; 64 sides bracket the answer fast, FINE_SIDES_ERROR sets the last steps.
COARSE_SIDES = 64
FINE_SIDES_ERROR_UM = 0.0002


# --- reading --------------------------------------------------------------------------------

class Layout:
    """A GDS file's top cell, flattened layer by layer on demand."""

    def __init__(self, gds, top):
        path = Path(gds)
        if not path.is_file():
            raise RuleError(f"own_rules: no GDS file at {path}")
        if path.stat().st_size == 0:
            raise RuleError(f"own_rules: {path} is empty")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except Exception as e:  # klayout raises RuntimeError on a garbled stream
            raise RuleError(f"own_rules: cannot read {path} as a layout: {e}") from e
        if not self.layout.has_cell(top):
            names = sorted(c.name for c in self.layout.each_cell())
            raise RuleError(f"own_rules: {path} has no cell {top!r} (cells: {names[:10]})")
        self.cell = self.layout.cell(top)
        self.dbu = self.layout.dbu
        if self.cell.bbox().empty():
            raise RuleError(f"own_rules: cell {top!r} of {path} holds no shapes")
        self.path, self.top = path, top

    def region(self, pair):
        idx = self.layout.find_layer(*pair)
        if idx is None:
            return kdb.Region()
        r = kdb.Region(self.cell.begin_shapes_rec(idx))
        r.merge()
        return r

    def dbu_of(self, um):
        return int(round(um / self.dbu))


def _open(gds, top):
    return gds if isinstance(gds, Layout) else Layout(gds, top)


# --- LU.b -----------------------------------------------------------------------------------

@dataclass
class LubResult:
    max_um: float                  # farthest N+ point from its nearest tie; 0 with no N+
    worst_xy_um: tuple | None      # that point, in the top cell's coordinates
    worst_exact_um: float | None   # its exact distance (a lower bound of max_um)
    n_areas: int                   # N+ areas outside a well
    n_ties: int                    # substrate ties
    note: str = ""


def _segments(region):
    """Every edge of REGION (holes included) as an (n, 4) array x1 y1 x2 y2 in dbu."""
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def _distances(points, segs):
    """Euclidean distance (dbu) from each point (n, 2) to the nearest segment (m, 4)."""
    out = np.empty(len(points))
    a, b = segs[:, :2], segs[:, 2:]
    d = b - a
    dd = np.maximum((d * d).sum(axis=1), 1e-30)
    for i in range(0, len(points), 256):
        p = points[i:i + 256, None, :]
        t = np.clip(((p - a) * d).sum(axis=2) / dd, 0.0, 1.0)
        q = a + t[..., None] * d
        out[i:i + 256] = np.sqrt(((p - q) ** 2).sum(axis=2)).min(axis=1)
    return out


def _vertices(region):
    pts = []
    for poly in region.each():
        for k in range(poly.holes() + 1):
            pts.extend((p.x, p.y) for p in (poly.each_point_hull() if k == 0
                                            else poly.each_point_hole(k - 1)))
    return np.array(pts, dtype=float).reshape(-1, 2)


def _disc(radius, sides):
    """A polygon inside the circle of RADIUS (dbu) about the origin, after snapping."""
    r = radius - 1.0  # snapping moves a vertex by at most 0.71 dbu
    return kdb.Polygon([kdb.Point(round(r * math.cos(2 * math.pi * k / sides)),
                                  round(r * math.sin(2 * math.pi * k / sides)))
                        for k in range(sides)])


def _left(area, ties, radius, sides):
    """The part of AREA outside TIES grown by the disc polygon of RADIUS. A point within
    r of a tie is in the tie or within r of its outline, so the ties and their edges
    swept by the disc make the grown ties (far faster than sweeping whole polygons)."""
    disc = _disc(radius, sides)
    grown = kdb.Region()
    for e in ties.edges().each():
        grown.insert(disc.minkowski_sum(e, False))
    grown += ties
    grown.merge()
    return area - grown


def _sides_for(radius_dbu, dbu):
    err = FINE_SIDES_ERROR_UM / dbu
    if radius_dbu <= err:
        return COARSE_SIDES
    return max(COARSE_SIDES, int(math.ceil(math.pi / math.acos(1.0 - err / radius_dbu))))


def _farthest(area, ties, dbu):
    """(upper bound, residue) of the largest distance from a point of AREA to TIES, dbu.

    covered(r): AREA lies inside TIES grown by a disc polygon inscribed in radius r, so
    every point of it is within r of a tie. Not covered: some point lies farther than
    (r - 2) cos(pi/sides), the polygon's inner radius after snapping. Bisection on r
    closes the two to 1 dbu plus the polygon's shortfall; the residue is what the last
    radius left uncovered, which holds the worst point.
    """
    lo = float(_distances(_vertices(area), _segments(ties)).max())  # vertices are points of AREA
    box = area.bbox() + ties.bbox()
    ceiling = math.hypot(box.width(), box.height()) + 4  # no point is farther

    # Bracket with the coarse disc: hi covered, lo a lower bound.
    hi = max(lo * 1.05, lo + 100)
    while not _left(area, ties, hi, COARSE_SIDES).is_empty():
        lo = max(lo, (hi - 2) * math.cos(math.pi / COARSE_SIDES))
        if hi > ceiling:
            raise RuleError("own_rules: LU.b found no radius that covers the N+")
        hi *= 2
    base = lo
    for _ in range(60):
        if hi - base <= max(2.0, hi * (1 - math.cos(math.pi / COARSE_SIDES))):
            break
        mid = 0.5 * (base + hi)
        if _left(area, ties, mid, COARSE_SIDES).is_empty():
            hi = mid
        else:
            base = mid
            lo = max(lo, (mid - 2) * math.cos(math.pi / COARSE_SIDES))

    # Only the part of AREA left beyond lo can hold a point farther than lo, and only ties
    # within hi of that part can be nearest to it.
    part = _left(area, ties, lo, COARSE_SIDES)
    if part.is_empty():
        return lo, None
    near = ties.interacting(kdb.Region(part.bbox().enlarged(int(hi) + 2, int(hi) + 2)))
    sides = _sides_for(hi, dbu)
    res, base = part, lo
    for _ in range(60):
        if hi - base <= 1.0:
            break
        mid = 0.5 * (base + hi)
        left = _left(part, near, mid, sides)
        if left.is_empty():
            hi = mid
        else:
            base, res = mid, left
    else:
        raise RuleError("own_rules: LU.b bisection did not close")
    return hi, res


def lub_max_um(gds, top):
    """LU.b: the largest distance (um) from any point of N+ outside a well to the nearest
    substrate tie, with the worst point. Raises RuleError on a layout that cannot be read."""
    lay = _open(gds, top)
    digisub = lay.region(DIGISUB)
    border = digisub - digisub.sized(-1)
    wells = lay.region(NWELL) + lay.region(PWELL_BLOCK) + border
    activ = lay.region(ACTIV)
    psd = lay.region(PSD)
    nplus = activ - (psd + lay.region(NSD_BLOCK)) - wells
    nplus.merge()
    pplus = (activ & psd) - wells
    pplus.merge()
    ties = pplus.interacting(lay.region(CONT))
    n_areas, n_ties = nplus.count(), ties.count()
    if nplus.is_empty():
        return LubResult(0.0, None, None, 0, n_ties,
                         note="no N+ outside a well in this cell: LU.b has nothing to hold")
    if ties.is_empty():
        return LubResult(math.inf, None, None, n_areas, 0,
                         note="N+ outside a well and no substrate tie at all")
    hi, res = _farthest(nplus, ties, lay.dbu)
    # The worst point: the vertex farthest from a tie, of the residue or else of N+ itself.
    pts = _vertices(res if res is not None and not res.is_empty() else nplus)
    d = _distances(pts, _segments(ties))
    k = int(d.argmax())
    worst = (float(pts[k][0]) * lay.dbu, float(pts[k][1]) * lay.dbu)
    return LubResult(hi * lay.dbu, worst, float(d[k]) * lay.dbu, n_areas, n_ties)


# --- space beside wide lines ------------------------------------------------------------------

@dataclass
class SpaceError:
    layer: str
    rule: str
    space_um: float
    limit_um: float
    xy_um: tuple


@dataclass
class SpaceResult:
    total: int                                        # places, over all layers
    per_layer: dict = field(default_factory=dict)     # layer -> places
    per_class: dict = field(default_factory=dict)     # WideClass.name -> edge pairs
    worst: list = field(default_factory=list)         # SpaceError: each failing layer's worst


def _class_pairs(metal, ind, cls, lay):
    """Edge pairs where a line of METAL wider than cls.width faces METAL closer than
    cls.space over a parallel run longer than cls.run."""
    half = lay.dbu_of(cls.width / 2)
    base = metal - ind if cls.layer == "TopMetal2" else metal
    wide = base.sized(-half).sized(half)  # parts wider than the width: an opening
    wide_sides = wide.edges() & metal.edges()  # a wide part's sides on the line's outline
    return wide_sides.separation_check(
        metal.edges(), lay.dbu_of(cls.space), False, kdb.Edges.Projection, None,
        lay.dbu_of(cls.run) + 1, None)


def wide_space_errors(gds, top):
    """Spaces beside wide lines below the rule, per layer. A place is a connected gap
    region; a gap beside two wide lines or below two classes' spaces is one place."""
    lay = _open(gds, top)
    ind = lay.region(IND)
    result = SpaceResult(0)
    for layer, pair in METAL.items():
        metal = lay.region(pair)
        gaps = kdb.Region()
        worst = None
        for cls in (c for c in WIDE_CLASSES if c.layer == layer):
            pairs = _class_pairs(metal, ind, cls, lay) if not metal.is_empty() else kdb.EdgePairs()
            result.per_class[cls.name] = pairs.count()
            gaps += pairs.polygons(1)
            for ep in pairs.each():
                space = ep.distance() * lay.dbu
                short = (cls.space - space) / cls.space
                if worst is None or short > worst[0]:
                    c = ep.bbox().center()
                    worst = (short, SpaceError(layer, cls.name, space, cls.space,
                                               (c.x * lay.dbu, c.y * lay.dbu)))
        gaps.merge()
        result.per_layer[layer] = gaps.count()
        result.total += gaps.count()
        if worst is not None:
            result.worst.append(worst[1])
    return result


def measure(gds, top):
    """Both figures from one reading of the file: (LubResult, SpaceResult)."""
    lay = Layout(gds, top)
    return lub_max_um(lay, top), wide_space_errors(lay, top)
