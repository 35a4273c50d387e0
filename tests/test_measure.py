"""Short tests of mbar.measure: known answers, and the broken runs that must fail
("MBAR design review of the plan", R9)."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mbar import measure as m
from mbar.measure import MeasureError
from mbar.netlist import count_hv

CASES = Path(__file__).resolve().parent / "cases"
F0 = 13.56e6
P = 1 / F0


# --- a rectifier of known efficiency -------------------------------------------------------
#
# Synthetic coil waveforms in which the "rectifier" is a resistance R_S in series with an
# ideal timed switch on each side, into a constant VOUT across R_L (an infinite output
# capacitor). The half-winding EMF is e: v(LA) = VOUT - e, v(LB) = VOUT + e (centre tap
# at VOUT). With theta = 2 pi f t:
#   side A conducts for theta in [d, pi - d], side B half a cycle later; in A's window
#   its current (from ground through the switch into LA) is
#     i_A = I sin(pi (theta - d) / (pi - 2 d)),
#   so v(LA) = -R_S i_A, e = VOUT + R_S i_A, and the current taken from the coil into LA
#   is i_la = -i_A. Outside the windows the currents are zero and e ramps linearly
#   between +VOUT and -VOUT (no power flows then, whatever the voltage).
# With w = (pi - 2 d)/pi, the fraction of each half-cycle that conducts:
#   mean(i_A + i_B) = 2 I w / pi, which must equal the load's VOUT/R_L: I = pi I_L/(2 w);
#   mean(i_A^2 + i_B^2) = I^2 w / 2.
# Power into the terminals, (v_la - VOUT) i_la + (v_lb - VOUT) i_lb, in A's window is
#   (-R_S i_A - VOUT)(-i_A) = R_S i_A^2 + VOUT i_A, so
#   P_in = R_S I^2 w/2 + VOUT I_L,  P_out = VOUT I_L,
#   PCE = R_L / (R_L + pi^2 R_S / (8 w)),
# a resistive divider with R_S scaled by pi^2/(8 w). (v_la - v_lb)/2 = -e peaks at
# VOUT + R_S I in each window, so Va = VOUT + R_S I and VCE = VOUT / Va.
# With VOUT 1.2 V, R_L 1 kohm, R_S 300 ohm, w 0.8: PCE = 68.37 %, VCE = 62.93 %.
# At R_L 500 ohm: PCE = 51.94 %, VCE = 45.91 %.

VOUT, RL, RS, W = 1.2, 1000.0, 300.0, 0.8


def expected(r_load=RL):
    il = VOUT / r_load
    i = math.pi * il / (2 * W)
    va = VOUT + RS * i
    return {"pce_pct": 100 * r_load / (r_load + math.pi ** 2 * RS / (8 * W)),
            "vce_pct": 100 * VOUT / va, "va_v": va, "pin_w": VOUT * il + RS * i * i * W / 2}


def rectifier_waves(cycles=25, vout=VOUT, seed=1, r_load=RL):
    """Uneven time steps (as ngspice's) over `cycles` cycles from t = 0, into r_load."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, size=int(cycles * 200 / 0.6) + 100) * (P / 200)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= cycles * P]
    if t[-1] < cycles * P:
        t = np.append(t, cycles * P)
    il = vout / r_load
    i_pk = math.pi * il / (2 * W)
    d = math.pi * (1 - W) / 2
    th = np.mod(2 * math.pi * F0 * t, 2 * math.pi)

    def window(x):  # current of a side whose window starts at d
        on = (x >= d) & (x <= math.pi - d)
        return np.where(on, i_pk * np.sin(math.pi * (x - d) / (math.pi - 2 * d)), 0.0)

    ia = window(th)
    ib = window(np.mod(th - math.pi, 2 * math.pi))
    # the EMF: in A's window vout + RS ia, in B's -(vout + RS ib), ramps between
    e = np.zeros_like(th)
    a_on = (th >= d) & (th <= math.pi - d)
    b_on = (th >= math.pi + d) & (th <= 2 * math.pi - d)
    e[a_on] = vout + RS * ia[a_on]
    e[b_on] = -(vout + RS * ib[b_on])
    r1 = (th > math.pi - d) & (th < math.pi + d)             # +vout -> -vout
    e[r1] = vout - 2 * vout * (th[r1] - (math.pi - d)) / (2 * d)
    r2 = th > 2 * math.pi - d                                # -vout -> up to 0
    e[r2] = -vout + 2 * vout * (th[r2] - (2 * math.pi - d)) / (2 * d)
    r3 = th < d                                              # 0 -> +vout
    e[r3] = -vout + 2 * vout * (th[r3] + d) / (2 * d)
    vo = np.full_like(t, vout)
    return {"t": t, "v_la": vo - e, "v_lb": vo + e, "v_out": vo, "i_la": -ia, "i_lb": -ib}


def run(w, r_load=RL, **kw):
    return m.conversion(w["t"], w["v_la"], w["v_lb"], w["v_out"], w["i_la"], w["i_lb"],
                        r_load, P, **kw)


def test_resistive_divider_known_pce():
    got = run(rectifier_waves())
    want = expected()
    # 0.1 % relative: a factor of 2 is far outside, and so is the 0.5 % error of a
    # plain mean over the uneven steps without resampling
    assert got["pce_pct"] == pytest.approx(want["pce_pct"], rel=1e-3)
    assert got["vce_pct"] == pytest.approx(want["vce_pct"], rel=1e-3)
    assert got["va_v"] == pytest.approx(want["va_v"], rel=1e-3)
    assert got["pin_w"] == pytest.approx(want["pin_w"], rel=1e-3)
    assert got["pout_w"] == pytest.approx(VOUT ** 2 / RL, rel=1e-9)
    assert got["vout_v"] == pytest.approx(VOUT, rel=1e-9)
    assert got["ripple_v"] == pytest.approx(0.0, abs=1e-12)
    assert 68.0 < got["pce_pct"] < 68.8


def test_input_and_output_swapped_gives_other_answer_or_fails():
    w = rectifier_waves()
    want = expected()["pce_pct"]
    # VOUT handed in as the coil ends, LA as VOUT
    try:
        got = m.conversion(w["t"], w["v_out"], w["v_out"], w["v_la"], w["i_la"], w["i_lb"],
                           RL, P)
    except MeasureError:
        got = None
    if got is not None:
        assert abs(got["pce_pct"] - want) > 5
    # power flowing the other way (currents into the coil): P_in < 0 must fail
    with pytest.raises(MeasureError, match="P_in"):
        m.conversion(w["t"], w["v_la"], w["v_lb"], w["v_out"], -w["i_la"], -w["i_lb"], RL, P)


def test_known_pce_at_a_second_load():
    """A 500 ohm run measured at 500 ohm, and at 1 kohm, which reads half the figure."""
    w = rectifier_waves(r_load=500.0)
    want = expected(500.0)
    got = run(w, r_load=500.0)
    assert got["pce_pct"] == pytest.approx(want["pce_pct"], rel=1e-3)
    assert 51.5 < got["pce_pct"] < 52.4
    assert got["vce_pct"] == pytest.approx(want["vce_pct"], rel=1e-3)
    assert got["pin_w"] == pytest.approx(want["pin_w"], rel=1e-3)
    assert got["pout_w"] == pytest.approx(VOUT ** 2 / 500.0, rel=1e-9)
    assert run(w, r_load=1000.0)["pce_pct"] == pytest.approx(want["pce_pct"] / 2, rel=1e-3)


@pytest.mark.parametrize("what", ["current", "load"])
def test_factor_of_two_is_caught(what):
    """A current probe scaled by 2 (or a load resistor taken at half its value) moves
    PCE by a factor of 2; the known-answer test's tolerance would reject it."""
    w = rectifier_waves()
    want = expected()["pce_pct"]
    if what == "current":
        w["i_la"] = 2 * w["i_la"]
        w["i_lb"] = 2 * w["i_lb"]
        got = run(w)["pce_pct"]
        assert got == pytest.approx(want / 2, rel=1e-3)
    else:
        got = run(w, r_load=RL / 2)["pce_pct"]
        assert got == pytest.approx(want * 2, rel=1e-3)
    assert got != pytest.approx(want, rel=1e-3)
    with pytest.raises(AssertionError):
        assert got == pytest.approx(want, rel=1e-3)


def test_truncated_waveform_fails():
    w = rectifier_waves(cycles=12)   # fewer than the 20 whole cycles
    with pytest.raises(MeasureError, match="fewer"):
        run(w)
    with pytest.raises(MeasureError):
        m.settled(w["t"], w["v_out"], P)


def test_run_stopped_early_fails():
    """A run that ended while VOUT still rose (start-up at 1 V/us): not settled."""
    w = rectifier_waves()
    ramp = 1 - np.exp(-w["t"] / 1e-6)
    w["v_out"] = VOUT * ramp
    with pytest.raises(MeasureError, match="drifted"):
        run(w)


def test_drift_just_under_and_over_1mv():
    t = np.linspace(0, 21 * P, 21 * 300 + 1)
    slope = 0.9e-3 / (19 * P)   # 0.9 mV between the first and last cycles' means
    t0, t1 = m.settled(t, 1.2 + slope * t, P)
    assert t1 == t[-1] and t1 - t0 == pytest.approx(20 * P)
    with pytest.raises(MeasureError):
        m.settled(t, 1.2 + (1.1e-3 / (19 * P)) * t, P)


def test_dead_vout_fails():
    w = rectifier_waves(vout=0.05)
    with pytest.raises(MeasureError, match="dead"):
        run(w)
    w0 = rectifier_waves()
    for k in ("v_la", "v_lb", "v_out", "i_la", "i_lb"):
        w0[k] = np.zeros_like(w0[k])
    with pytest.raises(MeasureError):
        run(w0)


def test_times_not_increasing_fail():
    w = rectifier_waves()
    w["t"] = w["t"].copy()
    w["t"][500] = w["t"][499]
    with pytest.raises(MeasureError, match="increasing"):
        run(w)


def test_not_finite_fails():
    w = rectifier_waves()
    w["i_la"] = w["i_la"].copy()
    w["i_la"][-3] = np.nan
    with pytest.raises(MeasureError):
        run(w)


# --- wrdata files -------------------------------------------------------------------------

def test_wrdata_pairs_header_and_single_scale():
    d = m.load_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)"])
    assert list(d) == ["t", "v(a)", "v(b)"]
    np.testing.assert_allclose(d["t"], [0, 1e-9, 2e-9])
    np.testing.assert_allclose(d["v(b)"], [2.0, 2.2, 2.4])
    for f in ("wrdata_header.txt", "wrdata_single.txt"):
        d = m.load_wrdata(CASES / f, ["v(a)", "i(vla)"])
        np.testing.assert_allclose(d["i(vla)"], [-2e-3, -2.2e-3, -2.4e-3])
        np.testing.assert_allclose(d["t"], [0, 1e-9, 2e-9])


@pytest.mark.parametrize("case,names", [
    ("wrdata_garbled.txt", ["a", "b"]),
    ("wrdata_ragged.txt", ["a", "b"]),
    ("wrdata_empty.txt", ["a", "b"]),
    ("wrdata_header_only.txt", ["a", "b"]),
    ("wrdata_nan.txt", ["a", "b"]),
    ("wrdata_timeskew.txt", ["a", "b"]),
    ("wrdata_pairs.txt", ["a", "b", "c"]),            # wrong column count
    ("wrdata_header.txt", ["i(vla)", "v(a)"]),         # header names another order
    ("no_such_file.txt", ["a"]),
])
def test_wrdata_broken_files_fail(case, names):
    with pytest.raises(MeasureError):
        m.load_wrdata(CASES / case, names)


# --- device stress ------------------------------------------------------------------------

def stress_case():
    t = np.linspace(0, 1e-6, 1001)
    pos = np.maximum(np.sin(2 * np.pi * 1e6 * t), 0)     # first half of the cycle
    neg = np.maximum(-np.sin(2 * np.pi * 1e6 * t), 0)    # second half
    nodes = {
        "la": 3.0 * pos,                                   # d-g 3.0 at 0.25 us
        "g1": np.zeros_like(t),
        "lb": 3.2 * neg,
        "g2": -0.2 * neg,                                  # d-g 3.4 at 0.75 us
    }
    mild = ("xmild", {"d": "la", "g": "g1", "s": "0", "b": "0"})
    worse = ("xworse", {"d": "lb", "g": "g2", "s": "0", "b": "0"})
    return t, nodes, mild, worse


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_stress_picks_the_worst_in_either_order(order):
    t, nodes, mild, worse = stress_case()
    devs = [worse, mild] if order == "worse first" else [mild, worse]
    got = m.stress(t, nodes, devs)
    assert got["device"] == "xworse"
    assert got["pair"] == "d-g"
    assert got["max_pair_v"] == pytest.approx(3.4, rel=1e-6)
    assert got["time"] == pytest.approx(0.75e-6, abs=1e-9)


def test_stress_negative_pair_counts_by_magnitude():
    t = np.linspace(0, 1e-6, 101)
    nodes = {"d": np.full_like(t, 0.5), "g": np.full_like(t, 0.5)}
    nodes["g"][40] = 4.1                                   # v(d) - v(g) = -3.6 at one sample
    got = m.stress(t, nodes, [("x1", {"d": "d", "g": "g", "s": "d", "b": "d"})])
    assert got["max_pair_v"] == pytest.approx(3.6)
    assert got["pair"] == "d-g" and got["time"] == pytest.approx(t[40])
    # and a source below ground: s-b of -3.5 V against ground
    nodes2 = {"s": np.where(t > 0.5e-6, -3.5, 0.0), "d": np.zeros_like(t)}
    got = m.stress(t, nodes2, [("x2", {"d": "d", "g": "0", "s": "s", "b": "0"})])
    assert got["max_pair_v"] == pytest.approx(3.5)


def test_stress_empty_device_list_fails():
    t, nodes, _, _ = stress_case()
    with pytest.raises(MeasureError, match="empty"):
        m.stress(t, nodes, [])


def test_stress_unknown_node_fails():
    t, nodes, mild, _ = stress_case()
    with pytest.raises(MeasureError, match="not among"):
        m.stress(t, nodes, [mild, ("xghost", {"d": "xdut.nowhere", "g": "g1"})])


# --- stress per device ---------------------------------------------------------------------
#
# Two devices over one 1 us cycle, w = 2 pi 1 MHz, s = sin(w t):
#   xa: d = 0.2 + 2 s, g = -s, s = b = 0: d-g = 0.2 + 3 s peaks at 3.2 V at 0.25 us (a sum
#       v(d) + v(g) would give 1.2 V); d-s, d-b 2.2 V; g-s, g-b 1.0 V.
#   xb: d = -0.3 n, g = -2.5 n with n = max(-s, 0), s = b = 0: g-s is -2.5 V at 0.75 us,
#       the worst by magnitude (without the magnitude d-g's +2.2 V would win).

def by_device_case():
    t = np.linspace(0, 1e-6, 1001)
    s = np.sin(2 * np.pi * 1e6 * t)
    n = np.maximum(-s, 0)
    nodes = {"la": 0.2 + 2 * s, "g1": -s, "lb": -0.3 * n, "g2": -2.5 * n}
    xa = ("xa", {"d": "la", "g": "g1", "s": "0", "b": "0"})
    xb = ("xb", {"d": "lb", "g": "g2", "s": "0", "b": "0"})
    return t, nodes, xa, xb


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_stress_by_device_known_answer_in_either_order(order):
    t, nodes, xa, xb = by_device_case()
    devs = [xa, xb] if order == "a first" else [xb, xa]
    got = m.stress_by_device(t, nodes, devs)
    assert [r["device"] for r in got] == [d for d, _ in devs]     # the list's order
    rows = {r["device"]: r for r in got}
    assert rows["xa"]["pair"] == "d-g"
    assert rows["xa"]["peak_v"] == pytest.approx(3.2, rel=1e-6)
    assert rows["xa"]["time"] == pytest.approx(0.25e-6, abs=1e-9)
    assert rows["xb"]["pair"] == "g-s"
    assert rows["xb"]["peak_v"] == pytest.approx(2.5, rel=1e-6)
    assert rows["xb"]["time"] == pytest.approx(0.75e-6, abs=1e-9)
    # the worst of the table is the one figure of stress()
    worst = m.stress(t, nodes, devs)
    assert (worst["device"], worst["pair"], worst["max_pair_v"], worst["time"]) == \
        ("xa", "d-g", rows["xa"]["peak_v"], rows["xa"]["time"])


def test_stress_by_device_empty_list_fails():
    t, nodes, _, _ = by_device_case()
    with pytest.raises(MeasureError, match="empty"):
        m.stress_by_device(t, nodes, [])


def test_stress_by_device_missing_node_fails():
    t, nodes, xa, _ = by_device_case()
    with pytest.raises(MeasureError, match="not among"):
        m.stress_by_device(t, nodes, [xa, ("xghost", {"d": "xdut.nowhere", "g": "g1"})])


# --- the device list from ngspice's listing ------------------------------------------------

def test_devices_from_expanded_listing():
    devs = m.devices_from_listing((CASES / "listing_expand.txt").read_text())
    assert [d for d, _ in devs] == ["xtop.x1.xm1", "xtop.x1.xp1", "xtop.x2.xm1",
                                   "xtop.x2.xp1", "xtop.xm3", "xm9"]
    assert dict(devs)["xtop.x1.xp1"] == {"d": "n2", "g": "n1", "s": "0", "b": "0"}
    assert dict(devs)["xtop.xm3"] == {"d": "n2", "g": "n2", "s": "0", "b": "0"}


def test_devices_from_logical_listing_of_a_flat_deck():
    devs = m.devices_from_listing((CASES / "listing_logical.txt").read_text())
    assert devs == [("xma", {"d": "out", "g": "in", "s": "0", "b": "0"}),
                    ("xmb", {"d": "out", "g": "in", "s": "vdd", "b": "vdd"})]


def test_devices_from_listing_live_ngspice(tmp_path):
    """The same deck, listed by the ngspice on this machine now."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_listing", CASES / "make_listing.py")
    mk = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mk)
    devs = m.devices_from_listing(mk.listing("listing.sp", "expand"))
    assert len(devs) == 6
    # and the netlist's own count agrees
    assert count_hv([(CASES / "listing.sp").read_text()]) == 6


@pytest.mark.parametrize("text", [
    "   225 : n.xtop.x1.xm1.nsg13_hv_nmos n1 n2\n",                  # cut short
    "   225 : m.xdut.xmn1 la g1 0 0 sg13g2_hv_nmos_psp w=1u\n",       # another form
    ".subckt blk a b\nxm1 a b 0 0 sg13_hv_nmos w=1u l=0.6u ng=1\n.ends\n",  # not flattened
    ("   225 : n.x1.nsg13_hv_nmos a b 0 0 x1:sg13g2_hv_nmos_psp w=1u\n"
     "   226 : n.x1.nsg13_hv_nmos a b 0 0 x1:sg13g2_hv_nmos_psp w=1u\n"),  # twice
])
def test_devices_from_listing_unparsed_fails(text):
    with pytest.raises(MeasureError):
        m.devices_from_listing(text)


def test_devices_from_listing_none_gives_empty_and_stress_fails():
    devs = m.devices_from_listing("   731 : v1 n1 0 1\n   732 : r1 n2 0 1k\n")
    assert devs == []
    with pytest.raises(MeasureError):
        m.stress(np.array([0.0, 1.0]), {}, devs)


def test_count_hv_from_netlist_text():
    text = """
.subckt inner a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XC1 a b cap_cmim w=10u l=10u
.ends inner
.subckt outer a b vss
X1 a b vss inner
X2 b a vss inner
XP a b vss vss sg13_hv_pmos
+ w=2u l=0.6u ng=1
.ends outer
X0 n1 n2 0 outer
"""
    assert count_hv([text]) == 3
    with pytest.raises(MeasureError):
        count_hv([text], ["nosuchcell"])


# --- loop and logic -----------------------------------------------------------------------

def test_phase_margin_two_pole_loop():
    a0, p1, p2 = 1000.0, 2 * np.pi * 1e3, 2 * np.pi * 1e6
    f = np.logspace(1, 9, 8 * 50 + 1)
    s = 2j * np.pi * f
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    # |T(wc)| = 1: (1 + u/p1^2)(1 + u/p2^2) = a0^2 with u = wc^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    wc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))
    got = m.phase_margin(f, t)
    assert got["fc_hz"] == pytest.approx(wc / (2 * np.pi), rel=0.01)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert 50 < got["pm_deg"] < 55   # about 51.8 deg


def test_phase_margin_no_crossover_fails():
    f = np.logspace(1, 9, 101)
    s = 2j * np.pi * f
    with pytest.raises(MeasureError):
        m.phase_margin(f, 0.5 / (1 + s / 1e4))


def test_count_edges_chattering():
    t = np.linspace(0, 1e-3, 20001)
    ramp = np.interp(t, [0, 0.4e-3, 0.6e-3, 1e-3], [0.0, 1.2, 1.2, 0.0])
    v = ramp + 0.08 * np.sin(2 * np.pi * 200e3 * t)    # chatters through any one level
    assert m.count_edges(t, v, high=0.8, low=0.4) == (1, 1)
    # a single threshold would have counted many edges: the case does chatter
    crossings = np.count_nonzero(np.diff((v > 0.6).astype(int)) != 0)
    assert crossings > 4
    with pytest.raises(MeasureError):
        m.count_edges(t, v, high=0.4, low=0.8)


def test_count_edges_starts_unknown():
    t = np.linspace(0, 1, 5)
    assert m.count_edges(t, np.array([0.6, 1.0, 0.0, 1.0, 1.0]), 0.8, 0.2) == (1, 1)


# --- turn-on phase ----------------------------------------------------------------------

def _switch_waves(lead_deg, cycles=20, n=400):
    """A drain -sin(wt) (below ground from 0 to 180 degrees) and a gate 0.5 + 0.5 sin that
    rises through 0.5 V lead_deg before the drain falls through 0 V."""
    period = 1 / 13.56e6
    t = np.arange(cycles * n) * period / n
    w = 2 * np.pi / period
    drain = -np.sin(w * t + 1e-9)
    gate = 0.5 + 0.5 * np.sin(w * t + np.radians(lead_deg))
    return t, gate, drain, period


@pytest.mark.parametrize("lead", [25.0, -10.0])
def test_turn_on_phase_known_lead_and_its_sign(lead):
    t, gate, drain, period = _switch_waves(lead)
    assert m.turn_on_phase(t, gate, drain, 0.5, period) == pytest.approx(lead, abs=0.1)


def test_turn_on_phase_gate_below_threshold_fails():
    t, gate, drain, period = _switch_waves(20.0)
    with pytest.raises(MeasureError):
        m.turn_on_phase(t, gate, drain, 1.5, period)


# --- bias drift (review R11) ------------------------------------------------------------------

def _gb_wave(moved, span=10e-6, before=12e-6, ripple=5e-3):
    """A gate-bias node at 0.3 V with RF ripple at twice the carrier that moves by `moved`
    volts, linearly, over the last `span`; uneven steps as ngspice's."""
    rng = np.random.default_rng(3)
    stop = before + span
    steps = rng.uniform(0.3, 1.0, size=int(stop / (P / 200) / 0.6) + 100) * (P / 200)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = np.append(t[t < stop], stop)
    ramp = np.clip((t - before) / span, 0, 1)
    # the first and last cycles' means lie half a cycle inside the ends of the ramp
    y = 0.3 + moved * (ramp - 0.5 * P / span) / (1 - P / span) \
        + ripple * np.sin(2 * np.pi * 2 * F0 * t)
    return t, y


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_known_answer_just_under_1mv(sign):
    t, y = _gb_wave(sign * 0.95e-3)
    assert m.drift(t, y, P) == pytest.approx(sign * 0.95e-3, abs=0.02e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_over_1mv_fails(sign):
    t, y = _gb_wave(sign * 1.05e-3)
    with pytest.raises(MeasureError, match="not settled"):
        m.drift(t, y, P)


def test_drift_too_short_fails():
    t, y = _gb_wave(0.0, span=10e-6, before=0.0)
    with pytest.raises(MeasureError, match="shorter"):
        m.drift(t[t < 9e-6], y[t < 9e-6], P)


@pytest.mark.parametrize("bad", ["nan", "reversed", "shape"])
def test_drift_garbled_input_fails(bad):
    t, y = _gb_wave(0.5e-3)
    if bad == "nan":
        y = y.copy()
        y[len(y) // 2] = np.nan
    elif bad == "reversed":
        t = t[::-1]
    else:
        y = y[:-1]
    with pytest.raises(MeasureError):
        m.drift(t, y, P)


# --- settle time of a bias node -----------------------------------------------------------

def _exp_node(tau, step, ripple=0.02, final=0.25, stop=30e-6):
    t = np.linspace(0, stop, int(stop / P) * 200 + 1)
    return t, final + step * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * t / P)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_settle_time_known_answer(step):
    # 100 mV decaying with tau = 2 us reaches 1 mV at tau ln(100) = 9.21 us, either sign;
    # the RF ripple on the node does not count
    t, y = _exp_node(2e-6, step)
    got = m.settle_time(t, y, P)
    assert got == pytest.approx(2e-6 * np.log(100), abs=2 * P)


def test_settle_time_from_a_later_start():
    t, y = _exp_node(2e-6, 0.1)
    got = m.settle_time(t, y, P, t_start=5e-6)
    assert got == pytest.approx(2e-6 * np.log(100) - 5e-6, abs=2 * P)


def test_settle_time_wider_band_is_sooner():
    t, y = _exp_node(2e-6, 0.1)
    assert m.settle_time(t, y, P, band=2e-3) == pytest.approx(2e-6 * np.log(50), abs=2 * P)


def test_settle_time_already_settled_is_zero():
    t, y = _exp_node(2e-6, 0.0)
    assert m.settle_time(t, y, P) == 0.0


def test_settle_time_not_settled_fails():
    t, y = _exp_node(10e-6, 0.5, stop=10e-6)
    with pytest.raises(MeasureError, match="not settled"):
        m.settle_time(t, y, P)


def test_settle_time_short_or_garbled_fails():
    t, y = _exp_node(2e-6, 0.1, stop=2 * P)
    with pytest.raises(MeasureError):
        m.settle_time(t, y, P)
    t, y = _exp_node(2e-6, 0.1)
    y = y.copy()
    y[100] = np.nan
    with pytest.raises(MeasureError):
        m.settle_time(t, y, P)


# --- window means, for the rail's settling after an amplitude rise -------------------------

def _rail_wave(prev, last, cycles=60, ripple=0.1, n=300):
    """VOUT with a 27.12 MHz ripple of `ripple` peak to peak: `prev` over the next-to-last
    window of `cycles` cycles, `last` over the last one, and 0.5 V before them."""
    t = np.arange((3 * cycles) * n + 1) * P / n
    y = np.full_like(t, 0.5)
    y[t >= cycles * P] = prev
    y[t >= 2 * cycles * P] = last
    return t, y + 0.5 * ripple * np.sin(4 * np.pi * t / P)


@pytest.mark.parametrize("prev, last", [(1.200, 1.204), (1.204, 1.200)])
def test_window_means_known_answer_in_either_order(prev, last):
    t, y = _rail_wave(prev, last)
    got = m.window_means(t, y, P)
    assert got == pytest.approx((prev, last), abs=2e-5)


def test_window_means_counts_cycles_not_seconds():
    t, y = _rail_wave(1.0, 1.3, cycles=40)
    assert m.window_means(t, y, P, cycles=40) == pytest.approx((1.0, 1.3), abs=2e-5)
    # 60-cycle windows: 40 cycles at 0.5 V and 20 at 1.0 V, then 20 at 1.0 V and 40 at 1.3 V
    assert m.window_means(t, y, P, cycles=60) == pytest.approx((40 / 60, 1.2), abs=2e-5)


def test_window_means_short_or_garbled_fails():
    t, y = _rail_wave(1.2, 1.2)
    keep = t > t[-1] - 100 * P
    with pytest.raises(MeasureError, match="fewer"):
        m.window_means(t[keep], y[keep], P)
    bad = y.copy()
    bad[-7] = np.nan
    with pytest.raises(MeasureError):
        m.window_means(t, bad, P)
    with pytest.raises(MeasureError):
        m.window_means(t[::-1], y, P)


@pytest.mark.parametrize("where", [-5, -2000])
def test_window_max_finds_a_spike_and_not_one_before(where):
    t, y = _rail_wave(0.0, 0.0, ripple=0.0)
    y[where] = 1.1
    got = m.window_max(t, y, P)
    inside = t[where] >= t[-1] - 60 * P
    assert got == pytest.approx(1.1 if inside else 0.0)


def test_window_max_short_run_fails():
    t, y = _rail_wave(1.2, 1.2)
    keep = t > t[-1] - 30 * P
    with pytest.raises(MeasureError, match="fewer"):
        m.window_max(t[keep], y[keep], P)
