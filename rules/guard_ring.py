"""Spiral guard-ring check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Ring rules, in um
CLEARANCE = 2.0
TOLERANCE = 1.0
GAP_LARGEST = 5.0
NET = "VSS"

# Take ring shapes that come this close to the block, in um
SEARCH = 5.0

# Look for closed loops that come this close to the block, in um
# Loops farther out, such as a block's power ring or the seal ring, are closed on purpose and are left to the
# EM simulation of the whole block.
LOOP_REACH = 50.0

# Layer numbers as in the SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "IND": (27, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25), "TopMetal2.text": (134, 25),
}

# Conductors from the substrate up
# Activ and GatPoly both connect to Cont, and every layer from Cont upward connects to the next one.
CONDUCTORS = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
              "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# Fill shapes (datatype 22) conduct as well, and the kit's LVS joins them to the drawing
FILLER = 22
FILLED = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}


class GuardRingError(RuntimeError):
    pass


@dataclass
class Spiral:
    """One inductor as the check saw it; distances in um, place is the centre of its IND shape.

    neighbours and joined name the other spirals whose ring was seen in this one's frame, left out or joined to it.
    """

    name: str
    place: tuple = None
    clearance: float = None
    gaps: int = None
    net: str = None
    findings: list = field(default_factory=list)
    neighbours: list = field(default_factory=list)
    joined: list = field(default_factory=list)

    @property
    def where(self):
        if self.place is None:
            return f"cell {self.name}"
        return f"{self.name} at ({self.place[0]:.3f}, {self.place[1]:.3f})"

    def summary(self):
        beside = "".join(f", ring of {where} left out" for where in self.neighbours)
        if self.clearance is None:
            return f"{self.where}: no ring measured, net {self.net or 'none'}{beside}"
        clearance = f"clearance {self.clearance:.3f} um"
        if self.gaps is None:
            gaps = "gaps not counted" if self.net is None or self.joined else "open ring"
        else:
            gaps = f"{self.gaps} gap" + ("" if self.gaps == 1 else "s")
        return f"{self.where}: {clearance}, {gaps}, net {self.net or 'none'}{beside}"


def read(path):
    """The layout and its one top cell, or a GuardRingError that says why not."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise GuardRingError(f"{path}: the layout can't be read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise GuardRingError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardRingError(f"{path}: {len(tops)} top cells ({names}), and the check reads one")
    return layout, tops[0]


def unseen(layout, top):
    """Cells named inductor* under the top that draw no IND shape, so no spiral of theirs can be found."""
    found = []
    index = layout.find_layer(*LAYERS["IND"])
    used = set(top.called_cells()) | {top.cell_index()}
    for cell in layout.each_cell():
        if cell.name.lower().startswith("inductor") and cell.cell_index() in used:
            if index is None or cell.bbox_per_layer(index).empty():
                found.append(cell.name)
    return sorted(found)


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def source_cells(layout, top):
    """(point, cell name) of every IND shape, to name the spiral it belongs to."""
    index = layout.find_layer(*LAYERS["IND"])
    found = []
    if index is not None:
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.bbox().transformed(iterator.trans())
                found.append((box.center(), iterator.cell().name))
            iterator.next()
    return found


# geometry in database units

def separation(first, second):
    """Least distance between the edges of two polygons that neither overlap nor touch."""
    edges_first, edges_second = list(first.each_edge()), list(second.each_edge())
    near = min(edge.euclidian_distance(other.p1) for edge in edges_first for other in edges_second)
    return min(near, min(edge.euclidian_distance(other.p1) for edge in edges_second for other in edges_first))


def nearest(ring, block):
    if not ring.interacting(block).is_empty():
        return 0.0
    return min(separation(piece, outline) for piece in ring.each() for outline in block.each())


def encloses(shapes, point):
    """True when a hole of one of the merged shapes holds the point."""
    for piece in shapes.merged().each():
        for hole in range(piece.holes()):
            if db.Polygon(list(piece.each_point_hole(hole))).inside(point):
                return True
    return False


def openings(shapes, centre, bridge):
    """0 for a closed ring, the number of pieces for a ring that closes once the gaps are bridged, None otherwise."""
    if encloses(shapes, centre):
        return 0
    if not goes_around(shapes, centre, bridge):
        return None
    return shapes.merged().count()


def inner_point(piece):
    """A point inside a polygon: the vertex mean of its largest trapezoid."""
    parts = piece.decompose_trapezoids()
    part = max(parts, key=lambda trapezoid: trapezoid.area())
    points = list(part.each_point())
    return db.DPoint(sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def reach(shapes, block, limit):
    """Least distance from the shapes to the block when it is at most limit, else None."""
    if not shapes.interacting(block).is_empty():
        return 0
    pairs = shapes.separation_check(block, limit + 1)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each())


def frame(block, search):
    return db.Region(block.bbox().enlarged(search, search))


def ring_shapes(shapes, blocks, search):
    """Activ and Metal1 that come within search of one of the blocks, cut to the frames around them.

    Shapes are taken whole and then cut, so a rectangular ring keeps its corners and a strap leaving it is cut off.
    """
    near, around = db.Region(), db.Region()
    for block in blocks:
        near += block.sized(search)
        around += frame(block, search)
    return shapes["Activ"].interacting(near) & around, shapes["Metal1"].interacting(near) & around


# nets

class Nets:
    """Flat net extraction of every conductor from Activ to TopMetal2, with the metal labels."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.right = top.bbox().right
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {}
        for name in CONDUCTORS:
            drawn[name] = self.l2n.make_layer(layout.layer(*LAYERS[name]), f"{name}.drawing")
            if name in FILLED:
                filler = self.l2n.make_layer(layout.layer(LAYERS[name][0], FILLER), f"{name}.filler")
                drawn[name] = drawn[name] + filler
                self.l2n.register(drawn[name], name)

        # join ptap, ntap and source or drain Activ
        # The silicide shorts p+ and n+ Activ where they butt, so both count as one conductor. A gate cuts the
        # Activ under it, so that a transistor is not taken for a short.
        diffusion = drawn["Activ"] - drawn["GatPoly"]
        self.l2n.register(diffusion, "diffusion")
        self.layers = {name: diffusion if name == "Activ" else drawn[name] for name in CONDUCTORS}

        # connect the stack and its labels
        for layer in self.layers.values():
            self.l2n.connect(layer)
        self.l2n.connect(self.layers["Activ"], self.layers["Cont"])
        upward = CONDUCTORS[1:]
        for lower, upper in zip(upward, upward[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.texts = []
        for name in CONDUCTORS:
            if f"{name}.text" in LAYERS:
                texts = self.l2n.make_text_layer(layout.layer(*LAYERS[f"{name}.text"]), f"{name}.text")
                self.l2n.connect(self.layers[name], texts)
                self.texts.append(texts)
        self.l2n.extract_netlist()
        self.projections = {}

    def probe(self, name, point):
        """The net of a layer at a point given in database units, or None."""
        return self.l2n.probe_net(self.layers[name], db.DPoint(point.x * self.dbu, point.y * self.dbu))

    def label_set(self, net):
        found = set()
        for texts in self.texts:
            found |= {text.string for text in self.l2n.texts_of_net(net, self.l2n.layer_of(texts), True).each()}
        return found

    def labels(self, point):
        """(net name, set of label texts) of the Metal1 at a point given in database units."""
        net = self.probe("Metal1", point)
        if net is None:
            return None, set()
        return net.expanded_name(), self.label_set(net)

    def name(self, net):
        return ",".join(sorted(self.label_set(net))) or net.expanded_name()

    def identity(self, name, point):
        net = self.probe(name, point)
        return None if net is None else net.cluster_id

    def crossing(self, ray):
        """The nets with a shape on the ray, and the layer pieces on it whose net can't be found."""
        found, unknown = {}, []
        for name, layer in self.layers.items():
            for piece in (layer & ray).each():
                point = inner_point(piece)
                net = self.probe(name, point)
                if net is None:
                    unknown.append((name, point))
                else:
                    found[net.cluster_id] = net
        return list(found.values()), unknown

    def projection(self, net):
        """The shapes of a net merged over all its layers, and the names of those layers."""
        if net.cluster_id not in self.projections:
            shapes, names = db.Region(), []
            for name, layer in self.layers.items():
                part = self.l2n.shapes_of_net(net, layer, True)
                if not part.is_empty():
                    shapes += part
                    names.append(name)
            self.projections[net.cluster_id] = (shapes.merged(), names)
        return self.projections[net.cluster_id]


# checks

def goes_around(shapes, centre, bridge):
    """True when the shapes enclose the point once gaps up to twice the bridge are closed."""
    return encloses(shapes.sized(bridge), centre)


def sort_out(spiral, block, others, activ, metal1, shapes, search, bridge):
    """The Activ and Metal1 of this spiral's own ring, with the rings of its neighbours taken out.

    A piece nearer another block than this one is the other spiral's and is left out. A piece that goes around this
    block joins the two rings when, seen in both frames, it also goes around the other block.
    """
    around = frame(block, search)
    close = [(other, other_block) for other, other_block in others
             if not frame(other_block, search).overlapping(around).is_empty()]
    if not close:
        return activ, metal1
    centre = block.bbox().center()
    kept = db.Region()
    for polygon in (activ + metal1).merged().each():
        piece = db.Region(polygon)

        # keep this ring and look for a joined one
        if goes_around(piece, centre, bridge):
            kept += piece
            for other, other_block in close:
                pair = ring_shapes(shapes, [block, other_block], search)
                whole = (pair[0] + pair[1]).merged().interacting(piece)
                if goes_around(whole, other_block.bbox().center(), bridge) and other.where not in spiral.joined:
                    spiral.joined.append(other.where)
                    spiral.findings.append(f"guard ring is joined to the guard ring of {other.where}, "
                                           "expected a ring of its own")
            continue

        # give a stray piece to the nearest block
        own = nearest(piece, block)
        other, distance = min(((other, nearest(piece, other_block)) for other, other_block in close),
                              key=lambda item: item[1])
        if distance < own:
            if other.where not in spiral.neighbours:
                spiral.neighbours.append(other.where)
        else:
            kept += piece
    return activ & kept, metal1 & kept


def count_gaps(spiral, activ, metal1, both, centre, bridge):
    """Count the ring's gaps into spiral.gaps and its findings; True when the ring was found closed."""
    findings = spiral.findings
    in_metal1, in_activ = openings(metal1, centre, bridge), openings(activ, centre, bridge)
    spiral.gaps = openings(both, centre, bridge)
    if in_metal1 == 0 and in_activ == 0:
        findings.append("guard ring is closed, a shorted turn: neither its Metal1 nor its ptap has a gap")
    elif in_activ == 0:
        findings.append("guard ring ptap is closed, a shorted turn: only its Metal1 has a gap")
    elif in_metal1 == 0:
        findings.append("guard ring Metal1 is closed, a shorted turn: only its ptap has a gap")
    elif in_metal1 is None and in_activ is None:
        findings.append(f"guard ring does not go around the spiral: it leaves an opening wider than {GAP_LARGEST} um")
    elif in_metal1 is None:
        findings.append(f"guard ring Metal1 does not go around the spiral: it leaves an opening wider than {GAP_LARGEST} um")
    elif in_activ is None:
        findings.append(f"guard ring ptap does not go around the spiral: it leaves an opening wider than {GAP_LARGEST} um")
    elif in_metal1 == in_activ > 1:
        findings.append(f"guard ring has {in_metal1} gaps, expected exactly one")
    elif in_metal1 > 1 or in_activ > 1:
        findings.append(f"guard ring has {in_metal1} gap{'s' * (in_metal1 > 1)} in its Metal1 and {in_activ} in its "
                        "ptap, expected one in each")
    elif spiral.gaps == 0:
        findings.append("guard ring gaps in Metal1 and ptap are in different places, so the ring closes through the Cont")
    return in_metal1 == 0 or in_activ == 0 or (in_metal1 == in_activ == 1 and spiral.gaps == 0)


def check_ring(spiral, block, others, shapes, nets, dbu):
    """Append the findings of one spiral's ring to spiral.findings; return the ring's nets when it was found closed."""
    findings = spiral.findings
    search = round(SEARCH / dbu)
    bridge = round(GAP_LARGEST / 2 / dbu)

    # pick the ring shapes
    activ, metal1 = ring_shapes(shapes, [block], search)
    activ, metal1 = sort_out(spiral, block, others, activ, metal1, shapes, search, bridge)
    both = (activ + metal1).merged()
    if both.is_empty():
        findings.append(f"no guard ring within {SEARCH} um of the PWell:block")
        return set()

    # measure clearance
    spiral.clearance = round(nearest(both, block)) * dbu
    if spiral.clearance < CLEARANCE - 1e-9:
        findings.append(f"guard ring is {spiral.clearance:.3f} um from the PWell:block, closer than {CLEARANCE} um")
    if spiral.clearance > CLEARANCE + TOLERANCE + 1e-9:
        findings.append(f"guard ring is {spiral.clearance:.3f} um from the PWell:block, farther than "
                        f"{CLEARANCE + TOLERANCE} um")

    # check layers
    if activ.is_empty():
        findings.append("guard ring has Metal1 but no Activ, so it is not a ptap ring")
    if metal1.is_empty():
        findings.append("guard ring has Activ but no Metal1")
    if activ.is_empty() or metal1.is_empty():
        return set()
    outside = activ - shapes["pSD"]
    if not outside.is_empty():
        findings.append(f"guard ring Activ is not all under pSD ({outside.area() * dbu ** 2:.3f} um2 outside)")
    contacts = (shapes["Cont"] & frame(block, search)).inside(activ & metal1)
    if contacts.is_empty():
        findings.append("guard ring has no Cont between its Activ and Metal1")

    # count gaps, unless part of another ring is in the way
    shorted = not spiral.joined and count_gaps(spiral, activ, metal1, both, block.bbox().center(), bridge)

    # trace the net
    names, labels = set(), set()
    for piece in metal1.each():
        name, found = nets.labels(inner_point(piece))
        names.add(name)
        labels |= found
    spiral.net = ",".join(sorted(labels)) if labels else ",".join(sorted(name or "none" for name in names))
    if not labels:
        findings.append(f"guard ring net {spiral.net} has no label, expected {NET}")
    elif NET not in labels:
        findings.append(f"guard ring is on net {spiral.net}, expected {NET}")
    elif len(labels) > 1:
        findings.append(f"guard ring net joins {NET} with {', '.join(sorted(labels - {NET}))}")
    if not shorted:
        return set()
    ring = {nets.identity("Metal1", inner_point(piece)) for piece in metal1.each()}
    ring |= {nets.identity("Activ", inner_point(piece)) for piece in activ.each()}
    return ring - {None}


def check_loops(spiral, ind, block, nets, reported, dbu):
    """Append a finding for every net, other than the spiral's own, that closes a loop around the spiral."""
    centre = ind.bbox().center()

    # find the nets on a ray from the centre
    # Every loop around the centre crosses a ray from it, so only the nets on one ray are looked at. The ray is
    # drawn as a band 10 nm high.
    band = max(1, round(0.005 / dbu))
    ray = db.Region(db.Box(centre.x, centre.y - band, max(nets.right, centre.x) + band, centre.y + band))
    candidates, unknown = nets.crossing(ray)
    for name, point in unknown:
        spiral.findings.append(f"net of the {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) can't be traced, "
                               "so a loop there can't be ruled out")

    # keep those closed around the centre near the block
    loops = []
    for net in candidates:
        if net.cluster_id in reported:
            continue
        shapes, layers = nets.projection(net)

        # A net with shapes inside the IND area is the spiral itself (its winding and leads), so it is left out.
        if not shapes.overlapping(db.Region(ind)).is_empty():
            continue
        if not encloses(shapes, centre):
            continue
        distance = reach(shapes, block, round(LOOP_REACH / dbu))
        if distance is not None:
            loops.append((distance * dbu, nets.name(net), "/".join(layers)))
    for distance, name, layers in sorted(loops):
        spiral.findings.append(f"net {name} on {layers} is a closed loop around the spiral {distance:.3f} um from the "
                               "PWell:block, a shorted turn")


def check(path):
    """One Spiral per IND shape of the layout, each with its findings; [] when the layout has no spiral."""
    layout, top = read(path)
    dbu = layout.dbu
    spirals = [Spiral(name, findings=[f"cell {name} has no IND (27/0) shape, so the check can't find its spiral"])
               for name in unseen(layout, top)]
    named = source_cells(layout, top)

    # flatten
    top.flatten(True)
    shapes = {name: region(layout, top, name) for name in ("Activ", "Cont", "Metal1", "pSD", "IND", "PWell.block")}
    if shapes["IND"].is_empty():
        return spirals
    nets = Nets(layout, top)

    # find every spiral and its block
    found = []
    for ind in shapes["IND"].each():
        cells = sorted({name for point, name in named if ind.inside(point) and name.lower().startswith("inductor")})
        centre = ind.bbox().center()
        spiral = Spiral(",".join(cells) or "spiral", (round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
        found.append((spiral, ind, shapes["PWell.block"].interacting(db.Region(ind)).merged()))

    # check each spiral
    for spiral, ind, block in found:
        if block.is_empty():
            spiral.findings.append("no PWell:block (46/21) over the IND shape, so the ring clearance can't be measured")
            continue
        others = [(other, other_block) for other, _ind, other_block in found
                  if other is not spiral and not other_block.is_empty()]
        reported = check_ring(spiral, block, others, shapes, nets, dbu)
        check_loops(spiral, ind, block, nets, reported, dbu)
    return spirals + sorted((spiral for spiral, _ind, _block in found), key=lambda spiral: spiral.place)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the VSS guard ring around every inductor of a GDS.")
    parser.add_argument("gds", nargs="+", help="layout to check")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            spirals = check(path)
        except GuardRingError as error:
            print(f"guard_ring: FAIL {error}")
            status = 1
            continue
        except Exception as error:
            print(f"guard_ring: FAIL {path}: the check stopped ({type(error).__name__}: {error})")
            status = 1
            continue
        for spiral in spirals:
            print(spiral.summary())
            for finding in spiral.findings:
                print(f"  {finding}")
        findings = [f"{spiral.where}: {finding}" for spiral in spirals for finding in spiral.findings]
        if not spirals:
            print(f"guard_ring: N/A (no inductor in {path})")
        elif findings:
            print(f"guard_ring: FAIL ({len(findings)} finding{'s' * (len(findings) > 1)} in {path}) " + "; ".join(findings))
            status = 1
        else:
            print(f"guard_ring: PASS ({len(spirals)} spiral{'s' * (len(spirals) > 1)} in {path})")
    return status


if __name__ == "__main__":
    sys.exit(main())
