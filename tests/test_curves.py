"""The trim code that the RF benches read (benches/rf.py, trim_code) and bench curves'
own code (benches/curves.py): its figure names, its CSV and what it does with a failed
point. No ngspice: a point's run is replaced by known figures."""

import csv

import pytest

from benches import curves, rf
from mbar.measure import MeasureError


# --- trim code --------------------------------------------------------------------------

def test_default_code_without_parameters(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIM1", raising=False)
    monkeypatch.delenv("SIGNOFF_TRIM0", raising=False)
    assert rf.trim_code() == "10"


@pytest.mark.parametrize("t1, t0, code", [("0", "1", "01"), ("1", "0", "10"),
                                          ("0", "0", "00"), ("1", "1", "11"),
                                          ("1.0", "0", "10")])
def test_code_from_the_corner(monkeypatch, t1, t0, code):
    monkeypatch.setenv("SIGNOFF_TRIM1", t1)
    monkeypatch.setenv("SIGNOFF_TRIM0", t0)
    assert rf.trim_code() == code


@pytest.mark.parametrize("t1, t0", [("1", None), (None, "0"), ("2", "0"), ("1", "x"),
                                    ("1", ""), ("nan", "0"), ("-1", "0")])
def test_half_or_garbled_code_fails(monkeypatch, t1, t0):
    for name, value in (("SIGNOFF_TRIM1", t1), ("SIGNOFF_TRIM0", t0)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(rf.RunFailed):
        rf.trim_code()


def test_the_deck_sets_the_code_after_common_sp(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "c.spice")
    monkeypatch.setenv("SIGNOFF_TRIM1", "0")
    monkeypatch.setenv("SIGNOFF_TRIM0", "1")
    lines = rf.deck(1.5, 25e-6, ["v(vout)"]).splitlines()
    common = next(i for i, ln in enumerate(lines) if ln.endswith('benches/common.sp"'))
    assert lines[common + 1] == ".param trim1=0 trim0=1"
    assert sum(ln.startswith(".param trim1") for ln in lines) == 1


# --- bench curves -----------------------------------------------------------------------

@pytest.mark.parametrize("va, name", [(1.0, "a10"), (1.2, "a12"), (1.8, "a18"), (2.4, "a24"),
                                      (1.4000000000000001, "a14")])
def test_tag(va, name):
    assert curves.tag(va) == name


@pytest.mark.parametrize("va", [1.25, 0.0, -1.8, float("nan"), float("inf")])
def test_tag_refuses_other_amplitudes(va):
    with pytest.raises(ValueError):
        curves.tag(va)


def known_row(va):
    """Figures that differ from point to point and from column to column."""
    return {"va_open_v": va, "va_v": 0.9 * va, "vout_v": 0.8 * va, "ripple_v": 0.01 * va,
            "pin_mw": 2.0 * va, "pout_mw": 1.5 * va, "pce_pct": 75.0, "vce_pct": 88.9,
            "v_gb_v": 0.1 + va / 100, "cpu_s": 30.0 + va}


def test_figures_of_a_point():
    lines = curves.figures(known_row(1.8))
    assert "pce_a18_pct = 75.0000" in lines
    assert "vce_a18_pct = 88.9000" in lines
    assert "vout_a18_v = 1.4400" in lines
    assert "pin_a18_mw = 3.6000" in lines
    assert "pout_a18_mw = 2.7000" in lines
    assert len(lines) == len(curves.CSV_COLUMNS) - 1


def test_write_csv_refuses_a_row_without_a_column(tmp_path):
    row = known_row(1.2)
    del row["v_gb_v"]
    with pytest.raises(ValueError):
        curves.write_csv(tmp_path / "curves.csv", [row])


def run_main(monkeypatch, tmp_path, bad):
    """curves.main with each point's run replaced: known figures, or MeasureError at the
    amplitudes in `bad`."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TRIM1", raising=False)
    monkeypatch.delenv("SIGNOFF_TRIM0", raising=False)

    def point(va, n):
        assert curves.AMPLITUDES[n] == va
        if va in bad:
            raise MeasureError("settled: VOUT drifted +2.000 mV over the last 20 cycles")
        return known_row(va)
    monkeypatch.setattr(curves, "point", point)
    curves.main()


def read_csv(tmp_path):
    with open(tmp_path / "curves.csv", newline="") as f:
        return list(csv.DictReader(f))


def test_every_point_kept(monkeypatch, tmp_path, capsys):
    run_main(monkeypatch, tmp_path, bad=())
    rows = read_csv(tmp_path)
    assert [float(r["va_open_v"]) for r in rows] == list(curves.AMPLITUDES)
    assert tuple(rows[0]) == curves.CSV_COLUMNS
    assert float(rows[4]["vout_v"]) == pytest.approx(1.44)
    out = capsys.readouterr().out
    assert "pce_a24_pct = 75.0000" in out
    assert "points_failed = 0" in out


def test_a_failed_point_is_listed_and_fails_the_bench(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        run_main(monkeypatch, tmp_path, bad=(1.0, 2.2))
    assert stop.value.code == 1
    rows = read_csv(tmp_path)
    assert len(rows) == len(curves.AMPLITUDES)
    failed = [r for r in rows if r["pce_pct"] == "failed"]
    assert [float(r["va_open_v"]) for r in failed] == [1.0, 2.2]
    assert all(v == "failed" for r in failed for k, v in r.items() if k != "va_open_v")
    seen = capsys.readouterr()
    assert "pce_a10_pct" not in seen.out and "pce_a22_pct" not in seen.out
    assert "pce_a12_pct = 75.0000" in seen.out and "pce_a24_pct = 75.0000" in seen.out
    assert "points_failed = 2" in seen.out
    assert "1.0 V failed" in seen.err and "2.2 V failed" in seen.err
