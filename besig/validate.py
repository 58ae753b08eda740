import json
import math
from statistics import NormalDist

import numpy as np

from besig import (BesigError, alpha, arcs as arcs_step, commit, kit, load_json, pending_rows,
                   slew_target as target_file, three_state, write_text)
from besig.bench import Point, cases
from besig.characterise import Estimator, context, parallel, pilot, reference_point, run_points
from besig.direct import within
from besig.rtn import Distribution
from besig.sensitivity import run_point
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
            "sigma_target_ps": float}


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


def ray_multiple(g, medians, upper, lower):
    """The multiple of every device's median whose linear shift equals the linear sum's tail on the side the ray
    moves it: the upper quantile where the ray lengthens the figure, the lower one where it shortens it."""
    along = float(np.asarray(g, float) @ np.asarray(medians, float))
    if not math.isfinite(along) or along == 0:
        raise BesigError(f"the range's ray does not move the linear sum (sum of g times median {along!r})")
    tail = upper if along > 0 else lower
    multiple = tail / along
    if not math.isfinite(multiple) or multiple <= 0:
        raise BesigError(f"the linear sum's tail {tail!r} lies on the other side of zero from the ray "
                         f"({along!r} a multiple)")
    return multiple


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


def cell_ranges(config, runner, cell, store, medians):
    """Every device at the same multiple of its own median, multiple by multiple, until each sweep leaves its
    bound; one sweep a listed case, point and input edge, read on the delay and on the output slew, since the
    Monte Carlo holds the sigma of both."""
    pct, ps = gate_bound(config)
    multiples = settings_of(config)["cell_multiples"]
    keys = keys_of(cell)
    sweeps = [{kind: {"multiples": [], "linear": [], "direct": []} for kind in TABLE_KINDS} for _ in keys]
    open_keys = list(range(len(keys)))
    for m in multiples:
        vector = m * medians
        shifts = dict(zip(cell.devices, vector.tolist()))
        tasks = []
        for k in open_keys:
            case, place, input_edge = keys[k]
            point = Point(f"{input_edge}_{place}", *cell.points[place], input_edge)
            tasks.append((attempt, runner, cell.ctx, case, [point], cell.estimate, f"cell_{m:g}", shifts))
        still = []
        for k, found in zip(open_keys, parallel(runner, tasks)):
            case, place, input_edge = keys[k]
            edge = case.output_edge(input_edge)
            key = f"{input_edge}_{place}"
            inside = True
            for position, kind in enumerate(TABLE_KINDS):
                entry = sweeps[k][kind]
                entry["multiples"].append(m)
                entry["linear"].append(linear_sum(store[(case.name, place)][edge][f"{kind}_g"], vector))
                if found is None:
                    entry["direct"].append(None)
                    inside = False
                    continue
                entry["direct"].append(found[key][position] - cell.nominal[case.name][key][position])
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
                "kind": kind, "slew": slew, "load": load,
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


def draw_gate(config, runner, cell, store, shifts, scales):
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
        tasks.append((attempt, runner, cell.ctx, case, points, cell.estimate, f"draw_{sample}",
                      dict(zip(cell.devices, vector.tolist()))))
    rows = []
    for (case, sample), found in zip(keys, parallel(runner, tasks)):
        vector = shifts[case.arc["name"]][sample]
        for place, input_edge, chosen_by in wanted[(case.name, sample)]:
            key = f"{input_edge}_{place}"
            edge = case.output_edge(input_edge)
            entry = store[(case.name, place)][edge]
            linear = [linear_sum(entry[f"{kind}_g"], vector) for kind in TABLE_KINDS]
            slew, load = cell.points[place]
            rows += gated({"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge,
                           "point": place, "slew": slew, "load": load, "sample": sample, "chosen_by": chosen_by,
                           "scale": scales[case.arc["name"]]["scale"], "shifts_v": vector.tolist()},
                          linear, shifted(found, cell.nominal[case.name], key), pct, ps)
    rows.sort(key=lambda r: (r["case"], r["point"], r["edge"], r["sample"], r["kind"]))
    return rows


def tail_runs(config, runner, cell, store, medians, scales):
    """Two fixed direct runs at each listed case, point and edge, at the arc's validation scale: the dominant
    device alone at the stated tail quantile of its own distribution, and every device on the range's ray at the
    multiple whose linear delay shift equals the linear sum's tail. Each is held on delay and slew."""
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
        upper, lower = tail(g, drawn, quantile), tail(g, drawn, 1 - quantile)
        multiple = ray_multiple(g, medians, upper, lower)
        runs = {"dominant": (alone, {"device": cell.devices[dominant], "multiple": percentile}),
                "ray": (scale * multiple * medians, {"multiple": multiple,
                                                     "tail_ps": 1e3 * scale * (upper if g @ medians > 0 else lower)})}
        point = Point(f"{input_edge}_{place}", *cell.points[place], input_edge)
        for name, (vector, detail) in runs.items():
            entries.append((case, place, input_edge, name, vector, detail))
            tasks.append((attempt, runner, cell.ctx, case, [point], cell.estimate, f"tail_{name}",
                          dict(zip(cell.devices, vector.tolist()))))
    rows = []
    for (case, place, input_edge, name, vector, detail), found in zip(entries, parallel(runner, tasks)):
        key = f"{input_edge}_{place}"
        edge = case.output_edge(input_edge)
        entry = store[(case.name, place)][edge]
        linear = [linear_sum(entry[f"{kind}_g"], vector) for kind in TABLE_KINDS]
        slew, load = cell.points[place]
        rows += gated({"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge, "point": place,
                       "slew": slew, "load": load, "run": name, "scale": scales[case.arc["name"]]["scale"],
                       "shifts_v": vector.tolist()} | detail,
                      linear, shifted(found, cell.nominal[case.name], key), pct, ps)
    return rows


def study(config, runner, cell, store, size):
    """The four sign patterns at a fraction of the device range, against one direct run each, at both points
    of every listed case and edge; past its bound a row is a departure and leaves no arc out."""
    pct, ps = gate_bound(config)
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
            row = within(linear_sum(g, vectors[pattern]), direct, pct, ps)
            slew, load = cell.points[place]
            rows.append(row | {"cell": cell.name, "arc": case.arc["name"], "case": case.name, "edge": edge,
                               "point": place, "slew": slew, "load": load, "pattern": pattern, "size_v": size,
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


def validate(config, runner, corner_name, selection):
    """At one corner: the alpha-power fit, each listed cell's device sweep and cell ranges, the validation scale of
    each arc, the draw gate, the tail runs and the sign-pattern study. The device range and the study are taken
    over the selected cells alone."""
    fits = alpha.device_fits(config, runner, corner_name)
    vdd = config.corner(corner_name).vdd
    cells, stores, sweeps, out = {}, {}, {}, {}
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
        ranges = cell_ranges(config, runner, cell, store, medians)
        per_arc = arc_ranges(config, cell, ranges, medians)
        multiples = np.exp(float(config.distribution["s"]) * cell.normal(config))
        largest_draw = float(multiples.max())
        scales = arc_scales(per_arc, largest_draw)
        shifts = {arc: entry["scale"] * medians * multiples for arc, entry in scales.items()}
        out[name] = {
            "transistors": [{k: t[k] for k in ("name", "type", "w", "l", "ng")} for t in cell.kit["transistors"]],
            "medians_v": medians.tolist(), "points": {k: list(v) for k, v in cell.points.items()},
            "sweep": sweep, "arcs": coefficient_arcs(cell, store), "cell_ranges": ranges, "arc_ranges": per_arc,
            "draw": {"largest_draw": largest_draw, "samples": len(multiples), "seed": settings_of(config)["seed"]},
            "scales": scales,
            "sigmas": scaled_sigmas(config, cell, store, scales),
            "draws": draw_gate(config, runner, cell, store, shifts, scales),
            "tails": tail_runs(config, runner, cell, store, medians, scales)}
    ranges = {f"{name} {sign}": s["ranges"][sign] for name, s in sweeps.items() for sign in ("positive", "negative")}
    smallest, reason = corner_range(ranges)
    size = float(config.linearity["sum_fraction"]) * smallest if smallest is not None else None
    rows = []
    if size is not None:
        for name, cell in cells.items():
            rows += study(config, runner, cell, stores[name], size)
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
                good = row.get("run") in ("dominant", "ray") and finite(row.get("multiple"))
                good = good and (row["run"] == "ray" or isinstance(row.get("device"), str))
            shifts = row.get("shifts_v") if isinstance(row, dict) else None
            good = good and isinstance(shifts, list) and len(shifts) == count and all(finite(v) for v in shifts)
            if not good:
                arc = row.get("arc") if isinstance(row, dict) and isinstance(row.get("arc"), str) else None
                raise BesigError(f"{where}: {label} row {k} of {cell}{' ' + arc if arc else ''} is garbled")
    return entry


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def gate_text(row):
    """One draw or tail row that misses, with what it compared."""
    if row["simulated"] is None:
        return f"no {row['kind']} from the direct run ({row['reason']})"
    return (f"{row['kind']} {row['table'] * 1e3:.2f} ps against {row['simulated'] * 1e3:.2f} ps direct, off by "
            f"{row['error_ps']:.2f} ps of {row['allowed_ps']:.2f} ps ({row['governed_by']} governs)")


def misses(result, cell, arc_names, where):
    """Listed arcs of a cell left out by the validation, each with its reasons: an unresolved cell range, or a
    draw or tail run whose linear sum misses on delay or slew."""
    entry = checked_rows(result, cell, where)
    out = {}
    for arc in arc_names:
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
                        else f"every device at {row['multiple']:.2f} times its median")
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
