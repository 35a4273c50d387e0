"""Bench pce: PCE and VCE at 1.2 V out and 1 kohm || 400 pF, on the whole circuit.

A secant search on the coil's open-circuit amplitude (at most 6 runs) finds the one at
which settled VOUT is 1.200 V +- 5 mV; a search that does not converge is a failed run,
never a figure. Each run starts at RF-on, so the reference and the gate bias start in it.
PCE and VCE come from mbar.measure over the settled cycles (architecture, definitions).

Also printed (review R1, R2): k_ratio, the coupling ratio k at the default code from an
.ac run of the core at the measured V_GB (the specification puts it in 0.45 to 0.6); k_eff, the gate's amplitude over Va; v_gb, the mean of the
gate-bias node; vth_sw, the switch's threshold (Vgs at 0.1 uA per um of width, Vds 0.1 V,
from a DC run at the same corner); phase_err_deg, the phase by which MN1's gate rises
through vth_sw before LA falls through 0 V (positive: the switch turns on early, while its
drain is still above ground, and carries reverse current).
"""

import sys

import numpy as np

sys.path.insert(0, ".")
from benches import rf  # noqa: E402
from mbar import measure  # noqa: E402

TARGET, TOLERANCE, RUNS = 1.200, 0.005, 6
STOP = 45e-6        # RF-on to settled: the 50 nA gate bias needs about 25 us to start
DEFAULT_CODE = "10"  # benches/common.sp
SAVES = ["v(la)", "v(lb)", "v(vout)", "i(vla)", "i(vlb)", "v(xdut.g1)", "v(xdut.ibg)"]


def threshold():
    """The switch's Vgs at 0.1 uA/um, Vds 0.1 V, at this corner."""
    text = f"""* switch threshold
.include "{rf.env('SIGNOFF_HEADER')}"
XM D G 0 0 sg13_hv_nmos w=3000u l=0.6u ng=150
VD D 0 0.1
VG G 0 0.5
.control
dc VG 0.2 1.2 0.002
let id = -i(VD)
meas dc vth when id=300e-6
.endc
.end
"""
    folder = rf.Path(rf.env("SIGNOFF_DIR")) / "vth"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = rf.subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.strip().startswith("vth") and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise rf.RunFailed("the threshold run found no Vth")


def one(va, n):
    folder = rf.run(rf.deck(va, STOP, SAVES), f"run{n}")
    w = measure.load_wrdata(folder / "wave.txt", SAVES)
    if w["t"][-1] < STOP * (1 - 1e-6):
        raise rf.RunFailed(f"run {n} stopped at {w['t'][-1]:.4g} s, before {STOP:g} s")
    got = measure.conversion(w["t"], w["v(la)"], w["v(lb)"], w["v(vout)"], w["i(vla)"], w["i(vlb)"],
                             1e3, rf.PERIOD)
    print(f"run {n}: va {va:.4f} V open-circuit, vout {got['vout_v']:.4f} V, pce {got['pce_pct']:.2f} %")
    return got, w


def window(w, got):
    t0, t1 = measure.settled(w["t"], w["v(vout)"], rf.PERIOD)
    grid = np.linspace(t0, t1, 20 * 400, endpoint=False)
    return {name: np.interp(grid, w["t"], w[name]) for name in SAVES} | {"t": grid}


def main():
    vth = threshold()
    tried = []
    va = [1.65, 1.75]
    for n in range(RUNS):
        x = va[n] if n < 2 else None
        if x is None:
            (x0, y0), (x1, y1) = tried[-2][:2], tried[-1][:2]
            if y1 == y0:
                raise rf.RunFailed("the secant search met a flat VOUT")
            x = min(max(x1 - (y1 - TARGET) * (x1 - x0) / (y1 - y0), 0.8), 3.0)
        got, w = one(x, n)
        tried.append((x, got["vout_v"], got, w))
        if abs(got["vout_v"] - TARGET) <= TOLERANCE:
            break
    else:
        raise rf.RunFailed(f"no amplitude within {RUNS} runs gave {TARGET} V +- {TOLERANCE * 1e3:g} mV")
    x, _, got, w = tried[-1]
    s = window(w, got)
    k_eff = np.ptp(s["v(xdut.g1)"]) / 2 / got["va_v"]
    print(f"pce_pct = {got['pce_pct']:.3f}")
    print(f"vce_pct = {got['vce_pct']:.3f}")
    print(f"vout_v = {got['vout_v']:.4f}")
    print(f"ripple_v = {got['ripple_v']:.4f}")
    print(f"va_v = {got['va_v']:.4f}")
    print(f"va_open_v = {x:.4f}")
    print(f"pin_mw = {got['pin_w'] * 1e3:.4f}")
    print(f"pout_mw = {got['pout_w'] * 1e3:.4f}")
    print(f"k_eff = {k_eff:.4f}")
    v_gb = float(np.mean(s['v(xdut.ibg)']))
    print(f"v_gb = {v_gb:.4f}")
    header = rf.env("SIGNOFF_HEADER")
    k = rf.kratio(f'.include "{header}"', DEFAULT_CODE, v_gb, "kratio")
    print(f"k_ratio = {k:.4f}")
    print(f"vth_sw = {vth:.4f}")
    phase = measure.turn_on_phase(s["t"], s["v(xdut.g1)"], s["v(la)"], vth, rf.PERIOD)
    print(f"phase_err_deg = {phase:.2f}")
    print(f"search_runs = {len(tried)}")


if __name__ == "__main__":
    try:
        main()
    except (rf.RunFailed, measure.MeasureError) as error:
        print(f"pce bench failed: {error}", file=sys.stderr)
        sys.exit(1)
