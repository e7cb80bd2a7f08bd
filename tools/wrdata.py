# ----------------------------------------------------------------------------
# wrdata.py - reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

"""Read tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Return a dict of arrays for 'time' and each requested vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    if header[0].lower() != "time":
        raise ValueError(f"{path}: header does not start with time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector name in header")

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")

    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    columns = {name: index for index, name in enumerate(header)}
    result = {"time": table[:, 0]}
    for name in names:
        found = [form for form in (name, flattened(name)) if form in columns]
        if not found:
            raise ValueError(f"{path}: vector {name} not in header")
        result[name] = table[:, columns[found[0]]]
    return result


def flattened(name):
    """The name of an inner net of a drawn block, v(xtile.x00.fd) as
    v(xtile.x00_fd), since the extracted netlist is flat below the instance."""
    head, dot, tail = name.rpartition(".")
    if not dot or "." not in head:
        return name
    return f"{head}_{tail}"
