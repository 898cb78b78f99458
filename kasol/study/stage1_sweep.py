"""Stage-1 bias sweep"""

import argparse
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import arguments
from ..layout.stage1 import sizes

CORNERS = [("tt", "tt", 27, 0.60), ("slow_cold", "ss", -40, 0.60), ("fast_hot", "ff", 85, 0.60),
           ("slow_cold_0v57", "ss", -40, 0.57), ("fast_hot_0v63", "ff", 85, 0.63)]
RESISTORS = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
RATIO = 8
REFERENCE_UA = 50.0
VB = 0.3


def fingers(name, drain, gate, source, count, width_um, length_um):
    """One kit device per finger, as Magic extracts a multi-finger PCell."""
    return "".join(f"X{name}_{index} {drain} {gate} {source} well sg13_lv_nmos w={width_um}u l={length_um}u ng=1\n"
                   for index in range(count))


def deck(point, corner):
    name, process, temp, vdd = corner
    finger1, count1, length1, finger2, count2, length2 = point
    lines = [f"* stage1 sweep point at {name}",
             f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib {RESISTORS[process]}",
             f".temp {temp}", f"VDD vdd 0 {vdd}", f"VB vb 0 {VB}", "VD vdd d 0",
             fingers("M1", "mid", "g", "0", count1, finger1, length1),
             fingers("M2", "d", "vdd", "mid", count2, finger2, length2),
             fingers("MR1", "rmid", "ibias", "0", count1 // RATIO, finger1, length1),
             fingers("MR2", "ibias", "vdd", "rmid", count2 // RATIO, finger2, length2),
             "XRB1 ibias g 0 rppd w=0.5u l=20u", "XRW1 vb well 0 rppd w=0.5u l=20u",
             "XP1 pref pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40", "XP2 ibias pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40",
             f"IREF pref 0 {REFERENCE_UA}u",
             ".control", "set num_threads=1", "op",
             f"let mirror_error_pct = (i(vd) / ({RATIO} * {REFERENCE_UA}e-6) - 1) * 100",
             "let vds1_mv = v(mid) * 1000", f"let ibias_room_mv = ({vdd} - v(ibias)) * 1000",
             "let ft_ghz = @n.xm1_0.nsg13_lv_nmos[fug] / 1e9",
             f"let gm_ms = @n.xm1_0.nsg13_lv_nmos[gm] * {count1} * 1000",
             "let margin1_mv = (v(mid) - @n.xm1_0.nsg13_lv_nmos[vdss]) * 1000",
             "let margin_r1_mv = (v(rmid) - @n.xmr1_0.nsg13_lv_nmos[vdss]) * 1000",
             "print mirror_error_pct vds1_mv ibias_room_mv ft_ghz gm_ms margin1_mv margin_r1_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    """Simulate one point at every corner in the worker's own folder; a run without all figures is an error."""
    index, point, folder = job
    folder = Path(folder) / f"worker{os.getpid()}"
    if not folder.is_dir():
        folder.mkdir(parents=True)
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    figures = {}
    for corner in CORNERS:
        path = folder / f"point{index}_{corner[0]}.sp"
        path.write_text(deck(point, corner))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
        for key, value in parse(done.stdout, done.returncode, f"point {point} at {corner[0]}").items():
            figures[f"{corner[0]}.{key}"] = value
    return index, point, figures


FIGURES = ["mirror_error_pct", "vds1_mv", "ibias_room_mv", "ft_ghz", "gm_ms", "margin1_mv", "margin_r1_mv"]


def parse(text, returncode, where):
    """The printed figures of one run; an error exit, a missing figure or one that is no number is an error."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if returncode:
        raise RuntimeError(f"{where}: ngspice exited with {returncode}")
    figures = {}
    for key in FIGURES:
        try:
            figures[key] = float(values[key])
        except (KeyError, ValueError):
            raise RuntimeError(f"{where}: ngspice printed no number for {key}") from None
    return figures


def grid():
    """M2 is kept wider than M1, and each device's fingers divide by the replica ratio."""
    for finger1, count1, length1, finger2, count2, length2 in itertools.product(
            [5.0], [8, 16, 24], [0.13, 0.18, 0.25, 0.35, 0.5, 0.7], [2.5, 5.0], [16, 24, 32, 40, 48], [0.13, 0.18, 0.25]):
        if finger1 * count1 < finger2 * count2 <= 2.6 * finger1 * count1:
            yield finger1, count1, length1, finger2, count2, length2


def meets(figures):
    """The stage rows at the three corners and at both supply ends."""
    errors = [figures[f"{corner[0]}.mirror_error_pct"] for corner in CORNERS]
    return max(map(abs, errors)) <= 5 and min(figures[f"{corner[0]}.vds1_mv"] for corner in CORNERS) >= 100


def headroom(figures):
    """The least VDS - VDSsat of M1 and MR1 over every corner, in mV."""
    return min(figures[f"{corner[0]}.{key}"] for corner in CORNERS for key in ("margin1_mv", "margin_r1_mv"))


def present(schematic):
    """The grid point of the sizing in the schematic."""
    size = sizes(schematic)
    m1, m2 = size["M1"], size["M2"]
    return (round(m1["w"] / m1["ng"], 3), m1["ng"], round(m1["l"], 3), round(m2["w"] / m2["ng"], 3), m2["ng"], round(m2["l"], 3))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.stage1_sweep")
    parser.add_argument("--out", default="build/study/stage1_sweep.csv")
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--schematic", default="cells/stage1.spice")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    folder = out.parent / "runs"
    shutil.rmtree(folder, ignore_errors=True)
    points = list(grid())
    print(f"stage1_sweep: {len(points)} points at {len(CORNERS)} corners, {args.workers} workers")
    rows = []
    with ProcessPoolExecutor(args.workers) as pool:
        for count, (index, point, figures) in enumerate(pool.map(run, [(i, p, str(folder)) for i, p in enumerate(points)]), 1):
            rows.append((point, figures))
            if count % 50 == 0:
                print(f"stage1_sweep: {count} of {len(points)} points")
    keys = list(rows[0][1])
    with out.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["finger1_um", "fingers1", "l1_um", "finger2_um", "fingers2", "l2_um", *keys, "meets"])
        for point, figures in rows:
            writer.writerow([*point, *(f"{figures[key]:.4g}" for key in keys), int(meets(figures))])
    passing = [(point, figures) for point, figures in rows if meets(figures)]
    print(f"stage1_sweep: {len(passing)} of {len(rows)} points meet every row at every corner and supply end")
    for point, figures in sorted(passing, key=lambda row: -row[1]["tt.ft_ghz"])[:10]:
        print(f"  M1 {point[1]} x {point[0]:g} um / {point[2]:g} um, M2 {point[4]} x {point[3]:g} um / {point[5]:g} um:"
              f" fT {figures['tt.ft_ghz']:.2f} GHz, gm {figures['tt.gm_ms']:.2f} mS at tt")
    best = max(rows, key=lambda row: row[1]["tt.ft_ghz"] if meets(row[1]) else -1)
    print(f"stage1_sweep: highest fT among them {best[1]['tt.ft_ghz']:.2f} GHz" if passing else
          "stage1_sweep: no point meets every row")
    print(f"stage1_sweep: {sum(headroom(figures) > 0 for _, figures in passing)} of them keep VDS above VDSsat"
          " in M1 and MR1 everywhere")
    sizing = present(args.schematic)
    for point, figures in rows:
        if point == sizing:
            corners = ", ".join(f"{corner[0]} {figures[corner[0] + '.mirror_error_pct']:+.2f} % {figures[corner[0] + '.vds1_mv']:.1f} mV"
                                for corner in CORNERS)
            print(f"stage1_sweep: present sizing {point}: {corners}; least VDS - VDSsat {headroom(figures):.1f} mV;"
                  f" fT {figures['tt.ft_ghz']:.2f} GHz, gm {figures['tt.gm_ms']:.2f} mS at tt")
    print(f"stage1_sweep: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
