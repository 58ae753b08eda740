import math

import pytest

from besig import BesigError, direct


@pytest.mark.parametrize("table, simulated, passed, governed", [
    (0.1049, 0.100, True, "5%"), (0.1051, 0.100, False, "5%"),
    (0.0951, 0.100, True, "5%"), (0.0949, 0.100, False, "5%"),
    (0.0219, 0.020, True, "2 ps"), (0.0221, 0.020, False, "2 ps"),
    (0.0181, 0.020, True, "2 ps"), (0.0179, 0.020, False, "2 ps"),
])
def test_limits_in_both_orders(table, simulated, passed, governed):
    row = direct.within(table, simulated)
    assert row["pass"] is passed
    assert row["governed_by"] == governed


@pytest.mark.parametrize("table, simulated", [(None, 0.1), (0.1, float("nan")), (True, 0.1), ("0.1", 0.1)])
def test_garbled_values_fail(table, simulated):
    with pytest.raises(BesigError, match="not a finite number"):
        direct.within(table, simulated)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_both_orders(order):
    rows = [{"arc": "a", "error_ps": 1.0, "allowed_ps": 2.0}, {"arc": "b", "error_ps": 3.0, "allowed_ps": 4.0}]
    assert direct.worst_of(rows if order == 0 else rows[::-1])["arc"] == "b"


def test_points_of_the_reference():
    index_1, index_2 = [0.0186, 0.0576, 0.174, 0.33, 2.5], [0.0055, 0.05, 0.0825, 0.13]
    points = direct.points_of(index_1, index_2, (0.174, 0.0825))
    assert points["grid"] == (0.174, 0.0825)
    assert all(math.isclose(a, b) for a, b in zip(points["between"], (0.252, 0.10625)))


@pytest.mark.parametrize("reference", [(0.2, 0.0825), (2.5, 0.0825), (0.174, 0.13)])
def test_reference_off_the_grid_or_at_its_end_fails(reference):
    with pytest.raises(BesigError, match="not on the written grid"):
        direct.points_of([0.0186, 0.174, 2.5], [0.0055, 0.0825, 0.13], reference)


def test_missing_or_garbled_side_file_fails(tmp_path):
    with pytest.raises(BesigError, match="does not exist"):
        direct.read_side_file(tmp_path / "none.lib", "sg13g2_inv_1")
    (tmp_path / "bad.lib").write_text("library (x) { cell (sg13g2_inv_1) { pin (A) { ")
    with pytest.raises(BesigError, match="cannot be parsed"):
        direct.read_side_file(tmp_path / "bad.lib", "sg13g2_inv_1")


def test_side_file_without_a_table_fails(tmp_path):
    from test_three_state import three_state_inputs, write_three_state
    path, _ = write_three_state(tmp_path, *three_state_inputs())
    pins, timings = direct.read_side_file(path, "sg13g2_ebufn_2")
    assert pins["Z"] == {"rise_capacitance": 0.0051, "fall_capacitance": 0.0049}
    assert [t["timing_type"] for t in timings] == ["combinational", "three_state_enable", "three_state_disable"]
    text = path.read_text()
    start = text.index("    rise_transition (")
    end = text.index("    }", start) + len("    }")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(BesigError, match="has no rise_transition"):
        direct.read_side_file(path, "sg13g2_ebufn_2")
