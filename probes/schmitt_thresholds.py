import argparse
import sys
from pathlib import Path

from switch_sizer import fit, spice

LIMITS = Path("signoff/amux8.limits.toml")
RUNS = Path("build/probes/schmitt_thresholds")
SUPPLIES = (2.7, 3.0, 3.6)
LENGTH_UM = 0.5
LOAD_FF = 100
INVERTER = (2.0, 5.0)
RAMP_US = 20
STEP_NS = 0.5
BAND = (0.3, 0.7)
WORKERS = 3
LOW, HIGH, HYSTERESIS, MARGIN = 0.3, 0.7, 0.1, 0.03

# name: (nfet and pfet unit width in um, units in parallel of the input device at the rail,
# of the input device at the output and of the feedback device, for the nfets and for the pfets)
CANDIDATES = {
    "n111_p111_3u": ((3.0, 3.0), (1, 1, 1), (1, 1, 1)),
    "n211_p211_3u": ((3.0, 3.0), (2, 1, 1), (2, 1, 1)),
    "n311_p311_3u": ((3.0, 3.0), (3, 1, 1), (3, 1, 1)),
    "n211_p311_2u": ((2.0, 2.0), (2, 1, 1), (3, 1, 1)),
    "n211_p311_3u": ((3.0, 3.0), (2, 1, 1), (3, 1, 1)),
    "n211_p311_4u": ((4.0, 4.0), (2, 1, 1), (3, 1, 1)),
    "n211_p311_2u3u": ((2.0, 3.0), (2, 1, 1), (3, 1, 1)),
}
CHOSEN = "n211_p311_3u"


def device(name, kind, drain, gate, source, width):
    bulk = "vss" if kind == "nfet" else "vdd"
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 "
            f"L={LENGTH_UM:g} W={width:g} nf=1 m=1")


def subcircuit(name, widths, ncounts, pcounts):
    """the six-device trigger, each device drawn as its count of unit devices"""
    roles = {
        "nfet": (("vss", "a", "nx"), ("nx", "a", "y"), ("nx", "y", "vdd")),
        "pfet": (("vdd", "a", "px"), ("px", "a", "y"), ("px", "y", "vss")),
    }
    lines = [f".subckt {name} a y vdd vss"]
    for kind, width, counts in (("nfet", widths[0], ncounts), ("pfet", widths[1], pcounts)):
        for role, ((source, gate, drain), count) in enumerate(zip(roles[kind], counts)):
            for unit in range(count):
                lines.append(device(f"{kind[0]}{role + 1}_{unit}", kind, drain, gate, source, width))
    lines.append(".ends")
    return "\n".join(lines)


def deck(process, temp, vdd, candidates):
    inverter = "\n".join([".subckt inv33 a y vdd vss", device("p", "pfet", "y", "a", "vdd", INVERTER[1]),
                          device("n", "nfet", "y", "a", "vss", INVERTER[0]), ".ends"])
    parts, measures, names = [], [], []
    for name, (widths, ncounts, pcounts) in candidates.items():
        parts += [subcircuit(f"st_{name}", widths, ncounts, pcounts),
                  f"xst_{name} a y_{name} vdd 0 st_{name}",
                  f"xinv_{name} y_{name} yb_{name} vdd 0 inv33",
                  f"cload_{name} y_{name} 0 {LOAD_FF}f"]
        # the output falls as the input rises through the upper threshold and rises on the way down
        measures += [f"meas tran t_up_{name} when v(y_{name})={vdd / 2:g} fall=1",
                     f"meas tran t_down_{name} when v(y_{name})={vdd / 2:g} rise=1",
                     f"meas tran up_{name} find v(a) at=t_up_{name}",
                     f"meas tran down_{name} find v(a) at=t_down_{name}",
                     f"meas tran fall_{name} trig v(y_{name}) val={BAND[1] * vdd:g} fall=1 "
                     f"targ v(y_{name}) val={BAND[0] * vdd:g} fall=1",
                     f"meas tran rise_{name} trig v(y_{name}) val={BAND[0] * vdd:g} rise=1 "
                     f"targ v(y_{name}) val={BAND[1] * vdd:g} rise=1"]
        names += [f"up_{name}", f"down_{name}", f"fall_{name}", f"rise_{name}"]
    body = "\n".join([inverter, *parts])
    return f"""* schmitt trigger thresholds at {process} {temp:g} C and {vdd:g} V
.lib "{spice.kit_library()}" {process}
.temp {temp:g}
{body}
vsupply vdd 0 {vdd:g}
vin a 0 pwl(0 0 {RAMP_US}u {vdd:g} {2 * RAMP_US}u 0)
.control
tran 1n {2 * RAMP_US}u 0 {STEP_NS}n
{chr(10).join(measures)}
print {" ".join(names)}
.endc
.end
"""


def points(corners):
    for corner in corners.values():
        for vdd in SUPPLIES:
            yield f"{corner['name']}_{vdd:g}", corner, vdd


def margins(up, down, vdd):
    """each bound's margin as a fraction of VDD, negative when missed"""
    return {"low": min(up, down) / vdd - LOW, "high": HIGH - max(up, down) / vdd,
            "hysteresis": (up - down) / vdd - HYSTERESIS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 probes/schmitt_thresholds.py")
    parser.add_argument("--table", default=CHOSEN, choices=CANDIDATES,
                        help="candidate whose 45 points are printed")
    parser.add_argument("--only", nargs="*", choices=CANDIDATES, help="candidates to simulate")
    args = parser.parse_args(argv)
    candidates = {name: CANDIDATES[name] for name in (args.only or CANDIDATES)}
    if args.table not in candidates:
        sys.exit(f"error: {args.table} is not among the simulated candidates")
    corners = fit.corners(LIMITS)

    decks = {}
    for run, corner, vdd in points(corners):
        expected = [f"{edge}_{name}" for name in candidates for edge in ("up", "down", "fall", "rise")]
        decks[run] = (deck(corner["process"], corner["temp"], vdd, candidates), expected)
    try:
        results = spice.run(decks, RUNS, workers=WORKERS)
    except spice.SpiceError as error:
        sys.exit(f"error: {error}")

    # worst margin and slowest output edge of each candidate, the edge from 30 to 70 % of VDD
    print(f"{'candidate':<14} {'widths':>9} {'low':>7} {'high':>7} {'hyst':>7} {'band ns':>8} {'aim':>4}  "
          f"worst point of each, margins in units of VDD")
    for name, (widths, _, _) in candidates.items():
        worst = {}
        for run, corner, vdd in points(corners):
            values = results[run]
            found = margins(values[f"up_{name}"], values[f"down_{name}"], vdd)
            found["edge"] = -max(values[f"fall_{name}"], values[f"rise_{name}"]) * 1e9
            for bound, margin in found.items():
                if bound not in worst or margin < worst[bound][0]:
                    worst[bound] = (margin, run)
        least = min(worst[bound][0] for bound in ("low", "high", "hysteresis"))
        print(f"{name:<14} {widths[0]:>4g}/{widths[1]:<4g} " +
              " ".join(f"{worst[bound][0]:>7.3f}" for bound in ("low", "high", "hysteresis")) +
              f" {-worst['edge'][0]:>8.2f} {'met' if least >= MARGIN else 'miss':>4}  " +
              ", ".join(worst[bound][1] for bound in ("low", "high", "hysteresis", "edge")))

    # every point of the chosen candidate
    name = args.table
    print(f"\n{name}: thresholds in V and in units of VDD, output edges from 30 to 70 % of VDD in ns")
    print(f"{'corner':<8} {'vdd':>4} {'rising':>7} {'falling':>8} {'hyst':>6} {'rising':>7} {'falling':>8} "
          f"{'hyst':>6} {'margin':>7} {'fall':>6} {'rise':>6}")
    for run, corner, vdd in points(corners):
        values = results[run]
        up, down = values[f"up_{name}"], values[f"down_{name}"]
        least = min(margins(up, down, vdd).values())
        print(f"{corner['name']:<8} {vdd:>4.1f} {up:>7.3f} {down:>8.3f} {up - down:>6.3f} {up / vdd:>7.3f} "
              f"{down / vdd:>8.3f} {(up - down) / vdd:>6.3f} {least:>7.3f} "
              f"{values[f'fall_{name}'] * 1e9:>6.2f} {values[f'rise_{name}'] * 1e9:>6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
