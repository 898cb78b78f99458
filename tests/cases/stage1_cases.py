"""Stage-1 schematic test cases"""

import re
from pathlib import Path

from schematic_cases import device_line, write_cases

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parents[1] / "cells/stage1.spice"


def cases():
    """Each case changes one line of the schematic, whatever its sizes."""
    m1, mr1, rw1 = (device_line(SCHEMATIC, name) for name in ("M1", "MR1", "RW1"))
    return {
        "garbled_w": (m1, re.sub(r" w=\S+", " w=8x0u", m1, count=1)),
        "fractional_ng": (mr1, re.sub(r" ng=\S+", " ng=2.5", mr1, count=1)),
        "no_rw1": (rw1, ""),
        "ports_swapped": (".subckt stage1 G S D VDD VSS VB IBIAS", ".subckt stage1 G D S VDD VSS VB IBIAS"),
    }


def main():
    write_cases(SCHEMATIC, cases(), "stage1", "Stage-1 test case", "stage1_cases")


if __name__ == "__main__":
    main()
