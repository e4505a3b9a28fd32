"""Model of one transmission gate from the fit tables."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, noise
from .sizes import DEVICES

STEP_V = 0.005
DELTA_VT_V = 0.001
INJECTION_LOAD_F = 10e-12
# full-swing ramp of both switch gates that the estimate assumes
INJECTION_EDGE_S = 2e-9
INJECTION_STEPS = 200
# input levels of the injection figure, as fractions of vdd; with slow edges the worst lies inside the range
INJECTION_FRACTIONS = tuple(step / 24 for step in range(25))


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    l_um: float
    finger_um: float
    fingers: int

    @property
    def w_um(self):
        return round(self.finger_um * self.fingers, 6)

    @property
    def area_um2(self):
        return self.w_um * self.l_um


@dataclass(frozen=True)
class Gate:
    nfet: Device
    pfet: Device

    @property
    def area_um2(self):
        return self.nfet.area_um2 + self.pfet.area_um2

    def devices(self):
        return (self.nfet, self.pfet)


def gate_from_sizes(sizes, name="tgate"):
    cell = sizes[name]
    return Gate(*(Device(kind, cell[kind]["l_um"], cell[kind]["finger_um"], cell[kind]["fingers"]) for kind in DEVICES))


def levels(vdd):
    return np.round(np.arange(0, round(vdd / STEP_V) + 1) * STEP_V, 6)


def _pair(rows, device):
    """the two fitted widths about the device's finger width, and its weight between them"""
    picked = sorted(fit.lookup(rows, device.kind, device.l_um), key=lambda row: row["w_um"])
    widths = [row["w_um"] for row in picked]
    if len(set(widths)) != len(widths):
        raise SwitchError(f"the {device.kind} at L = {device.l_um:g} um has a fitted width twice "
                          f"({', '.join(f'{width:g}' for width in widths)} um)")
    if len(picked) < 2:
        raise SwitchError(f"the {device.kind} at L = {device.l_um:g} um has {len(picked)} fitted width, not 2 or more")
    finger = device.finger_um
    if not widths[0] - 1e-9 <= finger <= widths[-1] + 1e-9:
        raise SwitchError(f"{device.kind} finger width {finger:g} um lies outside the fitted widths "
                          f"{widths[0]:g} to {widths[-1]:g} um")
    upper = next(index for index in range(1, len(widths)) if finger <= widths[index] + 1e-9)
    narrow, wide = picked[upper - 1], picked[upper]
    weight = (1 / finger - 1 / narrow["w_um"]) / (1 / wide["w_um"] - 1 / narrow["w_um"])
    return narrow, wide, weight


def blend(rows, device, per_um):
    """a per-um figure at the device's finger width, linear in 1/W between the two fitted widths"""
    narrow, wide, weight = _pair(rows, device)
    low, high = per_um(narrow), per_um(wide)
    return low + weight * (high - low)


def _parameters(row, vt_shift=0.0):
    params = [row[name] for name in fit.PARAMETERS]
    params[1] += vt_shift
    return params


def _bias(device, vdd, v):
    """magnitudes of Vgs and Vsb of an on device with its source and drain at v"""
    v = np.asarray(v, dtype=float)
    if device.kind == "nfet":
        return vdd - v, v
    return v, vdd - v


def conductance(rows, device, vdd, temp_c, v, vt_shift=0.0):
    vgs, vsb = _bias(device, vdd, v)

    def per_um(row):
        return fit.conductance(_parameters(row, vt_shift), vgs, vsb, device.l_um, 1.0, temp_c)
    return device.w_um * blend(rows, device, per_um)


def on_resistance(rows, gate, vdd, temp_c, v):
    total = conductance(rows, gate.nfet, vdd, temp_c, v) + conductance(rows, gate.pfet, vdd, temp_c, v)
    if np.any(total <= 0):
        raise SwitchError(f"the gate does not conduct at every level from 0 to {vdd:g} V")
    return 1 / total


def peak(rows, gate, vdd, temp_c):
    v = levels(vdd)
    r = on_resistance(rows, gate, vdd, temp_c, v)
    index = int(np.argmax(r))
    return float(r[index]), float(v[index])


def off_capacitance(rows, gate):
    """output capacitance of the off gate at zero junction bias, one drain per finger"""
    total = 0.0
    for device in gate.devices():
        row = fit.lookup(rows, device.kind, device.l_um, device.finger_um)
        area = fit.DIFF_EXT_UM * device.finger_um
        perimeter = 2 * (device.finger_um + fit.DIFF_EXT_UM)
        junction = row["cj_f_per_um2"] * area + row["cjsw_f_per_um"] * perimeter
        total += device.fingers * junction + row["cov_f_per_um"] * device.w_um
    return total


def channel_charge(rows, device, vdd, temp_c, v):
    """magnitude of the inversion charge of an on device with its source and drain at v"""
    vgs, vsb = _bias(device, vdd, v)

    def per_um(row):
        params = _parameters(row)
        vov = fit.overdrive(vgs, fit.threshold(params, vsb), params[5], temp_c)
        return row["cox_f_per_um2"] * device.l_um * vov
    return device.w_um * blend(rows, device, per_um)


def _gate_bias(device, vdd, v, gate_level):
    """magnitudes of Vgs and Vsb with the gate at gate_level and source and drain at v"""
    if device.kind == "nfet":
        return np.maximum(gate_level - v, 0.0), v
    return np.maximum(v - gate_level, 0.0), vdd - v


def injection_series(rows, device, vdd, temp_c, v, edge_s=INJECTION_EDGE_S, steps=INJECTION_STEPS):
    """per um of width, the current pushed into the load and the channel conductance at each step of a
    linear gate ramp over the whole swing; returns (current, conductance, step)"""
    ramp = np.linspace(0.0, 1.0, steps + 1)
    gate_level = vdd * (1 - ramp) if device.kind == "nfet" else vdd * ramp
    vgs, vsb = _gate_bias(device, vdd, v, gate_level)
    middle = (vgs[1:] + vgs[:-1]) / 2

    def charge(row):
        params = _parameters(row)
        return row["cox_f_per_um2"] * device.l_um * fit.overdrive(vgs, fit.threshold(params, vsb), params[5], temp_c)

    def conductance(row):
        return fit.conductance(_parameters(row), middle, vsb, device.l_um, 1.0, temp_c)

    def overlap(row):
        return row["cov_f_per_um"]

    step = edge_s / steps
    released = -np.diff(blend(rows, device, charge)) / step
    coupled = blend(rows, device, overlap) * vdd / edge_s
    sign = -1 if device.kind == "nfet" else 1
    return sign * (0.5 * released + coupled), blend(rows, device, conductance), step


def settle(current, conductance, step, load_f=INJECTION_LOAD_F):
    """charge left on the load after the ramp, with the channels pulling it back towards the input;
    exact for a current and conductance held over each step, and vectorised over leading axes"""
    exponent = conductance * step / load_f
    weight = np.where(exponent > 1e-12, -np.expm1(-exponent) / np.where(exponent > 1e-12, exponent, 1), 1.0)
    after = np.cumsum(exponent[..., ::-1], axis=-1)[..., ::-1] - exponent
    return np.sum(current * step * weight * np.exp(-after), axis=-1)


def injected_charge(rows, gate, vdd, temp_c, v, edge_s=INJECTION_EDGE_S):
    """charge left on the 10 pF load when both gates ramp off over edge_s at input v; negative for electrons"""
    current, conductance, step = 0.0, 0.0, None
    for device in gate.devices():
        if device.fingers == 0:
            continue
        each_current, each_conductance, step = injection_series(rows, device, vdd, temp_c, v, edge_s)
        current = current + device.w_um * each_current
        conductance = conductance + device.w_um * each_conductance
    if step is None:
        return 0.0
    return float(settle(current, conductance, step))


def worst_injection(rows, gate, vdd, temp_c, edge_s=INJECTION_EDGE_S):
    """(charge, input level) of the largest magnitude over the levels of INJECTION_FRACTIONS"""
    charges = {fraction * vdd: injected_charge(rows, gate, vdd, temp_c, fraction * vdd, edge_s)
               for fraction in INJECTION_FRACTIONS}
    level = max(charges, key=lambda level: (abs(charges[level]), -level))
    return charges[level], level


def leakage(rows, gate):
    """off current with 3.0 V across the gate: each device's width times its own per-um figure"""
    total = 0.0
    for device in gate.devices():
        for row in fit.lookup(rows, device.kind, device.l_um):
            if row["leak_a_per_um"] is None:
                raise SwitchError("the fit table holds no leakage; leakage is fitted at 125 C only")
        total += device.w_um * blend(rows, device, lambda row: row["leak_a_per_um"])
    return total


def pelgrom(library=None):
    """threshold matching coefficients of the 5 V devices, V um, from the kit's global parameters"""
    if library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SwitchError("PDK_ROOT is not set, so the kit's matching coefficients cannot be read")
        library = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "continuous" / \
            "models_global.spice"
    library = Path(library)
    if not library.is_file():
        raise SwitchError(f"no matching coefficients at {library}")
    text = library.read_text()
    found = {}
    for kind, model in DEVICES.items():
        match = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*([^\s;]+)", text, re.MULTILINE)
        if not match:
            raise SwitchError(f"{library}: no sw_mm_vth0_{model}")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise SwitchError(f"{library}: sw_mm_vth0_{model} is {match.group(1)}, not a positive number")
        found[kind] = value
    return found


def peak_sigma(rows, gate, vdd, temp_c, coefficients):
    """standard deviation of the peak on-resistance from threshold mismatch, to first order"""
    r_peak, v_peak = peak(rows, gate, vdd, temp_c)
    variance = 0.0
    for device in gate.devices():
        sigma_vt = coefficients[device.kind] / math.sqrt(device.area_um2)
        base = conductance(rows, device, vdd, temp_c, v_peak)
        shifted = conductance(rows, device, vdd, temp_c, v_peak, DELTA_VT_V)
        slope = (shifted - base) / DELTA_VT_V
        variance += float(slope * sigma_vt) ** 2
    return r_peak**2 * math.sqrt(variance)


def figures(rows, gate, corner, vdd=None, coefficients=None):
    vdd = corner["vdd"] if vdd is None else vdd
    temp = corner["temp"]
    r_peak, v_peak = peak(rows, gate, vdd, temp)
    r_mid = float(on_resistance(rows, gate, vdd, temp, vdd / 2))
    charge, worst = worst_injection(rows, gate, vdd, temp)
    result = {
        "vdd": vdd,
        "peak_ohm": r_peak,
        "peak_at_v": v_peak,
        "mid_ohm": r_mid,
        "noise_mid_nv": noise.spot(r_mid, temp) * 1e9,
        "noise_peak_nv": noise.spot(r_peak, temp) * 1e9,
        "off_cap_ff": off_capacitance(rows, gate) * 1e15,
        "charge_nfet_pc": float(channel_charge(rows, gate.nfet, vdd, temp, 0.0)) * 1e12,
        "charge_pfet_pc": float(channel_charge(rows, gate.pfet, vdd, temp, vdd)) * 1e12,
        "injection_pc": charge * 1e12,
        "injection_at_v": worst,
    }
    if corner["temp"] == fit.LEAK_TEMP_C:
        result["leakage_na"] = leakage(rows, gate) * 1e9
    if coefficients is not None:
        result["peak_sigma_ohm"] = peak_sigma(rows, gate, vdd, temp, coefficients)
    return result
