import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from besig import BesigError, cli, config, save_json, stamp
from conftest import CONFIG

CELL = "sg13g2_inv_1"
STEPS = ("nominal", "sensitivity", "sigma")
NGSPICE = "pdk/ihp-sg13g2/libs.tech/ngspice"
INPUTS = ["build/kit/sg13g2_inv_1.json", "build/kit/header.json", "build/char/nom/sg13g2_inv_1.json",
          "build/sens/nom/sg13g2_inv_1.json", "lib/nom/slew_target.json",
          "build/kit/sg13g2_nand2_1.json", "build/char/v0p6/sg13g2_inv_1.json", "lib/v0p6/slew_target.json"]

# a kit of a few lines: sections, three include forms, one include reached twice, one commented OSDI line
KIT = {
    "libs.tech/ngspice/models/cornerMOSlv.lib": ".LIB mos_tt\n  .include sg13g2_moslv_mod.lib\n.ENDL mos_tt\n"
                                                ".LIB mos_ss\n  .inc 'corners/ss.lib'\n"
                                                '  .lib "sg13g2_moslv_stat.lib" mos_stat\n.ENDL mos_ss\n',
    "libs.tech/ngspice/models/corners/ss.lib": ".include ../sg13g2_moslv_mod.lib\n",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib": ".model sg13_lv_nmos nmos\n",
    "libs.tech/ngspice/models/sg13g2_moslv_stat.lib": ".param mismatch = 0\n",
    "libs.tech/ngspice/osdi/psp103.osdi": "osdi\n",
    "libs.tech/ngspice/osdi/r3_cmc.osdi": "osdi\n",
    "libs.tech/ngspice/.spiceinit": "* add OSDI\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
                                    "*osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'\n",
}


def write_kit(tmp_path, monkeypatch, files=KIT):
    root = tmp_path / "pdk" / "ihp-sg13g2"
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(root.parent))
    return root


def edited_config(project, old="", new=""):
    text = CONFIG.read_text()
    assert old in text, f"{CONFIG} no longer holds {old!r}"
    path = project / "config" / "besig.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text.replace(old, new))
    return config.load(path, root=project)


def edit(path):
    text = path.read_text() if path.is_file() else ""
    path.write_text(text + "\n")


def stamps(setup):
    return {step: cli.stamp_of(setup, step, CELL, "nom") for step in STEPS}


def changed(setup, before):
    return {step for step, value in stamps(setup).items() if value != before[step]}


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(stamp, "_digests", {})
    write_kit(tmp_path, monkeypatch)
    for name in INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(json.dumps({"name": name}) + "\n")
    return tmp_path


@pytest.fixture
def package(tmp_path, monkeypatch):
    copy = tmp_path / "besig"
    shutil.copytree(stamp.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(stamp, "PACKAGE", copy)
    return copy


@pytest.mark.parametrize("name, steps", [
    ("build/char/nom/sg13g2_inv_1.json", {"sensitivity", "sigma"}),
    ("build/sens/nom/sg13g2_inv_1.json", {"sigma"}),
    ("build/kit/sg13g2_inv_1.json", {"nominal", "sensitivity"}),
    ("build/kit/header.json", {"nominal", "sensitivity"}),
    ("lib/nom/slew_target.json", {"nominal"}),
    (f"{NGSPICE}/models/cornerMOSlv.lib", {"nominal", "sensitivity"}),
    (f"{NGSPICE}/models/corners/ss.lib", {"nominal", "sensitivity"}),
    (f"{NGSPICE}/osdi/psp103.osdi", {"nominal", "sensitivity"}),
    (f"{NGSPICE}/.spiceinit", {"nominal", "sensitivity"}),
    # files of another cell or corner, and an OSDI line that is commented out
    ("build/kit/sg13g2_nand2_1.json", set()),
    ("build/char/v0p6/sg13g2_inv_1.json", set()),
    ("lib/v0p6/slew_target.json", set()),
    (f"{NGSPICE}/osdi/r3_cmc.osdi", set()),
])
def test_file_change_reruns_its_readers(project, name, steps):
    setup = edited_config(project)
    before = stamps(setup)
    edit(project / name)
    assert changed(setup, before) == steps


@pytest.mark.parametrize("old, new, steps", [
    ("seed = 20240611", "seed = 20240612", {"sigma"}),
    ("s = 0.902", "s = 0.903", {"sigma"}),
    ("step_mv = 5.0", "step_mv = 4.0", {"sensitivity"}),
    ("reference = [2, 2]", "reference = [2, 3]", {"nominal", "sensitivity"}),
    ("refine_ps = 1.0", "refine_ps = 0.5", {"nominal", "sensitivity"}),
    ("vdd = 1.2", "vdd = 1.3", {"nominal", "sensitivity"}),
    ('pmos = "sg13_lv_pmos"', 'pmos = "sg13_hv_pmos"', {"nominal", "sensitivity"}),
    # settings of another corner, of the slew target and of the library
    ("vdd = 0.6", "vdd = 0.65", set()),
    ("limit_pct = 1.0", "limit_pct = 2.0", set()),
    ('corners = ["nom", "v1p0", "v0p8", "v0p6"]', 'corners = ["nom", "v1p0", "v0p8"]', set()),
])
def test_setting_change_reruns_its_readers(project, old, new, steps):
    before = stamps(edited_config(project))
    assert changed(edited_config(project, old, new), before) == steps


@pytest.mark.parametrize("name, steps", [
    ("decks/delay.sp", set(STEPS)),
    ("decks/sensitivity_point.sp", set(STEPS)),
    ("decks/extra.sp", set(STEPS)),
    ("__init__.py", set(STEPS)),
    ("characterise.py", set(STEPS)),
    ("sensitivity.py", {"sensitivity", "sigma"}),
    ("rtn.py", {"sigma"}),
    ("sigma.py", {"sigma"}),
    ("liberty.py", set()),
    ("report.py", set()),
])
def test_source_change_reruns_its_readers(project, package, name, steps):
    setup = edited_config(project)
    before = stamps(setup)
    edit(package / name)
    stamp._digests.clear()
    assert changed(setup, before) == steps


def test_source_is_hashed_once_a_process(project, package):
    setup = edited_config(project)
    before = stamps(setup)
    edit(package / "decks" / "delay.sp")
    assert changed(setup, before) == set()


def test_missing_input_is_named(project):
    setup = edited_config(project)
    missing = project / "build" / "sens" / "nom" / f"{CELL}.json"
    missing.unlink()
    cli.stamp_of(setup, "nominal", CELL, "nom")
    with pytest.raises(BesigError, match=re.escape(f"{missing} does not exist: run `besig sensitivity` first")):
        cli.stamp_of(setup, "sigma", CELL, "nom")


def test_step_without_stamp_fails(project):
    with pytest.raises(BesigError, match="step liberty has no stamp"):
        cli.inputs(edited_config(project), "liberty", CELL, "nom")


def small_package(tmp_path, monkeypatch, modules):
    folder = tmp_path / "besig"
    folder.mkdir()
    for name, text in modules.items():
        (folder / f"{name}.py").write_text(text)
    monkeypatch.setattr(stamp, "PACKAGE", folder)


MODULES = {
    "__init__": "class BesigError(Exception):\n    pass\n",
    "top": "from besig import BesigError, middle\n",
    "middle": "from besig.bottom import value\n",
    "bottom": "value = 1\n",
    "plain": "import besig.bottom\n",
    "late": "def late():\n    from besig import bottom\n",
    "loop": "from besig import round_trip\n",
    "round_trip": "from besig.loop import name\n",
    "aside": "import os\n",
    "broken": "from besig.gone import value\n",
}


@pytest.mark.parametrize("module, expected", [
    ("top", ["__init__", "bottom", "middle", "top"]),
    ("middle", ["__init__", "bottom", "middle"]),
    ("bottom", ["__init__", "bottom"]),
    ("plain", ["__init__", "bottom", "plain"]),
    ("late", ["__init__", "bottom", "late"]),
    ("loop", ["__init__", "loop", "round_trip"]),
    ("aside", ["__init__", "aside"]),
])
def test_imported(tmp_path, monkeypatch, module, expected):
    small_package(tmp_path, monkeypatch, MODULES)
    assert stamp.imported(module) == expected


@pytest.mark.parametrize("module, missing", [("absent", "absent"), ("broken", "gone")])
def test_imported_unknown_module_fails(tmp_path, monkeypatch, module, missing):
    small_package(tmp_path, monkeypatch, MODULES)
    with pytest.raises(BesigError, match=f"module besig.{missing} does not exist"):
        stamp.imported(module)


def test_imported_in_package():
    assert {"sensitivity", "rtn", "characterise", "__init__"} <= set(stamp.imported("sigma"))
    assert "sensitivity" not in stamp.imported("characterise")
    assert {"__init__", "arcs", "liberty", "validate", "alpha", "montecarlo"} <= set(stamp.imported("liberty"))
    assert not {"cli", "report"} & set(stamp.imported("liberty"))


def test_model_files(tmp_path, monkeypatch):
    root = write_kit(tmp_path, monkeypatch)
    ngspice = root / "libs.tech" / "ngspice"
    assert stamp.model_files(config.load(CONFIG, root=tmp_path)) == sorted([
        ngspice / "models" / "cornerMOSlv.lib", ngspice / "models" / "corners" / "ss.lib",
        ngspice / "models" / "sg13g2_moslv_mod.lib", ngspice / "models" / "sg13g2_moslv_stat.lib",
        ngspice / "osdi" / "psp103.osdi"]) + [ngspice / ".spiceinit", Path(shutil.which("ngspice")).resolve()]


@pytest.mark.parametrize("line", [".include absent.lib", ".inc 'absent.lib'", '.lib "absent.lib" mos_tt'])
def test_model_files_missing_include_fails(tmp_path, monkeypatch, line):
    name = "libs.tech/ngspice/models/corners/ss.lib"
    root = write_kit(tmp_path, monkeypatch, KIT | {name: KIT[name] + line + "\n"})
    missing = root / "libs.tech" / "ngspice" / "models" / "corners" / "absent.lib"
    with pytest.raises(BesigError, match=re.escape(f"model file {missing} does not exist")):
        stamp.model_files(config.load(CONFIG, root=tmp_path))


def test_model_files_without_spiceinit_fails(tmp_path, monkeypatch):
    root = write_kit(tmp_path, monkeypatch)
    (root / "libs.tech" / "ngspice" / ".spiceinit").unlink()
    with pytest.raises(BesigError, match=r"kit file .*\.spiceinit does not exist"):
        stamp.model_files(config.load(CONFIG, root=tmp_path))


def test_model_files_of_installed_kit(tmp_path, kit_root):
    found = stamp.model_files(config.load(CONFIG, root=tmp_path))
    assert kit_root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib" in found
    assert kit_root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod.lib" in found
    assert kit_root / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi" in found
    assert all(path.is_file() for path in found)


@pytest.mark.parametrize("text, expected", [
    ('{"stamp": "abc"}', True),
    ('{"stamp": "abc", "tables": []}', True),
    ('{"stamp": "abd"}', False),
    ('{"tables": []}', False),
    ('["stamp", "abc"]', False),
    ('{"stamp": "abc"', False),
    ("", False),
    (None, False),
])
def test_current(tmp_path, text, expected):
    path = tmp_path / "out.json"
    if text is not None:
        path.write_text(text)
    assert stamp.current(path, "abc") is expected


def test_current_undecodable_file(tmp_path):
    path = tmp_path / "out.json"
    path.write_bytes(b'{"stamp": "\xff"}')
    assert not stamp.current(path, "abc")


def test_stamped_runs_only_on_change(project, capsys):
    setup = edited_config(project)
    calls = []

    def step(**extra):
        calls.append(extra["stamp"])
        save_json(setup, "var", "nom", CELL, extra)

    cli.stamped(setup, "sigma", CELL, "nom", step)
    cli.stamped(setup, "sigma", CELL, "nom", step)
    assert len(calls) == 1
    edit(project / "build" / "sens" / "nom" / f"{CELL}.json")
    cli.stamped(setup, "sigma", CELL, "nom", step)
    assert len(calls) == 2 and calls[0] != calls[1]
    assert capsys.readouterr().out.count(f"sigma: {CELL} at nom is up to date") == 1


def test_stamped_reruns_a_garbled_output(project):
    setup = edited_config(project)
    calls = []
    out = project / "build" / "var" / "nom" / f"{CELL}.json"
    out.parent.mkdir(parents=True)
    out.write_text('{"stamp": ')
    cli.stamped(setup, "sigma", CELL, "nom", lambda **extra: calls.append(extra))
    assert len(calls) == 1


@pytest.mark.parametrize("changed, marked", [("reports/linearity.md", False), ("besig.txt", True)])
def test_commit_leaves_the_reports_out(tmp_path, changed, marked):
    from besig import commit
    (tmp_path / "reports").mkdir()
    for name in ("reports/linearity.md", "besig.txt"):
        (tmp_path / name).write_text("first\n")
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=besig", "-c", "user.email=besig@localhost",
                                                   "commit", "-qm", "first"]):
        subprocess.run(["git", *command], cwd=tmp_path, check=True)
    assert not commit(tmp_path).endswith("with uncommitted changes")
    (tmp_path / changed).write_text("second\n")
    assert commit(tmp_path).endswith("with uncommitted changes") is marked
