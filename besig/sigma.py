import time

import numpy as np

from besig import BesigError, commit, load_json, save_json, save_record
from besig.bench import bilinear
from besig.rtn import Distribution
from besig.sensitivity import load_char

TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}


def load_sens(config, cell, corner):
    return load_json(config.build / "sens" / corner / f"{cell}.json", "sensitivity")


def figures(g, moments):
    """Mean shift, sigma and skewness of the linear sum of g_i dVT_i; g may carry leading axes."""
    g = np.asarray(g, float)
    mean = g @ moments[:, 0]
    variance = (g ** 2) @ moments[:, 1]
    third = (g ** 3) @ moments[:, 2]
    sigma = np.sqrt(variance)
    if np.any(sigma <= 0):
        raise BesigError("a point has zero sigma: no gate source moves it")
    return mean, sigma, third / sigma ** 3


def on_table(sens_1, sens_2, g, index_1, index_2):
    """Coefficients interpolated from the sensitivity grid onto the table grid, in dtau/dVT."""
    g = np.asarray(g, float)
    return np.array([[bilinear(s, c, sens_1, sens_2, g) for c in index_2] for s in index_1])


def tail(g, shifts, quantile):
    return float(np.quantile(shifts @ np.asarray(g, float), quantile))


def variation(config, cell, corner):
    char = load_char(config, cell, corner)
    sens = load_sens(config, cell, corner)
    if sens["cell"] != cell or sens["corner"] != corner:
        raise BesigError(f"sensitivities of {sens['cell']} at {sens['corner']} given for {cell} at {corner}")
    dist = Distribution(config.distribution)
    devices = sens["transistors"]
    moments = np.array([dist.moments(d["w"], d["l"]) for d in devices])
    settings = config.distribution
    shifts = dist.draw(devices, int(settings["tail_draws"]), int(settings["seed"]))
    quantile = float(settings["tail_quantile"])
    index_1, index_2 = char["index_1"], char["index_2"]
    ref = tuple(sens["reference"])
    ri, rj = sens["index_1"].index(ref[0]), sens["index_2"].index(ref[1])
    arcs = []
    tails = []
    for arc in sens["arcs"]:
        out = {}
        for (edge, kind), name in TABLES.items():
            best = None
            for state in (s for s in arc["states"] if edge in s["edges"]):
                g = on_table(sens["index_1"], sens["index_2"], state["edges"][edge][f"{kind}_g"], index_1, index_2)
                mean, sigma, skew = figures(g, moments)
                if best is None:
                    best = [mean, sigma, skew]
                else:
                    larger = sigma > best[1]
                    for k, value in enumerate((mean, sigma, skew)):
                        best[k] = np.where(larger, value, best[k])
                if kind == "delay":
                    g_ref = state["edges"][edge]["delay_g"][ri][rj]
                    m, s, k = figures(g_ref, moments)
                    tails.append({"arc": arc["name"], "state": state["state"], "table": name,
                                  "delay": state["edges"][edge]["delay"][ri][rj],
                                  "mean_shift": float(m), "sigma": float(s), "skewness": float(k),
                                  "tail": tail(g_ref, shifts, quantile), "mean_plus_3_sigma": float(m + 3 * s)})
            if best is None:
                raise BesigError(f"{cell} at {corner}: arc {arc['name']} has no state with a {edge} output")
            out[name] = {"sigma": best[1].tolist(), "mean_shift": best[0].tolist(),
                         "std_dev": best[1].tolist(), "skewness": best[2].tolist()}
        arcs.append({"name": arc["name"], "variation": out})
    return {"cell": cell, "corner": corner, "vdd": char["vdd"], "temp": char["temp"],
            "index_1": index_1, "index_2": index_2, "reference": list(ref),
            "distribution": {k: settings[k] for k in ("mu", "s", "unit_mv", "width_um", "length_um")},
            "quantile": quantile, "draws": int(settings["tail_draws"]), "seed": int(settings["seed"]),
            "arcs": arcs, "tails": tails, "units": "ns",
            "checks": {"sensitivity_grid": {"pass": sens["refinement"]["pass"],
                                            "worst": sens["refinement"]["rounds"][-1]["worst"],
                                            "misses": sens["refinement"]["misses"]},
                       "step": sens["step_check"], "disable_step": sens.get("disable_step", [])}}


def write(config, cell, corner, **extra):
    start = time.monotonic()
    data = variation(config, cell, corner) | extra
    save_record(config, "var", corner, cell, {"wall_s": round(time.monotonic() - start, 1),
                                              "commit": commit(config.root), "workers": 1})
    return save_json(config, "var", corner, cell, data)
