# ----------------------------------------------------------------------------
# test_flow_figures.py - worst slack and cell count of the flow report
# ----------------------------------------------------------------------------

import subprocess
import tempfile
from pathlib import Path

FIGURES = Path(__file__).resolve().parent.parent / "logic" / "flow" / "figures.tcl"


def tcl(command):
    """Exit code, output and errors of one call, run from a script file so
    that an error ends tclsh with a non-zero code."""
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "call.tcl"
        script.write_text(f"source {{{FIGURES}}}\nputs [{command}]\n")
        result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return result.returncode, result.stdout.strip(), result.stderr


def test_worst_slack_is_the_least_in_either_order():
    assert tcl("worst_slack {slow 1.017 fast 0.193}")[1] == "0.193"
    assert tcl("worst_slack {slow 0.193 fast 1.017}")[1] == "0.193"


def test_worst_slack_keeps_a_negative_sign():
    assert tcl("worst_slack {slow -0.4 fast 0.2}")[1] == "-0.4"
    assert tcl("worst_slack {slow 0.2 fast -0.4}")[1] == "-0.4"


def test_untimed_or_garbled_slack_fails():
    assert tcl("worst_slack {slow 1e30 fast 0.2}")[0] != 0
    assert tcl("worst_slack {slow n/a fast 0.2}")[0] != 0
    assert tcl("worst_slack {}")[0] != 0


def test_fill_and_tap_cells_are_not_counted():
    assert tcl("counted_cells {CORE CORE_SPACER CORE CORE_WELLTAP ENDCAP CORE}")[1] == "3"
    assert tcl("counted_cells {CORE_SPACER CORE_WELLTAP}")[0] != 0
