"""clamp_ac: the clamp loop's phase margin at light and full shunt current, MX's path included."""

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.rf import RunFailed as BenchError, env  # noqa: E402
from mbar.measure import MeasureError, phase_margin, settled  # noqa: E402

F0 = 13.56e6
PERIOD = 1 / F0
STEP = PERIOD / 200            # the RF runs' largest time step
R_B = 20.0                     # bench source that holds VOUT in the open runs (ohm)
V_SET = 1.234                  # the clamp's set point, VREFC over FBC's ratio (V)
DV_B = -0.030                  # the bench source's step (V)
DSG = 0.004                    # the shunts' gate step (V)
T_STEP = 6e-6                  # the bench source's step; the run starts at RF-on
T_AFTER = 5e-6                 # settling after each step (the gate bias follows VOUT)
T_SG = T_STEP + T_AFTER        # the gate's step
EDGE = 10e-9
SETTLE_CYCLES = 20             # settled: the last 20 cycles, drift under 1 mV
T_RUN = 25e-6                  # the closed-loop run of the full point
MS_ID = "@n.xcore.xms.nsg13_hv_nmos[ids]"
MX_ID = "@n.xcore.xmx.nsg13_hv_nmos[ids]"

POINTS = {
    # light: the corner's amplitude into 1 kohm, 100 uA in MS (iguess places V_B only);
    # full: 2.4 V into 100 uA, the state that the closed loop reaches
    "light": dict(va=None, rload=1e3, ishunt=100e-6, iguess=0.4e-3),
    "full": dict(va=2.4, rload=12e3, ishunt=None),
}


def includes():
    return (f'.include "{env("SIGNOFF_HEADER")}"\n'
            f'.include "{env("SIGNOFF_NETLIST")}"\n'
            f'.include "{ROOT}/benches/common.sp"\n')


def run_deck(text, name, outputs):
    """Run one deck in $SIGNOFF_DIR/name/; fails unless ngspice ran clean and wrote outputs."""
    folder = Path(env("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    for out in outputs:
        if (folder / out).exists():
            (folder / out).unlink()
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().lstrip().startswith(("error", "fatal"))
           or "timestep too small" in ln.lower() or "aborted" in ln.lower()
           or "no convergence" in ln.lower()]
    missing = [o for o in outputs if not (folder / o).exists()]
    if done.returncode != 0 or bad or missing:
        why = bad[0] if bad else (f"missing {missing}" if missing
                                  else f"exit code {done.returncode}")
        raise BenchError(f"ngspice failed in {folder}: {why}")
    return folder


def load_columns(path, ncols):
    """wrdata output: pairs of (scale, value) columns; returns scale and the values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {path}: {e}") from e
    if data.shape[1] != 2 * ncols or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape} is not {ncols} vectors of finite numbers")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(ncols)]


# --- RF runs ------------------------------------------------------------------------------

BLOCKS = """XGB VOUT G1 G2 0 mbar_gbias
XREF VOUT IBC IBP 0 mbar_iref
XDIV VOUT FBC FBO FBP HYS 0 mbar_div
XPG FBP VREFP IBP PG HYS VOUT 0 mbar_pgood
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
"""


def closed_deck(va, rload):
    """The whole circuit at va into rload, loop closed; CT's current is the rectifier's."""
    return f"""* clamp_ac: the state that runs at {va:.4g} V
{includes()}.include "{ROOT}/benches/coil.sp"
XCOIL LA LB CT mbar_coil va={va:.6g}
VCT CT VOUT 0
XCORE LA LB G1 G2 VOUT SG 0 TRIM1 TRIM0 0 mbar_core
XCL FBC VREFC IBC SG VOUT 0 mbar_clamp
{BLOCKS}RLOAD VOUT 0 {rload:g}
CLOAD VOUT 0 {{cload}}
.tran {STEP / 2:.4g} {T_RUN:.6g} 0 {STEP:.4g}
.save v(vout) v(sg) v(la) v(lb) i(vct) {MS_ID} {MX_ID}
.control
run
wrdata wave.txt v(vout) v(sg) v(la) v(lb) i(vct) {MS_ID} {MX_ID}
.endc
.end
"""


def open_deck(va, rload, vb0, sg0):
    """The loop opened at SG: the shunts' gate from a source (step DSG at T_SG), VOUT
    held by V_B through R_B (step DV_B at T_STEP); the OTA drives a dummy node."""
    stop = T_SG + T_AFTER
    return f"""* clamp_ac: the rectifier and the shunts at {va:.4g} V, loop opened at SG
{includes()}.include "{ROOT}/benches/coil.sp"
XCOIL LA LB CT mbar_coil va={va:.6g}
VCT CT VOUT 0
XCORE LA LB G1 G2 VOUT SG 0 TRIM1 TRIM0 0 mbar_core
VSG SG 0 pwl(0 {sg0:.6g} {T_SG:.6g} {sg0:.6g} {T_SG + EDGE:.6g} {sg0 + DSG:.6g})
XCL FBC VREFC IBC SGX VOUT 0 mbar_clamp
{BLOCKS}RLOAD VOUT 0 {rload:g}
CLOAD VOUT 0 {{cload}}
VB VBB 0 pwl(0 {vb0:.6g} {T_STEP:.6g} {vb0:.6g} {T_STEP + EDGE:.6g} {vb0 + DV_B:.6g})
RB VBB VOUT {R_B:g}
.tran {STEP / 2:.4g} {stop:.6g} 0 {STEP:.4g}
.save v(vout) i(vct)
.control
run
wrdata wave.txt v(vout) i(vct)
.endc
.end
"""


def half_means(t, y, t0, t1):
    """Means of y over the half periods that lie wholly in [t0, t1], on a uniform grid."""
    half = PERIOD / 2
    k0 = int(math.ceil(t0 / half - 1e-9))
    k1 = int(math.floor(t1 / half + 1e-9))
    if k1 - k0 < 1:
        raise BenchError("no whole half period in the window")
    n = 100
    centres = []
    means = []
    for k in range(k0, k1):
        g = k * half + (np.arange(n) + 0.5) * half / n
        means.append(np.interp(g, t, y).mean())
        centres.append((k + 0.5) * half)
    return np.array(centres), np.array(means)


def window_mean(t, y, t1, cycles):
    """Mean of y over `cycles` whole cycles ending at t1."""
    _, m = half_means(t, y, t1 - cycles * PERIOD, t1)
    return float(m.mean())


def check_settled(t, v, t1, what):
    """VOUT settled over the SETTLE_CYCLES cycles that end at t1."""
    keep = t <= t1 + 1e-15
    try:
        settled(t[keep], v[keep], PERIOD, cycles=SETTLE_CYCLES)
    except MeasureError as e:
        raise BenchError(f"{what}: {e}") from e


def lowpass(u, h, tau):
    """u through 1/(1 + s tau), sampled every h, u held over each sample; starts at 0."""
    a = math.exp(-h / tau)
    out = np.empty(len(u))
    x = 0.0
    for k, uk in enumerate(u):
        x = a * x + (1 - a) * uk
        out[k] = x
    return out


TAU_FAST = np.geomspace(20e-9, 1.2e-6, 14)     # the tank's envelope
TAU_SLOW = np.geomspace(0.5e-6, 12e-6, 12)     # the gate bias following VOUT
FIT_RMS = 0.05                                 # largest rms misfit, of the response's size


def two_poles(y, regressors, what):
    """Least squares of y on the columns `direct` and on filtered(tau_1), filtered(tau_2),
    over tau_1 in TAU_FAST and tau_2 in TAU_SLOW, then refined about the best pair;
    regressors is (direct, filtered). Returns (coefficients in that order, tau_1, tau_2)."""
    direct, filtered = regressors
    cache = {}

    def column(tau):
        if tau not in cache:
            cache[tau] = filtered(tau)
        return cache[tau]

    def solve(t1, t2):
        a = np.column_stack(direct + [column(t1), column(t2)])
        coef, *_ = np.linalg.lstsq(a, y, rcond=None)
        return float(np.sqrt(np.mean((a @ coef - y) ** 2))), coef

    best = min(((*solve(t1, t2), t1, t2) for t1 in TAU_FAST for t2 in TAU_SLOW
                if t2 >= 2 * t1), key=lambda b: b[0])
    for span in (1.4, 1.1, 1.03):
        _, _, t1, t2 = best
        best = min([best] + [(*solve(a, b), a, b)
                             for a in t1 * np.geomspace(1 / span, span, 7)
                             for b in t2 * np.geomspace(1 / span, span, 7) if b >= 2 * a],
                   key=lambda b: b[0])
    err, coef, t1, t2 = best
    size = float(np.max(np.abs(y)))
    if not size > 0 or err > FIT_RMS * size:
        raise BenchError(f"{what}: no two-pole model fits (rms misfit {err:.3g} against a "
                         f"response of {size:.3g})")
    return coef, t1, t2


def port_deltas(t, v, i, t_step, t_end):
    """Half-period means of VOUT and the rectifier's current from t_step to t_end, less
    their settled means before t_step; the centres of the half periods."""
    t_pre = math.floor(t_step / PERIOD) * PERIOD
    check_settled(t, v, t_pre, "before the step")
    v0 = window_mean(t, v, t_pre, SETTLE_CYCLES)
    i0 = window_mean(t, i, t_pre, SETTLE_CYCLES)
    tc, vm = half_means(t, v, t_pre, t_end)
    _, im = half_means(t, i, t_pre, t_end)
    return tc, vm - v0, im - i0, v0, i0


def fit_rectifier(t, v, i, t_step=T_STEP, t_sg=T_SG, dsg=DSG):
    """The rectifier seen from VOUT, from its own port, as a Norton source: its current
    falls by G_F + G_1/(1 + s tau_1) + G_2/(1 + s tau_2) per volt of VOUT, and MX's
    path takes g_1/(1 + s tau_x1) + g_2/(1 + s tau_x2) more per volt of the shunts' gate.

    v is VOUT, i the rectifier's current (from CT into VOUT), t_step the bench source's
    step, t_sg the gate's step of dsg. Before t_sg only VOUT moves, which fits the
    admittance; after it, the current that the admittance does not explain is MX's."""
    h = PERIOD / 2
    if t[-1] < t_sg + 20 * PERIOD:
        raise BenchError(f"the run stops at {t[-1]:.4g} s, too soon after the gate's step")
    tc, dv, di, v0, i0 = port_deltas(t, v, i, t_step, t[-1])
    first = tc < t_sg - h
    if not np.max(np.abs(dv[first])) > 0.3 * abs(DV_B):
        raise BenchError("VOUT did not follow the bench source's step")

    (g_f, g_1, g_2), tau_1, tau_2 = two_poles(
        -di[first], ([dv[first]], lambda tau: lowpass(dv, h, tau)[first]),
        "the bench source's step")
    g_o = g_f + g_1 + g_2
    if not (g_f > 0 and 1e-5 < g_o < 1.0):
        raise BenchError(f"implausible rectifier: G_F {g_f:.4g} S, G_O {g_o:.4g} S")
    mx_i = di + g_f * dv + g_1 * lowpass(dv, h, tau_1) + g_2 * lowpass(dv, h, tau_2)
    after = tc > t_sg
    since = tc[after] - t_sg
    (k_1, k_2), tau_x1, tau_x2 = two_poles(
        -mx_i[after] / dsg, ([], lambda tau: 1 - np.exp(-since / tau)), "the gate's step")
    if not k_1 + k_2 > 0:
        raise BenchError(f"the gate's step did not lower the rectifier's current "
                         f"(g_x {k_1 + k_2:.3g} S)")
    return (dict(g_f=g_f, g_1=g_1, tau_1=tau_1, g_2=g_2, tau_2=tau_2, r_o=1 / g_o,
                 r_f=1 / g_f, v1=v0, i1=i0),
            dict(g_1=k_1, tau_x1=tau_x1, g_2=k_2, tau_x2=tau_x2, g_x=k_1 + k_2))


# --- the loop, by .ac ---------------------------------------------------------------------

def loop_deck(eq, mx, rload, i_n, inj):
    """inj: None for an operating point, 'v' or 'i' for the two AC runs of the probe,
    which breaks the loop between mbar_div's tap (FBD, the return side) and the clamp's
    input (FBC); the fast path through CC stays closed inside it."""
    ret, fwd = "FBD", "FBC"
    vac, iac = {None: (0, 0), "v": (1, 0), "i": (0, 1)}[inj]
    if inj is None:
        analysis = "op"
        out = "op.txt"
        write = ("let ish = i(vssc)\nlet vo = v(vout)\nlet ib = v(ibc)\n"
                 "let vsg = v(sg)\nwrdata op.txt ish vo ib vsg")
    else:
        analysis = "ac dec 40 1k 300meg"
        out = f"ac_{inj}.txt"
        write = (f"let vfr = real(v({ret}))\nlet vfi = imag(v({ret}))\n"
                 f"let vcr = real(v({fwd}))\nlet vci = imag(v({fwd}))\n"
                 "let ir = real(i(vi))\nlet ii = imag(i(vi))\n"
                 f"wrdata {out} vfr vfi vcr vci ir ii")
    return out, f"""* clamp_ac: the clamp loop on the rectifier's equivalent
{includes()}* mbar_core for MS and the shunts' gate load; the switches idle, all their pins at VSSC
XCORE VSSC VSSC VSSC VSSC VOUT SG VSSC TRIM1 TRIM0 VSSC mbar_core
VSSC VSSC 0 0
XREF VOUT IBC IBP 0 mbar_iref
XDIV VOUT FBD FBO FBP HYS 0 mbar_div
* Tian probe, series source from the return side {ret} to the forward side {fwd}
VI {ret} {fwd} dc 0 ac {vac}
II 0 {fwd} dc 0 ac {iac}
XCL FBC VREFC IBC SG VOUT 0 mbar_clamp
XPG FBP VREFP IBP PG HYS VOUT 0 mbar_pgood
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
* rectifier: a Norton current, less G_F, G_1 and G_2 on VOUT's change from its run's level
IN 0 VOUT {i_n:.9g}
VV0 V0N 0 {eq["v1"]:.9g}
EYB YB 0 VOUT V0N 1
RY1 YB Y1 1k
CY1 Y1 0 {eq["tau_1"] / 1e3:.9g}
RY2 YB Y2 1k
CY2 Y2 0 {eq["tau_2"] / 1e3:.9g}
GYF VOUT 0 YB 0 {eq["g_f"]:.9g}
GY1 VOUT 0 Y1 0 {eq["g_1"]:.9g}
GY2 VOUT 0 Y2 0 {eq["g_2"]:.9g}
* MX's path: less g per volt of SG over its run's level, through the tank
VSGO SGO 0 {mx["sg0"]:.9g}
EXB XB 0 SG SGO 1
RX1 XB X1 1k
CX1 X1 0 {mx["tau_x1"] / 1e3:.9g}
RX2 XB X2 1k
CX2 X2 0 {mx["tau_x2"] / 1e3:.9g}
GX1 VOUT 0 X1 0 {mx["g_1"]:.9g}
GX2 VOUT 0 X2 0 {mx["g_2"]:.9g}
RLOAD VOUT 0 {rload:g}
CLOAD VOUT 0 {{cload}}
.control
{analysis}
{write}
.endc
.end
"""


OP_TRIES = 8


def operating_point(point, eq, mx, ishunt):
    """The rectifier's Norton current for `ishunt` in MS: a secant, its first step at a
    slope of 1 (the loop holds VOUT, so the extra current goes to MS)."""
    p = POINTS[point]
    i_n = ishunt + V_SET / p["rload"]
    seen = []
    for k in range(OP_TRIES):
        out, text = loop_deck(eq, mx, p["rload"], i_n, None)
        folder = run_deck(text, f"op_{point}_{k}", [out])
        try:
            data = np.loadtxt(folder / out, ndmin=2)
        except ValueError as e:
            raise BenchError(f"op_{point}_{k}: cannot read {out}: {e}") from e
        if data.shape != (1, 8) or not np.all(np.isfinite(data)):
            raise BenchError(f"op_{point}_{k}: cannot read {out}")
        ish, vo, vibc, vsg = data[0, 1], data[0, 3], data[0, 5], data[0, 7]
        if not vibc > 0.3:
            raise BenchError(f"op_{point}_{k}: the reference did not start "
                             f"(IBC at {vibc:.3f} V)")
        if abs(ish - ishunt) <= 0.05 * ishunt:
            return i_n, dict(ish=ish, vout=vo, vsg=vsg)
        seen.append((i_n, ish))
        slope = 1.0
        if len(seen) >= 2:
            (x0, y0), (x1, y1) = seen[-2], seen[-1]
            if x1 != x0 and (y1 - y0) / (x1 - x0) > 0:
                slope = (y1 - y0) / (x1 - x0)
        i_n += (ishunt - ish) / slope
    raise BenchError(f"op_{point}: MS's current did not reach {ishunt:.3g} A "
                     f"in {OP_TRIES} operating points (last {ish:.4g} A)")


def tian(vf, vc, iv_i):
    """Return ratio from the two injections (Middlebrook's combination).

    vf, vc: tap and clamp-side voltages of the voltage-injection run; iv_i: current
    through the series source (from the tap to the clamp's side) in the current-injection
    run, with 1 A injected into the clamp's side.
    """
    tv = -vf / vc
    ti = -iv_i / (iv_i + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(point, eq, mx, i_n):
    p = POINTS[point]
    res = {}
    for inj in ("v", "i"):
        out, text = loop_deck(eq, mx, p["rload"], i_n, inj)
        folder = run_deck(text, f"ac_{point}_{inj}", [out])
        f, cols = load_columns(folder / out, 6)
        res[inj] = (f, cols)
    f, (vfr, vfi, vcr, vci, _, _) = res["v"]
    f2, (_, _, _, _, ir, ii) = res["i"]
    if not np.array_equal(f, f2):
        raise BenchError("the two AC runs have different frequencies")
    return f, tian(vfr + 1j * vfi, vcr + 1j * vci, ir + 1j * ii)


# --- the two points -------------------------------------------------------------------------

def running_state(va, rload):
    """The closed loop's settled state: VOUT, SG, MS's current and MX's power."""
    folder = run_deck(closed_deck(va, rload), "run_full", ["wave.txt"])
    t, (v, sg, la, lb, _, ims, imx) = load_columns(folder / "wave.txt", 7)
    if t[-1] < T_RUN - STEP:
        raise BenchError(f"run_full: the run stopped at {t[-1]:.4g} s")
    check_settled(t, v, t[-1], "run_full")
    mean = {name: window_mean(t, y, t[-1], SETTLE_CYCLES)
            for name, y in (("vout", v), ("sg", sg), ("ims", ims),
                             ("pmx", np.abs(imx) * np.abs(la - lb)))}   # PSP gives |ids|
    if not (mean["ims"] > 0 and mean["pmx"] > 0):
        raise BenchError(f"run_full: the shunts carry nothing (MS {mean['ims']:.3g} A, "
                         f"MX {mean['pmx']:.3g} W)")
    return mean


def gate_for(ishunt):
    """SG at which MS carries ishunt with VOUT at V_SET (a DC sweep of mbar_core alone)."""
    text = f"""* clamp_ac: MS's gate for {ishunt:.4g} A
{includes()}XCORE 0 0 0 0 VD SG 0 0 0 0 mbar_core
VD VD 0 {V_SET}
VSG SG 0 0.5
.control
dc VSG 0 1.5 1m
let id = -i(vd)
meas dc sg_for when id={ishunt:.6g} rise=1
.endc
.end
"""
    folder = run_deck(text, "gate_light", [])
    log = (folder / "ngspice.log").read_text()
    for line in log.splitlines():
        if line.strip().startswith("sg_for") and "=" in line:
            try:
                return float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                break
    raise BenchError(f"gate_light: MS never carries {ishunt:.3g} A below SG = 1.5 V")


def open_run(point, va, vb0, sg0):
    p = POINTS[point]
    folder = run_deck(open_deck(va, p["rload"], vb0, sg0), f"rf_{point}", ["wave.txt"])
    t, (v, ict) = load_columns(folder / "wave.txt", 2)
    if t[-1] < T_SG + T_AFTER - STEP:
        raise BenchError(f"rf_{point}: the run stopped at {t[-1]:.4g} s")
    eq, mx = fit_rectifier(t, v, ict)
    return eq, mx | {"sg0": sg0}


def main():
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    figures = {}
    for point, p in POINTS.items():
        va = vdd if p["va"] is None else p["va"]
        if p["ishunt"] is None:
            state = running_state(va, p["rload"])
            ishunt = state["ims"]
            eq, mx = open_run(point, va, state["vout"], state["sg"])
            figures.update({
                f"run_vout_{point}_v": state["vout"],
                f"run_sg_{point}_v": state["sg"],
                f"ims_{point}_a": state["ims"],
                f"pmx_{point}_w": state["pmx"],
                f"ishunt_{point}_a": state["ims"] + state["pmx"] / state["vout"],
            })
        else:
            ishunt = p["ishunt"]
            eq, mx = open_run(point, va, V_SET - R_B * p["iguess"], gate_for(ishunt))
            figures[f"ims_{point}_a"] = ishunt
        i_n, op = operating_point(point, eq, mx, ishunt)
        f, t = loop_gain(point, eq, mx, i_n)
        try:
            pm = phase_margin(f, t)
        except MeasureError as e:
            raise BenchError(f"{point}: {e}") from e
        figures.update({
            f"pm_{point}_deg": pm["pm_deg"],
            f"fc_{point}_hz": pm["fc_hz"],
            f"t0_{point}_db": 20 * math.log10(abs(t[0])),
            f"ro_{point}_ohm": eq["r_o"],
            f"rf_{point}_ohm": eq["r_f"],
            f"g1_{point}_s": eq["g_1"],
            f"tau1_{point}_s": eq["tau_1"],
            f"g2_{point}_s": eq["g_2"],
            f"tau2_{point}_s": eq["tau_2"],
            f"gx_{point}_s": mx["g_x"],
            f"gx1_{point}_s": mx["g_1"],
            f"taux1_{point}_s": mx["tau_x1"],
            f"gx2_{point}_s": mx["g_2"],
            f"taux2_{point}_s": mx["tau_x2"],
            f"vrect_{point}_v": eq["v1"],
            f"ms_{point}_a": op["ish"],
            f"vout_{point}_v": op["vout"],
            f"sg_{point}_v": op["vsg"],
        })
        print(f"# {corner} {point}: amplitude {va:g} V; rectifier's admittance "
              f"{eq['g_f'] * 1e3:.2f} {eq['g_1'] * 1e3:+.2f}/(1 + s {eq['tau_1'] * 1e9:.0f} ns) "
              f"{eq['g_2'] * 1e3:+.2f}/(1 + s {eq['tau_2'] * 1e9:.0f} ns) mS; MX's path "
              f"{mx['g_1'] * 1e3:.2f}/(1 + s {mx['tau_x1'] * 1e9:.0f} ns) "
              f"{mx['g_2'] * 1e3:+.2f}/(1 + s {mx['tau_x2'] * 1e9:.0f} ns) mS")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"clamp_ac failed: {e}", file=sys.stderr)
        sys.exit(1)
