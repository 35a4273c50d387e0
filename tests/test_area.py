"""Short tests of tools/area.py: a known device area for a small netlist, the drawn area of
a small GDS, and the inputs that must fail (an unknown device, a garbled line, a missing
or unreadable GDS)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import area  # noqa: E402


def test_known_answer_small_netlist():
    # 117.17 um^2 in 5 devices, worked by hand in the case's comments; the wire load and
    # the other subcircuit are not counted. A factor of 2 anywhere is far outside.
    n, dev = area.block_devices(CASES / "area_small.spice", "small")
    assert n == 5
    assert dev == pytest.approx(117.17, rel=1e-9)


def test_known_answer_each_kind():
    um = 1e-6
    assert area.device_area_um2("sg13_hv_nmos", {"w": 10 * um, "l": 1 * um, "ng": 2}) \
        == pytest.approx(15.30)
    assert area.device_area_um2("sg13_hv_pmos", {"w": 2 * um, "l": 0.5 * um, "m": 2}) \
        == pytest.approx(4.72)
    assert area.device_area_um2("rhigh", {"w": 0.5 * um, "l": 10 * um}) == pytest.approx(5.43)
    assert area.device_area_um2("cap_cmim", {"w": 10 * um, "l": 5 * um}) == pytest.approx(50.0)
    assert area.device_area_um2("cparasitic", {"c": 1e-14}) is None


def write_gds(path, cell="mbar_core", w_um=100.0, h_um=50.0):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(8, 0)).insert(kdb.DBox(-10.0, 5.0, -10.0 + w_um, 5.0 + h_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def project_copy(tmp_path):
    """The project's block netlists under a root of its own, with no GDS."""
    (tmp_path / "spice").mkdir()
    for f in (ROOT / "spice").glob("mbar_*.spice"):
        shutil.copy(f, tmp_path / "spice" / f.name)
    return tmp_path


def test_drawn_area_of_a_small_gds(tmp_path):
    write_gds(tmp_path / "a.gds", w_um=100.0, h_um=50.0)
    assert area.gds_bbox_um(tmp_path / "a.gds", "mbar_core") == pytest.approx((100.0, 50.0))


def test_main_on_the_project_blocks(tmp_path, capsys):
    root = project_copy(tmp_path)
    write_gds(root / area.CORE_GDS, w_um=100.0, h_um=50.0)
    assert area.main([str(root)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]]
            for ln in lines if ln.startswith("| mbar") or ln.startswith("| total")}
    assert set(rows) == {area.CORE, *area.ESTIMATED, "total"}
    assert rows["mbar_core"][2] == "5,000" and rows["mbar_core"][3].startswith("drawn")
    for name in area.ESTIMATED:
        dev, est = (float(x.replace(",", "")) for x in rows[name][1:3])
        assert int(rows[name][0]) > 0 and dev > 0
        assert est == pytest.approx(area.PACKING * dev, abs=2)
        assert rows[name][3].startswith("estimate")
    total = float(rows["total"][2].replace(",", ""))
    assert total == pytest.approx(sum(float(rows[n][2].replace(",", "")) for n in rows
                                      if n != "total"), abs=len(rows))


def test_missing_gds_fails(tmp_path, capsys):
    root = project_copy(tmp_path)
    assert area.main([str(root)]) == 1
    assert "no GDS" in capsys.readouterr().err
    with pytest.raises(area.AreaError, match="no GDS"):
        area.gds_bbox_um(tmp_path / "none.gds", "mbar_core")


def test_unreadable_gds_or_other_cell_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS file\n")
    with pytest.raises(area.AreaError):
        area.gds_bbox_um(bad, "mbar_core")
    write_gds(tmp_path / "other.gds", cell="something_else")
    with pytest.raises(area.AreaError, match="no cell"):
        area.gds_bbox_um(tmp_path / "other.gds", "mbar_core")


@pytest.mark.parametrize("line", [
    "XD1 A B dantenna w=1u l=1u",                            # unknown device
    "XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1",           # not a cell the estimate reads
    "XM1 A B VSS VSS sg13_hv_nmos w=1x l=1u",                # garbled value
    "XM1 A B VSS VSS sg13_hv_nmos w={W} l=1u",               # an expression
    "XM1 A B VSS VSS sg13_hv_nmos w=1u",                     # no l
    "XM1 A B VSS sg13_hv_nmos w=1u l=1u",                    # three terminals
    "XM1 A B VSS VSS sg13_hv_nmos w = 1u l=1u",              # garbled parameter
    "XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u nf=2",           # a parameter not read
    "XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1.5",         # half a finger
    "XC1 A VSS cap_cmim w=10u l=5u w=3u",                    # given twice
    "XR1 A B VSS rhigh w=0.5u l=10u b=2",                    # bends
    "R1 A B 1k",                                             # an element, not a kit device
    "XSUB A B VSS mbar_other",                               # a subcircuit call
])
def test_unknown_or_garbled_device_line_fails(tmp_path, line):
    p = tmp_path / "blk.spice"
    p.write_text(".subckt blk A B VSS\nXC0 A VSS cap_cmim w=1u l=1u\n" + line + "\n.ends blk\n")
    with pytest.raises(area.AreaError):
        area.block_devices(p, "blk")


@pytest.mark.parametrize("text", [
    ".subckt blk A VSS\nXC0 A VSS cap_cmim w=1u l=1u\n",                 # no .ends
    ".subckt other A VSS\nXC0 A VSS cap_cmim w=1u l=1u\n.ends\n",         # no blk
    ".subckt blk A VSS\nXW A VSS cparasitic c=1f\n.ends\n",               # no device
    "+ w=1u\n.subckt blk A VSS\nXC0 A VSS cap_cmim w=1u l=1u\n.ends\n",  # stray continuation
])
def test_broken_subcircuit_fails(tmp_path, text):
    p = tmp_path / "blk.spice"
    p.write_text(text)
    with pytest.raises(area.AreaError):
        area.block_devices(p, "blk")
    with pytest.raises(area.AreaError):
        area.block_devices(tmp_path / "missing.spice", "blk")


def test_inline_dollar_comment_is_dropped():
    lines = area.logical_lines("XM D G S B sg13_hv_nmos w=2u l=1u ng=1   $ the switch's L\n"
                               "XR A B VSS rhigh w=0.5u l=10u b=0 ; a note\n")
    assert [line for _, line in lines] == ["XM D G S B sg13_hv_nmos w=2u l=1u ng=1",
                                           "XR A B VSS rhigh w=0.5u l=10u b=0"]
