import json
from types import SimpleNamespace

import pytest

from besig import BesigError, ledger, report

CELL = "sg13g2_inv_1"
INDEX_1, INDEX_2 = [0.1, 0.2], [0.01, 0.02]
DISTRIBUTION = {"mu": -0.15, "s": 0.902, "unit_mv": 1.0, "width_um": 0.14, "length_um": 0.065}


def write_build(tmp_path, g):
    build = tmp_path / "build"
    char = {"cell": CELL, "index_1": INDEX_1, "index_2": INDEX_2,
            "refinement": {"rounds": [{"misses": 0, "worst": None}]}, "ngspice": {"runs": 40}}
    grid = [[g, g], [g, g]]
    sens = {"index_1": INDEX_1, "index_2": INDEX_2, "reference": [0.2, 0.02],
            "transistors": [{"name": "XN0"}, {"name": "XP0"}],
            "arcs": [{"name": "A_Y", "states": [{"state": {}, "edges": {"fall": {"delay_g": grid}}}]}],
            "refinement": {"rounds": [{"misses": 0, "worst": None}], "slew_worst": None},
            "step_check": {"delay_g": {"error_pct": 0.4}, "slew_g": {"error_pct": 1.6}}, "ngspice": {"runs": 60}}
    var = {"distribution": DISTRIBUTION, "tails": [
        {"arc": "A_Y", "state": {}, "table": "cell_fall", "delay": 0.2, "mean_shift": 1e-4, "sigma": 2e-4,
         "skewness": 4.77, "tail": 9e-4}]}
    for step, data in (("char", char), ("sens", sens), ("var", var)):
        (build / step / "nom").mkdir(parents=True)
        (build / step / "nom" / f"{CELL}.json").write_text(json.dumps(data))
        (build / step / "nom" / f"{CELL}.run.json").write_text(json.dumps({"commit": "abc1234", "workers": 2,
                                                                            "wall_s": 1.0}))
    return SimpleNamespace(build=build, root=tmp_path)


@pytest.mark.parametrize("g, dominant, k", [([0.3, -0.5], "XP0", -2.5), ([-0.5, 0.3], "XN0", -2.5),
                                            ([0.4, 0.1], "XN0", 2.0)])
def test_dominant_transistor_and_k(tmp_path, g, dominant, k):
    text = report.render(write_build(tmp_path, g), [(CELL, "nom")])
    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | nom | A_Y"))
    cells = [c.strip() for c in row.split("|")[1:-1]]
    assert cells[6] == dominant
    assert float(cells[7]) == pytest.approx(k)
    assert cells[5] == "200.0" and cells[11] == "0.9000"
    assert "commit abc1234" in text and "65 nm process, not on this kit" in text
    assert f"| {CELL} | nom | 2 × 2 | none | 2 × 2 | none interpolated | none interpolated | 0.40% (1.60%) | 100 |" in text


def test_missing_variation_fails(tmp_path):
    config = write_build(tmp_path, [0.3, 0.1])
    (config.build / "var" / "nom" / f"{CELL}.json").unlink()
    with pytest.raises(BesigError, match="run `besig sigma` first"):
        report.render(config, [(CELL, "nom")])


TARGET = {"rounds": [{"output_slew": 3.762, "cell": "sg13g2_nor3_1", "case": "C_Y_A0_B0"}],
          "extension": [3.763], "kit_last_slew": 2.5074}
RUNS = [{"step": "all", "finished": "2026-01-01 00:00 UTC", "commit": "abc1234", "cores": 8, "workers": 7,
         "wall_s": 100, "runs": 100, "pairs": [[CELL, "nom"]]}]


def library_build(tmp_path, char_change=None, left_out=None, runs=RUNS):
    setup = write_build(tmp_path, 0.01)
    setup.library_pairs, setup.path = [(CELL, "nom"), ("sg13g2_mux2_1", "v0p6")], "config/besig.toml"
    path = setup.build / "char" / "nom" / f"{CELL}.json"
    char = json.loads(path.read_text())
    path.with_suffix(".run.json").write_text(json.dumps({"commit": "abc1234", "workers": 7, "wall_s": 12.0}))
    sens_path = setup.build / "sens" / "nom" / f"{CELL}.json"
    sens_path.write_text(json.dumps(json.loads(sens_path.read_text()) | {"ngspice": {"runs": 60}}))
    sens_path.with_suffix(".run.json").write_text(json.dumps({"commit": "abc1234", "workers": 7, "wall_s": 3.4}))
    path.write_text(json.dumps(char | (char_change or {})))
    (setup.build / "lib" / "nom").mkdir(parents=True)
    if left_out is None or not left_out["reasons"]:
        (setup.build / "lib" / "nom" / f"{CELL}.lib").write_text("library")
    if left_out is not None:
        (setup.build / "lib" / "nom" / f"{CELL}.left_out.json").write_text(json.dumps(left_out))
    (setup.build / "runs.jsonl").write_text("".join(json.dumps(run) + "\n" for run in runs))
    return setup


def published(tmp_path, char_change=None, left_out=None):
    """The library report of one pair built under tmp_path, through the ledger."""
    setup = library_build(tmp_path, char_change, left_out)
    entries = ledger.from_build(setup, [(CELL, "nom")])
    return report.render_library(setup, ledger.numbered(setup, entries), [("nom", TARGET)])


def test_library_report_lists_unfinished_and_left_out(tmp_path):
    text = published(tmp_path, left_out={"reasons": ["step check: A_Y fall differs by 3.10%"]})
    assert f"| {CELL} | nom | left out | 2 × 2 | 2 × 2 | 100 | 15 | abc1234 | 1 |" in text
    assert f"- {CELL} at nom: step check: A_Y fall differs by 3.10%" in text
    assert "## Not built yet" in text and "- sg13g2_mux2_1 at v0p6" in text
    assert "| sg13g2_mux2_1 | v0p6 | not built yet | | | | | | |" in text
    assert "| nom | 3.762 | sg13g2_nor3_1 C_Y_A0_B0 | 3.763 |" in text
    assert "| 1 | besig all | 2026-01-01 00:00 UTC | abc1234 | 8 | 7 | 100 | 100 | build/runs.jsonl |" in text


def test_library_report_needs_a_run(tmp_path):
    setup = library_build(tmp_path, runs=[RUNS[0] | {"pairs": [["sg13g2_nand2_1", "nom"]]}])
    with pytest.raises(BesigError, match=f"names no finished `besig all` that ran ngspice on {CELL} at nom"):
        ledger.from_build(setup, [(CELL, "nom")])


DISABLE_ROWS = [
    {"arc": "TE_B_Z_disable", "case": "TE_B_Z_disable_A0", "output_edge": "rise", "slew": 0.174,
     "resistance": 42100.0, "capacitance": 0.00505, "times": [0.0901, 0.0982, 0.1145], "slope": 1.93e-7,
     "expected_slope": 5.26e-7, "line_error_pct": 2.04, "line_limit_pct": 10.0, "slope_error_pct": 63.3,
     "slope_limit_pct": 10.0, "resolved": False, "intercept": 0.0820, "first": 0.0820, "second": 0.1055,
     "error_pct": 22.3, "limit_pct": 30.0, "pass": False, "driven_current": 2.5e-5, "hold_current": 2.6e-5},
    {"arc": "TE_B_Z_disable", "case": "TE_B_Z_disable_A1", "output_edge": "fall", "slew": 0.174,
     "resistance": 8950.0, "capacitance": 0.00499, "times": [0.0312, 0.0359, 0.0451], "slope": 5.18e-7,
     "expected_slope": 5.20e-7, "line_error_pct": 0.61, "line_limit_pct": 10.0, "slope_error_pct": 0.4,
     "slope_limit_pct": 10.0, "resolved": True, "intercept": 0.0266, "first": 0.0266, "second": 0.0285,
     "error_pct": 6.7, "limit_pct": 30.0, "pass": True, "driven_current": 1.1e-4, "hold_current": 1.2e-4}]


def three_state(rows):
    return {"pins": {"Z": {"three_state": "TE_B", "rise_capacitance": 0.00505, "fall_capacitance": 0.00499}},
            "three_state_checks": {"capacitance": {"worst": {"error_pct": 0.91}, "limit_pct": 5.0, "pass": True},
                                   "disable": {"rows": rows, "limit_pct": 30.0, "pass": False}}}


def test_library_report_lists_three_state_checks_and_left_out_arcs(tmp_path):
    text = published(tmp_path, three_state(DISABLE_ROWS),
                     {"reasons": [], "arcs": {"TE_B_Z_disable": ["disable check: unresolved"]}})
    assert f"| {CELL} | nom | without TE_B_Z_disable | 2 × 2 | 2 × 2 | 100 | 15 | abc1234 | 1 |" in text
    assert f"- {CELL} at nom, arc TE_B_Z_disable: disable check: unresolved" in text
    assert (f"| {CELL} | nom | 5.050, 4.990 | 0.91% of 5% | rise (leaves 0) | 42.1 | 90.1, 98.2, 114.5 "
            "| 2.0% of 10% | 0.193, 0.526 | 63.3% of 10% | no | 82.0, 105.5 | 22% of 30% | no |") in text
    assert (f"| {CELL} | nom | 5.050, 4.990 | 0.91% of 5% | fall (leaves 1) | 8.95 | 31.2, 35.9, 45.1 "
            "| 0.6% of 10% | 0.518, 0.52 | 0.4% of 10% | yes | 26.6, 28.5 | 7% of 30% | yes |") in text


@pytest.mark.parametrize("drop, fault", [("times", "has no times"), ("intercept", "has no intercept"),
                                         ("resolved", "has no resolved")])
def test_disable_row_of_the_earlier_check_fails(tmp_path, drop, fault):
    rows = [{k: v for k, v in row.items() if k != drop} for row in DISABLE_ROWS]
    with pytest.raises(BesigError, match=f"{CELL}.json, disable check, disable row 1: {fault}"):
        published(tmp_path, three_state(rows))
