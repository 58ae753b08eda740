import itertools

import pytest

from besig import BesigError
from besig.arcs import combinational, parse_function


def levels(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


@pytest.mark.parametrize("text, pins, reference", [
    ("!(A+B+C)", ["A", "B", "C"], lambda v: not (v["A"] or v["B"] or v["C"])),
    ("!(A&B)", ["A", "B"], lambda v: not (v["A"] and v["B"])),
    ("(A^B)", ["A", "B"], lambda v: v["A"] != v["B"]),
    ("(A0&!S)|(A1&S)", ["A0", "A1", "S"], lambda v: v["A1"] if v["S"] else v["A0"]),
    ("!((A1&A2)|B1)", ["A1", "A2", "B1"], lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    ("A'", ["A"], lambda v: not v["A"]),
    ("(A*B)'+C", ["A", "B", "C"], lambda v: not (v["A"] and v["B"]) or v["C"]),
    ("A B", ["A", "B"], lambda v: v["A"] and v["B"]),
    ("A !B + C", ["A", "B", "C"], lambda v: (v["A"] and not v["B"]) or v["C"]),
])
def test_truth_table(text, pins, reference):
    function, used = parse_function(text, pins)
    assert used == set(pins)
    for state in levels(pins):
        assert bool(function(state)) == bool(reference(state)), (text, state)


def test_support_is_only_used_pins():
    _, used = parse_function("!A", ["A", "B"])
    assert used == {"A"}


@pytest.mark.parametrize("text, fault", [
    ("!(A+D)", "unknown pin 'D'"),
    ("!(A+B", "unbalanced parentheses"),
    ("((A&B)", "unbalanced parentheses"),
    ("A&B)", r"unexpected '\)'"),
    ("", "is empty"),
    ("   ", "is empty"),
    ("A$B", "unexpected character '\\$'"),
    ("A&", "ends early"),
])
def test_bad_function(text, fault):
    with pytest.raises(BesigError, match=fault):
        parse_function(text, ["A", "B"])


def cell_of(name, functions, inputs):
    pins = {p: {"direction": "input"} for p in inputs}
    for out, function in functions.items():
        pins[out] = {"direction": "output"} if function is None else {"direction": "output", "function": function}
    return {"cell": name, "pins": pins}


@pytest.mark.parametrize("name, inputs", [
    ("sg13g2_inv_1", ["A"]),
    ("sg13g2_nor3_1", ["A", "B", "C"]),
])
def test_shipped_cells_one_arc_per_input(shipped, name, inputs):
    cell = dict(shipped["cells"][name], cell=name)
    arcs = combinational(cell)
    assert [a["related_pin"] for a in arcs] == inputs
    for arc in arcs:
        assert arc["pin"] == "Y"
        assert arc["timing_type"] == "combinational"
        assert arc["timing_sense"] == "negative_unate"
        assert arc["when"] is None
        assert arc["states"] == [{p: 0 for p in inputs if p != arc["related_pin"]}]


def test_xor_splits_by_when():
    arcs = combinational(cell_of("xor", {"X": "(A^B)"}, ["A", "B"]))
    assert len(arcs) == 4
    for pin, other in (("A", "B"), ("B", "A")):
        groups = {a["when"]: a for a in arcs if a["related_pin"] == pin}
        assert set(groups) == {f"!{other}", other}
        assert groups[f"!{other}"]["timing_sense"] == "positive_unate"
        assert groups[other]["timing_sense"] == "negative_unate"
        assert groups[f"!{other}"]["states"] == [{other: 0}]
        assert groups[other]["states"] == [{other: 1}]
    assert len({a["name"] for a in arcs}) == 4


def test_a21oi_groups_sensitising_states():
    arcs = {a["related_pin"]: a for a in combinational(cell_of("a21oi", {"Y": "!((A1&A2)|B1)"}, ["A1", "A2", "B1"]))}
    assert set(arcs) == {"A1", "A2", "B1"}
    b1 = arcs["B1"]
    assert b1["timing_sense"] == "negative_unate"
    assert b1["when"] is None
    assert b1["states"] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert arcs["A1"]["states"] == [{"A2": 1, "B1": 0}]
    assert arcs["A2"]["states"] == [{"A1": 1, "B1": 0}]


def test_output_without_function():
    with pytest.raises(BesigError, match="output Y has no function"):
        combinational(cell_of("broken", {"Y": None}, ["A"]))
