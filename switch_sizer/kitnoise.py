"""The thermal noise density that the kit's .noise prints for a gate at Vds = 0, from the fit tables and the noise
parameters of the kit's cards (BSIM4 holistic model, tnoimod = 1)."""

import ast
import math
import operator
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import fit, spice, switch
from .noise import BOLTZMANN, kelvin
from .sizes import DEVICES

EPSSI = 1.03594e-10
EPSILON_ZERO = 8.85418e-12
# the centroid term of BSIM4's Coxeff, metres
CENTROID_M = 1.9e-9
MODELS = "continuous/models_fet.spice"
# card values the density needs; each may be binned in L and W
BINNED = ("rnoib", "tnoib", "vsat", "at", "rdsw", "prwg", "prt", "wr", "delta")
CORNER_NAMES = ("sw_polycd", "sw_activecd")


class KitNoiseError(ValueError):
    pass


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """a card value: a number or a braced expression of numbers and known names"""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise KitNoiseError(f"card value {text!r} names {node.id}, which is not known here")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        raise KitNoiseError(f"card value {text!r} is not a plain expression")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise KitNoiseError(f"card value {text!r} does not parse") from None
    try:
        return value(tree.body)
    except (ZeroDivisionError, OverflowError):
        raise KitNoiseError(f"card value {text!r} has no finite value") from None


ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def _assignments(line):
    return [(name.lower(), value) for name, value in ASSIGNMENT.findall(line)]


def read_cards(text, model):
    """the subcircuit's parameters and its binned model cards"""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", model.lower()]), None)
    if start is None:
        raise KitNoiseError(f"the kit's models hold no subcircuit {model}")
    subckt, cards, current = {}, [], None
    for line in lines[start + 1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".ends"):
            break
        if lowered.startswith(".model"):
            current = {"name": line.split()[1]}
            cards.append(current)
        elif lowered.startswith(".param") or (lowered.startswith("+") and current is None):
            subckt.update(_assignments(line))
        elif lowered.startswith("+") and current is not None:
            current.update(_assignments(line))
    else:
        raise KitNoiseError(f"the subcircuit {model} has no .ends")
    if not cards:
        raise KitNoiseError(f"the subcircuit {model} holds no model card")
    return subckt, cards


def read_corner(text):
    """the process shifts of the corner that the cards use, at corner_factor = 1 and without Monte Carlo terms"""
    found = {}
    for line in text.splitlines():
        words = _assignments(line)
        if line.lower().startswith(".param") and words and words[0][0] in CORNER_NAMES:
            found[words[0][0]] = evaluate(words[0][1], {"corner_factor": 1.0})
    missing = [name for name in CORNER_NAMES if name not in found]
    if missing:
        raise KitNoiseError(f"the corner's parameters lack {', '.join(missing)}")
    return found


@lru_cache(maxsize=None)
def _kit_text(name):
    path = Path(spice.kit_library()).parent / name
    if not path.is_file():
        raise KitNoiseError(f"{path}: no such file in the kit")
    return path.read_text()


def corner_file(process):
    """the fet parameter file that the library's section of this process includes"""
    text = _kit_text(Path(spice.kit_library()).name)
    section = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl", text,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if section is None:
        raise KitNoiseError(f"process {process!r} is not a section of the kit's model library")
    include = re.search(r"^\.include\s+\"?(\S*parameters_fet\S*?\.spice)\"?", section.group(1), re.MULTILINE)
    if include is None:
        raise KitNoiseError(f"the section {process} includes no fet parameter file")
    return include.group(1)


@dataclass(frozen=True)
class Finger:
    """the card values of one finger, in SI units"""
    rnoib: float
    tnoib: float
    vsat: float
    at: float
    rdsw: float
    prt: float
    # 1 / (Weff in um)^wr, which scales rdsw to the finger
    rdsw_scale: float
    rdswmin: float
    prwg: float
    delta: float
    tnom_k: float
    toxp: float
    coxp: float
    leff: float
    weff: float
    rs: float
    rd: float


def _number(card, name, names):
    if name not in card:
        raise KitNoiseError(f"card {card['name']} lacks {name}")
    return evaluate(card[name], names)


def finger(kind, w_um, l_um, process, cards=None, corner=None):
    model = DEVICES[kind]
    subckt, bins = cards or read_cards(_kit_text(MODELS), model)
    shifts = corner or read_corner(_kit_text(corner_file(process)))
    names = {"w": w_um, "l": l_um, "nf": 1.0, "mult": 1.0, **shifts}
    length, width = l_um * 1e-6, w_um * 1e-6
    chosen = [card for card in bins
              if _number(card, "lmin", names) <= length < _number(card, "lmax", names)
              and _number(card, "wmin", names) <= width < _number(card, "wmax", names)]
    if len(chosen) != 1:
        raise KitNoiseError(f"{len(chosen)} cards of {model} hold W = {w_um:g} um, L = {l_um:g} um")
    card = chosen[0]
    # BSIM4 defaults tnoimod to 0 and rdsmod to 0
    for name, expected, default in (("tnoimod", 1, 0), ("rdsmod", 0, 0)):
        found = _number(card, name, names) if name in card else default
        if found != expected:
            raise KitNoiseError(f"card {card['name']} sets {name} = {found:g}; the density assumes {expected}")
    leff = length - 2 * _number(card, "lint", names)
    weff = width - 2 * _number(card, "wint", names)
    # binning unit 1 is the micron, any other the metre
    unit = 1e-6 if card.get("binunit") and _number(card, "binunit", names) == 1 else 1.0
    inverse = {"l": unit / leff, "w": unit / weff, "p": unit * unit / (leff * weff)}

    def binned(name):
        value = _number(card, name, names)
        for prefix, scale in inverse.items():
            if prefix + name in card:
                value += _number(card, prefix + name, names) * scale
        return value

    values = {name: binned(name) for name in BINNED}
    toxe = _number(card, "toxe", names)
    toxp = _number(card, "toxp", names) if "toxp" in card else toxe
    epsrox = _number(card, "epsrox", names) if "epsrox" in card else 3.9
    missing = [name for name in ("swx_nrds", "nrs", "nrd") if name not in subckt]
    if missing:
        raise KitNoiseError(f"the subcircuit {model} sets no {', '.join(missing)}")
    sheet = evaluate(subckt["swx_nrds"], names)
    squares = evaluate(subckt["nrs"], names), evaluate(subckt["nrd"], names)
    return Finger(
        rnoib=values["rnoib"], tnoib=values["tnoib"], vsat=values["vsat"], at=values["at"],
        rdsw=values["rdsw"], prt=values["prt"], rdsw_scale=1 / (weff * 1e6) ** values["wr"],
        rdswmin=_number(card, "rdswmin", names) if "rdswmin" in card else 0.0, prwg=values["prwg"],
        delta=values["delta"], tnom_k=kelvin(_number(card, "tnom", names) if "tnom" in card else 27.0),
        toxp=toxp, coxp=epsrox * EPSILON_ZERO / toxp, leff=leff, weff=weff,
        rs=sheet * squares[0], rd=sheet * squares[1])


def saturation_ratio(card, r_current, overdrive, depletion, temp_c):
    """Vgsteff / EsatL = g_che / (2 vsat(T) Coxeff Weff), with g_che the channel's conductance less the card's Rds"""
    temp = kelvin(temp_c)
    vsat = card.vsat - card.at * (temp / card.tnom_k - 1)
    if vsat <= 0:
        raise KitNoiseError(f"saturation velocity {vsat:g} m/s is not positive")
    rds0 = (card.rdsw + card.prt * (temp / card.tnom_k - 1)) * card.rdsw_scale
    rds = card.rdswmin + rds0 / (1 + card.prwg * overdrive)
    centroid = CENTROID_M / (1 + ((overdrive + 4 * depletion) / (2e8 * card.toxp)) ** 0.7)
    coxeff = EPSSI * card.coxp / (EPSSI + card.coxp * centroid)
    intrinsic = np.maximum(r_current - rds, 1e-3)
    return 1 / intrinsic / (2 * vsat * coxeff * card.weff)


def theta(card, r_current, overdrive, depletion, temp_c):
    """RNOIB (1 + TNOIB Leff (Vgsteff / EsatL)^2); r_current is Vds / Ids of the channel at Vds = 0"""
    ratio = saturation_ratio(card, r_current, overdrive, depletion, temp_c)
    return card.rnoib * (1 + card.tnoib * card.leff * ratio ** 2)


def saturation_voltage(ratio, overdrive, body, temp_c):
    """BSIM4's Vdsat without Rds, EsatL Vgst2Vtm / (Abulk EsatL + Vgst2Vtm), with the fit's body factor as Abulk"""
    vgst2vtm = overdrive + 2 * fit.thermal_voltage(temp_c)
    esat_l = overdrive / np.maximum(ratio, 1e-12)
    return esat_l * vgst2vtm / (body * esat_l + vgst2vtm)


def smoothing(card, vdsat):
    """dVdseff / dVds at Vds = 0, which is g_ds over Ids / Vds there"""
    return vdsat / (vdsat + card.delta)


@lru_cache(maxsize=None)
def card_of(kind, w_um, l_um, process):
    return finger(kind, w_um, l_um, process)


def _blended(rows, device, vgs, vsb, temp_c):
    """one finger's conductance, overdrive, depletion term and body factor, blended between its fitted widths"""
    def per_um(row):
        return fit.conductance(switch._parameters(row), vgs, vsb, device.l_um, 1.0, temp_c)

    def overdrive(row):
        return fit.overdrive(vgs, fit.threshold(switch._parameters(row), vsb), row["n_slope"], temp_c)

    return (device.finger_um * switch.blend(rows, device, per_um),
            switch.blend(rows, device, overdrive),
            switch.blend(rows, device, lambda row: row["gamma_body"] * math.sqrt(row["phi2f_v"])),
            switch.blend(rows, device, lambda row: 1 + row["gamma_body"] / (2 * np.sqrt(row["phi2f_v"] + vsb))))


def finger_density(card, r_finger, overdrive, depletion, body, temp_c):
    """open-circuit voltage density of one finger at Vds = 0, V^2/Hz, and its theta; r_finger is 1 / g_ds of the
    finger with its source and drain resistance"""
    r_channel = r_finger - card.rs - card.rd
    if np.any(r_channel <= 0):
        raise KitNoiseError(f"the fitted finger resistance {np.min(r_finger):g} Ohm does not exceed its source and "
                            f"drain resistance {card.rs + card.rd:g} Ohm")
    # the noise follows Vds / Ids, below 1 / g_ds where Vdseff bends
    r_current = r_channel
    for _ in range(4):
        ratio = saturation_ratio(card, r_current, overdrive, depletion, temp_c)
        r_current = smoothing(card, saturation_voltage(ratio, overdrive, body, temp_c)) * r_channel
    factor = theta(card, r_current, overdrive, depletion, temp_c)
    four_kt = 4 * BOLTZMANN * kelvin(temp_c)
    density = four_kt * ((1 - factor ** 2) * r_current + card.rd + card.rs ** 2 / (card.rs + factor ** 2 * r_current))
    return density, factor


def device_density(rows, device, vdd, temp_c, level, process):
    """the device's own sources at the gate's output, before division by the gate's conductance: fingers times
    e^2 g_finger^2, and the device's conductance"""
    vgs, vsb = switch._bias(device, vdd, level)
    per_finger, overdrive, depletion, body = _blended(rows, device, vgs, vsb, temp_c)
    card = card_of(device.kind, device.finger_um, device.l_um, process)
    density, _ = finger_density(card, 1 / per_finger, overdrive, depletion, body, temp_c)
    return device.fingers * density * per_finger ** 2, device.fingers * per_finger


def finger_ratio(rows, device, vgs, vsb, temp_c, process):
    """one finger's kit density over 4kT R of its fitted conductance, magnitudes of Vgs and Vsb"""
    conductance, overdrive, depletion, body = _blended(rows, device, vgs, vsb, temp_c)
    card = card_of(device.kind, device.finger_um, device.l_um, process)
    density, _ = finger_density(card, 1 / conductance, overdrive, depletion, body, temp_c)
    return density * conductance / (4 * BOLTZMANN * kelvin(temp_c))


def gate_density(rows, gate, vdd, temp_c, level, process):
    """voltage density that the kit's .noise prints at the open output of the gate, V^2/Hz; negative where the
    holistic model's theta passes 1 in the device that conducts most"""
    parts = [device_density(rows, device, vdd, temp_c, level, process) for device in gate.devices()]
    total = sum(conductance for _, conductance in parts)
    if np.any(total <= 0):
        raise KitNoiseError(f"the gate does not conduct at {level} V")
    return sum(weighted for weighted, _ in parts) / total ** 2
