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


def library_build(tmp_path, char_change=None, left_out=None, runs=RUNS, sens_change=None):
    setup = write_build(tmp_path, 0.01)
    setup.library_pairs, setup.path = [(CELL, "nom"), ("sg13g2_mux2_1", "v0p6")], "config/besig.toml"
    path = setup.build / "char" / "nom" / f"{CELL}.json"
    char = json.loads(path.read_text())
    path.with_suffix(".run.json").write_text(json.dumps({"commit": "abc1234", "workers": 7, "wall_s": 12.0}))
    sens_path = setup.build / "sens" / "nom" / f"{CELL}.json"
    sens_path.write_text(json.dumps(json.loads(sens_path.read_text()) | {"ngspice": {"runs": 60}} | (sens_change or {})))
    sens_path.with_suffix(".run.json").write_text(json.dumps({"commit": "abc1234", "workers": 7, "wall_s": 3.4}))
    path.write_text(json.dumps(char | (char_change or {})))
    (setup.build / "lib" / "nom").mkdir(parents=True)
    if left_out is None or not left_out["reasons"]:
        (setup.build / "lib" / "nom" / f"{CELL}.lib").write_text("library")
    if left_out is not None:
        (setup.build / "lib" / "nom" / f"{CELL}.left_out.json").write_text(json.dumps(left_out))
    (setup.build / "runs.jsonl").write_text("".join(json.dumps(run) + "\n" for run in runs))
    return setup


def published(tmp_path, char_change=None, left_out=None, sens_change=None):
    """The library report of one pair built under tmp_path, through the ledger."""
    setup = library_build(tmp_path, char_change, left_out, sens_change=sens_change)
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


def definition_found(rise_median=8.1):
    """A definition check as three_state.definition_check gives it, over two of the kit's slews."""
    def edge(median, worst):
        return {"median_pct": median, "worst_pct": worst, "points": 14, "pass": median <= 25.0,
                "slews": [{"slew": 0.0186, "load": 0.0055, "written": 0.05, "kit": 0.046, "error_pct": worst},
                          {"slew": 0.174, "load": 0.0055, "written": 0.082, "kit": 0.0888, "error_pct": median}]}
    rows = [{"arc": "TE_B_Z_disable", "timing_type": "three_state_disable", "gated": True, "limit_pct": 25.0,
             "edges": {"cell_rise": edge(rise_median, 9.6), "cell_fall": edge(2.7, 4.0)},
             "pass": rise_median <= 25.0},
            {"arc": "A_Z", "timing_type": "combinational", "gated": False, "limit_pct": 25.0,
             "edges": {"cell_rise": edge(31.0, 40.0), "cell_fall": edge(12.0, 14.0)}, "pass": False}]
    return {"corner": "nom", "source": "build/char/nom/sg13g2_ebufn_2.json", "rows": rows}


def three_state(monkeypatch, tmp_path, found, step=None):
    """A three-state pair: Z's capacitance check in the nominal data and the disable step in the sensitivity data."""
    from besig import three_state as module
    monkeypatch.setattr(module, "definition_check", lambda config, cell: found)
    monkeypatch.setattr(module, "kit_corner", lambda config: "nom")
    step = step or [{"arc": "TE_B_Z_disable", "case": f"TE_B_Z_disable_A{k}", "points_per_slew": [25, 100][k],
                     "settled": True, "limit_pct": 3.0, "step_mv": 5.0, "check_step_mv": 10.0,
                     "tries": [{"points_per_slew": 25 * 2 ** j, "delay_g_pct": [11.03, 6.66, 0.48][j] if k else 2.54}
                               for j in range(k * 2 + 1)]} for k in (0, 1)]
    return {"pins": {"Z": {"three_state": "TE_B", "rise_capacitance": 0.00505, "fall_capacitance": 0.00499}},
            "three_state_checks": {"capacitance": {"worst": {"error_pct": 0.91}, "limit_pct": 5.0, "pass": True}}}, step


def test_library_report_lists_three_state_checks_and_left_out_arcs(tmp_path, monkeypatch):
    char, step = three_state(monkeypatch, tmp_path, definition_found(26.4))
    text = published(tmp_path, char, {"reasons": [], "arcs": {"TE_B_Z_disable": ["definition check at nom: missed"]}},
                     sens_change={"disable_step": step})
    assert f"| {CELL} | nom | without TE_B_Z_disable | 2 × 2 | 2 × 2 | 100 | 15 | abc1234 | 1 |" in text
    assert f"- {CELL} at nom, arc TE_B_Z_disable: definition check at nom: missed" in text
    assert (f"| {CELL} | nom | 5.050, 4.990 | 0.91% of 5% | TE_B_Z_disable_A0 | 2.54% at 25 of 3% "
            "| the slew over 25 | yes |") in text
    assert (f"| {CELL} | nom | 5.050, 4.990 | 0.91% of 5% | TE_B_Z_disable_A1 | 11.03% at 25, 6.66% at 50, 0.48% at "
            "100 of 3% | the slew over 100 | yes |") in text
    assert f"| {CELL} | TE_B_Z_disable | cell_rise (leaving 0) | 26.40% | 9.60% | 9.60% | 26.40% | yes | no |" in text
    assert f"| {CELL} | TE_B_Z_disable | cell_fall (leaving 1) | 2.70% | 4.00% | 4.00% | 2.70% | yes | yes |" in text
    assert f"| {CELL} | A_Z | cell_rise (leaving 0) | 31.00% | 40.00% | 40.00% | 31.00% | no | - |" in text


@pytest.mark.parametrize("spoil, fault", [
    (lambda found: found["rows"][0].update({"pass": True}), "TE_B_Z_disable is marked passed against its own medians"),
    (lambda found: found["rows"][0]["edges"].pop("cell_fall"), "edges .* is not cell_rise and cell_fall"),
    (lambda found: found["rows"][1]["edges"]["cell_rise"].pop("slews"), "has no slews"),
])
def test_garbled_definition_check_fails(tmp_path, monkeypatch, spoil, fault):
    found = definition_found(26.4)
    spoil(found)
    char, step = three_state(monkeypatch, tmp_path, found)
    with pytest.raises(BesigError, match=fault):
        published(tmp_path, char, sens_change={"disable_step": step})


def test_three_state_pair_without_its_disable_step_fails(tmp_path, monkeypatch):
    char, _ = three_state(monkeypatch, tmp_path, definition_found())
    with pytest.raises(BesigError, match="has no disable_step"):
        published(tmp_path, char)
