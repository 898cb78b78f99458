"""Search engines against each other"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import arguments, optimize
from ..config import ROOT, load

ENGINES = ("tpe", "pymoo", "random")
FOLDER = ROOT / "build" / "bench_optimize"
COLUMNS = ("engine", "seed", "trials", "first feasible", "best feasible margin", "least shortfall",
           "its margin", "its worst power (mW)", "failed")


def search(job):
    """One engine and seed over the whole budget, in its own folder; its trials come back from the study."""
    name, engine, seed, trials, workers, batch_size, folder = job
    folder = Path(folder) / f"{engine}-seed{seed}"
    optimize.run(name, trials, seed, workers, batch_size, folder=folder, out=folder, engine=engine,
                 progress=lambda line: print(f"{engine} seed {seed}: {line}", flush=True))
    return summary(engine, seed, optimize.open_study(load(name), seed, optimize.study_file(folder, engine, seed),
                                                     engine=engine))


def summary(engine, seed, study):
    """The figures of one run: the trial count at the first feasible trial, the best feasible margin, and the
    least shortfall of the choice with that trial's margin and power."""
    complete = sorted(optimize.completed(study), key=lambda trial: trial.number)
    if not complete:
        raise optimize.OptimizeError(f"{engine} seed {seed}: no trial completed")
    usable = [trial for trial in complete if not trial.user_attrs["failure"]]
    feasible = [trial for trial in usable if optimize.violation(trial) == 0]
    least = min(usable or complete, key=lambda trial: (optimize.shortfall(trial), -trial.values[0]))
    return {"engine": engine, "seed": seed, "trials": len(complete),
            "first feasible": complete.index(feasible[0]) + 1 if feasible else None,
            "best feasible margin": max((trial.values[0] for trial in feasible), default=None),
            "least shortfall": optimize.shortfall(least), "its margin": least.values[0],
            "its worst power (mW)": least.values[1], "failed": len(complete) - len(usable)}


def shown(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.4g}" if math.isfinite(value) else "nan"
    return str(value)


def table(rows):
    """The runs as a Markdown table, each engine's mean of the least shortfall after its runs."""
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(shown(row[column]) for column in COLUMNS) + " |" for row in rows]
    lines.append("")
    for engine in dict.fromkeys(row["engine"] for row in rows):
        mine = [row for row in rows if row["engine"] == engine]
        found = [row["first feasible"] for row in mine if row["first feasible"] is not None]
        lines.append(f"{engine}: {len(found)} of {len(mine)} runs found a feasible trial; mean least shortfall "
                     f"{sum(row['least shortfall'] for row in mine) / len(mine):.4g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.study.bench_optimize")
    parser.add_argument("name", nargs="?", default="wsn-0v6-fbb", help="configuration (wsn-0v6-fbb)")
    parser.add_argument("--trials", type=arguments.count, default=96, help="trials of every run (96)")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--engines", nargs="+", default=list(ENGINES), choices=ENGINES)
    parser.add_argument("--workers", type=arguments.count, default=2, help="ngspice runs at a time in each search (2)")
    parser.add_argument("--parallel", type=arguments.count, default=1, help="searches at a time (1)")
    parser.add_argument("--batch", type=arguments.count, default=12,
                        help="trials asked together, NSGA-II's population (12)")
    parser.add_argument("--folder", help="folder of the searches (build/bench_optimize/NAME)")
    args = parser.parse_args(argv)
    args.folder = args.folder or str(FOLDER / args.name)

    # run every engine and seed, a few searches at a time
    jobs = [(args.name, engine, seed, args.trials, args.workers, args.batch, args.folder)
            for seed in args.seeds for engine in args.engines]
    print(f"bench-optimize: {len(jobs)} searches of {args.trials} trials on {args.name}, {args.parallel} at a time "
          f"with {args.workers} workers each", flush=True)
    with ProcessPoolExecutor(max_workers=args.parallel) as pool:
        rows = list(pool.map(search, jobs))

    # report by engine, then seed
    rows.sort(key=lambda row: (ENGINES.index(row["engine"]), row["seed"]))
    text = table(rows)
    report = Path(args.folder) / "report.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"# bench-optimize on {args.name}, {args.trials} trials per search, batches of "
                      f"{args.batch}\n\n" + text)
    print(text, end="")
    print(f"bench-optimize: wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
