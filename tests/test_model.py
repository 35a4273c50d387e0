"""Short tests of the real-number model's measuring code: the EKV fit (mbar/model_fit.py),
the gates' Fourier gain, the out-of-reach rule of the pce search, the probed hierarchy of
bench model and the parameter file that it runs as shipped, the model's ripple at the
least load capacitance, and the self-checking bench's wrapper (benches/model_tb.py), with
one run of the bench under a planted wrong expectation."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench_model
from benches import model_tb, rf
from mbar import measure, model_fit
from mbar.model_fit import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UT = model_fit.thermal_voltage(27.0)
P = 1 / 13.56e6


# --- the EKV equation and its fit -----------------------------------------------------------

def test_thermal_voltage_known_answer():
    assert model_fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    with pytest.raises(FitError):
        model_fit.thermal_voltage(-300.0)


def test_ekv_strong_inversion_is_a_resistor_of_one_over_beta_vov():
    # vov 0.4 V, beta 0.5 A/V^2: R_on = 5 ohm, so 10 mV carries 2 mA, less the square
    # law's n beta Vd^2 / 2 (32.5 uA); the current reverses with the drain's sign (less
    # the same term, which then adds)
    i = model_fit.ekv(0.7, 0.01, 0.0, UT, 0.3, 1.3, 0.5)
    assert i == pytest.approx(0.002 - 1.3 * 0.5 * 1e-4 / 2, rel=3e-3)
    j = model_fit.ekv(0.7, -0.01, 0.0, UT, 0.3, 1.3, 0.5)
    assert j == pytest.approx(-(0.002 + 1.3 * 0.5 * 1e-4 / 2), rel=3e-3)


def test_ekv_subthreshold_slope_is_n_ut_per_e_fold():
    i1 = model_fit.ekv(0.2, 1.0, 0.0, UT, 0.6, 1.3, 0.5)
    i2 = model_fit.ekv(0.2 + 1.3 * UT, 1.0, 0.0, UT, 0.6, 1.3, 0.5)
    assert i2 / i1 == pytest.approx(np.e, rel=0.01)


def sweep(vt0, n, beta, sigma=0.0):
    vg = np.tile(np.linspace(0.3, 0.9, 61), 4)
    va = np.repeat([-0.1, 0.05, 0.3, 1.5], 61)
    return vg, va, np.zeros_like(va), model_fit.ekv(vg, va, 0.0 * va, UT, vt0, n, beta, sigma)


def test_fit_recovers_its_parameters():
    got = model_fit.fit_ekv(*sweep(0.62, 1.27, 0.6), UT)
    assert got["vt0"] == pytest.approx(0.62, abs=1e-4)
    assert got["n"] == pytest.approx(1.27, rel=1e-3)
    assert got["beta"] == pytest.approx(0.6, rel=1e-3)
    assert got["rms"] < 1e-4


def test_fit_recovers_sigma_with_beta_held():
    vg, va, vb, cur = sweep(0.65, 1.35, 0.2, sigma=0.015)
    keep = vg < 0.5
    got = model_fit.fit_ekv(vg[keep], va[keep], vb[keep], cur[keep], UT, fit_sigma=True,
                            i_min=1e-15, beta=0.2)
    assert got["vt0"] == pytest.approx(0.65, abs=1e-3)
    assert got["sigma"] == pytest.approx(0.015, rel=0.02)
    assert got["beta"] == 0.2


def test_fit_of_a_doubled_current_doubles_beta():
    vg, va, vb, cur = sweep(0.62, 1.27, 0.6)
    got = model_fit.fit_ekv(vg, va, vb, 2 * cur, UT)
    assert got["beta"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("bad", ["sign", "nan", "few", "ragged", "noise"])
def test_fit_refuses_bad_data(bad):
    vg, va, vb, cur = sweep(0.62, 1.27, 0.6)
    if bad == "sign":
        cur = -cur
    elif bad == "nan":
        cur[5] = np.nan
    elif bad == "few":
        vg, va, vb, cur = vg[:5], va[:5], vb[:5], cur[:5]
    elif bad == "ragged":
        vg = vg[:-1]
    elif bad == "noise":
        cur = np.abs(cur) * np.exp(np.random.default_rng(1).normal(0, 1.5, cur.size)) \
            * np.sign(va)
    with pytest.raises(FitError):
        model_fit.fit_ekv(vg, va, vb, cur, UT)


def test_fourier_gain_known_answer_and_sign():
    t = np.linspace(0, 20 * P, 8000, endpoint=False)
    s = np.sin(2 * np.pi * t / P)
    assert model_fit.fourier_gain(t, 0.11 + 0.6 * s, 0.0, P, 1.33) == pytest.approx(
        (0.6 / 1.33, 0.11), rel=1e-6)
    k, _ = model_fit.fourier_gain(t, 0.11 - 0.6 * s, 0.0, P, 1.33)
    assert k == pytest.approx(-0.6 / 1.33, rel=1e-6)
    with pytest.raises(FitError):
        model_fit.fourier_gain(t, s, 0.0, P, 0.0)


# --- out of reach --------------------------------------------------------------------------

def wave(level, rise):
    t = np.linspace(0, 40 * P, 40 * 200)
    return t, level + rise * t / t[-1]


def test_out_of_reach_known_answers():
    assert measure.out_of_reach(*wave(0.6, 0.0), P, 1.2) == (True, pytest.approx(0.6))
    assert measure.out_of_reach(*wave(0.6, -0.01), P, 1.2)[0]       # falling
    assert not measure.out_of_reach(*wave(0.6, 0.01), P, 1.2)[0]     # still rising
    assert not measure.out_of_reach(*wave(1.25, 0.0), P, 1.2)[0]     # above the target
    with pytest.raises(measure.MeasureError):
        measure.out_of_reach(*wave(0.6, 0.0), 30 * P, 1.2)           # too few cycles


# --- the probed hierarchy is mbar's ------------------------------------------------------------

def instances(path, subckt):
    """[(cell, [nets])] of subckt's X lines, nets joined across its zero-volt sources."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {subckt} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subckt {subckt} in {path}"
    lines = [line.split() for line in body.group(2).splitlines()
             if line.strip() and not line.startswith("*")]
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net
    for f in lines:
        if f[0].upper().startswith("V"):
            assert f[3] == "0" and len(f) == 4, f"{f[0]} is not a zero-volt ammeter"
            alias[find(f[2])] = find(f[1])
    return sorted((f[-1], [find(n) for n in f[1:-1]]) for f in lines
                  if f[0].upper().startswith("X"))


def test_probed_hierarchy_is_mbar():
    assert instances(ROOT / "benches/mbar_probed.sp", "mbar_probed") == \
        instances(ROOT / "spice/mbar.spice", "mbar")


# --- the shipped parameter files ---------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_shipped_parameters_are_the_corners_file(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert bench_model.shipped() == ROOT / "model" / "params" / f"{corner}.txt"


def test_shipped_parameters_missing_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_nofile")
    with pytest.raises(bench_model.BenchFailed):
        bench_model.shipped()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(rf.RunFailed):
        bench_model.shipped()


# --- the model's ripple at the least load capacitance ------------------------------------------

def test_ripple_settles_at_the_least_load_capacitance(tmp_path):
    """slow, 2.4 V into 500 ohm || 100 pF: the hardest point found for the ripple's fixed
    point."""
    got = bench_model.run_model(ROOT / "model/params/slow.txt", tmp_path, "+va=2.4",
                                "+rload=500", "+cload=100e-12")
    assert "did not settle" not in (tmp_path / "model.log").read_text()
    assert got["vout_v"] == pytest.approx(1.24, abs=0.01)
    assert got["pout_uw"] == pytest.approx(got["vout_v"] ** 2 / 500.0 * 1e6, rel=1e-4)


# --- the self-checking bench's wrapper -----------------------------------------------------------

GOOD = (ROOT / "model/params/tt.txt").read_text()


def test_bad_files_each_hold_one_fault():
    bad = model_tb.bad_files(GOOD)
    assert set(bad) == {"bad_unknown.txt", "bad_twice.txt", "bad_missing.txt",
                        "bad_garbled.txt", "bad_unphysical.txt"}
    good_lines = GOOD.splitlines()
    assert bad["bad_unknown.txt"].splitlines()[:-1] == good_lines
    assert len(bad["bad_missing.txt"].splitlines()) == len(good_lines) - 1
    assert "sw_n 0.5" in bad["bad_unphysical.txt"]
    with pytest.raises(model_tb.TbFailed):
        model_tb.bad_files("# only a comment\nsw_n 1.3\n")


@pytest.mark.parametrize("out", [
    "checks = 3\nfailures = 0\n",                                   # no end
    "checks = 3\nmbar_tb: done\n",                                   # no failures line
    "checks = 3\nfailures = 0\nfailures = 0\nmbar_tb: done\n",       # two
    "FAIL: x\nchecks = 3\nfailures = 0\nmbar_tb: done\n",            # FAIL not counted
    "checks = 0\nfailures = 0\nmbar_tb: done\n",                     # no check made
    "checks = three\nfailures = 0\nmbar_tb: done\n",                 # garbled
])
def test_parse_refuses_output_that_is_not_whole(out):
    with pytest.raises(model_tb.TbFailed):
        model_tb.parse(out)


def test_parse_known_answer():
    assert model_tb.parse("FAIL: a\nFAIL: b\nchecks = 9\nfailures = 2\nmbar_tb: done\n") \
        == (9, 2)


def test_planted_wrong_expectation_is_counted(tmp_path):
    """A copy of the bench that expects power-good high at 1.0 V must count a failure
    (tests/cases/model_tb_wrong_expectation.patch, a deliberate test bug)."""
    root = tmp_path / "copy"
    for rel in ("model/mbar.sv", "model/mbar_tb.sv", "model/params/tt.txt"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / "model_tb_wrong_expectation.patch")],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    checks, failures = model_tb.run_tb(root, tmp_path / "run")
    assert failures >= 1 and checks > 100
    log = (tmp_path / "run" / "mbar_tb.log").read_text()
    assert "FAIL: power-good is high at 1.0 V" in log
