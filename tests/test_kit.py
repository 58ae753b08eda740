import re
import shutil
from pathlib import Path

import pytest

from besig import BesigError, config, kit

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).resolve().parent.parent / "config" / "besig.toml"
TYPES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SMALL_LIB = CASES / "kit" / "small.lib"
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
BUF_LOADS = [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]

# name: type, model, d, g, s, b, w, l, ng, as written in sg13g2_stdcell.spice
INV_1 = {
    "XN0": ("nmos", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 740e-9, 130e-9, 1),
    "XP0": ("pmos", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.12e-6, 130e-9, 1),
}
NOR3_1 = {
    "XP2": ("pmos", "sg13_lv_pmos", "Y", "C", "net2", "VDD", 1.12e-6, 130e-9, 1),
    "XP1": ("pmos", "sg13_lv_pmos", "net2", "B", "net3", "VDD", 1.12e-6, 130e-9, 1),
    "XP0": ("pmos", "sg13_lv_pmos", "net3", "A", "VDD", "VDD", 1.12e-6, 130e-9, 1),
    "XN0": ("nmos", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 770e-9, 130e-9, 1),
    "XN1": ("nmos", "sg13_lv_nmos", "Y", "B", "VSS", "VSS", 770e-9, 130e-9, 1),
    "XN2": ("nmos", "sg13_lv_nmos", "Y", "C", "VSS", "VSS", 770e-9, 130e-9, 1),
}
BUF_8 = {
    "XN0": ("nmos", "sg13_lv_nmos", "net1", "A", "VSS", "VSS", 2.22e-6, 130e-9, 3),
    "XN1": ("nmos", "sg13_lv_nmos", "X", "net1", "VSS", "VSS", 5.92e-6, 130e-9, 8),
    "XP1": ("pmos", "sg13_lv_pmos", "X", "net1", "VDD", "VDD", 8.96e-6, 130e-9, 8),
    "XP0": ("pmos", "sg13_lv_pmos", "net1", "A", "VDD", "VDD", 3.36e-6, 130e-9, 3),
}


def line_of(path, text):
    lines = Path(path).read_text().splitlines()
    return next(n for n, line in enumerate(lines, 1) if line.startswith(text))


def snapshot(folder):
    if not folder.exists():
        return None
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def edited_config(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text, f"{CONFIG} no longer holds {old!r}"
    path = tmp_path / "config" / "besig.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(old, new))
    return path


def fake_kit(tmp_path, monkeypatch, kit_files, settings, netlist):
    """A kit folder with the real models and Liberty beside a netlist from tests/cases."""
    root = tmp_path / "pdk" / "ihp-sg13g2"
    for key, source in kit_files.items():
        target = root / settings["kit"][key]
        target.parent.mkdir(parents=True, exist_ok=True)
        if key == "netlist":
            shutil.copy(netlist, target)
        else:
            target.symlink_to(source)
    monkeypatch.setenv("PDK_ROOT", str(root.parent))


@pytest.mark.parametrize("cell, ports, expected", [
    ("sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], INV_1),
    ("sg13g2_nor3_1", ["Y", "A", "B", "C", "VDD", "VSS"], NOR3_1),
    ("sg13g2_buf_8", ["X", "A", "VDD", "VSS"], BUF_8),
])
def test_read_subckt_matches_kit_netlist(kit_files, cell, ports, expected):
    body = kit.read_subckt(kit_files["netlist"], cell, TYPES)
    assert body["cell"] == cell
    assert body["ports"] == ports
    assert [t["name"] for t in body["transistors"]] == list(expected)
    for t in body["transistors"]:
        kind, model, d, g, s, b, w, l, ng = expected[t["name"]]
        assert (t["type"], t["model"], t["d"], t["g"], t["s"], t["b"], t["ng"]) == (kind, model, d, g, s, b, ng)
        assert t["w"] == pytest.approx(w, rel=1e-12)
        assert t["l"] == pytest.approx(l, rel=1e-12)


def test_read_liberty_own_grids(shipped):
    cells = shipped["cells"]
    assert cells["sg13g2_inv_1"]["grids"]["Y"] == {"index_1": SLEWS, "index_2": LOADS}
    assert cells["sg13g2_nor3_1"]["grids"]["Y"] == {"index_1": SLEWS, "index_2": LOADS}
    assert cells["sg13g2_buf_8"]["grids"]["X"] == {"index_1": SLEWS, "index_2": BUF_LOADS}
    assert cells["sg13g2_inv_1"]["pins"]["Y"]["max_capacitance"] == 0.3
    assert cells["sg13g2_nor3_1"]["pins"]["Y"]["max_capacitance"] == 0.3
    assert cells["sg13g2_buf_8"]["pins"]["X"]["max_capacitance"] == 2.4
    assert cells["sg13g2_nor3_1"]["pins"]["Y"]["function"] == "!(A+B+C)"
    assert sorted(cells["sg13g2_nor3_1"]["pins"]) == ["A", "B", "C", "Y"]


def test_read_liberty_header(shipped):
    header = shipped["header"]
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header["slew_derate_from_library"] == 1
    assert header["time_unit"] == "1ns"
    assert [str(x).lower() for x in header["capacitive_load_unit"]] == ["1", "pf"]
    assert header["nom_voltage"] == 1.2
    assert header["nom_temperature"] == 25
    assert shipped["library"] == "sg13g2_stdcell_typ_1p20V_25C"


def test_build_writes_cells(tmp_path, monkeypatch, kit_files, shipped):
    def read_liberty(path, cells):
        assert Path(path) == kit_files["liberty"]
        return dict(shipped, cells={c: shipped["cells"][c] for c in cells})

    # reuse the session's parse of the shipped Liberty
    monkeypatch.setattr(kit, "read_liberty", read_liberty)
    setup = config.load(CONFIG, root=tmp_path)
    out = kit.build(setup, ["sg13g2_inv_1", "sg13g2_buf_8"])
    assert out == tmp_path / "build" / "kit"
    assert kit.load_header(setup)["header"]["slew_upper_threshold_pct_rise"] == 80
    inv = kit.load(setup, "sg13g2_inv_1")
    assert inv["ports"] == ["Y", "A", "VDD", "VSS"]
    assert [t["name"] for t in inv["transistors"]] == ["XN0", "XP0"]
    assert inv["grids"]["Y"]["index_2"] == LOADS
    buf = kit.load(setup, "sg13g2_buf_8")
    assert buf["grids"]["X"]["index_2"][-1] == 2.4
    assert {t["name"]: t["ng"] for t in buf["transistors"]} == {"XN0": 3, "XN1": 8, "XP1": 8, "XP0": 3}


@pytest.mark.parametrize("name, fault, first", [
    ("missing_node.spice", "garbled transistor line", "XN0"),
    ("no_width.spice", "lacks a readable w", "XN0"),
])
def test_read_subckt_garbled_line(name, fault, first):
    path = CASES / "kit" / name
    with pytest.raises(BesigError, match=fault) as err:
        kit.read_subckt(path, "sg13g2_inv_1", TYPES)
    assert f"{path}:{line_of(path, first)}:" in str(err.value)


@pytest.mark.parametrize("name, fault", [
    ("missing_node.spice", "garbled transistor line"),
    ("no_width.spice", "lacks a readable w"),
])
def test_build_garbled_netlist_writes_nothing(tmp_path, monkeypatch, kit_files, settings, name, fault):
    fake_kit(tmp_path, monkeypatch, kit_files, settings, CASES / "kit" / name)
    setup = config.load(CONFIG, root=tmp_path / "work")
    with pytest.raises(BesigError, match=fault):
        kit.build(setup, ["sg13g2_inv_1"])
    assert not setup.build.exists()


def test_build_port_mismatch_writes_nothing(tmp_path, monkeypatch, kit_files, settings, shipped):
    monkeypatch.setattr(kit, "read_liberty",
                        lambda path, cells: dict(shipped, cells={c: shipped["cells"][c] for c in cells}))
    fake_kit(tmp_path, monkeypatch, kit_files, settings, CASES / "kit" / "extra_port.spice")
    setup = config.load(CONFIG, root=tmp_path / "work")
    with pytest.raises(BesigError, match="differ from pins"):
        kit.build(setup, ["sg13g2_inv_1"])
    assert not setup.build.exists()


def test_missing_kit_file(tmp_path):
    missing = tmp_path / "nothing.spice"
    with pytest.raises(BesigError, match=re.escape(f"kit file {missing} does not exist")):
        kit.read_subckt(missing, "sg13g2_inv_1", TYPES)
    with pytest.raises(BesigError, match=re.escape(f"kit file {tmp_path / 'nothing.lib'} does not exist")):
        kit.read_liberty(tmp_path / "nothing.lib", ["sg13g2_inv_1"])


def test_build_missing_kit_file_keeps_build(tmp_path):
    path = edited_config(tmp_path, "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_missing.lib")
    setup = config.load(path, root=tmp_path)
    earlier = setup.build / "kit" / "header.json"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("{}")
    before = snapshot(setup.build)
    with pytest.raises(BesigError, match=r"kit file .*sg13g2_stdcell_missing\.lib does not exist"):
        kit.build(setup, ["sg13g2_inv_1"])
    assert snapshot(setup.build) == before


def test_unknown_cell(tmp_path, kit_files):
    outside = re.escape(f"sg13g2_nokit_1 is not in the kit's netlist {kit_files['netlist']}")
    with pytest.raises(BesigError, match=outside):
        kit.read_subckt(kit_files["netlist"], "sg13g2_nokit_1", TYPES)
    with pytest.raises(BesigError, match="no cell named sg13g2_nokit_1"):
        kit.read_liberty(SMALL_LIB, ["sg13g2_nokit_1"])
    setup = config.load(CONFIG, root=tmp_path)
    with pytest.raises(BesigError, match=outside):
        kit.build(setup, ["sg13g2_inv_1", "sg13g2_nokit_1"])
    assert not setup.build.exists()


def test_load_names_a_cell_outside_the_kit(tmp_path, monkeypatch, kit_files, shipped):
    monkeypatch.setattr(kit, "read_liberty",
                        lambda path, cells: dict(shipped, cells={c: shipped["cells"][c] for c in cells}))
    setup = config.load(CONFIG, root=tmp_path)
    unread = re.escape(f"{setup.build / 'kit' / 'sg13g2_inv_1.json'} does not exist: run `besig kit` first")
    with pytest.raises(BesigError, match=unread):
        kit.load(setup, "sg13g2_inv_1")
    kit.build(setup, ["sg13g2_nor3_1"])
    outside = re.escape(f"sg13g2_nokit_1 is not in the kit's netlist {kit_files['netlist']}")
    with pytest.raises(BesigError, match=outside):
        kit.load(setup, "sg13g2_nokit_1")
    with pytest.raises(BesigError, match=unread):
        kit.load(setup, "sg13g2_inv_1")
    assert kit.load(setup, "sg13g2_nor3_1")["cell"] == "sg13g2_nor3_1"
    assert not (setup.build / "kit" / "sg13g2_nokit_1.json").exists()


def test_load_without_the_kit_netlist_names_it(tmp_path):
    path = edited_config(tmp_path, "sg13g2_stdcell.spice", "sg13g2_stdcell_missing.spice")
    setup = config.load(path, root=tmp_path)
    with pytest.raises(BesigError, match=r"kit file .*sg13g2_stdcell_missing\.spice does not exist"):
        kit.load(setup, "sg13g2_nokit_1")


def test_subcircuits_of_the_kit_netlist(kit_files):
    found = kit.subcircuits(kit_files["netlist"])
    assert {"sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nor3_1", "sg13g2_buf_8"} <= found
    assert "sg13g2_nokit_1" not in found
    assert kit.subcircuits(CASES / "kit" / "missing_node.spice") == {"sg13g2_inv_1"}


def test_config_loads(tmp_path):
    setup = config.load(CONFIG, root=tmp_path)
    assert setup.kit_name == "ihp-sg13g2"
    assert setup.build == tmp_path / "build"
    assert setup.corner("v0p6").vdd == 0.6
    assert setup.distribution["s"] == 0.902
    assert not setup.build.exists()


def test_config_other_kit(tmp_path):
    path = edited_config(tmp_path, 'name = "ihp-sg13g2"', 'name = "nokit"')
    with pytest.raises(BesigError, match="kit 'nokit' is not supported"):
        config.load(path, root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_config_missing_section(tmp_path):
    path = edited_config(tmp_path, "[distribution]\n", "[spread]\n")
    with pytest.raises(BesigError, match=re.escape(f"{path}: missing key 'distribution'")):
        config.load(path, root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_config_missing_kit_key(tmp_path):
    path = edited_config(tmp_path, 'netlist = "libs.ref', 'netlist_file = "libs.ref')
    with pytest.raises(BesigError, match="netlist"):
        setup = config.load(path, root=tmp_path)
        kit.build(setup, ["sg13g2_inv_1"])
    assert not (tmp_path / "build").exists()


def test_config_unreadable_toml(tmp_path):
    path = tmp_path / "config" / "besig.toml"
    path.parent.mkdir()
    path.write_text('[kit\nname = "ihp-sg13g2"\n')
    with pytest.raises(BesigError, match=re.escape(f"{path}: ")):
        config.load(path, root=tmp_path)
    with pytest.raises(BesigError, match="configuration .* does not exist"):
        config.load(tmp_path / "config" / "absent.toml", root=tmp_path)
    assert not (tmp_path / "build").exists()
