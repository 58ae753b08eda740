import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError, config as config_module, direct, kit, liberty
from besig.arcs import timing_arcs
from besig.config import Corner
from conftest import CONFIG, OFF_LIST, ROOT

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sg13g2_inv_1"
NOM = Corner("nom", "tt", "mos_tt", 1.2, 25.0)
# centre of the 3x3 grid of the test case, so OpenSTA reads table entries without interpolation
SLEW, LOAD, POINT = 0.2, 0.03, (1, 1)
TOLERANCE = 2e-6
NETLIST = f"""module top (in, out);
  input in;
  output out;
  {CELL} u1 (.A(in), .Y(out));
endmodule
"""
SETUP = f"""sta::set_pocv_mode {{mode}}
read_liberty cell.lib
read_verilog top.v
link_design top
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_output_delay 0 -clock clk [get_ports out]
set_input_transition {SLEW} [get_ports in]
set_load {LOAD} [get_ports out]
"""
PATHS = """foreach edge {rise fall} {
  foreach delay {max min} {
    puts "path $edge $delay"
    report_checks -${edge}_to [get_ports out] -path_delay $delay -digits 6
  }
}
"""


def case(name):
    return json.loads((CASES / name).read_text())


@pytest.fixture
def inputs():
    return case("header.json"), case(f"{CELL}.char.json"), case(f"{CELL}.var.json")


def build_folder(tmp_path, header, char, var):
    build = tmp_path / "build"
    for folder, name, data in (("kit", "header.json", header), ("char/nom", f"{CELL}.json", char),
                               ("var/nom", f"{CELL}.json", var)):
        (build / folder).mkdir(parents=True)
        (build / folder / name).write_text(json.dumps(data))
    return SimpleNamespace(build=build, corner={"nom": NOM}.__getitem__, validate=OFF_LIST)


def run_sta(folder, text, mode="skew_normal", commands=PATHS):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (folder / "cell.lib").write_text(text)
    (folder / "top.v").write_text(NETLIST)
    (folder / "run.tcl").write_text(SETUP.format(mode=mode) + commands)
    result = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    return log


def arrivals(log):
    found = {}
    for block in log.split("\npath ")[1:]:
        edge, delay = block.split()[:2]
        found[edge, delay] = float(re.search(r"(-?[\d.]+)\s+data arrival time", block).group(1))
    assert len(found) == 4, log
    return found


def at(table):
    return table[POINT[0]][POINT[1]]


def moments(var, table):
    group = var["arcs"][0]["variation"][table]
    return {kind: at(group[kind]) for kind in ("sigma", "mean_shift", "std_dev", "skewness")}


def skew_normal(nominal, moment, time_scale=1.0, skew_scale=1.0):
    spread = moment["std_dev"] * time_scale * (3 + 8 * moment["skewness"] * skew_scale / 6)
    centre = nominal + moment["mean_shift"] * time_scale
    return centre + spread, centre - spread


def test_written_file_reads_cleanly(inputs, tmp_path):
    header, char, var = inputs
    config = build_folder(tmp_path, header, char, var)
    path, _ = liberty.write(config, CELL, "nom")
    assert path == config.build / "lib" / "nom" / f"{CELL}.lib"
    text = path.read_text()
    assert text == liberty.render(header, NOM, char, var)
    assert text.startswith(f"library (besig_{CELL}_nom) {{")
    log = run_sta(tmp_path, text, commands=f"report_lib_cell besig_{CELL}_nom/{CELL}\n")
    assert "A -> Y" in log


def test_skew_normal_arrival_takes_skewness_as_plain_number(inputs, tmp_path):
    header, char, var = inputs
    found = arrivals(run_sta(tmp_path, liberty.render(header, NOM, char, var)))
    tables = char["arcs"][0]["tables"]
    for edge in ("rise", "fall"):
        nominal, moment = at(tables[f"cell_{edge}"]), moments(var, f"cell_{edge}")
        late, early = skew_normal(nominal, moment)
        # measured: the early side mirrors the late one, nominal + mean shift - std_dev (3 + 8 gamma / 6)
        assert found[edge, "max"] == pytest.approx(late, abs=TOLERANCE)
        assert found[edge, "min"] == pytest.approx(early, abs=TOLERANCE)
        # skewness in percent, times in ps
        for wrong in (skew_normal(nominal, moment, skew_scale=100), skew_normal(nominal, moment, time_scale=1000)):
            assert abs(wrong[0] - late) > 1000 * TOLERANCE


def test_skew_normal_slews_follow_transition_moments(inputs, tmp_path):
    header, char, var = inputs
    log = run_sta(tmp_path, liberty.render(header, NOM, char, var),
                  commands="report_slews -digits 6 [get_pins u1/Y]\n")
    shown = re.search(r"u1/Y \^ ([\d.]+):([\d.]+) v ([\d.]+):([\d.]+)", log)
    tables = char["arcs"][0]["tables"]
    for edge, (low, high) in (("rise", shown.group(1, 2)), ("fall", shown.group(3, 4))):
        late, early = skew_normal(at(tables[f"{edge}_transition"]), moments(var, f"{edge}_transition"))
        assert float(high) == pytest.approx(late, abs=TOLERANCE)
        assert float(low) == pytest.approx(early, abs=TOLERANCE)


def test_normal_mode_uses_std_dev_then_sigma_without_mean_shift(inputs, tmp_path):
    header, char, var = inputs
    text = liberty.render(header, NOM, char, var)
    tables = char["arcs"][0]["tables"]
    # measured: normal mode takes ocv_std_dev where present, ocv_sigma only without it,
    # and ignores ocv_mean_shift: late = nominal + 3 sigma, early = nominal - 3 sigma
    without_std_dev = re.sub(r"\n *ocv_std_dev_\w+ \([^)]*\) \{.*?\n *\}", "", text, flags=re.S)
    assert "ocv_std_dev" in text and "ocv_std_dev" not in without_std_dev
    for folder, lib, kind in (("std_dev", text, "std_dev"), ("sigma", without_std_dev, "sigma")):
        (tmp_path / folder).mkdir()
        found = arrivals(run_sta(tmp_path / folder, lib, mode="normal"))
        for edge in ("rise", "fall"):
            nominal = at(tables[f"cell_{edge}"])
            spread = 3 * moments(var, f"cell_{edge}")[kind]
            assert found[edge, "max"] == pytest.approx(nominal + spread, abs=TOLERANCE)
            assert found[edge, "min"] == pytest.approx(nominal - spread, abs=TOLERANCE)


def test_rise_and_fall_keep_their_own_tables(inputs, tmp_path):
    header, char, var = inputs
    log = run_sta(tmp_path, liberty.render(header, NOM, char, var), mode="normal",
                  commands="report_dcalc -from u1/A -to u1/Y -digits 6\n")
    falling, rising = log.split("A v -> Y ^")
    for block, edge in ((falling.split("A ^ -> Y v")[1], "fall"), (rising, "rise")):
        other = "rise" if edge == "fall" else "fall"
        delay = float(re.search(r"Delay sigma\(late\) = ([\d.]+)", block).group(1))
        slew = float(re.search(r"Slew sigma\(late\) = ([\d.]+)", block).group(1))
        assert delay == pytest.approx(moments(var, f"cell_{edge}")["sigma"], abs=TOLERANCE)
        assert slew == pytest.approx(moments(var, f"{edge}_transition")["sigma"], abs=TOLERANCE)
        assert abs(delay - moments(var, f"cell_{other}")["sigma"]) > 100 * TOLERANCE
        assert abs(slew - moments(var, f"{other}_transition")["sigma"]) > 100 * TOLERANCE


def missing_arc(var):
    var["arcs"] = []


def short_table(var):
    del var["arcs"][0]["variation"]["cell_fall"]["std_dev"][2]


def not_a_number(var):
    var["arcs"][0]["variation"]["fall_transition"]["skewness"][2][0] = math.nan


@pytest.mark.parametrize("spoil, words", [
    (missing_arc, ["arc A_Y", "missing"]),
    (short_table, ["arc A_Y", "cell_fall std_dev", "2 rows"]),
    (not_a_number, ["arc A_Y", "fall_transition skewness", "nan"]),
])
def test_bad_variation_data_is_refused(inputs, tmp_path, spoil, words):
    header, char, var = inputs
    spoil(var)
    with pytest.raises(BesigError) as raised:
        liberty.render(header, NOM, char, var)
    for word in [CELL] + words:
        assert word in str(raised.value)
    config = build_folder(tmp_path, header, char, var)
    with pytest.raises(BesigError, match=re.escape(str(config.build / "var" / "nom" / f"{CELL}.json"))):
        liberty.write(config, CELL, "nom")
    assert not (config.build / "lib").exists()


def test_missing_or_garbled_file_is_named(inputs, tmp_path):
    header, char, var = inputs
    build = tmp_path / "build"
    (build / "kit").mkdir(parents=True)
    (build / "kit" / "header.json").write_text(json.dumps(header))
    (build / "char" / "nom").mkdir(parents=True)
    (build / "char" / "nom" / f"{CELL}.json").write_text(json.dumps(char)[:-40])
    config = SimpleNamespace(build=build, corner={"nom": NOM}.__getitem__, validate=OFF_LIST)
    with pytest.raises(BesigError, match=f"char/nom/{CELL}.json: cannot be read"):
        liberty.write(config, CELL, "nom")
    (build / "char" / "nom" / f"{CELL}.json").write_text(json.dumps(char))
    with pytest.raises(BesigError, match=f"var/nom/{CELL}.json does not exist"):
        liberty.write(config, CELL, "nom")
    assert not (build / "lib").exists()


def miss_nominal(char, var):
    char["refinement"]["pass"] = False
    char["refinement"]["rounds"].append({"round": 1, "points": [3, 3], "misses": 1, "worst": {
        "arc": "A_Y", "table": "cell_rise", "slew": 0.15, "load": 0.02, "error_pct": 2.01, "error_ps": 3.2}})


def miss_grid(char, var):
    var["checks"]["sensitivity_grid"] = {"pass": False, "worst": {
        "case": "A_Y", "edge": "fall", "slew": 0.15, "load": 0.02, "error_pct": 3.01}}


def miss_step(char, var):
    var["checks"]["step"]["pass"] = False
    var["checks"]["step"]["delay_g"] = {"case": "A_Y", "edge": "rise", "error_pct": 3.01}


@pytest.mark.parametrize("spoil, words", [(miss_nominal, ["nominal grid", "2.01%", "3.20 ps"]),
                                          (miss_grid, ["sensitivity grid", "3.01%"]),
                                          (miss_step, ["step check", "3.01%"])])
def test_missed_check_leaves_the_cell_out(inputs, tmp_path, spoil, words):
    header, char, var = inputs
    config = build_folder(tmp_path, header, char, var)
    written, _ = liberty.write(config, CELL, "nom")
    spoil(char, var)
    (config.build / "char" / "nom" / f"{CELL}.json").write_text(json.dumps(char))
    (config.build / "var" / "nom" / f"{CELL}.json").write_text(json.dumps(var))
    with pytest.raises(liberty.LeftOut) as left:
        liberty.write(config, CELL, "nom")
    for word in [CELL, "nom"] + words:
        assert word in str(left.value)
    assert not written.exists()


def test_missing_check_record_fails(inputs, tmp_path):
    header, char, var = inputs
    del var["checks"]
    config = build_folder(tmp_path, header, char, var)
    with pytest.raises(BesigError, match="checks"):
        liberty.write(config, CELL, "nom")
    assert not (config.build / "lib").exists()


XOR2 = "sg13g2_xor2_1"
XOR2_ARCS = {"A_X_nB": ("X", "A", "combinational", "!B"), "A_X_B": ("X", "A", "combinational", "B"),
             "B_X_nA": ("X", "B", "combinational", "!A"), "B_X_A": ("X", "B", "combinational", "A")}
GROUP = "      timing () {\n"


@pytest.fixture(scope="module")
def described(tmp_path_factory):
    """build/kit of the installed kit for the cells whose committed side files these tests cut down."""
    setup = config_module.load(CONFIG, root=ROOT)
    setup.build = tmp_path_factory.mktemp("described") / "build"
    return kit.build(setup, [XOR2, CELL])


def committed(folder, cell=XOR2):
    # xor2_1 from a case file with all four arcs, since the committed one may leave arcs out
    path = folder / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    if cell == XOR2:
        source = ROOT / "tests" / "cases" / "liberty" / f"{cell}.v1p0.lib"
    else:
        source = ROOT / "lib" / "v1p0" / f"{cell}.lib"
    shutil.copy(source, path)
    return path


def groups(path, cell=XOR2):
    return {(t["pin"], t["related_pin"], t["timing_type"], t["when"]): t["tables"]
            for t in direct.read_side_file(path, cell)[1]}


def test_leave_out_drops_one_group_and_keeps_the_others(tmp_path):
    path = committed(tmp_path)
    before = groups(path)
    text = liberty.leave_out(path, XOR2, [XOR2_ARCS["B_X_nA"]])
    assert list(tmp_path.iterdir()) == [path]
    cut = committed(tmp_path / "cut")
    cut.write_text(text)
    after = groups(cut)
    assert list(after) == [key for key in before if key != XOR2_ARCS["B_X_nA"]]
    for key, tables in after.items():
        assert tables.keys() == before[key].keys() and tables
        for kind, arrays in tables.items():
            assert all(np.array_equal(a, b) for a, b in zip(arrays, before[key][kind]))
    # the groups of X follow each other, so the third piece is the whole group of B_X_nA
    pieces = path.read_text().split(GROUP)
    assert len(pieces) == 5 and 'when : "!A";' in pieces[3]
    assert text == GROUP.join(pieces[:3] + pieces[4:])


def test_leave_out_takes_the_arcs_in_any_order(tmp_path):
    path = committed(tmp_path)
    arcs = [XOR2_ARCS["A_X_B"], XOR2_ARCS["B_X_A"]]
    text = liberty.leave_out(path, XOR2, arcs)
    assert liberty.leave_out(path, XOR2, arcs[::-1]) == text
    cut = committed(tmp_path / "cut")
    cut.write_text(text)
    assert list(groups(cut)) == [XOR2_ARCS["A_X_nB"], XOR2_ARCS["B_X_nA"]]


@pytest.mark.parametrize("arc", [("X", "A", "combinational", "A"), ("X", "A", "combinational", None),
                                 ("Y", "A", "combinational", "!B")])
def test_leave_out_of_an_arc_not_held_fails(tmp_path, arc):
    path = committed(tmp_path)
    with pytest.raises(BesigError, match=re.escape(f"{path}: holds no timing group for {arc}")):
        liberty.leave_out(path, XOR2, [XOR2_ARCS["B_X_nA"], arc])


# a closing brace at the wrong indent still parses, but the group then seems to end with the next one
@pytest.mark.parametrize("brace, fault", [("", "cannot be parsed"),
                                          ("        }\n", "did not leave the others whole")])
def test_leave_out_of_a_group_without_its_closing_brace_fails(tmp_path, brace, fault):
    path = committed(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    end = lines.index("      }\n", lines.index(GROUP))
    lines[end] = brace
    path.write_text("".join(lines))
    with pytest.raises(BesigError, match=re.escape(fault)):
        liberty.leave_out(path, XOR2, [XOR2_ARCS["A_X_nB"]])


def built(tmp_path, described, cell):
    setup = SimpleNamespace(build=tmp_path / "build")
    shutil.copytree(described, setup.build / "kit")
    path = committed(setup.build / "lib" / "nom", cell)
    return setup, path, path.with_suffix(".left_out.json")


def test_drop_from_build_leaves_the_arc_out(tmp_path, described):
    setup, path, left = built(tmp_path, described, XOR2)
    assert {a["name"]: (a["pin"], a["related_pin"], a["timing_type"], a["when"])
            for a in timing_arcs(kit.load(setup, XOR2))} == XOR2_ARCS
    before = groups(path)
    reason = "draw gate at nom: B_X_nA misses"
    assert liberty.drop_from_build(setup, XOR2, "nom", {"B_X_nA": [reason]}) == path
    assert list(groups(path)) == [key for key in before if key != XOR2_ARCS["B_X_nA"]]
    assert json.loads(left.read_text()) == {"cell": XOR2, "corner": "nom", "reasons": [],
                                            "arcs": {"B_X_nA": [reason]}, "validation": True}


def test_drop_from_build_of_the_only_arc_leaves_the_cell_out(tmp_path, described):
    setup, path, left = built(tmp_path, described, CELL)
    reason = "draw gate at nom: A_Y misses"
    assert liberty.drop_from_build(setup, CELL, "nom", {"A_Y": [reason]}) is None
    assert not path.exists()
    assert json.loads(left.read_text()) == {"cell": CELL, "corner": "nom",
                                            "reasons": [f"every arc is left out: A_Y: {reason}"], "validation": True}


def test_drop_from_build_of_the_last_arcs_keeps_the_reasons_of_the_earlier(tmp_path, described):
    setup, path, left = built(tmp_path, described, XOR2)
    first, last = list(XOR2_ARCS)[:2], list(XOR2_ARCS)[2:]
    liberty.drop_from_build(setup, XOR2, "nom", {name: [f"draw gate at nom: {name} misses"] for name in first})
    assert liberty.drop_from_build(setup, XOR2, "nom",
                                   {name: [f"tail run at nom: {name} misses"] for name in last}) is None
    assert not path.exists()
    reasons = json.loads(left.read_text())["reasons"]
    assert [name for name in XOR2_ARCS if not any(name in reason for reason in reasons)] == []
