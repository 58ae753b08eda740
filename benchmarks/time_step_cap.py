import argparse
import copy
import json
import sys
import time

import numpy as np

from besig import BesigError, arcs, kit, spice, write_text
from besig.bench import Context, Point, cases
from besig.characterise import EDGES, Estimator, context, pilot
from besig.sensitivity import run_point, slew_error, vector_error
from extreme_points import expectations, points
from workspace import measured, prepare, save

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1")
CORNERS = ("nom", "v1p0", "v0p8", "v0p6")
# nom takes every point of extreme_points; the other corners their largest point and the reference
POINTS = {"nom": ("fast light", "fast heavy", "slow light", "slow heavy", "reference")}
OTHER_POINTS = ("slow heavy", "reference")
SETTINGS = (25, 50, 100, 200)
TIGHT_OPTIONS = "reltol=1e-6"
TIGHT_POINTS_PER_SLEW = 800
LIMIT_PCT = 1.0
KINDS = ("delay", "slew", "slew_scaled")


def capped(setup, ctx, points_per_slew):
    return Context(ctx.cell, ctx.corner, ctx.header, ctx.models,
                   dict(setup.nominal, points_per_slew=points_per_slew))


def errors(tight, other):
    """Delay and slew coefficient errors of one edge, in percent.

    The delay is compared on k = dtau/dVT / tau, the slew on dslew/dVT against its own largest coefficient and
    on the scale of the larger of the tight delay and slew vectors, since the slew coefficients are near zero
    where the input ramp sets the output slew.
    """
    return {"delay": 100 * vector_error(np.array(tight["delay_g"]) / tight["delay"],
                                        np.array(other["delay_g"]) / other["delay"]),
            "slew": 100 * vector_error(tight["slew_g"], other["slew_g"]),
            "slew_scaled": 100 * slew_error(tight, other["slew_g"])}


def printed_floor(value_ns, step_mv, scale):
    """The most, in percent of scale, that rounding to the six digits ngspice prints moves the difference of one
    coefficient between two runs: half a unit in the last digit at each shift of each run."""
    unit = 10 ** (np.floor(np.log10(value_ns * 1e-9)) - 5) * 1e9
    return float(100 * unit / (step_mv * 1e-3) / scale)


def selection(setup):
    return {"arcs": "the first state of every combinational arc", "settings": list(SETTINGS), "tight": {"options": TIGHT_OPTIONS, "points_per_slew": TIGHT_POINTS_PER_SLEW},
            "step_mv": float(setup.sensitivity["step_mv"]), "points": {c: list(POINTS.get(c, OTHER_POINTS))
                                                                       for c in CORNERS}}


def point_rows(runner, base, case, contexts, label, slew, load, estimator, step_mv, expected, name, corner):
    """Rows of one arc at one point, both input edges, at each setting and the tight run."""
    rows = []
    tag = f"{case.name}_{label.replace(' ', '_')}"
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
        out = case.output_edge(edge)
        tight = results["tight"][out]
        delay, slew_out = expect(case, Point(edge, slew, load, edge))
        rows.append({
            "cell": name, "arc": case.name, "corner": corner, "point": label, "slew_ns": slew,
            "load_pf": load, "input_edge": edge, "output_edge": out,
            "expected_delay_ns": delay, "expected_slew_ns": slew_out, "runs_per_session": expected,
            "tight_delay_ns": tight["delay"], "tight_slew_ns": tight["slew"],
            "delay_g_tight": tight["delay_g"], "slew_g_tight": tight["slew_g"],
            "coefficients": {str(n): results[n][out] for n in SETTINGS},
            "error_pct": {str(n): errors(tight, results[n][out]) for n in SETTINGS},
            "floor_pct": {"delay": printed_floor(tight["delay"], step_mv, np.max(np.abs(tight["delay_g"]))),
                          "slew": printed_floor(tight["slew"], step_mv, np.max(np.abs(tight["slew_g"])))},
            "ms_per_run": ms_per_run})
    return rows


def pair(setup, name, corner):
    """Rows of one cell at one corner, kept in the build folder so that a rerun or a merge takes them as they are.

    Each pair has its own run folder: processes that share one rewrite its .spiceinit while another's ngspice
    may be reading it.
    """
    path = setup.build / "pairs" / f"{name}.{corner}.json"
    if path.is_file():
        kept = json.loads(path.read_text())
        if kept["selection"] == selection(setup):
            return kept["rows"]
    own = copy.copy(setup)
    own.build = setup.build / "pairs" / f"{name}.{corner}"
    runner = spice.Runner(own, 1)
    step_mv = float(setup.sensitivity["step_mv"])
    cell = kit.load(setup, name)
    first = {}
    for case in cases(cell, arcs.combinational(cell)):
        first.setdefault(case.arc["name"], case)
    expected = len(EDGES) * (1 + 2 * len(cell["transistors"]))
    base = context(setup, cell, corner)
    contexts = {n: capped(setup, base, n) for n in SETTINGS}
    contexts["tight"] = capped(setup, base, TIGHT_POINTS_PER_SLEW)
    start = time.monotonic()
    every = points(setup, cell, corner)
    rows = []
    for case in first.values():
        grid = cell["grids"][case.arc["pin"]]
        estimator = Estimator()
        # shared set-up, outside the measurement
        pilot(runner, base, case, grid["index_1"][0], [grid["index_2"][0], grid["index_2"][-1]], estimator)
        for label in POINTS.get(corner, OTHER_POINTS):
            rows += point_rows(runner, base, case, contexts, label, *every[label], estimator, step_mv, expected,
                               name, corner)
            print(f"{name} {case.name} {corner} {label}: done after {time.monotonic() - start:.0f} s", flush=True)
    write_text(path, json.dumps({"selection": selection(setup), "wall_s": time.monotonic() - start, "rows": rows},
                               indent=1))
    return rows


def table(rows):
    groups = " ".join(" ".join(f"{f'{k[0]}{n}':>7}" for n in SETTINGS) for k in ("d", "s", "S"))
    lines = [f"{'cell':14} {'arc':10} {'corner':6} {'point':10} {'in':4} {'out':4} {groups} {'d flr':>6} {'s flr':>6} "
             + " ".join(f"{f'ms {n}':>7}" for n in (*SETTINGS, "tight"))]
    for r in rows:
        errors_pct = " ".join(" ".join(f"{r['error_pct'][str(n)][kind]:7.3f}" for n in SETTINGS) for kind in KINDS)
        floors = f"{r['floor_pct']['delay']:6.3f} {r['floor_pct']['slew']:6.3f}"
        lines.append(f"{r['cell']:14} {r['arc']:10} {r['corner']:6} {r['point']:10} {r['input_edge']:4} "
                     f"{r['output_edge']:4} "
                     f"{errors_pct} {floors} "
                     + " ".join(f"{r['ms_per_run'][str(n)]:7.1f}" for n in (*SETTINGS, "tight")))
    return "\n".join(lines)


def worst(rows, setting, kind):
    row = max(rows, key=lambda r: r["error_pct"][str(setting)][kind])
    return {"error_pct": row["error_pct"][str(setting)][kind], "cell": row["cell"], "arc": row["arc"],
            "point": row["point"],
            "input_edge": row["input_edge"], "output_edge": row["output_edge"]}


def summary(rows):
    out = {}
    for corner in dict.fromkeys(r["corner"] for r in rows):
        mine = [r for r in rows if r["corner"] == corner]
        worsts = {str(n): {kind: worst(mine, n, kind) for kind in KINDS} for n in SETTINGS}
        passing = [n for n in SETTINGS if all(worsts[str(n)][k]["error_pct"] <= LIMIT_PCT for k in ("delay", "slew"))]
        resolved = [n for n in SETTINGS if all(r["error_pct"][str(n)][k] <= max(LIMIT_PCT, r["floor_pct"][k])
                                               for r in mine for k in ("delay", "slew"))]
        out[corner] = {"passing": passing, "coarsest": passing[0] if passing else None,
                       "passing_within_floor": resolved, "coarsest_within_floor": resolved[0] if resolved else None,
                       "worst": worsts}
    return out


def report(rows, summaries):
    print(f"coefficient errors against a {TIGHT_OPTIONS} run at points_per_slew {TIGHT_POINTS_PER_SLEW}, in percent:"
          " the largest difference over the transistors as a share of the largest tight coefficient")
    print("d: k = dtau/dVT / tau; s: dslew/dVT; S: dslew/dVT on the scale of the larger of the tight dtau/dVT and "
          "dslew/dVT vectors")
    print("d flr, s flr: the most that the six digits ngspice prints can move the delay and slew errors")
    print("ms per transient run is children core time over the session's two input edges, one worker")
    print(table(rows))
    for corner, entry in summaries.items():
        print(f"{corner}: worst delay / slew / scaled slew error per setting")
        for n in SETTINGS:
            w = entry["worst"][str(n)]
            print(f"  {n:3d}: " + ", ".join(
                f"{kind} {w[kind]['error_pct']:.3f}% ({w[kind]['cell']} {w[kind]['arc']} {w[kind]['point']} "
                f"{w[kind]['input_edge']}>{w[kind]['output_edge']})" for kind in KINDS))
        coarsest = entry["coarsest"]
        if coarsest is None:
            print(f"  no setting keeps every delay and slew error within {LIMIT_PCT:g}%")
        else:
            print(f"  coarsest setting with every delay and slew error within {LIMIT_PCT:g}%: {coarsest}; "
                  f"passing: {', '.join(map(str, entry['passing']))}")
        resolved = entry["passing_within_floor"]
        print(f"  within {LIMIT_PCT:g}% or the printed-digit floor: "
              + (f"coarsest {resolved[0]}; passing: {', '.join(map(str, resolved))}" if resolved else "no setting"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", nargs="+", choices=CELLS, default=CELLS)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    args = parser.parse_args()
    setup, _ = prepare("time_step_cap", CELLS)
    start = time.monotonic()
    rows = [r for corner in CORNERS if corner in args.corners
            for name in CELLS if name in args.cells for r in pair(setup, name, corner)]
    summaries = summary(rows)
    report(rows, summaries)
    print(f"wall time of this invocation {time.monotonic() - start:.0f} s")
    if set(args.cells) != set(CELLS) or set(args.corners) != set(CORNERS):
        print("a part of the benchmark: its pairs are kept, and a run over every cell and corner gathers and saves "
              "the whole")
        return
    wall = {f"{r['cell']}.{r['corner']}": json.loads(
        (setup.build / "pairs" / f"{r['cell']}.{r['corner']}.json").read_text())["wall_s"] for r in rows}
    save(setup, "time_step_cap", selection(setup) | {
        "cells": list(CELLS), "corners": list(CORNERS), "limit_pct": LIMIT_PCT, "workers": 1,
        "pair_wall_s": wall, "summary": summaries, "rows": rows})


if __name__ == "__main__":
    try:
        main()
    except BesigError as err:
        sys.exit(f"time_step_cap: {err}")
