import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from besig import BesigError

KIT_NAME = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    section: str
    vdd: float
    temp: float


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def whole(value):
    return number(value) and value == int(value)


def strings(value):
    return isinstance(value, list) and all(isinstance(v, str) for v in value)


def numbers(value):
    return isinstance(value, list) and all(number(v) for v in value)


# each kind is the wording of its error and the test of a value
STRING = ("a string", lambda v: isinstance(v, str))
FOLDER = ("a non-empty string", lambda v: isinstance(v, str) and v != "")
NUMBER = ("a number", number)
POSITIVE = ("a positive number", lambda v: number(v) and v > 0)
NOT_NEGATIVE = ("a number of at least 0", lambda v: number(v) and v >= 0)
QUANTILE = ("a number between 0 and 1", lambda v: number(v) and 0 < v < 1)
SHARE = ("a number from 0 to 1", lambda v: number(v) and 0 <= v <= 1)
COUNT = ("a positive whole number", lambda v: whole(v) and v >= 1)
WHOLE = ("a whole number of at least 0", lambda v: whole(v) and v >= 0)
AT_LEAST_TWO = ("a whole number of at least 2", lambda v: whole(v) and v >= 2)
NAMES = ("a list of strings", strings)
SOME_NAMES = ("a list of at least one string", lambda v: strings(v) and v != [])
MULTIPLES = ("a list of at least one positive number", lambda v: numbers(v) and v != [] and min(v) > 0)
SHIFTS = ("a list of rising positive numbers",
          lambda v: numbers(v) and v != [] and v[0] > 0 and all(a < b for a, b in zip(v, v[1:])))
INDICES = ("a list of two whole numbers of at least 0",
           lambda v: isinstance(v, list) and len(v) == 2 and all(whole(i) and i >= 0 for i in v))
TABLE = ("a table", lambda v: isinstance(v, dict))
CAPS = ("a table of corners, each a positive whole number",
        lambda v: isinstance(v, dict) and bool(v) and all(whole(x) and x >= 1 for x in v.values()))


@dataclass(frozen=True)
class Entries:
    keys: dict
    named_by: str | None = None
    optional: frozenset = frozenset()


PAIRS = {"cells": NAMES, "corners": NAMES, "sample": TABLE}
ARC = {"cell": STRING, "arc": STRING, "corners": SOME_NAMES}
LISTED = Entries(ARC, optional=frozenset({"corners"}))
DEVICE = {"width_um": POSITIVE, "length_um": POSITIVE}

SPEC = {
    "build": FOLDER,
    "kit": {"name": STRING, "netlist": STRING, "liberty": STRING, "models": STRING, "spiceinit": STRING,
            "nmos": STRING, "pmos": STRING},
    "run": PAIRS,
    "library": PAIRS,
    "slew_target": {"cells": SOME_NAMES, "limit_pct": POSITIVE, "rounds": COUNT},
    "corner": Entries({"name": STRING, "process": STRING, "section": STRING, "vdd": POSITIVE, "temp": NUMBER},
                      "name"),
    "distribution": {"mu": NUMBER, "s": POSITIVE, "unit_mv": POSITIVE, "width_um": POSITIVE, "length_um": POSITIVE,
                     "tail_draws": COUNT, "tail_quantile": QUANTILE, "seed": WHOLE},
    "nominal": {"refine_pct": POSITIVE, "refine_ps": POSITIVE, "refine_rounds": COUNT, "points_per_slew": COUNT,
                "minimum_step_ps": POSITIVE, "start_ns": NOT_NEGATIVE, "stop_margin": POSITIVE},
    "linearity": {"nmos": DEVICE, "pmos": DEVICE, "iv_steps": AT_LEAST_TWO, "shifts_mv": SHIFTS,
                  "limit_pct": POSITIVE, "sum_fraction": POSITIVE, "sum_limit_pct": POSITIVE,
                  "sum_limit_ps": POSITIVE, "sum_target_ps": POSITIVE},
    "validate": {"corners": SOME_NAMES, "samples": AT_LEAST_TWO, "seed": WHOLE, "cell_multiples": MULTIPLES,
                 "draw_largest": WHOLE, "draw_share": SHARE, "sigma_target_ps": POSITIVE, "step_halvings": COUNT,
                 "step_rounds": COUNT, "arcs": LISTED,
                 "library_arcs": LISTED},
    "montecarlo": {"limit_pct": POSITIVE, "limit_ps": POSITIVE, "bootstrap": COUNT, "bootstrap_seed": COUNT,
                   "analytic_draws": COUNT, "analytic_limit_pct": POSITIVE,
                   "sample": {"corners": SOME_NAMES, "points": SOME_NAMES, "arcs": LISTED}},
    "sensitivity": {"step_mv": POSITIVE, "check_step_mv": POSITIVE, "refine_pct": POSITIVE, "refine_rounds": COUNT,
                    "reference": INDICES, "points_per_slew": CAPS, "disable_halvings": COUNT,
                    "points_per_session": COUNT},
}
OPTIONAL = {"build", "run.cells", "run.corners", "run.sample", "library.corners", "library.sample"}


def shown(value):
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list) and any(isinstance(v, dict) for v in value):
        return "a list of tables"
    return repr(value)


def check_table(found, spec, fault, prefix="", optional=frozenset()):
    """The keys of a table, then each value in the order of the spec. A missing key is named with the unknown key
    beside it, which is most often the same key misspelt."""
    missing = [f"missing key '{prefix}{key}'" for key in spec
               if key not in found and prefix + key not in OPTIONAL and key not in optional]
    unknown = [f"unknown key '{prefix}{key}'" for key in found if key not in spec]
    if missing or unknown:
        raise fault(" and ".join(missing[:1] + unknown[:1]))
    for key, kind in spec.items():
        if key in found:
            check_value(found[key], kind, fault, prefix + key)


def check_value(found, kind, fault, path):
    if isinstance(kind, dict):
        if not isinstance(found, dict):
            raise fault(f"{path} must be a table, not {shown(found)}")
        check_table(found, kind, fault, path + ".")
    elif isinstance(kind, Entries):
        if not isinstance(found, list) or not found or not all(isinstance(e, dict) for e in found):
            raise fault(f"{path} must be a list of at least one table, not {shown(found)}")
        for position, entry in enumerate(found, 1):
            name = entry.get(kind.named_by)
            label = f"{path} {name!r}" if isinstance(name, str) else f"{path} entry {position}"
            check_table(entry, kind.keys, lambda text, label=label: fault(f"{label}: {text}"), optional=kind.optional)
    else:
        wanted, test = kind
        if not test(found):
            raise fault(f"{path} must be {wanted}, not {shown(found)}")


class Config:
    def __init__(self, data, path, root):
        self.data = data
        self.path = Path(path)
        self.root = Path(root)
        check_table(data, SPEC, self.fault)
        kit = data["kit"]
        self.kit_name = kit["name"]
        self.corners = {}
        for c in data["corner"]:
            if c["name"] in self.corners:
                raise self.fault(f"corner lists '{c['name']}' twice")
            self.corners[c["name"]] = Corner(c["name"], c["process"], c["section"], float(c["vdd"]), float(c["temp"]))
        self.distribution = data["distribution"]
        self.nominal = data["nominal"]
        self.sensitivity = data["sensitivity"]
        self.run = data["run"]
        self.library = data["library"]
        self.slew_target = data["slew_target"]
        self.linearity = data["linearity"]
        self.validate = data["validate"]
        self.montecarlo = data["montecarlo"]
        self.sample = self.pairs_of(self.run, "run")
        self.library_pairs = self.pairs_of(self.library, "library")
        self.check_validation()
        caps = self.sensitivity["points_per_slew"]
        for corner in caps:
            self.known(corner, "sensitivity.points_per_slew")
        for corner in self.corners:
            if corner not in caps:
                raise self.fault(f"sensitivity.points_per_slew has no cap for corner '{corner}'")
        if self.kit_name != KIT_NAME:
            raise self.fault(f"kit '{self.kit_name}' is not supported, only {KIT_NAME}")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BesigError("PDK_ROOT is not set")
        self.kit_root = Path(pdk_root) / self.kit_name
        if not self.kit_root.is_dir():
            raise BesigError(f"kit folder {self.kit_root} does not exist")
        self.build = self.root / data.get("build", "build")

    def fault(self, text):
        return BesigError(f"{self.path}: {text}")

    def check_validation(self):
        """The validation list against the corners and the library. The Monte Carlo sample is held to this list by
        montecarlo.selection instead, so that a shorter list does not stop the steps that never run it."""
        settings = self.validate
        for corner in settings["corners"]:
            self.known(corner, "validate.corners")
        for key in ("arcs", "library_arcs"):
            seen = set()
            for entry in settings[key]:
                cell, arc = entry["cell"], entry["arc"]
                if cell not in self.library["cells"]:
                    raise self.fault(f"validate.{key} names {cell}, which library.cells does not list")
                if (cell, arc) in seen:
                    raise self.fault(f"validate.{key} lists {cell} {arc} twice")
                seen.add((cell, arc))
                for corner in entry.get("corners", []):
                    if corner not in settings["corners"]:
                        raise self.fault(f"validate.{key} runs {cell} {arc} at {corner!r}, which validate.corners "
                                         f"does not list")
        if settings["draw_largest"] > settings["samples"]:
            raise self.fault(f"validate.draw_largest must be at most validate.samples ({settings['samples']}), "
                             f"not {settings['draw_largest']!r}")

    def pairs_of(self, section, name):
        """Cell and corner pairs of a section: its cells at its corners, and each cell of its sample table at
        the corners listed there."""
        pairs = []
        for key in ("cells", "corners"):
            if not strings(section.get(key, [])):
                raise self.fault(f"{name}.{key} must be {NAMES[0]}, not {shown(section[key])}")
        for corner in section.get("corners", []):
            self.known(corner, f"{name}.corners")
            pairs += [(cell, corner) for cell in section.get("cells", [])]
        for cell, corners in section.get("sample", {}).items():
            if not isinstance(corners, list):
                raise self.fault(f"{name}.sample.{cell} is not a list of corners")
            for corner in corners:
                self.known(corner, f"{name}.sample.{cell}")
                pairs.append((cell, corner))
        if not pairs:
            raise self.fault(f"section {name} names no cell and corner")
        if len(set(pairs)) != len(pairs):
            raise self.fault(f"section {name} names a cell and corner twice")
        return pairs

    def kit_file(self, key):
        path = self.kit_root / self.data["kit"][key]
        if not path.is_file():
            raise BesigError(f"kit file {path} does not exist")
        return path

    def known(self, corner, key):
        if not isinstance(corner, str) or corner not in self.corners:
            raise self.fault(f"{key} names unknown corner {corner!r}")

    def coefficient_cap(self, corner):
        """The step cap of the coefficient runs at a corner, as the expected output slew over this number."""
        self.corner(corner)
        return int(self.sensitivity["points_per_slew"][corner])

    def corner(self, name):
        if name not in self.corners:
            raise self.fault(f"unknown corner '{name}'")
        return self.corners[name]


def load(path="config/besig.toml", root=None):
    """The configuration, checked whole. The project root, which holds build, lib and reports, is the working
    directory unless given."""
    path = Path(path)
    if not path.is_file():
        raise BesigError(f"configuration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise BesigError(f"{path}: {err}") from None
    return Config(data, path, root if root is not None else Path.cwd())
