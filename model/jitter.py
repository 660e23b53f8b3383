"""Random jitter of the lane clock from the loop model.

The lane clock's edge times from a locked tracking run give its time error
x_k against an ideal clock. Its one-sided spectrum S_x(f) (s^2/Hz), from a
Hann-windowed periodogram, integrates over the band to the rms jitter

    sigma^2 = integral from f_low to f_high of S_x(f) df

and gives the single-sideband phase noise L(f) = (2 pi f_c)^2 S_x(f) / 2 of a
carrier at f_c. Every figure is an estimate from device noise and simulated
sensitivities.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .loop import TARGET_HZ, tracking_run
from .params import REFERENCE_PERIOD_S
from .tuning import Tuning

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e6
LANE_HZ = 3.0e9
SETTLE_CYCLES = 2000
JITTER_CYCLES = 40000
LANE_SEED_STREAM = 7

# model fields of each source, the rest set to zero in that source's run
SOURCES = {
    "dco": ("dco_period_jitter_s", "dco_flicker_corner_hz"),
    "reference": ("reference_jitter_s",),
    "detector": ("detector_sigma_s", "detector_noise_s"),
    "dividers": ("divider_jitter_s",),
    "clock_path": ("clock_path_jitter_s", "lane_buffer_jitter_s"),
    "loop": (),
}
NOISE_FIELDS = sorted({name for names in SOURCES.values() for name in names})


class JitterError(ValueError):
    pass


def time_error(edges_s, rate_hz):
    """Edge times minus the straight line that fits them best, so that a
    clock a little off its nominal rate shows no ramp."""
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or edges.size < 16 or not np.all(np.isfinite(edges)):
        raise JitterError("edge times must be finite, one-dimensional and at least 16")
    if not rate_hz > 0:
        raise JitterError("the edge rate must be positive")
    steps = np.diff(edges)
    if np.any(steps <= 0) or np.any(np.abs(steps * rate_hz - 1) > 0.5):
        raise JitterError("edges must rise and lie about one period apart")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def spectrum(error_s, rate_hz):
    """Frequencies and one-sided S_x (s^2/Hz) of a time error sampled at
    rate_hz, from a Hann-windowed periodogram."""
    error = np.asarray(error_s, dtype=float)
    if error.ndim != 1 or error.size < 16 or not np.all(np.isfinite(error)):
        raise JitterError("a time error needs 16 finite samples at least")
    if not rate_hz > 0:
        raise JitterError("the sample rate must be positive")
    window = np.hanning(error.size)
    transform = np.fft.rfft(window * (error - np.mean(error)))
    density = 2 * np.abs(transform) ** 2 / (rate_hz * np.sum(window ** 2))
    density[0] /= 2
    if error.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(error.size, 1 / rate_hz), density


def band_rms(frequency, density, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """sqrt of S_x summed over the bins from low_hz to high_hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise JitterError("frequencies and densities must match")
    if not 0 < low_hz < high_hz:
        raise JitterError("the band must be positive and rising")
    if high_hz > frequency[-1]:
        raise JitterError(f"the band's top {high_hz:g} Hz lies above the half rate {frequency[-1]:g} Hz")
    step = frequency[1] - frequency[0]
    if low_hz < step:
        raise JitterError(f"a record of {1 / step:g} s resolves no band from {low_hz:g} Hz")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    return math.sqrt(float(np.sum(density[inside])) * step)


def integrated_jitter(edges_s, rate_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Rms jitter (s) of a clock's edges over the band."""
    return band_rms(*spectrum(time_error(edges_s, rate_hz), rate_hz), low_hz, high_hz)


def phase_noise_dbc(frequency, density, carrier_hz):
    """L(f) in dBc/Hz of a carrier whose time error has S_x."""
    return 10 * np.log10((2 * math.pi * carrier_hz) ** 2 * np.asarray(density) / 2 + 1e-300)


@dataclass
class LaneJitter:
    jitter_s: float
    frequency_hz: np.ndarray = field(repr=False)
    density: np.ndarray = field(repr=False)


def only(params, source):
    """The parameters with every noise field but those of source at zero."""
    if source not in SOURCES:
        raise JitterError(f"no noise source {source}")
    return replace(params, **{name: 0.0 for name in NOISE_FIELDS if name not in SOURCES[source]})


def scaled_noise(params, factor):
    """The parameters with every noise amplitude (the rms fields) times factor;
    the flicker corner stays, so the flicker scales with the white part."""
    if not factor > 0:
        raise JitterError("a noise scale must be positive")
    return replace(params, **{name: getattr(params, name) * factor for name in NOISE_FIELDS if name.endswith("_s")})


def lane_jitter(params, beta, alpha, seed, cycles=JITTER_CYCLES, settle=SETTLE_CYCLES, counted=0):
    """Lane clock jitter of a locked tracking run: the dco's rising edges by
    two, each with its own white clock path and lane buffer jitter. With
    counted (the GAIN state's beta) the dither and gain servo run."""
    if cycles * REFERENCE_PERIOD_S < 1 / BAND_LOW_HZ:
        raise JitterError(f"{cycles} reference cycles do not resolve {BAND_LOW_HZ:g} Hz")
    band, fine = Tuning(params).lock_code(TARGET_HZ)
    run = tracking_run(params, band, fine, 0.0, beta, alpha, settle + cycles, seed, servo=counted > 0,
                       counted=counted)
    if np.any(np.isnan(run.phase_error_s[settle:])):
        raise JitterError("the loop slipped during the jitter run")
    start = run.reference_s[settle]
    edges = run.lane_s[run.lane_s >= start]
    edges = edges[:int(round(cycles * REFERENCE_PERIOD_S * LANE_HZ)) - 1]
    sigma = math.hypot(params.clock_path_jitter_s, params.lane_buffer_jitter_s)
    rng = np.random.default_rng([seed, LANE_SEED_STREAM])
    edges = edges + sigma * rng.standard_normal(edges.size)
    frequency, density = spectrum(time_error(edges, LANE_HZ), LANE_HZ)
    return LaneJitter(band_rms(frequency, density), frequency, density)


def jitter_by_source(params, beta, alpha, seed, cycles=JITTER_CYCLES, counted=0):
    """Lane jitter with every source on ("total") and with each source alone,
    all at the same gains."""
    results = {"total": lane_jitter(params, beta, alpha, seed, cycles, counted=counted)}
    for source in SOURCES:
        results[source] = lane_jitter(only(params, source), beta, alpha, seed, cycles, counted=counted)
    return results


def log_bins(frequency, density, low_hz=BAND_LOW_HZ, high_hz=1e9, per_decade=10):
    """S_x averaged in logarithmic bins, for plots: centres and means."""
    edges = np.logspace(math.log10(low_hz), math.log10(high_hz), int(per_decade * math.log10(high_hz / low_hz)) + 1)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(math.sqrt(low * high))
            means.append(float(np.mean(density[inside])))
    return np.array(centres), np.array(means)
