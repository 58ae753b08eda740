import os

import pytest

from besig import BesigError, cli, config, spice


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
    assert cli.main(["--config", str(path), step, "--cells", "sg13g2_inv_1", "--workers", "1"]) == 1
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
@pytest.mark.parametrize("step", list(cli.STEPS))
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
    (["--cells", "sg13g2_nor3_1"], "selection has no sg13g2_nor3_1; it holds sg13g2_inv_1, sg13g2_xor2_1"),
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
