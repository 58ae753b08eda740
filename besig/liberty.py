import json
import math
from pathlib import Path

from besig import BesigError, load_json, write_text
from besig.arcs import check_when

NOMINAL = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
MOMENTS = ["mean_shift", "std_dev", "skewness"]
QUOTED = ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"]
PLAIN = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(v) for v in values)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise BesigError(f"{where}: no {key}")
    return mapping[key]


def need_number(mapping, key, where):
    value = need(mapping, key, where)
    if not is_number(value):
        raise BesigError(f"{where}: {key} is {value!r}, not a finite number")
    return float(value)


def check_index(values, name, where):
    if not isinstance(values, list) or not values:
        raise BesigError(f"{where}: {name} is not a list of numbers")
    for value in values:
        if not is_number(value):
            raise BesigError(f"{where}: {name} holds {value!r}, not a finite number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise BesigError(f"{where}: {name} {values} does not increase")
    return [float(v) for v in values]


def check_table(table, rows, columns, where):
    if not isinstance(table, list) or len(table) != rows:
        count = len(table) if isinstance(table, list) else "no"
        raise BesigError(f"{where}: {count} rows, index_1 has {rows}")
    for i, row in enumerate(table):
        if not isinstance(row, list) or len(row) != columns:
            count = len(row) if isinstance(row, list) else "no"
            raise BesigError(f"{where}: row {i} has {count} values, index_2 has {columns}")
        for j, value in enumerate(row):
            if not is_number(value):
                raise BesigError(f"{where}: value {value!r} at row {i}, column {j} is not a finite number")
    return [[float(v) for v in row] for row in table]


def same_index(first, second):
    return len(first) == len(second) and all(
        math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0) for a, b in zip(first, second))


class Writer:
    def __init__(self, template, index_1, index_2):
        self.lines = []
        self.depth = 0
        self.template = template
        self.index = (index_1, index_2)

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, key, value):
        self.line(f"{key} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def axes(self):
        self.line(f'index_1 ("{numbers(self.index[0])}");')
        self.line(f'index_2 ("{numbers(self.index[1])}");')

    def table(self, name, rows, sigma_type=None):
        self.open(f"{name} ({self.template})")
        if sigma_type:
            self.attribute("sigma_type", sigma_type)
        self.axes()
        self.line("values ( \\")
        for i, row in enumerate(rows):
            end = ", \\" if i < len(rows) - 1 else " \\"
            self.line(f'  "{numbers(row)}"{end}')
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


LABELS = {"header": "header", "char": "nominal data", "var": "variation data"}


def render(header, corner, char, var):
    return render_from(header, corner, char, var, LABELS)


def render_from(header, corner, char, var, labels):
    # inputs agree
    cell = need(char, "cell", labels["char"])
    if not isinstance(cell, str):
        raise BesigError(f"{labels['char']}: cell is {cell!r}")
    if need(var, "cell", labels["var"]) != cell:
        raise BesigError(f"{labels['var']}: cell {var['cell']!r}, the nominal data has {cell}")
    for source, data in (("char", char), ("var", var)):
        if need(data, "corner", labels[source]) != corner.name:
            raise BesigError(f"{labels[source]}: {cell} at corner {data['corner']!r}, not {corner.name}")
    where = f"{labels['char']}: {cell}"
    for key, value in (("vdd", corner.vdd), ("temp", corner.temp)):
        if not math.isclose(need_number(char, key, where), value, rel_tol=1e-9, abs_tol=1e-12):
            raise BesigError(f"{where}: {key} {char[key]}, corner {corner.name} has {value}")

    index_1 = check_index(need(char, "index_1", where), "index_1", where)
    index_2 = check_index(need(char, "index_2", where), "index_2", where)
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        other = check_index(need(var, name, f"{labels['var']}: {cell}"), name, f"{labels['var']}: {cell}")
        if not same_index(index, other):
            raise BesigError(f"{labels['var']}: {cell} {name} {other} differs from "
                             f"{index} in {labels['char']}")
    rows, columns = len(index_1), len(index_2)

    units = need(header, "header", labels["header"])
    source_library = need(header, "library", labels["header"])
    template = f"delay_template_{rows}x{columns}"
    out = Writer(template, index_1, index_2)

    # library header
    out.open(f"library (besig_{cell}_{corner.name})")
    out.attribute("comment", f'"units and thresholds of {source_library}"')
    out.attribute("delay_model", need(units, "delay_model", labels["header"]))
    for key in QUOTED:
        out.attribute(key, f'"{need(units, key, labels["header"])}"')
    load_unit = need(units, "capacitive_load_unit", labels["header"])
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and is_number(load_unit[0])
            and isinstance(load_unit[1], str)):
        raise BesigError(f"{labels['header']}: capacitive_load_unit is {load_unit!r}")
    out.line(f"capacitive_load_unit ({number(load_unit[0])},{load_unit[1]});")
    for key in PLAIN:
        out.attribute(key, number(need_number(units, key, labels["header"])))
    out.attribute("nom_process", 1)
    out.attribute("nom_temperature", number(corner.temp))
    out.attribute("nom_voltage", number(corner.vdd))
    out.open(f"operating_conditions ({corner.name})")
    out.attribute("process", 1)
    out.attribute("temperature", number(corner.temp))
    out.attribute("voltage", number(corner.vdd))
    out.close()
    out.attribute("default_operating_conditions", corner.name)
    # the ocv_table_template takes the lu_table_template's name: OpenSTA 3.1 looks LVF
    # tables up among lu_table_templates only and drops one that names an ocv template,
    # while readers that follow the Liberty kind look among the ocv templates.
    for kind in ("lu_table_template", "ocv_table_template"):
        out.open(f"{kind} ({template})")
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.axes()
        out.close()

    # cell and pins
    out.open(f"cell ({cell})")
    out.attribute("area", number(need_number(char, "area", where)))
    max_transition = need_number(char, "max_transition", where)
    pins = need(char, "pins", where)
    if not isinstance(pins, dict) or not pins:
        raise BesigError(f"{where}: no pins")
    arcs = arc_tables(cell, char, var, rows, columns, pins, labels)
    for pin, entry in pins.items():
        pin_where = f"{where} pin {pin}"
        direction = need(entry, "direction", pin_where)
        out.open(f"pin ({pin})")
        out.attribute("direction", direction)
        if direction == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                out.attribute(key, number(need_number(entry, key, pin_where)))
            out.attribute("max_transition", number(max_transition))
        elif direction == "output":
            out.attribute("function", f'"{need(entry, "function", pin_where)}"')
            three_state = entry.get("three_state") is not None
            if three_state:
                out.attribute("three_state", f'"{entry["three_state"]}"')
            # a three-state output must carry the capacitance that its load index leaves out
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if three_state or entry.get(key) is not None:
                    out.attribute(key, number(need_number(entry, key, pin_where)))
            out.attribute("max_capacitance", number(need_number(entry, "max_capacitance", pin_where)))
            out.attribute("max_transition", number(max_transition))
            for arc, nominal, variation in arcs:
                if arc["pin"] == pin:
                    timing(out, arc, nominal, variation)
        else:
            raise BesigError(f"{pin_where}: direction {direction!r} is not input or output")
        out.close()
    out.close()
    out.close()
    return out.text()


def arc_tables(cell, char, var, rows, columns, pins, labels):
    char_arcs = need(char, "arcs", f"{labels['char']}: {cell}")
    var_arcs = need(var, "arcs", f"{labels['var']}: {cell}")
    if not isinstance(char_arcs, list) or not char_arcs:
        raise BesigError(f"{labels['char']}: {cell} has no arcs")
    if not isinstance(var_arcs, list):
        raise BesigError(f"{labels['var']}: {cell} arcs is not a list")
    by_name = {}
    for arc in var_arcs:
        name = need(arc, "name", f"{labels['var']}: {cell} arc")
        if name in by_name:
            raise BesigError(f"{labels['var']}: {cell} arc {name} is there twice")
        by_name[name] = arc
    result = []
    seen = set()
    for arc in char_arcs:
        name = need(arc, "name", f"{labels['char']}: {cell} arc")
        if name in seen:
            raise BesigError(f"{labels['char']}: {cell} arc {name} is there twice")
        seen.add(name)
        where = f"{labels['char']}: {cell} arc {name}"
        for key in ("pin", "related_pin", "timing_type", "timing_sense"):
            if not isinstance(need(arc, key, where), str):
                raise BesigError(f"{where}: {key} is {arc[key]!r}")
        if pins.get(arc["pin"], {}).get("direction") != "output":
            raise BesigError(f"{where}: pin {arc['pin']} is not an output of the cell")
        if arc["related_pin"] not in pins:
            raise BesigError(f"{where}: related pin {arc['related_pin']} is not a pin of the cell")
        if arc.get("when") is not None:
            inputs = [p for p, e in pins.items() if isinstance(e, dict) and e.get("direction") == "input"]
            try:
                check_when(arc["when"], inputs)
            except BesigError as err:
                raise BesigError(f"{where}: {err}") from None
        tables = need(arc, "tables", where)
        nominal = {}
        for table in NOMINAL:
            if not isinstance(tables, dict) or table not in tables:
                raise BesigError(f"{where} table {table}: missing")
            nominal[table] = check_table(tables[table], rows, columns, f"{where} table {table}")
        where = f"{labels['var']}: {cell} arc {name}"
        if name not in by_name:
            raise BesigError(f"{where}: missing")
        groups = need(by_name[name], "variation", where)
        variation = {}
        for table in NOMINAL:
            group = groups.get(table) if isinstance(groups, dict) else None
            if not isinstance(group, dict):
                raise BesigError(f"{where} table {table}: missing")
            for kind in ["sigma"] + MOMENTS:
                label = f"{where} table {table} {kind}"
                if kind not in group:
                    raise BesigError(f"{label}: missing")
                values = check_table(group[kind], rows, columns, label)
                if kind in ("sigma", "std_dev") and any(v < 0 for row in values for v in row):
                    raise BesigError(f"{label}: negative value")
                variation[(kind, table)] = values
        result.append((arc, nominal, variation))
    extra = sorted(set(by_name) - seen)
    if extra:
        raise BesigError(f"{labels['var']}: {cell} arc {', '.join(extra)} not in {labels['char']}")
    return result


def timing(out, arc, nominal, variation):
    out.open("timing ()")
    out.attribute("related_pin", f'"{arc["related_pin"]}"')
    out.attribute("timing_sense", arc["timing_sense"])
    out.attribute("timing_type", arc["timing_type"])
    if arc.get("when") is not None:
        out.attribute("when", f'"{arc["when"]}"')
    for table in NOMINAL:
        out.table(table, nominal[table])
    # sigma_type goes inside each ocv_sigma group, as OpenSTA 3.1 ignores it in the timing group
    for table in NOMINAL:
        out.table(f"ocv_sigma_{table}", variation[("sigma", table)], sigma_type="early_and_late")
    for kind in MOMENTS:
        for table in NOMINAL:
            out.table(f"ocv_{kind}_{table}", variation[(kind, table)])
    out.close()


class LeftOut(Exception):
    """A cell and corner that missed one of besig's own checks and stays out of the written library."""

    def __init__(self, cell, corner, reasons):
        super().__init__(f"{cell} at {corner} left out: " + "; ".join(reasons))
        self.reasons = reasons


def grid_text(worst, rounds):
    return (f"nominal grid: {worst['arc']} {worst['table']} misses bilinear interpolation at "
            f"({worst['slew']:.4g} ns, {worst['load']:.4g} pF) by {worst['error_pct']:.2f}% "
            f"({worst['error_ps']:.2f} ps) after {rounds} rounds")


def misses(char, var, where, dropped=()):
    """Every own check that the cell and corner missed, with its measured error.

    A miss on an arc that is left out for its own check does not leave the cell out.
    """
    reasons = []
    refinement = need(char, "refinement", where)
    if not need(refinement, "pass", where):
        kept = [m for m in need(refinement, "misses", where) if need(m, "arc", where) not in dropped]
        if kept or not need(refinement, "misses", where):
            worst = max(kept, key=lambda m: m["error_pct"]) if kept else refinement["rounds"][-1]["worst"]
            reasons.append(grid_text(worst, len(refinement["rounds"]) - 1))
    checks = need(var, "checks", where)
    grid = need(checks, "sensitivity_grid", where)
    kept = [m for m in grid.get("misses", []) if need(m, "arc", where) not in dropped]
    if not need(grid, "pass", where) and (kept or not grid.get("misses")):
        worst = max(kept, key=lambda m: m["error_pct"]) if kept else grid["worst"]
        reasons.append(f"sensitivity grid: {worst['case']} {worst['edge']} dtau/dVT misses interpolation at "
                       f"({worst['slew']:.4g} ns, {worst['load']:.4g} pF) by {worst['error_pct']:.2f}%")
    step = need(checks, "step", where)
    limit = need_number(step, "limit_pct", where)
    kept = [r for r in step.get("rows", []) if need(r, "arc", where) not in dropped and r["delay_g_pct"] > limit]
    if not need(step, "pass", where) and (kept or not step.get("rows")):
        worst = step["delay_g"]
        if kept:
            top = max(kept, key=lambda r: r["delay_g_pct"])
            worst = {"case": top["case"], "edge": top["edge"], "error_pct": top["delay_g_pct"]}
        reasons.append(f"step check: {worst['case']} {worst['edge']} dtau/dVT at +-{step['check_step_mv']:g} mV "
                       f"differs from +-{step['step_mv']:g} mV by {worst['error_pct']:.2f}%")
    return reasons


def three_state_misses(config, cell, char, var, where):
    """A failed capacitance check leaves the cell out. A disable arc whose definition check misses at the kit's
    corner, or whose step check does not settle, is left out."""
    from besig import three_state
    from besig.bench import DISABLE
    checks = char.get("three_state_checks") or {}
    if not isinstance(checks, dict):
        raise BesigError(f"{where}: three_state_checks is not a table")
    three_state_pins = [p for p, e in need(char, "pins", where).items() if e.get("three_state") is not None]
    if three_state_pins and "capacitance" not in checks:
        raise BesigError(f"{where}: three-state output {three_state_pins[0]} has no capacitance check")
    reasons, arcs = [], {}
    if "capacitance" in checks and not need(checks["capacitance"], "pass", where):
        worst = checks["capacitance"]["worst"]
        reasons.append(f"output capacitance: the ramp testbench gives {worst['first'] * 1e3:.3f} fF and the current "
                       f"step {worst['second'] * 1e3:.3f} fF ({worst['direction']}, {worst['state']}), "
                       f"{worst['error_pct']:.1f}% against {worst['limit_pct']:g}%")
    disable = [a["name"] for a in need(char, "arcs", where) if a.get("timing_type") == DISABLE]
    if not disable:
        return reasons, arcs
    found = three_state.definition_check(config, cell)
    for row in found["rows"]:
        if row["gated"] and not row["pass"]:
            arcs.setdefault(row["arc"], []).append(three_state.definition_text(row, found["corner"]))
    step = need(need(var, "checks", where), "disable_step", where)
    for entry in disable_step_rows(step, disable, where):
        if not entry["settled"]:
            arcs.setdefault(entry["arc"], []).append(disable_step_text(entry))
    return reasons, arcs


def disable_step_rows(step, disable, where):
    """The disable step's cases, each whole and of a disable arc of the cell, every disable arc with one."""
    if not isinstance(step, list):
        raise BesigError(f"{where}: disable_step is not a list")
    for entry in step:
        if (not isinstance(entry, dict) or entry.get("arc") not in disable or not isinstance(entry.get("settled"), bool)
                or not all(isinstance(entry.get(k), (int, float)) and not isinstance(entry.get(k), bool)
                           for k in ("limit_pct", "step_mv", "check_step_mv"))):
            raise BesigError(f"{where}: disable_step holds a garbled case {entry!r}")
        tries = entry.get("tries")
        if not isinstance(tries, list) or not tries or not all(
                isinstance(t, dict) and isinstance(t.get("points_per_slew"), int)
                and isinstance(t.get("delay_g_pct"), (int, float)) for t in tries):
            raise BesigError(f"{where}: disable_step case {entry.get('case')!r} has garbled tries")
        if entry["settled"] != (tries[-1]["delay_g_pct"] <= entry["limit_pct"]):
            raise BesigError(f"{where}: disable_step case {entry['case']} is marked "
                             f"{'settled' if entry['settled'] else 'unsettled'} against its own figures")
    missing = sorted(set(disable) - {e["arc"] for e in step})
    if missing:
        raise BesigError(f"{where}: disable_step has no case of {missing[0]}")
    return step


def disable_step_text(entry):
    tries = ", ".join(f"{t['delay_g_pct']:.2f}% at the slew over {t['points_per_slew']}" for t in entry["tries"])
    return (f"disable step: {entry['case']} dtau/dVT at +-{entry['check_step_mv']:g} mV differs from "
            f"+-{entry['step_mv']:g} mV by {tries}, against {entry['limit_pct']:g}%, in {len(entry['tries']) - 1} "
            "halvings")


def without(data, names):
    return data | {"arcs": [a for a in data["arcs"] if a.get("name") not in names]}


def timing_key(lines):
    """pin-free key of one written timing group: related pin, timing type and when."""
    found = {}
    for line in lines:
        text = line.strip()
        for name in ("related_pin", "timing_type", "when"):
            if text.startswith(name + " :"):
                found[name] = text.split(":", 1)[1].strip().rstrip(";").strip().strip('"')
    return found.get("related_pin"), found.get("timing_type"), found.get("when")


def leave_out(path, cell, arcs):
    """The text of a side file that besig wrote, without the timing groups of the named arcs, each given as
    (pin, related_pin, timing_type, when). The result is parsed and must hold exactly the other groups."""
    from besig.direct import read_side_file
    _, before = read_side_file(path, cell)
    keys = {tuple(a) for a in arcs}
    held = {(t["pin"], t["related_pin"], t["timing_type"], t["when"]) for t in before}
    if not keys <= held:
        raise BesigError(f"{path}: holds no timing group for {', '.join(map(str, sorted(keys - held, key=str)))}")
    lines = Path(path).read_text().splitlines(keepends=True)
    out, pin, k = [], None, 0
    while k < len(lines):
        text = lines[k].strip()
        if text.startswith("pin (") and text.endswith("{"):
            pin = text[len("pin ("):text.index(")")].strip().strip('"')
        if text == "timing () {":
            indent = lines[k][:len(lines[k]) - len(lines[k].lstrip())]
            end = next((j for j in range(k + 1, len(lines)) if lines[j].rstrip("\n") == indent + "}"), None)
            if end is None:
                raise BesigError(f"{path}: line {k + 1}: timing group has no closing brace at its own indent")
            if (pin, *timing_key(lines[k:end + 1])) in keys:
                k = end + 1
                continue
        out.append(lines[k])
        k += 1
    text = "".join(out)
    check = Path(path).with_name(f".{Path(path).name}.check")
    try:
        check.write_text(text)
        _, after = read_side_file(check, cell)
    finally:
        check.unlink(missing_ok=True)
    left = sorted((t["pin"], t["related_pin"], t["timing_type"], str(t["when"])) for t in after)
    wanted = sorted((t["pin"], t["related_pin"], t["timing_type"], str(t["when"])) for t in before
                    if (t["pin"], t["related_pin"], t["timing_type"], t["when"]) not in keys)
    if left != wanted:
        raise BesigError(f"{path}: leaving out {len(keys)} timing groups did not leave the others whole")
    return text


def drop_from_build(config, cell, corner, missed):
    """Leave arcs that the validation missed out of the cell's side file in build/lib, with their reasons in its
    left-out file, which says that the validation wrote it; a cell with no arc left is left out whole, with the
    reasons of every arc left out."""
    from besig import arcs as arcs_step, kit
    from besig.direct import read_side_file
    path = config.build / "lib" / corner / f"{cell}.lib"
    left = path.with_suffix(".left_out.json")
    known = {a["name"]: a for a in arcs_step.timing_arcs(kit.load(config, cell))}
    unknown = [name for name in missed if name not in known]
    if unknown:
        raise BesigError(f"{cell} has no arc {unknown[0]}")
    keys = {name: (known[name]["pin"], known[name]["related_pin"], known[name]["timing_type"], known[name]["when"])
            for name in missed}
    _, timings = read_side_file(path, cell)
    held = {(t["pin"], t["related_pin"], t["timing_type"], t["when"]) for t in timings}
    entry = load_json(left, "liberty") if left.is_file() else {"cell": cell, "corner": corner, "reasons": []}
    entry.setdefault("arcs", {}).update({name: list(texts) for name, texts in missed.items()})
    entry["validation"] = True
    if held <= set(keys.values()):
        entry["reasons"] = [f"every arc is left out: {name}: {'; '.join(texts)}"
                            for name, texts in entry.pop("arcs").items()]
        write_text(left, json.dumps(entry, indent=1) + "\n")
        path.unlink()
        return None
    text = leave_out(path, cell, [key for key in keys.values() if key in held])
    write_text(left, json.dumps(entry, indent=1) + "\n")
    return write_text(path, text)


def validation_misses(config, cell, corner_name, library=False):
    """Listed arcs of the cell whose linear sum misses at this corner, or whose sigma misses the Monte Carlo where
    the selection runs it; nothing for a pair off the list."""
    from besig import montecarlo, validate
    if corner_name not in validate.corners(config):
        return {}
    arcs = validate.listed(config, corner_name, library).get(cell)
    if not arcs:
        return {}
    where = str(validate.path_of(config, corner_name))
    found = validate.misses(validate.load(config, corner_name), cell, arcs, where)
    chosen = montecarlo.selection(config, library)
    if cell in chosen["cells"].get(corner_name, {}):
        result = montecarlo.load(config, corner_name)
        for arc, texts in montecarlo.misses(result, cell, str(montecarlo.path_of(config, corner_name))).items():
            found.setdefault(arc, []).extend(texts)
    return found


def write(config, cell, corner_name, library=False):
    corner = config.corner(corner_name)
    paths = {
        "header": config.build / "kit" / "header.json",
        "char": config.build / "char" / corner_name / f"{cell}.json",
        "var": config.build / "var" / corner_name / f"{cell}.json",
    }
    steps = {"header": "kit", "char": "nominal", "var": "sigma"}
    data = {key: load_json(path, steps[key]) for key, path in paths.items()}
    for key in ("char", "var"):
        if data[key].get("cell") != cell:
            raise BesigError(f"{paths[key]}: holds cell {data[key].get('cell')!r}, not {cell}")
    out = config.build / "lib" / corner_name / f"{cell}.lib"
    where = f"{paths['char']} and {paths['var']}"
    cell_reasons, dropped = three_state_misses(config, cell, data["char"], data["var"], where)
    if not library:
        from besig import validate
        unrecorded = [arc for arc in dropped if not validate.recorded(config, corner_name, cell, arc)]
        if unrecorded:
            raise BesigError(f"{cell} at {corner_name}: {unrecorded[0]} misses and is not on record in "
                             f"signoff/pending: {'; '.join(dropped[unrecorded[0]])}")
    for arc, texts in validation_misses(config, cell, corner_name, library).items():
        dropped.setdefault(arc, []).extend(texts)
    reasons = misses(data["char"], data["var"], where, dropped) + cell_reasons
    refinement = data["char"]["refinement"]
    step = data["var"]["checks"]["step"]
    for arc in dropped:
        arc_misses = [m for m in refinement["misses"] if m["arc"] == arc]
        if arc_misses:
            worst = max(arc_misses, key=lambda m: m["error_pct"])
            dropped[arc].append(grid_text(worst, len(refinement["rounds"]) - 1))
        for row in step.get("rows", []):
            if row["arc"] == arc and row["delay_g_pct"] > step["limit_pct"]:
                dropped[arc].append(f"step check: {row['case']} {row['edge']} dtau/dVT at "
                                    f"+-{step['check_step_mv']:g} mV differs from +-{step['step_mv']:g} mV by "
                                    f"{row['delay_g_pct']:.2f}%")
    if not reasons and {a.get("name") for a in data["char"]["arcs"]} <= set(dropped):
        reasons = [f"every arc is left out: {arc}: {'; '.join(texts)}" for arc, texts in dropped.items()]
    if reasons:
        out.unlink(missing_ok=True)
        raise LeftOut(cell, corner_name, reasons)
    text = render_from(data["header"], corner, without(data["char"], dropped), without(data["var"], dropped),
                       {key: str(path) for key, path in paths.items()})
    return write_text(out, text), dropped
