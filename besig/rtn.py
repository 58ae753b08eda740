import math
import operator

import numpy as np
from numpy.polynomial.hermite_e import hermegauss

from besig import BesigError

# 80 nodes stay at rounding error for s up to 2, where 20 nodes miss the third moment by 0.4%
QUADRATURE_NODES = 80


class Distribution:
    """ln(dVT / unit) ~ N(mu, s^2) at the reference gate area, scaled to each device by the 1/(W L) law."""

    def __init__(self, settings):
        try:
            self.mu = float(settings["mu"])
            self.s = float(settings["s"])
            self.unit = float(settings["unit_mv"]) * 1e-3
            self.reference_area = float(settings["width_um"]) * float(settings["length_um"]) * 1e-12
        except (KeyError, TypeError, ValueError) as err:
            raise BesigError(f"distribution settings: {err}") from None
        if self.s <= 0 or self.unit <= 0 or self.reference_area <= 0:
            raise BesigError("distribution settings: s, unit_mv, width_um and length_um must be positive")

    def log_median(self, w, l):
        """mu of ln(dVT / unit) for a device of total width w and length l in metres."""
        area = w * l
        if area <= 0:
            raise BesigError(f"gate area {area} m2 is not positive")
        return self.mu + math.log(self.reference_area / area)

    def moments(self, w, l):
        """Mean, variance and third central moment of dVT in volts."""
        mu = self.log_median(w, l) + math.log(self.unit)
        s2 = self.s ** 2
        mean = math.exp(mu + s2 / 2)
        variance = (math.exp(s2) - 1) * math.exp(2 * mu + s2)
        third = (math.exp(s2) + 2) * math.sqrt(math.exp(s2) - 1) * variance ** 1.5
        return mean, variance, third

    def quadrature(self, w, l, nodes=QUADRATURE_NODES):
        """Mean, variance and third central moment of dVT in volts by Gauss-Hermite quadrature."""
        try:
            count = operator.index(nodes)
        except TypeError:
            count = None
        if count is None or count < 2:
            raise BesigError(f"quadrature needs a whole number of nodes, 2 or more, not {nodes!r}")
        z, weights = hermegauss(count)
        weights = weights / math.sqrt(2 * math.pi)
        shift = self.unit * np.exp(self.log_median(w, l) + self.s * z)
        mean = weights @ shift
        variance = weights @ (shift - mean) ** 2
        third = weights @ (shift - mean) ** 3
        return float(mean), float(variance), float(third)

    def draw(self, devices, count, seed):
        """count x len(devices) shifts in volts, one column per device, from a fixed seed."""
        rng = np.random.default_rng(seed)
        mus = np.array([self.log_median(d["w"], d["l"]) for d in devices])
        normal = rng.standard_normal((count, len(devices)))
        return self.unit * np.exp(mus + self.s * normal)
