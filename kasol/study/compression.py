"""Where the LNA compresses"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import arguments, bench, device, large_signal, netlist
from ..config import ROOT, load

BENCHES = ROOT / "benches"
MARGINS = ("vds_margin_m1_mv", "vds_margin_m3_mv")

# a cascode gate raised above VDD by an ideal source, which only this study uses
RAISE_V = 0.1


def raised(text, device_name):
    """The cell with one cascode's gate moved from VDD to VDD + RAISE_V."""
    line = re.compile(rf"^(X{device_name} \S+ )VDD( .*)$", re.M)
    text, count = line.subn(rf"\1gate_{device_name.lower()}\2", text)
    if count != 1:
        raise netlist.NetlistError(f"{count} lines of X{device_name} with the gate on VDD, expected one")
    source = f"V{device_name}RAISE gate_{device_name.lower()} VDD {RAISE_V:g}\n"
    return text.replace(".ends lna", source + ".ends lna")


def lengthened(config, name, value):
    """The cell rendered from the configuration's sizing with one size changed."""
    sizing = netlist.read_sizing(netlist.sizing_path(config), config)
    parts, flags = netlist.drawn({**sizing.sizes, name: value}, sizing.spirals)
    return netlist.render(f"LNA of {config.name} with {name} = {value:g}", parts, flags)


def variants(config):
    cell = (ROOT / "cells" / "lna.spice").read_text()
    return {"sizing": cell,
            f"m2_gate_plus_{RAISE_V * 1e3:g}mv": raised(cell, "M2"),
            f"m4_gate_plus_{RAISE_V * 1e3:g}mv": raised(cell, "M4"),
            "l4_0.35um": lengthened(config, "l4_um", 0.35)}


def measure(job):
    """The stage margins and IP1dB of one variant at one corner, each in its own folder."""
    name, text, corner, includes, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "lna.spice"
    cell.write_text(text)
    figures = bench.run(BENCHES / "lna_dc.sp", [cell], corner, folder / "dc", MARGINS, includes)
    device.run_deck(bench.deck_text(BENCHES / "lna_p1db.sp", [cell], corner, includes), folder / "p1db", "p1db")
    lines = []
    large_signal.p1db(folder / "p1db", lines.append)
    found = [float(line.split(" = ")[1]) for line in lines if line.startswith(("ip1db_dbm = ", "gain_db = "))]
    if len(found) != 2:
        raise large_signal.SignalError(f"{name}: no gain_db and ip1db_dbm in {folder / 'p1db'}")
    return {**figures, "gain_db": found[0], "ip1db_dbm": found[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.compression")
    parser.add_argument("--config", default="wsn-0v6-fbb")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "compression"))
    args = parser.parse_args(argv)
    config = load(args.config)
    corner = next((corner for corner in config.corners if corner.name == args.corner), None)
    if corner is None:
        print(f"compression: {config.name} has no corner {args.corner}", file=sys.stderr)
        return 1
    includes = bench.INCLUDES + (config.folder / "bias.spice",)

    # run every variant's dc and short p1db bench
    jobs = [(name, text, corner, includes, Path(args.folder) / name) for name, text in variants(config).items()]
    print(f"compression: {len(jobs)} variants of {config.name} at {corner.name}, dc and p1db (about 4 minutes each) "
          f"over {args.workers} workers")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(measure, jobs))

    # print one row per variant
    print("")
    print(f"{'variant':<22} {'M1 margin (mV)':>15} {'M3 margin (mV)':>15} {'gain (dB)':>10} {'IP1dB (dBm)':>12}")
    for (name, *_), figures in zip(jobs, results):
        print(f"{name:<22} {figures['vds_margin_m1_mv']:>15.1f} {figures['vds_margin_m3_mv']:>15.1f} "
              f"{figures['gain_db']:>10.2f} {figures['ip1db_dbm']:>12.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, device.DeviceError, large_signal.SignalError, netlist.NetlistError) as error:
        print(f"compression: {error}", file=sys.stderr)
        sys.exit(1)
