# ----------------------------------------------------------------------------
# test_noise_spectrum.py - tests of the spectrum reader and band integrals
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from tools.noise_bench import pixel_node
from tools.noise_spectrum import read_ascii_raw, sampled_difference_rms, summed_density

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------- raw reader

def test_ngspice_divider():
    # 1 kohm to ground under a noiseless 1 kohm, at 27 C
    vectors = read_ascii_raw(CASES / "noise_divider.raw")
    np.testing.assert_allclose(vectors["frequency"], [1e3, 1e4, 1e5])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3) / 2
    np.testing.assert_allclose(vectors["onoise_spectrum"], expected, rtol=1e-6)
    np.testing.assert_allclose(summed_density(vectors, "thermal"), expected, rtol=1e-6)
    assert not any("r1" in name for name in vectors)


def test_summed_density_needs_a_match():
    vectors = read_ascii_raw(CASES / "noise_divider.raw")
    with pytest.raises(ValueError):
        summed_density(vectors, "shot")


def garble(tmp_path, old, new):
    text = (CASES / "noise_divider.raw").read_text()
    assert old in text
    path = tmp_path / "bad.raw"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("No. Points: 3", "No. Points: 4"),
    ("Flags: real", "Flags: complex"),
    ("2.035685764743665e-09", "2.0356857647z3665e-09"),
    ("\t3\tonoise_r2_1overf", "\t7\tonoise_r2_1overf"),
    ("Values:", "Value:"),
])
def test_garbled_raw(tmp_path, old, new):
    with pytest.raises(ValueError):
        read_ascii_raw(garble(tmp_path, old, new))


def test_truncated_raw(tmp_path):
    lines = (CASES / "noise_divider.raw").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(ValueError):
        read_ascii_raw(path)


def test_missing_raw(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_ascii_raw(tmp_path / "none.raw")


# ---------------------------------------------------------------- band integrals

def test_white_noise_difference():
    # 4 sin^2 integrates to 2 (f2 - f1) less a ripple term
    frequency = np.logspace(1, 8, 15)
    density = np.full(frequency.shape, 1e-8)
    interval = 1.76e-6
    f1, f2 = frequency[0], frequency[-1]
    exact = 1e-16 * (2 * (f2 - f1) - (math.sin(2 * math.pi * f2 * interval)
                                      - math.sin(2 * math.pi * f1 * interval))
                     / (math.pi * interval))
    assert sampled_difference_rms(frequency, density, interval) == pytest.approx(
        math.sqrt(exact), rel=1e-3)


def test_flicker_below_the_interval():
    # K/f power well below 1/interval: 4 (pi T)^2 K (f2^2 - f1^2) / 2
    frequency = np.logspace(1, 3, 9)
    coefficient = 1e-10
    density = np.sqrt(coefficient / frequency)
    interval = 1e-6
    exact = 2 * (math.pi * interval) ** 2 * coefficient * (1e3 ** 2 - 10 ** 2)
    assert sampled_difference_rms(frequency, density, interval) == pytest.approx(
        math.sqrt(exact), rel=1e-3)


@pytest.mark.parametrize("frequency, density, interval", [
    ([10, 100], [1e-9], 1e-6),
    ([100, 10], [1e-9, 1e-9], 1e-6),
    ([0, 10], [1e-9, 1e-9], 1e-6),
    ([10, 100], [1e-9, math.nan], 1e-6),
    ([10, 100], [1e-9, 1e-9], 0),
])
def test_bad_spectrum(frequency, density, interval):
    with pytest.raises(ValueError):
        sampled_difference_rms(frequency, density, interval)


# ---------------------------------------------------------------- inner nets

SCHEMATIC = """.subckt pixel PD RST TX DRAIN SAMPLE CALB VCLAMP SEL COL VPIX VSS
XC2 Y X sky130_fd_pr__cap_mim_m3_1 w=6.0 l=5.77
.ends pixel
.subckt pixel_tile PD00 VSS
X00 PD00 VSS pixel
.ends pixel_tile
"""

EXTRACTED = """.subckt pixel_tile PD00 PD01 VSS
X0 x00_y x00_x sky130_fd_pr__cap_mim_m3_1 w=6.0 l=5.77
C1 x00_fd VSS 0.5f
.ends
"""


def test_pixel_node_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    assert pixel_node(path, "x00", "y") == "xtile.x00.y"


def test_pixel_node_extracted(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert pixel_node(path, "x00", "y") == "xtile.x00_y"
    assert pixel_node(path, "x00", "fd") == "xtile.x00_fd"


@pytest.mark.parametrize("text", [EXTRACTED.replace("x00_y", "x01_y"),
                                  EXTRACTED.replace(".subckt pixel_tile", ".subckt core"), ""])
def test_pixel_node_missing(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        pixel_node(path, "x00", "y")
