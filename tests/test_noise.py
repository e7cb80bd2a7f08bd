# ----------------------------------------------------------------------------
# test_noise.py - tests of the kT/C read-noise terms
# ----------------------------------------------------------------------------

import math

import pytest

from tools.noise import ktc_terms, read_noise


def test_terms_at_85c():
    on_y, on_x = ktc_terms(60e-15, 60e-15, 3e-15, 0.85, 85)
    assert on_y == pytest.approx(328e-6, rel=0.01)
    assert on_x == pytest.approx(226e-6, rel=0.01)


def test_terms_unequal_capacitors():
    # C1 and C2 enter the two terms differently, so a swap shows
    on_y, on_x = ktc_terms(40e-15, 80e-15, 3e-15, 1.0, 27)
    kt = 1.380649e-23 * 300.15
    assert on_y == pytest.approx(math.sqrt(kt / (40e-15 * 80e-15 / 120e-15 + 3e-15)))
    r = 80 / 83
    assert on_x == pytest.approx(math.sqrt(kt / (40e-15 + 80e-15 * 3e-15 / 83e-15)) * r)
    swapped_y, swapped_x = ktc_terms(80e-15, 40e-15, 3e-15, 1.0, 27)
    assert swapped_x != pytest.approx(on_x, rel=0.05)


def test_read_noise_sum():
    assert read_noise([3e-6, 4e-6]) == pytest.approx(5e-6)
    total = read_noise(ktc_terms(60e-15, 60e-15, 3e-15, 0.85, 85))
    assert total == pytest.approx(400e-6, rel=0.01)


@pytest.mark.parametrize("c1, c2, cp, temp_c", [
    (0.0, 60e-15, 3e-15, 85),
    (60e-15, -60e-15, 3e-15, 85),
    (60e-15, 60e-15, 0.0, 85),
    (60e-15, 60e-15, 3e-15, -274),
])
def test_bad_input(c1, c2, cp, temp_c):
    with pytest.raises(ValueError):
        ktc_terms(c1, c2, cp, 0.85, temp_c)


def test_read_noise_bad_input():
    with pytest.raises(ValueError):
        read_noise([])
    with pytest.raises(ValueError):
        read_noise([1e-6, math.nan])
