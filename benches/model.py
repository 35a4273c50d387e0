"""Command bench `model`: the real-number model (model/mbar.sv) against the transistors.

Hand-written. signoff starts it once a corner, in the project's root, with SIGNOFF_HEADER
(the corner's models, .temp, seed), SIGNOFF_NETLIST (the leaf blocks, mbar_core as its
extraction), SIGNOFF_DIR (its folder) and SIGNOFF_TEMP. It measures the model's
parameters on the blocks at this corner, writes them to params.txt in its folder, runs
the model in Icarus at the model's pce point (1.2 V out at the load of benches/common.sp,
1 kohm || 400 pF), runs the transistors at the same point, and prints both PCEs, their
difference and the loss budget of each. It shares no result with another bench: every
figure comes from its own runs.

Block runs, each in a folder of its own:
  gates   the whole mbar (benches/mbar_probed.sp) with VOUT held at 1.2 V by a source and
          the coil ends driven as sines of VA_GATES about it, 20 us from power-on: each
          gate's component in phase with its driving end over the amplitude (k_g1, k_g2,
          signed: a gate driven from the wrong end gives a negative k), its mean (v_g1,
          v_g2), the power into the gate resistors and the closed trim switches (r_gate),
          the rectifier's input susceptance end to end at 13.56 MHz (b_in_s),
          and the switches' EKV (model/mbar.sv section 2; mbar/model_fit.py) fitted to
          MN1's channel current against the gate as the model draws it. It fails unless
          the gates moved under 1 mV over the last 5 us.
  bias    the whole mbar with no RF, VOUT ramped to 1.2 V in 100 us and held: the current
          into VOUT (iq_a) with the reference up (mbar.measure.quiescent), SG's settled
          level (sg_v), the gates' level and SG against VOUT on a 400 us ramp to 1.2 V
          (v_gb_0v6 .. v_gb_1v2, sg_0v6 .. sg_1v2), and SG's share of a 10 mV step of
          VOUT at the end (sg_ripple)
  shunt   DC sweeps of mbar_core's MX (its channel current, @...[ids]) about sg_v: the
          same EKV with drain-induced lowering (sigma), beta held at the switch's scaled
          by width
  clamp   benches/clamp_set.sp: VOUT at about 100 uA and 5 mA of shunt current
  pg      benches/pg.sp: the rising and falling thresholds
  coil    benches/coil.sp's parameters (Q, L end to end, f0): read, no run
Model: model/mbar_point.sv in Icarus at +vout=1.2, +rload and +cload from the line of
benches/common.sp that the decks include (benches/rf.py, load), amplitudes up to pce.TOP
(3.0 V).
Transistors: the whole circuit with benches/mbar_probed.sp, the pce bench's search
(pce.search: 25 us runs from RF-on, settled VOUT, GB's drift), from the model's amplitude
until VOUT is 1.200 V +- 5 mV. Where the model or the transistors cannot make 1.2 V out
at 3.0 V, their PCE at 1.2 V out is 0, as the pce bench has it (the planted fault
c1_from_la).

Shipped: the same model point with the committed parameter file of the corner
(model/params/CORNER.txt, the one an integrator takes; missing, the bench fails).

Figures: pce_model_pct (the model's PCE; project row model_pce_min), pce_tr_pct,
pce_error_pts = |pce_model_pct - pce_tr_pct| (row model_pce), pce_shipped_pct,
shipped_error_pts = |pce_shipped_pct - pce_tr_pct| (project row model_shipped_pce),
vce_model_pct, vce_tr_pct,
va_open_model_v, va_open_tr_v, the parameters, and each loss in uW:
  model_*_uw  cond, rev, gate, quiescent, coil_shunt, clamp (model/mbar.sv section 3)
  tr_*_uw     the same on the transistors, from the switches' channel currents (split by
              the sign of the drain), MX's channel current, the gate ammeters, and the
              VOUT-pin and bias-leg ammeters (reference, gate bias, clamp, power-good,
              dividers, the VOUT shunt MS); the gate's includes the closed trim switches;
              tr_other_uw is P_in - P_out less all of them (junction and capacitor
              losses, and what the windows' resampling leaves)
ngspice_cpu_s is the CPU of every process that the bench started (ngspice, and Icarus for
a few seconds), read by tools/cpu_sum.py. A run that fails (ngspice's error, a run not
settled, a fit that misses its data, the model's error, a search that does not converge)
prints its reason and exits non-zero.
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from benches import clamp_set_post, pce, rf  # noqa: E402
from mbar import measure, model_fit  # noqa: E402

ROOT = rf.ROOT
VOUT = pce.TARGET          # V, the pce point
VA_GATES = 1.33            # V, the gate run's amplitude: VOUT 1.2 V at a VCE of 0.9
GATES_STOP = 20e-6         # the reference and the gate bias settle in about 10 us
GATES_SPAN = 5e-6          # the gates' mean must move under 1 mV over this
CLAMP_STEPS = (105e-6, 5.005e-3)   # benches/clamp_set.sp's two input currents
DEV = "@n.xdut.xcore.x{}.nsg13_hv_nmos[ids]"
SW_IMIN = 1e-4             # A: the switch is fitted where it carries real current
BIAS_RAMP = 400e-6         # the bias run: VOUT's ramp to 1.2 V, slow against the gate
BIAS_STOP = 600e-6         # bias's settling (GB's is about 1 us), then held: SG settles
VG_TABLE = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)   # V of VOUT: the gates' level in the ramp
SG_STEP = 10e-3            # V, the VOUT step at the bias run's end that gives SG's share
SG_SPAN = 5e-9             # read this long after the step, well inside one RF half-cycle
AMMETERS = ["vpcore", "vpref", "vpdiv", "vpcl", "vppg", "vpovp", "vpgb", "vpibc", "vpibp",
            "vpg1", "vpg2"]
TR_SAVES = pce.SAVES + ["v(xdut.g2)", "v(xdut.sg)"] \
    + [DEV.format(d) for d in ("mn1", "mn2", "mx", "mf")] + [f"i(v.xdut.{a})" for a in AMMETERS] \
    + [f"v(xdut.xcore.{n})" for n in ("t1a", "t1b", "t0a", "t0b")] \
    + [DEV.format(d) for d in ("st1a", "st1b", "st0a", "st0b")]


class BenchFailed(Exception):
    """A block run, a fit or the model that gives no parameter."""


def ngspice(name, text):
    """Run a deck in $SIGNOFF_DIR/name; returns its output. Fails on ngspice's errors."""
    folder = Path(rf.env("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchFailed(f"ngspice failed in {folder}: {bad[:1] or [done.returncode]}")
    return folder, log


def head():
    return (f'.include "{rf.env("SIGNOFF_HEADER")}"\n'
            f'.include "{rf.env("SIGNOFF_NETLIST")}"\n')


def printed(log, name):
    """The number that a deck printed as `name = number`; fails if none or two."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise BenchFailed(f"the run printed {len(found)} values of {name}, not one")
    return float(found[0])


# --- switch and coil shunt: DC fits -----------------------------------------------------

CORE_DC = """XCORE LA LB G1 G2 VO SG 0 T1 T0 0 mbar_core
VLA LA 0 0
VLB LB 0 0
VG1 G1 0 0
VG2 G2 0 -0.3
VVO VO 0 0
VSG SG 0 -0.3
VT1 T1 0 0
VT0 T0 0 0
"""


def widths():
    """W of MN1 and MX in mbar_core as the netlist that signoff gives holds them, m."""
    text = Path(rf.env("SIGNOFF_NETLIST")).read_text()
    core = re.findall(r"^\.subckt\s+mbar_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if len(core) != 1:
        raise BenchFailed(f"the netlist holds {len(core)} subcircuits mbar_core, not one")
    text = core[0]
    out = {}
    for dev in ("XMN1", "XMX"):
        found = re.findall(rf"^{dev}\s.*?\bw=([0-9.eE+-]+)(u?)", text, re.M | re.I)
        if len(found) != 1:
            raise BenchFailed(f"the netlist holds {len(found)} devices {dev}, not one")
        value, micro = found[0]
        out[dev] = float(value) * (1e-6 if micro else 1.0)
    return out


def shunt(ut, sg, beta):
    """MX's channel current against its gate about sg, at drain-source 0.3 to 2.6 V with
    its source (LB) at VSS and at 0.1 V below it (the coil's low end while a switch
    conducts), fitted with beta held (below threshold the sweep fixes only
    beta exp(-V_T0/n U_T)): the switch's, scaled by MX's width over MN1's (the same
    device, the same L)."""
    points = [(vd, vs) for vs in (0.0, -0.1) for vd in (0.3, 1.3, 2.6)]
    vec = DEV.format("mx").replace("xdut.", "")
    lo, hi = max(sg - 0.15, -0.2), sg + 0.15
    control = "\n".join(f"alter VLA dc = {vd}\nalter VLB dc = {vs}\n"
                        f"dc VSG {lo:.4f} {hi:.4f} 0.005\nwrdata mx{k} {vec}"
                        for k, (vd, vs) in enumerate(points))
    folder, _ = ngspice("shunt", f"* coil shunt MX\n{head()}"
                                 + CORE_DC.replace("VG1 G1 0 0", "VG1 G1 0 -0.3")
                                 + f".save {vec}\n.control\n{control}\n.endc\n.end\n")
    vg, va, vb, cur = [], [], [], []
    for k, (vd, vs) in enumerate(points):
        d = measure.load_wrdata(folder / f"mx{k}", [vec])
        vg.append(d["t"])
        va.append(np.full(d["t"].size, vd))
        vb.append(np.full(d["t"].size, vs))
        cur.append(np.abs(d[vec]))        # PSP's ids: LA to LB while LA is the higher end
    vg, va, vb, cur = (np.concatenate(x) for x in (vg, va, vb, cur))
    return model_fit.fit_ekv(vg, va, vb, cur, ut, fit_sigma=True, i_min=1e-12, beta=beta)


def pmu():
    """The references through the PMU's 1 kohm (benches/common.sp's values) and the trim
    pins held at the corner's code, for the block runs whose VOUT is a source."""
    t1, t0 = (VOUT * int(bit) for bit in rf.trim_code())
    return (f"VRC RC 0 {{vrefc}}\nRRC RC VREFC 1k\nVRP RP 0 {{vrefp}}\nRRP RP VREFP 1k\n"
            f"VT1 T1 0 {t1}\nVT0 T0 0 {t0}\n")


# --- the quiescent current and SG, no RF -------------------------------------------------

def bias():
    """The whole mbar with VOUT ramped to 1.2 V over BIAS_RAMP and held to BIAS_STOP, LA
    and LB tied to it through 1 ohm (the coil's DC path; MX has no drain-source voltage):
    the current into VOUT (iq_a, with the reference up: mbar.measure.quiescent) and SG's
    settled level (sg_v), both over the last 50 us; the gates' mean level and SG at each
    VOUT of VG_TABLE on the ramp (v_gb_*, sg_*: both move as the reference starts and
    VOUT rises); SG's share of a VOUT step (sg_ripple)."""
    names = ["i(viq)", "v(vout)", "v(xdut.sg)", "v(xdut.ibc)", "v(xdut.ibp)", "v(xdut.g1)",
             "v(xdut.g2)"]
    text = f"""* bias: mbar at VOUT 1.2 V, no RF
{head()}.include "{ROOT}/spice/mbar.spice"
.include "{rf.COMMON}"
VVO S 0 pwl(0 0 {BIAS_RAMP:g} {VOUT} {BIAS_STOP:g} {VOUT} {BIAS_STOP + 1e-9:g} {VOUT + SG_STEP})
VIQ S VO 0
RVO VO VOUT 1
RLA S LA 1
RLB S LB 1
{pmu()}XDUT LA LB VOUT 0 VREFC VREFP T1 T0 PG mbar
CPG PG 0 20f
.tran 1u {BIAS_STOP + SG_SPAN:g} 0 2u
.save {' '.join(names)}
.control
run
wrdata wave.txt {' '.join(names)}
.endc
.end
"""
    folder, _ = ngspice("bias", text)
    w = measure.load_wrdata(folder / "wave.txt", names)
    if w["t"][-1] < (BIAS_STOP + SG_SPAN) * (1 - 1e-9):
        raise BenchFailed(f"the bias run stopped at {w['t'][-1]:.4g} s")
    # SG's share of a fast VOUT step (its Miller capacitor against SG's own load): SG's
    # move over VOUT's, from before the step (1 ns long) to SG_SPAN after it
    at = [BIAS_STOP, BIAS_STOP + SG_SPAN]
    dv = np.diff(np.interp(at, w["t"], w["v(vout)"]))[0]
    dsg = np.diff(np.interp(at, w["t"], w["v(xdut.sg)"]))[0]
    if not dv > 0.5 * SG_STEP:
        raise BenchFailed(f"VOUT moved {dv * 1e3:.2f} mV of its {SG_STEP * 1e3:g} mV step")
    keep = w["t"] <= BIAS_STOP
    w = {k: v[keep] for k, v in w.items()}
    t = w["t"]
    t0, t1 = BIAS_STOP - 50e-6, BIAS_STOP
    q = measure.quiescent(t, w["i(viq)"], w["v(vout)"],
                          {"ibc": w["v(xdut.ibc)"], "ibp": w["v(xdut.ibp)"]}, t0, t1)
    measure.drift(t, w["v(xdut.sg)"], 5e-6, 50e-6, 1e-3, "SG")
    grid = np.linspace(t0, t1, 1000)
    ramp = t <= BIAS_RAMP
    vo, gate = w["v(vout)"][ramp], (w["v(xdut.g1)"] + w["v(xdut.g2)"])[ramp] / 2
    if np.any(np.diff(vo) < -1e-6) or vo[-1] < VG_TABLE[-1] - 1e-3:
        raise BenchFailed("VOUT did not rise steadily to 1.2 V in the bias run's ramp")
    sg = w["v(xdut.sg)"][ramp]
    table = {f"{name}_{v:.1f}".replace(".", "v"): float(np.interp(v, vo, y))
             for name, y in (("v_gb", gate), ("sg", sg)) for v in VG_TABLE}
    return {"iq_a": q["iq_a"], "sg_v": float(np.mean(np.interp(grid, t, w["v(xdut.sg)"]))),
            "sg_ripple": float(dsg / dv), **table}


# --- the switches and the gates at RF, on the whole mbar at 1.2 V -----------------------

TRIMS = [("st1a", "t1a"), ("st1b", "t1b"), ("st0a", "t0a"), ("st0b", "t0b")]


def trim_loss(s, path):
    """The trim switches' channel loss, W, from saved ids and drain nodes (path: the
    core's instance path)."""
    return sum(float(np.mean(np.abs(s[f"v({path}.{node})"])
                             * np.abs(s[f"@n.{path}.x{dev}.nsg13_hv_nmos[ids]"])))
               for dev, node in TRIMS)


def gates(ut):
    """The whole mbar with VOUT held at 1.2 V and the coil ends driven as sines of VA_GATES
    about it, GATES_STOP from power-on. Gives each gate's component in phase with its
    driving end over the amplitude (k_g1, k_g2), its mean (v_g1, v_g2), its loss
    resistance (r_gate: the power into the gate resistors and the closed trim switches),
    and the switch's EKV fit to MN1's channel current over the last 20 cycles."""
    names = ["v(xdut.g1)", "v(xdut.g2)", "v(la)", "v(lb)", "i(via)", "i(vib)",
             "i(v.xdut.vpg1)", "i(v.xdut.vpg2)",
             DEV.format("mn1")] + [f"v(xdut.xcore.{n})" for _, n in TRIMS] \
        + [f"@n.xdut.xcore.x{d}.nsg13_hv_nmos[ids]" for d, _ in TRIMS]
    text = f"""* gates: mbar at VOUT 1.2 V, coil ends driven as sines of {VA_GATES} V
{head()}.include "{ROOT}/spice/mbar.spice"
.include "{rf.COMMON}"
.include "{ROOT}/benches/mbar_probed.sp"
VVO VO 0 pwl(0 0 0.1u {VOUT})
BLA LAS 0 V = v(vo) - {VA_GATES} * sin(2 * 3.14159265358979 * 13.56e6 * time)
BLB LBS 0 V = v(vo) + {VA_GATES} * sin(2 * 3.14159265358979 * 13.56e6 * time)
VIA LAS LA 0
VIB LBS LB 0
{pmu()}XDUT LA LB VO 0 VREFC VREFP T1 T0 PG mbar_probed
CPG PG 0 20f
{rf.run_lines(GATES_STOP, names)}"""
    folder, _ = ngspice("gates", text)
    w = measure.load_wrdata(folder / "wave.txt", names)
    t = w["t"]
    if t[-1] < GATES_STOP * (1 - 1e-6):
        raise BenchFailed(f"the gate run stopped at {t[-1]:.4g} s")
    for g in ("v(xdut.g1)", "v(xdut.g2)"):
        measure.drift(t, w[g], rf.PERIOD, GATES_SPAN, 1e-3, g)
    grid = np.linspace(t[-1] - 20 * rf.PERIOD, t[-1], 20 * 400, endpoint=False)
    s = {n: np.interp(grid, t, w[n]) for n in names}
    k1, vg1 = model_fit.fourier_gain(grid, s["v(xdut.g1)"], 0.0, rf.PERIOD, VA_GATES)
    k2, vg2 = model_fit.fourier_gain(grid, s["v(xdut.g2)"], 0.0, rf.PERIOD, VA_GATES)
    k2 = -k2                              # G2 is driven from LA, in antiphase with sin
    p_gate = float(np.mean(s["v(xdut.g1)"] * s["i(v.xdut.vpg1)"]
                           + s["v(xdut.g2)"] * s["i(v.xdut.vpg2)"])) \
        + trim_loss(s, "xdut.xcore")
    if not p_gate > 0:
        raise BenchFailed(f"the gates take {p_gate:g} W: no loss to fit")
    r_gate = (k1 * k1 + k2 * k2) * VA_GATES ** 2 / (2 * p_gate)
    # the rectifier's input admittance end to end at the fundamental, Y = I_ab / V_ab:
    # its imaginary part detunes the tank (model/mbar.sv section 1)
    phase = np.exp(-2j * np.pi * grid / rf.PERIOD)
    y = np.mean((s["i(via)"] - s["i(vib)"]) / 2 * phase) / np.mean((s["v(la)"] - s["v(lb)"]) * phase)
    # MN1's channel current, its sign from its drain (PSP gives ids in its own orientation),
    # against the gate as the model draws it: its mean and its fundamental, V_G1 + k_g1 va
    # sin(wt). The real gate's peak is flatter (the switch's gate capacitance grows as
    # its channel forms) and lags the drive a little (the channel's charge at 13.56 MHz),
    # so an EKV fitted to DC sweeps, driven by the drawn gate, passed some 10 % more
    # current than MN1 does (docs/notes/model.md); the fit takes both in.
    la = s["v(la)"]
    cur = np.sign(la) * np.abs(s[DEV.format("mn1")])
    drawn = vg1 + k1 * VA_GATES * np.sin(2 * np.pi * grid / rf.PERIOD)
    sw = model_fit.fit_ekv(drawn, la, np.zeros_like(la), cur, ut, i_min=SW_IMIN)
    return sw, {"k_g1": k1, "k_g2": k2, "v_g1_v": vg1, "v_g2_v": vg2, "r_gate_ohm": r_gate,
                "b_in_s": float(y.imag)}


# --- clamp and power-good, by the project's own decks -----------------------------------

def deck_file(path, title):
    """A bench deck of the project as a block run: the corner's header and cells, its own
    includes made absolute."""
    body = Path(ROOT, path).read_text().splitlines()[1:]
    body = [re.sub(r'^\.include\s+"(?!/)', f'.include "{ROOT}/', line) for line in body]
    return f"* {title}\n{head()}" + "\n".join(body) + "\n"


def clamp(iq):
    folder, _ = ngspice("clamp", deck_file("benches/clamp_set.sp", "clamp set point"))
    got = clamp_set_post.levels(folder / "clamp_set.txt")
    (v1, _), (v2, _) = got["light"], got["full"]
    i1, i2 = (i - iq for i in CLAMP_STEPS)
    r = (v2 - v1) / (i2 - i1)
    return {"clamp_v": v1 - r * i1, "clamp_r_ohm": r}


def pg():
    _, log = ngspice("pg", deck_file("benches/pg.sp", "power-good thresholds"))
    return {"pg_rise_v": printed(log, "rise_v"), "pg_fall_v": printed(log, "fall_v")}


def coil():
    """Q, L2 and f0 from benches/coil.sp's .param lines."""
    text = Path(ROOT, "benches/coil.sp").read_text()
    vals = dict(re.findall(r"\b(coil_\w+)=([-+0-9.eE]+)\b", text))
    try:
        lh, kh = float(vals["coil_lh"]), float(vals["coil_kh"])
        return {"coil_q": float(vals["coil_q"]), "coil_l2_h": 2 * lh * (1 + kh),
                "coil_f0_hz": float(vals["coil_f0"])}
    except KeyError as e:
        raise BenchFailed(f"benches/coil.sp gives no {e}") from None


# --- the model in Icarus -------------------------------------------------------------------

def write_params(params, path):
    lines = ["# The real-number model's parameters (model/mbar.sv), written by benches/model.py",
             f"# from block runs at corner {rf.env('SIGNOFF_CORNER')}."]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def shipped():
    """The committed parameter file of this corner, model/params/CORNER.txt."""
    path = ROOT / "model/params" / f"{rf.env('SIGNOFF_CORNER')}.txt"
    if not path.is_file():
        raise BenchFailed(f"no committed model parameters for this corner: {path}")
    return path


def model_args():
    """The model's plusargs at the pce point: VOUT, the deck's load (benches/rf.py, load)
    and the highest amplitude that pce searches."""
    r_load, c_load = rf.load()
    return [f"+vout={VOUT}", f"+rload={r_load:.9g}", f"+cload={c_load:.9g}",
            f"+va_max={pce.TOP}"]


def run_model(params_path, folder, *plusargs):
    """model/mbar_point.sv at the given plusargs; returns its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "mbar_point.vvp"
    done = subprocess.run(["iverilog", "-g2012", f'-Pmbar_point.PARAMS="{params_path}"',
                           "-o", str(vvp), str(ROOT / "model/mbar.sv"),
                           str(ROOT / "model/mbar_point.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchFailed(f"iverilog failed: {done.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True,
                          cwd=folder)
    out = done.stdout + done.stderr
    (folder / "model.log").write_text(out)
    if done.returncode != 0 or "mbar_point: done" not in out or "error" in out.lower():
        why = [line for line in out.splitlines() if "error" in line.lower()][:2]
        raise BenchFailed(f"the model gave no point: {why or out[-300:]}")
    return {name: float(v) for name, v in re.findall(r"^(\w+) = ([-+0-9.eEnaif]+)$", out, re.M)}


# --- the transistors at the same point -------------------------------------------------

def transistors(va_start):
    """The pce point on the transistors, searched from va_start (pce.search). Returns
    (va_open, figures, budget, runs); figures is None when the circuit cannot make
    1.2 V out (pce.OutOfReach)."""
    try:
        tried = pce.search(min(max(va_start, 0.8), pce.TOP), TR_SAVES, "mbar_probed",
                           f'.include "{ROOT}/benches/mbar_probed.sp"')
    except pce.OutOfReach as why:
        print(f"model: transistors: {why}", file=sys.stderr)
        return pce.TOP, None, None, why.runs
    x, _, got, w = tried[-1]
    return x, got, budget(pce.window(w, got), got), len(tried)


def budget(s, got):
    """Where P_in goes on the transistors, W (see the module's docstring)."""
    v = s["v(vout)"]
    la, lb = s["v(la)"], s["v(lb)"]
    i1, i2, imx, imf = (np.abs(s[DEV.format(d)]) for d in ("mn1", "mn2", "mx", "mf"))
    amp = {a: s[f"i(v.xdut.{a})"] for a in AMMETERS}
    p1, p2 = np.abs(la) * i1, np.abs(lb) * i2
    out = {
        "cond": float(np.mean(np.where(la < 0, p1, 0) + np.where(lb < 0, p2, 0))),
        "rev": float(np.mean(np.where(la >= 0, p1, 0) + np.where(lb >= 0, p2, 0))),
        "gate": float(np.mean(s["v(xdut.g1)"] * amp["vpg1"]
                              + s["v(xdut.g2)"] * amp["vpg2"])) + trim_loss(s, "xdut.xcore"),
        "coil_shunt": float(np.mean(np.abs(la - lb) * imx)),
        "fast_shunt": float(np.mean(np.abs(la - lb) * imf)),
        "vout_shunt": float(np.mean(v * amp["vpcore"])),
        "reference": float(np.mean(v * (amp["vpref"] - amp["vpibc"]
                                         - amp["vpibp"]))),
        "gate_bias": float(np.mean(v * amp["vpgb"])),
        "clamp": float(np.mean(v * (amp["vpcl"] + amp["vpibc"]))),
        "pgood": float(np.mean(v * (amp["vppg"] + amp["vpibp"]))),
        "dividers": float(np.mean(v * amp["vpdiv"])),
        "ovp": float(np.mean(v * amp["vpovp"])),
    }
    out["other"] = got["pin_w"] - got["pout_w"] - sum(out.values())
    return out


def main():
    temp = float(rf.env("SIGNOFF_TEMP"))
    ut = model_fit.thermal_voltage(temp)
    folder = Path(rf.env("SIGNOFF_DIR"))
    sw, g = gates(ut)
    b = bias()
    w = widths()
    mx = shunt(ut, b["sg_v"], sw["beta"] * w["XMX"] / w["XMN1"])
    params = {"temp_c": temp, **coil(),
              "sw_vt0_v": sw["vt0"], "sw_n": sw["n"], "sw_beta_a_v2": sw["beta"], **g,
              "mx_vt0_v": mx["vt0"], "mx_n": mx["n"], "mx_beta_a_v2": mx["beta"],
              "mx_sigma": mx["sigma"], "sg_v": b["sg_v"], "sg_ripple": b["sg_ripple"],
              **{k: v for k, v in b.items() if k.startswith(("v_gb_", "sg_0", "sg_1"))},
              "iq_a": b["iq_a"],
              **clamp(b["iq_a"]), **pg()}
    write_params(params, folder / "params.txt")
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    print(f"fit_sw_rms = {sw['rms']:.4f}")
    print(f"sw_ron_ohm_at_0v2 = {1 / (sw['beta'] * 0.2):.3f}")
    print(f"fit_mx_rms = {mx['rms']:.4f}")

    m = run_model(folder / "params.txt", folder / "icarus", *model_args())
    reached = "vout_reach_v" not in m
    if reached:
        pce_model = m["pce_pct"]
        print(f"pce_model_pct = {pce_model:.3f}")
        print(f"vce_model_pct = {m['vce_pct']:.3f}")
        print(f"va_open_model_v = {m['va_open_v']:.4f}")
        for k in ("cond", "rev", "gate", "quiescent", "coil_shunt", "clamp"):
            print(f"model_{k}_uw = {m[f'{k}_uw']:.3f}")
        print(f"model_rev_share = {m['rev_share']:.4f}")
    else:
        # as the pce bench: no power is delivered at 1.2 V out
        pce_model = 0.0
        print(f"model: the model reaches {m['vout_reach_v']:.4f} V at {pce.TOP} V: "
              "no power at 1.2 V out", file=sys.stderr)
        print("pce_model_pct = 0")
        print(f"model_reach_vout_v = {m['vout_reach_v']:.4f}")

    ms = run_model(shipped(), folder / "icarus_shipped", *model_args())
    pce_shipped = ms["pce_pct"] if "vout_reach_v" not in ms else 0.0
    print(f"pce_shipped_pct = {pce_shipped:.3f}")

    va, got, loss, runs = transistors(m["va_open_v"] if reached else pce.TOP)
    print(f"tr_runs = {runs}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")   # with Icarus's few s
    if got is None:
        print("pce_tr_pct = 0")
        print(f"pce_error_pts = {pce_model:.3f}")
        print(f"shipped_error_pts = {pce_shipped:.3f}")
        return
    print(f"pce_tr_pct = {got['pce_pct']:.3f}")
    print(f"vce_tr_pct = {got['vce_pct']:.3f}")
    print(f"va_open_tr_v = {va:.4f}")
    print(f"vout_tr_v = {got['vout_v']:.4f}")
    print(f"tr_pin_uw = {got['pin_w'] * 1e6:.3f}")
    print(f"tr_pout_uw = {got['pout_w'] * 1e6:.3f}")
    for k, p in loss.items():
        print(f"tr_{k}_uw = {p * 1e6:.3f}")
    print(f"pce_error_pts = {abs(pce_model - got['pce_pct']):.3f}")
    print(f"shipped_error_pts = {abs(pce_shipped - got['pce_pct']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailed, rf.RunFailed, measure.MeasureError, model_fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
