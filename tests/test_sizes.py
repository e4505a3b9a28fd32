import shutil
from pathlib import Path

import pytest

from switch_sizer import sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "amux8" / "sizes.toml"
NFET = sizes.load(SIZES)["tgate"]["nfet"]
# the first width, length and finger count of the file are the switch nfet's
WIDTH = f"w_um = {NFET['w_um']:.1f}"
LENGTH = f"l_um = {NFET['l_um']:.1f}"
FINGERS = f"fingers = {NFET['fingers']}"


def test_committed_sizes_load():
    loaded = sizes.load(SIZES)
    assert set(loaded) == set(sizes.CELLS)
    for devices in loaded.values():
        assert devices["nfet"]["device"] == "sky130_fd_pr__nfet_g5v0d10v5"
        assert devices["pfet"]["device"] == "sky130_fd_pr__pfet_g5v0d10v5"
        for device in devices.values():
            assert device["finger_um"] * device["fingers"] == pytest.approx(device["w_um"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such file"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_toml_fails(edited_sizes):
    path = edited_sizes(WIDTH, WIDTH + ".0")
    with pytest.raises(sizes.SizesError):
        sizes.load(path)


def test_garbled_number_fails(edited_sizes):
    path = edited_sizes(WIDTH, 'w_um = "12x"')
    with pytest.raises(sizes.SizesError, match="not a number"):
        sizes.load(path)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    path.write_text(text[: text.index("[inv33.nfet]")])
    with pytest.raises(sizes.SizesError, match=r"no \[inv33\] table"):
        sizes.load(path)


def test_missing_key_fails(edited_sizes):
    path = edited_sizes("l_um = 0.5\n", "")
    with pytest.raises(sizes.SizesError, match="missing l_um"):
        sizes.load(path)


def test_unknown_kit_fails(edited_sizes):
    path = edited_sizes('"sky130_fd_pr__nfet_g5v0d10v5"', '"nokit_fd_pr__nfet_g5v0d10v5"')
    with pytest.raises(sizes.SizesError, match="device must be"):
        sizes.load(path)


@pytest.mark.parametrize("length, good", [(0.5, True), (0.495, False), (0.5025, False)])
def test_length_limit(edited_sizes, length, good):
    path = edited_sizes(f"{WIDTH}\n{LENGTH}", f"{WIDTH}\nl_um = {length}")
    if good:
        assert sizes.load(path)["tgate"]["nfet"]["l_um"] == length
    else:
        with pytest.raises(sizes.SizesError, match="l_um"):
            sizes.load(path)


@pytest.mark.parametrize("finger, good", [(0.42, True), (0.415, False), (0.4225, False)])
def test_finger_width_limit(edited_sizes, finger, good):
    path = edited_sizes(WIDTH, f"w_um = {finger * NFET['fingers']:.6g}")
    if good:
        assert sizes.load(path)["tgate"]["nfet"]["finger_um"] == pytest.approx(0.42)
    else:
        with pytest.raises(sizes.SizesError, match="finger width"):
            sizes.load(path)


def test_zero_fingers_fail(edited_sizes):
    path = edited_sizes(FINGERS, "fingers = 0")
    with pytest.raises(sizes.SizesError, match="fingers"):
        sizes.load(path)


def test_tcl_array():
    loaded = sizes.load(SIZES)
    text = sizes.tcl(loaded)
    assert f"set sizes(tgate,pfet,w_um) {loaded['tgate']['pfet']['w_um']:g}\n" in text
    assert "set sizes(inv33,nfet,l_um) 0.5\n" in text


def test_command_fails_on_bad_file(edited_sizes, capsys):
    path = edited_sizes(WIDTH, 'w_um = "12x"')
    assert sizes.main(["--tcl", str(path)]) == 1
    assert "not a number" in capsys.readouterr().err
