# ----------------------------------------------------------------------------
# selection.py - pick the entry closest to either limit
# ----------------------------------------------------------------------------

import numpy as np


def least_margin(values, low, high):
    """Return (index, value) of the entry with the least margin to low or high.

    The margin is min(v - low, high - v), negative outside the window, so one
    figure judged against both limits still shows a pixel beyond either one.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty list")
    if np.any(np.isnan(values)) or np.isnan(low) or np.isnan(high):
        raise ValueError("NaN in values or limits")
    if low > high:
        raise ValueError(f"low limit {low} above high limit {high}")

    margins = np.minimum(values - low, high - values)
    index = int(np.argmin(margins))
    return index, float(values[index])
