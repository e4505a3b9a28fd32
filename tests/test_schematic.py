import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

from switch_sizer import sizes as sizes_file

ROOT = Path(__file__).resolve().parents[1]
SIZES = "design/amux8/sizes.toml"
PORTS = {
    "tgate": ["in", "out", "g", "gb", "vdd", "vss"],
    "inv33": ["a", "y", "vdd", "vss"],
    "nand2": ["a", "b", "y", "vdd", "vss"],
    "nand3": ["a", "b", "c", "y", "vdd", "vss"],
    "nor2": ["a", "b", "y", "vdd", "vss"],
    "break_delay": ["a", "y", "vdd", "vss"],
    "schmitt33": ["a", "y", "vdd", "vss"],
    "amux8": [*(f"in{index}" for index in range(8)), "out", "a0", "a1", "a2", "en", "vdd", "vss"],
}
LOGIC = {
    "inv33": lambda a: not a,
    "nand2": lambda a, b: not (a and b),
    "nand3": lambda a, b, c: not (a and b and c),
    "nor2": lambda a, b: not (a or b),
    "break_delay": lambda a: a,
    "schmitt33": lambda a: not a,
}
# cells whose device count is not two for each input
DEVICE_COUNTS = {"break_delay": 4, "schmitt33": 9}

# gate, bulk and the pair of channel ends of each device
WIRING = {
    ("tgate", "nfet"): ("g", "vss", {"in", "out"}),
    ("tgate", "pfet"): ("gb", "vdd", {"in", "out"}),
    ("inv33", "nfet"): ("a", "vss", {"y", "vss"}),
    ("inv33", "pfet"): ("a", "vdd", {"y", "vdd"}),
}


def draw(sizes, out):
    out.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, "xschem/draw.py", str(sizes), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def netlist(folder, cell):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "HOME": str(home), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                             "--tcl", "set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                             f"xschem/{cell}.sch"], cwd=ROOT, env=env, capture_output=True, text=True)
    path = folder / f"{cell}.spice"
    assert path.is_file(), f"xschem wrote no netlist for {cell}:\n{result.stdout}{result.stderr}"
    text = path.read_text()
    assert f".subckt {cell} " in text and "IS MISSING" not in text, \
        f"xschem wrote no usable subcircuit for {cell}:\n{text}{result.stderr}"
    return text


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    return {cell: netlist(folder, cell) for cell in PORTS}


def subcircuits(text):
    found, current = {}, None
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def parse(text, cell):
    ports, elements = subcircuits(text)[cell]
    return [cell, *ports], elements


def flatten(found, cell, nets, prefix=""):
    """every device of a cell as (model, drain, gate, source)"""
    ports, elements = found[cell]
    local = dict(zip(ports, nets))
    devices = []
    for words in elements:
        name = words[0].lower()
        if name.startswith("xm"):
            drain, gate, source = (local.get(net, prefix + net) for net in words[1:4])
            devices.append((words[5], drain, gate, source))
        else:
            inner = [local.get(net, prefix + net) for net in words[1:-1]]
            devices += flatten(found, words[-1], inner, f"{prefix}{name}.")
    return devices


def settle(devices, fixed):
    """switch-level state: nets joined by conducting devices, and the rail that each group reaches"""
    values = dict(fixed)
    for _ in range(len(devices) + 1):
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for model, drain, gate, source in devices:
            on = values.get(gate) == (1 if "nfet" in model else 0)
            if on:
                parent[root(drain)] = root(source)
        groups = {}
        for net in {net for device in devices for net in device[1:]} | set(fixed):
            groups.setdefault(root(net), set()).add(net)
        updated = dict(fixed)
        for members in groups.values():
            rails = {fixed[net] for net in members if net in ("vdd", "vss")}
            assert len(rails) < 2, f"vdd shorted to vss through {sorted(members)}"
            if rails:
                level = rails.pop()
                updated.update({net: level for net in members if net not in fixed})
        if updated == values:
            return values, root
        values = updated
    raise AssertionError("the switch-level state never settles")


def test_committed_schematics_are_current(tmp_path):
    result = draw(SIZES, tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in PORTS:
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), \
            f"xschem/{cell}.sch differs from the output of xschem/draw.py"
    for path in tmp_path.glob("*.sym"):
        assert path.read_text() == (ROOT / "xschem" / path.name).read_text(), \
            f"xschem/{path.name} differs from the output of xschem/draw.py"


@pytest.mark.parametrize("cell", PORTS)
def test_netlist_ports(netlists, cell):
    header, _ = parse(netlists[cell], cell)
    assert header == [cell, *PORTS[cell]]


@pytest.mark.parametrize("cell", ["tgate", "inv33"])
def test_netlist_devices(netlists, cell):
    sizes = sizes_file.load(ROOT / SIZES)[cell]
    _, devices = parse(netlists[cell], cell)
    assert len(devices) == 2
    models = {words[5]: words for words in devices}

    for kind in ("nfet", "pfet"):
        size = sizes[kind]
        words = models[size["device"]]
        assert words[0].startswith("X")
        drain, gate, source, bulk = words[1:5]
        assert (gate, bulk, {drain, source}) == WIRING[cell, kind]

        parameters = dict(word.split("=", 1) for word in words[6:])
        assert set(parameters) <= {"L", "W", "nf", "m"}
        assert float(parameters["W"]) == pytest.approx(size["w_um"])
        assert float(parameters["L"]) == pytest.approx(size["l_um"])
        assert int(parameters["nf"]) == size["fingers"]
        assert parameters.get("m", "1") == "1"


def test_garbled_number_fails(tmp_path, edited_sizes):
    pfet = sizes_file.load(ROOT / SIZES)["tgate"]["pfet"]["w_um"]
    path = edited_sizes(f"w_um = {pfet:.1f}", "w_um = 2.80.0")
    result = draw(path, tmp_path / "out")
    assert result.returncode != 0
    assert "error" in result.stderr and "sizes.toml" in result.stderr
    assert not list((tmp_path / "out").iterdir())


def test_missing_table_fails(tmp_path):
    text = (ROOT / SIZES).read_text()
    start = text.index("[inv33.pfet]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start])
    result = draw(path, tmp_path / "out")
    assert result.returncode != 0
    assert "[inv33.pfet]" in result.stderr
    assert not list((tmp_path / "out").iterdir())


@pytest.mark.parametrize("cell", LOGIC)
def test_logic_cell(netlists, cell):
    sizes = sizes_file.load(ROOT / SIZES)[cell]
    found = subcircuits(netlists[cell])
    ports = PORTS[cell]
    inputs = ports[:-3]
    _, elements = found[cell]
    assert len(elements) == DEVICE_COUNTS.get(cell, 2 * len(inputs))
    for words in elements:
        kind = "nfet" if "nfet" in words[5] else "pfet"
        assert words[4] == ("vss" if kind == "nfet" else "vdd")
        parameters = dict(word.split("=", 1) for word in words[6:])
        assert float(parameters["W"]) == pytest.approx(sizes[kind]["w_um"])
        assert float(parameters["L"]) == pytest.approx(sizes[kind]["l_um"])
        assert parameters.get("m", "1") == "1"

    devices = flatten(found, cell, ports)
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        values, _ = settle(devices, {"vdd": 1, "vss": 0, **dict(zip(inputs, levels))})
        assert values.get("y") == int(LOGIC[cell](*levels)), f"{cell} {dict(zip(inputs, levels))}"


def test_amux8_decodes(netlists):
    found = subcircuits(netlists["amux8"])
    ports = PORTS["amux8"]
    devices = flatten(found, "amux8", ports)
    for enable, address in itertools.product((0, 1), range(8)):
        bits = {f"a{bit}": (address >> bit) & 1 for bit in range(3)}
        values, root = settle(devices, {"vdd": 1, "vss": 0, "en": enable, **bits})
        conducting = [channel for channel in range(8) if root(f"in{channel}") == root("out")]
        assert conducting == ([address] if enable else []), f"en={enable} address={address}"
        assert all(values.get(f"selb{channel}") in (0, 1) for channel in range(8))


def test_amux8_instances(netlists):
    _, elements = parse(netlists["amux8"], "amux8")
    counts = {}
    for words in elements:
        counts[words[-1]] = counts.get(words[-1], 0) + 1
    assert counts == {"tgate": 8, "nand3": 8, "break_delay": 8, "nor2": 8, "inv33": 21, "nand2": 2, "schmitt33": 3}
    assert not any("m=" in word for words in elements for word in words)
