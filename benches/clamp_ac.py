"""clamp_ac: the clamp loop's phase margin at light and full shunt current.

Hand-written. Runs once per corner under signoff (a command bench); prints
pm_light_deg, fc_light_hz, pm_full_deg, fc_full_hz (the loop broken at FBC), the same
for the loop broken at the shunt's gate (pm_sg_*, fc_sg_*: it holds the fast path
through the Miller capacitor too), and the rectifier equivalents it used.

1. The rectifier seen from VOUT, at the same corner (design-review R6). An RF run of the
   whole circuit with the shunt held off (its gate at VSS; the clamp's OTA drives a
   dummy node, so IBC and VREFC are loaded as in the IP): the coil at the point's
   amplitude, VOUT held near the set point by a bench source V_B through R_B = 20 ohm
   beside the 400 pF load. Once settled, V_B steps down by 30 mV (10 ns edge) and the
   run settles again. Means over half RF periods (the ripple is at twice the carrier):
     R_O  = -(V2 - V1) / (I2 - I1), the two settled levels (DC output resistance);
     the load current's excess over I2 after the step decays as exp(-t/tau') (a line
     fitted to its logarithm); its value extrapolated to the step gives the initial
     current jump dI0 = -dV_B / (R_F + R_B), so R_F, the resistance before the tank's
     amplitude moves; and the tank's envelope time constant tau = tau' (R_O + R_B) /
     (R_F + R_B) (the pole of Z + R_B).
   Equivalent: Z(s) = R_F + (R_O - R_F) / (1 + s tau), behind a DC source V_TH.
2. The loop, by .ac: VOUT fed by that equivalent, the spec's load (1 kohm at the light
   point, 12 kohm = 100 uA at the full point) with 400 pF, the real mbar_core (only its
   shunt and wire load act: LA, LB, G1, G2 at VSS), mbar_div, mbar_clamp, mbar_iref,
   mbar_pgood and the PMU of benches/common.sp. V_TH is set by operating points (a
   secant, at most 8) until the shunt, measured in mbar_core's VSS pin, carries the
   point's current within 5 %. The loop is broken at FBC, between mbar_div's tap and the clamp's input,
   by a Tian probe: a series voltage source VI (run 1) and a shunt current source II into
   the clamp's side (run 2), each AC 1 in its own run. With Tv = -v(tap)/v(FBC) from run
   1 and Ti = -i(VI)/(i(VI) + 1) from run 2, the return ratio is
     T = (Tv Ti - 1) / (Tv + Ti + 2)
   (Middlebrook's combination of the two injections, exact for a loop broken at one
   node; tests/test_clamp_ac.py checks it on a loop with a known answer). The phase
   margin and crossover are mbar.measure.phase_margin's. A second pair of runs breaks
   the loop between the clamp's output and the shunt's gate (SGC -> SG): there both
   paths back to the gate, the OTA's and the fast one through CC, lie inside the loop.

Points: light = the corner's amplitude (SIGNOFF_VDD) into 1 kohm with 100 uA in the
shunt; full = 2.4 V into 100 uA with 5 mA in the shunt (architecture, "Light / full
shunt current"). Any failed run, unsettled waveform, failed fit or unconverged operating
point exits non-zero and prints no figure of that point.
"""

import math
import os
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
STEP = PERIOD / 200            # the RF runs' largest time step (architecture, simulation time)
R_B = 20.0                     # bench source resistance that holds VOUT (ohm)
V_SET = 1.235                  # the clamp's set point, VREFC/0.754 (benches/common.sp), where the equivalent is taken (V)
DV_B = -0.030                  # the bench source's step (V)
T_STEP = 6e-6                  # step time (s); the run starts at RF-on
T_AFTER = 2.5e-6               # run on after the step (s)
EDGE = 10e-9                   # the step's edge (s)
SETTLE_CYCLES = 20             # settled: the last 20 cycles, drift under 1 mV

POINTS = {
    # name: amplitude (None: the corner's), load resistance, shunt current, guess of the
    # rectifier's current at V_SET (only to place V_B; the run measures the real one)
    "light": dict(va=None, rload=1e3, ishunt=100e-6, iguess=1.4e-3),
    "full": dict(va=2.4, rload=12e3, ishunt=5e-3, iguess=3.6e-3),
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


# --- 1. the rectifier's equivalent ------------------------------------------------------

def rf_deck(va, vb0):
    stop = T_STEP + T_AFTER
    return f"""* clamp_ac: the rectifier seen from VOUT at {va:.4g} V, shunt held off
{includes()}.include "{ROOT}/benches/coil.sp"
XCOIL LA LB VOUT mbar_coil va={va:.6g}
XCORE LA LB G1 G2 VOUT SGOFF 0 TRIM1 TRIM0 0 mbar_core
VSGOFF SGOFF 0 0
XGB VOUT G1 G2 0 mbar_gbias
XREF VOUT IBC IBP 0 mbar_iref
XDIV VOUT FBC FBO FBP HYS 0 mbar_div
XCL FBC VREFC IBC SGX VOUT 0 mbar_clamp
XPG FBP VREFP IBP PG HYS VOUT 0 mbar_pgood
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
CLOAD VOUT 0 {{cload}}
VB VBB 0 pwl(0 {vb0:.6g} {T_STEP:.6g} {vb0:.6g} {T_STEP + EDGE:.6g} {vb0 + DV_B:.6g})
RB VBB VOUT {R_B:g}
.tran {STEP / 2:.4g} {stop:.6g} 0 {STEP:.4g}
.save v(vout) i(vb)
.control
run
let iload = i(vb)
wrdata wave.txt v(vout) iload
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


def fit_equivalent(t, v, i):
    """The rectifier's Z(s) = R_F + (R_O - R_F)/(1 + s tau) from one stepped run."""
    t_pre = math.floor(T_STEP / PERIOD) * PERIOD
    pre = t <= t_pre + 1e-15
    try:
        settled(t[pre], v[pre], PERIOD, cycles=SETTLE_CYCLES)
        settled(t, v, PERIOD, cycles=SETTLE_CYCLES)
    except MeasureError as e:
        raise BenchError(str(e)) from e
    v1 = window_mean(t, v, t_pre, SETTLE_CYCLES)
    i1 = window_mean(t, i, t_pre, SETTLE_CYCLES)
    v2 = window_mean(t, v, t[-1], SETTLE_CYCLES)
    i2 = window_mean(t, i, t[-1], SETTLE_CYCLES)
    di = i2 - i1
    if not di > 0:
        raise BenchError(f"the load current did not rise after the step ({di:.3g} A)")
    r_o = -(v2 - v1) / di
    if not 1.0 < r_o < 1e4:
        raise BenchError(f"implausible output resistance {r_o:.4g} ohm")
    # Excess of the load current over its final value after the step.
    t_fit0 = T_STEP + EDGE
    tc, im = half_means(t, i, t_fit0, t[-1] - SETTLE_CYCLES * PERIOD)
    x = im - i2
    thr = 0.03 * di
    use = []
    for k in range(len(x)):
        if x[k] > thr:
            use.append(k)
        else:
            break
    if len(use) < 3:
        raise BenchError(f"the step response has {len(use)} half periods above 3 % of the "
                         "step: too few to fit its time constant")
    slope, icept = np.polyfit(tc[use] - T_STEP, np.log(x[use]), 1)
    if not slope < 0:
        raise BenchError("the step response does not decay")
    tau_p = -1.0 / slope
    x0 = math.exp(icept)                     # excess at the step
    di0 = di + x0                            # initial jump of the load current
    r_f = -DV_B / di0 - R_B
    if not 0 < r_f < r_o:
        raise BenchError(f"fast resistance {r_f:.4g} ohm outside 0 to R_O ({r_o:.4g} ohm)")
    tau = tau_p * (r_o + R_B) / (r_f + R_B)
    return dict(r_o=r_o, r_f=r_f, tau=tau, v1=v1, i1=i1, v2=v2, i2=i2)


def rectifier(point, va):
    vb0 = V_SET - R_B * POINTS[point]["iguess"]
    folder = run_deck(rf_deck(va, vb0), f"rf_{point}", ["wave.txt"])
    t, (v, i) = load_columns(folder / "wave.txt", 2)
    if t[-1] < T_STEP + T_AFTER - STEP:
        raise BenchError(f"rf_{point}: the run stopped at {t[-1]:.4g} s")
    return fit_equivalent(t, v, i)


# --- 2. the loop ------------------------------------------------------------------------

def loop_deck(eq, rload, vth, inj, brk="fbc"):
    """inj: None for an operating point, 'v' or 'i' for the two AC runs of the probe.

    brk: where the probe breaks the loop. "fbc": between mbar_div's tap (FBD, the return
    side) and the clamp's input (FBC). "sg": between the clamp's output (SGC, the return
    side, which carries the Miller capacitor) and the shunt's gate (SG, mbar_core's pin):
    that loop holds both paths back to the gate, the OTA's and the fast one through CC.
    """
    if brk == "fbc":
        ret, fwd, tap, sgc = "FBD", "FBC", "FBD", "SG"
    elif brk == "sg":
        ret, fwd, tap, sgc = "SGC", "SG", "FBC", "SGC"
    else:
        raise BenchError(f"unknown break {brk}")
    rs = eq["r_o"] - eq["r_f"]
    ce = eq["tau"] / rs
    vac, iac = {None: (0, 0), "v": (1, 0), "i": (0, 1)}[inj]
    if inj is None:
        analysis = "op"
        out = "op.txt"
        write = ("let ish = i(vssc)\nlet vo = v(vout)\nlet ib = v(ibc)\n"
                 "let vsg = v(sg)\nwrdata op.txt ish vo ib vsg")
    else:
        analysis = "ac dec 40 1k 300meg"
        out = f"ac_{brk}_{inj}.txt"
        write = (f"let vfr = real(v({ret}))\nlet vfi = imag(v({ret}))\n"
                 f"let vcr = real(v({fwd}))\nlet vci = imag(v({fwd}))\n"
                 "let ir = real(i(vi))\nlet ii = imag(i(vi))\n"
                 f"wrdata {out} vfr vfi vcr vci ir ii")
    return out, f"""* clamp_ac: the clamp loop on the rectifier's equivalent
{includes()}* mbar_core for its shunt MS (and wire load); the switches idle, all their pins at VSSC.
XCORE VSSC VSSC VSSC VSSC VOUT SG VSSC TRIM1 TRIM0 VSSC mbar_core
VSSC VSSC 0 0
XREF VOUT IBC IBP 0 mbar_iref
XDIV VOUT {tap} FBO FBP HYS 0 mbar_div
* Tian probe: series source from the return side {ret} to the forward side {fwd}.
VI {ret} {fwd} dc 0 ac {vac}
II 0 {fwd} dc 0 ac {iac}
XCL FBC VREFC IBC {sgc} VOUT 0 mbar_clamp
XPG FBP VREFP IBP PG HYS VOUT 0 mbar_pgood
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
* The rectifier: V_TH behind R_F + (R_O - R_F) || C_E, with C_E = tau / (R_O - R_F).
VTH NTH 0 {vth:.9g}
RSL NTH NE {rs:.9g}
CEN NTH NE {ce:.9g}
RFA NE VOUT {eq["r_f"]:.9g}
RLOAD VOUT 0 {rload:g}
CLOAD VOUT 0 {{cload}}
.control
{analysis}
{write}
.endc
.end
"""


OP_TRIES = 8


def operating_point(point, eq):
    """V_TH for the point's shunt current: a secant on V_TH, the first step taking the
    slope 1/R_O (the loop holds VOUT, so V_TH's change goes through R_O into the shunt)."""
    p = POINTS[point]
    vth = V_SET + eq["r_o"] * (p["ishunt"] + V_SET / p["rload"])
    seen = []
    for k in range(OP_TRIES):
        out, text = loop_deck(eq, p["rload"], vth, None)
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
        if abs(ish - p["ishunt"]) <= 0.05 * p["ishunt"]:
            return vth, dict(ish=ish, vout=vo, vsg=vsg)
        seen.append((vth, ish))
        slope = 1 / eq["r_o"]
        if len(seen) >= 2:
            (v0, i0), (v1, i1) = seen[-2], seen[-1]
            if v1 != v0 and (i1 - i0) / (v1 - v0) > 0:
                slope = (i1 - i0) / (v1 - v0)
        vth += (p["ishunt"] - ish) / slope
    raise BenchError(f"op_{point}: the shunt current did not reach {p['ishunt']:.3g} A "
                     f"in {OP_TRIES} operating points (last {ish:.4g} A)")


def tian(vf, vc, iv_i):
    """Return ratio from the two injections (see the module's docstring).

    vf, vc: tap and clamp-side voltages of the voltage-injection run; iv_i: current
    through the series source (from the tap to the clamp's side) in the current-injection
    run, with 1 A injected into the clamp's side.
    """
    tv = -vf / vc
    ti = -iv_i / (iv_i + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(point, eq, vth, brk):
    p = POINTS[point]
    res = {}
    for inj in ("v", "i"):
        out, text = loop_deck(eq, p["rload"], vth, inj, brk)
        folder = run_deck(text, f"ac_{point}_{brk}_{inj}", [out])
        f, cols = load_columns(folder / out, 6)
        res[inj] = (f, cols)
    f, (vfr, vfi, vcr, vci, _, _) = res["v"]
    f2, (_, _, _, _, ir, ii) = res["i"]
    if not np.array_equal(f, f2):
        raise BenchError("the two AC runs have different frequencies")
    return f, tian(vfr + 1j * vfi, vcr + 1j * vci, ir + 1j * ii)


def main():
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    figures = {}
    for point, p in POINTS.items():
        va = vdd if p["va"] is None else p["va"]
        eq = rectifier(point, va)
        vth, op = operating_point(point, eq)
        f, t = loop_gain(point, eq, vth, "fbc")
        f_sg, t_sg = loop_gain(point, eq, vth, "sg")
        try:
            pm = phase_margin(f, t)
            pm_sg = phase_margin(f_sg, t_sg)
        except MeasureError as e:
            raise BenchError(f"{point}: {e}") from e
        figures.update({
            f"pm_{point}_deg": pm["pm_deg"],
            f"fc_{point}_hz": pm["fc_hz"],
            f"t0_{point}_db": 20 * math.log10(abs(t[0])),
            f"pm_sg_{point}_deg": pm_sg["pm_deg"],
            f"fc_sg_{point}_hz": pm_sg["fc_hz"],
            f"ro_{point}_ohm": eq["r_o"],
            f"rf_{point}_ohm": eq["r_f"],
            f"tau_{point}_s": eq["tau"],
            f"vrect_{point}_v": eq["v1"],
            f"irect_{point}_a": eq["i1"],
            f"ishunt_{point}_a": op["ish"],
            f"vout_{point}_v": op["vout"],
            f"sg_{point}_v": op["vsg"],
        })
        print(f"# {corner} {point}: amplitude {va:g} V, rectifier Z(s): {eq['r_f']:.1f} ohm "
              f"+ {eq['r_o'] - eq['r_f']:.1f} ohm / (1 + s {eq['tau'] * 1e9:.0f} ns)")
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
