"""The stress-margin tables of tools/stress_margins.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress_margins as sm  # noqa: E402

NAMES = {v: k for k, v in sm.BLOCKS.items()}


def write(folder, peaks=None, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["device,pair,peak_v,time_us,vout_v,v_gb_v,margin_v"]
    for block, dev in sm.ROLES:
        peak = (peaks or {}).get((block, dev), 1.0)
        lines.append(f"xdut.{NAMES[block]}.x{dev.lower()},d-s,{peak},1.5,1.2,0.1,{3.3 - peak}")
    lines += list(extra)
    (folder / "stress_devices.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_known_margin(tmp_path):
    rows = sm.read(write(tmp_path, {("mbar_core", "MN1"): 3.134}))
    assert rows[("mbar_core", "MN1")] == ("d-s", 3.134, 1.5)
    text = sm.tables([("tt", rows)])
    assert "| MN1 (switch, LA) | d-s | 3.134 V, 0.166 V |" in text


@pytest.mark.parametrize("high", ["ST1A", "ST0B"])
def test_group_takes_its_worst_either_way(tmp_path, high):
    low = "ST0B" if high == "ST1A" else "ST1A"
    rows = sm.read(write(tmp_path, {("mbar_core", high): 1.4, ("mbar_core", low): 1.2}))
    text = sm.tables([("tt", rows)])
    assert f"mbar_core {high} d-s | 1.400 V, 1.900 V |" in text


def test_other_blocks_worst(tmp_path):
    rows = sm.read(write(tmp_path, {("mbar_pgood", "MN2"): 2.0, ("mbar_iref", "MP4"): 1.9}))
    assert "mbar_pgood MN2 d-s | 2.000 V, 1.300 V |" in sm.tables([("tt", rows)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sm.TableError, match="missing"):
        sm.read(tmp_path)


def test_garbled_row_fails(tmp_path):
    write(tmp_path, extra=["xdut.xcore.xmn1,d-g,three,1.0,1.2,0.1,0.3"])
    with pytest.raises(sm.TableError, match="not a device row"):
        sm.read(tmp_path)


def test_unnamed_device_fails(tmp_path):
    write(tmp_path, extra=["xdut.xref.xnew,d-s,1.0,1.0,1.2,0.1,2.3"])
    with pytest.raises(sm.TableError, match="no role"):
        sm.read(tmp_path)


def test_corners_with_other_devices_fail(tmp_path):
    a = sm.read(write(tmp_path / "a"))
    b = dict(a)
    b.pop(("mbar_core", "MX"))
    with pytest.raises(sm.TableError, match="same devices"):
        sm.tables([("tt", a), ("slow", b)])
