"""Hand equations of the constant-gm reference"""

import dataclasses
import math

import pytest

from kasol import bench, device, hand, netlist, reference
from kasol.config import Corner, load

UT = device.thermal_voltage(27)


# limits of the EKV loop

@pytest.mark.parametrize("ratio", [4, 8, 16])
def test_weak_inversion_limit(ratio):
    """A wide MN1 at a small current: I R = U_T ln K, and gm R = ln K / n."""
    point = reference.solve(ratio, 100e3, 1.3, 1e-6, 1e6, UT)
    print(f"  K = {ratio}: IC {point.inversion:.2g}, {point.current * 1e6:.5f} uA against {point.current_weak * 1e6:.5f}")
    assert point.inversion < 1e-6
    assert point.current == pytest.approx(UT * math.log(ratio) / 100e3, rel=2e-3)
    assert point.gm_r == pytest.approx(math.log(ratio) / 1.3, rel=5e-3)


@pytest.mark.parametrize("ratio", [4, 8, 16])
def test_strong_inversion_limit(ratio):
    """A narrow MN1 at a large current: I = 4 U_T^2 (1 - 1/sqrt K)^2 / (R^2 Ispec W/L), gm R = 2 (1 - 1/sqrt K) / n."""
    point = reference.solve(ratio, 100e3, 1.3, 1e-6, 1e-2, UT)
    print(f"  K = {ratio}: IC {point.inversion:.3g}, {point.current * 1e6:.5f} uA against {point.current_strong * 1e6:.5f}")
    assert point.inversion > 100
    assert point.current == pytest.approx(4 * UT ** 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (100e3 ** 2 * 1e-8), rel=0.05)
    assert point.gm_r == pytest.approx(2 * (1 - 1 / math.sqrt(ratio)) / 1.3, rel=0.05)


def test_current_falls_with_the_resistor():
    currents = [reference.solve(8, resistance, 1.4, 1.2e-6, 5, UT).current for resistance in (20e3, 40e3, 80e3)]
    assert currents[0] > currents[1] > currents[2]


@pytest.mark.parametrize("ratio", [1, 0.5])
def test_ratio_at_or_below_one_is_refused(ratio):
    with pytest.raises(hand.HandError, match="has no loop current"):
        reference.solve(ratio, 40e3, 1.4, 1.2e-6, 5, UT)


# the schematic

def test_cell_sizes_from_the_schematic():
    """The pair is fixed, and RREF and the mirror are those of the sizing that renders the cell."""
    sizing = netlist.read_sizing(netlist.sizing_path(load("wsn-0v6-fbb")))
    cell = reference.read_cell()
    print(f"  K {cell.ratio:g}, L {cell.length_um:g} um, W {cell.width_um:g} um, mirror {cell.mirror:g}, "
          f"RREF {cell.resistance / 1e3:.3f} kohm")
    assert (cell.ratio, cell.length_um, cell.width_um) == (8, 4, 20)
    assert cell.mirror == pytest.approx(sizing.sizes["mirror"], rel=1e-9)
    assert cell.resistance == pytest.approx(sizing.sizes["rref_kohm"] * 1e3, rel=2e-3)


@pytest.mark.parametrize("change, words", [
    (("XMN2 nb na nr well sg13_lv_nmos w=160u l=4u", "XMNX nb na nr well sg13_lv_nmos w=160u l=4u"), "no MN2"),
    (("w=160u l=4u", "w=160u l=3u"), "two lengths"),
    (("XRREF nr VSS VSS rppd w=0.5u", "XRREF nr VSS VSS rppd w=1u"), "1 um wide"),
    (("w=160u l=4u", "w=160q l=4u"), "w=160q is not a number"),
])
def test_garbled_schematic_is_refused(tmp_path, change, words):
    text = reference.CELL.read_text()
    assert text.count(change[0]) == 1
    path = tmp_path / "bias_ref.spice"
    path.write_text(text.replace(*change))
    with pytest.raises((hand.HandError, reference.spice.SpiceError), match=words):
        reference.read_cell(path)


# one point per corner against ngspice

@pytest.mark.parametrize("name, process, temp, passives", [("tt", "tt", 27, "typ"), ("slow_cold", "ss", -40, "wcs"),
                                                           ("fast_hot", "ff", 85, "bcs")])
def test_branch_current_and_gm_r_against_ngspice(tmp_path, name, process, temp, passives):
    """The hand loop on the EKV transistor fitted at the corner, with RREF as the corner's ngspice run sees it,
    against the cell in ngspice with the bench's load."""
    cell = reference.read_cell()
    corner = Corner(name, process, 0.6, temp, passives, passives)
    deck = tmp_path / "gm.sp"
    deck.write_text(GM_DECK)
    figures = bench.run(deck, [reference.CELL], corner, tmp_path / "sim", ("i1", "gmr", "iout", "rref"), includes=())
    transistor = reference.fit(device.Corner(name, process, temp), cell.length_um, 0.3, tmp_path / "fit")
    point = reference.at_corner(dataclasses.replace(cell, resistance=figures["rref"]), transistor)
    print(f"  {name}: RREF {figures['rref'] / 1e3:.3f} kohm, n {transistor.slope.slope:.4f}")
    print(f"  branch current {point.current * 1e6:.4f} uA by hand, {figures['i1'] * 1e6:.4f} uA in ngspice")
    print(f"  gm R {point.gm_r:.4f} by hand, {figures['gmr']:.4f} in ngspice")
    print(f"  output {point.current * cell.mirror * 1e6:.3f} uA by hand, {figures['iout'] * 1e6:.3f} uA in ngspice")
    assert point.current == pytest.approx(figures["i1"], rel=0.2)
    assert point.gm_r == pytest.approx(figures["gmr"], rel=0.1)
    assert point.current * cell.mirror == pytest.approx(figures["iout"], rel=0.2)


GM_DECK = """* bias_ref branch current and gm R of MN1
VSUP vdd 0 {vdd}
VBULK vb 0 0.3
VOUT iout load 0
XLOAD load load 0 vb sg13_lv_nmos w=30u l=0.35u ng=6
XDUT iout vdd 0 vb bias_ref
.control
set num_threads=1
op
let i1 = @n.xdut.xmn1.nsg13_lv_nmos[ids]
let gmr = @n.xdut.xmn1.nsg13_lv_nmos[gm] * v(xdut.nr) / @n.xdut.xmn2.nsg13_lv_nmos[ids]
let iout = i(vout)
let rref = v(xdut.nr) / @n.xdut.xmn2.nsg13_lv_nmos[ids]
print i1 gmr iout rref
.endc
.end
"""
