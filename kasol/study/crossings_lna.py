"""LNA benches at the crossings of the corners"""

import argparse
import datetime
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import arguments, bench, crosscheck, device, large_signal, netlist
from ..optimize import commit
from ..config import BINDING_TARGETS, METAL, ROOT, ConfigError, Corner, load, shown_root, spelled
from ..config import read_limits as config_limits
from ..worst import meets

LIMITS = ROOT / "signoff" / "lna.limits.toml"
BENCHES = {name: ROOT / "benches" / f"lna_{name}.sp" for name in ("sp", "noise", "dc", "p1db")}

# the metal that a deck prints, against the spiral model's parameter and its scale
PRINTED_METAL = {"tm2_mohm": ("rsh_tm2", 1e3), "tm1_mohm": ("rsh_tm1", 1e3), "tv2_ohm": ("r_tv2", 1.0)}

# supply of the low and high crossings against the configuration's own
LOW_SUPPLY = 0.95
HIGH_SUPPLY = 1.05

LARGEST = tuple((name, high) for name, (low, high) in METAL.items())
LEAST = tuple((name, low) for name, (low, high) in METAL.items())


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    supply: float
    passives: str
    metal: tuple = ()

    def corner(self, vdd):
        return Corner(self.name, self.process, round(vdd * self.supply, 6), self.temp, self.passives, self.passives)

    @property
    def metal_name(self):
        return {(): "typical", LARGEST: "largest", LEAST: "least"}.get(self.metal, "set")


CROSSINGS = (
    Crossing("ss_cold_low", "ss", -40, LOW_SUPPLY, "wcs"),
    Crossing("ff_hot_low", "ff", 85, LOW_SUPPLY, "bcs"),
    Crossing("ff_hot_high", "ff", 85, HIGH_SUPPLY, "bcs"),
    Crossing("ss_bcs", "ss", -40, 1.0, "bcs"),
    Crossing("ff_wcs", "ff", 85, 1.0, "wcs"),
    Crossing("ss_metal_high", "ss", -40, 1.0, "wcs", LARGEST),
    Crossing("ff_metal_low", "ff", 85, 1.0, "bcs", LEAST),
)


@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""

    @property
    def spelled(self):
        sense, value = (">=", self.min) if self.max is None else ("<=", self.max)
        return f"{sense} {value:g} {self.unit}".strip()


@dataclass(frozen=True)
class Verdict:
    crossing: str
    row: str
    value: float | None
    verdict: str
    reason: str = ""


def read_limits(path=LIMITS):
    """The binding rows of the specification, each with one finite limit and a figure of a known bench."""
    try:
        specs = config_limits(path)
    except ConfigError as error:
        raise CrossingError(str(error)) from None

    limits = []
    for name in BINDING_TARGETS:
        if name not in specs:
            raise CrossingError(f"{shown_root(Path(path))}: no row of {name}")
        row = specs[name]
        bench_name, _, figure = row.figure.partition(".")
        if bench_name not in BENCHES or not figure:
            raise CrossingError(f"{shown_root(Path(path))}: {name} has figure {spelled(row.figure)}, not one of "
                                f"{', '.join(BENCHES)} and a figure")
        limits.append(Limit(name, bench_name, figure, row.min, row.max, row.unit))
    return limits


def judge(limit, value):
    """met, missed or failed, with the reason of a failure."""
    if value is None:
        return "failed", f"no {limit.figure}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return "failed", f"{limit.figure} is {value!r}, not a finite number"
    return ("met" if meets(limit, value) else "missed"), ""


def verdicts(crossings, limits, figures, failures=None):
    """Every row at every crossing, from {crossing: {figure: value}} and the failed runs {crossing: {bench:
    reason}}. A figure of a failed run fails with the run's reason."""
    failures = failures or {}
    found = []
    for crossing in crossings:
        values, failed = figures.get(crossing, {}), failures.get(crossing, {})
        for limit in limits:
            verdict, reason = judge(limit, values.get(limit.figure))
            if verdict == "failed" and limit.bench in failed:
                reason = f"{limit.bench} bench failed: {failed[limit.bench]}"
            found.append(Verdict(crossing, limit.row, values.get(limit.figure), verdict, reason))
    return found


def check_metal(printed, metal, where):
    """The deck ran with the metal that was set."""
    wanted = dict(metal)
    for name, (parameter, scale) in PRINTED_METAL.items():
        if parameter in wanted and not math.isclose(printed[name], wanted[parameter] * scale, rel_tol=1e-6):
            raise CrossingError(f"{where}: the deck ran with {name} = {printed[name]:g}, not "
                                f"{wanted[parameter] * scale:g}")


def measure(job):
    """The figures of one bench at one crossing, in its own folder."""
    crossing, corner, name, figures, cell, includes, folder = job
    where = f"{crossing.name} {name}"
    printed = tuple(PRINTED_METAL) if name != "dc" else ()
    if name != "p1db":
        found = bench.run(BENCHES[name], [cell], corner, folder, figures + printed, includes, metal=crossing.metal)
        if printed:
            check_metal(found, crossing.metal, where)
        return {figure: found[figure] for figure in figures}

    # run the transient sweep, then its post script
    text = bench.deck_text(BENCHES[name], [cell], corner, includes, metal=crossing.metal)
    output = device.run_deck(text, folder, name)
    found = device.printed_figures(output, printed, where, 1)
    check_metal({key: values[0] for key, values in found.items()}, crossing.metal, where)
    lines = []
    large_signal.p1db(folder, lines.append)
    values = {}
    for line in lines:
        key, _, value = line.partition(" = ")
        if key in ("gain_db", "ip1db_dbm"):
            values[key] = float(value)
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise CrossingError(f"{where}: the sweep gave no {', '.join(missing)} ({lines[-1] if lines else 'no lines'})")
    return {figure: values[figure] for figure in figures}


def cell_value(value):
    if value is None:
        return "-"
    return f"{value:.4g}" if abs(value) < 0.01 else f"{value:.2f}" if abs(value) >= 10 else f"{value:.4f}"


def tables(crossings, limits, found, corners):
    """The printed table and the report's Markdown table, crossings as columns and rows as lines."""
    by_key = {(verdict.crossing, verdict.row): verdict for verdict in found}

    def entry(crossing, row):
        verdict = by_key[(crossing, row)]
        if verdict.verdict == "failed":
            return "FAILED"
        return cell_value(verdict.value) + ("" if verdict.verdict == "met" else " MISSED")

    names = [crossing.name for crossing in crossings]
    printed = [f"{'row':<7} {'limit':<12} " + " ".join(f"{name:>15}" for name in names)]
    printed += [f"{limit.row:<7} {limit.spelled:<12} " + " ".join(f"{entry(name, limit.row):>15}" for name in names)
                for limit in limits]
    markdown = ["| row | limit | " + " | ".join(names) + " |", "|" + " --- |" * (len(names) + 2)]
    for heading, values in (("process", [corners[name].process for name in names]),
                            ("temp (C)", [f"{corners[name].temp:g}" for name in names]),
                            ("VDD (V)", [f"{corners[name].vdd:g}" for name in names]),
                            ("res, cap", [corners[name].res for name in names]),
                            ("metal", [crossing.metal_name for crossing in crossings])):
        markdown.append(f"| {heading} | | " + " | ".join(values) + " |")
    markdown += [f"| {limit.row} ({limit.figure}) | {limit.spelled} | "
                 + " | ".join(entry(name, limit.row).replace("MISSED", "**missed**") for name in names) + " |"
                 for limit in limits]
    return printed, markdown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.crossings_lna")
    parser.add_argument("--config", default="wsn-0v6-fbb")
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--folder", help="run folder, build/crossings_lna/NAME unless given")
    args = parser.parse_args(argv)
    start = time.monotonic()
    config = load(args.config)
    folder = Path(args.folder) if args.folder else ROOT / "build" / "crossings_lna" / config.name
    limits = read_limits()

    # render the chosen sizing
    sizing_file = config.folder / "sizing.toml"
    if not sizing_file.is_file():
        raise CrossingError(f"{shown_root(sizing_file)}: no such file, so there is no chosen sizing")
    cell = crosscheck.rendered(config, sizing_file, folder)
    includes = crosscheck.includes(config)
    corners = {crossing.name: crossing.corner(config.vdd) for crossing in CROSSINGS}

    # start the p1db sweeps first, since they take minutes each
    wanted = {}
    for limit in limits:
        wanted.setdefault(limit.bench, []).append(limit.figure)
    order = sorted(wanted, key=lambda name: name != "p1db")
    jobs = [(crossing, corners[crossing.name], name, tuple(wanted[name]), cell, includes,
             folder / crossing.name / name) for name in order for crossing in CROSSINGS]
    print(f"crossings: {len(jobs)} runs of {', '.join(order)} on {shown_root(sizing_file)} at {len(CROSSINGS)} "
          f"crossings over {args.workers} workers; each p1db sweep takes about five minutes", flush=True)

    # run every bench at every crossing
    figures = {crossing.name: {} for crossing in CROSSINGS}
    failures = {crossing.name: {} for crossing in CROSSINGS}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        running = {pool.submit(measure, job): job for job in jobs}
        for done, future in enumerate(as_completed(running), start=1):
            crossing, _, name, *_ = running[future]
            try:
                found = future.result()
                figures[crossing.name].update(found)
                shown = ", ".join(f"{key} {value:.4g}" for key, value in found.items())
            except Exception as error:
                # fail the rows of a run that raised, and go on with the others and the report
                failures[crossing.name][name] = f"{type(error).__name__}: {error}"
                shown = f"FAILED, {error}"
            print(f"crossings: {done}/{len(jobs)} {crossing.name} {name}: {shown} "
                  f"({time.monotonic() - start:.0f} s)", flush=True)

    # judge every row and report
    found = verdicts([crossing.name for crossing in CROSSINGS], limits, figures, failures)
    printed, markdown = tables(CROSSINGS, limits, found, corners)
    print("")
    print("\n".join(printed))
    wrong = [verdict for verdict in found if verdict.verdict != "met"]
    for verdict in wrong:
        value = "" if verdict.value is None else f": {cell_value(verdict.value)}"
        print(f"crossings: {verdict.row} {verdict.verdict} at {verdict.crossing}{value}"
              + (f" ({verdict.reason})" if verdict.reason else ""))
    elapsed = time.monotonic() - start
    outcome = "PASS" if not wrong else f"FAIL ({len(wrong)} of {len(found)} rows)"
    print(f"crossings: {outcome} in {elapsed:.0f} s")

    # write the report
    run = (f"python -m kasol.study.crossings_lna --config {config.name} --workers {args.workers}, commit "
           f"{commit()}, {datetime.date.today().isoformat()}, {elapsed:.0f} s")
    lines = [f"# LNA crossings of {config.name}", "", f"Run: {run}.", "",
             f"Sizing: {shown_root(sizing_file)}; limits: {shown_root(LIMITS)}.", ""] + markdown + [""]
    lines += [f"- {verdict.row} {verdict.verdict} at {verdict.crossing}"
              + ("" if verdict.value is None else f": {cell_value(verdict.value)}")
              + (f" ({verdict.reason})" if verdict.reason else "") for verdict in wrong]
    lines += ["", f"Verdict: {outcome}.", ""]
    report = folder / "report.md"
    report.write_text("\n".join(lines))
    print(f"crossings: wrote {shown_root(report)}")
    return 0 if not wrong else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, crosscheck.CrosscheckError, ConfigError, netlist.NetlistError, bench.BenchError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
