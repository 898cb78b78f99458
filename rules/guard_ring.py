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

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25), "Metal2": (10, 0),
    "Metal2.text": (10, 25), "pSD": (14, 0), "Via1": (19, 0), "IND": (27, 0), "PWell.block": (46, 21),
}


class GuardRingError(RuntimeError):
    pass


@dataclass
class Spiral:
    """One inductor as the check saw it; distances in um, place is the centre of its IND shape."""

    name: str
    place: tuple = None
    clearance: float = None
    gaps: int = None
    net: str = None
    findings: list = field(default_factory=list)

    @property
    def where(self):
        if self.place is None:
            return f"cell {self.name}"
        return f"{self.name} at ({self.place[0]:.3f}, {self.place[1]:.3f})"

    def summary(self):
        if self.clearance is None:
            return f"{self.where}: no ring measured, net {self.net or 'none'}"
        clearance = f"clearance {self.clearance:.3f} um"
        if self.gaps is None:
            gaps = "gaps not counted" if self.net is None else "open ring"
        else:
            gaps = f"{self.gaps} gap" + ("" if self.gaps == 1 else "s")
        return f"{self.where}: {clearance}, {gaps}, net {self.net or 'none'}"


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
    if not encloses(shapes.sized(bridge).merged(), centre):
        return None
    return shapes.merged().count()


def inner_point(piece):
    """A point inside a polygon: the vertex mean of its largest trapezoid."""
    parts = piece.decompose_trapezoids()
    part = max(parts, key=lambda trapezoid: trapezoid.area())
    points = list(part.each_point())
    return db.DPoint(sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


# nets

class Nets:
    """Flat net extraction of the ptap, Cont, Metal1, Via1 and Metal2 with their labels."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layer = {name: self.l2n.make_layer(layout.layer(*LAYERS[name]), name)
                 for name in ("Activ", "pSD", "Cont", "Metal1", "Via1", "Metal2")}
        self.texts = [self.l2n.make_text_layer(layout.layer(*LAYERS[name]), name) for name in ("Metal1.text", "Metal2.text")]
        ptap = layer["Activ"] & layer["pSD"]
        self.l2n.register(ptap, "ptap")
        self.metal1 = layer["Metal1"]
        stack = [ptap, layer["Cont"], layer["Metal1"], layer["Via1"], layer["Metal2"]]
        for conductor in stack:
            self.l2n.connect(conductor)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(layer["Metal1"], self.texts[0])
        self.l2n.connect(layer["Metal2"], self.texts[1])
        self.l2n.extract_netlist()

    def labels(self, point, dbu):
        """(net name, set of label texts) of the Metal1 at a point given in database units."""
        net = self.l2n.probe_net(self.metal1, db.DPoint(point.x * dbu, point.y * dbu))
        if net is None:
            return None, set()
        found = set()
        for texts in self.texts:
            found |= {text.string for text in self.l2n.texts_of_net(net, self.l2n.layer_of(texts), True).each()}
        return net.expanded_name(), found


# checks

def check_ring(spiral, ind, shapes, nets, dbu):
    """Append the findings of one spiral's ring to spiral.findings."""
    findings = spiral.findings
    block = shapes["PWell.block"].interacting(db.Region(ind)).merged()
    if block.is_empty():
        findings.append("no PWell:block (46/21) over the IND shape, so the ring clearance can't be measured")
        return

    # pick the ring shapes
    # Shapes that reach within SEARCH of the block are taken whole and then cut to a frame around the block.
    # A rectangular ring keeps its corners that way, and a VSS strap or bus leaving the ring is cut off.
    reach = round(SEARCH / dbu)
    near = block.sized(reach)
    around = db.Region(block.bbox().enlarged(reach, reach))
    activ = shapes["Activ"].interacting(near) & around
    metal1 = shapes["Metal1"].interacting(near) & around
    both = (activ + metal1).merged()
    if both.is_empty():
        findings.append(f"no guard ring within {SEARCH} um of the PWell:block")
        return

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
        return
    outside = activ - shapes["pSD"]
    if not outside.is_empty():
        findings.append(f"guard ring Activ is not all under pSD ({outside.area() * dbu ** 2:.3f} um2 outside)")
    contacts = (shapes["Cont"] & around).inside(activ & metal1)
    if contacts.is_empty():
        findings.append("guard ring has no Cont between its Activ and Metal1")

    # count gaps
    centre = block.bbox().center()
    bridge = round(GAP_LARGEST / 2 / dbu)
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
        findings.append(f"guard ring has {in_metal1} gaps in its Metal1 and {in_activ} in its ptap, expected one in each")
    elif spiral.gaps == 0:
        findings.append("guard ring gaps in Metal1 and ptap are in different places, so the ring closes through the Cont")

    # trace the net
    names, labels = set(), set()
    for piece in metal1.each():
        name, found = nets.labels(inner_point(piece), dbu)
        names.add(name)
        labels |= found
    spiral.net = ",".join(sorted(labels)) if labels else ",".join(sorted(name or "none" for name in names))
    if not labels:
        findings.append(f"guard ring net {spiral.net} has no label, expected {NET}")
    elif NET not in labels:
        findings.append(f"guard ring is on net {spiral.net}, expected {NET}")
    elif len(labels) > 1:
        findings.append(f"guard ring net joins {NET} with {', '.join(sorted(labels - {NET}))}")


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

    # check each spiral
    found = []
    for ind in shapes["IND"].each():
        cells = sorted({name for point, name in named if ind.inside(point) and name.lower().startswith("inductor")})
        centre = ind.bbox().center()
        spiral = Spiral(",".join(cells) or "spiral", (round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
        check_ring(spiral, ind, shapes, nets, dbu)
        found.append(spiral)
    return spirals + sorted(found, key=lambda spiral: spiral.place)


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
