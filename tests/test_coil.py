"""The coil (benches/coil.sp, mbar_coil) gives the open-circuit amplitude per
half-winding that it is asked for ("MBAR architecture", "The coil"): ngspice's .ac at
13.56 MHz with the rectifier removed, LA, LB and CT each loaded by 1 Gohm to ground
alone (a DC path). The coil is ideal L, K, R, C, so no kit model is needed.

coil.sp's source carries, beside its sine, an AC magnitude equal to the sine's amplitude
(va times the gain it derives); the test also reads the sine's amplitude back
(@v.xcoil.vs[sin], its second value), so a source with no drive cannot pass.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
F0 = 13.56e6

DECK = """\
* open-circuit amplitude of mbar_coil
.include "{coil}"
XCOIL LA LB CT mbar_coil va={va}
RA LA 0 1G
RB LB 0 1G
RC CT 0 1G
.control
let amp = @v.xcoil.vs[sin][1]
ac lin 1 {f0} {f0}
let vla = mag(v(la) - v(ct))
let vlb = mag(v(lb) - v(ct))
echo "result amp $&amp vla $&vla vlb $&vlb"
quit
.endc
.end
"""


def open_circuit(tmp_path, va):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "coil_ac.sp").write_text(
        DECK.format(coil=ROOT / "benches" / "coil.sp", va=va, f0=F0))
    r = subprocess.run(["ngspice", "-b", "coil_ac.sp"], cwd=tmp_path, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"^result amp (\S+) vla (\S+) vlb (\S+)\s*$", r.stdout, re.MULTILINE)
    assert m, "ngspice printed no result:\n" + r.stdout + r.stderr
    return tuple(float(x) for x in m.groups())


@pytest.mark.parametrize("va", [1.0, 1.8, 2.4])
def test_open_circuit_amplitude_per_half_winding(tmp_path, va):
    amp, vla, vlb = open_circuit(tmp_path, va)
    assert amp > 0, "the coil's source has no sine amplitude"
    assert vla == pytest.approx(va, rel=0.01)
    assert vlb == pytest.approx(va, rel=0.01)
