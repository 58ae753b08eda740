import time
from concurrent.futures import as_completed

import numpy as np

from besig import BesigError, arcs as arcs_step, commit, kit, save_json, save_record, slew_target as target_file, spice, three_state
from besig.bench import DISABLE, END_FRACTION, Context, Point, bilinear, cases

EDGES = ("rise", "fall")
# points per ngspice session, fixed so that a build splits its work the same way on any machine
CHUNK = 16
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def context(config, cell, corner_name):
    header = kit.load_header(config)["header"]
    return Context(cell, config.corner(corner_name), header, str(config.kit_file("models")), config.nominal)


def run_key(case, point):
    """The name of the run that serves a point: a disable arc's runs are named by edge and slew alone."""
    return f"{point.input_edge}_{point.slew:.6g}" if case.kind == DISABLE else point.key


def point_runs(case, points):
    """The runs that serve the points: a disable arc runs once a slew, since its held output ignores the load."""
    if case.kind != DISABLE:
        return points
    first = {}
    for p in points:
        first.setdefault(run_key(case, p), p)
    return [Point(key, p.slew, p.load, p.input_edge) for key, p in first.items()]


def points_deck(ctx, case, points, estimate, label, shifts=None, options=None, full=False):
    """The deck of one case over its points, with its run name."""
    blocks = [spice.render(case.template("point"), **ctx.point_values(case, p, estimate(case, p), full))
              for p in point_runs(case, points)]
    title = f"{ctx.cell['cell']} {case.name} {ctx.corner.name} {label}"
    return f"{ctx.cell['cell']}.{ctx.corner.name}.{case.name}.{label}", ctx.deck(case, title, blocks, shifts, options)


def short_of(case, record, where):
    """Why a record's run ended before a crossing that its measurements need, or None when it reached them all. An
    empty value is a measure that found no crossing, and a disable run whose held current has not fallen under the
    end level stopped too soon, since the time above a level is counted only up to the end of the run."""
    if case.kind == DISABLE:
        check_driven(case, spice.float_of(record, "driven", where), where)
        final = spice.float_of(record, "final", where)
        if not final < END_FRACTION:
            return (f"the held current is still {100 * final:.3g}% of its driven value at the end of the run; it "
                    f"must fall under {100 * END_FRACTION:g}%")
        return None
    empty = [key for key in ("delay", "slew") if record.get(key) == ""]
    return f"no crossing for its {' and '.join(empty)}" if empty else None


def point_records(case, records, where):
    """Delay and slew in ns of each run in a session, or for a run that ended before a crossing the reason as text."""
    found = {}
    for record in records:
        key = record.get("point")
        if key in found:
            raise BesigError(f"{where}: point {key} reported twice")
        reason = short_of(case, record, f"{where}: point {key}")
        if reason is not None:
            found[key] = reason
            continue
        delay = spice.float_of(record, "delay", where) * 1e9
        slew = spice.float_of(record, "slew", where) * 1e9
        if slew <= 0:
            raise BesigError(f"{where}: point {key} has slew {slew} ns")
        found[key] = (delay, slew)
    return found


def session(runner, ctx, case, points, estimate, label, shifts, options, full):
    name, deck = points_deck(ctx, case, points, estimate, label, shifts, options, full)
    where = f"{ctx.cell['cell']} {case.name} at {ctx.corner.name} ({label})"
    found = point_records(case, runner.run(name, deck, len(point_runs(case, points)), partial=True, rerun=full),
                          where)
    missing = [p.key for p in point_runs(case, points) if p.key not in found]
    if missing:
        raise BesigError(f"{where}: no result for points {', '.join(missing)}")
    return found


def run_points(runner, ctx, case, points, estimate, label, shifts=None, options=None):
    """Delay and slew at each point for one case, in one ngspice session at the short stop. The points whose runs
    ended before a crossing run once more at the full stop in a second session, and a point that has no crossing
    even then is an error."""
    if not points:
        return {}
    found = session(runner, ctx, case, points, estimate, label, shifts, options, False)
    late = [p for p in points if isinstance(found[run_key(case, p)], str)]
    if late:
        found |= session(runner, ctx, case, late, estimate, f"{label}_full", shifts, options, True)
        for p in late:
            if isinstance(found[run_key(case, p)], str):
                stop = ctx.stops(case, p, estimate(case, p))[1]
                raise BesigError(f"{ctx.cell['cell']} {case.name} at {ctx.corner.name} ({label}): point {p.key} "
                                 f"reaches no crossing even at the full stop of {stop:.6g} ns: "
                                 f"{found[run_key(case, p)]}")
    return {p.key: found[run_key(case, p)] for p in points}


# a driven output pushes far more than this into a source half a supply away; leakage is nanoamperes
DRIVEN_MINIMUM_A = 1e-6


def check_driven(case, driven, where):
    """The held output's current before a disable edge: large enough, and into the source from a high output."""
    (edge,) = case.output_edges
    expected = 1 if edge == "fall" else -1
    if not driven * expected >= DRIVEN_MINIMUM_A:
        level = "1" if edge == "fall" else "0"
        raise BesigError(f"{where}: the held output carries {driven * 1e6:.4g} uA before the disable edge; an "
                         f"output driven to {level} carries at least {DRIVEN_MINIMUM_A * 1e6:g} uA "
                         f"{'into' if expected > 0 else 'out of'} the source")


def parallel(runner, tasks):
    pool = spice.pool(runner.workers)
    try:
        futures = [pool.submit(*task) for task in tasks]
        return [f.result() for f in futures]
    finally:
        # a failed or stopped task drops the tasks not yet started
        pool.shutdown(wait=True, cancel_futures=True)


class Progress:
    """A round's start line, then one line at each tenth of its points done, whatever order they finish in."""

    def __init__(self, heading, total, unit):
        self.heading = heading
        self.total = total
        self.unit = unit
        self.done = 0
        self.tenths = 0
        self.line(f"{total} {unit}")

    def line(self, text):
        # newline in the same write, so that two steps printing at once never split a line
        print(f"{self.heading}: {text}\n", end="", flush=True)

    def add(self, count):
        self.done += count
        tenths = 10 * self.done // self.total
        if tenths > self.tenths:
            self.tenths = tenths
            self.line(f"{self.done} of {self.total} {self.unit} done")


def parallel_with_progress(runner, tasks, heading, unit, sizes=None):
    """parallel() with a Progress of the tasks' sizes, counted in the caller's thread as each task finishes."""
    sizes = [1] * len(tasks) if sizes is None else sizes
    progress = Progress(heading, sum(sizes), unit)
    pool = spice.pool(runner.workers)
    try:
        futures = {pool.submit(*task): size for task, size in zip(tasks, sizes)}
        for future in as_completed(futures):
            if future.exception() is None:
                progress.add(futures[future])
            elif isinstance(future.exception(), spice.Stopped):
                raise future.exception()
        return [f.result() for f in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


class Estimator:
    """Delay and output slew guesses that set each point's stop time and time step."""

    def __init__(self):
        self.pilot = {}
        self.tables = {}

    def __call__(self, case, point):
        table = self.tables.get((case.name, point.input_edge))
        if table is not None:
            index_1, index_2, delay, slew = table
            return (float(bilinear(point.slew, point.load, index_1, index_2, delay)),
                    max(float(bilinear(point.slew, point.load, index_1, index_2, slew)), 1e-3))
        loads, delays, slews = self.pilot[(case.name, point.input_edge)]
        d = float(np.interp(point.load, loads, delays, left=None, right=None))
        if point.load > loads[-1]:
            d = delays[-1] + (point.load - loads[-1]) * (delays[-1] - delays[0]) / (loads[-1] - loads[0])
        s = float(np.interp(point.load, loads, slews))
        if point.load > loads[-1]:
            s = slews[-1] + (point.load - loads[-1]) * (slews[-1] - slews[0]) / (loads[-1] - loads[0])
        return d + 0.3 * point.slew, max(s, 0.05 * point.slew)


def pilot(runner, ctx, case, slew, loads, estimator, attempts=8):
    """Fast-input delay and slew at the smallest and largest load; the window doubles until both measure."""
    window = 1.0
    last = None
    for _ in range(attempts):
        points = [Point(f"{e}{k}", slew, c, e) for e in case.input_edges for k, c in enumerate(loads)]
        try:
            found = run_points(runner, ctx, case, points, lambda c, p: (0.0, window / 4), "pilot")
        except BesigError as err:
            last = err
            window *= 2
            continue
        for e in case.input_edges:
            estimator.pilot[(case.name, e)] = (list(loads), [found[f"{e}{k}"][0] for k in range(2)],
                                               [found[f"{e}{k}"][1] for k in range(2)])
        return
    raise BesigError(f"{ctx.cell['cell']} {case.name}: pilot run failed after {attempts} windows: {last}")


def point_key(edge, slew, load):
    return f"{edge}_{slew:.6g}_{load:.6g}"


def simulate_grid(runner, ctx, all_cases, points_of, estimator, results, label, stage):
    tasks, owners, sizes = [], [], []
    for case in all_cases:
        wanted = [p for p in points_of(case) if p.key not in results[case.name]]
        for start in range(0, len(wanted), CHUNK):
            chunk = wanted[start:start + CHUNK]
            tasks.append((run_points, runner, ctx, case, chunk, estimator, f"{label}_{start // CHUNK}"))
            owners.append(case)
            sizes.append(len(chunk))
    heading = f"nominal: {ctx.cell['cell']} at {ctx.corner.name} {stage}"
    for case, found in zip(owners, parallel_with_progress(runner, tasks, heading, "points", sizes)):
        results[case.name].update(found)


def grid_points(case, index_1, index_2):
    return [Point(point_key(e, s, c), s, c, e) for e in case.input_edges for s in index_1 for c in index_2]


def case_tables(case, results, index_1, index_2):
    """Per output edge: delay and slew arrays of one case on the grid."""
    tables = {}
    for e in case.input_edges:
        out = case.output_edge(e)
        delay = np.array([[results[case.name][point_key(e, s, c)][0] for c in index_2] for s in index_1])
        slew = np.array([[results[case.name][point_key(e, s, c)][1] for c in index_2] for s in index_1])
        tables[out] = (delay, slew, e)
    return tables


def merged(arc, arc_cases, results, index_1, index_2):
    """The arc's tables: the slowest side state point by point."""
    out = {}
    for edge in EDGES:
        delay_name, slew_name = TABLES[edge]
        per_case = [case_tables(c, results, index_1, index_2)[edge] for c in arc_cases if edge in c.output_edges]
        if not per_case:
            raise BesigError(f"arc {arc['name']} has no state with a {edge} output")
        out[delay_name] = np.max([t[0] for t in per_case], axis=0)
        out[slew_name] = np.max([t[1] for t in per_case], axis=0)
    return out


def centre_misses(arc, arc_cases, results, index_1, index_2, pct, ps):
    """Cells whose simulated centre misses bilinear interpolation by more than pct or ps."""
    tables = merged(arc, arc_cases, results, index_1, index_2)
    misses = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            s = 0.5 * (index_1[i] + index_1[i + 1])
            c = 0.5 * (index_2[j] + index_2[j + 1])
            for edge in EDGES:
                runs = [results[k.name][point_key(e, s, c)] for k in arc_cases for e, o in k.edges.items()
                        if o == edge]
                sim_delay = max(r[0] for r in runs)
                sim_slew = max(r[1] for r in runs)
                for name, sim in ((TABLES[edge][0], sim_delay), (TABLES[edge][1], sim_slew)):
                    got = bilinear(s, c, index_1, index_2, tables[name])
                    error = abs(got - sim)
                    if error > max(pct / 100 * abs(sim), ps * 1e-3):
                        misses.append({"arc": arc["name"], "table": name, "i": i, "j": j, "slew": s, "load": c,
                                       "simulated": sim, "interpolated": float(got),
                                       "error_pct": 100 * error / abs(sim), "error_ps": 1e3 * error})
    return misses


def curvature_error(x, f, i):
    """Midpoint error of linear interpolation on interval i, from the second differences beside it."""
    worst = 0.0
    for k in (i, i + 1):
        if 1 <= k <= len(x) - 2:
            second = 2 * ((f[k + 1] - f[k]) / (x[k + 1] - x[k]) - (f[k] - f[k - 1]) / (x[k] - x[k - 1])) / (
                x[k + 1] - x[k - 1])
            worst = max(worst, abs(second) * (x[i + 1] - x[i]) ** 2 / 8)
    return worst


def refine(runner, ctx, arcs, all_cases, index_1, index_2, estimator, results):
    pct = float(ctx.nominal["refine_pct"])
    ps = float(ctx.nominal["refine_ps"])
    rounds = int(ctx.nominal["refine_rounds"])
    history = []
    for round_number in range(rounds + 1):
        for case in all_cases:
            tables = case_tables(case, results, index_1, index_2)
            for out, (delay, slew, e) in tables.items():
                estimator.tables[(case.name, e)] = (index_1, index_2, delay, slew)
        middles = [(0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1]))
                   for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
        simulate_grid(runner, ctx, all_cases,
                      lambda case: [Point(point_key(e, s, c), s, c, e) for e in case.input_edges for s, c in middles],
                      estimator, results, f"centres{round_number}", f"round {round_number} centres")
        misses = []
        for arc in arcs:
            arc_cases = [c for c in all_cases if c.arc is arc]
            misses += centre_misses(arc, arc_cases, results, index_1, index_2, pct, ps)
        worst = max(misses, key=lambda m: m["error_pct"], default=None)
        history.append({"round": round_number, "points": [len(index_1), len(index_2)], "misses": len(misses),
                        "worst": worst})
        if not misses or round_number == rounds:
            return index_1, index_2, {"pass": not misses, "limit_pct": pct, "limit_ps": ps, "rounds": history,
                                      "misses": misses}
        split_1, split_2 = set(), set()
        for arc in arcs:
            arc_cases = [c for c in all_cases if c.arc is arc]
            tables = merged(arc, arc_cases, results, index_1, index_2)
            for m in (m for m in misses if m["arc"] == arc["name"]):
                table = tables[m["table"]]
                along_1 = max(curvature_error(index_1, table[:, j], m["i"]) for j in (m["j"], m["j"] + 1))
                along_2 = max(curvature_error(index_2, table[i, :], m["j"]) for i in (m["i"], m["i"] + 1))
                if along_1 >= 0.5 * along_2:
                    split_1.add(m["i"])
                if along_2 >= 0.5 * along_1:
                    split_2.add(m["j"])
        new_1 = sorted(set(index_1) | {0.5 * (index_1[i] + index_1[i + 1]) for i in split_1})
        new_2 = sorted(set(index_2) | {0.5 * (index_2[j] + index_2[j + 1]) for j in split_2})
        index_1 = [float(f"{x:.6g}") for x in new_1]
        index_2 = [float(f"{x:.6g}") for x in new_2]
        simulate_grid(runner, ctx, all_cases, lambda c: grid_points(c, index_1, index_2), estimator, results,
                      f"grid{round_number + 1}", f"round {round_number + 1} grid")


def pin_capacitance(runner, ctx, arcs, estimator, index_1, index_2):
    """Charge drawn from a ramp over the swing, rise and fall averaged, at the reference point."""
    ref = ctx.reference
    out = {}
    for pin in ctx.inputs:
        related = [a for a in arcs if a["related_pin"] == pin]
        if not related:
            raise BesigError(f"{ctx.cell['cell']}: input {pin} drives no arc")
        arc = next((a for a in related if a["timing_type"] == "combinational"), related[0])
        case = next(c for c in cases(ctx.cell, [arc]))
        slew, load = ref
        ramp = ctx.ramp(slew, "rise")
        guess = max(estimator(case, Point("", slew, load, e))[0] + 4 * estimator(case, Point("", slew, load, e))[1]
                    for e in case.input_edges)
        half = ramp + max(3 * guess, 0.2)
        start = float(ctx.nominal["start_ns"])
        stimulus = case.stimulus().replace("<<level_0>>", "0").replace("<<level_1>>", spice.number(ctx.corner.vdd))
        stimulus = stimulus.replace("pulse(0 0 0 1e-12 1e-12 1 2)",
                                    f"pulse(0 {spice.number(ctx.corner.vdd)} {spice.number(start * 1e-9)} "
                                    f"{spice.number(ramp * 1e-9)} {spice.number(ramp * 1e-9)} "
                                    f"{spice.number(half * 1e-9)} {spice.number(10 * half * 1e-9)})")
        deck = spice.render(
            "capacitance.sp", title=f"{ctx.cell['cell']} pin {pin} {ctx.corner.name}", models=ctx.models,
            section=ctx.corner.section, temp=spice.number(ctx.corner.temp), vdd=spice.number(ctx.corner.vdd),
            stimulus=stimulus, dut=spice.dut_netlist(ctx.cell), output=arc["pin"].lower(),
            load=spice.number((load - min(ctx.load_offset.values())) * 1e-12),
            step=spice.number(max(ramp / 50, 1e-4) * 1e-9),
            stop=spice.number((start + 2 * half + ramp) * 1e-9), pin=pin,
            rise_from=0, rise_to=spice.number((start + half) * 1e-9),
            fall_from=spice.number((start + half) * 1e-9), fall_to=spice.number((start + 2 * half + ramp) * 1e-9))
        records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.cap_{pin}", deck, 1)
        where = f"{ctx.cell['cell']} pin {pin} capacitance at {ctx.corner.name}"
        rise = abs(spice.float_of(records[0], "qrise", where)) / ctx.corner.vdd * 1e12
        fall = abs(spice.float_of(records[0], "qfall", where)) / ctx.corner.vdd * 1e12
        out[pin] = {"direction": "input", "capacitance": 0.5 * (rise + fall),
                    "rise_capacitance": rise, "fall_capacitance": fall}
    return out


def reference_point(cell, config):
    i, j = config.sensitivity["reference"]
    out = next(p for p, e in cell["pins"].items() if e["direction"] == "output")
    grid = cell["grids"][out]
    return grid["index_1"][i], grid["index_2"][j]


def characterise(config, runner, cell_name, corner_name):
    cell = kit.load(config, cell_name)
    ctx = context(config, cell, corner_name)
    ctx.reference = reference_point(cell, config)
    arcs = arcs_step.timing_arcs(cell)
    outputs = sorted({a["pin"] for a in arcs})
    if len(outputs) != 1:
        raise BesigError(f"{cell_name}: only one output is supported, found {outputs}")
    grid = cell["grids"][outputs[0]]
    target_path, slew_target = target_file.load(config, corner_name)
    index_1 = target_file.extended(grid["index_1"], slew_target, str(target_path))
    index_2 = list(grid["index_2"])
    all_cases = cases(cell, arcs)
    off_state = {}
    if cell["pins"][outputs[0]].get("three_state") is not None:
        off_state = three_state.off_capacitance(runner, ctx, outputs[0])
        ctx.load_offset = {"rise": off_state["rise_capacitance"], "fall": off_state["fall_capacitance"]}
    estimator = Estimator()
    parallel(runner, [(pilot, runner, ctx, c, index_1[0], [index_2[0], index_2[-1]], estimator) for c in all_cases])
    results = {c.name: {} for c in all_cases}
    simulate_grid(runner, ctx, all_cases, lambda c: grid_points(c, index_1, index_2), estimator, results, "grid0",
                  "round 0 grid")
    index_1, index_2, refinement = refine(runner, ctx, arcs, all_cases, index_1, index_2, estimator, results)
    pins = pin_capacitance(runner, ctx, arcs, estimator, index_1, index_2)
    checks = {}
    if off_state:
        for case in all_cases:
            for out_edge, (delay, slew, e) in case_tables(case, results, index_1, index_2).items():
                estimator.tables[(case.name, e)] = (index_1, index_2, delay, slew)
        checks["capacitance"] = three_state.capacitance_check(runner, ctx, outputs[0], off_state)
    for name, entry in cell["pins"].items():
        if entry["direction"] == "output":
            pins[name] = {"direction": "output", "function": entry["function"],
                          "max_capacitance": entry["max_capacitance"]}
            if entry.get("three_state") is not None:
                pins[name] |= {"three_state": entry["three_state"]} | off_state
    arc_out = []
    for arc in arcs:
        arc_cases = [c for c in all_cases if c.arc is arc]
        tables = merged(arc, arc_cases, results, index_1, index_2)
        arc_out.append({k: arc[k] for k in ("name", "pin", "related_pin", "timing_type", "timing_sense", "when",
                                             "states")}
                       | {"tables": {k: v.tolist() for k, v in tables.items()}})
    return {
        "cell": cell_name, "corner": corner_name, "vdd": ctx.corner.vdd, "temp": ctx.corner.temp,
        "area": cell["area"], "index_1": index_1, "index_2": index_2,
        "reference": list(ctx.reference), "max_transition": index_1[-1],
        "slew_target": {"target": slew_target["target"], "extension": slew_target["extension"]},
        "pins": pins, "arcs": arc_out, "refinement": refinement, "three_state_checks": checks,
    }


def write(config, runner, cell_name, corner_name, **extra):
    before = runner.counted(cell_name, corner_name)
    start = time.monotonic()
    data = characterise(config, runner, cell_name, corner_name)
    after = runner.counted(cell_name, corner_name)
    data["ngspice"] = {k: after[k] - before[k] for k in after}
    data.update(extra)
    save_record(config, "char", corner_name, cell_name, {"wall_s": round(time.monotonic() - start, 1),
                                                          "commit": commit(config.root), "workers": runner.workers})
    return save_json(config, "char", corner_name, cell_name, data)
