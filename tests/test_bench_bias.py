import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias_run", ROOT / "benches/bias/run_bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

LOG = """
Circuit: * bias testbench, start-up from en and the reference current

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                      0.735
ven_on              =  1.010000e-09
vbn_final           =  3.386103e-01 at=  1.480000e-07
t_settle            =  5.575451e-09
startup_ns = 4.565451e+00
restart_ns = 5.125400e+00
vbn_final = 3.386103e-01
vbn_again = 3.386103e-01
vbn_off = 3.112874e-07
ibias_out = 5.231826e+01
itail_out = -2.51214e+03
p_uw = 1.180428e+02
idd_off = -2.77528e-09
Note: Simulation executed from .control section
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

KNOWN = {"ibias_out": 52.31826, "vbn_final": 0.3386103, "startup_ns": 4.565451, "restart_ns": 5.1254,
         "vbn_off": 3.112874e-07, "p_uw": 118.0428}


def test_figures_from_a_clean_log():
    values = bias.figures(LOG)
    assert {name: values[name] for name in bias.FIGURES} == pytest.approx(KNOWN, rel=1e-9)
    assert values["ven_on"] == pytest.approx(1.01e-9)
    assert bias.failures(LOG) == []


def test_row_prints_every_figure_in_order():
    line = bias.row(bias.figures(LOG), bias.FIGURES, "ff", -40)
    assert line == "ff -40 52.32 0.3386 4.565 5.125 3.113e-07 118"


def test_missing_figure_fails():
    log = LOG.replace("restart_ns = 5.125400e+00\n", "")
    with pytest.raises(SystemExit, match="no value for restart_ns"):
        bias.row(bias.figures(log), bias.FIGURES, "ff", -40)


def test_empty_print_does_not_take_the_next_line():
    log = LOG.replace("startup_ns = 4.565451e+00", "startup_ns = \n4.565451e+00")
    with pytest.raises(SystemExit, match="no value for startup_ns"):
        bias.row(bias.figures(log), bias.FIGURES, "ff", -40)


@pytest.mark.parametrize("text", ["-nan", "inf", "-inf"])
def test_non_finite_figure_fails(text):
    log = LOG.replace("p_uw = 1.180428e+02", f"p_uw = {text}")
    with pytest.raises(SystemExit, match="no value for p_uw"):
        bias.row(bias.figures(log), bias.FIGURES, "ff", -40)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        bias.figures(LOG.replace("startup_ns = 4.565451e+00", "startup_ns = 4.56e+0x"))


@pytest.mark.parametrize("line", [
    "Error: measure  t_settle  when(WHEN) : out of interval",
    " meas tran t_settle when vbn_err=0.01*vbn_final fall=last from=1n to=148n failed!",
    "Warning: singular matrix:  check node vbn",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5806e-10",
])
def test_failure_lines_are_found(line):
    assert bias.failures(LOG + line + "\n") == [line]


def fake_tools(monkeypatch, log, returncode=0):
    def run(command, **kwargs):
        if command[0] == "ngspice":
            return subprocess.CompletedProcess(command, returncode, log, "")
        return subprocess.CompletedProcess(command, 0, "* stub\n", "")
    monkeypatch.setattr(bias.subprocess, "run", run)


def test_simulate_returns_the_logged_figures(monkeypatch, tmp_path):
    fake_tools(monkeypatch, LOG)
    values = bias.simulate(bias.HERE / "bias_tb.sp", tmp_path, "ff", -40)
    assert values["startup_ns"] == pytest.approx(4.565451)
    assert (tmp_path / "bias_tb_ff_-40.log").read_text() == LOG


def test_simulate_fails_on_a_failed_measure(monkeypatch, tmp_path):
    fake_tools(monkeypatch, LOG + "Error: measure  t_settle  when(WHEN) : out of interval\n")
    with pytest.raises(SystemExit, match="simulation failed"):
        bias.simulate(bias.HERE / "bias_tb.sp", tmp_path, "ff", -40)


def test_simulate_fails_on_an_exit_code(monkeypatch, tmp_path):
    fake_tools(monkeypatch, LOG, returncode=1)
    with pytest.raises(SystemExit, match="simulation failed"):
        bias.simulate(bias.HERE / "bias_tb.sp", tmp_path, "ff", -40)


def test_singular_matrix_solved_by_gmin_stepping_is_no_failure():
    solved = ("Warning: singular matrix:  check nodes n.xbias.np1b#t and vdds#branch\n\n"
              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert bias.failures(solved + LOG) == []
    unsolved = ("Warning: singular matrix:  check nodes n.xbias.np1b#t and vdds#branch\n\n"
                "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    assert bias.failures(unsolved + LOG) == [unsolved.splitlines()[0], unsolved.splitlines()[3]]
