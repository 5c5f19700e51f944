"""Liberty NLDM table lookup."""

import numpy as np


def _index(index, name):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or len(index) < 2:
        raise ValueError(f"{name} must hold at least two points")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{name} holds a NaN or infinite point")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return index


def _interval(index, point, name):
    """Lower index of the interval holding point, and the fraction of the way across it."""
    if not np.isfinite(point) or point < index[0] or point > index[-1]:
        raise ValueError(f"{name} = {point} lies outside the table ({index[0]} to {index[-1]})")
    i = min(int(np.searchsorted(index, point, side="right")) - 1, len(index) - 2)
    return i, (point - index[i]) / (index[i + 1] - index[i])


def bilinear(index_1, index_2, values, x, y):
    """Table value at (x, y), linear in each axis between the surrounding index points."""
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("values is not a rectangular table of numbers") from None
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"values has shape {values.shape}, the indices need {(len(index_1), len(index_2))}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values holds a NaN or infinite entry")

    i, s = _interval(index_1, x, "x")
    j, t = _interval(index_2, y, "y")
    low = values[i, j] + (values[i, j + 1] - values[i, j]) * t
    high = values[i + 1, j] + (values[i + 1, j + 1] - values[i + 1, j]) * t
    return float(low + (high - low) * s)


def midpoints(index):
    """Means of neighbouring index points."""
    index = _index(index, "index")
    return [float(point) for point in (index[:-1] + index[1:]) / 2]
