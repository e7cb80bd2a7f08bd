#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sigma_tail.py - mismatch tails from a bench's sample runs
# ----------------------------------------------------------------------------

"""Prints, for each named figure, the mean and the band of K standard
deviations about it over the mismatch samples of one bench of a `signoff
run`, one value a sample, read from each sample folder's post.log."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.runlog import read_figures

SAMPLE = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>\d+)$")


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


def sample_values(bench_folder, names, log="post.log"):
    """{name: [one value per sample]} from every CORNER_sample_N folder."""
    folders = sorted((folder for folder in Path(bench_folder).iterdir()
                      if folder.is_dir() and SAMPLE.match(folder.name)),
                     key=lambda folder: int(SAMPLE.match(folder.name).group("sample")))
    if not folders:
        raise ValueError(f"{bench_folder}: no sample folders")
    values = {name: [] for name in names}
    for folder in folders:
        figures = read_figures(folder / log, names)
        for name in names:
            values[name].append(figures[name])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder", type=Path)
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--sigmas", type=float, default=4.5)
    args = parser.parse_args(argv)

    values = sample_values(args.bench_folder, args.figures)
    for name in args.figures:
        mean, low, high = tail_range(values[name], args.sigmas)
        print(f"{name}: {len(values[name])} samples, mean {mean:.4f}, "
              f"{args.sigmas:g} sigma {low:.4f} to {high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sigma_tail: {error}", file=sys.stderr)
        sys.exit(1)
