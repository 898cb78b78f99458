"""Constant-gm reference by hand"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import sympy as sp

from . import device, hand, netlist, spice
from .config import ROOT

CELL = ROOT / "cells" / "bias_ref.spice"


# Symbols and equations

K, R = sp.symbols("K R_ref", positive=True)
SLOPE, UT, ISPEC, ASPECT, IC = hand.SLOPE, hand.UT, hand.ISPEC, hand.ASPECT, hand.IC

# Both NMOS devices share the well, so raising the source of MN2 by I R also lowers its pinch-off by the body
# effect, and the source counts n times in the gate's units: in weak inversion I R = U_T ln K, not n U_T ln K.
current_weak = UT * sp.log(K) / R
gm_r_weak = sp.log(K) / SLOPE

# strong inversion of the same EKV current, with I_spec W/L of MN1
current_strong = 4 * UT ** 2 * (1 - 1 / sp.sqrt(K)) ** 2 / (R ** 2 * ISPEC * ASPECT)
gm_r_strong = 2 * (1 - 1 / sp.sqrt(K)) / SLOPE

# all inversion levels: I R is the difference of the pinch-off voltages of MN1 at IC and of MN2 at IC / K, each
# 2 U_T ln(exp(sqrt(IC)) - 1), written so that it stays finite at large IC
def pinch_off(coefficient):
    return 2 * UT * (sp.sqrt(coefficient) + sp.log(1 - sp.exp(-sp.sqrt(coefficient))))


loop = IC * ISPEC * ASPECT * R - (pinch_off(IC) - pinch_off(IC / K))
gm_r = IC * ISPEC * ASPECT * R * hand.gm_over_id

EQUATIONS = {"current_weak": current_weak, "gm_r_weak": gm_r_weak, "current_strong": current_strong,
             "gm_r_strong": gm_r_strong, "loop": loop, "gm_r": gm_r}

current_weak_at = hand.numeric(current_weak, UT, K, R)
gm_r_weak_at = hand.numeric(gm_r_weak, K, SLOPE)
current_strong_at = hand.numeric(current_strong, UT, K, R, ISPEC, ASPECT)
gm_r_strong_at = hand.numeric(gm_r_strong, K, SLOPE)
loop_at = hand.numeric(loop, IC, ISPEC, ASPECT, R, UT, K)
gm_r_at = hand.numeric(gm_r, IC, ISPEC, ASPECT, R, SLOPE, UT)

# EKV fit window of the pair, A per um of width: from deep weak inversion to a little above MN1's own density of
# about 0.1 uA/um, because a window that reaches into strong inversion raises n and lowers gm R by up to 19 %
FIT_DENSITY = (0.5e-9, 0.25e-6)

# bisection range of the inversion coefficient, and its steps
IC_RANGE = (1e-9, 1e6)
STEPS = 200


@dataclass(frozen=True)
class Point:
    """The loop's current and gm R at one corner, by the full EKV loop and by both limits."""

    current: float
    gm_r: float
    inversion: float
    current_weak: float
    current_strong: float
    gm_r_weak: float
    gm_r_strong: float


def solve(ratio, resistance, slope, ispec, aspect, ut):
    """The branch current of the loop (A) and gm R of MN1, by bisection in log IC of the EKV loop."""
    if ratio <= 1:
        raise hand.HandError(f"a width ratio of {ratio:g} has no loop current; it must be above 1")
    low, high = (math.log(value) for value in IC_RANGE)
    if loop_at(math.exp(low), ispec, aspect, resistance, ut, ratio) >= 0 or \
            loop_at(math.exp(high), ispec, aspect, resistance, ut, ratio) <= 0:
        raise hand.HandError("the loop has no current between IC of "
                             f"{IC_RANGE[0]:g} and {IC_RANGE[1]:g}")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if loop_at(math.exp(middle), ispec, aspect, resistance, ut, ratio) < 0:
            low = middle
        else:
            high = middle
    inversion = math.exp((low + high) / 2)
    return Point(current=inversion * ispec * aspect, gm_r=gm_r_at(inversion, ispec, aspect, resistance, slope, ut),
                 inversion=inversion, current_weak=current_weak_at(ut, ratio, resistance),
                 current_strong=current_strong_at(ut, ratio, resistance, ispec, aspect),
                 gm_r_weak=gm_r_weak_at(ratio, slope), gm_r_strong=gm_r_strong_at(ratio, slope))


@dataclass(frozen=True)
class Cell:
    """The sizes of bias_ref that the hand equations need."""

    ratio: float
    length_um: float
    width_um: float
    resistance: float
    mirror: float


def read_cell(path=CELL):
    """Width ratio, MN1's size, RREF at res_typ and the output mirror ratio from the schematic."""
    _ports, instances = spice.read_subckt(path, "bias_ref")
    found = {instance.name.upper(): instance for instance in instances}
    missing = [name for name in ("MN1", "MN2", "RREF", "MP1", "MP3") if name not in found]
    if missing:
        raise hand.HandError(f"{path}: bias_ref has no {', '.join(missing)}")
    size = {name: (found[name].value("w") * 1e6, found[name].value("l") * 1e6) for name in found
            if name in ("MN1", "MN2", "RREF", "MP1", "MP3")}
    if size["MN1"][1] != size["MN2"][1] or size["MP1"][1] != size["MP3"][1]:
        raise hand.HandError(f"{path}: the pair or the mirror has two lengths")
    if size["RREF"][0] != netlist.RPPD_WIDTH_UM:
        raise hand.HandError(f"{path}: RREF is {size['RREF'][0]:g} um wide, and the hand equations know "
                             f"rppd at {netlist.RPPD_WIDTH_UM:g} um only")
    return Cell(ratio=size["MN2"][0] / size["MN1"][0], length_um=size["MN1"][1], width_um=size["MN1"][0],
                resistance=netlist.rppd_resistance(size["RREF"][1]) * 1e3, mirror=size["MP3"][0] / size["MP1"][0])


def fit(corner, length_um, vb, folder):
    """The EKV transistor of sg13_lv_nmos at the pair's length and the well's bias."""
    found = device.thresholds(corner, length_um, device.FIT_VBS, folder)
    body = hand.fit_body(found)
    vgs, density = device.saturation(corner, length_um, vb, folder)
    return hand.Transistor(body, hand.fit_slope(vgs, density, body.vth(vb), length_um, corner.temp, FIT_DENSITY))


def at_corner(cell, transistor):
    slope = transistor.slope
    return solve(cell.ratio, cell.resistance, slope.slope, slope.ispec, cell.width_um / cell.length_um, slope.ut)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.reference")
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--vb", type=float, default=0.3)
    parser.add_argument("--folder", default=str(ROOT / "build" / "reference"))
    args = parser.parse_args(argv)
    cell = read_cell(Path(args.cell))
    corner = device.Corner("tt", "tt", 27)
    print(f"reference: K = {cell.ratio:g}, RREF = {cell.resistance / 1e3:.3f} kohm at res_typ, MN1 "
          f"{cell.width_um:g}/{cell.length_um:g} um, output mirror {cell.mirror:g}")
    transistor = fit(corner, cell.length_um, args.vb, Path(args.folder))
    point = at_corner(cell, transistor)
    print(f"reference: n = {transistor.slope.slope:.4f}, Ispec = {transistor.slope.ispec * 1e9:.3f} nA per square")
    print(f"branch current {point.current * 1e6:.4g} uA (weak {point.current_weak * 1e6:.4g}, strong "
          f"{point.current_strong * 1e6:.4g}), IC {point.inversion:.3g}")
    print(f"output current {point.current * cell.mirror * 1e6:.4g} uA")
    print(f"gm R {point.gm_r:.4g} (weak {point.gm_r_weak:.4g}, strong {point.gm_r_strong:.4g})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (hand.HandError, device.DeviceError, spice.SpiceError) as error:
        print(f"reference: {error}", file=sys.stderr)
        sys.exit(1)
