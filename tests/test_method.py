import numpy as np
import pytest

from besig import BesigError, spice
from besig.bench import Point
from besig.characterise import EDGES, Estimator, pilot, run_points
from besig.sensitivity import run_point
from conftest import CASES, inverter_bench

REFERENCE = (0.174, 0.039)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    bench = inverter_bench(tmp_path_factory, "method")
    bench.estimator = Estimator()
    pilot(bench.runner, bench.ctx, bench.case, 0.0186, [0.001, 0.3], bench.estimator)
    return bench


def at_reference(inv, shifts=None, options=None, label="reference"):
    points = [Point(e, *REFERENCE, e) for e in EDGES]
    found = run_points(inv.runner, inv.ctx, inv.case, points, inv.estimator, label, shifts, options)
    return {inv.case.output_edge(e): found[e][0] for e in EDGES}


def test_sign_convention_by_second_simulation(inverter):
    plain = at_reference(inverter, label="plain")
    nmos = at_reference(inverter, {"XN0": 0.020}, label="nmos")
    pmos = at_reference(inverter, {"XP0": 0.020}, label="pmos")
    assert nmos["fall"] > plain["fall"] * 1.01
    assert abs(nmos["rise"] / plain["rise"] - 1) < 0.01
    assert pmos["rise"] > plain["rise"] * 1.01
    assert abs(pmos["fall"] / plain["fall"] - 1) < 0.01


def test_coefficient_against_direct_shift(inverter):
    plain = at_reference(inverter, label="plain")
    nmos = at_reference(inverter, {"XN0": 0.020}, label="nmos")
    found = run_point(inverter.runner, inverter.ctx, inverter.case, *REFERENCE, inverter.estimator, 5.0, "k")
    names = [t["name"] for t in inverter.cell["transistors"]]
    predicted = found["fall"]["delay_g"][names.index("XN0")] * 0.020
    # 20 mV lies inside the 5% linearity range at 1.2 V, so 10% separates a right coefficient from a doubled one
    assert predicted == pytest.approx(nmos["fall"] - plain["fall"], rel=0.10)


def iv_sweep(inv, model, width, vdd, tmp_path):
    sign = 1 if model.endswith("nmos") else -1
    deck = (CASES / "method" / "iv_sweep.sp").read_text()
    deck = deck.replace("<<models>>", str(inv.setup.kit_file("models"))).replace("<<model>>", model)
    deck = deck.replace("<<width>>", width).replace("<<vds>>", str(sign * vdd)).replace("<<sign>>", str(sign))
    records = inv.runner.run(f"iv_{model}", deck, 1)
    vgs = np.array([float(r["vgs"]) for r in records])
    current = np.array([abs(float(r["id"])) for r in records])
    return vgs, current


def alpha_power(vgs, current, w, l, vdd):
    vt = float(np.interp(100e-9 * w / l, current, vgs))
    fit = (vgs >= vt + 0.2) & (vgs <= vdd + 1e-9)
    alpha = np.polyfit(np.log(vgs[fit] - vt), np.log(current[fit]), 1)[0]
    return alpha, vt


NMOS_MISS = pytest.mark.xfail(strict=True, reason="listed miss: at nom the fit over VT + 0.2 V to VDD gives "
                              "alpha 2.21 and VT 0.377 V, so alpha/(VDD - VT) is 2.68 /V against k 1.73 /V, "
                              "a ratio of 0.64")


@pytest.mark.parametrize("device, model, width, edge", [
    pytest.param("XN0", "sg13_lv_nmos", "0.74u", "fall", marks=NMOS_MISS),
    ("XP0", "sg13_lv_pmos", "1.12u", "rise")])
def test_coefficient_against_alpha_power(inverter, tmp_path, device, model, width, edge):
    vdd = inverter.ctx.corner.vdd
    vgs, current = iv_sweep(inverter, model, width, vdd, tmp_path)
    alpha, vt = alpha_power(vgs, current, float(width[:-1]) * 1e-6, 0.13e-6, vdd)
    assert 0.2 < vt < 0.6
    found = run_point(inverter.runner, inverter.ctx, inverter.case, *REFERENCE, inverter.estimator, 5.0, "alpha")
    names = [t["name"] for t in inverter.cell["transistors"]]
    k = found[edge]["delay_g"][names.index(device)] / found[edge]["delay"]
    estimate = alpha / (vdd - vt)
    print(f"{device}: alpha {alpha:.3f}, VT {vt:.3f} V, k {k:.3f} /V, estimate {estimate:.3f} /V")
    assert 1 / 1.5 < k / estimate < 1.5


def test_default_tolerances_against_tight_run(inverter):
    default = run_point(inverter.runner, inverter.ctx, inverter.case, *REFERENCE, inverter.estimator, 5.0, "r4")
    tight = run_point(inverter.runner, inverter.ctx, inverter.case, *REFERENCE, inverter.estimator, 5.0,
                      "r4_tight", options="reltol=1e-6")
    for edge in EDGES:
        k_default = np.array(default[edge]["delay_g"]) / default[edge]["delay"]
        k_tight = np.array(tight[edge]["delay_g"]) / tight[edge]["delay"]
        dominant = int(np.argmax(np.abs(k_tight)))
        assert k_default[dominant] == pytest.approx(k_tight[dominant], rel=0.01)


def test_failed_measure_names_point(inverter):
    point = Point("short", *REFERENCE, "rise")
    with pytest.raises(BesigError, match=r"point short reaches no crossing even at the full stop"):
        run_points(inverter.runner, inverter.ctx, inverter.case, [point], lambda c, p: (0.0, 1e-4), "short")


def test_failed_measure_writes_nothing(inverter, monkeypatch):
    from besig import characterise

    monkeypatch.setattr(characterise, "pilot", lambda runner, ctx, case, slew, loads, estimator: None)
    monkeypatch.setattr(characterise.Estimator, "__call__", lambda self, case, point: (0.0, 1e-4))
    # the smallest slew alone, since a slew guess of 1e-4 ns sets the 0.1 ps minimum step over every ramp
    grid = characterise.grid_points
    monkeypatch.setattr(characterise, "grid_points", lambda case, index_1, index_2: grid(case, index_1[:1], index_2))
    with pytest.raises(BesigError, match=r"reaches no crossing even at the full stop"):
        characterise.write(inverter.setup, inverter.runner, "sg13g2_inv_1", "nom")
    assert not (inverter.setup.build / "char").exists()


def test_ngspice_error_is_raised(inverter):
    deck = "* broken deck\nvdd vdd 0 1.2\nx1 a b nothing_here\n.end\n"
    with pytest.raises(BesigError, match="ngspice"):
        inverter.runner.run("broken", deck, 1)


def test_garbled_record_fails():
    with pytest.raises(BesigError, match="unparsed record"):
        spice.parse_records("besig point=1 delay\n")


def test_missing_placeholder_fails():
    with pytest.raises(BesigError, match="no value for"):
        spice.render("delay_point.sp", key="x")


def test_one_thread_per_run(inverter):
    init = (inverter.runner.root / "w0" / ".spiceinit").read_text()
    assert "set num_threads=1" in init
