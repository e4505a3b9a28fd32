import importlib.util
import math
import os
from pathlib import Path

import pytest

from switch_sizer import noise, sizes, spice, switch

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_attempts", ROOT / "probes" / "noise_attempts.py")
attempts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(attempts)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
FOUR_KT = 4 * noise.BOLTZMANN * noise.kelvin(27)
CORNER = {"name": "tt_27", "process": "tt", "temp": 27.0, "vdd": 3.0}
CARDS = f"""* kit cards
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.model nshort.1 nmos
+ fnoimod = 1 tnoimod = 1 diomod = 1
.ends sky130_fd_pr__nfet_01v8
.subckt  {NFET}  d g s b  mult=1
.param  l = 1 w = 1 nrs = {{0.14/w}}
+ swx_vth = {{sw_vth0_{NFET}+sw_vth0_{NFET}_mc}}
M{NFET}  d g s b nhv_model l = {{l}} w = {{w}}
* tnoimod = 1 in a comment stays
.model nhv_model.1 nmos
+ level = 54 version = 4.5
+ fnoimod = 1 tnoimod = 1 diomod = 1
+ rnoia = 0.794 rnoib = 0.38
.model nhv_model.2 nmos
+ fnoimod = 1 tnoimod=1 diomod = 1
.ends {NFET}
.subckt  {PFET}  d g s b  mult=1
M{PFET}  d g s b phv_model l = {{l}} w = {{w}}
.model phv_model.1 pmos
+ fnoimod = 1 tnoimod = 1 diomod = 1
.ends {PFET}
"""


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_shares_by_hand():
    # g = 4 mS, shares 3/4 and 1/4
    assert attempts.shares(4e-18, 3e-3, 2e-18, 1e-3) == pytest.approx(4e-18 * 0.5625 + 2e-18 * 0.0625, rel=1e-12)
    assert attempts.shares(2e-18, 1e-3, 4e-18, 3e-3) == pytest.approx(2.375e-18, rel=1e-12)
    # densities swapped between the devices
    assert attempts.shares(2e-18, 3e-3, 4e-18, 1e-3) == pytest.approx(1.375e-18, rel=1e-12)


def test_shares_of_two_thermal_channels_give_4kt_over_g():
    g_n, g_p = 7e-3, 2e-3
    figure = attempts.shares(FOUR_KT / g_n, g_n, FOUR_KT / g_p, g_p)
    assert figure == pytest.approx(FOUR_KT / (g_n + g_p), rel=1e-12)


def test_shares_reject_a_bad_conductance():
    for g_n, g_p in ((-1e-3, 2e-3), (math.nan, 2e-3), (1e-3, math.inf), (0.0, 0.0)):
        with pytest.raises(attempts.AttemptError):
            attempts.shares(1e-18, g_n, 1e-18, g_p)


def test_negative_density_stays_a_miss():
    figure = attempts.shares(math.nan, 3e-3, 2e-18, 1e-3)
    assert math.isnan(figure)
    assert not attempts.within(attempts.difference_pct(figure, 1e-18))


def test_tolerance_edges():
    assert attempts.within(9.99) and attempts.within(-9.99)
    assert not attempts.within(10.01) and not attempts.within(-10.01)
    assert not attempts.within(math.nan)
    assert attempts.difference_pct(2e-18, 1e-18) == pytest.approx(100.0)
    assert attempts.difference_pct(1e-18, 2e-18) == pytest.approx(-50.0)
    assert math.isnan(attempts.difference_pct(1e-18, math.nan))


def test_feed_puts_the_bias_across_the_switch():
    r_on = 100.0
    for level, bias in ((0.75, 0.01), (2.25, 0.1)):
        feed = attempts.feed_voltage(level, bias, r_on, 3.0)
        output = level + (feed - level) * r_on / (r_on + attempts.FEED_OHM)
        assert abs(output - level) == pytest.approx(bias, rel=1e-9)
        assert 0 <= output <= 3.0
    assert attempts.feed_voltage(0.75, 0.01, r_on, 3.0) == pytest.approx(0.75 + 0.01 * 1001)


def test_feed_resistor_taken_off_by_hand():
    z_switch = 100.0
    z_node = 1 / (1 / z_switch + 1 / attempts.FEED_OHM)
    assert attempts.switch_impedance(z_node) == pytest.approx(z_switch, rel=1e-9)
    assert attempts.open_density(1e-18, z_node, z_switch) == pytest.approx(1e-18 * (1 + 1e-3) ** 2, rel=1e-9)


def changed(original, copy):
    """pairs of lines that differ, from the two subckts of the original in the order copied"""
    lines = original.splitlines()
    body = []
    for device in (NFET, PFET):
        start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", device])
        end = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"])
        body += lines[start:end + 1]
    copied = copy.splitlines()
    assert len(copied) == len(body)
    return [(old, new) for old, new in zip(body, copied) if old != new]


def test_copy_renames_the_two_subckts_and_sets_tnoimod_0():
    copy = attempts.tnoimod_copy(CARDS)
    differences = changed(CARDS, copy)
    renames = [(old, new) for old, new in differences if "tnoimod" not in old]
    assert renames == [
        (f".subckt  {NFET}  d g s b  mult=1", f".subckt  {NFET}_tnoimod0  d g s b  mult=1"),
        (f".ends {NFET}", f".ends {NFET}_tnoimod0"),
        (f".subckt  {PFET}  d g s b  mult=1", f".subckt  {PFET}_tnoimod0  d g s b  mult=1"),
        (f".ends {PFET}", f".ends {PFET}_tnoimod0"),
    ]
    noise_lines = [(old, new) for old, new in differences if "tnoimod" in old]
    assert len(noise_lines) == 3
    for old, new in noise_lines:
        assert new == attempts.TNOIMOD.sub("tnoimod = 0", old)
    assert "sky130_fd_pr__nfet_01v8" not in copy
    assert f"sw_vth0_{NFET}+sw_vth0_{NFET}_mc" in copy and f"M{NFET}  d g s b nhv_model" in copy
    assert "* tnoimod = 1 in a comment stays" in copy


def test_copy_of_the_kit_cards(kit):
    source = spice.kit_library().parent / "continuous" / "models_fet.spice"
    original = source.read_text()
    copy = attempts.tnoimod_copy(original)
    differences = changed(original, copy)
    noise_lines = [(old, new) for old, new in differences if attempts.TNOIMOD.search(old)]
    assert len(differences) - len(noise_lines) == 4
    assert len(noise_lines) == sum(1 for line in copy.splitlines() if line.lower().startswith(".model"))
    assert all(new == old.replace("tnoimod = 1", "tnoimod = 0") for old, new in noise_lines)


@pytest.mark.parametrize("broken, message", [
    (CARDS.replace(f".ends {PFET}\n", ""), "not closed"),
    (CARDS.replace(f".subckt  {PFET}", ".subckt  other_pfet").replace(f".ends {PFET}", ".ends other_pfet"),
     "no subckt"),
    (CARDS.replace("tnoimod=1", "tnoimod=2"), "tnoimod = 2"),
    (CARDS.replace("tnoimod = 1 diomod = 1\n.ends " + PFET, "diomod = 1\n.ends " + PFET), "sets no tnoimod"),
    (CARDS.replace(f".ends {NFET}", f".ends {PFET}"), "closed by"),
])
def test_copy_fails_on_broken_cards(broken, message):
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.tnoimod_copy(broken)


def test_only_the_two_models_are_renamed():
    line = f"xn0 in gn out 0 {NFET} w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58"
    assert attempts.renamed([line]) == [line.replace(NFET, NFET + "_tnoimod0")]
    assert attempts.renamed(["xother a b c d sky130_fd_pr__nfet_01v8 w=1"]) == [
        "xother a b c d sky130_fd_pr__nfet_01v8 w=1"]


def test_source_names_cover_every_finger():
    gate = switch.gate_from_sizes(sizes.load(ROOT / "design" / "amux8" / "sizes.toml"))
    names = attempts.source_names(gate, "xb10mv")
    fingers = gate.nfet.fingers + gate.pfet.fingers
    assert len(names) == fingers * (len(attempts.THERMAL_SOURCES) + 1)
    assert f"onoise.m.xb10mv.xn0.m{NFET}.id" in names
    assert f"onoise.m.xb10mv.xp{gate.pfet.fingers - 1}.m{PFET}.1overf" in names


def values_for_one_level(reference_ohm=100.0):
    """the three decks' values of one level: the bias attempts read 20 % low, tnoimod = 0 5 % high and the
    shares 15 % low"""
    z_node = 1 / (1 / reference_ohm + 1 / attempts.FEED_OHM)
    loading = (z_node / reference_ohm) ** 2
    bias = {"zre_0": reference_ohm}
    for tag, volts in attempts.BIASES:
        feed = FOUR_KT * z_node**2 / attempts.FEED_OHM
        thermal = 0.8 * FOUR_KT * reference_ohm * loading
        bias.update({f"zre_{tag}_0": z_node, f"zim_{tag}_0": 0.0, f"vds_{tag}_0": volts, f"thermal_{tag}_0": thermal,
                     f"flicker_{tag}_0": 0.0, f"feed_{tag}_0": feed, f"total_{tag}_0": thermal + feed})
    tnoimod = {"zre_0": reference_ohm, "zcopy_0": reference_ohm, "noise_0": 1.05 * FOUR_KT * reference_ohm}
    each = 2 * reference_ohm
    alone = {"zre_0": reference_ohm, "znre_0": each, "znim_0": 0.0, "zpre_0": each, "zpim_0": 0.0,
             "sn_0": 0.85 * FOUR_KT * each, "sp_0": 0.85 * FOUR_KT * each, "gate_0": 0.85 * FOUR_KT * reference_ohm}
    return bias, tnoimod, alone


def points(bias, tnoimod, alone):
    return attempts.corner_points(CORNER, [1.5], bias, tnoimod, alone)


def test_one_level_by_hand():
    (row,) = points(*values_for_one_level())
    assert row["reference"] == pytest.approx(FOUR_KT * 100.0, rel=1e-12)
    for tag, _ in attempts.BIASES:
        assert row[f"bias_{tag}_pct"] == pytest.approx(-20.0, abs=1e-6)
    assert row["tnoimod0_pct"] == pytest.approx(5.0, abs=1e-6)
    assert row["shares_pct"] == pytest.approx(-15.0, abs=1e-6)
    assert row["shares"] == pytest.approx(0.85 * FOUR_KT * 100.0, rel=1e-9)


@pytest.mark.parametrize("deck, name", [(0, "thermal_10mv_0"), (0, "zim_100mv_0"), (1, "noise_0"), (1, "zcopy_0"),
                                        (2, "sp_0"), (2, "gate_0"), (2, "zre_0")])
def test_missing_figure_fails(deck, name):
    decks = values_for_one_level()
    del decks[deck][name]
    with pytest.raises(attempts.AttemptError, match=name):
        points(*decks)


SECOND_COMPUTATIONS = [(0, "feed_10mv_0", attempts.CHECK_MATCH), (0, "total_100mv_0", attempts.TOTAL_MATCH),
                       (1, "zcopy_0", attempts.COPY_MATCH), (2, "gate_0", attempts.SHARES_MATCH),
                       (2, "zpre_0", attempts.CHECK_MATCH)]


@pytest.mark.parametrize("deck, name, tolerance", SECOND_COMPUTATIONS)
@pytest.mark.parametrize("sign", [1, -1])
def test_second_computation_just_inside_passes(deck, name, tolerance, sign):
    decks = values_for_one_level()
    # the conductance enters the check through the parallel of two equal halves, so at half weight
    weight = 2 if name == "zpre_0" else 1
    decks[deck][name] *= 1 + sign * 0.9 * tolerance * weight
    points(*decks)


@pytest.mark.parametrize("deck, name, tolerance", SECOND_COMPUTATIONS)
@pytest.mark.parametrize("sign", [1, -1])
def test_second_computation_just_past_fails(deck, name, tolerance, sign):
    decks = values_for_one_level()
    weight = 2 if name == "zpre_0" else 1
    decks[deck][name] *= 1 + sign * 1.2 * tolerance * weight
    with pytest.raises(attempts.AttemptError):
        points(*decks)


def test_feed_density_off_by_two_fails():
    decks = values_for_one_level()
    decks[0]["feed_10mv_0"] *= 2
    decks[0]["total_10mv_0"] += decks[0]["feed_10mv_0"] / 2
    with pytest.raises(attempts.AttemptError, match="feed density"):
        points(*decks)


def test_nan_on_one_side_of_the_shares_check_fails():
    bias, tnoimod, alone = values_for_one_level()
    alone["gate_0"] = math.nan
    with pytest.raises(attempts.AttemptError, match="whole gate"):
        points(bias, tnoimod, alone)
    alone["sn_0"] = math.nan
    (row,) = points(bias, tnoimod, alone)
    assert math.isnan(row["shares_pct"]) and not attempts.within(row["shares_pct"])


def test_garbled_or_missing_output_fails():
    names = ["zre_0", "noise_0"]
    allowed = attempts.nan_allowed(names)
    assert allowed == ["noise_0"]
    good = "zre_0 = 1.0e2\nnoise_0 = nan\n"
    assert math.isnan(spice.parse(good, names, "deck", "log", allowed)["noise_0"])
    for text in ("zre_0 = 1.0e2\nnoise_0 = 1.2e-18x\n", "zre_0 = 1.0e2\n", "zre_0 = nan\nnoise_0 = 1e-18\n",
                 "zre_0 = 1.0e2\nnoise_0 = 1e-18\nError: no such vector onoise_spectrum\n"):
        with pytest.raises(spice.SpiceError):
            spice.parse(text, names, "deck", "log", allowed)


def rows(differences):
    return [{f"{attempt}_pct": values[index] for index, attempt in enumerate(attempts.ATTEMPTS)}
            for values in differences]


def test_best_attempt_has_most_points_within():
    # columns: bias_10mv, bias_100mv, tnoimod0, shares
    found = rows([(50.0, 50.0, 2.0, 9.0), (50.0, 50.0, 3.0, 30.0)])
    assert attempts.best(found) == "tnoimod0"
    found = rows([(50.0, 50.0, 9.0, 2.0), (50.0, 50.0, 30.0, 3.0)])
    assert attempts.best(found) == "shares"


def test_best_attempt_ties_go_to_the_least_worst_difference():
    found = rows([(50.0, 50.0, 2.0, 3.0), (50.0, 50.0, 12.0, -11.0)])
    assert attempts.best(found) == "shares"
    found = rows([(50.0, 50.0, 3.0, 2.0), (50.0, 50.0, -11.0, 12.0)])
    assert attempts.best(found) == "tnoimod0"
    found = rows([(50.0, 50.0, 3.0, 2.0), (50.0, 50.0, math.nan, 12.0)])
    assert attempts.best(found) == "shares"


def test_spread_picks_by_magnitude_in_either_order():
    for values in ((-12.0, 3.0, math.nan, -4.0), (-4.0, math.nan, 3.0, -12.0)):
        found = [{"corner": "tt_27", "shares_pct": value} for value in values]
        found.append({"corner": "ss_27", "shares_pct": 40.0})
        largest, least, failed = attempts.spread(found, "shares", "tt_27")
        assert (largest, least, failed) == (-12.0, 3.0, 1)
