# ----------------------------------------------------------------------------
# runlog.py - named figures from an ngspice run log
# ----------------------------------------------------------------------------

import math
import os
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)")


def read_figures(path, names):
    """Return {name: float} for each name measured in the log at path."""
    with open(path) as handle:
        text = handle.read()

    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"unparsed value in {path}: {line.strip()}") from error
            found[match.group(1).lower()] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"{path}: non-finite value for {', '.join(bad)}")
    return {name: found[name] for name in names}


def run_folder():
    """The folder of the run that a post script follows."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return folder


def run_log():
    """The log of the run that a post script follows."""
    return os.path.join(run_folder(), "run.log")
