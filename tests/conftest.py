"""Shared test fixtures"""

from pathlib import Path

import klayout.db as db
import pytest

from kasol import netlist
from kasol.layout.kit import library

HAND_SIZING = Path(__file__).resolve().parents[1] / "designs/wsn-0v6-fbb/hand.toml"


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


@pytest.fixture(scope="session")
def sized_cells():
    """Write stage1.spice and bias_ref.spice of the hand sizing, with some sizes changed, into a folder."""

    def write(folder, **changes):
        sizing = netlist.read_sizing(HAND_SIZING)
        parts, _flags = netlist.drawn({**sizing.sizes, **changes}, sizing.spirals)
        title = ", ".join(f"{key} = {value:g}" for key, value in changes.items()) or "no change"
        stage = folder / "stage1.spice"
        stage.write_text(netlist.render_stage(f"Stage-1 cascode cell of the hand sizing, {title}", parts))
        reference = folder / "bias_ref.spice"
        reference.write_text(netlist.render_reference(f"Bias reference of the hand sizing, {title}", parts))
        print(f"  wrote {stage.name} and {reference.name} with {title}")
        return stage, reference

    return write
