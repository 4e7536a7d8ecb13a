import math

import numpy as np


def axis(index, name):
    values = np.asarray(index, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(values) <= 0.0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def point(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not a finite number")
    return value


def interval(values, x):
    # points outside the index extrapolate from the first or last interval, as in OpenSTA
    if values.size == 1:
        return 0, 0, 0.0
    lower = int(np.searchsorted(values, x, side="right")) - 1
    lower = min(max(lower, 0), values.size - 2)
    fraction = (x - values[lower]) / (values[lower + 1] - values[lower])
    return lower, lower + 1, fraction


def table(values, shape):
    array = np.asarray(values, dtype=float)
    if array.shape != shape:
        raise ValueError(f"table is {array.shape}, its indices give {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("table holds a value that is not finite")
    return array


def linear(index, values, x):
    index = axis(index, "index")
    values = table(values, index.shape)
    x = point(x, "x")
    lower, upper, fraction = interval(index, x)
    return float((1.0 - fraction) * values[lower] + fraction * values[upper])


def bilinear(index_1, index_2, values, x, y):
    index_1 = axis(index_1, "index_1")
    index_2 = axis(index_2, "index_2")
    values = table(values, (index_1.size, index_2.size))
    x = point(x, "x")
    y = point(y, "y")
    row, next_row, dx = interval(index_1, x)
    column, next_column, dy = interval(index_2, y)
    return float((1.0 - dx) * (1.0 - dy) * values[row, column]
                 + (1.0 - dx) * dy * values[row, next_column]
                 + dx * (1.0 - dy) * values[next_row, column]
                 + dx * dy * values[next_row, next_column])


def positions(index, values):
    """Where each value is a point of the index, or None for one that is not (a refined grid holds the kit's)."""
    index = np.asarray(index, dtype=float)
    found = [np.flatnonzero(np.isclose(index, value, rtol=1e-9, atol=0.0)) for value in values]
    return [int(place[0]) if place.size == 1 else None for place in found]
