import os
import subprocess
import sys
from pathlib import Path

import pytest

from switch_sizer import sizes as sizes_file

ROOT = Path(__file__).resolve().parents[1]
SIZES = "design/amux8/sizes.toml"
PORTS = {"tgate": ["in", "out", "g", "gb", "vdd", "vss"], "inv33": ["a", "y", "vdd", "vss"]}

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


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    env = {**os.environ, "HOME": str(home), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    texts = {}
    for cell in PORTS:
        result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                                 "--tcl", "set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                                 f"xschem/{cell}.sch"], cwd=ROOT, env=env, capture_output=True, text=True)
        path = folder / f"{cell}.spice"
        assert path.is_file(), f"xschem wrote no netlist for {cell}:\n{result.stdout}{result.stderr}"
        text = path.read_text()
        assert f".subckt {cell} " in text and "IS MISSING" not in text, \
            f"xschem wrote no usable subcircuit for {cell}:\n{text}{result.stderr}"
        texts[cell] = text
    return texts


def parse(text):
    header, devices = None, []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            header = words[1:]
        elif words[0] != ".ends":
            devices.append(words)
    return header, devices


def test_committed_schematics_are_current(tmp_path):
    result = draw(SIZES, tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in PORTS:
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), \
            f"xschem/{cell}.sch differs from the output of xschem/draw.py"


@pytest.mark.parametrize("cell", PORTS)
def test_netlist_ports(netlists, cell):
    header, _ = parse(netlists[cell])
    assert header == [cell, *PORTS[cell]]


@pytest.mark.parametrize("cell", PORTS)
def test_netlist_devices(netlists, cell):
    sizes = sizes_file.load(ROOT / SIZES)[cell]
    _, devices = parse(netlists[cell])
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
