"""Short tests of tools/merge_fingers.py: fingers fold back onto the schematic's
transistors with their widths, finger counts and junctions; anything that does not fold
fails, and no output is written."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers as mf  # noqa: E402

SCHEMATIC = """.subckt cell A B G VSS
XM1 A G VSS VSS sg13_hv_nmos w=30u l=0.6u ng=3
XM2 B G VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1
XC1 G A cap_cmim w=10u l=10u
.ends cell
"""

# Three fingers of XM1, the middle one drawn flipped (source first), and XM2.
EXTRACTED = """* cell, extracted
.subckt cell A B G VSS
X0 A G VSS VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.6u
X1 VSS G A VSS sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.6u
X2 a g vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.6u
X3 B G VSS VSS sg13_hv_nmos ad=2p pd=3u as=2p ps=3u w=10u l=0.5u
X9 G A cap_cmim l=10u w=10u
Cw0 G VSS 1.5e-15
.ends cell
"""


def device(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    return dict(w.split("=", 1) for w in line.split() if "=" in w), line.split()[1:5]


def test_fingers_fold_back():
    out = mf.merge(EXTRACTED, SCHEMATIC)
    p, nets = device(out, "XM1")
    assert nets == ["A", "G", "VSS", "VSS"]
    assert p["w"] == "30u" and p["ng"] == "3" and p["l"] == "0.6u"
    # drain side: 1p + 7p (the flipped finger's source) + 1p; source: 3p + 5p + 3p
    assert float(p["ad"]) == pytest.approx(9e-12)
    assert float(p["as"]) == pytest.approx(11e-12)
    assert float(p["pd"]) == pytest.approx(12e-6)
    assert float(p["ps"]) == pytest.approx(14e-6)
    p2, _ = device(out, "XM2")
    assert p2["w"] == "10u" and p2["l"] == "0.5u"


def test_everything_else_is_kept():
    out = mf.merge(EXTRACTED, SCHEMATIC)
    assert "X9 G A cap_cmim l=10u w=10u" in out
    assert "Cw0 G VSS 1.5e-15" in out
    assert out.count("sg13_hv_nmos") == 2
    assert out.index(".subckt cell") < out.index("XM1") < out.index(".ends cell")


def test_missing_finger_fails():
    short = EXTRACTED.replace("X2 a g vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.6u\n", "")
    with pytest.raises(mf.MergeError, match="XM1"):
        mf.merge(short, SCHEMATIC)


def test_stray_device_fails():
    stray = EXTRACTED.replace("X3 B G VSS", "X3 B A VSS")
    with pytest.raises(mf.MergeError, match="matches no schematic transistor"):
        mf.merge(stray, SCHEMATIC)


def test_other_length_fails():
    with pytest.raises(mf.MergeError):
        mf.merge(EXTRACTED.replace("w=10u l=0.5u", "w=10u l=1u"), SCHEMATIC)


def test_no_transistor_fails():
    with pytest.raises(mf.MergeError):
        mf.merge(".subckt cell A\n.ends cell\n", SCHEMATIC)


def test_command_writes_nothing_on_failure(tmp_path):
    ext, sch, out = tmp_path / "e.spice", tmp_path / "s.spice", tmp_path / "o.spice"
    ext.write_text("garbled\nX0 A G VSS VSS sg13_hv_nmos w=lots l=0.6u\n")
    sch.write_text(SCHEMATIC)
    assert mf.main([str(ext), str(sch), str(out)]) == 1
    assert not out.exists()
    assert mf.main([str(tmp_path / "none"), str(sch), str(out)]) == 1
    ext.write_text(EXTRACTED)
    assert mf.main([str(ext), str(sch), str(out)]) == 0
    assert "XM2 B G VSS VSS" in out.read_text()


@pytest.mark.parametrize("w, ok", [("30.2u", True), ("30.4u", False), ("29.6u", False)])
def test_width_must_agree_within_one_percent(w, ok):
    schematic = SCHEMATIC.replace("w=30u", f"w={w}")
    if ok:
        assert "XM1 A G VSS VSS" in mf.merge(EXTRACTED, schematic)
    else:
        with pytest.raises(mf.MergeError, match="add up"):
            mf.merge(EXTRACTED, schematic)
