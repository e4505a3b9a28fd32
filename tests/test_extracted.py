"""Capacitances read from small netlists in the form that Magic writes."""
import pytest

from switch_sizer import extracted

NETLIST = """* amux8, extracted by Magic
.subckt amux8 in1 in3 in10 out vdd vss
X0 in3__label3xt2 gb3 out__label14xt39 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Rw0 in3 in3__label3xn16 0.97
Cw0 in3__label3xn16 out__label14xn1538 9.5e-15
Cw1 out__label14xn840 in3 2.5e-15
Cw2 in3__label3xn16 vdd__label13xn1396 1.1e-15
Cw3 in10__label9xn2 out 4e-15
Cw4 in1 vss 7e-16
Cw5 out__label14xn840 out__label14xn1538 3e-16
.ends amux8
"""


@pytest.fixture
def write(tmp_path):
    def make(text):
        path = tmp_path / "amux8.spice"
        path.write_text(text)
        return path
    return make


def test_pieces_of_both_nets_are_summed(write):
    found = extracted.capacitors(write(NETLIST), "amux8")
    assert extracted.coupling(found, "in3", "out") == pytest.approx(12e-15)
    assert extracted.coupling(found, "out", "in3") == pytest.approx(12e-15)
    assert extracted.total(found, "out") == pytest.approx(16e-15)


def test_net_without_coupling_fails(write):
    found = extracted.capacitors(write(NETLIST), "amux8")
    with pytest.raises(extracted.NetlistError, match="no capacitor joins in1 and out"):
        extracted.coupling(found, "in1", "out")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.NetlistError, match="no netlist"):
        extracted.capacitors(tmp_path / "amux8.spice", "amux8")


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 out__label14xn840 in3 2.5e-15", "Cw1 out__label14xn840 in3", "not 'name node node value'"),
    ("2.5e-15", "2.5x", "not a number"),
    ("2.5e-15", "-2.5e-15", "not positive"),
    ("Cw5 out__label14xn840 out__label14xn1538 3e-16\n", "Cw5 out__label14xn840\n+ out 3e-16\n", "not 'name"),
    ("Cw4 in1 vss 7e-16\n", "Cw4 in1 vss 7e-16\n+ m=2\n", "continuation"),
    (".ends amux8\n", "", "no .ends"),
    (".subckt amux8", ".subckt tgate", "no subcircuit amux8"),
])
def test_garbled_netlist_fails(write, old, new, message):
    assert old in NETLIST
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.capacitors(write(NETLIST.replace(old, new, 1)), "amux8")


def test_subcircuit_without_capacitors_fails(write):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
    with pytest.raises(extracted.NetlistError, match="holds no capacitor"):
        extracted.capacitors(write(text), "amux8")
