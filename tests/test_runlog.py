# ----------------------------------------------------------------------------
# test_runlog.py - figures read from ngspice run logs
# ----------------------------------------------------------------------------

import pytest

from tools.runlog import log_errors, print_figures, read_figures, signoff_environment

LOG = """Circuit: gain
fd_rst_dark         =  1.253000e+00
out_lit             =  5.668400e-01 from=  1.0e-06 to=  2.0e-06
chain_gain_note text without a number
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_known_values(tmp_path):
    figures = read_figures(write(tmp_path, LOG), ["fd_rst_dark", "out_lit"])
    assert figures["fd_rst_dark"] == pytest.approx(1.253)
    assert figures["out_lit"] == pytest.approx(0.56684)


def test_missing_name_fails(tmp_path):
    with pytest.raises(ValueError, match="out_dark"):
        read_figures(write(tmp_path, LOG), ["out_dark"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        read_figures(write(tmp_path, "out_lit = 0.5x6\n"), ["out_lit"])


def test_nan_fails(tmp_path):
    with pytest.raises(ValueError, match="non-finite"):
        read_figures(write(tmp_path, "out_lit = nan\n"), ["out_lit"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "absent.log", ["out_lit"])


def test_log_errors_lets_only_the_recovered_gmin_warning_through():
    text = "Warning: Dynamic gmin stepping failed\nTrying true gmin stepping\nsettle_ns = 600\n"
    assert log_errors(text) == []
    assert log_errors(text + "Error: no such vector v(out)\n") == ["Error: no such vector v(out)"]
    assert log_errors("Warning: true gmin stepping failed\n") == ["Warning: true gmin stepping failed"]


def test_signoff_environment_fails_on_a_missing_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert signoff_environment(["SIGNOFF_DIR"]) == {"SIGNOFF_DIR": "/tmp/run"}
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        signoff_environment(["SIGNOFF_DIR", "SIGNOFF_HEADER"])


def test_print_figures_aligns_and_prints_nothing_when_one_is_not_finite(capsys):
    print_figures([("a1", 0.8828, "{:.4f}"), ("read_noise_uv", 366.5, "{:.1f}")])
    assert capsys.readouterr().out.splitlines() == ["a1            = 0.8828", "read_noise_uv = 366.5"]
    with pytest.raises(ValueError, match="a2"):
        print_figures([("a1", 0.88, "{:.2f}"), ("a2", float("nan"), "{:.2f}")])
    assert capsys.readouterr().out == ""
