import itertools
import math

from besig import BesigError, spice
from besig.arcs import parse_function
from besig.bench import DISABLE, Point

# limits of the second testbenches
CAPACITANCE_LIMIT_PCT = 5.0
DISABLE_LIMIT_PCT = 30.0


def held(ctx, levels):
    return "\n".join(f"v_{pin.lower()} {pin.lower()} 0 dc {spice.number(ctx.corner.vdd if level else 0.0)}"
                     for pin, level in sorted(levels.items()))


def off_states(cell, out):
    """Every input state that turns the output off."""
    entry = cell["pins"][out]
    inputs = sorted(p for p, e in cell["pins"].items() if e["direction"] == "input")
    try:
        disabled, _ = parse_function(entry["three_state"], inputs)
    except BesigError as err:
        raise BesigError(f"{cell['cell']}: output {out} three_state: {err}") from None
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        if disabled(state):
            states.append(state)
    if not states:
        raise BesigError(f"{cell['cell']}: output {out} is never off under three_state {entry['three_state']!r}")
    return states


def state_text(state):
    return "".join(f"{p}{v}" for p, v in sorted(state.items()))


def off_capacitance(runner, ctx, out):
    """Charge over the swing of a rising and a falling ramp on the output with the driver off.

    Each ramp starts from the operating point, where the output stack's inner nodes have settled.
    """
    vdd = ctx.corner.vdd
    ramp = ctx.ramp(ctx.reference[0], "rise")
    start = float(ctx.nominal["start_ns"])
    stop = start + ramp + 0.2
    per_state = []
    for state in off_states(ctx.cell, out):
        deck = spice.render(
            "off_capacitance.sp", title=f"{ctx.cell['cell']} {out} off {state_text(state)} {ctx.corner.name}",
            models=ctx.models, section=ctx.corner.section, temp=spice.number(ctx.corner.temp),
            vdd=spice.number(vdd), held=held(ctx, state), pin=out.lower(), state=state_text(state),
            start=spice.number(start * 1e-9), ramp=spice.number(ramp * 1e-9), dut=spice.dut_netlist(ctx.cell),
            step=spice.number(max(ramp / 50, 1e-4) * 1e-9), stop=spice.number(stop * 1e-9))
        records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.off_{out}_{state_text(state)}", deck, 2)
        where = f"{ctx.cell['cell']} {out} off-state capacitance at {ctx.corner.name}, {state_text(state)}"
        charge = {}
        for record in records:
            if record.get("edge") in charge or record.get("edge") not in ("rise", "fall"):
                raise BesigError(f"{where}: unexpected record {record}")
            charge[record["edge"]] = abs(spice.float_of(record, "charge", where)) / vdd * 1e12
        if set(charge) != {"rise", "fall"}:
            raise BesigError(f"{where}: no result for the {'rise' if 'rise' not in charge else 'fall'} ramp")
        rise, fall = charge["rise"], charge["fall"]
        per_state.append({"state": state, "rise_capacitance": rise, "fall_capacitance": fall})
    rise = sum(s["rise_capacitance"] for s in per_state) / len(per_state)
    fall = sum(s["fall_capacitance"] for s in per_state) / len(per_state)
    return {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall,
            "off_states": per_state}


def step_capacitance(runner, ctx, out, state, direction, estimate_pf):
    """A current step into the output with the driver off, timed over the whole swing from the operating point."""
    vdd = ctx.corner.vdd
    if estimate_pf <= 0:
        raise BesigError(f"{ctx.cell['cell']} {out}: capacitance estimate {estimate_pf} pF is not positive")
    # a current that sweeps the estimate across the swing in about a nanosecond
    current = estimate_pf * 1e-12 * vdd / 1e-9
    edge = 1e-12
    sign, begin, end = (1, 0.0, vdd) if direction == "rise" else (-1, vdd, 0.0)
    deck = spice.render(
        "current_step.sp", title=f"{ctx.cell['cell']} {out} step {direction} {state_text(state)} {ctx.corner.name}",
        models=ctx.models, section=ctx.corner.section, temp=spice.number(ctx.corner.temp),
        vdd=spice.number(vdd), held=held(ctx, state), pin=out.lower(), state=state_text(state),
        direction=direction, edge=spice.number(edge), current=spice.number(sign * current),
        dut=spice.dut_netlist(ctx.cell), step=spice.number(2e-12), stop=spice.number(4e-9),
        to=spice.number(end), **{"from": spice.number(begin)})
    records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.step_{out}_{direction}_{state_text(state)}",
                         deck, 1)
    where = f"{ctx.cell['cell']} {out} current step {direction} at {ctx.corner.name}, {state_text(state)}"
    reach = spice.float_of(records[0], "reach", where)
    return current * (reach - edge / 2) / vdd * 1e12


def agreement(first, second, limit_pct, what):
    """Relative difference of two measurements of one quantity against a limit in percent."""
    for name, value in (("first", first), ("second", second)):
        if not isinstance(value, (int, float)) or value != value:
            raise BesigError(f"{what}: {name} value {value!r} is not a number")
    if second == 0:
        raise BesigError(f"{what}: the second measurement is zero")
    error = 100 * abs(first - second) / abs(second)
    return {"first": first, "second": second, "error_pct": error, "limit_pct": limit_pct,
            "pass": error <= limit_pct}


def worst_of(rows):
    """The row with the largest error; the first of equal rows."""
    return max(rows, key=lambda r: r["error_pct"], default=None)


def capacitance_check(runner, ctx, out, measured):
    """Each off state and direction of the ramp testbench against the current-step testbench."""
    rows = []
    for entry in measured["off_states"]:
        for direction in ("rise", "fall"):
            first = entry[f"{direction}_capacitance"]
            second = step_capacitance(runner, ctx, out, entry["state"], direction, first)
            row = agreement(first, second, CAPACITANCE_LIMIT_PCT,
                            f"{ctx.cell['cell']} {out} {direction} capacitance, {state_text(entry['state'])}")
            rows.append(row | {"state": entry["state"], "direction": direction})
    return {"pass": all(r["pass"] for r in rows), "worst": worst_of(rows), "rows": rows,
            "limit_pct": CAPACITANCE_LIMIT_PCT}


def pull_delay(runner, ctx, case, slew, resistance, estimate):
    """A resistor to the opposite rail, with the delay timed to a move of the output by a tenth of the supply.

    Returns the delay in ns and the output's level before the edge, as a share of the supply away from its rail.
    """
    if case.kind != DISABLE:
        raise BesigError(f"{case.name} is not a disable arc")
    vdd = ctx.corner.vdd
    (input_edge,) = case.input_edges
    out_edge = case.output_edge(input_edge)
    # a disable arc's rise leaves 0, so the resistor pulls up; its fall leaves 1 and pulls down
    rail, move = ("vdd", 0.1 * vdd) if out_edge == "rise" else ("vss", -0.1 * vdd)
    values = ctx.point_values(case, Point("pull", slew, ctx.load_offset[out_edge] + 1.0, input_edge), estimate)
    values["move"] = spice.number(move)
    out = case.arc["pin"].lower()
    stimulus = case.stimulus().replace("<<level_0>>", "0").replace("<<level_1>>", spice.number(vdd))
    deck = spice.render(
        "delay.sp", title=f"{ctx.cell['cell']} {case.name} {ctx.corner.name} pull check", models=ctx.models,
        section=ctx.corner.section, temp=spice.number(ctx.corner.temp), vdd=spice.number(vdd),
        stimulus=stimulus, dut=spice.dut_netlist(ctx.cell), options="* default tolerances",
        output_load=f"rpull {out} {rail} {spice.number(resistance)}", initial="* no initial condition",
        points=spice.render("pull_point.sp", **values))
    records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.{case.name}.pull_{resistance:.6g}", deck, 1)
    where = f"{ctx.cell['cell']} {case.name} pull-resistor testbench at {ctx.corner.name}"
    level = spice.float_of(records[0], "driven", where)
    away = level / vdd if out_edge == "rise" else 1 - level / vdd
    return spice.float_of(records[0], "delay", where) * 1e9, away


def hold_point(runner, ctx, case, slew, estimate, level=None):
    """Disable delay, transition and driven current at one input slew, from the holding testbench, with the output
    held at half the supply or at the level given."""
    (input_edge,) = case.input_edges
    values = ctx.point_values(case, Point("hold", slew, ctx.load_offset[case.output_edge(input_edge)] + 1.0,
                                          input_edge), estimate)
    deck = ctx.deck(case, f"{ctx.cell['cell']} {case.name} {ctx.corner.name} hold check",
                    [spice.render(case.template("point"), **values)])
    if level is not None:
        held = case.output_load(ctx.corner.vdd)
        deck = deck.replace(held, f"{held.rsplit(' ', 1)[0]} {spice.number(level)}")
    records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.{case.name}.hold"
                         + (f"_{level:.6g}" if level is not None else ""), deck, 1)
    where = f"{ctx.cell['cell']} {case.name} holding testbench at {ctx.corner.name}"
    return {key: spice.float_of(records[0], key, where) for key in ("delay", "slew", "driven")}


# the pull-resistor testbench's output starts within this share of the supply from its rail
HOLD_SHARE = 0.1
# the driver's hold at R, as the resistor run sees it, against the holding run that set R
HOLD_TOLERANCE = 1e-3
LINE_LIMIT_PCT = 10.0
SLOPE_LIMIT_PCT = 10.0


def pull_resistance(vdd, current):
    """The resistor through which a driver that carries current with its output a tenth of the supply from its rail
    holds the output there."""
    if not current:
        raise BesigError("the driver carries no current with its output a tenth of the supply from its rail")
    return (1 - HOLD_SHARE) * vdd / abs(current)


def extrapolation(resistance, times, capacitance):
    """The resistor testbench's delays at R, 2R and 4R against the line through the first and last.

    Times in ns, resistance in ohm and capacitance in pF; the slope is in ns per ohm, and the expected slope is that
    of a tenth of the supply reached through R on the capacitance, ln(10/9) R C.
    """
    if not resistance > 0:
        raise BesigError(f"resistance {resistance!r} is not positive")
    if not capacitance > 0:
        raise BesigError(f"capacitance {capacitance!r} pF is not positive")
    if len(times) != 3:
        raise BesigError(f"the extrapolation needs the times at R, 2R and 4R, got {len(times)}")
    for value in times:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BesigError(f"time {value!r} is not a finite number")
    first, middle, last = times
    slope = (last - first) / (3 * resistance)
    line = first + slope * resistance
    expected = math.log(10 / 9) * capacitance * 1e-12 * 1e9
    line_error = 100 * abs(middle - line) / abs(line) if line else math.inf
    slope_error = 100 * abs(slope - expected) / expected
    return {"times": list(times), "slope": slope, "expected_slope": expected, "intercept": first - slope * resistance,
            "line_error_pct": line_error, "slope_error_pct": slope_error,
            "resolved": line_error <= LINE_LIMIT_PCT and slope_error <= SLOPE_LIMIT_PCT}


def capacitance_of(off_state, side, edge):
    """The output's own capacitance in the off state that a disable edge leaves, found by the case's side pins, in
    the direction that the output then moves."""
    for entry in off_state["off_states"]:
        if all(entry["state"].get(pin) == level for pin, level in side.items()):
            return entry[f"{edge}_capacitance"]
    raise BesigError(f"no off state has the side pins {state_text(side)}")


def disable_check(runner, ctx, disable_cases, slew, estimator, off_state):
    """Each disable case at one slew: the resistor testbench at R, 2R and 4R extrapolated to no resistance against
    the holding testbench.

    R is the resistor through which the driver holds the output a tenth of the supply from its rail, from a holding
    run at that level. The check is unresolved where the middle time leaves the line or the slope leaves ln(10/9)
    times the output's own capacitance.
    """
    vdd = ctx.corner.vdd
    rows = []
    for case in disable_cases:
        (input_edge,) = case.input_edges
        out_edge = case.output_edge(input_edge)
        where = f"{ctx.cell['cell']} {case.name} at {ctx.corner.name}"
        estimate = estimator(case, Point("", slew, ctx.reference[1], input_edge))
        hold = hold_point(runner, ctx, case, slew, estimate)
        near = HOLD_SHARE * vdd if out_edge == "rise" else (1 - HOLD_SHARE) * vdd
        current = hold_point(runner, ctx, case, slew, estimate, near)["driven"]
        if not current * hold["driven"] > 0:
            raise BesigError(f"{where}: the driver carries {current * 1e6:.4g} uA with its output a tenth of the "
                             f"supply from its rail, against {hold['driven'] * 1e6:.4g} uA at half the supply, so "
                             f"it cannot hold its rail through a resistor")
        resistance = pull_resistance(vdd, current)
        capacitance = capacitance_of(off_state, case.state, out_edge)
        times = []
        for multiple in (1, 2, 4):
            lag = multiple * resistance * capacitance * 1e-3
            delay, away = pull_delay(runner, ctx, case, slew, multiple * resistance,
                                     (estimate[0] + lag, estimate[1] + lag))
            if multiple == 1 and away > HOLD_SHARE * (1 + HOLD_TOLERANCE):
                raise BesigError(f"{where}: the driver holds its output {100 * away:.3g}% of the supply from its "
                                 f"rail through {resistance:.4g} ohm, past {100 * HOLD_SHARE:g}%")
            times.append(delay)
        line = extrapolation(resistance, times, capacitance)
        agreed = agreement(line["intercept"], hold["delay"] * 1e9, DISABLE_LIMIT_PCT,
                           f"{where}: extrapolated disable delay")
        rows.append(line | agreed | {
            "arc": case.arc["name"], "case": case.name, "output_edge": out_edge, "slew": slew,
            "driven_current": hold["driven"], "hold_current": current, "resistance": resistance,
            "capacitance": capacitance, "line_limit_pct": LINE_LIMIT_PCT, "slope_limit_pct": SLOPE_LIMIT_PCT,
            "pass": line["resolved"] and agreed["pass"]})
    return {"pass": all(r["pass"] for r in rows), "worst": worst_of(rows), "rows": rows,
            "limit_pct": DISABLE_LIMIT_PCT, "line_limit_pct": LINE_LIMIT_PCT, "slope_limit_pct": SLOPE_LIMIT_PCT}
