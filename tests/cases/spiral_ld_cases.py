"""Spiral cell schematic test cases"""

from pathlib import Path

from schematic_cases import write_cases

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parents[1] / "cells/spiral_ld.spice"
SPIRAL = "XL1 A B VSS inductor2 w=10u s=2.1u d=155.06u nr_r=4"

# each case changes one line of the schematic
CASES = {
    # w = 8 um, s = 2.1 um, 4 turns at d = 100 um asked draws off-grid edges, so it is not in the legal table
    "illegal": (SPIRAL, "XL1 A B VSS inductor2 w=8u s=2.1u d=124.026u nr_r=4"),
    "fractional_turns": (SPIRAL, "XL1 A B VSS inductor2 w=10u s=2.1u d=155.06u nr_r=4.5"),
    "garbled_d": (SPIRAL, "XL1 A B VSS inductor2 w=10u s=2.1u d=155.0x6u nr_r=4"),
    "ports_swapped": (".subckt spiral_ld A B VSS", ".subckt spiral_ld B A VSS"),
    "two_spirals": (SPIRAL, SPIRAL + "\nXL2 A B VSS inductor2 w=10u s=2.1u d=155.06u nr_r=4"),
}


def main():
    write_cases(SCHEMATIC, CASES, "spiral_ld", "Spiral cell test case", "spiral_ld_cases")


if __name__ == "__main__":
    main()
