import math
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TIMEOUT_S = 900

# the kit's own ngspice set-up, read from the run folder
# ngspice sets its own OpenMP thread count (two by default) and ignores OMP_NUM_THREADS, so one is asked for here.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# ngspice 45 in hspice mode solves every point of a dc sweep from scratch, as an operating point;
# spectre mode keeps what these models need of it, binning by width per finger and dropping unused bins
SWEEP_SPICEINIT = "set ngbehavior=spe\nset ng_nomodcheck\nset num_threads=1\n"

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@:#-]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such vector|not available|could not find|unknown subckt|unknown model|is not a valid|cannot be found",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def cores():
    return len(os.sched_getaffinity(0))


def kit_library():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def kit_sections(library=None):
    library = Path(library) if library else kit_library()
    sections = set()
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.add(words[1])
    return sections


def reject_errors(text, deck, log):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"{deck}: ngspice reported '{line.strip()}' (log {log})")


def parse(text, expected, deck, log, may_be_nan=()):
    reject_errors(text, deck, log)
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name not in expected:
            continue
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{deck}: {name} printed as '{word}', not a number (log {log})") from None
        if not math.isfinite(value) and name not in may_be_nan:
            raise SpiceError(f"{deck}: {name} is {word} (log {log})")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SpiceError(f"{deck}: {len(missing)} values not printed: {shown} (log {log})")
    return values


def run_one(name, deck, expected, root, timeout=TIMEOUT_S, core=None, may_be_nan=(), spiceinit=SPICEINIT):
    folder = Path(root) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{path}: ngspice is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with subprocess.Popen([ngspice, "-b", path.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) as process:
        # two runs left free to move between two cores were seen to share one
        if core is not None:
            os.sched_setaffinity(process.pid, {core})
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            stdout, stderr = process.communicate()
            log.write_text(stdout + stderr)
            raise SpiceError(f"{path}: ngspice ran past its time-out of {timeout} s (log {log})") from None
    log.write_text(stdout + stderr)
    if process.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {process.returncode} (log {log})")
    # values are read from stdout alone, errors from both streams
    reject_errors(stderr, path, log)
    return parse(stdout, expected, path, log, may_be_nan)


def run(decks, root, workers=None, timeout=TIMEOUT_S, may_be_nan=()):
    """run {name: (deck, expected names)} on a pool, one ngspice process per deck, each held to one core;
    the names in may_be_nan may print NaN or infinity"""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    workers = workers or cores()
    free = queue.Queue()
    allowed = sorted(os.sched_getaffinity(0))
    for index in range(workers):
        free.put(allowed[index % len(allowed)])

    def pinned(name, deck, expected):
        core = free.get()
        try:
            return run_one(name, deck, expected, root, timeout, core, may_be_nan)
        finally:
            free.put(core)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(pinned, name, deck, expected) for name, (deck, expected) in decks.items()}
        return {name: future.result() for name, future in futures.items()}
