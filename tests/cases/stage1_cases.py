"""Stage-1 schematic test cases"""

from pathlib import Path

from schematic_cases import write_cases

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parents[1] / "cells/stage1.spice"

# each case changes one line of the schematic
CASES = {
    "garbled_w": ("XM1 mid G S well sg13_lv_nmos w=80u", "XM1 mid G S well sg13_lv_nmos w=8x0u"),
    "fractional_ng": ("w=10u l=0.35u ng=2", "w=10u l=0.35u ng=2.5"),
    "no_rw1": ("XRW1 VB well VSS rppd w=0.5u l=20u\n", ""),
    "ports_swapped": (".subckt stage1 G S D VDD VSS VB IBIAS", ".subckt stage1 G D S VDD VSS VB IBIAS"),
}


def main():
    write_cases(SCHEMATIC, CASES, "stage1", "Stage-1 test case", "stage1_cases")


if __name__ == "__main__":
    main()
