"""What the RF command benches share: the whole-circuit deck and one ngspice run of it.

The deck is the coil of benches/coil.sp driving the whole mbar through two zero-volt
sources that measure the current taken from the coil into LA and LB, the PMU of
benches/common.sp, and the load. signoff gives the corner's models and the leaf blocks
in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the run works in $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from mbar import measure
from tools.area import AreaError, logical_lines, spice_number

PERIOD = 1 / 13.56e6
STEP = PERIOD / 200          # the largest time step on RF runs (architecture, simulation time)
ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CODE = "10"          # benches/common.sp
COMMON = ROOT / "benches" / "common.sp"


class RunFailed(Exception):
    """A simulation that did not reach its stop time, or printed an error."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunFailed(f"{name} is not set: run this bench through signoff")
    return value


def trim_code():
    """The trim code TRIM1 TRIM0, as "10": the corner's parameters trim1 and trim0
    (SIGNOFF_TRIM1, SIGNOFF_TRIM0) when it gives them, both or neither, each 0 or 1;
    the default of benches/common.sp, 10, when it gives neither."""
    bits = [os.environ.get("SIGNOFF_TRIM1"), os.environ.get("SIGNOFF_TRIM0")]
    if bits == [None, None]:
        return DEFAULT_CODE
    try:
        values = [float(b) for b in bits]
    except (TypeError, ValueError):
        values = []
    if len(values) != 2 or any(v not in (0.0, 1.0) for v in values):
        raise RunFailed(f"trim code: SIGNOFF_TRIM1={bits[0]}, SIGNOFF_TRIM0={bits[1]}; "
                        "both must be given, each 0 or 1")
    return "".join(str(int(v)) for v in values)


def load(path=None):
    """The load of every RF deck, (rload in ohm, cload in F), from the .param lines of
    COMMON (benches/common.sp), which the decks include: the measurement and the model
    take it from here. Each must be set exactly once, to a positive plain SPICE number
    (1k, 400p; M is milli, as in SPICE); a missing or repeated name, a unit after the
    scale (1kohm), an expression or a word raises RunFailed."""
    path = COMMON if path is None else path
    try:
        lines = logical_lines(Path(path).read_text())
    except (OSError, UnicodeDecodeError, AreaError) as error:
        raise RunFailed(f"load: cannot read {path}: {error}") from None
    found = {"rload": [], "cload": []}
    for number, line in lines:
        line = re.split(r"\s\$", line, maxsplit=1)[0]
        param = re.fullmatch(r"\.param\s+(.*)", line, re.IGNORECASE)
        if not param or not re.search(r"\b(rload|cload)\b", param[1], re.IGNORECASE):
            continue
        pairs = [token.split("=") for token in re.sub(r"\s*=\s*", "=", param[1]).split()]
        if any(len(pair) != 2 or not re.fullmatch(r"\w+", pair[0]) for pair in pairs):
            raise RunFailed(f"load: {path} line {number}: not a list of name=value: {line}")
        for name, value in pairs:
            if name.lower() in found:
                found[name.lower()].append((number, value))
    values = []
    for name, defined in found.items():
        if len(defined) != 1:
            where = ", ".join(str(n) for n, _ in defined) or "no line"
            raise RunFailed(f"load: {path} sets {name} {len(defined)} times ({where}), not once")
        number, text = defined[0]
        try:
            value = spice_number(text)
        except AreaError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise RunFailed(f"load: {path} line {number}: {name}={text} is not a positive number")
        values.append(value)
    return tuple(values)


def conversion(w, cycles=20):
    """mbar.measure.conversion of an RF deck's waveforms (SAVES of benches/pce.py) at
    the deck's load."""
    r_load, _ = load()
    return measure.conversion(w["t"], w["v(la)"], w["v(lb)"], w["v(vout)"], w["i(vla)"],
                              w["i(vlb)"], r_load, PERIOD, cycles)


def deck(va, stop, saves, extra="", dut="mbar"):
    """A whole-circuit RF-on deck at open-circuit amplitude va, run to stop seconds, at
    trim_code(): its .param line follows benches/common.sp's, whose own code (and any
    that the signoff header sets before it) it overrides, the last definition being the
    one that ngspice keeps. dut is the hierarchy (mbar, or a bench's copy of it with
    ammeters, which `extra` holds)."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    code = trim_code()
    return f"""* mbar RF-on at {va:.6g} V per half-winding
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/mbar.spice"
.include "{COMMON}"
.param trim1={code[0]} trim0={code[1]}
.include "{ROOT}/benches/coil.sp"
XCOIL CA CB VOUT mbar_coil va={va:.6g}
VLA CA LA 0
VLB CB LB 0
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG {dut}
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {{rload}}
CLOAD VOUT 0 {{cload}}
{extra}
{run_lines(stop, saves)}"""


def run_lines(stop, saves):
    """The end of every RF deck: the transient at a step of 1/200 of the period to stop,
    ngspice's analysis time (rusage) and the saved vectors written to wave.txt."""
    return f""".tran {STEP / 2:.4g} {stop:.6g} 0 {STEP:.4g}
.save {' '.join(saves)}
.control
run
rusage time
wrdata wave.txt {' '.join(saves)}
.endc
.end
"""


def threshold(header, folder):
    """The switch's threshold at this corner: Vgs at 0.1 uA per um of width (300 uA in
    MN1's 3000 um), Vds 0.1 V, from a DC sweep in folder (made if missing). header holds
    the corner's models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = f"""* switch threshold
.include "{header}"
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
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.strip().startswith("vth") and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise RunFailed(f"the threshold run in {folder} found no Vth")


def cpu_seconds(folder):
    """The analysis time that ngspice's `rusage time` printed in folder/ngspice.log (at one
    thread, about its CPU); a log without it fails."""
    log = (Path(folder) / "ngspice.log").read_text()
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if len(found) != 1:
        raise RunFailed(f"{folder}/ngspice.log does not give one analysis time")
    return float(found[0])


def run(text, name, folder=None):
    """Run one deck in $SIGNOFF_DIR/name/ (or in `folder`); returns the folder. Fails
    unless ngspice ran clean and wrote wave.txt."""
    folder = Path(env("SIGNOFF_DIR")) / name if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad or not (folder / "wave.txt").exists():
        raise RunFailed(f"ngspice failed in {folder}: {bad[:1] or ['exit code %d' % done.returncode]}")
    return folder


def kratio_deck(models, cells, code, v_gb, vout=1.2):
    """An .ac deck of mbar_core alone that gives the coupling ratio k at trim code `code`.

    k = Cc/(Cc + Cgs + Cgd + Cgb + Ctrim + Cwire), the small-signal capacitances at the bias
    point (both drains at VOUT, the gates at V_GB through mbar_gbias's 50 kohm gate
    resistors, here ideal): a 1 V AC
    signal on LB alone, with LA held, gives v(G1) = k at 13.56 MHz, since MN1's Cgd then
    goes to an AC ground like every other capacitance at the gate but Cc.
    `models` holds the lines that load the kit's models (or the signoff header's include);
    `cells` is the netlist that holds mbar_core: under signoff, $SIGNOFF_NETLIST, so k
    is the drawn core's extraction, its wiring included, once the core has a layout.
    """
    t1, t0 = (vout * int(bit) for bit in code)
    return f"""* coupling ratio k at code {code}
{models}
.include "{cells}"
XCORE LA LB G1 G2 VOUT SG 0 T1 T0 0 mbar_core
VLA LA 0 dc {vout}
VLB LB 0 dc {vout} ac 1
VOUT VOUT 0 dc {vout}
VSG SG 0 dc 0
VT1 T1 0 dc {t1}
VT0 T0 0 dc {t0}
VGB GB 0 dc {v_gb:.4f}
R1 GB G1 50k
R2 GB G2 50k
.control
ac lin 1 13.56meg 13.56meg
print mag(v(g1))
.endc
.end
"""


def kratio(models, code, v_gb, name):
    """Runs kratio_deck on $SIGNOFF_NETLIST's mbar_core in $SIGNOFF_DIR/name; returns k."""
    folder = Path(env("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(kratio_deck(models, env("SIGNOFF_NETLIST"), code, v_gb))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.strip().startswith("mag(v(g1))") and "=" in line:
            return float(line.split("=")[1])
    raise RunFailed(f"the coupling-ratio run in {folder} printed no ratio")
