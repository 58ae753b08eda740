import json
import sys
from pathlib import Path

# writes samples_v0p6.json from a Monte Carlo file of `besig montecarlo`, e.g. build/validate/montecarlo/v0p6.json
WANTED = [("sg13g2_inv_1", "A_Y", "cell_fall"), ("sg13g2_xor2_1", "A_X_B_B1", "cell_fall")]

source = json.loads(Path(sys.argv[1]).read_text())
coefficients = Path(sys.argv[1]).parent.parent / "sens" / source["corner"]
rows = []
for cell, case, table in WANTED:
    row = next(r for r in source["cells"][cell]["rows"]
               if (r["case"], r["table_name"], r["point"]) == (case, table, "largest"))
    sens = json.loads((coefficients / f"{cell}.json").read_text())
    state = next(s for a in sens["arcs"] for s in a["states"]
                 if a["name"] + "".join(f"_{p}{v}" for p, v in sorted(s["state"].items())) == case)
    g = state["edges"][row["edge"]]["largest"]["delay_g"]
    rows.append({"cell": cell, "case": case, "table_name": table, "point": "largest", "scale": row["scale"],
                 "transistors": sens["transistors"], "delay_g": g, "linear": row["linear"], "direct": row["direct"]})
out = {"generated_by": "tests/cases/montecarlo/extract_samples.py from build/validate/montecarlo/v0p6.json of "
                       f"`besig montecarlo` at commit {source.get('commit', 'unknown')}",
       "corner": source["corner"], "samples": len(rows[0]["direct"]), "rows": rows}
Path(__file__).with_name("samples_v0p6.json").write_text(json.dumps(out, indent=1) + "\n")
