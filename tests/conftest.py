from pathlib import Path

import pytest

from douse import spec as specification
from douse.gmid.table import TableError, load

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def tables():
    """The gm/ID tables of the worked example, as make gmid builds them."""
    try:
        return load(ROOT / "build" / "gmid")
    except TableError as error:
        pytest.fail(f"these tests need the built gm/ID tables: {error}")


@pytest.fixture
def edited(tmp_path):
    """A specification read from a case file with one piece of its text replaced."""

    def edit(path, old="", new=""):
        text = Path(path).read_text()
        assert old in text
        copy = tmp_path / Path(path).name
        copy.write_text(text.replace(old, new, 1))
        return specification.load(copy)

    return edit
