import math
import os

import pytest

from switch_sizer import spice

DECK = "divider.sp"
LOG = "divider.log"


def divider(top_ohm, bottom_ohm):
    return "\n".join([
        f"divider {top_ohm:g} over {bottom_ohm:g}",
        "vin in 0 1",
        f"rtop in mid {top_ohm:g}",
        f"rbottom mid 0 {bottom_ohm:g}",
        ".control",
        "op",
        "let v = v(mid)",
        'echo "v = $&v"',
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_parse_reads_values():
    text = "Doing analysis at TEMP = 27.000000\nx = 1.5\ny = -2.5e-3\nz = 7\n"
    assert spice.parse(text, ["x", "y"], DECK, LOG) == {"x": 1.5, "y": -2.5e-3}


def test_parse_missing_value_fails():
    with pytest.raises(spice.SpiceError, match=f"{DECK}: 1 values not printed: y"):
        spice.parse("x = 1.5\n", ["x", "y"], DECK, LOG)


@pytest.mark.parametrize("word", ["1.2.3", "abc"])
def test_parse_unparsable_value_fails(word):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse(f"x = {word}\n", ["x"], DECK, LOG)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_parse_non_finite_value_fails(word):
    with pytest.raises(spice.SpiceError, match=f"x is {word}"):
        spice.parse(f"x = {word}\n", ["x"], DECK, LOG)


@pytest.mark.parametrize("word", ["nan", "-NAN", "inf"])
def test_parse_takes_non_finite_only_where_allowed(word):
    values = spice.parse(f"x = {word}\ny = 2\n", ["x", "y"], DECK, LOG, may_be_nan=["x"])
    assert not math.isfinite(values["x"]) and values["y"] == 2
    with pytest.raises(spice.SpiceError, match=f"y is {word}"):
        spice.parse(f"x = 1\ny = {word}\n", ["x", "y"], DECK, LOG, may_be_nan=["x"])


def test_parse_error_line_fails():
    with pytest.raises(spice.SpiceError, match="no such vector foo"):
        spice.parse("x = 1.5\nError: no such vector foo\n", ["x"], DECK, LOG)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run_one("case", divider(1, 1), ["v"], tmp_path / "runs")


def test_exit_code_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'x = 1.5'\necho 'broken' >&2\nexit 1")
    log = tmp_path / "runs" / "case" / "case.log"
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_one("case", divider(1, 1), ["x"], tmp_path / "runs")
    assert "exited with 1" in str(caught.value)
    assert str(log) in str(caught.value)
    assert log.read_text() == "x = 1.5\nbroken\n"


def test_nan_output_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'x = nan'")
    with pytest.raises(spice.SpiceError, match="x is nan"):
        spice.run_one("case", divider(1, 1), ["x"], tmp_path / "runs")
    assert (tmp_path / "runs" / "case" / "case.log").read_text() == "x = nan\n"


def test_nothing_expected_printed_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'y = 2'")
    with pytest.raises(spice.SpiceError, match="not printed: x"):
        spice.run_one("case", divider(1, 1), ["x"], tmp_path / "runs")


def test_time_out_fails(tmp_path, fake_ngspice):
    # exec, so the kill at the time-out reaches the sleep
    fake_ngspice("echo 'x = 1.5'\nexec sleep 5")
    with pytest.raises(spice.SpiceError, match="time-out of 1 s"):
        spice.run_one("case", divider(1, 1), ["x"], tmp_path / "runs", timeout=1)
    assert (tmp_path / "runs" / "case" / "case.log").read_text() == "x = 1.5\n"


def test_error_on_stderr_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'x = 1.5'\necho 'Error: unknown subckt' >&2\nexit 0")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run_one("case", divider(1, 1), ["x"], tmp_path / "runs")


def test_fake_run_returns_value(tmp_path, fake_ngspice):
    fake_ngspice("echo 'x = 1.5'")
    assert spice.run_one("case", divider(1, 1), ["x"], tmp_path / "runs") == {"x": 1.5}
    folder = tmp_path / "runs" / "case"
    assert (folder / "case.log").read_text() == "x = 1.5\n"
    assert (folder / "case.sp").read_text() == divider(1, 1)


def test_dividers_keep_their_own_results(tmp_path):
    decks = {"a": (divider(1e3, 3e3), ["v"]), "b": (divider(3e3, 1e3), ["v"])}
    results = spice.run(decks, tmp_path, workers=2)
    assert results["a"]["v"] == pytest.approx(0.75, rel=1e-6)
    assert results["b"]["v"] == pytest.approx(0.25, rel=1e-6)
    for name in decks:
        assert (tmp_path / name / f"{name}.log").is_file()


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.kit_library()


def test_empty_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.kit_library()


def test_kit_sections(kit):
    sections = spice.kit_sections()
    assert {"tt", "ss", "ff", "sf", "fs"} <= sections
    assert "nokit" not in sections


def test_each_run_is_held_to_one_core(tmp_path, fake_ngspice):
    fake_ngspice("sleep 0.3\npython3 -c 'import os; print(\"cores =\", len(os.sched_getaffinity(0)))'")
    decks = {name: (divider(1, 1), ["cores"]) for name in ("a", "b", "c")}
    results = spice.run(decks, tmp_path / "runs", workers=2)
    assert [result["cores"] for result in results.values()] == [1, 1, 1]


def test_figure_named_errors_is_a_value():
    assert spice.parse("errors = 0\n", ["errors"], DECK, LOG) == {"errors": 0.0}
    with pytest.raises(spice.SpiceError, match="Error: bad"):
        spice.parse("errors = 0\nError: bad\n", ["errors"], DECK, LOG)
