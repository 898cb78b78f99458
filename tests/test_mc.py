"""Mismatch sample tests"""

import csv
import math
import tomllib
from types import SimpleNamespace

import pytest

from kasol import batch, mc, netlist
from kasol.config import load
from kasol.mc import McError, read_rows, summarise

FBB = "wsn-0v6-fbb"
CASES = mc.ROOT / "tests" / "cases" / "mc"
IP1DB_DBM = -20.0

# the figures that a mismatch sample moves, against the nominal tt, may differ by this in the mean of two samples:
# about three sigma of that mean by the sigmas of make mc
NEAR = {"s21_db": 0.5, "nf_db": 0.07, "s11_db": 2.0, "power_mw": 0.03}


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in read_rows(mc.LIMITS, IP1DB_DBM)}


def results(values, figure):
    return {sample: batch.Result({figure: value}) for sample, value in enumerate(values, 1)}


# limits

def test_rows_take_their_limits_from_the_signoff_file(rows):
    specs = {spec["name"]: spec for spec in tomllib.loads(mc.LIMITS.read_text())["spec"]}
    print("  " + ", ".join(f"{row.name} {row.limit_text}" for row in rows.values()))
    for name in ("s21", "nf", "s11", "power"):
        assert (rows[name].min, rows[name].max) == (specs[name].get("min"), specs[name].get("max"))
    assert rows["ip1db"].figure == "compression_db" and rows["ip1db"].max == mc.COMPRESSION_DB


@pytest.mark.parametrize("case, words", [
    ("no_power", "no spec.power"),
    ("ip1db_other_power", "does not judge it"),
    ("nf_two_limits", "a binding nf row takes a max and no min"),
    ("s21_garbled", 'spec.s21.min must be a number, not "12"'),
    ("missing", "no such file"),
])
def test_a_garbled_limits_file_fails(case, words):
    with pytest.raises(McError) as error:
        read_rows(CASES / f"{case}.limits.toml", IP1DB_DBM)
    print(f"  {case}: {error.value}")
    assert words in str(error.value)


# statistics and yield

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_least_and_greatest_in_both_orders(rows, values):
    item = summarise(rows["s21"], results(values, "s21_db"))
    print(f"  {values}: least {item.least}, greatest {item.greatest}, mean {item.mean}, sigma {item.sigma}")
    assert (item.least, item.greatest) == (1.0, 2.0)
    assert item.mean == 1.5 and item.sigma == pytest.approx(math.sqrt(0.5))
    assert not item.failed


@pytest.mark.parametrize("name", ["s21", "nf", "s11", "power", "ip1db"])
@pytest.mark.parametrize("step, held", [(1e-6, True), (-1e-6, False)])
def test_yield_just_past_each_limit(rows, name, step, held):
    row = rows[name]
    inside = 1 if row.max is None else -1
    value = row.limit + inside * step
    item = summarise(row, results([value, row.limit], row.figure))
    print(f"  {name} {row.limit_text}: {value!r} and the limit itself give {item.held} of {item.samples}")
    assert item.held == (2 if held else 1)
    assert item.share == (1.0 if held else 0.5)


@pytest.mark.parametrize("value", ["missing", None, math.nan, math.inf])
def test_a_missing_or_garbled_figure_fails(rows, value):
    found = results([14.0, 15.0, 16.0], "s21_db")
    found[2] = batch.Result({} if value == "missing" else {"s21_db": value})
    item = summarise(rows["s21"], found)
    print(f"  {value!r}: {item.missing}, held {item.held} of {item.samples}")
    assert item.failed and [sample for sample, _ in item.missing] == [2]
    assert item.held == 2 and item.share < 1
    assert mc.problems([item], batch.Result({"s21_db": 15.0})) == [f"sample 2: {item.missing[0][1]}"]


def test_a_failed_run_fails_and_counts_against_the_yield(rows):
    found = results([14.0, 15.0, 16.0], "s21_db")
    found[3] = batch.failed("gmin stepping failed")
    item = summarise(rows["s21"], found)
    assert item.failed and item.missing == ((3, "gmin stepping failed"),)
    assert (item.held, item.samples, item.greatest) == (2, 3, 15.0)


def test_one_sample_has_no_sigma(rows):
    with pytest.raises(McError, match="two samples or more"):
        summarise(rows["s21"], results([14.0], "s21_db"))
    item = summarise(rows["s21"], {1: batch.Result({"s21_db": 14.0}), 2: batch.failed("no output")})
    assert item.failed and item.sigma is None


# the command on a stand-in for the simulations

def stand_in(broken):
    """batch.evaluate with smooth figures per sample, and the samples of broken failed or without a figure."""

    def evaluate(config, candidates, folder, workers, points, compression, progress):
        found = {}
        for point in points:
            figures = {name: 0.5 + 0.01 * point.sample for name in mc.CSV_FIGURES}
            change = broken.get(point.sample)
            if change == "failed":
                found[point.name] = batch.failed("ngspice exited with 1")
                continue
            if change:
                del figures[change]
            found[point.name] = batch.Result(figures)
        progress(f"stand-in: {len(points)} points")
        return [found]

    return evaluate


def test_the_samples_run_in_parts_of_sixteen_on_two_workers(monkeypatch):
    parts, lines = [], []

    def evaluate(config, candidates, folder, workers, points, compression, progress):
        parts.append([point.name for point in points])
        return [{point.name: batch.Result({"s21_db": point.sample}) for point in points}]

    monkeypatch.setattr(mc.batch, "evaluate", evaluate)
    points = [SimpleNamespace(name=f"tt_sample_{seed}", sample=seed) for seed in range(1, 38)]
    found = mc.simulate(None, None, points, None, workers=2, progress=lines.append)
    print("\n".join(f"  {line}" for line in lines))
    assert [len(part) for part in parts] == [16, 16, 5]
    assert sum(parts, []) == [point.name for point in points]
    figures = {name: result.figures["s21_db"] for name, result in found.items()}
    assert figures == {point.name: point.sample for point in points}
    assert [line.split(",")[0] for line in lines] == ["mc: 16 of 37 runs", "mc: 32 of 37 runs", "mc: 37 of 37 runs"]


@pytest.mark.parametrize("broken, code", [({}, 0), ({3: "failed"}, 1), ({4: "compression_db"}, 1), ({0: "failed"}, 1)])
def test_the_command_writes_its_results_and_fails_on_a_failed_or_missing_sample(tmp_path, monkeypatch, broken,
                                                                                 code):
    monkeypatch.setattr(mc.batch, "evaluate", stand_in(broken))
    assert mc.main([FBB, "--samples", "5", "--workers", "1", "--folder", str(tmp_path)]) == code
    report = (tmp_path / "report.md").read_text()
    with open(tmp_path / "samples.csv") as file:
        samples = list(csv.DictReader(file))
    print(report)
    assert [row["sample"] for row in samples] == ["0", "1", "2", "3", "4", "5"]
    assert all((tmp_path / f"{name}.png").is_file() for name in mc.ROWS)
    for sample, change in broken.items():
        reason = "ngspice exited with 1" if change == "failed" else f"no finite {change}"
        assert reason in report
        assert (samples[sample]["failure"] != "") == (change == "failed")
    if not broken:
        assert "Failed runs" not in report


# with ngspice

def test_two_samples_differ_repeat_and_lie_near_the_nominal(tmp_path):
    config = load(FBB)
    sizing = netlist.read_sizing(netlist.sizing_path(config))
    base, points = mc.sample_points(config, 2)

    # run the nominal corner and both samples, then the samples again
    first = mc.simulate(config, sizing, [base] + points, tmp_path / "first", workers=2, compression=False)
    again = mc.simulate(config, sizing, points, tmp_path / "again", workers=2, compression=False)
    for name, result in list(first.items()) + list(again.items()):
        assert not result.failed, f"{name}: {result.failure}"
    nominal, samples = first[base.name].figures, [first[point.name].figures for point in points]

    for figure, near in NEAR.items():
        values = [found[figure] for found in samples]
        mean = sum(values) / len(values)
        print(f"  {figure}: nominal {nominal[figure]:.6g}, samples {values[0]:.6g} and {values[1]:.6g}, "
              f"again {again[points[0].name].figures[figure]:.6g} and {again[points[1].name].figures[figure]:.6g}")
        assert values[0] != values[1]
        assert [again[point.name].figures[figure] for point in points] == values
        assert mean == pytest.approx(nominal[figure], abs=near)
