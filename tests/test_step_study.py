import math
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError, config, validate
from conftest import CONFIG

BASE = 25


def runs(shifts_ps):
    """A run that answers each cap with the delay and slew shift given for it in ps, recording the caps asked."""
    asked = []

    def run(cap):
        asked.append(cap)
        found = shifts_ps[cap]
        return None if found is None else (found[0] * 1e-3, found[1] * 1e-3)
    return run, asked


def test_study_settles_at_the_second_halving():
    # 40 ps shifts: a tenth of the bound is 0.2 ps, so 0.5 ps moves too far and 0.15 ps does not
    run, asked = runs({25: (40.0, 30.0), 50: (40.5, 30.0), 100: (40.35, 30.1), 200: (40.3, 30.1), 400: (40.3, 30.1)})
    found = validate.step_study(run, 5.0, 2.0, 4, BASE)
    assert found["cap"] == 50 and found["reason"] is None and asked == [25, 50, 100]
    assert [c["pass"] for c in found["comparisons"]] == [False, True]
    assert found["comparisons"][0]["noise_ps"] == pytest.approx([0.5, 0.0], abs=1e-9)


@pytest.mark.parametrize("kind", [0, 1])
def test_study_that_moves_just_past_a_tenth_at_the_fourth_halving_misses(kind):
    moved = [0.0, 0.0]
    moved[kind] = 0.201
    # shifts under 40 ps, where the 0.2 ps floor of a tenth governs
    shifts = {25: (30.0, 20.0), 50: (31.0, 21.0), 100: (30.0, 20.0), 200: (31.0, 21.0),
              400: (31.0 + moved[0], 21.0 + moved[1])}
    found = validate.step_study(runs(shifts)[0], 5.0, 2.0, 4, BASE)
    assert found["cap"] is None and len(found["comparisons"]) == 4
    assert f"the {('delay', 'slew')[kind]} shift still moves by 0.201 ps of 0.200 ps" in found["reason"]
    assert "from the slew over 200 to the slew over 400" in found["reason"]


def test_study_just_inside_a_tenth_at_the_fourth_halving_settles():
    shifts = {25: (30.0, 20.0), 50: (31.0, 21.0), 100: (30.0, 20.0), 200: (31.0, 21.0), 400: (31.199, 21.199)}
    assert validate.step_study(runs(shifts)[0], 5.0, 2.0, 4, BASE)["cap"] == 200


def test_study_bound_takes_half_a_percent_of_a_large_shift():
    # 0.5% of 100 ps is 0.5 ps, above the 0.2 ps floor
    for moved, cap in ((0.49, 25), (0.51, 50)):
        shifts = {25: (100.0 - moved, 10.0), 50: (100.0, 10.0), 100: (100.0, 10.0), 200: (100.0, 10.0),
                  400: (100.0, 10.0)}
        assert validate.step_study(runs(shifts)[0], 5.0, 2.0, 4, BASE)["cap"] == cap


@pytest.mark.parametrize("missing", [25, 100])
def test_study_without_a_result_at_a_cap_misses(missing):
    shifts = {25: (40.0, 30.0), 50: (41.0, 31.0), 100: (40.0, 30.0), 200: (40.0, 30.0), 400: (40.0, 30.0)}
    shifts[missing] = None
    run, asked = runs(shifts)
    found = validate.step_study(run, 5.0, 2.0, 4, BASE)
    assert found["cap"] is None and found["reason"] == f"no result at the slew over {missing}"
    assert asked[-1] == missing


def test_second_round_that_halves_again_redoes_the_range_and_the_scale():
    studied, swept = [], []

    def study(scale):
        studied.append(scale)
        return {1: 50, 8: 100, 4: 100}[scale], {"scale": scale}

    def sweep(cap):
        swept.append(cap)
        return {50: 8, 100: 4}[cap], {"cap": cap}

    found = validate.settle_rounds(study, sweep, 4)
    assert found["settled"] and (found["cap"], found["scale"]) == (100, 4)
    assert studied == [1, 8, 4] and swept == [50, 100] and len(found["rounds"]) == 3


def test_rounds_end_at_once_where_the_scale_is_one():
    found = validate.settle_rounds(lambda scale: (25, {}), lambda cap: (1, {}), 4)
    assert found["settled"] and len(found["rounds"]) == 1 and found["cap"] == 25


def test_rounds_that_do_not_repeat_miss():
    # the scale swings between 2 and 4, and the cap with it
    found = validate.settle_rounds(lambda scale: ({1: 25, 2: 50, 4: 100}[scale], {}),
                                   lambda cap: ({25: 2, 50: 4, 100: 2}[cap], {}), 4)
    assert not found["settled"] and found["reason"] == "the cap and the scale do not repeat in 4 rounds"


def test_study_miss_in_a_later_round_stops_the_rounds():
    found = validate.settle_rounds(lambda scale: ({1: 25, 4: None}[scale], {}), lambda cap: (4, {}), 4)
    assert not found["settled"] and found["cap"] is None and "round 2 at scale 4" in found["reason"]


@pytest.mark.parametrize("kind", [0, 1])
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("apart_ps, passed", [(0.2001, False), (0.1999, True)])
def test_coefficient_sets_apart_by_a_tenth_of_the_bound(kind, order, apart_ps, passed):
    # one device at 10 mV: the sums are 10 ps from the library set, and 10 ps plus apart from the studied one
    library = [[1.0], [1.0]]
    studied = [[1.0], [1.0]]
    studied[kind] = [1.0 + apart_ps * 1e-3 / 0.01]
    first, second = (library, studied) if order == 0 else (studied, library)
    rows = validate.coefficient_rows(first, second, [0.01], [0.01, 0.01], 5.0, 2.0)
    assert [r["pass"] for r in rows] == [True if k != kind else passed for k in range(2)]
    assert rows[kind]["difference_ps"] == pytest.approx(apart_ps, rel=1e-9)
    assert rows[kind]["tenth_ps"] == pytest.approx(0.2)


def test_coefficient_bound_grows_with_a_large_direct_shift():
    rows = validate.coefficient_rows([[1.0], [1.0]], [[1.04], [1.0]], [0.1], [0.1, 0.1], 5.0, 2.0)
    # 0.5% of 100 ps is 0.5 ps, and the sums are 4 ps apart
    assert rows[0]["tenth_ps"] == pytest.approx(0.5) and not rows[0]["pass"] and rows[1]["pass"]


@pytest.mark.parametrize("moved_share, cap", [(1.001, 100), (0.999, 25)])
def test_noise_just_past_a_tenth_of_the_monte_carlo_bound_sends_the_samples_to_the_studied_cap(moved_share, cap):
    # sigma 20 ps: a tenth of 10% is 0.2 ps; sqrt(20^2 + n^2) - 20 = 0.2 moved_share
    moved = 0.2 * moved_share
    noise = math.sqrt((20 + moved) ** 2 - 400)
    rows = [{"sigma_ps": 20.0, "noise_ps": noise}, {"sigma_ps": 5.0, "noise_ps": 0.0}]
    assert validate.sample_cap(rows, 25, 100, 10.0, 1.0) == cap
    assert rows[0]["moved_ps"] == pytest.approx(moved, rel=1e-9) and rows[0]["limit_ps"] == pytest.approx(0.2)


def test_monte_carlo_bound_floor_for_a_small_sigma():
    # sigma 2 ps: 10% is 0.2 ps, under the 1 ps floor, so a tenth is 0.1 ps
    noise = math.sqrt(2.11 ** 2 - 4)
    rows = [{"sigma_ps": 2.0, "noise_ps": noise}]
    assert validate.sample_cap(rows, 25, 50, 10.0, 1.0) == 50 and rows[0]["limit_ps"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_percentile_draws_of_nearest_rank_on_unequal_sums(order):
    sums = np.array([0.5, -2.0, 3.0, 1.0, -1.0, 2.0, 0.0, 4.0, -3.0, 1.5])
    if order:
        sums = sums[::-1]
    (upper, upper_rank), (lower, lower_rank) = validate.percentile_draws(sums, (0.85, 0.15))
    # ceil(8.5) = 9th and ceil(1.5) = 2nd of the ten in order: 3.0 and -2.0
    assert (upper_rank, lower_rank) == (9, 2)
    assert (sums[upper], sums[lower]) == (3.0, -2.0)
    assert (upper, lower) == ((2, 1) if order == 0 else (7, 8))


def test_percentile_draws_break_ties_by_draw_index():
    sums = [1.0, 2.0, 2.0, 2.0, 0.0]
    # in order: 0.0 (4), 1.0 (0), 2.0 (1), 2.0 (2), 2.0 (3); the 3rd and 4th are draws 1 and 2
    assert validate.percentile_draws(sums, (0.5, 0.7)) == [(1, 3), (2, 4)]


def test_percentile_draws_refuse_garbled_input():
    with pytest.raises(BesigError, match="finite linear sums"):
        validate.percentile_draws([1.0, math.nan], (0.5,))
    with pytest.raises(BesigError, match="finite linear sums"):
        validate.percentile_draws([], (0.5,))
    with pytest.raises(BesigError, match="not between 0 and 1"):
        validate.percentile_draws([1.0, 2.0], (1.0,))


def test_tenth_of_the_bound_by_hand():
    assert validate.tenth_of_bound(0.03, 5.0, 2.0) == pytest.approx(0.0002)
    assert validate.tenth_of_bound(-0.1, 5.0, 2.0) == pytest.approx(0.0005)


class Recorder:
    """A cell whose contexts name their cap, recording the caps of nominals asked."""

    def __init__(self, cases, points, base=25):
        self.name = "sg13g2_inv_1"
        self.cases = cases
        self.points = points
        self.base = base
        self.coefficient_cap = base
        self.devices = ["XN0", "XP0"]
        self.estimate = None
        self.asked = []
        self.kit = {"transistors": [{"name": "XN0", "type": "nmos", "w": 0.74e-6, "l": 0.13e-6, "ng": 1},
                                    {"name": "XP0", "type": "pmos", "w": 1.12e-6, "l": 0.13e-6, "ng": 1}]}

    def context_at(self, cap):
        return SimpleNamespace(cap=cap)

    def nominal_at(self, case, cap, runner=None):
        self.asked.append((case.name, cap))
        return {f"{e}_{p}": (1.0, 0.5) for p in self.points for e in case.input_edges}


def inverter_case():
    return SimpleNamespace(name="A_Y", arc={"name": "A_Y"}, kind="combinational", input_edges=["rise", "fall"],
                           output_edge=lambda e: {"rise": "fall", "fall": "rise"}[e])


def test_cap_found_is_used_by_the_draw_gate_and_tails_at_the_reference_point(monkeypatch):
    case = inverter_case()
    cell = Recorder([case], {"reference": (0.174, 0.039), "largest": (2.5, 0.3)})
    g = {"delay_g": [2.0, -0.5], "slew_g": [1.0, 0.4]}
    store = {("A_Y", place): {"fall": g, "rise": g} for place in cell.points}
    seen = []

    def direct(runner, ctx, case, points, estimate, label, shifts):
        seen.extend((label, p.key, ctx.cap) for p in points)
        vector = np.array([shifts["XN0"], shifts["XP0"]])
        return {p.key: (1.0 + np.dot(g["delay_g"], vector), 0.5 + np.dot(g["slew_g"], vector)) for p in points}

    monkeypatch.setattr(validate, "attempt", direct)
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    setup = config.load(CONFIG)
    setup.distribution = dict(setup.distribution, tail_draws=2000)
    scales = {"A_Y": {"scale": 2, "floor": None}}
    medians = np.array([1e-3, 2e-3])
    shifts = {"A_Y": 2 * medians * np.exp(0.902 * np.random.default_rng(1).standard_normal((200, 2)))}
    draws = validate.draw_gate(setup, None, cell, store, shifts, scales, {"A_Y": 100})
    tails = validate.tail_runs(setup, None, cell, store, medians, scales, {"A_Y": 100})
    assert {cap for _, key, cap in seen if key.endswith("_reference")} == {100}
    assert {cap for _, _, cap in seen} == {100}
    assert set(cell.asked) == {("A_Y", 100)}
    assert all(r["points_per_slew"] == 100 for r in draws + tails)
    assert {r["point"] for r in draws} == {"reference", "largest"}


@pytest.fixture(scope="module")
def slow_inverter(tmp_path_factory):
    from besig.bench import Point
    from besig.characterise import run_points
    from conftest import inverter_bench
    bench = inverter_bench(tmp_path_factory, "step")
    bench.point = Point("fall", 2.5074, 0.3, "fall")
    bench.guess = run_points(bench.runner, bench.ctx, bench.case, [bench.point], lambda c, p: (1.5, 1.5),
                             "guess")[bench.point.key]
    bench.folder = bench.setup.build
    return bench


def crossing(time, values, level, rising):
    """The first time a sampled waveform passes a level, by linear interpolation between its samples."""
    above = values >= level if rising else values <= level
    k = int(np.argmax(above))
    if k == 0 or not above[k]:
        raise AssertionError(f"no crossing of {level}")
    return time[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (time[k] - time[k - 1])


def hand_delay(inv, cap, shifts, label):
    """The bench's delay at one point and cap from its own measure, and by hand from the written waveforms."""
    from besig import spice
    ctx = inv.ctx.capped(cap)
    values = ctx.point_values(inv.case, inv.point, inv.guess)
    path = inv.folder / f"{label}.txt"
    block = spice.render("delay_point.sp", **values).replace(
        "\ndestroy all", f"\nwrdata {path} v(a) v(y)\ndestroy all")
    deck = ctx.deck(inv.case, label, [block], shifts)
    record = inv.runner.run(f"sg13g2_inv_1.nom.{label}", deck, 1)[0]
    data = np.loadtxt(path)
    time, a, y = data[:, 0], data[:, 1], data[:, 3]
    vdd = ctx.corner.vdd
    by_hand = crossing(time, y, 0.5 * vdd, True) - crossing(time, a, 0.5 * vdd, False)
    return float(record["delay"]), by_hand


def test_shift_at_two_caps_against_a_hand_reading_of_the_waveforms(slow_inverter):
    # a 20 mV weaker XP0 slows the rising output; the shift is read at the slew over 25 and over 50
    shifts = {}
    for cap in (25, 50):
        plain = hand_delay(slow_inverter, cap, None, f"plain_{cap}")
        weak = hand_delay(slow_inverter, cap, {"XP0": 0.020}, f"weak_{cap}")
        measured, by_hand = weak[0] - plain[0], weak[1] - plain[1]
        assert measured > 5e-12
        assert measured == pytest.approx(by_hand, rel=0.02, abs=2e-14)
        shifts[cap] = measured
    # the two caps agree with each other far better than a factor of 2
    assert shifts[50] == pytest.approx(shifts[25], rel=0.05)


def test_coefficient_check_takes_each_unit_at_its_finest_run_within_the_arc_cap(monkeypatch):
    # the fall settled at the slew over 25 and the rise at 100, so the arc runs at 100
    case = inverter_case()
    cell = Recorder([case], {"largest": (2.5, 0.3)})
    cell.coefficient_cap = 25
    library = {"delay_g": [1.0, 1.0], "slew_g": [1.0, 1.0]}
    studied = {"delay_g": [1.0, 1.0], "slew_g": [1.015, 1.0]}
    store = {("A_Y", "largest"): {"fall": library, "rise": library}}
    monkeypatch.setattr(validate, "run_point", lambda *args: {"fall": studied, "rise": studied})
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    units = [{"case": "A_Y", "edge": "fall", "sample": 1, "shifts_v": [0.01, 0.0],
              "shifts": [{"points_per_slew": 25, "delay": 0.030, "slew": 0.020},
                         {"points_per_slew": 50, "delay": 0.030, "slew": 0.020}]},
             {"case": "A_Y", "edge": "rise", "sample": 2, "shifts_v": [0.01, 0.0],
              "shifts": [{"points_per_slew": p, "delay": 0.050, "slew": 0.100} for p in (25, 50, 100, 200)]}]
    rows = validate.coefficient_check(config.load(CONFIG), None, cell, store, "A_Y", 100, units)
    # slew sums 10 ps and 10.15 ps: 0.15 ps apart, against a tenth of 2 ps on the fall and of 5 ps on the rise
    assert [(r["edge"], r["kind"], r["pass"]) for r in rows] == [
        ("fall", "delay", True), ("fall", "slew", True), ("rise", "delay", True), ("rise", "slew", True)]
    assert [r["tenth_ps"] for r in rows] == pytest.approx([0.2, 0.2, 0.25, 0.5])
    assert not any(r["same_runs"] for r in rows)


@pytest.mark.parametrize("corner, cap", [("nom", 50), ("v0p6", 25)])
def test_coefficients_of_the_listed_points_run_at_the_corner_coefficient_cap(monkeypatch, corner, cap):
    setup = config.load(CONFIG)
    case = inverter_case()
    cell = Recorder([case], {"reference": (0.174, 0.039), "largest": (2.5, 0.3)})
    cell.coefficient_cap = setup.coefficient_cap(corner)
    seen = []
    monkeypatch.setattr(validate, "run_point", lambda runner, ctx, *rest: seen.append(ctx.cap) or {})
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    validate.coefficients(setup, None, cell)
    assert seen == [cap, cap]


def test_disable_coefficients_run_at_their_own_cap(monkeypatch):
    """A disable case takes the cap that the sensitivity step's halving finds, the other cases the corner's."""
    setup = config.load(CONFIG)
    cases = [inverter_case(), SimpleNamespace(name="TE_B_Z_disable_A1", arc={"name": "TE_B_Z_disable"},
                                              kind="three_state_disable", input_edges=["rise"],
                                              output_edge=lambda e: "fall")]
    cell = Recorder(cases, {"reference": (0.174, 0.039), "largest": (2.5, 0.3)})
    cell.coefficient_cap = setup.coefficient_cap("v0p6")
    seen, halved = [], []
    monkeypatch.setattr(validate, "disable_cap", lambda config, runner, ctx, case, point, *rest: halved.append(
        (case.name, ctx.cap, point)) or {"points_per_slew": 100})
    monkeypatch.setattr(validate, "run_point", lambda runner, ctx, case, *rest: seen.append((case.name, ctx.cap)) or {})
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    validate.coefficients(setup, None, cell)
    assert halved == [("TE_B_Z_disable_A1", 25, (0.174, 0.039))]
    assert seen == [("A_Y", 25), ("A_Y", 25), ("TE_B_Z_disable_A1", 100), ("TE_B_Z_disable_A1", 100)]


@pytest.mark.parametrize("studied, runs", [(25, False), (50, False), (100, True)])
def test_coefficient_check_runs_only_where_the_studied_cap_is_finer(monkeypatch, studied, runs):
    case = inverter_case()
    cell = Recorder([case], {"largest": (2.5, 0.3)})
    cell.coefficient_cap = 50
    library = {"delay_g": [1.0, 1.0], "slew_g": [1.0, 1.0]}
    store = {("A_Y", "largest"): {"fall": library, "rise": library}}
    seen = []
    monkeypatch.setattr(validate, "run_point", lambda runner, ctx, *rest: seen.append(ctx.cap) or
                        {"fall": library, "rise": library})
    monkeypatch.setattr(validate, "parallel", lambda runner, tasks: [t[0](*t[1:]) for t in tasks])
    units = [{"case": "A_Y", "edge": "fall", "sample": 1, "shifts_v": [0.01, 0.0],
              "shifts": [{"points_per_slew": p, "delay": 0.03, "slew": 0.02} for p in (25, 50, 100, 200)]}]
    rows = validate.coefficient_check(config.load(CONFIG), None, cell, store, "A_Y", studied, units)
    assert seen == ([studied] if runs else []) and all(r["same_runs"] is not runs for r in rows)
