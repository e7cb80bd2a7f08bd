# ----------------------------------------------------------------------------
# noise_spectrum.py - noise spectra from ngspice and their band integrals
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

# resampling density for the sampled-difference integral
POINTS_PER_DECADE = 2000


def read_ascii_raw(path):
    """Return {name: array} for one real plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path}: no variable list")
    if header.get("Flags", "").lower() != "real":
        raise ValueError(f"{path}: plot is not real ({header.get('Flags')})")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: bad variable or point count") from None

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: bad variable line '{line.strip()}'")
        names.append(fields[1])
    if len(set(names)) != count:
        raise ValueError(f"{path}: repeated or missing variable names")
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise ValueError(f"{path}: no value section")

    # each point is its index and the first value, then one value a line
    tokens = []
    for line in lines[index + 1:]:
        tokens.extend(line.split())
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def summed_density(vectors, suffix):
    """Root sum of squares of every density vector whose name ends in suffix."""
    chosen = [name for name in vectors if name.lower().endswith(suffix.lower())]
    if not chosen:
        raise ValueError(f"no noise vector ends in '{suffix}'")
    return np.sqrt(sum(vectors[name] ** 2 for name in chosen))


def sampled_difference_rms(frequency, density, interval):
    """Rms of v(t + interval) - v(t) for noise of density V/sqrt(Hz).

    The power density is interpolated log-log onto a dense grid, weighted
    by 4 sin^2(pi f interval) and integrated over the swept band.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must match and hold two points or more")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    if not interval > 0:
        raise ValueError(f"interval {interval} s must be positive")

    decades = math.log10(frequency[-1] / frequency[0])
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                       max(2, int(decades * POINTS_PER_DECADE) + 1))
    floor = np.finfo(float).tiny
    power = np.exp(np.interp(np.log(grid), np.log(frequency),
                             np.log(np.maximum(density ** 2, floor))))
    weight = 4 * np.sin(math.pi * grid * interval) ** 2
    return math.sqrt(np.trapezoid(power * weight, grid))
