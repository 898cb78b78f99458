"""Plain benches against the optimiser"""

import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bench, inductor, netlist
from .config import ROOT, ConfigError, load, shown_root, spelled

BENCHES = {ROOT / "benches" / "lna_sp.sp": ("s21_db", "mu_min"), ROOT / "benches" / "lna_noise.sp": ("nf_db",)}

# the plain bench must lie this close to the optimiser's figure, either way; mu is read over the same band by both
TOLERANCES = {"s21_db": 0.5, "nf_db": 0.5, "mu_min": 0.005}
FIGURES = tuple(TOLERANCES)
UNITS = {"s21_db": " dB", "nf_db": " dB", "mu_min": ""}


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One figure at one corner: the optimiser's and the plain bench's values and the verdict, with the reason
    of a failure."""

    corner: str
    figure: str
    optimiser: float | None
    bench: float | None
    verdict: str
    reason: str = ""

    @property
    def difference(self):
        if self.optimiser is None or self.bench is None:
            return None
        return self.bench - self.optimiser

    @property
    def agrees(self):
        return self.verdict == "agrees"


def figure_of(side, corner, figure, where):
    """A finite figure of one side of the comparison, or None with the reason."""
    table = side.get(corner)
    if table is None:
        return None, f"{where} hold nothing at {corner}"
    if not isinstance(table, dict):
        return None, f"{where} hold {spelled(table)} at {corner}, not a table of figures"
    if figure not in table:
        return None, f"{where} hold no {figure} at {corner}"
    value = table[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None, f"{where} hold {figure} = {value!r} at {corner}, not a finite number"
    return float(value), ""


def compare(corners, optimiser, plain, figures=FIGURES, tolerances=TOLERANCES):
    """Rows of every figure at every corner, {corner: {figure: value}} on each side. A figure agrees when the
    plain bench lies within its tolerance of the optimiser, either way. A missing or garbled figure fails,
    and so does a plain bench run at a corner that is not one of the corners."""
    if not corners:
        raise CrosscheckError("no corners to compare")
    rows = []

    # catch plain runs at a corner of another name
    for corner in plain:
        if corner not in corners:
            rows.append(Row(corner, "-", None, None, "failed",
                            f"the plain benches ran at {corner}, which is not a corner of the specification"))

    # judge every figure of every corner
    for corner in corners:
        for figure in figures:
            ours, our_reason = figure_of(optimiser, corner, figure, "the point tables of sizing.toml")
            theirs, their_reason = figure_of(plain, corner, figure, "the plain benches")
            if ours is None or theirs is None:
                reason = "; ".join(reason for reason in (our_reason, their_reason) if reason)
                rows.append(Row(corner, figure, ours, theirs, "failed", reason))
            elif abs(theirs - ours) <= tolerances[figure]:
                rows.append(Row(corner, figure, ours, theirs, "agrees"))
            else:
                unit = UNITS[figure]
                rows.append(Row(corner, figure, ours, theirs, "differs",
                                f"{abs(theirs - ours):.4g}{unit} apart, more than {tolerances[figure]:g}{unit}"))
    return rows


def read_points(path):
    """The point tables of a sizing.toml as written, {point: table}; a missing or garbled file is an error."""
    path = Path(path)
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise CrosscheckError(f"{shown_root(path)}: no such file, so there are no optimiser figures") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrosscheckError(f"{shown_root(path)}: cannot be read ({error})") from None
    points = data.get("point")
    if not isinstance(points, dict):
        raise CrosscheckError(f"{shown_root(path)}: no [point.NAME] tables")
    return points


def rendered(config, sizing_file, folder):
    """The LNA cell of a sizing, written into the folder as lna.spice."""
    sizing = netlist.read_sizing(sizing_file, config)
    netlist.check_spirals(sizing, inductor.TABLE)
    parts, flags = netlist.drawn(sizing.sizes, sizing.spirals)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "lna.spice"
    title = f"LNA of {config.name}, rendered for the plain benches from {shown_root(sizing_file)}"
    cell.write_text(netlist.render(title, parts, flags))
    return cell


def includes(config):
    """The spiral model and the configuration's bias file, which must exist."""
    bias = config.folder / "bias.spice"
    if not bias.is_file():
        raise CrosscheckError(f"{shown_root(bias)}: no such file; run kasol netlist {config.name} first")
    return bench.INCLUDES + (bias,)


def measure(corner, cell, extra, folder):
    """The plain benches' figures at a corner, and the failure of each bench that did not run."""
    found, failures = {}, []
    for deck, figures in BENCHES.items():
        try:
            found |= bench.run(deck, [cell], corner, folder / deck.stem, list(figures), extra)
        except bench.BenchError as error:
            failures.append(f"{deck.name}: {error}")
    return found, failures


def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def line(row):
    difference = "-" if row.difference is None else f"{row.difference:+.4f}"
    text = (f"{row.corner:<12} {row.figure:<8} {number(row.optimiser, 4):>10} {number(row.bench, 4):>12} "
            f"{difference:>11}  {row.verdict}")
    return text + (f" ({row.reason})" if row.reason else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.crosscheck")
    parser.add_argument("config", nargs="?", default="wsn-0v6-fbb")
    parser.add_argument("--folder", help="run folder, build/crosscheck/NAME unless given")
    args = parser.parse_args(argv)
    start = time.monotonic()
    config = load(args.config)
    folder = Path(args.folder) if args.folder else ROOT / "build" / "crosscheck" / config.name
    sizing_file = config.folder / "sizing.toml"

    # read the optimiser's figures and render the cell
    optimiser = read_points(sizing_file)
    cell = rendered(config, sizing_file, folder)
    extra = includes(config)
    print(f"crosscheck: S21, NF and mu_min of {shown_root(sizing_file)} against lna_sp.sp and lna_noise.sp at "
          f"{len(config.corners)} corners, within " + ", ".join(f"{tolerance:g}{UNITS[figure]} ({figure})"
                                                             for figure, tolerance in TOLERANCES.items())
          + f"; cell {shown_root(cell)}")
    print(f"{'corner':<12} {'figure':<8} {'optimiser':>10} {'plain bench':>12} {'difference':>11}  verdict")

    # run and compare corner by corner
    rows = []
    for corner in config.corners:
        found, failures = measure(corner, cell, extra, folder / corner.name)
        for failure in failures:
            print(f"crosscheck: {corner.name}: {failure}")
        for row in compare([corner.name], optimiser, {corner.name: found}):
            print(line(row), flush=True)
            rows.append(row)

    # sum up
    wrong = [row for row in rows if not row.agrees]
    verdict = "PASS" if not wrong else f"FAIL ({len(wrong)} of {len(rows)} rows)"
    print(f"crosscheck: {verdict} in {time.monotonic() - start:.1f} s")
    return 0 if not wrong else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrosscheckError, ConfigError, netlist.NetlistError, bench.BenchError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        sys.exit(1)
