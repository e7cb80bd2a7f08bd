# ----------------------------------------------------------------------------
# test_frame_post.py - edges and per-pixel gains of the frame bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools.frame_post import edges, frame_figures

TIME = np.linspace(0.0, 10e-6, 10001)


def step(start, stop):
    return np.where((TIME >= start) & (TIME < stop), 1.8, 0.0)


def test_edges_direction_and_time():
    signal = step(2e-6, 5e-6)
    assert edges(TIME, signal, rising=True) == pytest.approx([2e-6], abs=2e-9)
    assert edges(TIME, signal, rising=False) == pytest.approx([5e-6], abs=2e-9)


def synthetic_frame(gains):
    """Two frames; pixel rc moves FD by 0 (dark) then 0.1 V (lit)."""
    data = {"time": TIME}
    data["v(calb)"] = 1.8 - step(0.5e-6, 1.0e-6) - step(5.5e-6, 6.0e-6)
    data["v(sample)"] = step(0.5e-6, 1.5e-6) + step(5.5e-6, 6.5e-6)
    data["v(sel0)"] = step(2.0e-6, 3.0e-6) + step(7.0e-6, 8.0e-6)
    data["v(sel1)"] = step(3.5e-6, 4.5e-6) + step(8.5e-6, 9.5e-6)
    for column in range(2):
        data[f"v(shout{column})"] = np.full_like(TIME, 1.2)
    for (row, column), gain in gains.items():
        fd = np.full_like(TIME, 1.2)
        fd[(TIME > 6.0e-6) & (TIME < 6.5e-6)] = 1.1
        data[f"v(xtile.x{row}{column}.fd)"] = fd
        # lit level held from the second read of this row
        start = 7.0e-6 if row == 0 else 8.5e-6
        stop = 8.5e-6 if row == 0 else 10e-6
        out = data[f"v(shout{column})"]
        out[(TIME >= start) & (TIME < stop)] = 1.2 - gain * 0.1
    return data


def test_gain_per_pixel_known_answer():
    wanted = {(0, 0): 3.0, (0, 1): 2.5, (1, 0): 2.0, (1, 1): 3.5}
    gains, held = frame_figures(synthetic_frame(wanted))
    for (row, column), gain in wanted.items():
        assert gains[f"{row}{column}"] == pytest.approx(gain, rel=1e-3)
    assert min(held) == pytest.approx(1.2 - 0.35, abs=1e-3)


def test_missing_frame_fails():
    data = synthetic_frame({(0, 0): 3.0, (0, 1): 3.0, (1, 0): 3.0, (1, 1): 3.0})
    data["v(calb)"] = 1.8 - step(0.5e-6, 1.0e-6)
    with pytest.raises(ValueError, match="CALB"):
        frame_figures(data)
