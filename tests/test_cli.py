import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import pytest

import besig
from besig import BesigError, cli, config, spice, validate
from conftest import CONFIG as CONFIG_PATH, ROOT, settled_step


def test_wrong_kit_name_fails(project, capsys):
    path = project / "config" / "besig.toml"
    path.write_text(path.read_text().replace('name = "ihp-sg13g2"', 'name = "nokit"'))
    assert cli.main(["--config", str(path), "kit"]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (project / "build").exists()


@pytest.mark.parametrize("step, missing", [("sensitivity", "kit/sg13g2_inv_1.json"),
                                           ("sigma", "char/nom/sg13g2_inv_1.json"),
                                           ("liberty", "kit/header.json"),
                                           ("report", "char/nom/sg13g2_inv_1.json")])
def test_step_without_its_input_names_the_file(project, capsys, step, missing):
    path = project / "config" / "besig.toml"
    workers = ["--workers", "1"] if "workers" in cli.SELECTION[step] else []
    assert cli.main(["--config", str(path), step, "--cells", "sg13g2_inv_1"] + workers) == 1
    assert str(project / "build" / missing) in capsys.readouterr().err
    assert not (project / "build" / "lib").exists()
    assert not (project / "reports").exists()


def test_unknown_corner_fails(project, capsys):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "sigma", "--corners", "v0p5"]) == 1
    assert "unknown corner 'v0p5'" in capsys.readouterr().err


def test_unknown_cell_fails(project, capsys, kit_files):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "kit", "--cells", "sg13g2_nokit_1"]) == 1
    assert f"sg13g2_nokit_1 is not in the kit's netlist {kit_files['netlist']}" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_cell_outside_the_kit_after_a_kit_step_names_the_netlist(project, capsys, kit_files):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "kit"]) == 0
    capsys.readouterr()
    assert cli.main(["--config", str(path), "nominal", "--cells", "sg13g2_nokit_1", "--workers", "1"]) == 1
    err = capsys.readouterr().err
    assert f"sg13g2_nokit_1 is not in the kit's netlist {kit_files['netlist']}" in err
    assert "run `besig kit` first" not in err
    assert cli.main(["--config", str(path), "nominal", "--cells", "sg13g2_inv_2", "--workers", "1"]) == 1
    assert (f"{project / 'build' / 'kit' / 'sg13g2_inv_2.json'} does not exist: run `besig kit` first"
            in capsys.readouterr().err)
    assert not (project / "build" / "char").exists()


@pytest.mark.parametrize("count", ["0", "-3", "two", "1.5", ""])
@pytest.mark.parametrize("step", [step for step, flags in cli.SELECTION.items() if "workers" in flags])
def test_workers_below_one_or_garbled_fails(project, capsys, step, count):
    path = project / "config" / "besig.toml"
    with pytest.raises(SystemExit) as stop:
        cli.main(["--config", str(path), step, "--workers", count])
    assert stop.value.code == 2
    assert f"argument --workers: takes a whole number of at least 1, got {count}" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_workers_of_one_is_taken():
    assert cli.worker_count("1") == 1
    assert cli.worker_count("12") == 12


@pytest.mark.parametrize("step", ["nominal", "all"])
@pytest.mark.parametrize("value", ["0", "-3", "two", "1.5", ""])
def test_garbled_workers_variable_fails(project, capsys, monkeypatch, value, step):
    monkeypatch.setenv("BESIG_WORKERS", value)
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), step, "--cells", "sg13g2_inv_1"]) == 1
    assert f"BESIG_WORKERS takes a whole number of at least 1, got {value!r}" in capsys.readouterr().err
    assert not (project / "build").exists()


@pytest.mark.parametrize("value, expected", [("1", 1), ("3", 3), (None, len(os.sched_getaffinity(0)))])
def test_workers_variable_or_every_core(project, monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("BESIG_WORKERS", raising=False)
    else:
        monkeypatch.setenv("BESIG_WORKERS", value)
    runner = spice.Runner(config.load(project / "config" / "besig.toml"))
    assert runner.workers == expected
    assert {p.name for p in (project / "build" / "run").iterdir()} == {f"w{i}" for i in range(expected)}


def test_workers_argument_overrides_the_variable(project, monkeypatch):
    monkeypatch.setenv("BESIG_WORKERS", "two")
    assert spice.Runner(config.load(project / "config" / "besig.toml"), 2).workers == 2
    with pytest.raises(BesigError, match="the worker count takes a whole number of at least 1, got 0"):
        spice.Runner(config.load(project / "config" / "besig.toml"), 0)


@pytest.mark.parametrize("flags, words", [
    (["--cells", "sg13g2_nor3_1"],
     "selection has no sg13g2_nor3_1; it holds sg13g2_inv_1, sg13g2_nand2_1, sg13g2_xor2_1"),
    (["--corners", "v1p0"], "sample selection does not run v1p0; it runs nom, v0p6"),
])
def test_monte_carlo_outside_its_selection_fails(project, capsys, flags, words):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "montecarlo", "--workers", "1"] + flags) == 1
    assert words in capsys.readouterr().err
    assert not (project / "build" / "validate").exists()


def test_monte_carlo_without_its_validation_names_the_file(project, capsys):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "montecarlo", "--corners", "v0p6", "--workers", "1"]) == 1
    assert "kit/header.json does not exist: run `besig kit` first" in capsys.readouterr().err


@pytest.mark.parametrize("step", [step for step, flags in cli.SELECTION.items()
                                  if "cells" in flags and step not in ("validate", "montecarlo", "publish", "place")])
def test_unknown_cell_fails_before_any_run(project, capsys, kit_files, step):
    path = project / "config" / "besig.toml"
    workers = ["--workers", "1"] if "workers" in cli.SELECTION[step] else []
    assert cli.main(["--config", str(path), step, "--cells", "sg13g2_inv_1", "sg13g2_nokit_1"] + workers) == 1
    assert capsys.readouterr().err == f"besig: error: sg13g2_nokit_1 is not in the kit's netlist {kit_files['netlist']}\n"
    assert not (project / "build").exists()


@pytest.mark.parametrize("flags, words", [
    (["--cells", "sg13g2_nokit_1"], "sg13g2_nokit_1 is not on the validation list of"),
    (["--cells", "sg13g2_nor3_1"], "sg13g2_nor3_1 is not on the validation list of"),
    (["--corners", "v0p5"], "unknown corner 'v0p5'"),
])
def test_validation_outside_its_list_fails_before_any_run(project, capsys, flags, words):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "validate", "--corners", "nom", "--workers", "1"] + flags) == 1
    err = capsys.readouterr().err
    assert words in err and len(err.splitlines()) == 1
    assert not (project / "build").exists()


def test_validation_corner_outside_its_list_fails(project, capsys):
    path = project / "config" / "besig.toml"
    path.write_text(path.read_text().replace('corners = ["nom", "v1p0", "v0p8", "v0p6"]\nsamples',
                                             'corners = ["nom", "v0p6"]\nsamples'))
    assert cli.main(["--config", str(path), "validate", "--corners", "v1p0", "--workers", "1"]) == 1
    assert "v1p0 is not a corner of the validation (validate.corners in" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_validation_selection_names_its_cells(settings):
    setup = config.load(CONFIG_PATH)
    found = validate.chosen(setup)
    assert list(found) == ["nom", "v1p0", "v0p8", "v0p6"]
    assert list(found["nom"]) == ["sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_nand2_1"]
    assert list(found["v0p6"]) == ["sg13g2_inv_1", "sg13g2_xor2_1"]
    xor2 = {"sg13g2_xor2_1": ["A_X_nB", "A_X_B", "B_X_nA", "B_X_A"]}
    assert validate.chosen(setup, ["sg13g2_xor2_1"]) == dict.fromkeys(found, xor2)
    assert validate.chosen(setup, ["sg13g2_nand2_1"])["v0p6"] == {}
    assert "sg13g2_buf_8" in validate.chosen(setup, library=True)["v0p6"]


def missed_validation(project, step=None):
    """A validation at nom whose one draw row of sg13g2_inv_1 A_Y has no result."""
    from besig.direct import within
    base = {"cell": "sg13g2_inv_1", "arc": "A_Y", "case": "A_Y", "edge": "fall", "point": "largest",
            "slew": 3.763, "load": 0.3, "scale": 4, "shifts_v": [0.01, 0.02]}
    missing = base | {"kind": "delay", "sample": 12, "chosen_by": "largest", "table": 0.02, "simulated": None,
                      "error_ps": None, "error_pct": None, "allowed_ps": None, "governed_by": None, "pass": False,
                      "reason": "no delay or slew in any window"}
    tails = [base | within(0.02, 0.0201, 5.0, 2.0) | {"kind": kind, "run": "upper", "draw": 17, "rank": 998650,
                                                       "quantile": 0.99865, "draws": 1000000, "tail_ps": 20.0}
             for kind in ("delay", "slew")]
    arc_range = {"range": 60.0, "state": "read", "reason": None, "largest_shift_v": 0.006, "percentile": 14.97,
                 "percentile_v": 0.0015, "inside": True}
    cell = {"transistors": [{"name": "XN0"}, {"name": "XP0"}], "arc_ranges": {"A_Y": arc_range},
            "scales": {"A_Y": {"scale": 4, "floor": None}}, "draw": {"largest_draw": 12.0, "samples": 200, "seed": 1},
            "draws": [missing], "tails": tails, "sigmas": [], "steps": {"A_Y": step or settled_step()}}
    path = project / "build" / "validate" / "nom.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": "nom", "cells": {"sg13g2_inv_1": cell}, "study": []}))


@pytest.mark.parametrize("library", [True, False])
def test_library_validation_lists_a_miss_and_ci_fails_on_it(project, capsys, monkeypatch, library):
    # the validation and its report are stubbed, so no ngspice runs and the step reads the file above
    from besig import report
    missed_validation(project)
    monkeypatch.setattr(cli, "validate_one", lambda *_: None)
    monkeypatch.setattr(report, "write_linearity", lambda config, results, path: path)
    path = project / "config" / "besig.toml"
    args = cli.parser_of().parse_args(["--config", str(path), "validate", "--cells", "sg13g2_inv_1", "--corners",
                                       "nom", "--workers", "1"] + (["--library"] if library else []))
    setup = config.load(path)
    line = ("validate: sg13g2_inv_1 at nom arc A_Y misses: draw gate at nom: A_Y fall at the largest point, draw 12 "
            "at scale 4: no delay from the direct run (no delay or slew in any window)")
    if library:
        cli.step_validate(setup, args)
    else:
        with pytest.raises(BesigError, match="^validation missed:\nsg13g2_inv_1 A_Y at nom: draw gate at nom"):
            cli.step_validate(setup, args)
    assert line in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("recorded", [True, False])
def test_step_study_miss_fails_ci_unless_on_record(project, capsys, monkeypatch, recorded):
    from besig import report
    missed_validation(project, settled_step(settled=False))
    if recorded:
        (project / "signoff").mkdir()
        (project / "signoff" / "pending").write_text("arc:sg13g2_inv_1/nom/A_Y  step study misses\n")
    monkeypatch.setattr(cli, "validate_one", lambda *_: None)
    monkeypatch.setattr(report, "write_linearity", lambda config, results, path: path)
    path = project / "config" / "besig.toml"
    args = cli.parser_of().parse_args(["--config", str(path), "validate", "--cells", "sg13g2_inv_1", "--corners",
                                       "nom", "--workers", "1"])
    setup = config.load(path)
    if recorded:
        cli.step_validate(setup, args)
        assert ("validate: sg13g2_inv_1 at nom arc A_Y: the miss is on record as arc:sg13g2_inv_1/nom/A_Y in "
                "signoff/pending") in capsys.readouterr().out.splitlines()
    else:
        with pytest.raises(BesigError, match="^validation missed:\nsg13g2_inv_1 A_Y at nom: step study at nom: the "
                                             "step study does not settle in round 1 at scale 1; A_Y fall, draw 3 at "
                                             "scale 4: no result at the slew over 50; delay and slew shifts 20.000 "
                                             "and 10.000 ps at the slew over 25"):
            cli.step_validate(setup, args)


@pytest.mark.parametrize("step, flag", [("target", "--cells"), ("sigma", "--workers"), ("kit", "--corners"),
                                        ("publish", "--library"), ("place", "--workers")])
def test_flag_that_a_step_does_not_take_is_refused(project, capsys, step, flag):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--config", str(project / "config" / "besig.toml"), step, flag, "1"])
    assert stop.value.code == 2
    assert f"unrecognized arguments: {flag}" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_every_flag_has_help():
    parser = cli.parser_of()
    steps = next(a for a in parser._actions if isinstance(a, argparse._SubParsersAction)).choices
    assert set(steps) == set(cli.STEPS)
    for owner, step in [(parser, None)] + [(steps[name], name) for name in steps]:
        flags = [a for a in owner._actions if a.option_strings and a.dest != "help"]
        assert flags or step is None
        for action in flags:
            assert action.help and len(action.help.split()) >= 3, (step, action.option_strings)


def test_stopped_write_leaves_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "out" / "table.json"
    besig.write_text(path, "old")

    def stopped(*_):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", stopped)
    with pytest.raises(KeyboardInterrupt):
        besig.write_text(path, "new and longer")
    with pytest.raises(KeyboardInterrupt):
        besig.write_with(path, lambda partial: partial.write_text("new"))
    assert path.read_text() == "old"
    assert [p.name for p in path.parent.iterdir()] == ["table.json"]


FAKE_NGSPICE = """#!/bin/sh
echo "$$ $*" >> "$BESIG_STOP_LOG"
exec sleep 300
"""


def test_ctrl_c_stops_with_one_line(project, kit_files):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "kit"]) == 0
    for corner in ("nom", "v1p0", "v0p8"):
        (project / "lib" / corner).mkdir(parents=True)
        shutil.copy(ROOT / "lib" / corner / "slew_target.json", project / "lib" / corner)
    fake = project / "fake"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE_NGSPICE)
    (fake / "ngspice").chmod(0o755)
    log = project / "ngspice.log"
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", BESIG_STOP_LOG=str(log), PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-m", "besig", "--config", str(path), "nominal", "--cells",
                                "sg13g2_nand2_1", "--corners", "nom", "v1p0", "v0p8", "--workers", "1"],
                               cwd=project, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(2000):
        if log.is_file() and log.read_text().endswith("\n"):
            break
        time.sleep(0.01)
    else:
        process.kill()
        pytest.fail("the fake ngspice never started")
    process.send_signal(signal.SIGINT)
    out, err = process.communicate(timeout=120)
    assert process.returncode == cli.STOPPED
    assert err == "besig: stopped; 0 cell-corner steps finished and kept, and a rerun resumes from them\n"
    assert "Traceback" not in out
    runs = log.read_text().splitlines()
    assert len(runs) == 1
    with pytest.raises(ProcessLookupError):
        os.kill(int(runs[0].split()[0]), 0)


def test_output_cut_short_ends_without_a_traceback(project):
    process = subprocess.Popen([sys.executable, "-m", "besig", "place"], cwd=project, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    process.stdout.close()
    err = process.stderr.read()
    assert process.wait(timeout=120) == 1
    assert err == ""


@pytest.mark.parametrize("committed, raised", [(False, False), (True, True)])
def test_ci_validation_passes_over_a_miss_on_record(project, capsys, monkeypatch, committed, raised):
    # on record means listed in signoff/pending and left out of the committed side file
    from besig import kit, report
    missed_validation(project)
    monkeypatch.setattr(cli, "validate_one", lambda *_: None)
    monkeypatch.setattr(report, "write_linearity", lambda config, results, path: path)
    (project / "signoff").mkdir()
    (project / "signoff" / "pending").write_text("arc:sg13g2_inv_1/nom/A_Y  left out of lib/nom\n")
    path = project / "config" / "besig.toml"
    setup = config.load(path)
    if committed:
        kit.build(setup, ["sg13g2_inv_1"])
        (project / "lib" / "nom").mkdir(parents=True)
        shutil.copy(ROOT / "lib" / "nom" / "sg13g2_inv_1.lib", project / "lib" / "nom")
    args = cli.parser_of().parse_args(["--config", str(path), "validate", "--cells", "sg13g2_inv_1", "--corners",
                                       "nom", "--workers", "1"])
    if raised:
        with pytest.raises(BesigError, match="^validation missed:\nsg13g2_inv_1 A_Y at nom"):
            cli.step_validate(setup, args)
    else:
        cli.step_validate(setup, args)
        assert ("validate: sg13g2_inv_1 at nom arc A_Y: the miss is on record as arc:sg13g2_inv_1/nom/A_Y in "
                "signoff/pending") in capsys.readouterr().out.splitlines()
