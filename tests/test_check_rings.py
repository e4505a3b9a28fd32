import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rings.py"

spec = importlib.util.spec_from_file_location("check_rings", SCRIPT)
check_rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rings)

LAYERS = check_rings.LAYERS
LABELS = check_rings.LABELS

# distances in nm; the pfet sits right of the nfet
PFET_OFFSET = 6000
RING_CLEARANCE = 600
TAP_WIDTH = 400
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 400
CUT = 170


class Pair:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("amux8")

    def add(self, layer, shape):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, metal, text, point):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(point)))

    def cut(self, kind, center):
        half = CUT // 2
        self.add(kind, db.Box(center.x - half, center.y - half, center.x + half, center.y + half))

    def device(self, dx, implant):
        self.add("diff", db.Box(dx, 0, dx + 1500, 1000))
        self.add("poly", db.Box(dx + 650, -300, dx + 850, 1300))
        self.add(implant, db.Box(dx - 125, -125, dx + 1625, 1125))

        # source to a met1 pad labelled out
        contact = db.Point(dx + 300, 500)
        pad = db.Box(dx + 150, 350, dx + 450, 650)
        for kind in ("licon", "mcon"):
            self.cut(kind, contact)
        self.add("li", pad)
        self.add("met1", pad)
        self.label("met1", "out", contact)

    def ring(self, dx, implant, rail, gap=False, moved=0, bare=None, metal_gap=False):
        inner = db.Box(dx - RING_CLEARANCE + moved, -RING_CLEARANCE,
                       dx + 1500 + RING_CLEARANCE + moved, 1000 + RING_CLEARANCE)
        outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
        loop = db.Region(outer) - db.Region(inner)
        slit = db.Region(db.Box(outer.center().x + 1000, outer.bottom, outer.center().x + 1005, inner.bottom))
        self.add("tap", loop - slit if gap else loop)
        self.add("li", loop)
        self.add("met1", loop - slit if metal_gap else loop)
        grown = outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
        shrunk = inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)
        self.add(implant, db.Region(grown) - db.Region(shrunk))

        # one licon and mcon at the middle of each side
        middle = inner.center()
        half = TAP_WIDTH // 2
        for side, point in (("bottom", db.Point(middle.x, outer.bottom + half)),
                            ("top", db.Point(middle.x, inner.top + half)),
                            ("left", db.Point(outer.left + half, middle.y)),
                            ("right", db.Point(inner.right + half, middle.y))):
            for kind in ("licon", "mcon"):
                if (kind, side) != (bare, "left"):
                    self.cut(kind, point)
        if rail:
            self.label("met1", rail, db.Point(outer.left + half, middle.y))
        return outer

    def write(self, path):
        self.layout.write(str(path))
        return path


def pair(path, nfet_ring="psdm", rail="vss", pfet_ring=True, tap=True, stray_rail=False, **faults):
    layout = Pair()
    layout.device(0, "nsdm")
    layout.device(PFET_OFFSET, "psdm")
    layout.ring(0, nfet_ring, rail, **faults)
    if pfet_ring:
        outer = layout.ring(PFET_OFFSET, "nsdm", "vdd")
        layout.add("nwell", outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
    else:
        layout.add("nwell", db.Box(PFET_OFFSET - 500, -500, PFET_OFFSET + 2000, 1500))
    if stray_rail:
        stray = db.Box(-3000, 0, -2500, 500)
        layout.add("met1", stray)
        layout.label("met1", "vss", stray.center())
    if not tap:
        layout.top.shapes(layout.layout.layer(*LAYERS["tap"])).clear()
    return layout.write(path)


def check(capsys, path, expect=2):
    status = check_rings.main([str(path), "--expect", str(expect)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_clean_pair_passes(tmp_path, capsys):
    status, lines, error = check(capsys, pair(tmp_path / "pair.gds"))
    assert status == 0, lines + [error]
    assert lines == [
        "ring 1 nfet at (0.750, 0.500) um: closed, holds the device, p+ in substrate, tied to vss: ok",
        "ring 2 pfet at (6.750, 0.500) um: closed, holds the device, n+ in n-well, tied to vdd: ok",
        "rings: 2 found, 2 expected",
        "check-rings: PASS",
    ]


def test_hierarchical_pair_passes(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(pair(tmp_path / "flat.gds")))
    block = layout.top_cell()
    block.name = "channel"
    top = layout.create_cell("amux8")
    shift = db.Trans(db.Trans.R90, 20000, 10000)
    top.insert(db.CellInstArray(block.cell_index(), shift))
    for layer, datatype in LABELS.values():
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(block.shapes(index), shift)
        block.shapes(index).clear()
    layout.write(str(tmp_path / "hierarchical.gds"))

    status, lines, error = check(capsys, tmp_path / "hierarchical.gds")
    assert status == 0, lines + [error]
    assert lines[0].startswith("ring 1 nfet at (19.500, 10.750) um: ")
    assert lines[1].startswith("ring 2 pfet at (19.500, 16.750) um: ")
    assert lines[-2:] == ["rings: 2 found, 2 expected", "check-rings: PASS"]


def test_command_line_exit_status(tmp_path):
    path = pair(tmp_path / "pair.gds")
    run = [sys.executable, str(SCRIPT), str(path)]
    passed = subprocess.run(run + ["--expect", "2"], capture_output=True, text=True)
    short = subprocess.run(run, capture_output=True, text=True)
    assert passed.returncode == 0 and passed.stdout.endswith("check-rings: PASS\n")
    assert short.returncode != 0 and "rings: 2 found, 16 expected" in short.stdout


@pytest.mark.parametrize("options, reason", [
    ({"gap": True}, "ring 1 nfet at (0.750, 0.500) um: FAIL: the tap around it is not closed"),
    ({"nfet_ring": "nsdm"}, "p+ implant (psdm) does not cover the ring"),
    ({"rail": None}, "not tied to vss (its net has no label)"),
    ({"rail": None, "stray_rail": True}, "not tied to vss (its net has no label)"),
    ({"bare": "licon"}, "no licon on the left side"),
    ({"bare": "mcon"}, "no mcon on the left side"),
    ({"metal_gap": True}, "met1 over the ring is not a closed loop around the device"),
    ({"moved": 2000}, "the device diffusion is not inside the ring's hole"),
    ({"moved": -3000}, "ring 1 nfet at (0.750, 0.500) um: FAIL: no tap ring around it"),
])
def test_faulty_ring_fails(tmp_path, capsys, options, reason):
    status, lines, error = check(capsys, pair(tmp_path / "pair.gds", **options))
    assert status == 1
    assert lines[-1] == "check-rings: FAIL"
    assert any(reason in line for line in lines), lines
    assert any("pfet" in line and line.endswith(": ok") for line in lines)


def test_count_short_of_expected_fails(tmp_path, capsys):
    status, lines, error = check(capsys, pair(tmp_path / "pair.gds"), expect=3)
    assert status == 1 and lines[-2:] == ["rings: 2 found, 3 expected", "check-rings: FAIL"]

    status, lines, error = check(capsys, pair(tmp_path / "single.gds", pfet_ring=False))
    assert status == 1 and lines[-2:] == ["rings: 1 found, 2 expected", "check-rings: FAIL"]
    assert "ring 2 pfet at (6.750, 0.500) um: FAIL: no tap ring around it" in lines


def empty(path):
    layout = db.Layout()
    layout.create_cell("amux8")
    layout.write(str(path))
    return path


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def truncated(path):
    data = pair(path).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def no_out(path):
    layout = Pair()
    layout.device(0, "nsdm")
    layout.ring(0, "psdm", "vss")
    layout.top.shapes(layout.layout.layer(*LABELS["met1"])).clear()
    return layout.write(path)


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no such file"),
    (empty, "no shapes in top cell amux8"),
    (garbled, "not a GDS file"),
    (truncated, "unreadable GDS"),
    (lambda path: pair(path, tap=False), "no shapes on the tap layer 65/44"),
    (no_out, "no out label"),
])
def test_check_that_cannot_run_fails(tmp_path, capsys, make, message):
    status, lines, error = check(capsys, make(tmp_path / "broken.gds"))
    assert status == 2 and lines == []
    assert error.startswith("error: ") and message in error and error.count("\n") == 1


def test_layout_without_cells_fails(tmp_path, capsys):
    db.Layout().write(str(tmp_path / "bare.gds"))
    status, lines, error = check(capsys, tmp_path / "bare.gds")
    assert status == 2 and "no top cell" in error
