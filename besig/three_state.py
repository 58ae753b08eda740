import itertools
import math

import numpy as np

from besig import BesigError, spice
from besig.arcs import parse_function
from besig.bench import Point, bilinear

CAPACITANCE_LIMIT_PCT = 5.0
# the specification's bound for nominal delays against the kit
DEFINITION_LIMIT_PCT = 25.0
DELAYS = ("cell_rise", "cell_fall")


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


def hold_point(runner, ctx, case, slew, estimate):
    """Disable delay, transition and driven current at one input slew, from the holding testbench."""
    (input_edge,) = case.input_edges
    # the full stop, since this reading does not check that the held current has fallen by the end of the run
    values = ctx.point_values(case, Point("hold", slew, ctx.load_offset[case.output_edge(input_edge)] + 1.0,
                                          input_edge), estimate, True)
    deck = ctx.deck(case, f"{ctx.cell['cell']} {case.name} {ctx.corner.name} hold check",
                    [spice.render(case.template("point"), **values)])
    records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.{case.name}.hold", deck, 1)
    where = f"{ctx.cell['cell']} {case.name} holding testbench at {ctx.corner.name}"
    return {key: spice.float_of(records[0], key, where) for key in ("delay", "slew", "driven")}


def kit_corner(config):
    """The corner at the kit library's own supply and temperature, the one corner where the kit ships tables."""
    from besig import kit
    header = kit.load_header(config)["header"]
    found = [name for name, corner in config.corners.items()
             if math.isclose(corner.vdd, float(header["nom_voltage"]))
             and math.isclose(corner.temp, float(header["nom_temperature"]))]
    if len(found) != 1:
        raise BesigError(f"{len(found)} corners are at the kit's {header['nom_voltage']} V and "
                         f"{header['nom_temperature']} C, not one")
    return found[0]


def kit_group(kit_cell, out, arc):
    """The kit's delay tables of the timing group that matches a written arc."""
    groups = [g for g in kit_cell.get("kit_tables", {}).get(out, [])
              if (g["related_pin"], g["timing_type"]) == (arc["related_pin"], arc["timing_type"])
              and g["when"] == arc.get("when")]
    where = f"{kit_cell.get('cell', 'the cell')}: the kit's library"
    if len(groups) != 1:
        raise BesigError(f"{where} has {len(groups)} {arc['timing_type']} timing groups from {arc['related_pin']} to "
                         f"{out}, not one")
    missing = [k for k in DELAYS if k not in groups[0]["tables"]]
    if missing:
        raise BesigError(f"{where} has no {missing[0]} in its {arc['timing_type']} timing group from "
                         f"{arc['related_pin']} to {out}")
    return groups[0]["tables"]


def definition(written, shipped, limit_pct=DEFINITION_LIMIT_PCT):
    """The written delay of each edge read at every point of the kit's grid against the kit's value there.

    written and shipped map cell_rise and cell_fall to index_1, index_2 and values. An edge passes when the median
    of its pointwise errors is within the limit; each slew's row gives its largest error.
    """
    edges = {}
    for name in DELAYS:
        for source, tables in (("written", written), ("kit", shipped)):
            if name not in tables:
                raise BesigError(f"the {source} tables have no {name}")
        ours, theirs = written[name], shipped[name]
        errors, slews = [], []
        for i, slew in enumerate(theirs["index_1"]):
            row = []
            for j, load in enumerate(theirs["index_2"]):
                value = float(bilinear(slew, load, ours["index_1"], ours["index_2"], ours["values"]))
                reference = theirs["values"][i][j]
                if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
                    raise BesigError(f"{name} at ({slew:g} ns, {load:g} pF): written {value!r} against the kit's "
                                     f"{reference!r} is not a pair of finite delays")
                row.append((100 * abs(value - reference) / reference, value, reference, load))
            errors += [r[0] for r in row]
            top = max(row, key=lambda r: r[0])
            slews.append({"slew": slew, "load": top[3], "written": top[1], "kit": top[2], "error_pct": top[0]})
        median = float(np.median(errors))
        edges[name] = {"median_pct": median, "worst_pct": max(errors), "slews": slews, "points": len(errors),
                       "pass": median <= limit_pct}
    return {"limit_pct": limit_pct, "edges": edges, "pass": all(e["pass"] for e in edges.values())}


def char_tables(char, arc):
    return {name: {"index_1": char["index_1"], "index_2": char["index_2"], "values": arc["tables"][name]}
            for name in DELAYS if name in arc["tables"]}


def definition_rows(kit_cell, written, where):
    """Each written arc of one output against the kit's tables; the disable arcs are the gated rows.

    written holds one entry an arc with its pin, related_pin, timing_type, when and delay tables.
    """
    rows = []
    for arc in written:
        found = definition(arc["tables"], kit_group(kit_cell, arc["pin"], arc))
        rows.append(found | {"arc": arc["name"], "timing_type": arc["timing_type"],
                             "gated": arc["timing_type"] == "three_state_disable"})
    if not any(r["gated"] for r in rows):
        raise BesigError(f"{where}: {kit_cell['cell']} has no three_state_disable arc to check")
    return rows


def definition_check(config, cell):
    """The disable arcs of a cell against the kit's tables at the kit's corner, with its other arcs beside them,
    from the nominal tables that besig built at that corner."""
    from besig import kit, load_json
    corner = kit_corner(config)
    path = config.build / "char" / corner / f"{cell}.json"
    if not path.is_file():
        raise BesigError(f"{path} does not exist: the disable definition check of {cell} reads its nominal tables "
                         f"at {corner}, the kit's corner, so run `besig nominal --cells {cell} --corners {corner}`")
    char = load_json(path, "nominal")
    written = [{key: arc.get(key) for key in ("name", "pin", "related_pin", "timing_type", "when")}
               | {"tables": char_tables(char, arc)} for arc in char["arcs"]]
    return {"corner": corner, "source": str(path),
            "rows": definition_rows(kit.load(config, cell) | {"cell": cell}, written, str(path))}


def definition_text(row, corner):
    """Why a disable arc misses its definition check."""
    parts = []
    for name in DELAYS:
        edge = row["edges"][name]
        top = max(edge["slews"], key=lambda r: r["error_pct"])
        parts.append(f"{name} median {edge['median_pct']:.1f}% over the kit's {edge['points']} points, worst "
                     f"{edge['worst_pct']:.1f}% ({top['written'] * 1e3:.2f} ps against {top['kit'] * 1e3:.2f} ps at "
                     f"{top['slew']:g} ns)")
    return (f"definition check at {corner}: the holding testbench's delays against the kit's "
            f"{row['timing_type']} tables, " + ", ".join(parts) + f", against {row['limit_pct']:g}%")
