"""Judging the LNA crossings"""

import math

import pytest

from kasol.config import BINDING_TARGETS, METAL
from kasol.study import crossings_lna
from kasol.study.crossings_lna import CrossingError, judge, read_limits, verdicts

CASES = crossings_lna.ROOT / "tests" / "cases" / "crossings_lna"
LIMITS = read_limits()
BY_ROW = {limit.row: limit for limit in LIMITS}
STEP = 1e-6


def bound(limit):
    return limit.min if limit.max is None else limit.max


def past(limit):
    """A value just on the wrong side of the row's limit."""
    return limit.min - STEP if limit.max is None else limit.max + STEP


# the limits as the specification gives them

def test_limits_are_read_from_the_specification():
    for limit in LIMITS:
        print(f"  {limit.row}: {limit.bench}.{limit.figure} {limit.spelled}")
    assert [limit.row for limit in LIMITS] == list(BINDING_TARGETS)
    assert BY_ROW["s21"].min == 12 and BY_ROW["s21"].max is None
    assert BY_ROW["power"].max == 0.6 and BY_ROW["ibulk"].max == 10
    assert BY_ROW["ip1db"].bench == "p1db" and BY_ROW["ip1db"].figure == "ip1db_dbm"


@pytest.mark.parametrize("case, message", [
    ("no_nf", "no row of nf"),
    ("nf_twice", "spec.nf is given twice"),
    ("power_text_limit", "spec.power.max must be a number, not \"0.6 mW\""),
    ("s21_two_limits", "a binding s21 row takes a min and no max"),
    ("ip1db_unknown_bench", "tran.ip1db_dbm"),
])
def test_broken_specification_fails(case, message):
    with pytest.raises(CrossingError, match=message):
        read_limits(CASES / f"{case}.toml")


def test_missing_specification_fails(tmp_path):
    with pytest.raises(CrossingError, match="no such file"):
        read_limits(tmp_path / "lna.limits.toml")


# each kind of limit, just past it and on it

@pytest.mark.parametrize("row", BINDING_TARGETS)
def test_value_just_past_the_limit_misses(row):
    limit = BY_ROW[row]
    assert judge(limit, past(limit)) == ("missed", "")


@pytest.mark.parametrize("row", BINDING_TARGETS)
def test_value_on_the_limit_is_met(row):
    limit = BY_ROW[row]
    assert judge(limit, bound(limit)) == ("met", "")


def test_lower_and_upper_limits_in_their_own_sense():
    assert judge(BY_ROW["s21"], 11.99)[0] == "missed" and judge(BY_ROW["s21"], 12.01)[0] == "met"
    assert judge(BY_ROW["power"], 0.601)[0] == "missed" and judge(BY_ROW["power"], 0.599)[0] == "met"
    assert judge(BY_ROW["s11"], -9.99)[0] == "missed" and judge(BY_ROW["s11"], -10.01)[0] == "met"


# missing and garbled figures

@pytest.mark.parametrize("value", [None, "13.2", math.nan, math.inf, True])
def test_missing_or_garbled_figure_fails(value):
    verdict, reason = judge(BY_ROW["s21"], value)
    print(f"  {value!r}: {verdict}, {reason}")
    assert verdict == "failed" and "s21_db" in reason


def test_every_row_of_a_crossing_is_judged():
    """One crossing with a good value of every row but nf, which is missing, and one with nothing at all."""
    figures = {"ss_cold_low": {limit.figure: bound(limit) for limit in LIMITS if limit.row != "nf"}}
    found = verdicts(["ss_cold_low", "ff_wcs"], LIMITS, figures)
    for verdict in found:
        print(f"  {verdict}")
    assert len(found) == 2 * len(LIMITS)
    failed = {(verdict.crossing, verdict.row) for verdict in found if verdict.verdict == "failed"}
    assert failed == {("ss_cold_low", "nf")} | {("ff_wcs", row) for row in BINDING_TARGETS}


def test_failed_run_fails_its_rows_with_the_reason():
    """A failed sp run fails s21, s11 and mu, and the dc figures of the same crossing are still judged."""
    figures = {"ff_hot_high": {"nf_db": 4.0, "power_mw": 1.02, "ibulk_ua": 0.001, "ip1db_dbm": -24.5}}
    failures = {"ff_hot_high": {"sp": "ngspice exited with 1"}}
    found = {verdict.row: verdict for verdict in verdicts(["ff_hot_high"], LIMITS, figures, failures)}
    for row in ("s21", "s11", "mu"):
        assert found[row].verdict == "failed" and "ngspice exited with 1" in found[row].reason
    assert found["power"].verdict == "missed" and found["ip1db"].verdict == "missed"
    assert found["nf"].verdict == "met" and found["ibulk"].verdict == "met"


# the crossings themselves

def test_crossings_at_the_configurations_supply_and_metal_ends():
    corners = {crossing.name: crossing.corner(0.6) for crossing in crossings_lna.CROSSINGS}
    assert corners["ss_cold_low"].vdd == 0.57 and corners["ff_hot_high"].vdd == 0.63
    assert (corners["ff_wcs"].res, corners["ff_wcs"].cap) == ("wcs", "wcs")
    metal = {crossing.name: dict(crossing.metal) for crossing in crossings_lna.CROSSINGS}
    assert metal["ss_metal_high"] == {name: high for name, (low, high) in METAL.items()}
    assert metal["ff_metal_low"] == {name: low for name, (low, high) in METAL.items()}


def test_deck_that_ran_with_other_metal_fails():
    crossing = crossings_lna.CROSSINGS[-1]
    printed = {"tm2_mohm": 11.0, "tm1_mohm": 18.0, "tv2_ohm": 1.1}
    with pytest.raises(CrossingError, match="tm2_mohm = 11"):
        crossings_lna.check_metal(printed, crossing.metal, "ff_metal_low sp")
    crossings_lna.check_metal({"tm2_mohm": 7.5, "tm1_mohm": 15.0, "tv2_ohm": 0.5}, crossing.metal, "ff_metal_low sp")
