import random
import re
import sys
import threading
from concurrent.futures import wait
from types import SimpleNamespace

import pytest

from besig import arcs, characterise, sensitivity
from besig.bench import DISABLE, cases
from besig.characterise import CHUNK, grid_points, parallel_with_progress, simulate_grid
from besig.sensitivity import gather

MUX = {"cell": "sg13g2_mux2_1", "pins": {
    "A0": {"direction": "input"}, "A1": {"direction": "input"}, "S": {"direction": "input"},
    "X": {"direction": "output", "function": "(A0&!S)|(A1&S)"}}}
EBUFN = {"cell": "sg13g2_ebufn_2", "pins": {
    "A": {"direction": "input"}, "TE_B": {"direction": "input"},
    "Z": {"direction": "output", "function": "A", "three_state": "TE_B"}}}
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.0001, 0.0034, 0.0068, 0.0135, 0.027, 0.054, 0.108]
SEED = 19


class Runner:
    def __init__(self, workers):
        self.workers = workers


def heading(round_number):
    return f"nominal: sg13g2_mux2_1 at nom round {round_number} grid"


def shuffled_completion(monkeypatch, seed):
    """Completion in an order shuffled with the seed. Each task returns its index, and finished keeps each order."""
    finished = []

    def in_shuffled_order(futures):
        done = list(futures)
        wait(done)
        random.Random(seed).shuffle(done)
        finished.append([f.result() for f in done])
        return iter(done)

    monkeypatch.setattr(characterise, "as_completed", in_shuffled_order)
    return finished


def rounds_of(lines, headings):
    """The lines of each heading, which must come in the order of the headings."""
    blocks = {}
    order = []
    for line in lines:
        name = next((h for h in headings if line.startswith(f"{h}: ")), None)
        assert name is not None, f"line {line!r} is not whole or names no round"
        if not order or order[-1] != name:
            assert name not in blocks, f"round {name} is printed in two parts"
            order.append(name)
        blocks.setdefault(name, []).append(line)
    assert order == [h for h in headings if h in blocks]
    return blocks


def counts_of(lines, name, total, unit):
    assert lines[0] == f"{name}: {total} {unit}"
    assert len(lines) <= 11
    counts = []
    for line in lines[1:]:
        match = re.fullmatch(rf"{re.escape(name)}: (\d+) of {total} {unit} done", line)
        assert match, line
        counts.append(int(match.group(1)))
    assert all(a < b for a, b in zip(counts, counts[1:]))
    assert counts[-1:] == ([total] if total else [])
    return counts


def at_tenths(sizes, total):
    """The running counts that first reach each tenth of the total."""
    running = [sum(sizes[:n + 1]) for n in range(len(sizes))]
    return sorted({next(s for s in running if 10 * s >= k * total) for k in range(1, 11)}) if total else []


@pytest.mark.parametrize("chunked", [False, True])
def test_rounds_print_in_order_at_each_tenth(monkeypatch, capsys, chunked):
    finished = shuffled_completion(monkeypatch, SEED)
    tasks = [37, 5, 1, 0]
    sizes = {}
    for number, count in enumerate(tasks):
        sizes[number] = [min(CHUNK, 3 + 7 * k % 17) if chunked else 1 for k in range(count)]
        results = parallel_with_progress(Runner(2), [(int, k) for k in range(count)], heading(number), "points",
                                         sizes[number])
        assert results == list(range(count))
    assert [sorted(order) for order in finished] == [list(range(n)) for n in tasks]
    assert finished[0] != list(range(37))
    blocks = rounds_of(capsys.readouterr().out.splitlines(), [heading(n) for n in range(len(tasks))])
    for number, order in enumerate(finished):
        total = sum(sizes[number])
        counts = counts_of(blocks[heading(number)], heading(number), total, "points")
        assert counts == at_tenths([sizes[number][k] for k in order], total)
        if not chunked and total:
            assert counts == sorted({-(-k * total // 10) for k in range(1, 11)})


def test_round_of_no_points_prints_its_start_line_only(capsys):
    assert parallel_with_progress(Runner(2), [], heading(0), "points") == []
    assert capsys.readouterr().out == f"{heading(0)}: 0 points\n"


class Written:
    """A stdout that keeps each write apart, so that a line split over two writes shows."""

    def __init__(self):
        self.writes = []

    def write(self, text):
        if text:
            self.writes.append(text)
        return len(text)

    def flush(self):
        pass


def test_two_steps_at_once_print_whole_lines(monkeypatch):
    written = Written()
    monkeypatch.setattr(sys, "stdout", written)
    names = {step: [f"{step}: sg13g2_mux2_1 at {corner} round {n} grid" for n in range(3)]
             for step, corner in (("nominal", "nom"), ("sensitivity", "v0p6"))}
    runner = Runner(2)
    start = threading.Barrier(2)

    def step(headings):
        start.wait()
        for name in headings:
            parallel_with_progress(runner, [(int, k) for k in range(23)], name, "points")

    threads = [threading.Thread(target=step, args=(h,)) for h in names.values()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert all(text.endswith("\n") and text.count("\n") == 1 for text in written.writes)
    lines = "".join(written.writes).splitlines()
    assert len(lines) == 2 * 3 * 11
    every = [name for headings in names.values() for name in headings]
    for line in lines:
        assert any(re.fullmatch(rf"{re.escape(name)}: (23|\d+ of 23) points( done)?", line) for name in every), line
    for step, headings in names.items():
        blocks = rounds_of([line for line in lines if line.startswith(f"{step}: ")], headings)
        for name in headings:
            assert counts_of(blocks[name], name, 23, "points") == [3, 5, 7, 10, 12, 14, 17, 19, 21, 23]


def test_simulate_grid_counts_points_of_its_sessions(monkeypatch, capsys):
    calls = []

    def run_points(runner, ctx, case, points, estimator, label):
        calls.append((case.name, len(points), label))
        return {p.key: (0.1, 0.05) for p in points}

    monkeypatch.setattr(characterise, "run_points", run_points)
    all_cases = cases(MUX, arcs.timing_arcs(MUX))
    ctx = SimpleNamespace(cell=MUX, corner=SimpleNamespace(name="nom"))
    results = {c.name: {} for c in all_cases}
    for label, stage in (("grid0", "round 0 grid"), ("grid1", "round 1 grid")):
        simulate_grid(Runner(2), ctx, all_cases, lambda c: grid_points(c, SLEWS, LOADS), None, results, label, stage)
    total = len(all_cases) * 2 * len(SLEWS) * len(LOADS)
    assert len(calls) == len(all_cases) * -(-2 * len(SLEWS) * len(LOADS) // CHUNK)
    assert sum(size for _, size, _ in calls) == total and max(size for _, size, _ in calls) == CHUNK
    assert all(len(found) == 2 * len(SLEWS) * len(LOADS) for found in results.values())
    blocks = rounds_of(capsys.readouterr().out.splitlines(), [heading(0), heading(1)])
    assert len(counts_of(blocks[heading(0)], heading(0), total, "points")) == 10
    assert blocks[heading(1)] == [f"{heading(1)}: 0 points"]


@pytest.mark.parametrize("per_session", [1, 4])
def test_gather_counts_points_and_runs_a_disable_case_once_a_slew(monkeypatch, capsys, per_session):
    calls = []

    def run_points(runner, ctx, case, places, estimator, step_mv, label):
        calls.append((case.name, list(places)))
        return {(s, c): {"rise": {"delay": s + c}} for s, c in places}

    monkeypatch.setattr(sensitivity, "run_points", run_points)
    all_cases = cases(EBUFN, arcs.timing_arcs(EBUFN))
    disable = [c for c in all_cases if c.kind == DISABLE]
    assert disable and len(disable) < len(all_cases)
    ctx = SimpleNamespace(cell=EBUFN, corner=SimpleNamespace(name="v0p6"))
    points = [(s, c) for s in SLEWS[:3] for c in LOADS[:3]]
    store = {}
    gather(Runner(2), ctx, all_cases, points, None, 5.0, "grid0", store, "round 0 grid", per_session=per_session)
    gather(Runner(2), ctx, all_cases, points, None, 5.0, "grid1", store, "round 1 grid", per_session=per_session)
    places = (len(all_cases) - len(disable)) * len(points) + len(disable) * 3
    sessions = (len(all_cases) - len(disable)) * -(-len(points) // per_session) + len(disable) * -(-3 // per_session)
    assert sum(len(p) for _, p in calls) == places
    assert len(calls) == sessions
    assert all(len(p) <= per_session for _, p in calls)
    assert len(store) == len(all_cases) * len(points)
    held = {case.name for case in disable}
    assert all(store[(name, s, c)]["rise"]["delay"] == s + (LOADS[0] if name in held else c) for name, s, c in store)
    names = [f"sensitivity: sg13g2_ebufn_2 at v0p6 round {n} grid" for n in range(2)]
    blocks = rounds_of(capsys.readouterr().out.splitlines(), names)
    assert 0 < len(counts_of(blocks[names[0]], names[0], places, "points")) <= 10
    assert blocks[names[1]] == [f"{names[1]}: 0 points"]


def test_a_failed_task_is_not_counted_and_raises(capsys):
    def fails(k):
        if k == 3:
            raise ValueError("ngspice failed")
        return k

    with pytest.raises(ValueError, match="ngspice failed"):
        parallel_with_progress(Runner(2), [(fails, k) for k in range(10)], heading(0), "points")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{heading(0)}: 10 points"
    assert f"{heading(0)}: 10 of 10 points done" not in lines
    assert len(lines) == 10
