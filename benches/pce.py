"""Bench pce: PCE and VCE at 1.2 V out into rload || cload, on the whole circuit."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from benches import rf  # noqa: E402
from mbar import measure  # noqa: E402

TARGET, TOLERANCE, RUNS = 1.200, 0.005, 6
STOP = 30e-6        # GB follows VOUT, which settles last at slow
GB_SPAN = 10e-6     # GB's drift is judged over the run's last 10 us (review R11)
START = 1.50        # first amplitude: VOUT 1.10 to 1.15 V at every corner, below the clamp
SLOPE = 0.85        # nominal VOUT per volt of amplitude, for the second run
CLAMPED = 1.222     # a VOUT at or above this is the clamp's (1.234 V), no slope to follow
TOP = 3.0           # the highest amplitude searched, 25 % above the specification's 2.4 V
GB = "v(xdut.xgb.gb)"  # mbar_gbias's node GB, to which the gate resistors return
SG = "v(xdut.sg)"      # the shunts' gate, which must idle at VSS here
SAVES = ["v(la)", "v(lb)", "v(vout)", "i(vla)", "i(vlb)", "v(xdut.g1)", GB]


def threshold():
    """The switch's Vgs at 0.1 uA/um, Vds 0.1 V, at this corner."""
    return rf.threshold(rf.env("SIGNOFF_HEADER"), rf.Path(rf.env("SIGNOFF_DIR")) / "vth")


def one(va, n, saves=SAVES, dut="mbar", extra=""):
    """One RF-on run at open-circuit amplitude va in $SIGNOFF_DIR/run<n>, judged as the
    pce point's runs are (settled VOUT, GB's drift); saves must hold SAVES. Returns the
    conversion figures and the waveforms."""
    folder = rf.run(rf.deck(va, STOP, saves, extra=extra, dut=dut), f"run{n}")
    w = measure.load_wrdata(folder / "wave.txt", saves)
    if w["t"][-1] < STOP * (1 - 1e-6):
        raise rf.RunFailed(f"run {n} stopped at {w['t'][-1]:.4g} s, before {STOP:g} s")
    got = rf.conversion(w)
    got["cpu_s"] = rf.cpu_seconds(folder)
    got["v_gb_drift"] = measure.drift(w["t"], w[GB], rf.PERIOD, GB_SPAN, 1e-3, "V_GB")
    print(f"run {n}: va {va:.4f} V open-circuit, vout {got['vout_v']:.4f} V, pce {got['pce_pct']:.2f} %, "
          f"V_GB drift {got['v_gb_drift'] * 1e3:+.3f} mV, {got['cpu_s']:.1f} s of ngspice")
    return got, w


def window(w, got):
    t0, t1 = measure.settled(w["t"], w["v(vout)"], rf.PERIOD)
    grid = np.linspace(t0, t1, 20 * 400, endpoint=False)
    return {name: np.interp(grid, w["t"], y) for name, y in w.items() if name != "t"} | {"t": grid}


def next_amplitude(tried):
    """The next amplitude from the runs so far, [(va, vout), ...]."""
    x, y = tried[-1]
    lo = max((a for a, v in tried if v < TARGET), default=None)
    hi = min((a for a, v in tried if v > TARGET), default=None)
    free = [(a, v) for a, v in tried if v < CLAMPED]
    if len(free) >= 2 and free[-1][1] != free[-2][1]:
        (x0, y0), (x1, y1) = free[-2], free[-1]
        nxt = x1 - (y1 - TARGET) * (x1 - x0) / (y1 - y0)
    elif y >= CLAMPED:
        nxt = x - 0.15
    else:
        nxt = x + (TARGET - y) / SLOPE
    if lo is not None and hi is not None and not lo < nxt < hi:
        nxt = (lo + hi) / 2
    return min(max(nxt, 0.8), TOP)


class OutOfReach(Exception):
    """The circuit cannot make TARGET at the search's highest amplitude, TOP."""

    def __init__(self, vout, runs):
        super().__init__(f"VOUT reaches only {vout:.4f} V at {TOP} V open-circuit, and is "
                         f"not rising: no power is delivered at {TARGET} V out")
        self.vout, self.runs = vout, runs


def search(start, saves=SAVES, dut="mbar", extra=""):
    """The pce point: runs from `start` until VOUT is TARGET +- TOLERANCE (at most RUNS).
    Returns [(va, vout, figures, waveforms), ...], the last at the point. A run that did
    not settle gives no figure; if its VOUT lies below the target and is not rising
    (measure.out_of_reach), the next run is at TOP, which tells whether the circuit can
    make the target at all (that run's figures hold only its ngspice time). Raises OutOfReach when a run at TOP shows VOUT settled or falling
    below the target, rf.RunFailed when the search does not converge."""
    tried = []
    x = start
    for n in range(RUNS):
        try:
            got, w = one(x, n, saves, dut, extra)
        except measure.MeasureError:
            folder = Path(rf.env("SIGNOFF_DIR")) / f"run{n}"
            w = measure.load_wrdata(folder / "wave.txt", saves)
            low, vout = measure.out_of_reach(w["t"], w["v(vout)"], rf.PERIOD, TARGET)
            if not low:
                raise
            if x >= TOP:
                raise OutOfReach(vout, n + 1) from None
            print(f"run {n}: va {x:.4f} V open-circuit, not settled, VOUT {vout:.4f} V below "
                  f"{TARGET} V and not rising: no figure; the search goes to {TOP} V")
            tried.append((x, vout, {"cpu_s": rf.cpu_seconds(folder)}, w))
            x = TOP
            continue
        tried.append((x, got["vout_v"], got, w))
        if abs(got["vout_v"] - TARGET) <= TOLERANCE:
            return tried
        if x >= TOP and got["vout_v"] < TARGET:
            raise OutOfReach(got["vout_v"], n + 1)
        x = next_amplitude([(a, v) for a, v, _, _ in tried])
    raise rf.RunFailed(f"no amplitude within {RUNS} runs gave {TARGET} V +- {TOLERANCE * 1e3:g} mV")


def main():
    code = rf.trim_code()
    vth = threshold()
    try:
        tried = search(START, saves=SAVES + [SG])
    except OutOfReach as why:
        print(f"pce: {why}", file=sys.stderr)
        print("pce_pct = 0")
        print("vce_pct = 0")
        print(f"reach_vout_v = {why.vout:.4f}")
        print(f"search_runs = {why.runs}")
        return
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
    v_gb = float(np.mean(s[GB]))
    print(f"v_gb = {v_gb:.4f}")
    print(f"sg_v = {float(np.mean(s[SG])):.4f}")
    print(f"sg_drift_mv = {measure.drift(w['t'], w[SG], rf.PERIOD, GB_SPAN, 1.0, 'SG') * 1e3:.3f}")
    print(f"v_gb_drift_mv = {got['v_gb_drift'] * 1e3:.4f}")
    settle = measure.settle_time(w["t"], w[GB], rf.PERIOD)
    print(f"gb_settle_us = {settle * 1e6:.2f}")
    header = rf.env("SIGNOFF_HEADER")
    k = rf.kratio(f'.include "{header}"', code, v_gb, "kratio")
    print(f"trim_code = {code}")
    print(f"k_ratio = {k:.4f}")
    print(f"vth_sw = {vth:.4f}")
    phase = measure.turn_on_phase(s["t"], s["v(xdut.g1)"], s["v(la)"], vth, rf.PERIOD)
    print(f"phase_err_deg = {phase:.2f}")
    print(f"search_runs = {len(tried)}")
    for n, (_, _, run, _) in enumerate(tried):
        print(f"run_{n}_cpu_s = {run['cpu_s']:.1f}")
    print(f"cpu_s = {sum(run['cpu_s'] for _, _, run, _ in tried):.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (rf.RunFailed, measure.MeasureError) as error:
        print(f"pce bench failed: {error}", file=sys.stderr)
        sys.exit(1)
