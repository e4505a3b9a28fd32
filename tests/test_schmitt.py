import math
from pathlib import Path

import numpy as np
import pytest

from conftest import standalone
from switch_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "schematic" / "schmitt33.spice"
VDD = 3.0
RAMP_US = 20
SHAPE = "L=0.5 W=3 nf=1"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
# units in parallel of the input device at the rail against the one feedback device
RATIO = {"nfet": 2, "pfet": 3}
SOURCES_V = np.round(np.arange(0, 1.61, 0.2), 3)

# Hand figures at tt 27 C and 3.0 V. The operating point gives vth 0.839 V for the nfet and 0.910 V for the pfet
# at the rail, rising with the source's rise above its bulk.
# Rising: the inner n node settles at 0.743 V, where vth is 0.999 V, with the input at 1.742 V.
# Falling: the inner p node settles 0.621 V under VDD, where vth is 1.063 V, with the input at 3.0 - 1.685 = 1.315 V.
# Hysteresis 0.427 V.
HAND = {"rising": 1.742, "falling": 1.315}
# The falling figure leaves out the nfet pair, which still conducts at that input and holds the output down until
# the pfet pair is stronger, so the ramp reads the falling edge lower (1.141 V) and the hysteresis wider (0.552 V).
# isclose takes each tolerance of the larger figure; a swapped edge or half the hysteresis falls outside.
TOLERANCE = {"rising": 0.1, "falling": 0.2, "hysteresis": 0.3}


def threshold_deck(netlist):
    return standalone(netlist, f"""schmitt33 thresholds from a slow ramp
xdut a y vdd 0 schmitt33
cload y 0 100f
vsupply vdd 0 {VDD:g}
vin a 0 pwl(0 0 {RAMP_US}u {VDD:g} {2 * RAMP_US}u 0)
.control
tran 1n {2 * RAMP_US}u 0 2n
meas tran t_up when v(y)={VDD / 2:g} fall=1
meas tran t_down when v(y)={VDD / 2:g} rise=1
meas tran rising find v(a) at=t_up
meas tran falling find v(a) at=t_down
print rising falling
.endc
.end""")


def thresholds(netlist, folder):
    return spice.run_one("schmitt33", threshold_deck(netlist), ["rising", "falling"], folder)


def device_thresholds(folder):
    """vth of a unit nfet and pfet at each source-to-bulk voltage, 1 V of gate and drain drive"""
    lines = ["unit device thresholds of schmitt33", f'.lib "{spice.kit_library()}" tt', ".temp 27",
             f"vsupply vdd 0 {VDD:g}"]
    names = []
    for index, source in enumerate(SOURCES_V):
        lines += [f"vns{index} ns{index} 0 {source:g}", f"vnd{index} nd{index} 0 {source + 1:g}",
                  f"xn{index} nd{index} nd{index} ns{index} 0 {MODELS['nfet']} {SHAPE}",
                  f"vps{index} ps{index} 0 {VDD - source:g}", f"vpd{index} pd{index} 0 {VDD - source - 1:g}",
                  f"xp{index} pd{index} pd{index} ps{index} vdd {MODELS['pfet']} {SHAPE}"]
    lines += [".control", "op"]
    for index in range(len(SOURCES_V)):
        for kind, prefix in (("nfet", "n"), ("pfet", "p")):
            name = f"vt_{prefix}{index}"
            lines += [f"let {name} = abs(@m.x{prefix}{index}.m{MODELS[kind]}[vth])", f'echo "{name} = $&{name}"']
            names.append(name)
    lines += [".endc", ".end", ""]
    values = spice.run_one("vth", "\n".join(lines), names, folder)
    return {kind: np.array([values[f"vt_{prefix}{index}"] for index in range(len(SOURCES_V))])
            for kind, prefix in (("nfet", "n"), ("pfet", "p"))}


def overdrive_point(ratio, vt):
    """gate drive u of the rail device at which the output device turns on, by the square law: the rail device,
    in triode with vds = u - vt(s) across it, carries the current of the saturated feedback device, whose
    overdrive is VDD - u; s is the inner node, on which the output and feedback devices have their sources"""
    def inner(u):
        source = 0.0
        for _ in range(50):
            source = max(0.0, u - vt(source))
        return source

    def balance(u):
        vds = inner(u)
        rail = ratio * ((u - vt(0.0)) * vds - vds ** 2 / 2)
        return rail - (VDD - u) ** 2 / 2

    low, high = vt(0.0), VDD
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if balance(middle) < 0 else (low, middle)
    return (low + high) / 2


def hand(folder):
    table = device_thresholds(folder)
    edges = {}
    for kind, name in (("nfet", "rising"), ("pfet", "falling")):
        u = overdrive_point(RATIO[kind], lambda source, kind=kind: float(np.interp(source, SOURCES_V, table[kind])))
        edges[name] = u if kind == "nfet" else VDD - u
    return edges


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"no schematic netlist at {NETLIST}: run make schematic"
    return NETLIST


def test_hand_figures_are_current(tmp_path):
    edges = hand(tmp_path)
    for name, value in HAND.items():
        assert edges[name] == pytest.approx(value, abs=0.002), f"the {name} hand figure is now {edges[name]:.3f} V"


def test_thresholds_against_hand_calculation(netlist, tmp_path):
    found = thresholds(netlist, tmp_path / "run")
    found["hysteresis"] = found["rising"] - found["falling"]
    expected = {**HAND, "hysteresis": HAND["rising"] - HAND["falling"]}
    for name, tolerance in TOLERANCE.items():
        assert math.isclose(found[name], expected[name], rel_tol=tolerance), \
            f"{name} {found[name]:.3f} V against {expected[name]:.3f} V by hand"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        thresholds(tmp_path / "schmitt33.spice", tmp_path / "run")
