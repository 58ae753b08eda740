import math

import numpy as np
import pytest

from besig import BesigError, alpha, config, spice
from conftest import CONFIG


def power_law(vt=0.4, exponent=2.0, scale=1e-3):
    vgs = np.linspace(0.0, 1.2, 121)
    # a power law above VT on an exponential tail that keeps the sweep rising below it
    power = scale * np.clip(vgs - vt, 0.0, None) ** exponent
    tail = 1e-7 * np.exp((np.minimum(vgs, vt) - vt) / 0.05)
    return vgs, power + tail


def test_fit_by_hand_from_two_points():
    vgs, current = power_law()
    found = alpha.fit(vgs, current, 0.74e-6, 0.13e-6, 1.2)
    level = 100e-9 * 0.74 / 0.13
    below = np.nonzero(current < level)[0][-1]
    vt = vgs[below] + (math.log(level) - math.log(current[below])) / (
        math.log(current[below + 1]) - math.log(current[below])) * (vgs[below + 1] - vgs[below])
    assert found["vt"] == pytest.approx(vt, rel=1e-9)
    a, b = 0.9, 1.2
    ia, ib = np.interp([a, b], vgs, current)
    assert found["alpha"] == pytest.approx(math.log(ib / ia) / math.log((b - vt) / (a - vt)), rel=0.05)
    assert found["applicable"] is True


def test_not_applicable_below_strong_inversion():
    vgs, current = power_law()
    keep = vgs <= 0.6 + 1e-9
    found = alpha.fit(vgs[keep], current[keep], 0.74e-6, 0.13e-6, 0.6)
    assert found["applicable"] is False and "below 0.3 V" in found["reason"]


def test_strong_inversion_limit_just_met_and_just_missed():
    vgs, current = power_law()
    vt = alpha.fit(vgs, current, 0.74e-6, 0.13e-6, 1.2)["vt"]
    for vdd, applicable in ((vt + 0.301, True), (vt + 0.299, False)):
        keep = vgs <= vdd
        assert alpha.fit(vgs[keep], current[keep], 0.74e-6, 0.13e-6, vdd)["applicable"] is applicable


@pytest.mark.parametrize("spoil, words", [
    (lambda v, i: (v, np.concatenate([i[:50], i[50:51] * 0.5, i[51:]])), "rise in gate voltage and in current"),
    (lambda v, i: (v[:2], i[:2]), "at least three points"),
    (lambda v, i: (v, i * 1e-6), "does not cross the constant-current level"),
])
def test_bad_sweep_fails(spoil, words):
    vgs, current = spoil(*power_law())
    with pytest.raises(BesigError, match=words):
        alpha.fit(vgs, current, 0.74e-6, 0.13e-6, 1.2)


def test_read_sweep_names_a_falling_current():
    records = [{"vgs": "0.1", "id": "1e-9"}, {"vgs": "0.2", "id": "-3e-9"}, {"vgs": "0.3", "id": "2e-9"}]
    with pytest.raises(BesigError, match="does not rise from 0.2 V to 0.3 V"):
        alpha.read_sweep(records, "sweep")
    with pytest.raises(BesigError, match="printed no point"):
        alpha.read_sweep([], "sweep")
    with pytest.raises(BesigError, match="id"):
        alpha.read_sweep([{"vgs": "0.1", "id": "oops"}], "sweep")


def test_equation_3_by_hand():
    # alpha 2, VT 0.4 V at 1.2 V: a 40 mV shift takes 1 - (1 - 0.05)^2 = 0.0975
    assert alpha.equation_3([0.04, -0.04], 2.0, 0.4, 1.2) == pytest.approx([0.0975, -0.1025])


def test_fit_at_nom_by_hand(tmp_path):
    setup = config.load(CONFIG)
    setup.build = tmp_path / "build"
    runner = spice.Runner(setup, 1)
    width, length = 0.74e-6, 0.13e-6
    deck = alpha.iv_deck(setup, setup.corner("nom"), "sg13_lv_nmos", width, length, 1, 120)
    vgs, current = alpha.read_sweep(runner.run("iv_nom", deck, 121), "sweep")
    found = alpha.fit(vgs, current, width, length, 1.2)
    # VT where the current passes 100 nA x W/L, between the two sweep points around it
    level = 100e-9 * width / length
    k = int(np.nonzero(current < level)[0][-1])
    vt = vgs[k] + (vgs[k + 1] - vgs[k]) * math.log(level / current[k]) / math.log(current[k + 1] / current[k])
    assert found["vt"] == pytest.approx(vt, abs=1e-4)
    # alpha from the ends of the fit window
    a, b = int(np.argmax(vgs >= vt + 0.2)), len(vgs) - 1
    slope = math.log(current[b] / current[a]) / math.log((vgs[b] - vt) / (vgs[a] - vt))
    assert found["alpha"] == pytest.approx(slope, rel=0.10)
    assert 1.0 < found["alpha"] < 3.0 and 0.3 < found["vt"] < 0.45
