# ----------------------------------------------------------------------------
# model_run.py - compile and run the column model in Icarus
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from tools.model_params import plusargs, read_model_rows

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "model/readout_pixel.sv",
    "model/readout_column_line.sv",
    "model/readout_column_amp.sv",
    "model/readout_sample_hold.sv",
    "model/readout_column.sv",
    "model/bench/readout_column_tb.sv",
]

# exposure of the testbench frame, TX falling at 1.02 us to TX rising at 5.8 us
EXPOSURE = 4.78e-6


def _run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_model(folder, charges, parameters, name="model"):
    """One frame of the model with the given charge per row, rows in order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = len(charges)
    binary = folder / f"{name}.vvp"
    lights = folder / f"{name}_lights.txt"

    lights.write_text("".join(f"{charge / EXPOSURE:.9e}\n" for charge in charges))
    _run(["iverilog", "-g2012", f"-Preadout_column_tb.ROWS={rows}", "-o", str(binary)]
         + [str(ROOT / source) for source in SOURCES],
         folder, folder / f"{name}_compile.log")
    text = _run(["vvp", "-n", str(binary), f"+lights={lights}"] + plusargs(parameters),
                folder, folder / f"{name}.log")
    return read_model_rows(text, rows)
