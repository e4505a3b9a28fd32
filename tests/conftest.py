from pathlib import Path

import pytest

SIZES = Path(__file__).resolve().parents[1] / "design" / "amux8" / "sizes.toml"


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
