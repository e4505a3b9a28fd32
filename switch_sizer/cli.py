import argparse
import shlex
import sys
import tempfile
from pathlib import Path

from . import bbm, compare, fit, kitnoise, noise, sizes, sizing, spice, switch
from .sizes import DEVICES

LIMITS = "signoff/amux8.limits.toml"
TABLES = "tests/cases/fit"
SIZES = "design/amux8/sizes.toml"
PLOT_CORNERS = ("tt_27", "ss_m40", "ff_125")
CHECK_TOLERANCE_PCT = 0.5


def fit_command(args):
    all_corners = fit.corners(args.limits)
    selected = fit.select(all_corners, args.corner)
    devices = [fit.check_device(device) for device in args.device] if args.device else list(DEVICES)
    command = "switch-sizer fit " + " ".join(shlex.quote(word) for word in args.words)
    runs = Path(args.runs) if args.runs else Path(tempfile.mkdtemp(prefix="fit-"))
    tables, results = fit.fit_corners(selected, devices, runs, args.workers)
    out = Path(args.out)
    for name, rows in tables.items():
        fit.write_table(out / f"{name}.csv", rows, command.strip())
        worst = max(rows, key=lambda row: row["fit_error_pct"])
        print(f"{name}: {len(rows)} rows, largest fit error {worst['fit_error_pct']:.1f} % "
              f"({worst['device']} L = {worst['l_um']:g} um)")
    if args.plots:
        for name in PLOT_CORNERS:
            if name in tables and len(devices) == len(DEVICES):
                fit.plot(Path(args.plots) / f"{name}.png", all_corners[name], tables[name], results)
    if args.check:
        fitted = {name: all_corners[name] for name in tables}
        committed = fit.load_tables(args.check, fitted)
        fresh = fit.load_tables(out, fitted)
        found = fit.differences(committed, fresh, CHECK_TOLERANCE_PCT)
        for line in found:
            print(f"differs: {line}")
        if found:
            print(f"error: {len(found)} fitted values differ from {args.check} by more than "
                  f"{CHECK_TOLERANCE_PCT} %", file=sys.stderr)
            return 1
        print(f"every fitted value is within {CHECK_TOLERANCE_PCT} % of {args.check}")
    return 0


def size_command(args):
    command = "switch-sizer size " + " ".join(shlex.quote(word) for word in args.words)
    _, report = sizing.size(args.limits, args.tables, args.out, command.strip(), args.plots)
    print(report)
    return 0


def compare_command(args):
    args.command = "switch-sizer compare " + " ".join(shlex.quote(word) for word in args.words)
    return compare.compare_command(args)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="switch-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("fit", help="fit the 5 V devices at the corners of the limits file")
    command.add_argument("--limits", default=LIMITS, help=f"limits file with the corners (default {LIMITS})")
    command.add_argument("--corner", action="append", help="fit only this corner; may be repeated")
    command.add_argument("--device", action="append", help="nfet or pfet; may be repeated")
    command.add_argument("--out", default=TABLES, help="folder of the tables")
    command.add_argument("--plots", help="folder of the plots of tt_27, ss_m40 and ff_125")
    command.add_argument("--check", help="compare the new tables with the tables in this folder")
    command.add_argument("--runs", help="folder of the ngspice run folders (default a new temporary one)")
    command.add_argument("--workers", type=int, help="ngspice processes at once (default the cores)")
    command.set_defaults(run=fit_command)

    command = commands.add_parser("size", help="choose the transmission gate sizes from the fit tables")
    command.add_argument("--limits", default=LIMITS, help=f"limits file with the rows and corners (default {LIMITS})")
    command.add_argument("--tables", default=TABLES, help=f"folder of the fit tables (default {TABLES})")
    command.add_argument("--out", default=SIZES, help=f"sizes file to write (default {SIZES})")
    command.add_argument("--plots", help="folder of the plot of the searched grid")
    command.set_defaults(run=size_command)

    command = commands.add_parser("compare", help="compare the model of the sized gate with ngspice at every corner")
    command.add_argument("--limits", default=LIMITS, help=f"limits file with the corners (default {LIMITS})")
    command.add_argument("--tables", default=TABLES, help=f"folder of the fit tables (default {TABLES})")
    command.add_argument("--sizes", default=SIZES, help=f"sizes file of the gate (default {SIZES})")
    command.add_argument("--corner", action="append", help="compare only this corner; may be repeated")
    command.add_argument("--out", default="build/compare", help="folder of compare.csv and the run folders")
    command.add_argument("--doc", help="write the comparison report here")
    command.add_argument("--misses", default=compare.MISSES, help=f"list of .noise misses (default {compare.MISSES})")
    command.add_argument("--kit-misses", default=compare.KIT_MISSES,
                         help=f"list of .noise misses of the kit's density (default {compare.KIT_MISSES})")
    command.add_argument("--flicker-misses", default=compare.FLICKER_MISSES,
                         help=f"list of flicker misses of the loaded gate (default {compare.FLICKER_MISSES})")
    command.add_argument("--record", action="store_true", help="write the misses of this run to the lists")
    command.add_argument("--workers", type=int, help="ngspice processes at once (default the cores)")
    command.set_defaults(run=compare_command)

    command = commands.add_parser("break", help="break-before-make of the amux8 schematic on every address step")
    command.add_argument("--netlist", default=bbm.NETLIST, help=f"schematic netlist of amux8 (default {bbm.NETLIST})")
    command.add_argument("--limits", default=LIMITS, help=f"limits file with the corners (default {LIMITS})")
    command.add_argument("--corners", default="ff_m40", help="corners, separated by commas, or all (default ff_m40)")
    command.add_argument("--vdd", type=float, help="supply in volts at every corner (default the corner's)")
    command.add_argument("--runs", default=bbm.RUNS, help=f"folder of the ngspice run folders (default {bbm.RUNS})")
    command.add_argument("--csv", default=bbm.TABLE, help=f"table of the least break per corner (default {bbm.TABLE})")
    command.add_argument("--workers", type=int, help="ngspice processes at once (default the cores)")
    command.set_defaults(run=bbm.break_command)

    args = parser.parse_args(argv)
    args.words = argv[1:]
    try:
        return args.run(args)
    except sizing.Infeasible as error:
        print(error.report)
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (fit.FitError, spice.SpiceError, sizing.SizingError, switch.SwitchError, noise.NoiseError,
            compare.CompareError, sizes.SizesError, bbm.BbmError, kitnoise.KitNoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
