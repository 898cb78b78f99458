"""Bias reference variants"""

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import arguments, bench, device, large_signal, startup
from ..config import ROOT, load

BENCHES = ROOT / "benches"
CELL = ROOT / "cells" / "bias_ref.spice"
DC_FIGURES = ("line_pct", "isupply_ua", "iout_ua", "margin_low_mv", "room_low_mv", "ibulk_ua")
RAMPS_US = (1, 100)
SUPPLIES = (0.57, 0.6)


class StudyError(RuntimeError):
    pass


def well_on_vb(text):
    """The cell with the n-well of every PMOS on VB instead of VDD."""
    changed, count = re.subn(r"^(XM\w+ \S+ \S+ VDD) VDD (sg13_lv_pmos)", r"\1 VB \2", text, flags=re.M)
    devices = len(re.findall(r"^X\S+ .* sg13_lv_pmos ", text, re.M))
    if count != devices or not count:
        raise StudyError(f"{count} of {devices} PMOS have their source and n-well on VDD")
    return changed


def without_startup(text):
    """The cell without MS1, the device that pulls nb down while the cell is off."""
    changed, count = re.subn(r"^XMS1 .*\n", "", text, flags=re.M)
    if count != 1:
        raise StudyError(f"{count} lines of XMS1, expected one")
    return changed


VARIANTS = {"cell": lambda text: text, "nwell_vb": well_on_vb, "no_startup": without_startup}


def run_dc(job):
    _name, corner, cell, includes, folder = job
    return bench.run(BENCHES / "bias_dc.sp", [cell], corner, folder, DC_FIGURES, includes)


def run_startup(job):
    _name, corner, cell, includes, folder, ramp = job
    folder.mkdir(parents=True, exist_ok=True)
    ramp_file = folder / "ramp.spice"
    ramp_file.write_text(f".param ramp_us = {ramp:g}\n")
    text = bench.deck_text(BENCHES / "bias_startup.sp", [cell], corner, includes + (ramp_file,))
    device.run_deck(text, folder, "bias_startup")
    lines = []
    startup.startup(folder, lines.append)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.bias_variants")
    parser.add_argument("--config", default="wsn-0v6-fbb")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "bias_variants"))
    args = parser.parse_args(argv)
    config = load(args.config)
    includes = (config.folder / "bias.spice",)
    names = args.variants.split(",")
    unknown = sorted(set(names) - set(VARIANTS))
    if unknown:
        raise StudyError(f"no variant {', '.join(unknown)}; the variants are {', '.join(VARIANTS)}")

    # write each variant and list its runs
    folder = Path(args.folder)
    dc_jobs, startup_jobs = [], []
    for name in names:
        cell = folder / name / "bias_ref.spice"
        cell.parent.mkdir(parents=True, exist_ok=True)
        cell.write_text(VARIANTS[name](CELL.read_text()))
        for corner in config.corners:
            dc_jobs.append((name, corner, cell, includes, folder / name / f"dc_{corner.name}"))
            for ramp in RAMPS_US:
                for vdd in SUPPLIES:
                    startup_jobs.append((name, dataclasses.replace(corner, vdd=vdd), cell, includes,
                                         folder / name / f"startup_{corner.name}_{ramp:g}us_{vdd:g}", ramp))
    print(f"bias_variants: {len(dc_jobs)} dc and {len(startup_jobs)} start-up runs of {', '.join(names)} over "
          f"{args.workers} workers")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        dc = list(pool.map(run_dc, dc_jobs))
        starts = list(pool.map(run_startup, startup_jobs))

    # print the operating point and the start-up of every variant
    print("")
    print(f"{'variant':<11} {'corner':<10} " + " ".join(f"{name:>13}" for name in DC_FIGURES))
    for (name, corner, *_), figures in zip(dc_jobs, dc):
        print(f"{name:<11} {corner.name:<10} " + " ".join(f"{figures[key]:>13.4g}" for key in DC_FIGURES))
    print("")
    print(f"{'variant':<11} {'corner':<10} {'ramp (us)':>9} {'VDD':>5} {'settle (us)':>11} {'iout end (uA)':>13}")
    for (name, corner, *_, ramp), figures in zip(startup_jobs, starts):
        print(f"{name:<11} {corner.name:<10} {ramp:>9g} {corner.vdd:>5.2f} {figures['settle_us']:>11.3f} "
              f"{figures['iout_end_ua']:>13.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, device.DeviceError, large_signal.SignalError, StudyError) as error:
        print(f"bias_variants: {error}", file=sys.stderr)
        sys.exit(1)
