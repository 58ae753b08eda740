import json
import os
import subprocess
import threading
from pathlib import Path


class BesigError(Exception):
    pass


def write_text(path, text):
    """Write a file whole: a temporary file in the same folder, renamed over the old one.

    A stop part way leaves the old file as it was, and a reader never sees half of the new one.
    """
    return write_with(path, lambda partial: partial.write_text(text))


def write_with(path, save):
    """Let save(temporary path) write the file, then rename it into place; for writers that take a path."""
    path.parent.mkdir(parents=True, exist_ok=True)
    # private to this process and thread, and made with the usual permissions
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}{path.suffix}")
    try:
        save(partial)
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return path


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
    return write_text(config.build / step / corner / f"{cell}.json", json.dumps(data, indent=1))


def record_path(config, step, corner, cell):
    return config.build / step / corner / f"{cell}.run.json"


def save_record(config, step, corner, cell, record):
    """The run that made one step's output, written beside it.

    Wall time, commit and worker count differ from one run to the next, so they stay out of the output, which the
    next step hashes and which a resumed build must write again exactly.
    """
    return write_text(record_path(config, step, corner, cell), json.dumps(record, indent=1))


def load_record(config, step, corner, cell, maker):
    path = record_path(config, step, corner, cell)
    data = load_json(path, maker)
    for key, test, kind in (("commit", lambda v: isinstance(v, str) and v, "a commit"),
                            ("wall_s", lambda v: isinstance(v, (int, float)) and not isinstance(v, bool) and v >= 0,
                             "a time"),
                            ("workers", lambda v: isinstance(v, int) and not isinstance(v, bool) and v > 0,
                             "a whole number")):
        if not test(data.get(key)):
            raise BesigError(f"{path}: {key} is {data.get(key)!r}, not {kind}")
    return data


def commit(root):
    """The checked-out commit, marked where tracked files differ from it. The reports are left out, because a run
    writes them before its later steps ask."""
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    if result.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def pending_rows(root):
    """Names of the rows of signoff/pending; none where the file is absent."""
    path = Path(root) / "signoff" / "pending"
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}
