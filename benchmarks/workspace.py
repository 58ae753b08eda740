import json
import resource
from pathlib import Path

from besig import commit, config, kit, spice

ROOT = Path(__file__).resolve().parent.parent


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measured(runner, task, *args):
    """Result, transient count and children core-seconds of one call."""
    runs, seconds = runner.runs, children_seconds()
    result = task(runner, *args)
    return result, runner.runs - runs, children_seconds() - seconds


def prepare(name, cells, workers=1):
    """Configuration, kit files and a runner, one worker unless told, in the benchmark's own build folder."""
    setup = config.load(ROOT / "config" / "besig.toml", root=ROOT)
    setup.build = setup.build / "benchmarks" / name
    kit.build(setup, list(cells))
    return setup, spice.Runner(setup, workers)


def save(setup, name, data):
    path = setup.build.parent / f"{name}.json"
    path.write_text(json.dumps(data | {"commit": commit(ROOT)}, indent=1))
    print(f"written {path.relative_to(ROOT)}")
