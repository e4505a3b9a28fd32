"""CPU, peak memory and load time of one run of each sign-off bench on the extracted amux8."""

import argparse
import contextlib
import csv
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import extracted, spice

CONFIG = "signoff/amux8.toml"
EXTRACTED = "build/extracted/amux8.spice"
OUT = "build/cost"
CELL = "amux8"
CORNER = "ss_m40"
# signoff sim takes 0 or at least 2 samples, and only the first is measured
SAMPLES = 2
TIMEOUT_S = 1800
TIME = "/usr/bin/time"
TIME_FORMAT = "wall=%e user=%U system=%S maxrss_kb=%M exit=%x"
TIME_KEYS = ("wall", "user", "system", "maxrss_kb", "exit")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
FAILED_RUN = "; see "
# beside the folders of signoff sim, which refuses a folder holding files of others
REPEATS = "repeat"


class CostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Usage:
    wall: float
    user: float
    system: float
    maxrss_kb: int

    @property
    def cpu(self):
        return self.user + self.system

    @property
    def mib(self):
        return self.maxrss_kb / 1024


@dataclass(frozen=True)
class Point:
    bench: str
    name: str
    corner: str
    folder: Path
    note: str = ""


@dataclass(frozen=True)
class Row:
    point: Point
    load: Usage
    run: Usage


# measuring one process

def read_usage(path):
    """the figures that /usr/bin/time wrote for a run that exited 0"""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no time file, so the run was not measured")
    lines = [line for line in path.read_text().splitlines() if line.startswith("wall=")]
    if len(lines) != 1:
        raise CostError(f"{path}: expected one line of figures, found {len(lines)}")
    fields = dict(word.split("=", 1) for word in lines[0].split() if "=" in word)
    try:
        values = {key: float(fields[key]) for key in TIME_KEYS}
    except (KeyError, ValueError):
        raise CostError(f"{path}: cannot read '{lines[0].strip()}' as {TIME_FORMAT}") from None
    if values["exit"] != 0:
        raise CostError(f"{path}: the run exited with {values['exit']:g}")
    if min(values["wall"], values["user"], values["system"]) < 0 or values["maxrss_kb"] <= 0:
        raise CostError(f"{path}: '{lines[0].strip()}' holds no usable figures")
    return Usage(values["wall"], values["user"], values["system"], int(values["maxrss_kb"]))


def measure(argv, cwd, env, log, core=None, timeout=TIMEOUT_S):
    """run argv under /usr/bin/time, held to one core, with both streams in log"""
    log = Path(log).resolve()
    times = log.with_suffix(".time")
    times.unlink(missing_ok=True)
    if not Path(TIME).is_file():
        raise CostError(f"{TIME} is missing, so no run can be measured")
    shown = shlex.join(map(str, argv))
    command = [TIME, "-o", str(times), "-f", TIME_FORMAT, *map(str, argv)]
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, preexec_fn=pinned(core), start_new_session=True)
        try:
            code = process.wait(timeout)
        except subprocess.TimeoutExpired:
            raise CostError(f"{shown} ran past {timeout} s (log {log})") from None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    if code != 0:
        raise CostError(f"{shown} exited with {code} (log {log})")
    return read_usage(times)


def pinned(core):
    return (lambda: os.sched_setaffinity(0, {core})) if core is not None else None


# configuration

def configuration(path):
    """the sign-off configuration with its included files, lists joined"""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no sign-off configuration at {path}")
    merged = {}
    pending = [path]
    while pending:
        with open(pending.pop(0), "rb") as handle:
            table = tomllib.load(handle)
        included = table.pop("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for key, value in table.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            else:
                merged.setdefault(key, value)
    return merged


def rows_of(bench, config):
    return [row for row in config.get("spec", []) if row.get("figure", "").split(".")[0] == bench]


def sampled(bench, config):
    """whether a row of the bench draws mismatch samples; --samples on any other bench adds sampled runs"""
    return any(row.get("samples") for row in rows_of(bench, config))


def corner_for(bench, config, wanted=CORNER):
    """the wanted corner, or the one of the same process among those that every row of the bench names"""
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    if wanted not in corners:
        raise CostError(f"corner {wanted} is not in the sign-off configuration")
    rows = rows_of(bench, config)
    if not rows or any("corners" not in row or wanted in row["corners"] for row in rows):
        return wanted, ""
    allowed = [name for row in rows for name in row["corners"]]
    same = [name for name in allowed if corners.get(name, {}).get("process") == corners[wanted]["process"]]
    if not same:
        raise CostError(f"bench {bench} runs only at {', '.join(allowed)}, none of them {corners[wanted]['process']}")
    return same[0], f"runs only at {', '.join(dict.fromkeys(allowed))}, so measured at {same[0]}"


# signoff sim

def simulate(config, bench, corner, note, samples, out, core=None, stop=None):
    """signoff sim of one bench at one corner, and the runs that it left"""
    out = Path(out)
    argv = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    argv += ["--samples", str(SAMPLES)] if samples else []
    if stop is not None and stop.is_set():
        raise CostError(f"signoff sim of bench {bench} was not started")
    with subprocess.Popen(argv, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, preexec_fn=pinned(core)) as process:
        if stop is not None:
            stop.running = process
            if stop.is_set():
                process.terminate()
        text, _ = process.communicate()
    log = out.parent / REPEATS / bench / "sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    # exit 1 also stands for a row that missed its limit, which is no failed run
    if process.returncode not in (0, 1):
        raise CostError(f"{shlex.join(argv)} exited with {process.returncode} (log {log})")
    broken = [line for line in text.splitlines() if FAILED_RUN in line]
    if broken:
        raise CostError(f"signoff sim of bench {bench}: {broken[0].strip()} (log {log})")
    return points(bench, corner, out, note)


def points(bench, corner, out, note=""):
    """one run of each condition that signoff sim left, the first sample where there are samples"""
    root = Path(out) / "spec" / bench
    folders = sorted(path for path in root.glob(f"{corner}*") if path.is_dir()) if root.is_dir() else []
    found = []
    for folder in folders:
        sample = SAMPLE_FOLDER.search(folder.name)
        if sample and sample[1] != "1":
            continue
        header = folder / "header.spice"
        name = header.read_text().split("\n", 1)[0].lstrip("* ").strip() if header.is_file() else folder.name
        found.append(Point(bench, name or folder.name, corner, folder, note))
    if not found:
        raise CostError(f"signoff sim left no run of bench {bench} at {corner} in {root}")
    return found


def recorded_command(path):
    """the folder and argv of a run, as signoff wrote them in LOG.cmd"""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no record of the run's command")
    words = shlex.split(path.read_text())
    if len(words) < 4 or words[0] != "cd" or words[2] != "&&":
        raise CostError(f"{path}: not 'cd FOLDER && COMMAND'")
    return Path(words[1]), words[3:]


def signoff_environment(out):
    """what signoff adds to a run's environment: one thread and its ngspice start-up file"""
    folder = Path(out) / "spice"
    if not (folder / ".spiceinit").is_file():
        raise CostError(f"signoff sim left no {folder / '.spiceinit'}")
    return os.environ | {"TMPDIR": "/tmp", "OMP_NUM_THREADS": "1", "QT_QPA_PLATFORM": "offscreen",
                         "SPICE_USERINIT_DIR": str(folder.resolve()), "PDK": os.environ.get("PDK", "sky130A")}


def header_of(point):
    """the lines that signoff put ahead of the cells: models, seed, temperature and parameters"""
    if (point.folder / "header.spice").is_file():
        return (point.folder / "header.spice").read_text().splitlines()
    lines = (point.folder / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise CostError(f"{point.folder / 'run.sp'}: no '.include cells.spice' after the header")
    return lines[:lines.index(".include cells.spice")]


def command_environment(point, config, folder):
    """the SIGNOFF_ variables of a command bench, read back from the header of its run"""
    lines = header_of(point)
    words = lines[0].lstrip("*").split()
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    if not words or words[0] not in corners:
        raise CostError(f"{point.folder / 'header.spice'}: the first line names no corner")
    entry = corners[words[0]]
    temps = [line.split()[1] for line in lines if line.startswith(".temp ")]
    supply = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    if len(temps) != 1 or len(supply) != 1:
        raise CostError(f"{point.folder / 'header.spice'}: expected one .temp and one .param vdd")
    told = {"process": entry["process"], "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
            "hbt": entry.get("hbt", "typ"), "corner": words[0], "temp": temps[0],
            "seed": words[-1] if len(words) > 2 and words[-2] == "sample" else "",
            "dir": folder, "netlist": folder / "cells.spice", "header": folder / "header.spice"}
    for line in lines[supply[0]:]:
        if not line.startswith(".param "):
            break
        name, value = line.split(None, 1)[1].split("=", 1)
        told[name] = value
    return {f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()} | {"OPENBLAS_NUM_THREADS": "1"}


def figures(text):
    return [match.groups() for match in map(spice.VALUE_LINE.match, text.splitlines()) if match]


def same_figures(original, repeat, point):
    first, second = figures(Path(original).read_text(errors="replace")), figures(Path(repeat).read_text(errors="replace"))
    if not first:
        raise CostError(f"{original}: the run printed no figures")
    if first != second:
        differ = next((pair for pair in zip(first, second) if pair[0] != pair[1]), (first, second))
        raise CostError(f"{point.bench} {point.name}: the repeat printed other figures than signoff sim's run "
                        f"({differ[0]} against {differ[1]}), so it is not the same run (log {repeat})")


def checked_log(log, deck):
    try:
        spice.reject_errors(Path(log).read_text(errors="replace"), deck, log)
    except spice.SpiceError as error:
        raise CostError(str(error)) from None


# repeating a run alone

def subcircuit_ports(lines, cell):
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise CostError(f"the extraction holds no subcircuit {cell}")


def load_deck(header, cells, ports, cell):
    """the header and the instantiated netlist with nothing to simulate"""
    body = [f'.include "{cells}"', f"xload {' '.join(ports)} {cell}"] if cells else []
    return "\n".join(["* load of models and netlist", *header[1:], *body,
                      ".control", "echo load_done = 1", "quit 0", ".endc", ".end"]) + "\n"


def load(header, cells, ports, environment, folder, core, cell=CELL):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "load.sp"
    deck.write_text(load_deck(header, cells, ports, cell))
    log = folder / "load.log"
    usage = measure(["ngspice", "-b", deck.name], folder, environment, log, core)
    checked_log(log, deck)
    if ("load_done", "1") not in figures(log.read_text()):
        raise CostError(f"{log}: ngspice did not reach the end of the load")
    return usage


@dataclass(frozen=True)
class Extraction:
    path: Path
    text: str
    ports: list


def repeat(point, config, extraction, core):
    """the run alone on one core, under signoff's environment, and its load of models and netlist"""
    out = point.folder.parents[2]
    folder = out.parent / REPEATS / point.bench / point.folder.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = point.folder / "cells.spice"
    if not cells.is_file():
        raise CostError(f"{point.folder}: no cells.spice")
    if cells.read_text().split("\n", 1)[-1] != extraction.text:
        raise CostError(f"{cells} is not {extraction.path}: signoff sim extracted another layout, so rebuild the "
                        f"extraction")
    shutil.copy(cells, folder / "cells.spice")
    environment = signoff_environment(out)

    if (point.folder / "run.sp").is_file():
        _, argv = recorded_command(point.folder / "run.log.cmd")
        deck = str((point.folder / "run.sp").resolve())
        if deck not in argv:
            raise CostError(f"{point.folder / 'run.log.cmd'} does not run {deck}")
        shutil.copy(deck, folder / "run.sp")
        argv = ["run.sp" if word == deck else word for word in argv]
        original, cwd = point.folder / "run.log", folder
    elif (point.folder / "command.log.cmd").is_file():
        cwd, argv = recorded_command(point.folder / "command.log.cmd")
        shutil.copy(point.folder / "header.spice", folder / "header.spice")
        environment |= command_environment(point, config, folder.resolve())
        original = point.folder / "command.log"
    else:
        raise CostError(f"{point.folder}: neither run.sp nor command.log.cmd, so the run cannot be repeated")

    log = folder / "run.log"
    usage = measure(argv, cwd, environment, log, core)
    checked_log(log, log)
    same_figures(original, log, point)

    header = header_of(point)
    loaded = load(header, (folder / "cells.spice").resolve(), extraction.ports, environment, folder / "load", core)
    return Row(point, loaded, usage)


def header_alone(point, core):
    """the load of the header with no netlist, for scale"""
    out = point.folder.parents[2]
    return load(header_of(point), None, [], signoff_environment(out), out.parent / REPEATS / "header", core)


# report

COLUMNS = ["bench", "point", "load_cpu_s", "load_wall_s", "load_mib", "cpu_s", "user_s", "system_s", "wall_s",
           "peak_mib", "instances", "resistors", "capacitors", "note"]


def record(row, count):
    return [row.point.bench, row.point.name, f"{row.load.cpu:.2f}", f"{row.load.wall:.2f}", f"{row.load.mib:.0f}",
            f"{row.run.cpu:.2f}", f"{row.run.user:.2f}", f"{row.run.system:.2f}", f"{row.run.wall:.2f}",
            f"{row.run.mib:.0f}", count.instances, count.resistors, count.capacitors, row.point.note]


def write_csv(path, rows, count):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(record(row, count) for row in rows)


def table(rows, count, extraction, alone=None, loads=None):
    lines = [f"{extraction}: {count.instances} device instances, {count.resistors} resistors, "
             f"{count.capacitors} capacitors",
             "each run alone on one core with OMP_NUM_THREADS=1; load and cpu are user + system seconds",
             "",
             f"{'bench':10s} {'run':40s} {'load s':>7s} {'load MiB':>8s} {'cpu s':>8s} {'user s':>8s} "
             f"{'sys s':>6s} {'peak MiB':>8s} {'wall s':>7s}"]
    for row in rows:
        lines.append(f"{row.point.bench:10s} {row.point.name:40s} {row.load.cpu:7.2f} {row.load.mib:8.0f} "
                     f"{row.run.cpu:8.2f} {row.run.user:8.2f} {row.run.system:6.2f} {row.run.mib:8.0f} "
                     f"{row.run.wall:7.2f}")
    footer = []
    if loads is not None:
        footer.append(f"load average of the machine {loads[0]:.1f} at the start and {loads[1]:.1f} at the end, "
                      f"on {os.cpu_count()} cores")
    if alone is not None:
        footer.append(f"header alone, without the netlist: {alone.cpu:.2f} s, {alone.mib:.0f} MiB")
    if footer:
        lines += ["", *footer]
    notes = dict.fromkeys(f"{row.point.bench}: {row.point.note}" for row in rows if row.point.note)
    sampled = [row.point for row in rows if row.point.name.endswith("sample 1")]
    notes.update(dict.fromkeys(f"{point.bench}: sample 1 of {SAMPLES} measured" for point in sampled))
    if notes:
        lines += ["", *notes]
    return "\n".join(lines)


# the whole measurement

class Stop(threading.Event):
    """set on a failure, and ends the signoff sim that is running"""
    running = None

    def halt(self):
        self.set()
        if self.running is not None and self.running.poll() is None:
            self.running.terminate()


def simulations(jobs, cores, stop):
    """the points of each bench in order, the next bench simulated while this one is measured"""
    if len(cores) == 1:
        for job in jobs:
            yield simulate(*job, core=cores[0], stop=stop)
        return
    with ThreadPoolExecutor(max_workers=1) as pool:
        futures = [pool.submit(simulate, *job, core=cores[0], stop=stop) for job in jobs]
        try:
            for future in futures:
                yield future.result()
        finally:
            for future in futures:
                future.cancel()
            stop.halt()


def run(benches, config_path=CONFIG, extraction=EXTRACTED, out=OUT, corner=CORNER):
    extraction = Path(extraction)
    try:
        cards = extracted.cards(extraction)
        count = extracted.census(cards)
    except extracted.NetlistError as error:
        raise CostError(f"{error}; run make build/extracted/amux8.spice first") from None
    # read once, since every measured run is checked against it and loads its ports
    netlist = Extraction(extraction, extraction.read_text(), subcircuit_ports(cards, CELL))
    config = configuration(config_path)
    names = [entry["name"] for entry in config.get("bench", [])]
    unknown = [name for name in benches if name not in names]
    if unknown:
        raise CostError(f"no bench {', '.join(unknown)} in {config_path}; there are {', '.join(names)}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(config_path, name, *corner_for(name, config, corner), sampled(name, config), out / name)
            for name in (benches or names)]

    # signoff sim runs on the first core while the runs it left are measured alone on the second
    cores = sorted(os.sched_getaffinity(0))[:2]
    run_core = cores[-1]
    stop = Stop()
    rows, alone = [], None
    start = os.getloadavg()[0]
    with contextlib.closing(simulations(jobs, cores, stop)) as simulated:
        for found in simulated:
            for point in found:
                print(f"measuring {point.bench} {point.name}", file=sys.stderr, flush=True)
                rows.append(repeat(point, config, netlist, run_core))
                if alone is None:
                    alone = header_alone(point, run_core)
    write_csv(out / "cost.csv", rows, count)
    return table(rows, count, extraction, alone, (start, os.getloadavg()[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m switch_sizer.cost",
                                     description="CPU, peak memory and load of one run of each bench")
    parser.add_argument("benches", nargs="*", help="benches of the configuration, every one by default")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    try:
        print(run(args.benches, args.config, args.extracted, args.out, args.corner))
    except (CostError, extracted.NetlistError, spice.SpiceError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"\nwrote {Path(args.out) / 'cost.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
