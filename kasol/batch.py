"""Batch ngspice at every corner"""

import argparse
import math
import os
import random
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import arguments, device, inductor, large_signal, netlist
from .config import ROOT, load

TEMPLATE = "batch.sp.j2"
INDUCTOR = ROOT / "models" / "inductor2.lib"
MARKER = "kasol candidate"
SEED = 1

# sizes that the benchmark spreads
SPREAD = ("w1_um", "w2_um", "w3_um", "w4_um", "cin_pf", "cc_pf", "cout_pf", "csh_pf")

# the figures at the design frequency come from a point of their own, and mu from a sweep over the
# specification's band with both edges on it, as in the sp bench
PER_DECADE = 20
BAND_HZ = (0.1e9, 10e9)

# a node voltage more than this beyond either rail fails the candidate, V
RAIL_MARGIN = 0.1

DC_FIGURES = ("power_mw", "ibulk_ua", "vds1_mv", "vds_margin_m1_mv", "vds_margin_m3_mv", "vds_margin_mr1_mv",
              "vds_margin_mr3_mv", "ibias_room_mv", "mirror_error_m1_pct", "mirror_error_m3_pct", "iout_ua",
              "ibias1_ua", "bias_margin_mv")
SP_FIGURES = ("s21_db", "s11_db", "s22_db", "design_ghz", "mu_min", "mu_min_ghz")
NOISE_FIGURES = ("nf_db",)
LARGE_FIGURES = ("gain_large_db",)
FIGURES = DC_FIGURES + SP_FIGURES + NOISE_FIGURES

# the compression proxy: one transient at the IP1dB row's available power, in steps of 12.5 ps, settled for 200 ns
# and read over the last window of at least 12 whole periods (5 ns at 2.4 GHz); at slow_cold this reads within
# 0.1 dB of 500 ns in steps of 6.25 ps
STEP_S = 12.5e-12
SETTLE_S = 200e-9
SOURCE_OHM = 50.0

# lines of an ngspice log that fail the candidate they appear in; an error line outside every candidate fails
# the whole deck
ERROR = re.compile(r"^\s*error\b|\berror:", re.I)
TROUBLE = (
    (re.compile(r"gmin stepping failed", re.I), "gmin stepping failed"),
    (re.compile(r"source stepping failed", re.I), "source stepping failed"),
    (re.compile(r"transient op started", re.I), "fell back to transient op"),
    (re.compile(r"singular matrix", re.I), "singular matrix"),
    (ERROR, "ngspice error"),
)

ANY_TROUBLE = re.compile("|".join(f"(?:{pattern.pattern})" for pattern, _ in TROUBLE), re.I)


class BatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    """Figures of one candidate at one corner, or the reason why it failed."""

    figures: dict
    failure: str | None = None

    @property
    def failed(self):
        return self.failure is not None


def failed(reason):
    return Result({}, reason)


# rendering

def with_compression(result):
    """The result with compression_db, the small-signal S21 less the gain at the IP1dB row's power."""
    if result.failed or "gain_large_db" not in result.figures:
        return result
    figures = dict(result.figures)
    figures["compression_db"] = figures["s21_db"] - figures["gain_large_db"]
    return Result(figures)


def header(corner, signoff=False, sample=0):
    """Model libraries and temperature of a configuration corner; with signoff, also the libraries, bondpads and
    seed that sign-off writes, which the LNA's devices do not use. A sample above 0 takes the kit's mismatch
    sections with that seed, as sign-off's samples do."""
    drawn = "_mismatch" if sample else ""
    libraries = [("cornerMOSlv.lib", f"mos_{corner.process}{drawn}"), ("cornerRES.lib", f"res_{corner.res}{drawn}"),
                 ("cornerCAP.lib", f"cap_{corner.cap}{drawn}")]
    if signoff:
        diode = corner.process if corner.process in ("tt", "ss", "ff") else "tt"
        libraries += [("cornerMOShv.lib", f"mos_{corner.process}"), ("cornerHBT.lib", "hbt_typ"),
                      ("cornerDIO.lib", f"dio_{diode}")]
    lines = [f".lib {name} {section}" for name, section in libraries]
    if signoff:
        lines += [".include sg13g2_bondpad.lib"]
    if signoff or sample:
        lines += [f".option seed={sample or SEED}"]
    return "\n".join(lines + [f".temp {corner.temp:g}"])


def proxy_window(frequency):
    """The compression proxy's window of whole periods on its step, s."""
    least = large_signal.WINDOW_PERIODS / frequency
    return large_signal.window_steps([frequency], STEP_S, least) * STEP_S


def parameters(candidate):
    """Template parts and deck parameters of one candidate (sizes and spirals, as in a sizing file)."""
    parts, flags = netlist.drawn(candidate.sizes, candidate.spirals)
    values = {name: netlist.spelled(name, value) for name, value in parts.items()}
    return values, flags


def amplitude(config):
    """Peak source voltage of the IP1dB row's available power into 50 ohm."""
    power = 10 ** (config.target("ip1db").min / 10) * 1e-3
    return math.sqrt(8 * SOURCE_OHM * power)


def deck_text(config, point, indexed, title, compression=True, small_signal=True):
    """One point's deck for candidates that share their optional parts: (index, values, flags) each. Without
    small_signal, the deck runs the operating point alone."""
    if compression and not small_signal:
        raise BatchError("the compression proxy needs the small-signal S21")
    flags = indexed[0][2]
    parts = {name: 0.0 for name in indexed[0][1]}
    lna = netlist.render("LNA with every size a parameter", parts, flags, names=True)
    lna = "\n".join(line for line in lna.splitlines()[1:])
    candidates, previous = [], {}
    for index, values, _ in indexed:
        changes = {name: value for name, value in values.items() if previous and previous[name] != value}
        candidates.append({"index": index, "changes": changes})
        previous = values
    stop_s = SETTLE_S + proxy_window(config.frequency)
    return netlist.render_template(TEMPLATE, {
        "title": title, "header": header(point.corner, sample=point.sample), "inductor": INDUCTOR,
        "metal": [(name, f"{value:g}") for name, value in point.metal], "vdd": f"{point.corner.vdd:g}",
        "vbulk": f"{config.vb:g}", "first": indexed[0][1], "lna": lna.strip() + "\n",
        "seed": point.sample or SEED, "marker": MARKER,
        "candidates": candidates, "per_decade": PER_DECADE, "band_low": f"{BAND_HZ[0]:.12g}",
        "band_high": f"{BAND_HZ[1]:.12g}", "frequency": f"{config.frequency:.12g}", "compression": compression,
        "amplitude": f"{amplitude(config):.9g}", "step": f"{STEP_S:g}", "stop": f"{stop_s:g}",
        "early": f"{SETTLE_S:g}", "small_signal": small_signal})


# reading a run

def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


PRINTED = re.compile(r"(\S+) = (\S+)")
MARKER_LINE = re.compile(rf"{MARKER} (\d+) (begin|end)")


def read_candidate(lines, vdd, figures=FIGURES):
    """A candidate's result from its lines between the markers."""
    # look for convergence trouble and errors
    for line in lines:
        if ANY_TROUBLE.search(line):
            reason = next(reason for pattern, reason in TROUBLE if pattern.search(line))
            return failed(f"{reason}: {line.strip()}")

    # gather the printed values, the node voltages of the operating point apart
    try:
        start = lines.index(f"{MARKER} nodes begin")
        stop = lines.index(f"{MARKER} nodes end", start)
    except ValueError:
        return failed("no operating point printed")
    nodes, printed = {}, {}
    for number, line in enumerate(lines):
        match = PRINTED.fullmatch(line.strip())
        if match:
            name, text = match.groups()
            if start < number < stop:
                nodes[name] = text
            else:
                printed.setdefault(name, []).append(text)

    # check every node voltage; names with '#' are branch currents and device-internal quantities
    checked = 0
    for name, text in nodes.items():
        if "#" in name:
            continue
        value = _number(text)
        if value is None:
            return failed(f"node {name} is no number: {text}")
        if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
            return failed(f"node {name} at {value:g} V lies outside {-RAIL_MARGIN:g} to {vdd + RAIL_MARGIN:g} V")
        checked += 1
    if not checked:
        return failed("no node voltage printed")

    # read the figures, each exactly once
    found_figures = {}
    for name in figures:
        found = printed.get(name, [])
        if not found:
            return failed(f"no figure {name}")
        if len(found) > 1:
            return failed(f"{len(found)} values of {name}")
        value = _number(found[0])
        if value is None:
            return failed(f"figure {name} is no number: {found[0]}")
        found_figures[name] = value
    return Result(found_figures)


def read_run(log, indices, vdd, returncode=0, figures=FIGURES):
    """Results of the candidates of one deck from its log; a run that errors fails every candidate."""
    log = Path(log)
    if not log.parent.is_dir():
        return {index: failed(f"no run folder {log.parent}") for index in indices}
    if not log.is_file():
        return {index: failed(f"no log {log.name} in {log.parent}") for index in indices}
    if returncode:
        return {index: failed(f"ngspice exited with {returncode}") for index in indices}
    lines = log.read_text(errors="replace").splitlines()

    # split the log at the markers
    sections, ended, outside, current = {}, set(), [], None
    for line in lines:
        match = MARKER_LINE.fullmatch(line.strip())
        if not match:
            (sections[current] if current is not None else outside).append(line)
            continue
        index, edge = int(match.group(1)), match.group(2)
        if edge == "begin" and current is None and index not in sections:
            current, sections[index] = index, []
        elif edge == "end" and current == index:
            ended.add(index)
            current = None
        else:
            return {index: failed(f"marker lines out of order in {log}") for index in indices}

    # fail every candidate on an error outside the candidates
    for line in outside:
        if ERROR.search(line):
            return {index: failed(f"ngspice error outside the candidates: {line.strip()}") for index in indices}

    results = {}
    for index in indices:
        if index not in sections:
            results[index] = failed("no output")
        elif index not in ended:
            results[index] = failed("the run stopped inside the candidate")
        else:
            results[index] = read_candidate(sections[index], vdd, figures)
    return results


# running

class Ngspice(NGspiceSimulator):
    """spicelib's ngspice without a compatibility mode, which the kit's models are not written for."""

    _compatibility_mode = None


def run_deck(path):
    """Run one deck in its own folder, with the kit's .spiceinit beside it and one thread, with no time limit."""
    path = Path(path).resolve()
    shutil.copy(device.kit_root() / "libs.tech/ngspice/.spiceinit", path.parent / ".spiceinit")
    if not Ngspice.is_available():
        raise BatchError("ngspice is not on PATH")
    return Ngspice.run(path, timeout=None, cwd=path.parent, exe_log=True)


def run_decks(paths, workers):
    """Run decks over a fixed number of workers; the return codes in order."""
    os.environ["PDK"] = device.KIT
    os.environ["OMP_NUM_THREADS"] = "1"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_deck, paths))


def evaluate(config, candidates, folder, workers=2, per_deck=None, progress=print, points=None, compression=True,
             small_signal=True):
    """Every candidate at every point of the configuration (its corners and further points, or those given): a list
    of {point name: Result}, in the candidates' order. With compression, the points that judge IP1dB run the
    proxy's transient too; without small_signal, every deck runs the operating point alone.

    Candidates that share their optional parts share a deck; per_deck = 1 gives one ngspice run per candidate."""
    folder = Path(folder)
    points = list(points or config.points)
    results = [{} for _ in candidates]

    def transient(point):
        return compression and small_signal and "ip1db" in point.rows

    # fail a candidate that cannot be drawn before it reaches a deck, where its reset would stop the deck
    prepared, table = [], inductor.load_table(inductor.TABLE)
    for index, candidate in enumerate(candidates):
        try:
            netlist.check_spirals(candidate, table)
            prepared.append((index, *parameters(candidate)))
        except netlist.NetlistError as error:
            results[index] = {point.name: failed(f"not drawn: {error}") for point in points}

    # group the candidates by their optional parts; a group is split only when there are more workers than points
    groups = {}
    for item in prepared:
        groups.setdefault(tuple(sorted(item[2].items())), []).append(item)
    batches = []
    for group in groups.values():
        size = per_deck or math.ceil(len(group) / math.ceil(workers / len(points)))
        batches += [group[start:start + size] for start in range(0, len(group), size)]

    # run the decks; the candidates after a failed one run again in a deck of their own, because a reset that
    # fails leaves ngspice without a circuit for every later candidate
    waiting = [(point, batch) for point in points for batch in batches]
    decks = 0
    while waiting:
        jobs = []
        for point, batch in waiting:
            path = folder / f"{point.name}_{decks}" / "batch.sp"
            decks += 1
            if path.parent.exists():
                shutil.rmtree(path.parent)
            path.parent.mkdir(parents=True)
            title = (f"Batch of {len(batch)} LNA candidates of {config.name} at {point.name}, generated by "
                     f"kasol.batch from templates/{TEMPLATE}")
            path.write_text(deck_text(config, point, batch, title, transient(point), small_signal))
            jobs.append((point, batch, path))
        progress(f"batch: {sum(len(batch) for _, batch, _ in jobs)} runs at {len(points)} points in "
                 f"{len(jobs)} decks over {workers} workers")
        codes = run_decks([path for _, _, path in jobs], workers)

        # read every run
        waiting = []
        for (point, batch, path), code in zip(jobs, codes):
            figures = (FIGURES if small_signal else DC_FIGURES) + (LARGE_FIGURES if transient(point) else ())
            found = read_run(path.with_suffix(".log"), [index for index, _, _ in batch], point.corner.vdd, code,
                             figures)
            for index, result in found.items():
                results[index][point.name] = with_compression(result)
            first = next((position for position, item in enumerate(batch) if found[item[0]].failed), None)
            if first is not None and first + 1 < len(batch):
                waiting.append((point, batch[first + 1:]))
    failures = sum(result.failed for corners in results for result in corners.values())
    progress(f"batch: {failures} of {len(candidates) * len(points)} runs failed")
    return results


# benchmark

def spread(sizing, count, seed):
    """Candidates around a sizing: device widths and capacitors drawn within 20 % of it."""
    draw = random.Random(seed)
    candidates = []
    for _ in range(count):
        sizes = dict(sizing.sizes)
        for name in SPREAD:
            sizes[name] *= draw.uniform(0.8, 1.2)
        candidates.append(netlist.Sizing(sizing.path, sizes, sizing.spirals))
    return candidates


def bench(name, count, workers, folder):
    """Wall times of the same candidates in batch decks and with one ngspice run each."""
    config = load(name)
    sizing = netlist.read_sizing(netlist.sizing_path(config), config)
    candidates = spread(sizing, count, SEED)
    times, results = {}, {}
    for mode, per_deck in (("batch", None), ("single", 1)):
        start = time.perf_counter()
        results[mode] = evaluate(config, candidates, Path(folder) / mode, workers, per_deck)
        times[mode] = time.perf_counter() - start

    # the two modes must agree on every figure
    differences = []
    for grouped, alone in zip(results["batch"], results["single"]):
        for corner, found in grouped.items():
            other = alone[corner].figures
            differences += [abs(value - other[key]) / max(abs(other[key]), 1e-12)
                            for key, value in found.figures.items()]
    failures = [mode for mode, found in results.items()
                if any(result.failed for corners in found for result in corners.values())]
    print(f"bench-batch: {count} candidates of {config.name} at {len(config.points)} points, {workers} workers")
    print(f"batch decks             {times['batch']:8.2f} s")
    print(f"one run per candidate   {times['single']:8.2f} s")
    print(f"ratio                   {times['single'] / times['batch']:8.2f}")
    print(f"largest relative difference between the modes {max(differences, default=float('nan')):.2g}")
    if failures or len(differences) != count * len(config.points) * (len(FIGURES) + len(LARGE_FIGURES) + 1):
        print("bench-batch: a run failed in " + (", ".join(failures) or "neither mode, but figures are missing"),
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.batch")
    parser.add_argument("--bench", metavar="NAME", required=True, help="configuration whose sizing is spread")
    parser.add_argument("--count", type=arguments.count, default=40)
    parser.add_argument("--workers", type=arguments.count, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "bench_batch"))
    args = parser.parse_args(argv)
    return bench(args.bench, args.count, args.workers, args.folder)


if __name__ == "__main__":
    sys.exit(main())
