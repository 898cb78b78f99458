"""Worst-case sizing search"""

import dataclasses
import math
import os
import random
import statistics
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import batch, inductor, netlist, worst
from .config import DESIGN_VARIABLES, ROOT, WHOLE_BOUNDS, Range, Target, load, shown_root

# Optuna's multi-objective TPE, pymoo's NSGA-II and Optuna's random sampler over the same problem; the name that
# sizing.toml records for each
ENGINES = {"tpe": "optuna-tpe", "pymoo": "pymoo-nsga2", "random": "optuna-random"}

# rows of the first objective; IP1dB enters as the compression at the row's power, which must stay below 1 dB
MARGIN_ROWS = ("s21", "nf", "s11", "ip1db")
COMPRESSION_DB = 1.0
COMPRESSION_FLOOR_DB = 0.01

# a failed candidate's objectives and constraint values: finite, and worse than any simulated point
FAILED_MARGIN = -10.0
FAILED_POWER_MW = 10.0
FAILED_VIOLATION = 10.0

# resistors searched on a log scale
LOG_SIZES = ("rb_kohm", "rw_kohm", "rq1_kohm", "rq2_kohm", "rlo_kohm", "rsh_kohm")

# a spiral is the legal drawing of the highest Q within this share of the asked inductance, else the nearest
SPIRAL_WINDOW = 0.03

# voltage margins are scaled by this in the constraints, where the limit itself is 0
MARGIN_SCALE_MV = 100.0

# the first batch is the hand sizing and draws around it, each size scaled by a log-normal factor of this spread
# (a whole number moved by up to two), because uniform draws over the bounds rarely match the input at all
START_SPREAD = 0.15

FRONT_COLUMNS = ("trial", "margin", "power_mw")

# the binding rows' shortfall counts this share in an infeasible trial's violation, so that the search holds the
# power row and the bias constraints first and then closes the rows
ROW_WEIGHT = 0.1

# the constraints that an infeasible choice may miss: the binding rows' margin and the power row
TRADED = ("rows", "power")

# the first candidates of the choice run mismatch samples at tt (seeds 1 and up, sign-off's draws) before one is
# written, and power is judged at mean + 3 sigma
SCREEN_SAMPLES = 30
SCREEN_CANDIDATES = 8
SCREEN_SIGMAS = 3.0


class OptimizeError(ValueError):
    pass


@dataclass(frozen=True)
class Constraint:
    """One constraint over a set of points: figure against a lower or upper limit, scaled; feasible at or below 0."""

    name: str
    figures: tuple
    min: float | None = None
    max: float | None = None
    scale: float = 1.0
    specified_only: bool = False

    def violation(self, values):
        """The scaled excess over the limit of the worst value, negative while the limit holds."""
        if self.min is not None:
            return (self.min - min(values)) / self.scale
        return (max(values) - self.max) / self.scale


def constraints(config):
    """The constraints of the search, from the configuration's rows and budget."""
    budget = config.budget
    margin = budget.vds_margin_mv
    return (
        Constraint("mu", ("mu_min",), min=budget.mu_min, scale=budget.mu_min),
        Constraint("power", ("power_mw",), max=config.target("power").max, scale=config.target("power").max),
        Constraint("ibulk", ("ibulk_ua",), max=config.target("ibulk").max, scale=config.target("ibulk").max),
        Constraint("headroom", ("vds_margin_m1_mv", "vds_margin_m3_mv", "vds_margin_mr1_mv", "vds_margin_mr3_mv"),
                   min=margin, scale=MARGIN_SCALE_MV),
        Constraint("bias_branch", ("bias_margin_mv",), min=margin, scale=MARGIN_SCALE_MV),
        Constraint("ibias_room", ("ibias_room_mv",), min=budget.ibias_room_mv, scale=MARGIN_SCALE_MV),
        Constraint("replica_error_low", ("mirror_error_m1_pct", "mirror_error_m3_pct"), min=-budget.replica_error_pct,
                   scale=budget.replica_error_pct, specified_only=True),
        Constraint("replica_error_high", ("mirror_error_m1_pct", "mirror_error_m3_pct"), max=budget.replica_error_pct,
                   scale=budget.replica_error_pct, specified_only=True),
        Constraint("stage_vds", ("vds1_mv",), min=budget.stage_vds_mv, scale=MARGIN_SCALE_MV, specified_only=True),
    )


def margin_rows(config):
    """The target rows of the first objective, IP1dB as its compression proxy."""
    rows = {}
    for name in MARGIN_ROWS:
        row = config.target(name)
        if name == "ip1db":
            row = Target(name, "batch.compression_db", max=COMPRESSION_DB, unit="dB", about=row.about)
        rows[name] = row
    return rows


def normalised(row, value):
    """Margin of a value against its row's limit, over the limit's magnitude: positive while the row holds."""
    if row.min is not None and row.max is not None:
        raise OptimizeError(f"{row.name}: a margin takes a row with one limit")
    if row.min is not None:
        return (value - row.min) / abs(row.min) if row.min else value - row.min
    if row.max is None:
        raise OptimizeError(f"{row.name}: the row has no limit")
    return (row.max - value) / abs(row.max) if row.max else row.max - value


def compression_margin(compression_db, ip1db_dbm):
    """The IP1dB row's margin from the compression at the row's power: the input power where a cubic compression
    would reach 1 dB, against the row's limit over its magnitude, so that a dB of IP1dB weighs as a dB of S21 at
    a similar limit. Expansion and compression below the floor read as the floor."""
    compression = max(compression_db, COMPRESSION_FLOOR_DB)
    return 10 * math.log10(COMPRESSION_DB / compression) / abs(ip1db_dbm)


@dataclass
class Judged:
    """A candidate's objectives and constraints, with the worst point and the margin of each row."""

    margin: float
    power: float
    violations: dict
    worst: dict = field(default_factory=dict)
    failure: str | None = None
    margins: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.failure is None and all(value <= 0 for value in self.violations.values())


def failed_violations(limits):
    return {"rows": FAILED_VIOLATION} | {item.name: FAILED_VIOLATION for item in limits}


def constraint_names(config):
    """The constraints in the order of a trial's values: the binding rows' least margin first."""
    return ["rows"] + [item.name for item in constraints(config)]


def judge(config, results):
    """Objectives and constraints of one candidate from its results {point name: batch.Result}."""
    points = config.points
    limits = constraints(config)
    failure = next((f"{name}: {result.failure}" for name, result in results.items() if result.failed), None)
    missing = [point.name for point in points if point.name not in results]
    if missing:
        failure = f"no result at {', '.join(missing)}"
    if failure:
        return Judged(FAILED_MARGIN, FAILED_POWER_MW, failed_violations(limits), failure=failure)

    # worst point of each margin row over the points that judge it
    margins, worsts = {}, {}
    for name, row in margin_rows(config).items():
        judged = {point.name: results[point.name] for point in points if name in point.rows}
        if not judged:
            continue
        found = worst.worst(row, judged)
        if found.failed:
            return Judged(FAILED_MARGIN, FAILED_POWER_MW, failed_violations(limits), failure=f"{name}: {found.failure}")
        worsts[name] = found
        margins[name] = compression_margin(found.value, config.target("ip1db").min) if name == "ip1db" \
            else normalised(row, found.value)

    # constraints over every point, or over the specification's corners alone
    violations = {"rows": -ROW_WEIGHT * min(margins.values())}
    for item in limits:
        values = [results[point.name].figures[figure] for point in points
                  if point.specified or not item.specified_only for figure in item.figures]
        violations[item.name] = item.violation(values)
    power = max(results[point.name].figures["power_mw"] for point in points)
    return Judged(min(margins.values()), power, violations, worsts, margins=margins)


# the problem definition

@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    whole: bool = False
    log: bool = False


class Problem:
    """Variables and bounds of one configuration from its hand.toml, and the mapping from a trial to a sizing."""

    def __init__(self, config, hand_path=None):
        self.config = config
        self.hand_path = Path(hand_path or config.folder / "hand.toml")
        self.start, bounds = read_bounds(self.hand_path)
        self.variables = []
        for name in DESIGN_VARIABLES:
            low, high = bounds[name]
            whole = name in WHOLE_BOUNDS
            self.variables.append(Variable(name, low, high, whole, name in LOG_SIZES and low > 0))

        # legal spirals within each inductance bound and the outer-size budget, by inductance
        table = inductor.load_table(inductor.TABLE)
        self.spirals = {}
        for name in netlist.SPIRALS:
            low, high = bounds[f"{name}_nh"]
            rows = sorted((row for row in table.rows.values()
                           if row.spiral.dout <= config.budget.spiral_outer_max_um and low <= row.l_nh <= high),
                          key=lambda row: row.l_nh)
            if not rows:
                raise OptimizeError(f"{shown_root(self.hand_path)}: no legal spiral of {low:g} to {high:g} nH fits "
                                    f"within {config.budget.spiral_outer_max_um:g} um for {name}")
            self.spirals[name] = rows

    def spiral(self, name, inductance):
        """The legal drawing for an asked inductance: the best Q within the window, else the nearest."""
        rows = self.spirals[name]
        near = [row for row in rows if abs(row.l_nh / inductance - 1) <= SPIRAL_WINDOW]
        if near:
            return max(near, key=lambda row: (row.q, -abs(row.l_nh - inductance)))
        return min(rows, key=lambda row: abs(row.l_nh - inductance))

    def sizing(self, values):
        """The sizing of a set of variable values: whole numbers rounded, spirals drawn, inductances as drawn."""
        sizes = {}
        for variable in self.variables:
            value = values[variable.name]
            sizes[variable.name] = float(round(value)) if variable.whole else float(value)
        spirals = {}
        for name in netlist.SPIRALS:
            row = self.spiral(name, sizes[f"{name}_nh"])
            spirals[name] = row.spiral
            sizes[f"{name}_nh"] = inductor.series_inductance(row.spiral) * 1e9
        return netlist.Sizing(None, sizes, spirals)

    def suggest(self, trial):
        values = {}
        for variable in self.variables:
            if variable.whole:
                values[variable.name] = trial.suggest_int(variable.name, int(variable.low), int(variable.high))
            elif variable.low == variable.high:
                values[variable.name] = variable.low
            else:
                values[variable.name] = trial.suggest_float(variable.name, variable.low, variable.high, log=variable.log)
        return values

    @property
    def free(self):
        """The variables with room between their bounds, in order."""
        return [variable for variable in self.variables if variable.low != variable.high]

    def distributions(self):
        """The Optuna distribution of every free variable, as suggest asks for it."""
        import optuna

        return {variable.name: optuna.distributions.IntDistribution(int(variable.low), int(variable.high))
                if variable.whole else optuna.distributions.FloatDistribution(variable.low, variable.high,
                                                                              log=variable.log)
                for variable in self.free}

    def from_unit(self, point):
        """The variable values of a point in the unit cube over the free variables, on each one's scale."""
        values = {variable.name: variable.low for variable in self.variables if variable.low == variable.high}
        for variable, share in zip(self.free, point, strict=True):
            share = min(max(float(share), 0.0), 1.0)
            if variable.whole:
                values[variable.name] = int(round(variable.low + share * (variable.high - variable.low)))
            elif variable.log:
                values[variable.name] = min(max(variable.low * (variable.high / variable.low) ** share,
                                                variable.low), variable.high)
            else:
                values[variable.name] = variable.low + share * (variable.high - variable.low)
        return values

    def to_unit(self, values):
        """The point in the unit cube of a set of variable values."""
        point = []
        for variable in self.free:
            value = values[variable.name]
            if variable.log:
                point.append(math.log(value / variable.low) / math.log(variable.high / variable.low))
            else:
                point.append((value - variable.low) / (variable.high - variable.low))
        return point

    def around_start(self, draw):
        """A draw around the hand sizing, within the bounds."""
        values = {}
        for variable, (name, value) in zip(self.variables, self.start_values().items()):
            if variable.whole:
                value = value + draw.randint(-2, 2)
            else:
                value = value * math.exp(draw.gauss(0, START_SPREAD)) if value else value
            value = min(max(value, variable.low), variable.high)
            values[name] = round(value) if variable.whole else value
        return values

    def start_values(self):
        """The hand equations' starting point, clamped into the bounds."""
        values = {}
        for variable in self.variables:
            value = min(max(self.start[variable.name], variable.low), variable.high)
            values[variable.name] = round(value) if variable.whole else value
        return values


def read_bounds(path):
    """The starting point and the bounds of every design variable in a hand.toml; a garbled bound is an error."""
    reader = netlist.SizingReader(Path(path))
    data = reader.read()
    for table in ("start", "bounds"):
        if table not in data:
            reader.fail(f"no [{table}] table")
    start = reader.table(data["start"], "start", DESIGN_VARIABLES, ("ibias_ua",))
    start = {name: reader.number(start, name, f"start.{name}") for name in DESIGN_VARIABLES}
    found = reader.table(data["bounds"], "bounds", DESIGN_VARIABLES, ("ibias_ua",))
    bounds = {}
    for name in DESIGN_VARIABLES:
        bound = reader.table(found[name], f"bounds.{name}", ("min", "max"))
        low = reader.number(bound, "min", f"bounds.{name}.min")
        high = reader.number(bound, "max", f"bounds.{name}.max")
        reader.ordered(low, high, f"bounds.{name}")
        if name in WHOLE_BOUNDS:
            reader.whole(bound, "min", f"bounds.{name}.min")
            reader.whole(bound, "max", f"bounds.{name}.max")
        bounds[name] = (low, high)
    return start, bounds


# the search

def commit():
    """The project's commit, with a plus sign when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+" if dirty else "")


def study_file(folder, engine, seed):
    return Path(folder) / (f"study-seed{seed}.db" if engine == "tpe" else f"study-{engine}-seed{seed}.db")


def open_study(config, seed, storage, startup=10, engine="tpe"):
    """The engine's study in SQLite; pymoo's trials are added to it whole, so its sampler is never asked."""
    import optuna

    if engine not in ENGINES:
        raise OptimizeError(f"--engine is {engine}, and it must be one of {', '.join(ENGINES)}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if engine == "tpe":
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=startup)
    else:
        sampler = optuna.samplers.RandomSampler(seed=seed)
    storage.parent.mkdir(parents=True, exist_ok=True)
    return optuna.create_study(study_name=f"{config.name}-{engine}-seed{seed}", storage=f"sqlite:///{storage}",
                               sampler=sampler, directions=["maximize", "minimize"], load_if_exists=True)


def run(name, trials, seed=1, workers=2, batch_size=None, folder=None, out=None, progress=print, engine="tpe"):
    """Search a configuration's sizing for trials candidates; write sizing.toml and front.csv; the chosen trial."""
    config = load(name)
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise OptimizeError(f"--trials is {trials}, and it must be a whole number of 1 or more")
    if workers < 1:
        raise OptimizeError(f"--workers is {workers}, and it must be 1 or more")
    problem = Problem(config)
    batch_size = batch_size or max(workers, 2)
    folder = Path(folder or ROOT / "build" / "optimize" / config.name)
    out = Path(out or config.folder)
    study = open_study(config, seed, study_file(folder, engine, seed), startup=batch_size, engine=engine)
    progress(f"optimize: {config.name}, {trials} trials by {ENGINES[engine]} in batches of {batch_size} over "
             f"{workers} workers, seed {seed}, {len(config.points)} points, {len(completed(study))} trials done before")

    def evaluate(values):
        """Judge a batch of variable values at every point."""
        sizings = [problem.sizing(found) for found in values]
        results = batch.evaluate(config, sizings, folder / "runs", workers, progress=lambda line: None)
        return [(judge(config, found), found) for found in results]

    def report():
        progress(progress_line(completed(study), trials, constraint_names(config)))

    search = search_pymoo if engine == "pymoo" else search_optuna
    search(problem, study, trials, seed, batch_size, evaluate, report)

    order, feasible = ranked(study, constraint_names(config))
    candidates = order[:SCREEN_CANDIDATES]
    screens = screen(config, problem, candidates, folder / "screen", workers, progress=progress)
    chosen = pick(candidates, feasible, screens, config.target("power").max, constraint_names(config))
    written = write_results(config, problem, study, chosen, front_of(study), seed, trials, out,
                            (candidates, screens), engine)
    progress(f"optimize: chose trial {chosen.number}, margin {chosen.values[0]:.4g}, power {chosen.values[1]:.4g} mW; "
             f"wrote {', '.join(shown_root(path) for path in written)}")
    return chosen


def completed(study):
    import optuna

    return study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))


def attributes(judged, found):
    return {"constraints": list(judged.violations.values()), "failure": judged.failure, "margins": dict(judged.margins),
            "figures": {point: dict(result.figures) for point, result in found.items()}}


def first_batch(problem, seed, batch_size):
    """The hand sizing and draws around it, the first batch of every engine."""
    draw = random.Random(seed)
    return [problem.start_values()] + [problem.around_start(draw) for _ in range(batch_size - 1)]


def search_optuna(problem, study, trials, seed, batch_size, evaluate, report):
    """Ask and tell an Optuna sampler in batches, resuming a stopped study."""
    import optuna

    # close trials that a stopped run left open
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
    if not study.trials:
        for values in first_batch(problem, seed, batch_size):
            study.enqueue_trial(values)

    while len(completed(study)) < trials:
        asked = [study.ask() for _ in range(min(batch_size, trials - len(completed(study))))]
        for trial, (judged, found) in zip(asked, evaluate([problem.suggest(trial) for trial in asked])):
            for key, value in judged.violations.items():
                trial.set_constraint(key, value)
            for key, value in attributes(judged, found).items():
                trial.set_user_attr(key, value)
            study.tell(trial, [judged.margin, judged.power])
        report()


def search_pymoo(problem, study, trials, seed, batch_size, evaluate, report):
    """NSGA-II by ask and tell over the unit cube, a generation of batch_size at a time; each evaluated point is
    added to the study as a finished trial. A stopped run cannot resume, because pymoo keeps its population in
    memory."""
    import numpy
    import optuna
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.evaluator import Evaluator
    from pymoo.core.problem import Problem as Space
    from pymoo.problems.static import StaticProblem

    done = len(completed(study))
    if done >= trials:
        return
    if study.trials:
        raise OptimizeError(f"the pymoo study holds {done} of {trials} trials, and a stopped pymoo run cannot "
                            f"resume; remove {study.study_name} from its folder or ask for {done} trials")

    # start from the same first batch as the other engines
    space = Space(n_var=len(problem.free), n_obj=2, n_ieq_constr=len(constraint_names(problem.config)), xl=0.0,
                  xu=1.0)
    start = numpy.array([problem.to_unit(values) for values in first_batch(problem, seed, batch_size)])
    algorithm = NSGA2(pop_size=batch_size, sampling=start, eliminate_duplicates=True)
    algorithm.setup(space, termination=("n_eval", trials), seed=seed, verbose=False)
    distributions = problem.distributions()

    while len(completed(study)) < trials:
        population = algorithm.ask()
        values = [problem.from_unit(point) for point in population.get("X")]
        judged = evaluate(values)
        objectives = numpy.array([[-found.margin, found.power] for found, _ in judged])
        limits = numpy.array([list(found.violations.values()) for found, _ in judged])
        Evaluator().eval(StaticProblem(space, F=objectives, G=limits), population)
        algorithm.tell(infills=population)
        for point, (found, figures) in zip(values, judged):
            study.add_trial(optuna.trial.create_trial(
                values=[found.margin, found.power],
                params={name: point[name] for name in distributions}, distributions=distributions,
                user_attrs=attributes(found, figures), constraints=dict(found.violations)))
        report()


def violation(trial):
    return sum(max(0.0, value) for value in trial.user_attrs["constraints"])


def shortfall(trial):
    """The violation by which an infeasible choice is made: every constraint's excess, and the binding rows'
    shortfall at full weight, not at the tenth that steers the search, because at that weight an attenuator of
    low power would win over an amplifier of more."""
    rows, *others = trial.user_attrs["constraints"]
    return sum(max(0.0, value) for value in others) + max(0.0, -trial.values[0])


def shortfall_parts(trial, names):
    """The parts of a trial's shortfall by what sets each: the rows' part under the name of the row of the least
    margin, or as rows in a trial that stored no margins, then every constraint's excess."""
    margins = trial.user_attrs.get("margins") or {}
    parts = {min(margins, key=margins.get) if margins else "rows": max(0.0, -trial.values[0])}
    for name, value in zip(names[1:], trial.user_attrs["constraints"][1:]):
        parts[name] = max(0.0, value)
    return parts


def progress_line(complete, trials, names):
    """The progress of a search after a batch: the best feasible margin, else the least shortfall, its trial and
    the row or constraint that sets most of it."""
    feasible = [trial for trial in complete if all(value <= 0 for value in trial.user_attrs["constraints"])]
    failed = sum(1 for trial in complete if trial.user_attrs["failure"])
    if feasible:
        found = f", best feasible margin {max(trial.values[0] for trial in feasible):.4g}"
    elif complete:
        least = min(complete, key=shortfall)
        parts = shortfall_parts(least, names)
        most = max(parts, key=parts.get)
        found = (f", least shortfall {shortfall(least):.3g} (trial {least.number}, most from {most} "
                 f"{parts[most]:.3g})")
    else:
        found = ""
    return f"optimize: {len(complete)} of {trials} trials, {len(feasible)} feasible{found}, failed {failed}"


def ranked(study, names):
    """The trials in the order of choice, and whether they are feasible. Feasible trials go by the largest margin;
    without one, the trials that hold every constraint but the rows and power go by the least shortfall, because
    those carry the central cells' own rows, else all trials do."""
    import optuna

    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    if not complete:
        raise OptimizeError("no trial completed")
    usable = [trial for trial in complete if not trial.user_attrs["failure"]]
    feasible = [trial for trial in usable if violation(trial) == 0]
    if feasible:
        return sorted(feasible, key=lambda trial: (-trial.values[0], trial.values[1])), True

    def held(trial):
        return all(value <= 0 for name, value in zip(names, trial.user_attrs["constraints"])
                   if name not in TRADED)

    kept = [trial for trial in usable if held(trial)] or complete
    return sorted(kept, key=lambda trial: (shortfall(trial), -trial.values[0])), False


def front_of(study):
    """The feasible trials that no other feasible trial dominates, by power."""
    import optuna

    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    feasible = [trial for trial in complete if violation(trial) == 0 and not trial.user_attrs["failure"]]
    front = [trial for trial in feasible
             if not any(other.values[0] >= trial.values[0] and other.values[1] <= trial.values[1]
                        and other.values != trial.values for other in feasible)]
    return sorted(front, key=lambda trial: trial.values[1])


def choose(study, names):
    """The first trial in the order of choice, before screening, and the feasible front."""
    order, _ = ranked(study, names)
    return order[0], front_of(study)


# mismatch screening

@dataclass(frozen=True)
class Screen:
    """Power of one candidate over the mismatch samples, or why it has none."""

    samples: int
    mean: float = math.nan
    sigma: float = math.nan
    failure: str | None = None

    @property
    def bound(self):
        return self.mean + SCREEN_SIGMAS * self.sigma

    def excess(self, limit):
        """mean + 3 sigma over the power limit, scaled by it: at or below 0 while the limit holds."""
        if self.failure:
            return FAILED_VIOLATION
        return (self.bound - limit) / limit


def screened(values, count):
    """The Screen of one candidate's sample powers; a missing, failed or garbled sample fails it."""
    if len(values) != count:
        return Screen(count, failure=f"{len(values)} samples of {count}")
    bad = [position + 1 for position, value in enumerate(values)
           if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)]
    if bad:
        return Screen(count, failure=f"no power at sample {bad[0]}")
    if count < 2:
        return Screen(count, failure="a sigma takes two samples or more")
    return Screen(count, statistics.fmean(values), statistics.stdev(values))


def screen_point(config):
    """The specification corner of typical process, where sign-off runs its samples."""
    point = next((point for point in config.points if point.specified and point.corner.process == "tt"), None)
    if point is None:
        raise OptimizeError(f"{config.name}: no corner of typical process to screen at")
    return point


def trial_sizing(problem, trial):
    """The sizing of a trial; a variable that the trial lacks sits at its lower bound."""
    values = {variable.name: variable.low for variable in problem.variables} | dict(trial.params)
    return problem.sizing(values)


def screen(config, problem, trials, folder, workers=2, samples=SCREEN_SAMPLES, progress=print):
    """The power Screen of each trial over mismatch samples at tt, keyed by trial number: one operating-point deck
    per sample holds every trial."""
    base = screen_point(config)
    points = [dataclasses.replace(base, name=f"{base.name}_sample_{seed}", sample=seed)
              for seed in range(1, samples + 1)]
    sizings = [trial_sizing(problem, trial) for trial in trials]
    found = batch.evaluate(config, sizings, folder, workers, progress=lambda line: None, points=points,
                           compression=False, small_signal=False)
    screens = {}
    for trial, results in zip(trials, found):
        failure = next((f"{name}: {result.failure}" for name, result in results.items() if result.failed), None)
        if failure:
            screens[trial.number] = Screen(samples, failure=failure)
            continue
        screens[trial.number] = screened([results[point.name].figures.get("power_mw") if point.name in results
                                          else None for point in points], samples)
    progress(f"optimize: screened {len(trials)} candidates over {samples} mismatch samples at {base.name}: "
             + ", ".join(f"trial {number} {item.bound:.4g} mW" if not item.failure else f"trial {number} failed"
                         for number, item in screens.items()))
    return screens


def pick(candidates, feasible, screens, limit, names):
    """The chosen trial of the screened candidates, which come in the order of choice. A feasible candidate must
    hold power at mean + 3 sigma. Where none does, or none is feasible, the power's part of the shortfall is the
    greater of the worst point's excess and the screen's, so that power is not counted twice."""
    if feasible:
        held = [trial for trial in candidates if screens[trial.number].excess(limit) <= 0]
        if held:
            return held[0]
    position = names.index("power")

    def screened_shortfall(trial):
        power = max(0.0, trial.user_attrs["constraints"][position])
        return shortfall(trial) - power + max(power, screens[trial.number].excess(limit))

    return min(candidates, key=lambda trial: (screened_shortfall(trial), -trial.values[0]))


def number(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if not math.isfinite(value):
        return "nan"
    text = f"{value:.8g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def screen_lines(config, chosen, screened_trials):
    """The [screen] table: the chosen trial's power over the samples and every screened candidate's bound."""
    candidates, screens = screened_trials
    mine, limit = screens[chosen.number], config.target("power").max
    lines = ["", "[screen]", f"corner = {number(screen_point(config).name)}", f"samples = {mine.samples}",
             f"sigmas = {number(SCREEN_SIGMAS)}", f"limit_mw = {number(limit)}",
             f"power_mean_mw = {number(mine.mean)}", f"power_sigma_mw = {number(mine.sigma)}",
             f"power_bound_mw = {number(mine.bound)}", f"held = {number(mine.excess(limit) <= 0)}"]
    if mine.failure:
        lines.append(f"failure = {number(mine.failure)}")
    lines += ["", "[screen.candidates]"]
    lines += [f"trial_{trial.number} = {number(screens[trial.number].bound)}" for trial in candidates]
    return lines


def sizing_text(config, problem, chosen, seed, trials, study, screened_trials=None, engine="tpe"):
    """sizing.toml of the chosen trial: sizes, spirals, the run, the mismatch screen and every point's figures."""
    sizing = trial_sizing(problem, chosen)
    judged = chosen.user_attrs
    lines = [f"# generated by kasol optimize {config.called} from {shown_root(problem.hand_path)}, "
             f"kasol/optimize.py and templates/batch.sp.j2",
             f'configuration = "{config.name}"', "",
             "[run]", f"engine = {number(ENGINES[engine])}", f"seed = {seed}", f"trials = {trials}",
             f"trial = {chosen.number}", f'commit = "{commit()}"', f"margin = {number(chosen.values[0])}",
             f"power_mw = {number(chosen.values[1])}", f"feasible = {number(violation(chosen) == 0)}",
             f"study = {number(study.study_name)}", "", "[run.constraints]"]
    lines += [f"{name} = {number(value)}" for name, value in zip(constraint_names(config), judged["constraints"])]
    lines += ["", "[sizing]"] + [f"{name} = {number(value)}" for name, value in sizing.sizes.items()]
    for name, spiral in sizing.spirals.items():
        lines += ["", f"[spiral.{name}]", f"w_um = {number(spiral.w)}", f"s_um = {number(spiral.s)}",
                  f"d_um = {number(spiral.d)}", f"nr_r = {spiral.nr_r}"]
    if screened_trials:
        lines += screen_lines(config, chosen, screened_trials)
    for point, figures in judged["figures"].items():
        lines += ["", f"[point.{point}]"] + [f"{name} = {number(value)}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def front_text(config, front):
    lines = [f"# generated by kasol optimize {config.called}: the feasible front, margin against worst power",
             ",".join(FRONT_COLUMNS)]
    lines += [f"{trial.number},{trial.values[0]:.6g},{trial.values[1]:.6g}" for trial in front]
    return "\n".join(lines) + "\n"


def write_results(config, problem, study, chosen, front, seed, trials, out, screened_trials=None, engine="tpe"):
    """Write sizing.toml and front.csv whole, each through a temporary file beside it."""
    texts = {out / "sizing.toml": sizing_text(config, problem, chosen, seed, trials, study, screened_trials,
                                              engine),
             out / "front.csv": front_text(config, front)}
    out.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{path.name}.")
        with os.fdopen(handle, "w") as file:
            file.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    return list(texts)
