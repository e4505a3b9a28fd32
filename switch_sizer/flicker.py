"""Flicker noise of a gate that carries DC current and of one finger in saturation, from the fit tables."""

import math
from dataclasses import dataclass

import numpy as np

from . import fit, noise, switch

SWITCH_DROP_V = 0.1
SATURATION_VGS_V = fit.NOISE_VGS_V
SATURATION_VDS_V = fit.NOISE_VDS_V
FREQS_HZ = (10.0, 100.0)
GATE_STEP_V = 1e-3
QUADRATURE_NODES = 32


class FlickerError(ValueError):
    pass


@dataclass(frozen=True)
class Channel:
    """one device of the gate with its fitted flicker coefficient and its small-signal figures"""
    kind: str
    w_um: float
    l_um: float
    k_v2f: float
    exponent: float
    cox_f_per_um2: float
    current_a: float
    g_m: float
    g_channel: float
    g_out: float


def coefficients(rows, device, level=None, vdd=None, temp_c=None):
    """flicker coefficient, its slope and the channel capacitance at the device's finger width; in saturation as the
    fit takes it, or in triode at the overdrive of a channel whose middle sits at the level"""
    if level is None:
        k_v2f = switch.blend(rows, device, lambda row: row["flicker_k_v2f"])
    else:
        vgs, vsb = switch._bias(device, vdd, level)

        def triode(row):
            drive = fit.overdrive(vgs, fit.threshold(switch._parameters(row), vsb), row["n_slope"], temp_c)
            return fit.triode_coefficient(row, drive)
        k_v2f = float(switch.blend(rows, device, triode))
    exponent = switch.blend(rows, device, lambda row: row["flicker_exponent"])
    cox = switch.blend(rows, device, lambda row: row["cox_f_per_um2"])
    return k_v2f, exponent, cox


def current(rows, device, vdd, temp_c, low, high, vt_shift=0.0):
    """drain current of an on device whose ends sit at low and high, the fitted g_d0 integrated along the channel"""
    if not low <= high:
        raise FlickerError(f"channel ends {low:g} V and {high:g} V are not in order")
    nodes, weights = np.polynomial.legendre.leggauss(QUADRATURE_NODES)
    middle, half = (high + low) / 2, (high - low) / 2
    g = switch.conductance(rows, device, vdd, temp_c, middle + half * nodes, vt_shift)
    return float(half * np.dot(weights, g))


@dataclass(frozen=True)
class SwitchBias:
    level_v: float
    out_v: float
    load_ohm: float
    g_total: float
    channels: tuple


def switch_bias(rows, gate, vdd, temp_c, drop=SWITCH_DROP_V):
    """the gate on, its input at VDD/2 and a load to ground that leaves drop across it"""
    level = vdd / 2
    out = level - drop
    if not 0 < drop < level:
        raise FlickerError(f"a drop of {drop:g} V does not fit below the input at {level:g} V")
    channels = []
    for device in gate.devices():
        k_v2f, exponent, cox = coefficients(rows, device, (out + level) / 2, vdd, temp_c)
        flowing = current(rows, device, vdd, temp_c, out, level)
        # a lower threshold stands for a higher gate drive of either device
        rise = current(rows, device, vdd, temp_c, out, level, -GATE_STEP_V)
        fall = current(rows, device, vdd, temp_c, out, level, GATE_STEP_V)
        channels.append(Channel(
            kind=device.kind, w_um=device.w_um, l_um=device.l_um, k_v2f=k_v2f, exponent=exponent, cox_f_per_um2=cox,
            current_a=flowing, g_m=(rise - fall) / (2 * GATE_STEP_V), g_channel=flowing / drop,
            g_out=float(switch.conductance(rows, device, vdd, temp_c, out)),
        ))
    total = sum(channel.current_a for channel in channels)
    if total <= 0:
        raise FlickerError(f"the gate carries no current at {level:g} V")
    load = out / total
    g_total = 1 / load + sum(channel.g_out for channel in channels)
    return SwitchBias(level, out, load, g_total, tuple(channels))


def switch_density(bias, freq_hz):
    """flicker density at the output of the loaded gate, V^2/Hz"""
    total = 0.0
    for channel in bias.channels:
        gate_referred = noise.flicker_voltage(channel.k_v2f, channel.cox_f_per_um2, channel.w_um, channel.l_um, freq_hz,
                                              channel.exponent)
        total += gate_referred * (channel.g_m / bias.g_total) ** 2
    return total


def switch_thermal(channel, temp_c):
    """drain current density of a channel in triode, 4 k T g_d0 with g_d0 = I / Vds, A^2/Hz"""
    return noise.triode_current(channel.g_channel, temp_c)


def switch_corner(channel, temp_c):
    """frequency where the channel's flicker current equals its thermal current, Hz"""
    return noise.flicker_corner(channel.k_v2f, channel.g_m ** 2 / channel.g_channel, channel.cox_f_per_um2,
                                channel.w_um, channel.l_um, temp_c, noise.GAMMA_TRIODE, channel.exponent)


def finger(device):
    return switch.Device(device.kind, device.l_um, device.finger_um, 1)


def saturation_gm(rows, device, temp_c):
    """g_m of one finger at the fit's saturation bias"""
    single = finger(device)
    return single.w_um * float(switch.blend(rows, single, lambda row: row["saturation_gm_s_per_um"]))


def saturation_gamma(rows, device):
    """the kit's drain noise in saturation over 4 k T g_m, as the fit reads it"""
    return float(switch.blend(rows, finger(device), lambda row: row["saturation_gamma"]))


def saturation_density(rows, device, freq_hz):
    """gate-referred flicker density of one finger, V^2/Hz"""
    single = finger(device)
    k_v2f, exponent, cox = coefficients(rows, single)
    return noise.flicker_voltage(k_v2f, cox, single.w_um, single.l_um, freq_hz, exponent)


def saturation_thermal(rows, device, temp_c):
    """drain current density of one finger in saturation, 4 k T gamma g_m, A^2/Hz"""
    g_m = saturation_gm(rows, device, temp_c)
    return 4 * noise.BOLTZMANN * noise.kelvin(temp_c) * saturation_gamma(rows, device) * g_m


def saturation_corner(rows, device, temp_c):
    single = finger(device)
    k_v2f, exponent, cox = coefficients(rows, single)
    return noise.flicker_corner(k_v2f, saturation_gm(rows, device, temp_c), cox, single.w_um, single.l_um, temp_c,
                                saturation_gamma(rows, device), exponent)


def crossing(freqs, flicker, thermal):
    """first frequency where the flicker density falls to the thermal one, interpolated on log scales"""
    freqs, flicker, thermal = (np.asarray(values, dtype=float) for values in (freqs, flicker, thermal))
    if not freqs.shape == flicker.shape == thermal.shape or freqs.ndim != 1 or len(freqs) < 2:
        raise FlickerError("frequencies and densities are not one grid")
    for name, values in (("frequency", freqs), ("flicker density", flicker), ("thermal density", thermal)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FlickerError(f"a {name} is not a positive number")
    if np.any(np.diff(freqs) <= 0):
        raise FlickerError("frequencies do not rise")
    ratio = np.log(flicker / thermal)
    if ratio[0] <= 0:
        raise FlickerError(f"flicker does not exceed thermal noise at {freqs[0]:g} Hz")
    below = np.flatnonzero(ratio <= 0)
    if not below.size:
        raise FlickerError(f"flicker stays above thermal noise up to {freqs[-1]:g} Hz")
    upper = int(below[0])
    lower = upper - 1
    low, high = math.log(freqs[lower]), math.log(freqs[upper])
    return math.exp(low + ratio[lower] / (ratio[lower] - ratio[upper]) * (high - low))
