"""Measurement and bookkeeping of switch_sizer.cost on stand-ins for the sign-off's runs."""
from pathlib import Path

import pytest

from switch_sizer import cost, extracted

ROOT = Path(__file__).resolve().parents[1]
TINY = ROOT / "tests" / "cases" / "cost" / "tiny.spice"
GOOD = "wall=12.40 user=11.90 system=0.35 maxrss_kb=465012 exit=0\n"


def test_tiny_netlist_is_counted():
    found = extracted.census(extracted.cards(TINY))
    assert (found.instances, found.resistors, found.capacitors) == (2, 3, 2)


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty a b\nR0 a b 1\n.ends empty\n")
    with pytest.raises(extracted.NetlistError, match="no device instances"):
        extracted.census(extracted.cards(path))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no netlist"):
        cost.run([], config_path=ROOT / "signoff" / "amux8.toml", extraction=tmp_path / "amux8.spice", out=tmp_path)


def test_time_file_is_read(tmp_path):
    path = tmp_path / "run.time"
    path.write_text(GOOD)
    usage = cost.read_usage(path)
    assert usage.cpu == pytest.approx(12.25)
    assert usage.maxrss_kb == 465012


def test_missing_time_file_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no time file"):
        cost.read_usage(tmp_path / "run.time")


@pytest.mark.parametrize("text", [
    "",
    "wall=12.40 user=11.90 maxrss_kb=465012 exit=0\n",
    "wall=12.40 user=? system=0.35 maxrss_kb=465012 exit=0\n",
    GOOD + GOOD,
    "Command exited with non-zero status 1\nwall=1.0 user=0.9 system=0.1 maxrss_kb=1000 exit=1\n",
])
def test_garbled_time_file_fails(tmp_path, text):
    path = tmp_path / "run.time"
    path.write_text(text)
    with pytest.raises(cost.CostError):
        cost.read_usage(path)


def test_run_is_measured(tmp_path):
    usage = cost.measure(["sh", "-c", "echo peak = 1"], tmp_path, None, tmp_path / "run.log")
    assert usage.maxrss_kb > 0
    assert cost.figures((tmp_path / "run.log").read_text()) == [("peak", "1")]


def test_failed_run_fails(tmp_path):
    with pytest.raises(cost.CostError, match="exited with 3"):
        cost.measure(["sh", "-c", "exit 3"], tmp_path, None, tmp_path / "run.log")


def test_leakage_takes_the_hot_corner_of_the_same_process():
    config = cost.configuration(ROOT / "signoff" / "amux8.toml")
    assert cost.corner_for("decode", config) == ("ss_m40", "")
    corner, note = cost.corner_for("leakage", config)
    assert corner == "ss_125" and "ss_125" in note
    assert cost.sampled("ron_mc", config) and not cost.sampled("ron", config)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "noise").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="no run of bench noise"):
        cost.points("noise", "ss_m40", tmp_path)


def test_first_sample_is_measured(tmp_path):
    for name in ("ss_m40_vdd_2.7_sample_1", "ss_m40_vdd_2.7_sample_2"):
        folder = tmp_path / "spec" / "ron_mc" / name
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* ss_m40 vdd=2.7 sample {name[-1]}\n")
    assert [point.name for point in cost.points("ron_mc", "ss_m40", tmp_path)] == ["ss_m40 vdd=2.7 sample 1"]


def test_command_environment_is_read_from_the_header(tmp_path):
    folder = tmp_path / "ss_m40_ron_limit_1500_vdd_2.7_sample_2"
    folder.mkdir()
    (folder / "header.spice").write_text("* ss_m40 ron_limit=1500 vdd=2.7 sample 2\n.param MC_MM_SWITCH=1\n"
                                         ".option seed=2\n.temp -40\n.param vdd=2.7\n.param ron_limit=1500\n")
    config = {"corner": [{"name": "ss_m40", "process": "ss", "vdd": 3.0, "temp": -40}]}
    point = cost.Point("ron_mc", "ss_m40", "ss_m40", folder)
    told = cost.command_environment(point, config, tmp_path / "repeat")
    assert told["SIGNOFF_VDD"] == "2.7" and told["SIGNOFF_TEMP"] == "-40"
    assert told["SIGNOFF_RON_LIMIT"] == "1500" and told["SIGNOFF_SEED"] == "2"
    assert told["SIGNOFF_PROCESS"] == "ss" and "SIGNOFF_MC_MM_SWITCH" not in told


def test_repeat_with_other_figures_fails(tmp_path):
    (tmp_path / "original.log").write_text("peak_ohm = 448.451\n")
    (tmp_path / "repeat.log").write_text("peak_ohm = 448.452\n")
    point = cost.Point("ron", "ss_m40", "ss_m40", tmp_path)
    with pytest.raises(cost.CostError, match="not the same run"):
        cost.same_figures(tmp_path / "original.log", tmp_path / "repeat.log", point)
