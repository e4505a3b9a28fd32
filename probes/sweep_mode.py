import os
import re
import resource
import statistics
import sys
from pathlib import Path

import numpy as np

from switch_sizer import ron, spice

EXTRACTED = Path("build/extracted/amux8.spice")
SCHEMATIC = Path("build/schematic/amux8.spice")
RUNS = Path("build/probes/sweep_mode")
MODES = {"hspice": spice.SPICEINIT, "sweep": spice.SWEEP_SPICEINIT}
# no compatibility mode, with and without binning by width per finger
SETUPS = {**MODES, "plain": "set ng_nomodcheck\nset num_threads=1\nset wnflag=1\n",
          "nowidth": "set ng_nomodcheck\nset num_threads=1\n"}
VDD = 2.7
DEVICES = 200
SEED = 11
ITERATIONS = re.compile(r"Total iterations = (\d+)")
VTH = re.compile(r"^vth(\d+) (\S+)$", re.MULTILINE)


def header(section):
    return f'.lib "{spice.kit_library()}" {section}\n.temp -40\n.option seed={SEED}\n'


def run(name, mode, deck):
    core = min(os.sched_getaffinity(0))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_one(name, deck, [], RUNS / mode, core=core, spiceinit=SETUPS[mode])
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = RUNS / mode / name
    return folder, (folder / f"{name}.log").read_text(), end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


def sweep(mode):
    """channel 0 of the schematic from 1.0 to 1.5 V: iterations of the operating point and of each dc point"""
    points = 11
    deck = f"""* iterations of one dc sweep
{header("ss")}.include "{SCHEMATIC.resolve()}"
vsupply vdd 0 {VDD}
ven en 0 {VDD}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
vinput input 0 1.0
vi0 input in0 0
vforce input out 1m
xdut in0 in0 in0 in0 in0 in0 in0 in0 out a0 a1 a2 en vdd 0 amux8
.control
op
rusage totiter
dc vinput 1.0 1.5001 0.05
rusage totiter
set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(vi0)
.endc
.end
"""
    folder, log, _ = run("sweep", mode, deck)
    counts = [int(word) for word in ITERATIONS.findall(log)]
    if len(counts) != 2:
        sys.exit(f"error: {folder}: {len(counts)} iteration counts printed, not 2")
    _, current = ron.read_data(folder / "sweep.txt", points)
    return counts[0], (counts[1] - counts[0]) / points, current


def bench(mode):
    """the ron bench's deck on the extraction at ss -40 C"""
    levels = ron.full_levels(VDD)
    path = RUNS / mode / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header("ss"))
    deck = ron.deck(path.resolve(), EXTRACTED.resolve(), VDD, levels, "ron bench in one mode")
    folder, _, seconds = run("ron", mode, deck)
    return ron.read_run(folder, len(levels)), seconds


def load(mode):
    """cpu seconds to read the mismatch models and the extraction, with no analysis"""
    deck = f"""* load only
{header("ss_mm")}.include "{EXTRACTED.resolve()}"
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8
.control
echo loaded
quit 0
.endc
.end
"""
    return run("load", mode, deck)[2]


def spread(mode):
    """threshold voltage of 200 switch nfets under one mismatch draw"""
    lines = ["* mismatch spread", header("ss_mm"), f"vg g 0 {VDD}", "vd d 0 0.05"]
    lines += [f"x{index} d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5" for index in range(DEVICES)]
    lines += [".control", "op"]
    lines += [f"echo vth{index} $&@m.x{index}.msky130_fd_pr__nfet_g5v0d10v5[vth]" for index in range(DEVICES)]
    folder, log, _ = run("spread", mode, "\n".join(lines + [".endc", ".end"]) + "\n")
    values = [float(value) for _, value in VTH.findall(log)]
    if len(values) != DEVICES:
        sys.exit(f"error: {folder}: {len(values)} of {DEVICES} thresholds printed")
    return values


def worst(ours, theirs):
    return float(np.max(np.abs(ours / theirs - 1)))


def main():
    for path in (SCHEMATIC, EXTRACTED):
        if not path.is_file():
            sys.exit(f"error: no netlist at {path}; run make schematic and make build/extracted/amux8.spice first")
    try:
        swept = {mode: sweep(mode) for mode in SETUPS}
        benches = {mode: bench(mode) for mode in MODES}
        spreads = {mode: spread(mode) for mode in MODES}
        loads = {mode: load(mode) for mode in ("hspice", "sweep", "plain")}
    except (spice.SpiceError, ron.RonError) as error:
        sys.exit(f"error: {error}")

    print(f"schematic, ss -40 C, {VDD} V, channel 0 from 1.0 to 1.5 V in 50 mV steps")
    print("mode     op iterations  iterations a dc point")
    for mode, (op, point, _) in swept.items():
        print(f"{mode:7s}  {op:13d}  {point:21.1f}")
    print(f"largest current difference from hspice: sweep {100 * worst(swept['sweep'][2], swept['hspice'][2]):.4f} %, "
          f"nowidth {100 * worst(swept['nowidth'][2], swept['hspice'][2]):.1f} %")

    print(f"\nron bench deck on the extraction, ss -40 C, {VDD} V")
    print("mode     cpu seconds  worst peak (Ohm)")
    found = {}
    for mode, (readings, seconds) in benches.items():
        found[mode] = ron.search(readings, ron.full_levels(VDD), VDD)
        print(f"{mode:7s}  {seconds:11.1f}  {max(channel.peak_ohm for channel in found[mode]):16.2f}")
    coarse = max(worst(ours[1], theirs[1]) for ours, theirs in zip(benches["sweep"][0], benches["hspice"][0]))
    fine = max(worst(ours[3], theirs[3]) for ours, theirs in zip(benches["sweep"][0], benches["hspice"][0]))
    peaks = max(abs(ours.peak_ohm / theirs.peak_ohm - 1) for ours, theirs in zip(found["sweep"], found["hspice"]))
    print(f"largest difference: coarse currents {100 * coarse:.4f} %, fine currents {100 * fine:.4f} %, "
          f"channel peaks {100 * peaks:.4f} %")

    print(f"\nthreshold of {DEVICES} nfets, w = 14 um, l = 0.5 um, ss mismatch, seed {SEED}")
    print("mode     mean (V)  sigma (mV)")
    for mode, values in spreads.items():
        print(f"{mode:7s}  {statistics.mean(values):8.4f}  {1000 * statistics.stdev(values):10.2f}")
    apart = max(abs(ours - theirs) for ours, theirs in zip(spreads["sweep"], spreads["hspice"]))
    print(f"largest difference of one device's threshold between the modes  {1000 * apart:.3f} mV")

    print("\nload of the mismatch models and the extraction, no analysis")
    for mode, seconds in loads.items():
        print(f"{mode:7s}  {seconds:5.2f} cpu seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
