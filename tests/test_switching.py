from pathlib import Path

import pytest

from switch_sizer import switching

CORNERS = ["tt_27", "ff_m40"]
LEFT_OUT = [(0, 3, 11.6), (0, 0, 12.0), (3, 0, 11.4), (2, 1, 12.7)]


def log_text(bbm_ns, old=4, new=5, extra="", left_out=()):
    passes = [(3, 3, bbm_ns), *left_out]
    return ("".join(f"pass {index}, old at {v_old} V and new at {v_new} V: least break {gap} ns over 20 of 20 steps\n"
                    for index, (v_old, v_new, gap) in enumerate(passes)) +
            f"bbm_ns = {bbm_ns}\nleast_old = {old}\nleast_new = {new}\nleast_old_v = 3\nleast_new_v = 3\n"
            f"least_off_ns = 2.5\nleast_on_ns = {bbm_ns + 2.5}\nt_on_ns = 20\n{extra}")


def runs(folder, figures, suffix=""):
    """signoff sim's run folders with one log each"""
    for corner, text in figures.items():
        path = Path(folder) / "spec" / "switching" / f"{corner}{suffix}" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(text if isinstance(text, str) else log_text(text, left_out=LEFT_OUT if suffix else ()))
    return folder


def test_least_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(6.8392, 0, 1))
    least = switching.read_log(path)
    assert (least.bbm_ns, least.step, least.levels, least.on_ns) == (6.8392, "0 -> 1", "3 -> 3", pytest.approx(9.3392))


@pytest.mark.parametrize("text, message", [
    ("step 3 from channel 1 to 2 gives no break\n1 of 20 steps gave no break, so bbm_ns is not printed\n", "no bbm_ns"),
    (log_text(6.8).replace("bbm_ns = 6.8", "bbm_ns = nan"), "not a number"),
    (log_text(6.8).replace("least_new = 5\n", ""), "no least_new"),
    (log_text(6.8, extra="bbm_ns = 7.0\n"), "printed twice"),
    (log_text(6.8).replace("least_off_ns = 2.5\n", "least_off_ns = 2.50015\n"), "not least_on_ns less least_off_ns"),
])
def test_void_or_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(switching.SwitchingError, match=message):
        switching.read_log(path)


def test_break_within_print_rounding_of_its_crossings_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(6.8).replace("least_off_ns = 2.5\n", "least_off_ns = 2.50005\n"))
    assert switching.read_log(path).bbm_ns == pytest.approx(6.79995, abs=1e-9)


def test_missing_log_fails(tmp_path):
    with pytest.raises(switching.SwitchingError, match="no run log"):
        switching.read_log(tmp_path / "run.log")


def test_ramp_runs_beside_the_walk_are_left_out(tmp_path):
    runs(tmp_path, {"tt_27": 9.75, "ff_m40": 6.84})
    runs(tmp_path, {"tt_27": 4.84, "ff_m40": 5.1}, "_ramps_1")
    found = switching.read_runs(tmp_path, CORNERS)
    assert (found["tt_27"].bbm_ns, found["ff_m40"].bbm_ns) == (9.75, 6.84)


def test_runs_with_a_parameter_are_found(tmp_path):
    found = switching.read_runs(runs(tmp_path, {"tt_27": 9.75, "ff_m40": 6.84}, "_full_1.0"), CORNERS)
    assert found["ff_m40"].bbm_ns == 6.84


@pytest.mark.parametrize("figures, message", [
    ({"tt_27": 9.75}, "0 runs at ff_m40"),
    ({}, "no runs of the switching bench"),
])
def test_missing_corner_fails(tmp_path, figures, message):
    folder = runs(tmp_path, figures) if figures else tmp_path
    with pytest.raises(switching.SwitchingError, match=message):
        switching.read_runs(folder, CORNERS)


def test_two_runs_at_one_corner_fail(tmp_path):
    runs(tmp_path / "out", {"tt_27": 9.75, "ff_m40": 6.84})
    runs(tmp_path / "out", {"ff_m40": 6.9}, "_full_1.0")
    with pytest.raises(switching.SwitchingError, match="2 runs at ff_m40"):
        switching.read_runs(tmp_path / "out", CORNERS)


@pytest.mark.parametrize("apart, expected", [(0.1001, False), (0.0999, True)])
def test_tolerance_edge_in_both_orders(apart, expected):
    assert switching.agrees(6.84, 6.84 + apart) is expected
    assert switching.agrees(6.84 + apart, 6.84) is expected


@pytest.mark.parametrize("ci, full, status", [
    (6.84, 6.84, 0),
    (6.84, 6.70, 1),
    (6.70, 6.84, 1),
])
def test_command_fails_when_the_full_run_differs(tmp_path, ci, full, status):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "sky130"\n\n' + "".join(f'[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = 3.0\n'
                              f'temp = {name[3:].replace("m", "-")}\n\n' for name in CORNERS))
    runs(tmp_path / "ci", {"tt_27": 9.75, "ff_m40": ci})
    runs(tmp_path / "full", {"tt_27": 9.75, "ff_m40": full}, "_full_1.0")
    table = tmp_path / "compare.csv"
    assert switching.main(["compare", str(tmp_path / "ci"), str(tmp_path / "full"), "--limits", str(limits),
                           "--csv", str(table)]) == status
    assert table.read_text().splitlines()[2].startswith(f"ff_m40,{ci:.4f},{full:.4f}")


@pytest.mark.parametrize("left_out, expected", [
    ([(0, 3, 11.6), (3, 0, 11.4)], (3.0, 0.0, 11.4)),
    ([(3, 0, 11.4), (0, 3, 11.6)], (3.0, 0.0, 11.4)),
])
def test_least_pass_left_out_in_either_order(tmp_path, left_out, expected):
    path = tmp_path / "run.log"
    path.write_text(log_text(11.0, left_out=left_out))
    assert switching.read_log(path).left_out() == expected


def test_run_of_one_pass_left_nothing_out(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(11.0))
    with pytest.raises(switching.SwitchingError, match="left no level pair out"):
        switching.read_log(path).left_out()


def test_pass_short_of_breaks_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(11.0, left_out=[(0, 3, 11.6)]).replace("11.6 ns over 20 of 20", "11.6 ns over 19 of 20"))
    with pytest.raises(switching.SwitchingError, match="gave 19 breaks of 20 steps"):
        switching.read_log(path)
