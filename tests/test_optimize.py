"""Sizing search tests"""

import math
import re
import shutil
from pathlib import Path

import pytest

from kasol import batch, bench, device, large_signal, netlist, optimize
from kasol.config import ROOT, Target, load
from kasol.optimize import OptimizeError, judge, normalised

FBB = "wsn-0v6-fbb"

# figures of a candidate that holds every row and constraint with room at every point
GOOD = {"power_mw": 0.5, "ibulk_ua": 0.01, "vds1_mv": 150.0, "vds_margin_m1_mv": 40.0, "vds_margin_m3_mv": 40.0,
        "vds_margin_mr1_mv": 40.0, "vds_margin_mr3_mv": 40.0, "ibias_room_mv": 200.0, "mirror_error_m1_pct": 1.0,
        "mirror_error_m3_pct": 1.0, "iout_ua": 60.0, "ibias1_ua": 30.0, "bias_margin_mv": 50.0, "s21_db": 14.0,
        "s11_db": -15.0, "s22_db": -12.0, "design_ghz": 2.4, "mu_min": 1.2, "mu_min_ghz": 0.1, "nf_db": 4.0,
        "gain_large_db": 13.5, "compression_db": 0.5}


@pytest.fixture(scope="module")
def config():
    return load(FBB)


def results(config, **changes):
    """Good figures at every point, with {point: {figure: value}} changed."""
    found = {}
    for point in config.points:
        figures = dict(GOOD)
        figures.update(changes.get(point.name, {}))
        found[point.name] = batch.Result(figures)
    return found


# normalised margins

@pytest.mark.parametrize("row, value, sign", [
    (Target("s21", "sp.s21_db", min=12), 12.001, 1), (Target("s21", "sp.s21_db", min=12), 11.999, -1),
    (Target("nf", "noise.nf_db", max=6), 5.999, 1), (Target("nf", "noise.nf_db", max=6), 6.001, -1),
    (Target("s11", "sp.s11_db", max=-10), -10.001, 1), (Target("s11", "sp.s11_db", max=-10), -9.999, -1),
    (Target("ip1db", "batch.compression_db", max=1), 0.999, 1), (Target("ip1db", "batch.compression_db", max=1),
                                                                1.001, -1),
])
def test_margin_sign_just_past_each_limit(row, value, sign):
    margin = normalised(row, value)
    print(f"  {row.name} at {value}: margin {margin:.6f}")
    assert margin * sign > 0
    assert abs(margin) == pytest.approx(0.001 / abs(row.min if row.min is not None else row.max))


@pytest.mark.parametrize("compression, sign", [(0.999, 1), (1.001, -1)])
def test_compression_margin_sign_just_past_the_limit(compression, sign):
    margin = optimize.compression_margin(compression, -20)
    print(f"  compression {compression} dB: margin {margin:.6f}")
    assert margin * sign > 0


def test_compression_margin_weighs_a_db_of_ip1db_as_a_db_of_gain():
    """Twice the compression is 3 dB less IP1dB by a cubic law, 3/20 of the -20 dBm limit; expansion reads as the
    floor."""
    assert optimize.compression_margin(2.0, -20) == pytest.approx(-10 * math.log10(2) / 20)
    assert optimize.compression_margin(0.5, -20) == pytest.approx(10 * math.log10(2) / 20)
    assert optimize.compression_margin(-0.8, -20) == optimize.compression_margin(0.01, -20) == pytest.approx(1.0)


def test_margin_refuses_a_row_with_two_limits():
    with pytest.raises(OptimizeError, match="one limit"):
        normalised(Target("band", "sp.x", min=1, max=2), 1.5)


# worst point and constraints

@pytest.mark.parametrize("low, high", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_worst_point_sets_the_margin_in_both_orders(config, low, high):
    judged = judge(config, results(config, **{low: {"s21_db": 12.5}, high: {"s21_db": 13.5}}))
    print(f"  s21 12.5 dB at {low}, 13.5 dB at {high}: worst at {judged.worst['s21'].corner}, margin {judged.margin:.4f}")
    assert judged.worst["s21"].corner == low
    assert judged.margin == pytest.approx(0.5 / 12)


@pytest.mark.parametrize("low, high", [("fast_hot_high_supply", "tt"), ("tt", "fast_hot_high_supply")])
def test_worst_power_is_the_greatest_in_both_orders(config, low, high):
    judged = judge(config, results(config, **{low: {"power_mw": 0.58}, high: {"power_mw": 0.55}}))
    print(f"  power 0.58 mW at {low}, 0.55 mW at {high}: objective {judged.power} mW")
    assert judged.power == 0.58


def test_a_row_counts_only_at_the_points_that_judge_it(config):
    judged = judge(config, results(config, fast_hot_high_supply={"s21_db": 5.0}))
    print(f"  s21 5 dB at fast_hot_high_supply, which judges no gain: margin {judged.margin:.4f}")
    assert judged.margin > 0


@pytest.mark.parametrize("mu, feasible", [(1.049, False), (1.051, True)])
def test_mu_is_a_constraint_and_the_margins_still_steer(config, mu, feasible):
    lower = judge(config, results(config, slow_cold={"mu_min": mu, "s21_db": 12.6}))
    higher = judge(config, results(config, slow_cold={"mu_min": mu, "s21_db": 13.6}))
    print(f"  mu {mu}: feasible {lower.feasible}, mu violation {lower.violations['mu']:.5f}, "
          f"margins {lower.margin:.4f} and {higher.margin:.4f}")
    assert lower.feasible == higher.feasible == feasible
    assert higher.margin > lower.margin > 0


@pytest.mark.parametrize("figure, value, constraint", [
    ("power_mw", 0.601, "power"), ("ibulk_ua", 10.01, "ibulk"), ("vds_margin_mr3_mv", -0.1, "headroom"),
    ("bias_margin_mv", -0.1, "bias_branch"), ("ibias_room_mv", 149.9, "ibias_room"),
    ("mirror_error_m3_pct", 4.01, "replica_error_high"), ("mirror_error_m1_pct", -4.01, "replica_error_low"),
    ("vds1_mv", 99.9, "stage_vds"),
])
def test_each_constraint_just_past_its_limit(config, figure, value, constraint):
    assert config.budget.replica_error_pct == 4 and config.budget.stage_vds_mv == 100
    judged = judge(config, results(config, tt={figure: value}))
    print(f"  {figure} = {value} at tt: {constraint} violation {judged.violations[constraint]:.5f}")
    assert not judged.feasible
    assert judged.violations[constraint] > 0
    assert all(amount <= 0 for name, amount in judged.violations.items() if name != constraint)


@pytest.mark.parametrize("figure, value", [
    ("power_mw", 0.599), ("ibulk_ua", 9.99), ("vds_margin_mr3_mv", 0.1), ("bias_margin_mv", 0.1),
    ("ibias_room_mv", 150.1), ("mirror_error_m3_pct", 3.99), ("mirror_error_m1_pct", -3.99), ("vds1_mv", 100.1),
    ("mu_min", 1.0501),
])
def test_each_constraint_just_within_its_limit(config, figure, value):
    judged = judge(config, results(config, tt={figure: value}))
    print(f"  {figure} = {value} at tt: feasible {judged.feasible}")
    assert judged.feasible


def test_the_replica_error_counts_at_the_corners_only(config):
    judged = judge(config, results(config, slow_cold_low_supply={"mirror_error_m1_pct": 7.0}))
    print(f"  mirror error 7 % at slow_cold_low_supply: feasible {judged.feasible}")
    assert judged.feasible


def test_a_failed_candidate_is_infeasible_with_finite_objectives(config):
    found = results(config)
    found["slow_cold"] = batch.failed("gmin stepping failed")
    judged = judge(config, found)
    print(f"  {judged.failure}: margin {judged.margin}, power {judged.power}")
    assert not judged.feasible
    assert math.isfinite(judged.margin) and math.isfinite(judged.power)
    assert all(value > 0 for value in judged.violations.values())
    assert "gmin stepping failed" in judged.failure


def test_a_missing_point_fails_the_candidate(config):
    found = results(config)
    del found["slow_cold_metal_low"]
    judged = judge(config, found)
    print(f"  {judged.failure}")
    assert not judged.feasible
    assert "slow_cold_metal_low" in judged.failure


def test_a_missing_compression_fails_the_candidate(config):
    found = results(config)
    figures = dict(GOOD)
    del figures["compression_db"]
    found["slow_cold"] = batch.Result(figures)
    judged = judge(config, found)
    print(f"  {judged.failure}")
    assert not judged.feasible and "compression_db" in judged.failure


# the problem definition

def test_problem_draws_legal_spirals_of_the_asked_inductance(config):
    problem = optimize.Problem(config)
    sizing = problem.sizing(problem.start_values())
    table = netlist.inductor.load_table(netlist.inductor.TABLE)
    netlist.check_spirals(sizing, table)
    for name, spiral in sizing.spirals.items():
        print(f"  {name}: asked {problem.start[f'{name}_nh']:.3f} nH, drew {sizing.sizes[f'{name}_nh']:.3f} nH "
              f"(w {spiral.w}, nr {spiral.nr_r}, outer {spiral.dout:.1f} um)")
        assert spiral.dout <= config.budget.spiral_outer_max_um
        assert sizing.sizes[f"{name}_nh"] == pytest.approx(problem.start[f"{name}_nh"], rel=0.1)


@pytest.fixture
def hand_copy(tmp_path):
    """A configuration copy by path with its own hand.toml, for edits that must fail."""
    (tmp_path / "configs").mkdir()
    shutil.copy(ROOT / "configs" / f"{FBB}.toml", tmp_path / "configs" / f"{FBB}.toml")
    folder = tmp_path / "designs" / FBB
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "designs" / FBB / "hand.toml", folder / "hand.toml")
    return tmp_path / "configs" / f"{FBB}.toml", folder


@pytest.mark.parametrize("old, new, words", [
    ("w1_um = {min = 130.0, max = 200.0}", "w1_um = {min = 230.0, max = 200.0}", "bounds.w1_um has min 230 above max 200"),
    ("w1_um = {min = 130.0, max = 200.0}", 'w1_um = {min = "wide", max = 200.0}', "bounds.w1_um.min must be a number"),
    ("w1_um = {min = 130.0, max = 200.0}", "w1_um = {min = 130.0}", "bounds.w1_um.max is missing"),
    ("ratio = {min = 4.0, max = 12.0}", "ratio = {min = 4.5, max = 12.0}", "bounds.ratio.min is 4.5"),
])
def test_a_garbled_bound_fails_before_anything_is_written(hand_copy, old, new, words):
    path, folder = hand_copy
    hand = folder / "hand.toml"
    text = hand.read_text()
    assert text.count(old) == 1
    hand.write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError) as caught:
        optimize.run(str(path), 2, folder=folder / "runs", out=folder)
    print(f"  {caught.value}")
    assert words in str(caught.value)
    assert not (folder / "sizing.toml").exists() and not (folder / "front.csv").exists()


@pytest.mark.parametrize("trials", [0, -1])
def test_no_trials_is_an_error(hand_copy, trials):
    path, folder = hand_copy
    with pytest.raises(OptimizeError, match="--trials"):
        optimize.run(str(path), trials, folder=folder / "runs", out=folder)
    assert not (folder / "sizing.toml").exists()


def test_an_unknown_configuration_is_an_error(tmp_path):
    with pytest.raises(Exception) as caught:
        optimize.run("nokit", 2, folder=tmp_path, out=tmp_path)
    print(f"  {caught.value}")
    assert "nokit" in str(caught.value) and FBB in str(caught.value)
    assert not list(tmp_path.iterdir())


# the engine, on a stand-in for the simulations

def stand_in(config, candidates, folder, workers=2, per_deck=None, progress=print, points=None, compression=True,
             small_signal=True):
    """Figures that follow the sizes smoothly, for runs of the engine without ngspice; a mismatch sample moves the
    power by up to 2 %."""
    found = []
    for candidate in candidates:
        sizes = candidate.sizes
        gain = 10 + 0.02 * sizes["w1_um"] - 0.5 * abs(sizes["rref_kohm"] - 35) / 10
        power = 0.3 + 0.002 * sizes["w3_um"]
        found.append({point.name: batch.Result(dict(GOOD, s21_db=gain,
                                                    power_mw=power * (1 + 0.02 * math.sin(point.sample))))
                      for point in points or config.points})
    return found


def test_the_same_seed_asks_the_same_first_batch(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    asked = []
    for run in ("first", "second"):
        optimize.run(FBB, 4, seed=3, workers=2, batch_size=4, folder=tmp_path / run, out=tmp_path / run)
        study = optimize.open_study(load(FBB), 3, tmp_path / run / "study-seed3.db")
        asked.append([trial.params for trial in study.trials])
    print(f"  first batch: {len(asked[0])} trials, w1 = {[round(params['w1_um'], 3) for params in asked[0]]}")
    assert asked[0] == asked[1]
    assert len(asked[0]) == 4


def test_a_stopped_run_resumes_to_the_same_trial_count(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    optimize.run(FBB, 2, seed=1, workers=2, batch_size=2, folder=tmp_path, out=tmp_path)
    study = optimize.open_study(load(FBB), 1, tmp_path / "study-seed1.db")
    study.ask()
    chosen = optimize.run(FBB, 6, seed=1, workers=2, batch_size=2, folder=tmp_path, out=tmp_path)
    study = optimize.open_study(load(FBB), 1, tmp_path / "study-seed1.db")
    states = [trial.state.name for trial in study.trials]
    print(f"  trials after the resumed run: {states}")
    assert states.count("COMPLETE") == 6
    assert states.count("FAIL") == 1
    text = (tmp_path / "sizing.toml").read_text()
    assert text.startswith("# generated by kasol optimize")
    assert f"trial = {chosen.number}" in text
    assert netlist.read_sizing(tmp_path / "sizing.toml").sizes["ratio"] >= 4


def test_the_front_holds_no_dominated_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    optimize.run(FBB, 8, seed=2, workers=2, batch_size=4, folder=tmp_path, out=tmp_path)
    lines = (tmp_path / "front.csv").read_text().splitlines()
    rows = [tuple(float(word) for word in line.split(",")[1:]) for line in lines[2:]]
    print(f"  front: {rows}")
    assert lines[1] == "trial,margin,power_mw"
    assert rows
    for margin, power in rows:
        assert not any(other[0] >= margin and other[1] <= power and other != (margin, power) for other in rows)


# against the plain benches

def test_compression_proxy_against_the_p1db_bench(config, tmp_path):
    corner = config.corners[0]
    sizing = netlist.read_sizing(netlist.sizing_path(config))
    found = batch.evaluate(config, [sizing], tmp_path / "batch", workers=1, points=config.points[:1])[0]["tt"]
    assert not found.failed, found.failure

    # the full bench's gain at -50 dBm and at the row's -20 dBm
    cell = tmp_path / "lna.spice"
    cell.write_text(netlist.texts(config)[next(path for path in netlist.texts(config) if path.name == "lna.spice")])
    includes = bench.INCLUDES + (config.folder / "bias.spice",)
    device.run_deck(bench.deck_text(ROOT / "benches" / "lna_p1db.sp", [cell], corner, includes), tmp_path / "p1db",
                    "p1db")
    lines = []
    large_signal.p1db(tmp_path / "p1db", lines.append)
    gains = {float(match[1]): float(match[2]) for match in
             (re.match(r"level (\S+) dBm: gain (\S+) dB", line) for line in lines) if match}
    bench_compression = gains[-50] - gains[-20]
    print(f"  tt: proxy {found.figures['compression_db']:.3f} dB (S21 {found.figures['s21_db']:.3f}, large-signal "
          f"{found.figures['gain_large_db']:.3f}), bench {bench_compression:.3f} dB ({gains[-50]:.3f}, {gains[-20]:.3f})")
    assert found.figures["compression_db"] == pytest.approx(bench_compression, abs=0.5)
    assert found.figures["s21_db"] == pytest.approx(gains[-50], abs=0.1)


def test_a_short_search_runs_two_batches(tmp_path):
    chosen = optimize.run(FBB, 4, seed=1, workers=2, batch_size=2, folder=tmp_path, out=tmp_path)
    text = (tmp_path / "sizing.toml").read_text()
    points = re.findall(r"^\[point\.(\S+)\]$", text, re.M)
    print(f"  chose trial {chosen.number}, margin {chosen.values[0]:.4f}, power {chosen.values[1]:.4f} mW; "
          f"points {points}")
    assert points == [point.name for point in load(FBB).points]
    assert math.isfinite(chosen.values[0]) and math.isfinite(chosen.values[1])


# the choice

def study_of(config, rows):
    """An in-memory study of finished trials: (margin, power, {constraint: value}) each."""
    import optuna

    study = optuna.create_study(directions=["maximize", "minimize"])
    names = optimize.constraint_names(config)
    for margin, power, changed in rows:
        values = [changed.get(name, -0.1) for name in names]
        study.add_trial(optuna.trial.create_trial(values=[margin, power],
                                                  user_attrs={"constraints": values, "failure": None}))
    return study


@pytest.mark.parametrize("order", [1, -1])
def test_the_feasible_trial_of_the_largest_margin_is_chosen(config, order):
    rows = [(0.05, 0.55, {}), (0.08, 0.59, {}), (0.30, 0.50, {"power": 0.01})][::order]
    chosen, front = optimize.choose(study_of(config, rows), optimize.constraint_names(config))
    print(f"  chose margin {chosen.values[0]}, front {[trial.values for trial in front]}")
    assert chosen.values == [0.08, 0.59]
    assert [trial.values for trial in front] == [[0.05, 0.55], [0.08, 0.59]]


@pytest.mark.parametrize("order", [1, -1])
def test_without_a_feasible_trial_the_cells_constraints_are_kept(config, order):
    rows = [(-0.2, 0.62, {"rows": 0.02, "power": 0.03}), (-0.1, 0.61, {"rows": 0.01, "replica_error_high": 0.01}),
            (-0.3, 0.64, {"rows": 0.03, "power": 0.07})][::order]
    chosen, front = optimize.choose(study_of(config, rows), optimize.constraint_names(config))
    print(f"  chose margin {chosen.values[0]}, power {chosen.values[1]}, front {len(front)}")
    assert chosen.values == [-0.2, 0.62]
    assert front == []


@pytest.mark.parametrize("order", [1, -1])
def test_without_a_feasible_trial_the_rows_count_at_full_weight(config, order):
    rows = [(-1.715, 0.749, {"rows": 0.1715, "power": 0.248}), (-0.28, 1.37, {"rows": 0.028, "power": 1.283})]
    chosen, _ = optimize.choose(study_of(config, rows[::order]), optimize.constraint_names(config))
    print(f"  order {order}: chose margin {chosen.values[0]}, power {chosen.values[1]} mW")
    assert chosen.values == [-0.28, 1.37]


# progress of a search

MARGINS = {"s21": 0.2, "nf": 0.1, "s11": 0.3, "ip1db": 0.4}


class Trial:
    """A finished trial as the progress line reads it."""

    def __init__(self, config, number, margin, changed=None, margins=None, failure=None):
        names = optimize.constraint_names(config)
        self.number, self.values = number, [margin, 0.5]
        constraints = [-optimize.ROW_WEIGHT * margin] + [(changed or {}).get(name, -0.1) for name in names[1:]]
        self.user_attrs = {"constraints": constraints, "failure": failure}
        if margins is not None:
            self.user_attrs["margins"] = margins


def test_judge_keeps_the_margin_of_every_row(config):
    found = results(config, slow_cold={"nf_db": 6.3})
    judged = judge(config, found)
    stored = optimize.attributes(judged, found)["margins"]
    print(f"  nf 6.3 dB at slow_cold: margins {stored}")
    assert set(stored) == set(optimize.MARGIN_ROWS)
    assert min(stored, key=stored.get) == "nf" and stored["nf"] == judged.margin < 0
    assert optimize.attributes(judge(config, {}), {})["margins"] == {}


@pytest.mark.parametrize("order", [1, -1])
def test_progress_names_the_least_shortfall_in_both_orders(config, order):
    trials = [Trial(config, 4, -0.2, {"power": 0.1}, dict(MARGINS, s21=-0.2)),
              Trial(config, 9, -0.05, {"headroom": 0.02}, dict(MARGINS, s11=-0.05))][::order]
    line = optimize.progress_line(trials, 480, optimize.constraint_names(config))
    print(f"  order {order}: {line}")
    assert line == ("optimize: 2 of 480 trials, 0 feasible, least shortfall 0.07 (trial 9, most from s11 0.05), "
                    "failed 0")


@pytest.mark.parametrize("margin, changed, most", [
    (-0.3, {"power": 0.1}, "nf 0.3"), (-0.05, {"power": 0.21, "headroom": 0.05}, "power 0.21"),
])
def test_progress_names_the_largest_part_of_the_shortfall(config, margin, changed, most):
    trials = [Trial(config, 17, margin, changed, dict(MARGINS, nf=margin)),
              Trial(config, 18, optimize.FAILED_MARGIN, {name: optimize.FAILED_VIOLATION
                                                         for name in optimize.constraint_names(config)}, {},
                    "tt: ngspice exited with 1")]
    line = optimize.progress_line(trials, 480, optimize.constraint_names(config))
    parts = optimize.shortfall_parts(trials[0], optimize.constraint_names(config))
    print(f"  {line}")
    assert sum(parts.values()) == pytest.approx(optimize.shortfall(trials[0]))
    assert f"least shortfall {optimize.shortfall(trials[0]):.3g} (trial 17, most from {most})" in line
    assert line.endswith(", failed 1")


def test_progress_of_a_trial_without_stored_margins_names_the_rows(config):
    line = optimize.progress_line([Trial(config, 2, -0.3, {"power": 0.1})], 480, optimize.constraint_names(config))
    print(f"  {line}")
    assert "least shortfall 0.4 (trial 2, most from rows 0.3)" in line


def test_progress_with_a_feasible_trial_gives_the_best_feasible_margin(config):
    trials = [Trial(config, 0, -0.01, {"power": 0.01}, MARGINS), Trial(config, 1, 0.05, {}, MARGINS),
              Trial(config, 2, 0.08, {}, MARGINS)]
    line = optimize.progress_line(trials, 480, optimize.constraint_names(config))
    print(f"  {line}")
    assert line == "optimize: 3 of 480 trials, 2 feasible, best feasible margin 0.08, failed 0"


def test_progress_before_any_trial(config):
    line = optimize.progress_line([], 480, optimize.constraint_names(config))
    print(f"  {line}")
    assert line == "optimize: 0 of 480 trials, 0 feasible, failed 0"


# mismatch screening

SAMPLES = [0.58, 0.60, 0.57, 0.59]


@pytest.mark.parametrize("order", [1, -1])
def test_the_screen_takes_mean_and_sigma_in_both_orders(order):
    found = optimize.screened(SAMPLES[::order], len(SAMPLES))
    print(f"  mean {found.mean:.5f}, sigma {found.sigma:.5f}, bound {found.bound:.5f} mW")
    assert found.mean == pytest.approx(0.585)
    assert found.sigma == pytest.approx(0.0129099, rel=1e-5)
    assert found.bound == pytest.approx(0.585 + 3 * 0.0129099, rel=1e-5)


@pytest.mark.parametrize("shift, held", [(-1e-6, True), (1e-6, False)])
def test_the_screen_just_past_the_limit(shift, held):
    found = optimize.screened(SAMPLES, len(SAMPLES))
    limit = found.bound - shift
    print(f"  bound {found.bound:.7f} against {limit:.7f} mW: excess {found.excess(limit):.2g}")
    assert (found.excess(limit) <= 0) is held


@pytest.mark.parametrize("values", [SAMPLES[:3], SAMPLES[:3] + [None], SAMPLES[:3] + [math.nan],
                                    SAMPLES[:3] + ["0.6"], [0.58]])
def test_a_missing_or_garbled_sample_fails_the_screen(values):
    found = optimize.screened(values, len(values) if len(values) == 1 else len(SAMPLES))
    print(f"  {values}: {found.failure}")
    assert found.failure
    assert found.excess(0.6) == optimize.FAILED_VIOLATION


def screens_of(study, bounds):
    """Screens whose mean + 3 sigma are the given bounds, trial by trial."""
    return {trial.number: optimize.Screen(30, bound, 0.0) for trial, bound in zip(study.trials, bounds)}


@pytest.mark.parametrize("order", [1, -1])
def test_a_feasible_candidate_past_the_screen_gives_way(config, order):
    rows = [(0.30, 0.55, {}), (0.08, 0.50, {})][::order]
    bounds = [0.6001, 0.58][::order]
    study = study_of(config, rows)
    candidates, feasible = optimize.ranked(study, optimize.constraint_names(config))
    chosen = optimize.pick(candidates, feasible, screens_of(study, bounds), 0.6,
                           optimize.constraint_names(config))
    print(f"  order {order}: ranked {[trial.values[0] for trial in candidates]}, chose margin {chosen.values[0]}")
    assert feasible
    assert chosen.values == [0.08, 0.50]


@pytest.mark.parametrize("order", [1, -1])
def test_the_screen_joins_the_violation_without_a_feasible_trial(config, order):
    rows = [(-0.1, 0.62, {"rows": 0.01, "power": 0.03}), (-0.2, 0.63, {"rows": 0.02, "power": 0.03})][::order]
    bounds = [0.70, 0.61][::order]
    study = study_of(config, rows)
    candidates, feasible = optimize.ranked(study, optimize.constraint_names(config))
    chosen = optimize.pick(candidates, feasible, screens_of(study, bounds), 0.6,
                           optimize.constraint_names(config))
    print(f"  order {order}: chose margin {chosen.values[0]}")
    assert not feasible
    assert chosen.values == [-0.2, 0.63]


@pytest.mark.parametrize("order", [1, -1])
def test_the_screen_does_not_count_power_twice(config, order):
    rows = [(-0.28, 1.37, {"rows": 0.028, "power": 1.283}), (-1.654, 0.73, {"rows": 0.165, "power": 0.216})][::order]
    bounds = [1.172, 0.633][::order]
    study = study_of(config, rows)
    candidates, feasible = optimize.ranked(study, optimize.constraint_names(config))
    chosen = optimize.pick(candidates, feasible, screens_of(study, bounds), 0.6,
                           optimize.constraint_names(config))
    print(f"  order {order}: chose margin {chosen.values[0]}, power {chosen.values[1]} mW")
    assert chosen.values == [-0.28, 1.37]


def test_the_operating_point_screen_agrees_with_the_full_deck(config, tmp_path):
    sizing = netlist.read_sizing(netlist.sizing_path(config))
    point = optimize.screen_point(config)
    samples = [optimize.dataclasses.replace(point, name=f"tt_sample_{seed}", sample=seed) for seed in (1, 2)]
    alone = batch.evaluate(config, [sizing], tmp_path / "op", 1, points=samples, compression=False,
                           small_signal=False)[0]
    full = batch.evaluate(config, [sizing], tmp_path / "full", 1, points=samples, compression=False)[0]
    nominal = batch.evaluate(config, [sizing], tmp_path / "nominal", 1, points=[point], compression=False,
                             small_signal=False)[0][point.name]
    powers = [alone[sample.name].figures["power_mw"] for sample in samples]
    print(f"  samples 1 and 2: {powers} mW, full deck {[full[sample.name].figures['power_mw'] for sample in samples]}, "
          f"nominal {nominal.figures['power_mw']} mW")
    assert set(alone[samples[0].name].figures) == set(batch.DC_FIGURES)
    for sample in samples:
        assert alone[sample.name].figures["power_mw"] == pytest.approx(full[sample.name].figures["power_mw"],
                                                                       rel=1e-6)
    assert powers[0] != pytest.approx(powers[1], rel=1e-4)
    assert all(value == pytest.approx(nominal.figures["power_mw"], rel=0.1) for value in powers)


def test_a_run_writes_the_screen_of_the_chosen_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    chosen = optimize.run(FBB, 4, seed=1, workers=2, batch_size=4, folder=tmp_path, out=tmp_path)
    text = (tmp_path / "sizing.toml").read_text()
    table = re.search(r"^\[screen\]\n(.*?)\n\n", text, re.M | re.S).group(1)
    print(f"  chose trial {chosen.number}; {table.splitlines()}")
    assert "samples = 30" in table and 'corner = "tt"' in table
    assert f"trial_{chosen.number} = " in text


# the other engines

def test_the_unit_cube_maps_back_to_the_hand_sizing(config):
    problem = optimize.Problem(config)
    start = problem.start_values()
    back = problem.from_unit(problem.to_unit(start))
    print(f"  {len(problem.free)} free variables; ratio {start['ratio']} -> {back['ratio']}, "
          f"rq1 {start['rq1_kohm']:.4f} -> {back['rq1_kohm']:.4f} kohm")
    for name, value in start.items():
        assert back[name] == pytest.approx(value, rel=1e-9), name
    assert isinstance(back["ratio"], int) and isinstance(back["mirror"], int)


@pytest.mark.parametrize("engine", ["pymoo", "random"])
def test_each_engine_repeats_with_its_seed_and_starts_from_the_hand_sizing(tmp_path, monkeypatch, engine):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    asked = []
    for run in ("first", "second"):
        optimize.run(FBB, 8, seed=4, workers=2, batch_size=4, folder=tmp_path / run, out=tmp_path / run,
                     engine=engine)
        study = optimize.open_study(load(FBB), 4, optimize.study_file(tmp_path / run, engine, 4), engine=engine)
        asked.append([trial.params for trial in study.trials])
    start = optimize.Problem(load(FBB)).start_values()
    print(f"  {engine}: {len(asked[0])} trials, w1 = {[round(params['w1_um'], 3) for params in asked[0]]}")
    assert asked[0] == asked[1]
    assert len(asked[0]) == 8
    assert all(value == pytest.approx(start[name], rel=1e-9) for name, value in asked[0][0].items())
    assert asked[0][0]["w1_um"] == pytest.approx(start["w1_um"], rel=1e-9)
    assert f'engine = "{optimize.ENGINES[engine]}"' in (tmp_path / "first" / "sizing.toml").read_text()


def test_a_stopped_pymoo_run_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    optimize.run(FBB, 4, seed=1, workers=2, batch_size=4, folder=tmp_path, out=tmp_path, engine="pymoo")
    with pytest.raises(OptimizeError) as caught:
        optimize.run(FBB, 8, seed=1, workers=2, batch_size=4, folder=tmp_path, out=tmp_path, engine="pymoo")
    print(f"  {caught.value}")
    assert "cannot resume" in str(caught.value)


def test_an_unknown_engine_is_an_error(tmp_path):
    with pytest.raises(OptimizeError) as caught:
        optimize.run(FBB, 4, folder=tmp_path, out=tmp_path, engine="nokit")
    print(f"  {caught.value}")
    assert "nokit" in str(caught.value)
    assert not (tmp_path / "sizing.toml").exists()
