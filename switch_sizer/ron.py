"""Peak on-resistance of every channel of the extracted amux8, searched in one ngspice run."""

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, sizes, spice, switch

CHANNELS = 8
COARSE_STEP_V = 0.05
FINE_STEP_V = switch.STEP_V
# fine levels on each side of the coarse maximum, half a coarse step
FINE_SIDE = 5
# coarse levels on each side of the model's peak in the mismatch search
CENTRED_SIDE = 3
HOLD_V = 1e-3
# the fine pass repeats the coarse maximum, and both readings must agree this closely
REPEAT_TOLERANCE = 1e-3
LIMITS = "signoff/amux8.limits.toml"
TABLES = "tests/cases/fit"
SIZES = "design/amux8/sizes.toml"


class RonError(RuntimeError):
    pass


@dataclass(frozen=True)
class Channel:
    peak_ohm: float
    peak_v: float
    least_ohm: float
    coarse_peak_v: float

    @property
    def flatness_pct(self):
        return 100 * (self.peak_ohm - self.least_ohm) / self.least_ohm


def grid(value, step=FINE_STEP_V):
    return round(round(value / step) * step, 6)


def full_levels(vdd):
    count = int(math.floor(vdd / COARSE_STEP_V + 0.5)) + 1
    return [grid(index * COARSE_STEP_V) for index in range(count) if index * COARSE_STEP_V <= vdd + 1e-9]


def centred_levels(centre, vdd, side=CENTRED_SIDE):
    """coarse levels about a predicted peak, shifted to stay inside 0 to VDD"""
    span = 2 * side * COARSE_STEP_V
    low = min(max(grid(centre) - side * COARSE_STEP_V, 0.0), vdd - span)
    if low < 0:
        raise RonError(f"a window of {span:g} V does not fit a supply of {vdd:g} V")
    return [grid(low + index * COARSE_STEP_V) for index in range(2 * side + 1)]


def fine_start(coarse_peak_v, vdd):
    span = 2 * FINE_SIDE * FINE_STEP_V
    return grid(min(max(coarse_peak_v - FINE_SIDE * FINE_STEP_V, 0.0), vdd - span))


def predicted_peak_v(corner, vdd, limits=LIMITS, tables=TABLES, sizes_path=SIZES):
    all_corners = fit.corners(limits)
    if corner not in all_corners:
        raise RonError(f"corner {corner} is not in {limits}")
    rows = fit.read_table(Path(tables) / f"{corner}.csv", all_corners[corner])
    gate = switch.gate_from_sizes(sizes.load(sizes_path))
    return switch.peak(rows, gate, vdd, all_corners[corner]["temp"])[1]


def deck(header, netlist, vdd, levels, title):
    """one run: each channel over the coarse levels, then over 5 mV steps about its coarse maximum"""
    span = 2 * FINE_SIDE * FINE_STEP_V
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # the fine pass reads one coarse level again from another start, so newton stops ten times tighter
        ".option klu reltol=1e-4",
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *(f"vi{channel} input in{channel} 0" for channel in range(CHANNELS)),
        f"vforce input out {HOLD_V:g}",
        f"xdut {' '.join(f'in{channel}' for channel in range(CHANNELS))} out a0 a1 a2 en vdd 0 amux8",
        # KLU stalled for minutes on the rc extraction with these sources ahead of the instance, so they follow it
        f"vinput input 0 {levels[0]:g}",
        *(f"va{bit} a{bit} 0 0" for bit in range(3)),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for channel in range(CHANNELS):
        lines += [
            *(f"alter va{bit} dc = {vdd * ((channel >> bit) & 1):g}" for bit in range(3)),
            f"dc vinput {levels[0]:g} {levels[-1] + FINE_STEP_V / 10:g} {COARSE_STEP_V:g}",
            f"wrdata coarse{channel}.txt i(vi{channel})",
            f"let r = {HOLD_V:g} / i(vi{channel})",
            "let level = v(input)",
            "let top = vecmax(r)",
            "let start = 0",
            "let j = 0",
            "while j < length(r)",
            "  if r[j] = top",
            f"    let start = level[j] - {FINE_SIDE * FINE_STEP_V:g}",
            "    break",
            "  end",
            "  let j = j + 1",
            "end",
            "if start < 0",
            "  let start = 0",
            "end",
            f"if start > {vdd - span:.6g}",
            f"  let start = {vdd - span:.6g}",
            "end",
            f"let stop = start + {span + FINE_STEP_V / 10:g}",
            f"dc vinput $&start $&stop {FINE_STEP_V:g}",
            f"wrdata fine{channel}.txt i(vi{channel})",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_data(path, count):
    """levels and input currents of one sweep"""
    path = Path(path)
    if not path.is_file():
        raise RonError(f"{path}: ngspice wrote no data")
    found = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        if not line.strip():
            continue
        try:
            found.append([float(word) for word in line.split()])
        except ValueError:
            raise RonError(f"{path}: line {number} is not numbers: {line.strip()[:60]}") from None
    if len(found) != count or any(len(row) != 2 for row in found):
        raise RonError(f"{path}: expected {count} rows of level and current, found {len(found)}")
    data = np.array(found)
    return data[:, 0], data[:, 1]


def read_run(folder, count):
    """each channel's (coarse levels, coarse currents, fine levels, fine currents)"""
    folder = Path(folder)
    return [(*read_data(folder / f"coarse{channel}.txt", count),
             *read_data(folder / f"fine{channel}.txt", 2 * FINE_SIDE + 1)) for channel in range(CHANNELS)]


def resistance(current, channel, pass_name):
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise RonError(f"channel {channel} does not conduct at every {pass_name} level")
    return HOLD_V / current


def search(readings, levels, vdd, centred=False):
    """each channel's peak and least over both passes, with the checks that the search held;
    readings holds each channel's (coarse level, coarse current, fine level, fine current)"""
    fine_count = 2 * FINE_SIDE + 1
    found = []
    for channel, (level, current, level_fine, current_fine) in enumerate(readings):
        if np.any(np.abs(level - np.array(levels)) > 1e-6):
            raise RonError(f"channel {channel}: the coarse pass read levels other than those it set")
        r_coarse = resistance(current, channel, "coarse")
        top = int(np.argmax(r_coarse))
        if centred and top in (0, len(levels) - 1) and 0 < levels[top] < vdd:
            raise RonError(f"channel {channel}: the coarse maximum at {levels[top]:g} V lies on the edge of "
                           f"its window, so its peak may lie outside it")
        start = fine_start(levels[top], vdd)
        expected = start + FINE_STEP_V * np.arange(fine_count)
        if np.any(np.abs(level_fine - expected) > 1e-6):
            raise RonError(f"channel {channel}: the fine pass did not start at {start:g} V")
        r_fine = resistance(current_fine, channel, "fine")
        again = r_fine[int(round((levels[top] - start) / FINE_STEP_V))]
        if abs(again - r_coarse[top]) > REPEAT_TOLERANCE * r_coarse[top]:
            raise RonError(f"channel {channel}: {r_coarse[top]:.6g} Ohm at {levels[top]:g} V in the coarse pass "
                           f"and {again:.6g} Ohm in the fine pass")
        both_r = np.concatenate([r_coarse, r_fine])
        both_v = np.concatenate([np.array(levels), level_fine])
        index = int(np.argmax(both_r))
        found.append(Channel(float(both_r[index]), float(both_v[index]), float(both_r.min()), levels[top]))
    return found


def worst(channels):
    return max(range(len(channels)), key=lambda index: (channels[index].peak_ohm, -index))


def write_table(path, channels):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["channel", "peak_ohm", "peak_v", "least_ohm", "coarse_peak_v"])
        for index, channel in enumerate(channels):
            writer.writerow([index, f"{channel.peak_ohm:.6g}", f"{channel.peak_v:.6g}",
                             f"{channel.least_ohm:.6g}", f"{channel.coarse_peak_v:.6g}"])


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise RonError(f"{name} is not set; the bench runs under signoff")
    return value


def number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise RonError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RonError(f"{name} is {text}")
    return value


def run(folder, text, spiceinit=spice.SWEEP_SPICEINIT):
    """the deck in its own folder under the run's, where it writes its sweeps"""
    spice.run_one("ron", text, [], folder, spiceinit=spiceinit)
    return Path(folder) / "ron"


def bench(kind):
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number("SIGNOFF_VDD")
    corner = environment("SIGNOFF_CORNER")
    if kind == "peak":
        levels = full_levels(vdd)
    else:
        levels = centred_levels(predicted_peak_v(corner, vdd), vdd)
    title = f"amux8 on-resistance of every channel, {corner} at {vdd:g} V"
    sweeps = run(folder, deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, levels, title))
    channels = search(read_run(sweeps, len(levels)), levels, vdd, centred=kind == "yield")
    write_table(folder / "channels.csv", channels)
    index = worst(channels)
    for place, channel in enumerate(channels):
        print(f"channel {place}: peak {channel.peak_ohm:.2f} Ohm at {channel.peak_v:.3f} V, "
              f"least {channel.least_ohm:.2f} Ohm")
    print(f"peak_ohm = {channels[index].peak_ohm:.6g}")
    if kind == "peak":
        print(f"flatness_pct = {channels[index].flatness_pct:.6g}")
    else:
        limit = number("SIGNOFF_RON_LIMIT")
        print(f"within_limit = {int(all(channel.peak_ohm <= limit for channel in channels))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m switch_sizer.ron")
    parser.add_argument("kind", choices=("peak", "yield"))
    args = parser.parse_args(argv)
    try:
        bench(args.kind)
    except (RonError, spice.SpiceError, fit.FitError, sizes.SizesError, switch.SwitchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
