import json
import math
import threading
from statistics import NormalDist

import numpy as np

from besig import (BesigError, alpha, arcs as arcs_step, commit, kit, load_json, pending_rows,
                   slew_target as target_file, three_state, write_text)
from besig.bench import DISABLE, Point, cases
from besig.characterise import Estimator, context, parallel, pilot, reference_point, run_points
from besig.direct import within
from besig.rtn import Distribution
from besig.sensitivity import disable_cap, run_point
from besig.sigma import tail

RANGE_LIMIT_PCT = 5.0
POINTS = ("reference", "largest")


def listed(config, corner=None, library=False):
    """The validation list at a corner, or over every corner: each cell with its listed arc names, in the order of
    the configuration. The library's list is validate.library_arcs, CI's validate.arcs."""
    key = "library_arcs" if library else "arcs"
    entries = config.validate.get(key)
    if not isinstance(entries, list) or not entries:
        raise BesigError(f"{config.path}: validate.{key} must list at least one arc")
    cells = {}
    for entry in entries:
        if not isinstance(entry, dict) or not {"cell", "arc"} <= set(entry) <= {"cell", "arc", "corners"}:
            raise BesigError(f"{config.path}: validate.{key} entry {entry!r} needs a cell and an arc")
        if corner is not None and corner not in entry.get("corners", [corner]):
            continue
        names = cells.setdefault(entry["cell"], [])
        if entry["arc"] in names:
            if corner is None:
                continue
            raise BesigError(f"{config.path}: validate.{key} lists {entry['cell']} {entry['arc']} twice")
        names.append(entry["arc"])
    return cells


SETTINGS = {"samples": int, "seed": int, "cell_multiples": list, "draw_largest": int, "draw_share": float,
            "sigma_target_ps": float, "step_halvings": int, "step_rounds": int}


def settings_of(config):
    """The draw and range settings of [validate], each present and of its kind."""
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    out = {}
    for key, kind in SETTINGS.items():
        value = config.validate.get(key)
        if kind is list:
            good = isinstance(value, list) and bool(value) and all(number(v) for v in value)
        else:
            good = number(value) and (kind is float or value == int(value))
        if not good:
            wanted = "a list of numbers" if kind is list else "a whole number" if kind is int else "a number"
            raise BesigError(f"{config.path}: validate.{key} must be {wanted}, not {value!r}")
        out[key] = [float(v) for v in value] if kind is list else kind(value)
    if out["samples"] < 2:
        raise BesigError(f"{config.path}: validate.samples must be at least 2")
    for key in ("step_halvings", "step_rounds"):
        if out[key] < 1:
            raise BesigError(f"{config.path}: validate.{key} must be at least 1")
    return out


def corners(config):
    found = config.validate.get("corners")
    if not isinstance(found, list) or not found:
        raise BesigError(f"{config.path}: validate.corners must list at least one corner")
    for corner in found:
        config.corner(corner)
    return list(found)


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


def over_bound(linear, direct, pct, ps):
    """The linear sum's error as a share of its allowance: pct of the direct shift or ps, whichever is larger."""
    row = within(linear, direct, pct, ps)
    return row["error_ps"] / row["allowed_ps"]


def cell_range(multiples, linear, direct, pct, ps):
    """The multiple of every device's median at which the linear sum leaves its bound, along one ray.

    The error over its allowance is interpolated linearly between sweep points. A sweep may stop early: at the
    first point past the bound, or at a run that gave no delay (None), which ends the range at the point before.
    """
    multiples = np.asarray(multiples, float)
    if not (len(multiples) == len(linear) == len(direct)) or len(multiples) == 0:
        raise BesigError("a cell-range sweep needs equal numbers of multiples, linear and direct shifts")
    if multiples[0] <= 0 or np.any(np.diff(multiples) <= 0):
        raise BesigError("cell-range multiples must be positive and grow")
    over = []
    for k, (m, estimate, shift) in enumerate(zip(multiples, linear, direct)):
        if shift is None:
            if k == 0:
                return {"range": None, "state": "unresolved", "over": over,
                        "reason": f"no delay at {m:g} times the median"}
            return {"range": float(multiples[k - 1]), "state": "no result past", "over": over,
                    "reason": f"no delay at {m:g} times the median"}
        over.append(over_bound(estimate, shift, pct, ps))
        if over[-1] > 1:
            if k == 0:
                return {"range": None, "state": "unresolved", "over": over,
                        "reason": f"past the bound at {m:g} times the median, the smallest multiple"}
            fraction = (1 - over[k - 1]) / (over[k] - over[k - 1])
            return {"range": float(multiples[k - 1] + fraction * (m - multiples[k - 1])), "state": "read",
                    "over": over, "reason": None}
    return {"range": float(multiples[-1]), "state": "beyond the sweep", "over": over, "reason": None}


def validation_scale(cell_range, largest_draw):
    """The largest power of two, never below 1, that keeps the largest draw inside one arc's cell range.

    The range and the draw are multiples of each device's median; a range of None is unresolved and runs at 1.
    """
    if not isinstance(largest_draw, (int, float)) or not math.isfinite(largest_draw) or largest_draw <= 0:
        raise BesigError(f"largest draw {largest_draw!r} is not a positive number")
    if cell_range is None:
        return 1, "the cell range is unresolved"
    if largest_draw > cell_range:
        return 1, (f"the largest draw, {largest_draw:.2f} times the median, lies past the cell range of "
                   f"{cell_range:.2f} times at the stated distribution")
    scale = 1
    while 2 * scale * largest_draw <= cell_range:
        scale *= 2
    return scale, None


def arc_scales(per_arc, largest_draw):
    """Each arc's validation scale from its own cell range, with the reason where it runs at 1."""
    out = {}
    for arc, found in per_arc.items():
        scale, floor = validation_scale(found["range"], largest_draw)
        out[arc] = {"scale": scale, "floor": floor}
    return out


def percentile_multiple(config):
    """The stated distribution's upper tail quantile as a multiple of the median, 14.97 at s = 0.902."""
    return math.exp(float(config.distribution["s"]) * NormalDist().inv_cdf(float(config.distribution["tail_quantile"])))


def dominant_share(g, variances):
    """Index of the device with the largest share g_i^2 Var[dVT_i] of the variance; the first of equal ones."""
    g, variances = np.asarray(g, float), np.asarray(variances, float)
    if g.ndim != 1 or g.shape != variances.shape or not len(g):
        raise BesigError(f"{g.size} coefficients and {variances.size} variances do not pair up")
    share = g ** 2 * variances
    if not np.all(np.isfinite(share)):
        raise BesigError("a coefficient or variance is not a finite number")
    return int(np.argmax(share))


def chosen_draws(linear, largest, share):
    """Indices of the draws with the largest linear shifts in size, then a fixed share of the others, evenly
    spread over the rest in draw order; equal shifts go in draw order."""
    linear = np.asarray(linear, float)
    if largest < 0 or not 0 <= share <= 1 or largest > len(linear):
        raise BesigError(f"draw selection of {largest} largest and a share of {share} among {len(linear)} draws")
    order = sorted(range(len(linear)), key=lambda k: (-abs(linear[k]), k))
    top = sorted(order[:largest])
    rest = sorted(order[largest:])
    count = round(share * len(rest))
    spread = [rest[int(k * len(rest) / count)] for k in range(count)] if count else []
    return [(k, "largest") for k in top] + [(k, "share") for k in spread]


class Cell:
    """One listed cell at one corner: its cases, the two points of each listed arc and the measured nominal."""

    def __init__(self, config, runner, name, corner_name, arc_names):
        self.name = name
        self.runner = runner
        self.kit = kit.load(config, name)
        self.ctx = context(config, self.kit, corner_name)
        self.base = int(config.nominal["points_per_slew"])
        self.coefficient_cap = config.coefficient_cap(corner_name)
        self.lock = threading.Lock()
        self.contexts, self.nominals, self.gates = {}, {}, {}
        found = arcs_step.timing_arcs(self.kit)
        known = [a["name"] for a in found]
        for arc in arc_names:
            if arc not in known:
                raise BesigError(f"validate.arcs: {name} has no arc {arc}; its arcs are {', '.join(known)}")
        self.cases = [c for c in cases(self.kit, found) if c.arc["name"] in arc_names]
        self.cases.sort(key=lambda c: arc_names.index(c.arc["name"]))
        outputs = sorted({c.arc["pin"] for c in self.cases})
        grid = self.kit["grids"][outputs[0]]
        target_path, slew_target = target_file.load(config, corner_name)
        index_1 = target_file.extended(grid["index_1"], slew_target, str(target_path))
        self.points = {"reference": reference_point(self.kit, config), "largest": (index_1[-1], grid["index_2"][-1])}
        self.ctx.reference = self.points["reference"]
        if self.kit["pins"][outputs[0]].get("three_state") is not None:
            off = three_state.off_capacitance(runner, self.ctx, outputs[0])
            self.ctx.load_offset = {"rise": off["rise_capacitance"], "fall": off["fall_capacitance"]}
        self.estimator = Estimator()
        loads = [grid["index_2"][0], grid["index_2"][-1]]
        parallel(runner, [(pilot, runner, self.ctx, c, index_1[0], loads, self.estimator) for c in self.cases])
        tasks = [(measured, runner, self.ctx, c, self.point_list(c), self.estimator, "guess") for c in self.cases]
        self.guess = {case.name: found for case, found in zip(self.cases, parallel(runner, tasks))}
        # measure the nominal again on the guess, since every shifted run takes its time step and stop from the
        # guess and a slew of 20 ns moves by several ps with them
        tasks = [(measured, runner, self.ctx, c, self.point_list(c), self.estimate, "nominal") for c in self.cases]
        self.nominal = {case.name: found for case, found in zip(self.cases, parallel(runner, tasks))}

    def point_list(self, case):
        return [Point(f"{e}_{name}", slew, load, e) for name, (slew, load) in self.points.items()
                for e in case.input_edges]

    def context_at(self, points_per_slew):
        """The context with the time step capped at the expected output slew over points_per_slew."""
        if points_per_slew == self.base:
            return self.ctx
        with self.lock:
            if points_per_slew not in self.contexts:
                self.contexts[points_per_slew] = self.ctx.capped(points_per_slew)
            return self.contexts[points_per_slew]

    def nominal_at(self, case, points_per_slew, runner=None):
        """The case's nominal at both points with the time step at a cap, measured once a cap."""
        if points_per_slew == self.base:
            return self.nominal[case.name]
        key = (case.name, points_per_slew)
        with self.lock:
            gate = self.gates.setdefault(key, threading.Lock())
        with gate:
            if key not in self.nominals:
                self.nominals[key] = measured(runner or self.runner, self.context_at(points_per_slew), case,
                                              self.point_list(case), self.estimate, f"nominal_{points_per_slew}")
            return self.nominals[key]

    def estimate(self, case, point):
        return self.guess[case.name][f"{point.input_edge}_{self.place(point)}"]

    def place(self, point):
        return next(name for name, p in self.points.items() if p == (point.slew, point.load))

    @property
    def devices(self):
        return [t["name"] for t in self.kit["transistors"]]

    def medians(self, config):
        """The stated distribution's median shift of each device in volts, scaled to its gate area."""
        dist = Distribution(config.distribution)
        return np.array([dist.unit * math.exp(dist.log_median(t["w"], t["l"])) for t in self.kit["transistors"]])

    def normal(self, config):
        """The fixed-seed standard normal draws, one row a sample and one column a device."""
        settings = settings_of(config)
        rng = np.random.default_rng(settings["seed"])
        return rng.standard_normal((settings["samples"], len(self.devices)))


def coefficients(config, runner, cell):
    """dtau/dVT and dslew/dVT of every listed case at both points, with the library's step and step cap."""
    step_mv = float(config.sensitivity["step_mv"])
    ctx = cell.context_at(cell.coefficient_cap)
    # a disable case takes its cap as the sensitivity step finds it, at the reference point
    caps = {case.name: disable_cap(config, runner, ctx, case, cell.points["reference"], cell.estimate, {}, {})
            for case in cell.cases if case.kind == DISABLE}
    tasks, keys = [], []
    for case in cell.cases:
        capped = cell.context_at(caps[case.name]["points_per_slew"]) if case.name in caps else ctx
        for name, (slew, load) in cell.points.items():
            keys.append((case.name, name))
            tasks.append((run_point, runner, capped, case, slew, load, cell.estimate, step_mv, f"validate_{name}"))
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


def gate_bound(config):
    """The linear sum's bound: a share of the direct shift in percent and a floor in ps."""
    return float(config.linearity["sum_limit_pct"]), float(config.linearity["sum_limit_ps"])


def keys_of(cell):
    """Each listed case at each point and input edge, the unit of a cell-range sweep and of a draw row."""
    return [(case, place, input_edge) for case in cell.cases for place in cell.points for input_edge in case.input_edges]


def attempt(*task):
    """measured() that gives None where no window gives a delay, so a sweep can end on it."""
    try:
        return measured(*task)
    except BesigError:
        return None


TABLE_KINDS = ("delay", "slew")


def cell_ranges(config, runner, cell, store, medians, arc=None, cap=None):
    """Every device at the same multiple of its own median, multiple by multiple, until each sweep leaves its
    bound; one sweep a listed case, point and input edge, read on the delay and on the output slew, since the
    Monte Carlo holds the sigma of both. With an arc, only its sweeps, with the time step at its cap."""
    pct, ps = gate_bound(config)
    multiples = settings_of(config)["cell_multiples"]
    cap = cap or cell.base
    keys = [k for k in keys_of(cell) if arc is None or k[0].arc["name"] == arc]
    ctx = cell.context_at(cap)
    sweeps = [{kind: {"multiples": [], "linear": [], "direct": []} for kind in TABLE_KINDS} for _ in keys]
    open_keys = list(range(len(keys)))
    for m in multiples:
        vector = m * medians
        shifts = dict(zip(cell.devices, vector.tolist()))
        tasks = []
        for k in open_keys:
            case, place, input_edge = keys[k]
            point = Point(f"{input_edge}_{place}", *cell.points[place], input_edge)
            tasks.append((attempt, runner, ctx, case, [point], cell.estimate, f"cell_{m:g}", shifts))
        still = []
        for k, found in zip(open_keys, parallel(runner, tasks)):
            case, place, input_edge = keys[k]
            edge = case.output_edge(input_edge)
            key = f"{input_edge}_{place}"
            nominal = cell.nominal_at(case, cap, runner)
            inside = True
            for position, kind in enumerate(TABLE_KINDS):
                entry = sweeps[k][kind]
                entry["multiples"].append(m)
                entry["linear"].append(linear_sum(store[(case.name, place)][edge][f"{kind}_g"], vector))
                if found is None:
                    entry["direct"].append(None)
                    inside = False
                    continue
                entry["direct"].append(found[key][position] - nominal[key][position])
                inside = inside and over_bound(entry["linear"][-1], entry["direct"][-1], pct, ps) <= 1
            if inside:
                still.append(k)
        open_keys = still
        if not open_keys:
            break
    rows = []
    largest = float(np.max(medians))
    for (case, place, input_edge), entries in zip(keys, sweeps):
        for kind, entry in entries.items():
            found = cell_range(entry["multiples"], entry["linear"], entry["direct"], pct, ps)
            slew, load = cell.points[place]
            rows.append(entry | found | {
                "arc": case.arc["name"], "case": case.name, "edge": case.output_edge(input_edge), "point": place,
                "kind": kind, "slew": slew, "load": load, "points_per_slew": cap,
                "largest_shift_v": None if found["range"] is None else found["range"] * largest})
    return rows


def arc_ranges(config, cell, rows, medians):
    """Each listed arc's cell range, the least over its points, edges and tables, beside the stated percentile."""
    quantile = float(config.distribution["tail_quantile"])
    percentile = math.exp(float(config.distribution["s"]) * NormalDist().inv_cdf(quantile))
    largest = float(np.max(medians))
    out = {}
    for arc in dict.fromkeys(r["arc"] for r in rows):
        mine = [r for r in rows if r["arc"] == arc]
        unresolved = [r for r in mine if r["range"] is None]
        if unresolved:
            first = unresolved[0]
            out[arc] = {"range": None, "state": "unresolved", "reason": f"{first['case']} {first['edge']} "
                        f"{first.get('kind', 'delay')} at the {first['point']} point: {first['reason']}",
                        "largest_shift_v": None}
        else:
            least = min(mine, key=lambda r: r["range"])
            out[arc] = {"range": least["range"], "state": least["state"], "reason": None,
                        "at": f"{least['case']} {least['edge']} {least.get('kind', 'delay')} at the {least['point']} point",
                        "largest_shift_v": least["range"] * largest}
        out[arc] |= {"percentile": percentile, "percentile_v": percentile * largest, "quantile": quantile,
                     "inside": out[arc]["range"] is not None and percentile <= out[arc]["range"]}
    return out


def scaled_sigmas(config, cell, store, scales):
    """Sigma and mean shift of the linear sum at each arc's validation scale, each listed case, point and edge."""
    dist = Distribution(config.distribution)
    moments = np.array([dist.moments(t["w"], t["l"]) for t in cell.kit["transistors"]])
    target_ps = settings_of(config)["sigma_target_ps"]
    rows = []
    for case, place, input_edge in keys_of(cell):
        edge = case.output_edge(input_edge)
        scale = scales[case.arc["name"]]["scale"]
        g = np.asarray(store[(case.name, place)][edge]["delay_g"], float)
        sigma = scale * math.sqrt(float((g ** 2) @ moments[:, 1]))
        rows.append({"arc": case.arc["name"], "case": case.name, "edge": edge, "point": place, "scale": scale,
                     "sigma_ps": 1e3 * sigma, "mean_shift_ps": 1e3 * scale * float(g @ moments[:, 0]),
                     "floor": place == "largest" and 1e3 * sigma < target_ps})
    return rows


def gated(row, linear, direct, pct, ps):
    """Delay and slew rows of one direct run against the linear sums, or a missing run as a miss of both."""
    out = []
    for position, kind in enumerate(TABLE_KINDS):
        if direct is None:
            out.append(row | {"kind": kind, "table": linear[position], "simulated": None, "error_ps": None,
                              "error_pct": None, "allowed_ps": None, "governed_by": None, "pass": False,
                              "reason": "no delay or slew in any window"})
        else:
            out.append(row | within(linear[position], direct[position], pct, ps) | {"kind": kind})
    return out


def shifted(found, nominal, key):
    """Delay and slew shift of one point from a direct run, or None where the run gave none."""
    if found is None:
        return None
    return tuple(found[key][k] - nominal[key][k] for k in range(2))


def tenth_of_bound(shift, pct, ps):
    """A tenth of a row's bound in ns: pct of the shift or ps, whichever is larger."""
    return max(pct / 100 * abs(shift), ps * 1e-3) / 10


def step_study(run, pct, ps, halvings, base):
    """The coarsest cap at which the shift of one draw moves by no more than a tenth of its bound, on delay and on
    slew, when the cap is halved.

    run(points_per_slew) gives the delay and slew shift in ns with the time step capped at the expected output slew
    over points_per_slew, or None. The cap starts at the slew over base and is halved at most halvings times; a run
    without a result or a shift that still moves at the last halving is a miss.
    """
    caps = [base * 2 ** level for level in range(halvings + 1)]
    shifts = [run(caps[0])]
    comparisons = []

    def out(cap, reason):
        return {"cap": cap, "reason": reason, "comparisons": comparisons,
                "shifts": [{"points_per_slew": c, "delay": None if v is None else v[0],
                            "slew": None if v is None else v[1]} for c, v in zip(caps, shifts)]}

    if shifts[0] is None:
        return out(None, f"no result at the slew over {caps[0]}")
    for level in range(halvings):
        shifts.append(run(caps[level + 1]))
        coarse, fine = shifts[level], shifts[level + 1]
        if fine is None:
            return out(None, f"no result at the slew over {caps[level + 1]}")
        noise = [abs(f - c) for f, c in zip(fine, coarse)]
        tenth = [tenth_of_bound(f, pct, ps) for f in fine]
        settled = all(n <= t for n, t in zip(noise, tenth))
        comparisons.append({"from": caps[level], "to": caps[level + 1], "noise_ps": [1e3 * n for n in noise],
                            "tenth_ps": [1e3 * t for t in tenth], "pass": settled})
        if settled:
            return out(caps[level], None)
    last = comparisons[-1]
    kind = max(range(2), key=lambda k: last["noise_ps"][k] / last["tenth_ps"][k])
    return out(None, f"the {TABLE_KINDS[kind]} shift still moves by {last['noise_ps'][kind]:.3f} ps of "
                     f"{last['tenth_ps'][kind]:.3f} ps from the slew over {last['from']} to the slew over {last['to']}")


def settle_rounds(study, sweep, rounds):
    """The cap and the scale of one arc, each set by the other: the study runs at scale 1, the cell-range sweeps
    at the cap it finds set the scale, and the study runs again at that scale, until the cap and the scale repeat.

    study(scale) gives a cap, or None where the study does not settle, with its detail; sweep(cap) gives the scale
    with its detail. The sweeps and the study are deterministic, so a repeated cap needs no new sweep and a repeated
    scale no new study.
    """
    scale, swept, history = 1, None, []
    for number in range(1, rounds + 1):
        cap, detail = study(scale)
        entry = {"round": number, "scale": scale, "cap": cap, "study": detail, "swept": False}
        history.append(entry)
        if cap is None:
            return {"settled": False, "cap": None, "scale": scale, "rounds": history,
                    "reason": f"the step study does not settle in round {number} at scale {scale}"}
        if cap == swept:
            return {"settled": True, "cap": cap, "scale": scale, "rounds": history, "reason": None}
        found, detail = sweep(cap)
        entry |= {"swept": True, "new_scale": found, "sweep": detail}
        swept = cap
        if found == scale:
            return {"settled": True, "cap": cap, "scale": scale, "rounds": history, "reason": None}
        scale = found
    return {"settled": False, "cap": swept, "scale": scale, "rounds": history,
            "reason": f"the cap and the scale do not repeat in {rounds} rounds"}


def largest_sample(vectors, g):
    """The draw with the largest linear shift in size; the first of equal ones."""
    linear = np.asarray(vectors, float) @ np.asarray(g, float)
    return int(np.argmax(np.abs(linear)))


def study_unit(config, runner, cell, store, multiples, medians, case, input_edge, scale):
    """The step study of one case and input edge at the largest point, on the largest of the draws at a scale."""
    pct, ps = gate_bound(config)
    settings = settings_of(config)
    edge = case.output_edge(input_edge)
    sample = largest_sample(multiples * medians, store[(case.name, "largest")][edge]["delay_g"])
    vector = scale * medians * multiples[sample]
    key = f"{input_edge}_largest"
    point = Point(key, *cell.points["largest"], input_edge)
    shifts = dict(zip(cell.devices, vector.tolist()))

    def run(cap):
        try:
            nominal = cell.nominal_at(case, cap, runner)
        except BesigError:
            return None
        found = attempt(runner, cell.context_at(cap), case, [point], cell.estimate, f"step_{cap}_{sample}", shifts)
        return shifted(found, nominal, key)

    found = step_study(run, pct, ps, settings["step_halvings"], cell.base)
    return found | {"case": case.name, "edge": edge, "input_edge": input_edge, "sample": sample, "scale": scale,
                    "shifts_v": vector.tolist()}


def arc_cases(cell, arc):
    return [case for case in cell.cases if case.arc["name"] == arc]


def study_arc(config, runner, cell, store, multiples, medians, arc, scale):
    """The step study of every case and edge of one arc; the arc's cap is the finest that they find."""
    tasks = [(study_unit, config, runner, cell, store, multiples, medians, case, input_edge, scale)
             for case in arc_cases(cell, arc) for input_edge in case.input_edges]
    units = parallel(runner, tasks)
    if any(u["cap"] is None for u in units):
        return None, units
    return max(u["cap"] for u in units), units


def coefficient_rows(library, studied, vector, direct, pct, ps):
    """The linear sums of one draw from the library's coefficients and from those at the studied cap, held to a
    tenth of the bound of the direct shift at that cap; each argument pairs delay and slew."""
    rows = []
    for position, kind in enumerate(TABLE_KINDS):
        first = linear_sum(library[position], vector)
        second = linear_sum(studied[position], vector)
        tenth = tenth_of_bound(direct[position], pct, ps)
        rows.append({"kind": kind, "library": first, "studied": second, "difference_ps": 1e3 * abs(first - second),
                     "tenth_ps": 1e3 * tenth, "pass": abs(first - second) <= tenth})
    return rows


def coefficient_check(config, runner, cell, store, arc, cap, units):
    """At the largest point, the arc's coefficients at the studied cap against the library's on the study's draws;
    where the library's coefficient cap is as fine as the studied one, the two are the same runs."""
    pct, ps = gate_bound(config)
    slew, load = cell.points["largest"]
    studied = {}
    if cap > cell.coefficient_cap:
        cases = arc_cases(cell, arc)
        tasks = [(run_point, runner, cell.context_at(cap), case, slew, load, cell.estimate,
                  float(config.sensitivity["step_mv"]), f"validate_cap_{cap}") for case in cases]
        studied = {case.name: found for case, found in zip(cases, parallel(runner, tasks))}
    rows = []
    for unit in units:
        library = store[(unit["case"], "largest")][unit["edge"]]
        other = studied[unit["case"]][unit["edge"]] if studied else library
        # a unit that settled at a coarser cap than its arc's has no run at the arc's cap; its finest run stands
        level = max((x for x in unit["shifts"] if x["delay"] is not None and x["points_per_slew"] <= cap),
                    key=lambda x: x["points_per_slew"])
        for row in coefficient_rows([library["delay_g"], library["slew_g"]], [other["delay_g"], other["slew_g"]],
                                    unit["shifts_v"], [level["delay"], level["slew"]], pct, ps):
            rows.append(row | {"case": unit["case"], "edge": unit["edge"], "sample": unit["sample"],
                               "points_per_slew": cap, "same_runs": not studied})
    return rows


def sample_cap(rows, base, cap, pct, ps):
    """The cap of the Monte Carlo samples: the library's own where the noise of one shift at it, added in quadrature
    to the sigma, moves the sigma by no more than a tenth of the Monte Carlo bound, and the studied cap otherwise."""
    for row in rows:
        sigma, noise = row["sigma_ps"], row["noise_ps"]
        moved = math.hypot(sigma, noise) - sigma
        limit = max(pct / 100 * sigma, ps) / 10
        row |= {"moved_ps": moved, "limit_ps": limit, "pass": moved <= limit}
    return base if all(row["pass"] for row in rows) else cap


def noise_rows(config, cell, store, units, scale):
    """The noise of one shift at the library's cap beside the arc's sigma at its scale, each unit and table."""
    dist = Distribution(config.distribution)
    variances = np.array([dist.moments(t["w"], t["l"])[1] for t in cell.kit["transistors"]])
    rows = []
    for unit in units:
        if not unit["comparisons"]:
            continue
        entry = store[(unit["case"], "largest")][unit["edge"]]
        for position, kind in enumerate(TABLE_KINDS):
            g = np.asarray(entry[f"{kind}_g"], float)
            rows.append({"case": unit["case"], "edge": unit["edge"], "kind": kind,
                         "noise_ps": unit["comparisons"][0]["noise_ps"][position],
                         "sigma_ps": 1e3 * scale * math.sqrt(float((g ** 2) @ variances))})
    return rows


def percentile_draws(sums, quantiles):
    """The draw of nearest rank for each quantile: the ceil(q N)-th of the sums in order, ties broken by draw
    index, with its rank."""
    sums = np.asarray(sums, float)
    if sums.ndim != 1 or not len(sums) or not np.all(np.isfinite(sums)):
        raise BesigError("percentile draws need a list of finite linear sums")
    order = np.argsort(sums, kind="stable")
    out = []
    for q in quantiles:
        if not 0 < q < 1:
            raise BesigError(f"quantile {q!r} is not between 0 and 1")
        rank = max(1, math.ceil(q * len(sums) - 1e-9))
        out.append((int(order[rank - 1]), rank))
    return out


def draw_gate(config, runner, cell, store, shifts, scales, caps):
    """Equation (7) against a direct run with every device shifted at once, on the chosen draws of each listed
    case, point and edge, for the delay and the output slew. The draws are chosen on the delay's linear shift and
    each arc takes the draws at its own scale."""
    settings = settings_of(config)
    pct, ps = gate_bound(config)
    wanted = {}
    for case, place, input_edge in keys_of(cell):
        edge = case.output_edge(input_edge)
        g = store[(case.name, place)][edge]["delay_g"]
        vectors = shifts[case.arc["name"]]
        for sample, chosen_by in chosen_draws(vectors @ np.asarray(g, float), settings["draw_largest"],
                                              settings["draw_share"]):
            wanted.setdefault((case.name, sample), []).append((place, input_edge, chosen_by))
    cases_by_name = {case.name: case for case in cell.cases}
    tasks, keys = [], []
    for (name, sample), entries in wanted.items():
        case = cases_by_name[name]
        points = [Point(f"{e}_{place}", *cell.points[place], e) for place, e, _ in entries]
        keys.append((case, sample))
        vector = shifts[case.arc["name"]][sample]
        tasks.append((attempt, runner, cell.context_at(caps[case.arc["name"]]), case, points, cell.estimate,
                      f"draw_{sample}", dict(zip(cell.devices, vector.tolist()))))
    rows = []
    for (case, sample), found in zip(keys, parallel(runner, tasks)):
        vector = shifts[case.arc["name"]][sample]
        cap = caps[case.arc["name"]]
        nominal = cell.nominal_at(case, cap, runner)
        for place, input_edge, chosen_by in wanted[(case.name, sample)]:
            key = f"{input_edge}_{place}"
            edge = case.output_edge(input_edge)
            entry = store[(case.name, place)][edge]
            linear = [linear_sum(entry[f"{kind}_g"], vector) for kind in TABLE_KINDS]
            slew, load = cell.points[place]
            rows += gated({"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge,
                           "point": place, "slew": slew, "load": load, "sample": sample, "chosen_by": chosen_by,
                           "scale": scales[case.arc["name"]]["scale"], "points_per_slew": cap,
                           "shifts_v": vector.tolist()},
                          linear, shifted(found, nominal, key), pct, ps)
    rows.sort(key=lambda r: (r["case"], r["point"], r["edge"], r["sample"], r["kind"]))
    return rows


def tail_runs(config, runner, cell, store, medians, scales, caps):
    """Three fixed direct runs at each listed case, point and edge, at the arc's validation scale: the dominant
    device alone at the stated tail quantile of its own distribution, and the two percentile draws, those of the
    fixed-seed tail draws whose linear delay sums are of nearest rank to the upper and the lower tail quantile,
    each device at its drawn shift. Each is held on delay and slew."""
    pct, ps = gate_bound(config)
    dist = Distribution(config.distribution)
    transistors = cell.kit["transistors"]
    variances = np.array([dist.moments(t["w"], t["l"])[1] for t in transistors])
    quantile = float(config.distribution["tail_quantile"])
    drawn = dist.draw(transistors, int(config.distribution["tail_draws"]), int(config.distribution["seed"]))
    percentile = percentile_multiple(config)
    tasks, entries = [], []
    for case, place, input_edge in keys_of(cell):
        edge = case.output_edge(input_edge)
        scale = scales[case.arc["name"]]["scale"]
        g = np.asarray(store[(case.name, place)][edge]["delay_g"], float)
        dominant = dominant_share(g, variances)
        alone = np.zeros(len(medians))
        alone[dominant] = scale * percentile * medians[dominant]
        sums = drawn @ g
        runs = {"dominant": (alone, {"device": cell.devices[dominant], "multiple": percentile})}
        for name, q, (index, rank) in zip(("upper", "lower"), (quantile, 1 - quantile),
                                          percentile_draws(sums, (quantile, 1 - quantile))):
            runs[name] = (scale * drawn[index], {"draw": index, "rank": rank, "quantile": q, "draws": len(sums),
                                                 "tail_ps": 1e3 * scale * float(sums[index])})
        point = Point(f"{input_edge}_{place}", *cell.points[place], input_edge)
        for name, (vector, detail) in runs.items():
            entries.append((case, place, input_edge, name, vector, detail))
            tasks.append((attempt, runner, cell.context_at(caps[case.arc["name"]]), case, [point], cell.estimate,
                          f"tail_{name}", dict(zip(cell.devices, vector.tolist()))))
    rows = []
    for (case, place, input_edge, name, vector, detail), found in zip(entries, parallel(runner, tasks)):
        key = f"{input_edge}_{place}"
        edge = case.output_edge(input_edge)
        entry = store[(case.name, place)][edge]
        linear = [linear_sum(entry[f"{kind}_g"], vector) for kind in TABLE_KINDS]
        slew, load = cell.points[place]
        cap = caps[case.arc["name"]]
        rows += gated({"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge, "point": place,
                       "slew": slew, "load": load, "run": name, "scale": scales[case.arc["name"]]["scale"],
                       "points_per_slew": cap, "shifts_v": vector.tolist()} | detail,
                      linear, shifted(found, cell.nominal_at(case, cap, runner), key), pct, ps)
    return rows


def study(config, runner, cell, store, size, caps):
    """The four sign patterns at a fraction of the device range, against one direct run each, at both points
    of every listed case and edge; past its bound a row is a departure and leaves no arc out."""
    pct, ps = gate_bound(config)
    tasks, keys = [], []
    vectors = patterns(len(cell.devices), size)
    for case in cell.cases:
        for pattern, vector in vectors.items():
            keys.append((case, pattern))
            tasks.append((measured, runner, cell.context_at(caps[case.arc["name"]]), case, cell.point_list(case),
                          cell.estimate, f"sum_{pattern}", dict(zip(cell.devices, vector.tolist()))))
    rows = []
    for (case, pattern), found in zip(keys, parallel(runner, tasks)):
        nominal = cell.nominal_at(case, caps[case.arc["name"]], runner)
        for key, (delay, _) in found.items():
            input_edge, place = key.split("_", 1)
            edge = case.output_edge(input_edge)
            direct = delay - nominal[key][0]
            g = store[(case.name, place)][edge]["delay_g"]
            row = within(linear_sum(g, vectors[pattern]), direct, pct, ps)
            slew, load = cell.points[place]
            rows.append(row | {"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge,
                               "point": place, "slew": slew, "load": load, "pattern": pattern, "size_v": size,
                               "points_per_slew": caps[case.arc["name"]],
                               "above_target": abs(direct) * 1e3 >= float(config.linearity["sum_target_ps"])})
    return rows


def chosen(config, names=None, library=False):
    """Each validation corner with the listed cells of the given names and their arcs there, or the whole list;
    a name off the list is an error."""
    found = listed(config, library=library)
    key = "library_arcs" if library else "arcs"
    for name in names or []:
        if name not in found:
            raise BesigError(f"{name} is not on the validation list of {config.path} (validate.{key}), which holds "
                             f"{', '.join(found)}")
    out = {}
    for corner in corners(config):
        out[corner] = {name: arcs for name, arcs in listed(config, corner, library).items()
                       if not names or name in names}
    return out


def settle_arcs(config, runner, cell, store, medians, multiples):
    """Each listed arc's time step cap and validation scale, settled together, with the cell-range rows of the
    last sweep; an arc whose study does not settle takes the finest cap tried for the rest of its runs."""
    settings = settings_of(config)
    largest_draw = float(multiples.max())
    finest = cell.base * 2 ** settings["step_halvings"]
    sweeps = {}

    def sweep(arc, cap):
        rows = cell_ranges(config, runner, cell, store, medians, arc, cap)
        sweeps[arc] = (cap, rows)
        found = arc_ranges(config, cell, rows, medians)[arc]
        return validation_scale(found["range"], largest_draw)[0], {"range": found["range"], "state": found["state"]}

    def one(arc):
        found = settle_rounds(lambda scale: study_arc(config, runner, cell, store, multiples, medians, arc, scale),
                              lambda cap: sweep(arc, cap), settings["step_rounds"])
        if found["cap"] is None:
            found["cap"] = finest
        if arc not in sweeps or sweeps[arc][0] != found["cap"]:
            sweep(arc, found["cap"])
        return found

    arcs = list(dict.fromkeys(case.arc["name"] for case in cell.cases))
    steps = dict(zip(arcs, parallel(runner, [(one, arc) for arc in arcs])))
    rows = [row for arc in arcs for row in sweeps[arc][1]]
    return steps, rows


def step_figures(config, runner, cell, store, steps, scales):
    """The coefficient comparison and the Monte Carlo cap of each arc, from the units of its last study."""
    mc_pct, mc_ps = float(config.montecarlo["limit_pct"]), float(config.montecarlo["limit_ps"])
    out = {}
    for arc, found in steps.items():
        units = found["rounds"][-1]["study"]
        scale = scales[arc]["scale"]
        entry = {"points_per_slew": found["cap"], "base": cell.base, "settled": found["settled"],
                 "reason": found["reason"], "scale": scale,
                 "rounds": [{k: v for k, v in r.items() if k != "study"} | {"units": r["study"]}
                            for r in found["rounds"]]}
        if found["settled"]:
            if units and units[0]["scale"] != scale:
                raise BesigError(f"{cell.name} {arc}: the last study ran at scale {units[0]['scale']}, not at the "
                                 f"arc's scale {scale}")
            entry["coefficients"] = coefficient_check(config, runner, cell, store, arc, found["cap"], units)
            rows = noise_rows(config, cell, store, units, scale)
            entry["montecarlo"] = {"rows": rows,
                                   "points_per_slew": sample_cap(rows, cell.base, found["cap"], mc_pct, mc_ps)}
        else:
            entry["coefficients"] = []
            entry["montecarlo"] = {"rows": [], "points_per_slew": found["cap"]}
        out[arc] = entry
    return out


def validate(config, runner, corner_name, selection):
    """At one corner: the alpha-power fit, each listed cell's device sweep, the step study with the cell ranges
    and the validation scale of each arc, the draw gate, the tail runs and the sign-pattern study. The device range
    and the study are taken over the selected cells alone."""
    fits = alpha.device_fits(config, runner, corner_name)
    vdd = config.corner(corner_name).vdd
    cells, stores, sweeps, out, caps = {}, {}, {}, {}, {}
    for name, arc_names in selection.items():
        cell = Cell(config, runner, name, corner_name, arc_names)
        cells[name] = cell
        store = stores[name] = coefficients(config, runner, cell)
        write_coefficients(config, corner_name, cell, store)
        sweep = reference_sweep(config, runner, cell, store)
        fitted = fits[sweep["type"]]
        for entry in sweep["sweeps"].values():
            entry["equation_3"] = (alpha.equation_3(entry["shifts_v"], fitted["alpha"], fitted["vt"], vdd).tolist()
                                   if fitted["applicable"] else None)
        sweeps[name] = sweep
        medians = cell.medians(config)
        multiples = np.exp(float(config.distribution["s"]) * cell.normal(config))
        largest_draw = float(multiples.max())
        stepped = runner.tagged("step")
        settled, ranges = settle_arcs(config, stepped, cell, store, medians, multiples)
        per_arc = arc_ranges(config, cell, ranges, medians)
        scales = arc_scales(per_arc, largest_draw)
        caps[name] = {arc: found["cap"] for arc, found in settled.items()}
        steps = step_figures(config, stepped, cell, store, settled, scales)
        shifts = {arc: entry["scale"] * medians * multiples for arc, entry in scales.items()}
        out[name] = {
            "transistors": [{k: t[k] for k in ("name", "type", "w", "l", "ng")} for t in cell.kit["transistors"]],
            "medians_v": medians.tolist(), "points": {k: list(v) for k, v in cell.points.items()},
            "sweep": sweep, "arcs": coefficient_arcs(cell, store), "cell_ranges": ranges, "arc_ranges": per_arc,
            "draw": {"largest_draw": largest_draw, "samples": len(multiples), "seed": settings_of(config)["seed"]},
            "scales": scales, "steps": steps,
            "step_runs": stepped.counted(name, corner_name)["runs"],
            "sigmas": scaled_sigmas(config, cell, store, scales),
            "draws": draw_gate(config, runner, cell, store, shifts, scales, caps[name]),
            "tails": tail_runs(config, runner, cell, store, medians, scales, caps[name])}
    ranges = {f"{name} {sign}": s["ranges"][sign] for name, s in sweeps.items() for sign in ("positive", "negative")}
    smallest, reason = corner_range(ranges)
    size = float(config.linearity["sum_fraction"]) * smallest if smallest is not None else None
    rows = []
    if size is not None:
        for name, cell in cells.items():
            rows += study(config, runner, cell, stores[name], size, caps[name])
    return {"corner": corner_name, "vdd": vdd, "fits": fits, "device_range_v": smallest, "study_size_v": size,
            "study_reason": reason, "step_mv": float(config.sensitivity["step_mv"]), "cells": out, "study": rows}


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


def coefficient_path(config, corner, cell):
    return config.build / "validate" / "sens" / corner / f"{cell}.json"


def write_coefficients(config, corner, cell, store):
    """The listed points' coefficients in the sensitivity file's arc, state and edge layout, one entry a point."""
    path = coefficient_path(config, corner, cell.name)
    data = {"cell": cell.name, "corner": corner, "vdd": cell.ctx.corner.vdd,
            "step_mv": float(config.sensitivity["step_mv"]),
            "transistors": [{k: t[k] for k in ("name", "type", "w", "l", "ng")} for t in cell.kit["transistors"]],
            "points": {k: list(v) for k, v in cell.points.items()},
            "arcs": coefficient_arcs(cell, store)}
    return write_text(path, json.dumps(data, indent=1))


def load_coefficients(config, corner, cell):
    path = coefficient_path(config, corner, cell)
    data = load_json(path, "validate")
    if data.get("cell") != cell:
        raise BesigError(f"{path}: holds cell {data.get('cell')!r}, not {cell}")
    for key in ("transistors", "points", "arcs"):
        if key not in data:
            raise BesigError(f"{path}: no {key}")
    return data


def path_of(config, corner_name):
    return config.build / "validate" / f"{corner_name}.json"


def load(config, corner_name):
    return load_json(path_of(config, corner_name), "validate")


def write(config, runner, corner_name, selection, **extra):
    data = validate(config, runner, corner_name, selection) | {"commit": commit(config.root)} | extra
    return write_text(path_of(config, corner_name), json.dumps(data, indent=1))


GATE_FIELDS = ("table", "simulated", "error_ps", "allowed_ps")


def checked_rows(result, cell, where):
    """The cell's ranges, scales, draw rows and tail rows, refused when a part is missing or a row is garbled."""
    entry = result.get("cells", {}).get(cell) if isinstance(result.get("cells"), dict) else None
    if not isinstance(entry, dict):
        raise BesigError(f"{where}: no validation of {cell}: run `besig validate` with it first")
    for key in ("arc_ranges", "scales", "draws", "transistors"):
        if key not in entry:
            raise BesigError(f"{where}: {cell} has no {key.replace('_', ' ')}")
    count = len(entry["transistors"])
    for part, label in (("draws", "draw"), ("tails", "tail")):
        if part not in entry:
            continue
        if not isinstance(entry[part], list):
            raise BesigError(f"{where}: the {label} rows of {cell} are garbled")
        for k, row in enumerate(entry[part]):
            good = isinstance(row, dict) and isinstance(row.get("pass"), bool) and isinstance(row.get("arc"), str)
            good = good and row.get("kind") in TABLE_KINDS and finite(row.get("table"))
            if good and row.get("simulated") is None:
                good = (not row["pass"] and isinstance(row.get("reason"), str)
                        and all(row.get(f) is None for f in ("error_ps", "allowed_ps", "governed_by")))
            elif good:
                good = all(finite(row.get(f)) for f in GATE_FIELDS) and isinstance(row.get("governed_by"), str)
            if good and part == "tails":
                if row.get("run") == "dominant":
                    good = finite(row.get("multiple")) and isinstance(row.get("device"), str)
                else:
                    good = row.get("run") in ("upper", "lower") and finite(row.get("tail_ps"))
                    good = good and all(whole(row.get(f)) for f in ("draw", "rank"))
            shifts = row.get("shifts_v") if isinstance(row, dict) else None
            good = good and isinstance(shifts, list) and len(shifts) == count and all(finite(v) for v in shifts)
            if not good:
                arc = row.get("arc") if isinstance(row, dict) and isinstance(row.get("arc"), str) else None
                raise BesigError(f"{where}: {label} row {k} of {cell}{' ' + arc if arc else ''} is garbled")
    return entry


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def whole(value):
    return finite(value) and value == int(value) and value >= 0


def checked_step(entry, cell, arc, where):
    """One arc's step study, refused with the arc named when it is missing or garbled."""
    steps = entry.get("steps")
    found = steps.get(arc) if isinstance(steps, dict) else None
    if found is None:
        raise BesigError(f"{where}: no step study for {cell} {arc}; run `besig validate` again")
    good = isinstance(found, dict) and whole(found.get("points_per_slew")) and found["points_per_slew"] >= 1
    good = good and isinstance(found.get("settled"), bool) and isinstance(found.get("rounds"), list)
    good = good and bool(found["rounds"]) and (found["settled"] or isinstance(found.get("reason"), str))
    for number in found.get("rounds", []) if good else []:
        good = good and isinstance(number, dict) and isinstance(number.get("units"), list) and bool(number["units"])
        good = good and (number.get("cap") is None or whole(number.get("cap"))) and finite(number.get("scale"))
        for unit in number.get("units", []) if good else []:
            good = good and isinstance(unit, dict) and isinstance(unit.get("comparisons"), list)
            good = good and (unit.get("cap") is None or whole(unit.get("cap")))
            good = good and isinstance(unit.get("shifts"), list) and all(
                isinstance(x, dict) and whole(x.get("points_per_slew")) for x in unit["shifts"])
    rows = found.get("coefficients") if isinstance(found, dict) else None
    good = good and isinstance(rows, list) and (bool(rows) or not found["settled"])
    for row in rows if good else []:
        good = good and isinstance(row, dict) and isinstance(row.get("pass"), bool) and row.get("kind") in TABLE_KINDS
        good = good and all(finite(row.get(f)) for f in ("library", "studied", "difference_ps", "tenth_ps"))
    sample = found.get("montecarlo") if isinstance(found, dict) else None
    good = good and isinstance(sample, dict) and whole(sample.get("points_per_slew"))
    good = good and sample["points_per_slew"] >= 1 and isinstance(sample.get("rows"), list)
    if not good:
        raise BesigError(f"{where}: the step study of {cell} {arc} is garbled")
    return found


def step_text(found, corner):
    """Why an arc's step study misses, with the caps and shifts that each unsettled case and edge tried."""
    parts = [f"step study at {corner}: {found['reason']}"]
    for unit in found["rounds"][-1]["units"]:
        if unit.get("cap") is not None:
            continue
        tried = ", ".join(f"{x['delay'] * 1e3:.3f} and {x['slew'] * 1e3:.3f} ps at the slew over {x['points_per_slew']}"
                          for x in unit["shifts"] if x.get("delay") is not None and x.get("slew") is not None)
        parts.append(f"{unit['case']} {unit['edge']}, draw {unit['sample']} at scale {unit['scale']}: "
                     f"{unit['reason']}; delay and slew shifts {tried or 'none'}")
    return "; ".join(parts)


def coefficient_text(row, corner):
    return (f"coefficients at {corner}: {row['case']} {row['edge']} at the largest point, draw {row['sample']}: "
            f"{row['kind']} linear sum {row['library'] * 1e3:.3f} ps from the library's coefficients against "
            f"{row['studied'] * 1e3:.3f} ps from those at the slew over {row['points_per_slew']}, "
            f"{row['difference_ps']:.3f} ps apart of {row['tenth_ps']:.3f} ps allowed; the pair waits for a rebuild "
            f"at a finer coefficient cap")


def gate_text(row):
    """One draw or tail row that misses, with what it compared."""
    if row["simulated"] is None:
        return f"no {row['kind']} from the direct run ({row['reason']})"
    return (f"{row['kind']} {row['table'] * 1e3:.2f} ps against {row['simulated'] * 1e3:.2f} ps direct, off by "
            f"{row['error_ps']:.2f} ps of {row['allowed_ps']:.2f} ps ({row['governed_by']} governs)")


def misses(result, cell, arc_names, where):
    """Listed arcs of a cell left out by the validation, each with its reasons: a step study that does not settle,
    coefficients not resolved at the library's cap, an unresolved cell range, or a draw or tail run whose linear sum
    misses on delay or slew."""
    entry = checked_rows(result, cell, where)
    out = {}
    for arc in arc_names:
        step = checked_step(entry, cell, arc, where)
        if not step["settled"]:
            out.setdefault(arc, []).append(step_text(step, result["corner"]))
        for row in step["coefficients"]:
            if not row["pass"]:
                out.setdefault(arc, []).append(coefficient_text(row, result["corner"]))
        found = entry["arc_ranges"].get(arc)
        if not isinstance(found, dict) or "range" not in found:
            raise BesigError(f"{where}: no cell range for {cell} {arc}")
        if found["range"] is None:
            out.setdefault(arc, []).append(f"cell range unresolved at {result['corner']}: {found['reason']}")
            continue
        scale = entry["scales"].get(arc)
        if not isinstance(scale, dict) or not finite(scale.get("scale")):
            raise BesigError(f"{where}: no validation scale for {cell} {arc}")
        draws = [r for r in entry["draws"] if r["arc"] == arc]
        tails = [r for r in entry.get("tails", []) if r["arc"] == arc]
        if not draws:
            raise BesigError(f"{where}: no draw row for {cell} {arc}")
        if not tails:
            raise BesigError(f"{where}: no tail run for {cell} {arc}")
        for row in draws:
            if not row["pass"]:
                out.setdefault(arc, []).append(
                    f"draw gate at {result['corner']}: {row['case']} {row['edge']} at the {row['point']} point, draw "
                    f"{row['sample']} at scale {scale['scale']}: " + gate_text(row))
        for row in tails:
            if not row["pass"]:
                what = (f"{row['device']} alone at {row['multiple']:.2f} times its median" if row["run"] == "dominant"
                        else f"the {row['run']} percentile draw, draw {row['draw']} of rank {row['rank']}")
                out.setdefault(arc, []).append(
                    f"tail run at {result['corner']}: {row['case']} {row['edge']} at the {row['point']} point, {what} "
                    f"at scale {scale['scale']}: " + gate_text(row))
    return out


def departures(result, cell, arc_names):
    """Study rows of the listed arcs past their bound, worst first; they leave no arc out."""
    if not isinstance(result.get("study"), list):
        raise BesigError(f"validation at {result.get('corner')} has no study rows")
    out = {}
    for arc in arc_names:
        rows = [r for r in result["study"] if r["cell"] == cell and r["arc"] == arc and not r["pass"]]
        if rows:
            out[arc] = sorted(rows, key=lambda r: -r["error_ps"] / r["allowed_ps"])
    return out


def floors(result, cell):
    """Listed largest points whose sigma at the validation scale stays under the target, so the 1 ps floor
    governs there."""
    return [r for r in result["cells"][cell]["sigmas"] if r["floor"]]


def recorded(config, corner_name, cell, arc, rows=None):
    """A miss already on record: the committed side file leaves the arc out and signoff/pending lists it by name."""
    rows = pending_rows(config.root) if rows is None else rows
    if f"arc:{cell}/{corner_name}/{arc}" not in rows:
        return False
    committed = config.root / "lib" / corner_name / f"{cell}.lib"
    return not committed.is_file() or not still_written(config, corner_name, cell, [arc], committed)


def still_written(config, corner_name, cell, arc_names, path=None):
    """Arcs among those named that the cell's side file in build/lib still holds."""
    from besig.direct import read_side_file
    path = path or config.build / "lib" / corner_name / f"{cell}.lib"
    if not path.is_file():
        return []
    _, timings = read_side_file(path, cell)
    found = {(t["pin"], t["related_pin"], t["timing_type"], t["when"]) for t in timings}
    arcs = {a["name"]: a for a in arcs_step.timing_arcs(kit.load(config, cell))}
    return [name for name in arc_names
            if (arcs[name]["pin"], arcs[name]["related_pin"], arcs[name]["timing_type"], arcs[name]["when"]) in found]
