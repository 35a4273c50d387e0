"""Short tests of mbar.own_rules and the bench benches/own_rules.py, on small layouts that
tests/cases/make_rule_layouts.py writes into pytest's tmp_path. Each known answer is
worked by hand from the case's geometry (written beside it); the tolerance, 0.01 um, is
far below any factor of 2, a centre-point or a bounding-box shortcut."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbar import own_rules as rules
from mbar.own_rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_rule_layouts",
                                              ROOT / "tests" / "cases" / "make_rule_layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)

TOL = 0.01


@pytest.fixture
def gds(tmp_path):
    def make(case, top="case"):
        return layouts.write(case, tmp_path / f"{case}.gds", top)
    return make


# --- LU.b: known distances ----------------------------------------------------------------

@pytest.mark.parametrize("case, answer", [
    # N+ 0..2 um; tie from 19.5 (20.5) um: the N+ side at x = 0 is the worst, 19.5 (20.5) um
    # (its centre is 18.5 um away, the boxes' gap 17.5 um).
    ("lub_19p5", 19.5),
    ("lub_20p5", 20.5),
    # L of N+ (arms 0..10 x 0..2 and 0..2 x 0..12); tie 14..15 x -3..-1: the far corner
    # (0, 12) to the tie's corner (14, -1), sqrt(14^2 + 13^2).
    ("lub_l_near", math.hypot(14, 13)),
    # The same L, tie 15..16 x -4..-2 in a child cell: (0, 12) to (15, -2), sqrt(15^2 + 14^2).
    ("lub_l_far", math.hypot(15, 14)),
    # N+ 1..29 um square inside a tie ring whose hole is 0..30: the middle, (15, 15), is 15 um
    # from the ring; every corner and edge of the N+ is 1 um from it.
    ("lub_ring", 15.0),
    # N+ 7 um from its tie; another N+ inside an n-well, 98 um from the tie, must not count.
    ("lub_nwell", 7.0),
])
def test_lub_known(gds, case, answer):
    got = rules.lub_max_um(gds(case), "case")
    assert got.max_um == pytest.approx(answer, abs=TOL)
    assert got.max_um >= answer - 1e-6  # the figure is an upper bound
    assert got.worst_exact_um == pytest.approx(answer, abs=TOL)


def _brute_lub(areas, ties):
    """The largest distance (um) from a point of the union of AREAS to the nearest box of
    TIES, by brute force: a 50 nm grid, then a 1 nm grid 0.1 um about its best point."""
    a, t = np.array(areas), np.array(ties)

    def inside(p):
        return ((p[:, None, 0] >= a[:, 0]) & (p[:, None, 0] <= a[:, 2])
                & (p[:, None, 1] >= a[:, 1]) & (p[:, None, 1] <= a[:, 3])).any(axis=1)

    def dist(p):  # to a box: the distance outside it along x and y
        dx = np.maximum(np.maximum(t[:, 0] - p[:, None, 0], p[:, None, 0] - t[:, 2]), 0)
        dy = np.maximum(np.maximum(t[:, 1] - p[:, None, 1], p[:, None, 1] - t[:, 3]), 0)
        return np.hypot(dx, dy).min(axis=1)

    def best(xs, ys):
        p = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        p = p[inside(p)]
        d = dist(p)
        return d.max(), p[d.argmax()]

    d1, p1 = best(np.arange(a[:, 0].min(), a[:, 2].max() + 1e-9, 0.05),
                  np.arange(a[:, 1].min(), a[:, 3].max() + 1e-9, 0.05))
    d2, _ = best(np.arange(p1[0] - 0.1, p1[0] + 0.1, 0.001), np.arange(p1[1] - 0.1, p1[1] + 0.1, 0.001))
    return max(d1, d2)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_lub_random_against_brute_force(gds, seed):
    """Four N+ boxes and three ties at random (fixed seeds): the figure is an upper bound
    within 0.01 um of a brute-force search on a 1 nm grid."""
    want = _brute_lub(*layouts.random_lub(seed))
    got = rules.lub_max_um(gds(f"lub_random_{seed}"), "case").max_um
    assert want - 1e-6 <= got <= want + TOL


def test_lub_worst_point(gds):
    assert rules.lub_max_um(gds("lub_l_near"), "case").worst_xy_um == pytest.approx((0, 12), abs=TOL)
    assert rules.lub_max_um(gds("lub_ring"), "case").worst_xy_um == pytest.approx((15, 15), abs=0.05)


def test_lub_limit_sides(gds):
    """19.5 um passes the 20 um limit and 20.5 um fails it, whatever the shape."""
    for case, ok in [("lub_19p5", True), ("lub_20p5", False), ("lub_l_near", True), ("lub_l_far", False)]:
        assert (rules.lub_max_um(gds(case), "case").max_um <= rules.LUB_LIMIT_UM) is ok, case


@pytest.mark.parametrize("case", ["lub_two_ab", "lub_two_ba"])
def test_lub_worst_of_two_either_order(gds, case):
    # Two N+ areas, 12 and 17 um from their ties, written in either order: 17 um, the upper one.
    got = rules.lub_max_um(gds(case), "case")
    assert got.max_um == pytest.approx(17.0, abs=TOL)
    assert got.worst_xy_um[1] == pytest.approx(50.0, abs=TOL)
    assert got.n_areas == 2 and got.n_ties == 2


def test_lub_no_nplus_is_zero_with_note(gds):
    got = rules.lub_max_um(gds("lub_no_nplus"), "case")
    assert got.max_um == 0 and got.n_areas == 0
    assert "no N+" in got.note


@pytest.mark.parametrize("case", ["lub_no_tie", "lub_tie_no_cont"])
def test_lub_no_tie_is_infinite(gds, case):
    got = rules.lub_max_um(gds(case), "case")
    assert math.isinf(got.max_um) and got.max_um > rules.LUB_LIMIT_UM


# --- space beside wide lines -----------------------------------------------------------------

def errors(path):
    return rules.wide_space_errors(path, "case")


@pytest.mark.parametrize("case, layer, count", [
    # Metal1: a 0.5 um line, a 0.2 um line beside it over 4 um
    ("m1_error", "Metal1", 1),       # 0.20 um < 0.22 um
    ("m1_clean", "Metal1", 0),       # 0.22 um
    ("m1_at_m2_space", "Metal1", 0),  # 0.23 um: an error on Metal2 to 5, not on Metal1
    ("m1_not_wide", "Metal1", 0),    # the line is 0.30 um: not wider than 0.3 um
    ("m1_run_under", "Metal1", 0),   # 0.20 um over a run of 0.99 um
    ("m1_run_exact", "Metal1", 0),   # 0.20 um over a run of 1.00 um: not above 1 um
    ("m1_run_over", "Metal1", 1),    # 0.20 um over a run of 1.01 um
    ("m1_both_wide", "Metal1", 1),   # two 0.5 um lines 0.2 um apart: one place, not two
    ("m1_notch", "Metal1", 1),       # a 0.2 um slot 3 um deep between two 0.5 um arms
    # Metal2 to 5: 0.24 um beside lines wider than 0.39 um
    ("m2_error", "Metal2", 1), ("m2_clean", "Metal2", 0),
    ("m3_error", "Metal3", 1), ("m3_clean", "Metal3", 0),
    ("m4_error", "Metal4", 1), ("m4_clean", "Metal4", 0),
    ("m5_error", "Metal5", 1), ("m5_clean", "Metal5", 0),
    ("m2_not_wide", "Metal2", 0),    # a 0.39 um line, 0.22 um from a 0.2 um one
    # 0.6 um beside a 12 um line over 15 um (Metal3, Metal1)
    ("w10_error", "Metal3", 1),      # 0.5 um
    ("w10_clean", "Metal3", 0),      # 0.6 um
    ("w10_short", "Metal3", 0),      # 0.5 um over 9.9 um
    ("w10_not_wide", "Metal3", 0),   # 0.5 um beside a 10 um line
    ("w10_m1_error", "Metal1", 1),
    # TopMetal2: 5 um beside a 6 um line over 55 um
    ("tm2_error", "TopMetal2", 1),   # 4 um
    ("tm2_clean", "TopMetal2", 0),   # 5 um
    ("tm2_short", "TopMetal2", 0),   # 4 um over 49 um
    ("tm2_not_wide", "TopMetal2", 0),  # 4 um beside a 5 um line
    ("tm2_ind", "TopMetal2", 0),     # tm2_error under IND: an inductor, not a wide line
])
def test_wide_space_known(gds, case, layer, count):
    got = errors(gds(case))
    assert got.per_layer[layer] == count
    assert got.total == count  # and nothing on any other layer
    assert len(got.worst) == (1 if count else 0)


def test_wide_space_worst(gds):
    w = errors(gds("m1_error")).worst[0]
    assert (w.layer, w.limit_um) == ("Metal1", 0.22)
    assert w.space_um == pytest.approx(0.20, abs=1e-6)
    assert w.xy_um == pytest.approx((3.0, 0.6), abs=1e-6)  # the gap's middle
    w = errors(gds("tm2_error")).worst[0]
    assert (w.space_um, w.limit_um) == (pytest.approx(4.0, abs=1e-6), 5.0)


@pytest.mark.parametrize("case", ["m1_two_ab", "m1_two_ba"])
def test_wide_space_two_either_order(gds, case):
    # Spaces of 0.19 um (lower pair) and 0.21 um (upper pair, 20 um higher), written in
    # either order: two places, the worst the 0.19 um one.
    got = errors(gds(case))
    assert got.total == 2 and got.per_layer["Metal1"] == 2
    assert got.worst[0].space_um == pytest.approx(0.19, abs=1e-6)
    assert got.worst[0].xy_um[1] < 10


# --- inputs that must fail ------------------------------------------------------------------

def test_missing_gds(tmp_path):
    for f in (rules.lub_max_um, rules.wide_space_errors):
        with pytest.raises(RuleError, match="no GDS"):
            f(tmp_path / "nothing.gds", "case")


def test_empty_gds(tmp_path):
    p = tmp_path / "empty.gds"
    p.write_bytes(b"")
    for f in (rules.lub_max_um, rules.wide_space_errors):
        with pytest.raises(RuleError, match="empty"):
            f(p, "case")


def test_unreadable_gds(tmp_path, gds):
    p = tmp_path / "garbled.gds"
    p.write_bytes(b"this is no stream file\n" * 20)
    with pytest.raises(RuleError, match="cannot read"):
        rules.lub_max_um(p, "case")
    cut = tmp_path / "cut.gds"  # a real stream file cut in half
    cut.write_bytes(gds("lub_ring").read_bytes()[:200])
    with pytest.raises(RuleError):
        rules.wide_space_errors(cut, "case")


def test_missing_top_cell(gds):
    with pytest.raises(RuleError, match="no cell 'mbar_core'"):
        rules.lub_max_um(gds("m1_error"), "mbar_core")


def test_empty_top_cell(gds):
    with pytest.raises(RuleError, match="holds no shapes"):
        rules.wide_space_errors(gds("empty_cell"), "case")


# --- the bench --------------------------------------------------------------------------------

def bench(path, top="case"):
    return subprocess.run([sys.executable, "benches/own_rules.py", "--gds", str(path), "--top", top],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            out[name.strip()] = float(value)
    return out


def test_bench_prints_figures(gds):
    run = bench(gds("lub_l_far"))
    assert run.returncode == 0, run.stderr
    got = figures(run.stdout)
    assert set(got) == {"lub_max_um", "wide_space_errors"}  # text lines carry no '='
    assert got["lub_max_um"] == pytest.approx(math.hypot(15, 14), abs=TOL)
    assert got["wide_space_errors"] == 0
    assert "(0.000, 12.000)" in run.stdout
    run = bench(gds("m1_two_ba"))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"lub_max_um": 0.0, "wide_space_errors": 2.0}
    assert "no N+" in run.stdout and "Metal1: 2 places" in run.stdout


@pytest.mark.parametrize("case, top", [(None, "case"), ("m1_error", "mbar_core"), ("lub_no_tie", "case")])
def test_bench_fails(tmp_path, gds, case, top):
    path = tmp_path / "absent.gds" if case is None else gds(case)
    run = bench(path, top)
    assert run.returncode != 0
    assert "FAILED" in run.stderr
    assert "lub_max_um" not in run.stdout
