"""Full large-signal sweeps of the LNA"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import arguments, bench, device, large_signal
from ..config import ROOT, load

BENCHES = {"p1db": ROOT / "benches" / "lna_p1db.sp", "iip3": ROOT / "benches" / "lna_iip3.sp"}
POSTS = {"p1db": large_signal.p1db, "iip3": large_signal.iip3}


def sweep(name, corner, cells, includes, folder):
    """One full-form run of a transient bench at a corner, and its post-processing lines."""
    text = bench.deck_text(BENCHES[name], cells, corner, includes, params={"full": 1})
    device.run_deck(text, folder, name)
    lines = []
    status = POSTS[name](folder, lines.append)
    return lines, status


FIGURES = {"p1db": "ip1db_dbm", "iip3": "iip3_dbm"}


def figure(lines, name):
    """The one value printed under a name, or None when there is none."""
    found = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    if len(found) > 1:
        raise large_signal.SignalError(f"{len(found)} values of {name}")
    return float(found[0]) if found else None


def curve(lines):
    """Input levels and output powers, dBm, from the lines of a p1db run."""
    levels, outputs = [], []
    for line in lines:
        if line.startswith("level "):
            level = float(line.split()[1])
            levels.append(level)
            outputs.append(level + float(line.split("gain ")[1].split()[0]))
    return levels, outputs


def plot(curves, path):
    """Output power against available input power at each corner, with the 1 dB points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure_, axes = pyplot.subplots(figsize=(6, 4.5))
    for corner, (levels, outputs, point) in curves.items():
        line, = axes.plot(levels, outputs, marker=".", label=corner)
        if point is not None:
            axes.axvline(point, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power into 50 ohm (dBm)")
    axes.set_title("LNA output power at 2.4 GHz; dotted: IP1dB")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure_.tight_layout()
    figure_.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.characterise")
    parser.add_argument("--config", default="wsn-0v6-fbb")
    parser.add_argument("--cell", default=str(ROOT / "cells" / "lna.spice"))
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "characterise"))
    args = parser.parse_args(argv)
    config = load(args.config)
    folder = Path(args.folder)
    includes = bench.INCLUDES + (config.folder / "bias.spice",)

    # run both full sweeps at every corner
    jobs = [(name, corner) for corner in config.corners for name in BENCHES]
    print(f"characterise: {len(jobs)} full sweeps of {config.name} over {args.workers} workers")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        done = list(pool.map(lambda job: sweep(job[0], job[1], [Path(args.cell)], includes,
                                                folder / job[0] / job[1].name), jobs))

    # print the sweeps and the figures
    status, curves, table = 0, {}, []
    for (name, corner), (lines, code) in zip(jobs, done):
        print(f"== {name} at {corner.name}")
        print("\n".join(lines))
        status |= code
        if name == "p1db":
            curves[corner.name] = (*curve(lines), figure(lines, FIGURES[name]))
        table.append((corner.name, name, figure(lines, FIGURES[name])))
    print("")
    print(f"{'corner':<10} {'bench':<6} {'figure (dBm)':>12}")
    for corner, name, value in table:
        print(f"{corner:<10} {name:<6} {'none' if value is None else f'{value:.2f}':>12}")
    path = folder / "pout_pin.png"
    plot(curves, path)
    print(f"characterise: wrote {path}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, device.DeviceError, large_signal.SignalError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
