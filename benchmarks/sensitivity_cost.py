import sys
from pathlib import Path

from besig import BesigError, arcs, kit, spice
from besig.bench import Point, cases
from besig.characterise import EDGES, Estimator, context, pilot, reference_point
from besig.rtn import Distribution
from workspace import measured, prepare, save
from besig.sensitivity import run_point

TEMPLATE = Path(__file__).with_name("monte_carlo_point.sp")
CELL = "sg13g2_xor2_1"
ARC = "A_X"
CORNERS = ("nom", "v0p6")
SAMPLES = 200


def render(**values):
    text = TEMPLATE.read_text()
    missing = sorted(set(spice.PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise BesigError(f"deck {TEMPLATE.name}: no value for {', '.join(missing)}")
    return spice.PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def monte_carlo(runner, ctx, case, slew, load, estimator, shifts, label):
    """Delay and slew of every draw at one point, both input edges, in one session."""
    devices = [t["name"].lower() for t in ctx.cell["transistors"]]
    if shifts.shape[1] != len(devices):
        raise BesigError(f"{shifts.shape[1]} shift columns for {len(devices)} devices")
    draws = "\n".join(f"compose draw_{name} values {' '.join(spice.number(v) for v in shifts[:, k])}"
                      for k, name in enumerate(devices))
    blocks = []
    for e in EDGES:
        p = Point(e, slew, load, e)
        blocks.append(render(draws=draws, devices=" ".join(devices), count=len(shifts),
                             **ctx.point_values(case, p, estimator(case, p))))
    title = f"{ctx.cell['cell']} {case.name} {ctx.corner.name} monte carlo {label}"
    records = runner.run(f"{ctx.cell['cell']}.{ctx.corner.name}.{case.name}.mc.{label}",
                         ctx.deck(case, title, blocks), len(EDGES) * len(shifts))
    where = f"{ctx.cell['cell']} {case.name} at {ctx.corner.name}, slew {slew} ns, load {load} pF"
    found = {}
    for record in records:
        key = (record.get("point"), int(spice.float_of(record, "sample", where)))
        if key in found:
            raise BesigError(f"{where}: {key} reported twice")
        delay = spice.float_of(record, "delay", where)
        slew_value = spice.float_of(record, "slew", where)
        if slew_value <= 0:
            raise BesigError(f"{where}: draw {key} has slew {slew_value * 1e9} ns")
        found[key] = (delay * 1e9, slew_value * 1e9)
    missing = [(e, k) for e in EDGES for k in range(len(shifts)) if (e, k) not in found]
    if missing:
        raise BesigError(f"{where}: no result for {len(missing)} draws, first {missing[0]}")
    return found


def check_count(where, method, runs, expected):
    if runs != expected:
        raise BesigError(f"{where}: {method} ran {runs} transients, expected {expected}")


def benchmark(setup, runner):
    cell = kit.load(setup, CELL)
    arc_cases = [c for c in cases(cell, arcs.combinational(cell)) if c.arc["name"].startswith(f"{ARC}_")]
    if len(arc_cases) != 2:
        raise BesigError(f"{CELL}: expected two states of arc {ARC}, found {[c.name for c in arc_cases]}")
    grid = cell["grids"][arc_cases[0].arc["pin"]]
    points = {"reference": reference_point(cell, setup), "largest": (grid["index_1"][-1], grid["index_2"][-1])}
    settings = setup.distribution
    shifts = Distribution(settings).draw(cell["transistors"], SAMPLES, int(settings["seed"]))
    step_mv = float(setup.sensitivity["step_mv"])
    sensitivity_runs = len(EDGES) * (1 + 2 * len(cell["transistors"]))
    rows = []
    for corner in CORNERS:
        ctx = context(setup, cell, corner)
        estimator = Estimator()
        # shared set-up, outside both measurements
        for case in arc_cases:
            pilot(runner, ctx, case, grid["index_1"][0], [grid["index_2"][0], grid["index_2"][-1]], estimator)
        for point, (slew, load) in points.items():
            pair = []
            for case in arc_cases:
                where = f"{CELL} {case.name} at {corner}, {point} point"
                _, sens_runs, sens_seconds = measured(runner, run_point, ctx, case, slew, load, estimator,
                                                      step_mv, point)
                check_count(where, "sensitivity", sens_runs, sensitivity_runs)
                _, mc_runs, mc_seconds = measured(runner, monte_carlo, ctx, case, slew, load, estimator,
                                                  shifts, point)
                check_count(where, "Monte Carlo", mc_runs, len(EDGES) * SAMPLES)
                pair.append({"corner": corner, "point": point, "slew_ns": slew, "load_pf": load,
                             "arc": case.arc["name"], "when": case.arc["when"],
                             "sensitivity_runs": sens_runs, "sensitivity_core_s": sens_seconds,
                             "monte_carlo_runs": mc_runs, "monte_carlo_core_s": mc_seconds,
                             "ratio": mc_seconds / sens_seconds})
            per_point = {"sensitivity_core_s_per_lvf_point": sum(r["sensitivity_core_s"] for r in pair),
                         "monte_carlo_core_s_per_lvf_point": sum(r["monte_carlo_core_s"] for r in pair)}
            rows += [r | per_point for r in pair]
    return rows


COLUMNS = [("corner", "corner", "{}"), ("point", "point", "{}"), ("slew ns", "slew_ns", "{:g}"),
           ("load pF", "load_pf", "{:g}"), ("when", "when", "{}"),
           ("sens runs", "sensitivity_runs", "{}"), ("sens core-s", "sensitivity_core_s", "{:.2f}"),
           ("MC runs", "monte_carlo_runs", "{}"), ("MC core-s", "monte_carlo_core_s", "{:.2f}"),
           ("MC/sens", "ratio", "{:.1f}"),
           ("sens core-s/LVF pt", "sensitivity_core_s_per_lvf_point", "{:.2f}"),
           ("MC core-s/LVF pt", "monte_carlo_core_s_per_lvf_point", "{:.2f}")]


def table(rows):
    cells = [[form.format(row[key]) for _, key, form in COLUMNS] for row in rows]
    widths = [max(len(title), *(len(c[i]) for c in cells)) for i, (title, _, _) in enumerate(COLUMNS)]
    lines = ["  ".join(title.rjust(w) for (title, _, _), w in zip(COLUMNS, widths))]
    lines += ["  ".join(c.rjust(w) for c, w in zip(line, widths)) for line in cells]
    return "\n".join(lines)


def main():
    setup, runner = prepare("sensitivity_cost", [CELL])
    rows = benchmark(setup, runner)
    print(f"{CELL} arc {ARC}, {SAMPLES} Monte Carlo draws per state and input edge, one worker")
    print("an LVF table point is one (slew, load) entry: both states and both input edges")
    print(table(rows))
    settings = setup.distribution
    save(setup, "sensitivity_cost", {
        "cell": CELL, "arc": ARC, "corners": list(CORNERS), "samples": SAMPLES, "seed": int(settings["seed"]),
        "step_mv": float(setup.sensitivity["step_mv"]), "workers": runner.workers, "rows": rows})


if __name__ == "__main__":
    try:
        main()
    except BesigError as err:
        sys.exit(f"sensitivity_cost: {err}")
