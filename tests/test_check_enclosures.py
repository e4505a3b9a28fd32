import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_enclosures.py"
sys.path.insert(0, str(SCRIPT.parent))

import cells  # noqa: E402
import check_enclosures  # noqa: E402

LAYERS = check_enclosures.LAYERS

# distances in nm: p-taps along the bottom, an n-diffusion above them
PTAP = db.Box(0, 0, 2000, 400)
PTAP_PITCH = 3000
NDIFF = db.Box(0, 1500, 2000, 2500)


def write(path, ptaps=(125,), nsdm=125, hvi=180, flush=False, layers=("diff", "tap", "psdm", "nsdm", "hvi"),
          name="cell", stray=None, dbu=0.001):
    """p-taps each with its psdm enclosure, one n-diffusion and the marker around all of them, each on the
    layers given, and a stray tap under the layers named"""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    scale = round(0.001 / dbu)

    def add(layer, shape, always=False):
        if layer in layers or always:
            top.shapes(layout.layer(*LAYERS[layer])).insert(shape * scale)

    everything = db.Box()
    for index, enclosure in enumerate(ptaps):
        tap = PTAP.moved(index * PTAP_PITCH, 0)
        add("tap", tap)
        implant = tap.enlarged(enclosure, enclosure)
        if flush:
            implant = db.Box(tap.left, implant.bottom, implant.right, implant.top)
        add("psdm", implant)
        everything += tap
    add("diff", NDIFF)
    add("nsdm", NDIFF.enlarged(nsdm, nsdm))
    everything += NDIFF
    add("hvi", everything.enlarged(hvi, hvi))
    if stray is not None:
        tap = PTAP.moved(0, 10000)
        add("tap", tap, True)
        for layer in stray:
            add(layer, tap.enlarged(1000, 1000), True)
    layout.write(str(path))
    return path


def check(capsys, *paths):
    status = check_enclosures.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_enclosures_at_their_limits_pass(tmp_path, capsys):
    status, lines, error = check(capsys, write(tmp_path / "cell.gds"))
    assert status == 0, lines + [error]
    assert lines == [
        "cell/psd.5a: ok, min. enclosure of diffusion or tap by psdm: 0.125 um",
        "cell/nsd.5a: ok, min. enclosure of diffusion or tap by nsdm: 0.125 um",
        "cell/diff/tap.22: ok, min. enclosure of diffusion or tap by hvi: 0.18 um",
        "cell/cover: ok, diffusion or tap under hvi and under psdm or nsdm",
        "check-enclosures: PASS",
    ]


@pytest.mark.parametrize("enclosure, status", [(125, 0), (120, 1)])
def test_limit_is_taken_in_the_layout_units(tmp_path, capsys, enclosure, status):
    code, lines, error = check(capsys, write(tmp_path / "cell.gds", ptaps=(enclosure,), dbu=0.0005))
    assert code == status, lines + [error]
    assert lines[0].startswith("cell/psd.5a: ok" if status == 0 else "cell/psd.5a: FAIL: 4 of ")
    assert status == 0 or ", least 0.120 um, at (-0.060, 0.200)" in lines[0]


@pytest.mark.parametrize("options, line", [
    ({"ptaps": (120,)}, "cell/psd.5a: FAIL: 4 of 'min. enclosure of diffusion or tap by psdm: 0.125 um', "
                        "least 0.120 um, at (-0.060, 0.200), (1.000, -0.060), (1.000, 0.460) and 1 more"),
    ({"nsdm": 120}, "cell/nsd.5a: FAIL: 4 of 'min. enclosure of diffusion or tap by nsdm: 0.125 um', "
                    "least 0.120 um, at (-0.060, 2.000), (1.000, 1.440), (1.000, 2.560) and 1 more"),
    ({"hvi": 175}, "cell/diff/tap.22: FAIL: 6 of 'min. enclosure of diffusion or tap by hvi: 0.18 um', "
                   "least 0.175 um, at (-0.088, 0.200), (-0.088, 2.000), (1.000, -0.088) and 3 more"),
    ({"flush": True}, "cell/psd.5a: FAIL: 1 of 'min. enclosure of diffusion or tap by psdm: 0.125 um', "
                      "least 0.000 um, at (0.000, 0.200)"),
])
def test_enclosure_just_short_fails(tmp_path, capsys, options, line):
    status, lines, error = check(capsys, write(tmp_path / "cell.gds", **options))
    assert status == 1 and lines[-1] == "check-enclosures: FAIL"
    assert line in lines, lines
    assert sum(": ok, " in other for other in lines) == 3


@pytest.mark.parametrize("ptaps, first", [((100, 50), "(2.975, 0.200)"), ((50, 100), "(-0.025, 0.200)")])
def test_least_enclosure_is_taken_in_either_order(tmp_path, capsys, ptaps, first):
    status, lines, error = check(capsys, write(tmp_path / "cell.gds", ptaps=ptaps))
    line = next(line for line in lines if line.startswith("cell/psd.5a: "))
    assert status == 1
    assert line.startswith("cell/psd.5a: FAIL: 8 of ") and ", least 0.050 um, at " + first in line


def test_hierarchical_layout_is_read_whole(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(write(tmp_path / "flat.gds", hvi=100)))
    child = layout.top_cell()
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, 10000, 0)))
    layout.write(str(tmp_path / "block.gds"))

    status, lines, error = check(capsys, tmp_path / "block.gds")
    assert status == 1
    assert any(line.startswith("block/diff/tap.22: FAIL: 6 of ") and "least 0.100 um, at (7.450, 1.000)" in line for line in lines)


def test_every_file_is_reported(tmp_path, capsys):
    good = write(tmp_path / "good.gds", name="good")
    short = write(tmp_path / "short.gds", ptaps=(0,), name="short")
    status, lines, error = check(capsys, good, short)
    assert status == 1 and len(lines) == 9
    assert lines[0].startswith("good/psd.5a: ok") and lines[4].startswith("short/psd.5a: FAIL: 4 of ")


@pytest.mark.parametrize("stray", [("psdm",), ("hvi",), ()])
def test_tap_outside_a_layer_fails_cover(tmp_path, capsys, stray):
    status, lines, error = check(capsys, write(tmp_path / "cell.gds", stray=stray))
    assert status == 1 and lines[-1] == "check-enclosures: FAIL"
    assert lines[-2] == "cell/cover: FAIL: 1 piece of diffusion or tap uncovered, at (1.000, 10.200)"
    assert sum(": ok, " in line for line in lines) == 3


def test_tap_under_hvi_and_psdm_is_covered(tmp_path, capsys):
    status, lines, error = check(capsys, write(tmp_path / "cell.gds", stray=("psdm", "hvi")))
    assert status == 0, lines + [error]


def test_uncovered_pieces_are_counted(tmp_path, capsys):
    status, lines, error = check(capsys, write(tmp_path / "cell.gds", layers=("diff", "tap", "psdm", "nsdm"),
                                               stray=("hvi",)))
    assert status == 1
    assert lines[-2] == ("cell/cover: FAIL: 3 pieces of diffusion or tap uncovered, "
                         "at (1.000, 0.200), (1.000, 2.000), (1.000, 10.200)")


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def truncated(path):
    data = write(path).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def bare(path):
    db.Layout().write(str(path))
    return path


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no such file"),
    (garbled, "not a GDS file"),
    (truncated, "unreadable GDS"),
    (bare, "no top cell"),
    (lambda path: write(path, layers=("psdm", "nsdm", "hvi")), "no diffusion or tap in top cell cell"),
    (lambda path: write(path, layers=("diff", "tap", "psdm", "nsdm")), "no shapes on the hvi layer 75/20"),
    (lambda path: write(path, layers=("diff", "tap", "nsdm", "hvi")), "no shapes on the psdm layer 94/20"),
    (lambda path: write(path, layers=("diff", "tap", "psdm", "hvi")), "no shapes on the nsdm layer 93/44"),
])
def test_check_that_cannot_run_fails(tmp_path, capsys, make, message):
    good = write(tmp_path / "good.gds")
    status, lines, error = check(capsys, good, make(tmp_path / "broken.gds"))
    assert status == 2 and lines[-1] == "check-enclosures: FAIL"
    assert error.startswith("error: ") and message in error and error.count("\n") == 1


def test_command_line_exit_status(tmp_path):
    run = [sys.executable, str(SCRIPT)]
    passed = subprocess.run(run + [str(write(tmp_path / "good.gds"))], capture_output=True, text=True)
    short = subprocess.run(run + [str(write(tmp_path / "short.gds", hvi=0))], capture_output=True, text=True)
    missing = subprocess.run(run + [str(tmp_path / "missing.gds")], capture_output=True, text=True)
    assert passed.returncode == 0 and passed.stdout.endswith("check-enclosures: PASS\n")
    assert short.returncode == 1 and "cell/diff/tap.22: FAIL: " in short.stdout
    assert missing.returncode == 2 and "no such file" in missing.stderr


@pytest.mark.parametrize("enclosure", [180, 400])
def test_row_cell_keeps_its_marker_inside_the_template(monkeypatch, enclosure):
    devices = ROOT / cells.DEVICES / "inv33_nfet.gds"
    assert devices.is_file(), f"no device layouts at {devices.parent}: run make layout"
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cells, "MARKER_ENCLOSURE", enclosure)
    if enclosure == 180:
        assert cells.logic("inv33").marked() == db.Box(0, 0, 1940, cells.ROW_HEIGHT)
    else:
        with pytest.raises(ValueError, match="inv33: a shape lies outside the row template or within 400 nm"):
            cells.logic("inv33")
