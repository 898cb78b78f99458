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
