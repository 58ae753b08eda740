import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError, config, kit, liberty, spice, validate
from besig.bench import Point
from besig.characterise import run_points
from besig.direct import within
from conftest import CONFIG, ROOT, settled_step

SHIFTS = [0.001, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16]


def curve(errors_pct):
    simulated = np.array(SHIFTS) * 2.0
    return simulated, simulated * (1 + np.array(errors_pct) / 100)


def test_range_interpolated_between_sweep_points():
    simulated, linear = curve([0.1, 0.2, 0.5, 1.0, 3.0, 7.0, 15.0, 30.0])
    found = validate.linearity_range(SHIFTS, simulated, linear)
    # 5% lies halfway between 3% at 20 mV and 7% at 40 mV
    assert found["state"] == "read" and found["range"] == pytest.approx(0.03)


def test_range_in_the_last_interval_and_beyond_the_sweep():
    simulated, linear = curve([0, 0, 0, 0, 0, 0, 4.0, 6.0])
    assert validate.linearity_range(SHIFTS, simulated, linear)["range"] == pytest.approx(0.12)
    simulated, linear = curve([0, 0, 0, 0, 0, 0, 0, 4.9])
    assert validate.linearity_range(SHIFTS, simulated, linear)["state"] == "beyond the sweep"


def test_range_past_the_limit_at_one_millivolt_is_unresolved():
    simulated, linear = curve([5.01, 6, 7, 8, 9, 10, 11, 12])
    found = validate.linearity_range(SHIFTS, simulated, linear)
    assert found["range"] is None and found["state"] == "unresolved"


def test_range_just_inside_at_one_millivolt_is_read():
    simulated, linear = curve([4.9, 5.1, 7, 8, 9, 10, 11, 12])
    found = validate.linearity_range(SHIFTS, simulated, linear)
    assert found["state"] == "read" and found["range"] == pytest.approx(0.001 + 0.5 * 0.001)


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_ranges_for_the_two_signs(order):
    wide, narrow = curve([0.1, 0.2, 0.5, 1.0, 3.0, 7.0, 15.0, 30.0]), curve([1, 2, 3, 7, 9, 10, 11, 12])
    signs = [wide, narrow] if order == 0 else [narrow, wide]
    found = {label: validate.linearity_range(SHIFTS, *s) for label, s in zip(("positive", "negative"), signs)}
    expected = [0.03, 0.0075] if order == 0 else [0.0075, 0.03]
    assert [found["positive"]["range"], found["negative"]["range"]] == pytest.approx(expected)
    assert validate.corner_range(found)[0] == pytest.approx(0.0075)


def test_corner_range_with_an_unresolved_sign():
    found = {"inv positive": {"range": 0.03}, "inv negative": {"range": None}}
    assert validate.corner_range(found) == (None, "the inv negative range is unresolved")


def test_range_reader_refuses_garbled_input():
    with pytest.raises(BesigError, match="equal numbers"):
        validate.linearity_range(SHIFTS, [1.0], [1.0])
    with pytest.raises(BesigError, match="must grow"):
        validate.linearity_range(SHIFTS[::-1], *curve([1] * 8))
    with pytest.raises(BesigError, match="zero or a non-finite"):
        validate.linearity_range(SHIFTS, [0.0] * 8, [1.0] * 8)


def test_linear_sum_and_patterns_by_hand():
    vectors = validate.patterns(3, 0.01)
    assert vectors["alternating"].tolist() == [0.01, -0.01, 0.01]
    assert vectors["all_down"].tolist() == [-0.01] * 3
    # 2 ns/V x 10 mV - 1 ns/V x 10 mV + 0.5 ns/V x 10 mV
    assert validate.linear_sum([2.0, 1.0, 0.5], vectors["alternating"]) == pytest.approx(0.015)
    with pytest.raises(BesigError, match="3 coefficients for 2 shifts"):
        validate.linear_sum([2.0, 1.0, 0.5], [0.01, 0.01])


@pytest.mark.parametrize("linear, direct, passed, governed", [
    (0.04199, 0.040, True, "5%"), (0.04201, 0.040, False, "5%"),
    (0.03801, 0.040, True, "5%"), (0.03799, 0.040, False, "5%"),
    (0.01199, 0.010, True, "2 ps"), (0.01201, 0.010, False, "2 ps"),
])
def test_linear_sum_gate(linear, direct, passed, governed):
    row = within(linear, direct, 5.0, 2.0)
    assert row["pass"] is passed and row["governed_by"] == governed


def gate(arc, passed, error_ps=1.0, kind="delay", point="largest"):
    return {"cell": "sg13g2_inv_1", "arc": arc, "case": f"{arc}_case", "edge": "fall", "point": point, "kind": kind,
            "scale": 8, "table": 0.1, "simulated": 0.105, "error_ps": error_ps, "error_pct": error_ps / 1.05,
            "allowed_ps": 5.25, "governed_by": "5%", "pass": passed, "shifts_v": [0.001, 0.002]}


def draw(arc, passed, error_ps=1.0, point="largest", sample=7, kind="delay"):
    return gate(arc, passed, error_ps, kind, point) | {"sample": sample, "chosen_by": "largest"}


def tail(arc, passed, run="upper", error_ps=1.0, kind="delay"):
    detail = ({"device": "XN0", "multiple": 14.97} if run == "dominant" else
              {"draw": 4211, "rank": 998650, "quantile": 0.99865, "draws": 1000000, "tail_ps": 12.0})
    return gate(arc, passed, error_ps, kind) | {"run": run} | detail


def study_row(arc, passed, error=1.0):
    return {"cell": "sg13g2_inv_1", "arc": arc, "case": f"{arc}_case", "edge": "rise", "point": "largest",
            "pattern": "alternating", "size_v": 0.026, "table": 0.1, "simulated": 0.1 / (1 + error / 100),
            "error_ps": error, "allowed_ps": 5.0, "error_pct": error, "governed_by": "5%", "pass": passed}


def arc_range(value=80.0):
    return {"range": value, "state": "read" if value else "unresolved", "largest_shift_v": value and value * 1e-4,
            "reason": None if value else "past the bound at 1 times the median, the smallest multiple",
            "percentile": 14.97, "percentile_v": 1.5e-3, "inside": bool(value)}


def result(draws, ranges=None, study=(), tails=None, steps=None):
    ranges = ranges or {arc: arc_range() for arc in dict.fromkeys(d["arc"] for d in draws)}
    if tails is None:
        tails = [tail(arc, True, run) for arc in ranges for run in ("dominant", "upper", "lower")]
    return {"corner": "nom", "study": list(study),
            "cells": {"sg13g2_inv_1": {"transistors": [{"name": "XN0"}, {"name": "XP0"}], "arc_ranges": ranges,
                                       "scales": {arc: {"scale": 8, "floor": None} for arc in ranges},
                                       "steps": steps or {arc: settled_step() for arc in ranges},
                                       "draws": draws, "tails": tails}}}


@pytest.mark.parametrize("order", [0, 1])
def test_draw_gate_miss_names_its_arc(order):
    rows = [draw("A_Y", True), draw("B_Y", False, 6.2, "reference", 31), draw("B_Y", False, 5.4)]
    found = validate.misses(result(rows if order == 0 else rows[::-1]), "sg13g2_inv_1", ["A_Y", "B_Y"], "file")
    assert list(found) == ["B_Y"] and len(found["B_Y"]) == 2
    assert any("draw 31 at scale 8" in text and "off by 6.20 ps of 5.25 ps" in text and "reference point" in text
               for text in found["B_Y"])


@pytest.mark.parametrize("order", [0, 1])
def test_draw_slew_miss_leaves_the_arc_out(order):
    rows = [draw("A_Y", True, kind="delay"), draw("A_Y", False, 5.6, kind="slew")]
    found = validate.misses(result(rows if order == 0 else rows[::-1]), "sg13g2_inv_1", ["A_Y"], "file")
    assert list(found) == ["A_Y"] and len(found["A_Y"]) == 1
    assert ": slew 100.00 ps against 105.00 ps direct, off by 5.60 ps" in found["A_Y"][0]


@pytest.mark.parametrize("run, words", [("dominant", "XN0 alone at 14.97 times its median"),
                                        ("upper", "the upper percentile draw, draw 4211 of rank 998650"),
                                        ("lower", "the lower percentile draw, draw 4211 of rank 998650")])
@pytest.mark.parametrize("kind", ["delay", "slew"])
def test_tail_miss_leaves_only_its_arc_out(run, words, kind):
    tails = [tail(arc, True, r) for arc in ("A_Y", "B_Y") for r in ("dominant", "upper", "lower")]
    tails.append(tail("B_Y", False, run, 5.3, kind))
    found = validate.misses(result([draw("A_Y", True), draw("B_Y", True)], tails=tails), "sg13g2_inv_1",
                            ["A_Y", "B_Y"], "file")
    assert list(found) == ["B_Y"] and len(found["B_Y"]) == 1
    assert found["B_Y"][0].startswith("tail run at nom: B_Y_case fall at the largest point, " + words)
    assert f"at scale 8: {kind} 100.00 ps" in found["B_Y"][0]


@pytest.mark.parametrize("table, passed", [(0.10499, True), (0.10501, False), (0.01199, True), (0.01201, False)])
def test_tail_row_at_its_bound(table, passed):
    # 5% of a 100 ps direct shift is 5 ps; 5% of 10 ps is below the 2 ps floor, which governs
    direct = 0.1 if table > 0.1 else 0.01
    row = tail("A_Y", True) | within(table, direct, 5.0, 2.0)
    found = validate.misses(result([draw("A_Y", True)], tails=[tail("A_Y", True, "dominant"), row]), "sg13g2_inv_1",
                            ["A_Y"], "file")
    assert row["pass"] is passed and (found == {}) is passed


@pytest.mark.parametrize("order", [0, 1])
def test_study_miss_is_a_departure_and_keeps_the_arc(order):
    study = [study_row("A_Y", False, 7.5), study_row("A_Y", False, 12.0), study_row("B_Y", True)]
    found = result([draw("A_Y", True), draw("B_Y", True)], study=study if order == 0 else study[::-1])
    assert validate.misses(found, "sg13g2_inv_1", ["A_Y", "B_Y"], "file") == {}
    out = validate.departures(found, "sg13g2_inv_1", ["A_Y", "B_Y"])
    assert list(out) == ["A_Y"] and [r["error_pct"] for r in out["A_Y"]] == [12.0, 7.5]


@pytest.mark.parametrize("order", [0, 1])
def test_unresolved_cell_range_leaves_out_only_its_arc(order):
    ranges = {"A_Y": arc_range(None), "B_Y": arc_range(60.0)}
    if order:
        ranges = dict(reversed(list(ranges.items())))
    found = validate.misses(result([draw("B_Y", True)], ranges), "sg13g2_inv_1", ["A_Y", "B_Y"], "file")
    assert list(found) == ["A_Y"] and "cell range unresolved at nom" in found["A_Y"][0]


def test_listed_arc_without_a_range_a_draw_or_a_tail_fails():
    with pytest.raises(BesigError, match="file: no draw row for sg13g2_inv_1 B_Y"):
        validate.misses(result([draw("A_Y", True)], {"A_Y": arc_range(), "B_Y": arc_range()}), "sg13g2_inv_1",
                        ["A_Y", "B_Y"], "file")
    with pytest.raises(BesigError, match="file: no cell range for sg13g2_inv_1 B_Y"):
        validate.misses(result([draw("A_Y", True), draw("B_Y", True)], {"A_Y": arc_range()},
                               steps={"A_Y": settled_step(), "B_Y": settled_step()}), "sg13g2_inv_1",
                        ["A_Y", "B_Y"], "file")
    with pytest.raises(BesigError, match="file: no tail run for sg13g2_inv_1 B_Y"):
        validate.misses(result([draw("A_Y", True), draw("B_Y", True)], tails=[tail("A_Y", True)]), "sg13g2_inv_1",
                        ["A_Y", "B_Y"], "file")


def test_listed_arc_without_a_step_study_fails_with_the_arc_named():
    found = result([draw("A_Y", True), draw("B_Y", True)], steps={"A_Y": settled_step()})
    with pytest.raises(BesigError, match="^file: no step study for sg13g2_inv_1 B_Y"):
        validate.misses(found, "sg13g2_inv_1", ["A_Y", "B_Y"], "file")


@pytest.mark.parametrize("change", [
    lambda s: s.pop("settled"), lambda s: s.update(points_per_slew="25"), lambda s: s.update(rounds=[]),
    lambda s: s["rounds"][0].update(units=None), lambda s: s["rounds"][0]["units"][0].update(cap=-1),
    lambda s: s["coefficients"][0].update(difference_ps=float("nan")), lambda s: s.update(coefficients=[]),
    lambda s: s.pop("montecarlo"), lambda s: s["montecarlo"].update(points_per_slew=0),
    lambda s: s.update(settled=False, reason=None)])
def test_garbled_step_study_fails_with_the_arc_named(change):
    step = settled_step()
    change(step)
    found = result([draw("A_Y", True), draw("B_Y", True)], steps={"A_Y": settled_step(), "B_Y": step})
    with pytest.raises(BesigError, match="^file: the step study of sg13g2_inv_1 B_Y is garbled$"):
        validate.misses(found, "sg13g2_inv_1", ["A_Y", "B_Y"], "file")


@pytest.mark.parametrize("order", [0, 1])
def test_step_study_and_coefficient_misses_leave_only_their_arc_out(order):
    steps = {"A_Y": settled_step(settled=False), "B_Y": settled_step(passed=False), "C_Y": settled_step()}
    if order:
        steps = dict(reversed(list(steps.items())))
    found = validate.misses(result([draw(arc, True) for arc in ("A_Y", "B_Y", "C_Y")], steps=steps),
                            "sg13g2_inv_1", ["A_Y", "B_Y", "C_Y"], "file")
    assert sorted(found) == ["A_Y", "B_Y"]
    assert found["A_Y"][0].startswith("step study at nom: the step study does not settle in round 1 at scale 1")
    assert found["B_Y"] == ["coefficients at nom: A_Y fall at the largest point, draw 3: slew linear sum 10.000 ps "
                            "from the library's coefficients against 10.300 ps from those at the slew over 25, 0.300 "
                            "ps apart of 0.200 ps allowed; the pair waits for a rebuild at a finer coefficient cap"]


@pytest.mark.parametrize("change, words", [
    (lambda r: r["cells"]["sg13g2_inv_1"].pop("arc_ranges"), "sg13g2_inv_1 has no arc ranges"),
    (lambda r: r["cells"]["sg13g2_inv_1"].pop("scales"), "sg13g2_inv_1 has no scales"),
    (lambda r: r["cells"]["sg13g2_inv_1"].pop("draws"), "sg13g2_inv_1 has no draws"),
    (lambda r: r["cells"].clear(), "no validation of sg13g2_inv_1"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["scales"].pop("A_Y"), "no validation scale for sg13g2_inv_1 A_Y"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].pop("simulated"),
     "draw row 0 of sg13g2_inv_1 A_Y is garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update(table="0.1"), "draw row 0 .* garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update(pass_=1, **{"pass": 1}), "draw row 0 .* garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update(shifts_v=[0.001]), "draw row 0 .* garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update(allowed_ps=float("nan")), "draw row 0 .* garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update(kind="rise"), "draw row 0 .* garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update({"pass": False, "error_ps": None}),
     "draw row 0 of sg13g2_inv_1 A_Y is garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["tails"][1].update(table=None),
     "tail row 1 of sg13g2_inv_1 A_Y is garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"].update(tails={}), "the tail rows of sg13g2_inv_1 are garbled"),
])
def test_garbled_validation_fails(change, words):
    found = result([draw("A_Y", True)])
    change(found)
    with pytest.raises(BesigError, match=words):
        validate.misses(found, "sg13g2_inv_1", ["A_Y"], "file")


def test_missing_validation_file_fails(tmp_path):
    setup = SimpleNamespace(build=tmp_path / "build")
    with pytest.raises(BesigError, match="nom.json does not exist: run `besig validate` first"):
        validate.load(setup, "nom")


@pytest.mark.parametrize("entries, words", [
    ([], "must list at least one arc"),
    ([{"cell": "sg13g2_inv_1"}], "needs a cell and an arc"),
    ([{"cell": "sg13g2_inv_1", "arc": "A_Y", "corner": "nom"}], "needs a cell and an arc"),
    ([{"cell": "sg13g2_inv_1", "arc": "A_Y"}] * 2, "lists sg13g2_inv_1 A_Y twice"),
])
def test_garbled_validation_list_fails(entries, words):
    setup = SimpleNamespace(path="besig.toml", validate={"arcs": entries, "corners": ["nom"]})
    with pytest.raises(BesigError, match=words):
        validate.listed(setup, "nom")


def sigma_row(arc, passed, error_ps=0.2):
    return {"cell": "sg13g2_inv_1", "arc": arc, "case": arc, "table_name": "cell_fall", "point": "largest",
            "scale": 8, "table": 0.03, "simulated": 0.03 + error_ps * 1e-3, "error_ps": error_ps, "allowed_ps": 3.0,
            "governed_by": "10%", "pass": passed}


def listed_setup(tmp_path, found, sampled=None):
    from test_liberty import CELL, build_folder, case
    setup = build_folder(tmp_path, case("header.json"), case(f"{CELL}.char.json"), case(f"{CELL}.var.json"))
    setup.path = "besig.toml"
    setup.validate = {"corners": ["nom"], "arcs": [{"cell": CELL, "arc": "A_Y"}]}
    setup.montecarlo = {"sample": {"corners": ["nom"], "points": ["largest"], "arcs": [{"cell": CELL, "arc": "A_Y"}]}}
    (setup.build / "validate" / "montecarlo").mkdir(parents=True)
    (setup.build / "validate" / "nom.json").write_text(json.dumps(found))
    sampled = [sigma_row("A_Y", True)] if sampled is None else sampled
    if sampled:
        (setup.build / "validate" / "montecarlo" / "nom.json").write_text(
            json.dumps({"corner": "nom", "cells": {CELL: {"scales": {"A_Y": 8}, "rows": sampled}}}))
    return setup, CELL


def test_monte_carlo_miss_leaves_the_arc_out(tmp_path):
    setup, cell = listed_setup(tmp_path, result([draw("A_Y", True)]),
                               [sigma_row("A_Y", True), sigma_row("A_Y", False, 3.01)])
    with pytest.raises(liberty.LeftOut, match="every arc is left out: A_Y: Monte Carlo at nom: .* off by 3.01 ps"):
        liberty.write(setup, cell, "nom")


def test_sampled_pair_without_monte_carlo_fails_liberty(tmp_path):
    setup, cell = listed_setup(tmp_path, result([draw("A_Y", True)]), [])
    with pytest.raises(BesigError, match="montecarlo/nom.json does not exist"):
        liberty.write(setup, cell, "nom")


def test_garbled_monte_carlo_row_fails_liberty(tmp_path):
    row = sigma_row("A_Y", True)
    row["table"] = None
    setup, cell = listed_setup(tmp_path, result([draw("A_Y", True)]), [row])
    with pytest.raises(BesigError, match="Monte Carlo row 0 of sg13g2_inv_1 is garbled"):
        liberty.write(setup, cell, "nom")


def test_draw_gate_miss_leaves_the_arc_out(tmp_path):
    setup, cell = listed_setup(tmp_path, result([draw("A_Y", True), draw("A_Y", False, 5.26)]))
    with pytest.raises(liberty.LeftOut, match="every arc is left out: A_Y: draw gate at nom: .* off by 5.26 ps"):
        liberty.write(setup, cell, "nom")


def test_passed_draw_gate_keeps_the_arc_with_a_departure(tmp_path):
    setup, cell = listed_setup(tmp_path, result([draw("A_Y", True)], study=[study_row("A_Y", False, 9.0)]))
    path, dropped = liberty.write(setup, cell, "nom")
    assert path.is_file() and dropped == {}


def failed_tail_without_its_run(found):
    row = found["cells"]["sg13g2_inv_1"]["tails"][1]
    row.update({"pass": False, "error_ps": 6.0})
    row.pop("run")


@pytest.mark.parametrize("change, words", [
    (lambda r: r["cells"]["sg13g2_inv_1"].pop("arc_ranges"), "has no arc ranges"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["draws"][0].update(error_ps=None),
     "draw row 0 of sg13g2_inv_1 A_Y is garbled"),
    (lambda r: r["cells"]["sg13g2_inv_1"].pop("tails"), "no tail run for sg13g2_inv_1 A_Y"),
    (lambda r: r["cells"]["sg13g2_inv_1"]["tails"][1].update(simulated="0.105"),
     "tail row 1 of sg13g2_inv_1 A_Y is garbled"),
    (failed_tail_without_its_run, "tail row 1 of sg13g2_inv_1 A_Y is garbled"),
])
def test_listed_pair_with_a_garbled_validation_fails_liberty(tmp_path, change, words):
    found = result([draw("A_Y", True)])
    change(found)
    setup, cell = listed_setup(tmp_path, found)
    with pytest.raises(BesigError, match=words):
        liberty.write(setup, cell, "nom")


def test_listed_pair_without_validation_fails(tmp_path):
    setup, cell = listed_setup(tmp_path, result([draw("A_Y", True)]))
    (setup.build / "validate" / "nom.json").unlink()
    with pytest.raises(BesigError, match="run `besig validate` first"):
        liberty.write(setup, cell, "nom")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    setup = config.load(CONFIG, root=ROOT)
    setup.build = tmp_path_factory.mktemp("validate") / "build"
    kit.build(setup, ["sg13g2_inv_1"])
    runner = spice.Runner(setup, 2)
    cell = validate.Cell(setup, runner, "sg13g2_inv_1", "nom", ["A_Y"])
    return setup, runner, cell, validate.coefficients(setup, runner, cell)


def test_arc_still_written(inverter, tmp_path):
    from test_liberty import CELL, build_folder, case
    setup, _, _, _ = inverter
    folder = build_folder(tmp_path, case("header.json"), case(f"{CELL}.char.json"), case(f"{CELL}.var.json"))
    liberty.write(folder, CELL, "nom")
    placed = SimpleNamespace(build=folder.build)
    (folder.build / "kit" / f"{CELL}.json").write_text((setup.build / "kit" / f"{CELL}.json").read_text())
    assert validate.still_written(placed, "nom", CELL, ["A_Y"]) == ["A_Y"]
    (folder.build / "lib" / "nom" / f"{CELL}.lib").unlink()
    assert validate.still_written(placed, "nom", CELL, ["A_Y"]) == []


def test_study_against_a_second_run_at_nom(inverter):
    # every device 10 mV weaker: the falling output slows, mostly through XN0, and the rising one through XP0
    setup, runner, cell, store = inverter
    size = 0.010
    rows = validate.study(setup, runner, cell, store, size, {"A_Y": 50})
    case = cell.cases[0]
    for edge, input_edge, device in (("fall", "rise", "XN0"), ("rise", "fall", "XP0")):
        found = next(r for r in rows if r["edge"] == edge and r["point"] == "reference" and r["pattern"] == "all_up")
        g = store[(case.name, "reference")][edge]["delay_g"]
        assert found["table"] == pytest.approx(size * sum(g), rel=1e-12)
        assert g[cell.devices.index(device)] > 0 and found["simulated"] > 0
        point = Point(f"{input_edge}_reference", *cell.points["reference"], input_edge)
        ctx = cell.context_at(50)
        assert ctx.nominal["points_per_slew"] == 50 and found["points_per_slew"] == 50
        nominal = run_points(runner, ctx, case, [point], cell.estimate, "second")[point.key][0]
        shifted = run_points(runner, ctx, case, [point], cell.estimate, "second_shifted",
                             {"XN0": size, "XP0": size})[point.key][0]
        assert found["simulated"] == pytest.approx(shifted - nominal, rel=0.02)
        assert found["pass"]


def test_reference_sweep_of_the_inverter_at_nom(inverter):
    setup, runner, cell, store = inverter
    sweep = validate.reference_sweep(setup, runner, cell, store)
    assert (sweep["edge"], sweep["dominant"], sweep["type"]) == ("fall", "XN0", "nmos")
    positive = sweep["sweeps"]["positive"]
    # k from the +-5 mV coefficients against the simulated change at 2 mV, a second set of runs
    assert positive["simulated"][1] == pytest.approx(sweep["k"] * 0.002, rel=0.02)
    assert positive["simulated"][1] > 0 and sweep["sweeps"]["negative"]["simulated"][1] < 0
    assert all(20e-3 < sweep["ranges"][s]["range"] < 60e-3 for s in ("positive", "negative"))


def test_xor2_miss_at_nom_is_not_numerical(tmp_path):
    # B_X_nA falling at the largest point, every device 19.22 mV weaker (0.7 times the nom range of the
    # committed report): the same direct shift with 200 points a slew and reltol 1e-5, and a linear sum
    # that misses 5% of it
    setup = config.load(CONFIG, root=ROOT)
    setup.build = tmp_path / "build"
    kit.build(setup, ["sg13g2_xor2_1"])
    runner = spice.Runner(setup, 2)
    cell = validate.Cell(setup, runner, "sg13g2_xor2_1", "nom", ["B_X_nA"])
    case = cell.cases[0]
    store = validate.coefficients(setup, runner, cell)
    vector = validate.patterns(len(cell.devices), 0.01922)["all_up"]
    shifts = dict(zip(cell.devices, vector.tolist()))
    point = Point("fall_largest", *cell.points["largest"], "fall")
    direct = []
    for points_per_slew, options in ((25, None), (200, "reltol=1e-5")):
        cell.ctx.nominal = dict(cell.ctx.nominal, points_per_slew=points_per_slew)
        base = run_points(runner, cell.ctx, case, [point], cell.estimate, "base", None, options)[point.key][0]
        moved = run_points(runner, cell.ctx, case, [point], cell.estimate, "moved", shifts, options)[point.key][0]
        direct.append(moved - base)
    assert direct[1] == pytest.approx(direct[0], abs=0.2e-3)
    linear = validate.linear_sum(store[(case.name, "largest")]["fall"]["delay_g"], vector)
    assert not within(linear, direct[0], 5.0, 2.0)["pass"]


@pytest.mark.parametrize("order", [0, 1])
def test_dominant_device_in_both_orders(order):
    devices, g = ["XN0", "XP0"], [0.5, -0.9]
    if order:
        devices, g = devices[::-1], g[::-1]
    assert validate.dominant_device(devices, g) == "XP0"
    with pytest.raises(BesigError, match="1 coefficients for 2 devices"):
        validate.dominant_device(devices, g[:1])


MULTIPLES = [1, 2, 4, 8, 16]


def ray(errors_pct, direct_ps=(100, 200, 400, 800, 1600)):
    direct = np.array(direct_ps[:len(errors_pct)]) * 1e-3
    return direct * (1 + np.array(errors_pct) / 100), direct


def test_cell_range_interpolated_between_sweep_points():
    # over its bound 0.2, 0.4, 0.8, then 1.2 at 8 times: 1 lies halfway between 4 and 8
    linear, direct = ray([1, 2, 4, 6])
    found = validate.cell_range(MULTIPLES[:4], linear, direct, 5.0, 2.0)
    assert found["state"] == "read" and found["range"] == pytest.approx(6.0)


@pytest.mark.parametrize("first, state", [(5.01, "unresolved"), (4.99, "read")])
def test_cell_range_just_past_and_just_inside_at_the_first_multiple(first, state):
    linear, direct = ray([first, 6.0])
    found = validate.cell_range(MULTIPLES[:2], linear, direct, 5.0, 2.0)
    assert found["state"] == state
    if state == "read":
        assert found["range"] == pytest.approx(1 + (1 - first / 5) / (6.0 / 5 - first / 5))
    else:
        assert found["range"] is None


def test_cell_range_through_zero_is_held_by_the_two_picosecond_term():
    # the direct shift crosses zero where coefficients of both signs cancel; 1.5 ps off is hundreds of percent
    # there, but within the 2 ps term, so the range runs to the end of the sweep (L3)
    direct = np.array([0.8, 0.3, -0.2, -0.7, -1.6]) * 1e-3
    linear = direct + 1.5e-3
    assert within(linear[2], direct[2], 5.0, 2.0)["error_pct"] > 5
    found = validate.cell_range(MULTIPLES, linear, direct, 5.0, 2.0)
    assert found["state"] == "beyond the sweep" and found["range"] == 16
    found = validate.cell_range(MULTIPLES, direct + 2.01e-3, direct, 5.0, 2.0)
    assert found["state"] == "unresolved"


def test_cell_range_ends_before_a_run_without_a_delay():
    linear, direct = ray([1, 2, 3])
    found = validate.cell_range(MULTIPLES[:3], linear, [direct[0], direct[1], None], 5.0, 2.0)
    assert (found["state"], found["range"]) == ("no result past", 2.0)
    found = validate.cell_range(MULTIPLES[:1], linear[:1], [None], 5.0, 2.0)
    assert found["state"] == "unresolved" and found["range"] is None


def test_cell_range_refuses_garbled_input():
    linear, direct = ray([1, 2])
    with pytest.raises(BesigError, match="equal numbers"):
        validate.cell_range(MULTIPLES, linear, direct, 5.0, 2.0)
    with pytest.raises(BesigError, match="positive and grow"):
        validate.cell_range([2, 1], linear, direct, 5.0, 2.0)
    with pytest.raises(BesigError, match="not a finite number"):
        validate.cell_range(MULTIPLES[:2], [float("nan"), 0.2], direct, 5.0, 2.0)


@pytest.mark.parametrize("cell_range, largest, scale", [
    (100.0, 25.0, 4), (100.0, 25.001, 2), (99.999, 25.0, 2), (100.0, 100.0, 1), (100.0, 12.5, 8), (100.001, 12.5, 8),
])
def test_validation_scale_just_inside_and_just_past(cell_range, largest, scale):
    assert validate.validation_scale(cell_range, largest) == (scale, None)


@pytest.mark.parametrize("order", [0, 1])
def test_each_arc_keeps_its_own_scale(order):
    # 8 x 12 = 96 fits in 100 and 16 x 12 does not; 2 x 12 = 24 fits in 30 and 4 x 12 does not
    per_arc = {"A_Y": {"range": 100.0}, "B_Y": {"range": 30.0}}
    if order:
        per_arc = dict(reversed(list(per_arc.items())))
    found = validate.arc_scales(per_arc, 12.0)
    assert list(found) == list(per_arc)
    assert found == {"A_Y": {"scale": 8, "floor": None}, "B_Y": {"scale": 2, "floor": None}}


def test_validation_scale_never_below_one():
    scale, reason = validate.validation_scale(10.0, 12.0)
    assert scale == 1 and "lies past the cell range" in reason
    assert validate.validation_scale(None, 12.0) == (1, "the cell range is unresolved")
    found = validate.arc_scales({"A_Y": {"range": None}, "B_Y": {"range": 60.0}}, 12.0)
    assert found == {"A_Y": {"scale": 1, "floor": "the cell range is unresolved"}, "B_Y": {"scale": 4, "floor": None}}
    with pytest.raises(BesigError, match="not a positive number"):
        validate.validation_scale(10.0, float("nan"))


def test_percentile_multiple_at_the_shipped_distribution():
    # the 0.99865 quantile of the standard normal is 2.999977, so exp(0.902 x 2.999977) = 14.97
    found = validate.percentile_multiple(config.load(CONFIG))
    assert found == pytest.approx(math.exp(0.902 * 2.999977), rel=1e-6) and round(found, 2) == 14.97


MEDIANS = [1e-3, 2e-3]


@pytest.mark.parametrize("order", [0, 1])
def test_dominant_share_in_both_orders(order):
    # shares g^2 Var: 4 x 1 = 4 against 0.25 x 9 = 2.25
    g, variances = [2.0, -0.5], [1.0, 9.0]
    if order:
        g, variances = g[::-1], variances[::-1]
    assert validate.dominant_share(g, variances) == order


@pytest.mark.parametrize("variances", [[1.0], [1.0, 9.0, 4.0]])
def test_dominant_share_refuses_unpaired_input(variances):
    with pytest.raises(BesigError, match="do not pair up"):
        validate.dominant_share([2.0, -0.5], variances)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_runs_of_a_two_device_arc(monkeypatch, sign):
    # the direct run answers with the linear sum, so each row holds the linear sum it was given
    from besig.rtn import Distribution
    from test_step_study import Recorder
    case = SimpleNamespace(name="A_Y", arc={"name": "A_Y"}, input_edges=["rise"], output_edge=lambda e: "fall")
    g = {"delay_g": [sign * 2.0, sign * -0.5], "slew_g": [1.0, 0.4]}
    cell = Recorder([case], {"largest": (2.5, 0.3)})

    def direct(runner, ctx, case, points, estimate, label, shifts):
        vector = np.array([shifts["XN0"], shifts["XP0"]])
        return {"rise_largest": (1.0 + np.dot(g["delay_g"], vector), 0.5 + np.dot(g["slew_g"], vector))}

    monkeypatch.setattr(validate, "attempt", direct)
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    setup = config.load(CONFIG)
    setup.distribution = dict(setup.distribution, tail_draws=20000)
    rows = validate.tail_runs(setup, None, cell, {("A_Y", "largest"): {"fall": g}}, np.array(MEDIANS),
                              {"A_Y": {"scale": 4, "floor": None}}, {"A_Y": 25})
    assert [(r["run"], r["kind"]) for r in rows] == [(run, kind) for run in ("dominant", "upper", "lower")
                                                     for kind in ("delay", "slew")]
    assert all(r["pass"] and r["scale"] == 4 for r in rows)
    # XN0's share 4 Var(XN0) is above XP0's 0.25 Var(XP0), and a narrower device has the larger variance
    dominant, upper, lower = rows[0], rows[2], rows[4]
    assert dominant["device"] == "XN0" and dominant["shifts_v"] == pytest.approx([4 * 14.97 * 1e-3, 0], rel=1e-3)
    transistors = cell.kit["transistors"]
    drawn = Distribution(setup.distribution).draw(transistors, 20000, setup.distribution["seed"])
    sums = drawn @ g["delay_g"]
    ordered = np.sort(sums)
    # nearest rank: the ceil(0.99865 x 20000) = 19973rd and ceil(0.00135 x 20000) = 27th sums in order
    for row, rank in ((upper, 19973), (lower, 27)):
        assert row["rank"] == rank
        assert row["shifts_v"] == pytest.approx((4 * drawn[row["draw"]]).tolist(), rel=1e-12)
        assert sums[row["draw"]] == pytest.approx(ordered[rank - 1], rel=1e-9)
        assert row["tail_ps"] == pytest.approx(4e3 * ordered[rank - 1], rel=1e-9)
        assert row["table"] == pytest.approx(4 * ordered[rank - 1], rel=1e-9)
    assert upper["tail_ps"] > lower["tail_ps"]


@pytest.mark.parametrize("order", [0, 1])
def test_chosen_draws_take_the_largest_in_size_then_a_share(order):
    linear = [0.1, -0.9, 0.3, 0.2, 0.8, 0.05, 0.0, 0.4, 0.6, 0.7]
    if order:
        linear = linear[::-1]
    found = validate.chosen_draws(linear, 2, 0.25)
    top = {1, 4} if order == 0 else {8, 5}
    assert {k for k, by in found if by == "largest"} == top
    shared = [k for k, by in found if by == "share"]
    assert len(shared) == 2 and not set(shared) & top
    with pytest.raises(BesigError, match="draw selection"):
        validate.chosen_draws(linear, 11, 0.1)


def sigma_cell(g_value):
    from besig.bench import cases
    setup = config.load(CONFIG)
    inverter = {"transistors": [{"name": "XN0", "type": "nmos", "w": 0.74e-6, "l": 0.13e-6, "ng": 1}]}
    case = SimpleNamespace(name="A_Y", arc={"name": "A_Y"}, input_edges=["rise"], output_edge=lambda e: "fall")
    cell = SimpleNamespace(kit=inverter, cases=[case], points={"largest": (2.5, 0.3)})
    store = {("A_Y", "largest"): {"fall": {"delay_g": [g_value]}}}
    return setup, cell, store


@pytest.mark.parametrize("sigma_ps, floor", [(9.99, True), (10.0 * (1 + 1e-9), False)])
def test_floor_named_under_ten_picoseconds(sigma_ps, floor):
    from besig.rtn import Distribution
    setup, _, _ = sigma_cell(1.0)
    variance = Distribution(setup.distribution).moments(0.74e-6, 0.13e-6)[1]
    g = sigma_ps * 1e-3 / (4 * variance ** 0.5)
    setup, cell, store = sigma_cell(g)
    rows = validate.scaled_sigmas(setup, cell, store, {"A_Y": {"scale": 4, "floor": None}})
    assert rows[0]["sigma_ps"] == pytest.approx(sigma_ps, rel=1e-9) and rows[0]["floor"] is floor
    found = validate.floors({"cells": {"inv": {"sigmas": rows}}}, "inv")
    assert len(found) == (1 if floor else 0)


def test_draw_row_of_the_inverter_by_hand(inverter):
    # one draw at scale 8: each shift from its standard normal value and the 1/(W L) law, then equation (7)
    import math
    from besig import report
    setup, runner, cell, store = inverter
    medians = cell.medians(setup)
    normal = cell.normal(setup)
    shifts = 8 * medians * np.exp(0.902 * normal)
    scales = {"A_Y": {"scale": 8, "floor": None}}
    rows = validate.draw_gate(setup, runner, cell, store, {"A_Y": shifts}, scales, {"A_Y": 25})
    worst = max(rows, key=lambda r: r["error_ps"] / r["allowed_ps"])
    k = worst["sample"]
    by_hand = [8 * 1e-3 * math.exp(-0.15 + math.log(0.140 * 0.065 / (0.74 * 0.13)) + 0.902 * normal[k][0]),
               8 * 1e-3 * math.exp(-0.15 + math.log(0.140 * 0.065 / (1.12 * 0.13)) + 0.902 * normal[k][1])]
    assert cell.devices == ["XN0", "XP0"] and worst["shifts_v"] == pytest.approx(by_hand, rel=1e-12)
    g = store[(worst["case"], worst["point"])][worst["edge"]][f"{worst['kind']}_g"]
    linear = g[0] * by_hand[0] + g[1] * by_hand[1]
    assert worst["table"] == pytest.approx(linear, rel=1e-12) and worst["scale"] == 8
    found = {"corner": "nom", "cells": {cell.name: {"arc_ranges": {"A_Y": {"range": 100.0}}, "draws": rows,
                                                    "tails": [], "sigmas": [], "scales": scales,
                                                    "steps": {"A_Y": settled_step()},
                                                    "draw": {"largest_draw": 12.0, "samples": 200, "seed": 1}}}}
    assert f"{linear * 1e3:.2f} ps against {worst['simulated'] * 1e3:.2f} ps" in "\n".join(
        report.draw_gate_lines([found]))
    # each chosen draw gives a delay row and a slew row
    assert sorted({r["kind"] for r in rows}) == ["delay", "slew"]
    assert len(rows) == 2 * 4 * (int(setup.validate["draw_largest"])
                                 + round(float(setup.validate["draw_share"]) * (int(setup.validate["samples"]) - 2)))


def pending_rows():
    from conftest import ROOT
    return {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}


def report_table(title):
    from conftest import ROOT
    text = (ROOT / "reports" / "linearity.md").read_text()
    assert f"## {title}\n" in text, f"reports/linearity.md has no section {title}"
    block = text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]
    return [[c.strip() for c in line.strip("|").split("|")] for line in block.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner")]


def test_report_misses_stand_in_pending():
    # an arc that passes but whose committed side file still leaves it out waits for its pair's rebuild
    from conftest import ROOT
    rows = pending_rows()
    texts = dict(line.split(None, 1) for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line)
    assert report_table("Floor points")
    assert not [row for row in rows if row.startswith("floor:")]
    for corner, cell, arc, *rest in report_table("Departures"):
        assert f"departure:{cell}/{corner}/{arc}" in rows
    left = {}
    for title in ("Draw gate", "Tail runs", "Step study"):
        # the runs table of the step study has three columns
        for corner, cell, arc, *rest in (row for row in report_table(title) if len(row) > 3):
            key = f"arc:{cell}/{corner}/{arc}"
            left[key] = left.get(key, False) or rest[-1] == "left out" or rest[-1].startswith(
                ("miss", "settled; coefficients"))
    assert left
    for key, missed in left.items():
        # a pair republished after the run stands as a report row until the next library validation
        cell, corner = key.split(":", 1)[1].split("/")[:2]
        if missed:
            assert key in rows or f"report:{cell}/{corner}" in rows, key
        else:
            assert key not in rows or "waits for its pair's rebuild" in texts[key], key


@pytest.mark.parametrize("key, value, words", [
    ("samples", None, "validate.samples must be a whole number, not None"),
    ("samples", 1, "validate.samples must be at least 2"),
    ("seed", 4.5, "validate.seed must be a whole number"),
    ("cell_multiples", [], "validate.cell_multiples must be a list of numbers"),
    ("cell_multiples", [1, "2"], "validate.cell_multiples must be a list of numbers"),
    ("draw_share", True, "validate.draw_share must be a number"),
])
def test_missing_or_garbled_draw_settings_fail(key, value, words):
    setup = config.load(CONFIG)
    setup.validate = dict(setup.validate)
    if value is None:
        setup.validate.pop(key)
    else:
        setup.validate[key] = value
    with pytest.raises(BesigError, match=words):
        validate.settings_of(setup)


@pytest.mark.parametrize("bent", ["delay", "slew"])
def test_cell_range_is_read_on_delay_and_slew(monkeypatch, bent):
    # the linear sum of the bent table leaves 5% between 4 and 8 times the median, the other never does
    case = SimpleNamespace(name="A_Y", arc={"name": "A_Y"}, input_edges=["rise"], output_edge=lambda e: "fall")
    medians = np.array([1e-4, 2e-4])
    g = {"delay_g": [2.0, 1.0], "slew_g": [1.5, 3.0]}
    cell = SimpleNamespace(devices=["XN0", "XP0"], cases=[case], points={"largest": (2.5, 0.3)}, ctx=None,
                           estimate=None, base=25, context_at=lambda cap: None,
                           nominal_at=lambda case, cap, runner=None: {"rise_largest": (1.0, 0.5)})
    store = {("A_Y", "largest"): {"fall": g}}

    def fake(runner, ctx, case, points, estimate, label, shifts):
        vector = np.array([shifts["XN0"], shifts["XP0"]])
        delay, slew = np.dot(g["delay_g"], vector), np.dot(g["slew_g"], vector)
        m = vector[0] / medians[0]
        if bent == "delay":
            delay *= 1 + 0.01 * m
        else:
            slew *= 1 + 0.01 * m
        return {"rise_largest": (1.0 + delay, 0.5 + slew)}

    monkeypatch.setattr(validate, "attempt", fake)
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    setup = SimpleNamespace(path="besig.toml", linearity={"sum_limit_pct": 5.0, "sum_limit_ps": 0.0001},
                            validate={"samples": 200, "seed": 1, "cell_multiples": [1, 2, 4, 8, 16], "draw_largest": 2,
                                      "draw_share": 0.03, "sigma_target_ps": 10.0, "step_halvings": 4,
                                      "step_rounds": 4},
                            distribution={"tail_quantile": 0.99865, "s": 0.902})
    rows = validate.cell_ranges(setup, None, cell, store, medians)
    assert [(r["kind"], r["state"]) for r in rows] == [
        ("delay", "read" if bent == "delay" else "beyond the sweep"),
        ("slew", "read" if bent == "slew" else "beyond the sweep")]
    # the error over its bound is 0.2 m / (1 + 0.01 m), read between 4 and 8 times the median
    found = validate.arc_ranges(setup, cell, rows, medians)["A_Y"]
    assert found["range"] == pytest.approx(4 + (1 - 0.8 / 1.04) / (1.6 / 1.08 - 0.8 / 1.04) * 4, rel=1e-9)
    assert f"fall {bent} at the largest point" in found["at"]


def test_nominal_is_the_zero_point_of_every_shifted_run(inverter):
    # a run with every source at zero, in the deck of a shifted run, gives the nominal to the last printed digit
    setup, runner, cell, _ = inverter
    case = cell.cases[0]
    for place in cell.points:
        for input_edge in case.input_edges:
            key = f"{input_edge}_{place}"
            point = Point(key, *cell.points[place], input_edge)
            found = validate.measured(runner, cell.ctx, case, [point], cell.estimate, "zero",
                                      dict.fromkeys(cell.devices, 0.0))
            assert found[key] == cell.nominal[case.name][key]


@pytest.mark.parametrize("step, words", [(None, "no step study for sg13g2_inv_1 A_Y"),
                                         ({"settled": "yes"}, "the step study of sg13g2_inv_1 A_Y is garbled")])
def test_missing_or_garbled_step_study_fails_liberty(tmp_path, step, words):
    found = result([draw("A_Y", True)])
    steps = found["cells"]["sg13g2_inv_1"]["steps"]
    if step is None:
        steps.pop("A_Y")
    else:
        steps["A_Y"] = settled_step() | step
    setup, cell = listed_setup(tmp_path, found)
    with pytest.raises(BesigError, match=f"validate/nom.json: {words}"):
        liberty.write(setup, cell, "nom")


def test_step_study_miss_leaves_the_arc_out_of_the_side_file(tmp_path):
    found = result([draw("A_Y", True)], steps={"A_Y": settled_step(settled=False)})
    setup, cell = listed_setup(tmp_path, found)
    with pytest.raises(liberty.LeftOut, match="every arc is left out: A_Y: step study at nom: the step study does "
                                              "not settle in round 1 at scale 1"):
        liberty.write(setup, cell, "nom")
