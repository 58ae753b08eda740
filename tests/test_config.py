import re
import shutil

import pytest

from besig import BesigError, cli, config
from conftest import CONFIG


def edited(project, edit):
    path = project / "config" / "besig.toml"
    text = path.read_text()
    changed = edit(text)
    assert changed != text, f"the edit no longer applies to {CONFIG}"
    path.write_text(changed)
    return path


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def without_corners(text):
    return 'corner = "nom"\n' + re.sub(r"\[\[corner\]\]\n(.+\n)+\n", "", text)


@pytest.mark.parametrize("edit, step, words", [
    (replaced("vdd = 1.2\n", 'vdd = "1.2V"\n'), "sigma", "corner 'nom': vdd must be a positive number, not '1.2V'"),
    (replaced('build = "build"', "build = 5"), "sigma", "build must be a non-empty string, not 5"),
    (without_corners, "sigma", "corner must be a list of at least one table, not 'nom'"),
    (replaced("mu = -0.15\n", ""), "sigma", "missing key 'distribution.mu'"),
    (replaced("vdd = 1.2\n", ""), "sigma", "corner 'nom': missing key 'vdd'"),
    (replaced("samples = 200", 'samples = "two hundred"'), "validate",
     "validate.samples must be a whole number of at least 2, not 'two hundred'"),
    (replaced("samples = 200", "sampels = 200"), "validate",
     "missing key 'validate.samples' and unknown key 'validate.sampels'"),
    (replaced("temp = 25\n", "tmp = 25\n"), "sigma", "corner 'nom': missing key 'temp' and unknown key 'tmp'"),
])
def test_fault_stops_before_any_run(project, capsys, edit, step, words):
    edited(project, edit)
    assert cli.main(["--config", "config/besig.toml", step]) == 1
    assert capsys.readouterr().err == f"besig: error: config/besig.toml: {words}\n"
    assert not (project / "build").exists()


@pytest.mark.parametrize("old, new, words", [
    ('nmos = "sg13_lv_nmos"', "nmos = 1", "kit.nmos must be a string, not 1"),
    ("bootstrap = 1000", "bootstrap = 1000.5", "montecarlo.bootstrap must be a positive whole number, not 1000.5"),
    ("mu = -0.15", "mu = true", "distribution.mu must be a number, not True"),
    ("shifts_mv = [1, 2, 5, 10, 20, 40, 80, 160]", "shifts_mv = 5",
     "linearity.shifts_mv must be a list of rising positive numbers, not 5"),
    ('corners = ["nom", "v1p0", "v0p8", "v0p6"]\nsamples', 'corners = "nom"\nsamples',
     "validate.corners must be a list of at least one string, not 'nom'"),
    ("nmos = {width_um = 0.74, length_um = 0.13}", "nmos = 0.74", "linearity.nmos must be a table, not 0.74"),
    ("points_per_slew = {nom = 50,", "points_per_slew = {nom = 50.5,",
     "sensitivity.points_per_slew must be a table of corners, each a positive whole number, not a table"),
    ("points_per_slew = {nom = 50,", "points_per_slew = {nom = 0,",
     "sensitivity.points_per_slew must be a table of corners, each a positive whole number, not a table"),
    ("points_per_slew = {nom = 50,", "points_per_slew = {",
     "sensitivity.points_per_slew has no cap for corner 'nom'"),
    ("points_per_slew = {nom = 50,", "points_per_slew = {nom = 50, v0p4 = 25,",
     "sensitivity.points_per_slew names unknown corner 'v0p4'"),
])
def test_value_of_the_wrong_kind_fails(project, old, new, words):
    path = edited(project, replaced(old, new))
    with pytest.raises(BesigError, match=re.escape(f"{path}: {words}")):
        config.load(path)


def test_sample_count_limit(project):
    assert config.load(edited(project, replaced("samples = 200", "samples = 2"))).validate["samples"] == 2
    path = edited(project, replaced("samples = 2", "samples = 1"))
    with pytest.raises(BesigError, match=re.escape(f"{path}: validate.samples must be a whole number of at least 2, "
                                                   "not 1")):
        config.load(path)


def test_build_follows_the_working_directory(tmp_path, monkeypatch):
    work, elsewhere = tmp_path / "work", tmp_path / "elsewhere" / "config"
    work.mkdir()
    elsewhere.mkdir(parents=True)
    shutil.copy(CONFIG, elsewhere / "besig.toml")
    monkeypatch.chdir(work)
    assert cli.main(["--config", str(elsewhere / "besig.toml"), "kit"]) == 0
    assert (work / "build" / "kit" / "header.json").is_file()
    assert not (tmp_path / "elsewhere" / "build").exists()


def test_committed_configuration_loads(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    setup = config.load(CONFIG)
    assert setup.root == tmp_path and setup.build == tmp_path / "build"
    assert setup.corner("nom").vdd == 1.2


def narrowed(old, new):
    corners = replaced('corners = ["nom", "v1p0", "v0p8", "v0p6"]\nsamples', 'corners = ["nom", "v0p6"]\nsamples')
    return lambda text: replaced(old, new)(corners(text))


@pytest.mark.parametrize("edit, words", [
    (narrowed('arc = "A_Y", corners = ["nom"]}', 'arc = "A_Y", corners = ["v1p0"]}'),
     "validate.arcs runs sg13g2_nand2_1 A_Y at 'v1p0', which validate.corners does not list"),
    (narrowed('arc = "A_X"}', 'arc = "A_X", corners = ["v0p6", "v0p8"]}'),
     "validate.library_arcs runs sg13g2_buf_8 A_X at 'v0p8', which validate.corners does not list"),
    (replaced('arc = "A_Y", corners = ["nom"]}', 'arc = "A_Y", corners = []}'),
     "validate.arcs entry 6: corners must be a list of at least one string, not []"),
])
def test_arc_corner_outside_the_validation_fails(project, edit, words):
    path = edited(project, edit)
    with pytest.raises(BesigError, match=re.escape(f"{path}: {words}")):
        config.load(path)


def test_coefficient_cap_of_each_corner():
    setup = config.load(CONFIG)
    assert [setup.coefficient_cap(c) for c in ("nom", "v1p0", "v0p8", "v0p6")] == [50, 50, 50, 25]
    with pytest.raises(BesigError, match="unknown corner 'v0p4'"):
        setup.coefficient_cap("v0p4")
