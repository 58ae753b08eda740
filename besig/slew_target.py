from besig import BesigError, load_json


def path_of(config, corner):
    return config.root / "lib" / corner / "slew_target.json"


def load(config, corner):
    path = path_of(config, corner)
    data = load_json(path, f"target --corners {corner}")
    if data.get("corner") != corner:
        raise BesigError(f"{path}: not the slew target of corner {corner}")
    value = data.get("target")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise BesigError(f"{path}: target is {value!r}, not a positive number")
    points = data.get("extension")
    if not isinstance(points, list) or any(not isinstance(p, (int, float)) or isinstance(p, bool) for p in points):
        raise BesigError(f"{path}: extension is not a list of numbers")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise BesigError(f"{path}: extension {points} does not increase")
    return path, data


def extended(index_1, data, where):
    """A cell's slew index with the corner's extension appended."""
    points = [float(p) for p in data["extension"]]
    if points and points[0] <= index_1[-1]:
        raise BesigError(f"{where}: extension {points} does not start past the last slew index {index_1[-1]}")
    return list(index_1) + points
