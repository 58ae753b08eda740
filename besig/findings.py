from pathlib import Path

import numpy as np

from besig import BesigError, load_json, load_record, write_text, write_with
from besig.rtn import Distribution

DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
DEPARTURE_SHARE = 0.5


def load_pair(config, cell, corner):
    """The nominal, sensitivity and sigma files of one cell and corner, each naming its own cell and corner."""
    files = {}
    for folder, step in (("char", "nominal"), ("sens", "sensitivity"), ("var", "sigma")):
        data = load_json(config.build / folder / corner / f"{cell}.json", step)
        for key, value in (("cell", cell), ("corner", corner)):
            if data.get(key) != value:
                raise BesigError(f"{config.build / folder / corner / f'{cell}.json'} is for {key} "
                                 f"{data.get(key)!r}, not {value!r}")
        files[folder] = data
    files["made"] = load_record(config, "var", corner, cell, "sigma")["commit"]
    return files


def made_at(files):
    """The commit of the run that wrote the sigma file."""
    return files["made"]


def index_of(axis, value, name):
    for i, x in enumerate(axis):
        if abs(x - value) <= 1e-9 * max(1.0, abs(value)):
            return i
    raise BesigError(f"the reference {name} {value} is not on the grid {axis}")


def shares(g, variances):
    """Each device's part g_i² Var[ΔVT_i] of the variance."""
    g = np.asarray(g, float)
    parts = g ** 2 * np.asarray(variances, float)
    total = parts.sum()
    if not total > 0:
        raise BesigError("no device moves the delay, so no share can be formed")
    return parts / total


def dominant(names, g, variances):
    """The device with the largest share, the first name in order among equal shares."""
    part = shares(g, variances)
    best = min(range(len(names)), key=lambda i: (-part[i], names[i]))
    return {"device": names[best], "share": float(part[best])}


def largest_ratio(index_1, index_2, tables):
    """The greatest sigma over delay over the arc's delay tables, with its place, where the delay is positive.

    An enable arc's delay goes negative at slow input ramps, where the output moves before the input's
    midpoint, so those entries carry no ratio."""
    best = None
    for name in sorted(tables):
        sigma, delay = (np.asarray(t, float) for t in tables[name])
        if sigma.shape != (len(index_1), len(index_2)) or delay.shape != sigma.shape:
            raise BesigError(f"{name}: table shape {sigma.shape} or {delay.shape} is not the grid "
                             f"{len(index_1)} × {len(index_2)}")
        if not np.any(delay > 0):
            raise BesigError(f"{name}: no positive delay to scale a sigma")
        ratio = np.where(delay > 0, sigma / np.where(delay > 0, delay, 1.0), -np.inf)
        i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
        if best is None or ratio[i, j] > best["ratio"]:
            best = {"ratio": float(ratio[i, j]), "table": name, "slew": index_1[i], "load": index_2[j]}
    return best


def arc_rows(files):
    """One row an arc at the reference point: the edge of the larger sigma over delay, as the side file
    writes it, with the dominant device of the state whose sigma is written there."""
    char, sens, var = files["char"], files["sens"], files["var"]
    dist = Distribution(var["distribution"])
    variances = [dist.moments(d["w"], d["l"])[1] for d in sens["transistors"]]
    names = [d["name"] for d in sens["transistors"]]
    reference = [float(x) for x in sens["reference"]]
    ti, tj = index_of(char["index_1"], reference[0], "slew"), index_of(char["index_2"], reference[1], "load")
    si, sj = index_of(sens["index_1"], reference[0], "slew"), index_of(sens["index_2"], reference[1], "load")
    written = {a["name"]: a for a in var["arcs"]}
    rows = []
    for arc in char["arcs"]:
        present = [t for t in DELAY_TABLES if t in arc["tables"]]
        if not present:
            continue
        if arc["name"] not in written:
            raise BesigError(f"{char['cell']} at {char['corner']}: arc {arc['name']} has no sigma tables")
        variation = written[arc["name"]]["variation"]
        missing = [t for t in present if t not in variation]
        if missing:
            raise BesigError(f"{char['cell']} at {char['corner']}: arc {arc['name']} has no sigma for "
                             f"{', '.join(missing)}")
        sens_arc = next((a for a in sens["arcs"] if a["name"] == arc["name"]), None)
        if sens_arc is None:
            raise BesigError(f"{char['cell']} at {char['corner']}: arc {arc['name']} has no sensitivities")
        edges = []
        for table in present:
            delay = arc["tables"][table][ti][tj]
            sigma = variation[table]["sigma"][ti][tj]
            if delay <= 0:
                raise BesigError(f"{char['cell']} at {char['corner']}: {arc['name']} {table} delay {delay} at "
                                 "the reference point")
            edge = DELAY_TABLES[table]
            states = [s for s in sens_arc["states"] if edge in s["edges"]]
            if not states:
                raise BesigError(f"{char['cell']} at {char['corner']}: arc {arc['name']} has no {edge} state")
            g_states = [np.asarray(s["edges"][edge]["delay_g"][si][sj], float) for s in states]
            sigmas = [float(np.sqrt(g ** 2 @ np.asarray(variances))) for g in g_states]
            k = int(np.argmax(sigmas))
            edges.append({"table": table, "edge": edge, "delay": float(delay), "sigma": float(sigma),
                          "ratio": float(sigma) / float(delay), "state": states[k]["state"],
                          "dominant": dominant(names, g_states[k], variances)})
        worse = min(edges, key=lambda e: (-e["ratio"], e["table"]))
        tables = {t: (variation[t]["sigma"], arc["tables"][t]) for t in present}
        rows.append({"cell": char["cell"], "corner": char["corner"], "arc": arc["name"],
                     "timing_type": arc.get("timing_type", "combinational"), "reference": reference, **worse,
                     "edges": edges, "largest": largest_ratio(char["index_1"], char["index_2"], tables),
                     "commit": made_at(files)})
    return rows


def ranked(rows):
    """Rows by sigma over delay, largest first, ties by cell name and then arc name."""
    return sorted(rows, key=lambda r: (-r["ratio"], r["cell"], r["arc"]))


def growth(rows, first, last):
    """The ratio at the last corner over that at the first, for arcs present at both at the same point."""
    at = {(r["cell"], r["arc"], r["corner"]): r for r in rows}
    out = []
    for r in rows:
        if r["corner"] != first or (r["cell"], r["arc"], last) not in at:
            continue
        other = at[(r["cell"], r["arc"], last)]
        if other["reference"] != r["reference"]:
            raise BesigError(f"{r['cell']} {r['arc']}: reference point {r['reference']} at {first} and "
                             f"{other['reference']} at {last} differ")
        out.append({"cell": r["cell"], "arc": r["arc"], "first": r, "last": other,
                    "growth": other["ratio"] / r["ratio"]})
    return sorted(out, key=lambda x: (-x["growth"], x["cell"], x["arc"]))


def cell_tail(var, cell, corner):
    """The largest 99.865th percentile of the delay shift over a cell's arcs at the reference point."""
    tails = var.get("tails")
    if not isinstance(tails, list) or not tails:
        raise BesigError(f"{cell} at {corner}: the sigma file has no tails")
    for t in tails:
        if not t.get("delay", 0) > 0:
            raise BesigError(f"{cell} at {corner}: arc {t.get('arc')} {t.get('table')} has delay "
                             f"{t.get('delay')}")
    worst = min(tails, key=lambda t: (-t["tail"], t["arc"], t["table"], sorted(t["state"].items())))
    return {"cell": cell, "corner": corner, "arc": worst["arc"], "table": worst["table"], "state": worst["state"],
            "delay": worst["delay"], "tail": worst["tail"], "share": worst["tail"] / worst["delay"],
            "mean_plus_3_sigma": worst["mean_plus_3_sigma"], "quantile": var["quantile"]}


def largest_tails(tails):
    return sorted(tails, key=lambda t: (-t["tail"], t["cell"], t["arc"]))


def departure_rows(validation, montecarlo=None):
    """Arcs of one corner with a linear-sum row past half its bound, the worst row of each."""
    try:
        candidates = [("draw gate", r) for cell in validation["cells"].values() for r in cell["draws"]]
        candidates += [("tail run", r) for cell in validation["cells"].values() for r in cell.get("tails", [])]
        candidates += [("sign-pattern study", r) for r in validation["study"]]
        if montecarlo is not None:
            candidates += [("Monte Carlo sigma", r) for cell in montecarlo["cells"].values() for r in cell["rows"]]
    except (KeyError, TypeError, AttributeError) as err:
        raise BesigError(f"validation at {validation.get('corner')}: its rows are garbled: {err!r}") from None
    worst = {}
    for check, row in candidates:
        # a run with no result leaves its arc out through the validation's misses and has no share
        if isinstance(row, dict) and row.get("simulated", 0) is None:
            continue
        try:
            share = row["error_ps"] / row["allowed_ps"]
            key = (row["cell"], row["arc"])
        except (KeyError, TypeError, ZeroDivisionError) as err:
            raise BesigError(f"validation at {validation.get('corner')}: a {check} row is garbled: {err!r}") \
                from None
        if share > DEPARTURE_SHARE and (key not in worst or share > worst[key]["share"]):
            worst[key] = {"cell": key[0], "arc": key[1], "corner": validation["corner"], "check": check,
                          "share": share, "row": row}
    return sorted(worst.values(), key=lambda d: (-d["share"], d["cell"], d["arc"]))


def sweep_errors(validation):
    """The swept device's k·ΔVT against its simulated delay change, at the sweep points within the coefficient's
    own step, which hold the stated distribution's 99.865th percentile."""
    step = float(validation["step_mv"]) * 1e-3
    out = []
    for cell in validation["cells"].values():
        sweep = cell["sweep"]
        for sign in ("positive", "negative"):
            shifts = sweep["sweeps"][sign]["shifts_v"]
            found = sweep["ranges"][sign]["errors"]
            if len(shifts) != len(found):
                raise BesigError(f"validation at {validation['corner']}: the {sign} sweep of {sweep['dominant']} "
                                 "has unequal numbers of shifts and errors")
            out += [e for x, e in zip(shifts, found) if abs(x) <= step * (1 + 1e-9)]
    return out


def errors(validations, montecarlos):
    """Error samples behind each figure, from the validation runs."""
    ranking, tails, departures, dominant_errors = [], [], [], []
    for v in validations:
        dominant_errors += sweep_errors(v)
        for cell in v["cells"].values():
            for row in cell["draws"] + cell.get("tails", []):
                if row["simulated"] is not None:
                    departures.append(row["error_ps"] / row["allowed_ps"])
        departures += [r["error_ps"] / r["allowed_ps"] for r in v["study"]]
    for m in montecarlos:
        for cell in m["cells"].values():
            for row in cell["rows"]:
                departures.append(row["error_ps"] / row["allowed_ps"])
                if row["table_name"] not in DELAY_TABLES:
                    continue
                ranking.append(100 * (row["table"] - row["simulated"]) / row["simulated"])
                linear, direct = np.asarray(row["linear"], float), np.asarray(row["direct"], float)
                tails += ((linear - direct) / row["simulated"]).tolist()
    return {"ranking": ranking, "dominant": dominant_errors, "departures": departures, "tails": tails}


HISTOGRAMS = {
    "ranking": ("sigma of the linear sum against direct Monte Carlo runs, delay tables", "error (% of direct sigma)"),
    "dominant": ("k·ΔVT of the swept device alone against its run, shifts up to the coefficient's step",
                 "error (% of simulated shift)"),
    "departures": ("linear-sum error over its bound, every checked row", "error / bound"),
    "tails": ("linear sum against direct run, each Monte Carlo draw, delay tables", "error (direct sigmas)"),
}


def plot(samples, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, (title, label) in HISTOGRAMS.items():
        values = np.asarray(samples[name], float)
        if values.size == 0:
            continue
        figure, axes = pyplot.subplots(figsize=(6, 4))
        axes.hist(values, bins=40, color="0.4")
        axes.set_xlabel(label)
        axes.set_ylabel("count")
        axes.set_title(title, fontsize=9)
        figure.tight_layout()
        path = folder / f"findings_{name}.png"
        write_with(path, lambda partial: figure.savefig(partial, dpi=100))
        pyplot.close(figure)
        written[name] = path
    return written


def ps(value, digits=2):
    return f"{value * 1e3:.{digits}f}"


def pct(value):
    return f"{100 * value:.3f}%"


def state_text(state):
    return ", ".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "-"


def commits_text(entries):
    """Each commit with the pairs made at it, as one phrase."""
    by_commit = {}
    for cell, corner, made in entries:
        by_commit.setdefault(made, []).append(f"{cell} at {corner}")
    if len(by_commit) == 1:
        return f"commit {next(iter(by_commit))}"
    return " and ".join(f"commit {made} for {', '.join(pairs)}" for made, pairs in sorted(by_commit.items()))


def left_out(config, cell, corner, arc):
    """Whether the liberty step left the arc, or the whole cell, out of its side file in build/lib."""
    path = config.build / "lib" / corner / f"{cell}.left_out.json"
    if not path.is_file():
        return False
    entry = load_json(path, "liberty")
    return bool(entry.get("reasons")) or arc in entry.get("arcs", {})


def runs_text(command, results):
    by_commit = {}
    for r in results:
        by_commit.setdefault(r.get("commit", "unknown"), []).append(r["corner"])
    return " and ".join(f"`{command}` at commit {made} ({', '.join(corners)})" for made, corners in by_commit.items())


def gather(config, pairs, library=False):
    from besig import montecarlo, validate
    if not pairs:
        raise BesigError("no cell and corner to report")
    rows, tails, distributions = [], [], []
    for cell, corner in pairs:
        files = load_pair(config, cell, corner)
        try:
            rows += arc_rows(files)
            tails.append(cell_tail(files["var"], cell, corner) | {"commit": made_at(files)})
            distributions.append(files["var"]["distribution"])
        except (KeyError, TypeError, ValueError, IndexError) as err:
            raise BesigError(f"{cell} at {corner}: a nominal, sensitivity or sigma file is garbled: {err!r}") \
                from None
    if any(d != distributions[0] for d in distributions):
        raise BesigError("the sigma files were made with different distributions; run `besig sigma` again")
    corners = list(dict.fromkeys(corner for _, corner in pairs))
    checked = [c for c in validate.corners(config) if c in corners]
    validations = [validate.load(config, c) for c in checked]
    sampled = [c for c in montecarlo.selection(config, library)["corners"] if c in corners]
    montecarlos = [montecarlo.load(config, c) for c in sampled]
    by_corner = {m["corner"]: m for m in montecarlos}
    departures = [d for v in validations for d in departure_rows(v, by_corner.get(v["corner"]))]
    for r in rows:
        r["left_out"] = left_out(config, r["cell"], r["corner"], r["arc"])
    vdd = {c: config.corner(c).vdd for c in corners}
    first, last = max(corners, key=lambda c: vdd[c]), min(corners, key=lambda c: vdd[c])
    return {"pairs": pairs, "corners": corners, "rows": rows, "tails": tails, "departures": departures,
            "growth": growth(rows, first, last) if first != last else [], "first": first, "last": last,
            "validations": validations, "montecarlos": montecarlos, "distribution": distributions[0]}


def render(found, samples, plots):
    from besig.report import distribution_text
    rows, corners = found["rows"], found["corners"]
    made = commits_text([(r["cell"], r["corner"], r["commit"]) for r in found["tails"]])
    checks = [runs_text("besig validate", found["validations"]), runs_text("besig montecarlo", found["montecarlos"])]
    checks = [c for c in checks if c]
    references = sorted({tuple(r["reference"]) for r in rows})
    lines = ["# Findings", "",
             "Generated by `besig report`. Do not edit by hand. The ranking, the dominant devices and the tails "
             f"come from the sigma and sensitivity files of `besig all` at {made}. The departures and the error "
             f"histograms come from {' and '.join(checks) if checks else 'no validation run'}. The histograms are "
             "written to build/report and are not committed.", "",
             distribution_text(found["distribution"]), "",
             "## Ranking", "",
             "Each arc is taken at the cell's reference point, the third index of each kit axis and the same at "
             "every supply (" + ", ".join(f"{s:g} ns and {c:g} pF" for s, c in references) + "). Its figure is the "
             "written sigma of the delay over the written delay, on the edge where that is larger, and the "
             "dominant device is the one with the largest share g² Var[ΔVT] of that sigma. Ties are broken by "
             "cell name and then arc name. The largest sigma over delay anywhere in the arc's tables where the "
             "delay is positive is given beside it. Where an enable arc's delay passes through zero at slow "
             "ramps, that ratio grows without bound, and its place shows it. An arc marked left out is ranked "
             "but is not in its side file in build/lib."]
    for corner in corners:
        lines += ["", f"### {corner}", "",
                  "| Rank | Cell | Arc | Edge | Delay (ps) | Sigma (ps) | Sigma / delay | Dominant device | Share "
                  "| Largest in the table | At (ns, pF) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for n, r in enumerate(ranked([r for r in rows if r["corner"] == corner]), 1):
            big = r["largest"]
            arc = f"{r['arc']} (left out)" if r.get("left_out") else r["arc"]
            lines.append(f"| {n} | {r['cell']} | {arc} | {r['edge']} | {ps(r['delay'])} | {ps(r['sigma'], 3)} "
                         f"| {pct(r['ratio'])} | {r['dominant']['device']} | {100 * r['dominant']['share']:.1f}% "
                         f"| {pct(big['ratio'])} | {big['slew']:g}, {big['load']:g} |")
    lines += ["", f"## Growth from {found['first']} to {found['last']}", ""]
    if found["growth"]:
        lines += [f"Sigma over delay at the reference point at {found['last']} over that at {found['first']}, "
                  "for each arc present at both.", "",
                  f"| Cell | Arc | {found['first']} | {found['last']} | Growth |", "|---|---|---|---|---|"]
        for g in found["growth"]:
            lines.append(f"| {g['cell']} | {g['arc']} | {pct(g['first']['ratio'])} | {pct(g['last']['ratio'])} "
                         f"| {g['growth']:.2f} |")
    else:
        lines.append("No arc of this report is built at both corners.")
    lines += ["", "## Departures", "",
              "Arcs whose linear sum misses a direct run by more than half its bound, with the worst row. The rows "
              "are those of the validation's draw gate, tail runs and sign-pattern study and of the Monte Carlo "
              "sigma, so only the arcs on the validation list are checked.", ""]
    if found["departures"]:
        lines += ["| Corner | Cell | Arc | Check | Error (ps) | Bound (ps) | Share of the bound | Row |",
                  "|---|---|---|---|---|---|---|---|"]
        for d in found["departures"]:
            row = d["row"]
            where = f"{row['edge']} at the {row['point']} point"
            if "pattern" in row:
                where += f", {row['pattern']}"
            elif "sample" in row:
                where += f", {row['kind']}, draw {row['sample']}"
            elif "run" in row:
                where += f", {row['kind']}, {row['run']} tail run"
            else:
                where += f", {row['table_name']}"
            lines.append(f"| {d['corner']} | {d['cell']} | {d['arc']} | {d['check']} | {row['error_ps']:.2f} "
                         f"| {row['allowed_ps']:.2f} | {d['share']:.2f} | {where} |")
    else:
        lines.append("No checked row is past half its bound.")
    lines += ["", "## 3-sigma tail", "",
              "For each cell and corner, the largest 99.865th percentile of the delay shift over its arcs at the "
              "reference point, from the linear sum over the fixed-seed draws of the sigma step, with the mean "
              "shift plus three sigma beside it.", "",
              "| Cell | Corner | Arc | Table | State | Delay (ps) | 99.865th percentile (ps) | Share of the delay "
              "| Mean + 3 sigma (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for t in found["tails"]:
        lines.append(f"| {t['cell']} | {t['corner']} | {t['arc']} | {t['table']} | {state_text(t['state'])} "
                     f"| {ps(t['delay'])} | {ps(t['tail'])} | {pct(t['share'])} | {ps(t['mean_plus_3_sigma'])} |")
    lines += ["", "## Error histograms", "",
              "Each figure has a histogram of the errors of the model behind it against the validation runs.", "",
              "| Figure | Errors | Plot | Values | Median | Largest in size |", "|---|---|---|---|---|---|"]
    for name, (title, label) in HISTOGRAMS.items():
        values = np.asarray(samples[name], float)
        if values.size == 0:
            lines.append(f"| {name} | {title} | none | 0 | | |")
            continue
        unit = label[label.index("(") + 1:-1] if "(" in label else label
        lines.append(f"| {name} | {title} | {plots[name].name} | {values.size} | {np.median(values):.3g} "
                     f"| {values[np.argmax(np.abs(values))]:.3g} ({unit}) |")
    return "\n".join(lines) + "\n"


def write(config, pairs, path, library=False):
    found = gather(config, pairs, library)
    try:
        samples = errors(found["validations"], found["montecarlos"])
    except (KeyError, TypeError, ValueError) as err:
        raise BesigError(f"a validation or Monte Carlo file under {config.build / 'validate'} is garbled: "
                         f"{err!r}") from None
    plots = plot(samples, config.build / "report")
    text = render(found, samples, plots)
    return write_text(Path(path), text), found
