import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model/model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
BenchError = model_bench.BenchError
PooledTransfer = model_bench.loop.PooledTransfer

HEADER = """.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
.param wire_scale=2
"""


def test_header_facts():
    facts = model_bench.header_facts(HEADER)
    assert facts == {"process": "ss", "temp": 125.0, "vdd": 0.665, "wire_scale": 2.0}


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".temp 125\n", ""),
    lambda text: text + ".temp 25\n",
    lambda text: text.replace("7nm_SS.pm", "7nm_XX.pm"),
    lambda text: text + ".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n",
    lambda text: text.replace(".param wire_scale=2\n", ""),
    lambda text: text.replace(".temp 125", ".temp hot"),
])
def test_header_facts_bad_header_fails(change):
    with pytest.raises(BenchError):
        model_bench.header_facts(change(HEADER))


def test_band_temperatures():
    assert model_bench.band_temperatures(25) == [-40.0, 25.0, 125.0]
    assert model_bench.band_temperatures(-40) == [-40.0, 125.0]
    assert model_bench.band_temperatures(125.0) == [-40.0, 125.0]


@pytest.mark.parametrize("process, margin", [("ss", 0.92 * 0.70), ("tt", 0.92 * 0.95), ("ff", 0.92)])
def test_grid_margin_by_process(process, margin):
    assert model_bench.grid_margin(process) == pytest.approx(margin, rel=1e-12)


def test_grid_margin_is_widest_at_the_slow_corner():
    assert model_bench.grid_margin("ss") < model_bench.grid_margin("tt") < model_bench.grid_margin("ff")
    assert model_bench.grid_margin("ss") <= model_bench.dco_points.GRID_FIRST_MARGIN


@pytest.mark.parametrize("process", ["sf", "", "TT", None])
def test_grid_margin_unknown_process_fails(process):
    with pytest.raises(model_bench.BenchError, match="no grid speed"):
        model_bench.grid_margin(process)


def test_interpolate_temperature():
    values = {-40.0: 1.0, 125.0: 2.65}
    assert model_bench.interpolate_temperature(values, 25.0) == pytest.approx(1.65)
    assert model_bench.interpolate_temperature(values, -60.0) == 1.0
    assert model_bench.interpolate_temperature(values, 150.0) == 2.65
    with pytest.raises(BenchError):
        model_bench.interpolate_temperature({}, 25.0)


def linearity(dnl, min_step, band_step, mean_hz):
    return {"dnl_codes": dnl, "min_step_codes": min_step, "band_step_codes": band_step, "mean_step_hz": mean_hz}


@pytest.mark.parametrize("order", [1, -1])
def test_dco_figures_take_the_worst_end(order):
    ends = [(-40.0, linearity(0.3, 0.8, 150.0, 0.4e6)), (125.0, linearity(0.1, 0.5, 190.0, 0.6e6))]
    figures = model_bench.dco_figures(dict(ends[::order]), 25.0)
    assert figures["fine_dnl_codes"] == 0.3
    assert figures["fine_min_step_codes"] == 0.5
    assert figures["band_step_codes"] == 190.0
    assert figures["fine_mhz_per_code"] == pytest.approx(0.4 + 0.2 * 65 / 165)


def test_dco_figures_bad_input_fails():
    with pytest.raises(BenchError):
        model_bench.dco_figures({}, 25.0)
    with pytest.raises(BenchError):
        model_bench.dco_figures({-40.0: linearity(float("nan"), 0.8, 150.0, 0.4e6)}, 25.0)
    with pytest.raises(BenchError):
        model_bench.dco_figures({-40.0: {"dnl_codes": 0.1}}, 25.0)


def test_lock_summary():
    assert model_bench.lock_summary([1.9, 2.7, 2.1], 2500) == {"lock_time_us": 2.7, "unlocked_runs": 0}
    assert model_bench.lock_summary([2.7, 1.9], 2500)["lock_time_us"] == 2.7
    failed = model_bench.lock_summary([1.9, math.inf, 2.1, None], 2500)
    assert failed == {"lock_time_us": pytest.approx(10.0), "unlocked_runs": 2}
    with pytest.raises(BenchError):
        model_bench.lock_summary([], 2500)
    with pytest.raises(BenchError):
        model_bench.lock_summary([1.0, -0.5], 2500)


def test_format_figures():
    lines = model_bench.format_figures({"slips": 0, "bandwidth_mhz": 7.123456789, "x": 1.0},
                                       ("bandwidth_mhz", "slips"))
    assert lines == ["bandwidth_mhz = 7.12346", "slips = 0"]
    for bad in (float("nan"), math.inf, None, True, "7"):
        with pytest.raises(BenchError):
            model_bench.format_figures({"bandwidth_mhz": bad}, ("bandwidth_mhz",))
    with pytest.raises(BenchError):
        model_bench.format_figures({}, ("bandwidth_mhz",))


def fake_table():
    fine_codes = [0, 1, 255, 256, 511]
    return {
        "temp": 125.0, "band_codes": [0, 16, 31, 32, 33, 127], "fine_band": 32,
        "band_freq_hz": {t: [9e9, 7.5e9, 6.1e9, 6.0e9, 5.9e9, 3e9] for t in (-40.0, 125.0)},
        "fine_codes": fine_codes,
        "fine_freq_hz": {t: [5.9e9 + 0.4e6 * code for code in fine_codes] for t in (-40.0, 125.0)},
        "power_w": 4e-3,
        "runs": {"band": {-40.0: ["t-40/grid", "t-40/near1"], 125.0: ["t125/grid", "t125/near1"]},
                 "fine": {-40.0: ["t-40/fine"], 125.0: ["t125/fine"]}},
    }


def fake_params(tmp_path):
    facts = model_bench.header_facts(HEADER)
    detector = {"offset_s": -0.67e-12, "sigma_s": 0.05e-12, "clk_to_early_s": 60e-12, "run": "bbpd decks"}
    divider = {"restart_delay_s": 0.53e-9, "logic_delay_s": 70e-12, "run": "divider deck", "code_run": "code deck"}
    return model_bench.corner_params("ss", facts, fake_table(), detector, divider, 51e-15, 0.32e-12)


def test_corner_params_carry_measured_values_and_sources(tmp_path):
    params = fake_params(tmp_path)
    assert params.detector_offset_s == -0.67e-12
    assert params.restart_delay_s == 0.53e-9
    assert params.logic_delay_s == 70e-12
    assert params.wire_scale == 2.0 and params.process == "ss" and params.temp == 125.0
    measured = ("band_freq_hz", "fine_freq_hz", "detector_offset_s", "detector_sigma_s", "restart_delay_s",
                "logic_delay_s", "dco_period_jitter_s", "dco_flicker_corner_hz", "reference_jitter_s")
    assert all(params.sources[name] for name in measured)
    assert "through 6 bands" in params.sources["band_freq_hz"]
    assert "dco/t-40/grid" in params.sources["band_freq_hz"] and "dco/t125/near1" in params.sources["band_freq_hz"]
    assert "code deck" in params.sources["logic_delay_s"] and "divider deck" in params.sources["restart_delay_s"]
    assert "model_bench.py" in params.comment


def test_written_params_round_trip(tmp_path):
    params = fake_params(tmp_path)
    path = tmp_path / "params_ss.json"
    params.save(path)
    text = path.read_text()
    assert "Generated by benches/model/model_bench.py" in json.loads(text)["comment"]
    again = model_bench.CornerParams.load(path)
    assert again.fine_freq_hz == params.fine_freq_hz and again.sources == params.sources


def test_corner_params_reject_bad_measurement(tmp_path):
    facts = model_bench.header_facts(HEADER)
    detector = {"offset_s": -0.67e-12, "sigma_s": -1e-12, "clk_to_early_s": 60e-12, "run": "x"}
    divider = {"restart_delay_s": 0.53e-9, "logic_delay_s": 70e-12, "run": "y", "code_run": "z"}
    with pytest.raises(BenchError):
        model_bench.corner_params("ss", facts, fake_table(), detector, divider, 51e-15, 0.32e-12)


def test_missing_inputs_fail(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["model_bench.py", "--dir", str(tmp_path),
                                     "--header", str(tmp_path / "none.sp"), "--netlist", str(tmp_path / "none.sp")])
    assert model_bench.main() == 1
    assert "no file" in capsys.readouterr().err


class Stub:
    def __init__(self, **fields):
        self.__dict__.update(fields)


def stub_runs(monkeypatch, lock_times):
    table = fake_table()
    table["fine_linearity"] = {-40.0: linearity(0.2, 0.7, 160.0, 0.45e6), 125.0: linearity(0.3, 0.6, 180.0, 0.55e6)}
    def tuning_table(header, netlist, folder, temperatures, fine_temperatures, margin):
        table["asked"] = (temperatures, fine_temperatures, margin)
        return table
    monkeypatch.setattr(model_bench.dco_points, "tuning_table", tuning_table)
    monkeypatch.setattr(model_bench.loop_blocks, "detector", lambda *args: {
        "offset_s": -0.5e-12, "sigma_s": 0.08e-12, "clk_to_early_s": 60e-12, "run": "bbpd decks"})
    monkeypatch.setattr(model_bench.edges, "chain_run", lambda *args: {"deck": "chain deck", "waves": {}, "cpu_s": 40.0})
    monkeypatch.setattr(model_bench.edges, "divider", lambda chain, vdd: {
        "restart_delay_s": 0.46e-9, "run": "divider deck"})
    monkeypatch.setattr(model_bench.loop_blocks, "logic_delay", lambda *args: {
        "logic_delay_s": 62e-12, "run": "code deck"})
    monkeypatch.setattr(model_bench, "Tuning", lambda params: Stub(lock_code=lambda hz: (32, 250),
                                                                   frequency=lambda band, fine: 6.0e9))
    monkeypatch.setattr(model_bench.isf, "estimate", lambda *args: {
        "period_jitter_s": 70e-15, "flicker_corner_hz": 5e3, "pn_1mhz_dbc": -89.0, "linearity": 0.98,
        "cpu_s": 250.0, "run": "isf decks"})
    blocks = {name: {"jitter_s": value, "nodes": [], "run": f"{name} decks"}
              for name, value in (("c2d", 0.3e-12), ("cml_div", 0.4e-12), ("tspc_div", 0.7e-12),
                                  ("bbpd", 0.4e-12), ("cml_buf", 0.1e-12))}
    monkeypatch.setattr(model_bench.edges, "estimate", lambda *args: (blocks, 30.0))
    share = {"total": 1.2, "dco": 0.9, "reference": 0.2, "detector": 0.3, "dividers": 0.4, "clock_path": 0.25,
             "loop": 0.5}
    frequency = np.linspace(0, 1.5e9, 3001)
    monkeypatch.setattr(model_bench.jitter, "jitter_by_source", lambda params, beta, alpha, seed, counted: {
        name: Stub(jitter_s=value * 1e-12, frequency_hz=frequency, density=np.full(frequency.size, 1e-30))
        for name, value in share.items()})
    loop = Stub(C={"TRACK_SHIFT_DEFAULT": 6},
                tracking_gains=lambda params, band, seed: Stub(spread=16, beta=32, alpha=32),
                servo_settled=lambda params, counted, shift, seed: Stub(beta=40, alpha=40, low=38, high=42),
                servo_settle=lambda params, seed, phase: Stub(settle_us=6.2, end_beta=41.5),
                start_phases=lambda seeds: [0.0 for _ in seeds],
                pooled_transfer=lambda params, beta, alpha, seeds, cycles, **servo: Stub(
                    bandwidth_mhz=7.2, peaking_db=0.4, bandwidth_spread_mhz=0.8, peaking_spread_db=0.3,
                    unread_seeds=0, runs=[Stub(sign_change_rate=0.36), Stub(sign_change_rate=0.38)]),
                tone_transfer=lambda params, beta, alpha, seeds, **servo: Stub(
                    peaking_db=0.62, frequency_hz=1.25e6, standard_error_db=0.04),
                lock_time_worst=lambda params, seeds, horizon: (max(lock_times), lock_times),
                temperature_ramp=lambda params, seed: Stub(lock_us=2.9, slips=0, band_moves=5, unlocked_cycles=0,
                                                              peak_error_s=31e-12),
                spur_dbc=lambda params, beta, alpha, seed, cycles, **servo: -80.0)
    monkeypatch.setattr(model_bench, "loop", loop)
    return table


def run_main(tmp_path, monkeypatch, *extra):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".include blocks/dco.sp\n")
    monkeypatch.setattr("sys.argv", ["model_bench.py", "--header", str(header), "--netlist", str(netlist),
                                     "--dir", str(tmp_path / "run"), "--corner", "ss", *extra])
    return model_bench.main()


def test_bench_prints_every_figure(tmp_path, capsys, monkeypatch):
    table = stub_runs(monkeypatch, [2.1, 2.8, 2.4])
    assert run_main(tmp_path, monkeypatch, "--write-params", str(tmp_path / "params_ss.json")) == 0
    # the ss header at 125 C: bands at both ends, and the grid held for the slow ring
    assert table["asked"] == ([-40.0, 125.0], (-40.0, 125.0), pytest.approx(0.92 * 0.70))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == list(model_bench.ORDER)
    assert float(lines["lock_time_us"]) == 2.8 and lines["unlocked_runs"] == "0"
    assert float(lines["bandwidth_mhz"]) == 7.2 and float(lines["spur_dbc"]) == -80.0
    assert float(lines["bandwidth_spread_mhz"]) == 0.8 and "peaking_spread_db" not in lines
    # the peaking is the tones' and not the white perturbation's smoothed 0.4 dB
    assert float(lines["peaking_db"]) == 0.62 and float(lines["peaking_mhz"]) == 1.25
    assert float(lines["peaking_error_db"]) == 0.04
    assert lines["transfer_unread_seeds"] == "0"
    assert lines["servo_beta"] == "40" and lines["track_beta"] == "32"
    assert float(lines["servo_settle_us"]) == 6.2 and float(lines["servo_end_beta"]) == 41.5
    assert float(lines["sign_change_rate"]) == pytest.approx(0.37)
    assert float(lines["ramp_peak_error_ps"]) == pytest.approx(31.0)
    assert float(lines["fine_dnl_codes"]) == 0.3 and float(lines["fine_min_step_codes"]) == 0.6
    assert float(lines["band_step_codes"]) == 180.0 and float(lines["fine_mhz_per_code"]) == pytest.approx(0.55)
    assert float(lines["logic_delay_ps"]) == pytest.approx(62.0) and float(lines["restart_delay_ps"]) == 460.0
    written = model_bench.CornerParams.load(tmp_path / "params_ss.json")
    assert written.logic_delay_s == 62e-12 and "model_bench.py" in written.comment
    assert float(lines["jitter_ps"]) == 1.2 and float(lines["jitter_loop_ps"]) == 0.5
    assert float(lines["jitter_dividers_ps"]) == 0.4 and float(lines["jitter_clock_path_ps"]) == 0.25
    assert float(lines["dco_pn_1mhz_dbc"]) == -89.0 and float(lines["dco_flicker_corner_khz"]) == 5.0
    assert written.dco_period_jitter_s == 70e-15 and written.divider_jitter_s == 0.7e-12
    assert written.clock_path_jitter_s == pytest.approx(0.5e-12) and written.lane_buffer_jitter_s == 0.1e-12
    assert written.detector_noise_s == 0.4e-12 and "isf decks" in written.sources["dco_period_jitter_s"]
    assert "outside the loop" in written.sources["lane_buffer_jitter_s"]
    spectra = json.loads((tmp_path / "run" / "noise_spectra_ss.json").read_text())
    assert set(spectra["lane"]) == {"total", *model_bench.jitter.SOURCES} and spectra["dco_free_running"]["pn_1mhz_dbc"] == -89.0


def test_bench_unlocked_run_prints_the_horizon(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1, math.inf, 2.4, math.inf])
    assert run_main(tmp_path, monkeypatch) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["lock_time_us"]) == pytest.approx(10.0) and lines["unlocked_runs"] == "2"


def test_bench_late_decision_fails(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1])
    monkeypatch.setattr(model_bench.loop_blocks, "detector", lambda *args: {
        "offset_s": 0.0, "sigma_s": 0.08e-12, "clk_to_early_s": 2.5e-9, "run": "bbpd decks"})
    assert run_main(tmp_path, monkeypatch) == 1
    assert "falling reference edge" in capsys.readouterr().err


def test_bench_block_failure_fails(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1])

    def stalled(*args):
        raise model_bench.edges.EdgeError("chain run ended at 9.100 ns")

    monkeypatch.setattr(model_bench.edges, "chain_run", stalled)
    assert run_main(tmp_path, monkeypatch) == 1
    assert "9.100 ns" in capsys.readouterr().err


def test_bench_divider_failure_fails(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1])

    def reset_open(*args):
        raise model_bench.loop_blocks.BlockError("fdiv is not held low in reset")

    monkeypatch.setattr(model_bench.edges, "divider", reset_open)
    assert run_main(tmp_path, monkeypatch) == 1
    assert "held low" in capsys.readouterr().err


def test_rejected_gain_count_prints_lock_and_names_the_rest(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [math.inf, math.inf])

    def rejected(params, band, seed):
        raise ValueError("spread -16 must be positive")

    monkeypatch.setattr(model_bench.loop, "tracking_gains", rejected)
    assert run_main(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(lines["lock_time_us"]) == pytest.approx(10.0) and lines["unlocked_runs"] == "2"
    assert "bandwidth_mhz" not in lines and "fine_dnl_codes" in lines
    assert "spread -16" in captured.err


def test_printable_keeps_only_finite_figures():
    figures = {"lock_time_us": 10.0, "unlocked_runs": 3, "bandwidth_mhz": math.nan, "slips": None}
    assert model_bench.printable(figures, ("bandwidth_mhz", "lock_time_us", "slips", "unlocked_runs")) == [
        "lock_time_us = 10", "unlocked_runs = 3"]
    assert model_bench.printable({}, ("lock_time_us",)) == []


def test_reversed_fine_bank_prints_lock_and_names_the_rest(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [math.inf] * 3)

    def outside(hz):
        raise ValueError("6.0000e+09 Hz is outside every band")

    def never(*args, **kwargs):
        raise AssertionError("no tracking run without a lock code")

    monkeypatch.setattr(model_bench, "Tuning", lambda params: Stub(lock_code=outside))
    monkeypatch.setattr(model_bench.loop, "tracking_gains", never)
    monkeypatch.setattr(model_bench.isf, "estimate", never)
    assert run_main(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(lines["lock_time_us"]) == pytest.approx(10.0) and lines["unlocked_runs"] == "3"
    assert float(lines["fine_min_step_codes"]) == 0.6 and "bandwidth_mhz" not in lines
    assert "outside every band" in captured.err


def test_ramp_without_lock_prints_what_it_has_and_names_the_rest(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1, 2.4])
    monkeypatch.setattr(model_bench.loop, "temperature_ramp",
                        lambda params, seed: Stub(lock_us=None, slips=0, band_moves=0, unlocked_cycles=0))
    assert run_main(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(lines["bandwidth_mhz"]) == 7.2 and float(lines["lock_time_us"]) == 2.4
    assert "slips" not in lines and "spur_dbc" not in lines
    assert "never locked" in captured.err


def test_lock_runs_cover_200_fixed_seeds(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1])
    asked = []

    def worst(params, seeds, horizon):
        asked.append((list(seeds), horizon))
        return 2.5, [2.5] * len(seeds)

    monkeypatch.setattr(model_bench.loop, "lock_time_worst", worst)
    assert run_main(tmp_path, monkeypatch) == 0
    assert run_main(tmp_path, monkeypatch) == 0
    assert asked[0] == asked[1] and len(set(asked[0][0])) >= 200
    assert asked[0][1] * model_bench.REFERENCE_PERIOD > 4e-6
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["unlocked_runs"] == "0"


plot_spec = importlib.util.spec_from_file_location("model_plot", ROOT / "benches/model/plot.py")
model_plot = importlib.util.module_from_spec(plot_spec)
plot_spec.loader.exec_module(model_plot)


def test_plot_writes_the_tuning_image(tmp_path):
    path = tmp_path / "params_ss.json"
    fake_params(tmp_path).save(path)
    image = tmp_path / "plots" / "tuning_ss.png"
    assert model_plot.main([str(path), str(image)]) == 0
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"benches/model/plot.py" in image.read_bytes()


def test_plot_bad_params_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert model_plot.main([str(garbled), str(tmp_path / "a.png")]) == 1
    data = json.loads(fake_params(tmp_path).to_json())
    del data["fine_freq_hz"]["125.0"]
    one_end = tmp_path / "one_end.json"
    one_end.write_text(json.dumps(data))
    assert model_plot.main([str(one_end), str(tmp_path / "b.png")]) == 1
    assert model_plot.main([str(tmp_path / "none.json"), str(tmp_path / "c.png")]) == 1
    assert not any(tmp_path.glob("*.png"))
    assert "125 C" in capsys.readouterr().err


def test_slipping_jitter_run_prints_the_rest_and_names_it(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1])

    def slipped(*args, **keywords):
        raise model_bench.jitter.JitterError("the loop slipped during the jitter run")

    monkeypatch.setattr(model_bench.jitter, "jitter_by_source", slipped)
    assert run_main(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert "jitter_ps" not in lines and float(lines["spur_dbc"]) == -80.0 and "dco_pn_1mhz_dbc" in lines
    assert "slipped" in captured.err


def test_transfer_without_corner_prints_lock_and_names_the_rest(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1, 2.6])

    def narrow(*args, **keywords):
        raise ValueError("the transfer has no -3 dB point inside the analysed band")

    monkeypatch.setattr(model_bench.loop, "pooled_transfer", narrow)
    assert run_main(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(lines["lock_time_us"]) == 2.6 and "bandwidth_mhz" not in lines
    assert "-3 dB" in captured.err


def test_peak_not_bracketed_leaves_only_the_peaking_out(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1, 2.6])

    def at_the_end(*args, **keywords):
        raise ValueError("the largest tone gain is at the grid's end, 2.5 MHz, so the peak is not bracketed")

    monkeypatch.setattr(model_bench.loop, "tone_transfer", at_the_end)
    assert run_main(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert "peaking_db" not in lines and "peaking_mhz" not in lines
    assert float(lines["bandwidth_mhz"]) == 7.2 and float(lines["ramp_peak_error_ps"]) == pytest.approx(31.0)
    assert float(lines["jitter_ps"]) == 1.2 and float(lines["spur_dbc"]) == -80.0
    assert "not bracketed" in captured.err


def pooled_with_unread(unread, spread_mhz, spread_db):
    def pooled(*args, **keywords):
        return PooledTransfer(7.04, 0.70, spread_mhz, spread_db, unread, list(range(1, 9)),
                              [Stub(sign_change_rate=0.3)] * 8)
    return pooled


def test_unread_seed_is_counted_beside_the_spreads(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1, 2.6])
    monkeypatch.setattr(model_bench.loop, "pooled_transfer", pooled_with_unread(1, 1.9, 0.5))
    assert run_main(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:4] == ["bandwidth_mhz = 7.04", "bandwidth_spread_mhz = 1.9", "transfer_unread_seeds = 1",
                       "peaking_db = 0.62"]
    assert [line.split(" = ")[0] for line in out] == list(model_bench.ORDER)


def test_spreads_of_fewer_than_two_seeds_are_left_out(tmp_path, capsys, monkeypatch):
    stub_runs(monkeypatch, [2.1, 2.6])
    monkeypatch.setattr(model_bench.loop, "pooled_transfer", pooled_with_unread(7, math.nan, math.nan))
    assert run_main(tmp_path, monkeypatch) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["bandwidth_mhz"]) == 7.04 and lines["transfer_unread_seeds"] == "7"
    assert "bandwidth_spread_mhz" not in lines and float(lines["peaking_db"]) == 0.62
    assert list(lines) == [name for name in model_bench.ORDER if name not in model_bench.SPREADS]


def test_noise_scale_fails_on_a_missing_or_garbled_file(tmp_path, capsys, monkeypatch):
    spec = importlib.util.spec_from_file_location("noise_scale", ROOT / "benches/model/noise_scale.py")
    noise_scale = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(noise_scale)
    garbled = tmp_path / "params_tt.json"
    garbled.write_text("{\"corner\": \"tt\"")
    for path in (tmp_path / "none.json", garbled):
        monkeypatch.setattr("sys.argv", ["noise_scale.py", str(path), "--out", str(tmp_path / "out.json")])
        assert noise_scale.main() == 1
    assert "noise scale failed" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()
