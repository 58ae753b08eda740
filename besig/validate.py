import numpy as np

from besig import BesigError, alpha, arcs as arcs_step, commit, kit, load_json, target, three_state
from besig.bench import Point, cases
from besig.characterise import Estimator, context, parallel, pilot, reference_point, run_points
from besig.direct import within
from besig.sensitivity import run_point

RANGE_LIMIT_PCT = 5.0
POINTS = ("reference", "largest")


def listed(config):
    """The validation list: each cell with its listed arc names, in the order of the configuration."""
    settings = config.validate
    entries = settings.get("arcs")
    if not isinstance(entries, list) or not entries:
        raise BesigError(f"{config.path}: validate.arcs must list at least one arc")
    cells = {}
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"cell", "arc"}:
            raise BesigError(f"{config.path}: validate.arcs entry {entry!r} needs exactly a cell and an arc")
        names = cells.setdefault(entry["cell"], [])
        if entry["arc"] in names:
            raise BesigError(f"{config.path}: validate.arcs lists {entry['cell']} {entry['arc']} twice")
        names.append(entry["arc"])
    return cells


def corners(config):
    found = config.validate.get("corners")
    if not isinstance(found, list) or not found:
        raise BesigError(f"{config.path}: validate.corners must list at least one corner")
    for corner in found:
        config.corner(corner)
    return list(found)


def listed_pairs(config):
    return [(cell, corner) for corner in corners(config) for cell in listed(config)]


def measured(runner, ctx, case, points, estimate, label, shifts=None, attempts=8):
    """Delay and slew at each point; the delay window doubles until every point measures.

    Only the delay guess grows, so the time step stays tied to the expected output slew.
    """
    scale, last = 1.0, None
    for _ in range(attempts):
        def widened(c, p):
            delay, slew = estimate(c, p)
            return delay * scale + (scale - 1) * slew, slew
        try:
            return run_points(runner, ctx, case, points, widened, label, shifts)
        except BesigError as err:
            last, scale = err, scale * 2
    raise BesigError(f"{ctx.cell['cell']} {case.name} at {ctx.corner.name} ({label}): no result after "
                     f"{attempts} windows: {last}")


def linearity_range(shifts, simulated, linear, limit_pct=RANGE_LIMIT_PCT):
    """For one sign, the widest ΔVT from zero over which the linear form stays within the limit.

    The error between two sweep points is interpolated linearly. A range below the smallest point is
    unresolved and a range past the largest point is open-ended; neither becomes a number.
    """
    shifts = np.abs(np.asarray(shifts, float))
    simulated = np.asarray(simulated, float)
    linear = np.asarray(linear, float)
    if not (len(shifts) == len(simulated) == len(linear)) or len(shifts) == 0:
        raise BesigError("a linearity sweep needs equal numbers of shifts, simulated and linear values")
    if np.any(np.diff(shifts) <= 0):
        raise BesigError("linearity sweep shifts must grow in size")
    if np.any(simulated == 0) or not np.all(np.isfinite(simulated)):
        raise BesigError("a simulated delay change of zero or a non-finite one cannot bound a relative error")
    error = 100 * np.abs(linear - simulated) / np.abs(simulated)
    if error[0] > limit_pct:
        return {"range": None, "state": "unresolved", "errors": error.tolist()}
    past = np.nonzero(error > limit_pct)[0]
    if len(past) == 0:
        return {"range": float(shifts[-1]), "state": "beyond the sweep", "errors": error.tolist()}
    k = int(past[0])
    fraction = (limit_pct - error[k - 1]) / (error[k] - error[k - 1])
    return {"range": float(shifts[k - 1] + fraction * (shifts[k] - shifts[k - 1])), "state": "read",
            "errors": error.tolist()}


def corner_range(ranges):
    """The smallest range read at a corner over every swept cell and sign; None if any is unresolved."""
    values = []
    for name, entry in ranges.items():
        if entry["range"] is None:
            return None, f"the {name} range is unresolved"
        values.append(entry["range"])
    if not values:
        raise BesigError("no linearity range to take the corner's range from")
    return min(values), None


def linear_sum(coefficients, shifts_v):
    """Equation (7) for one arc: the delay shift as the sum of dtau/dVT times each device's ΔVT."""
    coefficients = np.asarray(coefficients, float)
    shifts_v = np.asarray(shifts_v, float)
    if coefficients.shape != shifts_v.shape:
        raise BesigError(f"{len(coefficients)} coefficients for {len(shifts_v)} shifts")
    return float(coefficients @ shifts_v)


def patterns(count, size):
    """Fixed ΔVT vectors with every device at plus or minus size."""
    up = np.full(count, size)
    alternating = np.array([size if k % 2 == 0 else -size for k in range(count)])
    return {"all_up": up, "all_down": -up, "alternating": alternating, "alternating_mirror": -alternating}


class Cell:
    """One listed cell at one corner: its cases, the two points of each listed arc and the measured nominal."""

    def __init__(self, config, runner, name, corner_name, arc_names):
        self.name = name
        self.kit = kit.load(config, name)
        self.ctx = context(config, self.kit, corner_name)
        found = arcs_step.timing_arcs(self.kit)
        known = [a["name"] for a in found]
        for arc in arc_names:
            if arc not in known:
                raise BesigError(f"validate.arcs: {name} has no arc {arc}; its arcs are {', '.join(known)}")
        self.cases = [c for c in cases(self.kit, found) if c.arc["name"] in arc_names]
        self.cases.sort(key=lambda c: arc_names.index(c.arc["name"]))
        outputs = sorted({c.arc["pin"] for c in self.cases})
        grid = self.kit["grids"][outputs[0]]
        target_path, slew_target = target.load(config, corner_name)
        index_1 = target.extended(grid["index_1"], slew_target, str(target_path))
        self.points = {"reference": reference_point(self.kit, config), "largest": (index_1[-1], grid["index_2"][-1])}
        if self.kit["pins"][outputs[0]].get("three_state") is not None:
            off = three_state.off_capacitance(runner, self.ctx, outputs[0])
            self.ctx.load_offset = {"rise": off["rise_capacitance"], "fall": off["fall_capacitance"]}
        self.estimator = Estimator()
        loads = [grid["index_2"][0], grid["index_2"][-1]]
        parallel(runner, [(pilot, runner, self.ctx, c, index_1[0], loads, self.estimator) for c in self.cases])
        self.nominal = {}
        tasks = [(measured, runner, self.ctx, c, self.point_list(c), self.estimator, "nominal") for c in self.cases]
        for case, found in zip(self.cases, parallel(runner, tasks)):
            self.nominal[case.name] = found

    def point_list(self, case):
        return [Point(f"{e}_{name}", slew, load, e) for name, (slew, load) in self.points.items()
                for e in case.input_edges]

    def estimate(self, case, point):
        return self.nominal[case.name][f"{point.input_edge}_{self.place(point)}"]

    def place(self, point):
        return next(name for name, p in self.points.items() if p == (point.slew, point.load))

    @property
    def devices(self):
        return [t["name"] for t in self.kit["transistors"]]


def coefficients(config, runner, cell):
    """dtau/dVT and dslew/dVT of every listed case at both points, with the library's step."""
    step_mv = float(config.sensitivity["step_mv"])
    tasks, keys = [], []
    for case in cell.cases:
        for name, (slew, load) in cell.points.items():
            keys.append((case.name, name))
            tasks.append((run_point, runner, cell.ctx, case, slew, load, cell.estimate, step_mv, f"validate_{name}"))
    return dict(zip(keys, parallel(runner, tasks)))


def dominant_device(devices, coefficients):
    """The device with the largest dtau/dVT in size; the first of equal ones."""
    if len(devices) != len(coefficients) or not devices:
        raise BesigError(f"{len(coefficients)} coefficients for {len(devices)} devices")
    return devices[int(np.argmax(np.abs(np.asarray(coefficients, float))))]


def reference_sweep(config, runner, cell, store):
    """The dominant device of the cell's first listed arc at the reference point, swept in both signs."""
    case = cell.cases[0]
    edge = "fall" if "fall" in case.output_edges else case.output_edges[0]
    input_edge = next(e for e, o in case.edges.items() if o == edge)
    entry = store[(case.name, "reference")][edge]
    g = np.array(entry["delay_g"])
    dominant = dominant_device(cell.devices, g)
    tau = cell.nominal[case.name][f"{input_edge}_reference"][0]
    k = float(g[cell.devices.index(dominant)] / tau)
    point = Point(f"{input_edge}_reference", *cell.points["reference"], input_edge)
    shifts = np.array(config.linearity["shifts_mv"], float) * 1e-3
    if np.any(shifts <= 0) or np.any(np.diff(shifts) <= 0):
        raise BesigError("linearity.shifts_mv must be positive and grow")
    tasks = [(measured, runner, cell.ctx, case, [point], cell.estimate, f"sweep_{dominant}_{n}",
              {dominant: float(sign * s)}) for sign in (1, -1) for n, s in enumerate(shifts)]
    delays = [found[point.key][0] for found in parallel(runner, tasks)]
    kind = next(t["type"] for t in cell.kit["transistors"] if t["name"] == dominant)
    out = {"arc": case.arc["name"], "case": case.name, "edge": edge, "dominant": dominant, "type": kind,
           "k": k, "delay": tau, "sweeps": {}, "ranges": {}}
    for position, (sign, label) in enumerate(((1, "positive"), (-1, "negative"))):
        simulated = (np.array(delays[position * len(shifts):(position + 1) * len(shifts)]) - tau) / tau
        linear = k * sign * shifts
        out["sweeps"][label] = {"shifts_v": (sign * shifts).tolist(), "simulated": simulated.tolist(),
                                "linear": linear.tolist()}
        out["ranges"][label] = linearity_range(shifts, simulated, linear, float(config.linearity["limit_pct"]))
    return out


def linear_sums(config, runner, cell, store, size):
    """Equation (7) against one direct run a pattern, at both points of every listed case and edge."""
    settings = config.linearity
    tasks, keys = [], []
    vectors = patterns(len(cell.devices), size)
    for case in cell.cases:
        for pattern, vector in vectors.items():
            keys.append((case, pattern))
            tasks.append((measured, runner, cell.ctx, case, cell.point_list(case), cell.estimate,
                          f"sum_{pattern}", dict(zip(cell.devices, vector.tolist()))))
    rows = []
    for (case, pattern), found in zip(keys, parallel(runner, tasks)):
        for key, (delay, _) in found.items():
            input_edge, place = key.split("_", 1)
            edge = case.output_edge(input_edge)
            direct = delay - cell.nominal[case.name][key][0]
            g = store[(case.name, place)][edge]["delay_g"]
            row = within(linear_sum(g, vectors[pattern]), direct, float(settings["sum_limit_pct"]),
                         float(settings["sum_limit_ps"]))
            slew, load = cell.points[place]
            rows.append(row | {"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge,
                               "point": place, "slew": slew, "load": load, "pattern": pattern, "size_v": size,
                               "above_target": abs(direct) * 1e3 >= float(settings["sum_target_ps"])})
    return rows


def validate(config, runner, corner_name):
    """The alpha-power fit, each listed cell's linearity sweep and the linear sum at one corner."""
    fits = alpha.device_fits(config, runner, corner_name)
    vdd = config.corner(corner_name).vdd
    cells, stores, sweeps = {}, {}, {}
    for name, arc_names in listed(config).items():
        cell = Cell(config, runner, name, corner_name, arc_names)
        cells[name] = cell
        stores[name] = coefficients(config, runner, cell)
        sweep = reference_sweep(config, runner, cell, stores[name])
        fitted = fits[sweep["type"]]
        for entry in sweep["sweeps"].values():
            entry["equation_3"] = (alpha.equation_3(entry["shifts_v"], fitted["alpha"], fitted["vt"], vdd).tolist()
                                   if fitted["applicable"] else None)
        sweeps[name] = sweep
    ranges = {f"{name} {sign}": s["ranges"][sign] for name, s in sweeps.items() for sign in ("positive", "negative")}
    smallest, reason = corner_range(ranges)
    size = float(config.linearity["sum_fraction"]) * smallest if smallest is not None else None
    rows = []
    if size is not None:
        for name, cell in cells.items():
            rows += linear_sums(config, runner, cell, stores[name], size)
    return {"corner": corner_name, "vdd": vdd, "fits": fits, "range_v": smallest, "size_v": size, "reason": reason,
            "step_mv": float(config.sensitivity["step_mv"]),
            "cells": {name: {"transistors": [{k: t[k] for k in ("name", "type", "w", "l", "ng")}
                                             for t in cell.kit["transistors"]],
                             "points": {k: list(v) for k, v in cell.points.items()},
                             "sweep": sweeps[name], "arcs": coefficient_arcs(cell, stores[name])}
                      for name, cell in cells.items()},
            "rows": rows, "pass": reason is None and all(r["pass"] for r in rows)}


def coefficient_arcs(cell, store):
    """Coefficients in the sensitivity file's arc, state and edge layout, one entry a point."""
    out = []
    for case in cell.cases:
        edges = {edge: {place: store[(case.name, place)][edge] for place in cell.points}
                 for edge in case.output_edges}
        arc = next((a for a in out if a["name"] == case.arc["name"]), None)
        if arc is None:
            arc = {"name": case.arc["name"], "states": []}
            out.append(arc)
        arc["states"].append({"state": case.state, "edges": edges})
    return out


def path_of(config, corner_name):
    return config.build / "validate" / f"{corner_name}.json"


def load(config, corner_name):
    return load_json(path_of(config, corner_name), "validate")


def write(config, runner, corner_name, **extra):
    import json
    data = validate(config, runner, corner_name) | {"commit": commit(config.root)} | extra
    path = path_of(config, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def misses(result, cell, arc_names, where):
    """Listed arcs of a cell whose linear sum misses or could not run, each with its reasons."""
    if not isinstance(result.get("rows"), list):
        raise BesigError(f"{where}: no linear-sum rows")
    if result.get("reason"):
        return {arc: [f"linear sum not run at {result['corner']}: {result['reason']}"] for arc in arc_names}
    out = {}
    for arc in arc_names:
        rows = [r for r in result["rows"] if r["cell"] == cell and r["arc"] == arc]
        if not rows:
            raise BesigError(f"{where}: no linear-sum row for {cell} {arc}")
        for row in rows:
            if not row["pass"]:
                out.setdefault(arc, []).append(
                    f"linear sum: {row['case']} {row['edge']} at the {row['point']} point, {row['pattern']} at "
                    f"{row['size_v'] * 1e3:.2f} mV a device, gives {row['table'] * 1e3:.2f} ps against "
                    f"{row['simulated'] * 1e3:.2f} ps direct, {row['error_pct']:.2f}% ({row['governed_by']} governs)")
    return out


def still_written(config, corner_name, cell, arc_names):
    """Arcs among those named that the cell's side file in build/lib still holds."""
    from besig.direct import read_side_file
    path = config.build / "lib" / corner_name / f"{cell}.lib"
    if not path.is_file():
        return []
    _, timings = read_side_file(path, cell)
    found = {(t["pin"], t["related_pin"], t["timing_type"], t["when"]) for t in timings}
    arcs = {a["name"]: a for a in arcs_step.timing_arcs(kit.load(config, cell))}
    return [name for name in arc_names
            if (arcs[name]["pin"], arcs[name]["related_pin"], arcs[name]["timing_type"], arcs[name]["when"]) in found]
