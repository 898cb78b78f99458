"""Legal inductor2 table"""

import argparse
import hashlib
import math
import sys
import time
from pathlib import Path

import klayout.db as db

from . import inductor
from .inductor import TABLE, TABLE_COLUMNS, SpiralError
from .layout.kit import GRID, LayoutError, library, pcell

COMMAND = "python -m kasol.spiral_table"

WIDTHS = (3, 4, 5, 6, 7, 8, 10, 12)
SPACES = (2.1, 3)
TURNS = tuple(range(1, 9))
OUTER = 320.0
STEP = 5.0

# The PCell declares Dmin = 15.48u and clamps anything below its own minimum for w, s and nr_r, so the asked d
# starts there and every smaller asked value would only repeat the clamped drawing.
D_DECLARED = 15.48


# legality

def faults(layout, cell, grid=GRID):
    """Every vertex off the grid and every edge that is not at 0, 45 or 90 degrees, per merged layer.

    Texts are skipped. A missing cell, a database unit that does not divide the grid or a cell that draws
    nothing is an error, never a pass.
    """
    if layout is None or cell is None:
        raise SpiralError("no layout or no cell to check")
    if not isinstance(layout, db.Layout) or not isinstance(cell, db.Cell):
        raise SpiralError(f"cannot check {cell!r} in {layout!r}")
    if cell.layout() is None or cell.layout().cell(cell.cell_index()) is None or cell.layout() is not layout:
        raise SpiralError(f"cell {cell.name} is not in the layout")
    step = grid / layout.dbu
    if step < 1 - 1e-9 or abs(step - round(step)) > 1e-6:
        raise SpiralError(f"grid {grid} um is not a whole number of database units ({layout.dbu} um)")
    step = round(step)

    found, drawn = [], False
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        drawn = True
        info = layout.get_info(index)
        layer = f"{info.layer}/{info.datatype}"
        for edge in region.merged().edges().each():
            for point in (edge.p1, edge.p2):
                if point.x % step or point.y % step:
                    where = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
                    found.append(f"{layer} vertex {where} off the {grid * 1000:g} nm grid")
            dx, dy = abs(edge.dx()), abs(edge.dy())
            if dx and dy and dx != dy:
                found.append(f"{layer} edge {edge.to_dtype(layout.dbu)} at {math.degrees(math.atan2(dy, dx)):.4f} degrees")
    if not drawn:
        raise SpiralError(f"cell {cell.name} draws no shapes")
    return sorted(set(found))


# drawing and measurement

def draw(layout, w, s, nr_r, d_asked):
    return pcell(layout, "inductor2", {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d_asked:g}u", "nr_r": int(nr_r)})


def signature(layout, cell):
    """A digest of every merged layer, equal for two variants exactly when they draw the same shapes."""
    digest = hashlib.sha1()
    for index in sorted(layout.layer_indexes(), key=lambda index: str(layout.get_info(index))):
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        digest.update(f"{layout.get_info(index)}:{sorted(str(polygon) for polygon in region.each())}".encode())
    return digest.hexdigest()


def winding(layout, cell, spiral):
    """The TopMetal2 area in um2, and the winding length in um as the TopMetal2 area inside the winding over w.

    The winding is the square of side dout at the top of the TopMetal2 extent, which leaves out the TopMetal2
    leads that a single turn draws below it.
    """
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*inductor.TOPMETAL2))).merged()
    box = metal.bbox()
    side = box.width()
    inside = metal & db.Region(db.Box(box.left, box.top - side, box.right, box.top))
    area = metal.area() * layout.dbu ** 2
    return area, inside.area() * layout.dbu ** 2 / spiral.w


# rows

def row(layout, w, s, nr_r, d_asked):
    """(signature, fields, dout) of one drawing, with the fields as the table writes them.

    The fields are None for an illegal drawing, and "model" for a legal one whose loss is too high for the
    skin-effect ladder to leave a main inductance.
    """
    cell = draw(layout, w, s, nr_r, d_asked)
    spiral = inductor.measure(layout, cell)
    key = signature(layout, cell)
    if faults(layout, cell):
        return key, None, spiral.dout
    try:
        quality = inductor.quality(spiral)
    except SpiralError:
        return key, "model", spiral.dout
    area, length = winding(layout, cell, spiral)
    fields = [f"{w:g}", f"{s:g}", f"{nr_r}", f"{d_asked:g}", f"{spiral.d:.3f}", f"{spiral.dout:.3f}", f"{area:.1f}",
              f"{length:.1f}", f"{inductor.inductance(spiral) * 1e9:.4f}", f"{inductor.resistance(spiral):.4f}",
              f"{quality:.3f}", f"{inductor.winding_capacitance(spiral) * 1e15:.2f}"]
    return key, fields, spiral.dout


def asked(outer=OUTER):
    """Asked d in um: the declared minimum, then the multiples of STEP above it."""
    values = [D_DECLARED]
    value = math.floor(D_DECLARED / STEP) * STEP + STEP
    while value <= outer:
        values.append(value)
        value += STEP
    return values


def distinct(drawings):
    """The fields of each distinct drawing with its smallest asked d, in order of asked d.

    drawings holds (signature, asked d, fields) in any order.
    """
    smallest = {}
    for key, d_asked, fields in drawings:
        if key not in smallest or d_asked < smallest[key][0]:
            smallest[key] = (d_asked, fields)
    return [fields for _d_asked, fields in sorted(smallest.values(), key=lambda pair: pair[0])]


def group(w, s, nr_r, outer=OUTER):
    """The legal rows of one w, s and nr_r within the outer size, each drawing once.

    Returns the rows and the counts of drawings, legal drawings and distinct legal drawings left out because the
    model cannot represent them.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    kept, lossy, drawn, legal = [], set(), 0, 0
    for d_asked in asked(outer):
        key, fields, dout = row(layout, w, s, nr_r, d_asked)
        if dout > outer:
            break
        drawn += 1
        if fields is None:
            continue
        legal += 1
        if fields == "model":
            lossy.add(key)
        else:
            kept.append((key, d_asked, fields))
    return distinct(kept), drawn, legal, len(lossy)


def generate(widths=WIDTHS, spaces=SPACES, turns=TURNS, outer=OUTER, log=print):
    library()
    rows, start = [], time.monotonic()
    for w in widths:
        for s in spaces:
            for nr_r in turns:
                found, drawn, legal, lossy = group(w, s, nr_r, outer)
                rows.extend(found)
                log(f"spiral_table: w={w:g} s={s:g} nr_r={nr_r}: {drawn} drawn within {outer:g} um, {legal} legal, "
                    f"{len(found)} kept, {lossy} beyond the model ({time.monotonic() - start:.0f} s)")
    return rows


def write(path, rows, command):
    """Write the table through a temporary name, so a failed run leaves no partial table behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    lines = [f"# generated by {command}; legal inductor2 drawings of the SG13_dev PCell with the model of kasol/inductor.py",
             ",".join(TABLE_COLUMNS)] + [",".join(fields) for fields in rows]
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Draw inductor2 over the LNA's range and keep the legal sets.")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--widths", type=float, nargs="+", default=WIDTHS, help="w values in um")
    parser.add_argument("--spaces", type=float, nargs="+", default=SPACES, help="s values in um")
    parser.add_argument("--turns", type=int, nargs="+", default=TURNS)
    parser.add_argument("--outer", type=float, default=OUTER, help="largest dout in um")
    args = parser.parse_args(argv)

    command = COMMAND + "".join(f" {arg}" for arg in (argv if argv is not None else sys.argv[1:]))
    try:
        rows = generate(args.widths, args.spaces, args.turns, args.outer)
        if not rows:
            raise SpiralError("no legal inductor2 in the range")
        path = write(args.out, rows, command)
    except (LayoutError, SpiralError) as error:
        print(f"spiral_table: error: {error}", file=sys.stderr)
        return 1
    print(f"spiral_table: wrote {len(rows)} rows to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
