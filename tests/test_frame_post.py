# ----------------------------------------------------------------------------
# test_frame_post.py - edges, gains and levels of the frame bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools.frame_post import edges, frame_figures

TIME = np.linspace(0.0, 30e-6, 30001)
PERIOD = 10e-6
VREF = 0.60
VCLAMP = 1.40
FD_STEP = 0.1


def step(start, stop):
    return np.where((TIME >= start) & (TIME < stop), 1.8, 0.0)


def frames(start, stop):
    return sum(step(start + k * PERIOD, stop + k * PERIOD) for k in range(3))


def test_edges_direction_and_time():
    signal = step(2e-6, 5e-6)
    assert edges(TIME, signal, rising=True) == pytest.approx([2e-6], abs=2e-9)
    assert edges(TIME, signal, rising=False) == pytest.approx([5e-6], abs=2e-9)


def read_window(row, frame):
    start = frame * PERIOD + (2.0e-6 if row == 0 else 5.5e-6)
    return start, start + 3.0e-6


def synthetic_frame(pixels):
    """Start-up, dark and lit frames; pixels maps (row, column) to a dict of
    gain (S/H volts per FD volt, inverting), pedestal (V at Y), follower
    (A2) and amplifier (volts per column volt)."""
    data = {"time": TIME, "v(vref0)": np.full_like(TIME, VREF), "v(vref1)": np.full_like(TIME, VREF)}
    data["v(calb)"] = 1.8 - frames(0.5e-6, 1.0e-6)
    data["v(sample)"] = frames(0.5e-6, 1.1e-6) + frames(1.3e-6, 1.5e-6)
    data["v(sel0)"] = frames(2.0e-6, 5.0e-6)
    data["v(sel1)"] = frames(5.5e-6, 8.5e-6)
    data["v(az)"] = frames(2.1e-6, 3.0e-6) + frames(5.6e-6, 6.5e-6)
    data["v(inref)"] = frames(3.1e-6, 4.9e-6) + frames(6.6e-6, 8.4e-6)
    for column in range(2):
        for name, level in [("col", 0.0), ("aout", 1.2), ("shout", 0.5)]:
            data[f"v({name}{column})"] = np.full_like(TIME, level)

    for (row, column), pixel in pixels.items():
        fd = np.full_like(TIME, 1.2)
        lit_start = 2 * PERIOD + 1.2e-6
        fd[(TIME > lit_start) & (TIME < lit_start + 0.5e-6)] = 1.2 - FD_STEP
        data[f"v(xtile.x{row}{column}.fd)"] = fd
        y = np.full_like(TIME, VCLAMP)
        for frame in range(3):
            signal = FD_STEP * 0.8 if frame == 2 else 0.0
            start, stop = read_window(row, frame)
            window = (TIME >= start) & (TIME < stop)
            y_level = VCLAMP + pixel["pedestal"] - signal
            y[window] = y_level
            column_level = VREF + pixel["follower"] * (y_level - VCLAMP)
            data[f"v(col{column})"][window] = column_level
            data[f"v(aout{column})"][window] = 1.2 + pixel["amplifier"] * (column_level - VREF)
            held = 0.5 + (pixel["gain"] * FD_STEP if frame == 2 else 0.0)
            data[f"v(shout{column})"][(TIME >= stop) & (TIME < stop + 2.0e-6)] = held
        data[f"v(xtile.x{row}{column}.y)"] = y
    return data


PIXELS = {
    (0, 0): {"gain": 3.0, "pedestal": 0.004, "follower": 0.85, "amplifier": 4.0},
    (0, 1): {"gain": 2.5, "pedestal": -0.008, "follower": 0.80, "amplifier": 3.9},
    (1, 0): {"gain": 2.0, "pedestal": 0.0, "follower": 0.85, "amplifier": 4.0},
    (1, 1): {"gain": 3.5, "pedestal": 0.012, "follower": 0.75, "amplifier": 4.1},
}


def test_gain_and_levels_known_answer():
    figures = frame_figures(synthetic_frame(PIXELS))
    for (row, column), pixel in PIXELS.items():
        found = figures[f"{row}{column}"]
        dark = 1.2 + pixel["amplifier"] * pixel["follower"] * pixel["pedestal"]
        assert found["gain"] == pytest.approx(pixel["gain"], rel=1e-3)
        assert found["fd_dark"] == pytest.approx(0.0, abs=1e-6)
        assert found["pedestal"] == pytest.approx(pixel["pedestal"], abs=1e-4)
        assert found["dark_level"] == pytest.approx(dark, abs=1e-4)
        assert found["full_scale"] == pytest.approx(dark - 0.2 * pixel["amplifier"], abs=1e-3)


def test_gain_is_a_magnitude_for_either_polarity():
    data = synthetic_frame(PIXELS)
    for column in range(2):
        data[f"v(shout{column})"] = 1.0 - data[f"v(shout{column})"]
    figures = frame_figures(data)
    assert figures["00"]["gain"] == pytest.approx(3.0, rel=1e-3)
    assert figures["11"]["gain"] == pytest.approx(3.5, rel=1e-3)


def test_missing_frame_fails():
    data = synthetic_frame(PIXELS)
    data["v(calb)"] = 1.8 - step(0.5e-6, 1.0e-6) - step(10.5e-6, 11.0e-6)
    with pytest.raises(ValueError, match="calb"):
        frame_figures(data)


def test_missing_autozero_edge_fails():
    data = synthetic_frame(PIXELS)
    data["v(az)"] = frames(2.1e-6, 3.0e-6)
    with pytest.raises(ValueError, match="az"):
        frame_figures(data)


def test_column_rising_with_light_fails():
    pixels = dict(PIXELS)
    pixels[(1, 1)] = dict(PIXELS[(1, 1)], follower=-0.75)
    with pytest.raises(ValueError, match="pixel 11"):
        frame_figures(synthetic_frame(pixels))
