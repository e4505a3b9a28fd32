"""The peak search of the ron and ron_mc benches on readings of known shape, and its deck on the schematic."""
from pathlib import Path

import numpy as np
import pytest

from switch_sizer import ron, spice, switch, fit, sizes

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "schematic" / "amux8.spice"


def curve(levels, peak_v, peak_ohm=1000.0, width_v=0.2, floor_ohm=50.0):
    """a resistance with one maximum, read as the input current at 1 mV"""
    levels = np.asarray(levels, dtype=float)
    resistance = floor_ohm + (peak_ohm - floor_ohm) * np.exp(-((levels - peak_v) / width_v) ** 2)
    return ron.HOLD_V / resistance


def readings(levels, vdd, peaks):
    """coarse and fine readings of every channel, the fine window placed as the deck places it"""
    found = []
    for peak_v, peak_ohm in peaks:
        coarse = curve(levels, peak_v, peak_ohm)
        top = int(np.argmin(coarse))
        start = ron.fine_start(levels[top], vdd)
        fine = start + ron.FINE_STEP_V * np.arange(2 * ron.FINE_SIDE + 1)
        found.append((np.array(levels), coarse, fine, curve(fine, peak_v, peak_ohm)))
    return found


def ss_m40_header(folder, section="ss", seed=None):
    header = folder / "header.spice"
    lines = [f'.lib "{spice.kit_library()}" {section}', ".temp -40"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    header.write_text("\n".join(lines) + "\n")
    return header


def test_full_levels_span_the_supply():
    assert ron.full_levels(2.7)[0] == 0 and ron.full_levels(2.7)[-1] == 2.7
    assert len(ron.full_levels(2.7)) == 55 and len(ron.full_levels(3.0)) == 61


def test_centred_levels_stay_inside_the_supply():
    assert ron.centred_levels(1.365, 2.7) == [1.215, 1.265, 1.315, 1.365, 1.415, 1.465, 1.515]
    assert ron.centred_levels(0.05, 2.7)[0] == 0
    assert ron.centred_levels(2.68, 2.7)[-1] == 2.7


def test_peak_between_coarse_levels_is_found_at_5_mv():
    levels = ron.full_levels(2.7)
    found = ron.search(readings(levels, 2.7, [(1.362, 1000.0)] * 8), levels, 2.7)
    assert all(channel.peak_v == pytest.approx(1.36) for channel in found)
    assert found[0].peak_ohm == pytest.approx(float(ron.HOLD_V / curve([1.36], 1.362)[0]))


def test_flatness_is_taken_against_the_least():
    levels = ron.full_levels(2.7)
    channel = ron.search(readings(levels, 2.7, [(1.35, 1000.0)] * 8), levels, 2.7)[0]
    assert channel.flatness_pct == pytest.approx(100 * (channel.peak_ohm - channel.least_ohm) / channel.least_ohm)
    assert channel.least_ohm == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("order", [(900.0, 1100.0), (1100.0, 900.0)])
def test_worst_channel_in_either_order(order):
    levels = ron.full_levels(2.7)
    peaks = [(1.35, 1000.0)] * 6 + [(1.35, order[0]), (1.35, order[1])]
    found = ron.search(readings(levels, 2.7, peaks), levels, 2.7)
    assert ron.worst(found) == 6 + order.index(1100.0)


def test_coarse_maximum_on_the_window_edge_fails():
    levels = ron.centred_levels(1.2, 2.7)
    with pytest.raises(ron.RonError, match="edge of its window"):
        ron.search(readings(levels, 2.7, [(1.5, 1000.0)] * 8), levels, 2.7, centred=True)


def test_coarse_maximum_one_step_inside_the_edge_passes():
    levels = ron.centred_levels(1.2, 2.7)
    found = ron.search(readings(levels, 2.7, [(levels[-2], 1000.0)] * 8), levels, 2.7, centred=True)
    assert found[0].coarse_peak_v == levels[-2]


def test_fine_pass_at_another_level_fails():
    levels = ron.full_levels(2.7)
    data = readings(levels, 2.7, [(1.35, 1000.0)] * 8)
    level, current, fine, fine_current = data[3]
    data[3] = (level, current, fine + ron.FINE_STEP_V, fine_current)
    with pytest.raises(ron.RonError, match="channel 3: the fine pass did not start"):
        ron.search(data, levels, 2.7)


def test_passes_that_disagree_at_the_same_level_fail():
    levels = ron.full_levels(2.7)
    data = readings(levels, 2.7, [(1.35, 1000.0)] * 8)
    level, current, fine, fine_current = data[5]
    data[5] = (level, current, fine, fine_current * 0.998)
    with pytest.raises(ron.RonError, match="channel 5: .* in the fine pass"):
        ron.search(data, levels, 2.7)


def test_channel_that_does_not_conduct_fails():
    levels = ron.full_levels(2.7)
    data = readings(levels, 2.7, [(1.35, 1000.0)] * 8)
    level, current, fine, fine_current = data[2]
    current = current.copy()
    current[10] = -1e-12
    data[2] = (level, current, fine, fine_current)
    with pytest.raises(ron.RonError, match="channel 2 does not conduct"):
        ron.search(data, levels, 2.7)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(ron.RonError, match="wrote no data"):
        ron.read_data(tmp_path / "coarse0.txt", 7)
    path = tmp_path / "coarse0.txt"
    path.write_text("v-sweep i(vi0)\n1.2 1e-6\n1.25 nonsense\n")
    with pytest.raises(ron.RonError, match="line 3 is not numbers"):
        ron.read_data(path, 2)
    path.write_text("v-sweep i(vi0)\n1.2 1e-6\n")
    with pytest.raises(ron.RonError, match="expected 7 rows"):
        ron.read_data(path, 7)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert ron.main(["peak"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unknown_corner_fails():
    with pytest.raises(ron.RonError, match="corner nokit_27"):
        ron.predicted_peak_v("nokit_27", 2.7, ROOT / ron.LIMITS, ROOT / ron.TABLES, ROOT / ron.SIZES)


def test_deck_on_the_schematic_reads_the_model_peak(tmp_path):
    """at schematic level every channel is the same gate, and the model is within the comparison's 10 %"""
    assert SCHEMATIC.is_file(), f"no schematic netlist at {SCHEMATIC}: run make schematic"
    levels = ron.centred_levels(1.365, 2.7)
    sweeps = ron.run(tmp_path, ron.deck(ss_m40_header(tmp_path), SCHEMATIC, 2.7, levels, "ron on the schematic"))
    found = ron.search(ron.read_run(sweeps, len(levels)), levels, 2.7, centred=True)
    corners = fit.corners(ROOT / ron.LIMITS)
    rows = fit.read_table(ROOT / ron.TABLES / "ss_m40.csv", corners["ss_m40"])
    model, _ = switch.peak(rows, switch.gate_from_sizes(sizes.load(ROOT / ron.SIZES)), 2.7, -40)
    assert max(channel.peak_ohm for channel in found) == pytest.approx(min(channel.peak_ohm for channel in found),
                                                                       rel=1e-4)
    assert found[0].peak_ohm == pytest.approx(model, rel=0.10)


def test_sweep_mode_reads_as_the_kits_hspice_mode(tmp_path):
    """the benches leave ngspice's hspice mode, in which every dc point is solved from scratch"""
    assert SCHEMATIC.is_file(), f"no schematic netlist at {SCHEMATIC}: run make schematic"
    levels = ron.centred_levels(1.365, 2.7)
    text = ron.deck(ss_m40_header(tmp_path), SCHEMATIC, 2.7, levels, "ron on the schematic")
    sweep = ron.read_run(ron.run(tmp_path / "sweep", text), len(levels))
    kit = ron.read_run(ron.run(tmp_path / "kit", text, spice.SPICEINIT), len(levels))
    for channel, (ours, theirs) in enumerate(zip(sweep, kit)):
        for index in (0, 2):
            assert ours[index] == pytest.approx(theirs[index], abs=1e-9), f"channel {channel} levels"
        for index in (1, 3):
            assert ours[index] == pytest.approx(theirs[index], rel=3e-4), f"channel {channel} currents"


def test_mismatch_search_matches_a_dense_sweep_of_the_same_draw(extracted_netlist, tmp_path):
    """one ss -40 C draw at 2.7 V: each channel's peak from the centred search and from 5 mV steps over 0 to VDD"""
    vdd = 2.7
    levels = ron.centred_levels(ron.predicted_peak_v("ss_m40", vdd, ROOT / ron.LIMITS, ROOT / ron.TABLES,
                                                     ROOT / ron.SIZES), vdd)
    text = ron.deck(ss_m40_header(tmp_path, "ss_mm", seed=11), extracted_netlist, vdd, levels, "ron_mc against a dense sweep")
    dense = []
    for channel in range(ron.CHANNELS):
        dense += [*(f"alter va{bit} dc = {vdd * ((channel >> bit) & 1):g}" for bit in range(3)),
                  f"dc vinput 0 {vdd + ron.FINE_STEP_V / 10:g} {ron.FINE_STEP_V:g}",
                  f"wrdata dense{channel}.txt i(vi{channel})"]
    sweeps = ron.run(tmp_path, text.replace(".endc\n", "\n".join(dense) + "\n.endc\n"))
    found = ron.search(ron.read_run(sweeps, len(levels)), levels, vdd, centred=True)
    count = int(round(vdd / ron.FINE_STEP_V)) + 1
    peaks = [float(np.max(ron.HOLD_V / ron.read_data(sweeps / f"dense{channel}.txt", count)[1]))
             for channel in range(ron.CHANNELS)]
    assert [channel.peak_ohm for channel in found] == pytest.approx(peaks, rel=5e-3)
