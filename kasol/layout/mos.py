"""Multi-finger MOS with its own wiring"""

import klayout.db as db

from .kit import CONT, CONT_IN_POLY, VIA1, VIA1_ENDCAP, LayoutError, snap

GATE_BAR = 0.36
BUS = 0.30
STRIP_TO_BUS = 0.30
VIA_PITCH = 0.45
VIA_STRIP = VIA1 + 0.02


def pcell_params(w_um, l_um, fingers):
    """Parameters of the kit's nmos or pmos PCell for a device of that width, length and finger count."""
    return {"w": f"{w_um:g}u", "ws": f"{w_um / fingers:g}u", "l": f"{l_um:g}u", "ng": fingers}


class Mos:
    """An sg13_lv_nmos or sg13_lv_pmos PCell ('nmos' or 'pmos') placed with its Activ corner at (x, y), and the wiring
    drawn around it.

    The gate fingers are joined by a poly bar below the Activ. Strips listed as 'up' run up to a Metal1 bus above the
    device, and strips listed as 'via' get a column of Via1 for a Metal2 plate drawn over the device. The finger
    width is measured where Activ and GatPoly cross, since the kit draws a finger narrower than its contacts as a
    dogbone.
    """

    def __init__(self, drawing, name, w_um, l_um, fingers, x, y, kind="nmos"):
        self.drawing, self.name, self.kind = drawing, name, kind
        self.cell = drawing.pcell(kind, **pcell_params(w_um, l_um, fingers))
        drawing.place(self.cell, x, y)
        self.x, self.y, self.fingers, self.width = snap(x), snap(y), fingers, w_um / fingers

        # read the PCell's own geometry
        polys = self._boxes("GatPoly")
        strips = self._boxes("Metal1")
        activ = self._boxes("Activ")
        if len(polys) != fingers or len(strips) != fingers + 1 or len(activ) != 1:
            raise LayoutError(f"{name}: the {kind} PCell drew {len(polys)} gates and {len(strips)} strips "
                              f"for ng={fingers}")
        self.polys, self.strips, self.activ = polys, strips, activ[0]
        channel = (self._region("Activ") & self._region("GatPoly")).bbox().to_dtype(drawing.layout.dbu)
        if abs(channel.height() - self.width) > 0.002 or abs(polys[0].width() - l_um) > 0.002:
            raise LayoutError(f"{name}: the {kind} PCell drew {polys[0].width():g} x {channel.height():g} um fingers "
                              f"for l={l_um:g} um, finger width {self.width:g} um")
        self.bottom, self.top = self.activ.bottom, self.activ.top
        self.left, self.right = self.activ.left, self.activ.right

    def _region(self, layer):
        return db.Region(self.cell.shapes(self.drawing.layer[layer])).merged()

    def _boxes(self, layer):
        region = db.Region(self.cell.shapes(self.drawing.layer[layer])).merged()
        boxes = [polygon.bbox().to_dtype(self.drawing.layout.dbu).moved(self.x, self.y) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)

    def strip_centre(self, index):
        return snap(self.strips[index].center().x)

    def gate(self, extend_left=None, extend_right=None, metal2=False):
        """Join the gates with a contacted poly bar below the Activ; returns the Metal1 bus's (bottom, top).

        With metal2, a row of Via1 along the bus ties it to a Metal2 strap of the same reach, which cuts the
        gate's series resistance for RF.
        """
        left, right = self.polys[0].left, self.polys[-1].right
        bar_top = self.polys[0].bottom
        bar_bottom = bar_top - GATE_BAR
        self.drawing.box("GatPoly", left, bar_bottom, right, bar_top)
        centre = (bar_bottom + bar_top) / 2
        self.drawing.contacts(left + CONT_IN_POLY, centre - CONT / 2, right - CONT_IN_POLY, centre + CONT / 2)
        half = 0.15 if metal2 else 0.10
        bus = (snap(centre - half), snap(centre + half))
        reach = (extend_left if extend_left is not None else left, extend_right if extend_right is not None else right)
        self.drawing.box("Metal1", reach[0], bus[0], reach[1], bus[1])
        if metal2:
            self.drawing.vias("Via1", left, bus[0], right, bus[1])
            self.drawing.box("Metal2", reach[0], snap(centre - 0.2), reach[1], snap(centre + 0.2))
        return bus

    def up(self, strips, extend_left=None, extend_right=None):
        """Run the given strips up to a Metal1 bus above the device; returns the bus's (bottom, top)."""
        bus = (snap(self.top + STRIP_TO_BUS), snap(self.top + STRIP_TO_BUS + BUS))
        for index in strips:
            box = self.strips[index]
            self.drawing.box("Metal1", box.left, self.top, box.right, bus[1])
        left = min(self.strips[index].left for index in strips)
        right = max(self.strips[index].right for index in strips)
        self.drawing.box("Metal1", extend_left if extend_left is not None else left, bus[0],
                         extend_right if extend_right is not None else right, bus[1])
        return bus

    def bus_vias(self, bus, strips):
        """A row of Via1 along an up-bus, over the span of the given strips, for a Metal2 plate above."""
        left = min(self.strips[index].left for index in strips)
        right = max(self.strips[index].right for index in strips)
        room = VIA1 / 2 + VIA1_ENDCAP
        if right - left < 2 * room:
            middle = (left + right) / 2
            left, right = snap(middle - room), snap(middle + room)
        self.drawing.vias("Via1", left, bus[0], right, bus[1], below="Metal1")
        return db.DBox(left, bus[0], right, bus[1])

    def via(self, strips, top_margin=0.35):
        """Put a column of Via1 on each given strip; returns the box the vias span, to be covered by Metal2.

        The last via centre stays top_margin below the top of the Activ.
        """
        centres = []
        y = self.bottom + 0.35
        while y <= self.top - top_margin + 1e-9:
            centres.append(snap(y))
            y += VIA_PITCH
        if not centres:
            centres = [snap((self.bottom + self.top) / 2)]
        half = VIA1 / 2
        for index in strips:
            x = self.strip_centre(index)
            self.drawing.box("Metal1", x - VIA_STRIP / 2, self.bottom, x + VIA_STRIP / 2, self.top)
            for y in centres:
                self.drawing.box("Via1", x - half, y - half, x + half, y + half)
        xs = [self.strip_centre(index) for index in strips]
        grow = half + VIA1_ENDCAP
        return db.DBox(snap(min(xs) - grow), snap(centres[0] - grow), snap(max(xs) + grow), snap(centres[-1] + grow))

    def down(self, strips, bus):
        """Run the given strips down to the gate bus, for a diode."""
        for index in strips:
            box = self.strips[index]
            self.drawing.box("Metal1", box.left, bus[0], box.right, self.bottom)

    def plate(self, strips):
        """Via the given strips up to a Metal2 plate over the device; returns the plate."""
        box = self.via(strips)
        self.drawing.box("Metal2", box.left, box.bottom, box.right, box.top)
        return box

    def even(self):
        return list(range(0, self.fingers + 1, 2))

    def odd(self):
        return list(range(1, self.fingers + 1, 2))
