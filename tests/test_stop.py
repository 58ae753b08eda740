import re

import pytest

from besig import BesigError, sensitivity, spice
from besig.bench import Point
from besig.characterise import point_key, run_points
from conftest import inverter_bench

REFERENCE = (0.174, 0.039)
TRAN = re.compile(r"^\s*tran (\S+) (\S+) 0 (\S+)$", re.M)
NO_CROSSING = """* no crossing
v1 a 0 pulse(0 1 1n 1n 1n 10n 20n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 3n
meas tran late when v(b)=0.9 rise=1
echo "besig point=p late=$&late"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return inverter_bench(tmp_path_factory, "stop")


def tran_of(ctx, case, point, estimate, full=False):
    text = spice.render(case.template("point"), **ctx.point_values(case, point, estimate, full))
    step, stop, largest = (float(x) for x in TRAN.search(text).groups())
    return step, stop, largest


@pytest.mark.parametrize("estimate", [(0.02, 0.01), (8.5, 9.6)])
def test_largest_step_is_the_step_cap_at_short_and_long_stops(inverter, estimate):
    point = Point("p", 2.5074, 0.3, "rise")
    short, full = inverter.ctx.stops(inverter.case, point, estimate)
    assert short < full
    cap = inverter.ctx.step(estimate) * 1e-9
    for stop, kind in ((short, False), (full, True)):
        step, rendered, largest = tran_of(inverter.ctx, inverter.case, point, estimate, kind)
        assert largest == step == pytest.approx(cap, rel=1e-5)
        assert rendered == pytest.approx(stop * 1e-9, rel=1e-5)


def test_short_stop_past_last_threshold_and_hundred_steps(inverter):
    ctx, case = inverter.ctx, inverter.case
    # rise input, fall output: input at 50% of a 0.29 ns ramp, output 20% threshold half a slew past its 50%
    point = Point("p", 0.174, 0.039, "rise")
    ramp = 0.174 / 0.6
    delay, slew = 0.5, 0.2
    short, full = ctx.stops(case, point, (delay, slew))
    last = 0.05 + 0.5 * ramp + delay + 0.5 * slew
    assert short == pytest.approx(last + 0.5 * (delay + slew) + 0.05)
    assert full == pytest.approx(0.05 + ramp + 3 * delay + 4 * slew + 0.05)
    # a slow output after a fast delay: the short stop rises to 101 steps of the slew over 25
    short, full = ctx.stops(case, point, (0.001, 0.5))
    assert short == pytest.approx(101 * 0.5 / 25)
    assert short < full
    # and never passes the full stop
    short, full = ctx.stops(case, Point("p", 0.0186, 0.039, "rise"), (0.0, 10.0))
    assert 101 * 10.0 / 25 > full
    assert short == full


def test_a_missing_crossing_leaves_an_empty_value_only_when_partial(inverter):
    with pytest.raises(BesigError, match="out of interval|failed"):
        inverter.runner.run("no_crossing", NO_CROSSING, 1)
    records = inverter.runner.run("no_crossing", NO_CROSSING, 1, partial=True)
    assert records == [{"point": "p", "late": ""}]


def test_other_errors_raise_when_partial(inverter):
    deck = NO_CROSSING.replace("r1 a b 1k", "r1 a b nothing_here")
    with pytest.raises(BesigError, match="ngspice"):
        inverter.runner.run("broken", deck, 1, partial=True)


def full_stop_values(inverter, point, estimate, label):
    """Delay and slew of one point run straight at its full stop."""
    ctx, case = inverter.ctx, inverter.case
    deck = ctx.deck(case, label, [spice.render(case.template("point"),
                                               **ctx.point_values(case, point, estimate, True))])
    (record,) = inverter.runner.run(label, deck, 1)
    return spice.float_of(record, "delay", label) * 1e9, spice.float_of(record, "slew", label) * 1e9


def test_a_short_stop_before_the_crossing_reruns_at_the_full_stop(inverter):
    # a delay guess of zero and a slew guess a fifth of the real one put the short stop before the output's
    # 20% crossing, which the full stop still reaches
    point = Point("rise", *REFERENCE, "rise")
    estimate = (0.0, 0.02)
    short, full = inverter.ctx.stops(inverter.case, point, estimate)
    reruns = inverter.runner.reruns
    found = run_points(inverter.runner, inverter.ctx, inverter.case, [point], lambda c, p: estimate, "late")
    assert inverter.runner.reruns == reruns + 1
    assert found["rise"] == full_stop_values(inverter, point, estimate, "late_direct")
    delay, slew = found["rise"]
    assert short < 0.05 + 0.5 * REFERENCE[0] / 0.6 + delay + 0.5 * slew < full


def old_deck(text):
    """The deck as the runner wrote it before the short stop: no largest step on the tran line."""
    return TRAN.sub(lambda m: f"tran {m.group(1)} {m.group(2)}", text)


def test_short_stop_against_the_old_runner(inverter):
    ctx, case = inverter.ctx, inverter.case
    estimate = (0.06, 0.08)
    points = [Point(e, *REFERENCE, e) for e in ("rise", "fall")]
    found = run_points(inverter.runner, ctx, case, points, lambda c, p: estimate, "new")
    deck = old_deck(ctx.deck(case, "old", [spice.render(case.template("point"),
                                                        **ctx.point_values(case, p, estimate, True))
                                           for p in points]))
    assert "0 " + spice.number(ctx.step(estimate) * 1e-9) not in deck
    for record in inverter.runner.run("old", deck, 2):
        old = (spice.float_of(record, "delay", "old") * 1e9, spice.float_of(record, "slew", "old") * 1e9)
        new = found[record["point"]]
        for a, b in zip(old, new):
            assert abs(a - b) <= max(0.005 * abs(a), 0.2e-3)


class Session:
    """A runner that answers a sensitivity session with records read from its deck, each place's delay set by
    delays, leaving out the records of the places in lost."""

    def __init__(self, delays, lost=()):
        self.delays = delays
        self.lost = lost
        self.names = []

    def run(self, name, deck, transients, partial=False, rerun=False):
        self.names.append(name)
        records = []
        for key in re.findall(r'echo "besig point=(\S+) source=none', deck):
            edge, slew, load = key.split("_")
            place = (float(slew), float(load))
            if place in self.lost:
                continue
            base = self.delays[place]
            records.append({"point": key, "source": "none", "shift": "0", "delay": f"{base:.6e}",
                            "slew": "2e-11"})
            for k, source in enumerate(("v_dvt_xn0", "v_dvt_xp0")):
                for shift in ("-0.005", "0.005"):
                    sign = 1 if shift == "0.005" else -1
                    records.append({"point": key, "source": source, "shift": shift,
                                    "delay": f"{base * (1 + sign * 0.01 * (k + 1)):.6e}", "slew": "2e-11"})
        return records


@pytest.mark.parametrize("order", [1, -1])
def test_a_session_of_several_points_returns_each_apart(inverter, order):
    places = [(0.174, 0.039), (0.0186, 0.001)][::order]
    delays = {(0.174, 0.039): 8e-11, (0.0186, 0.001): 2e-11}
    estimator = lambda c, p: (0.05, 0.05)
    runner = Session(delays)
    found = sensitivity.run_points(runner, inverter.ctx, inverter.case, places, estimator, 5.0, "pair")
    assert len(runner.names) == 1
    for place in places:
        for edge in ("rise", "fall"):
            assert found[place][edge]["delay"] == pytest.approx(delays[place] * 1e9)
            # 1% and 2% a step of 5 mV on the two sources
            assert found[place][edge]["delay_g"] == pytest.approx(
                [delays[place] * 1e9 * 0.01 * (k + 1) / 0.005 for k in range(2)])


def test_a_session_that_loses_a_points_records_fails_naming_it(inverter):
    places = [(0.174, 0.039), (0.0186, 0.001)]
    runner = Session({(0.174, 0.039): 8e-11, (0.0186, 0.001): 2e-11}, lost=[(0.0186, 0.001)])
    with pytest.raises(BesigError, match=r"slew 0.0186 ns, load 0.001 pF: no nominal result for input rise"):
        sensitivity.run_points(runner, inverter.ctx, inverter.case, places, lambda c, p: (0.05, 0.05), 5.0, "lost")


def test_a_session_point_that_misses_reruns_alone(inverter):
    places = [(0.174, 0.039), (0.0186, 0.001)]

    class Late(Session):
        def run(self, name, deck, transients, partial=False, rerun=False):
            records = super().run(name, deck, transients, partial, rerun)
            if not rerun:
                for record in records:
                    if record["point"] == point_key("fall", 0.0186, 0.001):
                        record["slew"] = ""
            return records

    runner = Late({(0.174, 0.039): 8e-11, (0.0186, 0.001): 2e-11})
    found = sensitivity.run_points(runner, inverter.ctx, inverter.case, places, lambda c, p: (0.05, 0.05), 5.0, "late")
    assert runner.names == [f"sg13g2_inv_1.nom.{inverter.case.name}.sens.late",
                            f"sg13g2_inv_1.nom.{inverter.case.name}.sens.late_full"]
    assert found[(0.0186, 0.001)]["rise"]["delay"] == pytest.approx(0.02)
