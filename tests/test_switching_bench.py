"""The switching bench on the extracted netlist against one step simulated alone, and on ideal stand-ins of known timing."""
import math
import re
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

# walk and passes of the deck
WALK = [0, 1, 6, 1, 2, 5, 2, 3, 4, 5, 6, 7, 0, 7, 6, 5, 4, 3, 2, 1, 0]
STEPS = len(WALK) - 1
PASS_LEVELS = [(0.0, VDD), (VDD, VDD), (0.0, 0.0), (VDD, 0.0), (2.0, 1.0)]

# step timing of the deck, in ns
START_NS = 20.0
PERIOD_NS = 45.0
LEAD_NS = 12.0
BEFORE_NS = 0.2
OLD_SPAN_NS = 3.0
NEW_SPAN_NS = 5.0
WINDOW_NS = PERIOD_NS - LEAD_NS - BEFORE_NS
SETTLING_NS = WINDOW_NS - NEW_SPAN_NS
SHARE = 0.1
SETTLE_LIMIT = 0.01
BREAK_LOAD_OHM = 100.0

# enable timing of the deck
RISE_AT_NS = 10.0
FALL_AT_NS = 80.0
EDGE_NS = 0.1
HOLD_NS = 0.2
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
SETTLED_A = (VDD - VDD / 2) / (ON_OHM + BREAK_LOAD_OHM)

# input levels that a delay can be keyed on
AT_0 = (-0.5, 0.5)
AT_1 = (0.5, 1.5)
AT_2 = (1.5, 2.5)

STEP_LINE = re.compile(r"step (\d+): channel (\d) at (\S+) V to (\d) at (\S+) V, "
                       r"off (\S+) ns, on (\S+) ns, break (\S+) ns")
PASS_LINE = re.compile(r"pass (\d+), old at (\S+) V and new at (\S+) V: least break (\S+) ns")
PULSE_LINE = re.compile(r"step (\d+): channel (\d) is above a tenth from (\S+) to (\S+) ns and with its lobes keeps "
                        r"(\S+) of its charge, so (it conducts|the pulse is set aside)")
PAIR_LINE = re.compile(r"step (\d+): the least break lies between channels (\d) and (\d)")
VOID_LINE = re.compile(r"step (\d+) from channel (\d) to (\d) gives no break")


def switching(netlist, folder, deck=DECK, corner="tt", temperature=27, models=True,
              expected=BREAK_FIGURES + ENABLE_FIGURES):
    text = standalone(netlist, Path(deck).read_text(), corner, temperature, models)
    return spice.run_one("switching", text, expected, folder)


def read_log(folder):
    """the step, pass, pulse and void lines that the deck echoed into its log; pulses by step as
    (channel, from ns, to ns, share of its charge kept, conducts), and the pair of channels where the least
    break of a step lies elsewhere than between its old and new channel"""
    text = (Path(folder) / "switching" / "switching.log").read_text()
    steps = {int(match[1]): (int(match[2]), int(match[4]), float(match[3]), float(match[5]), float(match[6]),
                             float(match[7]), float(match[8])) for match in STEP_LINE.finditer(text)}
    passes = {int(match[1]): (float(match[2]), float(match[3]), float(match[4])) for match in PASS_LINE.finditer(text)}
    pulses = {}
    for match in PULSE_LINE.finditer(text):
        pulses.setdefault(int(match[1]), []).append((int(match[2]), float(match[3]), float(match[4]), float(match[5]),
                                                     match[6] == "it conducts"))
    pairs = {int(match[1]): (int(match[2]), int(match[3])) for match in PAIR_LINE.finditer(text)}
    voids = {int(match[1]): (int(match[2]), int(match[3])) for match in VOID_LINE.finditer(text)}
    return steps, passes, pulses, voids, text, pairs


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
              f"tran 10p {STEP_AT_NS + PERIOD_NS - LEAD_NS:g}n 0 20p",
              f"wrdata lone.txt i(vi{old}) i(vi{new})",
              ".endc",
              ".end"]
    spice.run_one("lone", standalone(netlist, "\n".join(lines), corner, temperature), [], folder)
    table = np.loadtxt(Path(folder) / "lone" / "lone.txt")
    time_ns, old_current, new_current = table[:, 0] * 1e9, table[:, 1], table[:, 3]

    old_settled = np.interp(STEP_AT_NS - BEFORE_NS, time_ns, old_current)
    new_settled = np.interp(STEP_AT_NS + PERIOD_NS - LEAD_NS - BEFORE_NS, time_ns, new_current)
    inside = (time_ns > STEP_AT_NS) & (time_ns < STEP_AT_NS + WINDOW_NS)
    off_ns = crossing(time_ns, old_current / old_settled, inside, rising=False) - STEP_AT_NS
    on_ns = crossing(time_ns, new_current / new_settled, inside, rising=True) - STEP_AT_NS
    return off_ns, on_ns


def crossing(time_ns, share, inside, rising):
    """the last fall below SHARE or the first rise above it inside the window, between samples"""
    above = share >= SHARE
    found = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] if rising else above[:-1]) & inside[1:])
    assert found.size, "the current never crosses a tenth of its settled value inside the step"
    index = found[0] if rising else found[-1]
    fraction = (SHARE - share[index]) / (share[index + 1] - share[index])
    return time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index])


def stub(folder, on_ns=ON_NS, off_ns=0.0, ohms=ON_OHM, overlap=False, drift=None, gate_ns=None, slew_ns=None,
         coupling=(), shapes=None, kicks=(), gmin=GMIN, threshold=None):
    """amux8 of ideal channels, each a conductance in proportion to its select delayed by lossless lines.
    A delay is given for all channels or as a tuple of one per channel, each in ns or as a list of
    ((lowest V, highest V), ns) tried in turn on the channel's input before a last plain ns. A channel whose
    off delay exceeds its on delay needs overlap, and one of None ohms never conducts. gate_ns gives the
    gates a time constant, and slew_ns makes them ramp between the rails at a constant rate. Each entry of
    coupling, (expression, channel, farads), places a capacitor from a source of that voltage to the input.
    threshold makes each address bit a logic level, high above that share of VDD.
    shapes gives channels a gate of fixed pwl points (ns, share of VDD) in place of the address, and each
    entry of kicks, (channel, pwl points in ns and V, farads), a capacitor from a pwl source to the input."""
    lines = [f".subckt amux8 {PORTS}"]
    if drift:
        points = " ".join(f"{time:g}n {value:.8g}" for time, value in drift)
        lines.append(f"vdrift drift vss pwl(0 1 {points})")
    factor = " * v(drift)" if drift else ""

    for channel in range(8):
        levels = [f"v(a{bit}) / v(vdd)" if threshold is None else f"(v(a{bit}) > {threshold:g} * v(vdd) ? 1 : 0)"
                  for bit in range(3)]
        terms = [level if (channel >> bit) & 1 else f"(1 - {level})" for bit, level in enumerate(levels)]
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
            for (low, high), ns in reversed(ranges):
                expression = f"((v(in{channel}) > {low:g} && v(in{channel}) < {high:g}) ? {tap(ns)} : {expression})"
            return expression

        on = delayed(per_channel(on_ns, channel))
        off = delayed(per_channel(off_ns, channel))
        pick = "max" if per_channel(overlap, channel) else "min"
        resistance = per_channel(ohms, channel)
        conductance = 0 if resistance is None else 1 / resistance
        if shapes and channel in shapes:
            points = " ".join(f"{time:g}n {share * VDD:.8g}" for time, share in shapes[channel])
            lines.append(f"vshape{channel} gate{channel} vss pwl({points})")
        elif gate_ns:
            lines += [f"bpick{channel} pick{channel} vss v = {pick}({on}, {off})",
                      f"rgate{channel} pick{channel} gate{channel} 1k",
                      f"cgate{channel} gate{channel} vss {gate_ns:g}p"]
        elif slew_ns:
            # a constant current into 1 pF, clamped at the rails, which every integration method follows exactly
            lines += [f"bpick{channel} pick{channel} vss v = {pick}({on}, {off})",
                      f"bslew{channel} vss gate{channel} i = {VDD / slew_ns * 1e-3:.8g} * "
                      f"(v(pick{channel}) > v(vdd) / 2 ? 1 : -1)",
                      f"cslew{channel} gate{channel} vss 1p",
                      f"rslew{channel} gate{channel} vss 1g",
                      f"bclamp{channel} gate{channel} vss i = max(v(gate{channel}) - v(vdd), 0) + "
                      f"min(v(gate{channel}), 0)"]
        else:
            lines.append(f"bgate{channel} gate{channel} vss v = {pick}({on}, {off})")
        lines += [f"bsw{channel} in{channel} out i = (v(in{channel}) - v(out)) * "
                  f"({gmin:g} + {conductance:.8g} * v(gate{channel}) / v(vdd)){factor}"]

    for index, (expression, channel, farads) in enumerate(coupling):
        lines += [f"bcouple{index} couple{index} vss v = {expression}",
                  f"ccouple{index} couple{index} in{channel} {farads:.6g}"]
    for index, (channel, points, farads) in enumerate(kicks):
        wave = " ".join(f"{time:g}n {volts:.8g}" for time, volts in points)
        lines += [f"vkick{index} kick{index} vss pwl(0 0 {wave})",
                  f"ckick{index} kick{index} in{channel} {farads:.6g}"]
    lines.append(".ends amux8")
    path = Path(folder) / "stub.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def per_channel(value, channel):
    return value[channel] if isinstance(value, tuple) else value


def channels(default, **chosen):
    return tuple(chosen.get(f"c{channel}", default) for channel in range(8))


def delay_at(entry, level):
    *ranges, default = entry if isinstance(entry, list) else [entry]
    return next((ns for (low, high), ns in ranges if low < level < high), default)


def hand_breaks(options, passes):
    """each step's break from the stand-in's delays, as (old, new, break ns) by step"""
    found = []
    for old_v, new_v in PASS_LEVELS[:passes]:
        for old, new in zip(WALK, WALK[1:]):
            on = delay_at(per_channel(options.get("on_ns", ON_NS), new), new_v)
            off = delay_at(per_channel(options.get("off_ns", 0.0), old), old_v)
            found.append((old, new, on - off))
    return found


def coupled_farads(share):
    """the capacitor that a full-swing address edge drives a share of the settled input current through"""
    return share * SETTLED_A * EDGE_NS * 1e-9 / VDD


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


def walk_drift(span, share):
    """a factor on every conductance that rises across the old or the new read span of each step, so that
    the earlier reading falls short of the later by share of it, and drops back after the next edge"""
    top = 1 / (1 - share)
    points = []
    for step in range(STEPS):
        at = START_NS + step * PERIOD_NS
        if span == "old":
            points += [(at - BEFORE_NS - OLD_SPAN_NS + 0.1, 1), (at - BEFORE_NS - 0.1, top), (at + 2, top), (at + 4, 1)]
        else:
            points += [(at + SETTLING_NS + 0.1, 1), (at + SETTLING_NS + NEW_SPAN_NS - 0.1, top),
                       (at + PERIOD_NS + 2, top), (at + PERIOD_NS + 4, 1)]
    return points


# at 3 V the least break falls on step 0 in early and on step 19 in late; at the 2.0 V of the enable runs
# channel 0 is the slower to turn on and channel 7 to turn off in early, the other way round in late
EARLY = dict(on_ns=channels(ON_NS, c1=6.0, c0=[(AT_2, 9.0), ON_NS], c7=[(AT_2, 7.0), ON_NS]),
             off_ns=channels(0.0, c0=[(AT_2, 0.5), 1.0], c7=[(AT_2, 1.5), 0.0]))
LATE = dict(on_ns=channels(ON_NS, c0=[(AT_2, 7.0), 6.0], c7=[(AT_2, 9.0), ON_NS]),
            off_ns=channels(0.0, c1=1.0, c0=[(AT_2, 1.5), 0.0], c7=[(AT_2, 0.5), 0.0]))
OVERLAP = dict(on_ns=channels(0.5, c5=0.3), off_ns=channels(2.5, c4=3.5), overlap=True)


@pytest.fixture(scope="module")
def early(tmp_path_factory):
    folder = tmp_path_factory.mktemp("early")
    return stub_run(folder, **EARLY), read_log(folder / "run")


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    folder = tmp_path_factory.mktemp("late")
    return stub_run(folder, **LATE), read_log(folder / "run")


@pytest.fixture(scope="module")
def overlap(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overlap")
    return stub_run(folder, **OVERLAP), read_log(folder / "run")


@pytest.mark.parametrize("run, step, old, new, off_ns, on_ns", [
    ("early", 0, 0, 1, 1.0, 6.0),
    ("late", 19, 1, 0, 1.0, 6.0),
])
def test_least_break_is_taken_wherever_it_falls(request, run, step, old, new, off_ns, on_ns):
    figures, (steps, passes, pulses, voids, _, _) = request.getfixturevalue(run)
    assert (figures["least_old"], figures["least_new"]) == (old, new)
    assert (figures["least_old_v"], figures["least_new_v"]) == PASS_LEVELS[0]
    assert figures["least_off_ns"] == pytest.approx(off_ns, abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(on_ns, abs=TIMING)
    assert figures["bbm_ns"] == pytest.approx(on_ns - off_ns, abs=TIMING)

    assert sorted(steps) == list(range(STEPS)) and not voids and not pulses
    assert min(steps, key=lambda k: steps[k][-1]) == step
    assert all(gap > figures["bbm_ns"] + 0.5 for k, (*_, gap) in steps.items() if k != step)
    assert passes == {0: (*PASS_LEVELS[0], pytest.approx(figures["bbm_ns"], abs=1e-4))}


def test_overlap_gives_a_negative_break(overlap):
    figures = overlap[0]
    assert (figures["least_old"], figures["least_new"]) == (4, 5)
    assert figures["least_off_ns"] == pytest.approx(3.5, abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(0.3, abs=TIMING)
    assert figures["bbm_ns"] == pytest.approx(-3.2, abs=TIMING)


def levels(zero, one, two, full):
    return [(AT_0, zero), (AT_1, one), (AT_2, two), full]


# every pass holds its least on another step: pass 0 on step 11, pass 1 on its last, pass 2 on step 7,
# pass 3 on its first, and pass 4 on step 8, which is the least of the run
FULL = dict(on_ns=channels(levels(7.0, 5.0, ON_NS, ON_NS), c0=levels(7.0, 5.0, 6.0, 6.0),
                           c1=levels(6.5, 5.0, ON_NS, ON_NS), c4=levels(6.5, 5.0, ON_NS, ON_NS),
                           c5=levels(7.0, 4.0, ON_NS, ON_NS)),
            off_ns=channels(levels(1.0, 0.0, 1.5, 0.0), c0=levels(1.0, 0.0, 1.5, 1.0),
                            c1=levels(1.5, 0.0, 1.5, 0.0), c3=levels(2.0, 0.0, 1.5, 0.0),
                            c4=levels(1.0, 0.0, 2.0, 0.0), c7=levels(1.0, 0.0, 1.5, 0.5)))


def test_full_walk_reads_every_pass_and_the_least_on_an_added_one(edited_copy, tmp_path):
    deck = edited_copy(DECK, ".param full=0", ".param full=1")
    figures = stub_run(tmp_path, deck, **FULL)
    steps, passes, pulses, voids, _, _ = read_log(tmp_path / "run")
    hand = hand_breaks(FULL, len(PASS_LEVELS))
    assert sorted(steps) == list(range(len(hand))) and not voids and not pulses

    for index, (old_v, new_v) in enumerate(PASS_LEVELS):
        own = range(index * STEPS, (index + 1) * STEPS)
        least = min(own, key=lambda k: hand[k][2])
        assert all(steps[k][:4] == (*hand[k][:2], old_v, new_v) for k in own)
        assert min(own, key=lambda k: steps[k][-1]) == least
        assert passes[index] == (old_v, new_v, pytest.approx(min(steps[k][-1] for k in own), abs=1e-4))
        assert passes[index][2] == pytest.approx(hand[least][2], abs=TIMING)
    assert sorted(passes) == list(range(len(PASS_LEVELS)))

    assert (figures["least_old"], figures["least_new"]) == (4, 5)
    assert (figures["least_old_v"], figures["least_new_v"]) == (2.0, 1.0)
    assert figures["least_off_ns"] == pytest.approx(2.0, abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(4.0, abs=TIMING)
    assert figures["bbm_ns"] == pytest.approx(passes[4][2], abs=1e-4)


def test_crossings_are_read_at_a_tenth_of_a_linear_ramp(tmp_path):
    # at 1 MOhm the current follows the gate, which ramps over 15 ns once its select passes VDD/2
    slew_ns = 15.0
    figures = stub_run(tmp_path, expected=BREAK_FIGURES, ohms=1e6, slew_ns=slew_ns)
    assert figures["least_off_ns"] == pytest.approx(EDGE_NS / 2 + (1 - SHARE) * slew_ns, abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(ON_NS + EDGE_NS / 2 + SHARE * slew_ns, abs=TIMING)


@pytest.mark.xfail(strict=True, reason="gear with trtol=4 and steps up to 5 ns decays the 2 ns gate 14 % fast by "
                                       "its crossing, so the deck reads off at 4.44 ns against 4.66 ns from the time "
                                       "constant and 4.67 ns with 0.05 ns steps")
def test_crossings_are_read_at_a_tenth_of_the_settled_current(tmp_path):
    # at 1 MOhm the current follows the gate, which settles exponentially after its delay
    gate_ns = 2.0
    figures = stub_run(tmp_path, expected=BREAK_FIGURES, ohms=1e6, gate_ns=gate_ns)
    assert figures["least_off_ns"] == pytest.approx(EDGE_NS / 2 + gate_ns * math.log(1 / SHARE), abs=TIMING)
    assert figures["least_on_ns"] == pytest.approx(ON_NS + EDGE_NS / 2 + gate_ns * math.log(1 / (1 - SHARE)),
                                                   abs=TIMING)


def test_coupled_edges_into_an_input_are_read_by_their_sign(tmp_path):
    # channel 5's gate edges drive half the settled current through 0.1 ns into input 4: out of it as channel 5
    # turns on in step 8, which is no conduction, and into it as channel 5 turns off in steps 5 and 9, where
    # input 4 at 0 V keeps the charge and so conducts beside the old channel
    options = dict(on_ns=channels(ON_NS, c5=6.0), off_ns=channels(0.0, c4=2.0),
                   coupling=[("v(vdd) - v(gate5)", 4, coupled_farads(0.5))])
    figures = stub_run(tmp_path, expected=BREAK_FIGURES, **options)
    steps, _, pulses, voids, _, pairs = read_log(tmp_path / "run")
    assert not voids
    assert steps[8][4:] == (pytest.approx(2.0, abs=TIMING), pytest.approx(6.0, abs=TIMING),
                            pytest.approx(4.0, abs=TIMING))
    assert sorted(pulses) == [5, 9] and pairs == {5: (4, 5), 9: (4, 5)}
    assert all(found == [(4, pytest.approx(0.0, abs=EDGE_NS / 2), pytest.approx(EDGE_NS, abs=EDGE_NS / 2),
                          pytest.approx(1.0, abs=0.05), True)] for found in pulses.values())
    assert figures["bbm_ns"] == pytest.approx(-EDGE_NS, abs=0.05)
    assert figures["bbm_ns"] == pytest.approx(min(steps[5][-1], steps[9][-1]), abs=1e-4)


# steps 1, 9 and 13 turn channel 6 on, and steps 2, 10 and 14 turn it off; at 1 MOhm a channel still on at the
# end of the window leaves the new current settled, so only the window can void those steps
@pytest.mark.parametrize("edge, delay_ns, inside", [
    ("on", SETTLING_NS - 0.15, True),
    ("on", SETTLING_NS + 0.05, False),
    ("off", WINDOW_NS - 0.2, True),
    ("off", WINDOW_NS + 0.05, False),
])
def test_crossing_must_fall_inside_the_step(tmp_path, edge, delay_ns, inside):
    if edge == "on":
        options = dict(on_ns=channels(ON_NS, c6=delay_ns), ohms=1e6)
        affected = {1: (1, 6), 9: (5, 6), 13: (7, 6)}
    else:
        options = dict(off_ns=channels(0.0, c6=delay_ns), overlap=channels(False, c6=True), ohms=1e6)
        affected = {2: (6, 1), 10: (6, 7), 14: (6, 5)}
    if inside:
        stub_run(tmp_path, expected=BREAK_FIGURES, **options)
        steps = read_log(tmp_path / "run")[0]
        for k in affected:
            assert steps[k][4 if edge == "off" else 5] == pytest.approx(delay_ns, abs=TIMING)
    else:
        with pytest.raises(spice.SpiceError, match="values not printed: bbm_ns"):
            stub_run(tmp_path, expected=BREAK_FIGURES, **options)
        _, _, _, voids, text, _ = read_log(tmp_path / "run")
        assert voids == affected
        assert f"3 of {STEPS} steps gave no break, so bbm_ns is not printed" in text


def walk_dip(from_step_ns):
    """every conductance drops to nothing for 0.1 ns at the same time from each step, with 10 ps edges"""
    points = []
    for step in range(STEPS):
        at = START_NS + step * PERIOD_NS + from_step_ns
        points += [(at, 1), (at + 0.01, 0), (at + 0.09, 0), (at + 0.1, 1)]
    return points


# a dip of the new current after it turns on, inside the window or past it, leaves its first rise
@pytest.mark.parametrize("dip_ns, inside", [(WINDOW_NS - 0.25, True), (WINDOW_NS + 0.05, False)])
def test_dip_after_the_turn_on_keeps_the_first_rise(tmp_path, dip_ns, inside):
    figures = stub_run(tmp_path, expected=BREAK_FIGURES, ohms=1e6, drift=walk_dip(dip_ns))
    steps, _, pulses, _, _, _ = read_log(tmp_path / "run")
    assert figures["least_on_ns"] == pytest.approx(ON_NS, abs=TIMING)
    assert all(step[5] == pytest.approx(ON_NS, abs=TIMING) for step in steps.values())
    assert sorted(pulses) == (list(range(STEPS)) if inside else [])
    assert all(found[0][0] == steps[k][1] and found[0][4] for k, found in pulses.items())


# with every channel 2 ns slow to turn off, a dip of the old current just after the step or just before it
# leaves its last fall
@pytest.mark.parametrize("dip_ns", [0.1, -0.15])
def test_dip_before_the_turn_off_keeps_the_last_fall(tmp_path, dip_ns):
    figures = stub_run(tmp_path, expected=BREAK_FIGURES, ohms=1e6, off_ns=2.0, drift=walk_dip(dip_ns))
    assert figures["least_off_ns"] == pytest.approx(2.09, abs=TIMING)
    steps, _, pulses, _, _, _ = read_log(tmp_path / "run")
    assert all(step[4] == pytest.approx(2.09, abs=TIMING) for step in steps.values())
    assert sorted(pulses) == (list(range(STEPS)) if dip_ns > 0 else [])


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
        assert len(read_log(tmp_path / "run")[3]) == STEPS


@pytest.fixture(scope="module")
def dead_channel(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dead")
    with pytest.raises(spice.SpiceError, match="values not printed: bbm_ns"):
        stub_run(folder, ohms=channels(ON_OHM, c1=None))
    return read_log(folder / "run")


def test_channel_that_never_turns_on_voids_the_run(dead_channel):
    steps, _, _, voids, text, _ = dead_channel
    assert voids == {0: (0, 1), 1: (1, 6), 2: (6, 1), 3: (1, 2), 18: (2, 1), 19: (1, 0)}
    assert sorted(steps) == sorted(set(range(STEPS)) - set(voids))
    assert f"6 of {STEPS} steps gave no break, so bbm_ns is not printed" in text


def test_channel_carrying_no_current_at_all_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="values not printed: bbm_ns"):
        stub_run(tmp_path, ohms=channels(ON_OHM, c1=None), gmin=0)
    _, _, _, voids, text, _ = read_log(tmp_path / "run")
    assert voids == {0: (0, 1), 1: (1, 6), 2: (6, 1), 3: (1, 2), 18: (2, 1), 19: (1, 0)}
    assert "Error" not in text


def test_void_first_step_leaves_the_pass_least_to_the_other_steps(dead_channel):
    steps, passes, _, _, _, _ = dead_channel
    assert passes[0][2] == pytest.approx(min(gap for *_, gap in steps.values()), abs=1e-4)


# shaped stand-in: every conductance ramps over 1 ns, so a full rise crosses a tenth 0.1 ns after it starts and
# a full fall 0.9 ns after; at 1 MOhm each input current follows its own conductance
RAMP_NS = 1.0
SHAPED_OFF_NS = 1.0
SHAPED_ON_NS = 6.0
SHAPED_SETTLED_A = (VDD - VDD / 2) / (1e6 + BREAK_LOAD_OHM)


def walk_shapes(changes=None):
    """every channel's gate over the walk: the old channel starts to ramp down and the new one up at fixed times
    after each step. changes maps a step to its own ramp starts (off, on), to its own fall of the old channel as
    points (fall, ns after the step and share), and to added pulses of conduction, each (old, new or a channel
    number, ramp up ns, ramp down ns, share of the settled current, and optionally the ramp in ns)"""
    changes = changes or {}
    pieces = {channel: [] for channel in range(8)}
    for step, (old, new) in enumerate(zip(WALK, WALK[1:])):
        at = START_NS + step * PERIOD_NS
        change = changes.get(step, {})
        off_ns = at + change.get("off", SHAPED_OFF_NS)
        fall = change.get("fall", [(0.0, 1.0), (RAMP_NS, 0.0)])
        pieces[old].append([(off_ns + ns, share) for ns, share in fall])
        on_ns = at + change.get("on", SHAPED_ON_NS)
        pieces[new].append([(on_ns, 0.0), (on_ns + RAMP_NS, 1.0)])
        for side, up_ns, down_ns, share, *ramp in change.get("pulses", ()):
            ramp_ns = ramp[0] if ramp else RAMP_NS
            channel = old if side == "old" else new if side == "new" else side
            pieces[channel].append([(at + up_ns, 0.0), (at + up_ns + ramp_ns, share), (at + down_ns, share),
                                    (at + down_ns + ramp_ns, 0.0)])
    return {channel: [(0.0, 1.0 if channel == WALK[0] else 0.0)] + sorted(point for piece in found for point in piece)
            for channel, found in pieces.items()}


def kick(channel, at_ns, share, back=1.0, width_ns=0.3, below_mid=True):
    """a capacitor that drives share of the settled current into an input for width_ns and then draws back the
    given share of that charge; the sign follows the input's level, so that the pulse reads above a tenth"""
    volts = 1.0 if below_mid else -1.0
    farads = share * SHAPED_SETTLED_A * width_ns * 1e-9
    return (channel, [(at_ns, 0.0), (at_ns + width_ns, volts), (at_ns + width_ns * (1 + back), volts * (1 - back))],
            farads)


def shaped_run(folder, changes=None, kicks=(), deck=DECK):
    return stub_run(folder, deck, expected=BREAK_FIGURES, ohms=1e6, shapes=walk_shapes(changes), kicks=kicks)


def step_at(step):
    return START_NS + step * PERIOD_NS


# step 7 from channel 3 to 4; elsewhere every step breaks for 4.2 ns
def test_old_channel_conducting_again_reads_overlap(tmp_path):
    figures = shaped_run(tmp_path, {7: dict(off=11.0, on=16.0, pulses=[("old", 14.0, 20.0, 1.0)])})
    steps, _, pulses, voids, _, _ = read_log(tmp_path / "run")
    assert not voids
    assert (figures["least_old"], figures["least_new"]) == (3, 4)
    assert figures["least_off_ns"] == pytest.approx(20.9, abs=0.2)
    assert figures["least_on_ns"] == pytest.approx(16.1, abs=0.2)
    assert figures["bbm_ns"] == pytest.approx(-4.8, abs=0.2)
    (channel, from_ns, to_ns, kept, conducts), = pulses[7]
    assert channel == 3 and conducts and kept > 0.9
    assert (from_ns, to_ns) == (pytest.approx(14.1, abs=TIMING), pytest.approx(20.9, abs=TIMING))
    assert sorted(pulses) == [7]
    assert all(gap == pytest.approx(4.2, abs=TIMING) for k, (*_, gap) in steps.items() if k != 7)


def test_early_new_conduction_reads_overlap(tmp_path):
    # the new channel conducts from 3.1 to 5.1 ns, the old one until 10.0 ns, and the new one from 12.1 ns on
    figures = shaped_run(tmp_path, {7: dict(off=9.1, on=12.0, pulses=[("new", 3.0, 4.2, 1.0)])})
    steps, _, pulses, voids, _, _ = read_log(tmp_path / "run")
    assert not voids
    assert (figures["least_old"], figures["least_new"]) == (3, 4)
    assert figures["bbm_ns"] < 0
    assert figures["least_on_ns"] == pytest.approx(3.1, abs=TIMING)
    assert figures["least_off_ns"] == pytest.approx(10.0, abs=TIMING)
    assert [(channel, conducts) for channel, *_, conducts in pulses[7]] == [(4, True)]


# a pulse of 0.3 ns at half the settled current that gives its charge back at once, on the new input while the
# old channel still conducts or on the old input inside the break, ahead of a 3 ns break
@pytest.mark.parametrize("side, at_ns", [("new", 0.2), ("old", 3.0)])
def test_gate_edge_pulse_reads_break(tmp_path, side, at_ns):
    channel = 4 if side == "new" else 3
    figures = shaped_run(tmp_path, {7: dict(off=1.1, on=4.9)},
                         kicks=[kick(channel, step_at(7) + at_ns, 0.5, below_mid=side == "old")])
    steps, _, pulses, voids, _, _ = read_log(tmp_path / "run")
    assert not voids
    assert (figures["least_old"], figures["least_new"]) == (3, 4)
    assert figures["bbm_ns"] == pytest.approx(3.0, abs=0.05)
    (found, from_ns, _, kept, conducts), = pulses[7]
    assert found == channel and not conducts and abs(kept) < 0.1
    assert from_ns == pytest.approx(at_ns, abs=TIMING)


# the pulse keeps 1 - back of its charge: a quarter or less is set aside, three quarters or more conducts, and
# a share between voids the run. The deck sums the square pulse by trapezoids over its time steps, which reads
# the kept share up to 0.04 high.
KEPT_READ = 0.04


@pytest.mark.parametrize("back, reading", [(0.80, "set aside"), (0.76, "void"), (0.30, "void"), (0.20, "conducts")])
def test_pulse_is_judged_by_the_charge_it_keeps(tmp_path, back, reading):
    kicks = [kick(4, step_at(7) + 0.2, 1.0, back=back, below_mid=False)]
    changes = {7: dict(off=1.1, on=4.9)}
    if reading == "void":
        with pytest.raises(spice.SpiceError, match="values not printed: bbm_ns"):
            shaped_run(tmp_path, changes, kicks)
        _, _, pulses, voids, text, _ = read_log(tmp_path / "run")
        assert voids == {7: (3, 4)} and not pulses
        kept = float(re.search(r"keeps (\S+) of its charge, which is undecided", text)[1])
        assert 0 <= kept - (1 - back) <= KEPT_READ
        assert f"1 of {STEPS} steps gave no break, so bbm_ns is not printed" in text
        return
    figures = shaped_run(tmp_path, changes, kicks)
    (_, _, _, kept, conducts), = read_log(tmp_path / "run")[2][7]
    assert 0 <= kept - (1 - back) <= KEPT_READ
    assert conducts == (reading == "conducts")
    assert figures["bbm_ns"] == pytest.approx(0.2 - 2.0 if conducts else 3.0, abs=0.05)


# a second turn-on of the old channel from 14 to 21 ns on two steps, one at 11 % of the settled current and one
# at 9 %, in both orders
@pytest.mark.parametrize("shares", [(0.11, 0.09), (0.09, 0.11)])
def test_second_turn_on_above_a_tenth_conducts_in_either_step(tmp_path, shares):
    chosen = (3, 11)
    changes = {step: dict(off=11.0, on=16.0, pulses=[("old", 14.0, 20.0, share)])
               for step, share in zip(chosen, shares)}
    figures = shaped_run(tmp_path, changes)
    steps, _, pulses, voids, _, _ = read_log(tmp_path / "run")
    assert not voids
    conducting = chosen[shares.index(0.11)]
    quiet = chosen[shares.index(0.09)]
    overlap_ns = 16.1 - (20.0 + RAMP_NS * (1 - SHARE / 0.11))
    assert steps[conducting][-1] == pytest.approx(overlap_ns, abs=TIMING)
    assert steps[quiet][-1] == pytest.approx(16.1 - 11.9, abs=TIMING)
    assert sorted(pulses) == [conducting] and pulses[conducting][0][4]
    assert (figures["least_old"], figures["least_new"]) == tuple(WALK[conducting:conducting + 2])
    assert figures["bbm_ns"] == pytest.approx(steps[conducting][-1], abs=1e-4)


# design review of the reading rule, cases F1, F2, F3, F6 and F12, each on step 7 (3 to 4) or step 19 (1 to 0)
def test_old_channel_conducting_late_in_the_period_reads_overlap(tmp_path):
    figures = shaped_run(tmp_path, {7: dict(pulses=[("old", 28.9, 30.2, 1.0)])})
    assert figures["least_off_ns"] == pytest.approx(31.1, abs=TIMING)
    assert figures["bbm_ns"] == pytest.approx(6.1 - 31.1, abs=TIMING)


@pytest.mark.parametrize("changes, off_ns, on_ns", [
    (dict(pulses=[("old", 10.0, 10.25, 0.15, 0.02)]), 10.257, 6.1),
    (dict(off=8.2, pulses=[("new", 3.0, 3.15, 0.2, 0.02)]), 9.1, 3.01),
])
def test_short_conduction_that_keeps_its_charge_reads_overlap(tmp_path, changes, off_ns, on_ns):
    figures = shaped_run(tmp_path, {7: changes})
    assert (figures["least_off_ns"], figures["least_on_ns"]) == (pytest.approx(off_ns, abs=0.02),
                                                                 pytest.approx(on_ns, abs=0.02))
    assert figures["bbm_ns"] < 0


def test_conduction_apart_from_a_coupled_pair_is_read(tmp_path):
    # 0.3 of the settled current for 0.33 ns, then 0.3 ns later a lobe of -0.3 and one of +0.3 of 0.3 ns each
    figures = shaped_run(tmp_path, {7: dict(on=4.0, pulses=[("old", 5.0, 5.33, 0.3, 0.02)])},
                         kicks=[kick(3, step_at(7) + 5.65, 0.3, below_mid=False)])
    pulses = read_log(tmp_path / "run")[2][7]
    assert [(channel, conducts) for channel, *_, conducts in pulses] == [(3, True), (3, False)]
    assert figures["least_off_ns"] == pytest.approx(5.35, abs=0.02)
    assert figures["bbm_ns"] == pytest.approx(4.1 - 5.35, abs=0.05)


def chatter(span_ns=20.0, ripple=0.03, ripple_ns=0.3, step_ns=0.025):
    """a fall from full conduction over span_ns with a ripple on it, as points after the start of the fall"""
    times = np.arange(0.0, span_ns + step_ns / 2, step_ns)
    shares = np.clip(1 - times / span_ns + ripple * np.sin(2 * np.pi * times / ripple_ns), 0.0, None)
    shares[0], shares[-1] = 1.0, 0.0
    return list(zip(times.tolist(), shares.tolist()))


def test_chatter_on_a_slow_fall_is_off_at_its_last_fall(tmp_path):
    fall = chatter()
    figures = shaped_run(tmp_path, {7: dict(off=1.0, on=21.5, fall=fall)})
    times, shares = np.array(fall).T
    below = shares < SHARE
    last = np.flatnonzero(~below[:-1] & below[1:])[-1]
    last_ns = 1.0 + np.interp(SHARE, [shares[last + 1], shares[last]], [times[last + 1], times[last]])
    first_ns = 1.0 + times[np.argmax(below)]
    assert last_ns - first_ns > 0.3
    assert figures["least_off_ns"] == pytest.approx(last_ns, abs=0.05)
    assert figures["bbm_ns"] == pytest.approx(21.6 - last_ns, abs=0.05)


@pytest.mark.parametrize("up_ns, down_ns, bbm_ns", [(2.5, 3.0, 2.51 - 1.9), (0.2, 1.3, 0.21 - 1.39)])
def test_third_channel_conducting_sets_the_break(tmp_path, up_ns, down_ns, bbm_ns):
    figures = shaped_run(tmp_path, {19: dict(pulses=[(7, up_ns, down_ns, 1.0, 0.1)])})
    steps, _, pulses, voids, _, pairs = read_log(tmp_path / "run")
    assert not voids and pairs == {19: (1, 7)}
    assert [(channel, conducts) for channel, *_, conducts in pulses[19]] == [(7, True)]
    assert (figures["least_old"], figures["least_new"]) == (1, 0)
    assert figures["bbm_ns"] == pytest.approx(bbm_ns, abs=0.02)


@pytest.mark.xfail(strict=True, reason="a glitch whose return lobe comes 0.5 ns after its first lobe is two groups, so "
                                       "its first lobe keeps its charge and reads as the new channel's turn-on 0.2 ns "
                                       "after the step, a break of -1.8 ns against 3.0 ns (review of the break reading "
                                       "rule, case F4)")
def test_glitch_returning_its_charge_late_reads_break(tmp_path):
    at = step_at(7) + 0.2
    glitch = (4, [(at, 0.0), (at + 0.3, -1.0), (at + 0.8, -1.0), (at + 1.1, 0.0)], 0.5 * SHAPED_SETTLED_A * 0.3e-9)
    figures = shaped_run(tmp_path, {7: dict(off=1.1, on=4.9)}, kicks=[glitch])
    assert figures["bbm_ns"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.xfail(strict=True, reason="a coupled lobe of 0.3 ns that ends as the new channel starts to conduct joins "
                                       "its conduction, so the turn-on reads 0.39 ns early and the break 2.61 ns against "
                                       "3.0 ns (review of the break reading rule, case F5)")
def test_coupled_pulse_running_into_the_turn_on_reads_break(tmp_path):
    at = step_at(7) + 4.9 - 0.3
    lobe = (4, [(at, 0.0), (at + 0.3, -1.0)], 0.5 * SHAPED_SETTLED_A * 0.3e-9)
    figures = shaped_run(tmp_path, {7: dict(off=1.1, on=4.9)}, kicks=[lobe])
    assert figures["bbm_ns"] == pytest.approx(3.0, abs=0.05)


# with ramps=1 the deck takes a 1 us ramp of each bit up from channel 0 and back, and a channel switches when its
# bit passes the stand-in's threshold; the break is read from each channel's current as in the walk
RAMP_STEPS = [(0, 1), (1, 0), (0, 2), (2, 0), (0, 4), (4, 0)]
ADDRESS_RAMP_NS = 1000.0
# the stand-in's select jumps between time points up to 5 ns apart, which its delay line replays as a ramp, so
# a delayed crossing reads up to 0.4 ns early
RAMP_TIMING = 0.5


@pytest.mark.parametrize("threshold", [0.4, 0.6])
def test_ramps_read_the_break_where_the_bit_crosses_the_threshold(edited_copy, tmp_path, threshold):
    deck = edited_copy(DECK, ".param ramps=0", ".param ramps=1")
    options = dict(on_ns=channels(ON_NS, c2=5.0), off_ns=channels(0.0, c0=1.0), threshold=threshold)
    figures = stub_run(tmp_path, deck, expected=BREAK_FIGURES, **options)
    steps, passes, pulses, voids, text, _ = read_log(tmp_path / "run")
    assert not voids and not pulses
    assert [steps[k][:2] for k in sorted(steps)] == RAMP_STEPS
    for k, (old, new) in enumerate(RAMP_STEPS):
        crossing_ns = ADDRESS_RAMP_NS * (threshold if new > old else 1 - threshold)
        off_ns = (1.0 if old == 0 else 0.0) + crossing_ns
        on_ns = (5.0 if new == 2 else ON_NS) + crossing_ns
        assert steps[k][4:] == (pytest.approx(off_ns, abs=RAMP_TIMING), pytest.approx(on_ns, abs=RAMP_TIMING),
                                pytest.approx(on_ns - off_ns, abs=RAMP_TIMING))
    assert (figures["least_old"], figures["least_new"]) == (0, 2)
    assert figures["bbm_ns"] == pytest.approx(4.0, abs=RAMP_TIMING)
    assert passes == {0: (0.0, VDD, pytest.approx(figures["bbm_ns"], abs=1e-4))}


ENABLE_LINE = re.compile(r"channel (\d): out settles at \S+ V; on (\S+) ns, off (\S+) ns")


@pytest.mark.parametrize("run, on_channel, off_channel", [("early", 0, 7), ("late", 7, 0)])
def test_enable_times_are_the_greater_of_channels_0_and_7(request, run, on_channel, off_channel):
    figures, (*_, text, _) = request.getfixturevalue(run)
    ends = {int(match[1]): (float(match[2]), float(match[3])) for match in ENABLE_LINE.finditer(text)}
    assert sorted(ends) == [0, 7]
    assert figures["t_on_ns"] == pytest.approx(ends[on_channel][0], abs=1e-4)
    assert figures["t_off_ns"] == pytest.approx(ends[off_channel][1], abs=1e-4)
    apart_ns = hand_on_ns(9.0) - hand_on_ns(7.0)
    assert ends[on_channel][0] - ends[7 - on_channel][0] == pytest.approx(apart_ns, abs=TIMING)
    assert ends[off_channel][1] - ends[7 - off_channel][1] == pytest.approx(1.0, abs=TIMING)


@pytest.mark.parametrize("run, off_delay_ns", [("early", 1.5), ("late", 1.5), ("overlap", 2.5)])
def test_enable_off_time_matches_the_hand_calculation(request, run, off_delay_ns):
    assert request.getfixturevalue(run)[0]["t_off_ns"] == pytest.approx(hand_off_ns(off_delay_ns), rel=HAND)


@pytest.mark.parametrize("run, on_delay_ns", [("early", 9.0), ("late", 9.0), ("overlap", 0.5)])
def test_enable_on_time_matches_the_hand_calculation(request, run, on_delay_ns):
    assert request.getfixturevalue(run)[0]["t_on_ns"] == pytest.approx(hand_on_ns(on_delay_ns), rel=HAND)


def settle_limit_delay_ns(ohms):
    """the on delay that leaves out exactly 1 % short of its reading 5 ns before it"""
    tau = tau_ns(ohms)
    left_ns = tau * math.log((math.exp(NEW_SPAN_NS / tau) - 1 + SETTLE_LIMIT) / SETTLE_LIMIT)
    return FALL_AT_NS - HOLD_NS - (RISE_AT_NS + EDGE_NS / 2) - left_ns


# the slow channel is slow only at the 2.0 V of the enable runs, so the walk still gives its break
@pytest.mark.parametrize("channel, apart_ns, settled", [
    (0, -1.0, True),
    (0, 1.0, False),
    (7, -1.0, True),
    (7, 1.0, False),
])
def test_enable_output_must_settle(tmp_path, channel, apart_ns, settled):
    ohms = 3000.0
    delay_ns = settle_limit_delay_ns(ohms) + apart_ns
    options = dict(on_ns=channels(ON_NS, **{f"c{channel}": [(AT_2, delay_ns), ON_NS]}), ohms=ohms)
    if settled:
        figures = stub_run(tmp_path, **options)
        assert figures["t_on_ns"] == pytest.approx(hand_on_ns(delay_ns, ohms), rel=HAND)
    else:
        with pytest.raises(spice.SpiceError, match="values not printed: t_on_ns, t_off_ns"):
            stub_run(tmp_path, **options)
        text = read_log(tmp_path / "run")[4]
        assert f"channel {channel}: out does not settle" in text
        assert f"channel {7 - channel}: out settles" in text


@pytest.mark.parametrize("old, new, reading", [
    ("  alter @va{$bit}[pwl] = wave\n", "", "values not printed: bbm_ns"),
    ("alter @ven[pwl] = enable\n", "", r"measure\s+en_up"),
])
def test_garbled_deck_fails(edited_copy, tmp_path, old, new, reading):
    deck = edited_copy(DECK, old, new)
    with pytest.raises(spice.SpiceError, match=reading):
        stub_run(tmp_path, deck, **EARLY)


def test_missing_block_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no amux8\n")
    with pytest.raises(spice.SpiceError, match="ngspice exited with 1"):
        switching(empty, tmp_path / "run", models=False)
    assert "unknown subckt" in read_log(tmp_path / "run")[4]
