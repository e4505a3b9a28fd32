import sys
from pathlib import Path

import numpy as np

from switch_sizer import compare, fit, flicker, noise, sizes, spice, switch

LIMITS = Path("signoff/amux8.limits.toml")
TABLES = Path("tests/cases/fit")
SIZES = Path("design/amux8/sizes.toml")
RUNS = Path("build/probes/flicker_parts")
WORKERS = 3


def deck(gate, corner, rows):
    """the flicker part of make compare with the operating point of the loaded gate printed first"""
    elements, control, names = compare.flicker_part(gate, corner, rows)
    probe = ["op", *compare._echo("drop", "v(fin) - v(fout)")]
    for device in gate.devices():
        instance = f"@m.xfsw.x{device.kind[0]}0.m{sizes.DEVICES[device.kind]}"
        probe += compare._echo(f"id_{device.kind}", f"abs({instance}[id])")
        probe += compare._echo(f"gm_{device.kind}", f"{instance}[gm]")
    names += ["drop", *(f"{figure}_{device.kind}" for figure in ("id", "gm") for device in gate.devices())]
    lines = [
        f"* flicker parts at {corner['name']}",
        f'.lib "{spice.kit_library()}" {corner["process"]}',
        f".temp {corner['temp']:g}",
        *compare.subcircuit(gate),
        f"vdd vdd 0 {corner['vdd']:g}",
        "vzero zero 0 0",
        *elements,
        ".control", *probe, "destroy all", *control, ".endc", ".end", "",
    ]
    return "\n".join(lines), names


def main():
    all_corners = fit.corners(LIMITS)
    tables = fit.load_tables(TABLES, all_corners)
    gate = switch.gate_from_sizes(sizes.load(SIZES))
    decks = {name: deck(gate, corner, tables[name]) for name, corner in all_corners.items()}
    results = spice.run(decks, RUNS, WORKERS)
    freqs = compare.flicker_grid()
    at_10, at_100 = (int(np.argmin(np.abs(freqs - freq))) for freq in (10.0, 100.0))
    print("corner  device  drop_V  id/4kTI/V  I_tool/I_spice  triode/sat_flicker  zout_tool/spice  ef")
    for name, corner in all_corners.items():
        values = results[name]
        bias = flicker.switch_bias(tables[name], gate, corner["vdd"], corner["temp"])
        four_kt = 4 * noise.BOLTZMANN * noise.kelvin(corner["temp"])
        zout = values["flicker_zout"]
        for device, channel in zip(gate.devices(), bias.channels):
            kind = device.kind
            current = device.fingers * values[f"id_{kind}"]
            g_m = device.fingers * values[f"gm_{kind}"]
            thermal = values[f"flicker_switch_{kind}_id_{at_10}"] / zout ** 2
            triode = values[f"flicker_switch_{kind}_1overf_{at_10}"] / zout ** 2 / g_m ** 2 * device.w_um
            sat_power = [values[f"flicker_sat_{kind}_1overf_{index}"] for index in (at_10, at_100)]
            saturated = sat_power[0] / values[f"flicker_gm_{kind}"] ** 2 * device.finger_um
            exponent = np.log10(sat_power[0] / sat_power[1])
            # the model's current is taken at its own drop of 0.1 V, so both are compared as I / V
            conductance = channel.g_channel / (current / values["drop"])
            print(f"{name:7s} {kind:7s} {values['drop']:.4f}  {thermal / (four_kt * current / values['drop']):9.3f}  "
                  f"{conductance:14.3f}  {triode / saturated:18.3f}  {1 / bias.g_total / zout:15.3f}  {exponent:.3f}")


if __name__ == "__main__":
    sys.exit(main())
