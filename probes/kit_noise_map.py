import argparse
import csv
import dataclasses
import math
import shlex
import sys
import time
from pathlib import Path

from switch_sizer import compare, fit, kitnoise, sizes, spice, switch
from switch_sizer.sizes import DEVICES

LIMITS = Path("signoff/amux8.limits.toml")
SIZES = Path("design/amux8/sizes.toml")
TABLES = Path("tests/cases/fit")
# points where Re(Z_out) is within this of the channel's resistance, above threshold
CHANNEL_SETS = 1.05
SUMMARY = Path("tests/cases/compare/kit_noise_map_summary.csv")
DOC_PLOT = Path("doc/kit_noise_map.png")
FREQ_HZ = 100e3
# grid in tenths of a volt, magnitudes
VGS_TENTHS = range(6, 37)
VSB_TENTHS = (0, 5, 10, 15, 20)
SUM_MAX_TENTHS = 36
WORKERS = 3
BELOW = 0.9
# the .noise total prints six digits, so its square and the squared-output run agree to about 1e-5
SQUARED_TOLERANCE = 1e-4
DPI = 80
NAN_BAND = 1.06
NAN_STEP = 0.05

COLUMNS = ("device", "corner", "temp_c", "vgs_v", "vsb_v", "r_out_ohm", "g_ds_s", "noise_v2_per_hz",
           "id_v2_per_hz", "rs_v2_per_hz", "rd_v2_per_hz", "ratio", "theta", "i_s", "theta_from", "predicted")
SUMMARY_COLUMNS = ("device", "corner", "ratio_least", "least_vgs_v", "least_vsb_v", "ratio_greatest", "greatest_vgs_v",
                   "greatest_vsb_v", "below_0.9_vgs_v", "nan_from_vgs_v", "predicted_worst_difference",
                   "predicted_worst_vgs_v", "predicted_worst_vsb_v", "predicted_negative_at_nan",
                   "predicted_missed_nan")


class MapError(ValueError):
    pass


def grid():
    return [(vgs / 10, vsb / 10) for vsb in VSB_TENTHS for vgs in VGS_TENTHS if vgs + vsb <= SUM_MAX_TENTHS]


def four_kt(temp_c):
    return 4 * compare.BOLTZMANN * (temp_c + 273.15)


def single_finger(gate, kind):
    return dataclasses.replace(getattr(gate, kind), fingers=1)


def probe_name(device):
    return f"m.xd0.m{DEVICES[device.kind]}"


def names(points):
    found = []
    for index in range(len(points)):
        found += [f"{name}_{index}" for name in ("g", "r", "n", "t", "id", "rs", "rd")]
    return found


def nan_allowed(points):
    return [f"n_{index}" for index in range(len(points))]


def _echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def deck(device, corner, points):
    """drain on the input source, source on the open output, as in the comparison's gate"""
    sign = 1 if device.kind == "nfet" else -1
    probe = probe_name(device)
    noise = f"noise v(out) vin lin 1 {FREQ_HZ:g} {FREQ_HZ:g} 1"
    lines = [
        f"* thermal noise at Vds = 0 of one {device.kind} finger at {corner['name']}",
        f'.lib "{spice.kit_library()}" {corner["process"]}',
        f".temp {corner['temp']:g}",
        *compare.fingers(device, "in g out b", "d"),
        "vin in 0 dc 0 ac 0",
        "vg g 0 0",
        "vb b 0 0",
        "iout 0 out dc 0 ac 1",
        ".control",
    ]
    for index, (vgs, vsb) in enumerate(points):
        lines += [
            f"alter vin dc = {sign * vsb:g}",
            f"alter vg dc = {sign * (vsb + vgs):g}",
            "op",
            *_echo(f"g_{index}", f"@{probe}[gds]"),
            "destroy all",
            f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
            *_echo(f"r_{index}", "real(v(out))"),
            "destroy all",
            noise,
            *_echo(f"n_{index}", "onoise_spectrum"),
            "destroy all",
        ]
        # squared output keeps the sign of a negative density, which the plain output prints as nan
        lines += ["set sqrnoise", noise, *_echo(f"t_{index}", "onoise_spectrum")]
        for term in ("id", "rs", "rd"):
            lines += _echo(f"{term}_{index}", f"onoise.{probe}.{term}")
        lines += ["destroy all", "unset sqrnoise"]
    return "\n".join(lines + [".endc", ".end", ""])


def solve_theta(id_v2, rs_v2, rd_v2, temp_c):
    """theta and I from the channel term and the lesser resistor term

    Only the resistor on the side that BSIM4 takes as source carries theta, and which side that is follows the
    sign of the few fV left across the device, so the greater term is read as the plain 4kT R of both.
    """
    scale = four_kt(temp_c)
    full, reduced = max(rs_v2, rd_v2), min(rs_v2, rd_v2)
    if reduced <= 0:
        raise MapError(f"resistor terms {rs_v2:.4g} and {rd_v2:.4g} V2/Hz leave no theta")
    resistance = full / scale
    theta_over_i = scale * resistance ** 2 / reduced - resistance
    inverse = id_v2 / scale + theta_over_i
    if theta_over_i < 0 or inverse <= 0:
        raise MapError(f"terms .id {id_v2:.4g}, .rs {rs_v2:.4g}, .rd {rd_v2:.4g} V2/Hz fit no theta")
    conductance = 1 / inverse
    return math.sqrt(theta_over_i * conductance), conductance


def rows(values, device, corner, points):
    temp_c = corner["temp"]
    found = []
    for index, (vgs, vsb) in enumerate(points):
        def value(name):
            return values[f"{name}_{index}"]
        where = f"{device.kind} {corner['name']} |Vgs| {vgs:g} V |Vsb| {vsb:g} V"
        total = value("n") ** 2
        signed = value("t")
        if math.isnan(total):
            if signed >= 0:
                raise MapError(f"{where}: .noise prints nan, but its squared output is {signed:.4g} V2/Hz")
        elif abs(total - signed) > SQUARED_TOLERANCE * abs(signed):
            raise MapError(f"{where}: .noise gives {total:.4g} V2/Hz, squared output {signed:.4g} V2/Hz")
        r_out = value("r")
        if not r_out > 0:
            raise MapError(f"{where}: Re(Z_out) is {r_out:.4g} Ohm")
        theta, conductance = solve_theta(value("id"), value("rs"), value("rd"), temp_c)
        found.append({
            "device": device.kind, "corner": corner["name"], "temp_c": temp_c, "vgs_v": vgs, "vsb_v": vsb,
            "r_out_ohm": r_out, "g_ds_s": value("g"), "noise_v2_per_hz": total, "id_v2_per_hz": value("id"),
            "rs_v2_per_hz": value("rs"), "rd_v2_per_hz": value("rd"), "ratio": total / (four_kt(temp_c) * r_out),
            "theta": theta, "i_s": conductance, "theta_from": "rs" if value("rs") <= value("rd") else "rd",
        })
    return found


def simulate(gate, corners, points, root, workers=WORKERS):
    decks, devices = {}, {}
    for kind in DEVICES:
        device = single_finger(gate, kind)
        for corner in corners.values():
            name = f"{kind}_{corner['name']}"
            decks[name] = (deck(device, corner, points), names(points))
            devices[name] = (device, corner)
    results = spice.run(decks, root, workers, may_be_nan=nan_allowed(points))
    found = []
    for name, (device, corner) in devices.items():
        found += rows(results[name], device, corner, points)
    return found


def predict(found, gate, tables, corners):
    """the kit density of the fit and the cards over 4kT R of the fitted finger, beside each mapped ratio"""
    for row in found:
        device = single_finger(gate, row["device"])
        corner = corners[row["corner"]]
        row["predicted"] = float(kitnoise.finger_ratio(tables[row["corner"]], device, row["vgs_v"], row["vsb_v"],
                                                       corner["temp"], corner["process"]))


def channel_sets(row):
    channel = 1 / row["g_ds_s"] + 2 * row["rd_v2_per_hz"] / four_kt(row["temp_c"])
    return channel / CHANNEL_SETS <= row["r_out_ohm"] <= CHANNEL_SETS * channel


def write_map(path, found):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in found:
            writer.writerow([f"{row[name]:.6g}" if isinstance(row[name], float) else row[name] for name in COLUMNS])


def _grouped(found):
    groups = {}
    for row in found:
        groups.setdefault((row["device"], row["corner"]), []).append(row)
    return groups


def summary(found):
    lines = []
    for (device, corner), group in _grouped(found).items():
        finite = [row for row in group if math.isfinite(row["ratio"])]
        if not finite:
            raise MapError(f"{device} {corner}: no finite ratio")
        at_zero = sorted((row for row in group if row["vsb_v"] == 0), key=lambda row: row["vgs_v"])
        if not at_zero:
            raise MapError(f"{device} {corner}: no point at Vsb = 0")
        below = next((row["vgs_v"] for row in at_zero if row["ratio"] < BELOW), None)
        nan_from = next((row["vgs_v"] for row in at_zero if math.isnan(row["ratio"])), None)
        least = min(finite, key=lambda row: row["ratio"])
        greatest = max(finite, key=lambda row: row["ratio"])
        compared = [row for row in finite if channel_sets(row)]
        if not compared:
            raise MapError(f"{device} {corner}: no point where the channel sets Re(Z_out)")
        worst = max(compared, key=lambda row: abs(row["predicted"] - row["ratio"]))
        nans = [row for row in group if math.isnan(row["ratio"])]
        lines.append({"device": device, "corner": corner,
                      "ratio_least": least["ratio"], "least_vgs_v": least["vgs_v"], "least_vsb_v": least["vsb_v"],
                      "ratio_greatest": greatest["ratio"], "greatest_vgs_v": greatest["vgs_v"],
                      "greatest_vsb_v": greatest["vsb_v"], "below_0.9_vgs_v": below, "nan_from_vgs_v": nan_from,
                      "predicted_worst_difference": worst["predicted"] - worst["ratio"],
                      "predicted_worst_vgs_v": worst["vgs_v"], "predicted_worst_vsb_v": worst["vsb_v"],
                      "predicted_negative_at_nan": sum(row["predicted"] < 0 for row in nans),
                      "predicted_missed_nan": sum(row["predicted"] >= 0 for row in nans)})
    return lines


def write_summary(path, lines, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}; ratio of ngspice .noise to 4kT Re(Z_out) at Vds = 0, one finger; "
                     f"|Vgs| at Vsb = 0 where it first falls below {BELOW:g} and first turns nan, none if never\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SUMMARY_COLUMNS)
        for line in lines:
            writer.writerow([line["device"], line["corner"], f"{line['ratio_least']:.3f}", f"{line['least_vgs_v']:g}",
                             f"{line['least_vsb_v']:g}", f"{line['ratio_greatest']:.3f}",
                             f"{line['greatest_vgs_v']:g}", f"{line['greatest_vsb_v']:g}",
                             *("none" if line[key] is None else f"{line[key]:g}"
                               for key in ("below_0.9_vgs_v", "nan_from_vgs_v")),
                             f"{line['predicted_worst_difference']:+.3f}", f"{line['predicted_worst_vgs_v']:g}",
                             f"{line['predicted_worst_vsb_v']:g}", line["predicted_negative_at_nan"],
                             line["predicted_missed_nan"]])


def plot(found, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    processes = list(dict.fromkeys(corner["process"] for corner in corners.values()))
    temps = sorted({corner["temp"] for corner in corners.values()})
    columns = [(kind, temp) for kind in DEVICES for temp in temps]
    figure, axes = plt.subplots(len(processes), len(columns), figsize=(2.3 * len(columns), 1.8 * len(processes)),
                                sharex=True, sharey=True, squeeze=False)
    colors = plt.get_cmap("viridis")(list(step / len(VSB_TENTHS) for step in range(len(VSB_TENTHS))))
    groups = _grouped(found)
    by_place = {(corner["process"], corner["temp"]): name for name, corner in corners.items()}
    for row_index, process in enumerate(processes):
        for column_index, (kind, temp) in enumerate(columns):
            panel = axes[row_index][column_index]
            corner = by_place.get((process, temp))
            panel.axhline(1.0, color="0.6", linewidth=0.8)
            panel.grid(True, linewidth=0.3)
            if row_index == 0:
                panel.set_title(f"{kind} {temp:g} C", fontsize=9)
            if column_index == 0:
                panel.set_ylabel(f"{process}\n.noise / 4kT Re(Z)", fontsize=8)
            if row_index == len(processes) - 1:
                panel.set_xlabel("|Vgs| (V)", fontsize=8)
            panel.tick_params(labelsize=7)
            if corner is None:
                continue
            group = groups[(kind, corner)]
            for vsb_index, vsb in enumerate(step / 10 for step in VSB_TENTHS):
                curve = [row for row in group if row["vsb_v"] == vsb]
                vgs = [row["vgs_v"] for row in curve]
                ratio = [row["ratio"] for row in curve]
                panel.plot(vgs, ratio, color=colors[vsb_index], linewidth=1.0, marker=".", markersize=2,
                           label=f"|Vsb| {vsb:g} V")
                # the tool's kit density, dashed, where the channel sets Re(Z_out)
                shown = [row for row in curve if channel_sets(row) or math.isnan(row["ratio"])]
                panel.plot([row["vgs_v"] for row in shown], [row["predicted"] for row in shown],
                           color=colors[vsb_index], linewidth=0.8, linestyle="--")
                # nan points in a band above ratio 1, one row of marks per |Vsb|
                missing = [row["vgs_v"] for row in curve if math.isnan(row["ratio"])]
                panel.plot(missing, [NAN_BAND + NAN_STEP * vsb_index] * len(missing), linestyle="none", marker="x",
                           markersize=3, color=colors[vsb_index])
            panel.set_ylim(-0.03, NAN_BAND + NAN_STEP * len(VSB_TENTHS))
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=8, frameon=False)
    figure.text(0.5, 0.005, "dots: ngspice; dashed: the tool's kit density; x above 1: .noise prints nan at that |Vgs|",
                ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.015, 1, 0.97))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ratio of ngspice .noise to 4kT Re(Z_out) of one finger at Vds = 0")
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--tables", default=TABLES)
    parser.add_argument("--corner", nargs="*", help="corners of the limits file, every one if left out")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--record", action="store_true", help=f"also write {SUMMARY} and {DOC_PLOT}")
    args = parser.parse_args(argv)
    command = "python3 " + shlex.join(["probes/kit_noise_map.py", *(sys.argv[1:] if argv is None else argv)])
    if args.record and args.corner:
        sys.exit("error: --record needs every corner")

    started = time.monotonic()
    try:
        all_corners = fit.corners(args.limits)
        corners = {corner["name"]: corner for corner in fit.select(all_corners, args.corner)}
        gate = switch.gate_from_sizes(sizes.load(args.sizes))
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        points = grid()
        tables = fit.load_tables(args.tables, corners)
        found = simulate(gate, corners, points, out / "runs", args.workers)
        predict(found, gate, tables, corners)
        lines = summary(found)
    except (fit.FitError, sizes.SizesError, spice.SpiceError, kitnoise.KitNoiseError, switch.SwitchError,
            MapError) as error:
        sys.exit(f"error: {error}")
    write_map(out / "map.csv", found)
    write_summary(out / "summary.csv", lines, command)
    plot(found, corners, out / "ratio.png")
    if args.record:
        write_summary(SUMMARY, lines, command)
        DOC_PLOT.write_bytes((out / "ratio.png").read_bytes())

    print(f"{len(found)} points, {len(points)} per device and corner, in {time.monotonic() - started:.0f} s")
    print("device corner   least (|Vgs|, |Vsb|)  greatest (|Vgs|, |Vsb|)  below 0.9 from  nan from  (|Vgs| at Vsb = 0)")
    for line in lines:
        below, nan_from = (("none" if line[key] is None else f"{line[key]:g} V")
                           for key in ("below_0.9_vgs_v", "nan_from_vgs_v"))
        print(f"{line['device']:6s} {line['corner']:7s} {line['ratio_least']:6.3f} ({line['least_vgs_v']:3.1f}, "
              f"{line['least_vsb_v']:3.1f})  {line['ratio_greatest']:8.3f} ({line['greatest_vgs_v']:3.1f}, "
              f"{line['greatest_vsb_v']:3.1f})  {below:>14s}  {nan_from:>8s}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
