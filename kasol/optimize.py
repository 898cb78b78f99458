"""Worst-case sizing search"""

import math
import os
import random
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import batch, inductor, netlist, worst
from .config import DESIGN_VARIABLES, ROOT, WHOLE_BOUNDS, Range, Target, load, shown_root

ENGINES = ("tpe",)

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
    """A candidate's objectives and constraints, with the worst point of each row."""

    margin: float
    power: float
    violations: dict
    worst: dict = field(default_factory=dict)
    failure: str | None = None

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
    return Judged(min(margins.values()), power, violations, worsts)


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


def open_study(config, seed, storage, startup=10):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=startup)
    storage.parent.mkdir(parents=True, exist_ok=True)
    return optuna.create_study(study_name=f"{config.name}-tpe-seed{seed}", storage=f"sqlite:///{storage}",
                               sampler=sampler, directions=["maximize", "minimize"], load_if_exists=True)


def run(name, trials, seed=1, workers=2, batch_size=None, folder=None, out=None, progress=print):
    """Search a configuration's sizing for trials candidates; write sizing.toml and front.csv; the chosen trial."""
    import optuna

    config = load(name)
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise OptimizeError(f"--trials is {trials}, and it must be a whole number of 1 or more")
    if workers < 1:
        raise OptimizeError(f"--workers is {workers}, and it must be 1 or more")
    problem = Problem(config)
    batch_size = batch_size or max(workers, 2)
    folder = Path(folder or ROOT / "build" / "optimize" / config.name)
    out = Path(out or config.folder)
    study = open_study(config, seed, folder / f"study-seed{seed}.db", startup=batch_size)

    # close trials that a stopped run left open, and start from the hand sizing and draws around it
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
    if not study.trials:
        draw = random.Random(seed)
        study.enqueue_trial(problem.start_values())
        for _ in range(batch_size - 1):
            study.enqueue_trial(problem.around_start(draw))

    def done():
        return len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)))

    progress(f"optimize: {config.name}, {trials} trials in batches of {batch_size} over {workers} workers, seed {seed}, "
             f"{len(config.points)} points, {done()} trials done before")
    while done() < trials:
        asked = [study.ask() for _ in range(min(batch_size, trials - done()))]
        sizings = [problem.sizing(problem.suggest(trial)) for trial in asked]
        results = batch.evaluate(config, sizings, folder / "runs", workers, progress=lambda line: None)
        for trial, found in zip(asked, results):
            judged = judge(config, found)
            trial.set_user_attr("constraints", list(judged.violations.values()))
            for key, value in judged.violations.items():
                trial.set_constraint(key, value)
            trial.set_user_attr("failure", judged.failure)
            trial.set_user_attr("figures", {point: dict(result.figures) for point, result in found.items()})
            study.tell(trial, [judged.margin, judged.power])
        complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
        feasible = [trial for trial in complete if all(value <= 0 for value in trial.user_attrs["constraints"])]
        best = max((trial.values[0] for trial in feasible), default=float("nan"))
        progress(f"optimize: {len(complete)} of {trials} trials, {len(feasible)} feasible, best feasible margin "
                 f"{best:.4g}, failed {sum(1 for trial in complete if trial.user_attrs['failure'])}")

    chosen, front = choose(study, constraint_names(config))
    written = write_results(config, problem, study, chosen, front, seed, trials, out)
    progress(f"optimize: chose trial {chosen.number}, margin {chosen.values[0]:.4g}, power {chosen.values[1]:.4g} mW; "
             f"wrote {', '.join(shown_root(path) for path in written)}")
    return chosen


def violation(trial):
    return sum(max(0.0, value) for value in trial.user_attrs["constraints"])


def choose(study, names):
    """The chosen trial and the feasible front. The chosen trial is the feasible one of the largest margin; without
    one, it is the least violation of the rows and power among the trials that hold every other constraint, because
    those carry the central cells' own rows, else the least violation of all."""
    import optuna

    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    if not complete:
        raise OptimizeError("no trial completed")
    feasible = [trial for trial in complete if violation(trial) == 0 and not trial.user_attrs["failure"]]

    def held(trial):
        return all(value <= 0 for name, value in zip(names, trial.user_attrs["constraints"])
                   if name not in TRADED)

    if feasible:
        chosen = max(feasible, key=lambda trial: (trial.values[0], -trial.values[1]))
    elif any(held(trial) and not trial.user_attrs["failure"] for trial in complete):
        chosen = min((trial for trial in complete if held(trial) and not trial.user_attrs["failure"]),
                     key=lambda trial: (violation(trial), -trial.values[0]))
    else:
        chosen = min(complete, key=lambda trial: (violation(trial), -trial.values[0]))
    front = [trial for trial in feasible
             if not any(other.values[0] >= trial.values[0] and other.values[1] <= trial.values[1]
                        and other.values != trial.values for other in feasible)]
    return chosen, sorted(front, key=lambda trial: trial.values[1])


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


def sizing_text(config, problem, chosen, seed, trials, study):
    """sizing.toml of the chosen trial: sizes, spirals, the run and every point's figures."""
    sizing = problem.sizing({name: value for name, value in chosen.params.items()} | {
        variable.name: variable.low for variable in problem.variables if variable.name not in chosen.params})
    judged = chosen.user_attrs
    lines = [f"# generated by kasol optimize {config.called} from {shown_root(problem.hand_path)}, "
             f"kasol/optimize.py and templates/batch.sp.j2",
             f'configuration = "{config.name}"', "",
             "[run]", 'engine = "optuna-tpe"', f"seed = {seed}", f"trials = {trials}",
             f"trial = {chosen.number}", f'commit = "{commit()}"', f"margin = {number(chosen.values[0])}",
             f"power_mw = {number(chosen.values[1])}", f"feasible = {number(violation(chosen) == 0)}",
             f"study = {number(study.study_name)}", "", "[run.constraints]"]
    lines += [f"{name} = {number(value)}" for name, value in zip(constraint_names(config), judged["constraints"])]
    lines += ["", "[sizing]"] + [f"{name} = {number(value)}" for name, value in sizing.sizes.items()]
    for name, spiral in sizing.spirals.items():
        lines += ["", f"[spiral.{name}]", f"w_um = {number(spiral.w)}", f"s_um = {number(spiral.s)}",
                  f"d_um = {number(spiral.d)}", f"nr_r = {spiral.nr_r}"]
    for point, figures in judged["figures"].items():
        lines += ["", f"[point.{point}]"] + [f"{name} = {number(value)}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def front_text(config, front):
    lines = [f"# generated by kasol optimize {config.called}: the feasible front, margin against worst power",
             ",".join(FRONT_COLUMNS)]
    lines += [f"{trial.number},{trial.values[0]:.6g},{trial.values[1]:.6g}" for trial in front]
    return "\n".join(lines) + "\n"


def write_results(config, problem, study, chosen, front, seed, trials, out):
    """Write sizing.toml and front.csv whole, each through a temporary file beside it."""
    texts = {out / "sizing.toml": sizing_text(config, problem, chosen, seed, trials, study),
             out / "front.csv": front_text(config, front)}
    out.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{path.name}.")
        with os.fdopen(handle, "w") as file:
            file.write(text)
        os.replace(temporary, path)
    return list(texts)
