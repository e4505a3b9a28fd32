import csv
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import spice
from .sizes import DEVICES

KIT = "sky130"
LENGTHS_UM = (0.5, 0.6, 0.8, 1.0)
WIDTHS_UM = (5.0, 14.0, 30.0)
VGS_STEP_V = 0.05
VGS_MAX_V = 3.6
VSB_STEP_V = 0.25
VSB_MAX_V = 3.0
DELTA_V = 0.01
GATE_MAX_V = 3.6
# below this g_d0 is under 1 % of its value 0.5 V above threshold
FIT_BELOW_VT_V = 0.2
NEAR_BAND_V = 0.5
CAP_VGS_V = 3.0
LEAK_VDS_V = 3.0
LEAK_TEMP_C = 125
NOISE_VGS_V = 1.5
NOISE_VDS_V = 2.0
TRIODE_VDS_V = 0.1
# gate drives of the two triode flicker points; the root of the gate-referred density is close to linear in overdrive
TRIODE_VGS_V = (1.5, 3.0)
# a decade apart, so that the white floor drops out of the flicker slope and coefficient
NOISE_FREQS_HZ = (1.0, 10.0, 100.0)
# far above every flicker corner, where the saturated device's own thermal noise is read
THERMAL_FREQ_HZ = 1e9
# end diffusion of the generator's single-finger device
DIFF_EXT_UM = 0.29
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

COLUMNS = (
    "device", "l_um", "w_um", "beta_a_per_v2", "vt0_v", "gamma_body", "phi2f_v", "theta_per_v", "n_slope",
    "cox_f_per_um2", "cov_f_per_um", "cj_f_per_um2", "cjsw_f_per_um", "leak_a_per_um", "flicker_k_v2f",
    "flicker_exponent", "flicker_triode_k_v2f", "flicker_triode_slope_per_v", "saturation_gm_s_per_um",
    "saturation_gamma",
    "near_error_pct", "strong_error_pct", "fit_error_pct",
)
NUMBERS = COLUMNS[1:]
PARAMETERS = ("beta_a_per_v2", "vt0_v", "gamma_body", "phi2f_v", "theta_per_v", "n_slope")


class FitError(ValueError):
    pass


def vgs_grid():
    return np.round(np.arange(0, round(VGS_MAX_V / VGS_STEP_V) + 1) * VGS_STEP_V, 6)


def vsb_grid():
    return np.round(np.arange(0, round(VSB_MAX_V / VSB_STEP_V) + 1) * VSB_STEP_V, 6)


def geometries():
    return [(length, width) for length in LENGTHS_UM for width in WIDTHS_UM]


def corners(limits):
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: not valid TOML ({error})") from None
    if data.get("kit") != KIT:
        raise FitError(f"{path}: kit is {data.get('kit')!r}; the fit knows only {KIT}")
    table = data.get("corner")
    if not isinstance(table, list) or not table:
        raise FitError(f"{path}: no [[corner]] entries")
    result = {}
    for entry in table:
        try:
            name, process = str(entry["name"]), str(entry["process"])
            temp, vdd = float(entry["temp"]), float(entry["vdd"])
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{path}: corner {entry.get('name', '?')} lacks name, process, temp or vdd") from None
        if name in result:
            raise FitError(f"{path}: corner {name} is given twice")
        result[name] = {"name": name, "process": process, "temp": temp, "vdd": vdd}
    return result


def select(all_corners, names):
    if not names:
        return list(all_corners.values())
    unknown = [name for name in names if name not in all_corners]
    if unknown:
        raise FitError(f"unknown corner {', '.join(unknown)}; the limits file has {', '.join(all_corners)}")
    return [all_corners[name] for name in names]


def check_device(device):
    if device not in DEVICES:
        raise FitError(f"unknown device {device!r}; the fit knows {', '.join(DEVICES)}")
    return device


def check_process(process, sections):
    if process not in sections:
        raise FitError(f"process {process!r} is not a section of the kit's model library")


def deck(corner, device):
    sign = 1 if device == "nfet" else -1
    model = DEVICES[device]
    library = spice.kit_library()
    lines = [
        f"* device fit of {device} at {corner['name']}",
        f'.lib "{library}" {corner["process"]}',
        f".temp {corner['temp']:g}",
        f"vg g 0 {sign * CAP_VGS_V:g}",
        "vb b 0 0",
    ]
    for k, (length, width) in enumerate(geometries()):
        area = DIFF_EXT_UM * width
        perimeter = 2 * (width + DIFF_EXT_UM)
        shape = f"w={width:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        lines += [
            f"vdp{k} dp{k} 0 {sign * DELTA_V:g}",
            f"vdm{k} dm{k} 0 {-sign * DELTA_V:g}",
            f"xp{k} dp{k} g 0 b {model} {shape}",
            f"xm{k} dm{k} g 0 b {model} {shape}",
            f"vdl{k} dl{k} 0 {sign * LEAK_VDS_V:g}",
            f"xl{k} dl{k} 0 0 0 {model} {shape}",
            f"vgn{k} gn{k} 0 dc {sign * NOISE_VGS_V:g} ac 1",
            f"vdn{k} dn{k} 0 {sign * NOISE_VDS_V:g}",
            f"xn{k} dn{k} gn{k} 0 0 {model} {shape}",
            f"hn{k} on{k} 0 vdn{k} 1",
        ]
        for point, gate in enumerate(TRIODE_VGS_V):
            name = f"t{point}x{k}"
            lines += [
                f"vg{name} g{name} 0 dc {sign * gate:g} ac 1",
                f"vd{name} d{name} 0 {sign * TRIODE_VDS_V:g}",
                f"x{name} d{name} g{name} 0 0 {model} {shape}",
                f"h{name} o{name} 0 vd{name} 1",
            ]
    lines += [".control", "op"]
    for k in range(len(geometries())):
        probe = f"@m.xp{k}.m{model}"
        lines += [
            f"let cgg{k} = {probe}[cgg]",
            f"let cgso{k} = {probe}[cgso]",
            f"let cgdo{k} = {probe}[cgdo]",
            f"let capbd{k} = {probe}[capbd]",
            f"let leak{k} = abs(i(vdl{k}))",
            f"let gm{k} = @m.xn{k}.m{model}[gm]",
            *(f"let gmt{point}x{k} = @m.xt{point}x{k}.m{model}[gm]" for point in range(len(TRIODE_VGS_V))),
        ]
        lines += [f'echo "{name}{k} = $&{name}{k}"' for name in ("cgg", "cgso", "cgdo", "capbd", "leak", "gm")]
        lines += [f'echo "gmt{point}x{k} = $&gmt{point}x{k}"' for point in range(len(TRIODE_VGS_V))]
    vgs_stop, vsb_stop = sign * VGS_MAX_V, -sign * VSB_MAX_V
    lines.append(f"dc vg 0 {vgs_stop:g} {sign * VGS_STEP_V:g} vb 0 {vsb_stop:g} {-sign * VSB_STEP_V:g}")
    for k in range(len(geometries())):
        lines += [
            f"let g = {sign} * (i(vdm{k}) - i(vdp{k})) / {2 * DELTA_V:g}",
            "let index = 0",
            "while index < length(g)",
            "let value = g[index]",
            f'echo "g{k}_$&index = $&value"',
            "let index = index + 1",
            "end",
        ]
    low, high = NOISE_FREQS_HZ[0], NOISE_FREQS_HZ[-1]
    count = len(geometries())
    runs = 0
    for k in range(count):
        sources = [(f"on{k}", f"vgn{k}", "s")]
        sources += [(f"ot{point}x{k}", f"vgt{point}x{k}", f"t{point}x") for point in range(len(TRIODE_VGS_V))]
        for output, source, prefix in sources:
            runs += 1
            # the saturated device's sweep runs on to the thermal point, one decade a point
            stop = THERMAL_FREQ_HZ if prefix == "s" else high
            lines += [f"noise v({output}) {source} dec 1 {low:g} {stop:g}", f"setplot noise{2 * runs - 1}"]
            for point in range(len(NOISE_FREQS_HZ)):
                name = f"{prefix}{point}_{k}"
                lines += [f"let {name} = onoise_spectrum[{point}]", f'echo "{name} = $&{name}"']
            if prefix == "s":
                lines += [f"let sw_{k} = onoise_spectrum[length(onoise_spectrum) - 1]", f'echo "sw_{k} = $&sw_{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected_names():
    names = []
    points = len(vgs_grid()) * len(vsb_grid())
    for k in range(len(geometries())):
        names += [f"{name}{k}" for name in ("cgg", "cgso", "cgdo", "capbd", "leak", "gm")]
        names += [f"gmt{point}x{k}" for point in range(len(TRIODE_VGS_V))]
        prefixes = ["s", *(f"t{point}x" for point in range(len(TRIODE_VGS_V)))]
        names += [f"{prefix}{point}_{k}" for prefix in prefixes for point in range(len(NOISE_FREQS_HZ))]
        names.append(f"sw_{k}")
        names += [f"g{k}_{index}" for index in range(points)]
    return names


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def threshold(params, vsb):
    _, vt0, gamma_body, phi2f, _, _ = params
    return vt0 + gamma_body * (np.sqrt(phi2f + vsb) - np.sqrt(phi2f))


def overdrive(vgs, vt, n_slope, temp_c):
    scale = 2 * n_slope * thermal_voltage(temp_c)
    return scale * np.logaddexp(0, (vgs - vt) / scale)


def conductance(params, vgs, vsb, length, width, temp_c):
    beta, _, _, _, theta, n_slope = params
    vov = overdrive(vgs, threshold(params, vsb), n_slope, temp_c)
    return beta * width / length * vov / (1 + theta * vov)


def fitted_range(params, vgs, vsb):
    return (vgs >= threshold(params, vsb) - FIT_BELOW_VT_V) & (vgs + vsb <= GATE_MAX_V + 1e-9)


def fit_conductance(vgs, vsb, g, length, width, temp_c):
    """fit the six parameters to g_d0 on a grid; returns (parameters, errors in percent)"""
    vgs, vsb, g = (np.asarray(values, dtype=float).ravel() for values in (vgs, vsb, g))
    if not (vgs.shape == vsb.shape == g.shape) or not np.all(np.isfinite(g)):
        raise FitError("conductance data are not finite or not on one grid")
    positive = g > 0
    strong = positive & (vsb == 0) & (g > 0.3 * g[positive & (vsb == 0)].max())
    if strong.sum() < 3:
        raise FitError("too few strong-inversion points to start the fit")
    slope, intercept = np.polyfit(vgs[strong], g[strong], 1)
    start = [slope * length / width, -intercept / slope, 0.3, 0.8, 0.05, 1.0]
    lower = [0, -1.0, 0.0, 0.2, 0.0, 0.3]
    upper = [1.0, 3.0, 3.0, 2.0, 2.0, 5.0]
    start = np.clip(start, lower, upper)
    params = np.array(start)
    chosen = positive & fitted_range(params, vgs, vsb)
    for _ in range(4):
        def residual(p, chosen=chosen):
            return np.log(conductance(p, vgs[chosen], vsb[chosen], length, width, temp_c) / g[chosen])
        params = least_squares(residual, params, bounds=(lower, upper), x_scale="jac").x
        update = positive & fitted_range(params, vgs, vsb)
        if np.array_equal(update, chosen):
            break
        chosen = update
    return params, errors(params, vgs, vsb, g, length, width, temp_c)


def errors(params, vgs, vsb, g, length, width, temp_c):
    chosen = fitted_range(params, vgs, vsb)
    if np.any(g[chosen] <= 0):
        raise FitError("non-positive conductance inside the fitted range")
    error = 100 * np.abs(conductance(params, vgs, vsb, length, width, temp_c) / np.where(g > 0, g, 1) - 1)
    above = vgs - threshold(params, vsb)
    near = chosen & (np.abs(above) <= NEAR_BAND_V)
    strong = chosen & (above > NEAR_BAND_V)
    return {
        "near_error_pct": float(error[near].max()) if near.any() else math.nan,
        "strong_error_pct": float(error[strong].max()) if strong.any() else math.nan,
        "fit_error_pct": float(error[chosen].max()),
    }


def grid():
    return np.meshgrid(vgs_grid(), vsb_grid())


def simulated(values, k):
    vgs, _ = grid()
    return np.array([values[f"g{k}_{index}"] for index in range(vgs.size)]).reshape(vgs.shape)


def table(corner, device, values):
    vgs, vsb = grid()
    rows = []
    for k, (length, width) in enumerate(geometries()):
        g = simulated(values, k)
        params, fit_errors = fit_conductance(vgs, vsb, g, length, width, corner["temp"])
        # cgg holds no overlap: it is the channel's own, per drawn area
        overlap = (values[f"cgso{k}"] + values[f"cgdo{k}"]) / 2
        cox = values[f"cgg{k}"] / (width * length)
        row = {"device": device, "l_um": length, "w_um": width, **dict(zip(PARAMETERS, params))}
        row.update(cox_f_per_um2=cox, cov_f_per_um=overlap / width, **fit_errors)
        row["leak_a_per_um"] = values[f"leak{k}"] / width if corner["temp"] == LEAK_TEMP_C else None
        # ngspice prints noise densities in A per root hertz here
        saturated = [values[f"s{point}_{k}"] ** 2 for point in range(len(NOISE_FREQS_HZ))]
        exponent = flicker_exponent(saturated)
        row["flicker_exponent"] = exponent
        at_1hz = flicker_at_1hz(saturated, exponent)
        row["flicker_k_v2f"] = at_1hz / values[f"gm{k}"] ** 2 * cox * width * length
        row["saturation_gm_s_per_um"] = values[f"gm{k}"] / width
        row["saturation_gamma"] = saturation_gamma(values[f"sw_{k}"] ** 2, at_1hz, exponent, values[f"gm{k}"],
                                                   corner["temp"])
        triode = []
        for point, gate in enumerate(TRIODE_VGS_V):
            power = [values[f"t{point}x{index}_{k}"] ** 2 for index in range(len(NOISE_FREQS_HZ))]
            drive = float(overdrive(gate, params[1], params[5], corner["temp"]))
            coefficient = flicker_at_1hz(power, exponent) / values[f"gmt{point}x{k}"] ** 2 * cox * width * length
            triode.append((drive, coefficient))
        row["flicker_triode_k_v2f"], row["flicker_triode_slope_per_v"] = triode_line(triode)
        rows.append(row)
    _junction(rows, values)
    return rows


def flicker_exponent(power):
    """e of A / f^e + white from densities at 1, 10 and 100 Hz"""
    first, second, third = power
    if not (math.isfinite(first) and first > second > third > 0):
        raise FitError(f"flicker densities {first:.4g}, {second:.4g}, {third:.4g} do not fall with frequency")
    return math.log10((first - second) / (second - third))


def flicker_at_1hz(power, exponent):
    """A of A / f^e + white, the flicker density at 1 Hz"""
    return (power[0] - power[1]) / (1 - 10 ** -exponent)


def saturation_gamma(power, at_1hz, exponent, g_m, temp_c):
    """gamma of 4 k T gamma g_m from the density at the thermal point, with the flicker part taken off"""
    thermal = power - at_1hz / THERMAL_FREQ_HZ ** exponent
    if not (thermal > 0 and g_m > 0):
        raise FitError(f"the thermal density {thermal:.4g} A2/Hz at {THERMAL_FREQ_HZ:g} Hz or g_m {g_m:.4g} S "
                       "is not positive")
    return thermal / (4 * BOLTZMANN * (temp_c + 273.15) * g_m)


def triode_line(points):
    """k0 and s of k(Vov) = k0 (1 + s Vov)^2 through two (overdrive, k) points"""
    (low, k_low), (high, k_high) = sorted(points)
    if not (k_low > 0 and k_high > 0 and high > low):
        raise FitError(f"triode flicker points ({low:.3g} V, {k_low:.3g}) and ({high:.3g} V, {k_high:.3g}) "
                       "are unusable")
    slope = (math.sqrt(k_high) - math.sqrt(k_low)) / (high - low)
    root = math.sqrt(k_low) - slope * low
    if root <= 0:
        raise FitError(f"the root of the triode flicker coefficient extrapolates to {root:.3g} at zero overdrive")
    return root ** 2, slope / root


def triode_coefficient(row, overdrive_v):
    """the triode flicker coefficient of a row at an overdrive"""
    return row["flicker_triode_k_v2f"] * (1 + row["flicker_triode_slope_per_v"] * overdrive_v) ** 2


def _junction(rows, values):
    # area and sidewall terms from the two widths of each length
    for length in LENGTHS_UM:
        picked = [(k, row) for k, row in enumerate(rows) if row["l_um"] == length]
        matrix = [[DIFF_EXT_UM * row["w_um"], 2 * (row["w_um"] + DIFF_EXT_UM)] for _, row in picked]
        caps = [values[f"capbd{k}"] for k, _ in picked]
        area, sidewall = np.linalg.lstsq(np.array(matrix), np.array(caps), rcond=None)[0]
        for _, row in picked:
            row["cj_f_per_um2"], row["cjsw_f_per_um"] = float(area), float(sidewall)


def fit_corners(selected, devices, root, workers=None):
    sections = spice.kit_sections()
    decks = {}
    for corner in selected:
        check_process(corner["process"], sections)
        for device in devices:
            decks[f"{corner['name']}_{device}"] = (deck(corner, device), expected_names())
    results = spice.run(decks, root, workers)
    tables = {}
    for corner in selected:
        rows = []
        for device in devices:
            rows += table(corner, device, results[f"{corner['name']}_{device}"])
        tables[corner["name"]] = rows
    return tables, results


def plot(path, corner, rows, results, length=LENGTHS_UM[0], width=WIDTHS_UM[0]):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    k = geometries().index((length, width))
    vgs, vsb = grid()
    figure, axes = plt.subplots(2, 2, figsize=(10, 7.5), sharex=True)
    for column, device in enumerate(DEVICES):
        row = lookup(rows, device, length, width)
        params = [row[name] for name in PARAMETERS]
        g = simulated(results[f"{corner['name']}_{device}"], k)
        for index, bias in enumerate((0.0, 1.0, 2.0)):
            line = int(round(bias / VSB_STEP_V))
            keep = vgs[line] + bias <= GATE_MAX_V + 1e-9
            model = conductance(params, vgs[line], vsb[line], length, width, corner["temp"])
            colour = f"C{index}"
            for axis in axes[:, column]:
                axis.plot(vgs[line][keep], g[line][keep] * 1e3, "o", markersize=3, color=colour,
                          label=f"ngspice, |Vsb| = {bias:g} V")
                axis.plot(vgs[line][keep], model[keep] * 1e3, "-", color=colour, label=f"fit, |Vsb| = {bias:g} V")
        top, bottom = axes[:, column]
        top.set_title(f"{device}, W = {width:g} um, L = {length:g} um, {corner['name']}")
        top.set_ylabel("g_d0 (mS)")
        bottom.set_yscale("log")
        bottom.set_ylim(1e-6, None)
        bottom.set_ylabel("g_d0 (mS)")
        bottom.set_xlabel("|Vgs| (V)")
        top.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def _format(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def write_table(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_format(row[column]) for column in COLUMNS])


def read_table(path, corner=None):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no fit table")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if not line.startswith("#")]
    header = next(csv.reader([lines[0][1]])) if lines else None
    if header is None or tuple(header) != COLUMNS:
        missing = [column for column in COLUMNS if column not in (header or [])]
        raise FitError(f"{path}: header differs from the fit columns (missing {', '.join(missing) or 'none'})")
    rows = []
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(COLUMNS):
            raise FitError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        check_device(row["device"])
        for column in NUMBERS:
            text = row[column]
            if column == "leak_a_per_um" and text == "" and corner is not None and corner["temp"] != LEAK_TEMP_C:
                row[column] = None
                continue
            try:
                value = float(text)
            except ValueError:
                raise FitError(f"{path}: line {number} {column} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise FitError(f"{path}: line {number} {column} is {text}")
            row[column] = value
        rows.append(row)
    if not rows:
        raise FitError(f"{path}: no rows")
    return rows


def load_tables(folder, all_corners):
    folder = Path(folder)
    tables = {}
    for name, corner in all_corners.items():
        path = folder / f"{name}.csv"
        if not path.is_file():
            raise FitError(f"{folder}: no fit table for corner {name}")
        tables[name] = read_table(path, corner)
    return tables


def lookup(rows, device, length, width=None):
    check_device(device)
    picked = [row for row in rows if row["device"] == device and math.isclose(row["l_um"], length)]
    if not picked:
        raise FitError(f"no {device} row at l = {length} um")
    if width is None:
        return picked
    return min(picked, key=lambda row: (abs(row["w_um"] - width), row["w_um"]))


def differences(committed, fresh, tolerance_pct):
    """values of the fresh tables that differ from the committed ones by more than the tolerance"""
    found = []
    for name, rows in committed.items():
        if name not in fresh:
            found.append(f"{name}: not refitted")
            continue
        keys = {(row["device"], row["l_um"], row["w_um"]): row for row in fresh[name]}
        for row in rows:
            key = (row["device"], row["l_um"], row["w_um"])
            other = keys.get(key)
            if other is None:
                found.append(f"{name} {key}: missing from the refit")
                continue
            for column in NUMBERS:
                old, new = row[column], other[column]
                if (old is None) != (new is None):
                    found.append(f"{name} {key} {column}: {old} against {new}")
                elif old is not None and abs(new - old) > tolerance_pct / 100 * abs(old):
                    found.append(f"{name} {key} {column}: {old:.6g} committed, {new:.6g} refitted")
    return found
