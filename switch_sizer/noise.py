"""One-sided noise densities of resistors and MOSFETs, after Integrated Circuits for Phase-Locked Loops,
Lecture: Device Noise."""

import math

BOLTZMANN = 1.380649e-23
ZERO_C_K = 273.15
GAMMA_TRIODE = 1.0


class NoiseError(ValueError):
    pass


def kelvin(temp_c):
    temp = temp_c + ZERO_C_K
    if not math.isfinite(temp) or temp <= 0:
        raise NoiseError(f"temperature {temp_c} C is not above absolute zero")
    return temp


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number, not {value}")
    return value


def resistor(resistance, temp_c):
    """thermal voltage density of a resistance, V^2/Hz"""
    _positive("resistance", resistance)
    return 4 * BOLTZMANN * kelvin(temp_c) * resistance


def triode_current(g_d0, temp_c, gamma=GAMMA_TRIODE):
    """drain current density of a channel at Vds = 0, A^2/Hz"""
    _positive("g_d0", g_d0)
    _positive("gamma", gamma)
    return 4 * BOLTZMANN * kelvin(temp_c) * gamma * g_d0


def switch_voltage(r_on, temp_c, gamma=GAMMA_TRIODE):
    """voltage density of channels in parallel at Vds = 0, whose conductances add to 1 / r_on, V^2/Hz"""
    _positive("gamma", gamma)
    return gamma * resistor(r_on, temp_c)


def flicker_voltage(k_v2f, cox_f_per_um2, w_um, l_um, freq_hz, exponent=1.0):
    """gate-referred flicker density of a device that carries DC current, V^2/Hz; the kit's slope is f^-exponent"""
    for name, value in (("k", k_v2f), ("cox", cox_f_per_um2), ("width", w_um), ("length", l_um),
                        ("frequency", freq_hz), ("exponent", exponent)):
        _positive(name, value)
    return k_v2f / (cox_f_per_um2 * w_um * l_um * freq_hz ** exponent)


def flicker_corner(k_v2f, g_m, cox_f_per_um2, w_um, l_um, temp_c, gamma=GAMMA_TRIODE, exponent=1.0):
    """frequency where flicker equals channel thermal noise, Hz"""
    for name, value in (("k", k_v2f), ("g_m", g_m), ("cox", cox_f_per_um2), ("width", w_um), ("length", l_um),
                        ("gamma", gamma), ("exponent", exponent)):
        _positive(name, value)
    corner = k_v2f * g_m / (4 * BOLTZMANN * kelvin(temp_c) * gamma * cox_f_per_um2 * w_um * l_um)
    return corner ** (1 / exponent)


def spot(r_on, temp_c, gamma=GAMMA_TRIODE):
    """spot noise of a switch at Vds = 0, V/sqrt(Hz)"""
    return math.sqrt(switch_voltage(r_on, temp_c, gamma))
