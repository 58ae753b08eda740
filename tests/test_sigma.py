import json
import math
from statistics import NormalDist
from types import SimpleNamespace

import numpy as np
import pytest

from besig import BesigError
from besig.rtn import Distribution
from besig.sigma import figures, tail, variation

CELL = "sg13g2_inv_1"
# mean, variance and third central moment of two devices, in volts
MOMENTS = np.array([[2e-3, 4e-6, 3e-9],
                    [1e-3, 1e-6, 5e-10]])
NMOS = {"name": "XN0", "type": "nmos", "w": 0.74e-6, "l": 0.13e-6, "ng": 1}
PMOS = {"name": "XP0", "type": "pmos", "w": 1.12e-6, "l": 0.13e-6, "ng": 1}


def test_figures_by_hand():
    mean, sigma, skewness = figures([10.0, 30.0], MOMENTS)
    # 10*2e-3 + 30*1e-3; 100*4e-6 + 900*1e-6; 1000*3e-9 + 27000*5e-10
    assert mean == pytest.approx(0.05, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(1.3e-3), rel=1e-12)
    assert skewness == pytest.approx(1.65e-5 / 1.3e-3 ** 1.5, rel=1e-12)


def test_figures_both_signs():
    mean, sigma, skewness = figures([10.0, -30.0], MOMENTS)
    assert mean == pytest.approx(-0.01, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(1.3e-3), rel=1e-12)
    assert skewness == pytest.approx(-1.05e-5 / 1.3e-3 ** 1.5, rel=1e-12)


def test_figures_per_point():
    g = np.array([[[10.0, 30.0], [10.0, -30.0]], [[0.0, 5.0], [7.0, 0.0]]])
    mean, sigma, skewness = figures(g, MOMENTS)
    assert mean.shape == sigma.shape == skewness.shape == (2, 2)
    assert sigma[1, 0] == pytest.approx(5e-3, rel=1e-12)
    assert skewness[1, 1] == pytest.approx(3e-9 / 4e-6 ** 1.5, rel=1e-12)
    assert mean[0, 1] == pytest.approx(-0.01, rel=1e-12)


def test_figures_all_zero():
    with pytest.raises(BesigError, match="zero sigma"):
        figures([0.0, 0.0], MOMENTS)
    with pytest.raises(BesigError, match="zero sigma"):
        figures([[10.0, 30.0], [0.0, 0.0]], MOMENTS)


def test_tail_single_device(settings):
    d = settings["distribution"]
    distribution = Distribution(d)
    shifts = distribution.draw([NMOS], d["tail_draws"], d["seed"])
    g = 12.0
    z = NormalDist().inv_cdf(d["tail_quantile"])
    exact = g * math.exp(distribution.log_median(NMOS["w"], NMOS["l"]) + d["s"] * z) * d["unit_mv"] * 1e-3
    # the sample quantile at 10^6 draws has a standard error near 0.8%, and 3% still catches a factor of 2
    assert tail([g], shifts, d["tail_quantile"]) == pytest.approx(exact, rel=0.03)


def hand_moments(settings, device):
    d = settings["distribution"]
    mu = d["mu"] + math.log(d["width_um"] * d["length_um"] * 1e-12 / (device["w"] * device["l"])) - math.log(1e3)
    s2 = d["s"] ** 2
    variance = (math.exp(s2) - 1) * math.exp(2 * mu + s2)
    return (math.exp(mu + s2 / 2), variance,
            (math.exp(s2) + 2) * math.sqrt(math.exp(s2) - 1) * variance ** 1.5)


SENS_1 = [0.1, 0.5]
SENS_2 = [0.01, 0.1]
TABLE_1 = [0.1, 0.3, 0.5]
TABLE_2 = [0.01, 0.055, 0.1]


def state_wide():
    """One device at the same g on every point."""
    return [[[10.0, 0.0]] * 2] * 2


def state_growing(settings):
    """g moves from the nMOS at the first slew to the pMOS at the last, where its sigma passes the other state."""
    n = math.sqrt(hand_moments(settings, NMOS)[1])
    p = math.sqrt(hand_moments(settings, PMOS)[1])
    return [[[4.0, 0.0]] * 2, [[0.0, -16.0 * n / p]] * 2]


def write_build(tmp_path, settings, states):
    build = tmp_path / "build"
    char = {"cell": CELL, "corner": "nom", "vdd": 1.2, "temp": 25.0, "index_1": TABLE_1, "index_2": TABLE_2}
    delay = [[0.05, 0.08], [0.07, 0.1]]
    sens = {
        "cell": CELL, "corner": "nom", "index_1": SENS_1, "index_2": SENS_2, "reference": [0.1, 0.01],
        "transistors": [NMOS, PMOS],
        "arcs": [{"name": "A_Y", "states": [
            {"state": {"B": level},
             "edges": {edge: {"delay": delay, "slew": delay, "delay_g": g, "slew_g": g} for edge in ("rise", "fall")}}
            for level, g in states]}],
        "refinement": {"pass": True, "rounds": [{"round": 0, "worst": None}], "misses": []},
        "step_check": {"step_mv": 5.0, "check_step_mv": 10.0, "pass": True},
    }
    for folder, data in (("char", char), ("sens", sens)):
        (build / folder / "nom").mkdir(parents=True)
        (build / folder / "nom" / f"{CELL}.json").write_text(json.dumps(data))
    return SimpleNamespace(build=build, distribution=settings["distribution"])


def expected_merge(settings):
    """Rows by slew: the wide state wins on the first two rows, the growing one on the last."""
    mean_n, var_n, third_n = hand_moments(settings, NMOS)
    mean_p, var_p, third_p = hand_moments(settings, PMOS)
    x = 16.0 * math.sqrt(var_n / var_p)
    wide = (10 * mean_n, 10 * math.sqrt(var_n), third_n / var_n ** 1.5)
    middle_sigma = math.sqrt(4 * var_n + x ** 2 / 4 * var_p)
    assert middle_sigma < wide[1]
    last = (-x * mean_p, x * math.sqrt(var_p), -third_p / var_p ** 1.5)
    assert last[1] > wide[1]
    rows = [wide, wide, last]
    return {k: np.array([[row[n]] * 3 for row in rows]) for n, k in enumerate(("mean_shift", "sigma", "skewness"))}


@pytest.mark.parametrize("order", ["wide first", "growing first"])
def test_variation_takes_larger_sigma(tmp_path, settings, order):
    states = [(0, state_wide()), (1, state_growing(settings))]
    if order == "growing first":
        states.reverse()
    result = variation(write_build(tmp_path, settings, states), CELL, "nom")
    expected = expected_merge(settings)
    assert result["index_1"] == TABLE_1 and result["index_2"] == TABLE_2
    [arc] = result["arcs"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc["variation"][name]
        for key in ("mean_shift", "sigma", "skewness"):
            assert np.allclose(table[key], expected[key], rtol=1e-9, atol=0), (name, key)
        assert table["std_dev"] == table["sigma"]
