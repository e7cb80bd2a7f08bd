# ----------------------------------------------------------------------------
# test_plots.py - tests of the datasheet curve scripts
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import plot_loop, plot_step, plot_transfer

ROOT = Path(__file__).resolve().parent.parent
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def write_table(path, names, columns):
    lines = [" ".join(f"{name:>18}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:18.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def assert_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_MAGIC)
    assert len(data) > 5000


def run_script(name, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / name), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# ---------------------------------------------------------------- step response
# AMP rises 0 to 1.8 V over 2.000 to 2.001 us, so its midpoint falls at
# 2.0005 us. OUT falls from 1.2 V at 2.000 us as 0.4 + 0.8 exp(-t/50 ns),
# which is within 0.8 mV of its end value 50 ns * ln(1000) after 2.000 us.

EDGE  = 2.0e-6
TAU   = 50e-9


def write_step(folder, names=("v(out)", "v(inref)")):
    time = np.arange(0, 4.0e-6 + 0.25e-9, 0.5e-9)
    inref = np.clip((time - EDGE) / 1e-9, 0, 1) * 1.8
    out = np.where(time < EDGE, 1.2, 0.4 + 0.8 * np.exp(-(time - EDGE) / TAU))
    columns = {"v(out)": out, "v(inref)": inref}
    write_table(folder / "settle.data", ["time", *names], [time, *(columns[n] for n in names)])


def test_step_settling_time(tmp_path):
    write_step(tmp_path)
    settle = plot_step.main(tmp_path, tmp_path / "step.png")
    expected = TAU * math.log(1000) - 0.5e-9
    assert settle == pytest.approx(expected, rel=0.01)
    assert_png(tmp_path / "step.png")


def test_step_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_step.main(tmp_path, tmp_path / "step.png")
    assert not (tmp_path / "step.png").exists()


def test_step_missing_vector(tmp_path):
    write_step(tmp_path, names=("v(out)",))
    with pytest.raises(ValueError, match="v\\(inref\\)"):
        plot_step.main(tmp_path, tmp_path / "step.png")
    assert not (tmp_path / "step.png").exists()


def test_step_without_inref_edge(tmp_path):
    time = np.linspace(0, 4e-6, 101)
    write_table(tmp_path / "settle.data", ["time", "v(out)", "v(inref)"],
                [time, np.full_like(time, 0.4), np.zeros_like(time)])
    with pytest.raises(ValueError, match="INREF"):
        plot_step.main(tmp_path, tmp_path / "step.png")


def test_step_script_fails_cleanly(tmp_path):
    result = run_script("plot_step.py", tmp_path, tmp_path / "step.png")
    assert result.returncode != 0
    assert "settle.data" in result.stderr
    assert not (tmp_path / "step.png").exists()


# ---------------------------------------------------------------- loop gain
# Two-pole loops, tabled at 40 points a decade as the bench's AC sweep.

LOOPS = {"reset": (1000.0, 1e3, 1.5e6), "amp": (200.0, 10e3, 50e6)}


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_crossing(gain, first, second):
    low, high = first, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    loop = two_pole(low, gain, first, second)
    return low, 180 + math.degrees(np.angle(loop))


def write_loop(folder, header="frequency", skip=()):
    frequency = np.logspace(0, 9, 361)
    names, columns = [header], [frequency]
    for phase, values in LOOPS.items():
        loop = two_pole(frequency, *values)
        for kind, column in (("gain", 20 * np.log10(np.abs(loop))),
                             ("phase", np.degrees(np.unwrap(np.angle(loop))))):
            name = f"{kind}_{phase}"
            if name not in skip:
                names.append(name)
                columns.append(column)
    write_table(folder / "amp_loop.data", names, columns)


def test_loop_crossings_and_margins(tmp_path):
    write_loop(tmp_path)
    margins = plot_loop.main(tmp_path, tmp_path / "loop.png")
    for phase, values in LOOPS.items():
        crossing, margin = exact_crossing(*values)
        assert margins[phase][0] == pytest.approx(crossing, rel=0.01)
        assert margins[phase][1] == pytest.approx(margin, abs=0.5)
    assert_png(tmp_path / "loop.png")


def test_loop_margins_differ():
    # second pole near the crossing of the reset loop, far above the amplify one
    reset = exact_crossing(*LOOPS["reset"])[1]
    amp = exact_crossing(*LOOPS["amp"])[1]
    assert 50 < reset < 80
    assert amp > 85


def test_loop_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_loop.main(tmp_path, tmp_path / "loop.png")


def test_loop_missing_vector(tmp_path):
    write_loop(tmp_path, skip=("phase_amp",))
    with pytest.raises(ValueError, match="phase_amp"):
        plot_loop.main(tmp_path, tmp_path / "loop.png")
    assert not (tmp_path / "loop.png").exists()


def test_loop_time_table_refused(tmp_path):
    write_loop(tmp_path, header="time")
    with pytest.raises(ValueError, match="frequency"):
        plot_loop.main(tmp_path, tmp_path / "loop.png")


def test_loop_without_crossing(tmp_path):
    frequency = np.logspace(0, 3, 31)
    level = np.full_like(frequency, 20.0)
    write_table(tmp_path / "amp_loop.data",
                ["frequency", "gain_reset", "phase_reset", "gain_amp", "phase_amp"],
                [frequency, level, -level, level, -level])
    with pytest.raises(ValueError, match="0 dB"):
        plot_loop.main(tmp_path, tmp_path / "loop.png")


def test_loop_script_fails_cleanly(tmp_path):
    write_loop(tmp_path, skip=("gain_reset",))
    result = run_script("plot_loop.py", tmp_path, tmp_path / "loop.png")
    assert result.returncode != 0
    assert "gain_reset" in result.stderr
    assert not (tmp_path / "loop.png").exists()


# ---------------------------------------------------------------- transfer curve
# -0.5 V/fC from 0.6 V up to 0.6 fC (0.3 V of swing), then -0.1 V/fC.

CHARGES = [0, 0.05, 0.1, 0.15, 0.2, 0.28, 0.36, 0.45, 0.6, 0.8, 1.1, 1.45]


def level(charge_fc):
    if charge_fc <= 0.6:
        return 0.6 - 0.5 * charge_fc
    return 0.3 - 0.1 * (charge_fc - 0.6)


def write_log(folder, levels=None, skip=()):
    levels = levels or [level(charge) for charge in CHARGES]
    lines = ["Circuit: swing"]
    for k, (charge, output) in enumerate(zip(CHARGES, levels)):
        if f"out_{k:02d}" not in skip:
            lines.append(f"out_{k:02d}              =  {output:.6e}")
        lines.append(f"charge_{k:02d} = {charge}e-15")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_transfer_fit(tmp_path):
    write_log(tmp_path)
    slope, intercept, swing = plot_transfer.main(tmp_path, tmp_path / "transfer.png")
    assert slope == pytest.approx(-0.5e15, rel=1e-6)
    assert intercept == pytest.approx(0.6, abs=1e-6)
    assert swing == pytest.approx(0.3, abs=1e-6)
    assert_png(tmp_path / "transfer.png")


def test_transfer_range_ends_at_kink(tmp_path):
    write_log(tmp_path)
    charge, output = plot_transfer.read_levels(tmp_path / "run.log")
    end = plot_transfer.linear_range(charge, output)[0]
    assert charge[end] == pytest.approx(0.6e-15)


def test_transfer_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_transfer.main(tmp_path, tmp_path / "transfer.png")


def test_transfer_missing_level(tmp_path):
    write_log(tmp_path, skip=("out_07",))
    with pytest.raises(ValueError, match="out_07"):
        plot_transfer.main(tmp_path, tmp_path / "transfer.png")
    assert not (tmp_path / "transfer.png").exists()


def test_transfer_fold_back(tmp_path):
    levels = [level(charge) for charge in CHARGES]
    levels[-1] = levels[-2] + 0.01
    write_log(tmp_path, levels=levels)
    with pytest.raises(ValueError, match="folds back"):
        plot_transfer.main(tmp_path, tmp_path / "transfer.png")


def test_transfer_script_fails_cleanly(tmp_path):
    result = run_script("plot_transfer.py", tmp_path, tmp_path / "transfer.png")
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert not (tmp_path / "transfer.png").exists()
