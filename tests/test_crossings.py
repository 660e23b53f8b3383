import importlib.util
import json
from pathlib import Path

import pytest

import crossing

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_bench", ROOT / "benches/crossings/crossings.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_the_four_crossings():
    assert crossing.settings("ss_cold") == {"corner": "ss", "temp": -40.0, "vdd": 0.665,
                                            "res_scale": 1.2, "cap_scale": 1.2}
    assert crossing.settings("ff_hot_low") == {"corner": "ff", "temp": 125.0, "vdd": 0.665,
                                               "res_scale": 0.8, "cap_scale": 0.8}
    assert crossing.settings("ss_fast_rc") == {"corner": "ss", "temp": 125.0, "vdd": 0.665,
                                               "res_scale": 0.8, "cap_scale": 0.8}
    assert crossing.settings("ff_slow_rc") == {"corner": "ff", "temp": -40.0, "vdd": 0.735,
                                               "res_scale": 1.2, "cap_scale": 1.2}


def test_header_carries_the_overrides():
    text = crossing.header("ff_hot_low")
    assert "7nm_FF.pm" in text
    for line in (".temp 125.0", ".param vdd=0.665", ".param res_scale=0.8", ".param cap_scale=0.8",
                 ".param wire_scale=1"):
        assert line in text.splitlines()
    assert crossing.corner_options("ss_fast_rc") == ["ss", "--temp", "125", "--vdd", "0.665",
                                                     "--res-scale", "0.8", "--cap-scale", "0.8"]


def test_unknown_crossing_fails():
    with pytest.raises(SystemExit):
        crossing.settings("tt_warm")


def test_row_under_heading():
    text = "corner temp a b\nss -40 1.5 -2e-3\n"
    assert bench.read_row(text) == {"a": 1.5, "b": -0.002}


@pytest.mark.parametrize("text", ["", "corner temp a b\n", "corner temp a b\nss -40 1.5\n",
                                  "corner temp a b\nss -40 1.5 nan\n", "corner temp a b\nss -40 1.5 x\n"])
def test_row_missing_or_garbled(text):
    with pytest.raises(bench.ReadError):
        bench.read_row(text)


def divider_row(**changes):
    row = {"corner": "ss", "temp": -40, "divides": True, "ratio": 2.0, "duty_error_ps": -0.5, "skew_ps": 0.1,
           "spacing_error_ps": [0.3, -0.9, 0.2, 0.4],
           "swing_v": {"ip": 0.25, "in": 0.26, "qp": 0.24, "qn": 0.25},
           "tail_min_v": {"ta": 0.2, "tb": 0.21}}
    row.update(changes)
    return row


def test_divider_line_and_worst_spacing_in_both_orders():
    figures = bench.derived("cml_div", bench.read_json("noise\n" + json.dumps(divider_row()) + "\n"))
    assert figures["spacing_worst_ps"] == pytest.approx(-0.9)
    assert figures["swing_i_mv"] == pytest.approx(250)
    assert figures["swing_q_mv"] == pytest.approx(240)
    assert figures["swing_spread_pct"] == pytest.approx(100 * 0.02 / 0.26)
    assert figures["tail_min_v"] == pytest.approx(0.2)
    flipped = bench.derived("cml_div", divider_row(spacing_error_ps=[0.9, -0.3, 0.2, 0.4],
                                                   tail_min_v={"ta": 0.21, "tb": 0.2}))
    assert flipped["spacing_worst_ps"] == pytest.approx(0.9)
    assert flipped["tail_min_v"] == pytest.approx(0.2)


def test_divider_checks():
    good = bench.checks("cml_div", bench.derived("cml_div", divider_row()))
    assert all(passed for _, passed, _ in good)
    late = bench.checks("cml_div", bench.derived("cml_div", divider_row(duty_error_ps=0.9)))
    assert [name for name, passed, _ in late if not passed] == ["clock duty error within 0.8 ps"]
    stuck = bench.checks("cml_div", bench.derived("cml_div", divider_row(divides=False)))
    assert [name for name, passed, _ in stuck if not passed] == ["divides by 2"]


@pytest.mark.parametrize("text", ["", "{\"corner\": \"ss\", \"error\": \"ngspice failed\"}\n", "{\"a\": 1\n",
                                  json.dumps(divider_row()) + "\n" + json.dumps(divider_row()) + "\n"])
def test_divider_line_missing_failed_or_garbled(text):
    with pytest.raises(bench.ReadError):
        bench.read_json(text)


def test_tspc_lines():
    values = bench.read_tspc("cycles_per_out [12]\nfcnt_per_out [6]\ndelay_ps 110.5\ndivides 1\n")
    assert values["divides"] == 1 and values["delay_ps"] == pytest.approx(110.5)
    assert values["cycles_per_out"] == "[12]"
    assert bench.checks("tspc_div", values)[0][1]
    assert not bench.checks("tspc_div", dict(values, divides=0))[0][1]
    with pytest.raises(bench.ReadError):
        bench.read_tspc("ngspice failed\n")


def test_bbpd_line_and_failure():
    values = bench.read_bbpd("ss_-40_665_r120_c120 threshold_ps=0.120 check_margin_ps=0.100 "
                             "slowest_near_threshold_ps=113.000 near_zero_correct=0 decks=12\n")
    assert values["threshold_ps"] == pytest.approx(0.12)
    assert all(passed for _, passed, _ in bench.checks("bbpd", values))
    slow = bench.checks("bbpd", dict(values, slowest_near_threshold_ps=2100.0))
    assert [passed for _, passed, _ in slow] == [True, False]
    wide = bench.checks("bbpd", dict(values, check_margin_ps=0.8))
    assert [passed for _, passed, _ in wide] == [False, True]
    with pytest.raises(bench.ReadError):
        bench.read_bbpd("ss_-40_665 FAIL wrong decision at 20 ps\n")
    with pytest.raises(bench.ReadError):
        bench.read_bbpd("")


@pytest.mark.parametrize("low, high, expected", [
    (4.8, 7.4, [True, True, True]),
    (5.2, 7.4, [True, False, True]),
    (4.8, 6.8, [True, True, False]),
    (6.1, 9.0, [False, False, True]),
    (3.0, 5.9, [False, True, False]),
])
def test_dco_range(low, high, expected):
    values = bench.read_dco(f"# ss -40 C\nfmin_ghz = {low}\nfmax_ghz = {high}\n")
    assert [passed for _, passed, _ in bench.checks("dco", values)] == expected


@pytest.mark.parametrize("text", ["fmin_ghz = nan\nfmax_ghz = 9\n", "fmin_ghz = 2\n", ""])
def test_dco_missing_or_garbled_value_fails(text):
    with pytest.raises(bench.ReadError):
        bench.read_dco(text)


def test_buffer_checks():
    base = {"swing_mv": 300.0, "swing_mv_low": 295.0, "swing_mv_high": 305.0, "delay_shift_low": -0.1,
            "delay_shift_high": 0.2}
    assert all(passed for _, passed, _ in bench.checks("cml_buf", base))
    follows = dict(base, swing_mv_low=280.0, swing_mv_high=300.0)
    assert [passed for _, passed, _ in bench.checks("cml_buf", follows)] == [False, True]
    shifted = dict(base, delay_shift_low=-0.35)
    assert [passed for _, passed, _ in bench.checks("cml_buf", shifted)] == [True, False]


def test_table_marks_failures_and_missing_results():
    entries = [{"block": "dco", "crossing": "ss_cold", "cpu_s": 12.0,
                "figures": {"fmin_ghz": 1.5, "fmax_ghz": 6.5},
                "checks": bench.checks("dco", {"fmin_ghz": 1.5, "fmax_ghz": 6.5})},
               {"block": "bbpd", "crossing": "ff_hot_low", "cpu_s": 3.0, "error": "no output",
                "checks": [("bench ran", False, "block")]}]
    rows = bench.table(entries).splitlines()[2:]
    assert rows[0].split("|")[4:7] == [" - ", " FAIL ", " reaches 7.0 GHz "]
    assert rows[1].split("|")[3:7] == [" no output ", " FAIL ", " - ", " bench ran "]


def test_dco_ends_on_the_point_deck(tmp_path, monkeypatch):
    calls = []

    def run_point(header, netlist, folder, band, fine):
        calls.append((band, fine))
        return {(127, 0): {"f": 2.1e9, "power": 1e-3}, (0, 511): {"f": 9.5e9, "power": 4e-3}}[(band, fine)]

    monkeypatch.setattr(bench.dco_points, "run_point", run_point)
    output, errors, code = bench.dco_ends("ff_slow_rc", tmp_path)
    assert calls == [(127, 0), (0, 511)] and code == 0 and errors == ""
    assert bench.read_dco(output) == {"fmin_ghz": 2.1, "fmax_ghz": 9.5, "power_fmax_mw": 4.0}
    assert ".param res_scale=1.2" in (tmp_path / "hdr.sp").read_text().splitlines()

    def stalls(*args):
        raise bench.dco_points.PointError("dco_b127_f0.sp: time step too small")

    monkeypatch.setattr(bench.dco_points, "run_point", stalls)
    output, errors, code = bench.dco_ends("ff_slow_rc", tmp_path)
    assert (output, code) == ("", 1) and "too small" in errors
