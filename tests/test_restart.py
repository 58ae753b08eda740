import hashlib
import json
import shutil
from types import SimpleNamespace

import pytest

from besig import characterise, cli, config, save_json, sensitivity, sigma, stamp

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
