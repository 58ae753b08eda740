import pytest

from besig import stamp


def cycles():
    """Groups of package modules that import each other, directly or through others."""
    names = sorted(path.stem for path in stamp.PACKAGE.glob("*.py"))
    if not names:
        raise AssertionError(f"{stamp.PACKAGE} holds no modules")
    reached = {name: set(stamp.imported(name)) for name in names}
    groups = {tuple(sorted(other for other in reached[name] if name in reached.get(other, ()))) for name in names}
    return sorted(group for group in groups if len(group) > 1)


def small_package(tmp_path, monkeypatch, modules):
    folder = tmp_path / "besig"
    folder.mkdir()
    for name, text in ({"__init__": "class BesigError(Exception):\n    pass\n"} | modules).items():
        (folder / f"{name}.py").write_text(text)
    monkeypatch.setattr(stamp, "PACKAGE", folder)


def test_package_has_no_import_cycle():
    names = {path.stem for path in stamp.PACKAGE.glob("*.py")}
    assert {"characterise", "cli", "slew_target", "stamp", "target"} <= names, f"{stamp.PACKAGE} lacks modules"
    found = cycles()
    assert not found, "modules that import each other: " + "; ".join(", ".join(group) for group in found)


def test_slew_target_reader_stands_alone():
    assert stamp.imported("slew_target") == ["__init__", "slew_target"]
    assert "target" not in stamp.imported("characterise")
    assert {"characterise", "slew_target"} <= set(stamp.imported("target"))


@pytest.mark.parametrize("modules, expected", [
    ({"first": "from besig import second\n", "second": "from besig.first import value\n"},
     [("first", "second")]),
    ({"first": "import besig.second\n", "second": "def late():\n    from besig import first\n"},
     [("first", "second")]),
    ({"a": "from besig import BesigError, b\n", "b": "from besig.c import value\n",
      "c": "def late():\n    import besig.a\n", "d": "from besig import a\n"},
     [("a", "b", "c")]),
    ({"a": "from besig import b\n", "b": "from besig import a\n", "c": "from besig import d\n",
      "d": "from besig.c import value\n"},
     [("a", "b"), ("c", "d")]),
], ids=["two modules", "import inside a function", "chain of three", "two cycles"])
def test_cycle_is_found(tmp_path, monkeypatch, modules, expected):
    small_package(tmp_path, monkeypatch, modules)
    assert cycles() == expected


def test_chain_without_cycle_passes(tmp_path, monkeypatch):
    small_package(tmp_path, monkeypatch, {"a": "from besig import b\n", "b": "from besig.c import value\n",
                                          "c": "from besig import BesigError\n"})
    assert cycles() == []


def test_empty_package_fails(tmp_path, monkeypatch):
    folder = tmp_path / "besig"
    folder.mkdir()
    monkeypatch.setattr(stamp, "PACKAGE", folder)
    with pytest.raises(AssertionError, match="holds no modules"):
        cycles()
