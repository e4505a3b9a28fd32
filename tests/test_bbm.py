"""The break-before-make measurement on stand-in circuits of known timing, its judgement and its failures."""
import os
from pathlib import Path

import pytest

from switch_sizer import bbm, cli, spice

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "amux8.limits.toml"
CORNER = {"name": "tt_27", "process": "tt", "temp": 27.0, "vdd": 3.0}
STEP = (3, 4)
OFF_NS = 1.0
BREAK_NS = 3.0
GATE_RAMP_NS = 1.0
TOLERANCE_NS = 0.1


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def stand_in(folder, old_opens=True, model="ideal", late=False, again_ns=None):
    """amux8 of ideal switches whose gates ignore the address: channel 3 opens OFF_NS after the
    address step and channel 4 closes BREAK_NS later, while gb4 falls linearly over GATE_RAMP_NS;
    a late second switch on channel 4 closes 5 ns before the end of the run, and a second switch on
    channel 3 conducts again for again_ns from 1 ns after it opened"""
    step = bbm.STEP_AT_S * 1e9
    off, on = step + OFF_NS, step + OFF_NS + BREAK_NS
    old_end = 0 if old_opens else 1
    vdd = CORNER["vdd"]
    lines = [
        "* stand-in amux8",
        ".subckt amux8 in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd vss",
        ".model ideal sw vt=0.5 vh=0 ron=100 roff=1e12",
        f"vold old vss pwl(0 1 {off - 0.05:g}n 1 {off + 0.05:g}n {old_end})",
        f"vnew new vss pwl(0 0 {on - 0.05:g}n 0 {on + 0.05:g}n 1)",
        f"vgate gb4 vss pwl(0 {vdd:g} {on - GATE_RAMP_NS / 2:g}n {vdd:g} {on + GATE_RAMP_NS / 2:g}n 0)",
        f"s3 in3 out old vss {model}",
        f"s4 in4 out new vss {model}",
    ]
    if late:
        second = (bbm.STEP_AT_S + bbm.WINDOW_S) * 1e9 - 5
        lines += [f"vlate late vss pwl(0 0 {second:g}n 0 {second + 0.1:g}n 1)", f"s4late in4 out late vss {model}"]
    if again_ns:
        lines += [f"vagain again vss pwl(0 0 {off + 1:g}n 0 {off + 1.1:g}n 1 {off + 1 + again_ns:g}n 1 "
                  f"{off + 1.1 + again_ns:g}n 0)", f"s3again in3 out again vss {model}"]
    path = folder / "amux8.spice"
    path.write_text("\n".join([*lines, ".ends", ""]))
    return path


def printed_break(bbm_ns):
    off_at = bbm.STEP_AT_S + OFF_NS * 1e-9
    value = {"old_settled": -1e-3, "new_settled": 1e-3, "new_earlier": 1e-3, "off_at": off_at,
             "on_at": off_at + bbm_ns * 1e-9, "gate_high_at": off_at, "gate_low_at": off_at + 1e-9}
    return [f"{name}_{case} = {value[name]:.9e}" for case in range(len(bbm.levels(CORNER["vdd"])))
            for name in bbm.MEASURES]


def break_command(tmp_path, netlist):
    return cli.main(["break", "--netlist", str(netlist), "--limits", str(LIMITS), "--corners", "tt_27",
                     "--workers", "2", "--runs", str(tmp_path / "runs"), "--csv", str(tmp_path / "break.csv")])


def test_steps_are_neighbours_and_opposites():
    found = bbm.steps()
    assert len(found) == len(set(found)) == 20
    assert {(0, 1), (1, 0), (6, 7), (7, 6), (0, 7), (7, 0), (2, 5), (3, 4), (4, 3)} <= set(found)


def test_known_break_is_read(tmp_path):
    breaks = bbm.measure(stand_in(tmp_path), [CORNER], tmp_path / "runs", chosen_steps=[STEP])
    assert [(one.v_old, one.v_new) for one in breaks] == bbm.levels(CORNER["vdd"])
    for one in breaks:
        assert one.off_ns == pytest.approx(OFF_NS, abs=TOLERANCE_NS)
        assert one.on_ns == pytest.approx(OFF_NS + BREAK_NS, abs=TOLERANCE_NS)
        assert one.bbm_ns == pytest.approx(BREAK_NS, abs=TOLERANCE_NS)
        assert one.gate_fall_ns == pytest.approx(0.8 * GATE_RAMP_NS, abs=TOLERANCE_NS)


@pytest.mark.parametrize("bbm_ns, passing", [(1.99, False), (2.01, True)])
def test_target_is_judged(bbm_ns, passing):
    assert bbm.TARGET_NS == 2.0
    assert bbm.passes(bbm_ns) is passing


def breaks_of(*figures):
    return [bbm.Break(old=old, new=new, v_old=2.0, v_new=1.0, off_ns=1.0, on_ns=1.0 + figure, corner="ff_m40", vdd=3.0,
                      gate_fall_ns=0.7)
            for (old, new), figure in zip([(0, 1), (5, 2)], figures)]


@pytest.mark.parametrize("figures", [(2.5, 1.5), (1.5, 2.5)])
def test_least_is_picked(figures):
    found = bbm.least(breaks_of(*figures))
    assert found.bbm_ns == pytest.approx(1.5, abs=1e-9)
    assert (found.old, found.new) == ((5, 2) if figures[0] > figures[1] else (0, 1))


def test_old_channel_conducting_again_is_off_at_its_last_fall(tmp_path):
    again_ns = 1.5
    breaks = bbm.measure(stand_in(tmp_path, again_ns=again_ns), [CORNER], tmp_path / "runs", chosen_steps=[STEP])
    for one in breaks:
        assert one.off_ns == pytest.approx(OFF_NS + 1 + again_ns, abs=TOLERANCE_NS)
        assert one.bbm_ns == pytest.approx(BREAK_NS - 1 - again_ns, abs=TOLERANCE_NS)


def test_no_break_is_an_error():
    with pytest.raises(bbm.BbmError):
        bbm.least([])


def test_missing_netlist_fails(tmp_path, capsys):
    assert break_command(tmp_path, tmp_path / "amux8.spice") != 0
    assert "no schematic netlist" in capsys.readouterr().err
    assert not (tmp_path / "break.csv").exists()


def test_missing_crossing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure +off_at"):
        bbm.measure(stand_in(tmp_path, old_opens=False), [CORNER], tmp_path / "runs", chosen_steps=[STEP])


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(bbm.BbmError, match="not settled"):
        bbm.measure(stand_in(tmp_path, late=True), [CORNER], tmp_path / "runs", chosen_steps=[STEP])


def test_ngspice_failure_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bbm.measure(stand_in(tmp_path, model="nokit"), [CORNER], tmp_path / "runs", chosen_steps=[STEP])


def printing(lines):
    return "cat <<'END'\n" + "\n".join(lines) + "\nEND"


@pytest.mark.parametrize("bbm_ns, status", [(1.99, 1), (2.01, 0)])
def test_command_judges_least(tmp_path, fake_ngspice, capsys, bbm_ns, status):
    fake_ngspice(printing(printed_break(bbm_ns)))
    assert break_command(tmp_path, stand_in(tmp_path)) == status
    assert f"least break {bbm_ns:.3f} ns" in capsys.readouterr().out
    assert (tmp_path / "break.csv").is_file()


def test_garbled_line_fails(tmp_path, fake_ngspice, capsys):
    printed = printed_break(3.0)
    name = printed[3].split()[0]
    printed[3] = f"{name} = 3e-9e"
    fake_ngspice(printing(printed))
    assert break_command(tmp_path, stand_in(tmp_path)) != 0
    assert f"{name} printed as '3e-9e', not a number" in capsys.readouterr().err
    assert not (tmp_path / "break.csv").exists()
