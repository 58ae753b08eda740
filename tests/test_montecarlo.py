import json
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError, config, kit, montecarlo, validate
from besig.rtn import Distribution
from conftest import ROOT

CASES = Path(__file__).parent / "cases" / "montecarlo"
CELL = "sg13g2_inv_1"
# the side file of the library build at 5cc2cc5, which the validation at a740993 left out of lib/v0p6
SIDE_FILE = ROOT / "tests" / "cases" / "liberty" / f"{CELL}.v0p6.lib"
SAMPLES = 200
NORMAL_PCT = 100 / math.sqrt(2 * (SAMPLES - 1))
SUFFIX = {"n": 1e-9, "u": 1e-6}


def spread(sigma, mean=0.0):
    base = np.array([-1.7, -0.9, -0.4, 0.0, 0.3, 0.8, 1.1, 2.3, -0.6, 0.2])
    base = base - base.mean()
    return mean + sigma * base / np.std(base, ddof=1)


@pytest.fixture(scope="module")
def inverter(kit_files, shipped, settings):
    types = {settings["kit"]["nmos"]: "nmos", settings["kit"]["pmos"]: "pmos"}
    return dict(kit.read_subckt(kit_files["netlist"], CELL, types), **shipped["cells"][CELL])


@pytest.fixture(scope="module")
def samples():
    return json.loads((CASES / "samples_v0p6.json").read_text())


@pytest.mark.parametrize("linear_ps, direct_ps, passed, governed", [
    (44.01, 40.0, False, "10%"), (43.99, 40.0, True, "10%"),
    (35.99, 40.0, False, "10%"), (36.01, 40.0, True, "10%"),
    (6.01, 5.0, False, "1 ps"), (5.99, 5.0, True, "1 ps"),
    (3.99, 5.0, False, "1 ps"), (4.01, 5.0, True, "1 ps"),
])
def test_sigma_row_just_past_and_just_inside(settings, linear_ps, direct_ps, passed, governed):
    bound = settings["montecarlo"]["limit_pct"], settings["montecarlo"]["limit_ps"]
    assert bound == (10.0, 1.0)
    row = montecarlo.sigma_row(spread(linear_ps * 1e-3, 0.21), spread(direct_ps * 1e-3, 0.2)[::-1], *bound)
    assert row["table"] == pytest.approx(linear_ps * 1e-3, rel=1e-12)
    assert row["simulated"] == pytest.approx(direct_ps * 1e-3, rel=1e-12)
    assert row["pass"] is passed and row["governed_by"] == governed
    assert (row["mean_linear"], row["mean_direct"]) == pytest.approx((0.21, 0.2))


def class_row(table_name, error_ps, allowed_ps, case, timing_type="combinational"):
    return {"timing_type": timing_type, "table_name": table_name, "case": case, "error_ps": error_ps,
            "allowed_ps": allowed_ps}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_of_each_arc_class(order):
    # the enable row is furthest past of all and must stay in its own class
    rows = [class_row("cell_fall", 3.0, 4.0, "A_Y_wide"), class_row("cell_fall", 2.5, 2.0, "A_Y_narrow"),
            class_row("cell_rise", 0.5, 1.0, "A_Y_low"), class_row("cell_rise", 9.0, 10.0, "A_Y_high"),
            class_row("cell_fall", 6.0, 1.0, "A_Z_enable", "three_state_enable")]
    found = montecarlo.worst_by_class(rows if order == 0 else rows[::-1])
    assert {name: row["case"] for name, row in found.items()} == {
        "combinational cell_fall": "A_Y_narrow", "combinational cell_rise": "A_Y_high",
        "three_state_enable cell_fall": "A_Z_enable"}
    first = "combinational cell_fall" if order == 0 else "three_state_enable cell_fall"
    assert list(found)[0] == first


@pytest.mark.parametrize("found", [
    {}, {"rise_largest": [0.05]}, {"rise_largest": None}, {"rise_largest": [float("nan"), 0.03]},
    {"rise_largest": [0.05, "0.03"]}, {"rise_largest": [0.05, 0.03, 0.01]},
])
def test_sample_values_refuse_missing_or_garbled_points(found):
    with pytest.raises(BesigError, match="sample 3: no finite delay and slew at rise_largest"):
        montecarlo.sample_values(found, "rise_largest", "sample 3")


def test_sample_values_refuse_a_boolean():
    with pytest.raises(BesigError, match="no finite delay and slew"):
        montecarlo.sample_values({"rise_largest": [False, 0.03]}, "rise_largest", "sample 3")


def test_sigma_row_refuses_unpaired_or_non_finite_samples():
    with pytest.raises(BesigError, match="do not pair up"):
        montecarlo.sigma_row(spread(0.04), spread(0.04)[:-1], 10.0, 1.0)
    with pytest.raises(BesigError, match="do not pair up"):
        montecarlo.sigma_row([0.04], [0.04], 10.0, 1.0)
    linear = spread(0.04)
    linear[4] = np.nan
    with pytest.raises(BesigError, match="not a finite number"):
        montecarlo.sigma_row(linear, spread(0.04), 10.0, 1.0)
    with pytest.raises(BesigError, match="not a finite number"):
        montecarlo.sigma_row(spread(0.04), [None] + list(spread(0.04)[1:]), 10.0, 1.0)


def gate_row(case, arc, linear_ps, direct_ps=40.0):
    return montecarlo.sigma_row(spread(linear_ps * 1e-3), spread(direct_ps * 1e-3), 10.0, 1.0) | {
        "cell": "sg13g2_xor2_1", "arc": arc, "case": case, "timing_type": "combinational",
        "table_name": "cell_fall", "point": "largest", "scale": 4}


def gate_result():
    rows = [gate_row("A_X_nB_B0", "A_X_nB", 40.1), gate_row("A_X_B_B1", "A_X_B", 44.5)]
    return {"corner": "v0p6", "cells": {"sg13g2_xor2_1": {"rows": rows}}}


def test_miss_names_its_arc_and_the_two_sigmas():
    found = montecarlo.misses(gate_result(), "sg13g2_xor2_1", "file")
    assert list(found) == ["A_X_B"]
    assert ("A_X_B_B1 cell_fall at the largest point, scale 4, linear-sum sigma 44.50 ps against 40.00 ps direct, "
            "off by 4.50 ps of 4.00 ps (10% governs)") in found["A_X_B"][0]
    assert montecarlo.misses(gate_result(), CELL, "file") == {}


@pytest.mark.parametrize("change, words", [
    (lambda r: r["cells"]["sg13g2_xor2_1"]["rows"][0].pop("pass"), "row 0 of sg13g2_xor2_1 is garbled"),
    (lambda r: r["cells"]["sg13g2_xor2_1"]["rows"][1].update(table=math.inf), "row 1 of sg13g2_xor2_1 is garbled"),
    (lambda r: r["cells"]["sg13g2_xor2_1"]["rows"][1].update(table=None), "row 1 of sg13g2_xor2_1 is garbled"),
    (lambda r: r["cells"]["sg13g2_xor2_1"]["rows"][0].update(allowed_ps=True), "row 0 .* garbled"),
    (lambda r: r["cells"]["sg13g2_xor2_1"]["rows"].clear(), "no Monte Carlo rows for sg13g2_xor2_1"),
    (lambda r: r["cells"].clear(), "no Monte Carlo cells"),
])
def test_garbled_monte_carlo_file_fails(change, words):
    found = gate_result()
    change(found)
    with pytest.raises(BesigError, match=f"file: .*{words}"):
        montecarlo.checked(found, "file")
    with pytest.raises(BesigError, match=words):
        montecarlo.misses(found, "sg13g2_xor2_1", "file")


def test_failing_row_without_its_governing_term_fails():
    found = gate_result()
    found["cells"]["sg13g2_xor2_1"]["rows"][1].pop("governed_by")
    with pytest.raises(BesigError, match="row 1 of sg13g2_xor2_1 is garbled"):
        montecarlo.misses(found, "sg13g2_xor2_1", "file")


def test_truncated_sample_cache_fails(tmp_path):
    path = tmp_path / f"{CELL}.json"
    assert montecarlo.load_samples(path) == {}
    path.write_text(json.dumps({"cell": CELL, "corner": "nom", "runs": {"a" * 64: {"rise_largest": [0.05, 0.03]}}}))
    assert montecarlo.load_samples(path) == {"a" * 64: {"rise_largest": [0.05, 0.03]}}
    path.write_text(path.read_text()[:-7])
    with pytest.raises(BesigError, match="cannot be read"):
        montecarlo.load_samples(path)


def test_sample_cache_with_garbled_runs_fails(tmp_path):
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps({"cell": CELL, "corner": "nom", "runs": []}))
    with pytest.raises(BesigError):
        montecarlo.load_samples(path)


def test_missing_or_foreign_coefficient_file_fails(tmp_path):
    setup = SimpleNamespace(build=tmp_path / "build")
    with pytest.raises(BesigError, match=r"nom/sg13g2_inv_1\.json does not exist: run `besig validate` first"):
        validate.load_coefficients(setup, "nom", CELL)
    path = validate.coefficient_path(setup, "nom", CELL)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": "sg13g2_xor2_1", "transistors": [], "points": {}, "arcs": []}))
    with pytest.raises(BesigError, match="holds cell 'sg13g2_xor2_1', not sg13g2_inv_1"):
        validate.load_coefficients(setup, "nom", CELL)


def coefficient_data(delay_g):
    state = {"state": {}, "edges": {"fall": {"largest": {"delay_g": delay_g, "slew_g": [0.2, 0.01]}}}}
    return {"transistors": [{"name": "XN0"}, {"name": "XP0"}], "arcs": [{"name": "A_Y", "states": [state]}]}


def test_coefficient_of_wrong_length_or_missing_fails():
    case = SimpleNamespace(name="A_Y", arc={"name": "A_Y"}, state={})
    found = montecarlo.coefficient(coefficient_data([105.4, 0.05]), case, "largest", "fall", "delay", "file")
    assert found.tolist() == [105.4, 0.05]
    with pytest.raises(BesigError, match="file: the delay coefficients of A_Y fall at the largest point are garbled"):
        montecarlo.coefficient(coefficient_data([105.4]), case, "largest", "fall", "delay", "file")
    with pytest.raises(BesigError, match="file: no delay coefficients for A_Y rise at the largest point"):
        montecarlo.coefficient(coefficient_data([105.4, 0.05]), case, "largest", "rise", "delay", "file")


def test_boolean_coefficient_fails():
    case = SimpleNamespace(name="A_Y", arc={"name": "A_Y"}, state={})
    with pytest.raises(BesigError, match="garbled"):
        montecarlo.coefficient(coefficient_data([True, 0.05]), case, "largest", "fall", "delay", "file")


def edited(project, old, new):
    path = project / "config" / "besig.toml"
    head, section = path.read_text().split("[montecarlo]\n")
    assert old in section, f"[montecarlo] of {path} no longer holds {old!r}"
    path.write_text(head + "[montecarlo]\n" + section.replace(old, new, 1))
    return config.load(path, root=project)


def test_settings_and_selection_of_the_shipped_config(project):
    setup = config.load(project / "config" / "besig.toml", root=project)
    assert montecarlo.settings_of(setup) == {"limit_pct": 10.0, "limit_ps": 1.0, "bootstrap": 1000,
                                             "bootstrap_seed": 7, "analytic_draws": 1000000,
                                             "analytic_limit_pct": 1.0}
    sample = {CELL: ["A_Y"], "sg13g2_xor2_1": ["A_X_nB", "A_X_B"]}
    assert montecarlo.selection(setup) == {
        "cells": {"nom": sample | {"sg13g2_nand2_1": ["A_Y", "B_Y"]}, "v0p6": sample},
        "corners": ["nom", "v0p6"], "points": ["largest"]}
    whole = montecarlo.selection(setup, library=True)
    assert whole["corners"] == validate.corners(setup) and whole["points"] == ["reference", "largest"]
    assert whole["cells"] == {c: validate.listed(setup, c, library=True) for c in whole["corners"]}
    assert all(whole["cells"][c]["sg13g2_ebufn_2"] == ["A_Z", "TE_B_Z_enable", "TE_B_Z_disable"]
               for c in whole["corners"])


@pytest.mark.parametrize("corner, other", [("nom", "v0p6"), ("v0p6", "nom")])
def test_corners_of_an_arc_restrict_it(project, corner, other):
    path = project / "config" / "besig.toml"
    path.write_text(path.read_text().replace('corners = ["nom"]}', f'corners = ["{corner}"]}}'))
    setup = config.load(path, root=project)
    assert validate.listed(setup, corner)["sg13g2_nand2_1"] == ["A_Y", "B_Y"]
    assert "sg13g2_nand2_1" not in validate.listed(setup, other)
    assert validate.listed(setup)["sg13g2_nand2_1"] == ["A_Y", "B_Y"]
    cells = montecarlo.selection(setup)["cells"]
    assert cells[corner]["sg13g2_nand2_1"] == ["A_Y", "B_Y"] and "sg13g2_nand2_1" not in cells[other]


@pytest.mark.parametrize("old, new, words", [
    ("bootstrap_seed = 7\n", "", "missing key 'montecarlo.bootstrap_seed'"),
    ("limit_ps = 1.0", 'limit_ps = "1.0"', "montecarlo.limit_ps must be a positive number, not '1.0'"),
    ("bootstrap = 1000", "bootstrap = 1000.5", "montecarlo.bootstrap must be a positive whole number"),
    ("limit_pct = 10.0", "limit_pct = true", "montecarlo.limit_pct must be a positive number, not True"),
    ("analytic_limit_pct = 1.0", "analytic_limit_pct = nan", "montecarlo.analytic_limit_pct must be"),
])
def test_missing_or_garbled_montecarlo_settings_fail(project, old, new, words):
    with pytest.raises(BesigError, match=re.escape(words)):
        montecarlo.settings_of(edited(project, old, new))


@pytest.mark.parametrize("old, new, words", [
    ('corners = ["nom", "v0p6"]', 'corners = ["nom", "v0p4"]',
     "corners names 'v0p4', which the validation does not run"),
    ('points = ["largest"]', 'points = ["middle"]', "points names 'middle'; the points are reference, largest"),
    ('{cell = "sg13g2_inv_1", arc = "A_Y"}', '{cell = "sg13g2_inv_1", arc = "B_Y"}',
     "arcs names sg13g2_inv_1 B_Y at nom, where validate.arcs does not list it"),
    ('{cell = "sg13g2_inv_1", arc = "A_Y"}', '{cell = "sg13g2_nor3_1", arc = "A_Y"}',
     "arcs names sg13g2_nor3_1 A_Y at nom, where validate.arcs does not list it"),
    ('{cell = "sg13g2_xor2_1", arc = "A_X_B"}', '{cell = "sg13g2_xor2_1", arc = "A_X_B", corners = ["v1p0"]}',
     "arcs runs sg13g2_xor2_1 A_X_B at 'v1p0', which montecarlo.sample.corners does not list"),
    ('{cell = "sg13g2_xor2_1", arc = "A_X_B"}', '{cell = "sg13g2_xor2_1", arc = "A_X_B", corner = "nom"}',
     "montecarlo.sample.arcs entry 3: unknown key 'corner'"),
    ('corners = ["nom", "v0p6"]', 'corners = ["v0p6", "v0p6"]', "corners lists an entry twice"),
    ('points = ["largest"]', 'points = ["largest", "largest"]', "points lists an entry twice"),
])
def test_sample_outside_the_validation_fails(project, old, new, words):
    with pytest.raises(BesigError, match=re.escape(words)):
        montecarlo.selection(edited(project, old, new))


def test_standard_error_of_a_normal_sigma(settings):
    sets = np.random.default_rng(settings["validate"]["seed"]).standard_normal((20000, SAMPLES))
    sigmas = np.std(sets, axis=1, ddof=1)
    assert 100 * np.std(sigmas, ddof=1) / np.mean(sigmas) == pytest.approx(NORMAL_PCT, rel=0.03)


def test_bootstrap_refuses_unpaired_samples():
    with pytest.raises(BesigError, match="do not pair up"):
        montecarlo.bootstrap(np.zeros(200), np.zeros(199), 10, 1)


def test_bootstrap_of_one_normal_set(settings):
    values = np.random.default_rng(settings["validate"]["seed"]).standard_normal(SAMPLES)
    found = montecarlo.bootstrap(values, values, settings["montecarlo"]["bootstrap"],
                                 settings["montecarlo"]["bootstrap_seed"])
    assert found["difference_pct"] == 0
    for factor, held in ((1, True), (2, False), (0.5, False)):
        assert (abs(factor * found["sigma_pct"] / NORMAL_PCT - 1) <= 0.2) is held


def fresh_pct(settings, row, sets=2000):
    distribution = Distribution(settings["distribution"])
    count = len(row["direct"])
    shifts = row["scale"] * distribution.draw(row["transistors"], sets * count, settings["distribution"]["seed"])
    sigmas = np.std((shifts @ np.array(row["delay_g"])).reshape(sets, count), axis=1, ddof=1)
    return 100 * float(np.std(sigmas, ddof=1) / np.mean(sigmas))


def row_bootstrap(settings, row):
    return montecarlo.bootstrap(row["linear"], row["direct"], settings["montecarlo"]["bootstrap"],
                                settings["montecarlo"]["bootstrap_seed"])


def test_lognormal_bootstrap_against_fresh_sets(settings, samples):
    assert [len(r["transistors"]) for r in samples["rows"]] == [2, 10]
    ratios = []
    for row in samples["rows"]:
        found = row_bootstrap(settings, row)
        fresh = fresh_pct(settings, row)
        assert fresh > 2 * NORMAL_PCT and found["sigma_pct"] > NORMAL_PCT
        ratios.append(found["sigma_pct"] / fresh)
    # one set of 200 lognormal samples puts its bootstrap anywhere from 0.36 to 1.6 times the spread over fresh
    # sets (95% of 300 fresh sets of either row), so the window is that range with room, and a factor of 2 either
    # way still leaves it on one of the two rows
    low, high = 0.35, 2.0
    assert all(low <= r <= high for r in ratios)
    assert not all(low <= 2 * r <= high for r in ratios)
    assert not all(low <= r / 2 <= high for r in ratios)


def test_lognormal_bootstrap_against_the_fourth_moment(settings, samples):
    for row in samples["rows"]:
        direct = np.array(row["direct"])
        n = len(direct)
        centred = direct - direct.mean()
        m2, m4 = np.mean(centred ** 2), np.mean(centred ** 4)
        by_moments = 100 * math.sqrt((m4 - (n - 3) / (n - 1) * m2 ** 2) / n) / (2 * m2)
        assert row_bootstrap(settings, row)["sigma_pct"] == pytest.approx(by_moments, rel=0.1)


def test_pairing_shrinks_the_standard_error(settings, samples):
    for row in samples["rows"]:
        found = row_bootstrap(settings, row)
        assert found["difference_pct"] < found["sigma_pct"] / 10


def by_hand(settings, w, l):
    d = settings["distribution"]
    mu = d["mu"] + math.log(d["width_um"] * d["length_um"] * 1e-12 / (w * l)) + math.log(d["unit_mv"] * 1e-3)
    s2 = d["s"] ** 2
    return (math.exp(mu + s2 / 2), math.sqrt((math.exp(s2) - 1) * math.exp(2 * mu + s2)),
            (math.exp(s2) + 2) * math.sqrt(math.exp(s2) - 1))


def analytic(settings, devices, g):
    distribution = Distribution(settings["distribution"])
    moments = np.array([distribution.moments(d["w"], d["l"]) for d in devices])
    quadrature = np.array([distribution.quadrature(d["w"], d["l"]) for d in devices])
    shifts = distribution.draw(devices, settings["montecarlo"]["analytic_draws"], settings["distribution"]["seed"])
    return montecarlo.analytic_row(g, moments, quadrature, shifts, settings["montecarlo"]["analytic_limit_pct"])


def test_analytic_formulas_of_one_device_by_hand(settings):
    # the drawn skewness of one device misses its 1% bound at 10^6 draws, a listed miss, so only the
    # formulas and the drawn mean and sigma are held here
    row = analytic(settings, [{"w": 0.74e-6, "l": 0.13e-6}], [1.0])
    formulas = [row[name]["formula"] for name in ("mean_shift", "sigma", "skewness")]
    assert formulas == pytest.approx(by_hand(settings, 0.74e-6, 0.13e-6), rel=1e-9)
    assert row["draws"] == 10 ** 6 and row["mean_shift"]["pass"] and row["sigma"]["pass"]
    assert [row[name]["quadrature"] for name in ("mean_shift", "sigma", "skewness")] == pytest.approx(formulas,
                                                                                                    rel=1e-9)
    assert all(row[name]["quadrature_pass"] for name in ("mean_shift", "sigma", "skewness"))


def test_analytic_mean_and_sigma_of_a_four_device_sum(settings):
    devices = [{"w": 0.74e-6, "l": 0.13e-6}, {"w": 1.12e-6, "l": 0.13e-6},
               {"w": 2.22e-6, "l": 0.13e-6}, {"w": 5.92e-6, "l": 0.13e-6}]
    row = analytic(settings, devices, [1.0, 0.5, 2.0, 0.8])
    for name in ("mean_shift", "sigma"):
        assert row[name]["pass"] and row[name]["error_pct"] <= 1.0


def spice_value(text):
    return float(text[:-1]) * SUFFIX[text[-1]]


def deck_values(folder, expressions):
    lines = ["* threshold shifts as deck expressions"]
    for k, (name, text) in enumerate(expressions.items()):
        lines += [f"V_dvt_{name.lower()} n{k} 0 dc {{{text}}}", f"r{k} n{k} 0 1k"]
    lines += [".control", "set numdgt=15", "op", "print " + " ".join(f"v(n{k})" for k in range(len(expressions))),
              ".endc", ".end"]
    (folder / "shifts.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "shifts.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^v\((n\d+)\) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(found[f"n{k}"]) for k, name in enumerate(expressions)}


def test_deck_shifts_against_ngspice(settings, inverter, tmp_path):
    d = settings["distribution"]
    nmos = inverter["transistors"][0]
    assert (nmos["name"], nmos["params"]["w"], nmos["params"]["l"]) == ("XN0", "740.00n", "130.00n")
    # the buf_8 output nMOS: 5.92u is the total of its 8 fingers
    wide = {"name": "XN1", "params": {"w": "5.92u", "l": "130.00n", "ng": "8"}}
    normal, scale = [0.37, -1.2], 4
    expressions = montecarlo.deck_shifts([nmos, wide], normal, d, scale)
    found = deck_values(tmp_path, expressions)
    for device, z in zip((nmos, wide), normal):
        area = spice_value(device["params"]["w"]) * spice_value(device["params"]["l"])
        expected = scale * d["unit_mv"] * 1e-3 * math.exp(
            d["mu"] + math.log(d["width_um"] * 1e-6 * d["length_um"] * 1e-6 / area) + d["s"] * z)
        assert found[device["name"]] == pytest.approx(expected, rel=1e-6)
    with pytest.raises(BesigError, match="1 draws for 2 devices"):
        montecarlo.deck_shifts([nmos, wide], normal[:1], d, scale)


def read_row(table_name, formula_sigma, slew, load, arc="A_Y", case="A_Y"):
    return {"cell": CELL, "arc": arc, "case": case, "table_name": table_name, "point": "largest", "slew": slew,
            "load": load, "scale": 4, "bound": [10.0, 1.0], "formula_sigma": formula_sigma}


@pytest.fixture(scope="module")
def written(inverter):
    tables = montecarlo.written_tables(SIDE_FILE, CELL, inverter)
    index_1, index_2, values = tables["A_Y"]["cell_fall"]
    return tables, (float(index_1[10]), float(index_2[14])), float(values[10][14])


@pytest.mark.parametrize("over, passed", [(1.0, True), (1.11, False), (1.09, True), (0.89, False), (0.91, True)])
def test_read_back_of_the_committed_side_file(written, over, passed):
    # the 10% bound is taken of the formula, so over is the scaled written sigma divided by the formula
    tables, point, value = written
    rows = montecarlo.read_back([read_row("cell_fall", 4 * value / over, *point)], tables, "file")
    assert len(rows) == 1 and rows[0]["written"] == pytest.approx(value, rel=1e-12)
    assert rows[0]["pass"] is passed and rows[0]["governed_by"] == "10%"


def test_read_back_takes_the_largest_formula_among_states(written):
    tables, point, value = written
    rows = [read_row("cell_fall", 4 * value / 1.2, *point, case="A_Y_low"),
            read_row("cell_fall", 4 * value, *point, case="A_Y_high")]
    for order in (rows, rows[::-1]):
        found = montecarlo.read_back(order, tables, "file")
        assert [(r["case"], r["pass"]) for r in found] == [("A_Y_high", True)]


def test_read_back_leaves_out_an_arc_the_file_lacks(written):
    tables, point, value = written
    assert montecarlo.read_back([read_row("cell_fall", 4 * value, *point, arc="B_Y")], tables, "file") == []


def test_read_back_of_a_table_the_arc_lacks_fails(inverter, tmp_path):
    text = SIDE_FILE.read_text()
    start = text.index("        ocv_sigma_fall_transition (")
    end = text.index("        }\n", start) + len("        }\n")
    path = tmp_path / f"{CELL}.lib"
    path.write_text(text[:start] + text[end:])
    tables = montecarlo.written_tables(path, CELL, inverter)
    assert set(tables["A_Y"]) == {"cell_rise", "cell_fall", "rise_transition"}
    with pytest.raises(BesigError, match="file: arc A_Y has no ocv_sigma_fall_transition"):
        montecarlo.read_back([read_row("fall_transition", 0.01, 31.6, 0.3)], tables, "file")


def test_report_misses_stand_in_pending():
    text = (ROOT / "reports" / "montecarlo.md").read_text()
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    for title in ("Sigma against direct runs", "Written tables"):
        block = text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]
        for line in block.splitlines():
            if line.startswith("| ") and not line.startswith("| Corner"):
                cells = [c.strip() for c in line.strip("|").split("|")]
                if cells[-1] == "no side file in build/lib":
                    # the signoff command does not read sg13g2_ebufn_2, so its listed arcs stand for the cell
                    listed = [row for row in rows if row.startswith(f"arc:{cells[1]}/{cells[0]}/")]
                    assert f"besig:liberty:{cells[1]}/{cells[0]}/present" in rows or (
                        cells[1] == "sg13g2_ebufn_2" and listed) or f"report:{cells[1]}/{cells[0]}" in rows, line
                elif cells[-1] != "within":
                    assert f"arc:{cells[1]}/{cells[0]}/{cells[2]}" in rows, f"a Monte Carlo miss: {line}"
    block = text.split("## Analytic figures\n", 1)[1].split("\n## ", 1)[0]
    table = [[c.strip() for c in line.strip("|").split("|")] for line in block.splitlines()
             if line.startswith("| ") and not line.startswith("| Corner")]
    assert table
    names = {"mean shift": "mean_shift", "sigma": "sigma", "skewness": "skewness"}
    for figure in names.values():
        found = [row for row in table if names[row[2]] == figure]
        assert found and all(row[5] == row[3] for row in found), "a formula misses its quadrature"
        assert (f"analytic:{figure}" in rows) is any(row[7] != row[3] for row in found)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    setup = config.load(ROOT / "config" / "besig.toml")
    setup.build = tmp_path_factory.mktemp("montecarlo") / "build"
    kit.build(setup, [CELL])
    return setup


def scaled_side_file(path, table, factor):
    """A copy of the committed v0p6 side file with one ocv_sigma table's values multiplied."""
    text = SIDE_FILE.read_text()
    start = text.index(f"        ocv_sigma_{table} (")
    end = text.index("        }\n", start)
    block = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group()) * factor:.6g}",
                   text[start:end].split("values", 1)[1])
    path.write_text(text[:start] + text[start:end].split("values", 1)[0] + "values" + block + text[end:])
    return path


def test_off_grid_read_back_of_the_inverter(built, tmp_path):
    # one simulated point at the centre of the last grid cell, where v0p6 sigma is 4 to 13 ps
    from besig.bench import bilinear
    from besig.spice import Runner
    runner = Runner(built, 2)
    rows = montecarlo.off_grid(built, runner, "v0p6", CELL, ["A_Y"], {"A_Y": 1}, SIDE_FILE)
    assert sorted(r["table_name"] for r in rows) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert all(r["pass"] for r in rows)
    assert (rows[0]["slew"], rows[0]["load"]) == pytest.approx((0.5 * (24.185 + 31.6), 0.5 * (0.24 + 0.3)))
    tables = montecarlo.written_tables(SIDE_FILE, CELL, kit.load(built, CELL))
    fall = next(r for r in rows if r["table_name"] == "cell_fall")
    assert fall["written"] == pytest.approx(float(bilinear(fall["slew"], fall["load"], *tables["A_Y"]["cell_fall"])))
    assert fall["table"] > 10e-3 and fall["governed_by"] == "10%"
    scaled = scaled_side_file(tmp_path / f"{CELL}.lib", "cell_fall", 1.12)
    rows = montecarlo.off_grid(built, runner, "v0p6", CELL, ["A_Y"], {"A_Y": 1}, scaled)
    assert [r["table_name"] for r in rows if not r["pass"]] == ["cell_fall"]


def test_three_state_sample_deck_loads_the_index_less_the_off_state(tmp_path):
    # the committed nom side file gives Z 0.00504933 pF rising and 0.0049857 pF falling, most of the least index
    from besig import arcs, direct
    from besig.bench import Point, cases
    from besig.characterise import context, points_deck
    setup = config.load(ROOT / "config" / "besig.toml")
    setup.build = tmp_path / "build"
    kit.build(setup, ["sg13g2_ebufn_2"])
    cell = kit.load(setup, "sg13g2_ebufn_2")
    side = ROOT / "lib" / "nom" / "sg13g2_ebufn_2.lib"
    pins, _ = direct.read_side_file(side, "sg13g2_ebufn_2")
    ctx = context(setup, cell, "nom")
    direct.load_three_state(ctx, cell, pins, side)
    assert ctx.load_offset == {"rise": 0.00504933, "fall": 0.0049857}
    case = next(c for c in cases(cell, arcs.timing_arcs(cell)) if c.arc["name"] == "A_Z")
    slew, load = cell["grids"]["Z"]["index_1"][-1], cell["grids"]["Z"]["index_2"][0]
    points = [Point(f"{e}_largest", slew, load, e) for e in case.input_edges]
    shifts = montecarlo.deck_shifts(cell["transistors"], [0.4] * len(cell["transistors"]), setup.distribution, 4)
    _, deck = points_deck(ctx, case, points, lambda c, p: (0.05, 0.03), "sample_0", shifts)
    edges = [case.output_edge(e) for e in case.input_edges]
    loads = [float(v) for v in re.findall(r"^alter cload = (\S+)$", deck, re.MULTILINE)]
    assert sorted(edges) == ["fall", "rise"] and len(loads) == 2
    assert loads == pytest.approx([(load - ctx.load_offset[edge]) * 1e-12 for edge in edges], rel=1e-5)


def test_disable_sample_deck_runs_on_the_holding_testbench(tmp_path):
    # Z is held at half the supply by vhold and the delay ends on its current, so no load capacitor is placed
    from besig import arcs
    from besig.bench import Point, cases
    from besig.characterise import context, points_deck
    setup = config.load(ROOT / "config" / "besig.toml")
    setup.build = tmp_path / "build"
    kit.build(setup, ["sg13g2_ebufn_2"])
    cell = kit.load(setup, "sg13g2_ebufn_2")
    ctx = context(setup, cell, "nom")
    ctx.reference = (0.174, 0.0825)
    found = [c for c in cases(cell, arcs.timing_arcs(cell)) if c.arc["name"] == "TE_B_Z_disable"]
    assert len(found) == 2
    for case in found:
        points = [Point(f"{e}_largest", 3.763, 0.3, e) for e in case.input_edges]
        shifts = montecarlo.deck_shifts(cell["transistors"], [0.4] * len(cell["transistors"]), setup.distribution, 8)
        _, deck = points_deck(ctx, case, points, lambda c, p: (0.05, 0.03), "sample_0", shifts)
        assert re.search(r"^vhold z 0 dc 0\.6$", deck, re.MULTILINE), deck[:2000]
        assert "cload" not in deck and "i(vhold)" in deck
