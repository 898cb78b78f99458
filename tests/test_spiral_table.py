"""Legal inductor2 table tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kasol import inductor, spiral_table
from kasol.inductor import SpiralError
from kasol.layout.kit import library

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "models/inductor2_legal.csv"

# w, s, nr_r and drawn d of committed rows redrawn below, besides the smallest and the largest
REDRAWN = [(5, 2.1, 3, 84.8), (8, 3, 4, 132.33), (10, 2.1, 4, 160.06), (6, 2.1, 5, 97.9), (3, 3, 8, 70.14)]

# w=5u s=2.1u nr_r=2 at the declared Dmin draws off-grid TopMetal2 and 1 nm kinks in its 45-degree edges
ILLEGAL = (5, 2.1, 2, 15.48)


def committed():
    lines = TABLE.read_text().splitlines()
    return lines[0], lines[1].split(","), [line.split(",") for line in lines[2:]]


def probe(*polygons, dbu=0.001):
    """A cell with the given um polygons on Metal1."""
    drawn = db.Layout()
    drawn.dbu = dbu
    cell = drawn.create_cell("probe")
    for points in polygons:
        cell.shapes(drawn.layer(8, 0)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    return drawn, cell


# legality check

@pytest.mark.parametrize("x, legal", [(0.005, True), (0.006, False), (0.0025, False)])
def test_grid_at_its_limit(x, legal):
    drawn, cell = probe([(x, 0), (x + 1, 0), (x + 1, 1), (x, 1)])
    found = spiral_table.faults(drawn, cell)
    print(f"  x={x}: {found}")
    assert (found == []) == legal


@pytest.mark.parametrize("points, legal", [
    ([(0, 0), (1, 0), (1, 1)], True),
    ([(0, 0), (1.735, 0), (1.735, 1.0)], False),
    ([(0, 0), (1, 0), (1, 1.001)], False),
    ([(0, 0), (2, 0), (2, 1), (0, 1)], True),
])
def test_angle_at_its_limit(points, legal):
    drawn, cell = probe(points)
    found = spiral_table.faults(drawn, cell)
    print(f"  {points}: {found}")
    assert (found == []) == legal


def test_thirty_degrees_is_named():
    drawn, cell = probe([(0, 0), (1.735, 0), (1.735, 1.0)])
    assert spiral_table.faults(drawn, cell) == ["8/0 edge (0,0;1.735,1) at 29.9578 degrees"]


def test_kink_where_two_shapes_merge_is_found():
    # each triangle alone is legal, but their union has a vertex at 2.5 nm
    drawn, cell = probe([(0, 0), (1, 0), (1, 1)], [(0.995, 0), (1.995, 0), (0.995, 1)])
    found = spiral_table.faults(drawn, cell)
    print(f"  {found}")
    assert any("off the 5 nm grid" in fault for fault in found)


def test_missing_input_is_an_error():
    with pytest.raises(SpiralError, match="no layout or no cell"):
        spiral_table.faults(None, None)
    drawn, _cell = probe([(0, 0), (1, 0), (1, 1)])
    with pytest.raises(SpiralError, match="no layout or no cell"):
        spiral_table.faults(drawn, None)


def test_garbled_input_is_an_error():
    drawn, cell = probe([(0, 0), (1, 0), (1, 1)])
    with pytest.raises(SpiralError, match="cannot check"):
        spiral_table.faults(drawn, "probe")
    other, _other_cell = probe([(0, 0), (1, 0), (1, 1)])
    with pytest.raises(SpiralError, match="not in the layout"):
        spiral_table.faults(other, cell)
    coarse, coarse_cell = probe([(0, 0), (0.9, 0), (0.9, 0.9)], dbu=0.003)
    with pytest.raises(SpiralError, match="not a whole number of database units"):
        spiral_table.faults(coarse, coarse_cell)


def test_empty_cell_is_an_error():
    drawn, cell = probe()
    with pytest.raises(SpiralError, match="draws no shapes"):
        spiral_table.faults(drawn, cell)


# choice of the smallest asked d

@pytest.mark.parametrize("order", [1, -1])
def test_distinct_keeps_the_smallest_asked_d(order):
    drawings = [("a", 20.0, ["a20"]), ("b", 25.0, ["b25"]), ("a", 15.48, ["a15"]), ("b", 30.0, ["b30"])][::order]
    assert spiral_table.distinct(drawings) == [["a15"], ["b25"]]


def test_asked_d_starts_at_the_declared_minimum():
    assert spiral_table.asked(31) == [15.48, 20, 25, 30]
    assert spiral_table.asked(30) == [15.48, 20, 25, 30]
    assert spiral_table.asked(29.99) == [15.48, 20, 25]


@pytest.mark.parametrize("outer, kept", [(123.2, 1), (123.199, 0)])
def test_outer_size_at_its_limit(outer, kept):
    # the clamped drawing of w=5u s=2.1u nr_r=3 has dout 123.2 um
    library()
    rows, drawn, legal, lossy = spiral_table.group(5, 2.1, 3, outer)
    print(f"  outer {outer}: {rows}")
    assert (len(rows), lossy) == (kept, 0)
    if kept:
        assert rows[0][:6] == ["5", "2.1", "3", "15.48", "84.800", "123.200"]
        assert drawn == legal == 14


# the illegal set

def test_known_illegal_set_fails_and_is_absent(layout):
    cell = spiral_table.draw(layout, *ILLEGAL)
    spiral = inductor.measure(layout, cell)
    found = spiral_table.faults(layout, cell)
    offgrid = [fault for fault in found if fault.startswith("134/0") and "off the" in fault]
    print(f"  {spiral}: {len(found)} faults, {len(offgrid)} off-grid TopMetal2 vertices, first {found[:2]}")
    assert len(offgrid) == 16
    table = inductor.load_table(TABLE)
    with pytest.raises(SpiralError, match="no legal inductor2"):
        table.row(spiral)
    assert not any(row.d_asked == 15.48 for row in table if (row.spiral.w, row.spiral.s, row.spiral.nr_r) == ILLEGAL[:3])


# committed table

def test_table_says_it_is_generated():
    first, header, rows = committed()
    assert first.startswith("# generated by python -m kasol.spiral_table --out models/inductor2_legal.csv")
    assert header == inductor.TABLE_COLUMNS
    assert TABLE.stat().st_size < 1_000_000
    assert len(inductor.load_table(TABLE)) == len(rows) > 1000


def test_committed_rows_are_redrawn_exactly(layout):
    _first, _header, rows = committed()
    by_size = sorted(rows, key=lambda fields: float(fields[5]))
    chosen = [by_size[0], by_size[-1]]
    for w, s, nr_r, d in REDRAWN:
        matches = [fields for fields in rows
                   if (float(fields[0]), float(fields[1]), int(fields[2]), float(fields[4])) == (w, s, nr_r, d)]
        assert len(matches) == 1, f"no single committed row for w={w} s={s} nr_r={nr_r} d={d}"
        chosen.extend(matches)
    for fields in chosen:
        _key, again, _dout = spiral_table.row(layout, float(fields[0]), float(fields[1]), int(fields[2]), float(fields[3]))
        print(f"  committed {','.join(fields)}\n  redrawn   {','.join(again) if isinstance(again, list) else again}")
        assert again == fields


def test_script_writes_one_group(tmp_path):
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, "-m", "kasol.spiral_table", "--out", str(out), "--widths", "5", "--spaces", "2.1",
                           "--turns", "3", "--outer", "130"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0
    assert "spiral_table: w=5 s=2.1 nr_r=3: 16 drawn within 130 um, 16 legal, 3 kept, 0 beyond the model" in done.stdout
    lines = out.read_text().splitlines()
    assert lines[0].startswith(f"# generated by python -m kasol.spiral_table --out {out} --widths 5")
    _first, _header, rows = committed()
    assert [line.split(",") for line in lines[2:]] == [fields for fields in rows if fields[:3] == ["5", "2.1", "3"]
                                                         and float(fields[5]) <= 130]


def test_script_stops_without_the_kit(tmp_path):
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, "-m", "kasol.spiral_table", "--out", str(out), "--widths", "5"], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 1
    assert "spiral_table: error: the kit's KLayout Python folder" in done.stderr
    assert not out.exists()
