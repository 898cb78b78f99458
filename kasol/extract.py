"""Extraction of layouts with spirals"""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .inductor import Spiral, SpiralError, measure
from .layout.kit import LAYERS, LayoutError, library
from .spice import SpiceError, logical_lines, number, read_subckt

IND, IND_TEXT = LAYERS["IND"], LAYERS["IND.text"]
TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT = LAYERS["TopMetal1"], LAYERS["TopMetal1.pin"], LAYERS["TopMetal1.text"]
TERMINALS = ("LA", "LB")

# Conductors that only the spiral's own shapes may put inside its IND area, from the top down. Metal5 and
# below are kept out as well, because the cut-down copy can't couple them to the winding and the PCell marks
# every one of these levels no-fill there.
CONDUCTORS = [("TopMetal2", 134), ("TopVia2", 133), ("TopMetal1", 126), ("TopVia1", 125), ("Vmim", 129), ("MIM", 36),
              ("Metal5", 67), ("Via4", 66), ("Metal4", 50), ("Via3", 49), ("Metal3", 30), ("Via2", 29), ("Metal2", 10),
              ("Via1", 19), ("Metal1", 8), ("Cont", 6), ("GatPoly", 5), ("Activ", 1)]
PURPOSES = (0, 2, 22)  # drawing, pin and fill, all of which Magic reads as the conductor
MARKER = "KASOL MAGIC FINISHED"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


class ExtractError(RuntimeError):
    pass


@dataclass
class SpiralCell:
    """One inductor2 PCell variant of the layout and the abstract cell that stands in for it."""

    name: str
    spiral: Spiral
    pads: str = ""
    instances: int = 0
    farads: float = 0.0


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


# layout

def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"{gds}: no such file")
    library()
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise ExtractError(f"{gds} can't be read: {str(error).splitlines()[0]}") from None
    return layout


def top_cell(layout, name, gds):
    cell = layout.cell(name) if layout.has_cell(name) else None
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise ExtractError(f"{gds} has no cell {name} (its top cells: {names})")
    return cell


def is_spiral(cell):
    return cell.is_pcell_variant() and cell.pcell_declaration() is not None and cell.pcell_declaration().name() == "inductor2"


def find_spirals(layout, top):
    """The inductor2 variants under top. Any other cell that carries the IND layer is an error."""
    marker = layout.find_layer(*IND)
    found = []
    for index in [top.cell_index(), *sorted(top.called_cells())]:
        cell = layout.cell(index)
        if index != top.cell_index() and is_spiral(cell):
            try:
                found.append(SpiralCell(cell.name, measure(layout, cell)))
            except SpiralError as error:
                raise ExtractError(str(error)) from None
        elif marker is not None and not cell.shapes(marker).is_empty():
            raise ExtractError(f"cell {cell.name} carries the IND layer ({IND[0]}/{IND[1]}) but is no inductor2 PCell variant")
    return found


def placements(layout, top, spirals):
    """(spiral, transformation into top) of every placement of a spiral cell under top."""
    by_index = {layout.cell(spiral.name).cell_index(): spiral for spiral in spirals}
    found = []
    instances = top.begin_instances_rec()
    while not instances.at_end():
        index = instances.inst_cell().cell_index()
        if index in by_index:
            found.append((by_index[index], instances.trans() * instances.inst_trans()))
        instances.next()
    return found


def intruders(layout, top, spirals):
    """(layer, box in um, spiral, placement in um) of every piece of another cell's conductor inside a spiral's IND area.

    TopMetal1 on the spiral's own pins is allowed, since the leads out of the spiral start there.
    """
    placed = placements(layout, top, spirals)
    indexes = sorted({layout.cell(spiral.name).cell_index() for spiral in spirals})
    areas, pins = [], []
    for spiral, trans in placed:
        cell = layout.cell(spiral.name)
        area = db.Region(cell.shapes(layout.layer(*IND))).transformed(trans)
        if area.is_empty():
            raise ExtractError(f"cell {spiral.name} has no IND area ({IND[0]}/{IND[1]})")
        areas.append(area)
        pins.append(db.Region(cell.shapes(layout.layer(*TOPMETAL1_PIN))).transformed(trans))

    found = []
    for name, number in CONDUCTORS:
        for purpose in PURPOSES:
            layer = layout.find_layer(number, purpose)
            if layer is None:
                continue
            others = top.begin_shapes_rec(layer)
            others.unselect_cells(indexes)
            foreign = db.Region(others)
            own = [db.Region(layout.cell(spiral.name).shapes(layer)).transformed(trans) for spiral, trans in placed]

            # charge each piece to the placement whose area it enters
            for position, (spiral, trans) in enumerate(placed):
                region = foreign.dup()
                for other, shapes in enumerate(own):
                    if other != position:
                        region += shapes
                if number == TOPMETAL1[0]:
                    region -= pins[position]
                for piece in (region & areas[position]).each():
                    found.append((f"{name} ({number}/{purpose})", piece.bbox().to_dtype(layout.dbu), spiral.name,
                                  db.DPoint(trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)))
    return found


def check_clear(layout, top, spirals):
    found = intruders(layout, top, spirals)
    if found:
        layer, box, name, place = found[0]
        more = f" (and {len(found) - 1} more pieces)" if len(found) > 1 else ""
        raise ExtractError(f"{layer} at ({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g}) um lies inside the IND area "
                           f"of {name} placed at ({place.x:g}, {place.y:g}) um{more}. Only the spiral's own shapes, "
                           "and TopMetal1 on its pins, may be there.")


def terminal_pads(layout, cell):
    """{terminal: box} of a spiral's two TopMetal1 pins, named by the PCell's LA and LB texts."""
    pins = list(db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL1_PIN))).merged().each())
    texts = []
    found = cell.begin_shapes_rec(layout.layer(*IND_TEXT))
    while not found.at_end():
        if found.shape().is_text():
            texts.append(found.shape().text.transformed(found.trans()))
        found.next()
    pads = {}
    for pin in pins:
        inside = [text.string for text in texts if pin.bbox().contains(text.position())]
        if len(inside) == 1 and inside[0] in TERMINALS and inside[0] not in pads:
            pads[inside[0]] = pin.bbox()
    if sorted(pads) != sorted(TERMINALS) or len(pins) != 2:
        raise ExtractError(f"cell {cell.name} has {len(pins)} TopMetal1 pins, labelled {sorted(pads)}, "
                           f"expected two labelled {' and '.join(TERMINALS)}")
    return pads


def abstract_copy(layout, top, spirals, path):
    """Write top with each spiral cut down to its terminal pads and every other cell flattened into it."""
    metal, text = layout.layer(*TOPMETAL1), layout.layer(*TOPMETAL1_TEXT)
    kept = set()
    for spiral in spirals:
        cell = layout.cell(spiral.name)
        base = re.sub(r"\W", "_", spiral.name) + "_pads"
        spiral.pads = base
        suffix = 1
        while layout.has_cell(spiral.pads):
            spiral.pads, suffix = f"{base}{suffix}", suffix + 1
        pads = layout.create_cell(spiral.pads)
        for terminal, box in terminal_pads(layout, cell).items():
            pads.shapes(metal).insert(box)
            pads.shapes(text).insert(db.Text(terminal, box.center().x, box.center().y))
        kept.add(pads.cell_index())

        # move every placement of the spiral over to its pads
        for parent in list(cell.each_parent_cell()):
            for instance in list(layout.cell(parent).each_inst()):
                if instance.cell_index == cell.cell_index():
                    instance.cell_index = pads.cell_index()

    # drop the net names inside subcells, as sign-off does
    for index in top.called_cells():
        if index not in kept:
            for layer in layout.layer_indexes():
                layout.cell(index).shapes(layer).clear(db.Shapes.STexts)

    # flatten everything but the pads into top
    while others := [instance for instance in top.each_inst() if instance.cell_index not in kept]:
        for instance in others:
            instance.flatten(1)
    for instance in list(top.each_inst()):
        if instance.is_regular_array():
            instance.explode()
    for spiral in spirals:
        index = layout.cell(spiral.pads).cell_index()
        spiral.instances = sum(instance.cell_index == index for instance in top.each_inst())

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path


# Magic

def tcl_word(text):
    text = str(text)
    if re.fullmatch(r"[\w./+-]+", text):
        return text
    if re.search(r"[{}\\]", text):
        raise ExtractError(f"the name {text} can't be passed to Magic")
    return "{" + text + "}"


def magic_binary():
    given = os.environ.get("MAGIC")
    found = shutil.which(given or "magic")
    if not found:
        raise ExtractError(f"Magic ({given or 'magic'}) is not found" + ("" if given else " on PATH"))
    return found


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", MAGICRC)
    if not root or not path.is_file():
        raise ExtractError(f"the kit's Magic start-up file {path} is missing (PDK_ROOT={root})")
    return path


def run_magic(body, folder, name, log=print):
    """Run Tcl in Magic with the kit's technology in folder. It must print the marker, exit 0 and write no error."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / f"{name}.tcl"
    script.write_text("crashbackups stop\n"
                      f"if {{[catch {{\n{body}\n}} problem]}} {{ puts \"Error: $problem\" }} else {{ puts \"\\n{MARKER}\" }}\n"
                      "quit -noprompt\n")
    command = [magic_binary(), "-dnull", "-noconsole", "-rcfile", str(magic_rc()), script.name]
    log(f"extract: magic {name} in {folder}")
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except OSError as error:
        raise ExtractError(f"Magic can't be started: {error}") from None
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or not re.search(rf"^{MARKER}$", done.stdout, re.M):
        problem = next((line.strip() for line in done.stdout.splitlines() if line.startswith("Error")), "no error line")
        raise ExtractError(f"Magic {name} stopped (exit {done.returncode}, {problem}); see {folder / name}.log")
    return done.stdout


def load(cell):
    return (f"if {{[cellname list exists {tcl_word(cell)}] eq 0}} {{ error {{no cell {cell}}} }}\n"
            f"load {tcl_word(cell)}\nselect top cell\nexpand\n")


def read_magic(path):
    """Magic's SPICE output as {name in lower case: Subcircuit}. A line it can't place is an error."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"Magic wrote no netlist {path}")
    found, inside = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and inside is None and len(words) > 1:
            inside = Subcircuit(words[1], words[2:])
            found[words[1].lower()] = inside
        elif keyword == ".ends" and inside is not None:
            inside = None
        elif inside is not None and not keyword.startswith("."):
            inside.lines.append(line)
        elif keyword != ".end":
            raise ExtractError(f"{path}: unexpected line '{line[:80]}'")
    if inside is not None:
        raise ExtractError(f"{path}: .subckt {inside.name} has no .ends")
    return found


def substrate_of(ext):
    """The substrate node's name in one of Magic's .ext files."""
    ext = Path(ext)
    if not ext.is_file():
        raise ExtractError(f"Magic wrote no {ext}")
    found = re.search(r'^substrate "([^"]+)"', ext.read_text(errors="replace"), re.M)
    if not found:
        raise ExtractError(f"{ext} names no substrate")
    return found[1]


def capacitors(subcircuit, where):
    """(a, b, farads) of every capacitor."""
    found = []
    for line in subcircuit.lines:
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ExtractError(f"{where}: capacitor '{line}' has no value")
            try:
                found.append((words[1], words[2], number(words[3], words[0])))
            except SpiceError as error:
                raise ExtractError(f"{where}: {error}") from None
    return found


def winding_farads(subcircuit, substrate, name):
    """The capacitance of a spiral's winding to the substrate. The winding must be exactly one net."""
    ground = {substrate, substrate.rstrip("!")}
    pairs = capacitors(subcircuit, f"winding of {name}")
    nets = {node for a, b, _ in pairs for node in (a, b)} - ground
    total = sum(farads for a, b, farads in pairs if (a in ground) != (b in ground))
    if len(nets) != 1 or total <= 0:
        raise ExtractError(f"the winding of {name} is {len(nets)} nets with {total * 1e15:.4g} fF to the substrate {substrate}, "
                           "expected one net")
    return total


def reading(gds):
    return f"drc off\ngds readonly true\ngds read {tcl_word(Path(gds).resolve())}\n"


def measure_windings(gds, spirals, folder, log=print):
    """Extract each spiral cell alone, as drawn, and set its winding's capacitance to the substrate."""
    body = reading(gds)
    body += "extract do local\next2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\n"
    body += "extract no resistance\n"
    for index, spiral in enumerate(spirals):
        body += load(spiral.name) + f"extract all\next2spice -o winding{index}.spice\n"
    run_magic(body, folder, "windings", log)
    for index, spiral in enumerate(spirals):
        found = read_magic(Path(folder, f"winding{index}.spice")).get(spiral.name.lower())
        if found is None:
            raise ExtractError(f"Magic's winding{index}.spice holds no subcircuit {spiral.name}")
        spiral.farads = winding_farads(found, substrate_of(Path(folder, f"{spiral.name}.ext")), spiral.name)
        log(f"extract: {spiral.name} winding {spiral.farads * 1e15:.3f} fF to the substrate")


def wiring(gds, cell, spirals, folder, log=print):
    """Extract R and C of the abstract copy: (Magic's subcircuits, the substrate node)."""
    body = reading(gds)
    for spiral in spirals:
        body += load(spiral.pads) + "port makeall\nproperty LEFview TRUE\n"

    # keep the hierarchy, since a flat ext2spice leaves out the abstract cells' calls
    body += load(cell) + "\n".join([
        "extract do local", "ext2spice lvs", "ext2spice hierarchy on", "ext2spice subcircuit top on", "ext2spice cthresh 0",
        "extresist simplify off", "port makeall", "extract all", "extresist threshold 0", "extresist tolerance 1e-6",
        "extresist all", "ext2spice extresist on", f"ext2spice -o {tcl_word(cell)}.spice"])
    run_magic(body, folder, "wiring", log)
    return read_magic(Path(folder, f"{cell}.spice")), substrate_of(Path(folder, f"{cell}.ext"))


# netlist

def assemble(cell, ports, found, substrate, spirals, heading, log=print):
    """The lines of the project's own extracted netlist, from Magic's subcircuits."""
    top = found.get(cell.lower())
    if top is None:
        raise ExtractError(f"Magic's netlist holds no subcircuit {cell}")
    named = {port.lower(): port for port in top.ports}
    if missing := [port for port in ports if port.lower() not in named]:
        raise ExtractError(f"the schematic's port {', '.join(missing)} is missing from the extracted netlist "
                           f"(Magic's ports: {' '.join(top.ports) or 'none'})")
    by_pads = {spiral.pads.lower(): spiral for spiral in spirals}
    black_boxes = {name for name, part in found.items() if not part.lines and name != cell.lower()}

    nodes = set(top.ports)
    lines, devices, windings, calls, loops = [], [], [], {spiral.pads: 0 for spiral in spirals}, 0
    for line in top.lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        nodes.update(plain[:-1])
        model = plain[-1].lower() if words[0][0] in "Xx" and plain else None
        if words[0][0] in "RrCc" and len(plain) >= 2 and plain[0] == plain[1]:
            loops += 1
            continue
        if model not in by_pads and model not in black_boxes:
            lines.append(line)
            continue
        spiral = by_pads.get(model)
        if spiral is None:
            raise ExtractError(f"Magic's black-box call {words[0]} of {plain[-1]} has no matching spiral")
        order = [port.upper() for port in found[spiral.pads.lower()].ports]
        if sorted(order) != sorted(TERMINALS) or len(plain) != 3:
            raise ExtractError(f"Magic's call {words[0]} of {spiral.pads} is on {' '.join(plain[:-1])} for ports {' '.join(order)}")
        at = dict(zip(order, plain[:2]))
        name = words[0].replace(spiral.pads, re.sub(r"_pads\d*$", "", spiral.pads))
        shape, half = spiral.spiral, spiral.farads / 2
        devices.append(f"{name} {at['LA']} {at['LB']} {substrate} inductor2 "
                       f"w={shape.w:g}u s={shape.s:g}u d={shape.d:g}u nr_r={shape.nr_r}")
        windings += [f"C{name[1:]}_{terminal.lower()} {at[terminal]} {substrate} {half * 1e15:.6g}f" for terminal in TERMINALS]
        calls[spiral.pads] += 1
    for spiral in spirals:
        if calls[spiral.pads] != spiral.instances:
            raise ExtractError(f"Magic wrote {calls[spiral.pads]} calls of {spiral.pads}, but the layout places "
                               f"{spiral.instances} of {spiral.name}")
    if substrate not in nodes:
        raise ExtractError(f"the substrate node {substrate} is on no element of Magic's netlist")
    if substrate.lower() not in {port.lower() for port in ports}:
        raise ExtractError(f"the substrate node {substrate} is no port of {cell} ({' '.join(ports)}), "
                           "so the layout has no substrate tie to a port")

    # Magic names the top cell's port and the pad cell's port as one node, so the metal between them comes out as a
    # resistor from that node to itself.
    if loops:
        log(f"extract: left out {loops} elements that Magic wrote from a node to itself")

    text = [heading]
    for name, part in found.items():
        if name != cell.lower() and name not in black_boxes:
            text += [f".subckt {part.name} {' '.join(part.ports)}", *part.lines, ".ends", ""]
    text += [f".subckt {cell} {' '.join(named[port.lower()] for port in ports)}", *lines, *devices, *windings, f".ends {cell}"]
    return text


def substrate_node(found, cell, substrate):
    """Magic's substrate as it is named in the netlist, with or without its global mark."""
    top = found.get(cell.lower())
    words = {word for line in (top.lines if top else []) for word in line.split()} | set(top.ports if top else [])
    return next((name for name in (substrate, substrate.rstrip("!")) if name in words), substrate.rstrip("!"))


def extract(gds, schematic, cell, out, work, command="python -m kasol.extract", log=print):
    out, work = Path(out), Path(work)
    out.unlink(missing_ok=True)
    ports, _ = read_subckt(schematic, cell)
    log(f"extract: {cell} ports {' '.join(ports)} from {schematic}")

    # find the spirals
    layout = read_layout(gds)
    top = top_cell(layout, cell, gds)
    spirals = find_spirals(layout, top)
    log(f"extract: {len(spirals)} spiral cells in {cell}")
    for spiral in spirals:
        shape = spiral.spiral
        log(f"extract: {spiral.name} w={shape.w:g} s={shape.s:g} d={shape.d:g} nr_r={shape.nr_r} (um)")

    # refuse anything but the spiral inside its IND area
    check_clear(layout, top, spirals)
    log(f"extract: {len(placements(layout, top, spirals))} spiral placements clear of other shapes")

    # cut the spirals down to their pads
    work.mkdir(parents=True, exist_ok=True)
    copy = abstract_copy(layout, top, spirals, work / f"{cell}_abstract.gds")
    for spiral in spirals:
        log(f"extract: {spiral.name} placed {spiral.instances} times, stands in as {spiral.pads}")
    log(f"extract: wrote {copy}")

    # run Magic
    if spirals:
        measure_windings(gds, spirals, work / "windings", log)
    found, substrate = wiring(copy, cell, spirals, work / "wiring", log)
    substrate = substrate_node(found, cell, substrate)
    log(f"extract: substrate node {substrate}")

    # write the netlist
    lines = assemble(cell, ports, found, substrate, spirals, f"* {cell}, generated by {command}", log)
    elements = Subcircuit(cell, [], [line for line in lines if line[:1] in "Cc"])
    total = sum(farads for a, b, farads in capacitors(elements, cell) if a != b)
    winding = sum(spiral.farads * spiral.instances for spiral in spirals)
    log(f"extract: {total * 1e15:.3f} fF in all, {winding * 1e15:.3f} fF of it in windings")
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(out)
    log(f"extract: wrote {out}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m kasol.extract",
                                     description="Write the extracted netlist of a cell whose layout holds inductor2 spirals.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="folder for Magic's files (default build/extract/CELL)")
    args = parser.parse_args(argv)
    work = Path(args.work or f"build/extract/{args.cell}")
    command = " ".join(["python -m kasol.extract", *map(shlex.quote, argv)])
    try:
        extract(Path(args.gds), Path(args.schematic), args.cell, Path(args.out), work, command)
    except (ExtractError, LayoutError, SpiceError, SpiralError) as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
