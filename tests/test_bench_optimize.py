"""Engine benchmark tests"""

import optuna
import pytest

from kasol import batch, optimize
from kasol.config import load
from kasol.study import bench_optimize

from test_optimize import stand_in, study_of

FBB = "wsn-0v6-fbb"


@pytest.fixture(scope="module")
def config():
    return load(FBB)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_shortfall_is_found_in_both_orders(config, order):
    rows = [(-0.2, 0.70, {"rows": 0.02, "power": 0.10}), (-0.3, 0.65, {"rows": 0.03, "power": 0.05})][::order]
    found = bench_optimize.summary("tpe", 1, study_of(config, rows))
    print(f"  order {order}: {found}")
    assert found["least shortfall"] == pytest.approx(0.30)
    assert found["its margin"] == -0.2
    assert found["first feasible"] is None and found["best feasible margin"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_first_feasible_trial_is_counted_from_one(config, order):
    rows = [(-0.2, 0.70, {"power": 0.1}), (0.05, 0.55, {}), (0.10, 0.58, {})]
    rows = [rows[0]] + rows[1:][::order]
    found = bench_optimize.summary("pymoo", 2, study_of(config, rows))
    print(f"  order {order}: {found}")
    assert found["first feasible"] == 2
    assert found["best feasible margin"] == 0.10
    assert found["least shortfall"] == 0


def test_an_empty_study_fails():
    study = optuna.create_study(directions=["maximize", "minimize"])
    with pytest.raises(optimize.OptimizeError):
        bench_optimize.summary("random", 3, study)


def test_a_short_benchmark_reports_every_engine(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(batch, "evaluate", stand_in)
    rows = [bench_optimize.search((FBB, engine, 1, 4, 2, 4, tmp_path)) for engine in bench_optimize.ENGINES]
    text = bench_optimize.table(rows)
    print(text)
    assert [row["engine"] for row in rows] == list(bench_optimize.ENGINES)
    assert all(row["trials"] == 4 for row in rows)
    assert sum(line.startswith("| ") for line in text.splitlines()) == 4
