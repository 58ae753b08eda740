import time

import numpy as np

from besig import BesigError, arcs as arcs_step, commit, kit, load_json, save_json, save_record, spice
from besig.bench import DISABLE, Point, bilinear, cases
from besig.characterise import EDGES, Estimator, context, parallel, parallel_with_progress, point_key, short_of


def load_char(config, cell, corner):
    return load_json(config.build / "char" / corner / f"{cell}.json", "nominal")


def session(runner, ctx, case, places, estimator, step_mv, label, options, full):
    """The records of one ngspice session over places, keyed by point, source and shift; for a run that ended before
    a crossing, the reason as text."""
    sources = " ".join(f"v_dvt_{t['name'].lower()}" for t in ctx.cell["transistors"])
    shifts = f"{spice.number(-step_mv * 1e-3)} {spice.number(step_mv * 1e-3)}"
    blocks = []
    for s, c in places:
        for e in case.input_edges:
            p = Point(point_key(e, s, c), s, c, e)
            values = ctx.point_values(case, p, estimator(case, p), full)
            blocks.append(spice.render(case.template("sensitivity"), sources=sources, shifts=shifts, **values))
    title = f"{ctx.cell['cell']} {case.name} {ctx.corner.name} sensitivity {label}"
    count = len(places) * len(case.input_edges) * (1 + 2 * len(ctx.cell["transistors"]))
    records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.{case.name}.sens.{label}",
                         ctx.deck(case, title, blocks, options=options), count, partial=True, rerun=full)
    where = f"{ctx.cell['cell']} {case.name} at {ctx.corner.name} ({label})"
    found = {}
    for record in records:
        key = (record.get("point"), record.get("source"), record.get("shift"))
        if key in found:
            raise BesigError(f"{where}: {key} reported twice")
        reason = short_of(case, record, f"{where}: {key}")
        if reason is not None:
            found[key] = reason
            continue
        found[key] = (spice.float_of(record, "delay", where) * 1e9, spice.float_of(record, "slew", where) * 1e9)
    return found


def coefficients(ctx, case, found, s, c, step_mv, where):
    """Nominal delay and slew and their gate source coefficients at one place, per output edge, or the reason as text
    when a run of the place ended before a crossing."""
    out = {}
    for e in case.input_edges:
        key = point_key(e, s, c)
        if (key, "none", "0") not in found:
            raise BesigError(f"{where}: no nominal result for input {e}")
        nominal = found[(key, "none", "0")]
        delay_g, slew_g = [], []
        for t in ctx.cell["transistors"]:
            source = f"v_dvt_{t['name'].lower()}"
            runs = [(float(shift), value) for (point, src, shift), value in found.items()
                    if point == key and src == source]
            minus = [value for shift, value in runs if shift < 0]
            plus = [value for shift, value in runs if shift > 0]
            if not minus or not plus:
                raise BesigError(f"{where}: no shifted result for {source} on input {e}")
            for value in (nominal, minus[0], plus[0]):
                if isinstance(value, str):
                    return value
            minus, plus = minus[0], plus[0]
            delay_g.append((plus[0] - minus[0]) / (2 * step_mv * 1e-3))
            slew_g.append((plus[1] - minus[1]) / (2 * step_mv * 1e-3))
        out[case.output_edge(e)] = {"delay": nominal[0], "slew": nominal[1], "delay_g": delay_g, "slew_g": slew_g}
    return out


def run_points(runner, ctx, case, places, estimator, step_mv, label, options=None):
    """Nominal and +-step runs of every gate source at several places, both input edges, in one session at the short
    stop. A place with a run that ended before a crossing runs again at the full stop, and is an error if it still
    has one."""
    found = session(runner, ctx, case, places, estimator, step_mv, label, options, False)
    out, late = {}, []
    for s, c in places:
        where = f"{ctx.cell['cell']} {case.name} at {ctx.corner.name}, slew {s} ns, load {c} pF"
        out[(s, c)] = coefficients(ctx, case, found, s, c, step_mv, where)
        if isinstance(out[(s, c)], str):
            late.append((s, c))
    if late:
        again = session(runner, ctx, case, late, estimator, step_mv, f"{label}_full", options, True)
        for s, c in late:
            where = f"{ctx.cell['cell']} {case.name} at {ctx.corner.name}, slew {s} ns, load {c} pF"
            out[(s, c)] = coefficients(ctx, case, again, s, c, step_mv, where)
            if isinstance(out[(s, c)], str):
                raise BesigError(f"{where}: a run reaches no crossing even at the full stop: {out[(s, c)]}")
    return out


def run_point(runner, ctx, case, point_slew, point_load, estimator, step_mv, label, options=None):
    """Nominal and +-step runs of every gate source at one point, both input edges, in one session."""
    return run_points(runner, ctx, case, [(point_slew, point_load)], estimator, step_mv, label, options)[
        (point_slew, point_load)]


def vector_error(direct, interpolated):
    """Largest coefficient error as a share of the largest direct coefficient."""
    direct = np.asarray(direct, float)
    scale = np.max(np.abs(direct))
    if scale == 0:
        raise BesigError("every coefficient is zero; the arc does not respond to any gate source")
    return float(np.max(np.abs(np.asarray(interpolated, float) - direct)) / scale)


def slew_error(direct, other):
    """Largest slew coefficient difference on the scale of the larger of the delay and slew vectors."""
    scale = max(np.max(np.abs(direct["delay_g"])), np.max(np.abs(direct["slew_g"])))
    return float(np.max(np.abs(np.subtract(other, direct["slew_g"]))) / scale)


def nearest_inside(index, low, high):
    """The table index point nearest the interval's middle, strictly inside it."""
    inside = [x for x in index if low < x < high]
    if not inside:
        return None
    middle = 0.5 * (low + high)
    return min(inside, key=lambda x: abs(x - middle))


def gather(runner, ctx, all_cases, points, estimator, step_mv, label, store, stage, contexts=None, per_session=1):
    """Coefficients of every case at the points not yet in the store, each case with its own context where
    contexts names one.

    A session holds up to per_session points of one case. A disable case runs once for each slew, because
    its held output makes every load alike. Progress counts points, each one case at one place.
    """
    contexts = contexts or {}
    tasks, owners, followers = [], [], {}
    for case in all_cases:
        wanted = []
        for s, c in points:
            key = (case.name, s, c)
            if key in store:
                continue
            if case.kind == DISABLE:
                done = next((k for k in store if k[:2] == key[:2]), None)
                if done is not None:
                    store[key] = store[done]
                    continue
                if key[:2] in followers:
                    followers[key[:2]].append(key)
                    continue
                followers[key[:2]] = []
            wanted.append((s, c))
        for first in range(0, len(wanted), per_session):
            places = wanted[first:first + per_session]
            name = f"{label}_{places[0][0]:.6g}_{places[0][1]:.6g}" + (f"_{len(places)}" if len(places) > 1 else "")
            tasks.append((run_points, runner, contexts.get(case.name, ctx), case, places, estimator, step_mv, name))
            owners.append(case)
    heading = f"sensitivity: {ctx.cell['cell']} at {ctx.corner.name} {stage}"
    sizes = [len(task[4]) for task in tasks]
    for case, result in zip(owners, parallel_with_progress(runner, tasks, heading, "points", sizes)):
        for (s, c), coefficients_at in result.items():
            store[(case.name, s, c)] = coefficients_at
            for other in followers.get((case.name, s), []):
                store[other] = coefficients_at


def grid_arrays(case, store, index_1, index_2, edge, kind):
    return np.array([[store[(case.name, s, c)][edge][kind] for c in index_2] for s in index_1])


def check_points(table_1, table_2, index_1, index_2):
    """For each sensitivity cell, the table point nearest its middle; its coefficients are written there.

    An axis with no table point inside the cell's interval uses the cell's lower grid line, and a cell with
    none inside on either axis has no interpolated table point and no check.
    """
    points = {}
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            x = nearest_inside(table_1, index_1[i], index_1[i + 1])
            y = nearest_inside(table_2, index_2[j], index_2[j + 1])
            if x is None and y is None:
                continue
            key = (x if x is not None else index_1[i], y if y is not None else index_2[j])
            points.setdefault(key, (i, j))
    return [(s, c, i, j) for (s, c), (i, j) in sorted(points.items())]


def centre_errors(all_cases, store, index_1, index_2, centres, pct):
    """Centres where interpolated dtau/dVT misses the direct run, and the slew coefficients' errors.

    Slew coefficients are compared on the scale of the larger of the two vectors, delay and slew, because
    where the input ramp sets the output slew they are near zero and change sign from point to point.
    """
    misses, slew_errors = [], []
    for case in all_cases:
        for edge in case.output_edges:
            delay_values = grid_arrays(case, store, index_1, index_2, edge, "delay_g")
            slew_values = grid_arrays(case, store, index_1, index_2, edge, "slew_g")
            for s, c, i, j in centres:
                direct = store[(case.name, s, c)][edge]
                error = vector_error(direct["delay_g"], bilinear(s, c, index_1, index_2, delay_values))
                if error > pct / 100:
                    misses.append({"arc": case.arc["name"], "case": case.name, "edge": edge, "kind": "delay_g",
                                   "i": i, "j": j,
                                   "slew": s, "load": c, "error_pct": 100 * error})
                error = slew_error(direct, bilinear(s, c, index_1, index_2, slew_values))
                slew_errors.append({"case": case.name, "edge": edge, "kind": "slew_g", "slew": s, "load": c,
                                    "error_pct": 100 * error})
    return misses, slew_errors


def sensitivities(config, runner, cell_name, corner_name):
    cell = kit.load(config, cell_name)
    char = load_char(config, cell_name, corner_name)
    ctx = context(config, cell, corner_name).capped(config.coefficient_cap(corner_name))
    settings = config.sensitivity
    step_mv = float(settings["step_mv"])
    per_session = int(settings["points_per_session"])
    pct = float(settings["refine_pct"])
    rounds = int(settings["refine_rounds"])
    arcs = arcs_step.timing_arcs(cell)
    all_cases = cases(cell, arcs)
    for name, entry in cell["pins"].items():
        if entry.get("three_state") is not None:
            pin = char["pins"].get(name, {})
            if not all(isinstance(pin.get(f"{e}_capacitance"), float) for e in EDGES):
                raise BesigError(f"{cell_name} at {corner_name}: the nominal data has no rise and fall "
                                 f"capacitance of three-state output {name}")
            ctx.load_offset = {e: pin[f"{e}_capacitance"] for e in EDGES}
    table_1, table_2 = char["index_1"], char["index_2"]
    ref = tuple(char["reference"])
    estimator = Estimator()
    for arc in char["arcs"]:
        for case in (c for c in all_cases if c.arc["name"] == arc["name"]):
            for e in case.input_edges:
                out = case.output_edge(e)
                delay_name = "cell_rise" if out == "rise" else "cell_fall"
                slew_name = "rise_transition" if out == "rise" else "fall_transition"
                estimator.tables[(case.name, e)] = (table_1, table_2, np.array(arc["tables"][delay_name]),
                                                     np.array(arc["tables"][slew_name]))
    index_1 = sorted({table_1[0], ref[0], table_1[-1]})
    index_2 = sorted({table_2[0], ref[1], table_2[-1]})
    store, checked = {}, {}
    disable_step = [disable_cap(config, runner, ctx, case, ref, estimator, store, checked)
                    for case in all_cases if case.kind == DISABLE]
    contexts = {entry["case"]: ctx.capped(entry["points_per_slew"]) for entry in disable_step}
    history = []
    for round_number in range(rounds + 1):
        gather(runner, ctx, all_cases, [(s, c) for s in index_1 for c in index_2], estimator, step_mv,
               f"grid{round_number}", store, f"round {round_number} grid", contexts, per_session)
        centres = check_points(table_1, table_2, index_1, index_2)
        gather(runner, ctx, all_cases, [(s, c) for s, c, _, _ in centres], estimator, step_mv,
               f"centres{round_number}", store, f"round {round_number} centres", contexts, per_session)
        misses, slew_errors = centre_errors(all_cases, store, index_1, index_2, centres, pct)
        worst = max(misses, key=lambda m: m["error_pct"], default=None)
        history.append({"round": round_number, "points": [len(index_1), len(index_2)], "misses": len(misses),
                        "worst": worst})
        if not misses or round_number == rounds:
            break
        add_1 = {m["slew"] for m in misses if m["slew"] not in index_1}
        add_2 = {m["load"] for m in misses if m["load"] not in index_2}
        if not add_1 and not add_2:
            break
        index_1 = sorted(set(index_1) | add_1)
        index_2 = sorted(set(index_2) | add_2)
    slew_worst = max(slew_errors, key=lambda m: m["error_pct"], default=None)
    refinement = {"pass": not misses, "limit_pct": pct, "rounds": history, "misses": misses,
                  "slew_worst": slew_worst}
    step_check = check_step(config, runner, ctx, all_cases, ref, estimator, store, step_mv, checked, contexts)
    arc_out = []
    for arc in arcs:
        states = []
        for case in (c for c in all_cases if c.arc is arc):
            edges = {}
            for edge in case.output_edges:
                edges[edge] = {kind: grid_arrays(case, store, index_1, index_2, edge, kind).tolist()
                               for kind in ("delay", "slew", "delay_g", "slew_g")}
            states.append({"state": case.state, "edges": edges})
        arc_out.append({"name": arc["name"], "states": states})
    transistors = [{k: t[k] for k in ("name", "type", "w", "l", "ng")} for t in cell["transistors"]]
    return {"cell": cell_name, "corner": corner_name, "vdd": ctx.corner.vdd, "step_mv": step_mv,
            "index_1": index_1, "index_2": index_2, "reference": list(ref), "transistors": transistors,
            "arcs": arc_out, "refinement": refinement, "step_check": step_check, "disable_step": disable_step,
            "units": {"delay": "ns", "slew": "ns", "delay_g": "ns/V", "slew_g": "ns/V"}}


def check_step(config, runner, ctx, all_cases, ref, estimator, store, step_mv, other=None, contexts=None):
    """The coefficients at the reference point again with the check step, over those already in other.

    dtau/dVT must agree within the refinement limit; the slew coefficients' change is reported on the scale
    of the larger of the delay and slew vectors, as at the check points.
    """
    check_mv = float(config.sensitivity["check_step_mv"])
    pct = float(config.sensitivity["refine_pct"])
    other = dict(other or {})
    gather(runner, ctx, all_cases, [ref], estimator, check_mv, "step_check", other, "step check", contexts,
           int(config.sensitivity["points_per_session"]))
    worst = {"delay_g": None, "slew_g": None}
    rows = []
    for case in all_cases:
        for edge in case.output_edges:
            first = store[(case.name, ref[0], ref[1])][edge]
            second = other[(case.name,) + ref][edge]
            errors = {"delay_g": vector_error(first["delay_g"], second["delay_g"]),
                      "slew_g": slew_error(first, second["slew_g"])}
            rows.append({"arc": case.arc["name"], "case": case.name, "edge": edge,
                         "delay_g_pct": 100 * errors["delay_g"], "slew_g_pct": 100 * errors["slew_g"]})
            for kind, error in errors.items():
                if worst[kind] is None or error > worst[kind]["error_pct"] / 100:
                    worst[kind] = {"case": case.name, "edge": edge, "error_pct": 100 * error}
    return {"step_mv": step_mv, "check_step_mv": check_mv, "limit_pct": pct,
            "pass": worst["delay_g"]["error_pct"] <= pct, "delay_g": worst["delay_g"], "slew_g": worst["slew_g"],
            "rows": rows}


def step_error(first, second, case):
    """The step check's dtau/dVT error in percent, the larger over the case's output edges."""
    return max(100 * vector_error(first[edge]["delay_g"], second[edge]["delay_g"]) for edge in case.output_edges)


def disable_cap(config, runner, ctx, case, point, estimator, store, checked):
    """The step cap of a disable case, halved from the context's cap until the step check at the point meets its
    limit, at most disable_halvings times.

    The disable runs time a current that falls to a tenth of its value, and at 0.6 V the step of the other arcs
    leaves that crossing too coarse for the step check. The runs at the cap found go into store and checked.
    """
    settings = config.sensitivity
    step_mv, check_mv = float(settings["step_mv"]), float(settings["check_step_mv"])
    pct, halvings = float(settings["refine_pct"]), int(settings["disable_halvings"])
    base = int(ctx.nominal["points_per_slew"])
    tries = []
    for halving in range(halvings + 1):
        cap = base * 2 ** halving
        capped = ctx.capped(cap)
        first, second = parallel(runner, [
            (run_point, runner, capped, case, point[0], point[1], estimator, mv, f"disable_step_{mv:g}_{cap}")
            for mv in (step_mv, check_mv)])
        tries.append({"points_per_slew": cap, "delay_g_pct": step_error(first, second, case)})
        if tries[-1]["delay_g_pct"] <= pct:
            break
    store[(case.name,) + tuple(point)] = first
    checked[(case.name,) + tuple(point)] = second
    return {"arc": case.arc["name"], "case": case.name, "points_per_slew": tries[-1]["points_per_slew"],
            "settled": tries[-1]["delay_g_pct"] <= pct, "limit_pct": pct, "step_mv": step_mv,
            "check_step_mv": check_mv, "tries": tries}


def write(config, runner, cell_name, corner_name, **extra):
    before = runner.counted(cell_name, corner_name)
    start = time.monotonic()
    data = sensitivities(config, runner, cell_name, corner_name)
    after = runner.counted(cell_name, corner_name)
    data["ngspice"] = {k: after[k] - before[k] for k in after}
    data.update(extra)
    save_record(config, "sens", corner_name, cell_name, {"wall_s": round(time.monotonic() - start, 1),
                                                          "commit": commit(config.root), "workers": runner.workers})
    return save_json(config, "sens", corner_name, cell_name, data)
