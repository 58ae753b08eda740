import json
import math
import re
from pathlib import Path

from besig import BesigError, load_json, write_text

HEADER_KEYS = [
    "time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
    "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "delay_model",
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})([fpnumk]?)[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subckt(netlist, cell, device_types):
    """Ports and transistors of one cell from the kit's netlist, with sizes in metres."""
    path = Path(netlist)
    if not path.is_file():
        raise BesigError(f"kit file {path} does not exist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((number, text))
    body = None
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if body is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                body = {"cell": cell, "ports": words[2:], "line": number, "transistors": []}
                if not body["ports"]:
                    raise BesigError(f"{path}:{number}: subcircuit {cell} has no ports")
            continue
        if head == ".ends":
            break
        if not head.startswith("x"):
            raise BesigError(f"{path}:{number}: unexpected line in {cell}: {text}")
        body["transistors"].append(parse_transistor(path, number, words, device_types))
    else:
        if body is None:
            raise BesigError(f"{cell} is not in the kit's netlist {path}")
        raise BesigError(f"{path}:{body['line']}: subcircuit {cell} has no .ends")
    if not body["transistors"]:
        raise BesigError(f"{path}:{body['line']}: subcircuit {cell} has no transistors")
    return body


def parse_transistor(path, number, words, device_types):
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5 or nodes[4] not in device_types:
        raise BesigError(f"{path}:{number}: garbled transistor line: {' '.join(words)}")
    try:
        w = spice_number(params["w"])
        l = spice_number(params["l"])
        ng = int(spice_number(params.get("ng", "1")))
        m = int(spice_number(params.get("m", "1")))
    except (KeyError, ValueError):
        raise BesigError(f"{path}:{number}: transistor {words[0]} lacks a readable w, l, ng or m") from None
    if w <= 0 or l <= 0 or ng < 1 or m != 1:
        raise BesigError(f"{path}:{number}: transistor {words[0]} has w={w}, l={l}, ng={ng}, m={m}")
    return {
        "name": words[0],
        "type": device_types[nodes[4]],
        "model": nodes[4],
        "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
        "w": w, "l": l, "ng": ng,
        "params": {k: v for k, v in params.items()},
    }


def unquote(value):
    text = str(value)
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def header_value(value):
    if isinstance(value, list):
        return [header_value(v) for v in value]
    if isinstance(value, (int, float)):
        return value
    return unquote(value)


def parse(path, absent):
    """A Liberty file parsed whole; absent is the error for a file that does not exist."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise BesigError(absent)
    try:
        return parse_liberty(path.read_text())
    except Exception as err:
        raise BesigError(f"{path}: cannot be parsed: {err}") from None


def read_liberty(path, cells):
    """Header values and each cell's pins, area and own index grid from the shipped Liberty."""
    path = Path(path)
    library = parse(path, f"kit file {path} does not exist")
    header = {}
    for key in HEADER_KEYS:
        if library.get(key) is None:
            raise BesigError(f"{path}: header has no {key}")
        header[key] = header_value(library[key])
    result = {"header": header, "library": library.args[0], "cells": {}}
    for cell in cells:
        groups = library.get_groups("cell", cell)
        if not groups:
            raise BesigError(f"{path}: no cell named {cell}")
        result["cells"][cell] = read_cell(path, groups[0])
    return result


def read_cell(path, group):
    cell = group.args[0]
    pins = {}
    grids = {}
    for pin in group.get_groups("pin"):
        name = unquote(pin.args[0])
        entry = {"direction": unquote(pin["direction"])}
        for key in ("function", "three_state"):
            if pin.get(key) is not None:
                entry[key] = unquote(pin[key])
        for key in ("capacitance", "max_capacitance", "max_transition"):
            if pin.get(key) is not None:
                entry[key] = float(pin[key])
        pins[name] = entry
        for timing in pin.get_groups("timing"):
            # the index of cell_rise is the grid: the kit offsets the fall load index of three-state outputs
            for table in timing.get_groups("cell_rise"):
                grid = ([float(x) for x in table.get_array("index_1")[0]],
                        [float(x) for x in table.get_array("index_2")[0]])
                if name in grids and grids[name] != grid:
                    raise BesigError(f"{path}: {cell} pin {name} has tables on different grids")
                grids[name] = grid
    outputs = [p for p, e in pins.items() if e["direction"] == "output"]
    three_state = [p for p in outputs if "three_state" in pins[p]]
    if not outputs:
        raise BesigError(f"{path}: {cell} has no output pin")
    for name in outputs:
        if "function" not in pins[name]:
            raise BesigError(f"{path}: {cell} output {name} has no function")
        if name not in grids:
            raise BesigError(f"{path}: {cell} output {name} has no delay table to take a grid from")
        if "max_capacitance" not in pins[name]:
            raise BesigError(f"{path}: {cell} output {name} has no max_capacitance")
    out = {
        "area": float(group["area"]),
        "pins": pins,
        "grids": {p: {"index_1": g[0], "index_2": g[1]} for p, g in grids.items()},
    }
    if three_state:
        out["kit_tables"] = {p: timing_tables(path, cell, group, p) for p in three_state}
    return out


def timing_tables(path, cell, group, name):
    """The delay tables of each timing group of one output, which the disable definition check reads."""
    found = []
    pin = next(p for p in group.get_groups("pin") if unquote(p.args[0]) == name)
    for timing in pin.get_groups("timing"):
        where = f"{path}: {cell} pin {name}"
        if timing.get("related_pin") is None or timing.get("timing_type") is None:
            raise BesigError(f"{where}: a timing group has no related_pin or timing_type")
        entry = {"related_pin": unquote(timing["related_pin"]), "timing_type": unquote(timing["timing_type"]),
                 "when": unquote(timing["when"]) if timing.get("when") is not None else None, "tables": {}}
        where = f"{where}, {entry['timing_type']} from {entry['related_pin']}"
        for kind in ("cell_rise", "cell_fall"):
            tables = timing.get_groups(kind)
            if tables:
                entry["tables"][kind] = table_of(tables[0], f"{where}, {kind}")
        found.append(entry)
    return found


def table_of(table, where):
    """index_1, index_2 and values of one table, each axis rising and the values filling the grid."""
    try:
        index_1 = [float(x) for x in table.get_array("index_1")[0]]
        index_2 = [float(x) for x in table.get_array("index_2")[0]]
        values = [[float(x) for x in row] for row in table.get_array("values")]
    except Exception as err:
        raise BesigError(f"{where}: the table cannot be read: {err}") from None
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise BesigError(f"{where}: {name} {index} does not rise over at least two points")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise BesigError(f"{where}: the values do not fill the {len(index_1)} x {len(index_2)} grid")
    if not all(math.isfinite(x) for row in values for x in row):
        raise BesigError(f"{where}: a value is not a finite number")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def build(config, cells):
    netlist = config.kit_file("netlist")
    liberty = config.kit_file("liberty")
    config.kit_file("models")
    config.kit_file("spiceinit")
    types = {config.data["kit"]["nmos"]: "nmos", config.data["kit"]["pmos"]: "pmos"}
    subckts = {cell: read_subckt(netlist, cell, types) for cell in cells}
    lib = read_liberty(liberty, cells)
    merged = {}
    for cell in cells:
        data = dict(subckts[cell])
        data.update(lib["cells"][cell])
        ports = set(data["ports"]) - {"VDD", "VSS"}
        if ports != set(data["pins"]):
            raise BesigError(f"{cell}: ports {sorted(ports)} in {netlist} differ from pins "
                             f"{sorted(data['pins'])} in {liberty}")
        merged[cell] = data
    out = config.build / "kit"
    write_text(out / "header.json", json.dumps(
        {"header": lib["header"], "library": lib["library"], "source": str(liberty)}, indent=1))
    for cell, data in merged.items():
        write_text(out / f"{cell}.json", json.dumps(data, indent=1))
    return out


def subcircuits(netlist):
    return {words[1] for words in (line.split() for line in Path(netlist).read_text().splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def path_of(config, cell):
    return config.build / "kit" / f"{cell}.json"


def missing(config, cell):
    """The error for a cell without its kit file. A cell that the kit's netlist lacks is named as such, since
    `besig kit` cannot read it."""
    netlist = config.kit_file("netlist")
    if cell not in subcircuits(netlist):
        return BesigError(f"{cell} is not in the kit's netlist {netlist}")
    return BesigError(f"{path_of(config, cell)} does not exist: run `besig kit` first")


def load(config, cell):
    path = path_of(config, cell)
    if not path.is_file():
        raise missing(config, cell)
    return load_json(path, "kit")


def load_header(config):
    return load_json(config.build / "kit" / "header.json", "kit")
