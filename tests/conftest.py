from pathlib import Path

import pytest

SIZES = Path(__file__).resolve().parents[1] / "design" / "amux8" / "sizes.toml"


@pytest.fixture
def edited_sizes(tmp_path):
    """a copy of the committed sizes file with one edit"""
    def edit(old, new):
        text = SIZES.read_text()
        assert old in text
        path = tmp_path / "sizes.toml"
        path.write_text(text.replace(old, new, 1))
        return path
    return edit
