import json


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
