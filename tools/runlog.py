# ----------------------------------------------------------------------------
# runlog.py - named figures from an ngspice run log
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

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


# ---------------------------------------------------------------- command benches

ERROR = re.compile(r"error|abort|fail|singular|too small|not found|no such", re.IGNORECASE)

# A failed dynamic gmin step is followed by true gmin and source stepping,
# which report their own failure, so that one warning alone is let through.
RECOVERED = re.compile(r"^Warning: Dynamic gmin stepping failed$")


def log_errors(text):
    """Lines of an ngspice log that report an error."""
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if ERROR.search(line) and not RECOVERED.match(line)]


def run_deck(folder, name, text):
    """Run one deck in batch mode and return its log, failing on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}")
    bad = log_errors(log.read_text())
    if bad:
        raise RuntimeError(f"{log}: {bad[0]}")
    return log


def signoff_environment(names):
    """The variables a command bench needs from sign-off, all of them set."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def print_figures(rows):
    """Print (name, value, format) rows as "name = value", once all are finite."""
    bad = [name for name, value, _ in rows if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{', '.join(bad)} not finite")
    width = max(len(name) for name, _, _ in rows)
    for name, value, form in rows:
        print(f"{name:<{width}} = {form.format(value)}")
