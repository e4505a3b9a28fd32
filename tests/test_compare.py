import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from switch_sizer import compare, fit, noise, sizes, switch

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
MISSES = ROOT / "tests" / "cases" / "compare" / "noise_misses.csv"
FAULTS = ROOT / "tests" / "faults"
HEADER = ",".join(compare.MISS_COLUMNS)


def point(kind="ron", corner="tt_27", level="vdd_2", tool=100.0, reference=100.0):
    return compare._point(kind, corner, 3.0, level, 1.5, tool, reference, "ngspice dc")


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture
def gate():
    return switch.gate_from_sizes(sizes.load(ROOT / "design" / "amux8" / "sizes.toml"))


@pytest.fixture
def driver():
    return switch.Gate(switch.Device("nfet", 0.5, 2.0, 1), switch.Device("pfet", 0.5, 5.0, 1))


@pytest.mark.parametrize("kind", [kind for kind in compare.GATING if kind != "injection_driver"])
def test_just_past_tolerance_misses(kind):
    tolerance = compare.TOLERANCE_PCT[kind]
    inside = 1 + (tolerance - 0.01) / 100
    outside = 1 + (tolerance + 0.01) / 100
    assert point(kind, tool=100 * inside)["agrees"]
    assert not point(kind, tool=100 * outside)["agrees"]
    assert not point(kind, tool=100 * (2 - outside))["agrees"]


def test_factor_of_two_misses_every_kind():
    for kind in compare.TOLERANCE_PCT:
        if kind != "injection_driver":
            assert not point(kind, tool=200.0)["agrees"]
        assert not point(kind, tool=50.0)["agrees"]


def test_driven_gate_is_a_bound():
    # the 2 ns estimate may lie above the driven gate, never more than 5 % below it
    shortfall = compare.DRIVER_SHORTFALL_PCT
    assert point("injection_driver", tool=200.0)["agrees"]
    assert point("injection_driver", tool=100 - shortfall + 0.01)["agrees"]
    assert not point("injection_driver", tool=100 - shortfall - 0.01)["agrees"]


@pytest.mark.parametrize("reference", [math.nan, 0.0, math.inf])
def test_unusable_reference_misses(reference):
    found = point("noise_spice", reference=reference)
    assert math.isnan(found["error_pct"])
    assert not found["agrees"]


def test_sign_swap_misses():
    assert not point("injection", tool=-100.0)["agrees"]


@pytest.mark.parametrize("values, index", [([1.0, -3.0, 2.0], 1), ([2.0, -3.0, 1.0], 1), ([3.0, 1.0, -2.0], 0),
                                           ([-2.0, 1.0, 3.0], 2)])
def test_largest_magnitude_in_any_order(values, index):
    assert compare.largest_magnitude(values) == index


def test_four_kt_re_zout_by_hand():
    # 1 kOhm at 300 K: 4 k T R = 1.6568e-17 V^2/Hz
    density = noise.switch_voltage(1000.0, 26.85)
    assert density == pytest.approx(1.6568e-17, rel=1e-3, abs=0)
    assert compare.BOLTZMANN == noise.BOLTZMANN


def test_judge_passes_clean_points():
    found = [point(), point("noise_spice", tool=150.0)]
    assert compare.judge(found, {("tt_27", "vdd_2"): ("pfet", 1.0, 2.0)}) == []


def test_judge_fails_gating_miss():
    failures = compare.judge([point("noise_zout", tool=67.0)], {})
    assert len(failures) == 1 and "noise_zout" in failures[0] and "10 %" in failures[0]


def test_judge_fails_unlisted_spice_miss():
    failures = compare.judge([point("noise_spice", tool=150.0)], {})
    assert failures == ["1 .noise misses are not listed: tt_27 vdd_2"]


def test_judge_fails_listed_point_that_agrees():
    failures = compare.judge([point("noise_spice")], {("tt_27", "vdd_2"): ("pfet", 1.0, 2.0)})
    assert failures == ["1 listed .noise misses now agree: tt_27 vdd_2"]


def test_judge_fails_listed_point_not_compared():
    failures = compare.judge([point("noise_spice", tool=150.0)],
                             {("tt_27", "vdd_2"): ("pfet", 1.0, 2.0), ("ss_27", "0"): ("nfet", 1.0, math.nan)})
    assert failures == ["1 listed .noise points were not compared: ss_27 0"]


def test_misses_written_and_read(tmp_path):
    found = [point("noise_spice", level="0", reference=math.nan), point("noise_spice", level="vdd", tool=150.0),
             point("noise_spice", level="vdd_4")]
    for item in found:
        item["device"] = "nfet"
    path = tmp_path / "misses.csv"
    compare.write_misses(path, found, "switch-sizer compare --record")
    misses = compare.read_misses(path)
    assert list(misses) == [("tt_27", "0"), ("tt_27", "vdd")]
    assert math.isnan(misses[("tt_27", "0")][2])
    assert misses[("tt_27", "vdd")] == ("nfet", 150.0, 100.0)


@pytest.mark.parametrize("text, message", [
    (None, "no list"),
    ("device,corner\n", "header"),
    (f"{HEADER}\nnfet,tt_27,0,1e-18\n", "4 fields"),
    (f"{HEADER}\nnfet,tt_27,0,1e-18,lots\n", "not a number"),
    (f"{HEADER}\nnokit,tt_27,0,1e-18,nan\n", "device 'nokit'"),
    (f"{HEADER}\nnfet,tt_27,mid,1e-18,nan\n", "input 'mid'"),
    (f"{HEADER}\nnfet,tt_27,0,1e-18,nan\nnfet,tt_27,0,1e-18,nan\n", "twice"),
])
def test_garbled_misses_fail(tmp_path, text, message):
    path = tmp_path / "misses.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_misses(path)


ATTEMPT_HEADER = "corner,level," + ",".join(f"{stem}_v2_per_hz,{stem}_pct" for stem in compare.ATTEMPT_NAMES)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_attempt_is_the_least_difference_in_either_order(tmp_path, reverse):
    figures = [("1e-19", "-12.0"), ("2e-19", "+9.0"), ("3e-19", "nan"), ("4e-19", "-30.0")]
    if reverse:
        figures = figures[::-1]
    path = tmp_path / "attempts.csv"
    path.write_text(f"# made-up attempts\n{ATTEMPT_HEADER}\ntt_27,vdd_2," + ",".join(",".join(pair) for pair in figures)
                    + "\n")
    name, value, pct = compare.read_attempts(path)[("tt_27", "vdd_2")]
    assert (value, pct) == (2e-19, 9.0)
    assert name == list(compare.ATTEMPT_NAMES.values())[2 if reverse else 1]


@pytest.mark.parametrize("text, message", [
    (None, "no table of attempts"),
    ("corner,level\ntt_27,0\n", "no column"),
    (f"{ATTEMPT_HEADER}\ntt_27,0,1e-19,lots,1e-19,1,1e-19,1,1e-19,1\n", "not a number"),
    (f"{ATTEMPT_HEADER}\ntt_27,0,1e-19,1,1e-19\n", "not a number"),
    (f"{ATTEMPT_HEADER}\ntt_27,0,nan,nan,nan,nan,nan,nan,nan,nan\n", "no finite attempt"),
])
def test_garbled_attempts_fail(tmp_path, text, message):
    path = tmp_path / "attempts.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_attempts(path)


def test_spice_miss_without_an_attempt_fails():
    with pytest.raises(compare.CompareError, match="no recorded attempt at tt_27 0"):
        compare.pending_rows({("tt_27", "0"): ("nfet", 1e-19, math.nan)}, "noise_spice", {})


def test_pending_lists_every_recorded_miss():
    rows = compare.pending_rows(compare.read_misses(MISSES), "noise_spice",
                                compare.read_attempts(ROOT / compare.ATTEMPTS))
    assert all(" out of reach: " in " " + row.split(None, 1)[1] for row in rows)
    pending = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("plan:miss:spice_noise_")]
    assert [re.sub(r"\s+", " ", row) for row in pending] == [re.sub(r"\s+", " ", row) for row in rows]


def test_deck_holds_every_part(kit, gate, driver):
    corners = fit.corners(LIMITS)
    tables = fit.load_tables(TABLES, {"sf_125": corners["sf_125"]})
    deck, names = compare.corner_deck(gate, corners["sf_125"], tables["sf_125"], driver)
    assert re.search(r'^\.lib ".*sky130\.lib\.spice" sf$', deck, re.MULTILINE)
    assert ".temp 125" in deck
    # the gate, the off nfet alone, the driver's inverter and the saturated finger
    assert deck.count(" sky130_fd_pr__nfet_g5v0d10v5 ") == 2 * gate.nfet.fingers + 2
    assert deck.count(" sky130_fd_pr__pfet_g5v0d10v5 ") == 2 * gate.pfet.fingers + 2
    assert re.search(r"^xjinvp jsel jgpdriver vdd inv$", deck, re.MULTILINE)
    assert re.search(r"^xjinvn jgpdriver jgndriver vdd inv$", deck, re.MULTILINE)
    assert {"leak_forward", "leak_reverse", "cap_n", "cap_p", "ron_lo_fine"} <= set(names)
    assert len([name for name in names if name.startswith("noise_")]) == len(compare.LEVEL_NAMES)


def test_deck_without_leakage_below_125_c(kit, gate, driver):
    corners = fit.corners(LIMITS)
    tables = fit.load_tables(TABLES, {"tt_27": corners["tt_27"]})
    _, names = compare.corner_deck(gate, corners["tt_27"], tables["tt_27"], driver)
    assert "leak_forward" not in names


def test_mismatch_deck_draws_from_the_mismatch_section(kit, gate):
    corners = fit.corners(LIMITS)
    tables = fit.load_tables(TABLES, {"ss_m40": corners["ss_m40"]})
    deck, names = compare.mismatch_deck(gate, corners["ss_m40"], 2.7, tables["ss_m40"])
    assert re.search(r"^\.lib .* ss_mm$", deck, re.MULTILINE)
    assert f".option seed={compare.MISMATCH_SEED}" in deck
    assert len(names) == 2 * compare.MISMATCH_SAMPLES


def test_unknown_corner_fails(tmp_path):
    result = run_compare(ROOT, tmp_path, "nokit_27")
    assert result.returncode != 0
    assert "unknown corner nokit_27" in result.stderr


def run_compare(root, tmp_path, corner):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", OMP_NUM_THREADS="1")
    command = [sys.executable, "-m", "switch_sizer", "compare", "--corner", corner, "--limits", str(LIMITS),
               "--tables", str(TABLES), "--sizes", str(ROOT / "design" / "amux8" / "sizes.toml"),
               "--misses", str(MISSES), "--kit-misses", str(ROOT / compare.KIT_MISSES),
               "--flicker-misses", str(ROOT / compare.FLICKER_MISSES), "--out", str(tmp_path / "out")]
    return subprocess.run(command, cwd=root, env=env, capture_output=True, text=True, timeout=600)


def test_gamma_two_thirds_fails_against_re_zout(kit, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "switch_sizer", copy / "switch_sizer")
    patch = FAULTS / "gamma_two_thirds.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    result = run_compare(copy, tmp_path, "ff_27")
    assert result.returncode == 1
    assert re.search(r"6 noise_zout points miss 4kT Re\(Zout\)", result.stderr), result.stderr
