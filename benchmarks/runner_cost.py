import argparse
import re
import sys
import time

import numpy as np

from besig import BesigError, arcs, kit
from besig.bench import Context, Point, cases
from besig.characterise import Estimator, context, grid_points, pilot, point_key, simulate_grid
from besig.rtn import Distribution
from besig.sensitivity import gather, slew_error
from workspace import children_seconds, prepare, save

CELLS = ("sg13g2_nor3_1", "sg13g2_mux2_1")
CORNERS = ("nom", "v0p6")
# a tenth of the validation's 5% or 2 ps for delay, slew and their sigma, and a tenth of 1% for the coefficients
LIMIT_PCT = 0.5
LIMIT_PS = 0.2
COEFFICIENT_PCT = 0.1
STEP_LIMIT = re.compile(r"^(\s*tran \S+ \S+) 0 \S+$", re.M)


class OldContext(Context):
    """The runner before this benchmark's change: every run to the full stop, and no largest step given, so that
    ngspice takes the smaller of the step and a fiftieth of the stop."""

    def point_values(self, case, point, estimate, full=False):
        return super().point_values(case, point, estimate, True)

    def deck(self, case, title, blocks, shifts=None, options=None):
        return STEP_LIMIT.sub(r"\1", super().deck(case, title, blocks, shifts, options))

    def capped(self, points_per_slew):
        other = OldContext(self.cell, self.corner, self.header, self.models,
                           dict(self.nominal, points_per_slew=points_per_slew))
        other.load_offset = dict(self.load_offset)
        return other


def old(ctx):
    other = OldContext(ctx.cell, ctx.corner, ctx.header, ctx.models, ctx.nominal)
    other.load_offset = dict(ctx.load_offset)
    return other


def timed(runner, task, *args):
    runs, reruns, wall, core = runner.runs, runner.reruns, time.monotonic(), children_seconds()
    result = task(*args)
    return result, {"runs": runner.runs - runs, "reruns": runner.reruns - reruns,
                    "wall_s": time.monotonic() - wall, "core_s": children_seconds() - core}


def nominal(runner, ctx, all_cases, index_1, index_2, estimator, label):
    results = {c.name: {} for c in all_cases}
    simulate_grid(runner, ctx, all_cases, lambda c: grid_points(c, index_1, index_2), estimator, results, label,
                  label)
    return results


def coefficients(runner, ctx, all_cases, places, estimator, step_mv, label, per_session):
    store = {}
    gather(runner, ctx, all_cases, places, estimator, step_mv, label, store, label, per_session=per_session)
    return store


def change(first, second):
    """Difference of two values in percent of the first and in ps, the values in ns."""
    return 100 * abs(second - first) / abs(first), 1e3 * abs(second - first)


def worst(rows, key):
    return max(rows, key=lambda r: r[key], default=None)


def compare(all_cases, old_grid, new_grid, old_store, new_store, moments):
    values, gains = [], []
    for case in all_cases:
        for key, before in old_grid[case.name].items():
            after = new_grid[case.name][key]
            for kind, a, b in (("delay", before[0], after[0]), ("slew", before[1], after[1])):
                pct, ps = change(a, b)
                values.append({"kind": kind, "case": case.name, "point": key, "pct": pct, "ps": ps,
                               "within": pct <= LIMIT_PCT or ps <= LIMIT_PS})
    for key, before in old_store.items():
        after = new_store[key]
        for edge, a in before.items():
            b = after[edge]
            for kind in ("delay", "slew"):
                pct, ps = change(a[kind], b[kind])
                values.append({"kind": f"sensitivity {kind}", "case": key[0], "point": f"{edge} {key[1]:g} {key[2]:g}",
                               "pct": pct, "ps": ps, "within": pct <= LIMIT_PCT or ps <= LIMIT_PS})
                sigma_a = float(np.sqrt(np.square(a[f"{kind}_g"]) @ moments[:, 1]))
                sigma_b = float(np.sqrt(np.square(b[f"{kind}_g"]) @ moments[:, 1]))
                pct, ps = change(sigma_a, sigma_b)
                values.append({"kind": f"{kind} sigma", "case": key[0], "point": f"{edge} {key[1]:g} {key[2]:g}",
                               "pct": pct, "ps": ps, "within": pct <= LIMIT_PCT or ps <= LIMIT_PS})
            scale = np.max(np.abs(a["delay_g"]))
            gains.append({"kind": "delay_g", "case": key[0], "point": f"{edge} {key[1]:g} {key[2]:g}",
                          "pct": 100 * float(np.max(np.abs(np.subtract(b["delay_g"], a["delay_g"]))) / scale)})
            gains.append({"kind": "slew_g", "case": key[0], "point": f"{edge} {key[1]:g} {key[2]:g}",
                          "pct": 100 * slew_error(a, b["slew_g"])})
    for row in gains:
        row["within"] = row["pct"] <= COEFFICIENT_PCT
    return values, gains


def benchmark(setup, runner, cell_name, corner, per_session):
    cell = kit.load(setup, cell_name)
    all_cases = cases(cell, arcs.timing_arcs(cell))
    out = next(p for p, e in cell["pins"].items() if e["direction"] == "output")
    grid = cell["grids"][out]
    index_1, index_2 = list(grid["index_1"]), list(grid["index_2"])
    i, j = setup.sensitivity["reference"]
    places = [(s, c) for s in (index_1[0], index_1[i], index_1[-1]) for c in (index_2[0], index_2[j], index_2[-1])]
    new_ctx = context(setup, cell, corner)
    old_ctx = old(new_ctx)
    estimator = Estimator()
    for case in all_cases:
        pilot(runner, new_ctx, case, index_1[0], [index_2[0], index_2[-1]], estimator)
    step_mv = float(setup.sensitivity["step_mv"])
    cap = setup.coefficient_cap(corner)
    old_grid, old_nominal = timed(runner, nominal, runner, old_ctx, all_cases, index_1, index_2, estimator,
                                  "old_grid")
    new_grid, new_nominal = timed(runner, nominal, runner, new_ctx, all_cases, index_1, index_2, estimator,
                                  "new_grid")
    # both runners take their estimates from the same tables, so that each point has one step cap
    for case in all_cases:
        for e in case.input_edges:
            delay = np.array([[new_grid[case.name][point_key(e, s, c)][0] for c in index_2] for s in index_1])
            slew = np.array([[new_grid[case.name][point_key(e, s, c)][1] for c in index_2] for s in index_1])
            estimator.tables[(case.name, e)] = (index_1, index_2, delay, slew)
    old_store, old_sensitivity = timed(runner, coefficients, runner, old_ctx.capped(cap), all_cases, places,
                                       estimator, step_mv, "old_sensitivity", 1)
    new_store, new_sensitivity = timed(runner, coefficients, runner, new_ctx.capped(cap), all_cases, places,
                                       estimator, step_mv, "new_sensitivity", per_session)
    distribution = Distribution(setup.distribution)
    moments = np.array([distribution.moments(t["w"], t["l"]) for t in cell["transistors"]])
    values, gains = compare(all_cases, old_grid, new_grid, old_store, new_store, moments)
    points = len(old_store)
    return {"cell": cell_name, "corner": corner, "cases": len(all_cases), "grid_points": len(index_1) * len(index_2),
            "sensitivity_points": points, "cap": cap,
            "old": {"nominal": old_nominal, "sensitivity": old_sensitivity},
            "new": {"nominal": new_nominal, "sensitivity": new_sensitivity},
            "worst_value_pct": worst(values, "pct"), "worst_value_ps": worst(values, "ps"),
            "worst_coefficient": worst(gains, "pct"),
            "misses": [r for r in values + gains if not r["within"]]}


def line(row):
    old_s, new_s = row["old"]["sensitivity"], row["new"]["sensitivity"]
    old_n, new_n = row["old"]["nominal"], row["new"]["nominal"]
    points = row["sensitivity_points"]
    return (f"{row['cell']:14} {row['corner']:5} "
            f"sens s/point {old_s['wall_s'] / points:7.3f} {new_s['wall_s'] / points:7.3f} "
            f"({old_s['wall_s'] / new_s['wall_s']:.2f}x)  "
            f"core ms/run {1e3 * old_s['core_s'] / old_s['runs']:6.1f} {1e3 * new_s['core_s'] / new_s['runs']:6.1f}  "
            f"nominal core ms/run {1e3 * old_n['core_s'] / old_n['runs']:6.1f} "
            f"{1e3 * new_n['core_s'] / new_n['runs']:6.1f} ({old_n['core_s'] / new_n['core_s']:.2f}x)  "
            f"reruns {new_n['reruns'] + new_s['reruns']}  "
            f"worst {row['worst_value_pct']['pct']:.3f}% {row['worst_value_ps']['ps']:.3f} ps, "
            f"k {row['worst_coefficient']['pct']:.3f}%  misses {len(row['misses'])}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args()
    setup, runner = prepare("runner_cost", options.cells, options.workers)
    per_session = int(setup.sensitivity["points_per_session"])
    rows = []
    for cell_name in options.cells:
        for corner in options.corners:
            rows.append(benchmark(setup, runner, cell_name, corner, per_session))
            print(line(rows[-1]), flush=True)
    old_seconds = sum(r["old"][s]["wall_s"] for r in rows for s in ("nominal", "sensitivity"))
    new_seconds = sum(r["new"][s]["wall_s"] for r in rows for s in ("nominal", "sensitivity"))
    print(f"old {old_seconds:.1f} s, new {new_seconds:.1f} s, ratio {old_seconds / new_seconds:.2f} on "
          f"{runner.workers} workers")
    save(setup, "runner_cost", {"workers": runner.workers, "points_per_session": per_session,
                                "limit_pct": LIMIT_PCT, "limit_ps": LIMIT_PS, "coefficient_pct": COEFFICIENT_PCT,
                                "old_s": old_seconds, "new_s": new_seconds, "rows": rows})
    if any(r["misses"] for r in rows):
        sys.exit(f"runner_cost: {sum(len(r['misses']) for r in rows)} values moved past a tenth of their bound")


if __name__ == "__main__":
    try:
        main()
    except BesigError as err:
        sys.exit(f"runner_cost: {err}")
