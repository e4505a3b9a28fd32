"""The noise bench run outside the sign-off at tt and 27 C on the extracted netlist, checked against 4kTR."""
import math
from pathlib import Path

import pytest

from conftest import agree, standalone
from switch_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 27 + 273.15
TOLERANCE = 0.05

# out is held 1 mV below in0, so the loop current through vi0 gives the on-resistance
RESISTANCE_DECK = """* amux8 channel 0 on-resistance at VDD/2
.param vdd=3.0
vsupply vdd 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 {vdd}
vinput input 0 {vdd / 2}
vi0 input in0 0
vi1 input in1 0
vi2 input in2 0
vi3 input in3 0
vi4 input in4 0
vi5 input in5 0
vi6 input in6 0
vi7 input in7 0
vforce input out 1m
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8
.control
op
let resistance = 1m / i(vi0)
print resistance
.endc
.end
"""


def spot_noise(netlist, folder, deck=DECK):
    return spice.run_one("noise", standalone(netlist, Path(deck).read_text()), ["spot_nv"], folder)["spot_nv"]


def resistance(netlist, folder):
    return spice.run_one("ron", standalone(netlist, RESISTANCE_DECK), ["resistance"], folder)["resistance"]


def test_spot_noise_is_4ktr(extracted_netlist, tmp_path):
    measured = spot_noise(extracted_netlist, tmp_path)
    ohms = resistance(extracted_netlist, tmp_path)
    expected = 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * ohms)
    print(f"spot_nv = {measured:.4f}, sqrt(4kTR) = {expected:.4f} nV/sqrt(Hz), R = {ohms:.2f} Ohm")
    assert agree(measured, expected, TOLERANCE), f"spot_nv {measured} against sqrt(4kTR) {expected} with R {ohms} Ohm"


def test_missing_drive_fails(extracted_netlist, edited_copy, tmp_path):
    deck = edited_copy(DECK, "iprobe 0 out dc 0 ac 1\n", "")
    with pytest.raises(spice.SpiceError):
        spot_noise(extracted_netlist, tmp_path / "run", deck)


@pytest.mark.parametrize("apart, expected", [(1.051, False), (1.049, True)])
def test_tolerance_edge(apart, expected):
    assert agree(2.0 * apart, 2.0, TOLERANCE) is expected
    assert agree(2.0, 2.0 * apart, TOLERANCE) is expected
