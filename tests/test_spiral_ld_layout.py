"""Spiral cell layout tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kasol import inductor
from kasol.layout import spiral_ld
from kasol.layout.kit import LayoutError, library, off_grid
from kasol.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/spiral_ld.spice"
CASES = ROOT / "tests/cases"


def guard_ring_check():
    spec = importlib.util.spec_from_file_location("guard_ring", ROOT / "rules/guard_ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("spiral_ld") / "spiral_ld.gds"
    lines = []
    spiral_ld.build(SCHEMATIC, gds, log=lambda line: (print(line), lines.append(line)))
    library()
    layout = db.Layout()
    layout.read(str(gds))
    return gds, layout, layout.top_cell(), lines


def labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (info.layer, info.datatype)
    return found


# drawn spiral

def test_drawn_spiral_is_the_schematic_one(built):
    _gds, layout, top, _lines = built
    cells = [instance.cell for instance in top.each_inst()]
    assert len(cells) == 1 and cells[0].is_pcell_variant()
    drawn = inductor.measure(layout, cells[0])
    wanted = spiral_ld.spiral(SCHEMATIC)
    print(f"  schematic {wanted}, drawn {drawn}")
    assert (drawn.w, drawn.s, drawn.nr_r) == (wanted.w, wanted.s, wanted.nr_r)
    assert abs(drawn.d - wanted.d) <= 0.01


def test_spiral_meets_its_rows_by_the_model():
    spiral = spiral_ld.spiral(SCHEMATIC)
    l_nh = inductor.inductance(spiral) * 1e9
    q_hot = inductor.quality(spiral, temp=85)
    print(f"  L {l_nh:.3f} nH, Q at 85 C {q_hot:.2f}, resonance {inductor.self_resonance(spiral) / 1e9:.2f} GHz")
    assert 4.5 <= l_nh <= 5.5
    assert q_hot >= 8
    assert inductor.self_resonance(spiral) >= 7.2e9


def test_grid_of_the_whole_layout(built):
    _gds, layout, top, _lines = built
    found = off_grid(layout, top)
    assert found == [], f"{len(found)} shapes off the 5 nm grid, first {found[:3]}"


# guard ring and ports

def test_guard_ring_check_passes(built):
    gds, *_ = built
    spirals = guard_ring_check().check(gds)
    for spiral in spirals:
        print(" ", spiral.summary())
    assert len(spirals) == 1
    assert spirals[0].findings == []
    assert (spirals[0].gaps, spirals[0].net) == (1, "VSS")
    assert abs(spirals[0].clearance - spiral_ld.GUARD_CLEARANCE) < 0.001


def test_every_port_is_labelled_on_metal(built):
    _gds, layout, top, _lines = built
    found = labels(layout, top)
    assert found.get("A") == (126, 25) and found.get("B") == (126, 25), found
    assert found.get("VSS") == (8, 25), found


def test_ports_leave_below_the_ring(built):
    _gds, layout, top, _lines = built
    ring_bottom = db.Region(top.shapes(layout.layer(1, 0))).bbox().bottom * layout.dbu
    for shape in top.shapes(layout.layer(126, 25)).each(db.Shapes.STexts):
        assert shape.text.y * layout.dbu < ring_bottom, f"{shape.text.string} is labelled inside the guard ring"


def test_printed_area_is_the_layout_box(built):
    _gds, _layout, top, lines = built
    box = top.dbbox()
    assert any(f"area {box.width() * box.height():.1f} um2" in line for line in lines)


# errors

@pytest.mark.parametrize("case, error, message", [
    ("illegal", inductor.SpiralError, "no legal inductor2 with w=8 s=2.1 d=124.026 nr_r=4"),
    ("fractional_turns", LayoutError, "nr_r=4.5 is not a whole number of turns"),
    ("garbled_d", SpiceError, "L1: d=155.0x6u is not a number"),
    ("ports_swapped", LayoutError, "spiral_ld ports are B A VSS"),
    ("two_spirals", LayoutError, "exactly one inductor2"),
])
def test_bad_schematic_is_an_error(tmp_path, case, error, message):
    gds = tmp_path / "spiral_ld.gds"
    with pytest.raises(error, match=message):
        spiral_ld.build(CASES / f"spiral_ld_{case}.spice", gds, log=print)
    assert not gds.exists()


def test_table_row_that_draws_another_diameter_is_an_error(tmp_path):
    # the row claims that d = 160 um asked draws the schematic's d, which the PCell does not
    text = (ROOT / "models/inductor2_legal.csv").read_text().splitlines()
    row = next(line for line in text if line.startswith("10,2.1,4,155,"))
    table = tmp_path / "table.csv"
    table.write_text("\n".join([*text[:2], row.replace("10,2.1,4,155,", "10,2.1,4,160,", 1)]) + "\n")
    with pytest.raises(LayoutError, match="the PCell drew d=160.06 um for d=160 asked"):
        spiral_ld.build(SCHEMATIC, tmp_path / "spiral_ld.gds", table=table, log=print)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(inductor.SpiralError):
        spiral_ld.build(SCHEMATIC, tmp_path / "spiral_ld.gds", table=tmp_path / "none.csv", log=print)


def test_script_stops_on_an_illegal_spiral(tmp_path):
    gds = tmp_path / "spiral_ld.gds"
    done = subprocess.run([sys.executable, "-m", "kasol.layout.spiral_ld", "--schematic", str(CASES / "spiral_ld_illegal.spice"),
                           "--gds", str(gds)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "spiral_ld: error:" in done.stderr and "no legal inductor2" in done.stderr
    assert not gds.exists()
