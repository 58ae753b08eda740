import json
import math
import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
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


WAVEFORM = """set wr_singlescale
set wr_vecnames
wrdata waveform.txt i(vhold) v(te_b)"""


def hold_waveform(ebufn, ctx, case, slew, folder):
    """The deck of hold_point run with its measure swapped for a dump of time, i(vhold) and v(te_b)."""
    (input_edge,) = case.input_edges
    values = ctx.point_values(case, Point("hold", slew, ctx.load_offset[case.output_edge(input_edge)] + 1.0,
                                          input_edge), (0.2, 0.2), True)
    deck = ctx.deck(case, f"{ctx.cell['cell']} {case.name} {ctx.corner.name} hold waveform",
                    [spice.render(case.template("point"), **(values | {"measure": WAVEFORM}))])
    folder.mkdir()
    (folder / "hold.sp").write_text(deck)
    # ngspice built with OpenMP starts two threads unless the spiceinit says otherwise, as in spice.Runner
    (folder / ".spiceinit").write_text(ebufn.runner.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(ebufn.setup.kit_root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not any(spice.ERROR.match(line) for line in log.splitlines()), log
    time, current, te_b = np.loadtxt(folder / "waveform.txt", skiprows=1, unpack=True)
    return float(values["before"]), time, current, te_b


def crossing(time, wave, level, start=-math.inf):
    """The first time after start that a sampled wave passes a level, interpolated linearly between samples."""
    side = wave > level
    found = np.flatnonzero((time[1:] > start) & (side[:-1] != side[1:]))
    assert found.size, f"the wave never passes {level:g} after {start:g} s"
    k = found[0]
    return time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])


def test_hold_delay_against_a_hand_reading_of_the_current(ebufn, tmp_path):
    """The holding testbench's disable delay of each edge at one point against its waveform read by hand."""
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    measured = hold(ebufn, "nom", 0.174)
    hand = {}
    for level, case in disable_cases(ebufn.cell).items():
        before, time, current, te_b = hold_waveform(ebufn, ctx, case, 0.174, tmp_path / case.name)
        driven = float(np.interp(before, time, current))
        edge = crossing(time, te_b, 0.5 * ctx.corner.vdd)
        hand[level] = crossing(time, current / driven, 0.1, edge) - edge
        assert driven == pytest.approx(measured[level]["driven"], rel=1e-3)
        assert hand[level] == pytest.approx(measured[level]["delay"], rel=0.01)
    # leaving 0 takes about 82 ps and leaving 1 about 28.5 ps, so a swapped edge misses by far more than 1%
    assert hand[0] > 2 * hand[1]


# a move of Z by a tenth of the supply from where it was driven before the edge
MOVE = """meas tran driven find v(z) at=40p
let moved = driven - 0.12
meas tran delay trig v(te_b) val=0.6 rise=1 targ v(z) val=$&moved cross=1
echo "besig point=cap source=none shift=0 delay=$&delay driven=$&driven"
destroy all
"""


def test_held_output_never_moves_on_a_capacitor(ebufn):
    """The failing case of R1: with both output devices off nothing moves Z, so a 10% move never comes."""
    ctx = context(ebufn.setup, ebufn.cell, "nom")
    case = disable_cases(ebufn.cell)[1]
    values = ctx.point_values(case, Point("cap", 0.174, 0.039, "rise"), (0.2, 0.2))
    deck = spice.render("delay.sp", title="capacitor only", models=ctx.models, section=ctx.corner.section,
                        temp=25, vdd=1.2, options="* default tolerances",
                        stimulus=case.stimulus().replace("<<level_0>>", "0").replace("<<level_1>>", "1.2"),
                        dut=spice.dut_netlist(ebufn.cell), output_load="cload z 0 39f", initial="* none",
                        points=spice.render("delay_point.sp", **values).split("meas tran")[0] + MOVE)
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
    char["three_state_checks"] = {
        "capacitance": {"pass": True, "worst": {"first": 0.005, "second": 0.00501, "error_pct": 0.2,
                                                "limit_pct": 5.0, "state": {"A": 0}, "direction": "rise"}}}
    var["checks"]["disable_step"] = [disable_step_entry(level, [2.5]) for level in (0, 1)]
    return header, char, var


def disable_step_entry(level, errors):
    """A disable step case as the sensitivity step records it, from the step check's error at each cap tried."""
    tries = [{"points_per_slew": 25 * 2 ** k, "delay_g_pct": e} for k, e in enumerate(errors)]
    return {"arc": "TE_B_Z_disable", "case": f"TE_B_Z_disable_A{level}", "points_per_slew": tries[-1]["points_per_slew"],
            "settled": errors[-1] <= 3.0, "limit_pct": 3.0, "step_mv": 5.0, "check_step_mv": 10.0, "tries": tries}


def kit_cell_of(char, scale=None):
    """The kit's view of the cell, with each arc's delay tables those of the char data times a factor an edge."""
    scale = scale or {}
    groups = []
    for arc in char["arcs"]:
        tables = {name: {"index_1": char["index_1"], "index_2": char["index_2"],
                         "values": (np.array(arc["tables"][name]) * scale.get((arc["timing_type"], name), 1.0)).tolist()}
                  for name in three_state.DELAYS}
        groups.append({"related_pin": arc["related_pin"], "timing_type": arc["timing_type"], "when": None,
                       "tables": tables})
    return {"pins": char["pins"], "kit_tables": {"Z": groups}}


def write_three_state(tmp_path, header, char, var, kit_cell=None, library=False):
    from test_liberty import NOM
    build = tmp_path / "build"
    for folder, name, data in (("kit", "header.json", header), ("kit", "sg13g2_ebufn_2.json", kit_cell or kit_cell_of(char)),
                               ("char/nom", "sg13g2_ebufn_2.json", char), ("var/nom", "sg13g2_ebufn_2.json", var)):
        (build / folder).mkdir(parents=True, exist_ok=True)
        (build / folder / name).write_text(json.dumps(data))
    setup = SimpleNamespace(build=build, root=tmp_path, corner={"nom": NOM}.__getitem__, corners={"nom": NOM},
                            validate=OFF_LIST | {"library_arcs": OFF_LIST["arcs"]})
    return liberty.write(setup, "sg13g2_ebufn_2", "nom", library)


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


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_missed_definition_leaves_the_arc_out(tmp_path, edge):
    header, char, var = three_state_inputs()
    kit_cell = kit_cell_of(char, {("three_state_disable", edge): 1 / 1.26})
    path, dropped = write_three_state(tmp_path, header, char, var, kit_cell, library=True)
    assert list(dropped) == ["TE_B_Z_disable"]
    assert "definition check at nom" in dropped["TE_B_Z_disable"][0]
    assert f"{edge} median 26.0%" in dropped["TE_B_Z_disable"][0]
    text = path.read_text()
    assert "three_state_disable" not in text and "three_state_enable" in text
    read_by_opensta(tmp_path, path)


def test_missed_definition_fails_ci_unless_on_record(tmp_path):
    header, char, var = three_state_inputs()
    kit_cell = kit_cell_of(char, {("three_state_disable", "cell_rise"): 1 / 1.26})
    with pytest.raises(BesigError, match="TE_B_Z_disable misses and is not on record"):
        write_three_state(tmp_path, header, char, var, kit_cell)


def test_missed_capacitance_check_leaves_the_cell_out(tmp_path):
    header, char, var = three_state_inputs()
    check = char["three_state_checks"]["capacitance"]
    check["pass"] = False
    check["worst"] |= {"second": 0.00526, "error_pct": 5.03}
    with pytest.raises(liberty.LeftOut, match="output capacitance.*5.0%"):
        write_three_state(tmp_path, header, char, var)


def test_three_state_output_without_checks_fails(tmp_path):
    header, char, var = three_state_inputs()
    del char["three_state_checks"]["capacitance"]
    with pytest.raises(BesigError, match="has no capacitance check"):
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
    (lambda step: step.pop(), "disable_step has no case of TE_B_Z_disable"),
    (lambda step: step[0].update({"arc": "TE_B_Z_off"}), "garbled case"),
    (lambda step: step[0].pop("limit_pct"), "garbled case"),
    (lambda step: step[0].update({"check_step_mv": "10"}), "garbled case"),
    (lambda step: step[0].update({"tries": []}), "garbled tries"),
    (lambda step: step[0].update({"settled": False}), "marked unsettled against its own figures"),
])
def test_garbled_disable_step_fails(tmp_path, spoil, words):
    header, char, var = three_state_inputs()
    var["checks"]["disable_step"] = [disable_step_entry(0, [2.5])]
    spoil(var["checks"]["disable_step"])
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
    var["checks"]["disable_step"][0] = disable_step_entry(0, [11.0, 6.7, 5.0, 4.0, 3.5])
    miss = {"arc": arc, "table": "rise_transition", "slew": 0.9179, "load": 0.00693, "error_pct": 4.53,
            "error_ps": 9.79}
    char["refinement"] |= {"pass": False, "misses": [miss]}
    char["refinement"]["rounds"].append({"round": 6, "points": [47, 13], "misses": 1, "worst": miss})
    if not written:
        with pytest.raises(liberty.LeftOut, match="nominal grid: TE_B_Z_enable rise_transition"):
            write_three_state(tmp_path, header, char, var, library=True)
        return
    path, dropped = write_three_state(tmp_path, header, char, var, library=True)
    assert "three_state_disable" not in path.read_text()
    assert "nominal grid: TE_B_Z_disable rise_transition" in dropped["TE_B_Z_disable"][-1]


@pytest.mark.parametrize("arc, written", [("TE_B_Z_disable", True), ("TE_B_Z_enable", False)])
def test_step_check_miss_on_a_dropped_arc_keeps_the_cell(tmp_path, arc, written):
    header, char, var = three_state_inputs()
    var["checks"]["disable_step"][1] = disable_step_entry(1, [11.0, 6.7, 5.0, 4.0, 3.5])
    step = var["checks"]["step"]
    row = {"arc": arc, "case": f"{arc}_A1", "edge": "fall", "delay_g_pct": 10.99, "slew_g_pct": 1.0}
    step |= {"pass": False, "limit_pct": 3.0, "delay_g": {"case": row["case"], "edge": "fall", "error_pct": 10.99},
             "rows": [row, {"arc": "A_Z", "case": "A_Z_TE_B0", "edge": "rise", "delay_g_pct": 2.99,
                            "slew_g_pct": 1.0}]}
    if not written:
        with pytest.raises(liberty.LeftOut, match="step check: TE_B_Z_enable_A1 fall .* by 10.99%"):
            write_three_state(tmp_path, header, char, var, library=True)
        return
    path, dropped = write_three_state(tmp_path, header, char, var, library=True)
    assert "three_state_disable" not in path.read_text()
    assert any("step check: TE_B_Z_disable_A1 fall" in text for text in dropped["TE_B_Z_disable"])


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


def edge_tables(rise, fall, index_1=(0.0186, 0.174, 2.5074), index_2=(0.0055, 0.0825, 0.6045)):
    """Disable tables flat in load, one delay a slew and edge."""
    return {name: {"index_1": list(index_1), "index_2": list(index_2), "values": [[v] * len(index_2) for v in values]}
            for name, values in (("cell_rise", rise), ("cell_fall", fall))}


KIT_RISE, KIT_FALL = [0.046, 0.0887, 0.237], [0.0276, 0.0277, 0.0956]


@pytest.mark.parametrize("rise_off, fall_off, passed", [
    (1.2499, 1.10, True), (1.2501, 1.10, False), (1.10, 1.2499, True), (1.10, 1.2501, False),
    (0.7501, 0.80, True), (0.7499, 0.80, False),
])
def test_definition_median_limit(rise_off, fall_off, passed):
    found = three_state.definition(edge_tables([v * rise_off for v in KIT_RISE], [v * fall_off for v in KIT_FALL]),
                                   edge_tables(KIT_RISE, KIT_FALL))
    assert found["pass"] is passed
    assert found["edges"]["cell_rise"]["median_pct"] == pytest.approx(100 * abs(rise_off - 1), abs=1e-6)
    assert found["edges"]["cell_fall"]["median_pct"] == pytest.approx(100 * abs(fall_off - 1), abs=1e-6)
    assert found["edges"]["cell_rise"]["points"] == 9


def test_definition_matching_only_the_middle_slew_fails():
    """Review T3: a testbench that matches the kit at one slew and misses the others by 30% fails."""
    slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    kit_rise = [0.046, 0.074, 0.0888, 0.1097, 0.139, 0.181, 0.2369]
    kit_fall = [0.0276, 0.0276, 0.0277, 0.0319, 0.041, 0.059, 0.0956]
    written = [[v * (1.0 if k == 3 else 1.3) for k, v in enumerate(values)] for values in (kit_rise, kit_fall)]
    found = three_state.definition(edge_tables(*written, index_1=slews), edge_tables(kit_rise, kit_fall, slews))
    assert not found["pass"]
    for edge in found["edges"].values():
        assert edge["median_pct"] == pytest.approx(30.0)
        assert [round(s["error_pct"], 6) for s in edge["slews"]] == [30.0, 30.0, 30.0, 0.0, 30.0, 30.0, 30.0]


def test_definition_reads_between_and_past_the_written_grid():
    """The written table read at kit points off its grid on both axes, in its last interval and past its last load,
    on a table whose corners all differ; it is linear in both axes, so bilinear reading is exact."""
    index_1, index_2 = [0.1, 0.2, 0.4], [0.01, 0.02, 0.05]
    plane = [[1 + 2 * s + 30 * c for c in index_2] for s in index_1]
    written = {name: {"index_1": index_1, "index_2": index_2, "values": plane} for name in three_state.DELAYS}
    kit_1, kit_2 = [0.15, 0.3], [0.015, 0.035, 0.06]
    kit_values = [[1 + 2 * s + 30 * c for c in kit_2] for s in kit_1]
    kit_values[1][2] *= 1 / 1.1
    shipped = {name: {"index_1": kit_1, "index_2": kit_2, "values": kit_values} for name in three_state.DELAYS}
    found = three_state.definition(written, shipped)
    edge = found["edges"]["cell_rise"]
    assert edge["worst_pct"] == pytest.approx(10.0)
    assert edge["slews"][0]["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert edge["slews"][1] | {"error_pct": round(edge["slews"][1]["error_pct"], 9)} == {
        "slew": 0.3, "load": 0.06, "written": pytest.approx(1 + 0.6 + 1.8), "kit": pytest.approx(3.4 / 1.1),
        "error_pct": 10.0}


@pytest.mark.parametrize("spoil, words", [
    (lambda t: t.pop("cell_fall"), "the kit tables have no cell_fall"),
    (lambda t: t["cell_rise"]["values"][1].__setitem__(0, float("nan")), "is not a pair of finite delays"),
    (lambda t: t["cell_rise"]["values"][1].__setitem__(0, 0.0), "is not a pair of finite delays"),
])
def test_definition_refuses_a_garbled_table(spoil, words):
    shipped = edge_tables(KIT_RISE, KIT_FALL)
    spoil(shipped)
    with pytest.raises(BesigError, match=words):
        three_state.definition(edge_tables(KIT_RISE, KIT_FALL), shipped)


def test_kit_without_the_disable_group_names_the_cell():
    kit_cell = {"cell": "sg13g2_ebufn_2", "kit_tables": {"Z": [
        {"related_pin": "A", "timing_type": "combinational", "when": None, "tables": edge_tables(KIT_RISE, KIT_FALL)}]}}
    arc = {"related_pin": "TE_B", "timing_type": "three_state_disable", "when": None}
    with pytest.raises(BesigError, match="sg13g2_ebufn_2: the kit's library has 0 three_state_disable timing groups "
                                         "from TE_B to Z"):
        three_state.kit_group(kit_cell, "Z", arc)


def kit_cell_text(kit_files):
    """The shipped library's header and its sg13g2_ebufn_2 group, as one small library."""
    text = kit_files["liberty"].read_text()
    start = text.index("cell (sg13g2_ebufn_2)")
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    head = text[:text.index("cell (", 0)]
    return head + text[start:end + 1] + "\n}\n"


def test_garbled_kit_disable_table_fails(kit_files, tmp_path):
    text = kit_cell_text(kit_files)
    whole = tmp_path / "whole.lib"
    whole.write_text(text)
    groups = kit.read_liberty(whole, ["sg13g2_ebufn_2"])["cells"]["sg13g2_ebufn_2"]["kit_tables"]["Z"]
    assert [g["timing_type"] for g in groups] == ["combinational", "three_state_disable", "three_state_enable"]
    # the first row of the disable group's cell_fall loses five of its seven values
    at = text.index('"0.0275658, 0.0275668', text.index("three_state_disable"))
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:at] + '"0.0275658, 0.0275668' + text[text.index('"', at + 1):])
    with pytest.raises(BesigError, match="three_state_disable from TE_B, cell_fall: the table cannot be read"):
        kit.read_liberty(garbled, ["sg13g2_ebufn_2"])


def test_disable_step_settles_at_the_second_halving(ebufn):
    """At v0p6 the edge leaving 1 misses the step check at the slew over 25 and meets it at the slew over 100."""
    from besig.sensitivity import disable_cap
    ctx = context(ebufn.setup, ebufn.cell, "v0p6").capped(25)
    found = disable_cap(ebufn.setup, ebufn.runner, ctx, disable_cases(ebufn.cell)[1], (0.174, 0.0824993),
                        lambda c, p: (0.205, 0.212), {}, {})
    assert [t["points_per_slew"] for t in found["tries"]] == [25, 50, 100]
    assert found["tries"][0]["delay_g_pct"] > 3.0 >= found["tries"][-1]["delay_g_pct"]
    assert found["settled"] and found["points_per_slew"] == 100


def fake_step(monkeypatch, errors):
    """run_point replaced by one whose check step moves dtau/dVT by the given percent at each cap in turn."""
    from besig import sensitivity
    caps = []

    def run_point(runner, ctx, case, slew, load, estimator, step_mv, label, options=None):
        cap = int(ctx.nominal["points_per_slew"])
        if step_mv == 5.0:
            caps.append(cap)
        error = errors[len(caps) - 1] if step_mv == 10.0 else 0.0
        return {"fall": {"delay": 0.03, "slew": 0.02, "delay_g": [1.0, -0.5 * (1 + error / 50)], "slew_g": [0.0, 0.0]}}

    monkeypatch.setattr(sensitivity, "run_point", run_point)
    monkeypatch.setattr(sensitivity, "parallel", lambda runner, tasks: [task[0](*task[1:]) for task in tasks])
    return caps


def test_disable_step_that_does_not_settle_in_four_halvings(ebufn, monkeypatch):
    from besig.sensitivity import disable_cap
    caps = fake_step(monkeypatch, [11.0, 6.7, 5.0, 4.0, 3.01, 1.0])
    case = disable_cases(ebufn.cell)[1]
    found = disable_cap(ebufn.setup, None, context(ebufn.setup, ebufn.cell, "v0p6").capped(25), case,
                        (0.174, 0.0824993), None, {}, {})
    assert caps == [25, 50, 100, 200, 400]
    assert not found["settled"] and found["points_per_slew"] == 400
    assert found["tries"][-1]["delay_g_pct"] == pytest.approx(3.01)


def test_disable_step_at_its_limit_settles(ebufn, monkeypatch):
    from besig.sensitivity import disable_cap
    caps = fake_step(monkeypatch, [3.2, 2.99])
    found = disable_cap(ebufn.setup, None, context(ebufn.setup, ebufn.cell, "v0p6").capped(25),
                        disable_cases(ebufn.cell)[1], (0.174, 0.0824993), None, {}, {})
    assert caps == [25, 50] and found["settled"] and found["points_per_slew"] == 50


def test_unsettled_disable_step_leaves_the_arc_out(tmp_path):
    header, char, var = three_state_inputs()
    var["checks"]["disable_step"][1] = disable_step_entry(1, [11.0, 6.7, 5.0, 4.0, 3.01])
    path, dropped = write_three_state(tmp_path, header, char, var, library=True)
    assert list(dropped) == ["TE_B_Z_disable"]
    assert dropped["TE_B_Z_disable"] == [
        "disable step: TE_B_Z_disable_A1 dtau/dVT at +-10 mV differs from +-5 mV by 11.00% at the slew over 25, "
        "6.70% at the slew over 50, 5.00% at the slew over 100, 4.00% at the slew over 200, 3.01% at the slew over "
        "400, against 3%, in 4 halvings"]
    assert "three_state_disable" not in path.read_text()
    with pytest.raises(BesigError, match="TE_B_Z_disable misses and is not on record"):
        write_three_state(tmp_path, header, char, var)


def test_definition_read_from_a_side_file(tmp_path):
    """`besig direct` reads the written disable tables back from the side file; one without them is passed over."""
    from besig.direct import side_file_definition
    from test_liberty import NOM
    header, char, var = three_state_inputs()
    kit_cell = kit_cell_of(char, {("three_state_disable", "cell_fall"): 1 / 1.26})
    path, dropped = write_three_state(tmp_path, header, char, var, kit_cell, library=True)
    assert "three_state_disable" not in path.read_text()
    setup = SimpleNamespace(build=tmp_path / "build", corners={"nom": NOM})
    assert side_file_definition(setup, "sg13g2_ebufn_2", path) is None
    path, dropped = write_three_state(tmp_path, header, char, var, kit_cell_of(char, {
        ("three_state_disable", "cell_fall"): 1 / 1.2}), library=True)
    found = side_file_definition(setup, "sg13g2_ebufn_2", path)
    gated = [r for r in found["rows"] if r["gated"]]
    assert found["corner"] == "nom" and [r["arc"] for r in gated] == ["TE_B_Z_disable"]
    assert gated[0]["edges"]["cell_fall"]["median_pct"] == pytest.approx(20.0)
    assert gated[0]["edges"]["cell_rise"]["median_pct"] == pytest.approx(0.0, abs=1e-6)
    assert gated[0]["pass"]
