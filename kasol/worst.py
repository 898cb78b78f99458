"""Worst corner of each row"""

import math
from dataclasses import dataclass


class WorstError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    """The corner that sets a row, with its value, or with the reason why that corner failed."""

    row: str
    corner: str
    value: float | None
    failure: str | None = None

    @property
    def failed(self):
        return self.failure is not None


def worst(row, results):
    """The worst corner of a target row over results {corner: Result}: the least value for a lower limit, the
    greatest for an upper limit, and for a row with both the corner nearest to or furthest beyond either limit.
    A corner that failed, or that lacks the row's figure, sets the row."""
    if not results:
        raise WorstError(f"{row.name}: no corner results")
    if row.min is None and row.max is None:
        raise WorstError(f"{row.name}: the row has no limit")
    figure = row.measure

    # take a failed corner first
    values = {}
    for corner, result in results.items():
        if result.failed:
            return Worst(row.name, corner, None, result.failure)
        value = result.figures.get(figure)
        if value is None or not math.isfinite(value):
            return Worst(row.name, corner, None, f"no finite {figure}")
        values[corner] = value

    # pick in the row's own sense
    if row.max is None:
        corner = min(values, key=values.get)
    elif row.min is None:
        corner = max(values, key=values.get)
    else:
        margins = {corner: min(value - row.min, row.max - value) for corner, value in values.items()}
        corner = min(margins, key=margins.get)
    return Worst(row.name, corner, values[corner])


def meets(row, value):
    """A value holds its row's limits."""
    return (row.min is None or value >= row.min) and (row.max is None or value <= row.max)


def worst_rows(rows, results):
    """The worst corner of every row, by row name."""
    return {row.name: worst(row, results) for row in rows}
