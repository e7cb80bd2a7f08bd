#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sim_table.py - figure table from signoff sim output
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

RUN = re.compile(r"^(\S+) (\S+): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def parse_figures(text, where):
    """Return {name: printed value} from one run's 'name=value, ...' list."""
    if re.search(r" and \d+ more$", text):
        raise ValueError(f"{where}: the figure list is cut short")

    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise ValueError(f"{where}: unparsed figure '{item.strip()}'")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise ValueError(f"{where}: unparsed value '{item.strip()}'") from error
        if not math.isfinite(number):
            raise ValueError(f"{where}: non-finite value '{item.strip()}'")
        if name in figures:
            raise ValueError(f"{where}: {name} is printed twice")
        figures[name] = value
    return figures


def read_runs(text, benches, corners):
    """Return {(bench, corner): figures} for every bench at every corner."""
    runs = {}
    for line in text.splitlines():
        match = RUN.match(line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        if bench not in benches or corner not in corners:
            continue
        where = f"{bench} at {corner}"
        if (bench, corner) in runs:
            raise ValueError(f"{where} is printed twice")
        runs[(bench, corner)] = parse_figures(rest, where)

    missing = [f"{bench} at {corner}" for bench in benches for corner in corners
               if (bench, corner) not in runs]
    if missing:
        raise ValueError("no figures for " + ", ".join(missing))
    return runs


def make_table(runs, benches, corners):
    """Markdown table, one row per bench and figure, one column per corner."""
    lines = ["| Bench | Figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for bench in benches:
        names = list(runs[(bench, corners[0])])
        for corner in corners[1:]:
            if set(runs[(bench, corner)]) != set(names):
                raise ValueError(f"{bench}: the figures at {corner} differ from those at {corners[0]}")
        for name in names:
            values = [runs[(bench, corner)][name] for corner in corners]
            lines.append(f"| {bench} | {name} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the figures that signoff sim printed.")
    parser.add_argument("log", help="signoff sim output")
    parser.add_argument("table", help="Markdown table to write")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.log) as handle:
            text = handle.read()
        table = make_table(read_runs(text, args.benches, args.corners), args.benches, args.corners)
    except (OSError, ValueError) as error:
        print(f"sim_table: {error}", file=sys.stderr)
        return 1

    with open(args.table, "w") as handle:
        handle.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
