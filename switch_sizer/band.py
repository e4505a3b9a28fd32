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


def expected_levels(path, vdd, steps):
    """each point's address levels, a0 to a2, along the walk"""
    state = np.arange((len(path) - 1) * steps + 1)
    corners = np.arange(len(path)) * steps
    return np.column_stack([np.interp(state, corners, [vdd * ((address >> bit) & 1) for address in path])
                            for bit in range(BITS)])


def deck(header, netlist, vdd, steps, title, path=None):
    """one dc sweep of a state source, whose B-sources ramp the address bits along the walk"""
    path = path or walk()
    last = (len(path) - 1) * steps
    bits = []
    for bit in range(BITS):
        points = ", ".join(f"{index * steps}, {vdd * ((address >> bit) & 1):g}" for index, address in enumerate(path))
        bits.append(f"ba{bit} a{bit} 0 v = pwl(v(state), {points})")
    currents = " ".join(f"i(vi{channel})" for channel in range(CHANNELS))
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # 1 pS from every node to ground, because under KLU newton failed to reach one point of the sweep
        # from the last at tt -40 C without it, even with 1000 iterations
        ".option klu rshunt=1e12",
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *(f"vi{channel} input in{channel} 0" for channel in range(CHANNELS)),
        f"vout out 0 {HOLD_V:g}",
        f"xdut {' '.join(f'in{channel}' for channel in range(CHANNELS))} out a0 a1 a2 en vdd 0 amux8",
        # the sources follow the instance, since KLU stalled for minutes on the rc extraction with them ahead of it
        "vinput input 0 0",
        "vstate state 0 0",
        *bits,
        ".control",
        # a point that newton cannot reach from the last one voids the run, because gmin stepping, source
        # stepping and the transient operating point would solve it afresh, and a block with Schmitt triggers
        # could then land on its other branch or between them
        "optran 1 0 0 0 0 0",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vstate 0 {last + 0.5:g} 1",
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


def on_currents(path, currents, steps):
    """each channel's current where it alone is addressed with every bit at a rail"""
    settled = []
    for channel in range(CHANNELS):
        readings = np.array([abs(currents[index * steps, channel]) for index, address in enumerate(path)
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


def bands(data, vdd, steps, path=None):
    """the widest band of every ramp. Each point stands for one step of level, so a band of k points
    reads k steps, within one step of its true width."""
    path = path or walk()
    count = (len(path) - 1) * steps + 1
    if data.shape != (count, COLUMNS):
        raise BandError(f"expected {count} points of {COLUMNS} columns, found {data.shape}")
    if np.any(np.abs(data[:, 0] - np.arange(count)) > 1e-6):
        raise BandError("the sweep read states other than those it set")
    wanted = expected_levels(path, vdd, steps)
    if np.any(np.abs(data[:, 1:1 + BITS] - wanted) > LEVEL_TOLERANCE_V):
        raise BandError("the sweep read address levels other than those it set")
    currents = data[:, 1 + BITS:]
    conducting = np.abs(currents) > SHARE * on_currents(path, currents, steps)

    # every rail address turns its own channel on and no other
    for index, address in enumerate(path):
        on = [channel for channel in range(CHANNELS) if conducting[index * steps, channel]]
        if on != [address]:
            raise BandError(f"at address {address} with every bit at a rail, channels {on} conduct")

    step_v = vdd / steps
    found = []
    for index, ramp in enumerate(ramps(path)):
        first = index * steps + 1
        start, length = widest_run(conducting[first:first + steps - 1])
        if length == 0:
            found.append(Band(ramp, 0.0))
            continue
        rows = slice(first + start, first + start + length)
        level = data[rows, 1 + ramp.bit]
        channels = tuple(int(channel) for channel in np.flatnonzero(conducting[rows].any(axis=0)))
        found.append(Band(ramp, length * step_v, float(level[0]), float(level[-1]), channels, length))
    return found


def widest(found):
    return max(found, key=lambda band: band.width_v)


def write_table(path, found, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bit", "rising", "a0_v", "a1_v", "a2_v", "band_mv", "from_v", "to_v", "channels"])
        for band in found:
            ramp = band.ramp
            held = ramp.others(vdd)
            writer.writerow([ramp.bit, int(ramp.rising),
                             *("swept" if bit == ramp.bit else f"{held[bit]:g}" for bit in range(BITS)),
                             f"{band.width_v * 1e3:.6g}", f"{band.from_v:.6g}", f"{band.to_v:.6g}",
                             " ".join(str(channel) for channel in band.channels)])


def report(band, vdd):
    text = f"{band.ramp.describe(vdd)}: "
    if band.width_v == 0:
        return text + "no level turns two channels on"
    channels = " and ".join(str(channel) for channel in band.channels)
    return text + (f"{band.width_v * 1e3:.0f} mV, {band.points} points from {band.from_v:.3f} to {band.to_v:.3f} V, "
                   f"channels {channels} conduct")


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


def measure(folder, header, netlist, vdd, steps, title, spiceinit=spice.SWEEP_SPICEINIT):
    """the deck in its own folder under the run's, and the widest band of every ramp"""
    if not Path(netlist).is_file():
        raise BandError(f"no netlist at {netlist}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the deck reads a copy without capacitors, which carry nothing at dc. With the extraction's 2060 of
    # them every newton iteration under KLU cost three to four times as much, and the first operating point
    # failed plain newton and gmin stepping (3371 iterations at ff -40 C, against 40 without them).
    copy = (folder / "amux8_dc.spice").resolve()
    dropped = without_capacitors(netlist, copy)
    print(f"{dropped} capacitors of {netlist} left out at dc")

    path = walk()
    spice.run_one("band", deck(header, copy, vdd, steps, title, path), [], folder, spiceinit=spiceinit)
    data = read_sweep(Path(folder) / "band" / "sweep.txt", (len(path) - 1) * steps + 1)
    return bands(data, vdd, steps, path)


def cpu_s():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number("SIGNOFF_VDD")
    corner = environment("SIGNOFF_CORNER")
    steps = steps_per_ramp(vdd)
    title = f"amux8 address bands, {corner} at {vdd:g} V"
    found = measure(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, steps, title)
    write_table(folder / "ramps.csv", found, vdd)
    print(f"{len(found)} ramps of {steps} steps of {vdd / steps * 1e3:.4g} mV")
    for band in found:
        print(report(band, vdd))
    band = widest(found)
    print(f"widest band: {report(band, vdd)}" if band.width_v else "widest band: none, no level of any bit "
          "turns two channels on")
    print(f"cpu {cpu_s():.1f} s")
    print(f"band_mv = {band.width_v * 1e3:.6g}")
    print(f"step_mv = {vdd / steps * 1e3:.6g}")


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
