import json
import math
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from besig import BesigError, arcs, config, kit, liberty, spice, three_state
from besig.bench import DISABLE, Point, cases
from besig.characterise import context, run_points
from conftest import CONFIG, OFF_LIST

EBUFN = {"cell": "sg13g2_ebufn_2", "pins": {
    "A": {"direction": "input"}, "TE_B": {"direction": "input"},
    "Z": {"direction": "output", "function": "A", "three_state": "TE_B"}}}


def with_enable(text):
    return {"cell": "buffer", "pins": {
        "A": {"direction": "input"}, "EN": {"direction": "input"},
        "Z": {"direction": "output", "function": "A", "three_state": text}}}


def by_name(cell):
    return {a["name"]: a for a in arcs.timing_arcs(cell)}


def test_data_arc_holds_the_output_driven():
    arc = by_name(EBUFN)["A_Z"]
    assert arc["timing_type"] == "combinational"
    assert arc["timing_sense"] == "positive_unate"
    assert arc["states"] == [{"TE_B": 0}]


def test_enable_arc_starts_at_the_other_rail():
    arc = by_name(EBUFN)["TE_B_Z_enable"]
    assert arc["timing_type"] == "three_state_enable"
    assert arc["timing_sense"] == "negative_unate"
    # TE_B falls in both states; A sets the rail that Z is driven to
    assert dict(zip([s["A"] for s in arc["states"]], arc["edges"])) == {0: {"fall": "fall"}, 1: {"fall": "rise"}}


def test_disable_arc_rise_leaves_zero():
    arc = by_name(EBUFN)["TE_B_Z_disable"]
    assert arc["timing_type"] == "three_state_disable"
    assert arc["timing_sense"] == "positive_unate"
    assert dict(zip([s["A"] for s in arc["states"]], arc["edges"])) == {0: {"rise": "rise"}, 1: {"rise": "fall"}}


def test_active_high_enable_reverses_the_edges():
    found = by_name(with_enable("!EN"))
    assert found["A_Z"]["states"] == [{"EN": 1}]
    assert found["EN_Z_enable"]["timing_sense"] == "positive_unate"
    assert found["EN_Z_disable"]["timing_sense"] == "negative_unate"
    assert {e for d in found["EN_Z_enable"]["edges"] for e in d} == {"rise"}


def test_cases_run_only_their_own_edges():
    found = {c.name: c for c in cases(EBUFN, arcs.timing_arcs(EBUFN))}
    assert found["A_Z_TE_B0"].edges == {"rise": "rise", "fall": "fall"}
    assert found["TE_B_Z_enable_A1"].edges == {"fall": "rise"}
    assert found["TE_B_Z_disable_A1"].edges == {"rise": "fall"}
    assert found["TE_B_Z_disable_A1"].template("point") == "disable_point.sp"
    assert found["TE_B_Z_enable_A0"].initial(1.2) == ".ic v(z)=1.2"
    assert found["TE_B_Z_enable_A1"].initial(1.2) == ".ic v(z)=0"
    with pytest.raises(BesigError, match="no fall input edge"):
        found["TE_B_Z_disable_A1"].output_edge("fall")


@pytest.mark.parametrize("text, words", [
    ("TE_B &", "output Z three_state: function 'TE_B &': ends early"),
    ("TE_B | X", "output Z three_state: function 'TE_B | X': unknown pin 'X'"),
    ("", "output Z three_state: function '' is empty"),
])
def test_unparsed_three_state_condition_fails(text, words):
    cell = {"cell": "sg13g2_ebufn_2", "pins": EBUFN["pins"] | {"Z": EBUFN["pins"]["Z"] | {"three_state": text}}}
    with pytest.raises(BesigError, match=words.replace("(", r"\(").replace("|", r"\|")):
        arcs.timing_arcs(cell)


@pytest.mark.parametrize("first, second, limit, passed", [
    (1.0499, 1.0, 5.0, True), (1.0501, 1.0, 5.0, False),
    (0.9501, 1.0, 5.0, True), (0.9499, 1.0, 5.0, False),
    (1.2999, 1.0, 30.0, True), (1.3001, 1.0, 30.0, False),
    (0.7001, 1.0, 30.0, True), (0.6999, 1.0, 30.0, False),
])
def test_agreement_limits(first, second, limit, passed):
    assert three_state.agreement(first, second, limit, "case")["pass"] is passed


@pytest.mark.parametrize("first, second, words", [
    (None, 1.0, "first value None"), (1.0, float("nan"), "second value nan"), (1.0, 0.0, "is zero")])
def test_agreement_refuses_garbled_values(first, second, words):
    with pytest.raises(BesigError, match=words):
        three_state.agreement(first, second, 5.0, "case")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_both_orders(order):
    rows = [{"case": "low", "error_pct": 3.0}, {"case": "high", "error_pct": 12.0}]
    rows = rows if order == 0 else rows[::-1]
    assert three_state.worst_of(rows)["case"] == "high"


def test_pull_resistance_by_hand():
    # 0.9 x 1.2 V over the 111 uA that the driver carries a tenth of the supply from its rail
    assert math.isclose(three_state.pull_resistance(1.2, -111e-6), 9729.73, rel_tol=1e-6)
    assert math.isclose(three_state.pull_resistance(1.2, 111e-6), 9729.73, rel_tol=1e-6)
    with pytest.raises(BesigError, match="no current"):
        three_state.pull_resistance(1.2, 0.0)


def line_times(release, resistance, capacitance, middle=0.0, slope=1.0):
    """Times at R, 2R and 4R of a driver that lets go at release, in ns, with the middle one moved off the line
    by a share and the slope scaled."""
    step = slope * math.log(10 / 9) * resistance * capacitance * 1e-3
    times = [release + k * step for k in (1, 2, 4)]
    times[1] += middle * times[1]
    return times


def test_extrapolation_by_hand():
    # 20 kOhm and 5 fF give ln(10/9) x 100 ps = 10.54 ps a step of R
    found = three_state.extrapolation(20e3, line_times(0.03, 20e3, 0.005), 0.005)
    assert found["slope"] * 20e3 == pytest.approx(0.010536, rel=1e-4)
    assert found["intercept"] == pytest.approx(0.03, rel=1e-9)
    assert found["resolved"] and found["line_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("middle, slope, resolved", [
    (0.099, 1.0, True), (0.101, 1.0, False), (-0.099, 1.0, True), (-0.101, 1.0, False),
    (0.0, 1.099, True), (0.0, 1.101, False), (0.0, 0.901, True), (0.0, 0.899, False),
])
def test_extrapolation_limits(middle, slope, resolved):
    found = three_state.extrapolation(20e3, line_times(0.03, 20e3, 0.005, middle, slope), 0.005)
    assert found["resolved"] is resolved
    # the middle time moves the line check only, and the slope comes from the outer two
    assert found["slope_error_pct"] == pytest.approx(100 * abs(slope - 1), abs=1e-6)


@pytest.mark.parametrize("resistance, times, capacitance, words", [
    (0.0, [0.1, 0.2, 0.4], 0.005, "resistance 0.0 is not positive"),
    (1e4, [0.1, 0.2, 0.4], -0.005, "capacitance -0.005 pF is not positive"),
    (1e4, [0.1, 0.2], 0.005, "needs the times at R, 2R and 4R"),
    (1e4, [0.1, float("nan"), 0.4], 0.005, "time nan is not a finite number"),
    (1e4, [0.1, None, 0.4], 0.005, "time None is not a finite number"),
])
def test_extrapolation_refuses_garbled_input(resistance, times, capacitance, words):
    with pytest.raises(BesigError, match=words):
        three_state.extrapolation(resistance, times, capacitance)


def test_off_states_of_the_enable_pin():
    assert three_state.off_states(EBUFN, "Z") == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    never = {"cell": "x", "pins": EBUFN["pins"] | {"Z": EBUFN["pins"]["Z"] | {"three_state": "TE_B & !TE_B"}}}
    with pytest.raises(BesigError, match="never off"):
        three_state.off_states(never, "Z")


@pytest.fixture(scope="module")
def ebufn(tmp_path_factory):
    setup = config.load(CONFIG)
    setup.build = tmp_path_factory.mktemp("three_state") / "build"
    kit.build(setup, ["sg13g2_ebufn_2"])
    cell = kit.load(setup, "sg13g2_ebufn_2")
    runner = spice.Runner(setup, 2)
    return SimpleNamespace(setup=setup, cell=cell, runner=runner)


def disable_cases(cell):
    return {c.state["A"]: c for c in cases(cell, arcs.timing_arcs(cell)) if c.kind == DISABLE}


def hold(ebufn, corner, slew):
    ctx = context(ebufn.setup, ebufn.cell, corner)
    ctx.reference = (slew, 0.0824993)
    out = {}
    for level, case in disable_cases(ebufn.cell).items():
        out[level] = three_state.hold_point(ebufn.runner, ctx, case, slew, (0.2, 0.2))
    return out


def kit_disable_delays(path):
    """The shipped disable delays of sg13g2_ebufn_2 at the third slew index and first load index."""
    from liberty.parser import parse_liberty
    cell = parse_liberty(path.read_text()).get_groups("cell", "sg13g2_ebufn_2")[0]
    pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Z")
    timing = next(t for t in pin.get_groups("timing") if str(t["timing_type"]) == "three_state_disable")
    return {name: float(str(timing.get_groups(name)[0].get_array("values")[2][0]))
            for name in ("cell_rise", "cell_fall")}


@pytest.mark.parametrize("corner", ["nom", "v0p6"])
def test_disable_bench_driven_high_and_low(ebufn, corner):
    found = hold(ebufn, corner, 0.174)
    # driven high pushes current into the held source, driven low pulls it out
    assert found[1]["driven"] > 0 > found[0]["driven"]
    for level in (0, 1):
        assert 0 < found[level]["delay"] < 5e-9
        assert 0 < found[level]["slew"] < 5e-9
    # from low the driver turns off through the enable inverter, one stage later than from high
    assert found[0]["delay"] > found[1]["delay"]


def test_disable_bench_against_the_kit_at_nom(ebufn):
    found = hold(ebufn, "nom", 0.174)
    shipped = kit_disable_delays(ebufn.setup.kit_file("liberty"))
    # a disable arc's cell_rise leaves 0
    assert abs(found[0]["delay"] * 1e9 / shipped["cell_rise"] - 1) < 0.10
    assert abs(found[1]["delay"] * 1e9 / shipped["cell_fall"] - 1) < 0.10


def test_held_output_never_moves_on_a_capacitor(ebufn):
    """The failing case of R1: with both output devices off nothing moves Z, so a 10% move never comes."""
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    case = disable_cases(ebufn.cell)[1]
    values = ctx.point_values(case, Point("cap", 0.174, 0.039, "rise"), (0.2, 0.2))
    deck = spice.render("delay.sp", title="capacitor only", models=ctx.models, section=ctx.corner.section,
                        temp=25, vdd=1.2, options="* default tolerances",
                        stimulus=case.stimulus().replace("<<level_0>>", "0").replace("<<level_1>>", "1.2"),
                        dut=spice.dut_netlist(ebufn.cell), output_load="cload z 0 39f", initial="* none",
                        points=spice.render("pull_point.sp", **values | {"move": "-0.12"}))
    with pytest.raises(BesigError, match="failed"):
        ebufn.runner.run("capacitor_only", deck, 1)


def fake_driver(monkeypatch, level, end_fraction):
    """Replace the cell with a current source into the held output that falls linearly after 100 ps."""
    current = 200e-6
    final = end_fraction * current
    ends = "vdd z" if level == 1 else "z 0"
    line = f"idut {ends} pwl(0 {current} 100p {current} 300p {final} 1 {final})"
    monkeypatch.setattr(spice, "dut_netlist", lambda cell, shifts=None: line)
    # the input ramp crosses 50% at 50 ps + half the 0-100% ramp of a 0.0186 ns 20-80% slew
    return 100e-12 + 200e-12 * (1 - 0.1) / (1 - end_fraction) - (50e-12 + 0.5 * 0.0186e-9 / 0.6)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("end_fraction", [0.095, 0.0999, 0.1001])
def test_ten_percent_current_limit(ebufn, monkeypatch, level, end_fraction):
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    case = disable_cases(ebufn.cell)[level]
    expected = fake_driver(monkeypatch, level, end_fraction)
    point = Point("p", 0.0186, 0.0824993, "rise")
    # the current must end under the 10% level, since the time above it is counted to the end of the run
    if end_fraction > 0.1:
        with pytest.raises(BesigError, match=f"still {100 * end_fraction:.3g}% of its driven value"):
            run_points(ebufn.runner, ctx, case, [point], lambda c, p: (0.3, 0.3), f"fake{level}")
        return
    found = run_points(ebufn.runner, ctx, case, [point], lambda c, p: (0.3, 0.3), f"fake{level}")
    assert math.isclose(found["p"][0] * 1e-9, expected, rel_tol=0.01)


def three_state_inputs():
    """The inverter case of tests/cases/liberty turned into a three-state buffer with three arc kinds."""
    from test_liberty import case
    header, char, var = case("header.json"), case("sg13g2_inv_1.char.json"), case("sg13g2_inv_1.var.json")
    char, var = json.loads(json.dumps(char)), json.loads(json.dumps(var))
    char["cell"] = var["cell"] = "sg13g2_ebufn_2"
    a = char["pins"]["A"]
    char["pins"] = {"A": a, "TE_B": dict(a),
                    "Z": {"direction": "output", "function": "A", "three_state": "TE_B", "max_capacitance": 0.6,
                          "capacitance": 0.005, "rise_capacitance": 0.0051, "fall_capacitance": 0.0049}}
    template = char["arcs"][0]
    kinds = [("A_Z", "A", "combinational", "positive_unate"),
             ("TE_B_Z_enable", "TE_B", "three_state_enable", "negative_unate"),
             ("TE_B_Z_disable", "TE_B", "three_state_disable", "positive_unate")]
    char["arcs"] = [template | {"name": n, "pin": "Z", "related_pin": p, "timing_type": t, "timing_sense": s}
                    for n, p, t, s in kinds]
    var["arcs"] = [var["arcs"][0] | {"name": n} for n, _, _, _ in kinds]
    rows = [{"arc": "TE_B_Z_disable", "case": f"TE_B_Z_disable_A{level}", "slew": 0.174, "resistance": 9744.0,
             "capacitance": 0.0044, "times": [0.0653, 0.0794, 0.1058], "slope": 1.39e-6, "expected_slope": 4.61e-7,
             "line_error_pct": 0.77, "line_limit_pct": 10.0, "slope_error_pct": 8.0, "slope_limit_pct": 10.0,
             "resolved": True, "intercept": 0.08, "first": 0.08, "second": 0.09, "error_pct": 11.1,
             "limit_pct": 30.0, "pass": True} for level in (0, 1)]
    char["three_state_checks"] = {
        "capacitance": {"pass": True, "worst": {"first": 0.005, "second": 0.00501, "error_pct": 0.2,
                                                "limit_pct": 5.0, "state": {"A": 0}, "direction": "rise"}},
        "disable": {"pass": True, "rows": rows}}
    return header, char, var


def write_three_state(tmp_path, header, char, var):
    from test_liberty import NOM
    build = tmp_path / "build"
    for folder, name, data in (("kit", "header.json", header), ("char/nom", "sg13g2_ebufn_2.json", char),
                               ("var/nom", "sg13g2_ebufn_2.json", var)):
        (build / folder).mkdir(parents=True, exist_ok=True)
        (build / folder / name).write_text(json.dumps(data))
    return liberty.write(SimpleNamespace(build=build, corner={"nom": NOM}.__getitem__, validate=OFF_LIST), "sg13g2_ebufn_2", "nom")


def read_by_opensta(folder, path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (folder / "read.tcl").write_text(f"read_liberty {path}\nreport_lib_cell sg13g2_ebufn_2\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "read.tcl"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    return log


def test_three_state_side_file(tmp_path):
    path, dropped = write_three_state(tmp_path, *three_state_inputs())
    text = path.read_text()
    assert dropped == {}
    assert 'three_state : "TE_B";' in text
    assert "rise_capacitance : 0.0051;" in text and "fall_capacitance : 0.0049;" in text
    for kind in ("combinational", "three_state_enable", "three_state_disable"):
        assert f"timing_type : {kind};" in text
    read_by_opensta(tmp_path, path)


@pytest.mark.parametrize("level", [0, 1])
def test_missed_disable_check_leaves_the_arc_out(tmp_path, level):
    header, char, var = three_state_inputs()
    row = char["three_state_checks"]["disable"]["rows"][level]
    row |= {"second": 0.1144, "error_pct": 30.07, "pass": False}
    char["three_state_checks"]["disable"]["pass"] = False
    path, dropped = write_three_state(tmp_path, header, char, var)
    assert list(dropped) == ["TE_B_Z_disable"]
    assert f"TE_B_Z_disable_A{level}" in dropped["TE_B_Z_disable"][0] and "30%" in dropped["TE_B_Z_disable"][0]
    text = path.read_text()
    assert "three_state_disable" not in text and "three_state_enable" in text
    read_by_opensta(tmp_path, path)


def test_missed_capacitance_check_leaves_the_cell_out(tmp_path):
    header, char, var = three_state_inputs()
    check = char["three_state_checks"]["capacitance"]
    check["pass"] = False
    check["worst"] |= {"second": 0.00526, "error_pct": 5.03}
    with pytest.raises(liberty.LeftOut, match="output capacitance.*5.0%"):
        write_three_state(tmp_path, header, char, var)


def test_three_state_output_without_checks_fails(tmp_path):
    header, char, var = three_state_inputs()
    del char["three_state_checks"]["disable"]
    with pytest.raises(BesigError, match="no capacitance or disable check"):
        write_three_state(tmp_path, header, char, var)


def test_opensta_adds_the_driver_capacitance(tmp_path):
    """The premise of the load convention: OpenSTA counts Z's own capacitance in the net it looks up."""
    path, _ = write_three_state(tmp_path, *three_state_inputs())
    (tmp_path / "top.v").write_text("module top (a, e, z);\n  input a, e;\n  output z;\n"
                                    "  sg13g2_ebufn_2 u1 (.A(a), .TE_B(e), .Z(z));\nendmodule\n")
    (tmp_path / "net.tcl").write_text(f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
                                      "set_load 0.02 [get_ports z]\nreport_net -digits 5 z\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "net.tcl"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    # the fall and rise capacitances of Z give the two ends of the range
    low, high = map(float, re.search(r"Total capacitance: ([\d.]+)-([\d.]+)", log).groups())
    assert math.isclose(low, 0.02 + 0.0049, abs_tol=1e-5), log
    assert math.isclose(high, 0.02 + 0.0051, abs_tol=1e-5), log


@pytest.mark.parametrize("edge, offset", [("rise", 0.0051), ("fall", 0.0049)])
def test_bench_load_is_the_index_less_the_output_capacitance(ebufn, edge, offset):
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    ctx.load_offset = {"rise": 0.0051, "fall": 0.0049}
    case = next(c for c in cases(ebufn.cell, arcs.timing_arcs(ebufn.cell)) if c.name == "A_Z_TE_B0")
    values = ctx.point_values(case, Point("p", 0.174, 0.01, edge), (0.1, 0.1))
    assert math.isclose(float(values["load"]), (0.01 - offset) * 1e-12, rel_tol=1e-5)
    with pytest.raises(BesigError, match="not above the output's own"):
        ctx.point_values(case, Point("p", 0.174, offset, edge), (0.1, 0.1))


def test_disable_coefficient_by_second_simulation(ebufn):
    """dtau/dVT of the footer nMOS on the disable arc from low, against runs shifted by +-20 mV."""
    from besig.sensitivity import run_point
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    case = disable_cases(ebufn.cell)[0]
    names = [t["name"] for t in ebufn.cell["transistors"]]
    coefficient = run_point(ebufn.runner, ctx, case, 0.174, 0.0824993, lambda c, p: (0.1, 0.05), 5.0,
                            "k")["rise"]["delay_g"][names.index("XN3")]
    point = [Point("p", 0.174, 0.0824993, "rise")]
    weaker = run_points(ebufn.runner, ctx, case, point, lambda c, p: (0.1, 0.05), "up", {"XN3": 0.02})["p"][0]
    stronger = run_points(ebufn.runner, ctx, case, point, lambda c, p: (0.1, 0.05), "down", {"XN3": -0.02})["p"][0]
    # a weaker footer lets go of Z sooner, so the coefficient is negative
    assert coefficient < 0
    assert abs((weaker - stronger) / 0.04 / coefficient - 1) < 0.10


@pytest.mark.parametrize("corner", ["nom", "v0p6"])
def test_off_capacitance_by_second_simulation(ebufn, corner):
    ctx = context(ebufn.setup, ebufn.cell, corner)
    ctx.reference = (0.174, 0.0824993)
    measured = three_state.off_capacitance(ebufn.runner, ctx, "Z")
    check = three_state.capacitance_check(ebufn.runner, ctx, "Z", measured)
    assert check["pass"], check["worst"]
    assert len(check["rows"]) == 4
    # Z must lie below the first load index, which the testbench takes it from
    first = ebufn.cell["grids"]["Z"]["index_2"][0]
    assert 0 < measured["rise_capacitance"] < first and 0 < measured["fall_capacitance"] < first


@pytest.mark.parametrize("spoil, words", [
    (lambda checks: checks["disable"].update({"pass": False}), "verdict disagrees with its rows"),
    (lambda checks: checks["disable"]["rows"][0].update({"arc": "TE_B_Z_off"}), "names arc 'TE_B_Z_off'"),
])
def test_garbled_disable_check_fails(tmp_path, spoil, words):
    header, char, var = three_state_inputs()
    spoil(char["three_state_checks"])
    with pytest.raises(BesigError, match=words):
        write_three_state(tmp_path, header, char, var)


@pytest.mark.parametrize("level, driven, passed", [
    (1, 1.01e-6, True), (1, 0.99e-6, False), (1, -50e-6, False),
    (0, -1.01e-6, True), (0, -0.99e-6, False), (0, 50e-6, False),
])
def test_driven_current_before_the_disable_edge(level, driven, passed):
    from besig.characterise import check_driven
    case = {c.state["A"]: c for c in cases(EBUFN, arcs.timing_arcs(EBUFN)) if c.kind == DISABLE}[level]
    if passed:
        check_driven(case, driven, "case")
    else:
        with pytest.raises(BesigError, match="before the disable edge"):
            check_driven(case, driven, "case")


def test_three_state_output_without_capacitance_fails(tmp_path):
    header, char, var = three_state_inputs()
    del char["pins"]["Z"]["fall_capacitance"]
    with pytest.raises(BesigError, match="pin Z: no fall_capacitance"):
        write_three_state(tmp_path, header, char, var)


@pytest.mark.parametrize("arc, written", [("TE_B_Z_disable", True), ("TE_B_Z_enable", False)])
def test_grid_miss_on_a_dropped_arc_keeps_the_cell(tmp_path, arc, written):
    header, char, var = three_state_inputs()
    char["three_state_checks"]["disable"]["rows"][0] |= {"second": 0.2, "error_pct": 60.0, "pass": False}
    char["three_state_checks"]["disable"]["pass"] = False
    miss = {"arc": arc, "table": "rise_transition", "slew": 0.9179, "load": 0.00693, "error_pct": 4.53,
            "error_ps": 9.79}
    char["refinement"] |= {"pass": False, "misses": [miss]}
    char["refinement"]["rounds"].append({"round": 6, "points": [47, 13], "misses": 1, "worst": miss})
    if not written:
        with pytest.raises(liberty.LeftOut, match="nominal grid: TE_B_Z_enable rise_transition"):
            write_three_state(tmp_path, header, char, var)
        return
    path, dropped = write_three_state(tmp_path, header, char, var)
    assert "three_state_disable" not in path.read_text()
    assert "nominal grid: TE_B_Z_disable rise_transition" in dropped["TE_B_Z_disable"][-1]


@pytest.mark.parametrize("arc, written", [("TE_B_Z_disable", True), ("TE_B_Z_enable", False)])
def test_step_check_miss_on_a_dropped_arc_keeps_the_cell(tmp_path, arc, written):
    header, char, var = three_state_inputs()
    char["three_state_checks"]["disable"]["rows"][1] |= {"second": 0.2, "error_pct": 60.0, "pass": False}
    char["three_state_checks"]["disable"]["pass"] = False
    step = var["checks"]["step"]
    row = {"arc": arc, "case": f"{arc}_A1", "edge": "fall", "delay_g_pct": 10.99, "slew_g_pct": 1.0}
    step |= {"pass": False, "limit_pct": 3.0, "delay_g": {"case": row["case"], "edge": "fall", "error_pct": 10.99},
             "rows": [row, {"arc": "A_Z", "case": "A_Z_TE_B0", "edge": "rise", "delay_g_pct": 2.99,
                            "slew_g_pct": 1.0}]}
    if not written:
        with pytest.raises(liberty.LeftOut, match="step check: TE_B_Z_enable_A1 fall .* by 10.99%"):
            write_three_state(tmp_path, header, char, var)
        return
    path, dropped = write_three_state(tmp_path, header, char, var)
    assert "three_state_disable" not in path.read_text()
    assert any("step check: TE_B_Z_disable_A1 fall" in text for text in dropped["TE_B_Z_disable"])


def switch_driver(monkeypatch, release_ns, on_ohm, capacitance_f):
    """Replace the cell with a switch that holds Z low through on_ohm until release_ns, on a capacitor."""
    lines = [f"sdriver z 0 gate 0 driver", f".model driver sw vt=0.5 vh=0 ron={on_ohm:g} roff=1e12",
             f"vgate gate 0 pwl(0 1 {release_ns:g}n 1 {release_ns + 0.001:g}n 0)", f"cz z 0 {capacitance_f:g}"]
    monkeypatch.setattr(spice, "dut_netlist", lambda cell, shifts=None: "\n".join(lines))


def test_extrapolation_recovers_a_known_release(ebufn, monkeypatch):
    """A switch that lets go 1 ns after the enable pin's 50% point, pulled up through R, 2R and 4R on 5 fF."""
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    ctx.reference = (0.174, 0.0824993)
    ctx.load_offset = {"rise": 0.005, "fall": 0.005}
    case = disable_cases(ebufn.cell)[0]
    # the ramp crosses 50% at 50 ps + half of the 0-100% ramp of a 0.174 ns 20-80% slew
    crossing = 0.05 + 0.5 * 0.174 / 0.6
    switch_driver(monkeypatch, crossing + 1.0, 10e3, 5e-15)
    current = three_state.hold_point(ebufn.runner, ctx, case, 0.174, (1.2, 0.1), 0.12)["driven"]
    assert current == pytest.approx(-0.12 / 10e3, rel=1e-3)
    resistance = three_state.pull_resistance(1.2, current)
    assert resistance == pytest.approx(90e3, rel=1e-3)
    times = []
    for multiple in (1, 2, 4):
        delay, away = three_state.pull_delay(ebufn.runner, ctx, case, 0.174, multiple * resistance, (1.5, 0.5))
        assert away == pytest.approx(0.1 if multiple == 1 else 10e3 / (multiple * 90e3 + 10e3), rel=1e-3)
        times.append(delay)
    found = three_state.extrapolation(resistance, times, 0.005)
    assert found["intercept"] == pytest.approx(1.0, rel=0.01)
    assert found["slope"] == pytest.approx(math.log(10 / 9) * 5e-15 * 1e9, rel=0.02)
    assert found["resolved"]


def fake_benches(monkeypatch, near_current, away):
    def hold(runner, ctx, case, slew, estimate, level=None):
        driven = -280e-6 if case.state["A"] == 0 else 190e-6
        return {"delay": 80e-12, "slew": 30e-12, "driven": driven if level is None else near_current * driven}

    monkeypatch.setattr(three_state, "hold_point", hold)
    monkeypatch.setattr(three_state, "pull_delay", lambda runner, ctx, case, slew, resistance, estimate: (
        0.05 + resistance * 1e-7, away))


@pytest.mark.parametrize("near_current, away, words", [
    (0.4, 0.1001, None), (0.4, 0.1002, "holds its output 10% of the supply from its rail through"),
    (-0.4, 0.05, "cannot hold its rail through a resistor"), (0.0, 0.05, "cannot hold its rail through a resistor"),
])
def test_driver_that_cannot_hold_its_rail_names_the_corner(ebufn, monkeypatch, near_current, away, words):
    ctx = context(ebufn.setup, ebufn.cell, "v0p8")
    ctx.reference = (0.174, 0.0824993)
    off = {"off_states": [{"state": {"A": level, "TE_B": 1}, "rise_capacitance": 0.004, "fall_capacitance": 0.005}
                          for level in (0, 1)]}
    fake_benches(monkeypatch, near_current, away)
    chosen = list(disable_cases(ebufn.cell).values())
    if words is None:
        found = three_state.disable_check(None, ctx, chosen, 0.174, lambda c, p: (0.1, 0.05), off)
        assert [r["capacitance"] for r in found["rows"]] == [0.004, 0.005]
        return
    with pytest.raises(BesigError, match=f"at v0p8: .*{words}"):
        three_state.disable_check(None, ctx, chosen, 0.174, lambda c, p: (0.1, 0.05), off)


def test_disable_transition_is_continuous_where_the_ramp_ends(ebufn):
    """E3: at v0p6 the input ramp ends near the 20% point between 0.915 ns and 0.920 ns, where a crossing measure
    jumped by 20 ps; the time above each level moves by about half as much over each half of the interval."""
    ctx = context(ebufn.setup, ebufn.cell, "v0p6")
    case = disable_cases(ebufn.cell)[0]
    slews = [0.915, 0.9175, 0.92]
    points = [Point(f"p{k}", s, 0.05, "rise") for k, s in enumerate(slews)]
    found = run_points(ebufn.runner, ctx, case, points, lambda c, p: (0.9, 0.2), "ramp_end")
    transitions = [found[p.key][1] * 1e3 for p in points]
    whole = abs(transitions[2] - transitions[0])
    halves = [abs(transitions[1] - transitions[0]), abs(transitions[2] - transitions[1])]
    assert max(halves) <= 0.75 * whole, transitions
    assert whole < 10, transitions


def test_unresolved_disable_check_leaves_the_arc_out(tmp_path):
    header, char, var = three_state_inputs()
    row = char["three_state_checks"]["disable"]["rows"][1]
    row |= {"slope_error_pct": 231.0, "resolved": False, "pass": False}
    char["three_state_checks"]["disable"]["pass"] = False
    path, dropped = write_three_state(tmp_path, header, char, var)
    text = dropped["TE_B_Z_disable"][0]
    assert "TE_B_Z_disable_A1" in text and "65.3, 79.4 and 105.8 ps at R, 2R and 4R with R 9.744 kOhm" in text
    assert "unresolved" in text and "231% off ln(10/9)" in text
    assert "three_state_disable" not in path.read_text()


@pytest.mark.parametrize("change", [{"resolved": False}, {"error_pct": 30.1}, {"pass": False}])
def test_disable_row_against_its_own_figures_fails(tmp_path, change):
    header, char, var = three_state_inputs()
    char["three_state_checks"]["disable"]["rows"][0] |= change
    char["three_state_checks"]["disable"]["pass"] = all(
        r["pass"] for r in char["three_state_checks"]["disable"]["rows"])
    with pytest.raises(BesigError, match="TE_B_Z_disable_A0 is marked (passed|missed) against its own figures"):
        write_three_state(tmp_path, header, char, var)


def disable_step_check(ebufn, slew_guess):
    """The step check of the disable edge that leaves 1 at v0p6 and the reference point, with the build's delay
    guess and the slew guess given, which sets the time step."""
    from besig.sensitivity import run_point, vector_error
    ctx = context(ebufn.setup, ebufn.cell, "v0p6")
    case = disable_cases(ebufn.cell)[1]
    found = {mv: run_point(ebufn.runner, ctx, case, 0.174, 0.0824993, lambda c, p: (0.205, slew_guess), mv,
                           f"check_{mv:g}_{slew_guess:g}")["fall"]["delay_g"] for mv in (5.0, 10.0)}
    return 100 * vector_error(found[5.0], found[10.0])


@pytest.mark.xfail(strict=True, reason="listed miss arc:sg13g2_ebufn_2/v0p6/TE_B_Z_disable: with the time step of "
                                       "the build the step check misses its 3% by 11%")
def test_disable_step_check_at_v0p6(ebufn):
    assert disable_step_check(ebufn, 0.212) <= 3.0


def test_disable_step_check_at_v0p6_with_an_eighth_of_the_step(ebufn):
    """A slew guess of 25 ps against the build's 212 ps, about an eighth of its time step, brings the same point
    within the step check's 3%."""
    assert disable_step_check(ebufn, 0.025) <= 3.0
