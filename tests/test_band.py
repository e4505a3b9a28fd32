"""The address-band bench on behavioural stand-ins of amux8 with bands of known width, and on the extraction
against a plain dense sweep of a2."""
import re
from pathlib import Path

import numpy as np
import pytest

from switch_sizer import band, spice

PORTS = "in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd vss"
VDD = 3.0
MIDDLE = VDD / 2
ON_OHM = 100.0
OFF_SIEMENS = 1e-9
STEPS = band.steps_per_ramp(VDD)
STEP_V = VDD / STEPS
FINE = band.fine_per_step(VDD, STEPS)
FINE_V = STEP_V / FINE
# a level read back through wrdata may differ from the one set in its last digits
SLACK_V = 1e-9

# the dense sweep of the extraction
DENSE_STEP_V = 0.01


def held(bit, others):
    """a condition true while every other bit lies at the level given in others, {bit: 0 or 1}"""
    return " * ".join(f"(v(a{other}) {'>' if level else '<'} {MIDDLE:g})" for other, level in others.items()
                      if other != bit) or "1"


def stand_in(folder, overlaps=(), schmitts=(), edits=None):
    """amux8 as B-sources: every literal switches at VDD/2, except that an overlap (bit, others, low, high)
    lets the true literal rise at low and the complement fall at high while the other bits hold the levels
    of others, so two channels conduct between low and high. A schmitt (bit, others, rise, fall, complement)
    takes the true literal from a bistable node that rises at rise and falls at fall, and the complement
    falls at the level complement."""
    lines = [f".subckt amux8 {PORTS}"]
    for bit in range(band.BITS):
        true = f"(v(a{bit}) > {MIDDLE:g})"
        complement = f"(v(a{bit}) < {MIDDLE:g})"
        for overlap_bit, others, low, high in overlaps:
            if overlap_bit == bit:
                condition = held(bit, others)
                true = f"({condition} ? (v(a{bit}) > {low:g}) : {true})"
                complement = f"({condition} ? (v(a{bit}) < {high:g}) : {complement})"
        for schmitt_bit, others, rise, fall, falls_at in schmitts:
            if schmitt_bit == bit:
                middle, half = (rise + fall) / 2, (rise - fall) / 2
                threshold = f"{middle:g} + {half:g} * (1 - 2 * v(q{bit}))"
                lines.append(f"bq{bit} q{bit} vss v = (v(a{bit}) > {threshold}) ? 1 : 0")
                condition = held(bit, others)
                true = f"({condition} ? v(q{bit}) : {true})"
                complement = f"({condition} ? (v(a{bit}) < {falls_at:g}) : {complement})"
        lines += [f"bt{bit} t{bit} vss v = {true}", f"bf{bit} f{bit} vss v = {complement}"]
    for channel in range(band.CHANNELS):
        literals = " * ".join(f"v({'t' if (channel >> bit) & 1 else 'f'}{bit})" for bit in range(band.BITS))
        lines.append(f"bon{channel} on{channel} vss v = {literals} * (v(en) > {MIDDLE:g})")
        lines.append(f"bsw{channel} out in{channel} i = (v(out) - v(in{channel})) * "
                     f"({1 / ON_OHM:g} * v(on{channel}) + {OFF_SIEMENS:g})")
    lines.append(".ends amux8")
    text = "\n".join(lines) + "\n"
    for old, new in (edits or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = Path(folder) / "stand_in.spice"
    path.write_text(text)
    return path


def empty_header(folder):
    path = Path(folder) / "header.spice"
    path.write_text(".temp 27\n")
    return path


def measure(folder, netlist):
    return band.measure(folder / "run", empty_header(folder), netlist, VDD, STEPS, "address bands of a stand-in")


def found_at(found, bit, start):
    """the band of the ramp of bit that starts at address start"""
    return next(item for item in found if item.ramp.bit == bit and item.ramp.start == start)


def test_walk_takes_every_ramp_once():
    path = band.walk()
    ramps = band.ramps(path)
    assert path[0] == path[-1] == 0
    assert all(bin(ramp.start ^ ramp.end).count("1") == 1 for ramp in ramps)
    taken = {(ramp.bit, ramp.start & ~(1 << ramp.bit), ramp.rising) for ramp in ramps}
    assert len(ramps) == len(taken) == band.BITS * 4 * 2


def test_stand_in_without_overlap_reads_no_band(tmp_path):
    found = measure(tmp_path, stand_in(tmp_path))
    assert band.widest(found).width_v == 0


@pytest.mark.parametrize("low, high", [(1.23, 1.405), (0.61, 0.97), (2.013, 2.488)])
def test_band_of_known_width_is_read_within_a_fine_step(tmp_path, low, high):
    netlist = stand_in(tmp_path, overlaps=[(2, {0: 0, 1: 0}, low, high)])
    found = measure(tmp_path, netlist)
    widest = band.widest(found)
    assert widest.width_v == pytest.approx(high - low, abs=FINE_V + SLACK_V)
    assert widest.step_v == pytest.approx(FINE_V) and not widest.coarse_at
    assert widest.ramp.bit == 2 and widest.ramp.start & 3 == 0
    assert widest.channels == (0, 4)
    assert low - SLACK_V <= min(widest.from_v, widest.to_v) and max(widest.from_v, widest.to_v) <= high + SLACK_V
    for start in (0, 4):
        assert found_at(found, 2, start).width_v == pytest.approx(high - low, abs=FINE_V + SLACK_V)
    assert sum(item.width_v > 0 for item in found) == 2


def test_band_one_step_wide_reads_non_zero(tmp_path):
    low = 1.2 + STEP_V / 3
    found = measure(tmp_path, stand_in(tmp_path, overlaps=[(1, {0: 1, 2: 0}, low, low + STEP_V)]))
    widest = band.widest(found)
    assert widest.width_v == pytest.approx(STEP_V, abs=FINE_V)
    assert widest.ramp.bit == 1 and widest.channels == (1, 3)


@pytest.mark.parametrize("low", [1.2137, 1.2441, 0.0412, 2.9431])
def test_band_narrower_than_the_coarse_step_is_read_within_a_fine_step(tmp_path, low):
    """10 mV, between two coarse points or across one, and within one coarse step of a rail"""
    found = measure(tmp_path, stand_in(tmp_path, overlaps=[(0, {1: 1, 2: 1}, low, low + 0.01)]))
    for start in (6, 7):
        reading = found_at(found, 0, start)
        assert reading.width_v == pytest.approx(0.01, abs=FINE_V + SLACK_V)
        assert reading.width_v > 0 and reading.channels == (6, 7)
        assert reading.step_v == pytest.approx(FINE_V)
    assert sum(item.width_v > 0 for item in found) == 2


def test_band_of_half_a_fine_step_between_fine_points_reads_zero(tmp_path):
    """a band narrower than the fine step that holds no fine point is missed: it reads 0"""
    low = 1.2 + FINE_V / 4
    found = measure(tmp_path, stand_in(tmp_path, overlaps=[(2, {0: 1, 1: 1}, low, low + FINE_V / 2)]))
    assert band.widest(found).width_v == 0
    assert all(item.step_v == pytest.approx(FINE_V) for item in found)


@pytest.mark.parametrize("middle", [
    [[True, False], [True, True], [False, True]],
    [[True, False], [False, False], [False, True]],
])
def test_changes_are_located_in_either_order(middle):
    """two changes of one ramp from channel 0 to 4: the new channel on first, or the old one off first"""
    ramp = np.array([[True, False]] * 3 + middle[1:2] * 2 + [[False, True]] * 3)
    assert band.changes(ramp) == [2, 4]
    assert band.fine_intervals([2, 4], 7) == [1, 2, 3, 4, 5]
    assert band.changes(np.array(middle)) == [0, 1]
    assert band.fine_intervals([0, 1], 2) == [0, 1]
    assert band.fine_intervals([6], 7) == [5, 6]
    assert band.changes(np.array([[True, False]] * 4)) == []


@pytest.mark.parametrize("low, high", [(1.4137, 1.4237), (1.4237, 1.4137)])
def test_refined_grid_walks_fine_across_either_order(tmp_path, low, high):
    """the true literal of a2 rising 10 mV before or after its complement falls"""
    found = measure(tmp_path, stand_in(tmp_path, overlaps=[(2, {0: 0, 1: 1}, low, high)]))
    reading = found_at(found, 2, 0b010)
    assert reading.width_v == pytest.approx(max(high - low, 0), abs=FINE_V + SLACK_V)
    assert (reading.width_v > 0) == (high > low)
    assert reading.step_v == pytest.approx(FINE_V)
    grid = band.refined_grid(band.coarse_grid(band.walk(), VDD, STEPS), [[]] * 23 + [[28]], FINE)
    steps = np.abs(np.diff(grid.levels()[grid.ramp_rows(23), band.ramps(grid.path)[23].bit]))
    assert len(steps) == STEPS - 3 + 3 * FINE
    assert np.count_nonzero(np.isclose(steps, FINE_V)) == 3 * FINE
    assert np.flatnonzero(np.isclose(steps, FINE_V))[0] == 27


@pytest.mark.parametrize("widths", [(0.1, 0.3), (0.3, 0.1)])
def test_wider_of_two_bands_is_taken_in_either_order(tmp_path, widths):
    low = 1.21
    overlaps = [(0, {1: 1, 2: 1}, low, low + widths[0]), (2, {0: 1, 1: 0}, low, low + widths[1])]
    widest = band.widest(measure(tmp_path, stand_in(tmp_path, overlaps=overlaps)))
    assert widest.ramp.bit == (0, 2)[widths.index(max(widths))]
    assert widest.width_v == pytest.approx(max(widths), abs=STEP_V)


def test_band_on_the_way_down_only_is_read_falling(tmp_path):
    """the true literal of a2 rises at 1.62 V and falls at 1.18 V, the complement falls at 1.41 V: going up
    neither channel conducts between 1.41 and 1.62 V, and going down both do between 1.18 and 1.41 V"""
    netlist = stand_in(tmp_path, schmitts=[(2, {0: 0, 1: 1}, 1.62, 1.18, 1.41)])
    found = measure(tmp_path, netlist)
    assert found_at(found, 2, 0b010).width_v == 0
    falling = found_at(found, 2, 0b110)
    assert falling.width_v == pytest.approx(0.23, abs=FINE_V + SLACK_V)
    assert falling.channels == (2, 6)
    widest = band.widest(found)
    assert widest.ramp == falling.ramp and not widest.ramp.rising


def test_narrow_band_on_the_way_down_only_is_read_falling(tmp_path):
    """as above with the complement falling 10 mV above the level at which the true literal falls, so the
    second pass must walk down from the rail on the upper branch to see it"""
    netlist = stand_in(tmp_path, schmitts=[(2, {0: 0, 1: 1}, 1.6213, 1.2137, 1.2237)])
    found = measure(tmp_path, netlist)
    assert found_at(found, 2, 0b010).width_v == 0
    falling = found_at(found, 2, 0b110)
    assert falling.width_v == pytest.approx(0.01, abs=FINE_V + SLACK_V)
    assert falling.width_v > 0 and falling.channels == (2, 6)
    assert band.widest(found).ramp == falling.ramp


def test_two_channels_at_a_rail_address_fail(tmp_path):
    netlist = stand_in(tmp_path, overlaps=[(0, {1: 0, 2: 0}, -1.0, 1.5)])
    with pytest.raises(band.BandError, match="at address 0 with every bit at a rail, channels \\[0, 1\\]"):
        measure(tmp_path, netlist)


def test_channel_that_does_not_conduct_fails(tmp_path):
    netlist = stand_in(tmp_path, edits={"bon5 on5 vss v = ": "bon5 on5 vss v = 0 * "})
    with pytest.raises(band.BandError, match="channel 5 does not conduct"):
        measure(tmp_path, netlist)


def test_point_without_a_solution_voids_the_run(tmp_path):
    """a node with no solution while a2 lies between 1.33 and 1.39 V, which gmin or source stepping
    may not paper over"""
    no_solution = "bx x vss v = (v(a2) > 1.33) * (v(a2) < 1.39) * (v(x) < 0.5)"
    netlist = stand_in(tmp_path, edits={".ends amux8": f"{no_solution}\n.ends amux8"})
    with pytest.raises(spice.SpiceError):
        measure(tmp_path, netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(band.BandError, match="no netlist"):
        measure(tmp_path, tmp_path / "amux8.spice")


def test_failed_ngspice_run_fails(tmp_path):
    netlist = stand_in(tmp_path, edits={".subckt amux8 ": ".subckt amux9 "})
    with pytest.raises(spice.SpiceError):
        measure(tmp_path, netlist)


def test_ngspice_that_exits_with_an_error_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit 1")
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        measure(tmp_path, stand_in(tmp_path))


def test_ngspice_that_writes_nothing_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit 0")
    with pytest.raises(band.BandError, match="wrote no data"):
        measure(tmp_path, stand_in(tmp_path))


def replace_word(lines, row, column, word):
    words = lines[row].split()
    words[column] = word
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


def drop_word(lines, row):
    return lines[:row] + [lines[row].rsplit(maxsplit=1)[0]] + lines[row + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: replace_word(lines, 1, 4, "nonsense"), "line 2 is not numbers"),
    (lambda lines: replace_word(lines, 5, 11, "nan"), "line 6 does not hold 12 finite numbers"),
    (lambda lines: drop_word(lines, 3), "line 4 does not hold 12 finite numbers"),
    (lambda lines: lines[:-1], "expected \\d+ points, found"),
    (lambda lines: drop_word(lines, 0), "does not name 12 columns"),
    (lambda lines: [], "does not name 12 columns"),
])
def test_garbled_or_missing_values_fail(tmp_path, edit, message):
    measure(tmp_path, stand_in(tmp_path))
    lines = (tmp_path / "run" / "band" / "sweep.txt").read_text().splitlines()
    count = (len(band.walk()) - 1) * STEPS + 1
    assert len(lines) == count + 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(band.BandError, match=message):
        band.read_sweep(garbled, count)


def test_levels_other_than_those_set_fail(tmp_path):
    measure(tmp_path, stand_in(tmp_path))
    grid = band.coarse_grid(band.walk(), VDD, STEPS)
    data = band.read_sweep(tmp_path / "run" / "band" / "sweep.txt", grid.count)
    shifted = data.copy()
    shifted[7, 1] += 1e-3
    with pytest.raises(band.BandError, match="address levels other than"):
        band.bands(shifted, grid)
    with pytest.raises(band.BandError, match="expected"):
        band.bands(data[:-1], grid)


def test_garbled_fine_pass_fails(tmp_path, monkeypatch):
    """the fine pass is read as strictly as the coarse one"""
    real = band.read_sweep

    def garble(path, count):
        data = real(path, count)
        if Path(path).parent.name == "fine":
            data[count // 2, 2] += 1e-3
        return data

    monkeypatch.setattr(band, "read_sweep", garble)
    with pytest.raises(band.BandError, match="address levels other than"):
        measure(tmp_path, stand_in(tmp_path))


@pytest.mark.parametrize("overlaps, band_mv, line", [
    ([(1, {0: 0, 2: 1}, 1.31, 1.53)], 220, "widest band: a1 (rising|falling), a0 at 0 V and a2 at 3 V: \\d+ mV"),
    ([], 0, "widest band: none"),
])
def test_bench_prints_the_band_and_names_it(tmp_path, monkeypatch, capsys, overlaps, band_mv, line):
    netlist = stand_in(tmp_path, overlaps=overlaps)
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", VDD), ("SIGNOFF_CORNER", "stand_in"),
                        ("SIGNOFF_HEADER", empty_header(tmp_path)), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(value))
    assert band.main([]) == 0
    printed = capsys.readouterr().out
    values = spice.parse(printed, ["band_mv", "step_mv", "coarse_step_mv", "band_step_mv"], "band", "stdout")
    assert values["band_mv"] == pytest.approx(band_mv, abs=FINE_V * 1e3)
    assert values["step_mv"] == pytest.approx(FINE_V * 1e3)
    assert values["coarse_step_mv"] == pytest.approx(STEP_V * 1e3)
    assert values["band_step_mv"] == pytest.approx(FINE_V * 1e3)
    assert "coarse steps at a change: none" in printed
    assert re.search(f"^{line}", printed, re.MULTILINE)
    assert (tmp_path / "run" / "ramps.csv").read_text().count("\n") == 1 + 2 * 4 * band.BITS


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert band.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def dense_deck(netlist, vdd):
    """a2 swept alone from its own source, a0 and a1 low and en high"""
    inputs = [f"vi{channel} input in{channel} 0" for channel in range(band.CHANNELS)]
    currents = " ".join(f"i(vi{channel})" for channel in range(band.CHANNELS))
    return "\n".join([
        "* amux8 a2 swept alone",
        f'.lib "{spice.kit_library()}" ff',
        f'.include "{netlist}"',
        ".temp -40",
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "va0 a0 0 0",
        "va1 a1 0 0",
        "va2 a2 0 0",
        "vinput input 0 0",
        *inputs,
        f"vout out 0 {band.HOLD_V:g}",
        f"xdut {' '.join(f'in{channel}' for channel in range(band.CHANNELS))} out a0 a1 a2 en vdd 0 amux8",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc va2 0 {vdd + DENSE_STEP_V / 2:g} {DENSE_STEP_V:g}",
        f"wrdata dense.txt {currents}",
        ".endc",
        ".end",
    ]) + "\n"


def test_bench_on_the_extraction_matches_a_dense_sweep_of_a2(extracted_netlist, tmp_path):
    """ff -40 C: the bench's band of a2 with a0 and a1 low, and that of a 10 mV sweep of a2 in its own deck"""
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{spice.kit_library()}" ff\n.temp -40\n')
    found = band.measure(tmp_path / "bench", header, extracted_netlist, VDD, STEPS, "address bands at ff -40 C")

    # the dense sweep keeps the extraction's capacitors and the default solver, and like the bench it leaves the
    # kit's hspice mode, in which a dc point is solved afresh and a bistable block could land between its branches
    spice.run_one("dense", dense_deck(extracted_netlist, VDD), [], tmp_path, spiceinit=spice.SWEEP_SPICEINIT)
    count = int(round(VDD / DENSE_STEP_V)) + 1
    rows = np.loadtxt(tmp_path / "dense" / "dense.txt", skiprows=1)
    assert rows.shape == (count, 1 + band.CHANNELS)
    currents = np.abs(rows[:, 1:])
    # channels 0 and 4 settle at the two ends, and the others are judged against the smaller of the two
    settled = np.full(band.CHANNELS, min(currents[0, 0], currents[-1, 4]))
    settled[0], settled[4] = currents[0, 0], currents[-1, 4]
    conducting = currents > band.SHARE * settled
    assert conducting[0].tolist() == [channel == 0 for channel in range(band.CHANNELS)]
    assert conducting[-1].tolist() == [channel == 4 for channel in range(band.CHANNELS)]
    assert not conducting[:, [1, 2, 3, 5, 6, 7]].any()
    dense_v = band.widest_run(conducting)[1] * DENSE_STEP_V

    # the dense sweep reads within its own step, coarser than the bench's fine one
    for start in (0, 4):
        reading = found_at(found, 2, start)
        assert reading.channels == ((0, 4) if dense_v else ())
        assert reading.width_v == pytest.approx(dense_v, abs=DENSE_STEP_V + FINE_V), \
            f"{reading.ramp.describe(VDD)}: {reading.width_v * 1e3:.0f} mV against {dense_v * 1e3:.0f} mV"
