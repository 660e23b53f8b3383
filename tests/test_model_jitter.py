import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402
from model.params import load_corner  # noqa: E402

RATE = 1e9
COUNT = 1 << 21


def clock(error):
    return np.arange(error.size) / RATE + error


def white(sigma, seed=3):
    return sigma * np.random.default_rng(seed).standard_normal(COUNT)


def tone(amplitude, frequency):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(COUNT) / RATE + 0.3)


def test_white_phase_noise_integrates_to_its_share_of_the_rms():
    sigma = 1e-12
    expected = sigma * math.sqrt(2 * (100e6 - 10e3) / RATE)
    assert jitter.integrated_jitter(clock(white(sigma)), RATE) == pytest.approx(expected, rel=0.02)


def test_twice_the_amplitude_gives_twice_the_jitter():
    base = jitter.integrated_jitter(clock(white(0.5e-12)), RATE)
    assert jitter.integrated_jitter(clock(white(1e-12)), RATE) == pytest.approx(2 * base, rel=1e-9)


def test_tone_inside_the_band_is_counted_whole():
    assert jitter.integrated_jitter(clock(tone(2e-12, 1e6)), RATE) == pytest.approx(2e-12 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("frequency", [5e3, 200e6])
def test_tones_outside_the_band_are_left_out(frequency):
    inside = jitter.integrated_jitter(clock(tone(2e-12, 1e6)), RATE)
    outside = jitter.integrated_jitter(clock(tone(2e-12, frequency)), RATE)
    assert outside < 0.05 * inside


def test_band_edges_are_honoured_in_both_orders():
    frequency = np.linspace(0, 500e6, 50001)
    density = np.where((frequency >= 10e3) & (frequency <= 100e6), 1e-30, 1e-24)
    inside = math.sqrt(np.sum((frequency >= 10e3) & (frequency <= 100e6)) * 1e-30 * frequency[1])
    assert jitter.band_rms(frequency, density) == pytest.approx(inside, rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.band_rms(frequency, density, 100e6, 10e3)


def test_a_slow_clock_shows_no_ramp():
    edges = np.arange(4096) / (0.999 * RATE)
    assert np.max(np.abs(jitter.time_error(edges, RATE))) < 1e-18


@pytest.mark.parametrize("edges", [
    np.array([]),
    np.arange(8) / RATE,
    np.where(np.arange(4096) == 100, np.nan, np.arange(4096) / RATE),
    np.arange(4096)[::-1] / RATE,
    np.arange(4096) / RATE * 3,
])
def test_garbled_edges_fail(edges):
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(edges, RATE)


def test_a_record_too_short_for_the_band_fails():
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(clock(white(1e-12)[:4096]), RATE)


def test_phase_noise_of_a_known_density():
    # S_x of 1e-30 s^2/Hz at 3 GHz is (2 pi 3e9)^2 1e-30 / 2
    value = jitter.phase_noise_dbc(np.array([1e6]), np.array([1e-30]), 3e9)[0]
    assert value == pytest.approx(10 * math.log10((2 * math.pi * 3e9) ** 2 * 1e-30 / 2), abs=1e-9)


def test_a_source_alone_zeroes_the_others():
    params = load_corner("tt")
    alone = jitter.only(params, "reference")
    assert alone.reference_jitter_s == params.reference_jitter_s
    assert alone.dco_period_jitter_s == 0 and alone.detector_sigma_s == 0
    with pytest.raises(jitter.JitterError):
        jitter.only(params, "supply")


def test_lane_jitter_grows_with_the_dco_noise():
    params = load_corner("tt")
    quiet = jitter.only(params, "dco")
    noisy = jitter.only(params, "dco")
    noisy.dco_period_jitter_s *= 4
    small = jitter.lane_jitter(quiet, 64, 64, 1, cycles=30000).jitter_s
    large = jitter.lane_jitter(noisy, 64, 64, 1, cycles=30000).jitter_s
    assert 0 < small < large


def test_scaled_noise_scales_every_amplitude_and_keeps_the_rest():
    tt = load_corner("tt")
    doubled = jitter.scaled_noise(tt, 2.0)
    for name in jitter.NOISE_FIELDS:
        if name.endswith("_s"):
            assert getattr(doubled, name) == pytest.approx(2 * getattr(tt, name))
    assert doubled.dco_flicker_corner_hz == tt.dco_flicker_corner_hz
    assert doubled.detector_offset_s == tt.detector_offset_s and doubled.band_freq_hz == tt.band_freq_hz
    with pytest.raises(jitter.JitterError):
        jitter.scaled_noise(tt, 0.0)
