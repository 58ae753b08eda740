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


class Config:
    def __init__(self, data, path, root):
        self.data = data
        self.path = Path(path)
        self.root = Path(root)
        try:
            kit = data["kit"]
            self.kit_name = kit["name"]
            self.corners = {c["name"]: Corner(c["name"], c["process"], c["section"],
                                              float(c["vdd"]), float(c["temp"]))
                            for c in data["corner"]}
            self.distribution = data["distribution"]
            self.nominal = data["nominal"]
            self.sensitivity = data["sensitivity"]
            self.run = data["run"]
            self.library = data["library"]
            self.slew_target = data["slew_target"]
            self.linearity = data["linearity"]
            self.validate = data["validate"]
            self.montecarlo = data["montecarlo"]
        except KeyError as err:
            raise BesigError(f"{self.path}: missing key {err}") from None
        self.sample = self.pairs_of(self.run, "run")
        self.library_pairs = self.pairs_of(self.library, "library")
        for key in ("netlist", "liberty", "models", "spiceinit", "nmos", "pmos"):
            if key not in kit:
                raise BesigError(f"{self.path}: missing key kit.{key}")
        if self.kit_name != KIT_NAME:
            raise BesigError(f"{self.path}: kit '{self.kit_name}' is not supported, only {KIT_NAME}")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BesigError("PDK_ROOT is not set")
        self.kit_root = Path(pdk_root) / self.kit_name
        if not self.kit_root.is_dir():
            raise BesigError(f"kit folder {self.kit_root} does not exist")
        self.build = self.root / data.get("build", "build")

    def pairs_of(self, section, name):
        """Cell and corner pairs of a section: its cells at its corners, and each cell of its sample table at
        the corners listed there."""
        pairs = []
        for key in ("cells", "corners"):
            if not isinstance(section.get(key, []), list):
                raise BesigError(f"{self.path}: {name}.{key} is not a list")
        for corner in section.get("corners", []):
            self.corner(corner)
            pairs += [(cell, corner) for cell in section.get("cells", [])]
        for cell, corners in section.get("sample", {}).items():
            if not isinstance(corners, list):
                raise BesigError(f"{self.path}: {name}.sample.{cell} is not a list of corners")
            for corner in corners:
                self.corner(corner)
                pairs.append((cell, corner))
        if not pairs:
            raise BesigError(f"{self.path}: section {name} names no cell and corner")
        if len(set(pairs)) != len(pairs):
            raise BesigError(f"{self.path}: section {name} names a cell and corner twice")
        return pairs

    def kit_file(self, key):
        path = self.kit_root / self.data["kit"][key]
        if not path.is_file():
            raise BesigError(f"kit file {path} does not exist")
        return path

    def corner(self, name):
        if name not in self.corners:
            raise BesigError(f"{self.path}: unknown corner '{name}'")
        return self.corners[name]


def load(path="config/besig.toml", root=None):
    path = Path(path)
    if not path.is_file():
        raise BesigError(f"configuration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise BesigError(f"{path}: {err}") from None
    return Config(data, path, root if root is not None else path.resolve().parent.parent)
