"""SG13G2 drawing kit"""

import os
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "nBuLay": (32, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0), "IND": (27, 0), "IND.text": (27, 25), "PWell.block": (46, 21),
}

# Rules that the drawing below relies on, in um
CONT, CONT_SPACE, CONT_IN_ACTIV, CONT_IN_POLY = 0.16, 0.18, 0.07, 0.07

# isolated p-well: ptap ring width, NWell ring width, ntap ring width, ptap ring to NWell, nBuLay inset, um
PTAP, NWELL, NTAP = 0.60, 2.00, 0.60
PTAP_TO_NWELL = 0.60
NBL_INSET = 1.00
VIA1, VIA1_ENDCAP = 0.19, 0.05
PSD_OVER_ACTIV = 0.03


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def library():
    """The kit's SG13_dev PCell library, loaded from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/klayout/python")
    if not folder.is_dir():
        raise LayoutError(f"the kit's KLayout Python folder {folder} is missing")
    for path in (folder, folder / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        raise LayoutError("the kit did not register the SG13_dev library")
    return found


def pcell(layout, name, params):
    """A kit PCell variant; a name the library lacks or a parameter it refuses stops the build."""
    source = library().layout()
    if name not in source.pcell_names():
        raise LayoutError(f"the SG13_dev library has no PCell '{name}'")
    declared = {param.name: param.type for param in source.pcell_declaration(name).get_parameters()}
    if unknown := sorted(set(params) - set(declared)):
        raise LayoutError(f"PCell '{name}' has no parameter {', '.join(unknown)}")

    # give integers as integers, since the spiral's nr_r fails as a string
    values = {}
    for key, value in params.items():
        if declared[key] == db.PCellParameterDeclaration.TypeInt:
            if str(value).strip().lstrip("-").isdigit():
                values[key] = int(value)
            else:
                raise LayoutError(f"PCell '{name}' takes a whole number for {key}, not {value}")
        else:
            values[key] = str(value)
    try:
        cell = layout.create_cell(name, "SG13_dev", values)
    except Exception as error:
        raise LayoutError(f"PCell '{name}' refused {params}: {error}") from error
    if cell is None or cell.bbox().empty():
        raise LayoutError(f"PCell '{name}' drew nothing for {params}")
    return cell


class Drawing:
    """A top cell with the kit's layers, and the shapes this project draws by hand."""

    def __init__(self, name):
        self.library = library()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.placed = []

    def pcell(self, name, **params):
        return pcell(self.layout, name, params)

    def place(self, cell, x, y, rotation=0):
        """Place a cell with its origin at (x, y) um. DTrans(x, y) with two numbers would be a rotation and a mirror."""
        self.placed.append((cell.name, snap(x), snap(y), rotation))
        trans = db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left < GRID or top - bottom < GRID:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        self.top.shapes(self.layer[layer]).insert(db.DBox(left, bottom, right, top))

    def ring(self, layer, x1, y1, x2, y2, width):
        """A closed rectangular ring whose outer edge is the given box."""
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def contacts(self, x1, y1, x2, y2):
        """A row or column of contacts centred in the box, with the least pitch."""
        pitch = CONT + CONT_SPACE + 0.02
        along_x = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if along_x else (y2 - y1)
        count = max(1, int((length - CONT) / pitch) + 1)
        start = (length - CONT - (count - 1) * pitch) / 2
        for index in range(count):
            offset = start + index * pitch
            if along_x:
                x, y = x1 + offset, (y1 + y2 - CONT) / 2
            else:
                x, y = (x1 + x2 - CONT) / 2, y1 + offset
            x, y = snap(x), snap(y)
            self.box("Cont", x, y, x + CONT, y + CONT)

    def via1(self, x, y, metal1=True):
        """One Via1 at (x, y) with Metal1 and Metal2 pads that meet the endcap and area rules.

        Leave out the Metal1 pad where the via lands on a kit pad that already encloses it.
        """
        half = VIA1 / 2
        pad = 0.15
        self.box("Via1", x - half, y - half, x + half, y + half)
        if metal1:
            self.box("Metal1", x - pad, y - pad, x + pad, y + pad)
        pad2 = max(pad, 0.2)
        self.box("Metal2", x - pad2, y - pad2, x + pad2, y + pad2)

    def vias(self, cut, x1, y1, x2, y2, below=None, above=None):
        """An array of Via1 or Via2 filling the box, with the metals below and above drawn over the box.

        The box is shrunk by the endcap on every side, so any metal that covers the box encloses the cuts.
        """
        pitch = VIA1 + 0.30
        inner = (x1 + VIA1_ENDCAP, y1 + VIA1_ENDCAP, x2 - VIA1_ENDCAP, y2 - VIA1_ENDCAP)
        columns = max(1, int((inner[2] - inner[0] - VIA1) / pitch) + 1)
        rows = max(1, int((inner[3] - inner[1] - VIA1) / pitch) + 1)
        if inner[2] - inner[0] < VIA1 - 1e-9 or inner[3] - inner[1] < VIA1 - 1e-9:
            raise LayoutError(f"no room for a {cut} in ({x1}, {y1}; {x2}, {y2})")
        x0 = (inner[0] + inner[2] - VIA1 - (columns - 1) * pitch) / 2
        y0 = (inner[1] + inner[3] - VIA1 - (rows - 1) * pitch) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                self.box(cut, x, y, x + VIA1, y + VIA1)
        for metal in (below, above):
            if metal:
                self.box(metal, x1, y1, x2, y2)

    def tap_ring(self, kind, x1, y1, x2, y2, width, gap=0):
        """A p+ (ptap) or n+ (ntap) diffusion ring with contacts all round and Metal1 over it.

        A gap cuts the bottom side once through its middle.
        """
        if gap:
            middle = snap((x1 + x2) / 2)
            bottom = [(x1, y1, snap(middle - gap / 2), y1 + width), (snap(middle + gap / 2), y1, x2, y1 + width)]
        else:
            bottom = [(x1, y1, x2, y1 + width)]
        for side in (*bottom, (x1, y2 - width, x2, y2),
                     (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
            self.tap_strip(*side, kind=kind)

    def tap_strip(self, x1, y1, x2, y2, kind="ptap"):
        """One straight p+ (ptap) or n+ (ntap) tie with a row of contacts and Metal1 over it."""
        inset = CONT_IN_ACTIV + 0.03
        self.box("Activ", x1, y1, x2, y2)
        if kind == "ptap":
            grow = PSD_OVER_ACTIV + 0.02
            self.box("pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        self.box("Metal1", x1, y1, x2, y2)
        self.contacts(x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def isolated_well(self, inner):
        """An nBuLay-isolated p-well around the box inner: a ptap ring that carries the bulk, an NWell ring with an
        ntap ring on it, and nBuLay under both. Returns the (left, bottom, right, top) of the ptap ring, the NWell
        ring's inner and outer edges and the ntap ring."""
        ptap = (inner[0] - PTAP, inner[1] - PTAP, inner[2] + PTAP, inner[3] + PTAP)
        self.tap_ring("ptap", *ptap, PTAP)
        well_in = (ptap[0] - PTAP_TO_NWELL, ptap[1] - PTAP_TO_NWELL, ptap[2] + PTAP_TO_NWELL, ptap[3] + PTAP_TO_NWELL)
        well_out = (well_in[0] - NWELL, well_in[1] - NWELL, well_in[2] + NWELL, well_in[3] + NWELL)
        self.ring("NWell", *well_out, NWELL)
        inset = (NWELL - NTAP) / 2
        ntap = (well_out[0] + inset, well_out[1] + inset, well_out[2] - inset, well_out[3] - inset)
        self.tap_ring("ntap", *ntap, NTAP)
        self.box("nBuLay", well_out[0] + NBL_INSET, well_out[1] + NBL_INSET, well_out[2] - NBL_INSET,
                 well_out[3] - NBL_INSET)
        return ptap, well_in, well_out, ntap

    def label(self, metal, text, x, y, pin=True):
        """A net name on metal; a port also gets a small box on the metal's pin layer."""
        self.top.shapes(self.layer[f"{metal}.text"]).insert(db.DText(text, snap(x), snap(y)))
        if pin:
            self.box(f"{metal}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def area_um2(self):
        box = self.top.dbbox()
        return box.width() * box.height()

    def write(self, path):
        """Write the GDS through a temporary name, so a failed build leaves no stale layout behind."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.stem + ".partial" + path.suffix)
        self.layout.write(str(partial))
        partial.replace(path)
        return path


def off_grid(layout, cell, grid=GRID):
    """Every shape under cell, flattened, whose vertices leave the grid: [(layer, box)]."""
    step = round(grid / layout.dbu)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon
            if polygon is None:
                continue
            polygon = polygon.transformed(shape.trans())
            if any(point.x % step or point.y % step for point in polygon.each_point_hull()):
                found.append((f"{info.layer}/{info.datatype}", polygon.bbox().to_dtype(layout.dbu)))
    return found
