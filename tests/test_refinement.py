import numpy as np
import pytest

from besig import BesigError
from besig.arcs import combinational
from besig.bench import cases
from besig.characterise import EDGES, centre_misses, curvature_error, point_key
from besig.sensitivity import nearest_inside, vector_error

INVERTER = {"cell": "sg13g2_inv_1",
            "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A"}}}
INDEX_1 = [0.05, 0.15, 0.35]
INDEX_2 = [0.01, 0.03, 0.07]
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]


def plane(base, per_slew, per_load):
    return lambda s, c: base + per_slew * s + per_load * c


# per input edge, in ns: delay and slew planes; the inverter's fall output follows a rising input
TABLES = {"rise": (plane(0.2, 0.3, 2.0), plane(0.02, 0.01, 0.1)),
          "fall": (plane(0.25, 0.2, 3.0), plane(0.03, 0.02, 0.2))}


def simulated(case):
    """Grid points and cell centres of a table that bilinear interpolation matches exactly."""
    slews = INDEX_1 + [0.5 * (a + b) for a, b in zip(INDEX_1, INDEX_1[1:])]
    loads = INDEX_2 + [0.5 * (a + b) for a, b in zip(INDEX_2, INDEX_2[1:])]
    return {case.name: {point_key(e, s, c): (TABLES[e][0](s, c), TABLES[e][1](s, c))
                        for e in EDGES for s in slews for c in loads}}


def centre(i, j):
    return 0.5 * (INDEX_1[i] + INDEX_1[i + 1]), 0.5 * (INDEX_2[j] + INDEX_2[j + 1])


@pytest.fixture
def inverter():
    arcs = combinational(INVERTER)
    return arcs[0], cases(INVERTER, arcs)


def test_refine_limits_in_config(settings):
    assert settings["nominal"]["refine_pct"] == 2.0
    assert settings["nominal"]["refine_ps"] == 1.0
    assert settings["sensitivity"]["refine_pct"] == 3.0


def test_exact_table_has_no_miss(inverter):
    arc, arc_cases = inverter
    assert centre_misses(arc, arc_cases, simulated(arc_cases[0]), INDEX_1, INDEX_2, 2.0, 1.0) == []


@pytest.mark.parametrize("share, missed", [(1.01, True), (0.99, False)])
def test_percent_limit(inverter, share, missed):
    arc, arc_cases = inverter
    results = simulated(arc_cases[0])
    s, c = centre(1, 0)
    key = point_key("rise", s, c)
    interpolated, slew = results[arc_cases[0].name][key]
    # above 50 ps the 2% term governs: the error is share times 2% of the simulated delay
    simulated_delay = interpolated / (1 - share * 0.02)
    assert 0.02 * simulated_delay > 1e-3
    results[arc_cases[0].name][key] = (simulated_delay, slew)
    misses = centre_misses(arc, arc_cases, results, INDEX_1, INDEX_2, 2.0, 1.0)
    if not missed:
        assert misses == []
        return
    [miss] = misses
    assert (miss["table"], miss["i"], miss["j"]) == ("cell_fall", 1, 0)
    assert miss["error_pct"] == pytest.approx(2.0 * share, rel=1e-9)


@pytest.mark.parametrize("share, missed", [(1.01, True), (0.99, False)])
def test_picosecond_limit(inverter, share, missed):
    arc, arc_cases = inverter
    results = simulated(arc_cases[0])
    s, c = centre(0, 1)
    key = point_key("fall", s, c)
    delay, interpolated = results[arc_cases[0].name][key]
    # a slew near 40 ps: 2% is under 1 ps, so the 1 ps term governs
    assert 0.02 * interpolated < 1e-3
    results[arc_cases[0].name][key] = (delay, interpolated + share * 1e-3)
    misses = centre_misses(arc, arc_cases, results, INDEX_1, INDEX_2, 2.0, 1.0)
    if not missed:
        assert misses == []
        return
    [miss] = misses
    assert (miss["table"], miss["i"], miss["j"]) == ("rise_transition", 0, 1)
    assert miss["error_ps"] == pytest.approx(1e3 * share * 1e-3, rel=1e-9)


A21OI = {"cell": "sg13g2_a21oi_1",
         "pins": {"A1": {"direction": "input"}, "A2": {"direction": "input"}, "B1": {"direction": "input"},
                  "Y": {"direction": "output", "function": "!((A1&A2)|B1)"}}}


@pytest.mark.parametrize("state, factor, missed", [(2, 1.05, True), (0, 1.05, False)])
def test_centre_takes_slowest_state(state, factor, missed):
    arc = next(a for a in combinational(A21OI) if a["related_pin"] == "B1")
    arc_cases = cases(A21OI, [arc])
    assert len(arc_cases) == 3
    results = {}
    for k, case in enumerate(arc_cases):
        # each state 20 ps slower than the one before it
        results.update({case.name: {key: (delay + 0.02 * k, slew)
                                    for key, (delay, slew) in simulated(case)[case.name].items()}})
    s, c = centre(1, 1)
    key = point_key("rise", s, c)
    delay, slew = results[arc_cases[state].name][key]
    results[arc_cases[state].name][key] = (delay * factor, slew)
    misses = centre_misses(arc, arc_cases, results, INDEX_1, INDEX_2, 2.0, 1.0)
    assert [(m["table"], m["i"], m["j"]) for m in misses] == ([("cell_fall", 1, 1)] if missed else [])


def along(table, index_1, index_2, i, j):
    """Curvature errors along each axis at one cell, as refine weighs them."""
    first = max(curvature_error(index_1, table[:, k], i) for k in (j, j + 1))
    second = max(curvature_error(index_2, table[k, :], j) for k in (i, i + 1))
    return first, second


def test_curvature_picks_curved_axis():
    x = [0.1, 0.2, 0.4, 0.8]
    y = [0.01, 0.03, 0.07, 0.15]
    table = np.array([[s * s + c for c in y] for s in x])
    # the midpoint error of a chord of s^2 is h^2 / 4
    first, second = along(table, x, y, 1, 1)
    assert first == pytest.approx(0.2 ** 2 / 4, rel=1e-9)
    assert second == pytest.approx(0.0, abs=1e-12)
    first, second = along(table.T, y, x, 1, 1)
    assert first == pytest.approx(0.0, abs=1e-12)
    assert second == pytest.approx(0.2 ** 2 / 4, rel=1e-9)


def test_curvature_on_first_and_last_interval():
    x = [0.1, 0.2, 0.4, 0.8]
    f = [v * v for v in x]
    assert curvature_error(x, f, 0) == pytest.approx(0.1 ** 2 / 4, rel=1e-9)
    assert curvature_error(x, f, 2) == pytest.approx(0.4 ** 2 / 4, rel=1e-9)
    assert curvature_error([0.1, 0.2], [0.01, 0.04], 0) == 0.0


@pytest.mark.parametrize("share, missed", [(1.01, True), (0.99, False)])
def test_vector_limit(settings, share, missed):
    limit = settings["sensitivity"]["refine_pct"] / 100
    direct = np.array([0.8, -2.0, 0.5])
    interpolated = direct + np.array([0.0, 0.0, share * limit * 2.0])
    error = vector_error(direct, interpolated)
    assert error == pytest.approx(share * limit, rel=1e-9)
    assert (error > limit) == missed


def test_vector_error_scale_is_largest_coefficient():
    assert vector_error([0.8, -2.0, 0.5], [0.8, -2.1, 0.5]) == pytest.approx(0.05, rel=1e-9)
    assert vector_error([0.8, -2.0, 0.5], [0.9, -2.0, 0.5]) == pytest.approx(0.05, rel=1e-9)


def test_vector_error_all_zero():
    with pytest.raises(BesigError, match="every coefficient is zero"):
        vector_error([0.0, 0.0, 0.0], [0.1, 0.0, 0.0])


def test_nearest_inside():
    assert nearest_inside(SLEWS, 0.174, 2.5074) == 1.263
    assert nearest_inside(SLEWS, 0.0186, 0.174) == 0.0966
    assert nearest_inside(SLEWS, 0.0186, 0.6408) == 0.3294
    assert nearest_inside(SLEWS, 0.0966, 0.174) is None
    assert nearest_inside(SLEWS, 0.2, 0.3) is None
