import json
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError, config, kit, liberty, spice, validate
from besig.bench import Point
from besig.characterise import run_points
from besig.direct import within
from conftest import CONFIG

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


def row(arc, passed, error=1.0, point="largest"):
    return {"cell": "sg13g2_inv_1", "arc": arc, "case": f"{arc}_case", "edge": "fall", "point": point,
            "pattern": "all_up", "size_v": 0.026, "table": 0.1, "simulated": 0.105, "error_pct": error,
            "governed_by": "5%", "pass": passed}


def result(rows, reason=None):
    return {"corner": "nom", "reason": reason, "rows": rows}


@pytest.mark.parametrize("order", [0, 1])
def test_missed_linear_sum_names_its_arc(order):
    rows = [row("A_Y", True), row("B_Y", False, 6.2, "reference")]
    found = validate.misses(result(rows if order == 0 else rows[::-1]), "sg13g2_inv_1", ["A_Y", "B_Y"], "file")
    assert list(found) == ["B_Y"] and "6.20%" in found["B_Y"][0] and "reference point" in found["B_Y"][0]


def test_unrun_linear_sum_misses_every_listed_arc():
    found = validate.misses(result([], "the inv positive range is unresolved"), "sg13g2_inv_1", ["A_Y"], "file")
    assert found == {"A_Y": ["linear sum not run at nom: the inv positive range is unresolved"]}


def test_listed_arc_without_a_row_fails():
    with pytest.raises(BesigError, match="file: no linear-sum row for sg13g2_inv_1 B_Y"):
        validate.misses(result([row("A_Y", True)]), "sg13g2_inv_1", ["A_Y", "B_Y"], "file")
    with pytest.raises(BesigError, match="file: no linear-sum rows"):
        validate.misses({"corner": "nom"}, "sg13g2_inv_1", ["A_Y"], "file")


def test_missing_validation_file_fails(tmp_path):
    setup = SimpleNamespace(build=tmp_path / "build")
    with pytest.raises(BesigError, match="nom.json does not exist: run `besig validate` first"):
        validate.load(setup, "nom")


@pytest.mark.parametrize("entries, words", [
    ([], "must list at least one arc"),
    ([{"cell": "sg13g2_inv_1"}], "needs exactly a cell and an arc"),
    ([{"cell": "sg13g2_inv_1", "arc": "A_Y"}] * 2, "lists sg13g2_inv_1 A_Y twice"),
])
def test_garbled_validation_list_fails(entries, words):
    setup = SimpleNamespace(path="besig.toml", validate={"arcs": entries, "corners": ["nom"]})
    with pytest.raises(BesigError, match=words):
        validate.listed(setup)


def listed_setup(tmp_path, passed):
    from test_liberty import CELL, build_folder, case
    setup = build_folder(tmp_path, case("header.json"), case(f"{CELL}.char.json"), case(f"{CELL}.var.json"))
    setup.validate = {"corners": ["nom"], "arcs": [{"cell": CELL, "arc": "A_Y"}]}
    (setup.build / "validate").mkdir()
    (setup.build / "validate" / "nom.json").write_text(json.dumps(result([row("A_Y", passed, 5.01)])))
    return setup, CELL


def test_missed_linear_sum_leaves_the_arc_out(tmp_path):
    setup, cell = listed_setup(tmp_path, False)
    with pytest.raises(liberty.LeftOut, match="every arc is left out: A_Y: linear sum: .* 5.01%"):
        liberty.write(setup, cell, "nom")


def test_passed_linear_sum_keeps_the_arc(tmp_path):
    setup, cell = listed_setup(tmp_path, True)
    path, dropped = liberty.write(setup, cell, "nom")
    assert path.is_file() and dropped == {}


def test_listed_pair_without_validation_fails(tmp_path):
    setup, cell = listed_setup(tmp_path, True)
    (setup.build / "validate" / "nom.json").unlink()
    with pytest.raises(BesigError, match="run `besig validate` first"):
        liberty.write(setup, cell, "nom")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    setup = config.load(CONFIG)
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


def test_linear_sum_against_a_second_run_at_nom(inverter):
    # every device 10 mV weaker: the falling output slows, mostly through XN0, and the rising one through XP0
    setup, runner, cell, store = inverter
    size = 0.010
    rows = validate.linear_sums(setup, runner, cell, store, size)
    case = cell.cases[0]
    for edge, input_edge, device in (("fall", "rise", "XN0"), ("rise", "fall", "XP0")):
        found = next(r for r in rows if r["edge"] == edge and r["point"] == "reference" and r["pattern"] == "all_up")
        g = store[(case.name, "reference")][edge]["delay_g"]
        assert found["table"] == pytest.approx(size * sum(g), rel=1e-12)
        assert g[cell.devices.index(device)] > 0 and found["simulated"] > 0
        point = Point(f"{input_edge}_reference", *cell.points["reference"], input_edge)
        nominal = run_points(runner, cell.ctx, case, [point], cell.estimate, "second")[point.key][0]
        shifted = run_points(runner, cell.ctx, case, [point], cell.estimate, "second_shifted",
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
    setup = config.load(CONFIG)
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
