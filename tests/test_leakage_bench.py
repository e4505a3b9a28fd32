"""The leakage bench run outside the sign-off at sf and 125 C on the extracted netlist, checked against the switch's own devices."""
from pathlib import Path

import pytest

from conftest import standalone
from switch_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "leakage.sp"
TGATE = ROOT / "build" / "schematic" / "tgate.spice"
FIGURES = ["off_na", "off_channel", "off_in_v", "off_en", "out_na", "on_na"]
VDD = 3.0
TOLERANCE = 0.10
CORNER = "sf"
TEMPERATURE = 125

# one channel's switch with both gates off and each bulk on its rail
DEVICES_DECK = """* tgate off: nfet gate at 0 V, pfet gate at VDD
.param vdd=3.0
vsupply vdd 0 {{vdd}}
vgate g 0 0
vgatebar gb 0 {{vdd}}
vinput in 0 {input_v}
vout out 0 {out_v}
xgate in out g gb vdd 0 tgate
.control
op
let off_na = 1e9 * abs(i(vinput))
print off_na
.endc
.end
"""

# 1 GOhm from a pin to each rail draws 3 nA at either level, so no pin reads 0
STAND_IN_PINS = [f"in{channel}" for channel in range(8)] + ["out"]
STAND_IN = """* amux8 of resistors and current sources
.subckt amux8 in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd vss
{lines}
.ends
"""


def bench(netlist, folder, deck=DECK, models=True):
    text = standalone(netlist, Path(deck).read_text(), CORNER, TEMPERATURE, models)
    return spice.run_one("leakage", text, FIGURES, folder)


def devices_alone(input_v, folder):
    deck = DEVICES_DECK.format(input_v=input_v, out_v=VDD - input_v)
    return spice.run_one("devices", standalone(TGATE, deck, CORNER, TEMPERATURE), ["off_na"], folder)["off_na"]


def agree(measured, reference, tolerance=TOLERANCE):
    return abs(measured - reference) <= tolerance * reference


def stand_in(folder, extra=(), bare=()):
    """extra holds (pin, pin high, en high, nA): a current that flows only at those levels, from the
    pin to vss when the pin is high and from vdd into it when low, so that it adds to the resistors' own"""
    lines = []
    for pin in STAND_IN_PINS:
        if pin not in bare:
            lines += [f"r{pin}low {pin} vss 1g", f"r{pin}high {pin} vdd 1g"]
    for index, (pin, high, enable, nano_amps) in enumerate(extra):
        pin_share = f"v({pin}) / v(vdd)" if high else f"(v(vdd) - v({pin})) / v(vdd)"
        en_share = "v(en) / v(vdd)" if enable else "(v(vdd) - v(en)) / v(vdd)"
        ends = f"{pin} vss" if high else f"vdd {pin}"
        lines.append(f"bextra{index} {ends} i = {nano_amps}n * {pin_share} * {en_share}")
    path = Path(folder) / "stand_in.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(STAND_IN.format(lines="\n".join(lines)))
    return path


@pytest.fixture
def netlist(extracted_netlist):
    assert TGATE.is_file(), f"no switch netlist at {TGATE}: run make schematic"
    return extracted_netlist


def test_off_leakage_is_the_devices_alone(netlist, tmp_path):
    figures = bench(netlist, tmp_path)
    reference = devices_alone(figures["off_in_v"], tmp_path)
    print(f"off_na = {figures['off_na']:.4f} nA on channel {figures['off_channel']:.0f}, input at "
          f"{figures['off_in_v']:g} V, en {figures['off_en']:.0f}; devices alone {reference:.4f} nA; "
          f"out_na = {figures['out_na']:.3f}, on_na = {figures['on_na']:.3f} nA")
    assert agree(figures["off_na"], reference), f"off_na {figures['off_na']} nA against {reference} nA for the devices alone"


@pytest.mark.parametrize("drive", ["vout out 0 0\n", "vin5 in5 0 0\n"])
def test_missing_drive_fails(netlist, edited_copy, tmp_path, drive):
    deck = edited_copy(DECK, drive, "")
    with pytest.raises(spice.SpiceError):
        bench(netlist, tmp_path / "run", deck)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(tmp_path / "amux8.spice", tmp_path / "run", models=False)


def test_pin_with_no_current_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(stand_in(tmp_path, bare=["in5"]), tmp_path / "run", models=False)


# the first of each pair is visited first by the deck
@pytest.mark.parametrize("first, second", [(20, 30), (30, 20)])
def test_largest_off_current_in_either_order(tmp_path, first, second):
    extra = [("in1", True, False, first), ("in6", False, True, second)]
    figures = bench(stand_in(tmp_path, extra), tmp_path / "run", models=False)
    channel, input_v, enable = (1, VDD, 0) if first > second else (6, 0.0, 1)
    assert figures["off_na"] == pytest.approx(3 + max(first, second), rel=1e-6)
    assert (figures["off_channel"], figures["off_in_v"], figures["off_en"]) == (channel, input_v, enable)


@pytest.mark.parametrize("first, second", [(20, 30), (30, 20)])
def test_largest_output_current_in_either_order(tmp_path, first, second):
    extra = [("out", False, False, first), ("out", True, False, second)]
    figures = bench(stand_in(tmp_path, extra), tmp_path / "run", models=False)
    assert figures["out_na"] == pytest.approx(3 + max(first, second), rel=1e-6)


@pytest.mark.parametrize("first, second", [(20, 30), (30, 20)])
def test_largest_on_path_current_in_either_order(tmp_path, first, second):
    extra = [("out", True, True, first), ("out", False, True, second)]
    figures = bench(stand_in(tmp_path, extra), tmp_path / "run", models=False)
    assert figures["on_na"] == pytest.approx(6 + max(first, second), rel=1e-6)


@pytest.mark.parametrize("apart, expected", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_tolerance_edge(apart, expected):
    assert agree(8.0 * apart, 8.0) is expected
