"""Load spiral cell layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import inductor
from ..spice import SpiceError, read_subckt
from .kit import Drawing, LayoutError, snap

PORTS = ["A", "B", "VSS"]
TABLE = inductor.TABLE
GUARD_CLEARANCE = 2.0
GUARD_WIDTH = 1.0
GUARD_GAP = 2.0
PORT_STUB = 4.0


def spiral(schematic):
    """The one inductor2 of spiral_ld from its schematic, as the LVS deck reports it."""
    ports, instances = read_subckt(schematic, "spiral_ld")
    if [port.upper() for port in ports] != PORTS:
        raise LayoutError(f"{schematic}: spiral_ld ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    if len(instances) != 1 or instances[0].model.lower() != "inductor2":
        raise LayoutError(f"{schematic}: spiral_ld must hold exactly one inductor2")
    device = instances[0]
    if [node.upper() for node in device.nodes] != PORTS:
        raise LayoutError(f"{schematic}: X{device.name} is on {' '.join(device.nodes)}, expected {' '.join(PORTS)}")
    turns = device.value("nr_r")
    if turns != int(turns) or turns < 1:
        raise LayoutError(f"{schematic}: X{device.name} nr_r={device.params['nr_r']} is not a whole number of turns")
    return inductor.Spiral(round(device.value("w") * 1e6, 4), round(device.value("s") * 1e6, 4),
                           round(device.value("d") * 1e6, 4), int(turns))


def build(schematic, gds, table=TABLE, log=print):
    wanted = spiral(schematic)
    row = inductor.lookup(table, wanted)
    log(f"spiral_ld: w={wanted.w:g} s={wanted.s:g} d={wanted.d:g} nr_r={wanted.nr_r} from {schematic}, "
        f"drawn from d={row.d_asked:g} asked")
    drawing = Drawing("spiral_ld")

    # place the spiral and check what it drew
    cell = drawing.pcell("inductor2", w=f"{wanted.w:g}u", s=f"{wanted.s:g}u", d=f"{row.d_asked:g}u", nr_r=wanted.nr_r)
    drawing.place(cell, 0, 0)
    drawn = inductor.measure(drawing.layout, cell)
    if abs(drawn.d - wanted.d) > 0.01:
        raise LayoutError(f"the PCell drew d={drawn.d:g} um for d={row.d_asked:g} asked, but the schematic carries d={wanted.d:g}")
    block = db.Region(cell.shapes(drawing.layer["PWell.block"])).bbox().to_dtype(drawing.layout.dbu)
    pins = sorted((box.to_dtype(drawing.layout.dbu) for box in db.Region(cell.shapes(drawing.layer["TopMetal1.pin"])).each()),
                  key=lambda polygon: polygon.bbox().center().x)
    if block.empty() or len(pins) != 2:
        raise LayoutError(f"the inductor2 PCell drew no PWell:block or not two terminal pins ({len(pins)})")
    log(f"spiral_ld: outer {drawn.dout:.2f} um, PWell:block {block.width():.2f} x {block.height():.2f} um")

    # draw the guard ring, broken once at the bottom between the leads
    log("spiral_ld: guard ring")
    outer = (snap(block.left - GUARD_CLEARANCE - GUARD_WIDTH), snap(block.bottom - GUARD_CLEARANCE - GUARD_WIDTH),
             snap(block.right + GUARD_CLEARANCE + GUARD_WIDTH), snap(block.top + GUARD_CLEARANCE + GUARD_WIDTH))
    drawing.tap_ring("ptap", *outer, GUARD_WIDTH, GUARD_GAP)
    drawing.label("Metal1", "VSS", snap(outer[0] + GUARD_WIDTH / 2), snap(outer[1] + GUARD_WIDTH / 2))

    # lead the terminals out across the ring on TopMetal1
    log("spiral_ld: ports")
    bottom = snap(outer[1] - PORT_STUB)
    for name, pin in zip(("A", "B"), pins):
        box = pin.bbox()
        drawing.box("TopMetal1", box.left, bottom, box.right, box.top)
        drawing.label("TopMetal1", name, snap(box.center().x), snap(bottom + 1.0))

    path = drawing.write(gds)
    box = drawing.top.dbbox()
    log(f"spiral_ld: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    log(f"spiral_ld: wrote {path}")
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.layout.spiral_ld", description="Draw the spiral_ld cell.")
    parser.add_argument("--schematic", default="cells/spiral_ld.spice")
    parser.add_argument("--gds", default="build/gds/spiral_ld.gds")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        build(Path(args.schematic), Path(args.gds), Path(args.table))
    except (LayoutError, SpiceError, inductor.SpiralError) as error:
        print(f"spiral_ld: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
