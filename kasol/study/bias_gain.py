"""LNA gain on its own reference"""

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import bench, netlist
from ..config import ROOT, load

BENCHES = ROOT / "benches"
REFERENCE = ROOT / "cells" / "bias_ref.spice"
SUPPLIES = (0.57, 0.6, 0.63)

# the benches' kit PMOS mirror and ideal reference, which the cell replaces
MIRROR = ("XP1 pref pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40\n"
          "XP2 ibias pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40\n"
          "IREF pref 0 {iref}\n")


class StudyError(RuntimeError):
    pass


def fed_by_reference(bench_path, folder):
    """A copy of an LNA bench whose IBIAS comes from bias_ref on the bench's own VDD and VB."""
    text = Path(bench_path).read_text()
    if text.count(MIRROR) != 1:
        raise StudyError(f"{bench_path}: the bench's reference mirror is not where the study expects it")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(bench_path).name
    path.write_text(text.replace(MIRROR, "XREF ibias vdd 0 vb bias_ref\n"))
    return path


def loaded(cell_text, kohm):
    """The LNA with an rppd of that value across each load tank, or as it is for None."""
    if kohm is None:
        return cell_text
    length = netlist.rppd_length(kohm)
    lines = (f"XRQ1 VDD d1 VSS rppd w={netlist.RPPD_WIDTH_UM:g}u l={length:g}u\n"
             f"XRQ2 VDD d2 VSS rppd w={netlist.RPPD_WIDTH_UM:g}u l={length:g}u\n")
    if cell_text.count(".ends lna") != 1:
        raise StudyError("the LNA cell has no single .ends lna")
    return cell_text.replace(".ends lna", lines + ".ends lna")


def scaled(reference_text, ratio):
    """bias_ref with its output mirror at ratio times its branch, by the output device's width and fingers."""
    line = re.search(r"^XMP3 IOUT nb VDD VDD sg13_lv_pmos w=(\S+)u l=(\S+)u ng=(\d+)$", reference_text, re.M)
    branch = re.search(r"^XMP1 nb nb VDD VDD sg13_lv_pmos w=(\S+)u l=\S+ ng=(\d+)$", reference_text, re.M)
    if not line or not branch:
        raise StudyError("bias_ref has no output device XMP3 or branch device XMP1 in the expected form")
    width, fingers = float(branch[1]) * ratio, round(int(branch[2]) * ratio)
    return reference_text.replace(line[0], f"XMP3 IOUT nb VDD VDD sg13_lv_pmos w={width:g}u l={line[2]}u ng={fingers}")


def measure(job):
    name, corner, cells, includes, folder = job
    sp = bench.run(fed_by_reference(BENCHES / "lna_sp.sp", folder / "benches"), cells, corner, folder / "sp",
                   ("s21_db", "s11_db"), includes)
    dc = bench.run(fed_by_reference(BENCHES / "lna_dc.sp", folder / "benches"), cells, corner, folder / "dc",
                   ("power_mw", "ibias_room_mv", "vds_margin_m3_mv"), includes)
    return {**sp, **dc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.bias_gain")
    parser.add_argument("--config", default="wsn-0v6-fbb")
    parser.add_argument("--loads", default="none,3,1", help="de-Q rppd across each tank, kohm, or none")
    parser.add_argument("--mirrors", default="24,32,40", help="output mirror ratios of bias_ref")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "bias_gain"))
    args = parser.parse_args(argv)
    config = load(args.config)
    includes = bench.INCLUDES + (config.folder / "bias.spice",)
    lna_text = (ROOT / "cells" / "lna.spice").read_text()
    reference_text = REFERENCE.read_text()
    loads = [None if word == "none" else float(word) for word in args.loads.split(",")]
    mirrors = [float(word) for word in args.mirrors.split(",")]

    # write every variant's cells and run both benches at every corner and supply end
    jobs = []
    folder = Path(args.folder)
    for mirror in mirrors:
        for kohm in loads:
            name = f"m{mirror:g}_{'none' if kohm is None else f'{kohm:g}k'}"
            cells = folder / name / "cells.spice"
            cells.parent.mkdir(parents=True, exist_ok=True)
            cells.write_text(loaded(lna_text, kohm) + "\n" + scaled(reference_text, mirror))
            for corner in config.corners:
                for vdd in SUPPLIES:
                    jobs.append(((mirror, kohm), dataclasses.replace(corner, vdd=vdd), [cells], includes,
                                 folder / name / f"{corner.name}_{vdd:g}"))
    print(f"bias_gain: {len(jobs)} runs of the sp and dc benches with bias_ref over {args.workers} workers")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(measure, jobs))

    # print S21 and power at every point, and the spread of S21
    print("")
    print(f"{'mirror':>6} {'de-Q':>6} {'corner':<10} {'VDD':>5} {'S21 (dB)':>9} {'S11 (dB)':>9} {'power (mW)':>10} "
          f"{'IBIAS room':>10} {'M3 margin':>9}")
    spreads = {}
    for (key, corner, *_), figures in zip(jobs, results):
        mirror, kohm = key
        spreads.setdefault(key, []).append(figures["s21_db"])
        print(f"{mirror:>6g} {'none' if kohm is None else f'{kohm:g}k':>6} {corner.name:<10} {corner.vdd:>5.2f} "
              f"{figures['s21_db']:>9.2f} {figures['s11_db']:>9.2f} {figures['power_mw']:>10.3f} "
              f"{figures['ibias_room_mv']:>10.1f} {figures['vds_margin_m3_mv']:>9.1f}")
    print("")
    for (mirror, kohm), values in spreads.items():
        print(f"mirror {mirror:g}, de-Q {'none' if kohm is None else f'{kohm:g} kohm'}: S21 from {min(values):.2f} to "
              f"{max(values):.2f} dB, a spread of {max(values) - min(values):.2f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, StudyError, netlist.NetlistError) as error:
        print(f"bias_gain: {error}", file=sys.stderr)
        sys.exit(1)
