import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from . import fit, noise, switch
from .sizes import DEVICES

WIRING_OHM = 50.0
CHANNELS = 8
FINGER_WIDTHS_UM = tuple(float(width) for width in range(5, 31))
NFET_FINGERS = tuple(range(1, 5))
PFET_FINGERS = tuple(range(1, 49))
# logic cells and gate drivers are fixed sizes, not searched; each entry is one device of the cell
LOGIC = {
    "inv33": {"nfet": (2.0, 0.5, 1), "pfet": (5.0, 0.5, 1)},
    "nand2": {"nfet": (3.0, 0.5, 1), "pfet": (4.0, 0.5, 1)},
    "nand3": {"nfet": (4.0, 0.5, 1), "pfet": (4.0, 0.5, 1)},
    "nor2": {"nfet": (2.0, 0.5, 1), "pfet": (5.0, 0.5, 1)},
    "break_delay": {"nfet": (0.42, 5.0, 1), "pfet": (1.0, 5.0, 1)},
    "schmitt33": {"nfet": (3.0, 0.5, 1), "pfet": (3.0, 0.5, 1)},
}
MARGINS = {
    "ron_peak": 0.15,
    "ron_lowvdd": 0.20,
    "ron_yield_lowvdd": 0.20,
    "noise_100k": 0.30,
    "leakage_125c": 0.15,
    "charge_injection": 0.30,
}
FIGURES = {
    "ron.peak_ohm": ("max", "ohm", ("vdd",)),
    "ron_mc.within_limit": ("min", "ohm", ("vdd", "ron_limit")),
    "noise.spot_nv": ("max", "nV/sqrt(Hz)", ("vdd",)),
    "leakage.off_na": ("max", "nA", ()),
    "injection.charge_pc": ("max", "pC", ("vdd",)),
}
NOT_SET = {
    "isolation.off_db": "set by layout coupling, since the devices alone give over 90 dB",
    "switching.bbm_ns": "set by the break-before-make delay, not by the switch",
}
STRETCH_REASON = "stretch row, not a sizing target"
CONSISTENCY = 1e-6
INJECTION = "injection.charge_pc"
# pairings per pass of the injected charge, whose arrays hold every step of the gate ramp
CHUNK = 512
# evaluated pairings whose injected charge is checked against the model in every run
SAMPLES = 3
EDGE_NS = round(switch.INJECTION_EDGE_S * 1e9, 6)
EDGE_ASSUMPTION = (f"both switch gates ramp over the full swing in {EDGE_NS:g} ns, worst input level on a grid of "
                   f"{len(switch.INJECTION_FRACTIONS)} from 0 to VDD; make compare checks at every corner that a gate driven by "
                   f"the inv33 pair injects at most 5 % more, and a faster driver needs the check again")


class SizingError(ValueError):
    pass


class Infeasible(SizingError):
    def __init__(self, message, report):
        super().__init__(message)
        self.report = report


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    limit: float
    margin: float
    corners: list
    vdd: float | None = None
    share: float | None = None

    @property
    def allowed(self):
        return (1 - self.margin) * self.limit

    @property
    def z(self):
        return float(norm.ppf(self.share ** (1 / CHANNELS)))

    def supply(self, corner):
        return corner["vdd"] if self.vdd is None else self.vdd


@dataclass
class Limits:
    corners: dict
    rows: list
    not_set: list
    stretch: list


# limits file

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} is not a number: {value!r}")
    return float(value)


def _row(spec, path, all_corners):
    name = spec["name"]
    figure = spec["figure"]
    where = f"{path}: row {name}"
    bound, unit, at_keys = FIGURES[figure]
    if name not in MARGINS:
        raise SizingError(f"{where}: the sizer has no design margin for this row of {figure}")
    if bound not in spec or ({"min", "max"} - {bound}) & spec.keys():
        raise SizingError(f"{where}: {figure} needs a {bound} and nothing else as its limit")
    limit = _number(spec[bound], f"{where}: {bound}")

    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise SizingError(f"{where}: at is not a table")
    unknown = sorted(set(at) - set(at_keys))
    if unknown:
        raise SizingError(f"{where}: at.{unknown[0]} is not understood for {figure}")
    vdd = _number(at["vdd"], f"{where}: at.vdd") if "vdd" in at else None
    if vdd is not None and vdd <= 0:
        raise SizingError(f"{where}: at.vdd must be positive, not {vdd}")

    names = spec.get("corners")
    if names is not None and (not isinstance(names, list) or not names
                              or not all(isinstance(item, str) for item in names)):
        raise SizingError(f"{where}: corners is not a list of corner names")
    try:
        corners = fit.select(all_corners, names)
    except fit.FitError as error:
        raise SizingError(f"{where}: {error}") from None
    if figure == "leakage.off_na":
        warm = [corner["name"] for corner in corners if corner["temp"] != fit.LEAK_TEMP_C]
        if warm:
            raise SizingError(f"{where}: leakage is fitted at {fit.LEAK_TEMP_C:g} C only, not at {', '.join(warm)}")

    row = Row(name, figure, unit, limit, MARGINS[name], corners, vdd)
    if figure == "ron_mc.within_limit":
        if not 0 < limit < 1:
            raise SizingError(f"{where}: the share of samples must lie between 0 and 1, not {limit:g}")
        if "ron_limit" not in at:
            raise SizingError(f"{where}: at.ron_limit is missing")
        row.share = limit
        row.limit = _number(at["ron_limit"], f"{where}: at.ron_limit")
    if row.limit <= 0:
        raise SizingError(f"{where}: the limit must be positive, not {row.limit:g}")
    return row


def read_limits(path):
    all_corners = fit.corners(path)
    data = tomllib.loads(Path(path).read_text())
    specs = data.get("spec")
    if not isinstance(specs, list) or not specs:
        raise SizingError(f"{path}: no [[spec]] rows")
    limits = Limits(all_corners, [], [], [])
    seen = set()
    for spec in specs:
        if not isinstance(spec, dict):
            raise SizingError(f"{path}: a [[spec]] row is not a table")
        name, figure = spec.get("name"), spec.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise SizingError(f"{path}: a [[spec]] row lacks a name or a figure")
        if name in seen:
            raise SizingError(f"{path}: row {name} is given twice")
        seen.add(name)
        stretch = spec.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SizingError(f"{path}: row {name}: stretch is {stretch!r}, not true or false")
        if stretch:
            limits.stretch.append({"name": name, "figure": figure, "reason": STRETCH_REASON})
        elif figure in NOT_SET:
            limits.not_set.append({"name": name, "figure": figure, "reason": NOT_SET[figure]})
        elif figure in FIGURES:
            limits.rows.append(_row(spec, path, all_corners))
        else:
            raise SizingError(f"{path}: row {name} has figure {figure!r}, which the sizer does not know")
    if not limits.rows:
        raise SizingError(f"{path}: no row that the gate sizes set")
    return limits


# exact figures from the model

def worst(values):
    """(corner, value) of the largest value; the first corner wins a tie"""
    return max(values.items(), key=lambda item: item[1])


def model_figure(row, tables, gate, corner, coefficients=None):
    rows = tables[corner["name"]]
    vdd = row.supply(corner)
    temp = corner["temp"]
    if row.figure == "ron.peak_ohm":
        return switch.peak(rows, gate, vdd, temp)[0] + WIRING_OHM
    if row.figure == "ron_mc.within_limit":
        sigma = switch.peak_sigma(rows, gate, vdd, temp, coefficients)
        return switch.peak(rows, gate, vdd, temp)[0] + row.z * sigma + WIRING_OHM
    if row.figure == "noise.spot_nv":
        middle = float(switch.on_resistance(rows, gate, vdd, temp, vdd / 2))
        return noise.spot(middle + WIRING_OHM, temp) * 1e9
    if row.figure == "leakage.off_na":
        return switch.leakage(rows, gate) * 1e9
    if row.figure == INJECTION:
        return max(abs(switch.injected_charge(rows, gate, vdd, temp, fraction * vdd))
                   for fraction in switch.INJECTION_FRACTIONS) * 1e12
    raise SizingError(f"no model of {row.figure}")


def evaluate(limits, tables, gate, coefficients=None):
    """{row: {corner: figure}} of one gate"""
    return {row.name: {corner["name"]: model_figure(row, tables, gate, corner, coefficients) for corner in row.corners}
            for row in limits.rows}


# search grid

@dataclass(frozen=True)
class Grid:
    lengths_um: tuple = fit.LENGTHS_UM
    finger_widths_um: tuple = FINGER_WIDTHS_UM
    nfet_fingers: tuple = NFET_FINGERS
    pfet_fingers: tuple = PFET_FINGERS

    def devices(self, kind):
        fingers = self.nfet_fingers if kind == "nfet" else self.pfet_fingers
        return [switch.Device(kind, length, width, count)
                for length in self.lengths_um for width in self.finger_widths_um for count in fingers]


def _other(kind):
    return "pfet" if kind == "nfet" else "nfet"


def _alone(kind, length, finger):
    # a gate whose other device has no fingers, so a figure linear in the widths gives this device's share
    device = switch.Device(kind, length, finger, 1)
    empty = switch.Device(_other(kind), length, finger, 0)
    return switch.Gate(device, empty) if kind == "nfet" else switch.Gate(empty, device)


class Search:
    """figures of the pairings of an nfet and a pfet of the grid, from per-um figures of each finger width"""

    def __init__(self, limits, tables, coefficients=None, grid=Grid()):
        self.limits = limits
        self.tables = tables
        self.coefficients = coefficients
        self.devices = {kind: grid.devices(kind) for kind in DEVICES}
        self.bases = {}
        self.base_index = {}
        self.width = {}
        self.length = {}
        for kind, devices in self.devices.items():
            bases = sorted({(device.l_um, device.finger_um) for device in devices})
            self.bases[kind] = bases
            self.base_index[kind] = np.array([bases.index((device.l_um, device.finger_um)) for device in devices])
            self.width[kind] = np.array([device.w_um for device in devices])
            self.length[kind] = np.array([device.l_um for device in devices])
        self.area = (self.width["nfet"] * self.length["nfet"])[:, None] + \
            (self.width["pfet"] * self.length["pfet"])[None, :]
        # each finger extracts as a device instance of its own, and instances set the cost of every bench
        self.instances = np.array([device.fingers for device in self.devices["nfet"]])[:, None] + \
            np.array([device.fingers for device in self.devices["pfet"]])[None, :]
        self._cache = {}

    @property
    def shape(self):
        return self.area.shape

    def gate(self, index):
        i, j = index
        return switch.Gate(self.devices["nfet"][i], self.devices["pfet"][j])

    def _per_um(self, what, kind, corner, vdd):
        key = (what, kind, corner["name"], vdd)
        if key not in self._cache:
            rows = self.tables[corner["name"]]
            temp = corner["temp"]
            values = []
            for length, finger in self.bases[kind]:
                device = switch.Device(kind, length, finger, 1)
                if what == "conductance":
                    value = switch.conductance(rows, device, vdd, temp, switch.levels(vdd))
                elif what == "slope":
                    base = switch.conductance(rows, device, vdd, temp, switch.levels(vdd))
                    shifted = switch.conductance(rows, device, vdd, temp, switch.levels(vdd), switch.DELTA_VT_V)
                    value = (shifted - base) / switch.DELTA_VT_V
                elif what == "middle":
                    value = switch.conductance(rows, device, vdd, temp, vdd / 2)
                else:
                    value = switch.leakage(rows, _alone(kind, length, finger))
                values.append(np.asarray(value, dtype=float) / device.w_um)
            self._cache[key] = np.array(values)
        return self._cache[key]

    def _series(self, kind, corner, vdd):
        """per-um current and conductance of each finger width over the steps of the gate ramp, at each input
        level, and the step length"""
        key = ("series", kind, corner["name"], vdd)
        if key not in self._cache:
            rows = self.tables[corner["name"]]
            current, conductance = [], []
            for length, finger in self.bases[kind]:
                device = switch.Device(kind, length, finger, 1)
                series = [switch.injection_series(rows, device, vdd, corner["temp"], fraction * vdd)
                          for fraction in switch.INJECTION_FRACTIONS]
                current.append([each[0] for each in series])
                conductance.append([each[1] for each in series])
            self._cache[key] = (np.array(current), np.array(conductance), series[0][2])
        return self._cache[key]

    def injection(self, corner, vdd, pairs):
        """largest magnitude over the input levels of the charge injected by the pairings of the flat indices
        pairs, pC"""
        current_n, conductance_n, step = self._series("nfet", corner, vdd)
        current_p, conductance_p, _ = self._series("pfet", corner, vdd)
        nfet, pfet = np.unravel_index(pairs, self.shape)
        charge = np.empty(len(pairs))
        for start in range(0, len(pairs), CHUNK):
            i, j = nfet[start:start + CHUNK], pfet[start:start + CHUNK]
            width_n = self.width["nfet"][i][:, None, None]
            width_p = self.width["pfet"][j][:, None, None]
            base_n, base_p = self.base_index["nfet"][i], self.base_index["pfet"][j]
            # the same sums as switch.injected_charge, so that the two agree to the last digit
            current = width_n * current_n[base_n] + width_p * current_p[base_p]
            conductance = width_n * conductance_n[base_n] + width_p * conductance_p[base_p]
            charge[start:start + CHUNK] = np.abs(switch.settle(current, conductance, step)).max(axis=-1)
        return charge * 1e12

    def _per_device(self, what, kind, corner, vdd):
        per_um = self._per_um(what, kind, corner, vdd)[self.base_index[kind]]
        return self.width[kind].reshape(-1, *(1,) * (per_um.ndim - 1)) * per_um

    def _linear(self, what, corner, vdd):
        """the figure of every pairing, for a figure linear in the two widths"""
        nfet = self._per_device(what, "nfet", corner, vdd)
        pfet = self._per_device(what, "pfet", corner, vdd)
        return nfet[:, None] + pfet[None, :]

    def peak(self, corner, vdd):
        """peak on-resistance of every pairing and the index of its level"""
        key = ("peak", corner["name"], vdd)
        if key not in self._cache:
            nfet = self._per_device("conductance", "nfet", corner, vdd)
            pfet = self._per_device("conductance", "pfet", corner, vdd)
            least = np.empty(self.shape)
            at = np.empty(self.shape, dtype=int)
            total = np.empty_like(pfet)
            columns = np.arange(pfet.shape[0])
            for i in range(nfet.shape[0]):
                np.add(pfet, nfet[i], out=total)
                at[i] = total.argmin(axis=1)
                least[i] = total[columns, at[i]]
            with np.errstate(divide="ignore"):
                resistance = np.where(least > 0, 1 / np.where(least > 0, least, 1), np.inf)
            self._cache[key] = (resistance, at)
        return self._cache[key]

    def peak_sigma(self, corner, vdd):
        resistance, at = self.peak(corner, vdd)
        variance = np.zeros(self.shape)
        for kind, axis in (("nfet", (slice(None), None)), ("pfet", (None, slice(None)))):
            slope = self._per_um("slope", kind, corner, vdd)
            base = self.base_index[kind][axis]
            width = self.width[kind][axis]
            sigma_vt = self.coefficients[kind] / np.sqrt(width * self.length[kind][axis])
            variance += (width * slope[base, at] * sigma_vt) ** 2
        return resistance**2 * np.sqrt(variance)

    def figure(self, row, corner, pairs=None):
        """the row's figure at the corner of every pairing, or of the pairings of the flat indices pairs"""
        vdd = row.supply(corner)
        if row.figure == INJECTION:
            if pairs is None:
                return self.injection(corner, vdd, np.arange(self.area.size)).reshape(self.shape)
            return self.injection(corner, vdd, pairs)
        value = self._figure(row, corner, vdd)
        return value if pairs is None else value.ravel()[pairs]

    def _figure(self, row, corner, vdd):
        temp = corner["temp"]
        if row.figure == "ron.peak_ohm":
            return self.peak(corner, vdd)[0] + WIRING_OHM
        if row.figure == "ron_mc.within_limit":
            return self.peak(corner, vdd)[0] + row.z * self.peak_sigma(corner, vdd) + WIRING_OHM
        if row.figure == "noise.spot_nv":
            # the spot noise of a resistance goes as its square root
            middle = 1 / self._linear("middle", corner, vdd)
            return noise.spot(1.0, temp) * np.sqrt(middle + WIRING_OHM) * 1e9
        if row.figure == "leakage.off_na":
            return self._linear("leakage", corner, None) * 1e9
        raise SizingError(f"no model of {row.figure}")

    def worst(self, row, pairs=None):
        """largest figure of the row over its corners, and the index of that corner, for every pairing or for
        the pairings of the flat indices pairs"""
        shape = self.shape if pairs is None else (len(pairs),)
        value = np.full(shape, -np.inf)
        where = np.zeros(shape, dtype=int)
        for index, corner in enumerate(row.corners):
            figure = self.figure(row, corner, pairs)
            if np.isnan(figure).any():
                raise SizingError(f"row {row.name} at {corner['name']}: the model gives no figure for "
                                  f"{int(np.isnan(figure).sum())} candidates")
            larger = figure > value
            value = np.where(larger, figure, value)
            where = np.where(larger, index, where)
        return value, where

    def leakage(self):
        """largest leakage over the 125 C corners, nA"""
        hot = [corner for corner in self.limits.corners.values() if corner["temp"] == fit.LEAK_TEMP_C]
        if not hot:
            raise SizingError(f"the limits file has no {fit.LEAK_TEMP_C:g} C corner to weigh leakage at")
        return np.max([self._linear("leakage", corner, None) * 1e9 for corner in hot], axis=0)


# choice

@dataclass
class Result:
    """worst figure and its corner of every row and pairing; nan and -1 for the injected charge of a pairing
    left unevaluated, and evaluated holds the flat indices of the others"""
    search: Search
    worst: dict
    corner: dict
    feasible: np.ndarray
    leakage: np.ndarray
    chosen: tuple | None
    evaluated: np.ndarray
    seconds: float


def _injection(found, rows, ratio, largest, where):
    """figures of the injection rows, nan where not evaluated, and the flat indices evaluated in order.

    The pairings are taken in order of their worst ratio of figure to allowed figure over the other rows.
    Every pairing that meets the other rows is evaluated, and then every pairing whose ratio does not exceed
    the least ratio over all rows found so far, so that the feasible set and the closest candidate are exact."""
    for row in rows:
        largest[row.name] = np.full(found.shape, np.nan)
        where[row.name] = np.full(found.shape, -1)
    if not rows:
        return np.arange(0)
    order = np.argsort(ratio, axis=None, kind="stable")
    ordered = ratio.ravel()[order]
    done, best = 0, math.inf
    while done < order.size:
        bound = max(1.0, best) if math.isfinite(best) else 1.0
        stop = int(np.searchsorted(ordered, bound, side="right"))
        if stop <= done:
            if math.isfinite(best):
                break
            # no pairing meets the other rows, so the nearest one sets the first bound
            stop = done + 1
        stop = min(stop, done + CHUNK)
        pairs = order[done:stop]
        total = ordered[done:stop]
        for row in rows:
            value, corner = found.worst(row, pairs)
            largest[row.name].flat[pairs] = value
            where[row.name].flat[pairs] = corner
            total = np.maximum(total, value / row.allowed)
        best = min(best, float(total.min()))
        done = stop
    return order[:done]


def search(limits, tables, coefficients=None, grid=Grid()):
    start = time.process_time()
    found = Search(limits, tables, coefficients, grid)
    largest, where = {}, {}
    feasible = np.ones(found.shape, dtype=bool)
    ratio = np.zeros(found.shape)
    injection = [row for row in limits.rows if row.figure == INJECTION]
    for row in limits.rows:
        if row.figure != INJECTION:
            largest[row.name], where[row.name] = found.worst(row)
            feasible &= largest[row.name] <= row.allowed
            ratio = np.maximum(ratio, largest[row.name] / row.allowed)
    evaluated = _injection(found, injection, ratio, largest, where)
    for row in injection:
        feasible &= largest[row.name] <= row.allowed
    leakage = found.leakage()
    chosen = choose(feasible, found.instances, found.area, leakage)
    return Result(found, largest, where, feasible, leakage, chosen, evaluated, time.process_time() - start)


def choose(feasible, instances, area, leakage):
    """index of the feasible pairing of fewest device instances; a tie goes to less area, then less leakage"""
    if not feasible.any():
        return None
    candidates = np.flatnonzero(feasible)
    order = np.lexsort((leakage.ravel()[candidates], np.round(area.ravel()[candidates], 6),
                        instances.ravel()[candidates]))
    index = np.unravel_index(candidates[order[0]], feasible.shape)
    return int(index[0]), int(index[1])


def closest(result):
    """the pairing whose worst row is nearest its allowed figure, and the rows it fails"""
    rows = result.search.limits.rows
    # a pairing left unevaluated cannot be the closest, by the order of evaluation
    ratio = np.max([np.where(np.isnan(result.worst[row.name]), np.inf, result.worst[row.name] / row.allowed)
                    for row in rows], axis=0)
    index = np.unravel_index(int(np.argmin(ratio)), ratio.shape)
    failures = [(row, row.corners[result.corner[row.name][index]]["name"], float(result.worst[row.name][index]))
                for row in rows if result.worst[row.name][index] > row.allowed]
    return (int(index[0]), int(index[1])), failures


def _agree(row, fast, value, gate):
    if not math.isclose(fast, value, rel_tol=CONSISTENCY):
        raise SizingError(f"row {row.name}: the search predicts {fast:.6g} and the model {value:.6g} "
                          f"for nfet {describe(gate.nfet)} and pfet {describe(gate.pfet)}")


def check(result, tables, index, exact):
    """the fast figures must equal the model's, on every row for the gate at index and on the injection rows
    for the first, middle and last pairing evaluated"""
    rows = result.search.limits.rows
    gate = result.search.gate(index)
    for row in rows:
        _agree(row, float(result.worst[row.name][index]), worst(exact[row.name])[1], gate)
    evaluated = result.evaluated
    if not evaluated.size:
        return
    for flat in evaluated[np.unique(np.linspace(0, evaluated.size - 1, SAMPLES).round().astype(int))]:
        sample = np.unravel_index(flat, result.search.shape)
        gate = result.search.gate(sample)
        for row in rows:
            if row.figure == INJECTION:
                value = max(model_figure(row, tables, gate, corner) for corner in row.corners)
                _agree(row, float(result.worst[row.name][sample]), value, gate)


def halved(gate):
    """the gate with its nfet width halved, and how it was halved; None when the model cannot predict it"""
    nfet = gate.nfet
    smallest = min(fit.WIDTHS_UM)
    if nfet.finger_um / 2 >= smallest:
        return switch.Gate(switch.Device("nfet", nfet.l_um, nfet.finger_um / 2, nfet.fingers), gate.pfet), \
            "same fingers at half the finger width"
    if nfet.fingers % 2 == 0:
        return switch.Gate(switch.Device("nfet", nfet.l_um, nfet.finger_um, nfet.fingers // 2), gate.pfet), \
            f"half the fingers, because half the finger width is under the fitted {smallest:g} um"
    return None, (f"not predicted, because half the finger width is under the fitted {smallest:g} um "
                  f"and an odd count of {nfet.fingers} fingers cannot be halved")


# report

def _round(value):
    return float(f"{value:.4g}")


def headroom_pct(value, limit):
    return 100 * (limit - value) / limit


def summary(limits, exact):
    """per binding row: worst figure, its corner, supply and headroom"""
    found = {}
    for row in limits.rows:
        name, value = worst(exact[row.name])
        corner = limits.corners[name]
        found[row.name] = {"predicted": value, "corner": name, "vdd": row.supply(corner),
                           "headroom_pct": headroom_pct(value, row.limit)}
    return found


def instances(gate):
    """device instances of one gate as extracted, one a finger"""
    return sum(device.fingers for device in gate.devices())


def describe(device):
    return f"{device.fingers} x {device.finger_um:g}/{device.l_um:g} um"


def _device_lines(table, kind, w_um, l_um, fingers):
    return [f"[{table}]", f'device = "{DEVICES[kind]}"', f"w_um = {float(w_um)!r}", f"l_um = {float(l_um)!r}",
            f"fingers = {fingers}", ""]


def _row_lines(table, row, figures, full):
    lines = [f"[{table}]"]
    if full:
        lines += [f'figure = "{row.figure}"', f'unit = "{row.unit}"']
        if row.share is not None:
            lines += [f"share = {row.share!r}", f"z = {_round(row.z)!r}"]
    lines.append(f"limit = {row.limit!r}")
    if full:
        lines.append(f"margin_pct = {_round(100 * row.margin)!r}")
    if full and row.figure == INJECTION:
        lines += [f"gate_edge_ns = {EDGE_NS!r}", f'assumes = "{EDGE_ASSUMPTION}"']
    lines += [f"predicted = {_round(figures['predicted'])!r}", f'corner = "{figures["corner"]}"',
              f"vdd = {figures['vdd']!r}", f"headroom_pct = {_round(figures['headroom_pct'])!r}", ""]
    return lines


def text(limits, result, chosen, halved_gate, halved_figures, how, command):
    gate = result.search.gate(result.chosen)
    lines = [f"# generated by {command}; do not edit", "# Widths are totals over the fingers.", ""]
    for kind, device in zip(DEVICES, gate.devices()):
        lines += _device_lines(f"tgate.{kind}", kind, device.w_um, device.l_um, device.fingers)
    for cell, devices in LOGIC.items():
        for kind, (width, length, fingers) in devices.items():
            lines += _device_lines(f"{cell}.{kind}", kind, width, length, fingers)

    lines += ["[sizing]", f"area_um2 = {_round(gate.area_um2)!r}", f"instances = {instances(gate)}",
              f"switch_instances = {CHANNELS * instances(gate)}", f"wiring_ohm = {WIRING_OHM!r}",
              f"channels = {CHANNELS}", f"candidates = {result.feasible.size}",
              f"feasible = {int(result.feasible.sum())}", ""]
    for row in limits.rows:
        lines += _row_lines(f"sizing.row.{row.name}", row, chosen[row.name], True)
    for group, entries in (("not_set", limits.not_set), ("stretch", limits.stretch)):
        for entry in entries:
            lines += [f"[sizing.{group}.{entry['name']}]", f'figure = "{entry["figure"]}"',
                      f'reason = "{entry["reason"]}"', ""]

    # the nfet faults halve the nfet; its figures are recorded and never chosen by
    lines += ["[sizing.halved_nfet]", f'how = "{how}"', ""]
    if halved_gate is not None:
        nfet = halved_gate.nfet
        lines += _device_lines("sizing.halved_nfet.nfet", "nfet", nfet.w_um, nfet.l_um, nfet.fingers)
        for row in limits.rows:
            lines += _row_lines(f"sizing.halved_nfet.row.{row.name}", row, halved_figures[row.name], False)
    return "\n".join(lines).rstrip("\n") + "\n"


def table(limits, gate, chosen, halved_gate=None, halved_figures=None, how=None):
    lines = [f"tgate nfet {describe(gate.nfet)} ({gate.nfet.w_um:g} um), pfet {describe(gate.pfet)} "
             f"({gate.pfet.w_um:g} um), area {gate.area_um2:.4g} um2, {instances(gate)} device instances "
             f"({CHANNELS * instances(gate)} in the {CHANNELS} switches)",
             f"{'row':<18} {'predicted':>10} {'limit':>8} {'margin':>7} {'headroom':>9}  "
             f"{'corner':<7} {'vdd':>4}  unit"]
    for row in limits.rows:
        figures = chosen[row.name]
        lines.append(f"{row.name:<18} {figures['predicted']:>10.4g} {row.limit:>8.4g} {100 * row.margin:>6.0f}% "
                     f"{figures['headroom_pct']:>8.1f}%  {figures['corner']:<7} {figures['vdd']:>4.1f}  {row.unit}")
    for row in limits.rows:
        if row.figure == INJECTION:
            lines.append(f"{row.name:<18} assumes {EDGE_ASSUMPTION}")
    for entry in limits.not_set + limits.stretch:
        lines.append(f"{entry['name']:<18} {entry['figure']}: {entry['reason']}")
    if how is not None and halved_gate is None:
        lines.append(f"halved nfet: {how}")
    elif halved_gate is not None:
        lines.append(f"halved nfet {describe(halved_gate.nfet)} ({how}), for information only")
        for row in limits.rows:
            figures = halved_figures[row.name]
            lines.append(f"{row.name:<18} {figures['predicted']:>10.4g} {row.limit:>8.4g} {'':>7} "
                         f"{figures['headroom_pct']:>8.1f}%  {figures['corner']:<7} {figures['vdd']:>4.1f}  {row.unit}")
    return "\n".join(lines)


def plot(path, limits, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ron_rows = [row for row in limits.rows if row.figure == "ron.peak_ohm"]
    if not ron_rows:
        raise SizingError("no ron.peak_ohm row to plot")
    row = min(ron_rows, key=lambda row: min(row.supply(corner) for corner in row.corners))
    supply = min(row.supply(corner) for corner in row.corners)
    ron = result.worst[row.name].ravel()
    feasible = result.feasible.ravel()
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.5), sharey=True)
    panels = ((axes[0], result.leakage.ravel(), f"leakage, worst {fit.LEAK_TEMP_C:g} C corner (nA)"),
              (axes[1], result.search.area.ravel(), "gate area (um2)"))
    for axis, values, label in panels:
        axis.scatter(values[~feasible], ron[~feasible], s=2, color="0.75", rasterized=True, label="searched")
        axis.scatter(values[feasible], ron[feasible], s=4, color="C0", rasterized=True, label="meets every row")
        if result.chosen is not None:
            index = np.ravel_multi_index(result.chosen, result.search.shape)
            axis.plot(values[index], ron[index], "*", color="C3", markersize=14, label="chosen")
        axis.axhline(row.allowed, color="C1", linestyle="--", label=f"{row.name} less its margin")
        axis.set_xscale("log")
        axis.set_xlabel(label)
    for leakage in (entry for entry in limits.rows if entry.figure == "leakage.off_na"):
        axes[0].axvline(leakage.allowed, color="C2", linestyle="--", label=f"{leakage.name} less its margin")
    axes[0].set_yscale("log")
    axes[0].set_ylabel(f"peak at {supply:g} V + {WIRING_OHM:g} Ohm, worst corner (Ohm)")
    # an explicit place, since finding the best one among the whole grid takes seconds
    axes[0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def size(limits_path, tables_folder, out, command, plots=None, grid=Grid()):
    """search the grid, write the sizes file and return the printed table"""
    limits = read_limits(limits_path)
    tables = fit.load_tables(tables_folder, limits.corners)
    coefficients = switch.pelgrom() if any(row.share is not None for row in limits.rows) else None
    result = search(limits, tables, coefficients, grid)
    if plots:
        plot(Path(plots) / "pareto.png", limits, result)

    if result.chosen is None:
        index, failures = closest(result)
        gate = result.search.gate(index)
        exact = evaluate(limits, tables, gate, coefficients)
        check(result, tables, index, exact)
        report = table(limits, gate, summary(limits, exact))
        blocks = "; ".join(f"{row.name} at {corner} ({value:.4g} {row.unit} against {row.allowed:.4g} allowed)"
                           for row, corner, value in failures)
        raise Infeasible(f"no candidate meets every row; the closest, nfet {describe(gate.nfet)} and "
                         f"pfet {describe(gate.pfet)}, fails {blocks}", f"closest candidate\n{report}")

    gate = result.search.gate(result.chosen)
    exact = evaluate(limits, tables, gate, coefficients)
    check(result, tables, result.chosen, exact)
    chosen = summary(limits, exact)
    halved_gate, how = halved(gate)
    halved_figures = None
    if halved_gate is not None:
        halved_figures = summary(limits, evaluate(limits, tables, halved_gate, coefficients))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(limits, result, chosen, halved_gate, halved_figures, how, command))
    report = table(limits, gate, chosen, halved_gate, halved_figures, how)
    return result, f"{report}\n{int(result.feasible.sum())} of {result.feasible.size} candidates meet every row, " \
                    f"injected charge evaluated on {result.evaluated.size}, searched in {result.seconds:.1f} s"
