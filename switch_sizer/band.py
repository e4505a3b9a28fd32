"""Widest band of an address bit's level in which two channels of the extracted amux8 conduct."""

import argparse
import csv
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

CHANNELS = 8
BITS = 3
STEP_V = 0.05
# the second pass walks each located change in steps of 5 mV, one coarse step either side of it
FINE_STEP_V = 0.005
# inputs at 0 V and out 0.1 V above, so the nfets carry the current, as in the decode bench
HOLD_V = 0.1
SHARE = 0.1
# an addressed channel must carry at least 0.1 V over 100 kOhm, the decode bench's threshold
FLOOR_A = HOLD_V / 100e3
# one channel's readings at its rail addresses must agree this closely
RAIL_AGREEMENT = 0.01
LEVEL_TOLERANCE_V = 1e-5
COLUMNS = 1 + BITS + CHANNELS


class BandError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ramp:
    start: int
    end: int

    @property
    def bit(self):
        return (self.start ^ self.end).bit_length() - 1

    @property
    def rising(self):
        return self.end > self.start

    def others(self, vdd):
        return {bit: vdd * ((self.start >> bit) & 1) for bit in range(BITS) if bit != self.bit}

    def describe(self, vdd):
        held = " and ".join(f"a{bit} at {level:g} V" for bit, level in self.others(vdd).items())
        return f"a{self.bit} {'rising' if self.rising else 'falling'}, {held}"


@dataclass(frozen=True)
class Band:
    ramp: Ramp
    width_v: float
    from_v: float = math.nan
    to_v: float = math.nan
    channels: tuple = ()
    points: int = 0
    # the larger step at the band's edges, or at the ramp's changes where there is no band
    step_v: float = 0.0
    # lower level of each change of the ramp read at a coarse step
    coarse_at: tuple = ()


def walk():
    """the rail addresses of one closed walk that ramps every bit at every combination of the other two,
    once up and once down. The eight addresses and their 24 ramps form an Euler circuit, so each ramp
    starts where the last one ended and the sweep never jumps."""
    unused = {address: [address ^ (1 << bit) for bit in range(BITS)] for address in range(CHANNELS)}
    stack, path = [0], []
    while stack:
        address = stack[-1]
        if unused[address]:
            stack.append(unused[address].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def ramps(path):
    return [Ramp(start, end) for start, end in zip(path, path[1:])]


def steps_per_ramp(vdd, step_v=None):
    step_v = step_v or STEP_V
    steps = int(round(vdd / step_v))
    if steps < 2:
        raise BandError(f"a step of {step_v:g} V leaves no level between the rails at {vdd:g} V")
    return steps


def fine_per_step(vdd, steps, fine_step_v=None):
    """fine steps in one coarse step"""
    return max(1, int(math.ceil(vdd / steps / (fine_step_v or FINE_STEP_V) - 1e-9)))


@dataclass(frozen=True)
class Grid:
    """the points of one sweep along the walk. Each ramp runs through positions from 0 to steps, in units of
    the coarse step, and its last point is the next ramp's first."""
    path: tuple
    vdd: float
    steps: int
    positions: tuple

    @property
    def corners(self):
        return np.concatenate([[0], np.cumsum([len(ramp) - 1 for ramp in self.positions])])

    @property
    def count(self):
        return int(self.corners[-1]) + 1

    def levels(self):
        """each point's address levels, a0 to a2"""
        rows = [[self.vdd * ((self.path[0] >> bit) & 1) for bit in range(BITS)]]
        for start, end, positions in zip(self.path, self.path[1:], self.positions):
            begin = np.array([self.vdd * ((start >> bit) & 1) for bit in range(BITS)])
            finish = np.array([self.vdd * ((end >> bit) & 1) for bit in range(BITS)])
            fraction = np.asarray(positions[1:], dtype=float)[:, None] / self.steps
            rows.extend(begin + (finish - begin) * fraction)
        return np.array(rows)

    def ramp_rows(self, index):
        corners = self.corners
        return slice(int(corners[index]), int(corners[index + 1]) + 1)


def coarse_grid(path, vdd, steps):
    return Grid(tuple(path), vdd, steps, tuple(tuple(range(steps + 1)) for _ in range(len(path) - 1)))


def changes(conducting):
    """the coarse intervals k, from point k to k + 1 of one ramp, across which the set of conducting
    channels changes"""
    return [k for k in range(len(conducting) - 1) if np.any(conducting[k] != conducting[k + 1])]


def fine_intervals(located, steps):
    """the coarse intervals to walk in fine steps: each located one and one either side"""
    return sorted({k + offset for k in located for offset in (-1, 0, 1) if 0 <= k + offset < steps})


def refined_grid(coarse, located, fine):
    """the coarse grid with every interval of located[ramp] walked in fine steps"""
    positions = []
    for intervals in located:
        fine_set = set(fine_intervals(intervals, coarse.steps))
        ramp = [0.0]
        for k in range(coarse.steps):
            parts = fine if k in fine_set else 1
            ramp.extend(k + part / parts for part in range(1, parts + 1))
        positions.append(tuple(ramp))
    return Grid(coarse.path, coarse.vdd, coarse.steps, tuple(positions))


def pwl_points(values):
    """state and value at every knee of a piecewise linear run of values"""
    keep = [0]
    for index in range(1, len(values) - 1):
        if abs(values[index + 1] - 2 * values[index] + values[index - 1]) > 1e-12:
            keep.append(index)
    keep.append(len(values) - 1)
    return ", ".join(f"{index}, {values[index]:.9g}" for index in keep)


def deck(header, netlist, grid, title):
    """one dc sweep of a state source, whose B-sources set the address levels of each point"""
    levels = grid.levels()
    bits = [f"ba{bit} a{bit} 0 v = pwl(v(state), {pwl_points(levels[:, bit])})" for bit in range(BITS)]
    currents = " ".join(f"i(vi{channel})" for channel in range(CHANNELS))
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # 1 pS from every node to ground, because under KLU newton failed to reach one point of the sweep
        # from the last at tt -40 C without it, even with 1000 iterations; with 150 newton iterations a point
        # before a fresh solve the run at ff -40 C took 61 s of CPU, against 78 s with ngspice's 50 and 64 s with 80
        ".option klu rshunt=1e12 itl2=150",
        f"vsupply vdd 0 {grid.vdd:g}",
        f"ven en 0 {grid.vdd:g}",
        *(f"vi{channel} input in{channel} 0" for channel in range(CHANNELS)),
        f"vout out 0 {HOLD_V:g}",
        f"xdut {' '.join(f'in{channel}' for channel in range(CHANNELS))} out a0 a1 a2 en vdd 0 amux8",
        # the sources follow the instance, since KLU stalled for minutes on the rc extraction with them ahead of it
        "vinput input 0 0",
        "vstate state 0 0",
        *bits,
        ".control",
        # Where a trigger's branch ends newton cannot reach the far branch from the last point, and gmin and
        # source stepping solve the point afresh. Past a branch's end only the far branch is left. A fresh solve
        # inside a hysteresis window could land between the branches, where a channel pair conducts and the
        # band reads wide, so it can only fail the row, never hide a band.
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vstate 0 {grid.count - 0.5:g} 1",
        f"wrdata sweep.txt v(a0) v(a1) v(a2) {currents}",
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(path, count):
    """state, address levels and input currents of every point"""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != COLUMNS:
        raise BandError(f"{path}: the first line does not name {COLUMNS} columns")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BandError(f"{path}: line {number} is not numbers: {line.strip()[:60]}") from None
        if len(row) != COLUMNS or not all(math.isfinite(value) for value in row):
            raise BandError(f"{path}: line {number} does not hold {COLUMNS} finite numbers")
        found.append(row)
    if len(found) != count:
        raise BandError(f"{path}: expected {count} points, found {len(found)}")
    return np.array(found)


def on_currents(grid, currents):
    """each channel's current where it alone is addressed with every bit at a rail"""
    corners = grid.corners
    settled = []
    for channel in range(CHANNELS):
        readings = np.array([abs(currents[corners[index], channel]) for index, address in enumerate(grid.path)
                             if address == channel])
        if readings.size == 0:
            raise BandError(f"the walk never addresses channel {channel}")
        if np.any(readings <= FLOOR_A):
            raise BandError(f"channel {channel} does not conduct where it is addressed "
                            f"({readings.min():.3g} A against {FLOOR_A:.3g} A)")
        if readings.max() - readings.min() > RAIL_AGREEMENT * readings.min():
            raise BandError(f"channel {channel} reads {readings.min():.6g} to {readings.max():.6g} A at its "
                            f"rail address, more than {RAIL_AGREEMENT:.0%} apart")
        settled.append(readings.mean())
    return np.array(settled)


def widest_run(conducting):
    """first index and length of the longest run of points at which two or more channels conduct"""
    best_start, best_length, start = 0, 0, None
    for index, count in enumerate(list(conducting.sum(axis=1)) + [0]):
        if count >= 2 and start is None:
            start = index
        elif count < 2 and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


def conduction(data, grid):
    """which channels conduct at each point of a checked sweep"""
    count = grid.count
    if data.shape != (count, COLUMNS):
        raise BandError(f"expected {count} points of {COLUMNS} columns, found {data.shape}")
    if np.any(np.abs(data[:, 0] - np.arange(count)) > 1e-6):
        raise BandError("the sweep read states other than those it set")
    if np.any(np.abs(data[:, 1:1 + BITS] - grid.levels()) > LEVEL_TOLERANCE_V):
        raise BandError("the sweep read address levels other than those it set")
    currents = data[:, 1 + BITS:]
    conducting = np.abs(currents) > SHARE * on_currents(grid, currents)

    # every rail address turns its own channel on and no other
    for corner, address in zip(grid.corners, grid.path):
        on = [channel for channel in range(CHANNELS) if conducting[corner, channel]]
        if on != [address]:
            raise BandError(f"at address {address} with every bit at a rail, channels {on} conduct")
    return conducting


def locate(conducting, grid):
    """the coarse intervals of every ramp across which the set of conducting channels changes"""
    return [changes(conducting[grid.ramp_rows(index)]) for index in range(len(grid.path) - 1)]


def bands(data, grid):
    """the widest band of every ramp. Each edge of a band lies between two points, and is read half way
    between them, so a band reads within the larger of the steps at its two edges of its true width."""
    conducting = conduction(data, grid)
    levels = grid.levels()
    found = []
    for index, ramp in enumerate(ramps(grid.path)):
        rows = grid.ramp_rows(index)
        level = levels[rows, ramp.bit]
        on = conducting[rows]
        steps = np.abs(np.diff(level))
        edges = changes(on)
        step_v = float(max(steps[edges])) if edges else 0.0
        coarse = tuple(float(min(level[k], level[k + 1])) for k in edges if steps[k] > 0.75 * grid.vdd / grid.steps)
        start, length = widest_run(on[1:-1])
        if length == 0:
            found.append(Band(ramp, 0.0, step_v=step_v, coarse_at=coarse))
            continue
        first, last = start + 1, start + length
        width = abs((level[last] + level[last + 1]) / 2 - (level[first - 1] + level[first]) / 2)
        channels = tuple(int(channel) for channel in np.flatnonzero(on[first:last + 1].any(axis=0)))
        edge_v = float(max(steps[first - 1], steps[last]))
        found.append(Band(ramp, float(width), float(level[first]), float(level[last]), channels, length,
                          edge_v, coarse))
    return found


def widest(found):
    return max(found, key=lambda band: band.width_v)


def write_table(path, found, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bit", "rising", "a0_v", "a1_v", "a2_v", "band_mv", "from_v", "to_v", "channels",
                         "step_mv", "coarse_at_v"])
        for band in found:
            ramp = band.ramp
            held = ramp.others(vdd)
            writer.writerow([ramp.bit, int(ramp.rising),
                             *("swept" if bit == ramp.bit else f"{held[bit]:g}" for bit in range(BITS)),
                             f"{band.width_v * 1e3:.6g}", f"{band.from_v:.6g}", f"{band.to_v:.6g}",
                             " ".join(str(channel) for channel in band.channels), f"{band.step_v * 1e3:.6g}",
                             " ".join(f"{level:.6g}" for level in band.coarse_at)])


def report(band, vdd):
    text = f"{band.ramp.describe(vdd)}: "
    if band.width_v == 0:
        return text + f"no level turns two channels on, changes read in steps of {band.step_v * 1e3:.3g} mV"
    channels = " and ".join(str(channel) for channel in band.channels)
    return text + (f"{band.width_v * 1e3:.0f} mV, {band.points} points from {band.from_v:.3f} to {band.to_v:.3f} V, "
                   f"channels {channels} conduct, edges read in steps of {band.step_v * 1e3:.3g} mV")


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BandError(f"{name} is not set; the bench runs under signoff")
    return value


def number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BandError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BandError(f"{name} is {text}")
    return value


def without_capacitors(netlist, copy):
    """a copy of the netlist without its capacitors, and how many it dropped"""
    kept, dropped, dropping = [], 0, False
    for line in Path(netlist).read_text().splitlines():
        if not line.startswith("+"):
            dropping = line[:1] in ("c", "C")
            dropped += dropping
        if not dropping:
            kept.append(line)
    Path(copy).write_text("\n".join(kept) + "\n")
    return dropped


def sweep(folder, name, header, netlist, grid, title, spiceinit):
    spice.run_one(name, deck(header, netlist, grid, title), [], folder, spiceinit=spiceinit)
    return read_sweep(Path(folder) / name / "sweep.txt", grid.count)


def measure(folder, header, netlist, vdd, steps, title, fine=None, spiceinit=spice.SWEEP_SPICEINIT):
    """two sweeps in their own folders under the run's: a coarse one that locates every change of the
    conducting channels, and one that walks each ramp again from its rail, in fine steps across each change
    and one coarse step either side of it. Returns the widest band of every ramp of the second."""
    if not Path(netlist).is_file():
        raise BandError(f"no netlist at {netlist}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fine = fine or fine_per_step(vdd, steps)

    # the deck reads a copy without capacitors, which carry nothing at dc. With the extraction's 2060 of
    # them every newton iteration under KLU cost three to four times as much, and the first operating point
    # failed plain newton and gmin stepping (3371 iterations at ff -40 C, against 40 without them).
    copy = (folder / "amux8_dc.spice").resolve()
    dropped = without_capacitors(netlist, copy)
    print(f"{dropped} capacitors of {netlist} left out at dc")

    coarse = coarse_grid(walk(), vdd, steps)
    data = sweep(folder, "band", header, copy, coarse, f"{title}, coarse pass", spiceinit)
    located = locate(conduction(data, coarse), coarse)
    refined = refined_grid(coarse, located, fine)
    print(f"coarse pass: {coarse.count} points, {sum(map(len, located))} changes located; "
          f"fine pass: {refined.count} points")
    data = sweep(folder, "fine", header, copy, refined, f"{title}, fine pass", spiceinit)
    return bands(data, refined)


def cpu_s():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number("SIGNOFF_VDD")
    corner = environment("SIGNOFF_CORNER")
    steps = steps_per_ramp(vdd)
    fine = fine_per_step(vdd, steps)
    title = f"amux8 address bands, {corner} at {vdd:g} V"
    found = measure(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, steps, title, fine)
    write_table(folder / "ramps.csv", found, vdd)
    coarse_mv, fine_mv = vdd / steps * 1e3, vdd / steps / fine * 1e3
    print(f"{len(found)} ramps of {steps} coarse steps of {coarse_mv:.4g} mV, each change and one coarse step "
          f"either side in steps of {fine_mv:.4g} mV")
    for band in found:
        print(report(band, vdd))
    coarse = [band for band in found if band.coarse_at]
    for band in coarse:
        levels = ", ".join(f"{level:.3f} V" for level in band.coarse_at)
        print(f"coarse steps at a change: {band.ramp.describe(vdd)}, from {levels}")
    if not coarse:
        print("coarse steps at a change: none, every change was read in fine steps")
    band = widest(found)
    print(f"widest band: {report(band, vdd)}" if band.width_v else "widest band: none, no level of any bit "
          "turns two channels on")
    print(f"cpu {cpu_s():.1f} s")
    print(f"band_mv = {band.width_v * 1e3:.6g}")
    print(f"step_mv = {fine_mv:.6g}")
    print(f"coarse_step_mv = {coarse_mv:.6g}")
    print(f"band_step_mv = {max(item.step_v for item in found) * 1e3:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m switch_sizer.band")
    parser.parse_args(argv)
    try:
        bench()
    except (BandError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
