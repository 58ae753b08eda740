import math

import numpy as np

from besig import BesigError, spice

# limits of the alpha-power fit, from the architecture's section on equation (3)
CONSTANT_CURRENT_A = 100e-9
FIT_START_V = 0.2
STRONG_INVERSION_V = 0.3


def iv_deck(config, corner, model, width, length, sign, steps):
    """Drain current against gate voltage at |Vds| = VDD for one device, one operating point per step."""
    vdd = corner.vdd
    levels = " ".join(spice.number(vdd * k / steps) for k in range(steps + 1))
    return spice.render("iv_sweep.sp", title=f"{model} w={width:g} l={length:g} {corner.name}",
                        models=str(config.kit_file("models")), section=corner.section,
                        temp=spice.number(corner.temp), model=model, width=spice.number(width),
                        length=spice.number(length), vds=spice.number(sign * vdd), sign=sign, levels=levels)


def device_fits(config, runner, corner_name):
    """alpha and VT of the nMOS and pMOS of the linearity section at one corner."""
    corner = config.corner(corner_name)
    settings = config.linearity
    steps = int(settings["iv_steps"])
    out = {}
    for kind, sign in (("nmos", 1), ("pmos", -1)):
        device = settings[kind]
        width, length = float(device["width_um"]) * 1e-6, float(device["length_um"]) * 1e-6
        model = config.data["kit"][kind]
        deck = iv_deck(config, corner, model, width, length, sign, steps)
        where = f"{model} I-V sweep at {corner_name}"
        vgs, current = read_sweep(runner.run(f"alpha.{corner_name}.{kind}", deck, steps + 1), where)
        out[kind] = fit(vgs, current, width, length, corner.vdd) | {"model": model, "width": width,
                                                                   "length": length}
    return out


def read_sweep(records, where):
    """Gate voltages and drain current magnitudes from the sweep's records, in sweep order."""
    if not records:
        raise BesigError(f"{where}: the sweep printed no point")
    vgs = np.array([spice.float_of(r, "vgs", where) for r in records])
    current = np.abs(np.array([spice.float_of(r, "id", where) for r in records]))
    if np.any(np.diff(vgs) <= 0):
        raise BesigError(f"{where}: gate voltages do not increase")
    if np.any(np.diff(current) <= 0):
        k = int(np.argmax(np.diff(current) <= 0))
        raise BesigError(f"{where}: drain current does not rise from {vgs[k]:g} V to {vgs[k + 1]:g} V")
    return vgs, current


def fit(vgs, current, width, length, vdd):
    """VT by constant current, then alpha of equation (2) by least squares over VT + 0.2 V to VDD."""
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    if len(vgs) != len(current) or len(vgs) < 3:
        raise BesigError("an I-V sweep needs at least three points of gate voltage and current")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(current) <= 0):
        raise BesigError("an I-V sweep must rise in gate voltage and in current")
    level = CONSTANT_CURRENT_A * width / length
    if not current[0] < level < current[-1]:
        raise BesigError(f"the sweep from {current[0]:.3g} A to {current[-1]:.3g} A does not cross the "
                         f"constant-current level {level:.3g} A")
    vt = float(np.interp(math.log(level), np.log(current), vgs))
    window = (vgs >= vt + FIT_START_V - 1e-9) & (vgs <= vdd + 1e-9)
    applicable = vdd - vt >= STRONG_INVERSION_V
    reason = None if applicable else f"VDD - VT is {vdd - vt:.3f} V, below {STRONG_INVERSION_V:g} V"
    if window.sum() < 3:
        return {"vt": vt, "alpha": None, "points": int(window.sum()), "residual": None, "applicable": False,
                "reason": reason or f"fewer than three sweep points lie between VT + {FIT_START_V:g} V and VDD"}
    x, y = np.log(vgs[window] - vt), np.log(current[window])
    alpha, offset = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(np.exp(offset + alpha * x) / current[window] - 1)))
    return {"vt": vt, "alpha": float(alpha), "points": int(window.sum()), "residual": residual,
            "applicable": bool(applicable), "reason": reason}


def equation_3(dvt, alpha, vt, vdd):
    """Delay change over delay from equation (3) of the paper, in the form printed there."""
    return 1 - (1 - np.asarray(dvt, float) / (vdd - vt)) ** alpha
