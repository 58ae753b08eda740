import json
from types import SimpleNamespace

import pytest

from besig import BesigError, report

CELL = "sg13g2_inv_1"
INDEX_1, INDEX_2 = [0.1, 0.2], [0.01, 0.02]
DISTRIBUTION = {"mu": -0.15, "s": 0.902, "unit_mv": 1.0, "width_um": 0.14, "length_um": 0.065}


def write_build(tmp_path, g):
    build = tmp_path / "build"
    char = {"cell": CELL, "index_1": INDEX_1, "index_2": INDEX_2, "commit": "abc1234",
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
         "wall_s": 100, "runs": 100}]


def test_library_report_lists_unfinished_and_left_out(tmp_path):
    setup = write_build(tmp_path, 0.01)
    left = setup.build / "lib" / "nom" / f"{CELL}.left_out.json"
    left.parent.mkdir(parents=True)
    left.write_text(json.dumps({"reasons": ["step check: A_Y fall differs by 3.10%"]}))
    text = report.render_library(setup, [(CELL, "nom")], RUNS, [("nom", TARGET)], [("sg13g2_mux2_1", "v0p6")])
    assert "| sg13g2_inv_1 | nom | left out | 2 × 2 | 2 × 2 | 100 |" in text
    assert "- sg13g2_inv_1 at nom: step check: A_Y fall differs by 3.10%" in text
    assert "## Not built yet" in text and "- sg13g2_mux2_1 at v0p6" in text
    assert "| nom | 3.762 | sg13g2_nor3_1 C_Y_A0_B0 | 3.763 |" in text


def test_library_report_needs_a_run(tmp_path):
    setup = write_build(tmp_path, 0.01)
    with pytest.raises(ValueError, match="no invocation that ran ngspice"):
        report.render_library(setup, [(CELL, "nom")], [], [("nom", TARGET)])


def test_library_report_lists_three_state_checks_and_left_out_arcs(tmp_path):
    setup = write_build(tmp_path, 0.01)
    path = setup.build / "char" / "nom" / f"{CELL}.json"
    char = json.loads(path.read_text())
    char["pins"] = {"Z": {"three_state": "TE_B", "rise_capacitance": 0.00505, "fall_capacitance": 0.00499}}
    rows = [{"output_edge": "rise", "first": 0.082, "second": 0.1055, "error_pct": 22.2, "pass": True},
            {"output_edge": "fall", "first": 0.0285, "second": 0.064, "error_pct": 55.5, "pass": False}]
    char["three_state_checks"] = {"capacitance": {"worst": {"error_pct": 0.91}, "limit_pct": 5.0},
                                  "disable": {"rows": rows, "limit_pct": 30.0}}
    path.write_text(json.dumps(char))
    left = setup.build / "lib" / "nom" / f"{CELL}.left_out.json"
    left.parent.mkdir(parents=True)
    left.write_text(json.dumps({"reasons": [], "arcs": {"TE_B_Z_disable": ["disable check: 55%"]}}))
    text = report.render_library(setup, [(CELL, "nom")], RUNS, [("nom", TARGET)])
    assert "| sg13g2_inv_1 | nom | without TE_B_Z_disable | 2 × 2 | 2 × 2 | 100 |" in text
    assert "- sg13g2_inv_1 at nom, arc TE_B_Z_disable: disable check: 55%" in text
    assert "| sg13g2_inv_1 | nom | 5.050, 4.990 | 0.91% | rise (leaves 0) | 82.0 | 105.5 | 22% | yes |" in text
    assert "| sg13g2_inv_1 | nom | 5.050, 4.990 | 0.91% | fall (leaves 1) | 28.5 | 64.0 | 56% | no |" in text
