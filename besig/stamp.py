import ast
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

from besig import BesigError

PACKAGE = Path(__file__).resolve().parent
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^'\"\s]+)['\"]?|^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+\S+",
                     re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)['\"]?", re.IGNORECASE)

_digests = {}


def file_digest(path):
    path = Path(path)
    try:
        info = path.stat()
    except OSError:
        raise BesigError(f"{path} does not exist; it is an input of the step") from None
    key = (str(path.resolve()), info.st_mtime_ns, info.st_size)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[key]


def imported(module):
    """Modules of the package that a module imports, directly or through others, itself included."""
    seen = set()
    unread = [module]
    while unread:
        name = unread.pop()
        if name in seen:
            continue
        path = PACKAGE / f"{name}.py"
        if not path.is_file():
            raise BesigError(f"module besig.{name} does not exist")
        seen.add(name)
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module == "besig":
                unread += [alias.name for alias in node.names if (PACKAGE / f"{alias.name}.py").is_file()]
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("besig."):
                unread.append(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                unread += [alias.name.split(".")[1] for alias in node.names if alias.name.startswith("besig.")]
    return sorted(seen | {"__init__"})


def source_files(module):
    return [PACKAGE / f"{name}.py" for name in imported(module)] + sorted((PACKAGE / "decks").glob("*.sp"))


def model_files(config):
    """The model library, every file it includes, the kit's .spiceinit, the OSDI binaries it loads and the
    ngspice program."""
    first = config.kit_file("models")
    seen = []
    unread = [first]
    while unread:
        path = unread.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise BesigError(f"model file {path} does not exist")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if match:
                unread.append((path.parent / (match.group(1) or match.group(2))).resolve())
    values = {"PDK_ROOT": str(config.kit_root.parent), "PDK": config.kit_name}
    for line in config.kit_file("spiceinit").read_text().splitlines():
        match = OSDI.match(line)
        if match:
            name = re.sub(r"\$(\w+)", lambda m: values.get(m.group(1), os.environ.get(m.group(1), "")),
                          match.group(1))
            seen.append(Path(name))
    program = shutil.which("ngspice")
    if program is None:
        raise BesigError("ngspice is not on PATH")
    return sorted(seen) + [config.kit_file("spiceinit"), Path(program).resolve()]


def source_digest(module):
    """The step's module, the package modules it imports and the deck templates, hashed once a process so
    that an edit during a build cannot stamp a step with code that did not run."""
    key = ("source", module)
    if key not in _digests:
        digest = hashlib.sha256()
        for path in source_files(module):
            digest.update(f"source {path.relative_to(PACKAGE)} {file_digest(path)}\n".encode())
        _digests[key] = digest.hexdigest()
    return _digests[key]


def stamp(config, module, files, sections):
    """Hash of the step's source and the deck templates, every file the step reads and the settings it uses."""
    digest = hashlib.sha256()
    digest.update(f"source {source_digest(module)}\n".encode())
    for path in sorted(Path(p) for p in files):
        digest.update(f"input {path.name} {file_digest(path)}\n".encode())
    digest.update(json.dumps(sections, sort_keys=True).encode())
    return digest.hexdigest()


def current(path, value):
    """True when a step output exists and carries this stamp."""
    path = Path(path)
    if not path.is_file():
        return False
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return False
    return isinstance(data, dict) and data.get("stamp") == value
