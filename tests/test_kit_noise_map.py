import importlib.util
import math

import pytest

from switch_sizer import fit, sizes, spice, switch

from conftest import ROOT, SIZES

spec = importlib.util.spec_from_file_location("kit_noise_map", ROOT / "probes" / "kit_noise_map.py")
kit_noise_map = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_noise_map)

LIMITS = ROOT / "signoff" / "amux8.limits.toml"
FOUR_KT_27 = 4 * 1.380649e-23 * 300.15
# one finger of 30 um: rsh * nrs of the card, (89.1 / w + 443.5) * 0.14 / w
R_END_OHM = (89.1 / 30 + 443.5) * 0.14 / 30
RNOIB_NFET = 0.38
TT_27 = {"name": "tt_27", "process": "tt", "temp": 27.0, "vdd": 3.0}
# two points of the tt 27 C nfet as ngspice prints them, the second past theta = 1
PRINTED = {
    "g": ("0.000722153", "0.00768809"),
    "r": ("1388.92", "134.238"),
    "n": ("4.148791e-09", "-NAN"),
    "t": ("1.721247e-17", "-5.89358e-19"),
    "id": ("1.717754e-17", "-6.24325e-19"),
    "rs": ("3.920875e-22", "4.303835e-22"),
    "rd": ("3.453668e-20", "3.453668e-20"),
}
POINTS = [(1.0, 0.0), (3.2, 0.0)]


def printed(points=2, **changes):
    values = {f"{name}_{index}": PRINTED[name][index % 2] for name in PRINTED for index in range(points)}
    values.update(changes)
    return [f"{name} = {value}" for name, value in values.items() if value is not None]


def printing(lines):
    return "cat <<'END'\n" + "\n".join(lines) + "\nEND"


def read(lines):
    values = spice.parse("\n".join(lines), kit_noise_map.names(POINTS), "deck", "log",
                         kit_noise_map.nan_allowed(POINTS))
    device = kit_noise_map.single_finger(gate(), "nfet")
    return kit_noise_map.rows(values, device, TT_27, POINTS)


def gate():
    return switch.gate_from_sizes(sizes.load(SIZES))


def terms(theta, conductance, resistance, temp_c=27.0):
    scale = 4 * 1.380649e-23 * (temp_c + 273.15)
    return (scale * (1 - theta ** 2) / conductance,
            scale * resistance ** 2 / (resistance + theta ** 2 / conductance),
            scale * resistance)


# grid and devices

def test_grid_keeps_the_gate_within_3v6():
    points = kit_noise_map.grid()
    assert len(points) == 31 + 26 + 21 + 16 + 11
    assert (0.6, 0.0) in points and (3.6, 0.0) in points and (1.6, 2.0) in points
    assert (1.7, 2.0) not in points
    assert all(vgs + vsb <= 3.6 + 1e-9 for vgs, vsb in points)


def test_one_finger_of_each_device():
    nfet, pfet = (kit_noise_map.single_finger(gate(), kind) for kind in ("nfet", "pfet"))
    assert (nfet.finger_um, nfet.l_um, nfet.fingers) == (30.0, 1.0, 1)
    assert (pfet.finger_um, pfet.l_um, pfet.fingers) == (17.0, 0.5, 1)
    deck = kit_noise_map.deck(pfet, TT_27, POINTS)
    assert "xd0 in g out b sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58" in deck
    assert "alter vg dc = -3.2" in deck and "noise v(out) vin lin 1 100000 100000 1" in deck


# reading the output

def test_printed_points_read_by_hand():
    first, second = read(printed())
    assert first["noise_v2_per_hz"] == pytest.approx(4.148791e-09 ** 2, rel=1e-9)
    # 1.72125e-17 V2/Hz / (4 * 1.380649e-23 * 300.15 K * 1388.92 Ohm)
    assert first["ratio"] == pytest.approx(0.74763, rel=1e-4)
    assert first["theta"] == pytest.approx(0.386, abs=0.001)
    assert first["theta_from"] == "rs"
    assert math.isnan(second["noise_v2_per_hz"]) and math.isnan(second["ratio"])
    assert second["theta"] > 1


@pytest.mark.parametrize("name", ["n_0", "id_1", "rs_0", "rd_1", "r_0", "g_1", "t_0"])
def test_missing_value_fails(name):
    with pytest.raises(spice.SpiceError, match=f"not printed: {name}"):
        read(printed(**{name: None}))


@pytest.mark.parametrize("name, word", [("n_0", "4.1e-9e"), ("n_1", "n/a"), ("id_0", "1.7.1e-17"), ("rs_1", "--")])
def test_garbled_value_fails(name, word):
    with pytest.raises(spice.SpiceError, match=f"{name} printed as"):
        read(printed(**{name: word}))


def test_line_without_value_fails():
    with pytest.raises(spice.SpiceError, match="not printed: rd_0"):
        read(printed(rd_0=""))


@pytest.mark.parametrize("name", ["id_1", "t_0", "r_0"])
def test_nan_outside_the_total_fails(name):
    with pytest.raises(spice.SpiceError, match=f"{name} is"):
        read(printed(**{name: "nan"}))


def test_nan_total_with_positive_squared_output_fails():
    with pytest.raises(kit_noise_map.MapError, match="prints nan"):
        read(printed(t_1="5.89358e-19"))


@pytest.mark.parametrize("scale, fails", [(1.00011, True), (1.00009, False), (0.99989, True), (0.99991, False)])
def test_squared_output_just_past_its_tolerance(scale, fails):
    lines = printed(t_0=f"{1.721247e-17 * scale:.7e}")
    if fails:
        with pytest.raises(kit_noise_map.MapError, match="squared output"):
            read(lines)
    else:
        read(lines)


def test_garbled_output_fails_the_run(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.chdir(ROOT)
    points = len(kit_noise_map.grid())
    fake_ngspice(printing(printed(points, id_7="1.7e-17x")))
    with pytest.raises(SystemExit, match="id_7 printed as"):
        kit_noise_map.main(["--out", str(tmp_path / "map"), "--corner", "tt_27"])
    assert not (tmp_path / "map" / "map.csv").exists()


def test_whole_run_writes_map_and_summary(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.chdir(ROOT)
    points = len(kit_noise_map.grid())
    fake_ngspice(printing(printed(points)))
    assert kit_noise_map.main(["--out", str(tmp_path / "map"), "--corner", "tt_27"]) == 0
    rows = (tmp_path / "map" / "map.csv").read_text().splitlines()
    assert rows[0].split(",") == list(kit_noise_map.COLUMNS)
    assert len(rows) == 1 + 2 * points
    assert (tmp_path / "map" / "ratio.png").stat().st_size > 0
    first = (tmp_path / "map" / "summary.csv").read_text().splitlines()[0]
    assert first.startswith("# generated by python3 probes/kit_noise_map.py --out")


def test_record_needs_every_corner(tmp_path):
    with pytest.raises(SystemExit, match="every corner"):
        kit_noise_map.main(["--out", str(tmp_path), "--corner", "tt_27", "--record"])


# theta and I

@pytest.mark.parametrize("theta, conductance", [(0.6, 2e-3), (0.38, 5e-6), (1.2, 7e-3)])
def test_theta_and_i_from_made_up_terms(theta, conductance):
    id_v2, reduced, full = terms(theta, conductance, R_END_OHM)
    for rs_v2, rd_v2 in ((reduced, full), (full, reduced)):
        assert kit_noise_map.solve_theta(id_v2, rs_v2, rd_v2, 27.0) == pytest.approx((theta, conductance), rel=1e-9)


def test_theta_by_hand():
    # theta 0.5, I 1 mS, R 2 Ohm: .id 4kT * 750, .rs 4kT * 4 / 252, .rd 4kT * 2
    solved = kit_noise_map.solve_theta(FOUR_KT_27 * 750, FOUR_KT_27 * 4 / 252, FOUR_KT_27 * 2, 27.0)
    assert solved == pytest.approx((0.5, 1e-3), rel=1e-9)


def test_terms_that_fit_no_theta_fail():
    with pytest.raises(kit_noise_map.MapError, match="no theta"):
        kit_noise_map.solve_theta(-FOUR_KT_27 * 1e4, FOUR_KT_27 * 1.9, FOUR_KT_27 * 2, 27.0)
    with pytest.raises(kit_noise_map.MapError, match="no theta"):
        kit_noise_map.solve_theta(FOUR_KT_27 * 750, 0.0, FOUR_KT_27 * 2, 27.0)


# summary

def row(vgs, vsb, ratio, device="nfet", corner="tt_27", predicted=None, r_out=1000.0):
    return {"device": device, "corner": corner, "vgs_v": vgs, "vsb_v": vsb, "ratio": ratio, "temp_c": 27.0,
            "r_out_ohm": r_out, "g_ds_s": 1e-3, "rd_v2_per_hz": 0.0,
            "predicted": ratio if predicted is None else predicted}


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_picks_least_and_greatest_in_either_order(reverse):
    found = [row(0.6, 0.0, 0.80), row(0.7, 0.0, 0.70), row(0.6, 0.5, 0.71), row(0.7, 0.5, 0.81),
             row(0.8, 0.0, math.nan)]
    line, = kit_noise_map.summary(found[::-1] if reverse else found)
    assert (line["ratio_least"], line["least_vgs_v"], line["least_vsb_v"]) == (0.70, 0.7, 0.0)
    assert (line["ratio_greatest"], line["greatest_vgs_v"], line["greatest_vsb_v"]) == (0.81, 0.7, 0.5)
    assert line["nan_from_vgs_v"] == 0.8


@pytest.mark.parametrize("ratio, below", [(0.8999, 0.7), (0.9001, None), (0.9, None)])
def test_summary_ratio_just_either_side_of_0_9(ratio, below):
    found = [row(0.6, 0.0, 0.95), row(0.7, 0.0, ratio), row(0.8, 0.5, 0.5)]
    line, = kit_noise_map.summary(found)
    assert line["below_0.9_vgs_v"] == below
    assert line["nan_from_vgs_v"] is None


def test_summary_without_a_finite_ratio_fails():
    with pytest.raises(kit_noise_map.MapError, match="no finite ratio"):
        kit_noise_map.summary([row(0.6, 0.0, math.nan)])


def test_committed_summary_covers_every_corner():
    lines = (ROOT / kit_noise_map.SUMMARY).read_text().splitlines()
    assert lines[0].startswith("# generated by python3 probes/kit_noise_map.py --out build/noise-map --record;")
    assert lines[1].split(",") == list(kit_noise_map.SUMMARY_COLUMNS)
    corners = fit.corners(LIMITS)
    assert sorted(line.split(",")[:2] for line in lines[2:]) == sorted(
        [device, corner] for device in ("nfet", "pfet") for corner in corners)


# one real run

@pytest.fixture(scope="module")
def tt_27_nfet(tmp_path_factory):
    points = [(0.6, 0.0), (1.0, 0.0)]
    device = kit_noise_map.single_finger(gate(), "nfet")
    deck = kit_noise_map.deck(device, TT_27, points)
    values = spice.run({"nfet_tt_27": (deck, kit_noise_map.names(points))}, tmp_path_factory.mktemp("runs"),
                       workers=1, may_be_nan=kit_noise_map.nan_allowed(points))
    return kit_noise_map.rows(values["nfet_tt_27"], device, TT_27, points)


def test_real_run_resistance_from_the_op_conductance(tt_27_nfet):
    for found in tt_27_nfet:
        hand = FOUR_KT_27 * (1 / found["g_ds_s"] + 2 * R_END_OHM)
        assert FOUR_KT_27 * found["r_out_ohm"] == pytest.approx(hand, rel=0.02)
        assert found["rd_v2_per_hz"] == pytest.approx(FOUR_KT_27 * R_END_OHM, rel=0.02)


def test_real_run_total_is_the_sum_of_its_terms(tt_27_nfet):
    for found in tt_27_nfet:
        parts = found["id_v2_per_hz"] + found["rs_v2_per_hz"] + found["rd_v2_per_hz"]
        assert found["noise_v2_per_hz"] == pytest.approx(parts, rel=0.01)


def test_real_run_theta_is_rnoib_in_weak_inversion(tt_27_nfet):
    assert tt_27_nfet[0]["theta"] == pytest.approx(RNOIB_NFET, rel=0.01)


@pytest.mark.xfail(strict=True, reason="ngspice gives 0.748 at 1.0 V: 1/I from the .id and .rs terms is 1218 Ohm "
                                       "against 1/g_ds of 1385 Ohm, and 1 - theta^2 is 0.851")
def test_real_run_ratio_at_1v(tt_27_nfet):
    assert 0.8 <= tt_27_nfet[1]["ratio"] <= 1.0


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_picks_worst_prediction_in_either_order(reverse):
    found = [row(1.0, 0.0, 0.80, predicted=0.78), row(1.5, 0.0, 0.60, predicted=0.66),
             row(2.0, 0.0, 0.40, predicted=0.20, r_out=2000.0), row(2.2, 0.0, 0.30, predicted=0.10, r_out=500.0),
             row(2.5, 0.0, math.nan, predicted=-0.1),
             row(3.0, 0.0, math.nan, predicted=0.05)]
    line, = kit_noise_map.summary(found[::-1] if reverse else found)
    # the third and fourth points' Re(Z_out) is not the channel's, so they are not compared
    assert line["predicted_worst_difference"] == pytest.approx(0.06)
    assert (line["predicted_worst_vgs_v"], line["predicted_worst_vsb_v"]) == (1.5, 0.0)
    assert (line["predicted_negative_at_nan"], line["predicted_missed_nan"]) == (1, 1)


def test_summary_without_a_channel_set_point_fails():
    with pytest.raises(kit_noise_map.MapError, match="no point where the channel sets"):
        kit_noise_map.summary([row(0.6, 0.0, 0.5, r_out=5000.0), row(0.7, 0.0, 0.5, r_out=20.0)])
