import os
from pathlib import Path

import pytest

from switch_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "amux8" / "sizes.toml"
EXTRACTED = ROOT / "build" / "extracted" / "amux8.spice"
# modules whose module-scoped fixtures run ngspice or xschem: under xdist with --dist loadgroup each runs
# on one worker, so that those runs are not repeated on every worker
GROUPED = {"test_fit_cross", "test_flicker", "test_kit_noise_map", "test_schematic", "test_switching_bench"}


def pytest_configure(config):
    """an xdist worker keeps to its own share of the cores, since spice.run pins its first run to the first
    core it may use, and the pinned runs of every worker would otherwise share that one core"""
    worker, count = os.environ.get("PYTEST_XDIST_WORKER"), os.environ.get("PYTEST_XDIST_WORKER_COUNT")
    if worker and count:
        allowed = sorted(os.sched_getaffinity(0))
        index = int(worker.removeprefix("gw"))
        os.sched_setaffinity(0, allowed[index % len(allowed)::int(count)])


def pytest_collection_modifyitems(items):
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        return
    for item in items:
        if item.path.stem in GROUPED:
            item.add_marker(pytest.mark.xdist_group(item.path.stem))


def standalone(netlist, deck, corner="tt", temperature=27, models=True):
    """the deck with the models, the netlist and the temperature that signoff would supply"""
    title, *body = deck.splitlines()
    library = [f'.lib "{spice.kit_library()}" {corner}'] if models else []
    return "\n".join([title, *library, f'.include "{netlist}"', f".temp {temperature:g}", *body]) + "\n"


def agree(first, second, tolerance):
    """within the tolerance of the smaller figure, so the order does not matter"""
    return abs(first - second) <= tolerance * min(first, second)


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
