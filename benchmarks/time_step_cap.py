import sys

import numpy as np

from besig import BesigError, arcs, kit
from besig.bench import Context, Point, cases
from besig.characterise import EDGES, Estimator, context, pilot
from besig.sensitivity import run_point, vector_error
from extreme_points import expectations, points
from workspace import measured, prepare, save

CELLS = ("sg13g2_inv_1", "sg13g2_nor3_1")
CORNERS = ("nom", "v0p6")
SETTINGS = (10, 15, 25)
TIGHT_OPTIONS = "reltol=1e-6"
TIGHT_POINTS_PER_SLEW = 100
LIMIT_PCT = 1.0


def capped(setup, ctx, points_per_slew):
    return Context(ctx.cell, ctx.corner, ctx.header, ctx.models,
                   dict(setup.nominal, points_per_slew=points_per_slew))


def coefficients(result, case, input_edge):
    entry = result[case.output_edge(input_edge)]
    return np.array(entry["delay_g"]) / entry["delay"]


def benchmark(setup, runner):
    rows = []
    step_mv = float(setup.sensitivity["step_mv"])
    for name in CELLS:
        cell = kit.load(setup, name)
        case = cases(cell, arcs.combinational(cell))[0]
        expected = len(EDGES) * (1 + 2 * len(cell["transistors"]))
        grid = cell["grids"][case.arc["pin"]]
        for corner in CORNERS:
            base = context(setup, cell, corner)
            contexts = {n: capped(setup, base, n) for n in SETTINGS}
            contexts["tight"] = capped(setup, base, TIGHT_POINTS_PER_SLEW)
            estimator = Estimator()
            # shared set-up, outside the measurement
            pilot(runner, base, case, grid["index_1"][0], [grid["index_2"][0], grid["index_2"][-1]], estimator)
            for label, (slew, load) in points(setup, cell, corner).items():
                tag = label.replace(" ", "_")
                expect = expectations(runner, base, case, slew, load, estimator, tag)
                results, ms_per_run = {}, {}
                for setting, ctx in contexts.items():
                    options = TIGHT_OPTIONS if setting == "tight" else None
                    results[setting], runs, seconds = measured(runner, run_point, ctx, case, slew, load, expect,
                                                               step_mv, f"{tag}_{setting}", options)
                    if runs != expected:
                        raise BesigError(f"{name} at {corner}, {label}, setting {setting}: {runs} transients, "
                                         f"expected {expected}")
                    ms_per_run[str(setting)] = 1e3 * seconds / runs
                for edge in EDGES:
                    tight = coefficients(results["tight"], case, edge)
                    delay, slew_out = expect(case, Point(edge, slew, load, edge))
                    rows.append({
                        "cell": name, "arc": case.name, "corner": corner, "point": label, "slew_ns": slew,
                        "load_pf": load, "input_edge": edge, "output_edge": case.output_edge(edge),
                        "expected_delay_ns": delay, "expected_slew_ns": slew_out, "runs_per_session": expected,
                        "k_tight": tight.tolist(),
                        "error_pct": {str(n): 100 * vector_error(tight, coefficients(results[n], case, edge))
                                      for n in SETTINGS},
                        "ms_per_run": ms_per_run})
    return rows


def table(rows):
    header = (f"{'cell':14} {'corner':6} {'point':10} {'edge':4} "
              + " ".join(f"{f'err% {n}':>8}" for n in SETTINGS) + " "
              + " ".join(f"{f'ms {n}':>7}" for n in (*SETTINGS, "tight")))
    lines = [header]
    for r in rows:
        lines.append(f"{r['cell']:14} {r['corner']:6} {r['point']:10} {r['input_edge']:4} "
                     + " ".join(f"{r['error_pct'][str(n)]:8.3f}" for n in SETTINGS) + " "
                     + " ".join(f"{r['ms_per_run'][str(n)]:7.1f}" for n in (*SETTINGS, "tight")))
    return "\n".join(lines)


def summary(rows):
    out = {}
    for n in SETTINGS:
        worst = max(rows, key=lambda r: r["error_pct"][str(n)])
        error = worst["error_pct"][str(n)]
        out[str(n)] = {"worst_pct": error, "within_limit": error <= LIMIT_PCT, "cell": worst["cell"],
                       "corner": worst["corner"], "point": worst["point"], "input_edge": worst["input_edge"]}
    return out


def main():
    setup, runner = prepare("time_step_cap", CELLS)
    rows = benchmark(setup, runner)
    worst = summary(rows)
    print(f"error of k against a {TIGHT_OPTIONS} run at points_per_slew {TIGHT_POINTS_PER_SLEW}: largest difference "
          "over the transistors as a share of the largest tight |k|")
    print("ms per transient run is children core time over the session's two input edges, one worker")
    print(table(rows))
    for n in SETTINGS:
        w = worst[str(n)]
        verdict = "within" if w["within_limit"] else "outside"
        print(f"points_per_slew {n:2d}: worst {w['worst_pct']:.3f}% at {w['cell']} {w['corner']} {w['point']} "
              f"{w['input_edge']}, {verdict} the {LIMIT_PCT:g}% limit")
    save(setup, "time_step_cap", {
        "cells": list(CELLS), "corners": list(CORNERS), "settings": list(SETTINGS),
        "tight": {"options": TIGHT_OPTIONS, "points_per_slew": TIGHT_POINTS_PER_SLEW},
        "limit_pct": LIMIT_PCT, "step_mv": float(setup.sensitivity["step_mv"]), "workers": runner.workers,
        "worst": worst, "rows": rows})


if __name__ == "__main__":
    try:
        main()
    except BesigError as err:
        sys.exit(f"time_step_cap: {err}")
