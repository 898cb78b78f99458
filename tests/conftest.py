"""Shared test fixtures"""

import klayout.db as db
import pytest

from kasol.layout.kit import library


@pytest.fixture(scope="module")
def layout():
    """An empty layout in nm with the kit's SG13_dev PCells loaded."""
    library()
    drawn = db.Layout()
    drawn.dbu = 0.001
    return drawn
