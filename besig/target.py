import json
import math

from besig import BesigError, arcs as arcs_step, characterise, kit, slew_target, write_text
from besig.bench import Point, cases

GENERATOR = "besig target"


def output_slews(runner, ctx, case, slew, load, attempts=12):
    """Output slew of both input edges at one point: a doubling window first, then a run on its estimate."""
    points = [Point(e, slew, load, e) for e in characterise.EDGES]
    window = 1.0
    last = None
    for _ in range(attempts):
        try:
            rough = characterise.run_points(runner, ctx, case, points, lambda c, p: (0.0, window / 4), "window")
            break
        except BesigError as err:
            last = err
            window *= 2
    else:
        raise BesigError(f"{ctx.cell['cell']} {case.name}: no slew at ({slew} ns, {load} pF) after "
                         f"{attempts} windows: {last}")
    found = characterise.run_points(runner, ctx, case, points, lambda c, p: rough[p.key], "target")
    return {e: found[e][1] for e in characterise.EDGES}


def largest(config, runner, corner, cells, slew):
    """The largest output slew of any arc of the cells at their max_capacitance, for one input slew."""
    tasks, where = [], []
    for name in cells:
        cell = kit.load(config, name)
        ctx = characterise.context(config, cell, corner)
        for case in cases(cell, arcs_step.combinational(cell)):
            load = cell["pins"][case.arc["pin"]]["max_capacitance"]
            tasks.append((output_slews, runner, ctx, case, slew, load))
            where.append((name, case.name, load))
    best = None
    for (name, case, load), found in zip(where, characterise.parallel(runner, tasks)):
        for edge, value in found.items():
            if best is None or value > best["output_slew"]:
                best = {"cell": name, "case": case, "input_edge": edge, "load": load, "output_slew": value}
    return best


def round_up(value, digits=4):
    scale = 10.0 ** (math.floor(math.log10(value)) - digits + 1)
    return float(f"{math.ceil(value / scale - 1e-9) * scale:.{digits}g}")


def extension(last, target):
    """Slew points past the kit's last index, at most doubling, ending at the target rounded up."""
    if target <= last:
        return []
    # a ratio just under two keeps each step at most doubling after the four-digit rounding
    steps = math.ceil(math.log(target / last) / math.log(1.999))
    points = [float(f"{last * (target / last) ** (k / steps):.4g}") for k in range(1, steps)]
    return [p for p in points if p > last] + [round_up(target)]


def last_slew(config, name):
    cell = kit.load(config, name)
    out = next(p for p, e in cell["pins"].items() if e["direction"] == "output")
    return cell["grids"][out]["index_1"][-1]


def find(config, runner, corner):
    settings = config.slew_target
    cells = list(settings["cells"])
    limit = float(settings["limit_pct"])
    last = max(last_slew(config, c) for c in cells)
    slew = last
    rounds = []
    previous = None
    for _ in range(int(settings["rounds"])):
        best = largest(config, runner, corner, cells, slew)
        rounds.append({"input_slew": slew, **best})
        value = best["output_slew"]
        if value <= last:
            target = last
            break
        if previous is not None and abs(value - previous) <= limit / 100 * previous:
            target = max(value, previous)
            break
        previous = value
        slew = value
    else:
        raise BesigError(f"slew target at {corner} moved by more than {limit}% after {len(rounds)} rounds: "
                         + ", ".join(f"{r['output_slew']:.4g} ns" for r in rounds))
    return {"generator": GENERATOR, "corner": corner, "vdd": config.corner(corner).vdd, "cells": cells,
            "kit_last_slew": last, "target": target, "extension": extension(last, target),
            "limit_pct": limit, "rounds": rounds}


def write(config, runner, corner):
    data = find(config, runner, corner)
    return write_text(slew_target.path_of(config, corner), json.dumps(data, indent=1) + "\n"), data

