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


BENCH = ROOT / "benches" / "schmitt.sp"


def thresholds(netlist, folder, deck=BENCH, models=True):
    """the sign-off bench's thresholds in V, standalone at tt 27 C"""
    values = spice.run_one("schmitt33", standalone(netlist, Path(deck).read_text(), models=models),
                           ["rising_v", "falling_v", "rise_share", "fall_share", "hysteresis_share"], folder)
    return {"rising": values["rising_v"], "falling": values["falling_v"], "shares": values}


def stand_in(folder, rising, falling):
    """a trigger of known thresholds: the output follows a steep comparator whose level moves with the output"""
    path = Path(folder) / "stand_in.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f""".subckt schmitt33 a y vdd vss
bcompare drive vss v = v(vdd) * 0.5 * (1 - tanh((v(a) - {falling:g} - {rising - falling:g} * v(y) / v(vdd)) / 0.0005))
rdrive drive y 1k
cdrive y vss 1p
.ends
""")
    return path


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


@pytest.mark.parametrize("rising, falling", [(1.8, 1.2), (1.6, 1.5)])
def test_bench_reads_the_thresholds_of_a_stand_in(tmp_path, rising, falling):
    found = thresholds(stand_in(tmp_path, rising, falling), tmp_path / "run", models=False)
    assert (found["rising"], found["falling"]) == (pytest.approx(rising, abs=0.005), pytest.approx(falling, abs=0.005))
    shares = found["shares"]
    assert shares["rise_share"] == pytest.approx(rising / VDD, abs=0.002)
    assert shares["fall_share"] == pytest.approx(falling / VDD, abs=0.002)
    assert shares["hysteresis_share"] == pytest.approx((rising - falling) / VDD, abs=0.003)


def test_bench_prints_nothing_for_an_output_that_never_switches(tmp_path):
    with pytest.raises(spice.SpiceError, match="up_at"):
        thresholds(stand_in(tmp_path, 3.5, 3.4), tmp_path / "run", models=False)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        thresholds(tmp_path / "schmitt33.spice", tmp_path / "run")
