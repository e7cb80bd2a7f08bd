# ----------------------------------------------------------------------------
# ripple.py - rms output difference between two transient runs
# ----------------------------------------------------------------------------

import numpy as np

from tools.wrdata import read_wrdata

COLUMNS = ["v(col0)", "v(col1)"]
GRID_STEP = 1e-9


def read_run(path):
    """Return time and the two column lines of one ripple run."""
    data = read_wrdata(path, COLUMNS)
    return data["time"], [data[name] for name in COLUMNS]


def _trace(name, time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"{name}: time and values differ in shape")
    if time.size < 2:
        raise ValueError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time does not rise strictly")
    return time, values


def window_grid(windows, step=GRID_STEP):
    """Uniform time points covering each (start, stop) window."""
    if not windows:
        raise ValueError("no window")
    points = []
    for start, stop in windows:
        if not stop > start:
            raise ValueError(f"window ({start}, {stop}) is empty")
        count = int(round((stop - start) / step)) + 1
        points.append(np.linspace(start, stop, count))
    return np.concatenate(points)


def rms_difference(time_a, a, time_b, b, windows, step=GRID_STEP):
    """Rms of a less b over the windows, both interpolated onto one grid."""
    time_a, a = _trace("a", time_a, a)
    time_b, b = _trace("b", time_b, b)
    grid = window_grid(windows, step)

    # Extrapolation would hold the end value, so a window past either run is refused.
    low = max(time_a[0], time_b[0])
    high = min(time_a[-1], time_b[-1])
    if grid.min() < low or grid.max() > high:
        raise ValueError(f"windows reach outside the runs ({low:g} to {high:g} s)")

    difference = np.interp(grid, time_a, a) - np.interp(grid, time_b, b)
    return float(np.sqrt(np.mean(difference ** 2)))


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise ValueError("no figures")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("non-finite figure")
    name = max(values, key=values.get)
    return name, values[name]
