import copy
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from switch_sizer import fit, sizes, switch

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
SIZES = ROOT / "design" / "amux8" / "sizes.toml"
GATE = switch.Gate(switch.Device("nfet", 0.5, 6.0, 2), switch.Device("pfet", 0.5, 14.0, 20))
COEFFICIENTS = {"nfet": 8.2e-3, "pfet": 1.2e-2}
# a 6 um finger lies 7/27 of the way from 5 to 14 um in 1/W
WEIGHT_6_UM = 7 / 27
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(scope="module")
def all_corners():
    return fit.corners(LIMITS)


@pytest.fixture(scope="module")
def tables(all_corners):
    return {name: fit.read_table(TABLES / f"{name}.csv", all_corners[name]) for name in ("tt_27", "sf_125")}


@pytest.fixture
def committed_gate():
    return switch.gate_from_sizes(sizes.load(SIZES))


def row_at(rows, device, length, width):
    picked = [row for row in rows if row["device"] == device and row["l_um"] == length and row["w_um"] == width]
    assert len(picked) == 1
    return picked[0]


def bracket(finger_um):
    """the fitted widths on either side of a finger"""
    return (5.0, 14.0) if finger_um <= 14.0 else (14.0, 30.0)


def weight(finger_um):
    narrow, wide = bracket(finger_um)
    return (1 / finger_um - 1 / narrow) / (1 / wide - 1 / narrow)


def between(narrow, wide, finger_um):
    return narrow + weight(finger_um) * (wide - narrow)


def threshold(row, vsb):
    return row["vt0_v"] + row["gamma_body"] * (math.sqrt(row["phi2f_v"] + vsb) - math.sqrt(row["phi2f_v"]))


def overdrive(row, vgs, vsb, temp_c):
    scale = 2 * row["n_slope"] * BOLTZMANN * (temp_c + 273.15) / CHARGE
    return scale * math.log1p(math.exp((vgs - threshold(row, vsb)) / scale))


def without(rows, device, width):
    return [row for row in rows if not (row["device"] == device and row["l_um"] == 0.5 and row["w_um"] == width)]


def alone(rows, kind):
    """rows in which the other device holds no charge"""
    edited = copy.deepcopy(rows)
    for row in edited:
        if row["device"] != kind:
            row["cox_f_per_um2"] = row["cov_f_per_um"] = 0.0
    return edited


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("width", [5.0, 14.0, 30.0])
def test_blend_at_fitted_width_is_the_row(tables, kind, width):
    rows = tables["tt_27"]
    device = switch.Device(kind, 0.5, width, 3)
    row = row_at(rows, kind, 0.5, width)
    blended = switch.blend(rows, device, lambda row: row["beta_a_per_v2"])
    assert blended == pytest.approx(row["beta_a_per_v2"], rel=1e-12, abs=0)

    # |Vgs| = 1.7 V and |Vsb| = 0.8 V for either device on a 2.5 V supply
    params = [row[name] for name in fit.PARAMETERS]
    expected = fit.conductance(params, 1.7, 0.8, 0.5, 3 * width, 27)
    level = 0.8 if kind == "nfet" else 1.7
    assert switch.conductance(rows, device, 2.5, 27, level) == pytest.approx(expected, rel=1e-12, abs=0)


def test_blend_is_linear_in_inverse_width(tables):
    # the harmonic mean of 5 and 14 um lies half way between them in 1/W, and a third of the way in W
    rows = tables["sf_125"]
    device = switch.Device("nfet", 0.5, 2 / (1 / 5 + 1 / 14), 1)
    narrow, wide = (row_at(rows, "nfet", 0.5, width)["leak_a_per_um"] for width in (5.0, 14.0))
    blended = switch.blend(rows, device, lambda row: row["leak_a_per_um"])
    assert blended == pytest.approx((narrow + wide) / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("finger_um, good", [(5.0, True), (4.99, False), (30.0, True), (30.01, False)])
def test_finger_width_limits(tables, kind, finger_um, good):
    device = switch.Device(kind, 0.5, finger_um, 1)
    if good:
        assert switch.conductance(tables["tt_27"], device, 3.0, 27, 1.5) > 0
    else:
        with pytest.raises(switch.SwitchError, match=f"finger width {finger_um:g} um lies outside"):
            switch.conductance(tables["tt_27"], device, 3.0, 27, 1.5)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_missing_width_fails(tables, kind):
    rows = without(without(tables["tt_27"], kind, 14.0), kind, 30.0)
    device = switch.Device(kind, 0.5, 6.0, 1)
    with pytest.raises(switch.SwitchError, match=f"the {kind} at L = 0.5 um has 1 fitted width, not 2 or more"):
        switch.conductance(rows, device, 3.0, 27, 1.5)


@pytest.mark.parametrize("finger_um, pair", [(13.0, (5.0, 14.0)), (14.0, (5.0, 14.0)), (15.0, (14.0, 30.0)),
                                             (29.0, (14.0, 30.0))])
def test_blend_takes_the_widths_either_side(tables, finger_um, pair):
    # a 15 um finger blends the 14 and 30 um rows and never reaches back to 5 um
    rows = tables["sf_125"]
    device = switch.Device("pfet", 0.5, finger_um, 1)
    narrow, wide = (row_at(rows, "pfet", 0.5, width)["vt0_v"] for width in pair)
    share = (1 / finger_um - 1 / pair[0]) / (1 / pair[1] - 1 / pair[0])
    for ordered in (rows, rows[::-1]):
        blended = switch.blend(ordered, device, lambda row: row["vt0_v"])
        assert blended == pytest.approx(narrow + share * (wide - narrow), rel=1e-12, abs=0)


def test_width_given_twice_fails(tables):
    rows = copy.deepcopy(tables["tt_27"])
    row_at(rows, "nfet", 0.5, 14.0)["w_um"] = 5.0
    with pytest.raises(switch.SwitchError, match=r"has a fitted width twice \(5, 5, 30 um\)"):
        switch.peak(rows, GATE, 3.0, 27)


def test_missing_length_fails(tables):
    gate = switch.Gate(switch.Device("nfet", 0.7, 6.0, 2), GATE.pfet)
    with pytest.raises(fit.FitError, match="no nfet row at l = 0.7 um"):
        switch.peak(tables["tt_27"], gate, 3.0, 27)


def test_on_resistance_at_zero_by_hand(tables):
    rows = tables["tt_27"]

    # nfet at Vgs = 3 V and Vsb = 0, far into strong inversion
    per_um = []
    for width in (5.0, 14.0):
        row = row_at(rows, "nfet", 0.5, width)
        vov = 3.0 - row["vt0_v"]
        per_um.append(row["beta_a_per_v2"] / 0.5 * vov / (1 + row["theta_per_v"] * vov))
    g_n = 12 * (per_um[0] + WEIGHT_6_UM * (per_um[1] - per_um[0]))

    # pfet at |Vgs| = 0 and |Vsb| = 3 V
    g_p = switch.conductance(rows, GATE.pfet, 3.0, 27, 0.0)
    assert 0 < g_p < 1e-9 * g_n

    assert switch.on_resistance(rows, GATE, 3.0, 27, 0.0) == pytest.approx(1 / g_n, rel=1e-9, abs=0)


def test_peak_is_the_largest_on_the_grid(tables):
    rows = tables["tt_27"]
    grid = switch.levels(3.0)
    assert (len(grid), grid[0], grid[-1]) == (601, 0.0, 3.0)
    assert np.allclose(np.diff(grid), 0.005)
    resistance = switch.on_resistance(rows, GATE, 3.0, 27, grid)
    r_peak, v_peak = switch.peak(rows, GATE, 3.0, 27)
    assert r_peak == resistance.max()
    assert v_peak == grid[np.argmax(resistance)]
    assert 0.005 <= v_peak <= 2.995
    assert r_peak > 1.5 * max(resistance[0], resistance[-1])

    fine = np.linspace(v_peak - 0.005, v_peak + 0.005, 101)
    assert switch.on_resistance(rows, GATE, 3.0, 27, fine).max() < r_peak * 1.0001


def test_off_capacitance_by_hand(tables, committed_gate):
    rows = tables["tt_27"]
    loaded = sizes.load(SIZES)["tgate"]
    total = 0.0
    for kind, device in loaded.items():
        finger = device["finger_um"]
        row = fit.lookup(rows, kind, device["l_um"], finger)
        drain = row["cj_f_per_um2"] * 0.29 * finger + row["cjsw_f_per_um"] * 2 * (finger + 0.29)
        total += device["fingers"] * drain + row["cov_f_per_um"] * device["w_um"]
    assert switch.off_capacitance(rows, committed_gate) == pytest.approx(total, rel=1e-9, abs=0)


def channel_by_hand(rows, device, vgs, vsb):
    narrow, wide = (row_at(rows, device.kind, device.l_um, width) for width in bracket(device.finger_um))
    per_um = [row["cox_f_per_um2"] * device.l_um * overdrive(row, vgs, vsb, 27) for row in (narrow, wide)]
    return device.w_um * between(*per_um, device.finger_um)


def overlap_by_hand(rows, device):
    narrow, wide = (row_at(rows, device.kind, device.l_um, width) for width in bracket(device.finger_um))
    return device.w_um * between(narrow["cov_f_per_um"], wide["cov_f_per_um"], device.finger_um)


def test_settle_by_hand():
    # a held current into 10 pF with a held conductance: Q = C I / G (1 - exp(-G T / C))
    steps, step = 50, 2e-11
    current = np.full(steps, 1e-4)
    for conductance in (0.0, 1e-3, 2e-2):
        held = np.full(steps, conductance)
        if conductance == 0:
            expected = 1e-4 * steps * step
        else:
            expected = 10e-12 * 1e-4 / conductance * -math.expm1(-conductance * steps * step / 10e-12)
        assert switch.settle(current, held, step) == pytest.approx(expected, rel=1e-9, abs=0)


def test_settle_pulls_back_by_what_follows():
    # 0.1 pC pushed before a step of G dt / C = 1 keeps exp(-1); pushed during it keeps 1 - exp(-1)
    early = np.array([1e-4, 0.0])
    late = np.array([0.0, 1e-4])
    conductance = np.array([0.0, 1e-2])
    step = 1e-9
    assert switch.settle(early, conductance, step) == pytest.approx(1e-13 * math.exp(-1), rel=1e-9, abs=0)
    assert switch.settle(late, conductance, step) == pytest.approx(1e-13 * -math.expm1(-1), rel=1e-9, abs=0)


def test_series_step_by_hand(tables):
    # nfet at v = 1 V, 2 ns ramp in 200 steps: step 100 holds the gate from 1.5 to 1.485 V
    rows = tables["tt_27"]
    device = switch.Device("nfet", 0.5, 14.0, 1)
    current, conductance, step = switch.injection_series(rows, device, 3.0, 27, 1.0, 2e-9, 200)
    row = row_at(rows, "nfet", 0.5, 14.0)
    charge = [row["cox_f_per_um2"] * 0.5 * overdrive(row, gate - 1.0, 1.0, 27) for gate in (1.5, 1.485)]
    released = (charge[0] - charge[1]) / 1e-11
    expected = -(0.5 * released + row["cov_f_per_um"] * 3.0 / 2e-9)
    assert step == pytest.approx(1e-11, rel=1e-12, abs=0)
    assert current[100] == pytest.approx(expected, rel=1e-9, abs=0)
    middle = fit.conductance([row[name] for name in fit.PARAMETERS], 1.4925 - 1.0, 1.0, 0.5, 1.0, 27)
    assert conductance[100] == pytest.approx(middle, rel=1e-9, abs=0)


@pytest.mark.parametrize("v", [0.0, 1.7, 3.0])
def test_abrupt_edge_gives_half_channel_and_whole_overlap(tables, v):
    # in 1 fs no channel can pull the load back
    rows = tables["tt_27"]
    expected = 0.0
    for device, sign, start_vgs, vsb in ((GATE.nfet, -1, 3.0 - v, v), (GATE.pfet, 1, v, 3.0 - v)):
        narrow, wide = (row_at(rows, device.kind, 0.5, width) for width in (5.0, 14.0))
        per_um = [row["cox_f_per_um2"] * 0.5 * (overdrive(row, start_vgs, vsb, 27) - overdrive(row, 0.0, vsb, 27))
                  for row in (narrow, wide)]
        released = device.w_um * between(*per_um, device.finger_um)
        expected += sign * (0.5 * released + overlap_by_hand(rows, device) * 3.0)
    charge = switch.injected_charge(rows, GATE, 3.0, 27, v, edge_s=1e-15)
    assert charge == pytest.approx(expected, rel=1e-4, abs=0)


@pytest.mark.parametrize("v", [0.0, 1.5, 3.0])
def test_injected_charge_sign(tables, v):
    rows = tables["tt_27"]
    assert switch.injected_charge(alone(rows, "nfet"), GATE, 3.0, 27, v) < 0
    assert switch.injected_charge(alone(rows, "pfet"), GATE, 3.0, 27, v) > 0


def test_slower_edge_injects_less(tables):
    # with the pfet on at VDD its channel pulls the load back for longer on a slow edge
    rows = tables["tt_27"]
    charges = [switch.injected_charge(rows, GATE, 3.0, 27, 3.0, edge) for edge in (0.1e-9, 2e-9, 4e-9)]
    assert charges[0] > 1.4 * charges[1] > 1.4 * charges[2] > 0


def test_leakage_by_hand(tables, committed_gate):
    rows = tables["sf_125"]
    loaded = sizes.load(SIZES)["tgate"]
    total = 0.0
    for kind, device in loaded.items():
        narrow, wide = (row_at(rows, kind, device["l_um"], width)["leak_a_per_um"]
                        for width in bracket(device["finger_um"]))
        total += device["w_um"] * between(narrow, wide, device["finger_um"])
    assert switch.leakage(rows, committed_gate) == pytest.approx(total, rel=1e-9, abs=0)


def test_leakage_without_column_fails(tables):
    with pytest.raises(switch.SwitchError, match="no leakage"):
        switch.leakage(tables["tt_27"], GATE)


def test_leakage_of_half_nfet_is_a_sum_per_device(tables):
    rows = tables["sf_125"]
    half = switch.Gate(switch.Device("nfet", 0.5, 6.0, 1), GATE.pfet)
    narrow, wide = (row_at(rows, "nfet", 0.5, width)["leak_a_per_um"] for width in (5.0, 14.0))
    nfet_per_um = narrow + WEIGHT_6_UM * (wide - narrow)
    pfet_per_um = row_at(rows, "pfet", 0.5, 14.0)["leak_a_per_um"]
    full = switch.leakage(rows, GATE)
    assert full == pytest.approx(12 * nfet_per_um + 280 * pfet_per_um, rel=1e-9, abs=0)
    assert switch.leakage(rows, half) == pytest.approx(6 * nfet_per_um + 280 * pfet_per_um, rel=1e-9, abs=0)
    assert switch.leakage(rows, half) > 1.02 * full / 2


def test_pelgrom_from_kit(kit):
    assert switch.pelgrom() == {"nfet": 8.2e-3, "pfet": 1.2e-2}


def test_pelgrom_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(switch.SwitchError, match="PDK_ROOT is not set"):
        switch.pelgrom()


def test_pelgrom_of_unknown_kit_fails(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(switch.SwitchError, match="no matching coefficients at .*nokit"):
        switch.pelgrom()


def test_pelgrom_missing_file_fails(tmp_path):
    with pytest.raises(switch.SwitchError, match="no matching coefficients"):
        switch.pelgrom(tmp_path / "models_global.spice")


def kit_globals():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"


def nfet_line():
    text = kit_globals().read_text()
    return re.search(r"^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=.*\n", text, re.MULTILINE).group(0)


def test_pelgrom_without_nfet_line_fails(edited_copy):
    path = edited_copy(kit_globals(), nfet_line(), "")
    with pytest.raises(switch.SwitchError, match="no sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"):
        switch.pelgrom(path)


@pytest.mark.parametrize("value", ["8.200e-03x", "0.0", "-8.200e-03", "{8.2e-3*factor}"])
def test_pelgrom_garbled_value_fails(edited_copy, value):
    line = nfet_line()
    path = edited_copy(kit_globals(), line, line.replace("8.200e-03", value))
    with pytest.raises(switch.SwitchError, match="not a positive number"):
        switch.pelgrom(path)


def test_peak_sigma_by_finite_difference(tables):
    rows = tables["tt_27"]

    # each device's threshold moved by one sigma either way, the peak found again
    parts = []
    for device in GATE.devices():
        sigma_vt = COEFFICIENTS[device.kind] / math.sqrt(device.w_um * device.l_um)
        peaks = []
        for shift in (sigma_vt, -sigma_vt):
            shifted = copy.deepcopy(rows)
            for row in shifted:
                if row["device"] == device.kind:
                    row["vt0_v"] += shift
            peaks.append(switch.peak(shifted, GATE, 3.0, 27)[0])
        parts.append((peaks[0] - peaks[1]) / 2)

    assert switch.peak_sigma(rows, GATE, 3.0, 27, COEFFICIENTS) == pytest.approx(math.hypot(*parts), rel=0.01, abs=0)


CHARGE_SETS = [
    ({0.0: -3e-13, 0.5: 1e-13, 1.0: 2e-13}, 0.0),
    ({0.0: 2e-13, 0.5: 1e-13, 1.0: -3e-13}, 1.0),
    ({0.0: 1e-13, 0.5: 4e-13, 1.0: -3e-13}, 0.5),
]


@pytest.mark.parametrize("order", [(0.0, 0.5, 1.0), (1.0, 0.5, 0.0)], ids=["rising", "falling"])
@pytest.mark.parametrize("charges, worst", CHARGE_SETS)
def test_figures_take_worst_injection_in_either_order(tables, all_corners, monkeypatch, order, charges, worst):
    monkeypatch.setattr(switch, "INJECTION_FRACTIONS", order)
    monkeypatch.setattr(switch, "injected_charge", lambda rows, gate, vdd, temp, v, edge_s=None: charges[round(v / vdd, 6)])
    result = switch.figures(tables["tt_27"], GATE, all_corners["tt_27"])
    assert result["injection_at_v"] == worst * 3.0
    assert result["injection_pc"] == pytest.approx(charges[worst] * 1e12, rel=1e-12, abs=0)


def test_figures_give_leakage_only_at_125_c(tables, all_corners):
    assert "leakage_na" not in switch.figures(tables["tt_27"], GATE, all_corners["tt_27"])
    result = switch.figures(tables["sf_125"], GATE, all_corners["sf_125"])
    assert result["leakage_na"] == pytest.approx(switch.leakage(tables["sf_125"], GATE) * 1e9, rel=1e-12, abs=0)
