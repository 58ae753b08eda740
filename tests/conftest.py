import os
import shutil
import tomllib
from pathlib import Path

import pytest

from besig import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "config" / "besig.toml"
SHIPPED_CELLS = ["sg13g2_inv_1", "sg13g2_nor3_1", "sg13g2_buf_8"]


# besig takes the project root from the working directory, so each test runs in its own copy of the project
@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "config").mkdir()
    shutil.copy(CONFIG, tmp_path / "config" / "besig.toml")
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture(scope="session")
def settings():
    return tomllib.loads(CONFIG.read_text())


@pytest.fixture(scope="session")
def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; the kit tests read the installed ihp-sg13g2 kit")
    path = Path(pdk_root) / "ihp-sg13g2"
    if not path.is_dir():
        pytest.fail(f"kit folder {path} does not exist")
    return path


@pytest.fixture(scope="session")
def kit_files(kit_root, settings):
    return {key: kit_root / settings["kit"][key] for key in ("netlist", "liberty", "models", "spiceinit")}


# parse the shipped Liberty once per session; it takes about 2 s
@pytest.fixture(scope="session")
def shipped(kit_files):
    return kit.read_liberty(kit_files["liberty"], SHIPPED_CELLS)

# a validation list without the cells that the liberty tests write, which then need no validation file
OFF_LIST = {"corners": ["nom"], "arcs": [{"cell": "sg13g2_buf_8", "arc": "A_X"}]}


def settled_step(cap=25, scale=4, settled=True, passed=True):
    """A step study of one arc as `besig validate` writes it: settled at a cap, or not, with one coefficient row."""
    unit = {"case": "A_Y", "edge": "fall", "input_edge": "rise", "sample": 3, "scale": scale,
            "cap": cap if settled else None, "reason": None if settled else "no result at the slew over 50",
            "shifts": [{"points_per_slew": 25, "delay": 0.02, "slew": 0.01},
                       {"points_per_slew": 50, "delay": None, "slew": None}],
            "comparisons": [], "shifts_v": [0.01, 0.02]}
    coefficients = [{"kind": "slew", "library": 0.0100, "studied": 0.0103 if not passed else 0.0101,
                     "difference_ps": 0.3 if not passed else 0.1, "tenth_ps": 0.2, "pass": passed, "case": "A_Y",
                     "edge": "fall", "sample": 3, "points_per_slew": cap, "same_runs": False}]
    return {"points_per_slew": cap, "base": 25, "settled": settled, "scale": scale,
            "reason": None if settled else "the step study does not settle in round 1 at scale 1",
            "rounds": [{"round": 1, "scale": 1, "cap": cap if settled else None, "swept": settled, "units": [unit]}],
            "coefficients": coefficients if settled else [],
            "montecarlo": {"points_per_slew": cap, "rows": []}}


def inverter_bench(tmp_path_factory, folder):
    """sg13g2_inv_1 at nom in a build folder of its own: configuration, kit cell, two-worker runner, context and
    its A to Y case."""
    from types import SimpleNamespace
    from besig import arcs, config, spice
    from besig.bench import cases
    from besig.characterise import context
    setup = config.load(CONFIG, root=ROOT)
    setup.build = tmp_path_factory.mktemp(folder) / "build"
    kit.build(setup, ["sg13g2_inv_1"])
    cell = kit.load(setup, "sg13g2_inv_1")
    ctx = context(setup, cell, "nom")
    return SimpleNamespace(setup=setup, cell=cell, runner=spice.Runner(setup, 2), ctx=ctx,
                           case=cases(cell, arcs.combinational(cell))[0])
