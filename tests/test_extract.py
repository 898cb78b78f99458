"""Extraction tests for layouts with spirals"""

import os
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kasol import extract
from kasol.inductor import Spiral, measure, winding_capacitance
from kasol.layout import spiral_ld
from kasol.layout.kit import Drawing, library
from kasol.spice import number, read_subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCHEMATIC = CASES / "extract_two_spirals.spice"
CELL = "two_spirals"

# asked parameters, x of the spiral's origin and its ports (LA, LB)
SPIRALS = [
    ({"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 3}, 0, ("A", "B")),
    ({"w": "6u", "s": "2.1u", "d": "80u", "nr_r": 5}, 250, ("C", "D")),
]
PAD_X = 15.075  # the first spiral's pins are centred at -15.075 (LA) and +15.075 (LB) um
PAD_HALF = 2.5


def pins(layout, cell):
    """The boxes in um of a spiral's two TopMetal1 pins, LA first."""
    found = db.Region(cell.shapes(layout.layer(126, 2))).each()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found), key=lambda box: box.center().x)


def draw_two_spirals(path, tap=True):
    """Two spirals with TopMetal1 stubs from their pads to port labels, and a small ptap labelled VSS.

    The tap is kept small because Magic's resistance extraction of a full guard ring takes over a minute.
    Without the tap, VSS is a bare Metal1 ring that reaches nothing.
    """
    drawing = Drawing(CELL)
    for params, x, ports in SPIRALS:
        cell = drawing.layout.create_cell("inductor2", "SG13_dev", params)
        drawing.place(cell, x, 0)
        for pin, port in zip(pins(drawing.layout, cell), ports):
            drawing.box("TopMetal1", x + pin.left, pin.top, x + pin.right, -20)
            drawing.label("TopMetal1", port, x + pin.center().x, -18)
    if tap:
        drawing.tap_ring("ptap", -60, -40, -50, -30, 1)
    else:
        drawing.ring("Metal1", -60, -40, -50, -30, 1)
    drawing.label("Metal1", "VSS", -59.5, -35)
    return drawing.write(path)


def run(gds, out, work, schematic=SCHEMATIC, cell=CELL, magic=None):
    env = dict(os.environ)
    if magic:
        env["MAGIC"] = str(magic)
    done = subprocess.run([sys.executable, "-m", "kasol.extract", "--gds", str(gds), "--schematic", str(schematic),
                           "--cell", cell, "--out", str(out), "--work", str(work)],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    print(done.stdout, done.stderr)
    return done


def whole_layout_farads(gds, folder):
    """Magic's capacitance of the unmodified layout, flattened and extracted without resistance as sign-off does."""
    library()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    top.flatten(True)
    flat = Path(folder) / "flat.gds"
    flat.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(str(flat), options)
    body = (f"drc off\ngds read {extract.tcl_word(flat)}\n" + extract.load(CELL) + "extract do local\next2spice lvs\next2spice hierarchy off\n"
            "ext2spice subcircuit top on\next2spice cthresh 0\nextract no resistance\nextract all\next2spice -o flat.spice")
    extract.run_magic(body, Path(folder) / "magic", "whole")
    found = extract.read_magic(Path(folder) / "magic/flat.spice")[CELL]
    return sum(farads for a, b, farads in extract.capacitors(found, "whole layout") if a != b)


def elements(text):
    """{name: (nodes, value or model, params)} of the lines inside the top subcircuit."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == CELL:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (plain[:-1], plain[-1], params)
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    gds = draw_two_spirals(folder / "two_spirals.gds")
    out = folder / "out/two_spirals.spice"
    done = run(gds, out, folder / "work")
    assert done.returncode == 0, done.stderr
    return gds, out, out.read_text(), done.stdout, folder


@pytest.fixture(scope="module")
def drawn(extracted):
    """{ports: Spiral} as measured on the test layout."""
    gds = extracted[0]
    library()
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for instance in layout.cell(CELL).each_inst():
        x = round(instance.dcplx_trans.disp.x)
        ports = next(ports for _, origin, ports in SPIRALS if origin == x)
        found[ports] = measure(layout, instance.cell)
    return found


# spirals

def test_each_spiral_is_an_inductor2_with_its_own_parameters(extracted, drawn):
    calls = {tuple(nodes): params for nodes, model, params in elements(extracted[2]).values() if model == "inductor2"}
    assert len(calls) == 2, f"inductor2 calls: {calls}"
    schematic = {tuple(instance.nodes): instance for instance in read_subckt(SCHEMATIC, CELL)[1]}
    for (la, lb), spiral in drawn.items():
        params = calls.get((la, lb, "VSS"))
        assert params is not None, f"no inductor2 on {la} {lb} VSS, found {sorted(calls)}"
        print(f"  {la} {lb}: {params}, drawn {spiral}")
        assert number(params["nr_r"]) == spiral.nr_r
        for key in ("w", "s", "d"):
            assert number(params[key]) * 1e6 == pytest.approx(getattr(spiral, key), abs=1e-3)
            wanted = schematic[(la, lb, "VSS")].value(key)
            assert abs(number(params[key]) / wanted - 1) <= 0.01, f"{key}={params[key]} against {wanted:g} in the schematic"
    assert drawn[("A", "B")] != drawn[("C", "D")]


def test_each_spiral_has_its_own_winding_capacitance(extracted):
    found = elements(extracted[2])
    windings = {}
    for name, (nodes, model, _params) in found.items():
        if model == "inductor2":
            pair = [found[f"C{name[1:]}_{terminal}"] for terminal in ("la", "lb")]
            assert [nodes for nodes, *_ in pair] == [[nodes[0], "VSS"], [nodes[1], "VSS"]]
            halves = [number(value) for _, value, _ in pair]
            assert halves[0] == halves[1] > 0
            windings[nodes[0]] = sum(halves)
    print(f"  winding of the small spiral {windings['A'] * 1e15:.3f} fF, of the large one {windings['C'] * 1e15:.3f} fF")
    assert windings["C"] > windings["A"]


def test_capacitance_estimate_against_magic(extracted, drawn):
    # the optimiser's estimate from area and outline must follow Magic's winding figure on both spirals
    found = elements(extracted[2])
    for (la, _lb), spiral in drawn.items():
        name = next(name for name, (nodes, model, _) in found.items() if model == "inductor2" and nodes[0] == la)
        magic = sum(number(found[f"C{name[1:]}_{terminal}"][1]) for terminal in ("la", "lb"))
        estimate = winding_capacitance(spiral)
        print(f"  {spiral}: estimate {estimate * 1e15:.2f} fF, Magic {magic * 1e15:.2f} fF")
        assert abs(estimate / magic - 1) < 0.1


def test_netlist_holds_half_of_what_magic_finds(extracted):
    gds, _out, text, _stdout, folder = extracted
    whole = whole_layout_farads(gds, folder / "whole")
    held = sum(number(value) for name, (nodes, value, _) in elements(text).items() if name[0] in "Cc" and nodes[0] != nodes[1])
    print(f"  netlist {held * 1e15:.3f} fF, Magic on the whole layout {whole * 1e15:.3f} fF")
    assert whole > 0
    assert held >= whole / 2


# shapes over a spiral

VIA = ((133, 0), db.DBox(-PAD_X - 0.45, 32.05, -PAD_X + 0.45, 32.95))  # TopVia2 from the LA lead up to the outer turn
STUB_PAST_PIN = ((126, 0), db.DBox(-PAD_X - PAD_HALF, -20, -PAD_X + PAD_HALF, 1.005))
ORIENTATIONS = [(1, False), (2, False), (0, True), (3, True)]


def stubs():
    """The project's TopMetal1 stubs, from the top of each pin down out of the IND area."""
    return [((126, 0), db.DBox(x - PAD_HALF, -20, x + PAD_HALF, 1)) for x in (-PAD_X, PAD_X)]


def spiral_layout(folder, shapes, rotation=0, mirror=False, origin=(0, 0)):
    """The first spiral placed in the top cell, with shapes given in the spiral's own frame and drawn in the top cell."""
    drawing = Drawing(CELL)
    cell = drawing.layout.create_cell("inductor2", "SG13_dev", SPIRALS[0][0])
    trans = db.DTrans(rotation, mirror, db.DVector(*origin))
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    for layer, box in shapes:
        drawing.top.shapes(drawing.layout.layer(*layer)).insert(box.transformed(trans))
    return drawing.write(Path(folder) / "intruded.gds"), trans


def intruders_of(gds, cell=CELL):
    """(layer, box, spiral, placement) of each shape found inside a spiral's IND area, boxes rounded to the nm."""
    layout = extract.read_layout(gds)
    top = extract.top_cell(layout, cell, gds)
    found = extract.intruders(layout, top, extract.find_spirals(layout, top))
    for layer, box, name, place in found:
        print(f"  {layer} at {box} in {name} at {place}")
    return [(layer, rounded(box), name, place) for layer, box, name, place in found]


def rounded(box):
    return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("shapes, hits", [
    ([], []),
    (stubs(), []),
    (stubs() + [VIA], [("TopVia2 (133/0)", (-15.525, 32.05, -14.625, 32.95))]),
    (stubs() + [((134, 0), db.DBox(-100, 88, -60, 92))], [("TopMetal2 (134/0)", (-91.61, 88, -60, 92))]),
    (stubs() + [STUB_PAST_PIN], [("TopMetal1 (126/0)", (-17.575, 1, -12.575, 1.005))]),
    (stubs() + [((126, 2), db.DBox(PAD_X - 1, 1, PAD_X + 1, 3))], [("TopMetal1 (126/2)", (14.075, 1, 16.075, 3))]),
    (stubs() + [((125, 0), db.DBox(-15.285, 0.2, -14.865, 0.62))], [("TopVia1 (125/0)", (-15.285, 0.2, -14.865, 0.62))]),
    (stubs() + [((67, 0), db.DBox(-10, 60, 10, 70))], [("Metal5 (67/0)", (-10, 60, 10, 70))]),
    (stubs() + [((8, 0), db.DBox(-10, 60, 10, 70))], [("Metal1 (8/0)", (-10, 60, 10, 70))]),
    ([((134, 0), db.DBox(-100, 80, -91.61, 90))], []),
    ([((134, 0), db.DBox(-100, 80, -91.605, 90))], [("TopMetal2 (134/0)", (-91.61, 80, -91.605, 90))]),
], ids=["bare", "stubs", "via", "strip", "stub past pin", "pin", "topvia1", "metal5", "metal1", "abutting", "one step in"])
def test_shapes_inside_the_ind_area(tmp_path, shapes, hits):
    gds, _trans = spiral_layout(tmp_path, shapes)
    found = intruders_of(gds)
    assert [(layer, box) for layer, box, *_ in found] == hits


@pytest.mark.parametrize("rotation, mirror", ORIENTATIONS)
def test_turned_spiral_with_stubs(tmp_path, rotation, mirror):
    gds, _trans = spiral_layout(tmp_path, stubs(), rotation, mirror, (40, -25))
    assert intruders_of(gds) == []
    gds, trans = spiral_layout(tmp_path, stubs() + [VIA], rotation, mirror, (40, -25))
    assert [(layer, box) for layer, box, *_ in intruders_of(gds)] == [("TopVia2 (133/0)", rounded(VIA[1].transformed(trans)))]


def test_spiral_inside_a_subcell(tmp_path):
    drawing = Drawing(CELL)
    holder = drawing.layout.create_cell("holder")
    cell = drawing.layout.create_cell("inductor2", "SG13_dev", SPIRALS[0][0])
    inner, outer = db.DTrans(1, False, db.DVector(10, 5)), db.DTrans(0, True, db.DVector(100, 0))
    holder.insert(db.DCellInstArray(cell.cell_index(), inner))
    drawing.top.insert(db.DCellInstArray(holder.cell_index(), outer))
    for layer, box in stubs():
        holder.shapes(drawing.layout.layer(*layer)).insert(box.transformed(inner))
    layer, box = VIA
    drawing.top.shapes(drawing.layout.layer(*layer)).insert(box.transformed(outer * inner))
    found = intruders_of(drawing.write(tmp_path / "nested.gds"))
    assert [(layer, box) for layer, box, *_ in found] == [("TopVia2 (133/0)", rounded(VIA[1].transformed(outer * inner)))]


def test_spiral_array_member(tmp_path):
    drawing = Drawing(CELL)
    cell = drawing.layout.create_cell("inductor2", "SG13_dev", SPIRALS[0][0])
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(300, 0), db.DVector(0, 400), 2, 2))
    drawing.top.shapes(drawing.layout.layer(*VIA[0])).insert(VIA[1].moved(300, 400))
    found = intruders_of(drawing.write(tmp_path / "array.gds"))
    assert [(box, place) for _layer, box, _name, place in found] == [(rounded(VIA[1].moved(300, 400)), db.DPoint(300, 400))]


@pytest.mark.parametrize("intruded", [0, 1])
def test_shape_is_charged_to_its_own_spiral(tmp_path, intruded):
    drawing, names = Drawing(CELL), []
    for index, (params, x, _ports) in enumerate(SPIRALS):
        cell = drawing.layout.create_cell("inductor2", "SG13_dev", params)
        names.append(cell.name)
        drawing.place(cell, x, 0)
        if index == intruded:
            drawing.top.shapes(drawing.layout.layer(133, 0)).insert(VIA[1].moved(x, 0))
    found = intruders_of(drawing.write(tmp_path / "two.gds"))
    assert [(name, place) for _layer, _box, name, place in found] == [(names[intruded], db.DPoint(SPIRALS[intruded][1], 0))]


def test_overlapping_spirals_fail(tmp_path):
    drawing = Drawing(CELL)
    cell = drawing.layout.create_cell("inductor2", "SG13_dev", SPIRALS[0][0])
    drawing.place(cell, 0, 0)
    drawing.place(cell, 150, 0)
    found = intruders_of(drawing.write(tmp_path / "overlap.gds"))
    assert {place for *_, place in found} == {db.DPoint(0, 0), db.DPoint(150, 0)}
    assert "TopMetal2 (134/0)" in {layer for layer, *_ in found}


def test_spiral_without_ind_area_fails(tmp_path):
    gds, _trans = spiral_layout(tmp_path, stubs())
    layout = extract.read_layout(gds)
    top = extract.top_cell(layout, CELL, gds)
    spirals = extract.find_spirals(layout, top)
    layout.cell(spirals[0].name).shapes(layout.layer(27, 0)).clear()
    with pytest.raises(extract.ExtractError, match=r"cell inductor2 has no IND area \(27/0\)"):
        extract.intruders(layout, top, spirals)


def test_project_cell_is_clear(tmp_path):
    gds = tmp_path / "spiral_ld.gds"
    spiral_ld.build(ROOT / "cells/spiral_ld.spice", gds)
    assert intruders_of(gds, "spiral_ld") == []


# netlist

def test_netlist_heading_and_ports(extracted):
    _gds, out, text, stdout, _folder = extracted
    lines = text.splitlines()
    assert lines[0].startswith(f"* {CELL}, generated by python -m kasol.extract ")
    assert f".subckt {CELL} A B C D VSS" in lines
    assert lines[-1] == f".ends {CELL}"
    assert "_pads" not in text, "an abstract cell is left in the netlist"
    assert not list(out.parent.glob("*.partial"))
    for step in ("2 spiral cells", "w=5 s=2.1 d=84.8 nr_r=3", "w=6 s=2.1 d=97.9 nr_r=5", "magic windings", "magic wiring",
                 "fF to the substrate", "substrate node VSS", "wrote"):
        assert step in stdout, f"no '{step}' in the printed progress"


def test_black_box_without_a_spiral_is_an_error():
    found = extract.read_magic(CASES / "extract_unknown_black_box.spice")
    spiral = extract.SpiralCell("inductor2", Spiral(5, 2.1, 84.8, 3), "inductor2_pads", 1, 19.566e-15)
    with pytest.raises(extract.ExtractError, match="Xbondpad_pads_0 of bondpad_pads has no matching spiral"):
        extract.assemble("two_spirals", ["A", "B", "VSS"], found, "VSS", [spiral], "* heading")


@pytest.mark.parametrize("placed, error", [(1, None), (2, "Magic wrote 1 calls of inductor2_pads, but the layout places 2")])
def test_every_placed_spiral_needs_a_call(placed, error):
    found = extract.read_magic(CASES / "extract_one_spiral.spice")
    spiral = extract.SpiralCell("inductor2", Spiral(5, 2.1, 84.8, 3), "inductor2_pads", placed, 19.566e-15)
    if error:
        with pytest.raises(extract.ExtractError, match=error):
            extract.assemble("one_spiral", ["A", "B", "VSS"], found, "VSS", [spiral], "* heading")
        return
    lines = extract.assemble("one_spiral", ["A", "B", "VSS"], found, "VSS", [spiral], "* heading")
    assert "Xinductor2_0 A B VSS inductor2 w=5u s=2.1u d=84.8u nr_r=3" in lines
    assert "R0 A A 0.06206" not in lines


@pytest.mark.parametrize("substrate, error", [
    ("VSS", None),
    ("sub", "the substrate node sub is no port of one_spiral"),
])
def test_substrate_must_be_a_port(substrate, error):
    found = extract.read_magic(CASES / "extract_floating_substrate.spice")
    spiral = extract.SpiralCell("inductor2", Spiral(5, 2.1, 84.8, 3), "inductor2_pads", 1, 19.566e-15)
    if error:
        with pytest.raises(extract.ExtractError, match=error):
            extract.assemble("one_spiral", ["A", "B", "VSS"], found, substrate, [spiral], "* heading")
        return
    lines = extract.assemble("one_spiral", ["A", "B", "VSS"], found, substrate, [spiral], "* heading")
    assert f"Xinductor2_0 A B {substrate} inductor2 w=5u s=2.1u d=84.8u nr_r=3" in lines


def test_substrate_must_be_in_the_netlist():
    found = extract.read_magic(CASES / "extract_one_spiral.spice")
    spiral = extract.SpiralCell("inductor2", Spiral(5, 2.1, 84.8, 3), "inductor2_pads", 1, 19.566e-15)
    with pytest.raises(extract.ExtractError, match="the substrate node sub is on no element"):
        extract.assemble("one_spiral", ["A", "B", "VSS"], found, "sub", [spiral], "* heading")


@pytest.mark.parametrize("case, farads, error", [
    ("one_net", 20e-15, None),
    ("two_nets", None, "is 2 nets"),
    ("garbled", None, "C0=19.5x66f is not a number"),
])
def test_winding_must_be_one_net(case, farads, error):
    found = extract.read_magic(CASES / f"extract_winding_{case}.spice")["inductor2"]
    if error:
        with pytest.raises(extract.ExtractError, match=error):
            extract.winding_farads(found, "sub!", "inductor2")
    else:
        assert extract.winding_farads(found, "sub!", "inductor2") == pytest.approx(farads)


def test_garbled_magic_netlist_is_an_error(tmp_path):
    path = tmp_path / "magic.spice"
    path.write_text(".subckt top A B\nC0 A B 1f\n")
    with pytest.raises(extract.ExtractError, match="has no .ends"):
        extract.read_magic(path)
    path.write_text("C0 A B 1f\n")
    with pytest.raises(extract.ExtractError, match="unexpected line"):
        extract.read_magic(path)


# errors

def check_failed(done, out, message):
    assert done.returncode == 1
    assert "extract: error: " in done.stderr and message in done.stderr, f"expected '{message}'"
    assert not out.exists(), "a failed run left an output file"
    assert not list(out.parent.glob("*.partial"))


def test_missing_gds_fails_and_removes_a_stale_output(tmp_path):
    out = tmp_path / "two_spirals.spice"
    out.write_text("* stale\n")
    check_failed(run(tmp_path / "none.gds", out, tmp_path / "work"), out, "none.gds: no such file")


def test_garbled_gds_fails(tmp_path):
    gds, out = tmp_path / "garbled.gds", tmp_path / "two_spirals.spice"
    gds.write_text("not a layout\n")
    check_failed(run(gds, out, tmp_path / "work"), out, "can't be read")


def test_cell_missing_from_the_schematic_fails(extracted, tmp_path):
    out = tmp_path / "nocell.spice"
    check_failed(run(extracted[0], out, tmp_path / "work", cell="nocell"), out, "no subcircuit nocell")


def test_absent_layout_cell_fails(extracted, tmp_path):
    schematic, out = tmp_path / "other.spice", tmp_path / "other.spice.out"
    schematic.write_text(".subckt other A\n.ends other\n")
    check_failed(run(extracted[0], out, tmp_path / "work", schematic=schematic, cell="other"), out, "has no cell other")


def test_ind_layer_outside_a_spiral_fails(tmp_path):
    drawing = Drawing(CELL)
    marked = drawing.layout.create_cell("marked")
    marked.shapes(drawing.layout.layer(27, 0)).insert(db.DBox(0, 0, 10, 10))
    drawing.place(marked, 0, 0)
    gds, out = drawing.write(tmp_path / "marked.gds"), tmp_path / "two_spirals.spice"
    check_failed(run(gds, out, tmp_path / "work"), out, "cell marked carries the IND layer")


def test_via_from_lead_to_turn_fails(tmp_path):
    gds, _trans = spiral_layout(tmp_path, stubs() + [VIA])
    out = tmp_path / "two_spirals.spice"
    check_failed(run(gds, out, tmp_path / "work"), out, "TopVia2 (133/0) at (-15.525, 32.05; -14.625, 32.95) um")
    assert not (tmp_path / "work").exists(), "Magic ran on a layout that was refused"


def test_layout_without_a_substrate_tie_fails(tmp_path):
    gds = draw_two_spirals(tmp_path / "untied.gds", tap=False)
    out = tmp_path / "two_spirals.spice"
    check_failed(run(gds, out, tmp_path / "work"), out, "the substrate node sub is no port of two_spirals")


def test_schematic_port_missing_from_the_layout_fails(extracted, tmp_path):
    out = tmp_path / "two_spirals.spice"
    check_failed(run(extracted[0], out, tmp_path / "work", schematic=CASES / "extract_extra_port.spice"), out,
                 "the schematic's port E is missing from the extracted netlist")


@pytest.mark.parametrize("script, message", [
    ("exit 1", "Magic windings stopped (exit 1"),
    ("exit 0", "Magic windings stopped (exit 0"),
    (f"echo {extract.MARKER}; exit 0", "Magic wrote no netlist"),
])
def test_magic_failure_fails(extracted, tmp_path, script, message):
    stand_in = tmp_path / "magic"
    stand_in.write_text(f"#!/bin/sh\n{script}\n")
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IXUSR)
    out = tmp_path / "two_spirals.spice"
    check_failed(run(extracted[0], out, tmp_path / "work", magic=stand_in), out, message)


def test_missing_magic_fails(extracted, tmp_path):
    out = tmp_path / "two_spirals.spice"
    check_failed(run(extracted[0], out, tmp_path / "work", magic=tmp_path / "nomagic"), out, "is not found")
