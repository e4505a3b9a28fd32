"""The switching bench on the extracted netlist against one step simulated alone, and on ideal stand-ins of known timing."""
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import standalone
from switch_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "switching.sp"
PORTS = "in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd vss"
BREAK_FIGURES = ["bbm_ns", "least_old", "least_new", "least_old_v", "least_new_v", "least_off_ns", "least_on_ns"]
ENABLE_FIGURES = ["t_on_ns", "t_off_ns"]
VDD = 3.0

# step timing of the deck, in ns
START_NS = 20.0
PERIOD_NS = 40.0
LEAD_NS = 6.0
BEFORE_NS = 0.2
SHARE = 0.1
SETTLE_LIMIT = 0.01

# enable timing of the deck
RISE_AT_NS = 10.0
FALL_AT_NS = 80.0
EDGE_NS = 0.1
HOLD_NS = 0.2
NEW_SPAN_NS = 5.0
LOAD_OHM = 300.0
LOAD_F = 35e-12
MARK = 0.9

# the lone step
STEP_AT_NS = 2.0
AGREE_NS = 0.1

# stand-in channels
ON_OHM = 100.0
ON_NS = 8.0
GMIN = 1e-9
TIMING = 0.15
HAND = 0.02


def switching(netlist, folder, deck=DECK, corner="tt", temperature=27, models=True,
              expected=BREAK_FIGURES + ENABLE_FIGURES):
    text = standalone(netlist, Path(deck).read_text(), corner, temperature, models)
    return spice.run_one("switching", text, expected, folder)


def bits(channel):
    return [VDD * ((channel >> bit) & 1) for bit in range(3)]


def lone_step(netlist, folder, old, new, old_v, new_v, corner, temperature):
    """off and on times of one address step from a fresh operating point, read from both input currents"""
    levels = [VDD / 2] * 8
    levels[old], levels[new] = old_v, new_v
    edge = STEP_AT_NS + EDGE_NS
    lines = ["* amux8 through one address step alone",
             f"xdut {' '.join(PORTS.split()[:-2])} vdd 0 amux8",
             ".option klu reltol=1e-4",
             f"vsupply vdd 0 {VDD}",
             f"ven en 0 {VDD}",
             f"vmid mid 0 {VDD / 2}",
             "rload out mid 100",
             "cload out mid 1f"]
    lines += [f"va{bit} a{bit} 0 pwl(0 {before:g} {STEP_AT_NS:g}n {before:g} {edge:g}n {after:g})"
              for bit, (before, after) in enumerate(zip(bits(old), bits(new)))]
    lines += [f"vi{channel} in{channel} 0 {level:g}" for channel, level in enumerate(levels)]
    lines += [".control",
              f"save i(vi{old}) i(vi{new})",
              f"tran 10p {STEP_AT_NS + PERIOD_NS:g}n 0 20p",
              f"wrdata lone.txt i(vi{old}) i(vi{new})",
              ".endc",
              ".end"]
    spice.run_one("lone", standalone(netlist, "\n".join(lines), corner, temperature), [], folder)
    table = np.loadtxt(Path(folder) / "lone" / "lone.txt")
    time_ns, old_current, new_current = table[:, 0] * 1e9, table[:, 1], table[:, 3]

    old_settled = np.interp(STEP_AT_NS - BEFORE_NS, time_ns, old_current)
    new_settled = np.interp(STEP_AT_NS + PERIOD_NS - LEAD_NS - BEFORE_NS, time_ns, new_current)
    off_ns = crossing(time_ns, old_current / old_settled, rising=False) - STEP_AT_NS
    on_ns = crossing(time_ns, new_current / new_settled, rising=True) - STEP_AT_NS
    return off_ns, on_ns


def crossing(time_ns, share, rising):
    """first time after the address edge that the share passes SHARE, between samples"""
    side = share > SHARE if rising else share < SHARE
    found = np.flatnonzero(side[1:] & ~side[:-1] & (time_ns[1:] > STEP_AT_NS))
    assert found.size, "the current never crosses a tenth of its settled value"
    index = found[0]
    fraction = (SHARE - share[index]) / (share[index + 1] - share[index])
    return time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index])


def stub(folder, on_ns=ON_NS, off_ns=0.0, ohms=ON_OHM, overlap=False, drift=None, gate_ns=None):
    """amux8 of ideal channels, each a conductance in proportion to its select delayed by lossless lines.
    A delay is given for all channels or as a tuple of one per channel, each in ns or as a list of
    (lowest V, highest V, ns) tried in turn on the channel's input before a last plain ns. A channel whose
    off delay exceeds its on delay needs overlap, and one of None ohms never conducts. gate_ns gives the
    gates a time constant."""
    lines = [f".subckt amux8 {PORTS}"]
    if drift:
        points = " ".join(f"{time:g}n {value:.8g}" for time, value in drift)
        lines.append(f"vdrift drift vss pwl(0 1 {points})")
    factor = " * v(drift)" if drift else ""

    for channel in range(8):
        terms = [f"v(a{bit}) / v(vdd)" if (channel >> bit) & 1 else f"(1 - v(a{bit}) / v(vdd))" for bit in range(3)]
        lines.append(f"bsel{channel} sel{channel} vss v = v(en) * {' * '.join(terms)}")
        taps = {}

        def tap(ns):
            if ns == 0:
                return f"v(sel{channel})"
            if ns not in taps:
                node = f"late{channel}_{len(taps)}"
                # the line sets no breakpoint where its input starts or stops a ramp unless rel is below 1
                lines.append(f"t{node} sel{channel} vss {node} vss z0=1k td={ns:g}n rel=0.1")
                lines.append(f"r{node} {node} vss 1k")
                taps[ns] = f"v({node})"
            return taps[ns]

        def delayed(entry):
            *ranges, default = entry if isinstance(entry, list) else [entry]
            expression = tap(default)
            for low, high, ns in reversed(ranges):
                expression = f"((v(in{channel}) > {low:g} && v(in{channel}) < {high:g}) ? {tap(ns)} : {expression})"
            return expression

        on = delayed(per_channel(on_ns, channel))
        off = delayed(per_channel(off_ns, channel))
        pick = "max" if per_channel(overlap, channel) else "min"
        resistance = per_channel(ohms, channel)
        conductance = 0 if resistance is None else 1 / resistance
        if gate_ns:
            lines += [f"bpick{channel} pick{channel} vss v = {pick}({on}, {off})",
                      f"rgate{channel} pick{channel} gate{channel} 1k",
                      f"cgate{channel} gate{channel} vss {gate_ns:g}p"]
        else:
            lines.append(f"bgate{channel} gate{channel} vss v = {pick}({on}, {off})")
        lines += [f"bsw{channel} in{channel} out i = (v(in{channel}) - v(out)) * "
                  f"({GMIN:g} + {conductance:.8g} * v(gate{channel}) / v(vdd)){factor}"]
    lines.append(".ends amux8")
    path = Path(folder) / "stub.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def per_channel(value, channel):
    return value[channel] if isinstance(value, tuple) else value


def channels(default, **chosen):
    return tuple(chosen.get(f"c{channel}", default) for channel in range(8))


def tau_ns(ohms):
    return 1e9 * LOAD_F * ohms * LOAD_OHM / (ohms + LOAD_OHM)


def hand_on_ns(delay_ns, ohms=ON_OHM):
    """delay and rise to 90 % of the level the deck reads, which falls short of the final level on a slow switch"""
    left_ns = FALL_AT_NS - HOLD_NS - (RISE_AT_NS + EDGE_NS / 2 + delay_ns)
    share = MARK * (1 - math.exp(-left_ns / tau_ns(ohms)))
    return delay_ns + tau_ns(ohms) * math.log(1 / (1 - share))


def hand_off_ns(delay_ns):
    return delay_ns + 1e9 * LOAD_F * LOAD_OHM * math.log(1 / MARK)


def stub_run(folder, deck=DECK, expected=BREAK_FIGURES + ENABLE_FIGURES, **options):
    return switching(stub(folder, **options), Path(folder) / "run", deck, models=False, expected=expected)


def test_least_break_matches_the_step_alone(extracted_netlist, tmp_path):
    figures = switching(extracted_netlist, tmp_path, corner="ff", temperature=-40)
    old, new = int(figures["least_old"]), int(figures["least_new"])
    off_ns, on_ns = lone_step(extracted_netlist, tmp_path, old, new, figures["least_old_v"], figures["least_new_v"],
                              "ff", -40)
    print(f"ff -40 C: bbm_ns = {figures['bbm_ns']:.4f} from channel {old} at {figures['least_old_v']:g} V to {new} at "
          f"{figures['least_new_v']:g} V, off {figures['least_off_ns']:.4f} ns, on {figures['least_on_ns']:.4f} ns; "
          f"alone: off {off_ns:.4f} ns, on {on_ns:.4f} ns, break {on_ns - off_ns:.4f} ns; "
          f"t_on_ns = {figures['t_on_ns']:.3f}, t_off_ns = {figures['t_off_ns']:.3f}")
    assert figures["least_off_ns"] == pytest.approx(off_ns, abs=AGREE_NS)
    assert figures["least_on_ns"] == pytest.approx(on_ns, abs=AGREE_NS)
    assert figures["bbm_ns"] == pytest.approx(on_ns - off_ns, abs=AGREE_NS)


def walk_drift(span, share, steps=40):
    """a factor on every conductance that rises across the old or the new read span of each step, so that
    the earlier reading falls short of the later by share of it, and drops back after the next edge"""
    top = 1 / (1 - share)
    points = []
    for step in range(steps):
        at = START_NS + step * PERIOD_NS
        if span == "old":
            points += [(at - 3.1, 1), (at - 0.3, top), (at + 2, top), (at + 4, 1)]
        else:
            points += [(at + 29, 1), (at + 33.6, top), (at + 42, top), (at + 44, 1)]
    return points


EARLY = dict(on_ns=channels(ON_NS, c0=9.0, c1=6.0), off_ns=channels(0.0, c0=[(0.5, 3.5, 1.0), 0.0]))
LATE = dict(on_ns=channels([(0.5, 1.5, 5.0), ON_NS], c0=[(0.5, 1.5, 3.0), 6.0], c7=[(0.5, 1.5, 6.0), 9.0]),
            off_ns=channels(0.0, c1=[(-0.5, 2.5, 1.0), 0.0]))
OVERLAP = dict(on_ns=channels(0.5, c5=0.3), off_ns=channels(2.5, c4=3.5), overlap=True)


@pytest.fixture(scope="module")
def early(tmp_path_factory):
    return stub_run(tmp_path_factory.mktemp("early"), **EARLY)


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    return stub_run(tmp_path_factory.mktemp("late"), **LATE)


@pytest.fixture(scope="module")
def overlap(tmp_path_factory):
    return stub_run(tmp_path_factory.mktemp("overlap"), **OVERLAP)


# early: channel 1 turns on first and channel 0 turns off last at 3 V, so step 0 holds the least;
# late: channel 0 turns on first and channel 1 turns off last below 2.5 V, so the last step does
@pytest.mark.parametrize("run, old, new, old_v, new_v, off_ns, on_ns", [
    ("early", 0, 1, VDD, VDD, 1.0, 6.0),
    ("late", 1, 0, 0.0, VDD, 1.0, 6.0),
])
def test_least_break_is_taken_wherever_it_falls(request, run, old, new, old_v, new_v, off_ns, on_ns):
    figures = request.getfixturevalue(run)
    assert (figures["least_old"], figures["least_new"]) == (old, new)
    assert (figures["least_old_v"], figures["least_new_v"]) == (old_v, new_v)
    assert figures["least_off_ns"] == pytest.approx(off_ns, abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(on_ns, abs=TIMING)
    assert figures["bbm_ns"] == pytest.approx(on_ns - off_ns, abs=TIMING)


def test_overlap_gives_a_negative_break(overlap):
    assert (overlap["least_old"], overlap["least_new"]) == (4, 5)
    assert overlap["least_off_ns"] == pytest.approx(3.5, abs=TIMING)
    assert overlap["least_on_ns"] == pytest.approx(0.3, abs=TIMING)
    assert overlap["bbm_ns"] == pytest.approx(-3.2, abs=TIMING)


def test_full_walk_finds_the_least_on_its_added_pass(edited_copy, tmp_path):
    deck = edited_copy(DECK, ".param full=0", ".param full=1")
    figures = stub_run(tmp_path, deck, **LATE)
    assert (figures["least_old"], figures["least_new"]) == (1, 0)
    assert (figures["least_old_v"], figures["least_new_v"]) == (2.0, 1.0)
    assert figures["bbm_ns"] == pytest.approx(3.0 - 1.0, abs=TIMING)


def test_crossings_are_read_at_a_tenth_of_the_settled_current(tmp_path):
    # at 1 MOhm the current follows the gate, which settles exponentially after its delay
    gate_ns = 2.0
    figures = stub_run(tmp_path, expected=BREAK_FIGURES, ohms=1e6, gate_ns=gate_ns)
    assert figures["least_off_ns"] == pytest.approx(EDGE_NS / 2 + gate_ns * math.log(1 / SHARE), abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(ON_NS + EDGE_NS / 2 + gate_ns * math.log(1 / (1 - SHARE)),
                                                   abs=TIMING)


# the ramp of a select takes 0.1 ns, so a crossing lies up to that much after its delay
@pytest.mark.parametrize("edge, delay_ns, inside", [
    ("on", 28.6, True),
    ("on", 28.9, False),
    ("off", 28.6, True),
    ("off", 28.9, False),
])
def test_crossing_must_fall_inside_the_step(tmp_path, edge, delay_ns, inside):
    if edge == "on":
        options = dict(on_ns=channels(ON_NS, c6=delay_ns))
    else:
        options = dict(off_ns=channels(0.0, c6=delay_ns), overlap=channels(False, c6=True))
    if inside:
        assert stub_run(tmp_path, expected=BREAK_FIGURES, **options)["bbm_ns"] < ON_NS
    else:
        with pytest.raises(spice.SpiceError, match="values not printed: bbm_ns"):
            stub_run(tmp_path, expected=BREAK_FIGURES, **options)


@pytest.mark.parametrize("span, share, settled", [
    ("old", 0.0105, False),
    ("old", 0.0095, True),
    ("new", 0.0105, False),
    ("new", 0.0095, True),
])
def test_current_must_settle_over_its_read_span(tmp_path, span, share, settled):
    # at 1 MOhm against the 100 Ohm load the current follows the conductance within 1e-4
    options = dict(ohms=1e6, drift=walk_drift(span, share))
    if settled:
        assert stub_run(tmp_path, expected=BREAK_FIGURES, **options)["bbm_ns"] == pytest.approx(ON_NS, abs=TIMING)
    else:
        with pytest.raises(spice.SpiceError, match="values not printed: bbm_ns"):
            stub_run(tmp_path, expected=BREAK_FIGURES, **options)


def test_channel_that_never_turns_on_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"measure\s+on_at"):
        stub_run(tmp_path, ohms=channels(ON_OHM, c5=None))


@pytest.mark.parametrize("run, on_delay_ns, off_delay_ns", [
    ("early", 9.0, 1.0),
    ("late", 9.0, 1.0),
    ("overlap", 0.5, 3.5),
])
def test_enable_times_match_the_hand_calculation(request, run, on_delay_ns, off_delay_ns):
    figures = request.getfixturevalue(run)
    assert figures["t_on_ns"] == pytest.approx(hand_on_ns(on_delay_ns), rel=HAND)
    assert figures["t_off_ns"] == pytest.approx(hand_off_ns(off_delay_ns), rel=HAND)


def settle_limit_delay_ns(ohms):
    """the on delay that leaves out exactly 1 % short of its reading 5 ns before it"""
    tau = tau_ns(ohms)
    left_ns = tau * math.log((math.exp(NEW_SPAN_NS / tau) - 1 + SETTLE_LIMIT) / SETTLE_LIMIT)
    return FALL_AT_NS - HOLD_NS - (RISE_AT_NS + EDGE_NS / 2) - left_ns


# channel 3 is slow only at the 2.0 V of the enable runs, so the walk still gives its break
@pytest.mark.parametrize("apart_ns, settled", [(-1.0, True), (1.0, False)])
def test_enable_output_must_settle(tmp_path, apart_ns, settled):
    ohms = 3000.0
    delay_ns = settle_limit_delay_ns(ohms) + apart_ns
    options = dict(on_ns=channels(ON_NS, c3=[(1.5, 2.5, delay_ns), ON_NS]), ohms=ohms)
    if settled:
        figures = stub_run(tmp_path, **options)
        assert figures["t_on_ns"] == pytest.approx(hand_on_ns(delay_ns, ohms), rel=HAND)
    else:
        with pytest.raises(spice.SpiceError, match="values not printed: t_on_ns, t_off_ns"):
            stub_run(tmp_path, **options)


@pytest.mark.parametrize("old, new, reading", [
    ("  alter @va{$bit}[pwl] = wave\n", "", r"measure\s+(on|off)_at"),
    ("alter @ven[pwl] = enable\n", "", r"measure\s+en_up"),
])
def test_garbled_deck_fails(edited_copy, tmp_path, old, new, reading):
    deck = edited_copy(DECK, old, new)
    with pytest.raises(spice.SpiceError, match=reading):
        stub_run(tmp_path, deck, **EARLY)
