"""Bias reference cell layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..spice import SpiceError, number, read_subckt
from .kit import NTAP, NWELL, PTAP, PTAP_TO_NWELL, Drawing, LayoutError, snap
from .mos import Mos, pcell_params
from .stage1 import PAIR, Route, pair, resistor

PORTS = ["IOUT", "VDD", "VSS", "VB"]
DEVICES = {"MN1": "sg13_lv_nmos", "MN2": "sg13_lv_nmos", "MP1": "sg13_lv_pmos", "MP2": "sg13_lv_pmos",
           "MP3": "sg13_lv_pmos", "MS1": "sg13_lv_pmos", "MS2": "sg13_lv_pmos", "MS3": "sg13_lv_nmos",
           "RREF": "rppd", "RW": "rppd"}
OPTIONAL = ["MS1"]
STARTUP = ["MS1", "MS2", "MS3"]
MATCHED = [("MN1", "MN2"), ("MP1", "MP2", "MP3")]
MP3_ROWS = 4
DEVICE_GAP = 1.00
ROW_GAP = 2.40
TAP_ABOVE_ROW = 0.90
GATE_DEPTH = 0.55
EXIT = 1.20
LINE_PITCH = 1.40
MS3_BELOW_BUS = 0.50
SU_OFFSET = 0.60
INNER_MARGIN = 0.80
WELL_GAP = 3.00
NWELL_OVER_NTAP = 0.50
OUTER_GAP = 1.50
RESISTOR_GAP = 1.50
STUB = 1.00
STRAP = 2.00
NR_STRAP = 2.00
NR_ROOM = 0.50
BRIDGE, BRIDGE_PITCH = 2.00, 20.00

# The kit draws a finger under 0.3 um without contacts unless it is a multiple of 10 nm
NARROW_FINGER = 0.30


def sizes(schematic):
    """The device sizes of bias_ref from its schematic, in um, with the checks that the layout needs."""
    ports, instances = read_subckt(schematic, "bias_ref")
    if [port.upper() for port in ports] != PORTS:
        raise LayoutError(f"{schematic}: bias_ref ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    found = {instance.name.upper(): instance for instance in instances}

    # draw MS1 only when the schematic has it
    result = {}
    for name, model in DEVICES.items():
        if name not in found and name in OPTIONAL:
            continue
        if name not in found:
            raise LayoutError(f"{schematic}: bias_ref has no device X{name}")
        device = found[name]
        if device.model != model:
            raise LayoutError(f"{schematic}: X{name} is {device.model}, expected {model}")
        result[name] = _entry(schematic, name, device, model)

    # check the layout's own limits
    for group in MATCHED:
        shapes = {(round(result[name]["w"] / result[name]["ng"], 4), round(result[name]["l"], 4)) for name in group}
        if len(shapes) > 1:
            names = ", ".join(f"X{name}" for name in group)
            raise LayoutError(f"{schematic}: {names} must share one finger width and length, as they are drawn matched")
    if result["MN2"]["ng"] % 2:
        raise LayoutError(f"{schematic}: XMN2 ng={result['MN2']['ng']} must be even, since MN2 is drawn in two halves")
    if result["MP3"]["ng"] % MP3_ROWS:
        raise LayoutError(f"{schematic}: XMP3 ng={result['MP3']['ng']} must be a multiple of {MP3_ROWS}, "
                          f"since MP3 is drawn in {MP3_ROWS} rows")
    mirror = result["MP1"]["w"] / result["MP1"]["ng"]
    for name in STARTUP:
        if name not in result:
            continue
        if result[name]["ng"] != 1:
            raise LayoutError(f"{schematic}: X{name} ng={result[name]['ng']} is not drawn, "
                              "since every start-up device is drawn as one finger")
        if name != "MS3" and result[name]["w"] > mirror + 1e-6:
            raise LayoutError(f"{schematic}: X{name} w={result[name]['w']:g}u is wider than a finger of XMP1, "
                              "and it is drawn in the mirror row")
    return result


def _entry(schematic, name, device, model):
    if "m" in device.params:
        try:
            multiplier = number(device.params["m"])
        except SpiceError as error:
            raise LayoutError(f"{schematic}: X{name} m={device.params['m']} is not a number") from error
        if multiplier != 1:
            raise LayoutError(f"{schematic}: X{name} m={device.params['m']} is not drawn; give its width and fingers")
    keys = ("w", "l") if model == "rppd" else ("w", "l", "ng")
    entry = {}
    for key in keys:
        try:
            value = device.value(key)
        except SpiceError as error:
            raise LayoutError(f"{schematic}: {error}") from error
        entry[key] = value if key == "ng" else value * 1e6
    for key, value in entry.items():
        if value <= 0:
            raise LayoutError(f"{schematic}: X{name} {key}={device.params[key]} must be positive")
    if "ng" in entry:
        if entry["ng"] != int(entry["ng"]):
            raise LayoutError(f"{schematic}: X{name} ng={device.params['ng']} is not a whole number of fingers")
        entry["ng"] = int(entry["ng"])
        finger = entry["w"] / entry["ng"]
        if finger < NARROW_FINGER and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise LayoutError(f"{schematic}: X{name} has {finger:g} um fingers, which the kit draws without "
                              "contacts; use a multiple of 10 nm")
    return entry


def centre(bus):
    return snap((bus[0] + bus[1]) / 2)


def middle(box):
    return snap((box.left + box.right) / 2)


def extent(drawing, low, high):
    """The box around Activ, GatPoly and Metal1 of the top cell between two heights."""
    dbu = drawing.layout.dbu
    band = db.Region(db.DBox(-1e5, low, 1e5, high).to_itype(dbu))
    found = db.DBox()
    for layer in ("Activ", "GatPoly", "Metal1"):
        region = db.Region(drawing.top.begin_shapes_rec(drawing.layer[layer])) & band
        if not region.is_empty():
            found += region.bbox().to_dtype(dbu)
    return found


def build(schematic, gds, log=print):
    size = sizes(schematic)
    log(f"bias_ref: sizes from {schematic}")
    for name, entry in size.items():
        log(f"  {name:4s} " + " ".join(f"{key}={value:g}" for key, value in entry.items()))
    drawing = Drawing("bias_ref")
    route = Route(drawing)

    # place the NMOS pair, MN1 between the halves of MN2
    log("bias_ref: NMOS pair")
    mn1, mn2 = size["MN1"], size["MN2"]
    mn2a = Mos(drawing, "MN2a", mn2["w"] / 2, mn2["l"], mn2["ng"] // 2, 0, 0, kind="nmos")
    dev_mn1 = Mos(drawing, "MN1", mn1["w"], mn1["l"], mn1["ng"], snap(mn2a.right + DEVICE_GAP), 0, kind="nmos")
    mn2b = Mos(drawing, "MN2b", mn2["w"] / 2, mn2["l"], mn2["ng"] // 2,
               snap(dev_mn1.right + DEVICE_GAP), 0, kind="nmos")
    x_nb = -EXIT
    x_na = snap(x_nb - LINE_PITCH)

    # wire the pair
    na_bus = mn2a.gate(extend_left=x_na, extend_right=mn2b.polys[-1].right)
    dev_mn1.gate()
    mn2b.gate()
    dev_mn1.down(dev_mn1.odd(), na_bus)
    pair(drawing, x_na, centre(na_bus))
    nb_bus = mn2a.up(mn2a.odd(), extend_right=mn2b.strips[mn2b.odd()[-1]].right)
    mn2b.up(mn2b.odd())
    vss_plate = dev_mn1.plate(dev_mn1.even())
    nr_plates = [mn2a.plate(mn2a.even()), mn2b.plate(mn2b.even())]

    # join the halves of MN2 at nr over MN1
    y_nr = snap((nr_plates[0].bottom + nr_plates[0].top) / 2)
    ends = [mn2a.strip_centre(mn2a.odd()[-1]), mn2b.strip_centre(mn2b.odd()[0])]
    for x in ends:
        drawing.vias("Via2", x - 0.3, y_nr - NR_STRAP / 2, x + 0.3, y_nr + NR_STRAP / 2, above="Metal3")
    drawing.box("Metal3", ends[0] - 0.3, y_nr - NR_STRAP / 2, ends[1] + 0.3, y_nr + NR_STRAP / 2)
    x_label = snap((mn2a.right + dev_mn1.left) / 2)
    drawing.label("Metal1", "na", x_label, centre(na_bus), pin=False)
    drawing.label("Metal1", "nb", x_label, centre(nb_bus), pin=False)
    drawing.label("Metal2", "nr", middle(nr_plates[0]), y_nr, pin=False)

    # stack the wells upwards from the top of the isolated well
    well_top = snap(nb_bus[1] + INNER_MARGIN)
    well_out_top = well_top + PTAP + PTAP_TO_NWELL + NWELL
    pmos_well_bottom = snap(well_out_top + WELL_GAP)
    pmos_inner_bottom = snap(pmos_well_bottom + NWELL_OVER_NTAP + NTAP)
    row0 = snap(pmos_inner_bottom + INNER_MARGIN + GATE_DEPTH)

    # place MP3 in rows, then the mirror pair centred under them
    log("bias_ref: PMOS mirror")
    mirror, output = size["MP1"], size["MP3"]
    parts = []
    y = snap(row0 + mirror["w"] / mirror["ng"] + ROW_GAP)
    for index in range(MP3_ROWS):
        part = Mos(drawing, f"MP3 row {index + 1}", output["w"] / MP3_ROWS, output["l"],
                   output["ng"] // MP3_ROWS, 0, y, kind="pmos")
        parts.append(part)
        y = snap(part.top + ROW_GAP)
    pitch = parts[0].strips[1].left - parts[0].strips[0].left
    pair_width = parts[0].activ.width() - (parts[0].fingers - mirror["ng"]) * pitch
    x_mp1 = snap(middle(parts[0].activ) - DEVICE_GAP / 2 - pair_width)
    mp1 = Mos(drawing, "MP1", mirror["w"], mirror["l"], mirror["ng"], x_mp1, row0, kind="pmos")
    mp2 = Mos(drawing, "MP2", size["MP2"]["w"], size["MP2"]["l"], size["MP2"]["ng"],
              snap(mp1.right + DEVICE_GAP), row0, kind="pmos")
    x_iout = snap(parts[0].right + EXIT)

    # wire the mirror pair: MP1 as a diode, MP2's drain over to na
    nb_gate = mp1.gate(extend_left=x_nb, extend_right=mp2.polys[-1].right)
    mp2.gate()
    mp1.down(mp1.odd(), nb_gate)
    na_drain = mp2.up(mp2.odd(), extend_left=x_na)
    pair(drawing, x_nb, centre(nb_gate))
    pair(drawing, x_na, centre(na_drain))
    route.vertical(x_na, centre(na_bus), centre(na_drain))
    row_plate = mp1.plate(mp1.even()) + mp2.plate(mp2.even())
    drawing.box("Metal2", row_plate.left, row_plate.bottom, row_plate.right, row_plate.top)

    # wire the rows of MP3
    gates, outputs, plates = [nb_gate], [], []
    for part in parts:
        gates.append(part.gate(extend_left=x_nb))
        outputs.append(part.up(part.odd(), extend_right=x_iout))
        plates.append(part.plate(part.even()))
        pair(drawing, x_nb, centre(gates[-1]))
        pair(drawing, x_iout, centre(outputs[-1]))
    drawing.box("Metal2", x_nb - PAIR / 2, centre(gates[0]), x_nb + PAIR / 2, centre(gates[-1]))
    drawing.box("Metal2", x_iout - PAIR / 2, centre(outputs[0]), x_iout + PAIR / 2, centre(outputs[-1]))

    # tie the gates of the mirror to the drains of MN2
    x_link = middle(mp1.activ)
    pair(drawing, x_link, centre(nb_bus))
    pair(drawing, x_link, centre(nb_gate))
    route.vertical(x_link, centre(nb_bus), centre(nb_gate))

    # draw the start-up circuit
    log("bias_ref: start-up")
    y_cross = snap((well_out_top + pmos_well_bottom) / 2)
    ground, supply = startup(drawing, size, mn2b, na_bus, mp2, na_drain, row_plate, y_cross)

    # draw the isolated well
    log("bias_ref: wells")
    found = extent(drawing, -1e4, well_top)
    inner = (snap(found.left - INNER_MARGIN), snap(found.bottom - INNER_MARGIN), snap(found.right + INNER_MARGIN),
             well_top)
    ptap, _well_in, well_out, ntap = drawing.isolated_well(inner)

    # draw the PMOS well with its ntap ring and a strip above every row
    found = extent(drawing, row0 - 2 * GATE_DEPTH, 1e4)
    if found.bottom - INNER_MARGIN < pmos_inner_bottom - 0.001:
        raise LayoutError("the PMOS rows reach below their well")
    pmos_inner = (snap(found.left - INNER_MARGIN), pmos_inner_bottom, snap(found.right + INNER_MARGIN),
                  snap(found.top + INNER_MARGIN))
    pmos_tap = (pmos_inner[0] - NTAP, pmos_inner[1] - NTAP, pmos_inner[2] + NTAP, pmos_inner[3] + NTAP)
    drawing.tap_ring("ntap", *pmos_tap, NTAP)
    for row in [mp1, *parts[:-1]]:
        drawing.tap_strip(pmos_inner[0], row.top + TAP_ABOVE_ROW, pmos_inner[2], row.top + TAP_ABOVE_ROW + NTAP,
                          kind="ntap")
    pmos_well = (pmos_tap[0] - NWELL_OVER_NTAP, pmos_tap[1] - NWELL_OVER_NTAP, pmos_tap[2] + NWELL_OVER_NTAP,
                 pmos_tap[3] + NWELL_OVER_NTAP)
    drawing.box("NWell", *pmos_well)

    # bridge the VDD plates of the rows, and the top row to the ring
    # The plates stay separate rows, since Metal2 wider than 30 um would need slits.
    for low, high in zip([row_plate, *plates], [*plates, None]):
        left, right = (low.left, low.right) if high is None else (max(low.left, high.left), min(low.right, high.right))
        top = pmos_tap[3] if high is None else high.bottom
        count = max(2, int((right - left) / BRIDGE_PITCH) + 1)
        for index in range(count):
            x = snap(left + BRIDGE / 2 + index * (right - left - BRIDGE) / (count - 1))
            drawing.box("Metal2", x - BRIDGE / 2, low.top - 0.1, x + BRIDGE / 2, top)
            if high is None:
                drawing.vias("Via1", x - BRIDGE / 2, pmos_tap[3] - NTAP, x + BRIDGE / 2, pmos_tap[3])

    # tie the isolation ring to VDD
    x_ring = middle(nr_plates[0])
    drawing.vias("Via1", x_ring - PAIR / 2, ntap[3] - NTAP, x_ring + PAIR / 2, ntap[3], above="Metal2")
    drawing.vias("Via1", x_ring - PAIR / 2, pmos_tap[1], x_ring + PAIR / 2, pmos_tap[1] + NTAP, above="Metal2")
    drawing.box("Metal2", x_ring - PAIR / 2, ntap[3] - NTAP, x_ring + PAIR / 2, pmos_tap[1] + NTAP)

    # tie the gate of MS3 to the bottom of the isolation ring
    route.vertical(supply[0], snap(ntap[1] + NTAP / 2), supply[1])
    drawing.vias("Via1", supply[0] - PAIR / 2, ntap[1], supply[0] + PAIR / 2, ntap[1] + NTAP, above="Metal2")

    # place the resistors below the well, RREF ending under MN1's sources
    # RREF stays one straight body, since it sets the current. When it is too long to reach the sources of MN2a
    # from there, it is moved right, and a line along its row takes its VSS end back to x_vss.
    log("bias_ref: resistors")
    x_vss = middle(vss_plate)
    y_resistors = snap(well_out[1] - RESISTOR_GAP)
    rref = drawing.pcell("rppd", w=f"{size['RREF']['w']:g}u", l=f"{size['RREF']['l']:g}u")
    x_rref = max(x_vss, snap(nr_plates[0].left + NR_ROOM + pad_span(drawing, rref)))
    rref_pads = resistor(drawing, rref, x_rref, y_resistors, below=True)
    if not nr_plates[0].left <= rref_pads[1][0] <= nr_plates[0].right:
        raise LayoutError("XRREF is too long to end under the sources of MN2")
    if x_rref > x_vss:
        log(f"  RREF moved {x_rref - x_vss:.2f} um right of the sources of MN1")
        route.horizontal(rref_pads[0][1], x_vss, x_rref)
    route.vertical(rref_pads[1][0], rref_pads[1][1], y_nr)
    rw = drawing.pcell("rppd", w=f"{size['RW']['w']:g}u", l=f"{size['RW']['l']:g}u")
    rw_length = pad_span(drawing, rw)
    rw_pads = resistor(drawing, rw, snap(x_rref + RESISTOR_GAP + 1.0 + rw_length), y_resistors, below=True)
    if rw_pads[0][0] + RESISTOR_GAP > ground[0]:
        raise LayoutError("XRW reaches the VSS line of MS3")
    x_well = rw_pads[1][0]
    drawing.via1(x_well, snap(ptap[1] + PTAP / 2))
    route.vertical(x_well, rw_pads[1][1], snap(ptap[1] + PTAP / 2))

    # draw the outer substrate ring
    box = drawing.top.dbbox()
    outer = (snap(box.left - OUTER_GAP - PTAP), snap(box.bottom - OUTER_GAP - PTAP), snap(box.right + OUTER_GAP + PTAP),
             snap(box.top + OUTER_GAP + PTAP))
    drawing.tap_ring("ptap", *outer, PTAP)
    edge_right, edge_bottom, edge_top = outer[2] + STUB, outer[1] - STUB, outer[3] + STUB

    # take VSS down to the outer ring
    log("bias_ref: ports")
    for x, y_top in ((x_vss, snap(vss_plate.top - 0.2)), ground):
        route.vertical(x, outer[1] + PTAP / 2, y_top)
        drawing.vias("Via1", x - PAIR / 2, outer[1], x + PAIR / 2, outer[1] + PTAP, above="Metal2")
    route.vertical(x_vss, edge_bottom, outer[1] + PTAP / 2)
    drawing.label("Metal2", "VSS", x_vss, edge_bottom + 0.3)

    # route the other ports across the ring
    route.vertical(rw_pads[0][0], edge_bottom, rw_pads[0][1])
    drawing.label("Metal2", "VB", rw_pads[0][0], edge_bottom + 0.3)
    route.horizontal(centre(outputs[-1]), x_iout, edge_right)
    drawing.label("Metal2", "IOUT", edge_right - 0.3, centre(outputs[-1]))
    x_vdd = middle(plates[-1])
    drawing.box("Metal2", x_vdd - STRAP / 2, plates[-1].top - 0.1, x_vdd + STRAP / 2, edge_top)
    drawing.vias("Via1", x_vdd - STRAP / 2, pmos_tap[3] - NTAP, x_vdd + STRAP / 2, pmos_tap[3])
    drawing.label("Metal2", "VDD", x_vdd, edge_top - 0.3)

    path = drawing.write(gds)
    box = drawing.top.dbbox()
    log(f"bias_ref: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    log(f"bias_ref: wrote {path}")
    return drawing


def startup(drawing, size, mn2b, na_bus, mp2, na_drain, row_plate, y_cross):
    """Draw MS1, MS2 and MS3 with their wiring; returns the (x, y) ends of MS3's VSS and VDD lines.

    MS2 and MS1 follow MP2 in the mirror row. MS3 hangs below the gate bus of the pair under MN2b, and su runs from
    MS2's drain down between the wells and along the right side of MN2b to MS3's drain.
    """
    route = Route(drawing)
    ms2, ms3 = size["MS2"], size["MS3"]

    # place MS2 after MP2, gate on nb, source on VDD and drain on su
    dev_ms2 = Mos(drawing, "MS2", ms2["w"], ms2["l"], ms2["ng"], snap(mp2.right + DEVICE_GAP), mp2.y, kind="pmos")
    dev_ms2.gate(extend_left=mp2.polys[-1].right)
    source = dev_ms2.plate([0])
    drawing.box("Metal2", row_plate.right - 0.2, source.bottom, source.left + 0.2, source.top)
    drain = dev_ms2.plate([1])
    x_drain = middle(drain)

    # hang MS3 below the pair's gate bus, flush with the right end of MN2b
    reach = drawing.pcell("nmos", **pcell_params(ms3["w"], ms3["l"], ms3["ng"])).dbbox()
    y_ms3 = snap(na_bus[0] - MS3_BELOW_BUS - reach.top)
    dev_ms3 = Mos(drawing, "MS3", ms3["w"], ms3["l"], ms3["ng"], snap(mn2b.right - reach.right), y_ms3, kind="nmos")
    if dev_ms3.left < mn2b.left:
        raise LayoutError("XMS3 is longer than the half of MN2 under which it is drawn")
    gate = dev_ms3.gate()
    supply = (middle(dev_ms3.activ), centre(gate))
    pair(drawing, *supply)

    # widen the end strips of MS3 outwards, since on a narrow finger they fall short of the Metal1 area
    ends = [dev_ms3.via([0]), dev_ms3.via([1])]
    drawing.box("Metal1", middle(ends[0]) - 0.245, dev_ms3.bottom, middle(ends[0]) + 0.105, dev_ms3.top)
    drawing.box("Metal1", middle(ends[1]) - 0.105, dev_ms3.bottom, middle(ends[1]) + 0.245, dev_ms3.top)
    for box in ends:
        drawing.box("Metal2", box.left, box.bottom, box.right, box.top)
    ground = (middle(ends[0]), centre((ends[0].bottom, ends[0].top)))

    # run su from MS2 down between the wells and along MN2b to MS3
    x_su = snap(mn2b.right + SU_OFFSET)
    y_su = centre((ends[1].bottom, ends[1].top))
    route.vertical(x_drain, y_cross, centre((drain.bottom, drain.top)))
    route.horizontal(y_cross, x_drain, x_su)
    route.vertical(x_su, y_su, y_cross)
    route.horizontal(y_su, middle(ends[1]), x_su)

    # place MS1 after MS2, gate on su, drain on na and source up to the tap strip over the row
    if "MS1" in size:
        ms1 = size["MS1"]
        dev_ms1 = Mos(drawing, "MS1", ms1["w"], ms1["l"], ms1["ng"], snap(dev_ms2.right + DEVICE_GAP),
                      mp2.y, kind="pmos")
        gate = dev_ms1.gate()
        x_gate = middle(dev_ms1.polys[0])
        pair(drawing, x_gate, centre(gate))
        route.horizontal(centre(gate), x_drain, x_gate)
        drain, source = dev_ms1.strips
        drawing.box("Metal1", drain.left, dev_ms1.top, drain.right, na_drain[1])
        drawing.box("Metal1", mp2.strips[mp2.odd()[-1]].right, na_drain[0], drain.right, na_drain[1])
        drawing.box("Metal1", source.left, dev_ms1.top, source.right, snap(mp2.top + TAP_ABOVE_ROW + NTAP / 2))

    return ground, supply


def pad_span(drawing, cell):
    """The distance between the two Metal1 pad centres of an rppd PCell."""
    region = db.Region(cell.shapes(drawing.layer["Metal1"])).merged()
    centres = sorted(polygon.bbox().center().y * drawing.layout.dbu for polygon in region.each())
    if len(centres) != 2:
        raise LayoutError(f"the rppd PCell drew {len(centres)} pads")
    return centres[-1] - centres[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.layout.bias_ref", description="Draw the bias_ref cell.")
    parser.add_argument("--schematic", default="cells/bias_ref.spice")
    parser.add_argument("--gds", default="build/gds/bias_ref.gds")
    args = parser.parse_args(argv)
    try:
        build(Path(args.schematic), Path(args.gds))
    except (LayoutError, SpiceError) as error:
        print(f"bias_ref: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
