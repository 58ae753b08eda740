import json
import re
from types import SimpleNamespace

import pytest

from besig import BesigError, config, kit, liberty, spice
from besig.arcs import check_when, combinational
from besig.bench import cases
from besig.characterise import EDGES, context, merged, point_key
from besig.config import Corner
from conftest import CASES, CONFIG, OFF_LIST

A21OI = {"cell": "sg13g2_a21oi_1",
         "pins": {"A1": {"direction": "input"}, "A2": {"direction": "input"}, "B1": {"direction": "input"},
                  "Y": {"direction": "output", "function": "!((A1&A2)|B1)"}}}
INDEX_1 = [0.1, 0.5]
INDEX_2 = [0.01, 0.1]
# slowest state at each grid point, by its place in the arc's states; rows follow index_1
DELAY_SLOWEST = {"rise": [[0, 1], [2, 0]], "fall": [[2, 2], [1, 0]]}
SLEW_SLOWEST = {"rise": [[1, 2], [0, 1]], "fall": [[0, 1], [2, 2]]}
NOM = Corner("nom", "tt", "mos_tt", 1.2, 25.0)
INVERTER = "sg13g2_inv_1"


def value(slowest, state, edge, i, j, base):
    """The slowest state 50 ps above the grid value, the others 0, 10 and 20 ps above it."""
    start = base + 0.5 * INDEX_1[i] + 2.0 * INDEX_2[j] + (0.03 if edge == "fall" else 0.0)
    return start + (0.05 if state == slowest[edge][i][j] else 0.01 * state)


@pytest.mark.parametrize("order", [1, -1], ids=["slowest first", "slowest last"])
def test_merged_takes_slowest_state_point_by_point(order):
    arc = next(a for a in combinational(A21OI) if a["related_pin"] == "B1")
    arc_cases = cases(A21OI, [arc])
    assert len(arc_cases) == 3
    results = {case.name: {point_key(e, s, c): (value(DELAY_SLOWEST, k, e, i, j, 0.1),
                                                 value(SLEW_SLOWEST, k, e, i, j, 0.04))
                           for e in EDGES for i, s in enumerate(INDEX_1) for j, c in enumerate(INDEX_2)}
               for k, case in enumerate(arc_cases)}
    tables = merged(arc, arc_cases[::order], results, INDEX_1, INDEX_2)
    # B1 is negative unate: a rising input gives the fall tables
    for edge, delay, slew in (("rise", "cell_fall", "fall_transition"), ("fall", "cell_rise", "rise_transition")):
        for name, slowest, base in ((delay, DELAY_SLOWEST, 0.1), (slew, SLEW_SLOWEST, 0.04)):
            expected = [[value(slowest, slowest[edge][i][j], edge, i, j, base) for j in range(2)] for i in range(2)]
            assert tables[name].tolist() == expected, name


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    setup = config.load(CONFIG)
    setup.build = tmp_path_factory.mktemp("cells") / "build"
    kit.build(setup, ["sg13g2_xor2_1", "sg13g2_mux2_1"])
    return SimpleNamespace(setup=setup, runner=spice.Runner(setup, 1))


@pytest.mark.parametrize("name, pin, groups", [
    ("sg13g2_xor2_1", "A", [("!B", "positive_unate", [{"B": 0}]), ("B", "negative_unate", [{"B": 1}])]),
    ("sg13g2_xor2_1", "B", [("!A", "positive_unate", [{"A": 0}]), ("A", "negative_unate", [{"A": 1}])]),
    ("sg13g2_mux2_1", "S", [("!A0&A1", "positive_unate", [{"A0": 0, "A1": 1}]),
                            ("A0&!A1", "negative_unate", [{"A0": 1, "A1": 0}])]),
    ("sg13g2_mux2_1", "A0", [(None, "positive_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}])]),
    ("sg13g2_mux2_1", "A1", [(None, "positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}])]),
])
def test_when_groups_of_kit_cells(kit_cells, name, pin, groups):
    cell = kit.load(kit_cells.setup, name)
    inputs = [p for p, e in cell["pins"].items() if e["direction"] == "input"]
    arcs = [a for a in combinational(cell) if a["related_pin"] == pin]
    assert [(a["when"], a["timing_sense"], a["states"]) for a in arcs] == groups
    assert all(a["pin"] == "X" for a in arcs)
    for arc in arcs:
        if arc["when"] is not None:
            check_when(arc["when"], inputs)


def sense_block(case, first, vdd):
    """One transient with the related pin rising and every other input held at the group's state."""
    lines = []
    for pin in case.inputs:
        # the deck names the source of the first group's related pin vin, whichever group runs
        source = "vin" if pin == first.arc["related_pin"] else f"v_{pin.lower()}"
        if pin == case.arc["related_pin"]:
            low, high = 0.0, vdd
        else:
            low = high = case.state.get(pin, 0) * vdd
        # set dc as well, since ngspice takes a source's dc value, not its pulse start, at the operating point
        lines += [f"alter {source} dc = {spice.number(low)}",
                  f"alter @{source}[pulse] = [ {spice.number(low)} {spice.number(high)} 0.2n 20p 20p 10n 20n ]"]
    out = case.arc["pin"].lower()
    return "\n".join(lines + ["tran 1p 2n",
                              f"meas tran before find v({out}) at=0.15n",
                              f"meas tran after find v({out}) at=1.5n",
                              f'echo "besig group={case.arc["name"]} before=$&before after=$&after"',
                              "destroy all"])


@pytest.mark.parametrize("name, pins", [("sg13g2_xor2_1", ["A", "B"]), ("sg13g2_mux2_1", ["S"])])
def test_when_sense_by_second_simulation(kit_cells, name, pins):
    cell = kit.load(kit_cells.setup, name)
    ctx = context(kit_cells.setup, cell, "nom")
    vdd = ctx.corner.vdd
    groups = [c for c in cases(cell, combinational(cell)) if c.arc["when"] is not None]
    assert sorted({c.arc["related_pin"] for c in groups}) == pins
    deck = ctx.deck(groups[0], f"{name} when senses", [sense_block(c, groups[0], vdd) for c in groups])
    records = kit_cells.runner.run(f"{name}.nom.senses", deck, len(groups))
    levels = {r["group"]: (float(r["before"]), float(r["after"])) for r in records}
    assert sorted(levels) == sorted(c.arc["name"] for c in groups)
    for case in groups:
        before, after = levels[case.arc["name"]]
        if case.arc["timing_sense"] == "positive_unate":
            assert before < 0.1 * vdd and after > 0.9 * vdd, (case.arc["name"], before, after)
        else:
            assert before > 0.9 * vdd and after < 0.1 * vdd, (case.arc["name"], before, after)


def test_check_when_known_pins():
    assert check_when("!A0&A1", ["A0", "A1", "S"]) == "!A0&A1"


@pytest.mark.parametrize("when, pin", [("!A0&C", "C"), ("S&X", "X")])
def test_check_when_unknown_pin(when, pin):
    with pytest.raises(BesigError, match=f"unknown pin '{pin}'"):
        check_when(when, ["A0", "A1", "S"])


def liberty_inputs():
    return [json.loads((CASES / "liberty" / name).read_text())
            for name in ("header.json", f"{INVERTER}.char.json", f"{INVERTER}.var.json")]


def test_liberty_writes_known_when():
    header, char, var = liberty_inputs()
    char["arcs"][0]["when"] = "!A"
    assert 'when : "!A";' in liberty.render(header, NOM, char, var)


@pytest.mark.parametrize("when, pin", [("B", "B"), ("!Y", "Y")])
def test_liberty_refuses_when_on_unknown_pin(tmp_path, when, pin):
    header, char, var = liberty_inputs()
    char["arcs"][0]["when"] = when
    with pytest.raises(BesigError, match=f"{INVERTER} arc A_Y: .*unknown pin '{pin}'"):
        liberty.render(header, NOM, char, var)
    build = tmp_path / "build"
    for folder, name, data in (("kit", "header.json", header), ("char/nom", f"{INVERTER}.json", char),
                               ("var/nom", f"{INVERTER}.json", var)):
        (build / folder).mkdir(parents=True)
        (build / folder / name).write_text(json.dumps(data))
    setup = SimpleNamespace(build=build, corner={"nom": NOM}.__getitem__, validate=OFF_LIST)
    char_path = build / "char" / "nom" / f"{INVERTER}.json"
    with pytest.raises(BesigError, match=re.escape(f"{char_path}: {INVERTER} arc A_Y") + f".*unknown pin '{pin}'"):
        liberty.write(setup, INVERTER, "nom")
    assert not (build / "lib").exists()


def test_read_liberty_output_without_function(tmp_path):
    text = (CASES / "kit" / "small.lib").read_text()
    assert kit.read_liberty(CASES / "kit" / "small.lib", ["small_inv"])["cells"]["small_inv"]["pins"]["Y"][
        "function"] == "!A"
    path = tmp_path / "small.lib"
    path.write_text(text.replace('function : "!A";', ""))
    with pytest.raises(BesigError, match=re.escape(f"{path}: small_inv output Y has no function")):
        kit.read_liberty(path, ["small_inv"])
