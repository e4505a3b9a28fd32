import math

import pytest

from switch_sizer import noise

K_V2F = 2.65e-24
COX_F_PER_UM2 = 2.125e-15
W_UM = 5.0
L_UM = 0.5
G_M = 1e-3


def test_one_kilohm_at_300_k():
    density = noise.resistor(1e3, 26.85)
    assert math.sqrt(density) == pytest.approx(4.07e-9, rel=0.005, abs=0)


def test_one_kilohm_at_125_c():
    assert noise.spot(1e3, 125) == pytest.approx(4.69e-9, rel=0.005, abs=0)


def test_triode_current_by_hand():
    # 4 * 1.380649e-23 J/K * 300.15 K * 5 mS
    assert noise.triode_current(5e-3, 27) == pytest.approx(8.2880e-23, rel=1e-4, abs=0)


@pytest.mark.parametrize("gamma", [1.0, 2 / 3])
def test_switch_voltage_is_gamma_4ktr(gamma):
    # 4 * 1.380649e-23 J/K * 300.15 K * 750 Ohm
    assert noise.switch_voltage(750, 27, gamma) == pytest.approx(gamma * 1.24321e-17, rel=1e-4, abs=0)
    assert noise.switch_voltage(750, 27, gamma) == pytest.approx(gamma * noise.resistor(750, 27), rel=1e-12, abs=0)


def test_switch_voltage_default_gamma_is_one():
    assert noise.switch_voltage(750, 27) == noise.resistor(750, 27)


def test_flicker_by_hand():
    # 2.65e-24 / (2.125e-15 F/um2 * 5 um * 0.5 um * 1 kHz)
    assert noise.flicker_voltage(K_V2F, COX_F_PER_UM2, W_UM, L_UM, 1e3) == pytest.approx(4.98824e-13, rel=1e-4, abs=0)


def test_flicker_corner_by_hand():
    # 2.65e-24 * 1 mS / (4 * 1.380649e-23 * 300.15 K * 5.3125e-15 F)
    corner = noise.flicker_corner(K_V2F, G_M, COX_F_PER_UM2, W_UM, L_UM, 27)
    assert corner == pytest.approx(3.00930e7, rel=1e-4, abs=0)


@pytest.mark.parametrize("gamma", [1.0, 2 / 3])
def test_flicker_meets_thermal_at_corner(gamma):
    corner = noise.flicker_corner(K_V2F, G_M, COX_F_PER_UM2, W_UM, L_UM, 27, gamma)
    flicker = G_M**2 * noise.flicker_voltage(K_V2F, COX_F_PER_UM2, W_UM, L_UM, corner)
    assert flicker == pytest.approx(noise.triode_current(G_M, 27, gamma), rel=1e-12, abs=0)


@pytest.mark.parametrize("resistance", [0.0, -1e3, math.nan, math.inf])
def test_bad_resistance_fails(resistance):
    with pytest.raises(noise.NoiseError, match="resistance"):
        noise.resistor(resistance, 27)
    with pytest.raises(noise.NoiseError, match="resistance"):
        noise.spot(resistance, 27)


@pytest.mark.parametrize("temp_c", [-273.15, -273.16, -300.0, math.nan, -math.inf])
def test_temperature_at_or_below_absolute_zero_fails(temp_c):
    with pytest.raises(noise.NoiseError, match="absolute zero"):
        noise.resistor(1e3, temp_c)


def test_temperature_just_above_absolute_zero():
    assert noise.kelvin(-273.14) == pytest.approx(0.01, rel=1e-9, abs=0)


@pytest.mark.parametrize("g_d0", [0.0, -1e-3, math.nan])
def test_bad_conductance_fails(g_d0):
    with pytest.raises(noise.NoiseError, match="g_d0"):
        noise.triode_current(g_d0, 27)


@pytest.mark.parametrize("gamma", [0.0, -1.0, math.nan])
def test_bad_gamma_fails(gamma):
    with pytest.raises(noise.NoiseError, match="gamma"):
        noise.triode_current(1e-3, 27, gamma)
    with pytest.raises(noise.NoiseError, match="gamma"):
        noise.switch_voltage(1e3, 27, gamma)
    with pytest.raises(noise.NoiseError, match="gamma"):
        noise.flicker_corner(K_V2F, G_M, COX_F_PER_UM2, W_UM, L_UM, 27, gamma)


FLICKER = {"k": K_V2F, "cox": COX_F_PER_UM2, "width": W_UM, "length": L_UM, "frequency": 1e3}


@pytest.mark.parametrize("name", FLICKER)
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_bad_flicker_input_fails(name, value):
    arguments = dict(FLICKER, **{name: value})
    with pytest.raises(noise.NoiseError, match=f"^{name} must be a positive number"):
        noise.flicker_voltage(*arguments.values())


CORNER = {"k": K_V2F, "g_m": G_M, "cox": COX_F_PER_UM2, "width": W_UM, "length": L_UM}


@pytest.mark.parametrize("name", CORNER)
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_bad_corner_input_fails(name, value):
    arguments = dict(CORNER, **{name: value})
    with pytest.raises(noise.NoiseError, match=f"^{name} must be a positive number"):
        noise.flicker_corner(*arguments.values(), 27)


def test_flicker_corner_below_absolute_zero_fails():
    with pytest.raises(noise.NoiseError, match="absolute zero"):
        noise.flicker_corner(K_V2F, G_M, COX_F_PER_UM2, W_UM, L_UM, -274)


@pytest.mark.parametrize("exponent", [0.88, 1.0])
def test_flicker_slope_and_its_corner_by_hand(exponent):
    at_10 = noise.flicker_voltage(K_V2F, COX_F_PER_UM2, W_UM, L_UM, 10.0, exponent)
    at_100 = noise.flicker_voltage(K_V2F, COX_F_PER_UM2, W_UM, L_UM, 100.0, exponent)
    assert at_10 / at_100 == pytest.approx(10 ** exponent, rel=1e-12)
    corner = noise.flicker_corner(K_V2F, G_M, COX_F_PER_UM2, W_UM, L_UM, 27, 2 / 3, exponent)
    flicker = G_M**2 * noise.flicker_voltage(K_V2F, COX_F_PER_UM2, W_UM, L_UM, corner, exponent)
    assert flicker == pytest.approx(noise.triode_current(G_M, 27, 2 / 3), rel=1e-12, abs=0)


@pytest.mark.parametrize("exponent", [0.0, -1.0, math.nan])
def test_bad_flicker_slope_fails(exponent):
    with pytest.raises(noise.NoiseError, match="exponent"):
        noise.flicker_voltage(K_V2F, COX_F_PER_UM2, W_UM, L_UM, 10.0, exponent)
    with pytest.raises(noise.NoiseError, match="exponent"):
        noise.flicker_corner(K_V2F, G_M, COX_F_PER_UM2, W_UM, L_UM, 27, 1.0, exponent)
