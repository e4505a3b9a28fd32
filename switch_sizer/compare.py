"""The tool's figures of one static gate against ngspice at every corner."""

import csv
import functools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, flicker, kitnoise, noise, sizes, spice, switch
from .sizes import DEVICES

LOW_VDD_V = 2.7
HOLD_V = 0.001
NOISE_FREQ_HZ = 100e3
CAP_FREQ_HZ = 1e6
# an abrupt edge and the edge of the estimate
EDGES = (("abrupt", 0.1e-9), ("design", switch.INJECTION_EDGE_S))
CASES = ("abrupt", "design", "driver")
INJECTION_STOP_S = 20e-9
# the ramp estimate must not fall below the driven gate's charge by more than this, percent
DRIVER_SHORTFALL_PCT = 5.0
TRAN_STEP_S = 20e-12
MISMATCH_SAMPLES = 40
COARSE_STEP_V = 0.025
FINE_SPAN_V = 0.1
MISMATCH_SEED = 1
MISMATCH_POINTS = (("ss_m40", LOW_VDD_V),)
BOLTZMANN = 1.380649e-23

# largest relative difference that still agrees, percent
TOLERANCE_PCT = {
    "ron": 10.0,
    "noise_zout": 10.0,
    "noise_spice": 10.0,
    "noise_kit": 10.0,
    "leakage": 15.0,
    "off_cap": 25.0,
    "injection": 15.0,
    "injection_driver": DRIVER_SHORTFALL_PCT,
    "peak_sigma": 35.0,
    "flicker_switch_10hz": 35.0,
    "flicker_switch_100hz": 35.0,
    "flicker_switch_corner": 35.0,
    "flicker_switch_thermal": 10.0,
    "flicker_sat_10hz": 35.0,
    "flicker_sat_100hz": 35.0,
    "flicker_sat_corner": 35.0,
    "flicker_sat_thermal": 10.0,
}
REFERENCES = {
    "ron": "ngspice DC, output held 1 mV from the input",
    "noise_zout": "4kT Re(Z_out) from ngspice AC at 100 kHz",
    "noise_spice": "ngspice .noise at 100 kHz",
    "noise_kit": "ngspice .noise at 100 kHz; a negative kit density where .noise prints NaN agrees",
    "leakage": "ngspice operating point at 125 C, larger input current of both polarities",
    "off_cap": "ngspice AC at 1 MHz, each device off at zero junction bias",
    "injection": "ngspice transient into 10 pF, both gates ramped in 0.1 ns and in 2 ns",
    "injection_driver": "ngspice transient into 10 pF, gates driven by the inv33 pair; a shortfall of the estimate only",
    "peak_sigma": "standard deviation of the peaks of 40 mismatch draws",
    "flicker_switch_10hz": "ngspice .noise at 10 Hz of the gate carrying DC current, .1overf terms summed",
    "flicker_switch_100hz": "ngspice .noise at 100 Hz of the gate carrying DC current, .1overf terms summed",
    "flicker_switch_corner": "frequency where a device's .1overf term meets its .id term, gate carrying DC current",
    "flicker_switch_thermal": "ngspice .id term of each device of the gate carrying DC current, over Re(Z_out)^2",
    "flicker_sat_10hz": "ngspice .noise at 10 Hz of one finger in saturation, .1overf over g_m^2",
    "flicker_sat_100hz": "ngspice .noise at 100 Hz of one finger in saturation, .1overf over g_m^2",
    "flicker_sat_corner": "frequency where the .1overf term of one finger in saturation meets its .id term",
    "flicker_sat_thermal": "ngspice .id term of one finger in saturation",
}
GATING = ("ron", "noise_zout", "leakage", "off_cap", "injection", "injection_driver", "peak_sigma", "flicker_sat_10hz",
          "flicker_sat_100hz", "flicker_sat_corner", "flicker_sat_thermal")
# kinds whose misses are listed, so that make compare fails on a new miss and on a listed point that agrees
FLICKER_LISTED = ("flicker_switch_10hz", "flicker_switch_100hz", "flicker_switch_corner", "flicker_switch_thermal")
FLICKER_MISSES = "tests/cases/compare/flicker_misses.csv"
FLICKER_COLUMNS = ("kind", "corner", "input", "tool", "ngspice")
MISSES = "tests/cases/compare/noise_misses.csv"
KIT_MISSES = "tests/cases/compare/kit_noise_misses.csv"
ATTEMPTS = "tests/cases/compare/noise_attempts.csv"
# the attempts at a valid .noise figure, by the column stem of the attempts table
ATTEMPT_NAMES = {
    "bias_10mv": "10 mV across the switch",
    "bias_100mv": "100 mV across the switch",
    "tnoimod0": "a copy of the cards with tnoimod = 0",
    "shares": "each device alone through its share",
}
# the kind of each list of misses, and how its pending rows and messages name it
LISTED = {
    "noise_spice": ("spice_noise", ".noise"),
    "noise_kit": ("kit_noise", "kit .noise"),
}
MISS_COLUMNS = ("device", "corner", "input", "tool_v2_per_hz", "ngspice_v2_per_hz")


class CompareError(ValueError):
    pass


def fingers(device, nodes, prefix):
    model = DEVICES[device.kind]
    area = fit.DIFF_EXT_UM * device.finger_um
    perimeter = 2 * (device.finger_um + fit.DIFF_EXT_UM)
    shape = f"w={device.finger_um:g} l={device.l_um:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    return [f"x{prefix}{index} {nodes} {model} {shape}" for index in range(device.fingers)]


def subcircuit(gate):
    """the gate as repeated single-finger devices, drawn like the fit's devices"""
    return ([".subckt gate in out gn gp vdd"]
            + fingers(gate.nfet, "in gn out 0", "n")
            + fingers(gate.pfet, "in gp out vdd", "p")
            + [".ends gate"])


def levels(gate, rows, vdd, temp_c):
    _, at_peak = switch.peak(rows, gate, vdd, temp_c)
    return [0.0, vdd / 4, vdd / 2, 3 * vdd / 4, vdd, at_peak]


LEVEL_NAMES = ("0", "vdd_4", "vdd_2", "3vdd_4", "vdd", "peak")


def _echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def sweeps(source, supply, around):
    """a coarse sweep over the whole range and a fine one about the model's peak"""
    low = max(0.0, around - FINE_SPAN_V)
    high = min(supply, around + FINE_SPAN_V)
    return [f"dc {source} 0 {supply:g} {COARSE_STEP_V:g}", f"dc {source} {low:.6g} {high:.6g} {switch.STEP_V:g}"]


def ron_part(gate, corner, rows):
    elements = [
        "vrin rin 0 0",
        "erout rout rheld rin 0 1",
        f"vrdelta rheld 0 {HOLD_V:g}",
        "xron rin rout vdd zero vdd gate",
    ]
    control, names = [], []
    for tag, supply in (("hi", corner["vdd"]), ("lo", LOW_VDD_V)):
        marks = levels(gate, rows, supply, corner["temp"])
        coarse, fine = sweeps("vrin", supply, marks[-1])
        control += [
            f"alter vdd dc = {supply:g}",
            coarse,
            f"let r = {HOLD_V:g} / abs(i(vrdelta))",
        ]
        for position, level in enumerate(marks[:5]):
            control += _echo(f"ron_{tag}_{position}", f"r[{round(level / COARSE_STEP_V)}]")
            names.append(f"ron_{tag}_{position}")
        control += [
            *_echo(f"ron_{tag}_coarse", "vecmax(r)"),
            fine,
            *_echo(f"ron_{tag}_fine", f"vecmax({HOLD_V:g} / abs(i(vrdelta)))"),
            "destroy all",
        ]
        names += [f"ron_{tag}_coarse", f"ron_{tag}_fine"]
    control.append(f"alter vdd dc = {corner['vdd']:g}")
    return elements, control, names


def noise_part(gate, corner, rows):
    elements = [
        "vzin zin 0 0",
        "xzout zin zout vdd zero vdd gate",
        "izout 0 zout dc 0 ac 1",
        "vnin nin 0 dc 0 ac 1",
        "xopen nin open vdd zero vdd gate",
    ]
    control, names = [], []
    for position, level in enumerate(levels(gate, rows, corner["vdd"], corner["temp"])):
        control += [
            f"alter vzin dc = {level:.6g}",
            f"alter vnin dc = {level:.6g}",
            f"ac lin 1 {NOISE_FREQ_HZ:g} {NOISE_FREQ_HZ:g}",
            *_echo(f"zre_{position}", "real(v(zout))"),
            "destroy all",
            f"noise v(open) vnin lin 1 {NOISE_FREQ_HZ:g} {NOISE_FREQ_HZ:g}",
            *_echo(f"noise_{position}", "onoise_spectrum"),
            "destroy all",
        ]
        names += [f"zre_{position}", f"noise_{position}"]
    return elements, control, names


def cap_part(gate, corner, rows):
    omega = 2 * math.pi * CAP_FREQ_HZ
    elements = [".subckt half_n in out"] + fingers(gate.nfet, "in 0 out 0", "n") + [".ends half_n"]
    elements += [".subckt half_p in out vdd"] + fingers(gate.pfet, "in vdd out vdd", "p") + [".ends half_p"]
    elements += [
        "vcn cn 0 dc 0 ac 1",
        "xcn zero cn half_n",
        f"vcp cp 0 dc {corner['vdd']:g} ac 1",
        "xcp vdd cp vdd half_p",
    ]
    control = [
        f"ac lin 1 {CAP_FREQ_HZ:g} {CAP_FREQ_HZ:g}",
        *_echo("cap_n", f"abs(imag(i(vcn))) / {omega:g}"),
        *_echo("cap_p", f"abs(imag(i(vcp))) / {omega:g}"),
        "destroy all",
    ]
    return elements, control, ["cap_n", "cap_p"]


def inverter(driver):
    return ([".subckt inv a y vdd"] + fingers(driver.nfet, "y a 0 0", "n") + fingers(driver.pfet, "y a vdd vdd", "p")
            + [".ends inv"])


def injection_levels(gate, rows, vdd, temp_c):
    """the five marks and the model's worst levels at both edges"""
    marks = [fraction * vdd for fraction in (0.0, 0.25, 0.5, 0.75, 1.0)]
    for _, edge in EDGES:
        level = switch.worst_injection(rows, gate, vdd, temp_c, edge)[1]
        if all(abs(level - mark) > 1e-9 for mark in marks):
            marks.append(level)
    return marks


def injection_part(gate, corner, rows, driver):
    vdd = corner["vdd"]
    load = switch.INJECTION_LOAD_F
    elements = [*inverter(driver), "vjin jin 0 0"]
    for tag, edge in EDGES:
        elements += [
            f"vjgn{tag} jgn{tag} 0 pulse({vdd:g} 0 1n {edge:g} {edge:g} 1 2)",
            f"vjgp{tag} jgp{tag} 0 pulse(0 {vdd:g} 1n {edge:g} {edge:g} 1 2)",
            f"xjump{tag} jin jout{tag} jgn{tag} jgp{tag} vdd gate",
            f"cjout{tag} jout{tag} 0 {load:g}",
        ]
    # en falls: the select drops, the first inverter lifts the pfet gate and the second drops the nfet gate
    elements += [
        f"vjsel jsel 0 pulse({vdd:g} 0 1n {EDGES[0][1]:g} {EDGES[0][1]:g} 1 2)",
        "xjinvp jsel jgpdriver vdd inv",
        "xjinvn jgpdriver jgndriver vdd inv",
        "xjumpdriver jin joutdriver jgndriver jgpdriver vdd gate",
        f"cjoutdriver joutdriver 0 {load:g}",
    ]
    control, names = [], []
    for position, level in enumerate(injection_levels(gate, rows, vdd, corner["temp"])):
        control += [f"alter vjin dc = {level:.6g}", f"tran {TRAN_STEP_S:g} {INJECTION_STOP_S:g}"]
        for tag in CASES:
            node = f"v(jout{tag})"
            control += _echo(f"injection_{tag}_{position}", f"{load:g} * ({node}[length({node}) - 1] - {node}[0])")
            names.append(f"injection_{tag}_{position}")
        control.append("destroy all")
    return elements, control, names


FLICKER_FREQS_HZ = flicker.FREQS_HZ
FLICKER_SPAN_HZ = (1.0, 1e9)
FLICKER_PER_DECADE = 5
FLICKER_SWEEP = f"dec {FLICKER_PER_DECADE} {FLICKER_SPAN_HZ[0]:g} {FLICKER_SPAN_HZ[1]:g}"
FLICKER_TERMS = ("1overf", "id")
FLICKER_KINDS = ("flicker_switch_10hz", "flicker_switch_100hz", "flicker_switch_corner", "flicker_switch_thermal",
                 "flicker_sat_10hz", "flicker_sat_100hz", "flicker_sat_corner", "flicker_sat_thermal")


def flicker_part(gate, corner, rows):
    """the gate loaded to carry DC current, and one finger of each device in saturation"""
    vdd = corner["vdd"]
    bias = flicker.switch_bias(rows, gate, vdd, corner["temp"])
    elements = [
        f"vfin fin 0 {bias.level_v:g}",
        "xfsw fin fout vdd zero vdd gate",
        f"rfload fout 0 {bias.load_ohm:.6g}",
        "ifout 0 fout dc 0 ac 1",
    ]
    for device in gate.devices():
        tag = device.kind[0]
        sign = 1 if device.kind == "nfet" else -1
        elements += [
            f"vfg{tag} fg{tag} 0 dc {sign * flicker.SATURATION_VGS_V:g} ac 1",
            f"vfd{tag} fd{tag} 0 {sign * flicker.SATURATION_VDS_V:g}",
            *fingers(flicker.finger(device), f"fd{tag} fg{tag} 0 0", f"fs{tag}"),
            f"hfs{tag} fs{tag} 0 vfd{tag} 1",
        ]
    control = [
        "destroy all",
        f"ac lin 1 {FLICKER_FREQS_HZ[0]:g} {FLICKER_FREQS_HZ[0]:g}",
        *_echo("flicker_zout", "real(v(fout))"),
        "destroy all",
        "op",
    ]
    for device in gate.devices():
        control += _echo(f"flicker_gm_{device.kind}", f"@m.xfs{device.kind[0]}0.m{DEVICES[device.kind]}[gm]")
    # the noise input needs an ac value, which would have added to Z_out above
    control += ["destroy all", "alter @vfin[acmag] = 1", f"noise v(fout) vfin {FLICKER_SWEEP} 1", "setplot noise1"]
    spectra = ["flicker_freq"]
    for device in gate.devices():
        for term in FLICKER_TERMS:
            vector = f"flicker_switch_{device.kind}_{term}"
            control.append(f"let {vector} = 0 * frequency")
            control += [f"let {vector} = {vector} + onoise.m.xfsw.x{device.kind[0]}{index}.m{DEVICES[device.kind]}"
                        f".{term}^2" for index in range(device.fingers)]
            spectra.append(vector)
    control += ["let flicker_freq = frequency", *_echo_spectra(spectra), "destroy all",
                f"noise v(fsn, fsp) vfgn {FLICKER_SWEEP} 1", "setplot noise1"]
    spectra = []
    for device in gate.devices():
        for term in FLICKER_TERMS:
            vector = f"flicker_sat_{device.kind}_{term}"
            control.append(f"let {vector} = onoise.m.xfs{device.kind[0]}0.m{DEVICES[device.kind]}.{term}^2")
            spectra.append(vector)
    control += [*_echo_spectra(spectra), "destroy all"]
    names = ["flicker_zout", *(f"flicker_gm_{device.kind}" for device in gate.devices())]
    names += [f"{vector}_{index}" for vector in ["flicker_freq", *_flicker_vectors(gate)]
              for index in range(len(flicker_grid()))]
    return elements, control, names


def _flicker_vectors(gate):
    return [f"flicker_{case}_{device.kind}_{term}" for case in ("switch", "sat") for device in gate.devices()
            for term in FLICKER_TERMS]


def _echo_spectra(vectors):
    lines = ["let index = 0", "while index < length(frequency)"]
    for vector in vectors:
        lines += [f"let value = {vector}[index]", f'echo "{vector}_$&index = $&value"']
    return lines + ["let index = index + 1", "end"]


def flicker_grid():
    low, high = (math.log10(value) for value in FLICKER_SPAN_HZ)
    count = round((high - low) * FLICKER_PER_DECADE) + 1
    return 10 ** (low + np.arange(count) / FLICKER_PER_DECADE)


def leakage_part(gate, corner, rows):
    vdd = corner["vdd"]
    elements = [
        f"vlfin lfin 0 {vdd:g}",
        "vlfout lfout 0 0",
        "xlf lfin lfout zero vdd vdd gate",
        "vlrin lrin 0 0",
        f"vlrout lrout 0 {vdd:g}",
        "xlr lrin lrout zero vdd vdd gate",
    ]
    control = ["op", *_echo("leak_forward", "abs(i(vlfin))"), *_echo("leak_reverse", "abs(i(vlrin))"), "destroy all"]
    return elements, control, ["leak_forward", "leak_reverse"]


def corner_deck(gate, corner, rows, driver):
    parts = [ron_part, noise_part, cap_part, functools.partial(injection_part, driver=driver), flicker_part]
    if corner["temp"] == fit.LEAK_TEMP_C:
        parts.append(leakage_part)
    lines = [
        f"* static gate against the tool at {corner['name']}",
        f'.lib "{spice.kit_library()}" {corner["process"]}',
        f".temp {corner['temp']:g}",
        *subcircuit(gate),
        f"vdd vdd 0 {corner['vdd']:g}",
        "vzero zero 0 0",
    ]
    control, names = [], []
    for part in parts:
        more_elements, more_control, more_names = part(gate, corner, rows)
        lines += more_elements
        control += more_control
        names += more_names
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""]), names


def mismatch_deck(gate, corner, vdd, rows, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """one draw of the kit's mismatch for each of many copies of the gate, all swept at once"""
    lines = [
        f"* mismatch spread of the peak at {corner['name']}, {vdd:g} V",
        f'.lib "{spice.kit_library()}" {corner["process"]}_mm',
        f".option seed={seed}",
        f".temp {corner['temp']:g}",
        *subcircuit(gate),
        f"vdd vdd 0 {vdd:g}",
        "vzero zero 0 0",
        "vin in 0 0",
    ]
    for sample in range(samples):
        lines += [
            f"e{sample} out{sample} held{sample} in 0 1",
            f"vdelta{sample} held{sample} 0 {HOLD_V:g}",
            f"x{sample} in out{sample} vdd zero vdd gate",
        ]
    coarse, fine = sweeps("vin", vdd, switch.peak(rows, gate, vdd, corner["temp"])[1])
    names = []
    lines.append(".control")
    for tag, sweep in (("coarse", coarse), ("fine", fine)):
        lines.append(sweep)
        for sample in range(samples):
            lines += _echo(f"{tag}_{sample}", f"vecmax({HOLD_V:g} / abs(i(vdelta{sample})))")
            names.append(f"{tag}_{sample}")
    return "\n".join(lines + [".endc", ".end", ""]), names


def decks(gate, driver, all_corners, tables, mismatch=MISMATCH_POINTS):
    found = {}
    for name, corner in all_corners.items():
        found[name] = corner_deck(gate, corner, tables[name], driver)
    for name, vdd in mismatch:
        corner = all_corners[name]
        found[f"mismatch_{name}"] = mismatch_deck(gate, corner, vdd or corner["vdd"], tables[name])
    return found


def simulate(gate, driver, all_corners, tables, root, workers=None, mismatch=MISMATCH_POINTS):
    built = decks(gate, driver, all_corners, tables, mismatch)
    nan_allowed = [name for _, names in built.values() for name in names if name.startswith("noise_")]
    return spice.run(built, root, workers, may_be_nan=nan_allowed)


def error_pct(tool, reference):
    if not (math.isfinite(tool) and math.isfinite(reference)) or reference == 0:
        return math.nan
    return 100 * (tool / reference - 1)


def _point(kind, corner, vdd, level, level_v, tool, reference, source):
    error = error_pct(tool, reference)
    tolerance = TOLERANCE_PCT[kind]
    # the driven gate is a bound: only a shortfall of the estimate counts
    if kind == "injection_driver":
        agrees = math.isfinite(error) and error >= -tolerance
    else:
        agrees = math.isfinite(error) and abs(error) <= tolerance
    return {
        "kind": kind, "corner": corner, "vdd": vdd, "input": level, "input_v": level_v,
        "tool": tool, "reference": reference, "source": source, "error_pct": error,
        "tolerance_pct": tolerance, "agrees": agrees,
    }


def kit_point(corner, vdd, level, level_v, kit, reference):
    """the kit's density against .noise; where the holistic model goes negative ngspice prints NaN, which agrees"""
    point = _point("noise_kit", corner, vdd, level, level_v, kit, reference, "ngspice .noise")
    point["negative_nan"] = kit < 0 and math.isnan(reference)
    if point["negative_nan"]:
        point["agrees"] = True
    return point


def largest_magnitude(values):
    return max(range(len(values)), key=lambda index: abs(values[index]))


def dominant(rows, gate, vdd, temp_c, level):
    conductances = {device.kind: float(switch.conductance(rows, device, vdd, temp_c, level))
                    for device in gate.devices()}
    return max(conductances, key=conductances.get)


def points(gate, all_corners, tables, results, coefficients, mismatch=MISMATCH_POINTS):
    found = []
    for name, corner in all_corners.items():
        rows, values, temp = tables[name], results[name], corner["temp"]

        # on-resistance against dc
        for tag, vdd in (("hi", corner["vdd"]), ("lo", LOW_VDD_V)):
            marks = levels(gate, rows, vdd, temp)
            for position, level in enumerate(marks[:5]):
                tool = float(switch.on_resistance(rows, gate, vdd, temp, level))
                found.append(_point("ron", name, vdd, LEVEL_NAMES[position], level, tool,
                                    values[f"ron_{tag}_{position}"], "ngspice dc"))
            tool, at = switch.peak(rows, gate, vdd, temp)
            simulated = max(values[f"ron_{tag}_coarse"], values[f"ron_{tag}_fine"])
            found.append(_point("ron", name, vdd, "peak", at, tool, simulated, "ngspice dc"))

        # noise power density against both references
        vdd = corner["vdd"]
        kelvin = temp + noise.ZERO_C_K
        for position, level in enumerate(levels(gate, rows, vdd, temp)):
            r_on = float(switch.on_resistance(rows, gate, vdd, temp, level))
            tool = noise.switch_voltage(r_on, temp)
            zout = 4 * BOLTZMANN * kelvin * values[f"zre_{position}"]
            found.append(_point("noise_zout", name, vdd, LEVEL_NAMES[position], level, tool, zout,
                                "4kT Re(Zout) of ngspice ac"))
            spice_noise = values[f"noise_{position}"] ** 2
            found.append(_point("noise_spice", name, vdd, LEVEL_NAMES[position], level, tool, spice_noise,
                                "ngspice .noise"))
            found[-1]["device"] = dominant(rows, gate, vdd, temp, level)
            kit = float(kitnoise.gate_density(rows, gate, vdd, temp, level, corner["process"]))
            found.append(kit_point(name, vdd, LEVEL_NAMES[position], level, kit, spice_noise))
            found[-1]["device"] = found[-2]["device"]

        # charge, capacitance and leakage
        found.append(_point("off_cap", name, vdd, "off", math.nan, switch.off_capacitance(rows, gate),
                            values["cap_n"] + values["cap_p"], "ngspice ac, each device at zero junction bias"))
        inputs = injection_levels(gate, rows, vdd, temp)
        for tag, edge in EDGES:
            simulated = [values[f"injection_{tag}_{position}"] for position in range(len(inputs))]
            predicted, _ = switch.worst_injection(rows, gate, vdd, temp, edge)
            if edge == switch.INJECTION_EDGE_S:
                estimate = predicted
            worst = largest_magnitude(simulated)
            found.append(_point("injection", name, vdd, f"{edge * 1e9:g} ns", inputs[worst], predicted,
                                simulated[worst], f"ngspice tran, 10 pF, gates ramped in {edge * 1e9:g} ns"))
        driven = [values[f"injection_driver_{position}"] for position in range(len(inputs))]
        worst = largest_magnitude(driven)
        found.append(_point("injection_driver", name, vdd, "driver", inputs[worst], abs(estimate),
                            abs(driven[worst]), "ngspice tran, 10 pF, gates driven by the inv33 pair"))
        if temp == fit.LEAK_TEMP_C:
            found.append(_point("leakage", name, vdd, "off", vdd, switch.leakage(rows, gate),
                                max(values["leak_forward"], values["leak_reverse"]), "ngspice op, both polarities"))

    for name, vdd in mismatch:
        corner = all_corners[name]
        vdd = vdd or corner["vdd"]
        values = results[f"mismatch_{name}"]
        peaks = np.array([max(values[f"coarse_{sample}"], values[f"fine_{sample}"])
                          for sample in range(MISMATCH_SAMPLES)])
        tool = switch.peak_sigma(tables[name], gate, vdd, corner["temp"], coefficients)
        found.append(_point("peak_sigma", name, vdd, "peak", math.nan, tool, float(np.std(peaks, ddof=1)),
                            f"sample sigma of {len(peaks)} mismatch draws"))
    found += flicker_points(gate, all_corners, tables, results)
    return found


def _value(values, corner, name):
    if name not in values:
        raise CompareError(f"{corner}: the flicker runs printed no {name}")
    return values[name]


def _spectrum(values, corner, vector, count):
    return np.array([_value(values, corner, f"{vector}_{index}") for index in range(count)])


def _flicker_freqs(values, corner):
    expected = flicker_grid()
    found = _spectrum(values, corner, "flicker_freq", len(expected))
    if not np.allclose(found, expected, rtol=1e-4, atol=0):
        raise CompareError(f"{corner}: the .noise frequencies of the flicker runs are not the grid {FLICKER_SWEEP}")
    return expected


def _positive(corner, name, value):
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"{corner}: {name} is {value}, not a positive number")
    return value


def _crossing(corner, label, freqs, flicker_power, thermal_power):
    try:
        return flicker.crossing(freqs, flicker_power, thermal_power)
    except flicker.FlickerError as error:
        raise CompareError(f"{corner}: no flicker corner of the {label}: {error}") from None


def flicker_points(gate, all_corners, tables, results):
    found = []
    for name, corner in all_corners.items():
        rows, values, temp, vdd = tables[name], results[name], corner["temp"], corner["vdd"]
        freqs = _flicker_freqs(values, name)
        count = len(freqs)
        at = {freq: int(np.argmin(np.abs(freqs - freq))) for freq in FLICKER_FREQS_HZ}
        spectra = {vector: _spectrum(values, name, vector, count) for vector in _flicker_vectors(gate)}
        for vector, spectrum in spectra.items():
            for index, value in enumerate(spectrum):
                _positive(name, f"{vector}_{index}", value)

        # the loaded gate
        bias = flicker.switch_bias(rows, gate, vdd, temp)
        g_total = 1 / _positive(name, "flicker_zout", _value(values, name, "flicker_zout"))
        for freq, kind in zip(FLICKER_FREQS_HZ, ("flicker_switch_10hz", "flicker_switch_100hz")):
            reference = sum(spectra[f"flicker_switch_{device.kind}_1overf"][at[freq]] for device in gate.devices())
            found.append(_point(kind, name, vdd, "vdd_2", bias.level_v, flicker.switch_density(bias, freq),
                                reference, "ngspice .noise, .1overf of every finger"))
        for channel in bias.channels:
            flicker_power = spectra[f"flicker_switch_{channel.kind}_1overf"]
            thermal_power = spectra[f"flicker_switch_{channel.kind}_id"]
            found.append(_point("flicker_switch_corner", name, vdd, channel.kind, bias.level_v,
                                flicker.switch_corner(channel, temp),
                                _crossing(name, f"loaded {channel.kind}", freqs, flicker_power, thermal_power),
                                "ngspice .noise, .1overf against .id"))
            found.append(_point("flicker_switch_thermal", name, vdd, channel.kind, bias.level_v,
                                flicker.switch_thermal(channel, temp),
                                thermal_power[at[FLICKER_FREQS_HZ[0]]] * g_total ** 2,
                                "ngspice .noise, .id over Re(Z_out)^2"))

        # one finger in saturation
        for device in gate.devices():
            g_m = _positive(name, f"flicker_gm_{device.kind}", _value(values, name, f"flicker_gm_{device.kind}"))
            flicker_power = spectra[f"flicker_sat_{device.kind}_1overf"]
            thermal_power = spectra[f"flicker_sat_{device.kind}_id"]
            for freq, kind in zip(FLICKER_FREQS_HZ, ("flicker_sat_10hz", "flicker_sat_100hz")):
                found.append(_point(kind, name, vdd, device.kind, math.nan,
                                    flicker.saturation_density(rows, device, freq),
                                    flicker_power[at[freq]] / g_m ** 2, "ngspice .noise, .1overf over g_m^2"))
            found.append(_point("flicker_sat_corner", name, vdd, device.kind, math.nan,
                                flicker.saturation_corner(rows, device, temp),
                                _crossing(name, f"{device.kind} in saturation", freqs, flicker_power, thermal_power),
                                "ngspice .noise, .1overf against .id"))
            found.append(_point("flicker_sat_thermal", name, vdd, device.kind, math.nan,
                                flicker.saturation_thermal(rows, device, temp), thermal_power[at[FLICKER_FREQS_HZ[0]]],
                                "ngspice .noise, .id"))
    return found


def _signed(found, kind, corner):
    picked = [point for point in found if point["kind"] == kind and point["corner"] == corner]
    if not picked:
        return "not run"
    worst = max(picked, key=lambda point: abs(point["error_pct"]))
    return f"{worst['error_pct']:+.1f}" + ("" if all(point["agrees"] for point in picked) else " (miss)")


def flicker_report(found, all_corners):
    lines = [
        "",
        "Flicker noise is compared on two circuits at every corner. The gate, on, has its input at VDD/2 and a load "
        f"to ground that leaves {flicker.SWITCH_DROP_V:g} V across it in the model, and its output density is the sum "
        "of the .1overf terms of all fingers. One finger of each device is held at "
        f"abs(Vgs) = {flicker.SATURATION_VGS_V:g} V and abs(Vds) = {flicker.SATURATION_VDS_V:g} V, and its "
        ".1overf term is referred to the gate by the g_m of the operating point. A corner is the frequency where a "
        "device's .1overf term meets its .id term. Each figure is the signed difference of the tool from ngspice in "
        "percent, the largest in magnitude of the corner's points.",
        "",
        "| corner | gate 10 Hz | gate 100 Hz | gate corner | gate thermal | finger 10 Hz | finger 100 Hz | "
        "finger corner | finger thermal |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name in all_corners:
        lines.append(f"| {name} | " + " | ".join(_signed(found, kind, name) for kind in FLICKER_KINDS) + " |")
    return lines


def _list_rows(path, columns, what):
    """the numbered rows of a list of misses, each with every column"""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no list of {what} misses")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != columns:
        raise CompareError(f"{path}: header is not {','.join(columns)}")
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(columns):
            raise CompareError(f"{path}: row {number} has {len(fields)} fields, not {len(columns)}")
        yield number, fields


def read_misses(path):
    misses = {}
    for number, fields in _list_rows(path, MISS_COLUMNS, ".noise"):
        device, corner, level, tool, spice_value = fields
        if device not in DEVICES or level not in LEVEL_NAMES:
            raise CompareError(f"{path}: row {number} names device {device!r} and input {level!r}")
        try:
            figures = float(tool), float(spice_value)
        except ValueError:
            raise CompareError(f"{path}: row {number} holds a figure that is not a number") from None
        if (corner, level) in misses:
            raise CompareError(f"{path}: {corner} {level} is listed twice")
        misses[(corner, level)] = (device, *figures)
    return misses


def _write_list(path, title, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def write_misses(path, found, command, kind="noise_spice"):
    figure = "4kT R_on" if kind == "noise_spice" else "the kit's density"
    rows = [[point["device"], point["corner"], point["input"], f"{point['tool']:.4g}", f"{point['reference']:.4g}"]
            for point in found if point["kind"] == kind and not point["agrees"]]
    _write_list(path, f"generated by {command}; .noise points of the static gate that miss {figure} by more than "
                f"{TOLERANCE_PCT[kind]:g} %", MISS_COLUMNS, rows)


def read_attempts(path):
    """the best of the recorded attempts at each corner and input: its name, figure and difference in percent"""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no table of attempts at a valid .noise figure")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = ["corner", "level"] + [f"{stem}_{unit}" for stem in ATTEMPT_NAMES for unit in ("v2_per_hz", "pct")]
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        raise CompareError(f"{path}: no column {', '.join(missing)}")
    best = {}
    for number, row in enumerate(reader, start=2):
        try:
            figures = {stem: (float(row[f"{stem}_v2_per_hz"]), float(row[f"{stem}_pct"])) for stem in ATTEMPT_NAMES}
        except (TypeError, ValueError):
            raise CompareError(f"{path}: row {number} holds a figure that is not a number") from None
        finite = [(abs(pct), stem) for stem, (_, pct) in figures.items() if math.isfinite(pct)]
        if not finite:
            raise CompareError(f"{path}: row {number} has no finite attempt")
        stem = min(finite)[1]
        best[(row["corner"], row["level"])] = (ATTEMPT_NAMES[stem], *figures[stem])
    return best


def read_flicker_misses(path):
    misses = {}
    for number, fields in _list_rows(path, FLICKER_COLUMNS, "flicker"):
        kind, corner, level, tool, reference = fields
        if kind not in FLICKER_LISTED:
            raise CompareError(f"{path}: row {number} names kind {kind!r}")
        try:
            figures = float(tool), float(reference)
        except ValueError:
            raise CompareError(f"{path}: row {number} holds a figure that is not a number") from None
        if (kind, corner, level) in misses:
            raise CompareError(f"{path}: {kind} {corner} {level} is listed twice")
        misses[(kind, corner, level)] = figures
    return misses


def write_flicker_misses(path, found, command):
    rows = [[point["kind"], point["corner"], point["input"], f"{point['tool']:.4g}", f"{point['reference']:.4g}"]
            for point in found if point["kind"] in FLICKER_LISTED and not point["agrees"]]
    _write_list(path, f"generated by {command}; flicker points of the loaded gate outside their tolerance",
                FLICKER_COLUMNS, rows)


def flicker_pending_rows(misses):
    units = {"flicker_switch_corner": "Hz", "flicker_switch_thermal": "A2/Hz"}
    rows = []
    for (kind, corner, level), (tool, reference) in misses.items():
        unit = units.get(kind, "V2/Hz")
        tolerance = TOLERANCE_PCT[kind]
        rows.append(f"plan:miss:{kind}_{corner}_{level} ".ljust(50)
                    + f"ngspice .noise gives {reference:.3g} {unit} against {tool:.3g} {unit} from the tool, "
                      f"{100 * (tool / reference - 1):+.1f} % against {tolerance:g} %")
    return rows


def pending_rows(misses, kind="noise_spice", attempts=None):
    """rows of signoff/pending; a .noise miss of 4kT R_on is out of reach after the attempts and gives the best one"""
    prefix, _ = LISTED[kind]
    figure = "4kT R_on" if kind == "noise_spice" else "the kit's holistic density"
    rows = []
    for (corner, level), (device, tool, spice_value) in misses.items():
        seen = "NaN" if math.isnan(spice_value) else f"{spice_value:.3g} V2/Hz"
        text = f"ngspice .noise gives {seen} against {tool:.3g} V2/Hz from {figure}, {device} conducting most"
        if kind == "noise_spice":
            if attempts is None or (corner, level) not in attempts:
                raise CompareError(f"no recorded attempt at {corner} {level}")
            name, value, pct = attempts[(corner, level)]
            text = (f"out of reach: {text}; the best of three attempts gives {value:.3g} V2/Hz with {name}, "
                    f"{pct:+.1f} % from 4kT Re(Z_out) at its bias")
        rows.append(f"plan:miss:{prefix}_{corner}_{level}".ljust(40) + text)
    return rows


def judge(found, misses, kit_misses=None, flicker_misses=None):
    """lines that fail the comparison"""
    failures = []
    for kind in GATING:
        missed = [point for point in found if point["kind"] == kind and not point["agrees"]]
        if missed:
            sources = sorted({point["source"] for point in missed})
            failures.append(f"{len(missed)} {kind} points miss {' and '.join(sources)} by more than "
                            f"{TOLERANCE_PCT[kind]:g} %")
    for kind, listed in (("noise_spice", misses), ("noise_kit", kit_misses or {})):
        compared = {(point["corner"], point["input"]): point for point in found if point["kind"] == kind}
        failures += _list_failures(compared, listed, LISTED[kind][1])
    compared = {(point["kind"], point["corner"], point["input"]): point for point in found
                if point["kind"] in FLICKER_LISTED}
    failures += _list_failures(compared, flicker_misses or {}, "flicker")
    return failures


def _list_failures(compared, listed, label):
    """a miss that is not listed, a listed point that agrees and a listed point that was not compared"""
    found = []
    for keys, text in (([key for key, point in compared.items() if not point["agrees"] and key not in listed],
                        f"{label} misses are not listed"),
                       ([key for key in listed if key in compared and compared[key]["agrees"]],
                        f"listed {label} misses now agree"),
                       ([key for key in listed if key not in compared], f"listed {label} points were not compared")):
        if keys:
            found.append(f"{len(keys)} {text}: " + ", ".join(" ".join(key) for key in keys))
    return found


CSV_COLUMNS = ("kind", "corner", "vdd", "input", "input_v", "tool", "reference", "source", "error_pct",
               "tolerance_pct", "agrees")


def write_csv(path, found):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for point in found:
            writer.writerow([point[column] if isinstance(point[column], str) else f"{point[column]:.6g}"
                             for column in CSV_COLUMNS])


def _largest(found, kind, corner, vdd=None):
    picked = [point for point in found if point["kind"] == kind and point["corner"] == corner
              and (vdd is None or math.isclose(point["vdd"], vdd))]
    if not picked:
        return ""
    finite = [point for point in picked if math.isfinite(point["error_pct"])]
    text = f"{max(abs(point['error_pct']) for point in finite):.1f}" if finite else "-"
    failed = len(picked) - len(finite)
    return text + (f" ({failed} NaN)" if failed else "")


def _size(device):
    return f"{device.w_um:g}/{device.l_um:g} um in {device.fingers} finger{'s' if device.fingers != 1 else ''}"


def report(found, gate, all_corners, misses, command, version, kit_misses=None, flicker_misses=None):
    lines = [
        "# Comparison of the switch model with ngspice",
        "",
        f"Generated by `{command}` with {version}, from the fit tables in `tests/cases/fit` and the gate of "
        f"`design/amux8/sizes.toml` (nfet {_size(gate.nfet)}, pfet {_size(gate.pfet)}). Do not edit.",
        "",
        "The static gate is simulated at schematic level with the kit's models, each finger as its own device. "
        "Each figure is the largest relative difference of the tool from ngspice in percent. On-resistance and noise "
        "are taken at the inputs 0, VDD/4, VDD/2, 3 VDD/4, VDD and the model's peak, and noise power density at "
        "100 kHz with the output open. Injected charge into 10 pF is the largest magnitude over those five inputs "
        "and the model's worst levels, with both gates ramped in 0.1 ns and in 2 ns, and with the gates driven by the "
        "inv33 pair of `sizes.toml` from an abrupt select edge. The driven gate must not inject more than "
        f"{DRIVER_SHORTFALL_PCT:g} % over the 2 ns estimate.",
        "",
        "| corner | R_on 3.0 V | R_on 2.7 V | noise, Re(Z_out) | noise, .noise | kit density, .noise | "
        "off capacitance | injection | injection, inv33 drive | leakage |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, corner in all_corners.items():
        cells = [
            _largest(found, "ron", name, corner["vdd"]), _largest(found, "ron", name, LOW_VDD_V),
            _largest(found, "noise_zout", name), _largest(found, "noise_spice", name),
            _largest(found, "noise_kit", name), _largest(found, "off_cap", name), _largest(found, "injection", name),
            _largest(found, "injection_driver", name), _largest(found, "leakage", name),
        ]
        cells[-1] = cells[-1] or "at 125 C only"
        lines.append(f"| {name} | " + " | ".join(cell or "not run" for cell in cells) + " |")
    lines += ["", "| comparison | reference | tolerance (%) | fails make compare |", "| --- | --- | --- | --- |"]
    for kind, value in TOLERANCE_PCT.items():
        gates = "yes" if kind in GATING else "a miss that is not listed, or a listed point that agrees"
        lines.append(f"| {kind} | {REFERENCES[kind]} | {value:g} | {gates} |")
    lines += [
        "",
        "The mismatch spread of the peak is compared with the sample standard deviation of the peaks of "
        f"{MISMATCH_SAMPLES} copies of the gate, each with its own draw of the kit's mismatch (seed {MISMATCH_SEED}).",
        "",
        "| corner | supply | tool (Ohm) | ngspice (Ohm) | difference (%) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for point in found:
        if point["kind"] == "peak_sigma":
            lines.append(f"| {point['corner']} | {point['vdd']:g} V | {point['tool']:.3g} | "
                         f"{point['reference']:.3g} | {point['error_pct']:+.1f} |")
    lines += noise_table(found, misses, kit_misses or {})
    lines += flicker_report(found, all_corners) + [""]
    failures = judge(found, misses, kit_misses, flicker_misses)
    lines += ["Result: " + ("every gating comparison agrees." if not failures else "; ".join(failures) + "."), ""]
    return "\n".join(lines)


def _density(value):
    return "NaN" if math.isnan(value) else f"{value:.4g}"


def noise_table(found, misses, kit_misses):
    """both of the tool's densities beside .noise and 4kT Re(Z_out) at every point"""
    spice_points = [point for point in found if point["kind"] == "noise_spice"]
    kit_points = {(point["corner"], point["input"]): point for point in found if point["kind"] == "noise_kit"}
    zout = {(point["corner"], point["input"]): point for point in found if point["kind"] == "noise_zout"}
    negative = [point for point in kit_points.values() if point["negative_nan"]]
    kit_missed = [point for point in kit_points.values() if not point["agrees"]]
    lines = [
        "",
        "## Noise of the static gate",
        "",
        "The tool reports the physical density 4kT R_on and sizes by it. Beside it the tool predicts the density "
        "that the kit's .noise prints for the same gate, from the fit tables and the noise parameters of the kit's "
        "cards (BSIM4 holistic model, tnoimod = 1). Where that density is negative, .noise prints NaN, and the point "
        "is counted apart.",
        "",
        f"Of {len(spice_points)} .noise points, {sum(not point['agrees'] for point in spice_points)} miss 4kT R_on by "
        f"more than {TOLERANCE_PCT['noise_spice']:g} % ({len(misses)} listed in `{MISSES}`). The kit's density "
        f"agrees with {len(kit_points) - len(kit_missed) - len(negative)} of them within "
        f"{TOLERANCE_PCT['noise_kit']:g} %, is negative at {len(negative)} points where .noise prints NaN, and "
        f"misses {len(kit_missed)} ({len(kit_misses)} listed in `{KIT_MISSES}`).",
        "",
        "With this kit, .noise of a switch at Vds = 0 is not the switch's thermal noise: it reads low, and NaN when "
        "the nfet is fully on, because the holistic model subtracts a noise partition that passes the whole channel "
        "noise at high overdrive. A designer should take 4kT Re(Z_out), which the tool's physical density matches, "
        "and read .noise only as the kit's model of it.",
        "",
        "| corner | input | 4kT R_on | 4kT Re(Z_out) | kit density | .noise | kit against .noise (%) | |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for point in spice_points:
        key = (point["corner"], point["input"])
        kit = kit_points.get(key)
        if kit is None:
            continue
        if kit["negative_nan"]:
            verdict = "negative, NaN"
        elif kit["agrees"]:
            verdict = "agrees"
        else:
            verdict = "listed miss" if key in kit_misses else "miss"
        difference = f"{kit['error_pct']:+.1f}" if math.isfinite(kit["error_pct"]) else "-"
        lines.append(f"| {point['corner']} | {point['input']} | {point['tool']:.4g} | "
                     f"{zout[key]['reference']:.4g} | {kit['tool']:.4g} | {_density(point['reference'])} | "
                     f"{difference} | {verdict} |")
    lines.append("")
    return lines


def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CompareError(f"ngspice --version failed: {error}") from None
    for line in output.splitlines():
        for word in line.split():
            if word.startswith("ngspice-"):
                return word
    raise CompareError("ngspice --version named no version")


def compare_command(args):
    all_corners = fit.corners(args.limits)
    for name, _ in MISMATCH_POINTS:
        if name not in all_corners:
            raise CompareError(f"mismatch corner {name} is not a corner of {args.limits}")
    selected = {corner["name"]: corner for corner in fit.select(all_corners, args.corner)}
    mismatch = [(name, vdd) for name, vdd in MISMATCH_POINTS if name in selected]
    if len(selected) < len(all_corners):
        print(f"note: {len(selected)} of {len(all_corners)} corners compared; mismatch spread at "
              f"{', '.join(name for name, _ in mismatch) or 'no corner'}")
    tables = fit.load_tables(args.tables, selected)
    loaded = sizes.load(args.sizes)
    gate = switch.gate_from_sizes(loaded)
    driver = switch.gate_from_sizes(loaded, "inv33")
    coefficients = switch.pelgrom()
    version = ngspice_version()
    runs = Path(args.out) / "runs"
    results = simulate(gate, driver, selected, tables, runs, args.workers, mismatch)
    found = points(gate, selected, tables, results, coefficients, mismatch)
    write_csv(Path(args.out) / "compare.csv", found)
    lists = {}
    for kind, path in (("noise_spice", args.misses), ("noise_kit", args.kit_misses)):
        if args.record:
            write_misses(path, found, args.command, kind)
            print(f"wrote {path}; pending rows:")
        lists[kind] = {key: value for key, value in read_misses(path).items() if key[0] in selected}
        if args.record:
            attempts = read_attempts(ATTEMPTS) if kind == "noise_spice" else None
            print("\n".join(pending_rows(lists[kind], kind, attempts)))
    misses, kit_misses = lists["noise_spice"], lists["noise_kit"]
    if args.record:
        write_flicker_misses(args.flicker_misses, found, args.command)
        print(f"wrote {args.flicker_misses}; pending rows:")
    flicker_misses = {key: value for key, value in read_flicker_misses(args.flicker_misses).items()
                      if key[1] in selected}
    if args.record:
        print("\n".join(flicker_pending_rows(flicker_misses)))
    if args.doc:
        Path(args.doc).write_text(report(found, gate, selected, misses, args.command, version, kit_misses,
                                         flicker_misses))
    for kind in TOLERANCE_PCT:
        picked = [point for point in found if point["kind"] == kind]
        finite = [abs(point["error_pct"]) for point in picked if math.isfinite(point["error_pct"])]
        largest = f"{max(finite):.1f} %" if finite else "none finite"
        print(f"{kind:12s} {len(picked):4d} points, {sum(not point['agrees'] for point in picked):3d} outside "
              f"{TOLERANCE_PCT[kind]:g} %, largest difference {largest}")
    negative = sum(point.get("negative_nan", False) for point in found)
    print(f"{'noise_kit':12s} {negative:4d} points where the kit density is negative and .noise prints NaN")
    failures = judge(found, misses, kit_misses, flicker_misses)
    for line in failures:
        print(f"error: {line}", file=sys.stderr)
    return 1 if failures else 0
