import math
import os
from pathlib import Path

import pytest

from switch_sizer import compare, fit, flicker, noise, sizes, spice, switch

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
SIZES = ROOT / "design" / "amux8" / "sizes.toml"
FOUR_KT_27C = 4 * noise.BOLTZMANN * 300.15
# ef of the kit's cards
KIT_EXPONENT = {"nfet": 0.89, "pfet": 0.88}


def row(device, length, width, beta, threshold, k_v2f, cox, saturation_gm):
    """a flat triode coefficient equal to the saturated one, 1/f and the lecture's gamma of 2/3"""
    return {"device": device, "l_um": length, "w_um": width, "beta_a_per_v2": beta, "vt0_v": threshold,
            "gamma_body": 0.0, "phi2f_v": 0.8, "theta_per_v": 0.0, "n_slope": 0.3, "cox_f_per_um2": cox,
            "flicker_k_v2f": k_v2f, "flicker_exponent": 1.0, "flicker_triode_k_v2f": k_v2f,
            "flicker_triode_slope_per_v": 0.0, "saturation_gm_s_per_um": saturation_gm, "saturation_gamma": 2 / 3}


@pytest.fixture
def linear_rows():
    """devices whose g_d0 is exactly beta W/L (Vgs - VT), so that every figure has a closed form"""
    return ([row("nfet", 1.0, width, 1e-4, 0.7, 2e-24, 2.5e-15, 8e-5) for width in (5.0, 14.0)]
            + [row("pfet", 0.5, width, 4e-5, 0.9, 4e-25, 2.4e-15, 4.8e-5) for width in (5.0, 14.0)])


@pytest.fixture
def linear_gate():
    return switch.Gate(switch.Device("nfet", 1.0, 10.0, 4), switch.Device("pfet", 0.5, 10.0, 10))


# hand calculation, input 1.5 V, 0.2 V across the gate, VDD 3.0 V
def test_loaded_gate_by_hand(linear_rows, linear_gate):
    bias = flicker.switch_bias(linear_rows, linear_gate, 3.0, 27, drop=0.2)
    nfet, pfet = bias.channels
    # nfet: 4e-3 A/V2 over Vov = 2.3 V - v from 1.3 V to 1.5 V; pfet: 8e-3 A/V2 over Vov = v - 0.9 V
    assert nfet.current_a == pytest.approx(7.2e-4, rel=1e-9)
    assert pfet.current_a == pytest.approx(8.0e-4, rel=1e-9)
    assert nfet.g_m == pytest.approx(8e-4, rel=1e-6)
    assert pfet.g_m == pytest.approx(1.6e-3, rel=1e-6)
    assert nfet.g_channel == pytest.approx(3.6e-3, rel=1e-9)
    assert (nfet.g_out, pfet.g_out) == pytest.approx((4e-3, 3.2e-3), rel=1e-9)
    # 1.3 V over 1.52 mA, and 7.2 mS + 1 / 855.26 Ohm
    assert bias.load_ohm == pytest.approx(855.263, rel=1e-5)
    assert bias.g_total == pytest.approx(8.369231e-3, rel=1e-6)


def test_loaded_gate_density_by_hand(linear_rows, linear_gate):
    bias = flicker.switch_bias(linear_rows, linear_gate, 3.0, 27, drop=0.2)
    # 2e-12 (0.8 mS / 8.3692 mS)^2 + 3.3333e-13 (1.6 mS / 8.3692 mS)^2 at 10 Hz
    assert flicker.switch_density(bias, 10.0) == pytest.approx(3.04570e-14, rel=1e-5)
    assert flicker.switch_density(bias, 100.0) == pytest.approx(3.04570e-15, rel=1e-5)


def test_loaded_gate_corner_and_thermal_by_hand(linear_rows, linear_gate):
    nfet, pfet = flicker.switch_bias(linear_rows, linear_gate, 3.0, 27, drop=0.2).channels
    # 2e-24 (0.8 mS)^2 / (4 k T 3.6 mS 2.5e-15 F/um2 40 um2)
    assert flicker.switch_corner(nfet, 27) == pytest.approx(2.14499e5, rel=1e-5)
    # 4e-25 (1.6 mS)^2 / (4 k T 4.0 mS 2.4e-15 F/um2 50 um2)
    assert flicker.switch_corner(pfet, 27) == pytest.approx(1.28700e5, rel=1e-5)
    assert flicker.switch_thermal(nfet, 27) == pytest.approx(FOUR_KT_27C * 3.6e-3, rel=1e-9)


def test_corner_meets_thermal_in_triode(linear_rows, linear_gate):
    bias = flicker.switch_bias(linear_rows, linear_gate, 3.0, 27, drop=0.2)
    for channel in bias.channels:
        corner = flicker.switch_corner(channel, 27)
        current = channel.g_m ** 2 * noise.flicker_voltage(channel.k_v2f, channel.cox_f_per_um2, channel.w_um,
                                                           channel.l_um, corner)
        assert current == pytest.approx(flicker.switch_thermal(channel, 27), rel=1e-9)


def test_saturated_finger_by_hand(linear_rows, linear_gate):
    nfet, pfet = linear_gate.devices()
    # g_m = g_d0 = 1e-4 A/V2 10 um / 1 um 0.8 V
    assert flicker.saturation_gm(linear_rows, nfet, 27) == pytest.approx(8e-4, rel=1e-9)
    assert flicker.saturation_gm(linear_rows, pfet, 27) == pytest.approx(4.8e-4, rel=1e-9)
    # 2e-24 / (2.5e-15 F/um2 10 um2 10 Hz)
    assert flicker.saturation_density(linear_rows, nfet, 10.0) == pytest.approx(8e-12, rel=1e-9)
    assert flicker.saturation_density(linear_rows, pfet, 100.0) == pytest.approx(3.33333e-13, rel=1e-5)
    # 2e-24 0.8 mS / (4 k T 2/3 2.5e-15 F/um2 10 um2)
    assert flicker.saturation_corner(linear_rows, nfet, 27) == pytest.approx(5.79148e6, rel=1e-5)
    assert flicker.saturation_thermal(linear_rows, nfet, 27) == pytest.approx(FOUR_KT_27C * 2 / 3 * 8e-4, rel=1e-9)


def test_kit_slope_and_gamma_by_hand(linear_rows, linear_gate):
    nfet, _ = linear_gate.devices()
    rows = [{**line, "flicker_exponent": 0.9, "saturation_gamma": 1.2} for line in linear_rows]
    # 2e-24 / (2.5e-15 F/um2 10 um2 10^0.9 Hz)
    assert flicker.saturation_density(rows, nfet, 10.0) == pytest.approx(8e-11 / 10 ** 0.9, rel=1e-9)
    assert flicker.saturation_thermal(rows, nfet, 27) == pytest.approx(FOUR_KT_27C * 1.2 * 8e-4, rel=1e-9)
    # (2e-24 0.8 mS / (4 k T 1.2 2.5e-15 F/um2 10 um2))^(1 / 0.9)
    corner = (2e-24 * 8e-4 / (FOUR_KT_27C * 1.2 * 2.5e-14)) ** (1 / 0.9)
    assert flicker.saturation_corner(rows, nfet, 27) == pytest.approx(corner, rel=1e-9)


def test_triode_coefficient_follows_the_overdrive(linear_rows, linear_gate):
    rows = [{**line, "flicker_triode_k_v2f": 1e-24, "flicker_triode_slope_per_v": 2.0} for line in linear_rows]
    nfet, _ = flicker.switch_bias(rows, linear_gate, 3.0, 27, drop=0.2).channels
    # the nfet's middle at 1.4 V leaves 0.9 V of overdrive, so k = 1e-24 (1 + 2 0.9)^2
    assert nfet.k_v2f == pytest.approx(1e-24 * 2.8 ** 2, rel=1e-3)
    assert fit.triode_coefficient(rows[0], 0.5) == pytest.approx(4e-24, rel=1e-12)


def test_drop_must_fit_below_the_input(linear_rows, linear_gate):
    for drop in (0.0, -0.1, 1.5):
        with pytest.raises(flicker.FlickerError, match="does not fit"):
            flicker.switch_bias(linear_rows, linear_gate, 3.0, 27, drop=drop)


# the corner read from the terms
def test_crossing_of_a_power_law_by_hand():
    freqs = [1.0, 10.0, 100.0, 1e3, 1e4]
    flicker_power = [1e-12 / freq for freq in freqs]
    assert flicker.crossing(freqs, flicker_power, [1e-15] * 5) == pytest.approx(1e3, rel=1e-12)
    assert flicker.crossing(freqs, flicker_power, [2e-15] * 5) == pytest.approx(500.0, rel=1e-12)


def test_crossing_interpolates_on_log_scales():
    # a factor of 2 above at 100 Hz and 2 below at 1 kHz meet at the geometric mean
    corner = flicker.crossing([10.0, 100.0, 1e3], [8e-15, 4e-15, 1e-15], [2e-15] * 3)
    assert corner == pytest.approx(math.sqrt(1e5), rel=1e-12)


def test_crossing_takes_the_first_fall():
    corner = flicker.crossing([1.0, 10.0, 100.0, 1e3], [4.0, 1.0, 4.0, 1.0], [2.0] * 4)
    assert corner == pytest.approx(math.sqrt(10.0), rel=1e-12)


@pytest.mark.parametrize("flicker_power, thermal, message", [
    ([4.0, 2.0, 1.0], [8.0] * 3, "does not exceed"),
    ([4.0, 3.0, 2.0], [1.0] * 3, "stays above"),
    ([4.0, math.nan, 1.0], [2.0] * 3, "flicker density"),
    ([4.0, 0.0, 1.0], [2.0] * 3, "flicker density"),
    ([4.0, 2.0, 1.0], [2.0, -2.0, 2.0], "thermal density"),
    ([4.0, 2.0, 1.0], [2.0, 2.0, math.inf], "thermal density"),
    ([4.0, 2.0], [2.0] * 3, "not one grid"),
])
def test_unusable_terms_fail(flicker_power, thermal, message):
    with pytest.raises(flicker.FlickerError, match=message):
        flicker.crossing([1.0, 10.0, 100.0][:len(flicker_power)], flicker_power, thermal)


def test_falling_frequencies_fail():
    with pytest.raises(flicker.FlickerError, match="do not rise"):
        flicker.crossing([1.0, 100.0, 10.0], [4.0, 2.0, 1.0], [2.0] * 3)


# tolerances
def point(kind, tool=100.0, reference=100.0):
    return compare._point(kind, "tt_27", 3.0, "nfet", math.nan, tool, reference, "ngspice .noise")


@pytest.mark.parametrize("kind", compare.FLICKER_KINDS)
def test_just_past_tolerance_misses_both_ways(kind):
    tolerance = compare.TOLERANCE_PCT[kind]
    assert point(kind, tool=100 + tolerance - 0.01)["agrees"]
    assert point(kind, tool=100 - tolerance + 0.01)["agrees"]
    assert not point(kind, tool=100 + tolerance + 0.01)["agrees"]
    assert not point(kind, tool=100 - tolerance - 0.01)["agrees"]
    assert not point(kind, tool=200.0)["agrees"]
    assert not point(kind, tool=50.0)["agrees"]


@pytest.mark.parametrize("kind", compare.FLICKER_KINDS)
def test_every_flicker_kind_is_reported(kind):
    assert kind in compare.REFERENCES
    assert kind in compare.TOLERANCE_PCT


@pytest.mark.parametrize("kind", [kind for kind in compare.FLICKER_KINDS if kind in compare.GATING])
def test_gating_flicker_miss_fails(kind):
    failures = compare.judge([point(kind, tool=300.0)], {})
    assert len(failures) == 1 and kind in failures[0]


def test_every_flicker_kind_gates_or_is_listed():
    assert set(compare.FLICKER_KINDS) == set(compare.FLICKER_LISTED) | {kind for kind in compare.FLICKER_KINDS
                                                                          if kind in compare.GATING}


@pytest.mark.parametrize("kind", compare.FLICKER_LISTED)
def test_listed_flicker_miss_is_judged_against_its_list(kind):
    found = [point(kind, tool=300.0)]
    assert compare.judge(found, {}) == [f"1 flicker misses are not listed: {kind} tt_27 nfet"]
    listed = {(kind, "tt_27", "nfet"): (300.0, 100.0)}
    assert compare.judge(found, {}, None, listed) == []
    assert compare.judge([point(kind)], {}, None, listed) == [f"1 listed flicker misses now agree: {kind} tt_27 nfet"]
    line = compare.flicker_report(found, {"tt_27": {}})[-1]
    assert line.startswith("| tt_27 |") and line.count("+200.0 (miss)") == 1


@pytest.mark.parametrize("text, message", [
    (None, "no list of flicker misses"),
    ("kind,corner\n", "header"),
    ("kind,corner,input,tool,ngspice\nflicker_switch_10hz,tt_27,vdd_2,1e-14\n", "4 fields"),
    ("kind,corner,input,tool,ngspice\nflicker_sat_10hz,tt_27,nfet,1e-14,2e-14\n", "names kind"),
    ("kind,corner,input,tool,ngspice\nflicker_switch_10hz,tt_27,vdd_2,1e-14,lots\n", "not a number"),
    ("kind,corner,input,tool,ngspice\nflicker_switch_10hz,tt_27,vdd_2,1e-14,2e-14\n"
     "flicker_switch_10hz,tt_27,vdd_2,1e-14,2e-14\n", "twice"),
])
def test_garbled_flicker_misses_fail(tmp_path, text, message):
    path = tmp_path / "misses.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_flicker_misses(path)


def test_pending_lists_every_flicker_miss():
    rows = compare.flicker_pending_rows(compare.read_flicker_misses(ROOT / compare.FLICKER_MISSES))
    pending = [" ".join(line.split()) for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("plan:miss:flicker_switch_")]
    assert pending == [" ".join(row.split()) for row in rows]


@pytest.mark.parametrize("errors, shown", [((10.0, -30.0), "-30.0"), ((-30.0, 10.0), "-30.0"), ((30.0, -10.0), "+30.0"),
                                           ((-10.0, 30.0), "+30.0")])
def test_report_shows_the_larger_error_in_either_order(errors, shown):
    found = [point("flicker_sat_10hz", tool=100 + error) for error in errors]
    assert compare._signed(found, "flicker_sat_10hz", "tt_27") == shown


# reading the runs
@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture
def chosen_gate():
    return switch.gate_from_sizes(sizes.load(SIZES))


def tt_27():
    corners = fit.corners(LIMITS)
    corner = corners["tt_27"]
    return {"tt_27": corner}, fit.load_tables(TABLES, {"tt_27": corner})


def made_up_values(gate):
    """printed values of a run whose terms follow 1/f and a white floor, with a corner at 1 MHz"""
    freqs = compare.flicker_grid()
    values = {"flicker_zout": 100.0, "flicker_gm_nfet": 2e-3, "flicker_gm_pfet": 1e-3}
    values.update({f"flicker_freq_{index}": float(freq) for index, freq in enumerate(freqs)})
    for vector in compare._flicker_vectors(gate):
        for index, freq in enumerate(freqs):
            values[f"{vector}_{index}"] = 1e-18 if vector.endswith("_id") else 1e-12 / freq
    return values


def test_made_up_run_gives_every_point(kit, chosen_gate):
    corners, tables = tt_27()
    found = compare.flicker_points(chosen_gate, corners, tables, {"tt_27": made_up_values(chosen_gate)})
    kinds = [point["kind"] for point in found]
    assert sorted(set(kinds)) == sorted(compare.FLICKER_KINDS)
    assert kinds.count("flicker_switch_corner") == 2 and kinds.count("flicker_sat_10hz") == 2
    for point in found:
        if point["kind"].endswith("_corner"):
            assert point["reference"] == pytest.approx(1e6, rel=1e-9)
    sat = [point for point in found if point["kind"] == "flicker_sat_10hz" and point["input"] == "nfet"][0]
    assert sat["reference"] == pytest.approx(1e-13 / 2e-3 ** 2, rel=1e-9)
    switch_100hz = [point for point in found if point["kind"] == "flicker_switch_100hz"][0]
    assert switch_100hz["reference"] == pytest.approx(2e-14, rel=1e-9)
    thermal = [point for point in found if point["kind"] == "flicker_switch_thermal"][0]
    assert thermal["reference"] == pytest.approx(1e-18 / 100.0 ** 2, rel=1e-9)


@pytest.mark.parametrize("name, value, message", [
    ("flicker_switch_nfet_1overf_7", None, "printed no flicker_switch_nfet_1overf_7"),
    ("flicker_zout", None, "printed no flicker_zout"),
    ("flicker_sat_pfet_id_0", math.nan, "flicker_sat_pfet_id_0 is nan"),
    ("flicker_switch_pfet_id_3", 0.0, "flicker_switch_pfet_id_3 is 0.0"),
    ("flicker_gm_nfet", -1e-3, "flicker_gm_nfet is -0.001"),
    ("flicker_freq_5", 12.0, "not the grid"),
    ("flicker_sat_nfet_id_0", 1.0, "no flicker corner of the nfet in saturation"),
])
def test_garbled_or_missing_run_fails(kit, chosen_gate, name, value, message):
    corners, tables = tt_27()
    values = made_up_values(chosen_gate)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(compare.CompareError, match=message):
        compare.flicker_points(chosen_gate, corners, tables, {"tt_27": values})


def test_deck_holds_the_flicker_part(kit, chosen_gate):
    corners, tables = tt_27()
    driver = switch.Gate(switch.Device("nfet", 0.5, 2.0, 1), switch.Device("pfet", 0.5, 5.0, 1))
    deck, names = compare.corner_deck(chosen_gate, corners["tt_27"], tables["tt_27"], driver)
    assert "xfsw fin fout vdd zero vdd gate" in deck
    assert f"noise v(fout) vfin {compare.FLICKER_SWEEP} 1" in deck
    assert {"flicker_zout", "flicker_gm_pfet", "flicker_sat_pfet_1overf_45"} <= set(names)


@pytest.mark.parametrize("lines, message", [
    ("", "values not printed"),
    ("echo 'noise simulation(s) aborted'", "aborted"),
    ("echo 'flicker_zout = nan'", "flicker_zout is nan"),
    ("echo 'flicker_zout = lots'", "not a number"),
])
def test_garbled_ngspice_output_fails(kit, chosen_gate, fake_ngspice, tmp_path, lines, message):
    corners, tables = tt_27()
    fake_ngspice(lines)
    elements, control, names = compare.flicker_part(chosen_gate, corners["tt_27"], tables["tt_27"])
    with pytest.raises(spice.SpiceError, match=message):
        spice.run({"tt_27": ("\n".join(elements + control), names)}, tmp_path / "runs", 1)


# one run of ngspice at tt 27 C
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    gate = switch.gate_from_sizes(sizes.load(SIZES))
    corners, tables = tt_27()
    corner = corners["tt_27"]
    elements, control, names = compare.flicker_part(gate, corner, tables["tt_27"])
    deck = "\n".join([
        "* flicker part of the comparison at tt_27",
        f'.lib "{spice.kit_library()}" {corner["process"]}',
        f".temp {corner['temp']:g}",
        *compare.subcircuit(gate),
        f"vdd vdd 0 {corner['vdd']:g}",
        "vzero zero 0 0",
        *elements,
        ".control", *control, ".endc", ".end", "",
    ])
    results = spice.run({"tt_27": (deck, names)}, tmp_path_factory.mktemp("flicker"), 1)
    return compare.flicker_points(gate, corners, tables, results)


def by_kind(found, kind):
    return [point for point in found if point["kind"] == kind]


def test_simulated_figures_are_finite(simulated):
    assert len(simulated) == 14
    for point in simulated:
        assert math.isfinite(point["reference"]) and point["reference"] > 0
        assert math.isfinite(point["tool"]) and point["tool"] > 0


def test_simulated_gating_kinds_agree(simulated):
    for kind in compare.GATING:
        for point in by_kind(simulated, kind):
            assert point["agrees"], point


def test_simulated_corners_lie_above_100_hz(simulated):
    # the corners of the kit's 5 V devices are far above the audio band, so 10 and 100 Hz are flicker alone
    for kind in ("flicker_switch_corner", "flicker_sat_corner"):
        for point in by_kind(simulated, kind):
            assert point["reference"] > 1e4


@pytest.mark.parametrize("kind", compare.FLICKER_KINDS)
def test_simulated_kind_agrees(simulated, kind):
    for point in by_kind(simulated, kind):
        assert point["agrees"], point


@pytest.mark.parametrize("kind, freq", [("flicker_sat_10hz", 10.0), ("flicker_sat_100hz", 100.0)])
def test_simulated_saturation_follows_the_kit_exponent(simulated, kind, freq):
    # with 1/f in place of the kit's f^-ef the tool would read (1 - 10^-ef) / 0.9 f^(ef - 1) of it, 25 % to 45 % low
    for point in by_kind(simulated, kind):
        exponent = KIT_EXPONENT[point["input"]]
        assert abs(point["error_pct"]) < 1.0
        assert abs(100 * ((1 - 10 ** -exponent) / 0.9 * freq ** (exponent - 1) - 1)) > 20
