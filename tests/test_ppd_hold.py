# ----------------------------------------------------------------------------
# test_ppd_hold.py - photodiode model holds its well behind an off gate
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from tests.conftest import ROOT

DECK = "tests/cases/ppd_hold.sp"
PRESET_FC = 0.5
FD_FARAD = 2e-15
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def run_deck():
    # A missing simulator fails the test rather than skipping it.
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", DECK], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def figures():
    values = run_deck()
    names = ["hold_start_fc", "hold_end_fc", "move_start_fc", "move_end_fc",
             "fd_start_v", "fd_end_v"]
    missing = [name for name in names if name not in values]
    assert not missing, f"not printed: {missing}"
    return values


def test_well_holds_behind_off_gate(figures):
    # 2e-5 of the charge in 1 ms is 0.5% over 65535 row slots (262 ms)
    assert figures["hold_start_fc"] == pytest.approx(PRESET_FC, abs=1e-5)
    assert figures["hold_end_fc"] == pytest.approx(PRESET_FC, abs=1e-5)


def test_transfer_empties_well(figures):
    assert figures["move_start_fc"] == pytest.approx(PRESET_FC, abs=1e-5)
    assert abs(figures["move_end_fc"]) < 0.01 * PRESET_FC


def test_transfer_moves_the_preset_charge(figures):
    drop = figures["fd_start_v"] - figures["fd_end_v"]
    assert drop == pytest.approx(PRESET_FC * 1e-15 / FD_FARAD, rel=0.02)
