# ----------------------------------------------------------------------------
# noise.py - kT/C read-noise terms at the pixel output
# ----------------------------------------------------------------------------

"""kT/C terms of Eq. 11 to 13 of De Wit and Geurts, "A Low Noise Low Power
Global Shutter CMOS Pixel Having Single Readout Capability And Good Shutter
Efficiency", section 4, referred to the pixel output."""

import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def ktc_terms(c1, c2, cp, a2, temp_c):
    """Return (term on Y, term on X) in volts rms at the pixel output.

    The term on Y is the upper bound sqrt(kT/(C1 C2/(C1+C2) + Cp)) x A2. The
    term on X is sqrt(kT/(C1 + C2 Cp/(C2+Cp))) x r x A2 with r = C2/(C2+Cp).
    """
    for name, value in (("c1", c1), ("c2", c2), ("cp", cp)):
        if not value > 0:
            raise ValueError(f"{name} = {value} F must be positive")
    if not temp_c >= -ZERO_CELSIUS:
        raise ValueError(f"temperature {temp_c} C below absolute zero")
    if math.isnan(a2):
        raise ValueError("a2 is NaN")

    kt = BOLTZMANN * (temp_c + ZERO_CELSIUS)
    ratio = c2 / (c2 + cp)
    on_y = math.sqrt(kt / (c1 * c2 / (c1 + c2) + cp)) * a2
    on_x = math.sqrt(kt / (c1 + c2 * cp / (c2 + cp))) * ratio * a2
    return on_y, on_x


def read_noise(terms):
    """Root sum of squares of the terms."""
    terms = [float(term) for term in terms]
    if not terms:
        raise ValueError("no noise terms")
    if any(math.isnan(term) for term in terms):
        raise ValueError("NaN noise term")
    return math.sqrt(sum(term * term for term in terms))
