import json
import subprocess


class BesigError(Exception):
    pass


def load_json(path, step):
    """One step's output; a missing or garbled file names the step that makes it."""
    if not path.is_file():
        raise BesigError(f"{path} does not exist: run `besig {step}` first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise BesigError(f"{path}: cannot be read: {err}") from None
    if not isinstance(data, dict):
        raise BesigError(f"{path}: not a JSON object")
    return data


def save_json(config, step, corner, cell, data):
    """Write one step's output for a cell and corner under the build folder."""
    out = config.build / step / corner
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def commit(root):
    """The checked-out commit, marked where tracked files differ from it."""
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    if result.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")
