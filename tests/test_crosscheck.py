"""Plain benches against the optimiser"""

import shutil
import subprocess
import sys

import pytest

from kasol import batch, crosscheck, netlist
from kasol.config import ROOT, load

CASES = ROOT / "tests" / "cases" / "crosscheck"
CORNERS = ["tt", "slow_cold", "fast_hot"]

# figures of trial 94 by the optimiser, which the plain benches gave to the fourth digit
OPTIMISER = {"tt": {"s21_db": 15.20286, "nf_db": 3.576726, "mu_min": 1.054226},
             "slow_cold": {"s21_db": 14.37943, "nf_db": 3.052741, "mu_min": 1.053475},
             "fast_hot": {"s21_db": 15.95381, "nf_db": 3.983874, "mu_min": 1.056128}}


def shifted(corner, figure, by):
    plain = {name: dict(figures) for name, figures in OPTIMISER.items()}
    plain[corner][figure] += by
    return plain


def verdicts(rows):
    return {(row.corner, row.figure): row.verdict for row in rows}


def report(rows):
    for row in rows:
        print(f"  {crosscheck.line(row)}")


# the tolerance, either way: 0.5 dB of S21 and NF, 0.005 of mu

def test_tolerances_are_half_a_db_and_five_thousandths_of_mu():
    assert crosscheck.TOLERANCES == {"s21_db": 0.5, "nf_db": 0.5, "mu_min": 0.005}


@pytest.mark.parametrize("figure", crosscheck.FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["bench_above", "bench_below"])
def test_difference_just_past_the_tolerance_fails(figure, sign):
    by = sign * crosscheck.TOLERANCES[figure] * 1.002
    rows = crosscheck.compare(CORNERS, OPTIMISER, shifted("slow_cold", figure, by))
    report(rows)
    found = verdicts(rows)
    assert found.pop(("slow_cold", figure)) == "differs"
    assert set(found.values()) == {"agrees"}


@pytest.mark.parametrize("figure", crosscheck.FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["bench_above", "bench_below"])
def test_difference_just_inside_the_tolerance_passes(figure, sign):
    by = sign * crosscheck.TOLERANCES[figure] * 0.998
    rows = crosscheck.compare(CORNERS, OPTIMISER, shifted("fast_hot", figure, by))
    assert all(row.agrees for row in rows)
    assert len(rows) == len(CORNERS) * len(crosscheck.FIGURES)


# figures of the wrong corner

def test_point_table_with_another_corners_figures_fails():
    """The tt table carries slow_cold's figures, 0.82 dB of S21 and 0.52 dB of NF away from tt's."""
    optimiser = crosscheck.read_points(CASES / "wrong_corner.toml")
    rows = crosscheck.compare(CORNERS, optimiser, OPTIMISER)
    report(rows)
    found = verdicts(rows)
    assert found[("tt", "s21_db")] == "differs" and found[("tt", "nf_db")] == "differs"
    assert all(verdict == "agrees" for (corner, _), verdict in found.items() if corner != "tt")


def test_plain_run_at_a_corner_the_sizing_lacks_fails():
    """The plain benches ran at a corner called typical, which the sizing has no table of, and not at tt."""
    plain = {("typical" if name == "tt" else name): figures for name, figures in OPTIMISER.items()}
    rows = crosscheck.compare(CORNERS, OPTIMISER, plain)
    report(rows)
    failed = {(row.corner, row.figure) for row in rows if row.verdict == "failed"}
    assert failed == {("typical", "-"), ("tt", "s21_db"), ("tt", "nf_db"), ("tt", "mu_min")}


def test_corner_that_the_plain_benches_lack_fails():
    plain = {name: figures for name, figures in OPTIMISER.items() if name != "fast_hot"}
    rows = crosscheck.compare(CORNERS, OPTIMISER, plain)
    assert {row.corner for row in rows if row.verdict == "failed"} == {"fast_hot"}


def test_no_corners_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="no corners"):
        crosscheck.compare([], OPTIMISER, OPTIMISER)


# missing and garbled figures of sizing.toml

@pytest.mark.parametrize("case, corner, figure", [
    ("no_slow_cold", "slow_cold", "s21_db"),
    ("no_slow_cold", "slow_cold", "nf_db"),
    ("no_slow_cold", "slow_cold", "mu_min"),
    ("no_nf_fast_hot", "fast_hot", "nf_db"),
    ("nf_with_unit", "slow_cold", "nf_db"),
    ("s21_nan", "tt", "s21_db"),
])
def test_missing_or_garbled_figure_fails(case, corner, figure):
    rows = crosscheck.compare(CORNERS, crosscheck.read_points(CASES / f"{case}.toml"), OPTIMISER)
    report(rows)
    found = verdicts(rows)
    assert found[(corner, figure)] == "failed"
    assert sum(not row.agrees for row in rows) == (3 if case == "no_slow_cold" else 1)


@pytest.mark.parametrize("value", [True, None, [15.2], {"db": 15.2}])
def test_figure_of_the_wrong_type_fails(value):
    optimiser = shifted("tt", "nf_db", 0.0)
    optimiser["tt"]["s21_db"] = value
    if value is None:
        del optimiser["tt"]["s21_db"]
    rows = crosscheck.compare(CORNERS, optimiser, OPTIMISER)
    assert verdicts(rows)[("tt", "s21_db")] == "failed"


def test_point_that_is_no_table_fails():
    rows = crosscheck.compare(CORNERS, {**OPTIMISER, "tt": 15.2}, OPTIMISER)
    assert {row.corner for row in rows if row.verdict == "failed"} == {"tt"}


def test_garbled_sizing_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="cannot be read"):
        crosscheck.read_points(CASES / "garbled.toml")


def test_sizing_without_point_tables_fails():
    with pytest.raises(crosscheck.CrosscheckError, match=r"no_points.toml: no \[point.NAME\] tables"):
        crosscheck.read_points(CASES / "no_points.toml")


def test_missing_sizing_is_the_crosschecks_own_error(tmp_path):
    """read_points itself refuses a missing file, before any other reader would."""
    with pytest.raises(crosscheck.CrosscheckError, match="sizing.toml: no such file, so there are no optimiser "
                                                         "figures"):
        crosscheck.read_points(tmp_path / "sizing.toml")


def test_missing_sizing_fails(tmp_path):
    """A configuration whose designs folder has no sizing.toml exits with 1 before any run."""
    configs = tmp_path / "configs"
    configs.mkdir()
    shutil.copy(ROOT / "configs" / "wsn-0v6-fbb.toml", configs)
    done = subprocess.run([sys.executable, "-m", "kasol.crosscheck", str(configs / "wsn-0v6-fbb.toml"), "--folder",
                           str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    print(f"  exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert "sizing.toml: no such file, so there are no optimiser figures" in done.stderr
    assert not (tmp_path / "run").exists()


# one corner with ngspice

def test_plain_benches_against_the_batch_deck_at_tt(tmp_path):
    """The cell rendered from the sizing at tt: the plain sp and noise benches against the figures of
    sizing.toml and against the batch deck run once more on the same sizing."""
    config = load("wsn-0v6-fbb")
    corner = config.corners[0]
    sizing_file = config.folder / "sizing.toml"
    cell = crosscheck.rendered(config, sizing_file, tmp_path)
    found, failures = crosscheck.measure(corner, cell, crosscheck.includes(config), tmp_path / corner.name)
    assert not failures, failures

    # the batch deck of the same sizing at the same corner
    sizing = netlist.read_sizing(sizing_file)
    deck = batch.evaluate(config, [sizing], tmp_path / "batch", workers=1, points=config.points[:1],
                          compression=False, progress=lambda text: None)[0][corner.name]
    assert not deck.failed, deck.failure
    again = {corner.name: {figure: deck.figures[figure] for figure in crosscheck.FIGURES}}

    stored = crosscheck.compare([corner.name], crosscheck.read_points(sizing_file), {corner.name: found})
    rerun = crosscheck.compare([corner.name], again, {corner.name: found})
    print("  against sizing.toml")
    report(stored)
    print("  against the batch deck run again")
    report(rerun)
    assert all(row.agrees for row in stored + rerun)

    # the deck sweeps the sp bench's band, so mu agrees far inside its tolerance; 95.5 MHz gave 0.0009 less
    mu = next(row for row in rerun if row.figure == "mu_min")
    assert mu.bench == pytest.approx(mu.optimiser, abs=1e-4)
