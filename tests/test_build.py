import re
from argparse import Namespace

import pytest

from besig import BesigError, cli, config, report
from conftest import CONFIG

SAMPLE = '[run.sample]\nsg13g2_nor3_1 = ["nom"]\nsg13g2_inv_1 = ["nom", "v1p0", "v0p8", "v0p6"]\n'
INV, NOR3, NAND2, BUF8 = "sg13g2_inv_1", "sg13g2_nor3_1", "sg13g2_nand2_1", "sg13g2_buf_8"


def with_sample(project, lines):
    path = project / "config" / "besig.toml"
    text = path.read_text()
    assert SAMPLE in text, f"{CONFIG} no longer holds {SAMPLE!r}"
    path.write_text(text.replace(SAMPLE, "[run.sample]\n" + lines))
    return path


def load(project):
    return config.load(project / "config" / "besig.toml", root=project)


def given(cells=None, corners=None, library=False, unfinished=False, report=None):
    return Namespace(cells=cells, corners=corners, library=library, unfinished=unfinished, report=report,
                     workers=1)


@pytest.mark.parametrize("lines, expected", [
    (f'{NOR3} = ["nom"]\n{INV} = ["nom", "v0p6"]\n', [(NOR3, "nom"), (INV, "nom"), (INV, "v0p6")]),
    (f'{INV} = ["v0p6", "nom"]\n{NOR3} = ["nom"]\n', [(INV, "v0p6"), (INV, "nom"), (NOR3, "nom")]),
    (f'{INV} = ["v0p6"]\n', [(INV, "v0p6")]),
    (f'{INV} = ["v0p6"]\n{NOR3} = []\n', [(INV, "v0p6")]),
])
def test_sample_gives_each_cell_at_its_corners(project, lines, expected):
    assert config.load(with_sample(project, lines), root=project).sample == expected


@pytest.mark.parametrize("lines, fault", [
    (f'{INV} = "nom"\n', f"run.sample.{INV} is not a list of corners"),
    (f'{INV} = ["nom", "v0p5"]\n', "unknown corner 'v0p5'"),
    (f'{INV} = ["nom", "v0p6", "nom"]\n', "section run names a cell and corner twice"),
    (f'{INV} = ["nom"]\n{INV} = ["v0p6"]\n', "Cannot overwrite a value"),
    ("", "section run names no cell and corner"),
    (f"{INV} = []\n", "section run names no cell and corner"),
])
def test_sample_fault_fails(project, lines, fault):
    path = with_sample(project, lines)
    with pytest.raises(BesigError, match=f"{re.escape(str(path))}: .*{fault}"):
        config.load(path, root=project)


@pytest.mark.parametrize("section, expected", [
    ({"cells": [INV, NOR3], "corners": ["nom", "v0p6"]},
     [(INV, "nom"), (NOR3, "nom"), (INV, "v0p6"), (NOR3, "v0p6")]),
    ({"cells": [INV], "corners": ["nom"], "sample": {INV: ["v0p6"], NOR3: ["nom"]}},
     [(INV, "nom"), (INV, "v0p6"), (NOR3, "nom")]),
])
def test_section_pairs(project, section, expected):
    assert load(project).pairs_of(section, "library") == expected


@pytest.mark.parametrize("section, fault", [
    ({"cells": [INV], "corners": ["nom"], "sample": {INV: ["nom"]}}, "names a cell and corner twice"),
    ({"cells": [INV, INV], "corners": ["nom"]}, "names a cell and corner twice"),
    ({"cells": [INV], "corners": ["v0p5"]}, "unknown corner 'v0p5'"),
    ({"cells": [], "corners": ["nom"]}, "names no cell and corner"),
    ({"cells": [INV]}, "names no cell and corner"),
    ({}, "names no cell and corner"),
    ({"cells": INV, "corners": ["nom"]}, "cells"),
])
def test_section_fault_fails(project, section, fault):
    with pytest.raises(BesigError, match=fault):
        load(project).pairs_of(section, "library")


def test_pairs_default_to_sample(project):
    setup = load(project)
    assert cli.pairs(setup, given()) == setup.sample
    assert cli.pairs(setup, given(library=True)) == setup.library_pairs
    assert setup.sample != setup.library_pairs


@pytest.mark.parametrize("cells, corners, expected", [
    ([INV, NOR3], ["v0p6", "nom"], [(INV, "v0p6"), (NOR3, "v0p6"), (INV, "nom"), (NOR3, "nom")]),
    ([NOR3, INV], ["nom", "v0p6"], [(NOR3, "nom"), (INV, "nom"), (NOR3, "v0p6"), (INV, "v0p6")]),
    ([NAND2], ["v1p0"], [(NAND2, "v1p0")]),
])
def test_pairs_cross_cells_and_corners(project, cells, corners, expected):
    setup = load(project)
    assert cli.pairs(setup, given(cells, corners)) == expected
    assert cli.pairs(setup, given(cells, corners, library=True)) == expected


def test_pairs_fill_the_other_list_from_the_base(project):
    setup = load(project)
    setup.sample = [(NOR3, "v0p6"), (INV, "nom"), (INV, "v0p6")]
    assert cli.pairs(setup, given(cells=[BUF8])) == [(BUF8, "v0p6"), (BUF8, "nom")]
    assert cli.pairs(setup, given(corners=["v1p0"])) == [(NOR3, "v1p0"), (INV, "v1p0")]


def test_pairs_unknown_corner_fails(project):
    with pytest.raises(BesigError, match="unknown corner 'v0p5'"):
        cli.pairs(load(project), given([INV], ["nom", "v0p5"]))


def side_file(root, cell, corner, text, suffix=".lib"):
    path = root / "lib" / corner / f"{cell}{suffix}"
    if text is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


@pytest.mark.parametrize("sampled, built, committed, result, state", [
    (True, "built", "committed", "built", "rebuilt"),
    (True, None, "committed", None, "rebuilt and left out"),
    (False, None, "committed", "committed", "placed as committed"),
    (False, "stale", "committed", "committed", "placed as committed"),
    (False, "stale", None, None, "not in lib/, left out of the library"),
    (False, None, None, None, "not in lib/, left out of the library"),
])
def test_place(project, capsys, sampled, built, committed, result, state):
    setup = load(project)
    setup.library_pairs = [(NAND2, "v0p6")]
    setup.sample = [(NAND2, "v0p6") if sampled else (NAND2, "nom")]
    placed = side_file(setup.build, NAND2, "v0p6", built)
    kept = side_file(project, NAND2, "v0p6", committed)
    cli.step_place(setup, given())
    assert (placed.read_text() if placed.is_file() else None) == result
    assert (kept.read_text() if kept.is_file() else None) == committed
    assert capsys.readouterr().out == f"place: {NAND2} at v0p6: {state}\n"


def test_place_follows_the_library(project, capsys):
    setup = load(project)
    setup.library_pairs = [(NAND2, "nom"), (INV, "nom")]
    setup.sample = [(INV, "nom"), (BUF8, "v0p6")]
    side_file(setup.build, INV, "nom", "built")
    side_file(project, NAND2, "nom", "committed")
    cli.step_place(setup, given())
    assert capsys.readouterr().out.splitlines() == [f"place: {NAND2} at nom: placed as committed",
                                                    f"place: {INV} at nom: rebuilt"]
    assert not side_file(setup.build, BUF8, "v0p6", None).exists()


@pytest.fixture
def written(monkeypatch):
    calls = []

    def write_library(config, items, path, unfinished=()):
        calls.append((config, items, path, unfinished))
        return path

    monkeypatch.setattr(report, "write_library", write_library, raising=False)
    return calls


@pytest.mark.parametrize("built, left_out, committed, result", [
    ("built", None, "committed", "built"),
    ("built", None, None, "built"),
    ("built", "{}", "committed", "built"),
    (None, "{}", "committed", None),
    (None, "{}", None, None),
])
def test_publish(project, written, built, left_out, committed, result):
    setup = load(project)
    setup.library_pairs = [(NAND2, "v0p6"), (INV, "nom")]
    side_file(setup.build, INV, "nom", "inv built")
    side_file(setup.build, NAND2, "v0p6", built)
    side_file(setup.build, NAND2, "v0p6", left_out, ".left_out.json")
    published = side_file(project, NAND2, "v0p6", committed)
    cli.step_publish(setup, given())
    assert (published.read_text() if published.is_file() else None) == result
    assert side_file(project, INV, "nom", None).read_text() == "inv built"
    assert written == [(setup, setup.library_pairs, project / "reports" / "library.md", [])]


def test_publish_uses_the_library_pairs(project, written, capsys):
    setup = load(project)
    setup.library_pairs = [(INV, "nom")]
    setup.sample = [(NOR3, "nom")]
    side_file(setup.build, INV, "nom", "built")
    cli.step_publish(setup, given())
    assert capsys.readouterr().out.splitlines()[0] == f"publish: {project / 'lib' / 'nom' / f'{INV}.lib'}"
    assert written[0][1] == [(INV, "nom")]


@pytest.mark.parametrize("order", [
    [(NAND2, "v0p6"), (INV, "nom")],
    [(INV, "nom"), (NAND2, "v0p6")],
])
def test_publish_without_side_file_fails(project, written, order):
    setup = load(project)
    setup.library_pairs = order
    side_file(setup.build, INV, "nom", "inv built")
    committed = side_file(project, INV, "nom", "inv committed")
    missing = side_file(setup.build, NAND2, "v0p6", None)
    with pytest.raises(BesigError, match=re.escape(f"{missing} does not exist")):
        cli.step_publish(setup, given())
    assert committed.read_text() == "inv committed"
    assert written == []


@pytest.mark.parametrize("order", [
    [(NAND2, "v0p6"), (INV, "nom")],
    [(INV, "nom"), (NAND2, "v0p6")],
])
def test_publish_unfinished_lists_the_pair(project, written, order):
    setup = load(project)
    setup.library_pairs = order
    side_file(setup.build, INV, "nom", "inv built")
    side_file(setup.build, NAND2, "v0p6", None)
    stale = side_file(project, NAND2, "v0p6", "nand2 committed")
    cli.step_publish(setup, given(unfinished=True))
    assert side_file(project, INV, "nom", None).read_text() == "inv built"
    assert not stale.exists()
    assert written[0][1] == [(INV, "nom")] and written[0][3] == [(NAND2, "v0p6")]


def test_partial_publish_needs_its_own_report(project, written):
    setup = load(project)
    setup.library_pairs = [(INV, "nom"), (NAND2, "nom")]
    side_file(setup.build, NAND2, "nom", "nand2 built")
    committed = side_file(project, INV, "nom", "inv committed")
    with pytest.raises(BesigError, match="needs --report"):
        cli.step_publish(setup, given(cells=[NAND2]))
    assert written == [] and not side_file(project, NAND2, "nom", None).exists()
    cli.step_publish(setup, given(cells=[NAND2], report="reports/library_nand2.md"))
    assert side_file(project, NAND2, "nom", None).read_text() == "nand2 built"
    assert committed.read_text() == "inv committed"
    assert written[0][1:3] == ([(NAND2, "nom")], project / "reports" / "library_nand2.md")


EBUFN = "sg13g2_ebufn_2"


@pytest.fixture
def directed(monkeypatch):
    from besig import direct, kit, spice
    calls = []
    three_state = {INV: None, EBUFN: "TE_B"}

    def write(config, runner, cell, corner):
        calls.append((cell, corner))
        row = {"arc": "A_Z", "name": "cell_rise", "place": "grid", "slew": 0.174, "load": 0.08, "table": 0.3,
               "simulated": 0.3, "error_ps": 0.0, "allowed_ps": 15.0, "governed_by": "5%", "pass": True}
        missed = (cell, corner) == (EBUFN, "v0p6")
        return {"pass": not missed, "rows": [row | {"pass": not missed}]}

    monkeypatch.setattr(direct, "write", write)
    monkeypatch.setattr(kit, "load", lambda config, cell: {"pins": {
        "Z": {"direction": "output", "three_state": three_state[cell]}}})
    monkeypatch.setattr(spice, "Runner", lambda config, workers: Namespace(runs=0, workers=1))
    return calls


def test_direct_runs_the_three_state_cells_of_the_library(project, directed):
    setup = load(project)
    setup.library_pairs = [(INV, "nom"), (EBUFN, "nom")]
    cli.step_direct(setup, given())
    assert directed == [(EBUFN, "nom")]


def test_direct_miss_fails_and_names_the_pair(project, directed):
    setup = load(project)
    setup.library_pairs = [(EBUFN, "v0p6"), (EBUFN, "nom")]
    with pytest.raises(BesigError, match=f"miss the written tables of {EBUFN} at v0p6$"):
        cli.step_direct(setup, given())
    assert directed == [(EBUFN, "v0p6"), (EBUFN, "nom")]
