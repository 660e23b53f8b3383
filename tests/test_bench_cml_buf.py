import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cml_buf_run", ROOT / "benches/cml_buf/run_cml_buf.py")
buf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buf)
bias = sys.modules["run_bias"]

LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
inmax               =  7.145863e-01 at=  2.283050e-09
inmin               =  3.724215e-01 at=  3.113970e-09
tin                 =  2.120794e-09
tout                =  2.128079e-09
ibuf                =  -2.862169e-04 from=  2.000000e-09 to=  3.334240e-09
vtail_avg           =  2.633864e-01 from=  2.000000e-09 to=  3.334240e-09
vbn_avg             =  3.606915e-01 from=  2.000000e-09 to=  3.334240e-09
in_mv = 295.63
swing_mv = 291.695
delay_ps = 7.256
delay_fall_ps = 7.301
rise_ps = 14.26
power_mw = 0.2006
vtail = 0.264939
vbn = 0.3607
vbn_ripple_mv = 0.1118
in_mv_low = 248.1
in_mv_high = 342.2
swing_mv_low = 289.5
swing_mv_high = 292.5
delay_shift_low = -6.000000e-03
delay_shift_high = 2.900000e-02
"""

ROW = ("tt 25 0.3607 0.1118 0.2649 295.6 291.7 7.256 14.26 -0.006 0.029 248.1 342.2 289.5 292.5 0.2006")


def test_row_from_a_clean_log():
    values = bias.figures(LOG)
    assert bias.failures(LOG) == []
    assert bias.row(values, buf.FIGURES, "tt", 25) == ROW


def test_figures_keep_rise_and_fall_delay_apart():
    values = bias.figures(LOG)
    assert values["delay_ps"] == pytest.approx(7.256)
    assert values["delay_fall_ps"] == pytest.approx(7.301)
    assert values["vbn"] == pytest.approx(0.3607)
    assert values["vbn_avg"] == pytest.approx(0.3606915)


def test_unset_echo_variable_fails():
    # echo of an unset variable prints the name with nothing after it, next to an error line
    log = LOG.replace("swing_mv = 291.695\n", "Error: swing_mv_0.30: no such variable.\nswing_mv = \n")
    assert bias.failures(log) == ["Error: swing_mv_0.30: no such variable."]
    with pytest.raises(SystemExit, match="no value for swing_mv"):
        bias.row(bias.figures(log), buf.FIGURES, "tt", 25)


@pytest.mark.parametrize("name", ["rise_ps", "delay_shift_high"])
def test_missing_figure_fails(name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SystemExit, match=f"no value for {name}"):
        bias.row(bias.figures(log), buf.FIGURES, "tt", 25)


def test_main_prints_a_row_for_every_case(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(buf, "simulate", lambda deck, rundir, corner, temp, extra: bias.figures(LOG))
    monkeypatch.setattr(sys, "argv", ["run_cml_buf.py", str(tmp_path)])
    buf.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "corner temp " + " ".join(buf.FIGURES)
    assert len(lines) == 1 + len(buf.CASES)
    assert lines[1] == ROW


def test_main_stops_on_a_nan_figure(monkeypatch, tmp_path):
    log = LOG.replace("delay_ps = 7.256", "delay_ps = -nan")
    monkeypatch.setattr(buf, "simulate", lambda deck, rundir, corner, temp, extra: bias.figures(log))
    monkeypatch.setattr(sys, "argv", ["run_cml_buf.py", str(tmp_path)])
    with pytest.raises(SystemExit, match="tt 25: no value for delay_ps"):
        buf.main()


def test_main_runs_one_crossing(monkeypatch, capsys, tmp_path):
    seen = []

    def simulate(deck, rundir, corner, temp, extra):
        seen.append((corner, temp, extra))
        return bias.figures(LOG)

    monkeypatch.setattr(buf, "simulate", simulate)
    monkeypatch.setattr(sys, "argv", ["run_cml_buf.py", str(tmp_path), "--crossing", "ff_slow_rc"])
    buf.main()
    assert seen == [("ff", -40.0, ["--vdd", "0.735", "--res-scale", "1.2", "--cap-scale", "1.2"])]
    assert capsys.readouterr().out.splitlines()[1].startswith("ff -40.0 ")
