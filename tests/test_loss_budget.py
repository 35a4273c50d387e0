"""Short tests of tools/loss_budget.py: a known answer, and logs that must fail."""

import pytest

from tools import loss_budget as lb

GOOD = {
    "tr_pin_uw": 1000.0, "tr_pout_uw": 900.0, "pce_tr_pct": 90.0, "pce_model_pct": 91.0,
    "tr_cond_uw": 60.0, "tr_rev_uw": 10.0, "tr_gate_uw": 5.0, "tr_reference_uw": 1.0,
    "tr_gate_bias_uw": 2.0, "tr_clamp_uw": 3.0, "tr_pgood_uw": 1.0, "tr_dividers_uw": 2.0, "tr_ovp_uw": 1.0,
    "tr_coil_shunt_uw": 8.0, "tr_fast_shunt_uw": 0.0, "tr_vout_shunt_uw": 2.0, "tr_other_uw": 5.0,
    "model_cond_uw": 55.0, "model_rev_uw": 9.0, "model_gate_uw": 5.0,
    "model_quiescent_uw": 10.0, "model_coil_shunt_uw": 7.0, "model_clamp_uw": 0.0,
}


def write(folder, figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "run 0: va 1.6 V\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_known_answer(tmp_path):
    write(tmp_path / "tt", GOOD)
    lines = lb.table({"tt": lb.figures(tmp_path / "tt")})
    row = {line.split("|")[1].strip(): line for line in lines}
    assert "60.0 (6.00)" in row["switch conduction (drain below VSS)"]
    assert "| 55.0 |" in row["switch conduction (drain below VSS)"]
    assert "10.0 (1.00)" in row["*quiescent, all of the above*"]
    assert "**90.00 %** | 91.00 %" in row["**PCE**"]


@pytest.mark.parametrize("change", ["missing", "not_adding_up", "twice"])
def test_bad_logs_fail(tmp_path, change):
    figures = dict(GOOD)
    if change == "missing":
        del figures["tr_rev_uw"]
    elif change == "not_adding_up":
        figures["tr_other_uw"] = 6.0
    write(tmp_path / "tt", figures)
    if change == "twice":
        with (tmp_path / "tt" / "command.log").open("a") as f:
            f.write("tr_cond_uw = 61.0\n")
    with pytest.raises(lb.BudgetError):
        lb.table({"tt": lb.figures(tmp_path / "tt")})


def test_no_log_fails(tmp_path):
    with pytest.raises(lb.BudgetError):
        lb.figures(tmp_path / "none")
