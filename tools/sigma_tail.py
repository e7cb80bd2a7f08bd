#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sigma_tail.py - mismatch tails from sign-off sample values
# ----------------------------------------------------------------------------

"""Prints, for each named row, the mean and the band of K standard deviations
about it over every value that the row's mismatch samples gave in a
values.csv of `signoff run`."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>[a-z_]+)(?: temp=-?\d+)? sample (?P<sample>\d+)$")


def tail_range(values, sigmas):
    """(mean, low, high) of the band of sigmas standard deviations about the mean."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError(f"{len(values)} values, at least 2 needed")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    if sigmas <= 0:
        raise ValueError("sigmas must be positive")
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, mean - sigmas * spread, mean + sigmas * spread


def sample_values(path, row):
    """Every value of row at a mismatch sample, with the number of samples."""
    values, samples = [], set()
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            match = SAMPLE.match(line["where"].strip())
            if not match:
                continue
            try:
                values.append(float(line["value"]))
            except ValueError as error:
                raise ValueError(f"{path}: unparsed value {line['value']!r} of {row}") from error
            samples.add(match.group("sample"))
    if not values:
        raise ValueError(f"{path}: no sample values of {row}")
    return values, len(samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    parser.add_argument("rows", nargs="+")
    parser.add_argument("--sigmas", type=float, default=4.5)
    args = parser.parse_args(argv)

    for row in args.rows:
        values, samples = sample_values(args.values, row)
        mean, low, high = tail_range(values, args.sigmas)
        print(f"{row}: {len(values)} values from {samples} samples, mean {mean:.4f}, "
              f"{args.sigmas:g} sigma {low:.4f} to {high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sigma_tail: {error}", file=sys.stderr)
        sys.exit(1)
