import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches/cml_div/phases_bench.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)

VDD = 0.7
FREQ = 6e9
PERIOD = 1 / FREQ
STOP = 5e-9
FIRST = 50e-12
SWINGS = {"ip": 0.30, "in": 0.28, "qp": 0.26, "qn": 0.24}


def levels(time, rises, falls, start=0.0, ramp=20e-12):
    wave = np.full_like(time, start)
    for at in rises:
        wave += np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
    for at in falls:
        wave -= np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
    return wave


def divider(ckp_stretch=0.0, ckn_stretch=0.0, skew=0.0, spacing=(0.0, 0.0, 0.0), delay=20e-12, ratio=2):
    """Waves of an ideal c2d and divider.

    ckp is high for half a period plus ckp_stretch, ckn falls skew after ckp rises and is low for
    half a period plus ckn_stretch, and the q rise, i fall and q fall come spacing late.
    """
    time = np.arange(0.0, STOP, 0.25e-12)
    rises = FIRST + PERIOD * np.arange(int(STOP / PERIOD) + 1)
    ckp = VDD * levels(time, rises, rises + PERIOD / 2 + ckp_stretch)
    ckn = VDD * levels(time, rises + PERIOD / 2 + skew + ckn_stretch, rises + skew, start=1.0)

    out = ratio * PERIOD
    starts = rises[::ratio] + delay
    late_q, late_fall, late_qb = spacing
    i_lane = 2 * levels(time, starts, starts + out / 2 + late_fall) - 1
    q_lane = 2 * levels(time, starts + out / 4 + late_q, starts + 3 * out / 4 + late_qb) - 1
    waves = {
        "time": time,
        "v(ring)": ckp.copy(),
        "v(ckp)": ckp,
        "v(ckn)": ckn,
        "v(ip)": 0.5 + SWINGS["ip"] / 2 * i_lane,
        "v(in)": 0.5 - SWINGS["in"] / 2 * i_lane,
        "v(qp)": 0.5 + SWINGS["qp"] / 2 * q_lane,
        "v(qn)": 0.5 - SWINGS["qn"] / 2 * q_lane,
        "i(vc2d)": np.full_like(time, -1e-3),
        "i(vdiv)": np.full_like(time, -2e-3),
        "v(xdiv.ta)": np.full_like(time, 0.12),
        "v(xdiv.tb)": np.full_like(time, 0.15),
        "v(vbn)": np.full_like(time, 0.35),
    }

    # start-up excursions before the window must not count
    early = (time > 0.3e-9) & (time < 0.5e-9)
    waves["v(ip)"][early] = 0.9
    waves["v(xdiv.ta)"][early] = 0.02

    # one low tail sample inside the window
    waves["v(xdiv.ta)"][np.argmin(np.abs(time - 3e-9))] = 0.10
    return waves


def run(waves):
    return phases.measure(waves, FREQ, STOP, VDD)


def test_ideal_divider():
    result = run(divider())
    assert result["divides"] is True
    assert result["ratio"] == pytest.approx(2.0, abs=1e-4)
    assert result["clock_ghz"] == pytest.approx(6.0, abs=1e-4)
    assert result["spacing_ps"] == pytest.approx([PERIOD / 2 * 1e12] * 4, abs=0.05)
    assert result["spacing_error_ps"] == pytest.approx([0.0] * 4, abs=0.05)
    assert result["delay_a_ps"] == pytest.approx(20.0, abs=0.05)
    assert result["delay_b_ps"] == pytest.approx(20.0, abs=0.05)
    assert result["duty_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["skew_ps"] == pytest.approx(0.0, abs=0.05)


def test_spacing_error_of_each_quarter():
    result = run(divider(spacing=(5e-12, 2e-12, -3e-12)))
    assert result["spacing_error_ps"] == pytest.approx([5.0, -3.0, -5.0, 3.0], abs=0.05)
    assert sum(result["spacing_ps"]) == pytest.approx(2 * PERIOD * 1e12, abs=0.05)


def test_spacing_error_sign_follows_q():
    early, late = run(divider(spacing=(-4e-12, 0, 0))), run(divider(spacing=(4e-12, 0, 0)))
    assert early["spacing_error_ps"][:2] == pytest.approx([-4.0, 4.0], abs=0.05)
    assert late["spacing_error_ps"][:2] == pytest.approx([4.0, -4.0], abs=0.05)


def test_single_ended_swings_in_the_window():
    swings = run(divider())["swing_v"]
    assert swings == pytest.approx(SWINGS, abs=1e-6)


def test_ckp_duty_apart_from_the_pair():
    result = run(divider(ckp_stretch=6e-12))
    assert result["ckp_duty_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert result["duty_error_ps"] == pytest.approx(3.0, abs=0.05)

    result = run(divider(ckn_stretch=6e-12))
    assert result["ckp_duty_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["duty_error_ps"] == pytest.approx(3.0, abs=0.05)

    result = run(divider(ckp_stretch=-6e-12))
    assert result["ckp_duty_error_ps"] == pytest.approx(-6.0, abs=0.05)
    assert result["duty_error_ps"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("skew", [4e-12, -4e-12])
def test_skew_of_ckn_against_ckp(skew):
    assert run(divider(skew=skew))["skew_ps"] == pytest.approx(skew * 1e12, abs=0.05)


def test_power_and_tails():
    result = run(divider())
    assert result["power_mw"]["c2d"] == pytest.approx(0.7, rel=1e-3)
    assert result["power_mw"]["cml_div"] == pytest.approx(1.4, rel=1e-3)
    assert result["tail_min_v"] == pytest.approx({"ta": 0.10, "tb": 0.15}, abs=1e-9)


def test_divide_by_one_is_not_dividing():
    result = run(divider(ratio=1))
    assert result["divides"] is False
    assert result["ratio"] == pytest.approx(1.0, abs=1e-3)


def test_stuck_divider_fails():
    waves = divider()
    for key in ("v(ip)", "v(in)"):
        waves[key] = np.full_like(waves["time"], 0.5)
    with pytest.raises(phases.BenchError, match="not dividing"):
        run(waves)


def test_truncated_wave_fails():
    waves = divider()
    keep = waves["time"] < STOP - 20 * PERIOD
    with pytest.raises(phases.BenchError):
        run({key: wave[keep] for key, wave in waves.items()})


@pytest.mark.parametrize("key", ["v(ip)", "i(vdiv)", "v(xdiv.tb)"])
def test_nan_sample_fails(key):
    waves = divider()
    waves[key][len(waves["time"]) - 1000] = np.nan
    with pytest.raises(phases.BenchError, match="NaN"):
        run(waves)
