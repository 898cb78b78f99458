"""Mismatch samples of the LNA"""

import argparse
import csv
import math
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

from . import arguments, batch, netlist
from .config import ROOT, ConfigError, load, read_limits, shown_root
from .optimize import COMPRESSION_DB, commit
from .worst import meets

LIMITS = ROOT / "signoff" / "lna.limits.toml"
CONFIG = "wsn-0v6-fbb"
CORNER = "tt"

# rows that a mismatch sample can move, by their name in the limits, and the batch figure that judges each;
# IP1dB is judged by the compression at the row's own input power
ROWS = {"s21": "s21_db", "nf": "nf_db", "s11": "s11_db", "power": "power_mw", "ip1db": "compression_db"}
LABELS = {"s21": "S21", "nf": "NF", "s11": "S11", "power": "Power", "ip1db": "IP1dB (compression)"}

# samples per worker in one call of the batch, so that progress shows between calls; the last decks of a call
# leave the other workers idle, which costs a few per cent at this size
CHUNK_PER_WORKER = 8

CSV_FIGURES = batch.FIGURES + batch.LARGE_FIGURES + ("compression_db",)


class McError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """A row that the samples judge: a batch figure against a lower or an upper limit."""

    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""

    @property
    def limit(self):
        return self.min if self.max is None else self.max

    @property
    def limit_text(self):
        sense = ">=" if self.max is None else "<="
        return f"{sense} {self.limit:g} {self.unit}".strip()


@dataclass(frozen=True)
class Summary:
    """One row over the samples: statistics of the finite figures, and the samples that gave none."""

    row: Row
    samples: int
    held: int
    missing: tuple
    mean: float | None = None
    sigma: float | None = None
    least: float | None = None
    greatest: float | None = None

    @property
    def share(self):
        return self.held / self.samples

    @property
    def failed(self):
        return bool(self.missing) or self.sigma is None


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# limits

def read_rows(path, ip1db_dbm):
    """The rows with their limits from the sign-off limits file. IP1dB becomes the compression proxy, which only
    stands for the row when the batch transient drives the row's own input power."""
    try:
        specs = read_limits(path)
    except ConfigError as error:
        raise McError(str(error)) from None

    rows = []
    for name, figure in ROWS.items():
        spec = specs.get(name)
        if spec is None:
            raise McError(f"{shown_root(Path(path))}: no spec.{name}")
        if name == "ip1db":
            if spec.min is None or spec.min != ip1db_dbm:
                raise McError(f"{shown_root(Path(path))}: spec.ip1db.min is {spec.min}, but the batch transient "
                              f"drives {ip1db_dbm:g} dBm, so the compression proxy does not judge it")
            rows.append(Row(name, figure, max=COMPRESSION_DB, unit="dB"))
        else:
            rows.append(Row(name, figure, spec.min, spec.max, spec.unit))
    return rows


# statistics

def summarise(row, results):
    """The row over {sample: Result}. A failed sample, or one without a finite figure, is listed as missing and
    counts against the yield."""
    if len(results) < 2:
        raise McError(f"{row.name}: a sigma takes two samples or more, not {len(results)}")
    values, missing = [], []
    for sample, result in results.items():
        if result.failed:
            missing.append((sample, result.failure))
            continue
        value = result.figures.get(row.figure)
        if not finite(value):
            missing.append((sample, f"no finite {row.figure} ({value!r})"))
            continue
        values.append(float(value))

    held = sum(meets(row, value) for value in values)
    if len(values) < 2:
        return Summary(row, len(results), held, tuple(missing))
    return Summary(row, len(results), held, tuple(missing), statistics.fmean(values), statistics.stdev(values),
                   min(values), max(values))


# runs

def sample_points(config, count):
    """The specification corner and its mismatch samples with seeds 1 to count."""
    base = next((point for point in config.points if point.name == CORNER), None)
    if base is None:
        raise McError(f"{config.name}: no point {CORNER}")
    return base, [replace(base, name=f"{base.name}_sample_{seed}", sample=seed) for seed in range(1, count + 1)]


def simulate(config, sizing, points, folder, workers, compression=True, progress=print):
    """{point name: Result} of one sizing at every point, a few decks per worker at a time."""
    chunk = CHUNK_PER_WORKER * workers
    found, start = {}, time.perf_counter()
    for first in range(0, len(points), chunk):
        part = points[first:first + chunk]
        [results] = batch.evaluate(config, [sizing], folder, workers, points=part, compression=compression,
                                   progress=progress)
        for point in part:
            found[point.name] = results.get(point.name, batch.failed("no result from the batch"))

        # report the count and the time left
        done, spent = len(found), time.perf_counter() - start
        failures = sum(result.failed for result in found.values())
        left = spent / done * (len(points) - done)
        progress(f"mc: {done} of {len(points)} runs, {failures} failed, {spent:.0f} s, about {left:.0f} s left")
    return found


def sizing_run(path):
    """The trial and trial count of the sizing's [run] table, and whether it holds a [screen] table."""
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise McError(f"{shown_root(path)}: cannot be read ({error})") from None
    run = data.get("run", {})
    trial = f"trial {run['trial']} of {run['trials']}" if "trial" in run and "trials" in run else "no [run] table"
    return trial, "screen" in data


# output

def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def table(summaries, nominal):
    """The result rows as text columns: row, limit, nominal, mean, sigma, least, greatest, yield."""
    lines = [("Row", "Limit", "Nominal", "Mean", "Sigma", "Least", "Greatest", "Yield")]
    for item in summaries:
        value = None if nominal.failed else nominal.figures.get(item.row.figure)
        lines.append((LABELS[item.row.name], item.row.limit_text, number(value if finite(value) else None),
                      number(item.mean), number(item.sigma, 3), number(item.least), number(item.greatest),
                      f"{item.held} of {item.samples} ({100 * item.share:.1f} %)"))
    return lines


def markdown(lines):
    rows = ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(rows[:1] + ["|" + "---|" * len(lines[0])] + rows[1:])


def plain(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def problems(summaries, nominal):
    """Every failed run and missing figure, each once, as text."""
    found = [f"nominal {CORNER}: {nominal.failure}"] if nominal.failed else []
    seen = set()
    for item in summaries:
        for sample, reason in item.missing:
            if (sample, reason) not in seen:
                seen.add((sample, reason))
                found.append(f"sample {sample}: {reason}")
        if not item.missing and item.sigma is None:
            found.append(f"{item.row.name}: fewer than two figures")
    return found


def histogram(item, values, nominal, path, ip1db_dbm):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    row = item.row
    label = f"Compression at {ip1db_dbm:g} dBm (dB)" if row.name == "ip1db" else f"{LABELS[row.name]} ({row.unit})"
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.hist(values, bins=max(10, min(50, round(math.sqrt(len(values))))), color="tab:blue")
    axes.axvline(row.limit, color="tab:red", linestyle="--", label=f"limit {row.limit_text}")
    if finite(nominal):
        axes.axvline(nominal, color="black", linestyle=":", label=f"nominal {CORNER}")
    axes.set_xlabel(label)
    axes.set_ylabel("Samples")
    axes.set_title(f"{LABELS[row.name]} over {item.samples} mismatch samples at {CORNER}, "
                   f"yield {100 * item.share:.1f} %")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_csv(path, nominal, results):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("sample", "failure") + CSV_FIGURES)
        for sample, result in [(0, nominal)] + list(results.items()):
            writer.writerow([sample, result.failure or ""]
                            + [f"{result.figures[name]:.9g}" if name in result.figures else ""
                               for name in CSV_FIGURES])


def report_text(run, summaries, nominal, found_problems):
    lines = [f"# Mismatch samples of {run['config']}", "",
             f"Sizing {run['sizing']} ({run['trial']}), {run['samples']} mismatch samples at {CORNER} with "
             f"seeds 1 to {run['samples']}, on {run['workers']} workers.", "",
             f"Command: `{run['command']}`  ", f"Commit: {run['commit']}  ", f"Date: {run['date']}  ",
             f"Time: {run['seconds']:.0f} s", "", markdown(table(summaries, nominal)), ""]
    missed = [item for item in summaries if item.held < item.samples]
    if missed:
        lines += ["Rows below full yield: " + ", ".join(LABELS[item.row.name] for item in missed) + ".", ""]
    if found_problems:
        lines += ["## Failed runs and missing figures", ""] + [f"- {text}" for text in found_problems] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.mc")
    parser.add_argument("config", nargs="?", default=CONFIG)
    parser.add_argument("--samples", type=arguments.count, default=500)
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error(f"argument --samples: {args.samples} is below 2; a sigma takes two samples or more")

    # read the configuration, sizing and limits
    try:
        config = load(args.config)
        path = netlist.sizing_path(config)
        sizing = netlist.read_sizing(path, config)
        trial, screened = sizing_run(path) if path.name == "sizing.toml" else ("hand sizing", False)
        rows = read_rows(LIMITS, config.target("ip1db").min)
        base, points = sample_points(config, args.samples)
    except (ConfigError, netlist.NetlistError, McError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    folder = Path(args.folder) if args.folder else ROOT / "build" / "mc" / config.name
    folder.mkdir(parents=True, exist_ok=True)

    # clear the last run's results
    for name in ["report.md", "samples.csv"] + [f"{row.name}.png" for row in rows]:
        (folder / name).unlink(missing_ok=True)

    # run the nominal corner and every sample
    run = {"config": config.name, "sizing": shown_root(path), "trial": trial + (", screened" if screened else ""),
           "samples": args.samples, "workers": args.workers, "commit": commit(),
           "command": "python -m kasol.mc " + " ".join(argv if argv is not None else sys.argv[1:]),
           "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    print(f"mc: {config.name}, {run['sizing']} ({run['trial']}), the nominal {CORNER} and {args.samples} mismatch "
          f"samples over {args.workers} workers, into {shown_root(folder)}")
    start = time.perf_counter()
    try:
        found = simulate(config, sizing, [base] + points, folder / "runs", args.workers)
    except batch.BatchError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    run["seconds"] = time.perf_counter() - start
    nominal = found.pop(base.name)
    results = {point.sample: found[point.name] for point in points}

    # judge every row and write the report, the samples and the histograms
    summaries = [summarise(row, results) for row in rows]
    found_problems = problems(summaries, nominal)
    write_csv(folder / "samples.csv", nominal, results)
    for item in summaries:
        values = [result.figures[item.row.figure] for result in results.values()
                  if not result.failed and finite(result.figures.get(item.row.figure))]
        if values:
            histogram(item, values, nominal.figures.get(item.row.figure), folder / f"{item.row.name}.png",
                      config.target("ip1db").min)
    (folder / "report.md").write_text(report_text(run, summaries, nominal, found_problems))

    print(plain(table(summaries, nominal)))
    missed = [LABELS[item.row.name] for item in summaries if item.held < item.samples]
    if missed:
        print("mc: below full yield: " + ", ".join(missed))
    print(f"mc: {args.samples} samples in {run['seconds']:.0f} s, commit {run['commit']}; wrote report.md, "
          f"samples.csv and a histogram per row into {shown_root(folder)}")
    for text in found_problems:
        print(f"mc: {text}", file=sys.stderr)
    return 1 if found_problems else 0


if __name__ == "__main__":
    sys.exit(main())
