import sys
from pathlib import Path

from switch_sizer import spice

EXTRACTED = Path("build/extracted/amux8.spice")
SCHEMATIC = Path("build/schematic/amux8.spice")
RUNS = Path("build/probes/injection_load")
VDD = 3.0
# the bench's level at tt 27 C on the committed layout, and the level of the earlier switch
LEVELS = (2.075, 2.45)
EDGE_NS = 20
# the bench reads out 14 ns after en falls, the held-output test integrates to 10.2 ns after
BENCH_READ_NS = 14
HELD_READ_NS = 10.2
DRIFT_NS = 2
STEP_NS = 0.1
FINE_STEP_NS = 0.01
# name: (level, load in pF or None for out held at the level by a source, largest time step, netlist)
CASES = {}
for level in LEVELS:
    CASES[f"held_{level}"] = (level, None, STEP_NS, EXTRACTED)
    CASES.update({f"load_{load}p_{level}": (level, load, STEP_NS, EXTRACTED) for load in (1, 10, 100, 1000)})
CASES.update({f"load_{load}p_{LEVELS[0]}_fine": (LEVELS[0], load, FINE_STEP_NS, EXTRACTED) for load in (1, 1000)})
CASES.update({f"held_{level}_schematic": (level, None, STEP_NS, SCHEMATIC) for level in LEVELS})
FIGURES = ["q_in", "q_out", "q_in_early", "q_out_early", "q_drift", "step_out",
           "gb_start", "gb_end", "g_start", "g_end"]


def deck(level, load_pf, step_ns, netlist):
    inputs = "\n".join(f"vin{pin} in{pin} 0 {VDD / 2}" for pin in range(1, 8))
    if load_pf is None:
        title, load = "a source holding out", f"vload out 0 {level}"
        resistance = f"alter vload dc = {level + 1e-3}\nop\nlet r_on = 1m / abs(i(vin0))\nprint r_on\n" \
                     f"alter vload dc = {level}"
    else:
        title, load, resistance = f"{load_pf} pF", f"vload out sense 0\ncload sense 0 {load_pf}p", ""
    edge = f"{EDGE_NS}n"
    delays = (BENCH_READ_NS, HELD_READ_NS, BENCH_READ_NS - DRIFT_NS)
    read, early, drift = (f"{EDGE_NS + delay:g}n" for delay in delays)
    crossings = []
    for name, node, fraction, way in (("gb_start", "gb0", 0.1, "rise"), ("gb_end", "gb0", 0.9, "rise"),
                                      ("g_start", "g0", 0.9, "fall"), ("g_end", "g0", 0.1, "fall")):
        crossings += [f"meas tran {name}_at when v(xdut.{node})={fraction * VDD:.4f} {way}=1",
                      f"let {name} = ({name}_at - {edge}) / 1n"]
    crossings = "\n".join(crossings)
    return f"""* amux8 channel 0 turned off by en at {level} V into {title}
.lib "{spice.kit_library()}" tt
.include "{netlist.resolve()}"
.temp 27
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8
.option klu trtol=1
vsupply vdd 0 {VDD}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 pwl(0 {VDD} {edge} {VDD} {EDGE_NS + 0.2:g}n 0)
vin0 in0 0 {level}
{inputs}
{load}
.control
save v(out) i(vin0) i(vload) v(xdut.g0) v(xdut.gb0)
{resistance}
tran {step_ns / 5:g}n {read} 0 {step_ns:g}n

* charges from the start of the en edge, positive into the source or the load
meas tran q_in integ i(vin0) from={edge} to={read}
meas tran q_out integ i(vload) from={edge} to={read}
meas tran q_in_early integ i(vin0) from={edge} to={early}
meas tran q_out_early integ i(vload) from={edge} to={early}
meas tran q_drift integ i(vload) from={drift} to={read}
meas tran out_edge find v(out) at={edge}
meas tran out_read find v(out) at={read}
let step_out = out_read - out_edge

* gate edges after the start of the en edge
{crossings}
print {" ".join(FIGURES)}
.endc
.end
"""


def main():
    for path in (EXTRACTED, SCHEMATIC):
        if not path.is_file():
            sys.exit(f"error: no netlist at {path}; run make schematic and make build/extracted/amux8.spice first")
    decks = {name: (deck(*case), FIGURES + (["r_on"] if case[1] is None else [])) for name, case in CASES.items()}
    try:
        results = spice.run(decks, RUNS, workers=4)
    except spice.SpiceError as error:
        sys.exit(f"error: {error}")

    print(f"channel 0 at tt 27 C, en falling at {EDGE_NS} ns, charges in pC {BENCH_READ_NS} ns after "
          f"({HELD_READ_NS} ns in brackets), positive into the load and into in0's source")
    print("case                    load side          in0 side           sum     C dv     drift, last 2 ns  "
          "out's own C")
    for name, (level, load, _, _) in CASES.items():
        values = results[name]
        total = values["q_in"] + values["q_out"]
        bench, own = "      -", "          -"
        # the sum falls short of the held output's by the charge left on the block's own capacitance on out
        if load:
            held = results[f"held_{level}"]
            bench = f"{load * values['step_out']:7.4f}"
            own = f"{(held['q_in'] + held['q_out'] - total) / values['step_out'] * 1e12:8.2f} pF"
        print(f"{name:22s}  {values['q_out'] * 1e12:7.4f} ({values['q_out_early'] * 1e12:7.4f})"
              f"  {values['q_in'] * 1e12:7.4f} ({values['q_in_early'] * 1e12:7.4f})"
              f"  {total * 1e12:7.4f}  {bench}  {values['q_drift'] * 1e12:16.6f}  {own}")

    for level in LEVELS:
        held = results[f"held_{level}"]
        print(f"\nat {level} V: on-resistance {held['r_on']:.1f} Ohm, gb0 from 10 to 90 % of VDD at "
              f"{held['gb_start']:.2f} to {held['gb_end']:.2f} ns, g0 from 90 to 10 % at "
              f"{held['g_start']:.2f} to {held['g_end']:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
