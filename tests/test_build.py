import json
import re
import shutil
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from besig import BesigError, cli, config, ledger, liberty, merge
from conftest import CASES, CONFIG, ROOT
from test_liberty import XOR2, XOR2_ARCS, described

SAMPLE = '[run.sample]\nsg13g2_nand2_1 = ["nom"]\nsg13g2_inv_1 = ["nom", "v1p0", "v0p8", "v0p6"]\n'
INV, NOR3, NAND2, BUF8 = "sg13g2_inv_1", "sg13g2_nor3_1", "sg13g2_nand2_1", "sg13g2_buf_8"


@pytest.fixture(autouse=True)
def named_merge(monkeypatch):
    """The merged library as the list of side files it was made from, since these side files are no Liberty."""
    monkeypatch.setattr(merge, "merge", lambda corner, sides: f"{corner}: " + " ".join(name for name, _ in sides))


def with_sample(project, lines):
    path = project / "config" / "besig.toml"
    text = path.read_text()
    assert SAMPLE in text, f"{CONFIG} no longer holds {SAMPLE!r}"
    path.write_text(text.replace(SAMPLE, "[run.sample]\n" + lines))
    return path


def load(project):
    return config.load(project / "config" / "besig.toml", root=project)


def given(cells=None, corners=None, library=False, unfinished=False, fold=None, validated=False):
    return Namespace(cells=cells, corners=corners, library=library, unfinished=unfinished, fold=fold,
                     validated=validated, workers=1)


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
    (True, None, "committed", None, "in the sample but not built yet: run `besig all` first"),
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


def test_place_names_a_rebuilt_pair_left_out(project, capsys):
    setup = load(project)
    setup.library_pairs = setup.sample = [(NAND2, "v0p6")]
    side_file(setup.build, NAND2, "v0p6", CELL_LEFT_OUT, ".left_out.json")
    side_file(project, NAND2, "v0p6", "committed")
    cli.step_place(setup, given())
    assert capsys.readouterr().out == f"place: {NAND2} at v0p6: rebuilt and left out\n"
    assert not side_file(setup.build, NAND2, "v0p6", None).exists()


@pytest.mark.parametrize("flags", [{"cells": [INV]}, {"corners": ["v0p6"]}, {"cells": [NAND2], "corners": ["nom"]}])
def test_place_honours_the_selection(project, capsys, flags):
    setup = load(project)
    setup.library_pairs = [(NAND2, "nom"), (INV, "nom"), (NAND2, "v0p6"), (INV, "v0p6")]
    setup.sample = []
    for cell, corner in setup.library_pairs:
        side_file(project, cell, corner, "committed")
    cli.step_place(setup, given(**flags))
    placed = [(c, k) for c, k in setup.library_pairs if side_file(setup.build, c, k, None).is_file()]
    assert placed == [(c, k) for c, k in setup.library_pairs
                      if c in flags.get("cells", [c]) and k in flags.get("corners", [k])]
    assert len(capsys.readouterr().out.splitlines()) == len(placed)


@pytest.mark.parametrize("flags, words", [
    ({"cells": ["sg13g2_nokit_1"]}, "sg13g2_nokit_1 is not a cell of [library]"),
    ({"corners": ["v1p0"]}, "v1p0 is not a corner of [library]"),
    ({"corners": ["v0p5"]}, "unknown corner 'v0p5'"),
])
def test_place_outside_the_library_fails(project, flags, words):
    setup = load(project)
    setup.library_pairs = [(INV, "nom")]
    side_file(project, INV, "nom", "committed")
    with pytest.raises(BesigError, match=re.escape(words)):
        cli.step_place(setup, given(**flags))
    assert not (setup.build / "lib").exists()


LIBRARY = [(INV, "nom"), (NAND2, "nom"), (INV, "v0p6"), (NAND2, "v0p6")]
REPORTS = CASES / "library"


def library(project, items=LIBRARY, ledger_text=None):
    """A project whose library is the given pairs, with the committed slew targets of their corners."""
    setup = load(project)
    setup.library_pairs = list(items)
    for corner in dict.fromkeys(k for _, k in items):
        side_file(project, "slew_target", corner, (ROOT / "lib" / corner / "slew_target.json").read_text(), ".json")
    if ledger_text is not None:
        (project / "reports").mkdir(exist_ok=True)
        ledger.path_of(setup).write_text(ledger_text)
    return setup


EMPTY_LEDGER = json.dumps({"generator": "besig publish", "invocations": [], "pairs": []})


def build_pair(setup, cell, corner, built="built", left_out=None, made="ddd4444"):
    for step, runs in (("char", 30), ("sens", 50)):
        path = setup.build / step / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "index_1": [0.1, 0.2, 0.4], "index_2": [0.01, 0.02],
                                    "ngspice": {"runs": runs}}))
        path.with_suffix(".run.json").write_text(json.dumps({"commit": made, "workers": 2, "wall_s": 4.4}))
    side_file(setup.build, cell, corner, built)
    side_file(setup.build, cell, corner, left_out, ".left_out.json")


def log_runs(setup, *made):
    runs = [{"step": "all", "selection": "given", "finished": finished, "commit": commit, "cores": 4, "workers": 2,
             "wall_s": 90, "sessions": 3, "runs": 160, "pairs": [list(p) for p in items]}
            for finished, commit, items in made]
    (setup.build / "runs.jsonl").write_text("".join(json.dumps(run) + "\n" for run in runs))


def ledger_pairs(setup):
    data = json.loads(ledger.path_of(setup).read_text())
    assert data["generator"] == "besig publish"
    return {(p["cell"], p["corner"]): p for p in data["pairs"]}, data["invocations"]


def report_text(project):
    return (project / "reports" / "library.md").read_text()


ARCS_LEFT_OUT = json.dumps({"reasons": [], "arcs": {"B_Y": ["step check: 3.50%"]}})
CELL_LEFT_OUT = json.dumps({"reasons": ["nominal grid: A_Y misses by 2.10%"]})


@pytest.mark.parametrize("built, left_out, committed, result, written", [
    ("built", None, "committed", "built", "yes"),
    ("built", None, None, "built", "yes"),
    ("built", ARCS_LEFT_OUT, "committed", "built", "without arcs"),
    (None, CELL_LEFT_OUT, "committed", None, "left out"),
    (None, CELL_LEFT_OUT, None, None, "left out"),
])
def test_publish(project, built, left_out, committed, result, written):
    setup = library(project, [(NAND2, "v0p6"), (INV, "nom")], EMPTY_LEDGER)
    build_pair(setup, INV, "nom", "inv built")
    build_pair(setup, NAND2, "v0p6", built, left_out)
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(NAND2, "v0p6"), (INV, "nom")]))
    published = side_file(project, NAND2, "v0p6", committed)
    cli.step_publish(setup, given())
    assert (published.read_text() if published.is_file() else None) == result
    assert side_file(project, INV, "nom", None).read_text() == "inv built"
    pairs, runs = ledger_pairs(setup)
    assert pairs[(NAND2, "v0p6")]["written"] == written and pairs[(INV, "nom")]["written"] == "yes"
    assert pairs[(INV, "nom")]["invocations"] == [1] and runs[0]["source"] == "build/runs.jsonl"
    assert f"| {INV} | nom | yes | 3 × 2 | 3 × 2 | 80 | 9 | ddd4444 | 1 |" in report_text(project)


def test_publish_uses_the_library_pairs(project, capsys):
    setup = library(project, [(INV, "nom")], EMPTY_LEDGER)
    setup.sample = [(NOR3, "nom")]
    build_pair(setup, INV, "nom")
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(INV, "nom")]))
    cli.step_publish(setup, given())
    assert capsys.readouterr().out.splitlines()[0] == f"publish: {project / 'lib' / 'nom' / f'{INV}.lib'}"
    assert list(ledger_pairs(setup)[0]) == [(INV, "nom")]


@pytest.mark.parametrize("order", [
    [(NAND2, "v0p6"), (INV, "nom")],
    [(INV, "nom"), (NAND2, "v0p6")],
])
def test_publish_without_side_file_fails(project, order):
    setup = library(project, order, EMPTY_LEDGER)
    build_pair(setup, INV, "nom", "inv built")
    committed = side_file(project, INV, "nom", "inv committed")
    missing = side_file(setup.build, NAND2, "v0p6", None)
    with pytest.raises(BesigError, match=re.escape(f"{missing} does not exist")):
        cli.step_publish(setup, given())
    assert committed.read_text() == "inv committed"
    assert ledger.path_of(setup).read_text() == EMPTY_LEDGER
    assert not (project / "reports" / "library.md").exists()


@pytest.mark.parametrize("order", [
    [(NAND2, "v0p6"), (INV, "nom")],
    [(INV, "nom"), (NAND2, "v0p6")],
])
def test_publish_unfinished_lists_the_pair(project, order):
    setup = library(project, order, EMPTY_LEDGER)
    build_pair(setup, INV, "nom", "inv built")
    stale = side_file(project, NAND2, "v0p6", "nand2 committed")
    cli.step_publish(setup, given(unfinished=True))
    assert side_file(project, INV, "nom", None).read_text() == "inv built"
    assert not stale.exists()
    pairs, runs = ledger_pairs(setup)
    assert list(pairs) == [(INV, "nom")]
    assert runs[0]["finished"] is None and runs[0]["wall_s"] is None and runs[0]["commit"] == "ddd4444"
    text = report_text(project)
    assert "## Not built yet" in text and f"- {NAND2} at v0p6" in text
    assert f"| {NAND2} | v0p6 | not built yet | | | | | | |" in text
    assert "Run 1 was still running when its pairs were published" in text


def test_publish_of_a_running_build_needs_unfinished(project):
    setup = library(project, [(INV, "nom")], EMPTY_LEDGER)
    build_pair(setup, INV, "nom")
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(NAND2, "nom")]))
    with pytest.raises(BesigError, match=f"names no finished `besig all` that ran ngspice on {INV} at nom"):
        cli.step_publish(setup, given())
    assert not side_file(project, INV, "nom", None).exists()


def written_sides(project, items):
    for cell, corner in items:
        side_file(project, cell, corner, f"{cell} {corner}")


@pytest.mark.parametrize("order, nand2_nom", [
    (["early.md", "late.md"], f"| {NAND2} | nom | yes | 6 × 4 | 6 × 4 | 250 | 30 | bbb2222 | 2, 3 |"),
    (["late.md", "early.md"], f"| {NAND2} | nom | without B_Y | 5 × 4 | 4 × 4 | 200 | 21 | aaa1111 | 1 |"),
])
def test_fold_later_report_replaces_the_pairs_of_an_earlier(project, order, nand2_nom):
    setup = library(project)
    written_sides(project, [(INV, "nom"), (NAND2, "nom")])
    cli.step_publish(setup, given(fold=[str(REPORTS / name) for name in order]))
    pairs, runs = ledger_pairs(setup)
    assert list(pairs) == [(INV, "nom"), (NAND2, "nom"), (NAND2, "v0p6")]
    early = str(REPORTS / "early.md")
    assert pairs[(INV, "nom")]["source"] == early and pairs[(INV, "nom")]["commits"] == ["aaa1111"]
    assert pairs[(NAND2, "v0p6")]["reasons"] == ["nominal grid: A_Y cell_fall misses bilinear interpolation by 2.10%",
                                                 "step check: A_Y fall differs by 3.10%"]
    assert [(r["run"], r["finished"], r["commit"], r["wall_s"]) for r in runs] == [
        (1, None, "aaa1111", None), (2, "2026-01-02 09:00 UTC", "bbb2222", 60),
        (3, "2026-01-02 09:30 UTC", "ccc3333", 5)]
    text = report_text(project)
    assert nand2_nom in text
    assert f"| {INV} | nom | yes | 4 × 3 | 3 × 3 | 100 | 10 | aaa1111 | 1 |" in text
    assert f"| {INV} | v0p6 | not built yet | | | | | | |" in text and f"- {INV} at v0p6" in text
    assert f"- {NAND2} at v0p6: nominal grid: A_Y cell_fall misses" in text
    assert ("| 1 | besig all | still running when published on 2026-01-01 10:00 UTC | aaa1111 | 4 | 2 | not known "
            f"| not known | {early} |") in text
    assert ("without B_Y" in text) == (order[-1] == "early.md")


def test_fold_over_the_ledger_keeps_the_pairs_of_a_build(project):
    setup = library(project)
    written_sides(project, [(INV, "nom"), (NAND2, "nom")])
    cli.step_publish(setup, given(fold=[str(REPORTS / "early.md")]))
    build_pair(setup, INV, "v0p6", made="eee5555")
    log_runs(setup, ("2026-01-03 08:00 UTC", "eee5555", [(INV, "v0p6")]))
    cli.step_publish(setup, given(cells=[INV], corners=["v0p6"]))
    cli.step_publish(setup, given(fold=[str(REPORTS / "late.md")]))
    pairs, runs = ledger_pairs(setup)
    assert list(pairs) == [(INV, "nom"), (NAND2, "nom"), (INV, "v0p6"), (NAND2, "v0p6")]
    assert pairs[(INV, "v0p6")]["source"] == "build" and runs[pairs[(INV, "v0p6")]["invocations"][0] - 1][
        "source"] == "build/runs.jsonl"


def test_partial_publish_keeps_the_other_pairs(project):
    setup = library(project)
    written_sides(project, [(INV, "nom"), (NAND2, "nom")])
    cli.step_publish(setup, given(fold=[str(REPORTS / "early.md"), str(REPORTS / "late.md")]))
    before, kept = report_text(project), ledger_pairs(setup)[0]
    build_pair(setup, INV, "v0p6", "inv v0p6 built", made="eee5555")
    build_pair(setup, NAND2, "nom", "nand2 nom rebuilt but not published", made="eee5555")
    log_runs(setup, ("2026-01-03 08:00 UTC", "eee5555", [(INV, "v0p6"), (NAND2, "nom")]))
    cli.step_publish(setup, given(cells=[INV], corners=["v0p6"]))
    assert side_file(project, INV, "v0p6", None).read_text() == "inv v0p6 built"
    assert side_file(project, NAND2, "nom", None).read_text() == f"{NAND2} nom"
    pairs, runs = ledger_pairs(setup)
    assert {k: v for k, v in pairs.items() if k != (INV, "v0p6")} == kept
    assert pairs[(INV, "v0p6")]["commits"] == ["eee5555"] and pairs[(INV, "v0p6")]["invocations"] == [4]
    assert runs[3] == {"run": 4, "step": "all", "finished": "2026-01-03 08:00 UTC", "commit": "eee5555", "cores": 4,
                       "workers": 2, "wall_s": 90, "runs": 160, "source": "build/runs.jsonl"}
    text = report_text(project)
    assert f"| {INV} | v0p6 | yes | 3 × 2 | 3 × 2 | 80 | 9 | eee5555 | 4 |" in text
    assert "## Not built yet" not in text
    unchanged = [line for line in before.splitlines() if line.startswith(f"| {NAND2} |") or
                 line.startswith(f"| {INV} | nom |")]
    assert len(unchanged) == 3 and all(line in text.splitlines() for line in unchanged)


def without_cells(text):
    start = text.index("## Cells")
    return text[:start] + text[text.index("## Not built yet"):]


@pytest.mark.parametrize("garble, line, fault", [
    (without_cells, None, "the report ends without a Cells section"),
    (lambda text: text.replace("| 100 | 10 |", "| 100 |"), "| 100 |", "the row has 6 cells, the table 7"),
    (lambda text: text.replace("| 100 | 10 |", "| 1o0 | 10 |"), "| 1o0 |", "ngspice runs '1o0' is not a whole number"),
    (lambda text: text.replace("5 × 4", "5 x 4"), "5 x 4", "grid '5 x 4' does not read"),
    (lambda text: text.replace("2026-01-01 10:00 UTC from", "yesterday from"), "yesterday",
     "the Run section holds neither a table of invocations nor the sentence"),
])
def test_garbled_report_fails_and_writes_nothing(project, garble, line, fault):
    setup = library(project)
    written_sides(project, [(INV, "nom"), (NAND2, "nom")])
    garbled = project / "garbled.md"
    garbled.write_text(garble((REPORTS / "early.md").read_text()))
    lines = garbled.read_text().splitlines()
    number = len(lines) if line is None else next(n for n, text in enumerate(lines, 1) if line in text)
    if line == "yesterday":
        number = next(n for n, text in enumerate(lines, 1) if text == "## Run")
    kept = side_file(project, "library", "reports", "the earlier report", ".md")
    with pytest.raises(BesigError, match=re.escape(f"{garbled} line {number}: {fault}")):
        cli.step_publish(setup, given(fold=[str(REPORTS / "late.md"), str(garbled)]))
    assert not ledger.path_of(setup).exists()
    assert kept.read_text() == "the earlier report"


def test_fold_refuses_a_report_rendered_from_the_ledger(project):
    setup = library(project)
    written_sides(project, [(INV, "nom"), (NAND2, "nom")])
    cli.step_publish(setup, given(fold=[str(REPORTS / "early.md")]))
    rendered = project / "reports" / "library.md"
    with pytest.raises(BesigError, match=re.escape(f"{rendered} line 3: rendered from the ledger")):
        cli.step_publish(setup, given(fold=[str(rendered)]))


def test_fold_needs_the_side_files_of_its_written_pairs(project):
    setup = library(project)
    side_file(project, INV, "nom", "inv")
    missing = side_file(project, NAND2, "nom", None)
    with pytest.raises(BesigError, match=re.escape(f"{missing} does not exist, but the ledger writes")):
        cli.step_publish(setup, given(fold=[str(REPORTS / "early.md")]))
    assert not ledger.path_of(setup).exists()


def test_fold_takes_no_selection(project):
    with pytest.raises(BesigError, match="takes no --cells"):
        cli.step_publish(library(project), given(cells=[INV], fold=[str(REPORTS / "early.md")]))


@pytest.mark.parametrize("text, fault", [
    (None, "does not exist: fold the earlier reports"),
    ("{", "cannot be read"),
    (json.dumps({"generator": "someone", "invocations": [], "pairs": []}), "generator is 'someone'"),
    (EMPTY_LEDGER.replace('"pairs": []', '"pairs": [{"cell": "sg13g2_inv_1", "corner": "nom"}]'),
     f"{INV} at nom: has no written"),
])
def test_publish_needs_a_whole_ledger(project, text, fault):
    setup = library(project, [(INV, "nom")], text)
    build_pair(setup, INV, "nom")
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(INV, "nom")]))
    with pytest.raises(BesigError, match=re.escape(f"{ledger.path_of(setup)}") + ".*" + re.escape(fault)):
        cli.step_publish(setup, given())
    assert not side_file(project, INV, "nom", None).exists()
    assert not (project / "reports" / "library.md").exists()


EBUFN = "sg13g2_ebufn_2"


DEFINITION_MISSES = set()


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
        return {"pass": not missed, "rows": [row | {"pass": not missed}], "absent": []}

    monkeypatch.setattr(direct, "write", write)
    # the definition check of a side file has its own tests in tests/test_three_state.py
    monkeypatch.setattr(cli, "definition_of", lambda config, cell, corner: (cell, corner) not in DEFINITION_MISSES)
    monkeypatch.setattr(kit, "load", lambda config, cell: {"pins": {
        "Z": {"direction": "output", "three_state": three_state[cell]}}})
    monkeypatch.setattr(spice, "Runner", lambda config, workers: Namespace(runs=0, sessions=0, workers=1))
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


def test_direct_definition_miss_fails_and_names_the_pair(project, directed, monkeypatch):
    setup = load(project)
    setup.library_pairs = [(EBUFN, "nom")]
    monkeypatch.setattr(sys.modules[__name__], "DEFINITION_MISSES", {(EBUFN, "nom")})
    with pytest.raises(BesigError, match=f"miss the written tables of {EBUFN} at nom$"):
        cli.step_direct(setup, given())


def test_run_log_is_appended_whole(project):
    setup = load(project)
    step = Namespace(cells=None, corners=None, library=False)
    runner = Namespace(workers=2, sessions=3, runs=40)
    cli.log_run(setup, step, "all", runner, 12.4, [(INV, "nom")])
    ledger.log_path(setup).write_text(ledger.log_path(setup).read_text() + '{"step": "all", "fini')
    cli.log_run(setup, step, "validate", runner, 3.0, [("validation list", "nom")])
    cli.log_run(setup, step, "montecarlo", runner, 5.0, [("Monte Carlo", "nom")])
    lines = ledger.log_path(setup).read_text().splitlines()
    assert len(lines) == 4 and json.loads(lines[0])["pairs"] == [[INV, "nom"]]
    assert json.loads(lines[0])["wall_s"] == 12 and json.loads(lines[0])["selection"] == "sample"
    assert [json.loads(line)["step"] for line in lines[2:]] == ["validate", "montecarlo"]


def test_garbled_run_log_names_its_line(project):
    setup = library(project, [(INV, "nom")], EMPTY_LEDGER)
    build_pair(setup, INV, "nom")
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(INV, "nom")]))
    log = ledger.log_path(setup)
    log.write_text(log.read_text() + '{"step": "all", "fini\n')
    with pytest.raises(BesigError, match=re.escape(f"{log}, line 2: garbled")):
        cli.step_publish(setup, given())
    assert not (project / "lib" / "nom" / f"{INV}.lib").exists()


def test_run_log_of_an_earlier_build_is_read_first(project):
    setup = library(project, [(INV, "nom"), (NAND2, "v0p6")], EMPTY_LEDGER)
    build_pair(setup, INV, "nom")
    build_pair(setup, NAND2, "v0p6")
    (setup.build / "runs.json").write_text(json.dumps([
        {"step": "all", "selection": "given", "finished": "2026-01-02 08:00 UTC", "commit": "ccc3333", "cores": 4,
         "workers": 2, "wall_s": 90, "sessions": 3, "runs": 160, "pairs": [[INV, "nom"]]}]))
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(NAND2, "v0p6")]))
    cli.step_publish(setup, given())
    pairs, runs = ledger_pairs(setup)
    assert [r["source"] for r in runs] == ["build/runs.json", "build/runs.jsonl"]
    assert [r["commit"] for r in runs] == ["ccc3333", "ddd4444"]


def test_publish_merges_the_corner_as_it_will_be(project):
    setup = library(project, [(INV, "nom"), (NAND2, "nom"), (BUF8, "nom"), (INV, "v0p6")], EMPTY_LEDGER)
    for cell in (INV, NAND2, BUF8):
        side_file(project, cell, "nom", "committed")
    side_file(project, NOR3, "nom", "committed")
    build_pair(setup, INV, "nom")
    build_pair(setup, NAND2, "nom", None, CELL_LEFT_OUT)
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(INV, "nom"), (NAND2, "nom")]))
    cli.step_publish(setup, given(cells=[INV, NAND2], corners=["nom"]))
    assert merge.path_of(setup, "nom").read_text() == (
        f"nom: lib/nom/{BUF8}.lib build/lib/nom/{INV}.lib lib/nom/{NOR3}.lib")
    assert not merge.path_of(setup, "v0p6").exists()


def test_publish_of_a_corner_left_out_whole_removes_its_merged_library(project, capsys):
    setup = library(project, [(INV, "nom")], EMPTY_LEDGER)
    side_file(project, INV, "nom", "committed")
    merge.path_of(setup, "nom").write_text("old merged library")
    build_pair(setup, INV, "nom", None, CELL_LEFT_OUT)
    log_runs(setup, ("2026-01-03 08:00 UTC", "ddd4444", [(INV, "nom")]))
    cli.step_publish(setup, given())
    assert not merge.path_of(setup, "nom").exists()
    assert "publish: nom has no side file, so no merged library" in capsys.readouterr().out


MISSED = {"B_X_nA": ["draw gate at v1p0: B_X_nA misses"]}


def one_value_changed(text):
    changed = re.sub(r'(values \( \\\n\s*")([^,"]+)', lambda m: m[1] + f"{float(m[2]) * 1.01:.6g}", text, count=1)
    assert changed != text
    return changed


def validated(project, described, left_out=MISSED, change=lambda text: text):
    """The real ledger and library, with the committed xor2_1 at v1p0 and its copy in build/lib without B_X_nA."""
    setup = library(project, load(project).library_pairs, (ROOT / "reports" / "library.json").read_text())
    left = {(p["cell"], p["corner"]) for p in json.loads(ledger.path_of(setup).read_text())["pairs"]
            if p["written"] == "left out"}
    written_sides(project, [pair for pair in setup.library_pairs if pair != (XOR2, "v1p0") and pair not in left])
    kept = side_file(project, XOR2, "v1p0", (ROOT / "lib" / "v1p0" / f"{XOR2}.lib").read_text())
    shutil.copytree(described, setup.build / "kit")
    text = liberty.leave_out(kept, XOR2, [XOR2_ARCS[name] for name in MISSED])
    side_file(setup.build, XOR2, "v1p0", change(text))
    if left_out is not None:
        side_file(setup.build, XOR2, "v1p0", json.dumps({"cell": XOR2, "corner": "v1p0", "reasons": [],
                                                        "arcs": left_out, "validation": True}), ".left_out.json")
    return setup


def published(project):
    return {path.relative_to(project): path.read_bytes() for folder in ("lib", "reports")
            for path in sorted((project / folder).rglob("*")) if path.is_file()}


def test_publish_validated_republishes_the_cut_down_side_file(project, described):
    setup = validated(project, described)
    before, runs = ledger_pairs(setup)
    kept = published(project)
    cli.step_publish(setup, given(validated=True))
    assert side_file(project, XOR2, "v1p0", None).read_text() == side_file(setup.build, XOR2, "v1p0", None).read_text()
    pairs, after = ledger_pairs(setup)
    entry = before.pop((XOR2, "v1p0"))
    assert pairs.pop((XOR2, "v1p0")) == entry | {"written": "without arcs", "arcs": entry.get("arcs", {}) | MISSED}
    assert pairs == before and after == runs
    changed = {path for path, data in published(project).items() if kept.get(path) != data}
    assert changed == {Path("lib/v1p0") / f"{XOR2}.lib", Path("lib/v1p0/besig_v1p0.lib"),
                       Path("reports/library.json"), Path("reports/library.md")}
    assert f"build/lib/v1p0/{XOR2}.lib" in merge.path_of(setup, "v1p0").read_text().split()
    assert f"- {XOR2} at v1p0, arc B_X_nA: draw gate at v1p0: B_X_nA misses" in report_text(project)


def test_publish_validated_refuses_a_changed_value(project, described):
    setup = validated(project, described, change=one_value_changed)
    kept = published(project)
    built, committed = side_file(setup.build, XOR2, "v1p0", None), side_file(project, XOR2, "v1p0", None)
    with pytest.raises(BesigError, match=re.escape(f"{built} is not {committed} without the timing groups of B_X_nA")):
        cli.step_publish(setup, given(validated=True))
    assert published(project) == kept


def test_publish_validated_passes_over_a_pair_without_left_out_file(project, described, capsys):
    setup = validated(project, described, left_out=None)
    kept = published(project)
    cli.step_publish(setup, given(validated=True))
    assert published(project) == kept
    assert capsys.readouterr().out == "publish: the validation left no arc of the selected pairs out\n"


def test_publish_validated_passes_over_a_left_out_file_of_the_liberty_step(project, described, capsys):
    setup = validated(project, described)
    left = side_file(setup.build, XOR2, "v1p0", None).with_suffix(".left_out.json")
    entry = json.loads(left.read_text())
    del entry["validation"]
    left.write_text(json.dumps(entry))
    kept = published(project)
    cli.step_publish(setup, given(validated=True))
    assert published(project) == kept
    assert capsys.readouterr().out == "publish: the validation left no arc of the selected pairs out\n"
