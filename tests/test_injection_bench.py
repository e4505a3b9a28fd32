"""The injection bench run outside the sign-off at tt and 27 C, checked against the charge into an output held by a source."""
from pathlib import Path

import pytest

from conftest import SIZES, agree, standalone
from switch_sizer import fit, sizes, spice, switch
from test_isolation_bench import PORTS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "injection.sp"
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
FIGURES = ["charge_pc", "level_v"]
TOLERANCE = 0.10
VDD = 3.0

# hand figures at the bench's level at tt 27 C, from the fit tables with the pfet's 17 um finger between its
# 14 and 30 um rows: the pfet (W = 425 um, L = 0.5 um, Cox = 2.321 fF/um2) sees |Vgs| = 2.075 V against
# |VT| = 1.179 V at |Vsb| = 0.925 V, so Vov = 0.896 V and Cox W L Vov = 0.442 pC, and the nfet (Vgs = 0.925 V
# against VT = 1.391 V) holds no channel. Each side also takes Cov W VDD from each gate, 0.216 fF/um x 425 um
# x 3 V = 0.275 pC from the pfet's less 0.320 fF/um x 120 um x 3 V = 0.115 pC from the nfet's.
BOTH_SIDES_LEVEL_V = 2.075
BOTH_SIDES_HAND_PC = 0.442 + 2 * (0.275 - 0.115)

# out is held at the input's level by vhold, so the charge the block gives out flows through it
HELD_DECK = """* amux8 channel 0 turned off by en with out held at its input's level
.param vdd=3.0
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8
.option klu trtol=1
vsupply vdd 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vin0 in0 0 LEVEL
vin1 in1 0 {vdd / 2}
vin2 in2 0 {vdd / 2}
vin3 in3 0 {vdd / 2}
vin4 in4 0 {vdd / 2}
vin5 in5 0 {vdd / 2}
vin6 in6 0 {vdd / 2}
vin7 in7 0 {vdd / 2}
vhold out 0 LEVEL
.control
save i(vhold) i(vin0)
tran 20p 30.2n 0 0.1n
let flow = integ(i(vhold))
let source = integ(i(vin0))
let out_pc = (flow[length(flow) - 1] - flow[0]) / 1p
let in_pc = (source[length(source) - 1] - source[0]) / 1p
let held_pc = abs(out_pc)
print held_pc out_pc in_pc
.endc
.end
"""

# channel 0 is a switch closed by en above VDD/2, and a node that moves from SHAPE, a function of in0, to 0
# while en falls from VDD/4 couples into out through 1 pF, so out steps by SHAPE over 11 pF once the switch is open
STUB = """.subckt amux8 {ports}
s0 in0 out en vss closed
.model closed sw vt={threshold} vh=0 ron=RON roff=1e15
bshape shape vss v = min(v(en), {quarter}) / {quarter} * (SHAPE)
cshape shape out 1p
.ends amux8
""".format(ports=PORTS, threshold=VDD / 2, quarter=VDD / 4)


def injection(netlist, folder, deck=DECK, models=True):
    return spice.run_one("injection", standalone(netlist, Path(deck).read_text(), models=models), FIGURES, folder)


def held_run(netlist, folder, level):
    deck = HELD_DECK.replace("LEVEL", f"{level:.4f}")
    return spice.run_one("held", standalone(netlist, deck), ["held_pc", "out_pc", "in_pc"], folder)


def held_charge(netlist, folder, level):
    return held_run(netlist, folder, level)["held_pc"]


def both_sides_estimate(level):
    """channel charge of both devices and the overlap charge of both gates on each side, as the sizer's
    injection estimate counts them, in pC and positive for holes"""
    corner = fit.corners(LIMITS)["tt_27"]
    rows = fit.read_table(TABLES / "tt_27.csv", corner)
    gate = switch.gate_from_sizes(sizes.load(SIZES))
    total = 0.0
    for device, sign in ((gate.pfet, 1), (gate.nfet, -1)):
        channel = switch.channel_charge(rows, device, VDD, corner["temp"], level)
        overlap = device.w_um * switch.blend(rows, device, lambda row: row["cov_f_per_um"]) * VDD
        total += sign * (float(channel) + 2 * overlap)
    return total * 1e12


# A 1 Ohm switch into 11 pF rings from point to point under the deck's trapezoidal steps of up to 5 ns, by 0.1 mV
# and more, so the stand-in's switch is 100 Ohm, which still settles within the 59 ns before each edge.
def stub(folder, shape, ron=100):
    path = Path(folder) / "stub.spice"
    path.write_text(STUB.replace("SHAPE", shape).replace("RON", str(ron)))
    return path


@pytest.mark.xfail(strict=True, reason="at tt 27 C the bench reads 0.2130 pC at 2.075 V into 10 pF and the held output "
                                       "takes 0.3061 pC through the same en edge, 44 % apart against 10 %, because "
                                       "the block's own 2.7 pF on out keeps 0.057 pC that 10 pF times the step "
                                       "leaves out and the rise of out drives 0.036 pC back to in0")
def test_charge_matches_held_output(extracted_netlist, tmp_path):
    figures = injection(extracted_netlist, tmp_path)
    level = figures["level_v"]
    held = held_charge(extracted_netlist, tmp_path, level)
    print(f"charge_pc = {figures['charge_pc']:.4f} pC at {level:.3f} V, held output {held:.4f} pC")
    assert agree(figures["charge_pc"], held, TOLERANCE), f"charge_pc {figures['charge_pc']} against {held} pC held"


def test_both_sides_take_the_channel_and_overlap_charge(extracted_netlist, tmp_path):
    estimate = both_sides_estimate(BOTH_SIDES_LEVEL_V)
    assert estimate == pytest.approx(BOTH_SIDES_HAND_PC, rel=0.01)
    held = held_run(extracted_netlist, tmp_path, BOTH_SIDES_LEVEL_V)
    total = held["in_pc"] + held["out_pc"]
    print(f"in0 {held['in_pc']:.4f} pC, out {held['out_pc']:.4f} pC, together {total:.4f} pC "
          f"against {estimate:.4f} pC")
    assert agree(total, estimate, TOLERANCE), f"{total} pC into in0 and out against {estimate} pC"


@pytest.mark.parametrize("shape, value, level", [
    ("1.0 - 0.3 * abs(v(in0) - 2.3)", 1.0, 2.3),
    ("0.2 + 0.1 * v(in0)", 0.5, 3.0),
    ("0.5 - 0.1 * v(in0)", 0.5, 0.0),
    ("0.2 * (v(in0) - 1.2)", 0.36, 3.0),
    ("0.2 * (v(in0) - 1.8)", -0.36, 0.0),
])
def test_largest_magnitude_is_taken_in_any_order(tmp_path, shape, value, level):
    figures = injection(stub(tmp_path, shape), tmp_path, models=False)
    assert figures["level_v"] == pytest.approx(level, abs=1e-6)
    assert figures["charge_pc"] == pytest.approx(10 * abs(value) / 11, rel=0.02)


def test_missing_en_edge_fails(edited_copy, tmp_path):
    deck = edited_copy(DECK, "let enable[8 * k + 7] = 0\n", "let enable[8 * k + 7] = vdd\n")
    with pytest.raises(spice.SpiceError, match="charge_pc"):
        injection(stub(tmp_path, "0.5"), tmp_path / "run", deck, models=False)


# a switch of 700 Ohm leaves out drifting at most 0.05 mV in the 5 ns before an edge, and one of 900 Ohm 0.21 mV
def test_settled_output_is_read(tmp_path):
    assert injection(stub(tmp_path, "0.5", ron=700), tmp_path, models=False)["level_v"] == 0


def test_unsettled_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="charge_pc"):
        injection(stub(tmp_path, "0.5", ron=900), tmp_path, models=False)


@pytest.mark.parametrize("apart, expected", [(1.101, False), (1.099, True)])
def test_tolerance_edge(apart, expected):
    assert agree(0.3 * apart, 0.3, TOLERANCE) is expected
    assert agree(0.3, 0.3 * apart, TOLERANCE) is expected
