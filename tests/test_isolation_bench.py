"""The isolation bench run outside the sign-off at tt and 27 C, checked against the capacitive divider of the extracted coupling."""
import math
from pathlib import Path

import pytest

from conftest import standalone
from switch_sizer import extracted, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "isolation.sp"
FREQUENCY_HZ = 10e6
LOAD_OHM = 1e3
TOLERANCE_DB = 1.0
FIGURES = ["off_db", "off_channel"]
PORTS = "in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd vss"


def isolation(netlist, folder, deck=DECK, models=True):
    return spice.run_one("isolation", standalone(netlist, Path(deck).read_text(), models=models), FIGURES, folder)


def divider_db(coupling, output):
    """-20 log10 |Vout/Vin| of a coupling capacitance into the load, with the output's whole capacitance across it"""
    omega_r = 2 * math.pi * FREQUENCY_HZ * LOAD_OHM
    return -20 * math.log10(omega_r * coupling / math.sqrt(1 + (omega_r * output) ** 2))


def expected_db(netlist, channel):
    found = extracted.capacitors(netlist, "amux8")
    return divider_db(extracted.coupling(found, f"in{channel}", "out"), extracted.total(found, "out"))


def stub(folder, femtofarads):
    """an amux8 that is only a capacitor from each input to out, none where the value is None"""
    lines = [f".subckt amux8 {PORTS}"]
    lines += [f"c{channel} in{channel} out {value}e-15"
              for channel, value in enumerate(femtofarads) if value is not None]
    path = Path(folder) / "stub.spice"
    path.write_text("\n".join([*lines, ".ends amux8"]) + "\n")
    return path


def test_off_db_is_capacitive_divider(extracted_netlist, tmp_path):
    figures = isolation(extracted_netlist, tmp_path)
    channel = int(figures["off_channel"])
    expected = expected_db(extracted_netlist, channel)
    print(f"off_db = {figures['off_db']:.3f} dB on channel {channel}, capacitive divider {expected:.3f} dB")
    assert abs(figures["off_db"] - expected) <= TOLERANCE_DB


def test_missing_drive_fails(extracted_netlist, edited_copy, tmp_path):
    deck = edited_copy(DECK, "  alter vin$channel acmag = 1\n", "")
    with pytest.raises(spice.SpiceError):
        isolation(extracted_netlist, tmp_path / "run", deck)


@pytest.mark.parametrize("femtofarads, worst", [
    ([40, 11, 12, 13, 14, 15, 16, 17], 0),
    ([10, 11, 12, 13, 14, 15, 16, 40], 7),
    ([17, 16, 15, 14, 40, 12, 11, 10], 4),
])
def test_worst_channel_is_taken_in_any_order(tmp_path, femtofarads, worst):
    path = stub(tmp_path, femtofarads)
    figures = isolation(path, tmp_path, models=False)
    assert figures["off_channel"] == worst
    assert figures["off_db"] == pytest.approx(expected_db(path, worst), abs=1e-3)


def test_uncoupled_channel_fails(tmp_path):
    path = stub(tmp_path, [10, 11, 12, 13, 14, None, 16, 17])
    with pytest.raises(spice.SpiceError, match="off_db"):
        isolation(path, tmp_path, models=False)
