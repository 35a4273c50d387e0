"""MBAR's measurements, as the benches share them ("MBAR architecture", "Definitions that
the benches share").

Every function here either returns a figure or raises MeasureError: a truncated run, a
run that did not settle, a dead output, an empty device list or a garbled file is never
a figure ("MBAR design review of the plan", R9).

Units are SI throughout (s, V, A, W, Hz) except where a key says otherwise (pce_pct).
"""

import itertools
import math
import re

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


# Samples per RF cycle of the uniform grid onto which waveforms are resampled before any
# average. ngspice's steps are uneven (short around the switches' edges, long elsewhere),
# so a plain mean over its samples would weight the edges; 400 points a cycle is twice
# the benches' step cap of 1/200 period.
SAMPLES_PER_CYCLE = 400

# VOUT below this is a dead circuit, never a figure (architecture, "A run that fails").
DEAD_VOUT_V = 0.1


# --- files --------------------------------------------------------------------------------

def _strip_vec(name):
    """'v(xdut.g1)' -> 'xdut.g1', 'XDUT.G1' -> 'xdut.g1': compares wrdata headers."""
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    return m.group(1) if m else n


def _parse_rows(path, lines, has_header):
    """The slow reader: says which line of a garbled file is wrong."""
    rows = []
    ncol = None
    for i, ln in enumerate(lines):
        where = f"load_wrdata: {path} line {i + 1 + has_header}"
        parts = ln.split()
        if ncol is None:
            ncol = len(parts)
        elif len(parts) != ncol:
            raise MeasureError(f"{where} has {len(parts)} columns, the first data line {ncol}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as e:
            raise MeasureError(f"{where}: {e}") from e
    # Every row parsed: numpy refused the file for a reason of its own.
    raise MeasureError(f"load_wrdata: {path} cannot be read as a table of numbers")


def load_wrdata(path, names):
    """Read a file written by ngspice's `wrdata FILE vec1 vec2 ...`.

    ngspice writes each vector as a pair of columns, scale (time) then value, and a
    header line of names only under `set wr_vecnames`; under `set wr_singlescale` it
    writes one time column and then the values. Pairs are read with or without the
    header; one time column only with it (without, 4 columns could be 2 pairs or 3
    vectors), and a header must name the vectors asked for, in their order. `names` are
    the vectors in the order they were written; they become the keys of the result, with
    "t" for the time.

    A missing, empty or garbled file, a column count that does not fit `names`, time
    columns that disagree, a header that names other vectors, or a number that is not
    finite raises MeasureError.
    """
    names = list(names)
    if not names:
        raise MeasureError("load_wrdata: no vector names given")
    if len(set(names)) != len(names) or "t" in names:
        raise MeasureError(f"load_wrdata: names must be distinct and not 't': {names}")
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"load_wrdata: cannot read {path}: {e}") from e
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"load_wrdata: {path} is empty")
    header = None
    first = lines[0].split()
    try:
        [float(x) for x in first]
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"load_wrdata: {path} holds a header and no data")
    n = len(names)
    try:
        # The fast path: numpy's C reader. It refuses ragged rows and words, which
        # the slow path below then locates for the message.
        data = np.loadtxt(lines, dtype=float, ndmin=2, comments=None)
        ncol = data.shape[1]
    except ValueError:
        data = _parse_rows(path, lines, header is not None)
        ncol = data.shape[1]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"load_wrdata: {path} holds a number that is not finite")
    if ncol == 2 * n:
        times = data[:, 0::2]
        values = data[:, 1::2]
        if not np.array_equal(times, np.repeat(times[:, :1], n, axis=1)):
            raise MeasureError(f"load_wrdata: {path}: the vectors' time columns differ")
        layout = "pairs"
    elif ncol == n + 1 and header is not None:
        # One time column: only with the header, which tells this form from pairs.
        times = data[:, :1]
        values = data[:, 1:]
        layout = "single"
    else:
        raise MeasureError(
            f"load_wrdata: {path} has {ncol} columns; {n} vectors need {2 * n} "
            f"(time, value pairs) or {n + 1} (one time column, with the header)")
    if header is not None:
        if layout == "pairs":
            if len(header) != 2 * n:
                raise MeasureError(f"load_wrdata: {path}: header has {len(header)} names")
            hnames = header[1::2]
        else:
            if len(header) != n + 1:
                raise MeasureError(f"load_wrdata: {path}: header has {len(header)} names")
            hnames = header[1:]
        for want, got in zip(names, hnames):
            if _strip_vec(want) != _strip_vec(got):
                raise MeasureError(
                    f"load_wrdata: {path}: column '{got}' where '{want}' was asked for")
    out = {"t": times[:, 0].copy()}
    for k, name in enumerate(names):
        out[name] = values[:, k].copy()
    return out


# --- settling and resampling ----------------------------------------------------------

def _check_wave(t, *ys):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("waveform: time must be a 1-D array of two points or more")
    if not np.all(np.isfinite(t)):
        raise MeasureError("waveform: time holds a number that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform: times are not increasing")
    out = [t]
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError(
                f"waveform: a vector of {y.shape} against time of {t.shape}")
        if not np.all(np.isfinite(y)):
            raise MeasureError("waveform: a vector holds a number that is not finite")
        out.append(y)
    return out


def _grid(t0, period, cycles):
    """Mid-points of SAMPLES_PER_CYCLE equal slices of each of `cycles` whole cycles."""
    n = int(cycles) * SAMPLES_PER_CYCLE
    return t0 + (np.arange(n) + 0.5) * (period / SAMPLES_PER_CYCLE)


def settled(t, vout, period, cycles=20, drift=1e-3):
    """The settled window: the last `cycles` whole RF cycles ending at t[-1].

    Returns (t0, t1) with t1 = t[-1] and t1 - t0 = cycles * period. Raises MeasureError
    if the run holds fewer whole cycles, if times are not increasing, or if VOUT drifted
    by `drift` (1 mV) or more over the window: the mean over its first cycle against
    the mean over its last.
    """
    t, vout = _check_wave(t, vout)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"settled: period must be positive, not {period}")
    if int(cycles) != cycles or cycles < 2:
        raise MeasureError("settled: cycles must be a whole number of 2 or more")
    t1 = float(t[-1])
    t0 = t1 - cycles * period
    # A tolerance of a millionth of a period for the run's own start time.
    if t0 < t[0] - 1e-6 * period:
        have = (t1 - t[0]) / period
        raise MeasureError(
            f"settled: the run holds {have:.2f} cycles, fewer than the {cycles} needed")
    g = _grid(t0, period, cycles)
    v = np.interp(g, t, vout).reshape(int(cycles), SAMPLES_PER_CYCLE)
    first, last = v[0].mean(), v[-1].mean()
    if abs(last - first) >= drift:
        raise MeasureError(
            f"settled: VOUT drifted {1e3 * (last - first):+.3f} mV over the last "
            f"{cycles} cycles (limit {1e3 * drift:.3f} mV): not settled")
    return t0, t1


def window_means(t, y, period, cycles=60):
    """Means of y over the run's last two windows of `cycles` whole RF cycles each.

    Returns (previous, last): the mean over [t1 - 2 cycles, t1 - cycles] and over
    [t1 - cycles, t1] in periods, t1 = t[-1], each on a uniform grid. Their difference is
    how far the node still moves, with its RF ripple averaged out. A run that holds fewer
    than 2 * cycles whole cycles, or that is not numbers, raises MeasureError.
    """
    t, y = _check_wave(t, y)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"window_means: period must be positive, not {period}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError("window_means: cycles must be a whole number of 1 or more")
    t1 = float(t[-1])
    t0 = t1 - 2 * cycles * period
    if t0 < t[0] - 1e-6 * period:
        raise MeasureError(
            f"window_means: the run holds {(t1 - t[0]) / period:.2f} cycles, fewer than "
            f"the {2 * cycles} needed")
    v = np.interp(_grid(t0, period, 2 * cycles), t, y).reshape(2, -1)
    return float(v[0].mean()), float(v[1].mean())


def window_max(t, y, period, cycles=60):
    """Largest value of y over the run's last `cycles` whole RF cycles, on ngspice's own
    samples (a peak must not be smoothed away). Too short a run raises MeasureError."""
    t, y = _check_wave(t, y)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"window_max: period must be positive, not {period}")
    t0 = float(t[-1]) - cycles * period
    if t0 < t[0] - 1e-6 * period:
        raise MeasureError(f"window_max: the run holds fewer than {cycles} cycles")
    return float(y[t >= t0].max())


def out_of_reach(t, vout, period, target, cycles=20, drift=1e-3):
    """Whether a run shows that VOUT cannot reach `target`: over its last `cycles` whole
    cycles VOUT's mean lies below target, by more than it could still rise, and is not
    rising (the mean over the last cycle exceeds that over the first by less than
    `drift`). Returns (True or False, the mean). A run that is too short, or not numbers,
    raises MeasureError; a VOUT still rising is no answer (False).
    """
    t, vout = _check_wave(t, vout)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"out_of_reach: period must be positive, not {period}")
    t1 = float(t[-1])
    t0 = t1 - cycles * period
    if t0 < t[0] - 1e-6 * period:
        raise MeasureError(f"out_of_reach: the run holds fewer than {cycles} cycles")
    v = np.interp(_grid(t0, period, cycles), t, vout).reshape(int(cycles), SAMPLES_PER_CYCLE)
    mean = float(v.mean())
    rise = float(v[-1].mean() - v[0].mean())
    return (rise < drift and mean < target - max(rise, 0.0) - drift), mean


def conversion(t, v_la, v_lb, v_out, i_la, i_lb, r_load, period, cycles=20):
    """PCE, VCE and their parts over the settled cycles (architecture, definitions).

    i_la, i_lb are the currents taken from the coil into LA and LB (ngspice's i(VLA)
    for `VLA CA LA 0` with the coil on CA). Returns a dict:
      pin_w   mean of (v_la - v_out) i_la + (v_lb - v_out) i_lb
      pout_w  mean of v_out^2 / r_load
      pce_pct 100 pout/pin
      va_v    half the peak-to-peak of (v_la - v_lb)/2, per cycle, averaged
      vce_pct 100 mean(v_out)/va
      vout_v  mean of v_out
      ripple_v peak-to-peak of v_out over the window (the raw samples, which hold the
              true extremes, and the window's ends)
    A run that is too short or not settled, a dead VOUT (below 0.1 V), P_in <= 0 or
    Va <= 0 raises MeasureError.
    """
    t, v_la, v_lb, v_out, i_la, i_lb = _check_wave(t, v_la, v_lb, v_out, i_la, i_lb)
    if not (r_load > 0 and math.isfinite(r_load)):
        raise MeasureError(f"conversion: load must be positive, not {r_load}")
    t0, t1 = settled(t, v_out, period, cycles)
    g = _grid(t0, period, cycles)
    vo = np.interp(g, t, v_out)
    vout_mean = float(vo.mean())
    if not vout_mean >= DEAD_VOUT_V:
        raise MeasureError(
            f"conversion: VOUT is {vout_mean:.4f} V, below {DEAD_VOUT_V} V: a dead circuit")
    va_g = np.interp(g, t, v_la)
    vb_g = np.interp(g, t, v_lb)
    ia_g = np.interp(g, t, i_la)
    ib_g = np.interp(g, t, i_lb)
    p_in = float(np.mean((va_g - vo) * ia_g + (vb_g - vo) * ib_g))
    p_out = float(np.mean(vo * vo)) / r_load
    if not p_in > 0:
        raise MeasureError(f"conversion: P_in is {p_in:.4g} W, not positive")
    d = ((va_g - vb_g) / 2).reshape(int(cycles), SAMPLES_PER_CYCLE)
    va = float(np.mean(d.max(axis=1) - d.min(axis=1)) / 2)
    if not va > 0:
        raise MeasureError(f"conversion: Va is {va:.4g} V, not positive")
    inside = (t > t0) & (t < t1)
    vwin = np.concatenate([v_out[inside], np.interp([t0, t1], t, v_out)])
    return {
        "pce_pct": 100.0 * p_out / p_in,
        "vce_pct": 100.0 * vout_mean / va,
        "vout_v": vout_mean,
        "va_v": va,
        "ripple_v": float(vwin.max() - vwin.min()),
        "pin_w": p_in,
        "pout_w": p_out,
    }


# --- device stress ------------------------------------------------------------------------

GROUND_NAMES = ("0",)


def stress_by_device(t, nodes, devices):
    """Each device's worst terminal pair over the whole run.

    nodes: {node name: array over t}; node "0" is ground and needs no entry.
    devices: [(name, {terminal: node}), ...], every sg13_hv device of the circuit.
    Returns [dict(device, pair, peak_v, time), ...], one a device in the list's order:
    pair is "a-b" in the terminals' order of the device's mapping (e.g. "d-g"), peak_v
    the largest |v(a) - v(b)| over its pairs, time the sample at which it peaks. Within
    a device the first pair in the mapping's order wins a tie, and the first sample in
    time. An empty device list, a device of fewer than two terminals or a node not in
    `nodes` raises MeasureError.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 1 or not np.all(np.isfinite(t)):
        raise MeasureError("stress: time must be a 1-D array of finite numbers")
    devices = list(devices)
    if not devices:
        raise MeasureError("stress: the device list is empty")
    cache = {}

    def wave(node):
        if node in cache:
            return cache[node]
        if node in GROUND_NAMES:
            w = np.zeros_like(t)
        elif node in nodes:
            w = np.asarray(nodes[node], dtype=float)
            if w.shape != t.shape:
                raise MeasureError(f"stress: node {node} has {w.shape}, time {t.shape}")
            if not np.all(np.isfinite(w)):
                raise MeasureError(f"stress: node {node} holds a number that is not finite")
        else:
            raise MeasureError(f"stress: node {node} is not among the saved nodes")
        cache[node] = w
        return w

    out = []
    for name, terms in devices:
        terms = dict(terms)
        if len(terms) < 2:
            raise MeasureError(f"stress: device {name} has fewer than two terminals")
        best = None
        for (ta, na), (tb, nb) in itertools.combinations(terms.items(), 2):
            diff = np.abs(wave(na) - wave(nb))
            k = int(np.argmax(diff))
            v = float(diff[k])
            if best is None or v > best["peak_v"]:
                best = {"device": name, "pair": f"{ta}-{tb}", "peak_v": v,
                        "time": float(t[k])}
        out.append(best)
    return out


def stress(t, nodes, devices):
    """The largest voltage across any terminal pair of any device over the whole run.

    The worst of stress_by_device (same arguments and failures): returns dict(max_pair_v,
    device, pair, time). The first device in the list's order wins a tie.
    """
    best = None
    for row in stress_by_device(t, nodes, devices):
        if best is None or row["peak_v"] > best["max_pair_v"]:
            best = {"max_pair_v": row["peak_v"], "device": row["device"],
                    "pair": row["pair"], "time": row["time"]}
    return best


_HV = re.compile(r"sg13(?:g2)?_hv_[np]mos", re.IGNORECASE)
_PREFIX = re.compile(r"^\s*\d+\s*:\s?")
# The kit's sg13_hv_nmos is a subcircuit d g s b around one PSP instance named
# Nsg13_hv_nmos; `listing expand` shows it flattened as
#   n.<path>.nsg13_hv_nmos D G S B <path>:sg13g2_hv_nmos_psp w=... l=...
_EXPANDED = re.compile(
    r"^n\.(?P<path>\S+)\.nsg13_hv_(?P<kind>[np]mos)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+"
    r"(?P<s>\S+)\s+(?P<b>\S+)\s+(?P<model>\S+)", re.IGNORECASE)


def devices_from_listing(text):
    """Every sg13_hv_nmos / sg13_hv_pmos instance in ngspice's listing of a deck.

    Reads `listing expand` (subcircuits flattened: each kit device is the PSP
    instance n.<path>.nsg13_hv_nmos; its name here is <path>, e.g. xdut.xcore.xmn1) or
    `listing logical` of a deck that is flat already (top-level X lines calling
    sg13_hv_nmos / sg13_hv_pmos). Line numbers ("  224 : ") may precede each line.
    Returns [(name, {"d": node, "g": node, "s": node, "b": node}), ...] in the
    listing's order, names and nodes in lower case as ngspice keeps them.

    A line that names an hv device but is not a model card, a subcircuit line, the
    kit's own subcircuit body or a parsed instance raises MeasureError, as does a
    device that appears twice or an hv instance inside a subcircuit of a listing that
    was not expanded.
    """
    devices = []
    seen = set()
    subckt = None  # name of the .subckt we are inside, if any
    for raw in text.splitlines():
        line = _PREFIX.sub("", raw, count=1).strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            parts = low.split()
            subckt = parts[1] if len(parts) > 1 else "?"
            continue
        if low.startswith(".ends"):
            subckt = None
            continue
        if not _HV.search(line):
            continue
        if low.startswith("."):
            # .model cards (x1.xm1:sg13g2_hv_nmos_psp), .param sg13g2_hv_nmos_*,
            # .lib/.include of the kit: no instance.
            continue
        if subckt is not None and _HV.fullmatch(subckt):
            continue  # the kit's own subcircuit body
        if low.startswith("unknown model type") or low.startswith("warning"):
            continue
        m = _EXPANDED.match(line)
        if m:
            if not _HV.search(m.group("model")):
                raise MeasureError(f"devices_from_listing: unexpected model in: {raw.strip()}")
            name = m.group("path").lower()
            nodes = {k: m.group(k).lower() for k in ("d", "g", "s", "b")}
        else:
            parts = line.split()
            if (low.startswith("x") and len(parts) >= 6
                    and _HV.fullmatch(parts[5]) and not parts[5].lower().startswith("sg13g2")):
                if subckt is not None:
                    raise MeasureError(
                        f"devices_from_listing: {parts[0]} inside subcircuit {subckt}: "
                        "the listing is not flattened (use `listing expand`)")
                name = parts[0].lower()
                nodes = dict(zip(("d", "g", "s", "b"), (p.lower() for p in parts[1:5])))
            else:
                raise MeasureError(f"devices_from_listing: unparsed hv line: {raw.strip()[:200]}")
        if name in seen:
            raise MeasureError(f"devices_from_listing: device {name} appears twice")
        seen.add(name)
        devices.append((name, nodes))
    return devices


# --- loop and logic -----------------------------------------------------------------------

def phase_margin(freq, loop_gain):
    """Phase margin of a loop from its return ratio T(jw).

    Sign convention: T is the return ratio with the loop's negative sign taken out,
    T = -(signal returned)/(signal injected) at the break, so a stable negative
    feedback loop has T real and positive at low frequency and the closed loop goes as
    1/(1 + T). PM = 180 + phase(T) at the crossover, where |T| falls through 1
    (interpolated linearly in log f, and log|T|). The phase is unwrapped along the
    sweep and referred to its first point, taken in (-180, 180]. If |T| falls through 1
    more than once, the crossing with the smallest margin is reported.
    Returns dict(pm_deg, fc_hz). No crossover raises MeasureError.
    """
    f = np.asarray(freq, dtype=float)
    tj = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or f.size < 2 or tj.shape != f.shape:
        raise MeasureError("phase_margin: freq and loop_gain must be 1-D, same length, >= 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(tj))):
        raise MeasureError("phase_margin: a number is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("phase_margin: frequencies must be positive and increasing")
    mag = np.abs(tj)
    if np.any(mag == 0):
        raise MeasureError("phase_margin: |T| is zero at a point")
    ph = np.unwrap(np.angle(tj))
    ph -= 2 * np.pi * np.round(ph[0] / (2 * np.pi) - 1e-12)  # first point in (-pi, pi]
    lm = np.log(mag)
    lf = np.log(f)
    idx = np.nonzero((lm[:-1] >= 0) & (lm[1:] < 0))[0]
    if idx.size == 0:
        raise MeasureError("phase_margin: |T| never falls through 1: no crossover")
    best = None
    for i in idx:
        a = lm[i] / (lm[i] - lm[i + 1])  # fraction of the interval in log f
        lfc = lf[i] + a * (lf[i + 1] - lf[i])
        phc = ph[i] + a * (ph[i + 1] - ph[i])
        pm = 180.0 + math.degrees(phc)
        if best is None or pm < best["pm_deg"]:
            best = {"pm_deg": pm, "fc_hz": float(math.exp(lfc))}
    return best


def count_edges(t, v, high, low):
    """Hysteretic edge count of a digital output: (rising, falling).

    A rising edge is counted when v reaches `high` or more after having been at or below
    `low`; a falling edge when v reaches `low` or less after having been at or above
    `high`. Until the waveform has been at one level, no edge is counted.
    """
    t, v = _check_wave(t, v)
    if not high > low:
        raise MeasureError(f"count_edges: high ({high}) must exceed low ({low})")
    state = None
    rising = falling = 0
    for x in v:
        if x >= high:
            if state == "low":
                rising += 1
            state = "high"
        elif x <= low:
            if state == "high":
                falling += 1
            state = "low"
    return rising, falling


# --- conduction window ------------------------------------------------------------------

def _crossings(t, y, level, rising):
    """Times at which y passes `level` upwards (rising) or downwards, interpolated."""
    above = y > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - y[idx]) / (y[idx + 1] - y[idx]) * (t[idx + 1] - t[idx])


def turn_on_phase(t, gate, drain, vth, period):
    """How early a switch turns on, in degrees of the RF cycle (reviews R1, R2).

    For each time the gate rises through vth, the nearest time the drain falls through
    0 V, if it lies within half a period (a gate crossing at either end of the window
    whose drain crossing falls outside it is left out); the mean of (drain time - gate
    time) / period x 360. Positive: the gate opens the switch before its drain is below
    ground, so it carries reverse current. The waveform is the settled window; fewer than
    10 such pairs (a gate that never reaches vth, a drain that never falls below ground)
    raise MeasureError.
    """
    t, gate, drain = _check_wave(t, gate, drain)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"turn_on_phase: period must be positive, not {period}")
    on = _crossings(t, gate, vth, True)
    below = _crossings(t, drain, 0.0, False)
    lead = np.array([])
    if len(on) and len(below):
        lead = below[np.abs(below[None, :] - on[:, None]).argmin(axis=1)] - on
        lead = lead[np.abs(lead) < period / 2]
    if len(lead) < 10:
        raise MeasureError(
            f"turn_on_phase: {len(lead)} gate turn-ons paired with a drain falling through "
            "0 V within half a period; the gate or the drain does not cross its level every cycle")
    return float(np.mean(lead / period * 360.0))


# --- quiescent current --------------------------------------------------------------------

def quiescent(t, i_in, vout, refs, t0, t1, vout_set=1.2, vout_tol=0.01, ref_up_v=0.25):
    """The quiescent current into VOUT, judged only on a live circuit (review R15).

    i_in: the current into the VOUT pin; vout: its voltage; refs: {name: waveform} of the
    reference's running nodes (the bias diodes that IBC and IBP feed), each of which must
    sit at or above ref_up_v over the window: a dead reference leaves them near 0 V and
    its bias legs carry nothing, so the current would read low and pass. The window is
    t0 to t1; the waveforms are resampled on a uniform grid of 1000 points before any
    mean. Returns dict(iq_a, vout_v, refs: {name: mean}). Raises MeasureError unless the
    run covers the window, VOUT's mean lies within vout_set +- vout_tol, every reference
    node is up, and refs is not empty.
    """
    t, i_in, vout = _check_wave(t, i_in, vout)
    if not refs:
        raise MeasureError("quiescent: no reference node given: a dead reference would pass")
    if not (t1 > t0):
        raise MeasureError(f"quiescent: the window {t0:g} to {t1:g} s is empty")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasureError(
            f"quiescent: the window {t0:g} to {t1:g} s lies outside the run "
            f"({t[0]:g} to {t[-1]:g} s)")
    g = np.linspace(t0, t1, 1000)
    v_mean = float(np.mean(np.interp(g, t, vout)))
    if abs(v_mean - vout_set) > vout_tol:
        raise MeasureError(
            f"quiescent: VOUT is {v_mean:.4f} V, not {vout_set} V +- {1e3 * vout_tol:g} mV")
    levels = {}
    for name, wave in refs.items():
        (w,) = _check_wave(t, wave)[1:]
        levels[name] = float(np.mean(np.interp(g, t, w)))
        if not levels[name] >= ref_up_v:
            raise MeasureError(
                f"quiescent: reference node {name} is at {levels[name]:.3f} V, below "
                f"{ref_up_v} V: the reference is not up")
    return {"iq_a": float(np.mean(np.interp(g, t, i_in))), "vout_v": v_mean, "refs": levels}


# --- bias drift ---------------------------------------------------------------------------

def drift(t, y, period, span=10e-6, limit=1e-3, what="V_GB"):
    """How far a bias node moved over the run's last `span` seconds (review R11).

    The mean of y over the window's first whole RF cycle, [t1 - span, t1 - span + period],
    is subtracted from its mean over the last, [t1 - period, t1], with t1 = t[-1]; each
    mean is taken on a uniform grid (SAMPLES_PER_CYCLE points), so the node's RF ripple and
    ngspice's uneven steps do not bias it. Returns the signed drift in volts (positive:
    still rising). A run shorter than `span`, a span under two cycles, or a drift of
    `limit` (1 mV) or more in either sign raises MeasureError: the node is not settled.
    """
    t, y = _check_wave(t, y)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"drift: period must be positive, not {period}")
    if not (math.isfinite(span) and span >= 2 * period):
        raise MeasureError(f"drift: the span must hold two cycles or more, not {span}")
    if not (limit > 0):
        raise MeasureError(f"drift: the limit must be positive, not {limit}")
    t1 = float(t[-1])
    t0 = t1 - span
    if t0 < t[0] - 1e-6 * period:
        raise MeasureError(
            f"drift: the run holds {1e6 * (t1 - t[0]):.3f} us, shorter than the "
            f"{1e6 * span:.3f} us over which {what} is judged")
    first = np.interp(_grid(t0, period, 1), t, y).mean()
    last = np.interp(_grid(t1 - period, period, 1), t, y).mean()
    moved = float(last - first)
    if abs(moved) >= limit:
        raise MeasureError(
            f"drift: {what} moved {1e3 * moved:+.3f} mV over the last {1e6 * span:g} us "
            f"(limit {1e3 * limit:g} mV): not settled")
    return moved


def settle_time(t, y, period, t_start=0.0, band=1e-3, what="V_GB"):
    """Seconds from t_start until a node stays within `band` of its final value.

    The node is taken as its mean over each whole RF cycle from t_start on (a uniform
    grid, as in drift), and the final value is the last cycle's mean. Returns the end of
    the last cycle whose mean lay outside the band, less t_start (0 when every cycle lay
    inside it). A run with fewer than three whole cycles after t_start, or whose last two
    cycles already differ by `band` or more (not settled), raises MeasureError.
    """
    t, y = _check_wave(t, y)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"settle_time: period must be positive, not {period}")
    if not (band > 0):
        raise MeasureError(f"settle_time: the band must be positive, not {band}")
    cycles = int(math.floor((t[-1] - t_start) / period + 1e-9))
    if t_start < t[0] - 1e-6 * period or cycles < 3:
        raise MeasureError(f"settle_time: the run holds {cycles} whole cycles after "
                           f"{1e6 * t_start:g} us, fewer than 3")
    t1 = float(t[-1])
    starts = t1 - period * np.arange(cycles, 0, -1)
    means = np.array([np.interp(_grid(s, period, 1), t, y).mean() for s in starts])
    final = means[-1]
    if abs(means[-1] - means[-2]) >= band:
        raise MeasureError(f"settle_time: {what} still moves {1e3 * (means[-1] - means[-2]):+.3f} "
                           f"mV in its last cycle: not settled")
    outside = np.nonzero(np.abs(means - final) >= band)[0]
    if outside.size == 0:
        return 0.0
    return float(starts[outside[-1]] + period - t_start)
