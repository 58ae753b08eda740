import hashlib
import json
import shutil
from types import SimpleNamespace

import pytest

from besig import BesigError, characterise, cli, config, load_record, save_json, sensitivity, sigma, stamp

PAIRS = [("sg13g2_inv_1", "nom"), ("sg13g2_nor3_1", "nom"), ("sg13g2_inv_1", "v0p6")]
STEPS = [(step, cell, corner) for cell, corner in PAIRS for step in ("nominal", "sensitivity", "sigma")]
OUTPUTS = ("char", "sens", "var")


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


class Build:
    """Fake nominal, sensitivity and sigma writes that stop the build when a given count of steps has finished.

    Each output is computed from the files its step reads and goes through the real save_json with its stamp.
    """

    def __init__(self, stop_after=None):
        self.stop_after = stop_after
        self.finished = 0
        self.calls = []

    def save(self, step, config, folder, cell, corner, data, extra):
        self.calls.append((step, cell, corner))
        if self.finished == self.stop_after:
            # the build stops while this step writes its output, before the stamp at the end is written
            path = config.build / folder / corner / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            text = json.dumps(data | extra, indent=1)
            half = text[:len(text) // 2]
            assert '"stamp"' not in half
            path.write_text(half)
            raise KeyboardInterrupt
        path = save_json(config, folder, corner, cell, data | extra)
        self.finished += 1
        return path

    def nominal(self, config, runner, cell, corner, **extra):
        files, _ = cli.inputs(config, "nominal", cell, corner)
        read = {path.name: digest(path) for path, maker in files if maker in ("kit", "target")}
        data = {"cell": cell, "corner": corner, "read": read,
                "delay": [len(cell) * 0.01 * k + float(config.corner(corner).vdd) for k in range(4)]}
        return self.save("nominal", config, "char", cell, corner, data, extra)

    def sensitivity(self, config, runner, cell, corner, **extra):
        char = sensitivity.load_char(config, cell, corner)
        path = config.build / "char" / corner / f"{cell}.json"
        data = {"cell": cell, "corner": corner, "char": digest(path),
                "delay_g": [0.5 * d for d in char["delay"]]}
        return self.save("sensitivity", config, "sens", cell, corner, data, extra)

    def sigma(self, config, cell, corner, **extra):
        char = sensitivity.load_char(config, cell, corner)
        sens = sigma.load_sens(config, cell, corner)
        data = {"cell": cell, "corner": corner,
                "sigma": [d * g * float(config.distribution["s"]) for d, g in zip(char["delay"], sens["delay_g"])]}
        return self.save("sigma", config, "var", cell, corner, data, extra)


def run(setup, monkeypatch, build):
    """One build of the pairs, as `besig all` runs each pair, in a fresh process."""
    # a restart is a new process and hashes its inputs again, but the source digests are kept so that an edit of
    # the working tree during the test does not rerun every step
    monkeypatch.setattr(stamp, "_digests", {k: v for k, v in stamp._digests.items() if k[0] == "source"})
    monkeypatch.setattr(characterise, "write", build.nominal)
    monkeypatch.setattr(sensitivity, "write", build.sensitivity)
    monkeypatch.setattr(sigma, "write", build.sigma)
    runner = SimpleNamespace(workers=1)
    for cell, corner in PAIRS:
        cli.nominal_one(setup, runner, cell, corner)
        cli.sensitivity_one(setup, runner, cell, corner)
        cli.sigma_one(setup, cell, corner)
    return build


def prepared(root):
    """A project with the kit files and slew targets that the nominal step reads."""
    setup = config.load(root / "config" / "besig.toml", root=root)
    for cell, corner in PAIRS:
        files, _ = cli.inputs(setup, "nominal", cell, corner)
        for path, maker in files:
            if maker in ("kit", "target"):
                path.parent.mkdir(parents=True, exist_ok=True)
                text = {"name": path.name, "corner": corner} if maker == "target" else {"name": path.name}
                path.write_text(json.dumps(text) + "\n")
    return setup


def outputs(root):
    files = {}
    for folder in OUTPUTS:
        for path in sorted((root / "build" / folder).rglob("*")):
            if path.is_file():
                files[str(path.relative_to(root))] = path.read_bytes()
    return files


@pytest.fixture
def reference(project, monkeypatch):
    root = project / "uninterrupted"
    (root / "config").mkdir(parents=True)
    shutil.copy(project / "config" / "besig.toml", root / "config" / "besig.toml")
    build = run(prepared(root), monkeypatch, Build())
    assert build.calls == STEPS
    found = outputs(root)
    assert len(found) == len(OUTPUTS) * len(PAIRS)
    return found


@pytest.mark.parametrize("stop_after", range(len(STEPS)))
def test_restart_gives_the_files_of_an_uninterrupted_build(project, monkeypatch, capsys, reference, stop_after):
    setup = prepared(project)
    with pytest.raises(KeyboardInterrupt):
        run(setup, monkeypatch, Build(stop_after))
    step, cell, corner = STEPS[stop_after]
    half = project / "build" / cli.FOLDERS[step] / corner / f"{cell}.json"
    with pytest.raises(json.JSONDecodeError):
        json.loads(half.read_text())
    assert not stamp.current(half, cli.stamp_of(setup, step, cell, corner))
    stopped = outputs(project)
    assert len(stopped) == stop_after + 1
    assert all(stopped[name] == reference[name] for name in stopped if project / name != half)
    capsys.readouterr()

    restart = run(setup, monkeypatch, Build())
    assert restart.calls == STEPS[stop_after:]
    assert outputs(project) == reference
    assert capsys.readouterr().out.count("is up to date") == stop_after

    again = run(setup, monkeypatch, Build())
    assert again.calls == []
    assert outputs(project) == reference


class CountingRunner:
    def __init__(self, workers, runs):
        self.workers = workers
        self.calls = 0
        self.runs = runs

    def counted(self, cell, corner):
        self.calls += 1
        return {"sessions": self.calls - 1, "runs": (self.calls - 1) * self.runs}


@pytest.mark.parametrize("module, function, folder", [("characterise", "characterise", "char"),
                                                      ("sensitivity", "sensitivities", "sens")])
def test_real_writers_keep_the_run_apart(project, monkeypatch, module, function, folder):
    """Two runs with other workers and times write the same output; only the record beside it differs."""
    import importlib
    target = importlib.import_module(f"besig.{module}")
    setup = config.load(project / "config" / "besig.toml", root=project)
    monkeypatch.setattr(target, function, lambda config, runner, cell, corner: {"cell": cell, "tables": [1, 2]})
    outputs, records = [], []
    for workers in (2, 7):
        path = target.write(setup, CountingRunner(workers, 30), "sg13g2_inv_1", "nom", stamp="s1")
        outputs.append(path.read_bytes())
        records.append(load_record(setup, folder, "nom", "sg13g2_inv_1", "nominal"))
    assert outputs[0] == outputs[1]
    assert json.loads(outputs[0]) == {"cell": "sg13g2_inv_1", "tables": [1, 2], "ngspice": {"sessions": 1, "runs": 30},
                                      "stamp": "s1"}
    assert [r["workers"] for r in records] == [2, 7]


def test_sigma_writer_keeps_the_run_apart(project, monkeypatch):
    from besig import sigma
    setup = config.load(project / "config" / "besig.toml", root=project)
    monkeypatch.setattr(sigma, "variation", lambda config, cell, corner: {"cell": cell, "arcs": []})
    first = sigma.write(setup, "sg13g2_inv_1", "nom", stamp="s2").read_bytes()
    assert sigma.write(setup, "sg13g2_inv_1", "nom", stamp="s2").read_bytes() == first
    assert "commit" not in json.loads(first)
    assert load_record(setup, "var", "nom", "sg13g2_inv_1", "sigma")["workers"] == 1


@pytest.mark.parametrize("record, words", [
    (None, "does not exist: run `besig nominal` first"),
    ("{", "cannot be read"),
    ({"wall_s": 1.0, "workers": 2}, "commit is None, not a commit"),
    ({"commit": "abc", "wall_s": -1.0, "workers": 2}, "wall_s is -1.0, not a time"),
    ({"commit": "abc", "wall_s": 1.0, "workers": 0}, "workers is 0, not a whole number"),
    ({"commit": "abc", "wall_s": True, "workers": 2}, "wall_s is True, not a time"),
])
def test_missing_or_garbled_run_record_fails(project, record, words):
    setup = config.load(project / "config" / "besig.toml", root=project)
    path = setup.build / "char" / "nom" / "sg13g2_inv_1.run.json"
    path.parent.mkdir(parents=True)
    if record is not None:
        path.write_text(record if isinstance(record, str) else json.dumps(record))
    with pytest.raises(BesigError, match=words):
        load_record(setup, "char", "nom", "sg13g2_inv_1", "nominal")
