"""Least break of the switching bench in CI against make switching-full, corner by corner."""

import argparse
import csv
import dataclasses
import re
import sys
from pathlib import Path

from . import bbm, fit

TOLERANCE_NS = 0.1
# printed figures carry seven digits
CONSISTENT_NS = 1e-4
BENCH = "switching"
FIGURES = ("bbm_ns", "least_old", "least_new", "least_old_v", "least_new_v", "least_off_ns", "least_on_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PASS = re.compile(rf"^pass (\d+), old at ({NUMBER}) V and new at ({NUMBER}) V: least break ({NUMBER}) ns over "
                  r"(\d+) of (\d+) steps$", re.M)
CSV_COLUMNS = ("corner", "ci_bbm_ns", "full_bbm_ns", "difference_ns", "ci_step", "full_step", "ci_levels_v",
               "full_levels_v", "left_out_ns", "left_out_levels_v", "agrees")


class SwitchingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Least(bbm.Step):
    passes: tuple = ()

    def left_out(self):
        """the least break of the passes after the first, with their levels"""
        if len(self.passes) < 2:
            raise SwitchingError("the run holds one pass, so it left no level pair out")
        return min(self.passes[1:], key=lambda one: one[2])


def read_log(path):
    """the least break that one run printed; a void or garbled run raises"""
    path = Path(path)
    if not path.is_file():
        raise SwitchingError(f"no run log at {path}")
    text = path.read_text(errors="replace")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise SwitchingError(f"{path}: {name} reads '{value}', not a number")
        if name in found:
            raise SwitchingError(f"{path}: {name} is printed twice")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SwitchingError(f"{path}: no {', '.join(missing)} printed, so the run gave no least break")
    if abs(found["least_on_ns"] - found["least_off_ns"] - found["bbm_ns"]) > CONSISTENT_NS:
        raise SwitchingError(f"{path}: bbm_ns {found['bbm_ns']:g} is not least_on_ns less least_off_ns")
    passes = []
    for _, old, new, gap, given, total in PASS.findall(text):
        if given != total:
            raise SwitchingError(f"{path}: a pass gave {given} breaks of {total} steps")
        passes.append((float(old), float(new), float(gap)))
    return Least(round(found["least_old"]), round(found["least_new"]), found["least_old_v"], found["least_new_v"],
                 found["least_off_ns"], found["least_on_ns"], tuple(passes))


def read_runs(out, corners):
    """each corner's least break from the walk runs that signoff sim left under out, leaving out those of the
    address ramps"""
    folder = Path(out) / "spec" / BENCH
    if not folder.is_dir():
        raise SwitchingError(f"no runs of the {BENCH} bench under {folder}")
    found = {}
    for corner in corners:
        runs = sorted(path for path in folder.iterdir() if path.is_dir() and "_ramps_" not in path.name
                      and (path.name == corner or path.name.startswith(f"{corner}_")))
        if len(runs) != 1:
            raise SwitchingError(f"{folder}: {len(runs)} runs at {corner}, where one is wanted")
        found[corner] = read_log(runs[0] / "run.log")
    return found


def agrees(first, second, tolerance=TOLERANCE_NS):
    return abs(first - second) <= tolerance


def compare(ci, full, corners, tolerance=TOLERANCE_NS):
    rows = []
    for corner in corners:
        if corner not in ci or corner not in full:
            raise SwitchingError(f"{corner}: no least break in {'the CI run' if corner not in ci else 'the full run'}")
        rows.append((corner, ci[corner], full[corner], agrees(ci[corner].bbm_ns, full[corner].bbm_ns, tolerance)))
    return rows


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for corner, ci, full, same in rows:
            v_old, v_new, gap = full.left_out()
            writer.writerow([corner, f"{ci.bbm_ns:.4f}", f"{full.bbm_ns:.4f}", f"{ci.bbm_ns - full.bbm_ns:.4f}",
                             ci.step, full.step, ci.levels, full.levels, f"{gap:.4f}", f"{v_old:g} -> {v_new:g}",
                             "yes" if same else "no"])


def compare_command(args):
    corners = list(fit.corners(args.limits))
    rows = compare(read_runs(args.ci, corners), read_runs(args.full, corners), corners, args.tolerance)
    print(f"{'corner':8} {'CI ns':>8} {'full ns':>8} {'diff ns':>8} {'left out':>9}  CI step, levels  /  full step, "
          "levels  /  levels of the least pass left out")
    for corner, ci, full, same in rows:
        v_old, v_new, gap = full.left_out()
        print(f"{corner:8} {ci.bbm_ns:8.3f} {full.bbm_ns:8.3f} {ci.bbm_ns - full.bbm_ns:+8.3f} {gap:9.3f}  "
              f"{ci.step} at {ci.levels} V  /  {full.step} at {full.levels} V  /  {v_old:g} -> {v_new:g} V"
              f"{'' if same else '  DIFFERS'}")
    if args.csv:
        write_csv(args.csv, rows)
    apart = [corner for corner, _, _, same in rows if not same]
    if apart:
        print(f"error: the full run's least break differs from the CI figure by more than {args.tolerance:g} ns "
              f"at {', '.join(apart)}", file=sys.stderr)
        return 1
    print(f"the least break of every step and level agrees with the CI figure within {args.tolerance:g} ns "
          f"at all {len(rows)} corners")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m switch_sizer.switching")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("compare", help="the CI subset's least break against every step and level")
    command.add_argument("ci", help="signoff sim --out folder of the CI bench")
    command.add_argument("full", help="signoff sim --out folder of the bench with full=1")
    command.add_argument("--limits", default="signoff/amux8.limits.toml")
    command.add_argument("--tolerance", type=float, default=TOLERANCE_NS)
    command.add_argument("--csv")
    args = parser.parse_args(argv)
    try:
        return compare_command(args)
    except (SwitchingError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
