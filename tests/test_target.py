import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from besig import BesigError, slew_target, target
from besig.config import Corner

CASES = Path(__file__).parent / "cases" / "target"
LAST = 2.5074
LAST_SLEWS = {"sg13g2_inv_1": LAST, "sg13g2_nor3_1": 1.263}
V0P6 = Corner("v0p6", "tt", "mos_tt", 0.6, 25.0)


def setup(tmp_path, cells=("sg13g2_inv_1", "sg13g2_nor3_1")):
    return SimpleNamespace(root=tmp_path, slew_target={"cells": list(cells), "limit_pct": 1.0, "rounds": 8},
                           corner={"v0p6": V0P6}.__getitem__)


@pytest.fixture
def series(monkeypatch):
    """find with a fixed series of largest output slews; the input slew of each round is kept."""
    calls = []

    def run(config, values):
        def largest(config, runner, corner, cells, slew):
            calls.append(slew)
            return {"cell": "sg13g2_nor3_1", "case": "C_Y_A0_B0", "input_edge": "fall", "load": 0.3,
                    "output_slew": values[len(calls) - 1]}

        monkeypatch.setattr(target, "largest", largest)
        monkeypatch.setattr(target, "last_slew", lambda config, name: LAST_SLEWS[name])
        return target.find(config, None, "v0p6"), calls

    return run


def test_extension_just_past_last():
    [point] = target.extension(LAST, 2.5075)
    assert point >= 2.5075
    assert point == 2.508


@pytest.mark.parametrize("value", [2.5073, LAST])
def test_extension_inside_or_at_last(value):
    assert target.extension(LAST, value) == []


def test_extension_ends_at_target():
    points = target.extension(LAST, 8 * LAST)
    assert len(points) == 4
    assert points[0] > LAST
    assert all(b > a for a, b in zip(points, points[1:]))
    assert points[-1] >= 8 * LAST


def test_extension_at_most_doubles():
    points = [LAST] + target.extension(LAST, 8 * LAST)
    for a, b in zip(points, points[1:]):
        assert b <= 2 * a, (a, b)


@pytest.mark.parametrize("value, rounded", [(2.507, 2.507), (2.5070001, 2.508), (2.5074, 2.508),
                                            (20.0592, 20.06), (0.012341, 0.01235)])
def test_round_up_four_digits(value, rounded):
    assert target.round_up(value) == rounded
    assert target.round_up(value) >= value


@pytest.mark.parametrize("values, inputs, found", [
    ([3.0, 3.0 * 1.0099], [LAST, 3.0], 3.0 * 1.0099),
    ([3.0, 3.0 * 0.9901], [LAST, 3.0], 3.0),
    ([3.0, 3.0 * 1.0101, 3.0 * 1.0101], [LAST, 3.0, 3.0 * 1.0101], 3.0 * 1.0101),
    ([3.0, 3.0 * 0.9899, 3.0 * 0.9899], [LAST, 3.0, 3.0 * 0.9899], 3.0 * 0.9899),
], ids=["inside rising", "inside falling", "outside rising", "outside falling"])
def test_find_converges_within_limit(tmp_path, series, values, inputs, found):
    data, calls = series(setup(tmp_path), values)
    assert calls == inputs
    assert [r["input_slew"] for r in data["rounds"]] == inputs
    assert data["target"] == found
    assert data["kit_last_slew"] == LAST
    assert data["vdd"] == 0.6
    assert data["extension"] == target.extension(LAST, found)


@pytest.mark.parametrize("cells", [("sg13g2_inv_1", "sg13g2_nor3_1"), ("sg13g2_nor3_1", "sg13g2_inv_1")])
def test_find_starts_at_greatest_last_index(tmp_path, series, cells):
    data, calls = series(setup(tmp_path, cells), [2.0])
    assert calls == [LAST]
    assert data["kit_last_slew"] == LAST


def test_find_stops_below_last_index(tmp_path, series):
    data, calls = series(setup(tmp_path), [2.5073])
    assert len(calls) == 1
    assert data["target"] == LAST
    assert data["extension"] == []


def test_find_goes_on_just_past_last_index(tmp_path, series):
    data, calls = series(setup(tmp_path), [2.5075, 2.5075])
    assert calls == [LAST, 2.5075]
    assert data["target"] == 2.5075
    assert data["extension"] == [2.508]


def test_find_converges_in_last_round(tmp_path, series):
    values = [3.0 * 1.1 ** k for k in range(7)] + [3.0 * 1.1 ** 6 * 1.005]
    data, calls = series(setup(tmp_path), values)
    assert len(calls) == 8
    assert data["target"] == values[-1]


def test_find_rounds_run_out(tmp_path, series):
    values = [3.0 * 1.1 ** k for k in range(9)]
    with pytest.raises(BesigError, match="slew target at v0p6 moved by more than 1.0% after 8 rounds"):
        series(setup(tmp_path), values)


CELLS = {
    "sg13g2_inv_1": {"cell": "sg13g2_inv_1", "pins": {
        "A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A", "max_capacitance": 0.3}}},
    "sg13g2_nand2_1": {"cell": "sg13g2_nand2_1", "pins": {
        "A": {"direction": "input"}, "B": {"direction": "input"},
        "Y": {"direction": "output", "function": "!(A&B)", "max_capacitance": 0.25}}},
}
# output slew of each cell, case and input edge, all unequal
SLEWS = {("sg13g2_inv_1", "A_Y", "rise"): 4.1, ("sg13g2_inv_1", "A_Y", "fall"): 4.2,
         ("sg13g2_nand2_1", "A_Y_B1", "rise"): 4.3, ("sg13g2_nand2_1", "A_Y_B1", "fall"): 4.4,
         ("sg13g2_nand2_1", "B_Y_A1", "rise"): 4.5, ("sg13g2_nand2_1", "B_Y_A1", "fall"): 4.6}


@pytest.mark.parametrize("slowest", list(SLEWS))
def test_largest_over_cells_cases_and_edges(monkeypatch, slowest):
    seen = []

    def output_slews(runner, ctx, case, slew, load):
        seen.append((ctx, case.name, slew, load))
        return {edge: 9.0 if (ctx, case.name, edge) == slowest else SLEWS[ctx, case.name, edge]
                for edge in ("rise", "fall")}

    monkeypatch.setattr(target.kit, "load", lambda config, name: CELLS[name])
    monkeypatch.setattr(target.characterise, "context", lambda config, cell, corner: cell["cell"])
    monkeypatch.setattr(target, "output_slews", output_slews)
    best = target.largest(None, SimpleNamespace(workers=1), "v0p6", list(CELLS), 3.0)
    cell, case, edge = slowest
    assert best == {"cell": cell, "case": case, "input_edge": edge,
                    "load": CELLS[cell]["pins"]["Y"]["max_capacitance"], "output_slew": 9.0}
    assert sorted(seen) == [("sg13g2_inv_1", "A_Y", 3.0, 0.3), ("sg13g2_nand2_1", "A_Y_B1", 3.0, 0.25),
                            ("sg13g2_nand2_1", "B_Y_A1", 3.0, 0.25)]


def placed(tmp_path, text=None, **changes):
    path = slew_target.path_of(setup(tmp_path), "v0p6")
    path.parent.mkdir(parents=True)
    if text is None:
        data = json.loads((CASES / "slew_target.json").read_text()) | changes
        text = json.dumps(data)
    path.write_text(text)
    return path


def test_load_reads_file(tmp_path):
    placed(tmp_path)
    found, data = slew_target.load(setup(tmp_path), "v0p6")
    assert found == tmp_path / "lib" / "v0p6" / "slew_target.json"
    assert data["extension"] == [3.751, 5.613]


def test_load_missing_file(tmp_path):
    path = slew_target.path_of(setup(tmp_path), "v0p6")
    with pytest.raises(BesigError, match=re.escape(f"{path} does not exist")):
        slew_target.load(setup(tmp_path), "v0p6")


@pytest.mark.parametrize("text, changes, fault", [
    ((CASES / "slew_target.json").read_text()[:-60], {}, "cannot be read"),
    ("[]", {}, "not a JSON object"),
    (None, {"corner": "v0p8"}, "not the slew target of corner v0p6"),
    (None, {"extension": [3.751, 3.751]}, "does not increase"),
    (None, {"extension": [3.751, 3.75]}, "does not increase"),
    (None, {"extension": [3.751, True]}, "not a list of numbers"),
    (None, {"extension": "3.751, 5.613"}, "not a list of numbers"),
], ids=["garbled", "not an object", "other corner", "repeated point", "falling point", "boolean point", "text"])
def test_load_bad_file_is_named(tmp_path, text, changes, fault):
    path = placed(tmp_path, text, **changes)
    with pytest.raises(BesigError, match=re.escape(f"{path}: ") + ".*" + fault):
        slew_target.load(setup(tmp_path), "v0p6")


def test_load_just_increasing(tmp_path):
    placed(tmp_path, extension=[3.751, 3.7511])
    assert slew_target.load(setup(tmp_path), "v0p6")[1]["extension"] == [3.751, 3.7511]


@pytest.mark.parametrize("target_value", [None, "5.6123"])
def test_load_without_target_is_named(tmp_path, target_value):
    data = json.loads((CASES / "slew_target.json").read_text())
    del data["target"]
    if target_value is not None:
        data["target"] = target_value
    path = placed(tmp_path, json.dumps(data))
    with pytest.raises(BesigError, match=re.escape(str(path))):
        slew_target.load(setup(tmp_path), "v0p6")


def test_extended_appends_points():
    assert slew_target.extended([0.0186, LAST], {"extension": [2.5075, 5.015]}, "file") == [0.0186, LAST, 2.5075, 5.015]
    assert slew_target.extended([0.0186, LAST], {"extension": []}, "file") == [0.0186, LAST]


@pytest.mark.parametrize("first", [LAST, 2.5073])
def test_extended_must_start_past_last(first):
    with pytest.raises(BesigError, match=r"lib/v0p6/slew_target.json: extension .* does not start past the last "
                                         r"slew index 2.5074"):
        slew_target.extended([0.0186, LAST], {"extension": [first, 5.015]}, "lib/v0p6/slew_target.json")
