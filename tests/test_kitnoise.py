import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from switch_sizer import compare, fit, kitnoise, noise, sizes, spice, switch

ROOT = Path(__file__).resolve().parents[1]
CARDS = ROOT / "tests" / "cases" / "kitnoise" / "cards.spice"
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
SHIFTS = {"sw_polycd": 5e-9, "sw_activecd": 0.0}
FOUR_KT_27 = 4 * noise.BOLTZMANN * 300.15


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def madeup(w_um=30.0, l_um=1.5):
    return kitnoise.finger("nfet", w_um, l_um, "tt", kitnoise.read_cards(CARDS.read_text(), "madeup_fet"), SHIFTS)


@pytest.mark.parametrize("text, value", [("2.5", 2.5), ("{1e-8-sw_polycd}", 5e-9), ("{100*nf/w+400}", 410.0),
                                         ("-3E-2", -0.03), ("{2**3}", 8.0)])
def test_card_values_are_evaluated(text, value):
    assert kitnoise.evaluate(text, {"sw_polycd": 5e-9, "nf": 1.0, "w": 10.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [("{agauss(0,1,1)}", "not a plain expression"),
                                           ("{sw_nokit+1}", "not known"), ("{1+}", "does not parse"),
                                           ("lots", "not known"), ("{1/0}", "no finite value")])
def test_garbled_card_value_fails(text, message):
    with pytest.raises(kitnoise.KitNoiseError, match=message):
        kitnoise.evaluate(text, {})


def test_bin_and_its_binned_values_by_hand():
    card = madeup()
    leff, weff = 1.5e-6 - 2 * (5e-8 - 5e-9), 30e-6 - 2 * 2e-8
    assert card.leff == pytest.approx(leff, rel=1e-12)
    assert card.weff == pytest.approx(weff, rel=1e-12)
    assert card.vsat == pytest.approx(1e5 - 0.02 / leff, rel=1e-12)
    assert card.at == pytest.approx(1e4 + 0.01 / leff, rel=1e-12)
    assert card.rdsw * card.rdsw_scale == pytest.approx(600 / (weff * 1e6), rel=1e-12)
    assert card.rs == pytest.approx((100 / 30 + 400) * 0.14 / 30, rel=1e-12)
    assert card.tnom_k == pytest.approx(303.15)
    # the shorter bin has no binning terms
    assert (madeup(l_um=0.6).vsat, madeup(l_um=0.6).delta) == (8e4, 0.01)


def test_size_outside_every_bin_fails():
    with pytest.raises(kitnoise.KitNoiseError, match="0 cards of .* hold W = 30 um, L = 3 um"):
        madeup(l_um=3.0)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit madeup_fet"),
    (".subckt madeup_fet d g s b\n.param w = 1\n", "has no .ends"),
    (".subckt madeup_fet d g s b\n.param w = 1\n.ends madeup_fet\n", "holds no model card"),
])
def test_garbled_cards_fail(text, message):
    with pytest.raises(kitnoise.KitNoiseError, match=message):
        kitnoise.read_cards(text, "madeup_fet")


def test_card_without_a_needed_value_fails():
    text = CARDS.read_text().replace("+ vsat = 1E5 lvsat = -0.02 at = 1E4 lat = 0.01\n", "")
    with pytest.raises(kitnoise.KitNoiseError, match="lacks vsat"):
        kitnoise.finger("nfet", 30, 1.5, "tt", kitnoise.read_cards(text, "madeup_fet"), SHIFTS)


@pytest.mark.parametrize("old, new", [("tnoimod = 1", "tnoimod = 0"), ("tnoimod = 1", ""),
                                      ("rdsmod = 0", "rdsmod = 1")])
def test_other_noise_or_resistance_model_fails(old, new):
    text = CARDS.read_text().replace(old, new)
    with pytest.raises(kitnoise.KitNoiseError, match="tnoimod|rdsmod"):
        kitnoise.finger("nfet", 30, 1.5, "tt", kitnoise.read_cards(text, "madeup_fet"), SHIFTS)


def test_subcircuit_without_its_resistance_fails():
    text = CARDS.read_text().replace("+ swx_nrds = {100*nf/w+400}", "")
    with pytest.raises(kitnoise.KitNoiseError, match="sets no swx_nrds"):
        kitnoise.finger("nfet", 30, 1.5, "tt", kitnoise.read_cards(text, "madeup_fet"), SHIFTS)


def test_unknown_process_fails(kit):
    with pytest.raises(kitnoise.KitNoiseError, match="nokit"):
        kitnoise.corner_file("nokit")


def test_corner_shifts_are_read(kit):
    assert kitnoise.read_corner(Path(spice.kit_library()).parent.joinpath(kitnoise.corner_file("ss")).read_text()) \
        == pytest.approx({"sw_polycd": 5.5e-9, "sw_activecd": 2.25e-8})


def test_corner_without_shifts_fails():
    with pytest.raises(kitnoise.KitNoiseError, match="lack sw_polycd"):
        kitnoise.read_corner(".param sw_activecd = {0.0+corner_factor*0.0}\n")


def test_theta_by_hand():
    card = madeup()
    overdrive, depletion, r_channel = 1.2, 0.3, 400.0
    vsat = card.vsat - card.at * (300.15 / 303.15 - 1)
    rds = 600 / (card.weff * 1e6) / (1 + 0.05 * overdrive)
    centroid = 1.9e-9 / (1 + ((overdrive + 4 * depletion) / (2e8 * 1e-8)) ** 0.7)
    coxp = 3.9 * 8.85418e-12 / 1e-8
    coxeff = 1.03594e-10 * coxp / (1.03594e-10 + coxp * centroid)
    ratio = 1 / (r_channel - rds) / (2 * vsat * coxeff * card.weff)
    expected = 0.4 * (1 + 7e6 * card.leff * ratio ** 2)
    assert kitnoise.theta(card, r_channel, overdrive, depletion, 27) == pytest.approx(expected, rel=1e-9)


def test_saturation_voltage_and_smoothing_by_hand():
    card = madeup()
    vgst2vtm = 1.2 + 2 * 0.025865
    esat_l = 1.2 / 0.2
    vdsat = esat_l * vgst2vtm / (1.3 * esat_l + vgst2vtm)
    assert kitnoise.saturation_voltage(0.2, 1.2, 1.3, 27) == pytest.approx(vdsat, rel=1e-4)
    assert card.delta == 0.02
    assert kitnoise.smoothing(card, 0.18) == pytest.approx(0.18 / 0.2, rel=1e-12)


def test_finger_density_by_hand():
    card = madeup()
    r_channel = 400.0
    density, factor = kitnoise.finger_density(card, r_channel + card.rs + card.rd, 1.2, 0.3, 1.3, 27)
    r_current = r_channel
    for _ in range(4):
        ratio = kitnoise.saturation_ratio(card, r_current, 1.2, 0.3, 27)
        r_current = kitnoise.smoothing(card, kitnoise.saturation_voltage(ratio, 1.2, 1.3, 27)) * r_channel
    assert factor == pytest.approx(kitnoise.theta(card, r_current, 1.2, 0.3, 27), rel=1e-6)
    expected = FOUR_KT_27 * ((1 - factor ** 2) * r_current + card.rd
                             + card.rs ** 2 / (card.rs + factor ** 2 * r_current))
    assert density == pytest.approx(expected, rel=1e-6)
    assert 0.9 * r_channel < r_current < r_channel
    # below the physical density, by about 1 - theta^2
    assert density < FOUR_KT_27 * (r_channel + card.rs + card.rd) * (1 - factor ** 2 / 2)


def test_finger_below_its_contact_resistance_fails():
    card = madeup()
    with pytest.raises(kitnoise.KitNoiseError, match="does not exceed"):
        kitnoise.finger_density(card, card.rs + card.rd, 1.2, 0.3, 1.3, 27)


def test_gate_density_weights_each_device_by_its_share(kit):
    corners = fit.corners(LIMITS)
    rows = fit.load_tables(TABLES, {"tt_125": corners["tt_125"]})["tt_125"]
    gate = switch.gate_from_sizes(sizes.load(ROOT / "design" / "amux8" / "sizes.toml"))
    level = 1.5
    parts = [kitnoise.device_density(rows, device, 3.0, 125, level, "tt") for device in gate.devices()]
    total = sum(conductance for _, conductance in parts)
    expected = sum(weighted for weighted, _ in parts) / total ** 2
    assert kitnoise.gate_density(rows, gate, 3.0, 125, level, "tt") == pytest.approx(float(expected), rel=1e-12)
    # at 125 C theta stays well below 1, so the density lies between half and all of 4kT R_on
    physical = noise.switch_voltage(float(switch.on_resistance(rows, gate, 3.0, 125, level)), 125)
    assert 0.5 * physical < kitnoise.gate_density(rows, gate, 3.0, 125, level, "tt") < physical


@pytest.mark.parametrize("kit_value, reference, agrees", [
    (1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True), (0.8999, 1.0, False),
    (-1e-19, math.nan, True), (-1e-19, 1e-19, False), (1e-19, math.nan, False),
])
def test_kit_point_just_past_tolerance_and_signs(kit_value, reference, agrees):
    point = compare.kit_point("tt_27", 3.0, "vdd_2", 1.5, kit_value, reference)
    assert point["agrees"] is agrees
    assert point["negative_nan"] is (kit_value < 0 and math.isnan(reference))


def test_judge_fails_unlisted_and_agreeing_kit_misses():
    missed = compare.kit_point("tt_27", 3.0, "vdd_2", 1.5, 1.5, 1.0)
    assert compare.judge([missed], {}, {}) == ["1 kit .noise misses are not listed: tt_27 vdd_2"]
    assert compare.judge([missed], {}, {("tt_27", "vdd_2"): ("nfet", 1.5, 1.0)}) == []
    agreeing = compare.kit_point("tt_27", 3.0, "vdd_2", 1.5, 1.0, 1.0)
    assert compare.judge([agreeing], {}, {("tt_27", "vdd_2"): ("nfet", 1.5, 1.0)}) \
        == ["1 listed kit .noise misses now agree: tt_27 vdd_2"]


def test_pending_lists_every_kit_miss():
    rows = compare.pending_rows(compare.read_misses(ROOT / compare.KIT_MISSES), "noise_kit")
    pending = [" ".join(line.split()) for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("plan:miss:kit_noise_")]
    assert pending == [" ".join(row.split()) for row in rows]


def test_theta_and_smoothing_against_a_second_simulation(kit, tmp_path):
    """theta and g_ds / (Ids / Vds) of one nfet finger from the formulas, given ngspice's channel figures, against
    those solved from the .id and .rs terms of the same run"""
    card = kitnoise.card_of("nfet", 30.0, 1.0, "tt")
    names = []
    control = []
    for index, gate in enumerate((1.0, 2.2)):
        control += [f"alter vg dc = {gate}", "op"]
        for name in ("gds", "vth", "vdsat"):
            control += [f"let {name} = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[{name}]",
                        f'echo "{name}{index} = $&{name}"']
        control.append("noise v(out) vin lin 1 100k 100k 1")
        for name in ("id", "rs"):
            control += [f"let {name} = onoise.m.xn.msky130_fd_pr__nfet_g5v0d10v5.{name}",
                        f'echo "{name}{index} = $&{name}"']
        names += [f"{name}{index}" for name in ("gds", "vth", "vdsat", "id", "rs")]
        control.append("destroy all")
    deck = "\n".join([
        "* theta of one nfet finger at Vds = 0",
        f'.lib "{spice.kit_library()}" tt',
        ".temp 27",
        "vin in 0 dc 0 ac 1",
        "vg g 0 1.0",
        "xn in g out 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58",
        ".control", *control, ".endc", ".end", "",
    ])
    values = spice.run_one("theta", deck, names, tmp_path)
    found = []
    for index, gate in enumerate((1.0, 2.2)):
        channel_over = values[f"id{index}"] ** 2 / FOUR_KT_27
        partition_over = card.rs ** 2 * FOUR_KT_27 / values[f"rs{index}"] ** 2 - card.rs
        r_current = channel_over + partition_over
        solved = math.sqrt(partition_over / r_current)
        overdrive = gate - values[f"vth{index}"]
        assert kitnoise.theta(card, r_current, overdrive, 0.3, 27) == pytest.approx(solved, rel=0.005)
        smoothing = kitnoise.smoothing(card, values[f"vdsat{index}"])
        assert values[f"gds{index}"] * r_current == pytest.approx(smoothing, rel=0.01)
        found.append((solved, smoothing))
    # near threshold g_ds lies well below Ids / Vds, and theta grows with the drive
    assert found[0][1] < 0.9 < found[1][1]
    assert found[0][0] < 0.4 < 0.6 < found[1][0] < 0.75
