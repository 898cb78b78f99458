"""Stage-1 cascode cell layout"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from ..spice import SpiceError, read_subckt
from .kit import GRID, NTAP, PTAP, VIA1, VIA1_ENDCAP, Drawing, LayoutError, snap
from .mos import STRIP_TO_BUS, Mos

PORTS = ["G", "S", "D", "VDD", "VSS", "VB", "IBIAS"]
ROW_GAP = 1.60
COLUMN_GAP = 2.00
EXIT = 1.20
INNER_MARGIN = 0.80
OUTER_GAP = 1.50
RESISTOR_GAP = 1.50
STUB = 1.00
PAIR = 0.80
ROW_PITCH = 1.50
ROW_ROOM = 1.00
ROW_PIECE_MIN = 2.00
WIDE_SPACE = 0.60


def sizes(schematic):
    """The device sizes of stage1 from its schematic, in um, with the checks that the layout needs."""
    ports, instances = read_subckt(schematic, "stage1")
    if [port.upper() for port in ports] != PORTS:
        raise LayoutError(f"{schematic}: stage1 ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    found = {instance.name.upper(): instance for instance in instances}
    wanted = {"M1": "sg13_lv_nmos", "M2": "sg13_lv_nmos", "MR1": "sg13_lv_nmos", "MR2": "sg13_lv_nmos",
              "RB1": "rppd", "RW1": "rppd"}
    result = {}
    for name, model in wanted.items():
        if name not in found:
            raise LayoutError(f"{schematic}: stage1 has no device X{name}")
        device = found[name]
        if device.model != model:
            raise LayoutError(f"{schematic}: X{name} is {device.model}, expected {model}")
        entry = {"w": device.value("w") * 1e6, "l": device.value("l") * 1e6}
        if model == "sg13_lv_nmos":
            fingers = device.value("ng")
            if fingers < 1 or fingers != int(fingers):
                raise LayoutError(f"{schematic}: X{name} ng={device.params['ng']} is not a whole number of fingers")
            entry["ng"] = int(fingers)
        for key, value in entry.items():
            if value <= 0:
                raise LayoutError(f"{schematic}: X{name} {key}={value:g} must be positive")
        result[name] = entry
    return result


def build(schematic, gds, log=print):
    size = sizes(schematic)
    log(f"stage1: sizes from {schematic}")
    for name, entry in size.items():
        log(f"  {name:4s} " + " ".join(f"{key}={value:g}" for key, value in entry.items()))
    drawing = Drawing("stage1")

    # place the devices, with the odd finger of M2 in its lower row
    m1 = size["M1"]
    m2 = size["M2"]
    finger = m2["w"] / m2["ng"]
    lower = m2["ng"] - m2["ng"] // 2
    upper = m2["ng"] // 2
    if upper < 1:
        raise LayoutError(f"{schematic}: XM2 ng={m2['ng']} is too few, since M2 is drawn in two rows")
    log("stage1: placing devices")
    dev_m1 = Mos(drawing, "M1", m1["w"], m1["l"], m1["ng"], 0, 0)
    row2 = snap(dev_m1.top + ROW_GAP)
    dev_m2a = Mos(drawing, "M2a", finger * lower, m2["l"], lower, 0, row2)
    row3 = snap(dev_m2a.top + ROW_GAP)
    dev_m2b = Mos(drawing, "M2b", finger * upper, m2["l"], upper, 0, row3)
    column = snap(max(dev_m1.right, dev_m2a.right) + COLUMN_GAP)
    dev_mr1 = Mos(drawing, "MR1", size["MR1"]["w"], size["MR1"]["l"], size["MR1"]["ng"], column, 0)
    dev_mr2 = Mos(drawing, "MR2", size["MR2"]["w"], size["MR2"]["l"], size["MR2"]["ng"], column, row2)
    right = max(dev_mr1.right, dev_mr2.right)
    x_ibias, x_vdd = snap(right + EXIT), snap(right + EXIT + 1.40)
    x_s, x_d = -EXIT, -2 * EXIT

    # wire gates and buses
    log("stage1: wiring")
    g_bus = dev_m1.gate(extend_left=x_s, metal2=True)
    ibias_gate = dev_mr1.gate(extend_right=x_ibias)
    vdd_low = dev_m2a.gate(extend_right=x_vdd)
    dev_mr2.gate()
    vdd_high = dev_m2b.gate(extend_right=x_vdd)
    mid_bus = dev_m1.up(dev_m1.odd())
    rmid_bus = dev_mr1.up(dev_mr1.odd())
    d_low = dev_m2a.up(dev_m2a.odd(), extend_left=x_d)
    ibias_drain = dev_mr2.up(dev_mr2.odd(), extend_right=x_ibias)
    d_high = dev_m2b.up(dev_m2b.odd(), extend_left=x_d)

    def centre(bus):
        return snap((bus[0] + bus[1]) / 2)

    # cover the via strips with Metal2 plates
    # The sources of M1 and MR1 get plates of their own, since every ohm there moves the stage current. The source
    # vias of M1 stop short of its top, so that its plate keeps the wide-line space (M2.f) to the mid plate above.
    held = snap(WIDE_SPACE + VIA1 / 2 + 2 * VIA1_ENDCAP - STRIP_TO_BUS)
    s_plate = dev_m1.via(dev_m1.even(), top_margin=held)
    vss_plate = dev_mr1.via(dev_mr1.even())
    mid = [dev_m1.bus_vias(mid_bus, dev_m1.odd()), dev_m2a.via(dev_m2a.even()), dev_m2b.via(dev_m2b.even())]
    rmid = [dev_mr1.bus_vias(rmid_bus, dev_mr1.odd()), dev_mr2.via(dev_mr2.even())]
    for plates, net in ((mid, "mid"), (rmid, "rmid")):
        left = min(box.left for box in plates) - VIA1_ENDCAP
        right_edge = max(box.right for box in plates) + VIA1_ENDCAP
        drawing.box("Metal2", left, plates[0].bottom - VIA1_ENDCAP, right_edge, plates[-1].top)
        drawing.label("Metal2", net, (left + right_edge) / 2, (plates[0].bottom + plates[-1].top) / 2, pin=False)

    # drop vias at the bus ends and join them
    for x, bus in ((x_d, d_low), (x_d, d_high), (x_vdd, vdd_low), (x_vdd, vdd_high)):
        pair(drawing, x, centre(bus))
    for bus in (ibias_gate, ibias_drain):
        pair(drawing, x_ibias, centre(bus), metal3=True)
    strap = PAIR / 2
    drawing.box("Metal2", x_d - strap, centre(d_low), x_d + strap, centre(d_high))
    drawing.box("Metal3", x_ibias - strap, centre(ibias_gate), x_ibias + strap, centre(ibias_drain))
    drawing.box("Metal2", x_vdd - strap, centre(vdd_low), x_vdd + strap, centre(vdd_high))

    # draw the isolated well
    log("stage1: isolated well")
    inner = (snap(x_d - 0.45 - 0.2 - INNER_MARGIN), snap(g_bus[0] - 0.2 - INNER_MARGIN - 0.25),
             snap(x_vdd + 0.2 + INNER_MARGIN), snap(d_high[1] + 0.2 + INNER_MARGIN))
    ptap, _well_in, well_out, ntap = drawing.isolated_well(inner)

    # fold the bias resistors into rows outside the well
    # RB1 ends at IBIAS and RW1 over the right side of the ptap ring, and each keeps its rows clear of the G line.
    log("stage1: bias resistors")
    x_g = snap(well_out[0] - 0.8)
    x_well = snap(ptap[2] - PTAP / 2)
    rb1_pads = folded(drawing, "RB1", size["RB1"], x_ibias, snap(x_g + ROW_ROOM), well_out[1] - RESISTOR_GAP,
                      below=True, log=log)
    rw1_pads = folded(drawing, "RW1", size["RW1"], x_well, snap(x_g + ROW_ROOM), well_out[3] + RESISTOR_GAP,
                      below=False, log=log)

    # draw the outer substrate ring
    low = min(rb1_pads[0][1], rb1_pads[1][1]) - 0.6 - OUTER_GAP - PTAP
    high = max(rw1_pads[0][1], rw1_pads[1][1]) + 0.6 + OUTER_GAP + PTAP
    left_edge = min(well_out[0], rb1_pads[1][0] - 0.5, rw1_pads[1][0] - 0.5) - OUTER_GAP - PTAP - 1.0
    right_edge = max(well_out[2], rb1_pads[0][0] + 0.5) + OUTER_GAP + PTAP
    outer = (snap(left_edge), snap(low), snap(right_edge), snap(high))
    drawing.tap_ring("ptap", *outer, PTAP)
    edge_left, edge_right, edge_bottom = outer[0] - STUB, outer[2] + STUB, outer[1] - STUB

    # route the ports across the rings
    log("stage1: ports")
    route = Route(drawing)
    drawing.box("Metal2", edge_left, s_plate.bottom, s_plate.right, s_plate.top)
    drawing.label("Metal2", "S", edge_left + 0.3, (s_plate.bottom + s_plate.top) / 2)
    drawing.box("Metal2", vss_plate.left, vss_plate.bottom, edge_right, vss_plate.top)
    drawing.vias("Via1", outer[2] - PTAP + 0.05, vss_plate.bottom, outer[2] - 0.05, vss_plate.top)
    drawing.label("Metal2", "VSS", edge_right - 0.3, (vss_plate.bottom + vss_plate.top) / 2)
    route.horizontal(centre(d_high), edge_left, x_d)
    drawing.label("Metal2", "D", edge_left + 0.3, centre(d_high))
    # G leaves on a wide line of its own, and only RB1's branch is thin, since it carries no current
    g_line = (snap(centre(g_bus) - 0.6), snap(centre(g_bus) + 0.2))
    drawing.box("Metal2", edge_left, g_line[0], x_s, g_line[1])
    drawing.label("Metal2", "G", edge_left + 0.3, (g_line[0] + g_line[1]) / 2)
    route.vertical(x_g, rb1_pads[1][1], centre(g_bus))
    route.horizontal(rb1_pads[1][1], x_g, rb1_pads[1][0])
    drawing.vias("Via2", x_ibias - 0.2, rb1_pads[0][1] - 0.2, x_ibias + 0.2, rb1_pads[0][1] + 0.2, below="Metal2", above="Metal3")
    Route(drawing, layer="Metal3").vertical(x_ibias, edge_bottom, centre(ibias_gate))
    drawing.label("Metal3", "IBIAS", x_ibias, edge_bottom + 0.3)
    route.horizontal(centre(vdd_low), x_vdd, edge_right)
    drawing.via1(snap(ntap[2] - NTAP / 2), centre(vdd_low))
    drawing.label("Metal2", "VDD", edge_right - 0.3, centre(vdd_low))
    route.vertical(x_well, snap(ptap[3] - PTAP / 2), rw1_pads[0][1])
    drawing.via1(x_well, snap(ptap[3] - PTAP / 2))
    route.horizontal(rw1_pads[1][1], edge_left, rw1_pads[1][0])
    drawing.label("Metal2", "VB", edge_left + 0.3, rw1_pads[1][1])

    path = drawing.write(gds)
    box = drawing.top.dbbox()
    log(f"stage1: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    log(f"stage1: wrote {path}")
    return drawing


def resistor(drawing, cell, x, y, below, vias=(0, 1)):
    """Place an rppd turned to run along x, its body ending at x, beside the line y; returns its two pad centres.

    The first pad is at x (the end nearer the well's right side), the second at the far left end. The pads listed in
    vias get a Via1 up to Metal2.
    """
    pads = sorted((box for box in _metal(drawing, cell)), key=lambda box: box.bottom)
    body = cell.dbbox()
    length = pads[1].center().y - pads[0].center().y
    # turn by 90 degrees: the PCell's y runs along -x
    centre_offset = (body.left + body.right) / 2
    oy = snap(y - 0.45 - centre_offset) if below else snap(y + 0.45 - centre_offset)
    ox = snap(x + pads[0].center().y)
    trans = drawing.place(cell, ox, oy, rotation=1)
    centres = [trans * pad.center() for pad in pads]
    ordered = sorted(centres, key=lambda point: -point.x)
    if abs(abs(ordered[0].x - ordered[1].x) - length) > 0.01:
        raise LayoutError("the rppd PCell's pads are not where its length puts them")
    for index in vias:
        drawing.via1(snap(ordered[index].x), snap(ordered[index].y))
    return [(snap(point.x), snap(point.y)) for point in ordered]


def pieces(length, rows):
    """Lengths of an rppd cut into that many rows on the grid, equal but for the last, which takes the remainder."""
    piece = math.floor(length / rows / GRID + 1e-6) * GRID
    return [snap(piece)] * (rows - 1) + [snap(length - (rows - 1) * piece)]


def folded(drawing, name, size, x, left, y, below, log=print):
    """Draw an rppd as an odd number of rows in series, each running from x back to no further than left, stacked
    away from the line y; returns the two free pad centres as resistor() does.

    The first pad is at x in the row next to y, and the second at the far end of the last row. The rows are joined
    by Metal1 at alternate ends, and only the free pads get a Via1.
    """
    rows = 1
    while True:
        cells = [drawing.pcell("rppd", w=f"{size['w']:g}u", l=f"{piece:g}u") for piece in pieces(size["l"], rows)]
        pads = [_pads(drawing, cell) for cell in cells]
        if max(ends[1].center().y - ends[0].center().y for ends in pads) <= x - left + 1e-9:
            break
        rows += 2
        if size["l"] / rows < ROW_PIECE_MIN:
            raise LayoutError(f"X{name} l={size['l']:g}u does not fold into the {x - left:.2f} um beside the well")
    if rows > 1:
        log(f"  {name} folded into {rows} rows of " + ", ".join(f"{piece:g}" for piece in pieces(size["l"], rows))
            + " um")

    # place the rows
    step = -ROW_PITCH if below else ROW_PITCH
    found = []
    for index, cell in enumerate(cells):
        vias = [end for end, free in ((0, index == 0), (1, index == rows - 1)) if free]
        found.append(resistor(drawing, cell, x, snap(y + index * step), below, vias=vias))

    # join the rows at alternate ends, over the pads turned with the cell
    across, along = pads[0][0].height() / 2, pads[0][0].width() / 2
    for index in range(rows - 1):
        end = 1 if index % 2 == 0 else 0
        (x1, y1), (x2, y2) = found[index][end], found[index + 1][end]
        if abs(x1 - x2) > 0.001:
            raise LayoutError(f"X{name}: rows {index + 1} and {index + 2} do not end at one x")
        drawing.box("Metal1", x1 - across, min(y1, y2) - along, x1 + across, max(y1, y2) + along)
    return [found[0][0], found[-1][1]]


def _metal(drawing, cell):
    region = db.Region(cell.shapes(drawing.layer["Metal1"])).merged()
    return [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.each()]


def _pads(drawing, cell):
    pads = sorted(_metal(drawing, cell), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise LayoutError(f"the rppd PCell drew {len(pads)} pads")
    return pads


def pair(drawing, x, y, metal3=False):
    """Two Via1 side by side centred at (x, y) on Metal1 and Metal2, and two Via2 over them up to Metal3 if asked."""
    box = (x - PAIR / 2, y - 0.15, x + PAIR / 2, y + 0.15)
    drawing.vias("Via1", *box, below="Metal1", above="Metal2")
    if metal3:
        drawing.vias("Via2", *box, above="Metal3")


class Route:
    """Lines 0.4 um wide between points already padded with vias."""

    def __init__(self, drawing, width=0.40, layer="Metal2"):
        self.drawing, self.half, self.layer = drawing, width / 2, layer

    def horizontal(self, y, x1, x2):
        self.drawing.box(self.layer, min(x1, x2) - self.half, y - self.half, max(x1, x2) + self.half, y + self.half)

    def vertical(self, x, y1, y2):
        self.drawing.box(self.layer, x - self.half, min(y1, y2) - self.half, x + self.half, max(y1, y2) + self.half)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.layout.stage1", description="Draw the stage1 cell.")
    parser.add_argument("--schematic", default="cells/stage1.spice")
    parser.add_argument("--gds", default="build/gds/stage1.gds")
    args = parser.parse_args(argv)
    try:
        build(Path(args.schematic), Path(args.gds))
    except (LayoutError, SpiceError) as error:
        print(f"stage1: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
