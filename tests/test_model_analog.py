import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.analog import Analog  # noqa: E402
from model.params import CornerParams, ParamsError, load_corner  # noqa: E402
from model.tuning import Tuning  # noqa: E402

T_REF = 4e-9


def flat(frequency, fine_step=0.0, **changes):
    """A corner whose DCO runs at one frequency at every band, fine 256."""
    params = load_corner("tt")
    data = json.loads(params.to_json())
    data["band_freq_hz"] = {"25.0": [frequency] * len(params.band_codes)}
    data["fine_freq_hz"] = {"25.0": [frequency + (c - 256) * fine_step for c in params.fine_codes]}
    data.update(changes)
    return CornerParams.from_json(json.dumps(data))


def run(analog, cycles, fine=256, band=64, dco_en=1, div_rstb=1):
    return [analog.cycle(band, fine, dco_en, div_rstb) for _ in range(cycles)]


def test_exact_frequency_gives_six_fcnt_edges_and_a_constant_error():
    analog = Analog(flat(6e9), seed=1, start_phase_s=7e-12, noise=False)
    results = run(analog, 40)
    assert [len(r.fcnt_edges) for r in results[1:]] == [6] * 39
    errors = np.array([r.phase_error_s for r in results])
    assert np.allclose(errors, 7e-12, atol=1e-16)
    assert results[-1].fcnt_total == 6 * 40
    spacing = np.diff(results[5].fcnt_edges)
    assert np.allclose(spacing, 4 / 6e9, rtol=1e-9)


def test_frequency_step_ramps_the_phase_with_the_right_sign():
    for offset in (3e6, -3e6):
        analog = Analog(flat(6e9, fine_step=1e6), seed=1, start_phase_s=0.0, noise=False)
        errors = np.array([r.phase_error_s for r in run(analog, 20, fine=256 + round(offset / 1e6))])
        slope = np.polyfit(np.arange(20), errors, 1)[0]
        expected = offset / 6e9 * T_REF / (1 + offset / 6e9)
        assert slope == pytest.approx(expected, rel=1e-3)


def test_early_follows_the_divider_lead_and_the_offset():
    for lead, offset, early in ((5e-12, 0.0, 1), (-5e-12, 0.0, 0), (0.2e-12, 0.15e-12, 1),
                                (0.1e-12, 0.15e-12, 0), (-0.1e-12, -0.15e-12, 1), (-0.2e-12, -0.15e-12, 0)):
        analog = Analog(flat(6e9, detector_offset_s=offset), seed=1, start_phase_s=lead, noise=False)
        assert [r.early for r in run(analog, 5)] == [early] * 5, (lead, offset)


def test_restart_after_divider_reset():
    params = flat(6e9)
    period = 1 / 6e9
    analog = Analog(params, seed=2, start_phase_s=30e-12, noise=False)
    run(analog, 3)
    held = run(analog, 2, div_rstb=0)
    assert all(len(r.fdiv_edges) == 0 and len(r.fcnt_edges) <= 1 for r in held[1:])
    assert all(r.early == 0 for r in held)
    released = analog.cycle(64, 256, 1, 1)
    first = released.fdiv_edges[0]
    assert params.restart_delay_s <= first < params.restart_delay_s + period + 1e-15
    assert released.fcnt_edges[0] == pytest.approx(first)
    following = run(analog, 3)
    assert following[-1].phase_error_s == pytest.approx(-first, abs=1e-15)


def test_dco_stops_when_disabled_and_counts_on_when_enabled():
    analog = Analog(flat(6e9), seed=3, start_phase_s=20e-12, noise=False)
    run(analog, 2, dco_en=0)
    stopped = run(analog, 3, dco_en=0)
    assert all(len(r.fcnt_edges) == 0 for r in stopped)
    assert stopped[-1].fcnt_total == 0
    started = run(analog, 4)
    assert [len(r.fcnt_edges) for r in started[1:]] == [6, 6, 6]
    edges = started[1].fcnt_edges
    assert (edges[0] - 20e-12 - analog.params.logic_delay_s) % (4 / 6e9) == pytest.approx(0, abs=1e-15)


def test_period_jitter_adds_up_over_the_divider():
    params = flat(6e9, reference_jitter_s=0.0, detector_sigma_s=0.0)
    analog = Analog(params, seed=5, start_phase_s=0.0)
    errors = np.array([r.phase_error_s for r in run(analog, 2000)])
    steps = np.diff(errors)
    assert np.std(steps) == pytest.approx(params.dco_period_jitter_s * math.sqrt(24), rel=0.08)
    assert abs(np.mean(steps)) < 3 * params.dco_period_jitter_s


def test_reference_jitter_is_per_edge():
    params = flat(6e9, dco_period_jitter_s=0.0, detector_sigma_s=0.0)
    analog = Analog(params, seed=6, start_phase_s=0.0)
    errors = np.array([r.phase_error_s for r in run(analog, 2000)])
    assert np.std(errors) == pytest.approx(params.reference_jitter_s, rel=0.08)
    assert abs(np.corrcoef(errors[1:], errors[:-1])[0, 1]) < 0.1


def test_perturbation_moves_the_next_reference_edge():
    analog = Analog(flat(6e9), seed=1, start_phase_s=0.0, noise=False)
    assert analog.cycle(64, 256, 1, 1, perturbation_s=3e-12).phase_error_s == pytest.approx(3e-12, abs=1e-16)
    assert analog.cycle(64, 256, 1, 1).phase_error_s == pytest.approx(0.0, abs=1e-16)


def test_seed_repeats_and_differs():
    params = load_corner("tt")
    traces = []
    for seed in (9, 9, 10):
        analog = Analog(params, seed=seed, start_phase_s=0.0)
        traces.append([analog.cycle(36, 278, 1, 1).phase_error_s for _ in range(50)])
    assert traces[0] == traces[1] and traces[0] != traces[2]


def test_tuning_law_interpolates_codes_and_temperature():
    data = json.loads(load_corner("tt").to_json())
    data.update(band_codes=[0, 32, 40, 127], fine_codes=[0, 256, 511])
    data["band_freq_hz"] = {"-40.0": [9.0e9, 6.4e9, 6.0e9, 4.0e9], "25.0": [8.8e9, 6.2e9, 5.8e9, 3.9e9]}
    data["fine_freq_hz"] = {"-40.0": [5.9e9, 6.0e9, 6.1e9], "25.0": [5.7e9, 5.8e9, 5.9e9]}
    tuning = Tuning(CornerParams.from_json(json.dumps(data)))
    for band, frequency in zip((0, 32, 40, 127), (8.8e9, 6.2e9, 5.8e9, 3.9e9)):
        assert tuning.frequency(band, 256) == pytest.approx(frequency, rel=1e-12)

    # linear in period between codes and between temperatures, clamped outside
    middle = 1 / ((1 / 6.2e9 + 1 / 5.8e9) / 2)
    assert tuning.frequency(36, 256) == pytest.approx(middle, rel=1e-12)
    cold, warm = tuning.period(36, 256, -40.0), tuning.period(36, 256, 25.0)
    assert cold < warm
    assert tuning.period(36, 256, -7.5) == pytest.approx((cold + warm) / 2, rel=1e-12)
    assert tuning.period(36, 256, -100.0) == pytest.approx(cold, rel=1e-12)
    assert tuning.period(36, 256, 125.0) == pytest.approx(warm, rel=1e-12)

    # fine offset added in period, so a higher fine code raises the frequency
    offset = 1 / 5.9e9 - 1 / 5.8e9
    assert tuning.period(40, 511) == pytest.approx(1 / 5.8e9 + offset, rel=1e-12)
    assert tuning.frequency(36, 300) > tuning.frequency(36, 200)
    assert tuning.frequency(37, 256) < tuning.frequency(36, 256)
    assert tuning.fine_step_hz(40) == pytest.approx(0.2e9 / 511, rel=0.02)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_files_round_trip(corner):
    params = load_corner(corner)
    assert CornerParams.from_json(params.to_json()) == params
    assert params.comment


@pytest.mark.parametrize("change", [
    {"detector_offset_s": None},
    {"dco_period_jitter_s": float("nan")},
    {"reference_jitter_s": float("inf")},
    {"band_codes": [0]},
    {"fine_codes": [0, 256, 128, 384, 511]},
    {"detector_sigma_s": -1e-12},
    {"logic_delay_s": "fast"},
])
def test_garbled_parameters_fail(change):
    data = json.loads(load_corner("tt").to_json())
    data.update(change)
    with pytest.raises(ParamsError):
        CornerParams.from_json(json.dumps(data))


def test_missing_field_and_bad_table_fail():
    data = json.loads(load_corner("tt").to_json())
    del data["restart_delay_s"]
    with pytest.raises(ParamsError, match="restart_delay_s"):
        CornerParams.from_json(json.dumps(data))
    data = json.loads(load_corner("tt").to_json())
    temperature = next(iter(data["fine_freq_hz"]))
    data["fine_freq_hz"][temperature] = data["fine_freq_hz"][temperature][:-1]
    with pytest.raises(ParamsError):
        CornerParams.from_json(json.dumps(data))
    with pytest.raises(ParamsError):
        CornerParams.from_json("{not json")


def test_fdiv_is_high_for_half_its_period():
    # a lead just under half a reference period still samples fdiv high
    for lead, early in ((1.9e-9, 1), (2.1e-9, 0), (-0.1e-9, 0)):
        analog = Analog(flat(6e9), seed=1, start_phase_s=lead, noise=False)
        assert analog.cycle(64, 256, 1, 1).early == early, lead


def test_flicker_meets_the_white_level_at_its_corner():
    from model.analog import flicker_poles
    params = flat(6e9, dco_flicker_corner_hz=1e6)
    poles = flicker_poles(params)
    variance = poles[1] ** 2 / (1 - poles[0] ** 2)
    taus = -T_REF / np.log(poles[0])
    white = 2 * params.dco_period_jitter_s ** 2 * 6e9
    for frequency, ratio in ((1e6, 1.0), (1e5, 10.0)):
        level = np.sum(4 * variance * taus / (1 + (2 * np.pi * frequency * taus) ** 2))
        assert level / white == pytest.approx(ratio, rel=0.25)
    assert flicker_poles(flat(6e9, dco_flicker_corner_hz=0.0)).shape == (3, 0)


def test_flicker_adds_slow_wander():
    def wander(corner):
        params = flat(6e9, dco_flicker_corner_hz=corner, reference_jitter_s=0.0, detector_sigma_s=0.0)
        analog = Analog(params, seed=8, start_phase_s=0.0)
        errors = np.array([r.phase_error_s for r in run(analog, 1500)])
        return np.std(errors[1000:] - errors[:500])
    assert wander(5e6) > 1.5 * wander(0.0)


def test_tuning_beyond_reason_fails():
    data = json.loads(load_corner("tt").to_json())
    data["band_codes"] = [40, 41]
    data["band_freq_hz"] = {"25.0": [6.0e9, 4.0e9]}
    params = CornerParams.from_json(json.dumps(data))
    analog = Analog(params, seed=1, start_phase_s=0.0, noise=False)
    analog.cycle(40, 256, 1, 1)
    with pytest.raises(ValueError, match="20 ps"):
        analog.cycle(0, 256, 1, 1)
