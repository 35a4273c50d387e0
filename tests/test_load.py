"""The RF benches' load from one place: benches/rf.py reads rload and cload from
benches/common.sp, and the deck, the measurement and the model all take that one line.
No ngspice: a run is replaced by a synthetic rectifier's waveforms."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import curves, model, pce, rf
from test_measure import VOUT, expected, rectifier_waves

LINE = ".param rload=1k cload=400p\n"


def common(tmp_path, text):
    path = tmp_path / "common.sp"
    path.write_text("* a bench's shared lines\n.param vrefc=0.93 vrefp=0.875\n" + text)
    return path


# --- the reader -------------------------------------------------------------------------

def test_the_project_load():
    assert rf.load() == pytest.approx((1e3, 400e-12), rel=1e-12)


@pytest.mark.parametrize("r, c, ohm, farad", [
    ("1k", "400p", 1e3, 400e-12), ("500", "200p", 500.0, 200e-12),
    ("0.5k", "0.4n", 500.0, 400e-12), ("2.2meg", "1u", 2.2e6, 1e-6),
    ("1e3", "4e-10", 1e3, 400e-12), ("1K", "400P", 1e3, 400e-12),
    ("1M", "10f", 1e-3, 10e-15), ("1mil", "1", 25.4e-6, 1.0)])
def test_values_with_suffixes(tmp_path, r, c, ohm, farad):
    path = common(tmp_path, f".param rload={r} cload={c}\n")
    assert rf.load(path) == pytest.approx((ohm, farad), rel=1e-12)


@pytest.mark.parametrize("text", [
    ".PARAM RLOAD = 500 CLOAD = 200p\n",
    ".param rload=500\n.param cload=200p\n",
    ".param trim1=1 rload=500 trim0=0\n+ cload=200p\n",
    ".param rload=500 cload=200p $ the PMU's load\n",
    ".param rload=500 cload=200p ; the PMU's load\n",
    "* .param rload=1k cload=400p\n.param rload=500 cload=200p\n",
    ".param rdouble={2*rload}\n.param rload=500 cload=200p\n"])
def test_forms_of_the_line(tmp_path, text):
    assert rf.load(common(tmp_path, text)) == pytest.approx((500.0, 200e-12), rel=1e-12)


@pytest.mark.parametrize("text, why", [
    ("", "rload 0 times"),
    (".param rload=1k\n", "cload 0 times"),
    ("* .param rload=1k cload=400p\n", "rload 0 times"),
    ("RLOAD VOUT 0 1k\nCLOAD VOUT 0 400p\n", "rload 0 times")])
def test_missing_fails(tmp_path, text, why):
    with pytest.raises(rf.RunFailed, match=why):
        rf.load(common(tmp_path, text))


@pytest.mark.parametrize("text", [
    LINE + LINE,
    LINE + ".param rload=500\n",
    ".param rload=1k rload=500 cload=400p\n",
    LINE + ".param RLOAD=1k\n"])
def test_repeated_fails(tmp_path, text):
    with pytest.raises(rf.RunFailed, match="times"):
        rf.load(common(tmp_path, text))


@pytest.mark.parametrize("value", ["1kohm", "{1k}", "", "abc", "1kk", "-1k", "0", "1k,",
                                   "nan", "inf", "1e999"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(rf.RunFailed, match="rload"):
        rf.load(common(tmp_path, f".param rload={value} cload=400p\n"))


@pytest.mark.parametrize("text", [".param rload 1k cload=400p\n",
                                  ".param rload=1k cload\n",
                                  ".param rload=1k cload=400p=1\n",
                                  ".param rload={ 2 * 500 } cload=400p\n"])
def test_garbled_line_fails(tmp_path, text):
    with pytest.raises(rf.RunFailed, match="name=value"):
        rf.load(common(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rf.RunFailed, match="cannot read"):
        rf.load(tmp_path / "none.sp")


# --- pce, curves and model at a second load -----------------------------------------------

@pytest.fixture
def second_load(tmp_path, monkeypatch):
    """benches/common.sp copied with its load set to 500 ohm || 200 pF, made the benches'
    COMMON, and the runs' environment."""
    text = rf.COMMON.read_text()
    assert text.count(LINE) == 1
    path = tmp_path / "common.sp"
    path.write_text(text.replace(LINE, ".param rload=500 cload=200p\n"))
    monkeypatch.setattr(rf, "COMMON", path)
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"),
                        ("SIGNOFF_DIR", str(tmp_path / "runs"))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TRIM1", raising=False)
    monkeypatch.delenv("SIGNOFF_TRIM0", raising=False)
    return path


def fake_run(decks, r_load):
    """An rf.run that keeps the deck and writes, as ngspice would, the waveforms of the
    synthetic rectifier into r_load over pce.STOP, GB steady."""
    w = rectifier_waves(cycles=round(pce.STOP / rf.PERIOD), r_load=r_load)
    columns = {"v(la)": w["v_la"], "v(lb)": w["v_lb"], "v(vout)": w["v_out"],
               "i(vla)": w["i_la"], "i(vlb)": w["i_lb"], "v(xdut.g1)": w["v_la"] / 2,
               pce.GB: np.full_like(w["t"], 0.11)}
    table = np.column_stack([x for name in pce.SAVES for x in (w["t"], columns[name])])

    def run(text, name, folder=None):
        folder = Path(rf.env("SIGNOFF_DIR")) / name
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(text)
        np.savetxt(folder / "wave.txt", table, fmt="%.12e")
        (folder / "ngspice.log").write_text("Total analysis time (seconds) = 1.5\n")
        return folder
    return run


def test_pce_deck_and_measurement_take_one_load(second_load, monkeypatch):
    decks = []
    monkeypatch.setattr(rf, "run", fake_run(decks, 500.0))
    got, _ = pce.one(1.5, 0)
    want = expected(500.0)
    assert got["pce_pct"] == pytest.approx(want["pce_pct"], rel=1e-3)
    assert got["pout_w"] == pytest.approx(VOUT ** 2 / 500.0, rel=1e-9)
    lines = decks[0].splitlines()
    assert lines.count(f'.include "{second_load}"') == 1
    assert "RLOAD VOUT 0 {rload}" in lines and "CLOAD VOUT 0 {cload}" in lines
    assert not any(re.match(r"\.param\s.*\b[rc]load\b", ln, re.I) for ln in lines)


def test_pce_at_1_kohm_would_read_half(second_load, monkeypatch):
    """The waveform of a 500 ohm run measured at 1 kohm, as the bench once did."""
    monkeypatch.setattr(rf, "run", fake_run([], 500.0))
    monkeypatch.setattr(rf, "load", lambda path=None: (1e3, 400e-12))
    got, _ = pce.one(1.5, 0)
    assert got["pce_pct"] == pytest.approx(expected(500.0)["pce_pct"] / 2, rel=1e-3)


def test_curves_take_the_same_load(second_load, monkeypatch):
    monkeypatch.setattr(rf, "run", fake_run([], 500.0))
    row = curves.point(1.5, 0)
    assert row["pce_pct"] == pytest.approx(expected(500.0)["pce_pct"], rel=1e-3)
    assert row["pout_mw"] == pytest.approx(VOUT ** 2 / 500.0 * 1e3, rel=1e-9)


def test_model_command_line_takes_the_load(second_load):
    args = model.model_args()
    values = dict(a[1:].split("=") for a in args)
    assert float(values["rload"]) == 500.0
    assert float(values["cload"]) == pytest.approx(200e-12, rel=1e-9)
    assert float(values["vout"]) == pce.TARGET
    assert float(values["va_max"]) == pce.TOP


def test_model_delivers_into_that_load(second_load, tmp_path):
    """The model in Icarus at model_args(): P_out is VOUT squared over 500 ohm."""
    got = model.run_model(model.ROOT / "model/params/tt.txt", tmp_path / "icarus",
                          *model.model_args())
    assert got["vout_v"] == pytest.approx(pce.TARGET, abs=1e-3)
    assert got["pout_uw"] == pytest.approx(got["vout_v"] ** 2 / 500.0 * 1e6, rel=1e-4)
