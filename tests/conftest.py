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


@pytest.fixture(scope="session")
def instances():
    """Read back (cell name, x, y, rotation, mirrored) of every instance in a top cell."""

    def read(top):
        found = []
        for instance in top.each_inst():
            trans = instance.dcplx_trans
            found.append((instance.cell.name, round(trans.disp.x, 4), round(trans.disp.y, 4),
                          round(trans.angle / 90) % 4, trans.is_mirror()))
        return found

    return read
