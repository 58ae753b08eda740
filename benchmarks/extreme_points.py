import sys

from besig import BesigError, arcs, kit, slew_target
from besig.bench import Point, cases
from besig.characterise import EDGES, Estimator, context, pilot, reference_point, run_points
from besig.sensitivity import run_point
from workspace import children_seconds, prepare, save

CELLS = ("sg13g2_inv_1", "sg13g2_nor3_1")
CORNERS = ("nom", "v1p0", "v0p8", "v0p6")


def points(setup, cell, corner):
    """The four corners of the cell's slew-extended table grid and its reference point."""
    out = next(p for p, e in cell["pins"].items() if e["direction"] == "output")
    grid = cell["grids"][out]
    path, data = slew_target.load(setup, corner)
    slews = slew_target.extended(grid["index_1"], data, str(path))
    loads = grid["index_2"]
    return {"fast light": (slews[0], loads[0]), "fast heavy": (slews[0], loads[-1]),
            "slow light": (slews[-1], loads[0]), "slow heavy": (slews[-1], loads[-1]),
            "reference": reference_point(cell, setup)}


def expectations(runner, ctx, case, slew, load, estimator, label):
    """Delay and slew simulated at the point itself, as the nominal tables hand them to the sensitivity step.

    The pilot alone guesses the output slew of a slow input ramp low, which would cap the step tighter than
    a library build does.
    """
    found = run_points(runner, ctx, case, [Point(e, slew, load, e) for e in EDGES], estimator, f"expect_{label}")
    return lambda c, p: found[p.input_edge]


def benchmark(setup, runner):
    rows = []
    step_mv = float(setup.sensitivity["step_mv"])
    for name in CELLS:
        cell = kit.load(setup, name)
        case = cases(cell, arcs.combinational(cell))[0]
        count = len(EDGES) * (1 + 2 * len(cell["transistors"]))
        for corner in CORNERS:
            ctx = context(setup, cell, corner)
            estimator = Estimator()
            grid = cell["grids"][case.arc["pin"]]
            # shared set-up, outside the measurement
            pilot(runner, ctx, case, grid["index_1"][0], [grid["index_2"][0], grid["index_2"][-1]], estimator)
            for label, (slew, load) in points(setup, cell, corner).items():
                expected = expectations(runner, ctx, case, slew, load, estimator, label.replace(" ", "_"))
                runs, seconds = runner.runs, children_seconds()
                run_point(runner, ctx, case, slew, load, expected, step_mv, label.replace(" ", "_"))
                runs, seconds = runner.runs - runs, children_seconds() - seconds
                if runs != count:
                    raise BesigError(f"{name} at {corner}, {label}: {runs} transients, expected {count}")
                rows.append({"cell": name, "arc": case.name, "corner": corner, "point": label, "slew_ns": slew,
                             "load_pf": load, "runs": runs, "core_s": seconds, "core_s_per_run": seconds / runs})
    return rows


def main():
    setup, runner = prepare("extreme_points", CELLS)
    rows = benchmark(setup, runner)
    print("core-seconds per transient run of one sensitivity session, one worker")
    print(f"{'cell':14} {'corner':6} {'point':10} {'slew ns':>8} {'load pF':>8} {'runs':>5} {'core-s':>7} "
          f"{'ms/run':>7}")
    for r in rows:
        print(f"{r['cell']:14} {r['corner']:6} {r['point']:10} {r['slew_ns']:8.4g} {r['load_pf']:8.4g} "
              f"{r['runs']:5d} {r['core_s']:7.2f} {1e3 * r['core_s_per_run']:7.1f}")
    save(setup, "extreme_points", {"rows": rows})


if __name__ == "__main__":
    try:
        main()
    except BesigError as err:
        sys.exit(f"extreme_points: {err}")
