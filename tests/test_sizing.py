import copy
import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from switch_sizer import cli, fit, sizes, sizing, switch

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amux8.limits.toml"
TABLES = ROOT / "tests" / "cases" / "fit"
SIZES = ROOT / "design" / "amux8" / "sizes.toml"
# a corner of the grid that holds the smallest gate meeting the committed rows and some larger ones
GRID = sizing.Grid(lengths_um=(0.5,), finger_widths_um=(5.0, 6.0, 13.0, 14.0), nfet_fingers=(1, 2),
                   pfet_fingers=tuple(range(40, 49)))
MIXED = sizing.Grid(lengths_um=(0.5, 1.0), finger_widths_um=(5.0, 9.0, 14.0), nfet_fingers=(1, 4),
                    pfet_fingers=(1, 48))


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(limits, out, grid=GRID):
    return sizing.size(limits, TABLES, out, "switch-sizer size (test)", grid=grid)


def row_of(limits, name):
    return next(row for row in limits.rows if row.name == name)


def test_committed_rows_are_sorted_out():
    limits = sizing.read_limits(LIMITS)
    assert {row.name for row in limits.rows} == set(sizing.MARGINS)
    assert {entry["figure"] for entry in limits.not_set} == set(sizing.NOT_SET)
    assert all(entry["reason"] for entry in limits.not_set + limits.stretch)
    yield_row = row_of(limits, "ron_yield_lowvdd")
    assert yield_row.z == pytest.approx(2.49, abs=0.01)
    assert len(row_of(limits, "leakage_125c").corners) < len(limits.corners)


@pytest.mark.parametrize("values", [{"ss_m40": 1.0, "ff_125": 3.0, "tt_27": 2.0},
                                    {"tt_27": 2.0, "ff_125": 3.0, "ss_m40": 1.0}])
def test_worst_corner_in_either_order(values):
    assert sizing.worst(values) == ("ff_125", 3.0)


@pytest.mark.parametrize("flip", [False, True], ids=["forward", "reversed"])
@pytest.mark.parametrize("instances, area, leakage, expected", [
    ([[30, 29, 31]], [[7.0, 9.0, 6.0]], [[1.0, 3.0, 2.0]], 1),
    ([[29, 29, 30]], [[9.0, 7.0, 6.0]], [[1.0, 3.0, 2.0]], 1),
    ([[29, 29, 29]], [[7.0, 7.0, 8.0]], [[3.0, 2.0, 1.0]], 1),
], ids=["instances", "area", "leakage"])
def test_choice_in_either_order(instances, area, leakage, expected, flip):
    arrays = [np.array(values) for values in (instances, area, leakage)]
    feasible = np.ones((1, 3), dtype=bool)
    if flip:
        arrays = [values[:, ::-1] for values in arrays]
        expected = 2 - expected
    assert sizing.choose(feasible, *arrays) == (0, expected)
    feasible[0, expected] = False
    assert sizing.choose(feasible, *arrays) != (0, expected)
    assert sizing.choose(np.zeros((1, 3), dtype=bool), *arrays) is None


@pytest.mark.parametrize("name, corner", [("ron_lowvdd", "ss_m40"), ("charge_injection", "ff_125")])
def test_search_worst_corner_in_either_order(kit, name, corner):
    limits = sizing.read_limits(LIMITS)
    tables = fit.load_tables(TABLES, limits.corners)
    row = row_of(limits, name)
    value, where = sizing.Search(limits, tables, grid=GRID).worst(row)
    names = [entry["name"] for entry in row.corners]
    row.corners = row.corners[::-1]
    reversed_value, reversed_where = sizing.Search(limits, tables, grid=GRID).worst(row)
    assert (value == reversed_value).all()
    assert [names[index] for index in where.ravel()] == [names[::-1][index] for index in reversed_where.ravel()]
    assert names[where[0, 0]] == corner
    figures = {entry["name"]: sizing.Search(limits, tables, grid=GRID).figure(row, entry)[0, 0]
               for entry in row.corners}
    assert sorted(figures.values())[-1] > sorted(figures.values())[-2]


def test_fast_path_equals_model(kit):
    limits = sizing.read_limits(LIMITS)
    tables = fit.load_tables(TABLES, limits.corners)
    coefficients = switch.pelgrom()
    found = sizing.Search(limits, tables, coefficients, MIXED)
    last = (found.shape[0] - 1, found.shape[1] - 1)
    for index in ((0, 0), (3, 7), (8, 2), last):
        gate = found.gate(index)
        for corner in (limits.corners["ss_m40"], limits.corners["ff_125"]):
            for vdd in (2.7, 3.0):
                resistance, at = found.peak(corner, vdd)
                exact, level = switch.peak(tables[corner["name"]], gate, vdd, corner["temp"])
                assert resistance[index] == pytest.approx(exact, rel=1e-9, abs=0)
                assert switch.levels(vdd)[at[index]] == pytest.approx(level, rel=1e-9, abs=0)
        exact = sizing.evaluate(limits, tables, gate, coefficients)
        for row in limits.rows:
            for corner in row.corners:
                assert found.figure(row, corner)[index] == pytest.approx(exact[row.name][corner["name"]], rel=1e-9,
                                                                         abs=0)


def test_injection_of_listed_pairings_equals_model(kit):
    limits = sizing.read_limits(LIMITS)
    tables = fit.load_tables(TABLES, limits.corners)
    row = row_of(limits, "charge_injection")
    found = sizing.Search(limits, tables, grid=MIXED)
    pairs = np.array([found.area.size - 1, 0, 17, 90])
    for corner in (limits.corners["sf_125"], limits.corners["fs_m40"]):
        fast = found.figure(row, corner, pairs)
        assert (fast == found.figure(row, corner).ravel()[pairs]).all()
        for flat, value in zip(pairs, fast):
            gate = found.gate(np.unravel_index(flat, found.shape))
            charge, _ = switch.worst_injection(tables[corner["name"]], gate, 3.0, corner["temp"])
            assert value == pytest.approx(abs(charge) * 1e12, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, feasible", [
    (None, None, True),
    ("max = 0.5\n", "max = 0.37\n", False),
    ("max = 1500\n", "max = 1100\n", False),
], ids=["committed", "injection", "ron_lowvdd"])
def test_injection_is_exact_where_it_counts(kit, edited_copy, monkeypatch, old, new, feasible):
    # passes smaller than the test grid, so that the search stops early and the closest is found over passes
    monkeypatch.setattr(sizing, "CHUNK", 16)
    path = LIMITS if old is None else edited_copy(LIMITS, old, new)
    limits = sizing.read_limits(path)
    tables = fit.load_tables(TABLES, limits.corners)
    coefficients = switch.pelgrom()
    result = sizing.search(limits, tables, coefficients, GRID)
    row = row_of(limits, "charge_injection")
    every, corner = result.search.worst(row)
    evaluated = ~np.isnan(result.worst[row.name])
    assert np.flatnonzero(evaluated).tolist() == sorted(result.evaluated.tolist())
    assert (result.worst[row.name][evaluated] == every[evaluated]).all()
    assert (result.corner[row.name][evaluated] == corner[evaluated]).all()
    assert (result.corner[row.name][~evaluated] == -1).all()

    # the same choice and report from the injected charge of every pairing
    brute = copy.copy(result)
    brute.worst, brute.corner = dict(result.worst), dict(result.corner)
    brute.worst[row.name], brute.corner[row.name] = every, corner
    meets = np.logical_and.reduce([brute.worst[each.name] <= each.allowed for each in limits.rows])
    assert (meets == result.feasible).all() and meets.any() == feasible
    assert sizing.choose(meets, result.search.instances, result.search.area, result.leakage) == result.chosen
    assert sizing.closest(brute) == sizing.closest(result)
    assert evaluated.sum() < evaluated.size


def test_check_fails_on_a_wrong_injected_charge(kit):
    limits = sizing.read_limits(LIMITS)
    tables = fit.load_tables(TABLES, limits.corners)
    coefficients = switch.pelgrom()
    result = sizing.search(limits, tables, coefficients, GRID)
    exact = sizing.evaluate(limits, tables, result.search.gate(result.chosen), coefficients)
    sizing.check(result, tables, result.chosen, exact)
    sample = np.unravel_index(result.evaluated[0], result.search.shape)
    assert sample != result.chosen
    result.worst["charge_injection"][sample] *= 1 + 1e-5
    with pytest.raises(sizing.SizingError, match="row charge_injection: the search predicts"):
        sizing.check(result, tables, result.chosen, exact)


def test_written_file_loads(kit, tmp_path):
    out = tmp_path / "sizes.toml"
    result, report = run(LIMITS, out)
    text = out.read_text()
    assert text.startswith("# generated by switch-sizer size")
    assert "# Widths are totals over the fingers." in text.splitlines()
    loaded = sizes.load(out)
    gate = result.search.gate(result.chosen)
    fewest = result.search.instances[result.feasible].min()
    assert result.search.instances[result.chosen] == fewest
    same = result.feasible & (result.search.instances == fewest)
    assert result.search.area[result.chosen] == result.search.area[same].min()
    assert loaded_instances(text) == (sizing.instances(gate), sizing.CHANNELS * sizing.instances(gate))
    for kind, device in zip(("nfet", "pfet"), gate.devices()):
        assert loaded["tgate"][kind]["w_um"] == pytest.approx(device.w_um, rel=1e-12, abs=0)
        assert loaded["tgate"][kind]["fingers"] == device.fingers
    for cell, devices in sizing.LOGIC.items():
        for kind, (width, length, fingers) in devices.items():
            assert (loaded[cell][kind]["w_um"], loaded[cell][kind]["l_um"]) == (width, length)
            assert loaded[cell][kind]["fingers"] == fingers
    data = tomllib.loads(text)
    assert set(data["sizing"]["row"]) == set(sizing.MARGINS)
    assert set(data["sizing"]["not_set"]) == {"off_isolation", "break_before_make"}
    assert data["sizing"]["row"]["ron_lowvdd"]["corner"] == "ss_m40"
    injection = data["sizing"]["row"]["charge_injection"]
    assert injection["gate_edge_ns"] == switch.INJECTION_EDGE_S * 1e9 == 2.0
    assert injection["assumes"].startswith("both switch gates ramp over the full swing in 2 ns")
    assert "injects at most 5 % more" in injection["assumes"]
    assert "ron_lowvdd" in report and "full swing in 2 ns" in report


def loaded_instances(text):
    data = tomllib.loads(text)["sizing"]
    return data["instances"], data["switch_instances"]


def test_instances_count_every_finger():
    gate = switch.Gate(switch.Device("nfet", 1.0, 30.0, 4), switch.Device("pfet", 0.5, 17.0, 25))
    assert sizing.instances(gate) == 29
    assert loaded_instances(SIZES.read_text()) == (sizing.instances(switch.gate_from_sizes(sizes.load(SIZES))),
                                                   8 * sizing.instances(switch.gate_from_sizes(sizes.load(SIZES))))


def test_committed_choice_is_inside_the_grid():
    loaded = sizes.load(SIZES)
    assert tomllib.loads(SIZES.read_text())["sizing"]["row"]["charge_injection"]["gate_edge_ns"] == 2.0
    pfet = loaded["tgate"]["pfet"]
    assert pfet["fingers"] < max(sizing.PFET_FINGERS)
    assert pfet["finger_um"] in sizing.FINGER_WIDTHS_UM


def test_halved_copy_has_half_the_nfet(kit, tmp_path):
    out = tmp_path / "sizes.toml"
    run(LIMITS, out)
    data = tomllib.loads(out.read_text())
    halved = data["sizing"]["halved_nfet"]
    assert halved["nfet"]["w_um"] == pytest.approx(data["tgate"]["nfet"]["w_um"] / 2, rel=1e-12, abs=0)
    assert set(halved["row"]) == set(sizing.MARGINS)


@pytest.mark.parametrize("finger, fingers, expected", [(14.0, 1, (7.0, 1)), (6.0, 2, (6.0, 1)), (8.0, 1, None)])
def test_halving(finger, fingers, expected):
    gate = switch.Gate(switch.Device("nfet", 0.5, finger, fingers), switch.Device("pfet", 0.5, 10.0, 30))
    halved, how = sizing.halved(gate)
    if expected is None:
        assert halved is None and "not predicted" in how
    else:
        assert (halved.nfet.finger_um, halved.nfet.fingers) == expected
        assert halved.nfet.w_um == pytest.approx(gate.nfet.w_um / 2, rel=1e-12, abs=0)
        assert halved.pfet == gate.pfet


def near_chosen(edited_copy, tmp_path, name, factor):
    """limits whose row puts the chosen gate's figure 1 % past or inside the limit less its margin"""
    first, _ = run(LIMITS, tmp_path / "first.toml")
    row = row_of(sizing.read_limits(LIMITS), name)
    predicted = float(first.worst[row.name][first.chosen])
    limit = float(f"{factor * predicted / (1 - row.margin):.6g}")
    path = edited_copy(LIMITS, f"max = {row.limit:g}\n", f"max = {limit}\n")
    assert row_of(sizing.read_limits(path), name).limit == limit
    return first, row, predicted, limit, path


@pytest.mark.parametrize("factor, larger", [(0.99, True), (1.01, False)], ids=["past", "inside"])
def test_limit_near_the_chosen_peak(kit, edited_copy, tmp_path, factor, larger):
    first, row, predicted, limit, path = near_chosen(edited_copy, tmp_path, "ron_lowvdd", factor)
    second, _ = run(path, tmp_path / "second.toml")
    if larger:
        assert (second.search.instances[second.chosen], second.search.area[second.chosen]) > \
            (first.search.instances[first.chosen], first.search.area[first.chosen])
        assert second.worst[row.name][second.chosen] <= (1 - row.margin) * limit < predicted
    else:
        assert second.chosen == first.chosen


@pytest.mark.parametrize("factor, feasible", [(0.99, False), (1.01, True)], ids=["past", "inside"])
def test_limit_near_the_chosen_injection(kit, edited_copy, tmp_path, factor, feasible):
    first, row, predicted, limit, path = near_chosen(edited_copy, tmp_path, "charge_injection", factor)
    limits = sizing.read_limits(path)
    tables = fit.load_tables(TABLES, limits.corners)
    second = sizing.search(limits, tables, switch.pelgrom(), GRID)
    if feasible:
        assert second.chosen == first.chosen
        return
    # a limit 1 % past the chosen gate's figure rules it out, and any next choice meets the new limit
    # with at least as many instances
    assert not second.feasible[first.chosen]
    assert second.worst[row.name][first.chosen] > (1 - row.margin) * limit
    out = tmp_path / "second.toml"
    if second.chosen is None:
        with pytest.raises(sizing.Infeasible, match="no candidate meets every row"):
            run(path, out)
        assert not out.exists()
        return
    assert second.worst[row.name][second.chosen] <= (1 - row.margin) * limit
    assert second.search.instances[second.chosen] >= first.search.instances[first.chosen]


@pytest.mark.parametrize("old, new, blocked", [
    ("max = 1500\n", "max = 400\n", "ron_lowvdd at ss_m40"),
    ("max = 10\n", "max = 5\n", "leakage_125c at ff_125"),
], ids=["ron_lowvdd", "leakage"])
def test_infeasible_names_row_and_corner(kit, edited_copy, tmp_path, capsys, old, new, blocked):
    limits = edited_copy(LIMITS, old, new)
    assert cli.main(["size", "--limits", str(limits), "--tables", str(TABLES), "--out",
                     str(tmp_path / "sizes.toml")]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: no candidate meets every row")
    assert blocked in captured.err
    assert captured.out.startswith("closest candidate\n")
    assert not (tmp_path / "sizes.toml").exists()


@pytest.mark.parametrize("old, new, message", [
    ("max = 1000\n", "max = 1000.0.0\n", "not valid TOML"),
    ("max = 1000\n", 'max = "1000x"\n', "not a number"),
    ('figure = "noise.spot_nv"', 'figure = "noise.spot_uv"', "noise.spot_uv', which the sizer does not know"),
    ('name = "ron_peak"', 'name = "ron_peak_hot"', "no design margin"),
    ('corners = ["tt_125"', 'corners = ["tt_126"', "unknown corner tt_126"),
    ("at = {vdd = 2.7}", "at = {vdd = 2.7, temp = 27}", "at.temp is not understood"),
    ('corners = ["tt_125"', 'corners = ["tt_27"', "leakage is fitted at 125 C only, not at tt_27"),
], ids=["toml", "number", "figure", "row", "corner", "at", "leakage"])
def test_bad_limits_fail(kit, edited_copy, tmp_path, capsys, old, new, message):
    limits = edited_copy(LIMITS, old, new)
    assert cli.main(["size", "--limits", str(limits), "--out", str(tmp_path / "sizes.toml")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and message in error


def test_missing_table_fails(kit, tmp_path, capsys):
    tables = tmp_path / "fit"
    shutil.copytree(TABLES, tables)
    (tables / "ss_m40.csv").unlink()
    assert cli.main(["size", "--limits", str(LIMITS), "--tables", str(tables), "--out",
                     str(tmp_path / "sizes.toml")]) == 1
    assert "no fit table for corner ss_m40" in capsys.readouterr().err
