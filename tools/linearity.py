# ----------------------------------------------------------------------------
# linearity.py - straight-line fit and linear swing
# ----------------------------------------------------------------------------

import numpy as np


def _check_pair(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("x and y must be one-dimensional")
    if len(x) != len(y):
        raise ValueError(f"x has {len(x)} points and y has {len(y)}")
    _check_points(y)
    if np.any(np.isnan(x)):
        raise ValueError("x contains NaN")
    return x, y


def _check_points(y):
    if len(y) < 3:
        raise ValueError(f"{len(y)} points, at least 3 needed")
    if np.any(np.isnan(y)):
        raise ValueError("y contains NaN")


def fit_line(x, y):
    """Least-squares straight line, returned as (slope, intercept)."""
    x, y = _check_pair(x, y)
    if np.ptp(x) == 0:
        raise ValueError("x has no spread")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def max_deviation(x, y):
    """Largest distance of a point from the least-squares line, signed as y less the line."""
    x, y = _check_pair(x, y)
    slope, intercept = fit_line(x, y)
    residual = y - (slope * x + intercept)
    return float(residual[np.argmax(np.abs(residual))])


def linear_swing(x, y, tolerance=0.01):
    """Widest output range from dark (point 0) within tolerance of a line fit.

    For each end point k of at least 2, the points 0..k are fitted, and the
    range is linear when no point lies further from the fit than tolerance
    times |y[k] - y[0]|. The widest linear |y[k] - y[0]| is returned.
    """
    x, y = _check_pair(x, y)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")

    swing = 0.0
    for end in range(2, len(y)):
        xs = x[: end + 1]
        ys = y[: end + 1]
        if np.ptp(xs) == 0:
            continue
        slope, intercept = np.polyfit(xs, ys, 1)
        span = abs(ys[-1] - ys[0])
        deviation = np.max(np.abs(ys - (slope * xs + intercept)))
        if deviation <= tolerance * span:
            swing = max(swing, float(span))
    return swing


def is_monotonic(y):
    """True when y moves strictly in the direction from its first to last point."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1:
        raise ValueError("y must be one-dimensional")
    _check_points(y)
    steps = np.diff(y)
    if y[-1] > y[0]:
        return bool(np.all(steps > 0))
    if y[-1] < y[0]:
        return bool(np.all(steps < 0))
    return False
