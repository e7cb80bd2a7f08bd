# ----------------------------------------------------------------------------
# test_sim_table.py - figure table from signoff sim output
# ----------------------------------------------------------------------------

import pytest

from tools.sim_table import main, make_table, read_runs

LOG = """settle slow_cold: t_amp=2.0208e-06, settle_ns=695.22, pedestal_mv=-1.498
settle fast_hot_low_supply: t_amp=2.0207e-06, settle_ns=618.43, pedestal_mv=-4.538
gain slow_cold: fd_step_mv=98.82, chain_gain=0.7406
gain fast_hot_low_supply: fd_step_mv=106.38, chain_gain=0.7402
row sink_headroom, met: 4.810324 uA (at least 4.75) at fast_hot_low_supply
Not a sign-off. Schematic of pixel_tile, ota; runs in build/crossings/sim/spec
"""

BENCHES = ["gain", "settle"]
CORNERS = ["slow_cold", "fast_hot_low_supply"]

TABLE = """| Bench | Figure | slow_cold | fast_hot_low_supply |
|---|---|---|---|
| gain | fd_step_mv | 98.82 | 106.38 |
| gain | chain_gain | 0.7406 | 0.7402 |
| settle | t_amp | 2.0208e-06 | 2.0207e-06 |
| settle | settle_ns | 695.22 | 618.43 |
| settle | pedestal_mv | -1.498 | -4.538 |
"""


def table(text):
    return make_table(read_runs(text, BENCHES, CORNERS), BENCHES, CORNERS)


def test_known_table():
    assert table(LOG) == TABLE


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unparsed value 'chain_gain=0.74x6'"):
        table(LOG.replace("chain_gain=0.7406", "chain_gain=0.74x6"))


def test_garbled_item_fails():
    with pytest.raises(ValueError, match="unparsed figure"):
        table(LOG.replace("fd_step_mv=98.82, ", "fd_step_mv 98.82, "))


def test_failed_run_fails():
    failed = LOG.replace("gain slow_cold: fd_step_mv=98.82, chain_gain=0.7406",
                         "gain slow_cold: ngspice: Error: no such vector v(col0)")
    with pytest.raises(ValueError, match="gain at slow_cold"):
        table(failed)


def test_cut_list_fails():
    with pytest.raises(ValueError, match="cut short"):
        table(LOG.replace("chain_gain=0.7402", "chain_gain=0.7402 and 3 more"))


def test_nan_fails():
    with pytest.raises(ValueError, match="non-finite"):
        table(LOG.replace("settle_ns=618.43", "settle_ns=nan"))


def test_missing_corner_fails():
    lines = [line for line in LOG.splitlines() if not line.startswith("settle fast_hot")]
    with pytest.raises(ValueError, match="settle at fast_hot_low_supply"):
        table("\n".join(lines))


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="differ"):
        table(LOG.replace(", pedestal_mv=-4.538", ""))


def test_main_writes_table(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(LOG)
    out = tmp_path / "table.md"
    assert main([str(log), str(out), "--benches", *BENCHES, "--corners", *CORNERS]) == 0
    assert out.read_text() == TABLE


def test_main_fails_without_writing(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(LOG.replace("chain_gain=0.7406", "chain_gain=0.74x6"))
    out = tmp_path / "table.md"
    assert main([str(log), str(out), "--benches", *BENCHES, "--corners", *CORNERS]) == 1
    assert not out.exists()


def test_main_missing_log_fails(tmp_path):
    out = tmp_path / "table.md"
    assert main([str(tmp_path / "absent.log"), str(out), "--benches", "gain", "--corners", "slow_cold"]) == 1
    assert not out.exists()
