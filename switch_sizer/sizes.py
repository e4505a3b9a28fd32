"""Reads design/amux8/sizes.toml, the sizes that schematics and layouts are drawn from."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
MIN_LENGTH_UM = 0.5
MIN_FINGER_WIDTH_UM = 0.42
GRID_UM = 0.005


class SizesError(ValueError):
    pass


def _number(table, key, where):
    if key not in table:
        raise SizesError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}: {key} is not a number: {value!r}")
    return value


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _device(table, kind, where):
    if not isinstance(table, dict):
        raise SizesError(f"{where}: not a table")
    device = table.get("device")
    if device != DEVICES[kind]:
        raise SizesError(f"{where}: device must be {DEVICES[kind]}, not {device!r}")
    width = _number(table, "w_um", where)
    length = _number(table, "l_um", where)
    fingers = table.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"{where}: fingers must be a whole number of at least 1, not {fingers!r}")
    if length < MIN_LENGTH_UM or not _on_grid(length):
        raise SizesError(f"{where}: l_um {length} is under {MIN_LENGTH_UM} um or off the {GRID_UM} um grid")
    finger = width / fingers
    if finger < MIN_FINGER_WIDTH_UM or not _on_grid(finger):
        raise SizesError(
            f"{where}: finger width {finger:g} um is under {MIN_FINGER_WIDTH_UM} um or off the {GRID_UM} um grid"
        )
    return {"device": device, "w_um": float(width), "l_um": float(length), "fingers": fingers,
            "finger_um": round(finger, 6)}


CELLS = ("tgate", "inv33", "nand2", "nand3", "nor2", "break_delay", "schmitt33")


def load(path, cells=CELLS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    sizes = {}
    for cell in cells:
        if cell not in data:
            raise SizesError(f"{path}: no [{cell}] table")
        sizes[cell] = {kind: _device(data[cell].get(kind), kind, f"{path} [{cell}.{kind}]") for kind in DEVICES}
    return sizes


def tcl(sizes):
    lines = []
    for cell, devices in sizes.items():
        for kind, device in devices.items():
            for key in ("w_um", "l_um", "fingers", "finger_um"):
                lines.append(f"set sizes({cell},{kind},{key}) {device[key]:g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m switch_sizer.sizes")
    parser.add_argument("path")
    parser.add_argument("--tcl", action="store_true", help="print a Tcl array of the sizes")
    args = parser.parse_args(argv)
    try:
        sizes = load(args.path)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.tcl:
        sys.stdout.write(tcl(sizes))
    else:
        for cell, devices in sizes.items():
            for kind, device in devices.items():
                print(f"{cell} {kind} W={device['w_um']:g} L={device['l_um']:g} nf={device['fingers']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
