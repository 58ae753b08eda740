import hashlib
import json
import math

import numpy as np

from besig import BesigError, commit, load_json, validate, write_text
from besig.bench import Point
from besig.characterise import parallel, points_deck
from besig.direct import within, worst_of
from besig.rtn import Distribution
from besig.sigma import figures


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


KINDS = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
         "slew": {"rise": "rise_transition", "fall": "fall_transition"}}
SETTINGS = {"limit_pct": float, "limit_ps": float, "bootstrap": int, "bootstrap_seed": int, "analytic_draws": int,
            "analytic_limit_pct": float}


def settings_of(config):
    """The bounds and draw counts of [montecarlo], each present and a finite number of its kind."""
    section = config.montecarlo
    if not isinstance(section, dict):
        raise BesigError(f"{config.path}: no [montecarlo] section")
    out = {}
    for key, kind in SETTINGS.items():
        value = section.get(key)
        if not finite(value) or (kind is int and value != int(value)) or value <= 0:
            raise BesigError(f"{config.path}: montecarlo.{key} must be a positive "
                             f"{'whole number' if kind is int else 'number'}, not {value!r}")
        out[key] = kind(value)
    return out


def selection(config, library=False):
    """The corners and points that the Monte Carlo runs, and at each corner the cells with their arcs: the whole
    library list at every validation corner and both points for the library, the [montecarlo] sample otherwise."""
    corners = validate.corners(config)
    if library:
        return {"corners": corners, "points": list(validate.POINTS),
                "cells": {c: validate.listed(config, c, library=True) for c in corners}}
    sample = config.montecarlo.get("sample") if isinstance(config.montecarlo, dict) else None
    if not isinstance(sample, dict) or set(sample) != {"corners", "points", "arcs"}:
        raise BesigError(f"{config.path}: montecarlo.sample needs exactly corners, points and arcs")
    where = f"{config.path}: montecarlo.sample"
    if not isinstance(sample["corners"], list) or not sample["corners"]:
        raise BesigError(f"{where}.corners must list at least one corner")
    for key in ("corners", "points"):
        if isinstance(sample[key], list) and len(set(map(str, sample[key]))) != len(sample[key]):
            raise BesigError(f"{where}.{key} lists an entry twice")
    for corner in sample["corners"]:
        if corner not in corners:
            raise BesigError(f"{where}.corners names {corner!r}, which the validation does not run")
    if not isinstance(sample["points"], list) or not sample["points"]:
        raise BesigError(f"{where}.points must list at least one point")
    for point in sample["points"]:
        if point not in validate.POINTS:
            raise BesigError(f"{where}.points names {point!r}; the points are {', '.join(validate.POINTS)}")
    if not isinstance(sample["arcs"], list) or not sample["arcs"]:
        raise BesigError(f"{where}.arcs must list at least one arc")
    cells = {corner: {} for corner in sample["corners"]}
    for entry in sample["arcs"]:
        if not isinstance(entry, dict) or not {"cell", "arc"} <= set(entry) <= {"cell", "arc", "corners"}:
            raise BesigError(f"{where}.arcs entry {entry!r} needs a cell and an arc")
        for corner in entry.get("corners", sample["corners"]):
            if corner not in cells:
                raise BesigError(f"{where}.arcs runs {entry['cell']} {entry['arc']} at {corner!r}, which "
                                 f"montecarlo.sample.corners does not list")
            if entry["arc"] not in validate.listed(config, corner).get(entry["cell"], []):
                raise BesigError(f"{where}.arcs names {entry['cell']} {entry['arc']} at {corner}, where "
                                 f"validate.arcs does not list it")
            names = cells[corner].setdefault(entry["cell"], [])
            if entry["arc"] in names:
                raise BesigError(f"{where}.arcs lists {entry['cell']} {entry['arc']} twice")
            names.append(entry["arc"])
    return {"cells": cells, "corners": list(sample["corners"]), "points": list(sample["points"])}


def deck_shifts(transistors, normal, distribution, scale):
    """Each device's ΔVT as a deck expression of its standard normal draw, the distribution's parameters and the W
    and L of its own netlist line, so that the deck's area law does not come from besig.rtn."""
    if len(normal) != len(transistors):
        raise BesigError(f"{len(normal)} draws for {len(transistors)} devices")
    d = distribution
    reference = f"{float(d['width_um'])!r}e-6 * {float(d['length_um'])!r}e-6"
    out = {}
    for t, z in zip(transistors, normal):
        out[t["name"]] = (f"{scale!r} * {float(d['unit_mv'])!r}e-3 * exp({float(d['mu'])!r} + ln({reference} / "
                          f"({t['params']['w']} * {t['params']['l']})) + {float(d['s'])!r} * ({float(z)!r}))")
    return out


def coefficient(data, case, place, edge, kind, where):
    """dtau/dVT or dslew/dVT of one case at one point and output edge, checked for length and value."""
    arc = next((a for a in data["arcs"] if a.get("name") == case.arc["name"]), None)
    state = next((s for s in arc["states"] if s.get("state") == case.state), None) if arc else None
    try:
        values = state["edges"][edge][place][f"{kind}_g"]
    except (KeyError, TypeError):
        raise BesigError(f"{where}: no {kind} coefficients for {case.name} {edge} at the {place} point") from None
    if (not isinstance(values, list) or len(values) != len(data["transistors"])
            or not all(finite(v) for v in values)):
        raise BesigError(f"{where}: the {kind} coefficients of {case.name} {edge} at the {place} point are garbled")
    return np.array(values, float)


def sample_path(config, corner, cell):
    return config.build / "validate" / "samples" / corner / f"{cell}.json"


def load_samples(path):
    if not path.is_file():
        return {}
    data = load_json(path, "montecarlo")
    runs = data.get("runs")
    if not isinstance(runs, dict) or not all(isinstance(v, dict) for v in runs.values()):
        raise BesigError(f"{path}: its sample runs are garbled; delete the file to run them again")
    return runs


def direct_samples(config, runner, cell, places, normal, scales, caps):
    """Delay and slew of every sample, one deck a sample and case over the points with the time step at the arc's
    sample cap, from the cache where the deck is unchanged; the cache is keyed by the deck's text, so the area law
    of besig.rtn never reaches it."""
    path = sample_path(config, cell.ctx.corner.name, cell.name)
    cache = load_samples(path)
    transistors = cell.kit["transistors"]
    wanted, tasks = {}, []
    for case in cell.cases:
        points = [Point(f"{e}_{place}", *cell.points[place], e) for place in places for e in case.input_edges]
        ctx = cell.context_at(caps[case.arc["name"]])
        for sample, row in enumerate(normal):
            shifts = deck_shifts(transistors, row, config.distribution, scales[case.arc["name"]])
            label = f"sample_{sample}"
            name, deck = points_deck(ctx, case, points, cell.estimate, label, shifts)
            key = hashlib.sha256((name + "\n" + deck).encode()).hexdigest()
            wanted[(case.name, sample)] = key
            if key not in cache:
                tasks.append((key, (validate.measured, runner, ctx, case, points, cell.estimate, label, shifts)))
    for (key, _), found in zip(tasks, parallel(runner, [task for _, task in tasks])):
        cache[key] = {point: list(values) for point, values in found.items()}
    if tasks:
        kept = set(wanted.values())
        write_text(path, json.dumps({"cell": cell.name, "corner": cell.ctx.corner.name,
                                     "runs": {k: v for k, v in cache.items() if k in kept}}))
    out = {}
    for (case_name, sample), key in wanted.items():
        found = cache[key]
        if not isinstance(found, dict):
            raise BesigError(f"{path}: sample {sample} of {case_name} is garbled")
        out[(case_name, sample)] = found
    return out, len(tasks)


def sample_values(found, key, where):
    """One point's delay and slew of one sample, refused when missing or not two finite numbers."""
    values = found.get(key)
    if not isinstance(values, list) or len(values) != 2 or not all(finite(v) for v in values):
        raise BesigError(f"{where}: no finite delay and slew at {key}")
    return values


def sigma_row(linear, direct, pct, ps):
    """The sigma of the linear sum against the sigma of the direct runs over the same samples, in ns."""
    linear = np.asarray(linear, float)
    direct = np.asarray(direct, float)
    if linear.shape != direct.shape or linear.ndim != 1 or len(linear) < 2:
        raise BesigError(f"{linear.shape} linear and {direct.shape} direct samples do not pair up")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(direct))):
        raise BesigError("a sample is not a finite number")
    row = within(float(np.std(linear, ddof=1)), float(np.std(direct, ddof=1)), pct, ps)
    return row | {"mean_linear": float(np.mean(linear)), "mean_direct": float(np.mean(direct))}


def bootstrap(linear, direct, count, seed):
    """Relative standard errors of the direct sigma and of the paired sigma difference, by resampling the
    samples with replacement."""
    linear = np.asarray(linear, float)
    direct = np.asarray(direct, float)
    if linear.shape != direct.shape or linear.ndim != 1 or len(linear) < 2:
        raise BesigError(f"{linear.shape} linear and {direct.shape} direct samples do not pair up")
    rng = np.random.default_rng(seed)
    picks = rng.integers(0, len(direct), size=(count, len(direct)))
    direct_sigma = np.std(direct[picks], axis=1, ddof=1)
    difference = np.std(linear[picks], axis=1, ddof=1) - direct_sigma
    sigma = np.std(direct, ddof=1)
    if sigma <= 0:
        raise BesigError("the direct samples do not spread")
    return {"sigma_pct": 100 * float(np.std(direct_sigma, ddof=1) / sigma),
            "difference_pct": 100 * float(np.std(difference, ddof=1) / sigma)}


def moments_of(values):
    """Mean, sigma and skewness of a sample, the skewness from the third central moment over sigma cubed."""
    values = np.asarray(values, float)
    mean = float(np.mean(values))
    centred = values - mean
    sigma = float(np.sqrt(np.mean(centred ** 2)))
    return mean, sigma, float(np.mean(centred ** 3) / sigma ** 3)


BATCHES = 100


def analytic_row(g, moments, quadrature, shifts, limit_pct):
    """The mean shift, sigma and skewness formulas against a second computation, each lognormal's central moments
    by quadrature summed with the same g, and against the linear sum over many draws, each drawn figure with its
    standard error from the spread of equal batches of the draws."""
    formulas = [float(v) for v in figures(g, moments)]
    second = [float(v) for v in figures(g, quadrature)]
    values = shifts @ np.asarray(g, float)
    drawn = moments_of(values)
    batches = np.array([moments_of(part) for part in np.array_split(values, BATCHES)])
    errors = np.std(batches, axis=0, ddof=1) / math.sqrt(BATCHES)
    out = {"limit_pct": limit_pct, "draws": len(values)}
    for k, name in enumerate(("mean_shift", "sigma", "skewness")):
        formula = formulas[k]
        error = 100 * abs(formula - drawn[k]) / abs(formula) if formula else math.inf
        against = 100 * abs(formula - second[k]) / abs(formula) if formula else math.inf
        out[name] = {"formula": formula, "drawn": drawn[k], "error_pct": error, "pass": error <= limit_pct,
                     "standard_error_pct": 100 * float(errors[k]) / abs(formula) if formula else math.inf,
                     "quadrature": second[k], "quadrature_error_pct": against,
                     "quadrature_pass": against <= limit_pct}
    return out


def compare(config, cell, places, coefficients, nominal, samples, shifts, scales, where, caps=None):
    """Gate rows, one a listed case, point, output edge and table, with the paired samples that make them; each
    arc's shifts and scale are its own."""
    settings = settings_of(config)
    dist = Distribution(config.distribution)
    devices = cell.kit["transistors"]
    moments = np.array([dist.moments(t["w"], t["l"]) for t in devices])
    quadrature = np.array([dist.quadrature(t["w"], t["l"]) for t in devices])
    drawn = dist.draw(devices, settings["analytic_draws"], int(config.distribution["seed"]))
    rows = []
    for case in cell.cases:
        scale = scales[case.arc["name"]]
        vectors = shifts[case.arc["name"]]
        for place in places:
            for input_edge in case.input_edges:
                edge = case.output_edge(input_edge)
                key = f"{input_edge}_{place}"
                base = nominal[case.name][key]
                for position, kind in enumerate(("delay", "slew")):
                    g = coefficient(coefficients, case, place, edge, kind, where)
                    direct = np.array([sample_values(samples[(case.name, k)], key, f"{where} sample {k}")[position]
                                       for k in range(len(vectors))]) - base[position]
                    linear = vectors @ g
                    row = sigma_row(linear, direct, settings["limit_pct"], settings["limit_ps"])
                    slew, load = cell.points[place]
                    rows.append(row | {
                        "cell": cell.name, "arc": case.arc["name"], "case": case.name, "timing_type": case.kind,
                        "table_name": KINDS[kind][edge], "edge": edge, "point": place, "slew": slew, "load": load,
                        "scale": scale, "nominal": base[position],
                        "points_per_slew": (caps or {}).get(case.arc["name"]),
                        "bound": [settings["limit_pct"], settings["limit_ps"]],
                        "formula_sigma": scale * float(figures(g, moments)[1]),
                        "bootstrap": bootstrap(linear, direct, settings["bootstrap"], settings["bootstrap_seed"]),
                        "analytic": analytic_row(g, moments, quadrature, drawn, settings["analytic_limit_pct"]),
                        "linear": linear.tolist(), "direct": direct.tolist()})
    return rows


def arc_class(row):
    return f"{row['timing_type']} {row['table_name']}"


def monte_carlo(config, runner, corner, chosen, force=False):
    """At one corner: the direct sample runs of the chosen arcs and points against the linear sum of each sample,
    each arc at its own validation scale.

    With force the coefficients of the listed points are run again and written before the comparison; the
    direct runs still come from the cache where their decks are unchanged.
    """
    result = validate.load(config, corner)
    places = chosen["points"]
    cells, runs = {}, 0
    for name, arcs in chosen["cells"][corner].items():
        entry = result.get("cells", {}).get(name)
        where = validate.path_of(config, corner)
        if not isinstance(entry, dict) or not isinstance(entry.get("scales"), dict):
            raise BesigError(f"{where}: no validation scales for {name}")
        scales, caps = {}, {}
        for arc in arcs:
            found = entry["scales"].get(arc)
            if not isinstance(found, dict) or not finite(found.get("scale")) or found["scale"] < 1:
                raise BesigError(f"{where}: no validation scale for {name} {arc}")
            scales[arc] = found["scale"]
            caps[arc] = validate.checked_step(entry, name, arc, str(where))["montecarlo"]["points_per_slew"]
        cell = validate.Cell(config, runner, name, corner, arcs)
        if force:
            validate.write_coefficients(config, corner, cell, validate.coefficients(config, runner, cell))
        coefficients = validate.load_coefficients(config, corner, name)
        where = str(validate.coefficient_path(config, corner, name))
        if [t["name"] for t in coefficients["transistors"]] != cell.devices:
            raise BesigError(f"{where}: its devices are not those of {name}")
        normal = cell.normal(config)
        multiples = cell.medians(config) * np.exp(float(config.distribution["s"]) * normal)
        shifts = {arc: scale * multiples for arc, scale in scales.items()}
        samples, count = direct_samples(config, runner, cell, places, normal, scales, caps)
        runs += count
        nominal = {case.name: cell.nominal_at(case, caps[case.arc["name"]]) for case in cell.cases}
        rows = compare(config, cell, places, coefficients, nominal, samples, shifts, scales, where, caps)
        cells[name] = {"scales": scales, "caps": caps, "samples": len(normal),
                       "seed": validate.settings_of(config)["seed"], "rows": rows}
    return {"corner": corner, "vdd": config.corner(corner).vdd, "points": places,
            "arcs": dict(chosen["cells"][corner]), "cells": cells, "sample_decks_run": runs,
            "settings": settings_of(config)}


def path_of(config, corner):
    return config.build / "validate" / "montecarlo" / f"{corner}.json"


def load(config, corner):
    return load_json(path_of(config, corner), "montecarlo")


def write(config, runner, corner, chosen, force=False, **extra):
    data = monte_carlo(config, runner, corner, chosen, force) | {"commit": commit(config.root)} | extra
    return write_text(path_of(config, corner), json.dumps(data, indent=1))


ROW_FIELDS = ("table", "simulated", "error_ps", "allowed_ps", "scale")
ROW_NAMES = ("arc", "case", "table_name", "point", "governed_by")


def checked(result, where):
    """The rows of a Monte Carlo file, refused when a part is missing or a row is garbled."""
    cells = result.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise BesigError(f"{where}: no Monte Carlo cells")
    for name, entry in cells.items():
        rows = entry.get("rows") if isinstance(entry, dict) else None
        if not isinstance(rows, list) or not rows:
            raise BesigError(f"{where}: no Monte Carlo rows for {name}")
        for k, row in enumerate(rows):
            good = isinstance(row, dict) and isinstance(row.get("pass"), bool)
            good = good and all(isinstance(row.get(f), str) for f in ROW_NAMES)
            good = good and all(finite(row.get(f)) for f in ROW_FIELDS)
            if not good:
                raise BesigError(f"{where}: Monte Carlo row {k} of {name} is garbled")
    return cells


def misses(result, cell, where):
    """Arcs of a cell whose linear-sum sigma misses the direct sigma, each with its reasons."""
    entry = checked(result, where).get(cell)
    if entry is None:
        return {}
    out = {}
    for row in entry["rows"]:
        if not row["pass"]:
            out.setdefault(row["arc"], []).append(
                f"Monte Carlo at {result['corner']}: {row['case']} {row['table_name']} at the {row['point']} point, "
                f"scale {row['scale']}, linear-sum sigma {row['table'] * 1e3:.2f} "
                f"ps against {row['simulated'] * 1e3:.2f} ps direct, off by {row['error_ps']:.2f} ps of "
                f"{row['allowed_ps']:.2f} ps ({row['governed_by']} governs)")
    return out


def worst_by_class(rows):
    """The worst row of each arc class, in the order the classes first appear."""
    out = {}
    for name in dict.fromkeys(arc_class(r) for r in rows):
        out[name] = worst_of([r for r in rows if arc_class(r) == name])
    return out


def written_tables(path, cell, kit_cell):
    """The ocv_sigma tables of each arc in a side file that besig wrote, by arc name and table name."""
    from besig import arcs as arcs_step, kit
    library = kit.parse(path, f"{path} does not exist: run `besig liberty` or `besig place` first")
    groups = library.get_groups("cell", cell)
    if not groups:
        raise BesigError(f"{path}: no cell named {cell}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            when = timing.get("when")
            key = (name, str(timing["related_pin"]).strip('"'), str(timing["timing_type"]).strip('"'),
                   str(when).strip('"') if when is not None else None)
            tables = {}
            for table in (t for kinds in KINDS.values() for t in kinds.values()):
                group = timing.get_groups(f"ocv_sigma_{table}")
                if group:
                    tables[table] = (np.asarray(group[0].get_array("index_1"), float).ravel(),
                                     np.asarray(group[0].get_array("index_2"), float).ravel(),
                                     np.asarray(group[0].get_array("values"), float))
            found[key] = tables
    out = {}
    for arc in arcs_step.timing_arcs(kit_cell):
        key = (arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"])
        if key in found:
            out[arc["name"]] = found[key]
    return out


def read_back(rows, tables, where):
    """The written sigma of each arc, table and point, times the scale, against the largest sigma formula on the
    validation's coefficients among the arc's states at the same scale, held to the Monte Carlo bound; an arc that
    the file leaves out gives no row."""
    from besig.bench import bilinear
    groups = {}
    for row in rows:
        if row["arc"] in tables:
            groups.setdefault((row["arc"], row["table_name"], row["point"]), []).append(row)
    out = []
    for (arc, name, place), mine in groups.items():
        table = tables[arc].get(name)
        if table is None:
            raise BesigError(f"{where}: arc {arc} has no ocv_sigma_{name}")
        first = max(mine, key=lambda r: r["formula_sigma"])
        written = float(bilinear(first["slew"], first["load"], *table))
        pct, ps = first["bound"]
        out.append(within(first["scale"] * written, first["formula_sigma"], pct, ps) | {
            "cell": first["cell"], "arc": arc, "case": first["case"], "table_name": name, "point": place,
            "slew": first["slew"], "load": first["load"], "scale": first["scale"], "written": written})
    return out


def off_grid(config, runner, corner, cell, arcs, scales, side):
    """The written sigma of each selected arc at the centre of the last grid cell of its table, off the grid in
    both axes where the tables rest on interpolated coefficients and sigma is large, against the sigma formula on
    coefficients run there directly, at the scale and with the Monte Carlo bound; an arc that the file leaves out
    gives no row."""
    from besig import arcs as arcs_step, kit
    from besig.bench import bilinear, cases
    from besig.characterise import TABLES, context
    from besig.direct import load_three_state, read_side_file
    from besig.sensitivity import run_point
    settings = settings_of(config)
    kit_cell = kit.load(config, cell)
    pins, timings = read_side_file(side, cell)
    sigma_tables = written_tables(side, cell, kit_cell)
    ctx = context(config, kit_cell, corner).capped(config.coefficient_cap(corner))
    load_three_state(ctx, kit_cell, pins, side)
    dist = Distribution(config.distribution)
    moments = np.array([dist.moments(t["w"], t["l"]) for t in kit_cell["transistors"]])
    rows = []
    for arc in (a for a in arcs_step.timing_arcs(kit_cell) if a["name"] in arcs and a["name"] in sigma_tables):
        group = next(t for t in timings if (t["pin"], t["related_pin"], t["timing_type"], t["when"])
                     == (arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"]))
        index_1, index_2, _ = group["tables"]["cell_rise"]
        slew, load = 0.5 * (index_1[-2] + index_1[-1]), 0.5 * (index_2[-2] + index_2[-1])

        def estimate(case, point):
            delay_name, slew_name = TABLES[case.output_edge(point.input_edge)]
            return (float(bilinear(point.slew, point.load, *group["tables"][delay_name])),
                    float(bilinear(point.slew, point.load, *group["tables"][slew_name])))
        largest = {}
        for case in cases(kit_cell, [arc]):
            found = run_point(runner, ctx, case, slew, load, estimate, float(config.sensitivity["step_mv"]),
                              "off_grid")
            for edge, entry in found.items():
                for kind, names in KINDS.items():
                    sigma = float(figures(entry[f"{kind}_g"], moments)[1])
                    largest[names[edge]] = max(largest.get(names[edge], 0.0), sigma)
        scale = scales[arc["name"]]
        for name, sigma in largest.items():
            table = sigma_tables[arc["name"]].get(name)
            if table is None:
                raise BesigError(f"{side}: arc {arc['name']} has no ocv_sigma_{name}")
            written = float(bilinear(slew, load, *table))
            rows.append(within(scale * written, scale * sigma, settings["limit_pct"], settings["limit_ps"]) | {
                "cell": cell, "arc": arc["name"], "case": arc["name"], "table_name": name, "point": "off the grid",
                "slew": float(slew), "load": float(load), "scale": scale, "written": written})
    return rows
