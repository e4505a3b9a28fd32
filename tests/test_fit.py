import copy
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from switch_sizer import cli, fit, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
NFET_PARAMS = (1.8e-4, 0.83, 0.42, 0.48, 0.36, 0.95)
PFET_PARAMS = (4.4e-5, 0.93, 0.55, 0.81, 0.19, 0.96)
LENGTH_UM = 0.5
WIDTH_UM = 5.0
TEMP_C = 27
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
SHAPE = "w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58"


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture
def all_corners():
    return fit.corners(LIMITS)


@pytest.fixture
def edited_table(edited_copy):
    return lambda corner, old, new: edited_copy(TABLES / f"{corner}.csv", old, new)


@pytest.fixture
def edited_limits(edited_copy):
    return lambda old, new: edited_copy(LIMITS, old, new)


@pytest.mark.parametrize("params", [NFET_PARAMS, PFET_PARAMS], ids=["nfet", "pfet"])
def test_synthetic_recovery(params):
    vgs, vsb = fit.grid()
    g = fit.conductance(params, vgs, vsb, LENGTH_UM, WIDTH_UM, TEMP_C)
    fitted, errors = fit.fit_conductance(vgs, vsb, g, LENGTH_UM, WIDTH_UM, TEMP_C)
    assert fitted[0] == pytest.approx(params[0], rel=0.01)
    assert fitted[1] == pytest.approx(params[1], rel=0.01)
    assert errors["fit_error_pct"] < 1


def nearest(vgs, bias, above):
    row = int(round(bias / fit.VSB_STEP_V))
    target = fit.threshold(NFET_PARAMS, bias) + above
    return row, int(np.argmin(np.abs(vgs[row] - target)))


@pytest.mark.parametrize("near_pct, strong_pct", [(8, -3), (-3, 8)])
def test_errors_take_the_largest(near_pct, strong_pct):
    vgs, vsb = fit.grid()
    g = fit.conductance(NFET_PARAMS, vgs, vsb, LENGTH_UM, WIDTH_UM, TEMP_C)
    near = nearest(vgs, 0.0, fit.NEAR_BAND_V / 2)
    strong = nearest(vgs, 1.0, fit.NEAR_BAND_V + 0.8)
    above = vgs - fit.threshold(NFET_PARAMS, vsb)
    assert 0 < above[near] < fit.NEAR_BAND_V < above[strong]
    # the error is the model against the data, so the data carry 1 / (1 + error)
    g[near] /= 1 + near_pct / 100
    g[strong] /= 1 + strong_pct / 100
    errors = fit.errors(NFET_PARAMS, vgs, vsb, g, LENGTH_UM, WIDTH_UM, TEMP_C)
    assert errors["near_error_pct"] == pytest.approx(abs(near_pct), rel=1e-3)
    assert errors["strong_error_pct"] == pytest.approx(abs(strong_pct), rel=1e-3)
    assert errors["fit_error_pct"] == pytest.approx(8, rel=1e-3)


def test_committed_table_loads(all_corners):
    rows = fit.read_table(TABLES / "tt_27.csv", all_corners["tt_27"])
    assert len(rows) == 24
    assert {row["device"] for row in rows} == {"nfet", "pfet"}
    assert all(row["leak_a_per_um"] is None for row in rows)


def edited_field(text, column, value):
    lines = text.splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith(("nfet,", "pfet,")))
    fields = lines[first].rstrip("\n").split(",")
    if value is None:
        del fields[fit.COLUMNS.index(column)]
    else:
        fields[fit.COLUMNS.index(column)] = value
    lines[first] = ",".join(fields) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("corner, column, value, message", [
    ("tt_27", "vt0_v", "0.8323x", "vt0_v is '0.8323x', not a number"),
    ("tt_27", "vt0_v", "nan", "vt0_v is nan"),
    ("tt_27", "fit_error_pct", None, f"has {len(fit.COLUMNS) - 1} fields, not {len(fit.COLUMNS)}"),
    ("tt_125", "leak_a_per_um", "", "leak_a_per_um is ''"),
])
def test_garbled_table_fails(tmp_path, all_corners, corner, column, value, message):
    path = tmp_path / f"{corner}.csv"
    path.write_text(edited_field((TABLES / f"{corner}.csv").read_text(), column, value))
    with pytest.raises(fit.FitError, match=message):
        fit.read_table(path, all_corners[corner])


def test_table_missing_column_fails(edited_table, all_corners):
    path = edited_table("tt_27", "cov_f_per_um,", "")
    with pytest.raises(fit.FitError, match="header .*missing cov_f_per_um"):
        fit.read_table(path, all_corners["tt_27"])


def test_missing_corner_table_fails(tmp_path, all_corners):
    for name in all_corners:
        if name != "ss_m40":
            shutil.copy(TABLES / f"{name}.csv", tmp_path)
    with pytest.raises(fit.FitError, match="no fit table for corner ss_m40"):
        fit.load_tables(tmp_path, all_corners)


@pytest.fixture
def committed(all_corners):
    return {"tt_27": fit.read_table(TABLES / "tt_27.csv", all_corners["tt_27"])}


@pytest.mark.parametrize("change_pct, reported", [(0.6, True), (-0.6, True), (0.4, False), (-0.4, False)])
def test_differences_tolerance(committed, change_pct, reported):
    fresh = copy.deepcopy(committed)
    fresh["tt_27"][0]["beta_a_per_v2"] *= 1 + change_pct / 100
    found = fit.differences(committed, fresh, cli.CHECK_TOLERANCE_PCT)
    if reported:
        assert len(found) == 1
        assert "tt_27 ('nfet', 0.5, 5.0) beta_a_per_v2" in found[0]
    else:
        assert found == []


def test_differences_missing_row(committed):
    fresh = copy.deepcopy(committed)
    del fresh["tt_27"][3]
    assert fit.differences(committed, fresh, cli.CHECK_TOLERANCE_PCT) == [
        "tt_27 ('nfet', 0.6, 5.0): missing from the refit"]


def test_differences_missing_corner(committed):
    assert fit.differences(committed, {}, cli.CHECK_TOLERANCE_PCT) == ["tt_27: not refitted"]


def test_unknown_corner_fails(all_corners):
    with pytest.raises(fit.FitError, match="unknown corner nokit"):
        fit.select(all_corners, ["nokit"])


def test_unknown_device_fails():
    with pytest.raises(fit.FitError, match="unknown device 'nokit'"):
        fit.check_device("nokit")


def test_unknown_kit_fails(edited_limits):
    path = edited_limits('kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(fit.FitError, match="kit is 'nokit'"):
        fit.corners(path)


def test_unknown_process_fails(kit):
    with pytest.raises(fit.FitError, match="process 'nokit'"):
        fit.check_process("nokit", spice.kit_sections())


def test_committed_limits_give_15_corners(all_corners):
    assert len(all_corners) == 15


def test_missing_limits_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no such limits file"):
        fit.corners(tmp_path / "none.toml")


def test_garbled_limits_fails(edited_limits):
    path = edited_limits("vdd = 3.0", "vdd = 3.0.0")
    with pytest.raises(fit.FitError, match="not valid TOML"):
        fit.corners(path)


def test_command_unknown_corner(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["fit", "--corner", "nokit"]) == 1
    assert "error: unknown corner nokit" in capsys.readouterr().err


def test_command_unknown_device(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    # a fit that went ahead would rewrite the committed tables without --out
    arguments = ["fit", "--device", "nokit", "--corner", "tt_27",
                 "--out", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs")]
    assert cli.main(arguments) == 1
    assert "error: unknown device 'nokit'" in capsys.readouterr().err


def committed_row(all_corners, device="nfet"):
    rows = fit.read_table(TABLES / "tt_27.csv", all_corners["tt_27"])
    return fit.lookup(rows, device, LENGTH_UM, WIDTH_UM)


@pytest.mark.parametrize("device", [
    "nfet",
    pytest.param("pfet", marks=pytest.mark.xfail(strict=True, reason=(
        "the pfet's fitted beta per square, 4.42e-5 A/V2, is 10 % under the two-point hand calculation, "
        "4.93e-5 A/V2; listed in signoff/pending"))),
])
def test_hand_calculation_at_tt_27(kit, tmp_path, all_corners, device):
    model = fit.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    gates = (1.8, 2.6)
    deck = "\n".join([
        f"hand calculation of the {device} at tt_27",
        f'.lib "{spice.kit_library()}" tt',
        ".temp 27",
        f"vga ga 0 {sign * gates[0]:g}",
        f"vgb gb 0 {sign * gates[1]:g}",
        f"xa 0 ga 0 0 {model} {SHAPE}",
        f"xb 0 gb 0 0 {model} {SHAPE}",
        ".control",
        "op",
        *[f"let {name}_{end} = @m.x{end}.m{model}[{name}]" for end in "ab" for name in ("gds", "vth")],
        *[f'echo "{name}_{end} = $&{name}_{end}"' for end in "ab" for name in ("gds", "vth")],
        ".endc",
        ".end",
        "",
    ])
    expected = [f"{name}_{end}" for end in "ab" for name in ("gds", "vth")]
    values = spice.run_one("hand", deck, expected, tmp_path)
    # gm is zero at vds = 0, so gds is the channel conductance g_d0
    vth = abs(values["vth_a"])
    overdrive = np.array([gates[0] - vth, gates[1] - abs(values["vth_b"])])
    ratio = overdrive / np.array([values["gds_a"], values["gds_b"]])
    slope = (ratio[1] - ratio[0]) / (overdrive[1] - overdrive[0])
    hand = 1 / (ratio[0] - slope * overdrive[0]) * LENGTH_UM / WIDTH_UM
    row = committed_row(all_corners, device)
    beta_difference = abs(row["beta_a_per_v2"] / hand - 1)
    vt0_difference = abs(row["vt0_v"] / vth - 1)
    assert abs(2 * row["beta_a_per_v2"] / hand - 1) > 0.05
    assert 0 < vt0_difference < 0.05
    assert 0 < beta_difference < 0.05


def test_flicker_at_tt_27(kit, tmp_path, all_corners):
    low, high = fit.NOISE_FREQS_HZ[0], fit.NOISE_FREQS_HZ[-1]
    deck = "\n".join([
        "flicker noise of the nfet at tt_27",
        f'.lib "{spice.kit_library()}" tt',
        ".temp 27",
        f"vgn g 0 dc {fit.NOISE_VGS_V:g} ac 1",
        f"vdn d 0 {fit.NOISE_VDS_V:g}",
        f"xn d g 0 0 {MODEL} {SHAPE}",
        "hn out 0 vdn 1",
        ".control",
        "op",
        f"let gm = @m.xn.m{MODEL}[gm]",
        'echo "gm = $&gm"',
        f"noise v(out) vgn dec 1 {low:g} {high:g}",
        "setplot noise1",
        *(line for index in range(3) for line in (f"let s{index} = onoise_spectrum[{index}]",
                                                   f'echo "s{index} = $&s{index}"')),
        ".endc",
        ".end",
        "",
    ])
    values = spice.run_one("flicker", deck, ["gm", "s0", "s1", "s2"], tmp_path)
    row = committed_row(all_corners)
    # the ccvs turns the drain current into volts at one ohm; the kit's nfet falls as f^-0.89
    power = [values[f"s{index}"] ** 2 for index in range(3)]
    assert row["flicker_exponent"] == pytest.approx(math.log10(power[0] / power[1]), abs=0.01)
    assert row["flicker_exponent"] == pytest.approx(0.89, abs=0.005)
    flicker = power[0] / values["gm"] ** 2 * row["cox_f_per_um2"] * WIDTH_UM * LENGTH_UM
    assert abs(row["flicker_k_v2f"] / flicker - 1) < 0.05
    assert abs(2 * row["flicker_k_v2f"] / flicker - 1) > 0.05


@pytest.mark.parametrize("power, exponent", [((1.0, 0.1, 0.01), 1.0), ((1.0 + 1e-6, 0.1 + 1e-6, 0.01 + 1e-6), 1.0),
                                             ((1.0, 10 ** -0.89, 10 ** -1.78), 0.89)])
def test_flicker_exponent_by_hand(power, exponent):
    assert fit.flicker_exponent(power) == pytest.approx(exponent, abs=1e-9)
    assert fit.flicker_at_1hz(power, exponent) == pytest.approx(1.0, rel=1e-5)


@pytest.mark.parametrize("power", [(1.0, 1.0, 0.5), (1.0, 0.1, 0.2), (math.nan, 0.1, 0.01), (1.0, 0.1, 0.0)])
def test_flicker_that_does_not_fall_fails(power):
    with pytest.raises(fit.FitError, match="do not fall"):
        fit.flicker_exponent(power)


@pytest.mark.parametrize("reverse", [False, True])
def test_triode_line_by_hand(reverse):
    points = [(0.5, 4e-24), (2.0, 25e-24)]
    # roots 2e-12 and 5e-12 on a line of 2e-12 per volt through 1e-12 at zero overdrive
    k_zero, slope = fit.triode_line(points[::-1] if reverse else points)
    assert k_zero == pytest.approx(1e-24, rel=1e-9)
    assert slope == pytest.approx(2.0, rel=1e-9)
    row = {"flicker_triode_k_v2f": k_zero, "flicker_triode_slope_per_v": slope}
    assert fit.triode_coefficient(row, 2.0) == pytest.approx(25e-24, rel=1e-9)


@pytest.mark.parametrize("points", [[(0.5, 4e-24), (0.5, 9e-24)], [(0.5, 0.0), (2.0, 25e-24)]])
def test_unusable_triode_points_fail(points):
    with pytest.raises(fit.FitError, match="unusable"):
        fit.triode_line(points)


def test_saturation_gamma_by_hand():
    # 4 k T at 300.15 K times 1 mS is 1.65757e-23 A2/Hz, with 1e-22 of flicker at 1 GHz taken off
    flicker = 1e-22 * fit.THERMAL_FREQ_HZ ** 0.9
    assert fit.saturation_gamma(1.65757e-23 + 1e-22, flicker, 0.9, 1e-3, 27) == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("power, g_m", [(1e-22, 1e-3), (2e-20, 0.0), (math.nan, 1e-3)])
def test_unusable_thermal_point_fails(power, g_m):
    with pytest.raises(fit.FitError, match="not positive"):
        fit.saturation_gamma(power, 1e-22 * fit.THERMAL_FREQ_HZ ** 0.9, 0.9, g_m, 27)


def test_triode_line_through_a_negative_root_fails():
    with pytest.raises(fit.FitError, match="extrapolates"):
        fit.triode_line([(1.0, 1e-24), (1.5, 16e-24)])


@pytest.mark.parametrize("width, chosen", [(6.0, 5.0), (13.0, 14.0)])
def test_lookup_takes_nearest_width_in_either_order(all_corners, width, chosen):
    rows = fit.read_table(TABLES / "tt_27.csv", all_corners["tt_27"])
    for ordered in (rows, rows[::-1]):
        assert fit.lookup(ordered, "pfet", 0.8, width)["w_um"] == chosen


def test_lookup_of_missing_length_fails(all_corners):
    rows = fit.read_table(TABLES / "tt_27.csv", all_corners["tt_27"])
    with pytest.raises(fit.FitError, match="no nfet row at l = 0.7 um"):
        fit.lookup(rows, "nfet", 0.7)
