"""Worst corner of each row"""

import math

import pytest

from kasol.batch import Result, failed
from kasol.config import Target
from kasol.worst import WorstError, meets, worst, worst_rows

S21 = Target("s21", "sp.s21_db", min=12)
POWER = Target("power", "dc.power_mw", max=0.6)
ERROR = Target("mirror_error", "dc.error_pct", min=-5, max=5)


def results(figure, values):
    return {corner: Result({figure: value}) for corner, value in values}


def check(found, corner, value):
    assert found.corner == corner, f"worst corner of {found.row} is {found.corner}, expected {corner}"
    assert found.value == value and not found.failed


# one-sided rows, with the worst corner first and last

@pytest.mark.parametrize("order", [1, -1])
def test_lower_limit_takes_the_least(order):
    values = [("slow_cold", 11.9), ("tt", 14.0), ("fast_hot", 12.1)][::order]
    check(worst(S21, results("s21_db", values)), "slow_cold", 11.9)


@pytest.mark.parametrize("order", [1, -1])
def test_upper_limit_takes_the_greatest(order):
    values = [("fast_hot", 0.61), ("tt", 0.5), ("slow_cold", 0.59)][::order]
    check(worst(POWER, results("power_mw", values)), "fast_hot", 0.61)


# a row with both limits takes the corner nearest to or furthest beyond either

@pytest.mark.parametrize("order", [1, -1])
def test_both_limits_take_the_least_margin(order):
    values = [("fast_hot", 5.01), ("slow_cold", -4.8), ("tt", 0.0)][::order]
    check(worst(ERROR, results("error_pct", values)), "fast_hot", 5.01)
    values = [("fast_hot", 4.9), ("slow_cold", -5.01), ("tt", 0.0)][::order]
    check(worst(ERROR, results("error_pct", values)), "slow_cold", -5.01)
    values = [("fast_hot", 5.5), ("slow_cold", 4.8), ("tt", 0.0)][::order]
    check(worst(ERROR, results("error_pct", values)), "fast_hot", 5.5)


# failures set the row

@pytest.mark.parametrize("order", [1, -1])
def test_failed_corner_sets_the_row(order):
    corners = [("tt", Result({"s21_db": 14.0})), ("slow_cold", failed("singular matrix"))][::order]
    found = worst(S21, dict(corners))
    assert found.failed and found.corner == "slow_cold" and found.value is None
    assert found.failure == "singular matrix"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_or_unfinished_figure_fails(value):
    corners = {"tt": Result({"s21_db": 14.0}), "fast_hot": Result({} if value is None else {"s21_db": value})}
    found = worst(S21, corners)
    assert found.failed and found.corner == "fast_hot" and "s21_db" in found.failure


def test_no_corner_or_no_limit_is_an_error():
    with pytest.raises(WorstError, match="s21: no corner results"):
        worst(S21, {})
    with pytest.raises(WorstError, match="loose: the row has no limit"):
        worst(Target("loose", "sp.s21_db"), {"tt": Result({"s21_db": 1.0})})


def test_rows_by_name():
    corners = {"tt": Result({"s21_db": 14.0, "power_mw": 0.5}), "fast_hot": Result({"s21_db": 12.5, "power_mw": 0.55})}
    found = worst_rows([S21, POWER], corners)
    assert (found["s21"].corner, found["power"].corner) == ("fast_hot", "fast_hot")


@pytest.mark.parametrize("row, value, met", [(S21, 12.0, True), (S21, 11.999, False), (POWER, 0.6, True),
                                             (POWER, 0.6001, False), (ERROR, -5.0, True), (ERROR, -5.001, False),
                                             (ERROR, 5.0, True), (ERROR, 5.001, False)])
def test_meets_at_each_limit(row, value, met):
    assert meets(row, value) == met


# a figure name with a dot of its own

TWO_DOTS = Target("mu_ghz", "sp.mu.min_ghz", min=1)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_name_with_two_dots(order):
    assert TWO_DOTS.measure == "mu.min_ghz"
    values = [("fast_hot", 0.9), ("tt", 1.2), ("slow_cold", 1.1)][::order]
    check(worst(TWO_DOTS, results("mu.min_ghz", values)), "fast_hot", 0.9)


def test_batch_command_reads_the_figure_as_worst_does(tmp_path, monkeypatch, capsys):
    """kasol batch picks the rows that the batch decks measure and prints their worst corner; a row whose figure
    has two dots must reach both readers as the same name."""
    from kasol import batch, cli
    from kasol import config as configuration
    from kasol.config import ROOT, load

    monkeypatch.setitem(configuration.BENCH_FIGURES, "sp", configuration.BENCH_FIGURES["sp"] + ("mu.min_ghz",))
    config = tmp_path / "configs" / "wsn-0v6-fbb.toml"
    config.parent.mkdir()
    config.write_text((ROOT / "configs" / "wsn-0v6-fbb.toml").read_text() +
                      '\n[[target]]\nname = "mu_ghz"\nfigure = "sp.mu.min_ghz"\nmin = 1\n')
    design = tmp_path / "designs" / "wsn-0v6-fbb"
    design.mkdir(parents=True)
    (design / "hand.toml").write_text((ROOT / "designs" / "wsn-0v6-fbb" / "hand.toml").read_text())

    # every figure at each corner, the two-dot one worst at fast_hot
    figures = batch.FIGURES + ("mu.min_ghz",)
    corners = {"tt": 1.2, "slow_cold": 1.1, "fast_hot": 0.9}
    monkeypatch.setattr(batch, "FIGURES", figures)
    points = [point.name for point in load(str(config)).points]
    monkeypatch.setattr(batch, "evaluate", lambda *args, **kwargs: [
        {point: Result({name: corners.get(point, 1.3) for name in figures}) for point in points}])
    cli.main(["batch", str(config), "--runs", str(tmp_path / "runs")])
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("mu_ghz ")]
    print(f"  {rows}")
    assert rows == [["mu_ghz", ">=", "1", "0.9", "fast_hot", "missed"]]
