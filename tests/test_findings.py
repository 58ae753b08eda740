import json
import math
from statistics import NormalDist
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError, findings, sigma
from besig.config import Corner

DISTRIBUTION = {"mu": -0.15, "s": 0.902, "unit_mv": 1.0, "width_um": 0.14, "length_um": 0.065,
                "tail_draws": 1000000, "tail_quantile": 0.99865, "seed": 20240611}
INDEX_1, INDEX_2 = [0.01, 0.05, 0.174, 0.5], [0.001, 0.01, 0.039, 0.1]
REFERENCE = [0.174, 0.039]
DEVICES = [{"name": "XN0", "type": "nmos", "w": 7.4e-7, "l": 1.3e-7, "ng": 1},
           {"name": "XP0", "type": "pmos", "w": 1.12e-6, "l": 1.3e-7, "ng": 1}]
VDD = {"nom": 1.2, "v1p0": 1.0, "v0p8": 0.8, "v0p6": 0.6}


def variance(device):
    from besig.rtn import Distribution
    return Distribution(DISTRIBUTION).moments(device["w"], device["l"])[1]


def grid(value):
    """A table whose entries all differ, growing with slew and load."""
    return [[value * (1 + 0.1 * i + 0.01 * j) for j in range(len(INDEX_2))] for i in range(len(INDEX_1))]


def config_for(tmp_path, listed=(), montecarlo_corners=("nom",)):
    arcs = [{"cell": cell, "arc": arc} for cell, arc in listed] or [{"cell": "sg13g2_buf_8", "arc": "A_X"}]
    return SimpleNamespace(
        build=tmp_path / "build", root=tmp_path, path=tmp_path / "besig.toml", distribution=DISTRIBUTION,
        validate={"corners": list(VDD), "arcs": arcs},
        montecarlo={"sample": {"corners": list(montecarlo_corners), "points": ["largest"], "arcs": arcs[:1]}},
        corner=lambda name: Corner(name, "tt", "mos_tt", VDD[name], 25.0))


def write_pair(build, cell, corner, arcs, devices=DEVICES, reference=REFERENCE, commit="abc1234"):
    """arcs: name to (rise delay, fall delay, rise g, fall g) at the reference point, g one value a device."""
    char = {"cell": cell, "corner": corner, "vdd": VDD[corner], "temp": 25.0, "index_1": INDEX_1, "index_2": INDEX_2,
            "arcs": []}
    sens = {"cell": cell, "corner": corner, "index_1": INDEX_1, "index_2": INDEX_2, "reference": reference,
            "transistors": devices, "arcs": [],
            "refinement": {"pass": True, "rounds": [{"worst": None}], "misses": []}, "step_check": {"pass": True}}
    for name, (rise, fall, g_rise, g_fall) in arcs.items():
        char["arcs"].append({"name": name, "timing_type": "combinational",
                             "tables": {"cell_rise": grid(rise), "cell_fall": grid(fall),
                                        "rise_transition": grid(rise), "fall_transition": grid(fall)}})
        edges = {edge: {"delay": grid(d), "delay_g": [[list(g) for _ in INDEX_2] for _ in INDEX_1],
                        "slew_g": [[list(g) for _ in INDEX_2] for _ in INDEX_1]}
                 for edge, d, g in (("rise", rise, g_rise), ("fall", fall, g_fall))}
        sens["arcs"].append({"name": name, "states": [{"state": {}, "edges": edges}]})
    for folder, data in (("char", char), ("sens", sens)):
        (build / folder / corner).mkdir(parents=True, exist_ok=True)
        (build / folder / corner / f"{cell}.json").write_text(json.dumps(data))
    config = SimpleNamespace(build=build, distribution=DISTRIBUTION)
    var = sigma.variation(config, cell, corner)
    (build / "var" / corner).mkdir(parents=True, exist_ok=True)
    (build / "var" / corner / f"{cell}.json").write_text(json.dumps(var))
    (build / "var" / corner / f"{cell}.run.json").write_text(json.dumps({"commit": commit, "workers": 1,
                                                                          "wall_s": 0.5}))
    return findings.load_pair(SimpleNamespace(build=build), cell, corner)


def row(cell, arc, ratio, corner="nom"):
    return {"cell": cell, "arc": arc, "ratio": ratio, "corner": corner, "reference": REFERENCE}


# ranking, largest in the table and tail on unequal inputs in both orders, ties by cell and arc
def test_ranking_largest_first_in_both_orders():
    a, b = row("sg13g2_inv_1", "A_Y", 0.002), row("sg13g2_nand2_1", "A_Y", 0.003)
    assert [r["cell"] for r in findings.ranked([a, b])] == ["sg13g2_nand2_1", "sg13g2_inv_1"]
    assert [r["cell"] for r in findings.ranked([b, a])] == ["sg13g2_nand2_1", "sg13g2_inv_1"]


def test_ranking_ties_by_cell_then_arc():
    rows = [row("sg13g2_nand2_1", "A_Y", 0.002), row("sg13g2_inv_1", "B_Y", 0.002), row("sg13g2_inv_1", "A_Y", 0.002)]
    for order in (rows, rows[::-1]):
        assert [(r["cell"], r["arc"]) for r in findings.ranked(order)] == [
            ("sg13g2_inv_1", "A_Y"), ("sg13g2_inv_1", "B_Y"), ("sg13g2_nand2_1", "A_Y")]


@pytest.mark.parametrize("first, second, table", [(0.02, 0.01, "cell_fall"), (0.01, 0.02, "cell_rise")])
def test_largest_ratio_in_the_table_in_both_orders(first, second, table):
    delay = np.array(grid(1.0))
    fall, rise = delay * 0.001, delay * 0.001
    fall[3, 0], rise[1, 2] = first, second
    best = findings.largest_ratio(INDEX_1, INDEX_2, {"cell_fall": (fall, delay), "cell_rise": (rise, delay)})
    assert best["table"] == table
    i, j = (3, 0) if table == "cell_fall" else (1, 2)
    assert (best["slew"], best["load"]) == (INDEX_1[i], INDEX_2[j])
    assert best["ratio"] == pytest.approx(max(first, second) / delay[i, j])


def test_largest_ratio_passes_over_delays_of_zero_or_less():
    delay = np.array(grid(1.0))
    sigma = delay * 0.001
    sigma[3, 3], delay[3, 3] = 0.5, -0.2
    sigma[0, 1], delay[0, 1] = 0.4, 0.0
    sigma[1, 1] = 0.01
    best = findings.largest_ratio(INDEX_1, INDEX_2, {"cell_rise": (sigma, delay)})
    assert (best["slew"], best["load"]) == (INDEX_1[1], INDEX_2[1])
    assert best["ratio"] == pytest.approx(0.01 / delay[1, 1])


def test_largest_ratio_refuses_a_wrong_shape_and_no_positive_delay():
    delay = np.array(grid(1.0))
    with pytest.raises(BesigError, match="not the grid"):
        findings.largest_ratio(INDEX_1, INDEX_2, {"cell_rise": (delay[:2], delay)})
    with pytest.raises(BesigError, match="no positive delay"):
        findings.largest_ratio(INDEX_1, INDEX_2, {"cell_rise": (delay, -delay)})


def tail_entry(arc, value, table="cell_rise"):
    return {"arc": arc, "table": table, "state": {}, "delay": 0.1, "tail": value, "mean_plus_3_sigma": value / 2}


@pytest.mark.parametrize("values, arc", [((2e-4, 3e-4), "B_Y"), ((3e-4, 2e-4), "A_Y")])
def test_cell_tail_is_the_largest_in_both_orders(values, arc):
    var = {"quantile": 0.99865, "tails": [tail_entry("A_Y", values[0]), tail_entry("B_Y", values[1])]}
    worst = findings.cell_tail(var, "sg13g2_nand2_1", "nom")
    assert worst["arc"] == arc and worst["tail"] == 3e-4
    assert worst["share"] == pytest.approx(3e-3)


def test_cell_tail_ties_by_arc_and_cells_by_name():
    var = {"quantile": 0.99865, "tails": [tail_entry("B_Y", 2e-4), tail_entry("A_Y", 2e-4)]}
    assert findings.cell_tail(var, "sg13g2_nand2_1", "nom")["arc"] == "A_Y"
    tails = [{"cell": "sg13g2_nor3_1", "arc": "A_Y", "tail": 1e-4},
             {"cell": "sg13g2_inv_1", "arc": "A_Y", "tail": 1e-4}]
    assert [t["cell"] for t in findings.largest_tails(tails)] == ["sg13g2_inv_1", "sg13g2_nor3_1"]


def test_cell_tail_refuses_no_tails_and_a_zero_delay():
    with pytest.raises(BesigError, match="no tails"):
        findings.cell_tail({"tails": []}, "sg13g2_inv_1", "nom")
    with pytest.raises(BesigError, match="delay 0"):
        findings.cell_tail({"tails": [tail_entry("A_Y", 1e-4) | {"delay": 0}]}, "sg13g2_inv_1", "nom")


# dominant transistor on a two-device fixture
@pytest.mark.parametrize("g, device", [([2.0, 1.0], "XN0"), ([1.0, 2.0], "XP0")])
def test_dominant_device_in_both_orders(g, device):
    variances = [1.0, 1.0]
    found = findings.dominant(["XN0", "XP0"], g, variances)
    assert found == {"device": device, "share": pytest.approx(0.8)}


def test_dominant_device_weighs_the_variance():
    # g 2 against 1 but variance 1 against 5: shares 4/9 and 5/9
    found = findings.dominant(["XN0", "XP0"], [2.0, -1.0], [1.0, 5.0])
    assert found["device"] == "XP0" and found["share"] == pytest.approx(5 / 9)
    assert findings.dominant(["XP0", "XN0"], [1.0, 1.0], [1.0, 1.0])["device"] == "XN0"
    with pytest.raises(BesigError, match="no device moves"):
        findings.dominant(["XN0", "XP0"], [0.0, 0.0], [1.0, 1.0])


def test_arc_rows_from_files(tmp_path):
    # XP0 has the larger area, so the smaller variance; its g of 3 against 1 still dominates
    files = write_pair(tmp_path / "build", "sg13g2_inv_1", "nom", {"A_Y": (0.05, 0.04, [1.0, 3.0], [2.0, 0.5])})
    (r,) = findings.arc_rows(files)
    v = [variance(d) for d in DEVICES]
    # the reference point is the third entry of each axis, where grid() gives 1.22 times its value
    rise = math.sqrt(v[0] + 9 * v[1]) / (0.05 * 1.22)
    fall = math.sqrt(4 * v[0] + 0.25 * v[1]) / (0.04 * 1.22)
    edge = "rise" if rise > fall else "fall"
    assert r["edge"] == edge and r["ratio"] == pytest.approx(max(rise, fall), rel=1e-6)
    shares = np.array([1, 9]) * v if edge == "rise" else np.array([4, 0.25]) * v
    assert r["dominant"]["device"] == ["XN0", "XP0"][int(np.argmax(shares))]
    assert r["dominant"]["share"] == pytest.approx(shares.max() / shares.sum())
    # the ratio of sigma to delay is largest where the delay table is smallest
    assert (r["largest"]["slew"], r["largest"]["load"]) == (INDEX_1[0], INDEX_2[0])


def test_tail_against_the_lognormal_percentile(tmp_path):
    # one device, so the tail is g times the lognormal's own 99.865th percentile
    device = DEVICES[:1]
    g = 2.0
    files = write_pair(tmp_path / "build", "sg13g2_inv_1", "nom", {"A_Y": (0.05, 0.04, [g], [g])}, devices=device)
    tail = findings.cell_tail(files["var"], "sg13g2_inv_1", "nom")
    area = device[0]["w"] * device[0]["l"]
    log_median = DISTRIBUTION["mu"] + math.log(0.14e-6 * 0.065e-6 / area)
    z = NormalDist().inv_cdf(0.99865)
    expected = g * 1e-3 * math.exp(log_median + DISTRIBUTION["s"] * z)
    assert tail["tail"] == pytest.approx(expected, rel=0.01)
    # both edges have the same tail, so the tie goes to cell_fall by table name
    assert tail["delay"] == pytest.approx(0.04 * 1.22) and tail["table"] == "cell_fall"
    assert tail["share"] == pytest.approx(expected / (0.04 * 1.22), rel=0.01)
    assert tail["tail"] > tail["mean_plus_3_sigma"]


def test_growth_from_the_highest_to_the_lowest_supply():
    rows = [row("sg13g2_inv_1", "A_Y", 0.001, "nom"), row("sg13g2_inv_1", "A_Y", 0.004, "v0p6"),
            row("sg13g2_nand2_1", "A_Y", 0.001, "nom"), row("sg13g2_nand2_1", "A_Y", 0.006, "v0p6"),
            row("sg13g2_nor3_1", "A_Y", 0.001, "nom")]
    found = findings.growth(rows, "nom", "v0p6")
    assert [(g["cell"], g["growth"]) for g in found] == [("sg13g2_nand2_1", pytest.approx(6)),
                                                          ("sg13g2_inv_1", pytest.approx(4))]
    rows[1]["reference"] = [0.174, 0.312]
    with pytest.raises(BesigError, match="reference point"):
        findings.growth(rows, "nom", "v0p6")


def gate_row(cell, arc, error_ps, allowed_ps=2.0, **extra):
    return {"cell": cell, "arc": arc, "error_ps": error_ps, "allowed_ps": allowed_ps, "edge": "fall",
            "point": "largest"} | extra


@pytest.mark.parametrize("error_ps, listed", [(1.001, True), (0.999, False)])
def test_departure_just_past_and_just_inside_half_the_bound(error_ps, listed):
    validation = {"corner": "nom", "cells": {}, "study": [gate_row("sg13g2_inv_1", "A_Y", error_ps, pattern="all_up")]}
    assert bool(findings.departure_rows(validation)) is listed


@pytest.mark.parametrize("order", [0, 1])
def test_departure_takes_the_worst_row_of_an_arc_in_both_orders(order):
    rows = [gate_row("sg13g2_xor2_1", "A_X_B", 1.2, pattern="all_up"),
            gate_row("sg13g2_xor2_1", "A_X_B", 1.8, pattern="alternating")]
    validation = {"corner": "v0p6", "cells": {}, "study": rows if order else rows[::-1]}
    montecarlo = {"cells": {"sg13g2_xor2_1": {"rows": [gate_row("sg13g2_xor2_1", "B_X_A", 0.7, 1.0,
                                                                  table_name="cell_fall")]}}}
    found = findings.departure_rows(validation, montecarlo)
    assert [(d["arc"], d["check"]) for d in found] == [("A_X_B", "sign-pattern study"), ("B_X_A", "Monte Carlo sigma")]
    assert found[0]["row"]["pattern"] == "alternating" and found[0]["share"] == pytest.approx(0.9)


def test_departure_refuses_a_garbled_row():
    validation = {"corner": "nom", "cells": {}, "study": [{"cell": "sg13g2_inv_1", "arc": "A_Y", "error_ps": 1.0}]}
    with pytest.raises(BesigError, match="garbled"):
        findings.departure_rows(validation)
    with pytest.raises(BesigError, match="garbled"):
        findings.departure_rows({"corner": "nom", "cells": {}, "study": None})


def sweep_validation(shifts_mv, errors):
    sweeps = {sign: {"shifts_v": [k * x * 1e-3 for x in shifts_mv]} for sign, k in (("positive", 1), ("negative", -1))}
    ranges = {sign: {"errors": list(errors)} for sign in ("positive", "negative")}
    return {"corner": "nom", "step_mv": 5.0, "study": [],
            "cells": {"sg13g2_inv_1": {"draws": [], "sweep": {"dominant": "XN0", "sweeps": sweeps, "ranges": ranges}}}}


def test_sweep_errors_up_to_the_coefficient_step():
    found = findings.sweep_errors(sweep_validation([1, 2, 5, 5.01, 10], [0.5, 0.6, 0.9, 0.95, 1.4]))
    assert found == [0.5, 0.6, 0.9] * 2
    with pytest.raises(BesigError, match="unequal numbers"):
        findings.sweep_errors(sweep_validation([1, 2, 5], [0.5, 0.6]))


def test_missing_corner_in_the_sensitivity_files_fails(tmp_path):
    config = config_for(tmp_path)
    for corner in ("nom", "v0p6"):
        write_pair(config.build, "sg13g2_nand2_1", corner, {"A_Y": (0.05, 0.04, [1.0, 3.0], [2.0, 0.5])})
    (config.build / "sens" / "v0p6" / "sg13g2_nand2_1.json").unlink()
    with pytest.raises(BesigError, match=r"sens/v0p6/sg13g2_nand2_1.json does not exist: run `besig sensitivity`"):
        findings.gather(config, [("sg13g2_nand2_1", "nom"), ("sg13g2_nand2_1", "v0p6")])


def test_a_file_of_another_corner_fails(tmp_path):
    config = config_for(tmp_path)
    write_pair(config.build, "sg13g2_nand2_1", "nom", {"A_Y": (0.05, 0.04, [1.0, 3.0], [2.0, 0.5])})
    (config.build / "sens" / "v0p6").mkdir(parents=True)
    (config.build / "sens" / "nom" / "sg13g2_nand2_1.json").rename(config.build / "sens" / "v0p6" / "x.json")
    text = (config.build / "sens" / "v0p6" / "x.json").read_text()
    (config.build / "sens" / "nom" / "sg13g2_nand2_1.json").write_text(text.replace('"nom"', '"v0p6"'))
    with pytest.raises(BesigError, match="is for corner 'v0p6', not 'nom'"):
        findings.gather(config, [("sg13g2_nand2_1", "nom")])


def test_garbled_sigma_file_fails(tmp_path):
    config = config_for(tmp_path)
    write_pair(config.build, "sg13g2_nand2_1", "nom", {"A_Y": (0.05, 0.04, [1.0, 3.0], [2.0, 0.5])})
    path = config.build / "var" / "nom" / "sg13g2_nand2_1.json"
    data = json.loads(path.read_text())
    del data["arcs"][0]["variation"]["cell_fall"]
    path.write_text(json.dumps(data))
    with pytest.raises(BesigError, match="no sigma for cell_fall"):
        findings.gather(config, [("sg13g2_nand2_1", "nom")])
    path.write_text("{")
    with pytest.raises(BesigError, match="cannot be read"):
        findings.gather(config, [("sg13g2_nand2_1", "nom")])


def section_of(text, heading):
    return text.split(heading)[1].split("##")[0]


def validation_file(corner, rows):
    return sweep_validation([1, 2, 5, 10], [0.5, 0.6, 0.9, 1.4]) | {"corner": corner, "commit": "def5678",
                                                                      "study": rows}


def report_build(tmp_path):
    config = config_for(tmp_path, listed=[("sg13g2_inv_1", "A_Y")])
    for corner, scale in (("nom", 1.0), ("v0p6", 4.0)):
        write_pair(config.build, "sg13g2_inv_1", corner, {"A_Y": (0.05 * scale, 0.04 * scale, [1.0, 3.0], [2.0, 0.5])})
        write_pair(config.build, "sg13g2_nand2_1", corner, {"A_Y": (0.05, 0.04, [1.0, 1.0], [2.0, 2.0]),
                                                            "B_Y": (0.06, 0.05, [1.0, 1.0], [0.5, 0.5])},
                   commit="1234abc")
    for corner in VDD:
        (config.build / "validate" / "montecarlo").mkdir(parents=True, exist_ok=True)
        (config.build / "validate" / f"{corner}.json").write_text(json.dumps(validation_file(
            corner, [gate_row("sg13g2_inv_1", "A_Y", 1.5, pattern="all_up")])))
    mc_row = gate_row("sg13g2_inv_1", "A_Y", 0.2, 1.0, table_name="cell_fall", table=1.01e-3, simulated=1e-3,
                      linear=[1e-3, 2e-3], direct=[1.1e-3, 1.9e-3])
    (config.build / "validate" / "montecarlo" / "nom.json").write_text(json.dumps(
        {"corner": "nom", "commit": "fed9876", "cells": {"sg13g2_inv_1": {"rows": [mc_row]}}}))
    (config.build / "lib" / "v0p6").mkdir(parents=True)
    (config.build / "lib" / "v0p6" / "sg13g2_nand2_1.left_out.json").write_text(json.dumps(
        {"cell": "sg13g2_nand2_1", "corner": "v0p6", "reasons": [], "arcs": {"B_Y": ["draw gate missed"]}}))
    pairs = [(c, k) for k in ("nom", "v0p6") for c in ("sg13g2_inv_1", "sg13g2_nand2_1")]
    return config, pairs


def test_report_names_its_runs_and_writes_the_histograms(tmp_path):
    config, pairs = report_build(tmp_path)
    path, found = findings.write(config, pairs, tmp_path / "findings.md")
    text = path.read_text()
    assert "commit abc1234 for sg13g2_inv_1 at nom, sg13g2_inv_1 at v0p6" in text
    assert "commit 1234abc for sg13g2_nand2_1 at nom" in text
    assert "`besig validate` at commit def5678 (nom, v0p6)" in text
    assert "`besig montecarlo` at commit fed9876 (nom)" in text
    assert "65 nm process, not on this kit" in text
    assert "## Growth from nom to v0p6" in text and "| sg13g2_inv_1 | A_Y |" in text
    assert "| nom | sg13g2_inv_1 | A_Y | sign-pattern study | 1.50 | 2.00 | 0.75 |" in text
    assert len(found["rows"]) == 6 and len(found["tails"]) == 4
    assert "| dominant | k·ΔVT of the swept device alone" in text
    assert "| 12 | 0.6 | 0.9 (% of simulated shift) |" in text
    for name in findings.HISTOGRAMS:
        assert (config.build / "report" / f"findings_{name}.png").stat().st_size > 1000
    v0p6 = text.split("### v0p6")[1].split("##")[0]
    assert "| sg13g2_nand2_1 | B_Y (left out) |" in v0p6 and "| sg13g2_nand2_1 | A_Y |" in v0p6
    assert "(left out)" not in section_of(text, "### nom")
    # the nom table lists its three arcs by falling ratio
    section = text.split("### nom")[1].split("###")[0]
    listed = [line.split(" | ")[1:3] for line in section.splitlines() if line.startswith("| ") and "sg13g2" in line]
    expected = sorted((r for r in found["rows"] if r["corner"] == "nom"), key=lambda r: -r["ratio"])
    assert listed == [[r["cell"], r["arc"]] for r in expected] and len(listed) == 3


def test_report_needs_the_validation_of_its_corners(tmp_path):
    config = config_for(tmp_path, listed=[("sg13g2_inv_1", "A_Y")])
    write_pair(config.build, "sg13g2_inv_1", "nom", {"A_Y": (0.05, 0.04, [1.0, 3.0], [2.0, 0.5])})
    with pytest.raises(BesigError, match=r"validate/nom.json does not exist: run `besig validate`"):
        findings.gather(config, [("sg13g2_inv_1", "nom")])


def test_report_refuses_a_garbled_monte_carlo_row(tmp_path):
    config, pairs = report_build(tmp_path)
    path = config.build / "validate" / "montecarlo" / "nom.json"
    data = json.loads(path.read_text())
    del data["cells"]["sg13g2_inv_1"]["rows"][0]["linear"]
    path.write_text(json.dumps(data))
    with pytest.raises(BesigError, match="garbled"):
        findings.write(config, pairs, tmp_path / "findings.md")


@pytest.mark.parametrize("order", [0, 1])
def test_departure_of_a_tail_run_takes_the_worst_in_both_orders(order):
    rows = [gate_row("sg13g2_buf_8", "A_X", 1.2, kind="slew", run="dominant", simulated=0.01),
            gate_row("sg13g2_buf_8", "A_X", 2.6, kind="delay", run="upper", simulated=0.015)]
    cell = {"draws": [], "tails": rows if order else rows[::-1]}
    found = findings.departure_rows({"corner": "nom", "cells": {"sg13g2_buf_8": cell}, "study": []})
    assert [(d["arc"], d["check"], d["row"]["run"]) for d in found] == [("A_X", "tail run", "upper")]
    assert found[0]["share"] == pytest.approx(1.3)


def test_tail_run_without_a_result_is_no_departure():
    cell = {"draws": [], "tails": [gate_row("sg13g2_buf_8", "A_X", None, None, kind="delay", run="upper", simulated=None)]}
    assert findings.departure_rows({"corner": "nom", "cells": {"sg13g2_buf_8": cell}, "study": []}) == []
