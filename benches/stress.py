"""Command bench `stress`: the largest voltage across any terminal pair of any sg13_hv
device, over the whole run from RF-on, with the clamp's level beside it.

Hand-written. signoff starts it once a corner in the project's root with SIGNOFF_VDD (the
coil's open-circuit amplitude per half-winding, 2.4 V for its rows), SIGNOFF_HEADER
(models, .temp, seed, .param vdd), SIGNOFF_NETLIST (the leaf blocks), SIGNOFF_DIR (its
folder) and SIGNOFF_CORNER. The circuit: the coil at {vdd}, the whole of mbar with the
bench's PMU references, 100 uA of load (12 kohm at 1.2 V) and 400 pF.

Two ngspice runs on the same deck text:
  1. `listing expand` only: every sg13_hv device of the flattened circuit, by ngspice's
     own names (mbar.measure.devices_from_listing), counted against the devices that the
     netlist's text instantiates (mbar.netlist.count_hv); a difference fails the bench.
  2. the transient from RF-on (t = 0) to TSTOP with the step capped at 1/200 period,
     saving the devices' terminal nodes, the coil currents and the shunt's current.
The figures (signoff reads every `name = number` line):
  max_pair_v       the peak |v(a) - v(b)| over every pair of every device (row: 3.3 V)
  peak_time_us     when it happened; the device and pair on a line of text
  devices_checked  devices in ngspice's listing; devices_netlist, the netlist's count
  vout_dc_v        mean VOUT over the settled cycles (row clamp_level: 1.3 V)
  ripple_v, va_v   VOUT's peak-to-peak and the amplitude per half-winding, same cycles
  vout_peak_v, v_gb_v, k_eff_peak   VOUT, the gate bias (GB) and the gate swing over Va
                   in the RF cycle of the peak; k_eff the same ratio, settled
  ishunt_ma        the shunt's mean current over the settled cycles
  stress_end_v     the worst pair's peak over the run's last 5 us, and stress_creep_mv
                   its rise against 10 us earlier (more than 2 mV fails: not settled)
The table stress_devices.csv in its folder: each device's worst pair (device, pair, peak_v,
time_us, vout_v and v_gb_v at that time, margin_v to RATED_V), smallest margin first; its
first row is the device and pair of max_pair_v.
A run that fails (ngspice's error, a run short of TSTOP, VOUT not settled, a stress
still rising at the end, a device count that differs) prints no figure of its own and
exits non-zero.
"""

import csv
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from mbar.measure import (MeasureError, conversion, devices_from_listing,  # noqa: E402
                          load_wrdata, stress, stress_by_device)
from mbar.netlist import count_hv  # noqa: E402

F0 = 13.56e6
PERIOD = 1.0 / F0
TMAX = PERIOD / 200            # step cap, 0.37 ns
# Each 0.1 V off GB adds 0.1 V to the switches' drain-gate voltage, so the run must last
# until the gate bias has settled: within 10 us of RF-on (spice/mbar_gbias.spice).
# 40 us leaves the clamp and the tank some tens of us more; CREEP_LIMIT_V checks that
# the worst pair's peak no longer rises at the end.
TSTOP = 40e-6
CREEP_WINDOW = 5e-6            # the peak over the last 5 us ...
CREEP_SPAN = 10e-6             # ... against the peak over 5 us ending 10 us earlier
CREEP_LIMIT_V = 2e-3           # more than this and the run's end is not its final value
RATED_V = 3.3                  # sg13_hv pair rating, the stress row's limit ("Device stress")
R_LOAD = 12e3                  # 100 uA at 1.2 V
SETTLED_CYCLES = 20
SHUNT = "xdut.xcore.xms"       # the shunt NMOS of mbar_core
GATES = ("xdut.g1", "xdut.g2")
GB = "xdut.xgb.gb"             # the gate-bias node: mbar_gbias's GB, where the gate resistors return

CIRCUIT = """\
XCOIL CA CB VOUT mbar_coil va={{vdd}}
VLA CA LA 0
VLB CB LB 0
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
RLOAD VOUT 0 {rload:g}
CLOAD VOUT 0 400p
CPG PG 0 20f
"""


def fail(msg):
    print(f"stress: FAILED: {msg}", file=sys.stderr)
    print(f"stress failed: {msg}".replace("=", ":"))
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"environment variable {name} is not set")
    return v


def deck_text(root, header, netlist, control):
    inc = [header, netlist, os.path.join(root, "spice", "mbar.spice"),
           os.path.join(root, "benches", "common.sp"), os.path.join(root, "benches", "coil.sp")]
    for p in inc:
        if not os.path.isfile(p):
            fail(f"missing file {p}")
    lines = ["* MBAR stress bench: RF-on at {vdd}, every sg13_hv terminal pair"]
    lines += [f'.include "{p}"' for p in inc]
    lines.append(CIRCUIT.format(rload=R_LOAD))
    lines.append(".control")
    lines += control
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit(sdir):
    pdk = env("PDK_ROOT")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        p = os.path.join(osdi, f)
        if os.path.isfile(p):
            lines.append(f"osdi {p}")
    with open(os.path.join(sdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def ngspice(sdir, name, text):
    path = os.path.join(sdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(sdir, name + ".log")
    # No time limit here: signoff bounds the bench's run (its minutes), and a run it ends
    # is a failed run.
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=sdir, stdout=lf,
                           stderr=subprocess.STDOUT)
    with open(log, errors="replace") as lf:
        out = lf.read()
    if r.returncode != 0:
        fail(f"ngspice {name} exited {r.returncode} (see {log})")
    for bad in ("Error:", "ERROR", "Timestep too small", "simulation(s) aborted",
                "doAnalyses: TRAN"):
        if bad in out:
            fail(f"ngspice {name}: '{bad}' in its log (see {log})")
    return out


def cycle_half_pp(t, y, t_at):
    """Half the peak-to-peak of y over the RF cycle that ends at t_at (or starts at t[0])."""
    t1 = max(t_at, t[0] + PERIOD)
    m = (t >= t1 - PERIOD) & (t <= t1)
    return 0.5 * float(y[m].max() - y[m].min())


def write_device_table(path, rows, t, v, peak):
    """stress_devices.csv: each device's worst pair, smallest margin to RATED_V first."""
    rows = sorted(rows, key=lambda r: RATED_V - r["peak_v"])   # stable: ties keep the list's order
    if (rows[0]["device"], rows[0]["pair"], rows[0]["peak_v"]) != \
            (peak["device"], peak["pair"], peak["max_pair_v"]):
        fail("the device table's worst row is not the run's max_pair_v")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "pair", "peak_v", "time_us", "vout_v", "v_gb_v", "margin_v"])
        for r in rows:
            w.writerow([r["device"], r["pair"], f"{r['peak_v']:.5f}", f"{r['time'] * 1e6:.5f}",
                        f"{float(np.interp(r['time'], t, v['vout'])):.5f}",
                        f"{float(np.interp(r['time'], t, v[GB])):.5f}",
                        f"{RATED_V - r['peak_v']:.5f}"])


def main():
    root = os.getcwd()
    sdir = os.path.abspath(env("SIGNOFF_DIR"))
    header = os.path.abspath(env("SIGNOFF_HEADER"))
    netlist = os.path.abspath(env("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    os.makedirs(sdir, exist_ok=True)
    spiceinit(sdir)

    # 1. The devices, from ngspice's flattened circuit, and from the netlist's text.
    ngspice(sdir, "listing", deck_text(root, header, netlist, ["listing expand > listing.txt"]))
    lst = os.path.join(sdir, "listing.txt")
    if not os.path.isfile(lst):
        fail("ngspice wrote no listing")
    try:
        with open(lst, errors="replace") as f:
            devices = devices_from_listing(f.read())
        texts = []
        for p in (netlist, os.path.join(root, "spice", "mbar.spice"),
                  os.path.join(root, "benches", "common.sp"),
                  os.path.join(root, "benches", "coil.sp")):
            with open(p) as f:
                texts.append(f.read())
        expected = count_hv(texts, ["mbar_coil", "mbar", "mbar_pmu"])
    except MeasureError as e:
        fail(str(e))
    if not devices:
        fail("ngspice's listing holds no sg13_hv device")
    if len(devices) != expected:
        fail(f"ngspice's listing holds {len(devices)} sg13_hv devices, the netlist {expected}")
    names = [d for d, _ in devices]
    if SHUNT not in names:
        fail(f"no shunt device {SHUNT} in the listing")

    # 2. The transient: every terminal node, the coil currents, the shunt's current.
    nodes = sorted({n for _, terms in devices for n in terms.values() if n != "0"}
                   | {"la", "lb", "vout", GB, *GATES})
    vecs = [f"v({n})" for n in nodes] + ["i(vla)", "i(vlb)", f"@n.{SHUNT}.nsg13_hv_nmos[ids]"]
    control = [
        "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(vecs),
        f"tran {TMAX:.4e} {TSTOP:.4e} 0 {TMAX:.4e}",
        "wrdata stress.txt " + " ".join(vecs),
        "listing expand > listing2.txt",
    ]
    ngspice(sdir, "stress", deck_text(root, header, netlist, control))
    try:
        with open(os.path.join(sdir, "listing2.txt"), errors="replace") as f:
            if devices_from_listing(f.read()) != devices:
                fail("the transient's circuit holds other devices than the listing's")
        data = load_wrdata(os.path.join(sdir, "stress.txt"), vecs)
    except (MeasureError, OSError) as e:
        fail(str(e))
    t = data["t"]
    if t[-1] < TSTOP * (1 - 1e-6):
        fail(f"the run stopped at {t[-1] * 1e6:.3f} us, short of {TSTOP * 1e6:.3f} us")
    v = {n: data[f"v({n})"] for n in nodes}

    try:
        peak = stress(t, v, devices)
        by_device = stress_by_device(t, v, devices)
        conv = conversion(t, v["la"], v["lb"], v["vout"], data["i(vla)"], data["i(vlb)"],
                          R_LOAD, PERIOD, SETTLED_CYCLES)
    except MeasureError as e:
        fail(str(e))
    # The end of the run must hold the stress's final value: the worst pair's peak over
    # the last CREEP_WINDOW may exceed that of CREEP_SPAN earlier by CREEP_LIMIT_V at most.
    try:
        te = t[-1]
        late = (t >= te - CREEP_WINDOW)
        early = (t >= te - CREEP_SPAN - CREEP_WINDOW) & (t <= te - CREEP_SPAN)
        p_late = stress(t[late], {n: w[late] for n, w in v.items()}, devices)
        p_early = stress(t[early], {n: w[early] for n, w in v.items()}, devices)
    except MeasureError as e:
        fail(str(e))
    creep = p_late["max_pair_v"] - p_early["max_pair_v"]
    if creep > CREEP_LIMIT_V:
        fail(f"the stress still rises at the end of the run: {creep * 1e3:.2f} mV in "
             f"{CREEP_SPAN * 1e6:g} us (limit {CREEP_LIMIT_V * 1e3:g} mV): not settled")
    t0 = t[-1] - SETTLED_CYCLES * PERIOD
    ishunt = float(np.mean(np.interp(np.linspace(t0, t[-1], 20 * 400),
                                     t, data[vecs[-1]])))
    diff = (v["la"] - v["lb"]) / 2
    keff = []
    for g in GATES:
        # per-cycle half peak-to-peak of the gate over that of (LA - LB)/2, settled
        kk = [cycle_half_pp(t, v[g], t0 + (c + 1) * PERIOD)
              / cycle_half_pp(t, diff, t0 + (c + 1) * PERIOD) for c in range(SETTLED_CYCLES)]
        keff.append(float(np.mean(kk)))
    tp = peak["time"]
    kp = np.mean([cycle_half_pp(t, v[g], tp + PERIOD / 2) for g in GATES]) \
        / cycle_half_pp(t, diff, tp + PERIOD / 2)

    write_device_table(os.path.join(sdir, "stress_devices.csv"), by_device, t, v, peak)
    print(f"corner {corner}: peak at {peak['device']} {peak['pair']}, "
          f"{tp * 1e6:.4f} us")
    print(f"max_pair_v = {peak['max_pair_v']:.5f}")
    print(f"peak_time_us = {tp * 1e6:.5f}")
    print(f"devices_checked = {len(devices)}")
    print(f"devices_netlist = {expected}")
    print(f"vout_dc_v = {conv['vout_v']:.5f}")
    print(f"ripple_v = {conv['ripple_v']:.5f}")
    print(f"va_v = {conv['va_v']:.5f}")
    print(f"vout_peak_v = {float(np.interp(tp, t, v['vout'])):.5f}")
    print(f"v_gb_v = {float(np.interp(tp, t, v[GB])):.5f}")
    print(f"k_eff = {float(np.mean(keff)):.5f}")
    print(f"k_eff_peak = {float(kp):.5f}")
    print(f"ishunt_ma = {ishunt * 1e3:.5f}")
    print(f"stress_end_v = {p_late['max_pair_v']:.5f}")
    print(f"stress_creep_mv = {creep * 1e3:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
