import argparse
import dataclasses
import json
import math
import os
import shutil
import signal
import sys
import threading
import time
from datetime import datetime, timezone

from besig import (BesigError, commit, config as config_module, load_json, pending_rows, spice, stamp, write_text,
                   write_with)

# cell and corner steps that run at once, each spread over all workers
CONCURRENT = 2
STOPPED = 130


class Finished:
    """Cell and corner steps that finished or were up to date in this invocation, for the line that a stop prints."""

    def __init__(self):
        self.lock = threading.Lock()
        self.count = 0

    def add(self):
        with self.lock:
            self.count += 1


FINISHED = Finished()


def unique(items):
    return list(dict.fromkeys(items))


def pairs(config, args):
    """The cell and corner pairs of a step: the library's or the CI sample's, or the cross of the given lists."""
    base = config.library_pairs if getattr(args, "library", False) else config.sample
    if not args.cells and not args.corners:
        return base
    known_cells(config, args.cells or [])
    cells = unique(args.cells or (c for c, _ in base))
    corners = unique(args.corners or (k for _, k in base))
    for corner in corners:
        config.corner(corner)
    return [(cell, corner) for corner in corners for cell in cells]


def known_cells(config, cells):
    """Refuse a cell that the kit's netlist does not hold, before any step starts."""
    from besig import kit
    if not cells:
        return
    netlist = config.kit_file("netlist")
    found = kit.subcircuits(netlist)
    for cell in cells:
        if cell not in found:
            raise BesigError(f"{cell} is not in the kit's netlist {netlist}")


def library_selection(config, args):
    """The library pairs of the given cells and corners; a name outside [library] is an error."""
    cells = unique(c for c, _ in config.library_pairs)
    corners = unique(k for _, k in config.library_pairs)
    for name, given, held in (("cell", args.cells, cells), ("corner", args.corners, corners)):
        for item in given or []:
            if item not in held:
                if name == "corner":
                    config.corner(item)
                raise BesigError(f"{item} is not a {name} of [library] in {config.path}, which holds "
                                 f"{', '.join(held)}")
    return [(c, k) for c, k in config.library_pairs
            if (not args.cells or c in args.cells) and (not args.corners or k in args.corners)]


def each(function, items, concurrent=CONCURRENT):
    """Run function on each item, a few at a time; on a stop the items not yet started are dropped."""
    pool = spice.pool(concurrent)
    failures = []
    try:
        futures = [(item, pool.submit(function, *item)) for item in items]
        for item, future in futures:
            try:
                future.result()
            except BesigError as err:
                failures.append(f"{item[0] or 'validation'} at {item[1]}: {err}")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if failures:
        raise BesigError("\n".join(failures))


def inputs(config, step, cell, corner):
    """Files, each with the step that makes it, and settings that a stamped step reads for one pair."""
    from besig import slew_target
    build = config.build
    kit_files = [(build / "kit" / f"{cell}.json", "kit"), (build / "kit" / "header.json", "kit")]
    models = [(path, None) for path in stamp.model_files(config)]
    common = {"kit": config.data["kit"], "nominal": config.nominal,
              "corner": dataclasses.asdict(config.corner(corner))}
    if step == "nominal":
        return (kit_files + [(slew_target.path_of(config, corner), "target")] + models,
                common | {"reference": config.sensitivity["reference"]})
    if step == "sensitivity":
        return (kit_files + [(build / "char" / corner / f"{cell}.json", "nominal")] + models,
                common | {"sensitivity": config.sensitivity})
    if step == "sigma":
        return ([(build / "char" / corner / f"{cell}.json", "nominal"),
                 (build / "sens" / corner / f"{cell}.json", "sensitivity")],
                {"distribution": config.distribution})
    raise BesigError(f"step {step} has no stamp")


FOLDERS = {"nominal": "char", "sensitivity": "sens", "sigma": "var"}
MODULES = {"nominal": "characterise", "sensitivity": "sensitivity", "sigma": "sigma"}


def require(config, files):
    """Stop at the first input that does not exist, naming the step that makes it."""
    from besig import kit
    for path, maker in files:
        if path.is_file():
            continue
        if maker == "kit" and path.parent == config.build / "kit" and path.name != "header.json":
            raise kit.missing(config, path.stem)
        raise BesigError(f"{path} does not exist" + (f": run `besig {maker}` first" if maker else ""))


def stamp_of(config, step, cell, corner):
    files, sections = inputs(config, step, cell, corner)
    require(config, files)
    return stamp.stamp(config, MODULES[step], [path for path, _ in files], sections)


def stamped(config, step, cell, corner, function):
    """Run one step for a cell and corner unless its output carries the stamp of its present inputs."""
    value = stamp_of(config, step, cell, corner)
    out = config.build / FOLDERS[step] / corner / f"{cell}.json"
    if stamp.current(out, value):
        print(f"{step}: {cell} at {corner} is up to date", flush=True)
        FINISHED.add()
        return
    start = time.monotonic()
    function(stamp=value)
    FINISHED.add()
    print(f"{step}: {cell} at {corner} done in {time.monotonic() - start:.0f} s", flush=True)


def log_run(config, args, step, runner, wall, items):
    """One line a finished invocation in build/runs.jsonl, which reports/library.md sums.

    The line is appended in one write and the log is never read here, so a garbled earlier line costs the step
    nothing; `besig publish` names it.
    """
    from besig import ledger
    selection = "given" if args.cells or args.corners else ("library" if args.library else "sample")
    entry = {"step": step, "selection": selection,
             "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
             "commit": commit(config.root), "cores": len(os.sched_getaffinity(0)),
             "workers": runner.workers, "wall_s": round(wall), "sessions": runner.sessions,
             "runs": runner.runs, "pairs": [list(p) for p in items]}
    log = ledger.log_path(config)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "ab+") as out:
        # a stop during an earlier append can leave its line unfinished; end it, so that it alone is garbled
        cut = False
        if out.seek(0, os.SEEK_END) > 0:
            out.seek(-1, os.SEEK_END)
            cut = out.read(1) != b"\n"
        out.write((("\n" if cut else "") + json.dumps(entry) + "\n").encode())


def step_kit(config, args):
    from besig import kit
    cells = unique([c for c, _ in pairs(config, args)] + list(config.library["cells"])
                   + list(config.slew_target["cells"]))
    out = kit.build(config, cells)
    print(f"kit: {len(cells)} cells read into {out}")


def worker_count(text):
    """The --workers count, refused by the parser before any step starts."""
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"takes a whole number of at least 1, got {text}")
    return count


def runner_for(config, args):
    from besig.spice import Runner
    return Runner(config, args.workers)


def step_target(config, args):
    from besig import target
    start = time.monotonic()
    corners = unique(args.corners or (k for _, k in config.library_pairs))
    for corner in corners:
        config.corner(corner)
    runner = runner_for(config, args)
    for corner in corners:
        path, data = target.write(config, runner, corner)
        last = data["rounds"][-1]
        print(f"target: {corner} slew index ends at {data['extension'][-1] if data['extension'] else data['target']}"
              f" ns, largest output slew {last['output_slew']:.4g} ns ({last['cell']} {last['case']}), {path}")
    log_run(config, args, "target", runner, time.monotonic() - start, [("all cells", c) for c in corners])
    print(f"target: {runner.sessions} ngspice sessions, {runner.runs} transient runs")


def nominal_one(config, runner, cell, corner):
    from besig import characterise
    stamped(config, "nominal", cell, corner,
            lambda **extra: characterise.write(config, runner, cell, corner, **extra))


def sensitivity_one(config, runner, cell, corner):
    from besig import sensitivity
    stamped(config, "sensitivity", cell, corner,
            lambda **extra: sensitivity.write(config, runner, cell, corner, **extra))


def sigma_one(config, cell, corner):
    from besig import sigma
    stamped(config, "sigma", cell, corner, lambda **extra: sigma.write(config, cell, corner, **extra))


def validate_inputs(config, corner, selection):
    """Files and settings that the validation reads at one corner."""
    from besig import slew_target
    build = config.build
    files = [(build / "kit" / "header.json", "kit"), (slew_target.path_of(config, corner), "target")]
    files += [(build / "kit" / f"{cell}.json", "kit") for cell in selection]
    files += [(path, None) for path in stamp.model_files(config)]
    sections = {"kit": config.data["kit"], "nominal": config.nominal, "sensitivity": config.sensitivity,
                "linearity": config.linearity, "validate": config.validate, "distribution": config.distribution,
                "corner": dataclasses.asdict(config.corner(corner)), "selection": selection}
    return files, sections


def validate_one(config, runner, corner, selection):
    from besig import validate
    if not selection:
        print(f"validate: {corner} lists no arc", flush=True)
        FINISHED.add()
        return
    files, sections = validate_inputs(config, corner, selection)
    require(config, files)
    value = stamp.stamp(config, "validate", [path for path, _ in files], sections)
    if stamp.current(validate.path_of(config, corner), value):
        print(f"validate: {corner} is up to date", flush=True)
        FINISHED.add()
        return
    start = time.monotonic()
    runner = runner.tagged("validate")
    groups = ["alpha"] + list(selection) + [f"step:{cell}" for cell in selection]
    before = sum(runner.counted(group, corner)["runs"] for group in groups)
    path = validate.write(config, runner, corner, selection, stamp=value)
    FINISHED.add()
    runs = sum(runner.counted(group, corner)["runs"] for group in groups) - before
    print(f"validate: {corner} done in {time.monotonic() - start:.0f} s, {runs} transient runs, {path}", flush=True)


def montecarlo_inputs(config, corner, chosen):
    """Files and settings that the Monte Carlo reads at one corner."""
    from besig import slew_target, validate
    build = config.build
    files = [(build / "kit" / "header.json", "kit"), (slew_target.path_of(config, corner), "target"),
             (validate.path_of(config, corner), "validate")]
    for cell in chosen["cells"][corner]:
        files += [(build / "kit" / f"{cell}.json", "kit"), (validate.coefficient_path(config, corner, cell), "validate")]
    files += [(path, None) for path in stamp.model_files(config)]
    sections = {"kit": config.data["kit"], "nominal": config.nominal, "sensitivity": config.sensitivity,
                "validate": config.validate, "montecarlo": config.montecarlo,
                "distribution": config.distribution, "corner": dataclasses.asdict(config.corner(corner)),
                "selection": {"cells": chosen["cells"][corner], "points": chosen["points"]}}
    return files, sections


def montecarlo_one(config, runner, corner, chosen, force=False):
    """The Monte Carlo at one corner unless its file carries the stamp of its present inputs; with force its
    coefficients are run again, so the stamp is taken after the run."""
    from besig import montecarlo
    files, sections = montecarlo_inputs(config, corner, chosen)
    require(config, files)
    value = stamp.stamp(config, "montecarlo", [path for path, _ in files], sections)
    if not force and stamp.current(montecarlo.path_of(config, corner), value):
        print(f"montecarlo: {corner} is up to date", flush=True)
        FINISHED.add()
        return
    start = time.monotonic()
    runner = runner.tagged("montecarlo")
    before = sum(runner.counted(cell, corner)["runs"] for cell in chosen["cells"][corner])
    path = montecarlo.write(config, runner, corner, chosen, force, **({} if force else {"stamp": value}))
    if force:
        files, sections = montecarlo_inputs(config, corner, chosen)
        data = json.loads(path.read_text())
        data["stamp"] = stamp.stamp(config, "montecarlo", [file for file, _ in files], sections)
        write_text(path, json.dumps(data, indent=1))
    FINISHED.add()
    runs = sum(runner.counted(cell, corner)["runs"] for cell in chosen["cells"][corner]) - before
    print(f"montecarlo: {corner} done in {time.monotonic() - start:.0f} s, {runs} transient runs, {path}", flush=True)


def liberty_one(config, cell, corner, library=False):
    from besig import liberty
    left = config.build / "lib" / corner / f"{cell}.left_out.json"
    try:
        path, dropped = liberty.write(config, cell, corner, library)
    except liberty.LeftOut as out:
        write_text(left, json.dumps({"cell": cell, "corner": corner, "reasons": out.reasons}, indent=1) + "\n")
        FINISHED.add()
        print(f"liberty: {out}", flush=True)
        return
    FINISHED.add()
    if dropped:
        write_text(left, json.dumps({"cell": cell, "corner": corner, "reasons": [], "arcs": dropped}, indent=1)
                   + "\n")
        for arc, reasons in dropped.items():
            print(f"liberty: {cell} at {corner} arc {arc} left out: " + "; ".join(reasons), flush=True)
    else:
        left.unlink(missing_ok=True)
    print(f"liberty: {path}", flush=True)


def step_nominal(config, args, runner=None):
    items = pairs(config, args)
    runner = runner or runner_for(config, args)
    each(lambda cell, corner: nominal_one(config, runner, cell, corner), items)
    print(f"nominal: {len(items)} cell corners, {runner.sessions} ngspice sessions, {runner.runs} transient runs")


def step_sensitivity(config, args, runner=None):
    items = pairs(config, args)
    runner = runner or runner_for(config, args)
    each(lambda cell, corner: sensitivity_one(config, runner, cell, corner), items)
    print(f"sensitivity: {len(items)} cell corners, {runner.sessions} ngspice sessions, "
          f"{runner.runs} transient runs")


def step_sigma(config, args):
    items = pairs(config, args)
    for cell, corner in items:
        sigma_one(config, cell, corner)
    print(f"sigma: {len(items)} cell corners")


def validation_corners(config, args, items):
    """Corners of the validation list that the step's pairs reach through a listed cell."""
    from besig import validate
    if args.cells or args.corners or not items:
        reached = {corner for cell, corner in items if cell in validate.listed(config, corner, args.library)}
        return [c for c in validate.corners(config) if c in reached]
    return validate.corners(config)


def gate_worst(rows):
    """The row furthest past its allowance, a run with no result first; the first of equal rows."""
    return max(rows, key=lambda r: math.inf if r["simulated"] is None else r["error_ps"] / r["allowed_ps"])


def gate_line(corner, cell, arc, name, rows):
    worst = gate_worst(rows)
    where = f"{worst['kind']} {worst['edge']} at the {worst['point']} point"
    text = ("no result" if worst["simulated"] is None else
            f"linear sum {worst['table'] * 1e3:.2f} ps, direct {worst['simulated'] * 1e3:.2f} ps, off by "
            f"{worst['error_ps']:.2f} ps of {worst['allowed_ps']:.2f} ps ({worst['governed_by']})")
    return (f"validate: {corner} {cell} {arc} {name}: {sum(r['pass'] for r in rows)} of {len(rows)} rows within; "
            f"worst {where}, {text}")


def step_validate(config, args):
    """Run the validation where it is not up to date and print its ranges, scales, draw gate and tail runs. A miss
    fails the step, except with --library, where it is listed and its arc left out. An arc that the validation
    leaves out must be absent from build/lib, where the liberty step leaves it out and `besig place` puts the
    committed files."""
    from besig import report, validate
    start = time.monotonic()
    selection = validate.chosen(config, args.cells, args.library)
    corners = unique(args.corners or validate.corners(config))
    for corner in corners:
        if corner not in validate.corners(config):
            config.corner(corner)
            raise BesigError(f"{corner} is not a corner of the validation (validate.corners in {config.path}), which "
                             f"runs {', '.join(validate.corners(config))}")
    corners = [c for c in corners if selection[c]]
    if not corners:
        raise BesigError("the selected cells are not listed at the selected corners")
    runner = runner_for(config, args)
    each(lambda _, corner: validate_one(config, runner, corner, selection[corner]),
         [("validate", c) for c in corners])
    results = [validate.load(config, corner) for corner in corners]
    log_run(config, args, "validate", runner, time.monotonic() - start, [("validation list", c) for c in corners])
    for result in results:
        corner = result["corner"]
        for cell, entry in result["cells"].items():
            for arc, found in entry["arc_ranges"].items():
                text = ("unresolved, " + found["reason"] if found["range"] is None else
                        f"{found['range']:.1f} times the median ({found['state']}), largest shift "
                        f"{found['largest_shift_v'] * 1e3:.2f} mV")
                scale = entry["scales"][arc]
                print(f"validate: {corner} {cell} {arc} cell range {text}; stated percentile "
                      f"{found['percentile_v'] * 1e3:.2f} mV {'inside' if found['inside'] else 'outside'}; scale "
                      f"{scale['scale']}" + (f", {scale['floor']}" if scale["floor"] else ""))
            for arc in entry["arc_ranges"]:
                step = validate.checked_step(entry, cell, arc, str(validate.path_of(config, corner)))
                rounds = ", ".join(f"scale {x['scale']} gives {x['cap'] or 'none'}" for x in step["rounds"])
                passed = sum(x["pass"] for x in step["coefficients"])
                print(f"validate: {corner} {cell} {arc} step study: "
                      + (f"cap at the slew over {step['points_per_slew']}" if step["settled"] else
                         f"miss, {step['reason']}; runs at the slew over {step['points_per_slew']}")
                      + f" ({rounds}); coefficients {passed} of {len(step['coefficients'])} within a tenth of the "
                      f"bound; Monte Carlo samples at the slew over {step['montecarlo']['points_per_slew']}")
                for name, part in (("draw gate", "draws"), ("tail runs", "tails")):
                    rows = [row for row in entry[part] if row["arc"] == arc]
                    if rows:
                        print(gate_line(corner, cell, arc, name, rows))
            for row in validate.floors(result, cell):
                print(f"validate: {corner} {cell} {row['case']} {row['edge']} at the largest point has sigma "
                      f"{row['sigma_ps']:.2f} ps at scale {row['scale']}; the 1 ps floor governs there")
        for row in result["study"]:
            if not row["pass"]:
                print(f"validate: {corner} {row['cell']} {row['case']} {row['edge']} {row['point']} "
                      f"{row['pattern']}: departure, linear sum {row['table'] * 1e3:.2f} ps, direct "
                      f"{row['simulated'] * 1e3:.2f} ps, {row['error_pct']:.2f}%")
    path = report.write_linearity(config, results, args.report or config.build / "report" / "linearity.md")
    print(f"validate: {len(corners)} corners, {runner.runs} transient runs, report {path}")
    written, missed = [], []
    rows = pending_rows(config.root)
    for result in results:
        corner = result["corner"]
        for cell, arcs in selection[corner].items():
            found = validate.misses(result, cell, arcs, str(validate.path_of(config, corner)))
            for arc, reasons in failing(config, args, "validate", corner, cell, found, rows):
                missed.append(f"{cell} {arc} at {corner}: {reasons[0]}")
            written += left_out(config, args, corner, cell, found, "validate")
    parts = []
    if missed:
        parts.append("validation missed:\n" + "\n".join(missed))
    if written:
        parts.append("arcs that the validation leaves out are still in the written library:\n" + "\n".join(written))
    if parts:
        raise BesigError("\n".join(parts))


def failing(config, args, step, corner, cell, found, rows):
    """Print each missed arc of a cell and give those that fail the step: none with --library, where a miss is
    listed and left out, and otherwise all but those on record in signoff/pending."""
    from besig import validate
    out = []
    for arc, reasons in found.items():
        print(f"{step}: {cell} at {corner} arc {arc} misses: {reasons[0]}"
              + (f" and {len(reasons) - 1} more" if len(reasons) > 1 else ""))
        if args.library:
            continue
        if validate.recorded(config, corner, cell, arc, rows):
            print(f"{step}: {cell} at {corner} arc {arc}: the miss is on record as arc:{cell}/{corner}/{arc} in "
                  "signoff/pending")
        else:
            out.append((arc, reasons))
    return out


def left_out(config, args, corner, cell, found, check):
    """Missed arcs of a cell still in its side file in build/lib: with --library they are left out of it there,
    otherwise they are returned for the error."""
    from besig import liberty, validate
    path = config.build / "lib" / corner / f"{cell}.lib"
    held = validate.still_written(config, corner, cell, list(found))
    for arc in sorted(set(found) - set(held)):
        print(f"{check}: {cell} at {corner} arc {arc} is left out of the written library")
    if not held:
        return []
    if not args.library:
        return [f"{cell} {arc} in {path}" for arc in held]
    kept = liberty.drop_from_build(config, cell, corner, {arc: found[arc] for arc in held})
    for arc in held:
        print(f"{check}: {cell} at {corner} arc {arc} left out of {path}" + ("" if kept else ", which held no other arc"))
    return []


def step_montecarlo(config, args):
    """Run the Monte Carlo where it is not up to date, print its gate by arc class, read the written sigma tables
    back, and fail on a miss. An arc that misses must also be absent from build/lib."""
    from besig import kit, montecarlo, report, validate
    start = time.monotonic()
    chosen = montecarlo.selection(config, args.library)
    named = {cell for cells in chosen["cells"].values() for cell in cells}
    for cell in args.cells or []:
        if cell not in named:
            raise BesigError(f"the Monte Carlo {'library' if args.library else 'sample'} selection has no {cell}; it "
                             f"holds {', '.join(sorted(named))}")
    if args.cells:
        chosen["cells"] = {corner: {cell: arcs for cell, arcs in cells.items() if cell in args.cells}
                           for corner, cells in chosen["cells"].items()}
    corners = unique(args.corners or chosen["corners"])
    for corner in corners:
        if corner not in chosen["corners"]:
            raise BesigError(f"the Monte Carlo {'library' if args.library else 'sample'} selection does not run "
                             f"{corner}; it runs {', '.join(chosen['corners'])}")
    corners = [c for c in corners if chosen["cells"][c]]
    if not corners:
        raise BesigError("the selected cells are not in the Monte Carlo selection at the selected corners")
    runner = runner_for(config, args)
    each(lambda _, corner: montecarlo_one(config, runner, corner, chosen, args.force),
         [("montecarlo", c) for c in corners])
    results = [montecarlo.load(config, corner) for corner in corners]
    missed, held, read, formulas = [], [], {}, []
    pending = pending_rows(config.root)
    for result in results:
        corner = result["corner"]
        where = str(montecarlo.path_of(config, corner))
        cells = montecarlo.checked(result, where)
        for cell, entry in cells.items():
            rows = entry["rows"]
            for name, worst in montecarlo.worst_by_class(rows).items():
                count = [r for r in rows if montecarlo.arc_class(r) == name]
                print(f"montecarlo: {corner} {cell} {name}: {sum(r['pass'] for r in count)} of {len(count)} rows "
                      f"within; worst {worst['case']} at the {worst['point']} point, sigma {worst['table'] * 1e3:.2f} "
                      f"ps linear sum against {worst['simulated'] * 1e3:.2f} ps direct at scale {worst['scale']}, off "
                      f"by {worst['error_ps']:.2f} ps of {worst['allowed_ps']:.2f} ps ({worst['governed_by']})")
            found = montecarlo.misses(result, cell, where)
            for arc, reasons in failing(config, args, "montecarlo", corner, cell, found, pending):
                missed += [f"{cell} {arc}: {text}" for text in reasons]
            held += left_out(config, args, corner, cell, found, "montecarlo")
            for figure in ("mean_shift", "sigma", "skewness"):
                found = [r["analytic"][figure] for r in rows]
                worst = max(found, key=lambda f: f["error_pct"])
                second = max(found, key=lambda f: f["quadrature_error_pct"])
                print(f"montecarlo: {corner} {cell} {figure.replace('_', ' ')} formula against quadrature: "
                      f"{sum(f['quadrature_pass'] for f in found)} of {len(found)} within "
                      f"{rows[0]['analytic']['limit_pct']:g}%, worst {second['quadrature_error_pct']:.2g}%; against "
                      f"{rows[0]['analytic']['draws']:,} draws: {sum(f['pass'] for f in found)} of {len(found)} "
                      f"within, worst {worst['error_pct']:.2f}% with a standard error of "
                      f"{worst['standard_error_pct']:.2f}%")
                for row, f in zip(rows, found):
                    if not f["quadrature_pass"]:
                        formulas.append(f"{cell} {row['case']} {row['table_name']} at the {row['point']} point at "
                                        f"{corner}: {figure.replace('_', ' ')} formula {f['formula']:.6g} against "
                                        f"{f['quadrature']:.6g} by quadrature, {f['quadrature_error_pct']:.3g}%")
            side = config.build / "lib" / corner / f"{cell}.lib"
            if side.is_file():
                tables = montecarlo.written_tables(side, cell, kit.load(config, cell))
                read[(corner, cell)] = (montecarlo.read_back(rows, tables, str(side))
                                        + montecarlo.off_grid(config, runner, corner, cell, result["arcs"][cell],
                                                              entry["scales"], side))
                unread = {}
                for row in read[(corner, cell)]:
                    if not row["pass"]:
                        unread.setdefault(row["arc"], []).append(
                            f"written ocv_sigma_{row['table_name']} at {corner} at the {row['point']} point gives "
                            f"{row['table'] * 1e3:.2f} ps at scale {row['scale']} against "
                            f"{row['simulated'] * 1e3:.2f} ps from the formula")
                print(f"montecarlo: {corner} {cell} written sigma tables: {sum(r['pass'] for r in read[(corner, cell)])}"
                      f" of {len(read[(corner, cell)])} within the bound of the formula on the validation's "
                      f"coefficients")
                if args.library:
                    left_out(config, args, corner, cell, unread, "montecarlo")
                else:
                    missed += [f"{cell} {arc} at {corner}: {text}" for arc, texts in unread.items() for text in texts]
            else:
                print(f"montecarlo: {corner} {cell} has no side file in build/lib to read back")
    path = report.write_montecarlo(config, results, read, args.report or config.build / "report" / "montecarlo.md")
    log_run(config, args, "montecarlo", runner, time.monotonic() - start, [("Monte Carlo", c) for c in corners])
    print(f"montecarlo: {len(corners)} corners, {runner.runs} transient runs, report {path}")
    parts = []
    if missed:
        parts.append("Monte Carlo gate missed:\n" + "\n".join(missed))
    if formulas:
        parts.append("formulas missed their second computation:\n" + "\n".join(formulas))
    if held:
        parts.append("arcs that the Monte Carlo leaves out are still in the written library:\n" + "\n".join(held))
    if parts:
        raise BesigError("\n".join(parts))


def step_liberty(config, args):
    for cell, corner in pairs(config, args):
        liberty_one(config, cell, corner, args.library)


def step_report(config, args):
    from besig import findings, report
    items = pairs(config, args)
    path = report.write(config, items, args.output or config.root / "reports" / "characterisation.md")
    print(f"report: {path}")
    path, found = findings.write(config, items, args.findings or config.root / "reports" / "findings.md",
                                 args.library)
    print(f"report: {len(found['rows'])} arcs ranked at {len(found['corners'])} corners, "
          f"{len(found['departures'])} departures, {path}")


def step_all(config, args):
    from besig import montecarlo, validate
    start = time.monotonic()
    items = pairs(config, args)
    chosen = montecarlo.selection(config, args.library)
    runner = runner_for(config, args)
    step_kit(config, args)

    selection = validate.chosen(config, library=args.library)

    def one(cell, corner):
        if cell is None:
            validate_one(config, runner, corner, selection[corner])
            if corner in chosen["corners"] and chosen["cells"][corner]:
                montecarlo_one(config, runner, corner, chosen)
            return
        nominal_one(config, runner, cell, corner)
        sensitivity_one(config, runner, cell, corner)
        sigma_one(config, cell, corner)

    each(one, [(None, c) for c in validation_corners(config, args, items)] + items)
    for cell, corner in items:
        liberty_one(config, cell, corner, args.library)
    wall = time.monotonic() - start
    log_run(config, args, "all", runner, wall, items)
    print(f"all: {len(items)} cell corners, {wall:.0f} s wall, {runner.workers} workers, "
          f"{runner.sessions} ngspice sessions, {runner.runs} transient runs")


def step_publish(config, args):
    from besig import ledger, report
    args.library = True
    if args.fold:
        if args.cells or args.corners or args.unfinished or getattr(args, "validated", False):
            raise BesigError("--fold reads earlier reports only and takes no --cells, --corners, --unfinished or "
                             "--validated")
        started = not ledger.path_of(config).is_file()
        published = report.publication(config, ledger.fold(config, args.fold))
        for path in report.write_library(config, published):
            print(f"publish: {path}" + (", started from the folded reports" if started and path.suffix == ".json"
                                        else ""))
        return
    items = library_selection(config, args)
    if getattr(args, "validated", False):
        return publish_validated(config, items)
    unfinished = []
    for cell, corner in items:
        built = config.build / "lib" / corner / f"{cell}.lib"
        if not built.is_file() and not built.with_suffix(".left_out.json").is_file():
            unfinished.append((cell, corner))
    if unfinished and not args.unfinished:
        cell, corner = unfinished[0]
        raise BesigError(f"{config.build / 'lib' / corner / f'{cell}.lib'} does not exist and {cell} at {corner} was "
                         "not left out: run `besig all --library` first, or publish with --unfinished")
    done = [item for item in items if item not in unfinished]
    # read and render everything before lib/ changes, so that an error leaves lib/ and the ledger as they were
    entries = ledger.from_build(config, done, running=args.unfinished)
    after = {(c, k): (config.build / "lib" / k / f"{c}.lib").is_file() for c, k in items}
    published = report.publication(config, ledger.merged(ledger.read(config), entries, unfinished), after)
    copy_out(config, items, unfinished, merged_libraries(config, items, after), published)


def merged_libraries(config, items, after):
    """The merged library of each corner that the pairs touch, as it will be once they are copied or removed; None
    for a corner left with no side file."""
    from besig import merge
    libraries = {}
    for corner in unique(k for _, k in items):
        replaced = {c: (config.build / "lib" / k / f"{c}.lib" if after[(c, k)] else None) for c, k in items
                    if k == corner}
        libraries[corner] = (merge.merged(config, corner, replaced) if merge.side_files(config, corner, replaced)
                             else None)
    return libraries


def validated_entry(config, entry, cell, corner):
    """A published pair with the arcs that the validation left out of build/lib, or None where it left none out.
    The side file in build/lib must be the committed one without those arcs' timing groups, byte for byte."""
    from besig import arcs as arcs_step, kit, liberty
    built = config.build / "lib" / corner / f"{cell}.lib"
    left = built.with_suffix(".left_out.json")
    committed = config.root / "lib" / corner / f"{cell}.lib"
    if not left.is_file() or not committed.is_file():
        return None
    found = load_json(left, "validate")
    if found.get("validation") is not True:
        return None
    arcs, reasons = found.get("arcs", {}), found.get("reasons", [])
    if not isinstance(arcs, dict) or not isinstance(reasons, list):
        raise BesigError(f"{left}: arcs is not a table of arcs and reasons")
    named = {a["name"]: a for a in arcs_step.timing_arcs(kit.load(config, cell))}
    dropped = {name: texts for name, texts in arcs.items() if name not in entry["arcs"]}
    if reasons:
        if built.is_file():
            raise BesigError(f"{left} leaves {cell} at {corner} out, but {built} exists")
        return entry | {"written": "left out", "reasons": reasons}
    if not dropped:
        return None
    unknown = [name for name in dropped if name not in named]
    if unknown:
        raise BesigError(f"{left}: {cell} has no arc {unknown[0]}")
    keys = [(named[n]["pin"], named[n]["related_pin"], named[n]["timing_type"], named[n]["when"]) for n in dropped]
    if not built.is_file() or built.read_text() != liberty.leave_out(committed, cell, keys):
        raise BesigError(f"{built} is not {committed} without the timing groups of {', '.join(dropped)}")
    arcs = entry["arcs"] | dropped
    return entry | {"arcs": arcs, "written": "without arcs"}


def publish_validated(config, items):
    """Republish the pairs whose committed side file the library validation has cut down in build/lib, with the
    tables of the run that made them; the ledger keeps that run and adds the arcs left out and their reasons."""
    from besig import ledger, report
    kept = ledger.read(config)
    by_pair = {(p["cell"], p["corner"]): p for p in kept}
    entries = []
    for cell, corner in items:
        if (cell, corner) not in by_pair:
            raise BesigError(f"reports/library.json holds no {cell} at {corner} to republish")
        found = validated_entry(config, by_pair[(cell, corner)], cell, corner)
        if found is not None:
            entries.append(found)
    if not entries:
        print("publish: the validation left no arc of the selected pairs out")
        return
    chosen = [(e["cell"], e["corner"]) for e in entries]
    after = {pair: (config.build / "lib" / pair[1] / f"{pair[0]}.lib").is_file() for pair in chosen}
    published = report.publication(config, ledger.merged(kept, entries), after)
    copy_out(config, chosen, [], merged_libraries(config, chosen, after), published)


def copy_out(config, items, unfinished, libraries, published):
    """Copy the built side files to lib/, remove those left out, and write the merged libraries and the ledger."""
    from besig import merge, report
    for cell, corner in items:
        built = config.build / "lib" / corner / f"{cell}.lib"
        left = config.build / "lib" / corner / f"{cell}.left_out.json"
        committed = config.root / "lib" / corner / f"{cell}.lib"
        if built.is_file():
            write_with(committed, lambda partial: shutil.copyfile(built, partial))
            print(f"publish: {committed}")
        elif (cell, corner) in unfinished:
            committed.unlink(missing_ok=True)
            print(f"publish: {cell} at {corner} not built yet")
        else:
            committed.unlink(missing_ok=True)
            print(f"publish: {cell} at {corner} left out, see {left}")
    for corner, text in libraries.items():
        path = merge.path_of(config, corner)
        if text is None:
            path.unlink(missing_ok=True)
            print(f"publish: {corner} has no side file, so no merged library")
        else:
            print(f"publish: {write_text(path, text)}")
    for path in report.write_library(config, published):
        print(f"publish: {path}")


def step_place(config, args):
    """Committed side files of the library pairs that the sample does not rebuild, beside the rebuilt ones."""
    rebuilt = set(config.sample)
    for cell, corner in library_selection(config, args):
        built = config.build / "lib" / corner / f"{cell}.lib"
        committed = config.root / "lib" / corner / f"{cell}.lib"
        if (cell, corner) in rebuilt:
            if built.is_file():
                state = "rebuilt"
            elif built.with_suffix(".left_out.json").is_file():
                state = "rebuilt and left out"
            else:
                state = "in the sample but not built yet: run `besig all` first"
        elif committed.is_file():
            write_with(built, lambda partial: shutil.copyfile(committed, partial))
            state = "placed as committed"
        else:
            built.unlink(missing_ok=True)
            state = "not in lib/, left out of the library"
        print(f"place: {cell} at {corner}: {state}")


def step_direct(config, args):
    """Direct runs of the written tables of three-state cells, which sign-off loads differently."""
    from besig import direct, kit
    start = time.monotonic()
    given = args.cells or args.corners
    items = pairs(config, argparse.Namespace(**vars(args) | {"library": True}))
    runner = runner_for(config, args)
    if not given:
        items = [(c, k) for c, k in items
                 if any(e.get("three_state") is not None for e in kit.load(config, c)["pins"].values())]
    misses = []
    for cell, corner in list(items):
        if direct.left_out_on_record(config, cell, corner):
            print(f"direct: {cell} at {corner} is left out of the library, and every arc of it is on record in "
                  "signoff/pending")
            items.remove((cell, corner))
            continue
        result = direct.write(config, runner, cell, corner)
        for row in result["rows"]:
            print(f"direct: {cell} at {corner} {row['arc']} {row['name']} {row['place']} "
                  f"({row['slew']:.4g} ns, {row['load']:.4g} pF): table {row['table'] * 1e3:.2f} ps, "
                  f"ngspice {row['simulated'] * 1e3:.2f} ps, off by {row['error_ps']:.2f} ps, "
                  f"{'within' if row['pass'] else 'past'} {row['allowed_ps']:.2f} ps ({row['governed_by']})")
        for arc in result["absent"]:
            print(f"direct: {cell} at {corner} {arc} is not in the side file, which leaves it out")
        if not result["pass"] or not definition_of(config, cell, corner):
            misses.append(f"{cell} at {corner}")
    log_run(config, args, "direct", runner, time.monotonic() - start, items)
    print(f"direct: {len(items)} cell corners, {runner.runs} transient runs")
    if misses:
        raise BesigError("direct runs miss the written tables of " + ", ".join(misses))


def definition_of(config, cell, corner):
    """The definition check of a side file at the kit's corner that holds a disable arc; true elsewhere."""
    from besig import three_state
    from besig.direct import side_file_definition
    if corner != three_state.kit_corner(config):
        return True
    found = side_file_definition(config, cell, config.build / "lib" / corner / f"{cell}.lib")
    if found is None:
        return True
    for row in found["rows"]:
        for name, edge in row["edges"].items():
            print(f"direct: {cell} at {corner} {row['arc']} {name} against the kit: median {edge['median_pct']:.2f}% "
                  f"over {edge['points']} points, worst {edge['worst_pct']:.2f}%"
                  + (f", {'within' if edge['pass'] else 'past'} {row['limit_pct']:g}%" if row["gated"]
                     else ", reported"))
    return all(row["pass"] for row in found["rows"] if row["gated"])


STEPS = {
    "kit": (step_kit, "read cell netlists, header and index grids from the kit"),
    "target": (step_target, "each corner's slew index extension, written to lib/CORNER/slew_target.json"),
    "nominal": (step_nominal, "delay and slew tables and pin capacitances"),
    "sensitivity": (step_sensitivity, "dtau/dVT and dslew/dVT on the sensitivity grid"),
    "sigma": (step_sigma, "mean shift, sigma, skewness tables and 3-sigma tails"),
    "validate": (step_validate, "alpha-power fit, device and cell ranges, validation scale, draw gate and "
                                "sign-pattern study on the validation list"),
    "montecarlo": (step_montecarlo, "sigma of the linear sum against fixed-seed Monte Carlo runs on the selected "
                                    "arcs, and the written sigma tables read back"),
    "liberty": (step_liberty, "one Liberty side file per cell and corner"),
    "report": (step_report, "summary of grids, residuals and reference-point figures"),
    "all": (step_all, "every step in order"),
    "publish": (step_publish, "copy the library's side files to lib/, write one merged library a corner as "
                              "lib/CORNER/besig_CORNER.lib, and write reports/library.md"),
    "direct": (step_direct, "direct runs of the written tables of three-state cells, with their loads"),
    "place": (step_place, "put the committed side files that the sample does not rebuild into build/lib"),
}


SELECTION = {
    "kit": ("cells", "library"),
    "target": ("corners", "workers"),
    "nominal": ("cells", "corners", "workers", "library"),
    "sensitivity": ("cells", "corners", "workers", "library"),
    "sigma": ("cells", "corners", "library"),
    "validate": ("cells", "corners", "workers", "library"),
    "montecarlo": ("cells", "corners", "workers", "library"),
    "liberty": ("cells", "corners", "library"),
    "report": ("cells", "corners", "library"),
    "all": ("cells", "corners", "workers", "library"),
    "publish": ("cells", "corners"),
    "direct": ("cells", "corners", "workers"),
    "place": ("cells", "corners"),
}

FLAG_HELP = {
    "cells": "cells to work on, each a subcircuit of the kit's netlist (default: those of the CI sample, or of "
             "[library] with --library)",
    "corners": "corners to work on, each a [[corner]] of the configuration (default: as for --cells)",
    "workers": "parallel ngspice runs, at least 1 (default: BESIG_WORKERS where set, otherwise the number of "
               "cores available)",
    "library": "the cells and corners of [library], not those of the CI sample",
}

STEP_HELP = {
    ("kit", "cells"): "cells to read besides those that the configuration names",
    ("target", "corners"): "corners to find the slew target of (default: those of [library])",
    ("validate", "cells"): "cells of the validation list (validate.arcs, or validate.library_arcs with --library) "
                           "to validate (default: the whole list)",
    ("validate", "corners"): "corners of validate.corners to validate at (default: all of them)",
    ("validate", "library"): "the list of `make library`, validate.library_arcs, not the CI list; a miss is listed "
                             "and its arc left out instead of failing the step",
    ("montecarlo", "library"): "every arc of validate.library_arcs at both points, not the CI sample; a miss is "
                               "listed and its arc left out instead of failing the step",
    ("montecarlo", "cells"): "cells of the Monte Carlo selection to run (default: the whole selection)",
    ("montecarlo", "corners"): "corners of the Monte Carlo selection to run at (default: all of them)",
    ("publish", "cells"): "cells of [library] to publish (default: all of them)",
    ("publish", "corners"): "corners of [library] to publish (default: all of them)",
    ("place", "cells"): "cells of [library] to place (default: all of them)",
    ("place", "corners"): "corners of [library] to place (default: all of them)",
    ("direct", "cells"): "cells to time (default: the three-state cells of [library])",
}


def parser_of():
    parser = argparse.ArgumentParser(prog="besig")
    parser.add_argument("--config", default="config/besig.toml",
                        help="the configuration file (default config/besig.toml); the build folder, lib/ and "
                             "reports/ are taken from the working directory either way")
    sub = parser.add_subparsers(dest="step", required=True)
    for name, (_, text) in STEPS.items():
        p = sub.add_parser(name, help=text, description=text)
        p.set_defaults(cells=None, corners=None, workers=None, library=False)
        taken = SELECTION[name]
        if "cells" in taken:
            p.add_argument("--cells", nargs="+", metavar="CELL",
                           help=STEP_HELP.get((name, "cells"), FLAG_HELP["cells"]))
        if "corners" in taken:
            p.add_argument("--corners", nargs="+", metavar="CORNER",
                           help=STEP_HELP.get((name, "corners"), FLAG_HELP["corners"]))
        if "workers" in taken:
            p.add_argument("--workers", type=worker_count, metavar="N", help=FLAG_HELP["workers"])
        if "library" in taken:
            p.add_argument("--library", action="store_true",
                           help=STEP_HELP.get((name, "library"), FLAG_HELP["library"]))
        if name == "report":
            p.add_argument("--output", default=None, help="where the characterisation summary goes (default "
                                                          "reports/characterisation.md)")
            p.add_argument("--findings", default=None, help="where the findings go (default reports/findings.md, "
                                                            "plots in build/report)")
        if name == "validate":
            p.add_argument("--report", default=None, help="where the linearity report goes (default "
                                                          "build/report/linearity.md, plots beside it)")
        if name == "montecarlo":
            p.add_argument("--report", default=None, help="where the Monte Carlo report goes (default "
                                                          "build/report/montecarlo.md, plots beside it)")
            p.add_argument("--force", action="store_true",
                           help="run the coefficients of the listed points again before the comparison; the direct "
                                "sample runs still come from their cache")
        if name == "publish":
            p.add_argument("--validated", action="store_true",
                           help="republish the pairs whose committed side file `besig validate --library` or "
                                "`besig montecarlo --library` cut down in build/lib, with the tables of the run "
                                "that made them")
            p.add_argument("--unfinished", action="store_true",
                           help="publish what is built and list the pairs whose build has not finished")
            p.add_argument("--fold", nargs="+", metavar="REPORT", default=None,
                           help="fold earlier reports of `besig publish` into reports/library.json in the order "
                                "given, a later one replacing the pairs of an earlier one, and write "
                                "reports/library.md; reads no build folder")
    return parser


def main(argv=None):
    spice.STOP.clear()
    FINISHED.count = 0
    args = parser_of().parse_args(argv)
    handled = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGINT, interrupted) if handled else None
    try:
        config = config_module.load(args.config)
        STEPS[args.step][0](config, args)
        sys.stdout.flush()
    except BesigError as err:
        print(f"besig: error: {err}", file=sys.stderr)
        return 1
    except BrokenPipeError:
        # the reader of the output has gone, as after `| head`; stop the runs and end without a traceback
        spice.stop()
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1
    except (KeyboardInterrupt, spice.Stopped):
        spice.stop()
        print(f"besig: stopped; {FINISHED.count} cell-corner {'step' if FINISHED.count == 1 else 'steps'} finished "
              "and kept, and a rerun resumes from them", file=sys.stderr)
        return STOPPED
    finally:
        if handled:
            signal.signal(signal.SIGINT, previous)
    return 0


def interrupted(number, frame):
    """Ctrl-C: stop every run at once, then unwind; a second Ctrl-C while the workers wind down is ignored."""
    if spice.STOP.is_set():
        return
    spice.stop()
    raise KeyboardInterrupt


if __name__ == "__main__":
    sys.exit(main())
