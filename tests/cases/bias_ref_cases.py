"""Bias reference schematic test cases"""

import re
from pathlib import Path

from schematic_cases import device_line, write_cases

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parents[1] / "cells/bias_ref.spice"


def cases():
    """Each case changes one line of the schematic, whatever its sizes."""
    mn2, mp3, rw, ms1, ms2 = (device_line(SCHEMATIC, name) for name in ("MN2", "MP3", "RW", "MS1", "MS2"))
    return {
        "garbled_w": (mn2, re.sub(r" w=\S+", " w=16x0u", mn2, count=1)),
        "fractional_ng": (mp3, re.sub(r" ng=\S+", " ng=25.6", mp3, count=1)),
        "no_rw": (rw, ""),
        "no_ms1": (ms1, ""),
        "wide_ms2": (ms2, ms2.replace(" w=10u", " w=12u", 1)),
    }


def main():
    write_cases(SCHEMATIC, cases(), "bias_ref", "Bias reference test case", "bias_ref_cases")


if __name__ == "__main__":
    main()
