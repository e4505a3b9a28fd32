import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "amux8" / "sizes.toml"
EXTRACTED = ROOT / "build" / "extracted" / "amux8.spice"


@pytest.fixture
def extracted_netlist():
    assert EXTRACTED.is_file(), f"no extracted netlist at {EXTRACTED}: run signoff extract signoff/amux8.toml amux8"
    return EXTRACTED


@pytest.fixture
def edited_copy(tmp_path):
    """a copy of a committed file with one edit"""
    def edit(source, old, new):
        text = Path(source).read_text()
        assert old in text
        path = tmp_path / Path(source).name
        path.write_text(text.replace(old, new, 1))
        return path
    return edit


@pytest.fixture
def edited_sizes(edited_copy):
    return lambda old, new: edited_copy(SIZES, old, new)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """an ngspice on PATH that runs the given shell lines"""
    def make(body):
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return make
