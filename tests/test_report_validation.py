import pytest

from besig import BesigError, report
from conftest import settled_step

CELL = "sg13g2_xor2_1"


def gate(arc, kind, passed=True, **extra):
    row = {"cell": CELL, "arc": arc, "case": arc + "_B0", "edge": "fall", "point": "largest", "kind": kind,
           "table": 0.0101, "simulated": 0.0100, "error_ps": 0.1, "error_pct": 1.0, "allowed_ps": 2.0,
           "governed_by": "2 ps", "pass": passed}
    return row | extra


def arc_range(multiple):
    return {"range": multiple, "state": "read", "reason": None, "at": "fall slew at the largest point",
            "largest_shift_v": 0.01, "percentile": 14.97, "percentile_v": 0.0016, "quantile": 0.99865,
            "inside": True}


def result():
    missing = {"simulated": None, "error_ps": None, "error_pct": None, "allowed_ps": None, "governed_by": None,
               "pass": False, "reason": "no delay or slew in any window"}
    draws = [gate("A_X_B", kind, sample=3, scale=4) for kind in ("delay", "slew")]
    draws += [gate("A_X_nB", "delay", sample=5, scale=1), gate("A_X_nB", "slew", sample=5, scale=1) | missing]
    tails = [gate(arc, kind, run=run, scale=scale, device="XN0", multiple=14.97, draw=11, rank=998650,
                  draws=1000000, tail_ps=9.5 if run == "upper" else 0.2)
             for arc, scale in (("A_X_B", 4), ("A_X_nB", 1)) for run in ("dominant", "upper", "lower")
             for kind in ("delay", "slew")]
    sigmas = [{"arc": "A_X_B", "case": "A_X_B_B0", "edge": "fall", "point": "largest", "scale": 4, "sigma_ps": 12.0,
               "mean_shift_ps": 9.0, "floor": False},
              {"arc": "A_X_nB", "case": "A_X_nB_B0", "edge": "fall", "point": "largest", "scale": 1,
               "sigma_ps": 3.0, "mean_shift_ps": 2.0, "floor": True}]
    sweep = {"arc": "A_X_B", "edge": "fall", "dominant": "XN0", "k": 1.2,
             "ranges": {sign: {"range": 0.03, "state": "read"} for sign in ("positive", "negative")},
             "sweeps": {sign: {"shifts_v": [0.01, 0.02], "simulated": [0.01, 0.02], "linear": [0.01, 0.021],
                               "equation_3": None} for sign in ("positive", "negative")}}
    cell = {"medians_v": [1e-4, 2e-4], "sweep": sweep,
            "arc_ranges": {"A_X_B": arc_range(120.0), "A_X_nB": arc_range(30.0)},
            "draw": {"largest_draw": 24.73, "samples": 200, "seed": 4242},
            "scales": {"A_X_B": {"scale": 4, "floor": None}, "A_X_nB": {"scale": 1, "floor": None}},
            "draws": draws, "tails": tails, "sigmas": sigmas,
            "steps": {"A_X_B": settled_step(50), "A_X_nB": settled_step()}, "step_runs": 120}
    return {"corner": "nom", "commit": "abc1234", "fits": {}, "study_reason": "no device range", "study": [],
            "cells": {CELL: cell}}


def table(text, title):
    block = text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]
    return [[c.strip() for c in line.strip("|").split("|")] for line in block.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner")]


def test_arcs_at_their_own_scales():
    text = report.render_linearity([result()])
    assert [row[2] + " " + row[7] for row in table(text, "Validation scale")] == ["A_X_B 4", "A_X_nB 1"]
    gate_rows = {row[2]: row for row in table(text, "Draw gate")}
    assert gate_rows["A_X_B"][3] == "4" and gate_rows["A_X_B"][-1] == "written"
    assert gate_rows["A_X_nB"][5] == "1" and gate_rows["A_X_nB"][7] == "draw 5, slew, fall at largest: no result"
    assert gate_rows["A_X_nB"][-1] == "left out"
    assert [row[-1] for row in table(text, "Tail runs")] == ["written", "left out"]
    assert table(text, "Floor points") == [["nom", CELL, "A_X_nB_B0", "fall", "1", "3.00"]]


@pytest.mark.parametrize("step, result_text", [
    (settled_step(50, passed=False), "settled; coefficients not resolved, arc left out"),
    (settled_step(settled=False), "miss, the step study does not settle in round 1 at scale 1")])
def test_step_study_miss_leaves_the_arc_out_in_every_table(step, result_text):
    found = result()
    found["cells"][CELL]["steps"]["A_X_B"] = step
    text = report.render_linearity([found])
    assert {row[2]: row[-1] for row in table(text, "Step study")}["A_X_B"] == result_text
    assert {row[2]: row[-1] for row in table(text, "Draw gate")}["A_X_B"] == "left out"
    assert {row[2]: row[-1] for row in table(text, "Tail runs")}["A_X_B"] == "left out"


def test_plots_leave_out_rows_without_a_result(tmp_path):
    assert len(report.plot_linearity([result()], tmp_path)) == 4


def test_validation_without_tail_runs_fails():
    found = result()
    del found["cells"][CELL]["tails"]
    with pytest.raises(BesigError, match=f"{CELL} has no tails"):
        report.render_linearity([found])


def sigma_row(arc, scale, passed):
    analytic = {figure: {"error_pct": 0.5, "pass": True, "standard_error_pct": 0.3, "quadrature_error_pct": 1e-13,
                         "quadrature_pass": True} for figure in ("mean_shift", "sigma", "skewness")}
    return {"cell": CELL, "arc": arc, "case": arc + "_B0", "timing_type": "combinational", "table_name": "cell_fall",
            "point": "largest", "scale": scale, "table": 0.0021, "simulated": 0.002, "error_ps": 0.1,
            "allowed_ps": 1.0 if passed else 0.05, "governed_by": "1 ps", "pass": passed,
            "bootstrap": {"sigma_pct": 10.0, "difference_pct": 0.5}, "linear": [0.001, None], "direct": [0.001, 0.002],
            "analytic": analytic | {"limit_pct": 1.0, "draws": 1000}}


def test_monte_carlo_by_arc(tmp_path):
    found = {"corner": "nom", "points": ["largest"], "arcs": {CELL: ["A_X_B", "A_X_nB"]},
             "settings": {"limit_pct": 10.0, "limit_ps": 1.0, "analytic_limit_pct": 1.0},
             "cells": {CELL: {"scales": {"A_X_B": 4, "A_X_nB": 1}, "caps": {"A_X_B": 50, "A_X_nB": 25},
                              "samples": 200, "seed": 4242,
                              "rows": [sigma_row("A_X_B", 4, True), sigma_row("A_X_nB", 1, False)]}}}
    text = report.render_montecarlo([found], {})
    assert table(text, "Selection")[0][3] == "A_X_B 4 at the slew over 50, A_X_nB 1 at the slew over 25"
    assert [row[3] + " " + row[-1] for row in table(text, "Sigma against direct runs")] == ["4 within", "1 past"]
    assert len(report.plot_montecarlo([found], tmp_path)) == 1
