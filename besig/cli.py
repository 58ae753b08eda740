import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from besig import BesigError, config as config_module


def pairs(config, args):
    cells = args.cells or config.run["cells"]
    corners = args.corners or config.run["corners"]
    for corner in corners:
        config.corner(corner)
    return cells, corners, [(cell, corner) for corner in corners for cell in cells]


def each(function, items, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [(item, pool.submit(function, *item)) for item in items]
        failures = []
        for item, future in futures:
            try:
                future.result()
            except BesigError as err:
                failures.append(f"{item[0]} at {item[1]}: {err}")
    if failures:
        raise BesigError("\n".join(failures))


def step_kit(config, args):
    from besig import kit
    cells, _, _ = pairs(config, args)
    out = kit.build(config, cells)
    print(f"kit: {len(cells)} cells read into {out}")


def runner_for(config, args):
    from besig.spice import Runner
    return Runner(config, args.workers)


def step_nominal(config, args, runner=None):
    from besig import characterise
    runner = runner or runner_for(config, args)
    _, _, items = pairs(config, args)
    each(lambda cell, corner: characterise.write(config, runner, cell, corner), items, runner.workers)
    print(f"nominal: {len(items)} cell corners, {runner.sessions} ngspice sessions, {runner.runs} transient runs")


def step_sensitivity(config, args, runner=None):
    from besig import sensitivity
    runner = runner or runner_for(config, args)
    _, _, items = pairs(config, args)
    each(lambda cell, corner: sensitivity.write(config, runner, cell, corner), items, runner.workers)
    print(f"sensitivity: {len(items)} cell corners, {runner.sessions} ngspice sessions, {runner.runs} transient runs")


def step_sigma(config, args):
    from besig import sigma
    _, _, items = pairs(config, args)
    for cell, corner in items:
        sigma.write(config, cell, corner)
    print(f"sigma: {len(items)} cell corners")


def step_liberty(config, args):
    from besig import liberty
    _, _, items = pairs(config, args)
    for cell, corner in items:
        try:
            path = liberty.write(config, cell, corner)
        except liberty.LeftOut as left:
            print(f"liberty: {left}")
            continue
        print(f"liberty: {path}")


def step_report(config, args):
    from besig import report
    _, _, items = pairs(config, args)
    path = report.write(config, items, args.output or config.root / "reports" / "characterisation.md")
    print(f"report: {path}")


def step_all(config, args):
    start = time.monotonic()
    step_kit(config, args)
    runner = runner_for(config, args)
    step_nominal(config, args, runner)
    step_sensitivity(config, args, runner)
    step_sigma(config, args)
    step_liberty(config, args)
    print(f"all: {time.monotonic() - start:.0f} s wall, {runner.workers} workers")


STEPS = {
    "kit": (step_kit, "read cell netlists, header and index grids from the kit"),
    "nominal": (step_nominal, "delay and slew tables and pin capacitances"),
    "sensitivity": (step_sensitivity, "dtau/dVT and dslew/dVT on the sensitivity grid"),
    "sigma": (step_sigma, "mean shift, sigma, skewness tables and 3-sigma tails"),
    "liberty": (step_liberty, "one Liberty side file per cell and corner"),
    "report": (step_report, "summary of grids, residuals and reference-point figures"),
    "all": (step_all, "every step in order"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="besig")
    parser.add_argument("--config", default="config/besig.toml")
    sub = parser.add_subparsers(dest="step", required=True)
    for name, (_, text) in STEPS.items():
        p = sub.add_parser(name, help=text)
        p.add_argument("--cells", nargs="+")
        p.add_argument("--corners", nargs="+")
        p.add_argument("--workers", type=int, default=None)
        if name == "report":
            p.add_argument("--output", default=None)
    args = parser.parse_args(argv)
    try:
        config = config_module.load(args.config)
        STEPS[args.step][0](config, args)
    except BesigError as err:
        print(f"besig: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
