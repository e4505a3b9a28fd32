import os
import re
import sys
import time
from collections import Counter
from pathlib import Path

from switch_sizer import extracted, spice

EXTRACTED = Path("build/extracted/amux8.spice")
SCHEMATIC = Path("build/schematic/amux8.spice")
RUNS = Path("build/probes/extraction_cost")
HIGH_OHM = 1e6
STEP_V = 1e-3
SWEEP_POINTS = 41
INPUTS = [f"in{index}" for index in range(8)]


def read(path):
    try:
        return extracted.cards(path)
    except extracted.NetlistError as error:
        sys.exit(f"error: {error}; run make schematic layout and signoff extract signoff/amux8.toml amux8 first")


def net(node):
    return node.split("__")[0]


def family(name):
    """nets that differ only in their channel number"""
    return re.sub(r"\d+", "#", name)


def count(lines):
    try:
        devices = extracted.census(lines).instances
    except extracted.NetlistError as error:
        sys.exit(f"error: {error}")
    nodes = set()
    resistors, high, nets = Counter(), Counter(), {}
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nodes.update(word for word in words[1:-1] if "=" not in word)
        elif kind in "RC":
            nodes.update(words[1:3])
        if kind == "R":
            name = family(net(words[1]))
            resistors[name] += 1
            nets.setdefault(name, set()).add(net(words[1]))
            if float(words[3]) > HIGH_OHM:
                high[name] += 1
    return devices, len(nodes), resistors, high, nets


def bench(title, process, temp, vdd, netlist, body, options=""):
    inputs = "\n".join(f"v{pin} {pin} 0 {{vin}}" for pin in INPUTS)
    return f"""* {title}
.lib "{spice.kit_library()}" {process}
.temp {temp}
{options}
.include "{netlist.resolve()}"
.param vin={vdd / 2}
vsupply vdd 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
{inputs}
xdut {" ".join(INPUTS)} out a0 a1 a2 en vdd 0 amux8
{body}
.end
"""


# ngspice prints the shell's output on its own stdout
MARK = "shell date +%s.%N"
STAMP = re.compile(r"^\d{10}\.\d+$", re.MULTILINE)


def timed(name, deck, expected=()):
    """run one deck and return its values and the seconds from the start to each mark"""
    start = time.time()
    values = spice.run_one(name, deck, list(expected), RUNS, core=min(os.sched_getaffinity(0)))
    log = RUNS / name / f"{name}.log"
    marks = [float(stamp) - start for stamp in STAMP.findall(log.read_text())]
    if len(marks) != deck.count(MARK):
        raise spice.SpiceError(f"{name}: {len(marks)} of {deck.count(MARK)} time marks printed (log {log})")
    return values, marks


def timing():
    # op and sweep on the default solver, the transient on KLU, as the benches do
    static = bench("extraction cost, dc at tt 27 C", "tt", 27, 3.0, EXTRACTED, f"""ven en 0 3.0
vout out 0 {{vin + {STEP_V}}}
.control
{MARK}
op
{MARK}
dc vin0 1.4 1.6 {0.2 / (SWEEP_POINTS - 1):g}
{MARK}
.endc""")
    _, (load, op, sweep) = timed("dc", static)

    # en falls at 20 ns with channel 0 on into 10 pF
    edge = "pwl(0 3.0 20n 3.0 20.2n 0)"
    moving = bench("extraction cost, transient at tt 27 C", "tt", 27, 3.0, EXTRACTED, f"""ven en 0 {edge}
cload out 0 10p
.control
{MARK}
tran 50p 80n
{MARK}
let charge = 10p * (v(out)[length(v(out)) - 1] - v(out)[0])
print charge
.endc""", ".option klu")
    values, (begin, end) = timed("tran", moving, ["charge"])
    return {"load": load, "op": op - load, "point": (sweep - op) / (SWEEP_POINTS - 1),
            "tran": end - begin, "charge": values["charge"]}


def on_resistance(netlist, name):
    # out is held 1 mV above the inputs, so R is 1 mV over the addressed input's current
    deck = bench(f"on-resistance of channels 0 and 7 at ss -40 C, {name}", "ss", -40, 2.7, netlist, f"""ven en 0 2.7
vout out 0 {{vin + {STEP_V}}}
.control
op
let r0 = {STEP_V} / abs(i(vin0))
print r0
alter va0 dc = 2.7
alter va1 dc = 2.7
alter va2 dc = 2.7
op
let r7 = {STEP_V} / abs(i(vin7))
print r7
.endc""")
    values = spice.run_one(f"ron_{name}", deck, ["r0", "r7"], RUNS, core=min(os.sched_getaffinity(0)))
    return values["r0"], values["r7"]


def main():
    lines = read(EXTRACTED)
    read(SCHEMATIC)
    devices, nodes, resistors, high, nets = count(lines)
    try:
        times = timing()
        extracted = on_resistance(EXTRACTED, "extracted")
        drawn = on_resistance(SCHEMATIC, "schematic")
    except spice.SpiceError as error:
        sys.exit(f"error: {error}")

    print("net           nets  resistors  above 1 MOhm")
    for name, number in resistors.most_common():
        print(f"{name:12s}  {len(nets[name]):4d}  {number:9d}  {high[name]:12d}")
    total = sum(len(names) for names in nets.values())
    print(f"{'total':12s}  {total:4d}  {sum(resistors.values()):9d}  {sum(high.values()):12d}")
    print(f"\ndevices {devices}, nodes {nodes}")
    print(f"load of models and netlist  {times['load']:7.2f} s")
    print(f"operating point             {times['op']:7.2f} s")
    print(f"dc sweep, per point         {1000 * times['point']:7.1f} ms")
    print(f"80 ns transient, klu        {times['tran']:7.2f} s  (charge {times['charge'] * 1e12:.4f} pC)")
    print("\non-resistance at ss -40 C, 2.7 V, input 1.35 V  extracted  schematic  wiring")
    for channel, pin, device in zip((0, 7), extracted, drawn):
        print(f"channel {channel}{'':39s}{pin:9.1f}  {device:9.1f}  {pin - device:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
