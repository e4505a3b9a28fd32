"""Cases of the design review of amux8 on slow and mid-level address inputs, run on the schematic at ff -40 C."""
from pathlib import Path

import pytest

from switch_sizer import bbm, fit, spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / bbm.NETLIST
CORNER = "ff_m40"
SLOW_EDGE_S = 150e-9
BAND_STEP_V = 0.005


@pytest.fixture
def corner():
    assert NETLIST.is_file(), f"no schematic netlist at {NETLIST}: run make schematic"
    return fit.corners(ROOT / "signoff" / "amux8.limits.toml")[CORNER]


def band_deck(corner):
    """a2 swept from 0 to VDD and back with a0, a1 low and en high: channels 0 and 4 must never conduct together.
    A point solved afresh inside a trigger's hysteresis can land between its branches, so the sweep runs in
    ngspice's Spectre mode, which continues each point from the last."""
    vdd = corner["vdd"]
    inputs = "\n".join(f"vi{k} input in{k} 0" for k in range(8))
    return f"""* amux8 address a2 at mid levels
.lib "{spice.kit_library()}" {corner["process"]}
.include "{NETLIST}"
.temp {corner["temp"]:g}
vsupply vdd 0 {vdd:g}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 {vdd:g}
vinput input 0 0
{inputs}
vout out 0 0.1
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8
.control
dc va2 0 {vdd:g} {BAND_STEP_V:g}
let both = (abs(i(vi0)) gt 1e-6) & (abs(i(vi4)) gt 1e-6)
let rising = mean(both) * length(both)
let rising_points = length(both)
set up = $curplot
dc va2 {vdd:g} 0 {-BAND_STEP_V:g}
let both = (abs(i(vi0)) gt 1e-6) & (abs(i(vi4)) gt 1e-6)
let overlap = {{$up}}.rising + mean(both) * length(both)
let points = {{$up}}.rising_points + length(both)
print overlap points
.endc
.end
"""


def test_no_address_level_turns_two_channels_on(corner, tmp_path):
    values = spice.run_one("band", band_deck(corner), ["overlap", "points"], tmp_path, spiceinit=spice.SWEEP_SPICEINIT)
    assert values["points"] > 1000
    assert values["overlap"] == 0, f"{values['overlap'] * BAND_STEP_V * 1e3:.0f} mV of a2 turns both channels on"


def test_slow_address_ramp_keeps_the_break(corner, tmp_path):
    breaks = bbm.measure(NETLIST, [corner], tmp_path, chosen_steps=[(4, 0)], edge_s=SLOW_EDGE_S)
    least = bbm.least(breaks)
    assert bbm.passes(least.bbm_ns), f"least break {least.bbm_ns:.2f} ns with a {SLOW_EDGE_S * 1e9:g} ns ramp"
