import json
import math

import numpy as np

from besig import BesigError, arcs as arcs_step, kit, pending_rows, three_state, write_text
from besig.bench import DISABLE, Point, bilinear, cases
from besig.characterise import TABLES, context, reference_point, run_points

LIMIT_PCT = 5.0
LIMIT_PS = 2.0


def within(table, simulated, pct=LIMIT_PCT, ps=LIMIT_PS):
    """A table value against a direct run, in ns: pct of the run or ps, whichever is larger."""
    for name, value in (("table", table), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BesigError(f"{name} value {value!r} is not a finite number")
    error = abs(table - simulated)
    relative = pct / 100 * abs(simulated)
    absolute = ps * 1e-3
    return {"table": table, "simulated": simulated, "error_ps": 1e3 * error,
            "error_pct": 100 * error / abs(simulated) if simulated else math.inf,
            "allowed_ps": 1e3 * max(relative, absolute),
            "governed_by": f"{pct:g}%" if relative >= absolute else f"{ps:g} ps",
            "pass": error <= max(relative, absolute)}


def worst_of(rows):
    """The row furthest past, or least within, its allowance; the first of equal rows."""
    return max(rows, key=lambda r: r["error_ps"] / r["allowed_ps"], default=None)


def read_side_file(path, cell):
    """Pins, output capacitances and timing tables of one cell from a side file that besig wrote."""
    library = kit.parse(path, f"{path} does not exist: run `besig liberty` or `besig place` first")
    groups = library.get_groups("cell", cell)
    if not groups:
        raise BesigError(f"{path}: no cell named {cell}")
    pins, timings = {}, []
    for pin in groups[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        pins[name] = {key: float(pin[key]) for key in ("rise_capacitance", "fall_capacitance")
                      if pin.get(key) is not None}
        for timing in pin.get_groups("timing"):
            tables = {}
            for table in TABLES.values():
                for kind in table:
                    found = timing.get_groups(kind)
                    if not found:
                        continue
                    group = found[0]
                    tables[kind] = (np.asarray(group.get_array("index_1"), float).ravel(),
                                    np.asarray(group.get_array("index_2"), float).ravel(),
                                    np.asarray(group.get_array("values"), float))
            when = timing.get("when")
            timings.append({"pin": name, "related_pin": str(timing["related_pin"]).strip('"'),
                            "timing_type": str(timing["timing_type"]).strip('"'),
                            "when": str(when).strip('"') if when is not None else None, "tables": tables})
    return pins, timings


def side_file_definition(config, cell, path):
    """The disable definition check of three_state on a side file at the kit's corner; None for a side file that
    holds no disable arc."""
    _, timings = read_side_file(path, cell)
    if not any(t["timing_type"] == "three_state_disable" for t in timings):
        return None
    kit_cell = kit.load(config, cell) | {"cell": cell}
    names = {(a["pin"], a["related_pin"], a["timing_type"], a["when"]): a["name"]
             for a in arcs_step.timing_arcs(kit_cell)}
    written = []
    for timing in timings:
        key = (timing["pin"], timing["related_pin"], timing["timing_type"], timing["when"])
        if key not in names:
            raise BesigError(f"{path}: {cell} has a timing group {key} that is none of its arcs")
        tables = {name: {"index_1": list(t[0]), "index_2": list(t[1]), "values": t[2].tolist()}
                  for name, t in timing["tables"].items() if name in three_state.DELAYS}
        written.append({"name": names[key], "pin": key[0], "related_pin": key[1], "timing_type": key[2],
                        "when": key[3], "tables": tables})
    return {"corner": three_state.kit_corner(config), "source": str(path),
            "rows": three_state.definition_rows(kit_cell, written, str(path))}


def points_of(index_1, index_2, reference):
    """The reference point, which the written grid holds, and the centre of the grid cell above it."""
    place = []
    for index, value in ((index_1, reference[0]), (index_2, reference[1])):
        at = [k for k, x in enumerate(index) if math.isclose(x, value, rel_tol=1e-6)]
        if not at or at[0] + 1 >= len(index):
            raise BesigError(f"reference point {reference} is not on the written grid with a cell above it")
        place.append(at[0])
    i, j = place
    return {"grid": (index_1[i], index_2[j]),
            "between": (0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1]))}


def written_groups(path, cell, timings, recorded=()):
    """Each timing arc of the cell with its written timing group, every table present. A disable arc may be absent,
    as it stays out of a side file until its definition check passes, and so may an arc in recorded, whose miss
    is on record."""
    found, absent = [], []
    for arc in arcs_step.timing_arcs(cell):
        group = next((t for t in timings if (t["pin"], t["related_pin"], t["timing_type"], t["when"])
                      == (arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"])), None)
        if group is None:
            if arc["timing_type"] == DISABLE or arc["name"] in recorded:
                absent.append(arc["name"])
                continue
            raise BesigError(f"{path}: no {arc['timing_type']} timing of {arc['pin']} from {arc['related_pin']}")
        lacking = [kind for table in TABLES.values() for kind in table if kind not in group["tables"]]
        if lacking:
            raise BesigError(f"{path}: arc {arc['name']}, the {arc['timing_type']} timing of {arc['pin']} from "
                             f"{arc['related_pin']}, has no {', '.join(lacking)}")
        found.append((arc, group))
    return found, absent


def arc_rows(cell, arc, group, reference, simulate):
    """The written delay and transition of one arc against direct runs at the reference point and between grid
    points, the slowest side state of each output edge; simulate(case, point, estimate, label) gives (delay, slew)."""
    index_1, index_2, _ = group["tables"]["cell_rise"]
    rows = []
    for place, (slew, load) in points_of(list(index_1), list(index_2), reference).items():
        for edge, (delay_name, slew_name) in TABLES.items():
            expected = {name: float(bilinear(slew, load, *group["tables"][name])) for name in TABLES[edge]}
            runs = []
            for case in (c for c in cases(cell, [arc]) if edge in c.output_edges):
                input_edge = next(e for e, o in case.edges.items() if o == edge)
                runs.append(simulate(case, Point("direct", slew, load, input_edge),
                                     (expected[delay_name], expected[slew_name]), f"direct_{place}_{edge}"))
            if not runs:
                raise BesigError(f"{cell['cell']}: arc {arc['name']} has no state with a {edge} output")
            for name, simulated in ((delay_name, max(r[0] for r in runs)), (slew_name, max(r[1] for r in runs))):
                rows.append(within(expected[name], simulated) | {
                    "arc": arc["name"], "timing_type": arc["timing_type"], "name": name, "place": place,
                    "slew": slew, "load": load})
    return rows


def load_three_state(ctx, cell, pins, path):
    """A three-state output's load is the index value less its own off-state capacitance from the side file."""
    for out, entry in cell["pins"].items():
        if entry["direction"] == "output" and entry.get("three_state") is not None:
            if set(pins.get(out, {})) != {"rise_capacitance", "fall_capacitance"}:
                raise BesigError(f"{path}: three-state output {out} has no rise and fall capacitance")
            ctx.load_offset = {"rise": pins[out]["rise_capacitance"], "fall": pins[out]["fall_capacitance"]}


def check(config, runner, cell_name, corner):
    """Direct runs against the written delay and slew tables of every timed arc, with the side file's loads."""
    path = config.build / "lib" / corner / f"{cell_name}.lib"
    pins, timings = read_side_file(path, cell_name)
    cell = kit.load(config, cell_name)
    ctx = context(config, cell, corner)
    load_three_state(ctx, cell, pins, path)
    rows = pending_rows(config.root)
    recorded = [a["name"] for a in arcs_step.timing_arcs(cell) if f"arc:{cell_name}/{corner}/{a['name']}" in rows]
    groups, absent = written_groups(path, cell, timings, recorded)
    reference = reference_point(cell, config)

    def simulate(case, point, expected, label):
        return run_points(runner, ctx, case, [point], lambda c, p: expected, label)[point.key]

    rows = []
    for arc, group in groups:
        rows += arc_rows(cell, arc, group, reference, simulate)
    return {"cell": cell_name, "corner": corner, "side_file": str(path), "pass": all(r["pass"] for r in rows),
            "worst": worst_of(rows), "rows": rows, "absent": absent, "limit_pct": LIMIT_PCT, "limit_ps": LIMIT_PS}


def left_out_on_record(config, cell_name, corner):
    """A pair left out whole: no side file in build/lib or in lib/, and every arc of the cell listed by name in
    signoff/pending."""
    built = config.build / "lib" / corner / f"{cell_name}.lib"
    committed = config.root / "lib" / corner / f"{cell_name}.lib"
    rows = pending_rows(config.root)
    if built.is_file() or committed.is_file() or not any(r.startswith(f"arc:{cell_name}/{corner}/") for r in rows):
        return False
    arcs = arcs_step.timing_arcs(kit.load(config, cell_name))
    return all(f"arc:{cell_name}/{corner}/{a['name']}" in rows for a in arcs)


def write(config, runner, cell_name, corner):
    result = check(config, runner, cell_name, corner)
    write_text(config.build / "direct" / corner / f"{cell_name}.json", json.dumps(result, indent=1) + "\n")
    return result
