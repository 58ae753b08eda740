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
