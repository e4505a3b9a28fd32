"""The decode bench run outside the sign-off at tt, on the schematic netlist and on copies with one wiring error."""
from pathlib import Path

import pytest

from conftest import standalone
from switch_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "decode.sp"
NETLIST = ROOT / "build" / "schematic" / "amux8.spice"


def errors(netlist, folder, deck=DECK):
    return spice.run_one("decode", standalone(netlist, Path(deck).read_text()), ["errors"], folder)["errors"]


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"no schematic netlist at {NETLIST}: run make schematic"
    return NETLIST


def test_schematic_has_no_errors(netlist, tmp_path):
    assert errors(netlist, tmp_path) == 0


# channel 3 decodes a1 low, so it conducts at address 1 and not at 3; g5 tied high leaves the
# nfet of channel 5 on in the 15 states where channel 5 is off
@pytest.mark.parametrize("old, new, expected", [
    ("xd3 e1 a1t a2b selb3", "xd3 e1 a1b a2b selb3", 2),
    ("xsw5 in5 out g5 gb5", "xsw5 in5 out vdd gb5", 15),
])
def test_wiring_error_is_counted(netlist, edited_copy, tmp_path, old, new, expected):
    assert errors(edited_copy(netlist, old, new), tmp_path / "run") == expected


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        errors(tmp_path / "amux8.spice", tmp_path / "run")


def test_failing_run_fails(netlist, edited_copy, tmp_path):
    deck = edited_copy(DECK, "vi7 input in7 0", "vj7 input in7 0")
    with pytest.raises(spice.SpiceError):
        errors(netlist, tmp_path / "run", deck)
