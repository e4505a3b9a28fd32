"""Break-before-make of the amux8 schematic, by transient of every address step at each corner."""

import csv
import dataclasses
import sys
import time
from pathlib import Path

from . import fit, spice

TARGET_NS = 2.0
NETLIST = "build/schematic/amux8.spice"
RUNS = "build/break/runs"
TABLE = "build/break/break.csv"
CHANNELS = 8
LOAD_OHM = 100.0
PLAN_LEVELS_V = (2.0, 1.0)
# share of the settled input current that marks a channel on or off
SHARE = 0.1
STEP_AT_S = 2e-9
EDGE_S = 0.1e-9
WINDOW_S = 40e-9
TRAN_STEP_S = 10e-12
MAX_STEP_S = 20e-12
# the new channel's current at the end of the run, against its value this much earlier
SETTLE_SPAN_S = 10e-9
SETTLE_TOLERANCE = 0.01
EDGE_HIGH, EDGE_LOW = 0.9, 0.1
MEASURES = ("old_settled", "new_settled", "new_earlier", "off_at", "on_at", "gate_high_at", "gate_low_at")
CSV_COLUMNS = ("corner", "vdd", "bbm_ns", "old", "new", "v_old", "v_new", "off_ns", "on_ns", "gate_fall_ns")


class BbmError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    """one address step's crossings, in ns after the address edge"""
    old: int
    new: int
    v_old: float
    v_new: float
    off_ns: float
    on_ns: float

    @property
    def bbm_ns(self):
        return self.on_ns - self.off_ns

    @property
    def step(self):
        return f"{self.old} -> {self.new}"

    @property
    def levels(self):
        return f"{self.v_old:g} -> {self.v_new:g}"


@dataclasses.dataclass(frozen=True)
class Break(Step):
    corner: str
    vdd: float
    gate_fall_ns: float


def steps():
    """every step between neighbouring channels and between opposite channels, each once"""
    found = []
    for k in range(CHANNELS - 1):
        found += [(k, k + 1), (k + 1, k)]
    found += [(k, CHANNELS - 1 - k) for k in range(CHANNELS)]
    return list(dict.fromkeys(found))


def levels(vdd):
    return [PLAN_LEVELS_V, (0.0, 0.0), (0.0, vdd), (vdd, 0.0), (vdd, vdd)]


def bits(channel):
    return [(channel >> b) & 1 for b in range(3)]


def names(count):
    return [f"{name}_{case}" for case in range(count) for name in MEASURES]


def deck(netlist, corner, old, new, vdd, edge_s=EDGE_S):
    """one process per corner and step, with every level combination in a control loop"""
    cases = levels(vdd)
    stop = STEP_AT_S + edge_s + WINDOW_S
    # a slow address ramp is taken with steps in proportion
    max_step = max(MAX_STEP_S, edge_s / 1000)
    lines = [
        f"* amux8 break-before-make from channel {old} to {new} at {corner['name']}, {vdd:g} V",
        f'.lib "{spice.kit_library()}" {corner["process"]}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner['temp']:g}",
        "",
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
    ]
    for b, (before, after) in enumerate(zip(bits(old), bits(new))):
        lines.append(f"va{b} a{b} 0 pwl(0 {before * vdd:g} {STEP_AT_S:g} {before * vdd:g} "
                     f"{STEP_AT_S + edge_s:g} {after * vdd:g})")
    lines += [f"vi{k} in{k} 0 {vdd / 2:g}" for k in range(CHANNELS)]
    lines += [
        f"vmid mid 0 {vdd / 2:g}",
        f"rload out mid {LOAD_OHM:g}",
        "xdut " + " ".join(f"in{k}" for k in range(CHANNELS)) + " out a0 a1 a2 en vdd 0 amux8",
        "",
        ".control",
        "setplot new",
        "set levels = $curplot",
        "compose old_levels values " + " ".join(f"{v_old:g}" for v_old, _ in cases),
        "compose new_levels values " + " ".join(f"{v_new:g}" for _, v_new in cases),
        "foreach case " + " ".join(str(case) for case in range(len(cases))),
        f"alter vi{old} dc = {{$levels}}.old_levels[$case]",
        f"alter vi{new} dc = {{$levels}}.new_levels[$case]",
        f"tran {TRAN_STEP_S:g} {stop:g} 0 {max_step:g}",
        "",
        f"meas tran old_settled find i(vi{old}) at={STEP_AT_S:g}",
        f"meas tran new_settled find i(vi{new}) at={stop:g}",
        f"meas tran new_earlier find i(vi{new}) at={stop - SETTLE_SPAN_S:g}",
        f"let old_share = i(vi{old}) / old_settled",
        f"let new_share = i(vi{new}) / new_settled",
        f"meas tran off_at when old_share={SHARE:g} fall=last td={STEP_AT_S:g}",
        f"meas tran on_at when new_share={SHARE:g} rise=1 td={STEP_AT_S:g}",
        f"meas tran gate_high_at when v(xdut.gb{new})={EDGE_HIGH * vdd:g} fall=1 td={STEP_AT_S:g}",
        f"meas tran gate_low_at when v(xdut.gb{new})={EDGE_LOW * vdd:g} fall=1 td={STEP_AT_S:g}",
        "",
    ]
    for name in MEASURES:
        lines += [f"let {name}_{{$case}} = {name}", f"print {name}_{{$case}}"]
    lines += ["destroy $curplot", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def readings(values, corner, old, new, vdd, where):
    """the breaks of one step from the printed values, one for each level combination"""
    found = []
    for case, (v_old, v_new) in enumerate(levels(vdd)):
        value = {name: values[f"{name}_{case}"] for name in MEASURES}
        shown = f"{where}: step {old} -> {new} at {v_old:g} V -> {v_new:g} V"
        if value["new_settled"] == 0 or abs(value["new_earlier"] / value["new_settled"] - 1) > SETTLE_TOLERANCE:
            raise BbmError(f"{shown}: the new channel's current has not settled {WINDOW_S * 1e9:g} ns after the step")
        found.append(Break(old=old, new=new, v_old=v_old, v_new=v_new, off_ns=(value["off_at"] - STEP_AT_S) * 1e9,
                           on_ns=(value["on_at"] - STEP_AT_S) * 1e9, corner=corner["name"], vdd=vdd,
                           gate_fall_ns=(value["gate_low_at"] - value["gate_high_at"]) * 1e9))
    return found


def measure(netlist, corners, runs, workers=None, vdd=None, chosen_steps=None, edge_s=EDGE_S):
    """every break of the chosen steps at the corners; any failed run raises"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BbmError(f"no schematic netlist at {netlist}: run make schematic")
    chosen_steps = chosen_steps or steps()
    supplies = {corner["name"]: vdd if vdd is not None else corner["vdd"] for corner in corners}
    decks = {}
    for corner in corners:
        supply = supplies[corner["name"]]
        for old, new in chosen_steps:
            name = f"{corner['name']}_{old}_{new}"
            decks[name] = (deck(netlist, corner, old, new, supply, edge_s), names(len(levels(supply))))
    results = spice.run(decks, runs, workers)
    found = []
    for corner in corners:
        for old, new in chosen_steps:
            name = f"{corner['name']}_{old}_{new}"
            found += readings(results[name], corner, old, new, supplies[corner["name"]], Path(runs) / name)
    return found


def least(breaks):
    if not breaks:
        raise BbmError("no break was measured")
    return min(breaks, key=lambda one: one.bbm_ns)


def passes(bbm_ns, target_ns=TARGET_NS):
    return bbm_ns >= target_ns


def line(one):
    return (f"{one.corner} at {one.vdd:g} V: least break {one.bbm_ns:.3f} ns, step {one.old} -> {one.new}, "
            f"old {one.v_old:g} V, new {one.v_new:g} V; old off {one.off_ns:.3f} ns, new on {one.on_ns:.3f} ns "
            f"after the step; gb{one.new} falls 90-10 % in {one.gate_fall_ns:.3f} ns")


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for one in rows:
            writer.writerow([one.corner, f"{one.vdd:g}", f"{one.bbm_ns:.4f}", one.old, one.new, f"{one.v_old:g}",
                             f"{one.v_new:g}", f"{one.off_ns:.4f}", f"{one.on_ns:.4f}", f"{one.gate_fall_ns:.4f}"])


def break_command(args):
    all_corners = fit.corners(args.limits)
    wanted = [name.strip() for name in args.corners.split(",") if name.strip()]
    if not wanted:
        raise BbmError("--corners names no corner")
    chosen = list(all_corners.values()) if wanted == ["all"] else fit.select(all_corners, wanted)
    start = time.monotonic()
    breaks = measure(args.netlist, chosen, args.runs, args.workers, args.vdd)
    rows = [least([one for one in breaks if one.corner == corner["name"]]) for corner in chosen]
    for one in rows:
        print(line(one))
    write_csv(args.csv, rows)
    print(f"{len(breaks)} breaks, {len(steps())} steps of {len(levels(0))} level pairs at each of {len(chosen)} "
          f"corner(s), in {time.monotonic() - start:.0f} s; table in {args.csv}")
    short = [one for one in rows if not passes(one.bbm_ns)]
    for one in short:
        print(f"error: {one.corner}: least break {one.bbm_ns:.3f} ns is under the design target {TARGET_NS:g} ns",
              file=sys.stderr)
    return 1 if short else 0
