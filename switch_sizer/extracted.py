"""Capacitors and element counts of a netlist extracted by Magic."""

from dataclasses import dataclass
from pathlib import Path

# magic names the pieces of an rc-extracted net NET as NET itself and NET__<suffix>
PIECE = "__"


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Census:
    instances: int
    resistors: int
    capacitors: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


def capacitors(path, cell):
    """every capacitor of the subcircuit cell, refusing a netlist that is not in magic's plain form"""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")

    found = inside = False
    previous = None
    result = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        where = f"{path}:{number}"

        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{where}: .subckt inside {cell}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            if inside:
                return checked(result, path, cell)
        elif inside:
            # a continuation would change the capacitor above it
            if keyword.startswith("+") and previous == "c":
                raise NetlistError(f"{where}: continuation of a capacitor, '{line.strip()}'")
            if keyword.startswith("c"):
                result.append(capacitor(words, where))
            previous = keyword[0]

    if found:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    raise NetlistError(f"{path}: no subcircuit {cell}")


def capacitor(words, where):
    if len(words) != 4:
        raise NetlistError(f"{where}: capacitor '{' '.join(words)}' is not 'name node node value'")
    name, first, second, value = words
    try:
        farads = float(value)
    except ValueError:
        raise NetlistError(f"{where}: capacitance '{value}' is not a number") from None
    if not farads > 0:
        raise NetlistError(f"{where}: capacitance {value} is not positive")
    return Capacitor(name, first.lower(), second.lower(), farads)


def checked(result, path, cell):
    if not result:
        raise NetlistError(f"{path}: subcircuit {cell} holds no capacitor")
    return result


def on_net(node, net):
    net = net.lower()
    return node == net or node.startswith(net + PIECE)


def coupling(found, first, second):
    """farads joining any piece of one net to any piece of the other"""
    farads = sum(item.farads for item in found
                 if (on_net(item.first, first) and on_net(item.second, second))
                 or (on_net(item.first, second) and on_net(item.second, first)))
    if farads == 0:
        raise NetlistError(f"no capacitor joins {first} and {second}")
    return farads


def total(found, net):
    """farads from any piece of the net to every other net"""
    farads = sum(item.farads for item in found if on_net(item.first, net) != on_net(item.second, net))
    if farads == 0:
        raise NetlistError(f"no capacitor joins {net} to another net")
    return farads


def cards(path):
    """the netlist's cards, with continuations joined and comments dropped"""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(line.strip())
    return found


def census(lines):
    """device instances, resistors and capacitors among the cards"""
    kinds = [line[0].upper() for line in lines]
    result = Census(kinds.count("X"), kinds.count("R"), kinds.count("C"))
    if result.instances == 0:
        raise NetlistError("the netlist holds no device instances")
    return result
