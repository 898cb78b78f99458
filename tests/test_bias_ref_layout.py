"""Bias reference layout tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kasol.layout import bias_ref
from kasol.layout.kit import LayoutError, off_grid
from kasol.spice import number

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/bias_ref.spice"
CASES = ROOT / "tests/cases"
INTERNAL = ["na", "nb", "nr"]


def build(schematic, folder):
    gds = folder / "bias_ref.gds"
    lines = []
    drawing = bias_ref.build(schematic, gds, log=lambda line: (print(line), lines.append(line)))
    layout = db.Layout()
    layout.read(str(gds))
    return drawing, layout, layout.top_cell(), lines


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(SCHEMATIC, tmp_path_factory.mktemp("bias_ref"))


def placements(schematic, transistors_only=False):
    """How many PCells the schematic's devices take: MN2 is drawn in two halves and MP3 in rows."""
    size = bias_ref.sizes(schematic)
    count = sum(1 for entry in size.values() if "ng" in entry or not transistors_only)
    return count + 1 + (bias_ref.MP3_ROWS - 1)


def labels(layout, top):
    """{text: (layer, datatype, x, y)} of the labels in the top cell."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp.to_dtype(layout.dbu)
            found[shape.text.string] = (info.layer, info.datatype, point.x, point.y)
    return found


def covers(layout, top, layer, datatype, x, y):
    """Whether a shape of the top cell itself on layer/datatype holds the point."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return False
    point = db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu)
    return not (db.Region(top.shapes(index)) & db.Region(point)).is_empty()


def check_placement(schematic, drawing, top, instances):
    read_back = instances(top)
    assert len(read_back) == len(drawing.placed) == placements(schematic)
    for (name, x, y, rotation), (name_back, x_back, y_back, rotation_back, mirrored) in zip(sorted(drawing.placed),
                                                                                          sorted(read_back)):
        print(f"  {name}: intended ({x:.3f}, {y:.3f}) r{rotation * 90}, read back ({x_back:.3f}, {y_back:.3f})")
        assert (name_back, x_back, y_back, rotation_back, mirrored) == (name, x, y, rotation, False), \
            f"{name} placed at ({x_back:.3f}, {y_back:.3f}), expected ({x:.3f}, {y:.3f})"


def check_sizes(schematic, top):
    """The transistors add up to the schematic by kind, length and finger width, and each resistor is one PCell of
    the schematic's size."""
    drawn, wanted = {}, {}
    resistors = []
    for instance in top.each_inst():
        params = instance.cell.pcell_parameters_by_name()
        if instance.cell.name.startswith(("nmos", "pmos")):
            key = (instance.cell.name[:4], round(number(params["l"]) * 1e6, 4), round(number(params["ws"]) * 1e6, 4))
            drawn[key] = drawn.get(key, 0) + number(params["w"]) * 1e6
        elif instance.cell.name.startswith("rppd"):
            resistors.append((round(number(params["w"]) * 1e6, 4), round(number(params["l"]) * 1e6, 4)))
    size = bias_ref.sizes(schematic)
    for name, entry in size.items():
        if "ng" in entry:
            kind = "pmos" if bias_ref.DEVICES[name].endswith("pmos") else "nmos"
            key = (kind, round(entry["l"], 4), round(entry["w"] / entry["ng"], 4))
            wanted[key] = wanted.get(key, 0) + entry["w"]
    for key in sorted(wanted):
        print(f"  {key[0]} l={key[1]:g} finger={key[2]:g}: schematic w={wanted[key]:g}, drawn w={drawn.get(key, 0):g}")
    assert drawn.keys() == wanted.keys()
    for key, width in wanted.items():
        assert drawn[key] == pytest.approx(width, rel=0.01), f"{key}: drawn w={drawn[key]:g} against {width:g}"
    expected = sorted((round(size[name]["w"], 4), round(size[name]["l"], 4)) for name in ("RREF", "RW"))
    print(f"  rppd drawn {sorted(resistors)}, schematic {expected}")
    assert sorted(resistors) == expected


# placement

def test_placement_of_every_instance(built, instances):
    drawing, _layout, top, _lines = built
    check_placement(SCHEMATIC, drawing, top, instances)


def test_placement_keeps_transistors_apart(built):
    _drawing, layout, top, _lines = built
    activ = layout.layer(1, 0)
    boxes = [instance.dbbox_per_layer(activ) for instance in top.each_inst()
             if instance.cell.name.startswith(("nmos", "pmos"))]
    assert len(boxes) == placements(SCHEMATIC, transistors_only=True)
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not box.overlaps(other), f"Activ {box} overlaps {other}"


def test_split_devices_add_up_to_the_schematic(built):
    _drawing, _layout, top, _lines = built
    check_sizes(SCHEMATIC, top)


# sizes at the ends of the optimiser's ranges
@pytest.mark.parametrize("changes", [
    {"rref_kohm": 28},
    {"rref_kohm": 45},
    {"mirror": 16},
    {"mirror": 48, "rref_kohm": 45},
], ids=["shortest_rref", "longest_rref", "mirror_16", "mirror_48"])
def test_extreme_sizes_are_drawn_as_the_schematic(tmp_path, sized_cells, instances, changes):
    _stage, schematic = sized_cells(tmp_path, **changes)
    drawing, layout, top, _lines = build(schematic, tmp_path)
    check_placement(schematic, drawing, top, instances)
    check_sizes(schematic, top)
    assert off_grid(layout, top) == []


def test_mirror_stays_centred_under_mp3_with_ms2_beside_it(built):
    _drawing, layout, top, _lines = built
    activ = layout.layer(1, 0)
    boxes = sorted((instance.dbbox_per_layer(activ) for instance in top.each_inst()
                    if instance.cell.name.startswith("pmos")), key=lambda box: (box.bottom, box.left))
    row = [box for box in boxes if abs(box.bottom - boxes[0].bottom) < 0.001]
    rows = [box for box in boxes if box.bottom > boxes[0].top]
    names = [name for name in ("MP1", "MP2", "MS2", "MS1") if name in bias_ref.sizes(SCHEMATIC)]
    assert len(row) == len(names), f"{len(row)} PMOS in the mirror row, expected {', '.join(names)}"
    assert len(rows) == bias_ref.MP3_ROWS
    mp1, mp2, ms2 = row[:3]
    centre = (mp1.left + mp2.right) / 2
    print(f"  MP1 and MP2 centred at {centre:.3f}, MS2 at {ms2.left:.3f} to {ms2.right:.3f}")
    for box in rows:
        assert (box.left + box.right) / 2 == pytest.approx(centre, abs=0.005), f"MP3 row {box} is off centre"
    assert ms2.left - mp2.right == pytest.approx(mp2.left - mp1.right, abs=0.001), "MS2 is not one gap after MP2"


# grid

def test_grid_of_the_whole_layout(built):
    _drawing, layout, top, _lines = built
    found = off_grid(layout, top)
    assert found == [], f"{len(found)} shapes off the 5 nm grid, first {found[:3]}"


# labels

def test_every_port_is_labelled_on_metal_with_a_pin(built):
    _drawing, layout, top, _lines = built
    found = labels(layout, top)
    for port in bias_ref.PORTS:
        assert port in found, f"port {port} has no label"
        layer, datatype, x, y = found[port]
        print(f"  {port} on {layer}/{datatype} at ({x:.3f}, {y:.3f})")
        assert layer in (8, 10, 30) and datatype == 25, f"port {port} is labelled on {layer}/{datatype}"
        assert covers(layout, top, layer, 0, x, y), f"port {port} lies on no {layer}/0 shape of the top cell"
        assert covers(layout, top, layer, 2, x, y), f"port {port} has no pin shape"


def test_internal_nets_are_labelled_without_pins(built):
    _drawing, layout, top, _lines = built
    found = labels(layout, top)
    for net in INTERNAL:
        assert net in found, f"net {net} has no label"
        layer, datatype, x, y = found[net]
        print(f"  {net} on {layer}/{datatype} at ({x:.3f}, {y:.3f})")
        assert layer in (8, 10, 30) and datatype == 25, f"net {net} is labelled on {layer}/{datatype}"
        assert covers(layout, top, layer, 0, x, y), f"net {net} lies on no {layer}/0 shape of the top cell"
        assert not covers(layout, top, layer, 2, x, y), f"net {net} has a pin shape"


# schematic

@pytest.mark.parametrize("case, message", [
    ("garbled_w", "MN2: w=16x0u is not a number"),
    ("fractional_ng", "XMP3 ng=25.6 is not a whole number"),
    ("no_rw", "has no device XRW"),
    ("wide_ms2", "XMS2 w=12u is wider than a finger of XMP1"),
])
def test_bad_schematic_is_an_error(tmp_path, case, message):
    gds = tmp_path / "bias_ref.gds"
    with pytest.raises(LayoutError, match=message):
        bias_ref.build(CASES / f"bias_ref_{case}.spice", gds, log=print)
    assert not gds.exists()


def test_schematic_without_ms1_is_drawn_without_it(tmp_path, instances):
    schematic = CASES / "bias_ref_no_ms1.spice"
    drawing, layout, top, _lines = build(schematic, tmp_path)
    assert "MS1" not in bias_ref.sizes(schematic)
    assert len(instances(top)) == len(drawing.placed) == placements(schematic)
    assert off_grid(layout, top) == []


def test_script_stops_on_a_garbled_size(tmp_path):
    gds = tmp_path / "bias_ref.gds"
    done = subprocess.run([sys.executable, "-m", "kasol.layout.bias_ref", "--schematic",
                           str(CASES / "bias_ref_garbled_w.spice"), "--gds", str(gds)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "bias_ref: error:" in done.stderr and "MN2: w=16x0u is not a number" in done.stderr
    assert not gds.exists()


# report

def test_printed_area_is_the_layout_box(built):
    _drawing, _layout, top, lines = built
    box = top.dbbox()
    printed = next(line for line in lines if "area" in line)
    assert f"area {box.width() * box.height():.1f} um2" in printed
