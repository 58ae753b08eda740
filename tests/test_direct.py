import math

import numpy as np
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
    from test_three_state import EBUFN, three_state_inputs, write_three_state
    path, _ = write_three_state(tmp_path, *three_state_inputs())
    pins, timings = direct.read_side_file(path, "sg13g2_ebufn_2")
    assert pins["Z"] == {"rise_capacitance": 0.0051, "fall_capacitance": 0.0049}
    assert [t["timing_type"] for t in timings] == ["combinational", "three_state_enable", "three_state_disable"]
    assert [arc["name"] for arc, _ in direct.written_groups(path, EBUFN, timings)[0]] == [
        "A_Z", "TE_B_Z_enable", "TE_B_Z_disable"]
    text = path.read_text()
    disable = text.index("three_state_disable")
    start = text.index("    rise_transition (", disable)
    end = text.index("    }", start) + len("    }")
    path.write_text(text[:start] + text[end:])
    _, timings = direct.read_side_file(path, "sg13g2_ebufn_2")
    with pytest.raises(BesigError, match="arc TE_B_Z_disable, the three_state_disable timing of Z from TE_B, has no "
                                         "rise_transition"):
        direct.written_groups(path, EBUFN, timings)


@pytest.mark.parametrize("timing_type, recorded, absent", [
    ("three_state_disable", [], ["TE_B_Z_disable"]),
    ("combinational", [], None),
    ("combinational", ["A_Z"], ["A_Z"]),
    ("three_state_enable", ["A_Z"], None),
    ("three_state_enable", ["TE_B_Z_enable"], ["TE_B_Z_enable"]),
])
def test_side_file_without_a_timing_group(tmp_path, timing_type, recorded, absent):
    from test_three_state import EBUFN, three_state_inputs, write_three_state
    path, _ = write_three_state(tmp_path, *three_state_inputs())
    _, timings = direct.read_side_file(path, "sg13g2_ebufn_2")
    timings = [t for t in timings if t["timing_type"] != timing_type]
    if absent is None:
        with pytest.raises(BesigError, match=f"no {timing_type} timing of Z from"):
            direct.written_groups(path, EBUFN, timings, recorded)
        return
    groups, found = direct.written_groups(path, EBUFN, timings, recorded)
    assert found == absent
    assert absent[0] not in [arc["name"] for arc, _ in groups]


SLEWS = [0.0186, 0.174, 0.5, 1.0]
LOADS = [0.0055, 0.04, 0.0825, 0.2]


def disable_group():
    """Delay and transition tables of a disable arc, every entry over 40 ps and no two corners alike."""
    values = np.array([[0.06 + 0.1 * s + 0.05 * c + 0.02 * s * c for c in LOADS] for s in SLEWS])
    index = (np.array(SLEWS), np.array(LOADS))
    return {"tables": {"cell_rise": index + (values,), "cell_fall": index + (0.8 * values,),
                       "rise_transition": index + (0.5 * values,), "fall_transition": index + (0.6 * values,)}}


@pytest.mark.parametrize("change, passed", [(1.06, False), (1.04, True)])
def test_disable_delay_against_direct_runs(change, passed):
    from test_three_state import EBUFN, by_name
    arc = by_name(EBUFN)["TE_B_Z_disable"]
    seen = []

    def simulate(case, point, expected, label):
        seen.append((case.name, point.input_edge, point.slew, point.load))
        # the written delay is the run's times the change; the transition matches
        return expected[0] / change, expected[1]

    rows = direct.arc_rows(EBUFN, arc, disable_group(), (0.174, 0.0825), simulate)
    delays = [r for r in rows if r["name"] in ("cell_rise", "cell_fall")]
    assert len(delays) == 4 and all(r["table"] > 0.04 for r in delays)
    for row in delays:
        assert row["governed_by"] == "5%" and row["pass"] is passed
        assert row["error_pct"] == pytest.approx(100 * (change - 1), rel=1e-9)
    assert all(r["pass"] for r in rows if r["name"].endswith("transition"))
    # a disable arc's rise leaves 0 and its fall leaves 1, each on a rising enable pin
    assert sorted({(name, edge) for name, edge, _, _ in seen}) == [("TE_B_Z_disable_A0", "rise"),
                                                                     ("TE_B_Z_disable_A1", "rise")]
    assert np.allclose(sorted({(s, c) for _, _, s, c in seen}), [(0.174, 0.0825), (0.337, 0.14125)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_disable_row_in_both_orders(order):
    from test_three_state import EBUFN, by_name
    arc = by_name(EBUFN)["TE_B_Z_disable"]
    rows = direct.arc_rows(EBUFN, arc, disable_group(), (0.174, 0.0825),
                           lambda case, point, expected, label: (expected[0] / (1.03 if point.slew > 0.2 else 1.08),
                                                                 expected[1]))
    worst = direct.worst_of(rows[::order])
    assert worst["pass"] is False and worst["place"] == "grid" and worst["error_pct"] == pytest.approx(8)


@pytest.mark.parametrize("listed, committed, skipped", [
    (["A_Z", "TE_B_Z_enable", "TE_B_Z_disable"], False, True),
    (["A_Z", "TE_B_Z_enable"], False, False),
    (["A_Z", "TE_B_Z_enable", "TE_B_Z_disable"], True, False),
])
def test_pair_left_out_whole_is_passed_over_only_when_on_record(project, listed, committed, skipped):
    import shutil
    from besig import config, kit
    from conftest import ROOT
    setup = config.load(project / "config" / "besig.toml")
    kit.build(setup, ["sg13g2_ebufn_2"])
    (project / "signoff").mkdir()
    (project / "signoff" / "pending").write_text(
        "".join(f"arc:sg13g2_ebufn_2/v1p0/{arc}  left out of lib/v1p0\n" for arc in listed))
    if committed:
        (project / "lib" / "v1p0").mkdir(parents=True)
        shutil.copy(ROOT / "lib" / "nom" / "sg13g2_ebufn_2.lib", project / "lib" / "v1p0" / "sg13g2_ebufn_2.lib")
    assert direct.left_out_on_record(setup, "sg13g2_ebufn_2", "v1p0") is skipped
    if not skipped and not committed:
        with pytest.raises(BesigError, match="sg13g2_ebufn_2.lib does not exist"):
            direct.check(setup, None, "sg13g2_ebufn_2", "v1p0")
