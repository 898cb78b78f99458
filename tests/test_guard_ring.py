"""Guard-ring check tests"""

import importlib.util
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules/guard_ring.py"
spec = importlib.util.spec_from_file_location("guard_ring", SCRIPT)
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)

# Plain spirals are octagons 120 um across with 25 um corners
HALF, CORNER = 60.0, 25.0
WIDTH = 1.0
GRID = 0.005


def down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def octagon(x, y, half_x, half_y, corner):
    points = [(-half_x + corner, -half_y), (-half_x, -half_y + corner), (-half_x, half_y - corner),
              (-half_x + corner, half_y), (half_x - corner, half_y), (half_x, half_y - corner),
              (half_x, -half_y + corner), (half_x - corner, -half_y)]
    return db.DPolygon([db.DPoint(x + px, y + py) for px, py in points])


def layers(layout):
    return {name: layout.layer(*number) for name, number in guard_ring.LAYERS.items()} | {
        "Metal1.pin": layout.layer(8, 2)}


def region(layout, *polygons):
    return db.Region([polygon.to_itype(layout.dbu) for polygon in polygons])


def gap_box(layout, x, y, half_y, clearance, side, width):
    """A box across the ring's bottom or top side, width um wide and centred on x."""
    inner, outer = half_y + clearance, half_y + clearance + WIDTH
    sign = -1 if side == "bottom" else 1
    box = db.DBox(x - width / 2, y + sign * (inner - 0.5), x + width / 2, y + sign * (outer + 0.5))
    return db.Region(box.to_itype(layout.dbu))


def draw_ring(layout, top, x, y, half=HALF, corner=CORNER, clearance=2.0, shift=0.0, metal_gaps=("bottom",),
              activ_gaps=("bottom",), gap=2.0, activ_gap=None, label="VSS", short=False,
              drawn=("Activ", "pSD", "Metal1", "Cont"), rectangular=False):
    """A ptap ring with Metal1 around an octagon centred at (x, y), clearance um outside it.

    The 45-degree sides are snapped outward, so the least clearance is the one on the straight sides.
    A rectangular ring is drawn around the octagon's bounding box instead.
    """
    layer = layers(layout)
    inner_corner = down(corner + clearance * (2 - math.sqrt(2)))
    outer_corner = down(inner_corner + WIDTH * (2 - math.sqrt(2)))
    if rectangular:
        inner_corner = outer_corner = 0.0
    ring = (region(layout, octagon(x + shift, y, half + clearance + WIDTH, half + clearance + WIDTH, outer_corner))
            - region(layout, octagon(x + shift, y, half + clearance, half + clearance, inner_corner)))
    if short:
        ring &= db.Region(db.DBox(x - 2 * half, y - half / 2, x - half / 2, y + half / 2).to_itype(layout.dbu))
    activ, metal1 = ring.dup(), ring.dup()
    for side in activ_gaps:
        activ -= gap_box(layout, x + shift, y, half, clearance, side, gap if activ_gap is None else activ_gap)
    for side in metal_gaps:
        metal1 -= gap_box(layout, x + shift, y, half, clearance, side, gap)
    if "Activ" in drawn:
        top.shapes(layer["Activ"]).insert(activ)
    if "pSD" in drawn:
        top.shapes(layer["pSD"]).insert(activ.sized(round(0.05 / layout.dbu)))
    if "Metal1" in drawn:
        top.shapes(layer["Metal1"]).insert(metal1)

    # contacts on the left and right sides
    middle = half + clearance + WIDTH / 2
    for sign in (-1, 1):
        for step in range(-20, 21):
            cx, cy = x + shift + sign * middle, y + step
            if "Cont" in drawn:
                top.shapes(layer["Cont"]).insert(db.DBox(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))

    # label on the left side
    if label:
        lx = x + shift - middle
        top.shapes(layer["Metal1.text"]).insert(db.DText(label, lx, y))
        top.shapes(layer["Metal1.pin"]).insert(db.DBox(lx - 0.1, y - 0.1, lx + 0.1, y + 0.1))


def draw_spiral(layout, top, x, y, ring=True, **options):
    """The IND and PWell:block octagons of a plain spiral, and its ring."""
    layer = layers(layout)
    outline = octagon(x, y, HALF, HALF, CORNER)
    top.shapes(layer["IND"]).insert(outline)
    top.shapes(layer["PWell.block"]).insert(outline)
    if ring:
        draw_ring(layout, top, x, y, **options)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def write(layout, path):
    layout.write(str(path))
    return path


def one_spiral(tmp_path, **options):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0, **options)
    spirals = guard_ring.check(write(layout, tmp_path / "spiral.gds"))
    for spiral in spirals:
        print(spiral.summary(), spiral.findings)
    assert len(spirals) == 1
    return spirals[0]


# clearance

@pytest.mark.parametrize("clearance, findings", [
    (1.995, ["guard ring is 1.995 um from the PWell:block, closer than 2.0 um"]),
    (2.0, []),
    (2.005, []),
    (3.0, []),
    (3.005, ["guard ring is 3.005 um from the PWell:block, farther than 3.0 um"]),
])
def test_clearance_at_its_limits(tmp_path, clearance, findings):
    spiral = one_spiral(tmp_path, clearance=clearance)
    assert spiral.findings == findings
    assert spiral.clearance == pytest.approx(clearance, abs=1e-9)


@pytest.mark.parametrize("shift", [0.6, -0.6])
@pytest.mark.parametrize("clearance, findings", [
    (2.5, ["guard ring is 1.900 um from the PWell:block, closer than 2.0 um"]),
    (2.8, []),
    (3.65, ["guard ring is 3.050 um from the PWell:block, farther than 3.0 um"]),
])
def test_clearance_of_an_offset_ring_in_both_directions(tmp_path, shift, clearance, findings):
    spiral = one_spiral(tmp_path, clearance=clearance, shift=shift)
    assert spiral.findings == findings
    assert spiral.clearance == pytest.approx(clearance - 0.6, abs=1e-9)


def test_rectangular_ring_around_the_block_passes(tmp_path):
    spiral = one_spiral(tmp_path, rectangular=True)
    assert spiral.findings == []
    assert (spiral.clearance, spiral.gaps, spiral.net) == (pytest.approx(2.0), 1, "VSS")


def test_shapes_beyond_the_ring_are_left_out(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    for name in ("Activ", "Metal1"):
        top.shapes(layout.layer(*guard_ring.LAYERS[name])).insert(db.DBox(55, 55, 62, 62))
    spiral, = guard_ring.check(write(layout, tmp_path / "spiral.gds"))
    assert spiral.findings == []


# gaps

def test_ring_with_one_gap_passes(tmp_path):
    spiral = one_spiral(tmp_path)
    assert spiral.findings == []
    assert (spiral.gaps, spiral.net) == (1, "VSS")


@pytest.mark.parametrize("gap, findings", [
    (5.0, []),
    (5.005, ["guard ring does not go around the spiral: it leaves an opening wider than 5.0 um"]),
])
def test_widest_gap_at_its_limit(tmp_path, gap, findings):
    assert one_spiral(tmp_path, gap=gap).findings == findings


@pytest.mark.parametrize("metal_gaps, activ_gaps, finding", [
    ((), (), "guard ring is closed, a shorted turn: neither its Metal1 nor its ptap has a gap"),
    (("bottom", "top"), ("bottom", "top"), "guard ring has 2 gaps, expected exactly one"),
    (("bottom",), (), "guard ring ptap is closed, a shorted turn: only its Metal1 has a gap"),
    ((), ("bottom",), "guard ring Metal1 is closed, a shorted turn: only its ptap has a gap"),
    (("bottom",), ("top",),
     "guard ring gaps in Metal1 and ptap are in different places, so the ring closes through the Cont"),
    (("bottom", "top"), ("bottom",), "guard ring has 2 gaps in its Metal1 and 1 in its ptap, expected one in each"),
])
def test_wrong_gaps_fail(tmp_path, metal_gaps, activ_gaps, finding):
    spiral = one_spiral(tmp_path, metal_gaps=metal_gaps, activ_gaps=activ_gaps)
    assert spiral.findings == [finding]


def test_short_piece_on_one_side_fails(tmp_path):
    spiral = one_spiral(tmp_path, short=True)
    assert spiral.findings == ["guard ring does not go around the spiral: it leaves an opening wider than 5.0 um"]


# layers

@pytest.mark.parametrize("drawn, finding", [
    (("Metal1",), "guard ring has Metal1 but no Activ, so it is not a ptap ring"),
    (("Activ", "pSD"), "guard ring has Activ but no Metal1"),
    (("Activ", "pSD", "Metal1"), "guard ring has no Cont between its Activ and Metal1"),
])
def test_ring_missing_a_layer_fails(tmp_path, drawn, finding):
    assert one_spiral(tmp_path, drawn=drawn).findings == [finding]


def test_ring_without_psd_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0, drawn=("Activ", "Metal1", "Cont"))
    area = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).area() * layout.dbu ** 2
    spiral, = guard_ring.check(write(layout, tmp_path / "spiral.gds"))
    assert spiral.findings == [f"guard ring Activ is not all under pSD ({area:.3f} um2 outside)"]


# net

@pytest.mark.parametrize("label, finding", [
    (None, "guard ring net $1 has no label, expected VSS"),
    ("VDD", "guard ring is on net VDD, expected VSS"),
])
def test_ring_not_on_vss_fails(tmp_path, label, finding):
    spiral = one_spiral(tmp_path, label=label)
    assert spiral.findings == [finding]


def test_ring_shorted_to_another_net_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    top.shapes(layout.layer(8, 25)).insert(db.DText("VDD", -10, -HALF - 2.5))
    spiral, = guard_ring.check(write(layout, tmp_path / "spiral.gds"))
    assert spiral.findings == ["guard ring net joins VSS with VDD"]


# missing ring

def test_missing_ring_fails(tmp_path):
    spiral = one_spiral(tmp_path, ring=False)
    assert spiral.findings == ["no guard ring within 5.0 um of the PWell:block"]
    assert spiral.clearance is None


@pytest.mark.parametrize("ringless_x", [0, 300])
@pytest.mark.parametrize("ringless_first", [True, False])
def test_ringless_one_of_two_spirals_is_named(tmp_path, ringless_x, ringless_first):
    layout, top = new_layout()
    ringed_x = 300 - ringless_x
    order = [(ringless_x, False), (ringed_x, True)]
    for x, ring in (order if ringless_first else order[::-1]):
        draw_spiral(layout, top, x, 0, ring=ring)
    spirals = guard_ring.check(write(layout, tmp_path / "two.gds"))
    found = {spiral.place: spiral.findings for spiral in spirals}
    assert found == {(ringless_x, 0.0): ["no guard ring within 5.0 um of the PWell:block"], (ringed_x, 0.0): []}


def test_missing_block_fails(tmp_path):
    layout, top = new_layout()
    top.shapes(layout.layer(27, 0)).insert(octagon(0, 0, HALF, HALF, CORNER))
    draw_ring(layout, top, 0, 0)
    spiral, = guard_ring.check(write(layout, tmp_path / "spiral.gds"))
    assert spiral.findings == ["no PWell:block (46/21) over the IND shape, so the ring clearance can't be measured"]


# closed loops on other layers

# Layer numbers as in the SG13G2 Layout Rules, section 2, typed out again rather than taken from the check
KIT = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.filler": (8, 22), "Metal1.text": (8, 25),
       "Via1": (19, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal3.text": (30, 25), "TopMetal1": (126, 0),
       "TopVia2": (133, 0), "TopMetal2": (134, 0)}
GAP_Y = -(HALF + 2.0 + WIDTH / 2)


def draw_box(layout, top, name, x1, y1, x2, y2):
    top.shapes(layout.layer(*KIT[name])).insert(db.DBox(x1, y1, x2, y2))


def draw_loop(layout, top, name, clearance, label=None):
    """A closed square loop 1 um wide on one layer, clearance um outside the plain spiral's block."""
    inner = HALF + clearance
    loop = region(layout, db.DPolygon(db.DBox(-inner - WIDTH, -inner - WIDTH, inner + WIDTH, inner + WIDTH))) \
        - region(layout, db.DPolygon(db.DBox(-inner, -inner, inner, inner)))
    top.shapes(layout.layer(*KIT[name])).insert(loop)
    if label:
        top.shapes(layout.layer(*KIT[f"{name}.text"])).insert(db.DText(label, -inner - WIDTH / 2, 0))


def loop_finding(net, layers, distance):
    return (f"net {net} on {layers} is a closed loop around the spiral {distance} um from the PWell:block, "
            "a shorted turn")


def test_gap_bridged_on_metal2_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    for x in (-1.5, 1.5):
        draw_box(layout, top, "Via1", x - 0.095, GAP_Y - 0.095, x + 0.095, GAP_Y + 0.095)
    draw_box(layout, top, "Metal2", -2.0, GAP_Y - 0.3, 2.0, GAP_Y + 0.3)
    spiral, = guard_ring.check(write(layout, tmp_path / "metal2.gds"))
    print(spiral.summary(), spiral.findings)
    assert spiral.gaps == 1
    assert spiral.findings == [loop_finding("VSS", "Activ/Cont/Metal1/Via1/Metal2", "2.000")]


def test_gap_bridged_by_contacted_gate_poly_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0, activ_gap=4.0)
    draw_box(layout, top, "GatPoly", -1.8, GAP_Y - 0.2, 1.8, GAP_Y + 0.2)
    for x in (-1.5, 1.5):
        draw_box(layout, top, "Cont", x - 0.08, GAP_Y - 0.08, x + 0.08, GAP_Y + 0.08)
    spiral, = guard_ring.check(write(layout, tmp_path / "poly.gds"))
    print(spiral.summary(), spiral.findings)
    assert spiral.gaps == 1
    assert spiral.findings == [loop_finding("VSS", "Activ/GatPoly/Cont/Metal1", "2.000")]


@pytest.mark.parametrize("label, net", [("SHIELD", "SHIELD"), (None, r"\$\d+")])
def test_closed_metal3_loop_over_the_ring_fails(tmp_path, label, net):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    draw_loop(layout, top, "Metal3", 2.0, label)
    spiral, = guard_ring.check(write(layout, tmp_path / "metal3.gds"))
    print(spiral.summary(), spiral.findings)
    assert len(spiral.findings) == 1
    assert re.fullmatch(re.escape(loop_finding("@", "Metal3", "2.000")).replace("@", net), spiral.findings[0])


@pytest.mark.parametrize("clearance, findings", [
    (10.0, [loop_finding("LOOP", "Metal1", "10.000")]),
    (50.0, [loop_finding("LOOP", "Metal1", "50.000")]),
    (50.005, []),
])
def test_closed_metal1_loop_outside_the_block_up_to_its_reach(tmp_path, clearance, findings):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    draw_loop(layout, top, "Metal1", clearance, "LOOP")
    spiral, = guard_ring.check(write(layout, tmp_path / "metal1.gds"))
    print(spiral.summary(), spiral.findings)
    assert spiral.findings == findings


def test_gap_bridged_by_metal1_fill_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    draw_box(layout, top, "Metal1.filler", -1.5, GAP_Y - 0.5, 1.5, GAP_Y + 0.5)
    spiral, = guard_ring.check(write(layout, tmp_path / "fill.gds"))
    print(spiral.summary(), spiral.findings)
    assert spiral.gaps == 1
    assert spiral.findings == [loop_finding("VSS", "Activ/Cont/Metal1", "2.000")]


def test_untraceable_net_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(guard_ring.Nets, "probe", lambda nets, name, point: None)
    spiral = one_spiral(tmp_path)
    assert "net of the Metal1 at (62.500, 0.000) can't be traced, so a loop there can't be ruled out" in spiral.findings


def test_top_metal1_over_the_gap_without_via_passes(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    draw_box(layout, top, "TopMetal1", -2.0, GAP_Y - 2.0, 2.0, GAP_Y + 2.0)
    spiral, = guard_ring.check(write(layout, tmp_path / "topmetal1.gds"))
    print(spiral.summary(), spiral.findings)
    assert spiral.findings == []
    assert (spiral.gaps, spiral.net) == (1, "VSS")


def test_own_winding_and_lead_never_count(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    winding = region(layout, octagon(0, 0, 50, 50, 20)) - region(layout, octagon(0, 0, 45, 45, 18))
    top.shapes(layout.layer(*KIT["TopMetal2"])).insert(winding)
    draw_box(layout, top, "TopVia2", -1.0, -49.0, 1.0, -46.0)
    draw_box(layout, top, "TopMetal1", -1.5, -70.0, 1.5, -45.5)
    spiral, = guard_ring.check(write(layout, tmp_path / "winding.gds"))
    print(spiral.summary(), spiral.findings)
    assert spiral.findings == []


# neighbours

def two_spirals(tmp_path, space, clearances=(2.0, 2.0), ring=(True, True), extra=None):
    """Two plain spirals side by side whose rings are space um apart; returns them left to right.

    extra is a box (x1, x2) on Metal1 between the rings, in um from the left block, over y from -0.2 to 0.2 um.
    """
    layout, top = new_layout()
    right = 2 * HALF + clearances[0] + clearances[1] + 2 * WIDTH + space
    draw_spiral(layout, top, 0, 0, ring=ring[0], clearance=clearances[0])
    draw_spiral(layout, top, right, 0, ring=ring[1], clearance=clearances[1])
    if extra:
        draw_box(layout, top, "Metal1", HALF + extra[0], -0.2, HALF + extra[1], 0.2)
    path = write(layout, tmp_path / "two.gds")
    spirals = guard_ring.check(path)
    for spiral in spirals:
        print(spiral.summary(), spiral.findings)
    return spirals


# A ring 3 um out sees its neighbour's ring 5 um out, on the edge of its frame, so nothing of it is left out
@pytest.mark.parametrize("clearances, seen", [
    ((2.0, 2.0), (True, True)),
    ((2.0, 3.0), (True, False)),
    ((3.0, 2.0), (False, True)),
])
def test_rings_one_um_apart_pass(tmp_path, clearances, seen):
    left, right = two_spirals(tmp_path, 1.0, clearances)
    assert (left.findings, right.findings) == ([], [])
    assert (left.gaps, right.gaps) == (1, 1)
    assert (left.clearance, right.clearance) == pytest.approx(clearances)
    assert left.neighbours == ([right.where] if seen[0] else [])
    assert right.neighbours == ([left.where] if seen[1] else [])
    if seen[0]:
        assert left.summary() == f"{left.where}: clearance 2.000 um, 1 gap, net VSS, ring of {right.where} left out"


# Rings that touch, or rings 1 um apart joined by a Metal1 strap
@pytest.mark.parametrize("space, clearances, strap", [
    (0.0, (2.0, 2.0), None),
    (0.0, (2.0, 2.5), None),
    (0.0, (2.5, 2.0), None),
    (1.0, (2.0, 2.0), (2.5, 4.5)),
])
def test_touching_rings_fail(tmp_path, space, clearances, strap):
    left, right = two_spirals(tmp_path, space, clearances, extra=strap)
    assert left.findings == [f"guard ring is joined to the guard ring of {right.where}, expected a ring of its own"]
    assert right.findings == [f"guard ring is joined to the guard ring of {left.where}, expected a ring of its own"]


# A stray Metal1 box in the 2 um between the rings belongs to the nearer block, whose ring then has a second piece
@pytest.mark.parametrize("box, owner", [((3.3, 3.7), 0), ((4.3, 4.7), 1)])
def test_stray_shape_goes_to_the_nearer_block(tmp_path, box, owner):
    spirals = two_spirals(tmp_path, 2.0, extra=box)
    finding = "guard ring has 2 gaps in its Metal1 and 1 in its ptap, expected one in each"
    assert [spiral.findings for spiral in spirals] == [[finding] if index == owner else [] for index in range(2)]
    assert spirals[1 - owner].neighbours == [spirals[owner].where]


def test_middle_of_three_spirals_leaves_out_both_neighbours(tmp_path):
    layout, top = new_layout()
    pitch = 2 * HALF + 2 * (2.0 + WIDTH) + 1.0
    for index in range(3):
        draw_spiral(layout, top, index * pitch, 0)
    spirals = guard_ring.check(write(layout, tmp_path / "three.gds"))
    for spiral in spirals:
        print(spiral.summary(), spiral.findings)
    assert [spiral.findings for spiral in spirals] == [[], [], []]
    assert spirals[1].neighbours == [spirals[0].where, spirals[2].where]


@pytest.mark.parametrize("ring", [(False, True), (True, False)])
def test_ringless_spiral_next_to_a_ring_is_named(tmp_path, ring):
    spirals = two_spirals(tmp_path, 1.0, ring=ring)
    found = [spiral.findings for spiral in spirals]
    assert found == [[] if drawn else ["no guard ring within 5.0 um of the PWell:block"] for drawn in ring]


# files

def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_ring.GuardRingError, match="none.gds: no such file"):
        guard_ring.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(40))
    with pytest.raises(guard_ring.GuardRingError, match="garbled.gds: the layout can't be read"):
        guard_ring.check(path)


def test_truncated_gds_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    whole = write(layout, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(guard_ring.GuardRingError, match="truncated.gds: the layout can't be read"):
        guard_ring.check(path)


def test_two_top_cells_fail(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    layout.create_cell("spare")
    with pytest.raises(guard_ring.GuardRingError, match=r"2 top cells \(spare, top\), and the check reads one"):
        guard_ring.check(write(layout, tmp_path / "two_tops.gds"))


def test_layout_without_spirals_is_not_applicable(tmp_path):
    layout, top = new_layout()
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 1))
    assert guard_ring.check(write(layout, tmp_path / "plain.gds")) == []


def test_inductor_cell_without_ind_fails(tmp_path):
    layout, top = new_layout()
    cell = layout.create_cell("inductor2")
    cell.shapes(layout.layer(134, 0)).insert(db.DBox(0, 0, 10, 10))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(20, 0))))
    spiral, = guard_ring.check(write(layout, tmp_path / "hidden.gds"))
    assert spiral.findings == ["cell inductor2 has no IND (27/0) shape, so the check can't find its spiral"]


# script

def run(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout.splitlines()


def test_script_passes_and_fails(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    good = write(layout, tmp_path / "good.gds")
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0, ring=False)
    bad = write(layout, tmp_path / "bad.gds")

    status, lines = run(good)
    assert status == 0
    assert lines == ["spiral at (0.000, 0.000): clearance 2.000 um, 1 gap, net VSS",
                     f"guard_ring: PASS (1 spiral in {good})"]
    status, lines = run(good, bad)
    assert status == 1
    assert lines[-1] == (f"guard_ring: FAIL (1 finding in {bad}) "
                         "spiral at (0.000, 0.000): no guard ring within 5.0 um of the PWell:block")


def test_script_fails_touching_rings(tmp_path):
    layout, top = new_layout()
    draw_spiral(layout, top, 0, 0)
    draw_spiral(layout, top, 126, 0)
    path = write(layout, tmp_path / "touching.gds")
    status, lines = run(path)
    assert status == 1
    assert lines[-1] == (f"guard_ring: FAIL (2 findings in {path}) spiral at (0.000, 0.000): guard ring is joined to "
                         "the guard ring of spiral at (126.000, 0.000), expected a ring of its own; spiral at "
                         "(126.000, 0.000): guard ring is joined to the guard ring of spiral at (0.000, 0.000), "
                         "expected a ring of its own")


def test_script_reports_files_it_cannot_check(tmp_path):
    layout, top = new_layout()
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 1))
    plain = write(layout, tmp_path / "plain.gds")
    status, lines = run(plain)
    assert (status, lines) == (0, [f"guard_ring: N/A (no inductor in {plain})"])
    status, lines = run(tmp_path / "none.gds")
    assert (status, lines) == (1, [f"guard_ring: FAIL {tmp_path / 'none.gds'}: no such file"])


# kit PCell

def test_real_inductor2_with_its_ring_passes(tmp_path):
    from kasol.layout.kit import Drawing

    drawing = Drawing("top")
    cell = drawing.layout.create_cell("inductor2", "SG13_dev", {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 3})
    drawing.place(cell, 0, 0)
    outline, = db.Region(cell.begin_shapes_rec(drawing.layout.layer(46, 21))).each()
    outline = outline.to_dtype(drawing.layout.dbu)
    block = outline.bbox()
    corner = block.right - max(point.x for point in outline.each_point_hull() if point.y == block.bottom)
    draw_ring(drawing.layout, drawing.top, block.center().x, block.center().y, half=block.width() / 2, corner=corner)
    spiral, = guard_ring.check(drawing.write(tmp_path / "inductor2.gds"))
    print(spiral.summary())
    assert spiral.findings == []
    assert (spiral.name, spiral.place, spiral.clearance, spiral.gaps, spiral.net) == \
        ("inductor2", (0.0, 91.61), pytest.approx(2.0), 1, "VSS")
