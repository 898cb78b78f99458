"""Stage-1 layout tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kasol.layout import stage1
from kasol.layout.kit import Drawing, LayoutError, off_grid
from kasol.spice import SpiceError, number

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/stage1.spice"
CASES = ROOT / "tests/cases"

# M1, the two rows of M2, MR1 and MR2
TRANSISTORS = 5


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("stage1") / "stage1.gds"
    lines = []
    drawing = stage1.build(SCHEMATIC, gds, log=lambda line: (print(line), lines.append(line)))
    layout = db.Layout()
    layout.read(str(gds))
    return drawing, layout, layout.top_cell(), lines


def check_placement(drawing, top, instances):
    read_back = instances(top)
    assert len(read_back) == len(drawing.placed)
    for (name, x, y, rotation), (name_back, x_back, y_back, rotation_back, mirrored) in zip(sorted(drawing.placed), sorted(read_back)):
        print(f"  {name}: intended ({x:.3f}, {y:.3f}) r{rotation * 90}, read back ({x_back:.3f}, {y_back:.3f})")
        assert (x_back, y_back, rotation_back, mirrored) == (x, y, rotation, False), \
            f"{name} placed at ({x_back:.3f}, {y_back:.3f}), expected ({x:.3f}, {y:.3f})"


def check_sizes(schematic, top):
    """The PCells add up to the schematic: the nmos by length and finger width, RB1's rows below the well and RW1's
    above it."""
    size = stage1.sizes(schematic)
    transistors = [instance for instance in top.each_inst() if instance.cell.name.startswith("nmos")]
    resistors = [instance for instance in top.each_inst() if instance.cell.name.startswith("rppd")]
    assert len(transistors) == TRANSISTORS
    assert len(transistors) + len(resistors) == len(list(top.each_inst()))

    # compare the transistors
    drawn, wanted = {}, {}
    for instance in transistors:
        params = instance.cell.pcell_parameters_by_name()
        key = (round(number(params["l"]) * 1e6, 4), round(number(params["ws"]) * 1e6, 4))
        drawn[key] = drawn.get(key, 0) + number(params["w"]) * 1e6
    for name in ("M1", "M2", "MR1", "MR2"):
        entry = size[name]
        key = (round(entry["l"], 4), round(entry["w"] / entry["ng"], 4))
        wanted[key] = wanted.get(key, 0) + entry["w"]
    for key in sorted(wanted):
        print(f"  nmos l={key[0]:g} finger={key[1]:g}: schematic w={wanted[key]:g}, drawn w={drawn.get(key, 0):g}")
    assert drawn.keys() == wanted.keys()
    for key, width in wanted.items():
        assert drawn[key] == pytest.approx(width, rel=1e-6), f"{key}: drawn w={drawn[key]:g} against {width:g}"

    # compare the resistor rows on either side of the well
    bottom = min(instance.dbbox().bottom for instance in transistors)
    rows = {"RB1": [], "RW1": []}
    for instance in resistors:
        params = instance.cell.pcell_parameters_by_name()
        assert number(params["b"]) == 0, f"{instance.cell.name} is drawn with bends"
        name = "RB1" if instance.dbbox().top < bottom else "RW1"
        rows[name].append((number(params["w"]) * 1e6, number(params["l"]) * 1e6))
    for name, found in rows.items():
        length = sum(piece for _width, piece in found)
        print(f"  {name}: {len(found)} rows, {length:g} um against l={size[name]['l']:g} um")
        assert len(found) % 2 == 1, f"{name} is drawn in {len(found)} rows, and its ends fall on one side"
        assert all(width == pytest.approx(size[name]["w"]) for width, _piece in found), f"{name} rows are {found}"
        assert length == pytest.approx(size[name]["l"], abs=0.001)


# placement

def test_placement_of_one_cell_at_whole_numbers(instances):
    # DTrans(3, 4) with two integers would be rotation 3 and a mirror at the origin
    drawing = Drawing("probe")
    cell = drawing.pcell("ptap1", w="1u", l="1u")
    drawing.place(cell, 3, 4)
    (name, x, y, rotation, mirrored), = instances(drawing.top)
    assert (x, y, rotation, mirrored) == (3, 4, 0, False), \
        f"{name} placed at ({x:.3f}, {y:.3f}) r{rotation * 90} mirror={mirrored}, expected (3.000, 4.000) r0"


def test_placement_of_every_stage1_instance(built, instances):
    drawing, _layout, top, _lines = built
    check_placement(drawing, top, instances)


def test_drawn_devices_add_up_to_the_schematic(built):
    _drawing, _layout, top, _lines = built
    check_sizes(SCHEMATIC, top)


def test_placement_keeps_devices_apart(built):
    _drawing, layout, top, _lines = built
    activ = layout.layer(1, 0)
    boxes = [instance.dbbox_per_layer(activ) for instance in top.each_inst() if instance.cell.name.startswith("nmos")]
    assert len(boxes) == TRANSISTORS
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not box.overlaps(other), f"nmos Activ {box} overlaps {other}"


# sizes at the ends of the optimiser's ranges
@pytest.mark.parametrize("changes", [
    {"rb_kohm": 10, "rw_kohm": 5},
    {"rb_kohm": 100, "rw_kohm": 50},
    {"ratio": 4},
    {"ratio": 12},
    {"w2_um": 400, "l2_um": 0.13},
    {"w1_um": 200, "l1_um": 0.7},
    {"w2_um": 225},
    {"w1_um": 130, "w2_um": 220, "l2_um": 0.13, "ratio": 12, "rb_kohm": 100, "rw_kohm": 50},
], ids=["short_resistors", "long_resistors", "ratio_4", "ratio_12", "widest_cascode", "widest_input", "odd_cascode",
        "small_well_long_resistors"])
def test_extreme_sizes_are_drawn_as_the_schematic(tmp_path, sized_cells, instances, changes):
    schematic, _reference = sized_cells(tmp_path, **changes)
    gds = tmp_path / "stage1.gds"
    drawing = stage1.build(schematic, gds, log=print)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    check_placement(drawing, top, instances)
    check_sizes(schematic, top)
    assert off_grid(layout, top) == []


# grid

def test_grid_of_the_whole_layout(built):
    _drawing, layout, top, _lines = built
    found = off_grid(layout, top)
    assert found == [], f"{len(found)} shapes off the 5 nm grid, first {found[:3]}"


@pytest.mark.parametrize("x, off", [(0.005, False), (0.006, True), (0.0025, True)])
def test_grid_check_at_its_limit(x, off):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(x, 0, x + 1, 1))
    assert bool(off_grid(layout, top)) == off


def test_grid_check_sees_an_offset_instance():
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0.0025, 0))))
    assert len(off_grid(layout, top)) == 1


# errors

def test_missing_pcell_is_an_error():
    with pytest.raises(LayoutError, match="no PCell 'nmosx'"):
        Drawing("probe").pcell("nmosx", w="1u")


def test_unknown_pcell_parameter_is_an_error():
    with pytest.raises(LayoutError, match="has no parameter wx"):
        Drawing("probe").pcell("nmos", wx="1u")


def test_refused_pcell_value_is_an_error():
    with pytest.raises(LayoutError, match="drew nothing"):
        Drawing("probe").pcell("nmos", w="abc", l="0.13u", ng=1)


@pytest.mark.parametrize("case, error, message", [
    ("garbled_w", SpiceError, "M1: w=8x0u is not a number"),
    ("fractional_ng", LayoutError, "XMR1 ng=2.5 is not a whole number"),
    ("no_rw1", LayoutError, "has no device XRW1"),
    ("ports_swapped", LayoutError, "stage1 ports are G D S"),
])
def test_bad_schematic_is_an_error(tmp_path, case, error, message):
    gds = tmp_path / "stage1.gds"
    with pytest.raises(error, match=message):
        stage1.build(CASES / f"stage1_{case}.spice", gds, log=print)
    assert not gds.exists()


def test_script_stops_on_a_garbled_parameter(tmp_path):
    gds = tmp_path / "stage1.gds"
    done = subprocess.run([sys.executable, "-m", "kasol.layout.stage1", "--schematic", str(CASES / "stage1_garbled_w.spice"),
                           "--gds", str(gds)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "stage1: error: M1: w=8x0u is not a number" in done.stderr
    assert not gds.exists()


def test_script_stops_without_the_kit(tmp_path):
    gds = tmp_path / "stage1.gds"
    done = subprocess.run([sys.executable, "-m", "kasol.layout.stage1", "--gds", str(gds)], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "KLayout Python folder" in done.stderr
    assert not gds.exists()


def test_missing_schematic_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match="no such file"):
        stage1.build(tmp_path / "none.spice", tmp_path / "stage1.gds", log=print)


# report

def test_printed_area_is_the_layout_box(built):
    _drawing, layout, top, lines = built
    box = top.dbbox()
    printed = next(line for line in lines if "area" in line)
    assert f"area {box.width() * box.height():.1f} um2" in printed


def test_every_port_is_labelled_on_metal(built):
    _drawing, layout, top, _lines = built
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts[shape.text.string] = (info.layer, info.datatype)
    for port in stage1.PORTS:
        assert port in texts, f"port {port} has no label"
        assert texts[port][0] in (8, 10, 30) and texts[port][1] == 25, f"port {port} is labelled on {texts[port]}"
