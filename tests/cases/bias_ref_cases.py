"""Bias reference schematic test cases"""

from pathlib import Path

from schematic_cases import write_cases

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parents[1] / "cells/bias_ref.spice"

# each case changes one line of the schematic
CASES = {
    "garbled_w": ("XMN2 nb na nr well sg13_lv_nmos w=160u", "XMN2 nb na nr well sg13_lv_nmos w=16x0u"),
    "fractional_ng": ("w=2560u l=2u ng=256", "w=2560u l=2u ng=25.6"),
    "no_rw": ("XRW VB well VSS rppd w=0.5u l=20u\n", ""),
    "no_ms1": ("XMS1 na su VDD VDD sg13_lv_pmos w=2u l=1u ng=1\n", ""),
    "wide_ms2": ("XMS2 su nb VDD VDD sg13_lv_pmos w=10u", "XMS2 su nb VDD VDD sg13_lv_pmos w=12u"),
}


def main():
    write_cases(SCHEMATIC, CASES, "bias_ref", "Bias reference test case", "bias_ref_cases")


if __name__ == "__main__":
    main()
