import os
import queue
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from importlib import resources

from besig import BesigError

PLACEHOLDER = re.compile(r"<<(\w+)>>")
RECORD = re.compile(r"^besig\s+(.*)$")
ERROR = re.compile(r"^\s*(Error\b.*|.*\bfailed!.*|.*[Ff]atal.*)$")
# what ngspice prints when a run ends before a measure's crossing; the record then holds an empty value
NO_CROSSING = re.compile(r"^\s*(Error: measure\s+\w+\s+\w+\(\w+\) : out of interval|Error: &\w+: no such variable\.|"
                         r"meas tran \w+ .* failed!)\s*$")

# a stop refuses every later run and kills those running; the lock is reentrant because the main thread may be
# stopped while it holds it
STOP = threading.Event()
LIVE = set()
LIVE_LOCK = threading.RLock()


class Stopped(Exception):
    """A run that the stop refused or cut short. It is no BesigError, so that no step takes it for a failed run."""


def pool(count):
    """A thread pool whose threads block SIGINT. The kernel may hand the signal to any thread that takes it, and
    only the main thread runs Python's handler, so a worker taking Ctrl-C would leave the main thread asleep.
    ngspice started from these threads inherits the block, and stop() kills it instead."""
    return ThreadPoolExecutor(max_workers=max(1, count), initializer=signal.pthread_sigmask,
                              initargs=(signal.SIG_BLOCK, {signal.SIGINT}))


def stop():
    STOP.set()
    with LIVE_LOCK:
        for process in list(LIVE):
            process.kill()


def template(name):
    return resources.files("besig").joinpath("decks", name).read_text()


def render(name, **values):
    text = template(name)
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise BesigError(f"deck {name}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def number(value):
    return f"{value:.6g}"


def dut_netlist(cell, shifts=None):
    """The cell's transistors flattened into the deck, each gate fed through its own V_dvt source.

    A positive source value weakens either device: the nMOS gate sits below its net, the pMOS gate above. A shift
    given as text is a deck expression and goes in braces.
    """
    shifts = shifts or {}
    ports = set(cell["ports"])
    lines = []

    def net(name):
        if name in ports:
            return name.lower()
        return f"n_{name.lower()}"

    for t in cell["transistors"]:
        name = t["name"].lower()
        gate = f"g_{name}"
        shift = shifts.get(t["name"], 0.0)
        value = f"{{{shift}}}" if isinstance(shift, str) else number(shift)
        if t["type"] == "nmos":
            lines.append(f"V_dvt_{name} {net(t['g'])} {gate} dc {value}")
        else:
            lines.append(f"V_dvt_{name} {gate} {net(t['g'])} dc {value}")
        params = " ".join(f"{k}={v}" for k, v in t["params"].items())
        lines.append(f"{name} {net(t['d'])} {gate} {net(t['s'])} {net(t['b'])} {t['model']} {params}")
    return "\n".join(lines)


def parse_records(text):
    records = []
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        entry = {}
        for word in match.group(1).split():
            if "=" not in word:
                raise BesigError(f"unparsed record line: {line.strip()}")
            key, value = word.split("=", 1)
            entry[key] = value
        records.append(entry)
    return records


def float_of(record, key, where):
    try:
        return float(record[key])
    except (KeyError, ValueError):
        raise BesigError(f"{where}: measure {key} failed in record {record}") from None


def worker_count(value, name):
    """A count of workers given as an int or as text, refused unless it is a whole number of at least 1."""
    try:
        count = int(value) if isinstance(value, str) or type(value) is int else 0
    except ValueError:
        count = 0
    if count < 1:
        raise BesigError(f"{name} takes a whole number of at least 1, got {value!r}")
    return count


class Runner:
    """Runs ngspice decks, one thread and one run folder per worker."""

    def __init__(self, config, workers=None):
        self.config = config
        if workers is not None:
            self.workers = worker_count(workers, "the worker count")
        elif "BESIG_WORKERS" in os.environ:
            self.workers = worker_count(os.environ["BESIG_WORKERS"], "BESIG_WORKERS")
        else:
            self.workers = len(os.sched_getaffinity(0))
        self.root = config.build / "run"
        self.folders = queue.Queue()
        self.spiceinit = config.kit_file("spiceinit")
        if shutil.which("ngspice") is None:
            raise BesigError("ngspice is not on PATH")
        for index in range(self.workers):
            folder = self.root / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            # ngspice built with OpenMP starts two threads unless told otherwise, whatever OMP_NUM_THREADS says
            text = self.spiceinit.read_text()
            (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
            self.folders.put(folder)
        self.lock = threading.Lock()
        self.sessions = 0
        self.runs = 0
        self.reruns = 0
        self.by_group = {}

    def tagged(self, tag):
        return Tagged(self, tag)

    def counted(self, cell, corner):
        """ngspice sessions and transient runs so far for one cell and corner."""
        with self.lock:
            sessions, runs, reruns = self.by_group.get(f"{cell}.{corner}", (0, 0, 0))
        return {"sessions": sessions, "runs": runs, "reruns": reruns}

    def run(self, name, deck, transients, partial=False, rerun=False):
        """Run one deck; return its besig records. Any ngspice error or failed measure raises, except that with
        partial a measure that found no crossing leaves its value empty for the caller to run again. A rerun's
        transients are counted apart as well."""
        folder = self.folders.get()
        try:
            safe = re.sub(r"[^A-Za-z0-9_.-]", "_", name)
            deck_path = folder / f"{safe}.sp"
            log_path = folder / f"{safe}.log"
            deck_path.write_text(deck)
            env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(self.config.kit_root.parent),
                       OMP_NUM_THREADS="1")
            if STOP.is_set():
                raise Stopped(name)
            with subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) as process:
                with LIVE_LOCK:
                    LIVE.add(process)
                    if STOP.is_set():
                        process.kill()
                try:
                    stdout, stderr = process.communicate()
                finally:
                    with LIVE_LOCK:
                        LIVE.discard(process)
            if STOP.is_set():
                raise Stopped(name)
            output = stdout + stderr
            log_path.write_text(output)
        finally:
            self.folders.put(folder)
        with self.lock:
            self.sessions += 1
            self.runs += transients
            group = ".".join(name.split(".")[:2])
            sessions, runs, reruns = self.by_group.get(group, (0, 0, 0))
            self.by_group[group] = (sessions + 1, runs + transients, reruns + (transients if rerun else 0))
            self.reruns += transients if rerun else 0
        if process.returncode != 0:
            raise BesigError(f"ngspice failed on {name} (exit {process.returncode}), see {log_path}")
        for line in output.splitlines():
            if ERROR.match(line) and not (partial and NO_CROSSING.match(line)):
                raise BesigError(f"ngspice error on {name}: {line.strip()} (see {log_path})")
        records = parse_records(stdout)
        if not records:
            raise BesigError(f"ngspice printed no result for {name}, see {log_path}")
        return records


class Tagged:
    """A runner whose runs count apart from the cell and corner steps, so that a validation running beside a step
    adds nothing to the runs that the step's output records."""

    def __init__(self, runner, tag):
        self.runner = runner
        self.tag = tag

    def __getattr__(self, name):
        return getattr(self.runner, name)

    def run(self, name, deck, transients, **options):
        return self.runner.run(f"{self.tag}:{name}", deck, transients, **options)

    def tagged(self, tag):
        return Tagged(self, tag)

    def counted(self, cell, corner):
        return self.runner.counted(f"{self.tag}:{cell}", corner)
