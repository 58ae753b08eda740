import math

import numpy as np
import pytest

from besig import BesigError
from besig.rtn import Distribution
from besig.sigma import figures

DRAWS = 10 ** 6
REFERENCE = {"w": 0.140e-6, "l": 0.065e-6}
# inv_1 nMOS and pMOS, nor3_1 nMOS, buf_8 input nMOS (ng=3, total width)
DEVICES = [{"w": 0.74e-6, "l": 0.13e-6}, {"w": 1.12e-6, "l": 0.13e-6},
           {"w": 0.77e-6, "l": 0.13e-6}, {"w": 2.22e-6, "l": 0.13e-6}]
G = np.array([1.0, -0.6, 0.8, 2.5])


@pytest.fixture(scope="module")
def distribution(settings):
    return Distribution(settings["distribution"])


def lognormal(settings, device):
    """Mean, variance and third central moment in volts, from the area law written out."""
    d = settings["distribution"]
    reference_area = d["width_um"] * d["length_um"] * 1e-12
    mu = d["mu"] + math.log(reference_area / (device["w"] * device["l"])) + math.log(d["unit_mv"] * 1e-3)
    s2 = d["s"] ** 2
    mean = math.exp(mu + s2 / 2)
    variance = (math.exp(s2) - 1) * math.exp(2 * mu + s2)
    skewness = (math.exp(s2) + 2) * math.sqrt(math.exp(s2) - 1)
    return mean, variance, skewness * variance ** 1.5


def sample_figures(x):
    mean = x.mean()
    sigma = x.std()
    return mean, sigma, np.mean((x - mean) ** 3) / sigma ** 3


def expected_figures(settings, devices, g):
    moments = np.array([lognormal(settings, d) for d in devices])
    sigma = math.sqrt((g ** 2) @ moments[:, 1])
    return g @ moments[:, 0], sigma, (g ** 3) @ moments[:, 2] / sigma ** 3


@pytest.fixture(scope="module")
def single(distribution, settings):
    x = distribution.draw([REFERENCE], DRAWS, settings["distribution"]["seed"])[:, 0]
    return sample_figures(x), expected_figures(settings, [REFERENCE], np.array([1.0]))


@pytest.fixture(scope="module")
def linear_sum(distribution, settings):
    x = distribution.draw(DEVICES, DRAWS, settings["distribution"]["seed"]) @ G
    return sample_figures(x), expected_figures(settings, DEVICES, G)


def test_moments_by_hand(distribution, settings):
    for device in [REFERENCE] + DEVICES:
        assert distribution.moments(device["w"], device["l"]) == pytest.approx(lognormal(settings, device), rel=1e-12)


def test_quadrature_single(distribution, settings):
    got = distribution.quadrature(REFERENCE["w"], REFERENCE["l"])
    mean, variance, third = lognormal(settings, REFERENCE)
    assert settings["distribution"]["s"] == 0.902
    assert got == pytest.approx((mean, variance, third), rel=1e-6)
    assert round(third / variance ** 1.5, 2) == 4.77
    assert got[2] / got[1] ** 1.5 == pytest.approx(third / variance ** 1.5, rel=1e-6)


def test_quadrature_signed_sum(distribution, settings):
    devices = [DEVICES[3], DEVICES[0]]
    g = np.array([2.0, -0.5])
    moments = np.array([distribution.quadrature(d["w"], d["l"]) for d in devices])
    expected = expected_figures(settings, devices, g)
    # the smaller device carries the negative coefficient so that its third moment outweighs a dropped sign
    assert expected[2] < 0.5 * expected_figures(settings, devices, np.abs(g))[2]
    assert figures(g, moments) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("nodes", [1, 2.5])
def test_quadrature_bad_nodes(distribution, nodes):
    with pytest.raises(BesigError, match="nodes"):
        distribution.quadrature(REFERENCE["w"], REFERENCE["l"], nodes)


def test_draw_shape(distribution, settings):
    shifts = distribution.draw(DEVICES, 1000, settings["distribution"]["seed"])
    assert shifts.shape == (1000, 4)
    assert np.all(shifts > 0)
    again = distribution.draw(DEVICES, 1000, settings["distribution"]["seed"])
    assert np.array_equal(shifts, again)


@pytest.mark.parametrize("k, figure", [(0, "mean"), (1, "sigma")])
def test_single_device_draws(single, k, figure):
    (got, expected) = single
    assert got[k] == pytest.approx(expected[k], rel=0.01), figure


@pytest.mark.xfail(strict=True, reason="sample skewness of one lognormal with s=0.902 over 10^6 draws at the "
                                       "configured seed is 4.568 against 4.770, a 4.2% miss")
def test_single_device_skewness(single):
    got, expected = single
    assert got[2] == pytest.approx(expected[2], rel=0.01)


@pytest.mark.parametrize("k, figure", [(0, "mean"), (1, "sigma"), (2, "skewness")])
def test_linear_sum_draws(linear_sum, k, figure):
    got, expected = linear_sum
    assert got[k] == pytest.approx(expected[k], rel=0.01), figure


def test_area_law(distribution, settings):
    median = math.exp(-0.15) * 1e-3
    assert settings["distribution"]["unit_mv"] == 1.0
    assert math.exp(distribution.log_median(0.140e-6, 0.065e-6)) * 1e-3 == median
    assert math.exp(distribution.log_median(0.280e-6, 0.130e-6)) * 1e-3 == pytest.approx(median / 4, rel=1e-12)
    assert math.exp(distribution.log_median(0.560e-6, 0.065e-6)) * 1e-3 == pytest.approx(median / 4, rel=1e-12)


def test_area_law_in_draws(distribution, settings):
    shifts = distribution.draw([REFERENCE, {"w": 0.280e-6, "l": 0.130e-6}], 100000, settings["distribution"]["seed"])
    medians = np.median(shifts, axis=0)
    assert medians[0] == pytest.approx(math.exp(-0.15) * 1e-3, rel=0.01)
    assert medians[1] == pytest.approx(math.exp(-0.15) * 1e-3 / 4, rel=0.01)


@pytest.mark.parametrize("change, fault", [
    ({"s": 0.0}, "must be positive"),
    ({"s": -0.902}, "must be positive"),
    ({"width_um": 0.0}, "must be positive"),
    ({"s": "wide"}, "distribution settings"),
])
def test_bad_settings(settings, change, fault):
    with pytest.raises(BesigError, match=fault):
        Distribution(dict(settings["distribution"], **change))


@pytest.mark.parametrize("key", ["mu", "s", "unit_mv", "width_um", "length_um"])
def test_missing_setting(settings, key):
    values = dict(settings["distribution"])
    del values[key]
    with pytest.raises(BesigError, match=key):
        Distribution(values)


def test_zero_area(distribution):
    with pytest.raises(BesigError, match="gate area"):
        distribution.log_median(0.0, 0.13e-6)
