import pytest

from besig import cli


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


def test_unknown_cell_fails(project, capsys):
    path = project / "config" / "besig.toml"
    assert cli.main(["--config", str(path), "kit", "--cells", "sg13g2_nocell_1"]) == 1
    assert "sg13g2_nocell_1" in capsys.readouterr().err
    assert not (project / "build").exists()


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
