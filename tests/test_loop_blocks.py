import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import loop_blocks  # noqa: E402
from loop_blocks import BlockError  # noqa: E402

VDD = 0.7
STEP = 1e-12


def square(time, rises, high):
    wave = np.zeros_like(time)
    for at in rises:
        wave += np.clip((time - at) / 10e-12 + 0.5, 0, 1) - np.clip((time - at - high) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def step(time, at, rising):
    wave = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
    return VDD * (wave if rising else 1 - wave)


def divider_waves(restart=0.6e-9, to_rstb=40e-12, period=4e-9, fcnt_per_period=6, swing=0.25):
    time = np.arange(0.0, loop_blocks.STOP, STEP)
    refs = loop_blocks.FIRST_EDGE + loop_blocks.REFERENCE_PERIOD * np.arange(4)
    release = loop_blocks.RELEASE_EDGE
    first = release + restart
    fdiv_rises = first + period * np.arange(3)
    fcnt_rises = first + period / fcnt_per_period * np.arange(3 * fcnt_per_period)
    phase = 2 * np.pi * 3e9 * time
    return {
        "time": time,
        "v(ref)": square(time, refs, 2e-9),
        "v(rstb)": step(time, release + to_rstb, True),
        "v(fdiv)": square(time, fdiv_rises, period / 2),
        "v(fcnt)": square(time, fcnt_rises, period / fcnt_per_period / 2),
        "v(ip)": 0.55 + swing / 2 * np.sin(phase),
        "v(in)": 0.55 - swing / 2 * np.sin(phase),
    }


def code_waves(fall=50e-12, rise=70e-12):
    time = np.arange(0.0, loop_blocks.CODE_STOP, STEP)
    period = loop_blocks.CODE_PERIOD
    refs = loop_blocks.CODE_FALL_EDGE + period * np.arange(-1, 2)
    fine8 = step(time, refs[0] + 60e-12, True) - step(time, refs[1] + fall, True) + step(time, refs[2] + rise, True)
    return {"time": time, "v(ref)": square(time, refs, period / 2), "v(fine8)": fine8}


def test_divider_known_answer():
    figures = loop_blocks.divider_figures(divider_waves(), VDD)
    assert figures["restart_delay_s"] == pytest.approx(0.6e-9, abs=1e-12)
    assert figures["ref_to_rstb_s"] == pytest.approx(40e-12, abs=1e-12)
    assert figures["rstb_to_fdiv_s"] == pytest.approx(0.56e-9, abs=1e-12)
    assert figures["fdiv_period_s"] == pytest.approx(4e-9, abs=1e-12)
    assert figures["i_swing_v"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("fall, rise", [(50e-12, 70e-12), (70e-12, 50e-12)])
def test_logic_delay_takes_the_slower_edge(fall, rise):
    figures = loop_blocks.code_figures(code_waves(fall, rise), VDD)
    assert figures["logic_delay_s"] == pytest.approx(70e-12, abs=1e-12)
    assert figures["code_fall_s"] == pytest.approx(fall, abs=1e-12)
    assert figures["code_rise_s"] == pytest.approx(rise, abs=1e-12)


def test_swapped_code_edge_fails():
    waves = code_waves()
    waves["v(fine8)"] = VDD - waves["v(fine8)"]
    with pytest.raises(BlockError, match="fine8"):
        loop_blocks.code_figures(waves, VDD)


def garbled_waves_fail(waves_of, figures, bad, value, missing, end):
    waves = waves_of()
    waves[bad][1000] = value
    with pytest.raises(BlockError, match="NaN"):
        figures(waves, VDD)
    waves = waves_of()
    del waves[missing]
    with pytest.raises(BlockError, match="lack"):
        figures(waves, VDD)
    waves = waves_of()
    short = waves["time"] < end
    with pytest.raises(BlockError, match="short"):
        figures({name: wave[short] for name, wave in waves.items()}, VDD)


def test_garbled_code_waves_fail():
    garbled_waves_fail(code_waves, loop_blocks.code_figures, "v(ref)", np.inf, "v(fine8)",
                       loop_blocks.CODE_RISE_EDGE + 0.05e-9)


def test_half_rate_divider_fails():
    with pytest.raises(BlockError, match="period"):
        loop_blocks.divider_figures(divider_waves(period=2e-9), VDD)


def test_wrong_fcnt_count_fails():
    with pytest.raises(BlockError, match="fcnt"):
        loop_blocks.divider_figures(divider_waves(fcnt_per_period=3), VDD)


def test_reset_not_held_fails():
    waves = divider_waves()
    waves["v(rstb)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(BlockError, match="rstb"):
        loop_blocks.divider_figures(waves, VDD)


def test_fdiv_running_in_reset_fails():
    waves = divider_waves()
    early = loop_blocks.RELEASE_EDGE - 3e-9 + 4e-9 * np.arange(-2, 1)
    waves["v(fdiv)"] = np.maximum(waves["v(fdiv)"], square(waves["time"], early, 2e-9))
    with pytest.raises(BlockError, match="reset"):
        loop_blocks.divider_figures(waves, VDD)


def test_garbled_waves_fail():
    garbled_waves_fail(divider_waves, loop_blocks.divider_figures, "v(fcnt)", np.nan, "v(ref)", 8.2e-9)


def test_detector_sign_width_and_slower_edge():
    figures = dict(threshold_ps=1.5, resolved_ps=0.025, clk_to_early_rise_ps=60.0, clk_to_early_fall_ps=45.0)
    result = loop_blocks.detector_figures(figures)
    assert result["offset_s"] == pytest.approx(-1.5e-12)
    assert result["sigma_s"] == pytest.approx(0.05e-12)
    assert result["clk_to_early_s"] == pytest.approx(60e-12)
    figures.update(threshold_ps=-0.4, clk_to_early_rise_ps=45.0, clk_to_early_fall_ps=60.0)
    result = loop_blocks.detector_figures(figures)
    assert result["offset_s"] == pytest.approx(0.4e-12)
    assert result["clk_to_early_s"] == pytest.approx(60e-12)


@pytest.mark.parametrize("change", [{"threshold_ps": float("nan")}, {"resolved_ps": 0.0},
                                    {"clk_to_early_fall_ps": True}, {"clk_to_early_rise_ps": "60"}])
def test_detector_bad_figure_fails(change):
    figures = dict(threshold_ps=1.5, resolved_ps=0.025, clk_to_early_rise_ps=60.0, clk_to_early_fall_ps=45.0)
    figures.update(change)
    with pytest.raises(BlockError):
        loop_blocks.detector_figures(figures)


def test_detector_missing_figure_fails():
    with pytest.raises(BlockError, match="resolved_ps"):
        loop_blocks.detector_figures(dict(threshold_ps=1.5, clk_to_early_rise_ps=60.0, clk_to_early_fall_ps=45.0))


def test_detector_bench_failure_is_raised(tmp_path, monkeypatch):
    class Failure(RuntimeError):
        pass

    def measure(bench, resolution):
        raise Failure("wrong decision at 20 ps")

    fake = types.SimpleNamespace(BenchError=Failure, Bench=lambda *args: None, measure=measure)
    monkeypatch.setattr(loop_blocks, "load_bbpd_bench", lambda: fake)
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param vdd=0.7\n")
    with pytest.raises(BlockError, match="wrong decision"):
        loop_blocks.detector(header, tmp_path / "cells.sp", tmp_path)


def test_header_param():
    text = "* corner\n.temp 25\n.param vdd=0.665\n.param res_scale=1.2 cap_scale = 1.2\n"
    assert loop_blocks.header_param(text, "vdd") == pytest.approx(0.665)
    assert loop_blocks.header_param(text, "cap_scale") == pytest.approx(1.2)
    with pytest.raises(BlockError):
        loop_blocks.header_param(text, "wire_scale")
    with pytest.raises(BlockError):
        loop_blocks.header_param(text + ".param vdd=0.7\n", "vdd")
    with pytest.raises(BlockError):
        loop_blocks.header_param(".param vdd={0.7*1.05}\n", "vdd")


def test_read_wave_rejects_bad_files(tmp_path):
    path = tmp_path / "divider.txt"
    with pytest.raises(BlockError, match="no"):
        loop_blocks.read_wave(path)
    path.write_text(" ".join(loop_blocks.WAVE_NAMES[:-1]) + "\n0 1 2 3 4 5\n")
    with pytest.raises(BlockError, match="columns"):
        loop_blocks.read_wave(path)
    path.write_text(" ".join(loop_blocks.WAVE_NAMES) + "\n0 1 2 3 4 5 6\n0 1 2 x 4 5 6\n")
    with pytest.raises(BlockError):
        loop_blocks.read_wave(path)
    path.write_text(" ".join(loop_blocks.WAVE_NAMES) + "\n0 1 2 3 4 5 6\n1 1 2 3 4 5 6\n")
    assert loop_blocks.read_wave(path)["v(in)"].tolist() == [6.0, 6.0]
    path.write_text(" ".join(loop_blocks.CODE_NAMES) + "\n0 1 2\n1 1 2\n")
    assert loop_blocks.read_wave(path, loop_blocks.CODE_NAMES)["v(fine8)"].tolist() == [2.0, 2.0]


def test_check_log():
    loop_blocks.check_log("Warning: singular matrix during gmin stepping\nrun done\n")
    with pytest.raises(BlockError):
        loop_blocks.check_log("Error: timestep too small\n")


def test_code_deck_drives_every_code_input():
    deck = loop_blocks.code_deck("h.sp", "n.sp", "kit.sp", "w.txt")
    assert deck.count("{") == deck.count("}")
    assert all("{" + field + "}" not in deck for field in ("header", "netlist", "kit", "codes", "wave"))
    assert ".include h.sp" not in deck and f".include {Path('n.sp').resolve()}" in deck
    outputs = [line.split()[4] for line in deck.splitlines() if line.startswith("X") and "INVx1" in line]
    for name in [f"band{bit}" for bit in range(7)] + [f"fine{bit}" for bit in range(9)]:
        assert outputs.count(name) == 1, name
    assert "reltol=2e-4" in deck and "set num_threads=1" in deck


def test_divider_deck_is_complete():
    deck = loop_blocks.divider_deck("h.sp", "n.sp", "kit.sp", "w.txt")
    assert deck.count("{") == deck.count("}")
    for instance in ("Xbias ", "Xc2d ", "Xdiv ", "Xdut ", "Xrff "):
        assert instance in deck
    assert "reltol=2e-4" in deck and "set num_threads=1" in deck
