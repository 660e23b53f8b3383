"""Runners of the loop model.

Every runner is deterministic for its seed and bounded by a cycle count.
Phase errors are the reference edge minus the nearest divider edge, positive
when the divider leads, as in the lock bench.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

from . import analog as an
from .analog import Analog, analog_cycle
from .filter import (FRACTION, INTEGRATOR, SERVO_FINAL_GEAR, SERVO_TARGET, filter_edge, filter_fine, filter_state, servo_beta,
                     servo_gear_next, tracking_alpha, window_ended)
from .logic import C, LOCKED, LogicTwin, tracking_gains as logic_gains
from .params import REFERENCE_PERIOD_S
from .tuning import Tuning

TRACK_GEAR = 3
TARGET_HZ = 6.0e9
FDIV_BUFFER = 8
LANES_PER_CYCLE = 12
# shorter transfer runs scatter the -3 dB point by a factor of ten between seeds
SHORTEST_TRANSFER = 1 << 18


@njit(cache=True)
def store_fdiv(fdiv_out, sizes, start, fdiv_times, stored):
    for i in range(sizes[1]):
        if stored < fdiv_times.size:
            fdiv_times[stored] = start + fdiv_out[i]
            stored += 1
    return stored


@njit(cache=True)
def store_lanes(lane_out, sizes, start, lane_times, stored):
    for i in range(sizes[3]):
        if stored < lane_times.size - 1:
            lane_times[stored] = start + lane_out[i]
            stored += 1
    return stored


@njit(cache=True)
def tracking_core(state, counts, flicker, constants, tables, band, start_fine, start_fraction, beta, alpha,
                  servo, counted, shift, servo_target, servo_gear,
                  temperature, perturbations, cycles, reference, decisions, fines, betas, fdiv_times, lane_times):
    """Tracking gear from a released filter, as in the lock bench: the
    filter's first step at edge 1 takes the decision made at edge 0.
    Reference edge k is reference[k], the decision made there decisions[k]
    (1 early, 0 late), the fine code in force there fines[k]. Divider edges
    go to fdiv_times, lane clock edges to lane_times (with their number in
    lane_times' last slot); returns the divider edges' number. The integrator starts at
    start_fine plus start_fraction/1024, the fine code at start_fine.
    With servo the dither and the gain servo run; with counted above 0 the
    servo's requests move beta within its bounds around counted, as the
    sequencer does (alpha follows with shift), else beta stays fixed.
    betas[k] is the beta in force at edge k."""
    fcnt_out = np.zeros(an.EDGE_BUFFER)
    fdiv_out = np.zeros(an.EDGE_BUFFER)
    lane_out = np.zeros(an.EDGE_BUFFER)
    sizes = np.zeros(4, dtype=np.int64)
    lanes = 0
    fstate = filter_state(start_fine)
    fstate[INTEGRATOR] += start_fraction << (FRACTION - 10)

    # edge -1 to edge 0 at the start code
    start = state[an.T_NOW]
    decision, _ = analog_cycle(state, counts, flicker, constants, tables, band, float(start_fine), 1, 1,
                               temperature, perturbations[0], fcnt_out, fdiv_out, sizes, lane_out)
    stored = store_fdiv(fdiv_out, sizes, start, fdiv_times, 0)
    lanes = store_lanes(lane_out, sizes, start, lane_times, lanes)
    fine = start_fine
    for k in range(cycles):
        reference[k] = state[an.T_NOW]
        decisions[k] = decision
        fines[k] = fine
        betas[k] = beta

        # the filter is held on edge 0 and steps from edge 1 on the decision
        # of the edge before
        if k == 0:
            filter_edge(fstate, 0, 0, TRACK_GEAR, beta, alpha, 0, 0)
        else:
            request = filter_edge(fstate, decisions[k - 1], 1, TRACK_GEAR, beta, alpha, 0, 0, 0, servo,
                                  servo_target, servo_gear)
            if window_ended(fstate) and counted > 0:
                beta = servo_beta(beta, counted, request, servo_gear)
                alpha = tracking_alpha(beta, shift)
                servo_gear = servo_gear_next(servo_gear)
        fine = filter_fine(fstate)
        decision, _ = analog_cycle(state, counts, flicker, constants, tables, band, float(fine), 1, 1,
                                   temperature, perturbations[k + 1], fcnt_out, fdiv_out, sizes, lane_out)
        stored = store_fdiv(fdiv_out, sizes, reference[k], fdiv_times, stored)
        lanes = store_lanes(lane_out, sizes, reference[k], lane_times, lanes)
    lane_times[lane_times.size - 1] = lanes
    return stored


def nearest_errors(reference, divider, period=REFERENCE_PERIOD_S):
    """Reference edge minus the nearest divider edge, NaN where none lies
    within half a period."""
    reference = np.asarray(reference, dtype=float)
    divider = np.sort(np.asarray(divider, dtype=float))
    if divider.size == 0:
        return np.full(reference.shape, np.nan)
    index = np.searchsorted(divider, reference)
    before = divider[np.clip(index - 1, 0, divider.size - 1)]
    after = divider[np.clip(index, 0, divider.size - 1)]
    chosen = np.where(np.abs(reference - before) <= np.abs(after - reference), before, after)
    errors = reference - chosen
    errors[np.abs(errors) > period / 2] = np.nan
    return errors


@dataclass
class TrackingRun:
    reference_s: np.ndarray
    phase_error_s: np.ndarray
    decisions: np.ndarray
    fine: np.ndarray
    band: int
    beta: int
    alpha: int
    lane_s: np.ndarray = field(default=None, repr=False)
    betas: np.ndarray = field(default=None, repr=False)


def tracking_run(params, band, start_fine, phase_error_s, beta, alpha, cycles, seed, noise=True,
                 temperature=None, perturbation_s=None, start_fraction=0, servo=False, counted=0,
                 shift=C["TRACK_SHIFT_DEFAULT"], servo_target=SERVO_TARGET, servo_gear=SERVO_FINAL_GEAR):
    """The loop preset into the tracking gear at band and start_fine, with
    the divider edge phase_error_s ahead of reference edge 0.

    Returns per reference edge its time, the phase error, the decision made
    there (+1 early, -1 late, as the lock bench reads them) and the fine code
    in force there. perturbation_s, if given, moves reference edges 0 to
    cycles (cycles + 1 values). start_fraction, in 1/1024 of a code, starts
    the integrator above start_fine, as the lock bench's logic does. With
    servo the dither and the gain servo run, and with counted (the GAIN
    state's beta) the servo moves beta as the sequencer does."""
    if cycles < 1:
        raise ValueError("cycles must be positive")
    if not 0 <= start_fine <= 511 or not 0 <= band <= 127:
        raise ValueError("band or fine code out of range")
    if not 0 <= start_fraction <= 1023 or (start_fine == 511 and start_fraction):
        raise ValueError("start fraction out of range")
    model = Analog(params, seed, temperature=temperature, start_phase_s=phase_error_s, noise=noise,
                   first_cycle=-1)
    perturbations = np.zeros(cycles + 1) if perturbation_s is None else np.asarray(perturbation_s, dtype=float)
    if perturbations.shape != (cycles + 1,):
        raise ValueError(f"perturbation_s needs {cycles + 1} values")
    reference = np.zeros(cycles)
    decisions = np.zeros(cycles, dtype=np.int64)
    fines = np.zeros(cycles, dtype=np.int64)
    betas = np.zeros(cycles, dtype=np.int64)
    fdiv = np.zeros(cycles + FDIV_BUFFER)
    lanes = np.zeros(LANES_PER_CYCLE * (cycles + FDIV_BUFFER) + 1)
    stored = tracking_core(model.state, model.counts, model.flicker, model.constants, model.tuning.tables,
                           float(band), int(start_fine), int(start_fraction), int(beta), int(alpha),
                           int(bool(servo)), int(counted), int(shift), int(servo_target), int(servo_gear),
                           float(model.temperature),
                           perturbations, cycles, reference, decisions, fines, betas, fdiv, lanes)
    errors = nearest_errors(reference, fdiv[:stored])
    return TrackingRun(reference_s=reference, phase_error_s=errors, decisions=np.where(decisions > 0, 1, -1),
                       fine=fines, band=band, beta=beta, alpha=alpha, lane_s=lanes[:int(lanes[-1])],
                       betas=betas)


# jitter transfer

def welch_spectra(source, output, segment, rate):
    """Frequencies, cross-spectrum and source auto-spectrum by Welch's method
    over Hann windowed segments with half overlap, DC bin left out."""
    window = np.hanning(segment)
    starts = range(0, len(source) - segment + 1, segment // 2)
    cross = np.zeros(segment // 2 + 1, dtype=complex)
    auto = np.zeros(segment // 2 + 1)
    for start in starts:
        a = np.fft.rfft(window * (source[start:start + segment] - np.mean(source[start:start + segment])))
        b = np.fft.rfft(window * (output[start:start + segment] - np.mean(output[start:start + segment])))
        cross += np.conj(a) * b
        auto += np.abs(a) ** 2
    frequency = np.fft.rfftfreq(segment, 1 / rate)
    return frequency[1:], cross[1:], auto[1:]


def spectra_ratio(cross, auto, smooth=1):
    """Transfer from summed spectra, both summed over smooth neighbouring bins first."""
    if smooth > 1:
        kernel = np.ones(smooth)
        cross = np.convolve(cross, kernel, mode="same")
        auto = np.convolve(auto, kernel, mode="same")
    return cross / auto


def welch_transfer(source, output, segment, rate, smooth=1):
    """Transfer from source to output by Welch's cross-spectrum. With
    smooth > 1 both spectra are summed over that many neighbouring bins
    before the ratio."""
    frequency, cross, auto = welch_spectra(source, output, segment, rate)
    return frequency, spectra_ratio(cross, auto, smooth)


class NoCorner(ValueError):
    pass


def bandwidth_and_peaking(frequency, transfer):
    """-3 dB point of |H| (the first fall below 1/sqrt 2, interpolated in
    dB) and its peak in dB. A transfer that never falls below -3 dB, or
    starts below it, raises NoCorner."""
    gain_db = 20 * np.log10(np.abs(transfer))
    below = np.nonzero(gain_db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise NoCorner("the transfer has no -3 dB point inside the analysed band")
    i = below[0]
    share = (gain_db[i - 1] + 3.0103) / (gain_db[i - 1] - gain_db[i])
    bandwidth = frequency[i - 1] + share * (frequency[i] - frequency[i - 1])
    return float(bandwidth), float(np.max(gain_db[:i + 1]))


def check_spectra(frequency, cross, auto):
    """Raise ValueError unless the spectra are finite, of one length, on rising
    frequencies, with a positive source power in every bin."""
    frequency, cross, auto = (np.asarray(values) for values in (frequency, cross, auto))
    if not (frequency.ndim == cross.ndim == auto.ndim == 1):
        raise ValueError("the spectra are not one row each")
    if not 2 <= frequency.size == cross.size == auto.size:
        raise ValueError(f"the spectra have {frequency.size}, {cross.size} and {auto.size} bins")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(cross)) and np.all(np.isfinite(auto))):
        raise ValueError("the spectra are not finite")
    if np.iscomplexobj(auto) or np.iscomplexobj(frequency):
        raise ValueError("the source power or the frequencies are complex")
    if np.any(auto <= 0):
        raise ValueError("the source power is not positive in every bin")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")


@dataclass
class Transfer:
    bandwidth_mhz: float
    peaking_db: float
    frequency_hz: np.ndarray = field(repr=False)
    transfer: np.ndarray = field(repr=False)
    sigma_s: float = 0.0
    cross: np.ndarray = field(default=None, repr=False)
    auto: np.ndarray = field(default=None, repr=False)
    beta_mean: float = 0.0
    sign_change_rate: float = 0.0


TRANSFER_SEGMENT = 1024
TRANSFER_SMOOTH = 9
TRANSFER_PERTURBATION_S = 0.2e-12
TRANSFER_SETTLE = 2000


def jitter_transfer_detail(params, beta, alpha, seed, cycles, perturbation_s=TRANSFER_PERTURBATION_S,
                           segment=TRANSFER_SEGMENT, smooth=TRANSFER_SMOOTH, settle=TRANSFER_SETTLE, band=None,
                           servo=False, counted=0, shift=C["TRACK_SHIFT_DEFAULT"], unread=False):
    """Jitter transfer of the locked tracking gear, with noise on. The input
    is each reference edge's deviation, its own jitter plus a white
    perturbation of perturbation_s rms; the output is the divider edge's.
    With servo the dither and gain servo run from beta (counted as for
    tracking_run). With unread, a transfer with no -3 dB point comes back
    with None for bandwidth and peaking instead of raising."""
    if cycles < SHORTEST_TRANSFER:
        raise ValueError(f"a jitter-transfer run needs {SHORTEST_TRANSFER} cycles at least, not {cycles}")
    tuning = Tuning(params)
    if band is None:
        band, fine = tuning.lock_code(TARGET_HZ)
    else:
        fine = int(np.argmin([abs(tuning.frequency(band, c) - TARGET_HZ) for c in range(512)]))
    rng = np.random.default_rng(seed)
    total = settle + cycles
    perturbation = perturbation_s * rng.standard_normal(total + 1)
    run = tracking_run(params, band, fine, 0.0, beta, alpha, total, seed, perturbation_s=perturbation,
                       servo=servo, counted=counted, shift=shift)
    errors = run.phase_error_s[settle:]
    if np.any(np.isnan(errors)):
        raise ValueError("the loop slipped during the jitter-transfer run")
    reference = run.reference_s[settle:] - np.arange(settle, total) * REFERENCE_PERIOD_S
    divider = reference - errors
    frequency, cross, auto = welch_spectra(reference, divider, segment, 1 / REFERENCE_PERIOD_S)
    transfer = spectra_ratio(cross, auto, smooth)
    try:
        bandwidth, peaking = bandwidth_and_peaking(frequency, transfer)
        bandwidth_mhz = bandwidth / 1e6
    except NoCorner:
        if not unread:
            raise
        bandwidth_mhz = peaking = None
    decisions = run.decisions[settle:]
    return Transfer(bandwidth_mhz, peaking, frequency, transfer, float(np.std(errors)), cross, auto,
                    float(np.mean(run.betas[settle:])), float(np.mean(decisions[1:] != decisions[:-1])))


def jitter_transfer(params, beta, alpha, seed, cycles):
    """(-3 dB bandwidth in MHz, peaking in dB) of the tracking gear at a fixed beta."""
    result = jitter_transfer_detail(params, beta, alpha, seed, cycles)
    return result.bandwidth_mhz, result.peaking_db


@dataclass
class PooledTransfer:
    bandwidth_mhz: float
    peaking_db: float
    bandwidth_spread_mhz: float
    peaking_spread_db: float
    unread_seeds: int
    seeds: list
    runs: list = field(repr=False)


def pooled_spectra(frequency, crosses, autos, smooth=1):
    """Bandwidth and peaking of the transfer of the spectra summed over every
    seed, with the standard deviation of the seeds' own figures. A seed whose
    own transfer has no -3 dB point is counted in unread_seeds and left out of
    the spread, which is NaN with fewer than two seeds read. Garbled spectra
    and a pooled transfer with no -3 dB point raise."""
    crosses, autos = list(crosses), list(autos)
    if len(crosses) < 2 or len(crosses) != len(autos):
        raise ValueError(f"a pooled transfer needs two seeds at least, of both spectra, "
                         f"not {len(crosses)} and {len(autos)}")
    for cross, auto in zip(crosses, autos):
        check_spectra(frequency, cross, auto)

    # each seed's own figures
    figures = []
    for cross, auto in zip(crosses, autos):
        try:
            figures.append(bandwidth_and_peaking(frequency, spectra_ratio(cross, auto, smooth)))
        except NoCorner:
            pass

    # Python's sum in seed order, since np.sum pairs the terms otherwise and moves the last bits
    transfer = spectra_ratio(sum(crosses), sum(autos), smooth)
    bandwidth, peaking = bandwidth_and_peaking(frequency, transfer)
    if len(figures) < 2:
        spreads = (math.nan, math.nan)
    else:
        spreads = (float(np.std([figure[0] / 1e6 for figure in figures])),
                   float(np.std([figure[1] for figure in figures])))
    return PooledTransfer(bandwidth / 1e6, peaking, *spreads, unread_seeds=len(crosses) - len(figures),
                          seeds=[], runs=[])


def pooled_transfer(params, beta, alpha, seeds, cycles, servo=False, counted=0, shift=C["TRACK_SHIFT_DEFAULT"],
                    smooth=TRANSFER_SMOOTH):
    """The jitter transfer of every seed, pooled by pooled_spectra."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise ValueError("a pooled transfer needs two seeds at least")
    runs = [jitter_transfer_detail(params, beta, alpha, seed, cycles, servo=servo, counted=counted, shift=shift,
                                   smooth=smooth, unread=True) for seed in seeds]
    pooled = pooled_spectra(runs[0].frequency_hz, [run.cross for run in runs], [run.auto for run in runs], smooth)
    pooled.seeds, pooled.runs = seeds, runs
    return pooled


# jitter peaking from reference tones

# A tone of phase modulation on the reference, one frequency a run, read at
# the divider edge. Each seed's run with a tone is paired with the same seed's
# run without one, so that the loop's own noise and its dither (one sequence
# from reset in every seed) leave the difference and the gain is read in far
# fewer cycles than from white perturbation. The tone's phase is spread over
# the seeds as well, so that what the loop does alike in every seed averages
# out. Spectra of white perturbation must be summed over bins as wide as the
# peak before their ratio is steady, which flattens it.
TONE_AMPLITUDE_S = 0.3e-12
TONE_SETTLE = 8000
TONE_CYCLES = 80000
# 0.5 to 2.5 MHz in steps of 0.25 MHz, each a whole number of periods in TONE_CYCLES
TONE_FREQUENCIES_HZ = tuple(step * 0.25e6 for step in range(2, 11))
TONE_SEEDS = range(1, 33)


def tone_gain(tone, with_tone, without_tone, frequency_hz, rate_hz):
    """Complex gain at frequency_hz from a tone to the output it moved: the
    output with the tone minus the output of the same seed without it,
    projected on the tone's frequency, over the tone's own projection. The
    record must hold a whole number of the tone's periods."""
    tone, with_tone, without_tone = (np.asarray(values, dtype=float) for values in (tone, with_tone, without_tone))
    if not (tone.ndim == with_tone.ndim == without_tone.ndim == 1):
        raise ValueError("the tone and the outputs are not one row each")
    if not 2 <= tone.size == with_tone.size == without_tone.size:
        raise ValueError(f"the tone and the outputs have {tone.size}, {with_tone.size} and {without_tone.size} values")
    if not (np.all(np.isfinite(tone)) and np.all(np.isfinite(with_tone)) and np.all(np.isfinite(without_tone))):
        raise ValueError("the tone or an output is not finite")
    if not 0 < frequency_hz < rate_hz / 2:
        raise ValueError(f"a tone at {frequency_hz} Hz is not between 0 and half the rate {rate_hz} Hz")
    periods = frequency_hz * tone.size / rate_hz
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"{tone.size} samples hold {periods:.4f} periods of the tone, not a whole number")
    turn = np.exp(-2j * np.pi * frequency_hz / rate_hz * np.arange(tone.size))
    source = np.sum(tone * turn)
    if abs(source) <= 1e-9 * np.sum(np.abs(tone)):
        raise ValueError("the tone has no component at its frequency")
    return complex(np.sum((with_tone - without_tone) * turn) / source)


@dataclass
class TonePeaking:
    peaking_db: float
    frequency_hz: float
    standard_error_db: float
    frequencies_hz: np.ndarray = field(repr=False)
    gains: np.ndarray = field(repr=False)
    errors_db: np.ndarray = field(repr=False)


def tone_peaking(frequencies_hz, gains):
    """The largest magnitude in dB of the seeds' mean complex gains
    (gains[seed][frequency]), its frequency and its standard error in dB from
    the seeds' scatter. A peak at the first or last frequency is not
    bracketed and raises, as do fewer than two seeds or garbled gains."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies_hz.ndim != 1 or frequencies_hz.size < 3 or np.any(np.diff(frequencies_hz) <= 0):
        raise ValueError("the tone frequencies are not three or more rising values")
    if gains.ndim != 2 or gains.shape[1] != frequencies_hz.size or gains.shape[0] < 2:
        raise ValueError(f"gains of shape {gains.shape} are not two seeds or more at {frequencies_hz.size} tones")
    if not np.all(np.isfinite(gains)):
        raise ValueError("a tone gain is not finite")
    mean = gains.mean(axis=0)
    if np.any(mean == 0):
        raise ValueError("a mean tone gain is zero")
    magnitude_db = 20 * np.log10(np.abs(mean))
    seeds = gains.shape[0]
    error = np.sqrt(np.sum(np.abs(gains - mean) ** 2, axis=0) / (seeds - 1) / seeds)
    errors_db = 20 / math.log(10) * error / np.abs(mean)
    peak = int(np.argmax(magnitude_db))
    if peak in (0, frequencies_hz.size - 1):
        raise ValueError(f"the largest tone gain is at the grid's end, {frequencies_hz[peak] / 1e6:g} MHz, "
                         "so the peak is not bracketed")
    return TonePeaking(float(magnitude_db[peak]), float(frequencies_hz[peak]), float(errors_db[peak]),
                       frequencies_hz, mean, errors_db)


def tone_transfer(params, beta, alpha, seeds, frequencies_hz=TONE_FREQUENCIES_HZ, amplitude_s=TONE_AMPLITUDE_S,
                  settle=TONE_SETTLE, cycles=TONE_CYCLES, servo=False, counted=0, shift=C["TRACK_SHIFT_DEFAULT"]):
    """Jitter peaking of the locked tracking gear from reference tones
    (tone_gain, tone_peaking): for each seed one run without a tone and one
    with each tone, noise on, from the lock code as in the white transfer.
    The tone's phase is fixed for each seed and spread over the seeds."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise ValueError("a tone transfer needs two seeds at least")
    if amplitude_s <= 0 or settle < 0 or cycles < 2:
        raise ValueError("the tone needs a positive amplitude, a settling count and cycles")
    band, fine = Tuning(params).lock_code(TARGET_HZ)
    total = settle + cycles
    edges = np.arange(total + 1)
    rate = 1 / REFERENCE_PERIOD_S

    def divider(perturbation, seed):
        run = tracking_run(params, band, fine, 0.0, beta, alpha, total, seed, perturbation_s=perturbation,
                           servo=servo, counted=counted, shift=shift)
        errors = run.phase_error_s[settle:]
        if np.any(np.isnan(errors)):
            raise ValueError(f"the loop slipped during a tone run of seed {seed}")
        return run.reference_s[settle:] - np.arange(settle, total) * REFERENCE_PERIOD_S - errors

    gains = np.zeros((len(seeds), len(frequencies_hz)), dtype=complex)
    for i, (seed, phase) in enumerate(zip(seeds, start_phases(seeds, 2 * np.pi))):
        quiet = divider(None, seed)
        for j, frequency in enumerate(frequencies_hz):
            tone = amplitude_s * np.sin(2 * np.pi * frequency * edges * REFERENCE_PERIOD_S + phase)
            gains[i, j] = tone_gain(tone[settle:total], divider(tone, seed), quiet, frequency, rate)
    return tone_peaking(frequencies_hz, gains)


SERVO_SETTLE = 1 << 16


@dataclass
class ServoRun:
    beta: int
    alpha: int
    low: int
    high: int
    betas: np.ndarray = field(repr=False)


def servo_settled(params, counted, shift, seed, cycles=SERVO_SETTLE):
    """Beta and alpha where the gain servo leaves the locked tracking gear
    after cycles, from the counted beta; low and high are the least and
    largest beta over the last quarter of the run."""
    band, fine = Tuning(params).lock_code(TARGET_HZ)
    alpha = int(tracking_alpha(counted, shift))
    run = tracking_run(params, band, fine, 0.0, counted, alpha, cycles, seed, servo=True, counted=counted,
                       shift=shift, servo_gear=0)
    if np.any(np.isnan(run.phase_error_s[cycles // 2:])):
        raise ValueError("the loop slipped while its gain servo settled")
    tail = run.betas[3 * cycles // 4:]
    beta = int(run.betas[-1])
    return ServoRun(beta, int(tracking_alpha(beta, shift)), int(tail.min()), int(tail.max()), run.betas)


def modulation_spur_dbc(starts, frequencies, offset_hz):
    """Single-sideband spur at offset_hz of an oscillator that holds
    frequencies[i] from starts[i] to starts[i + 1], summed segment by segment
    under a Hann window."""
    starts = np.asarray(starts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if starts.size != frequencies.size + 1 or frequencies.size < 8:
        raise ValueError("needs one more start than frequencies, and eight segments at least")
    mean = np.mean(frequencies)
    drift = frequencies / mean - 1
    low, high = starts[:-1], starts[1:]
    omega = 2 * math.pi * offset_hz
    window = np.hanning(drift.size + 2)[1:-1]
    # transform of the fractional frequency, then of the phase 2 pi f0 x
    segments = (np.exp(-1j * omega * low) - np.exp(-1j * omega * high)) / (1j * omega)
    phase = 2 * math.pi * mean * np.sum(window * drift * segments) / (1j * omega)
    amplitude = 2 * abs(phase) / np.sum(window * (high - low))
    return 20 * math.log10(max(amplitude / 2, 1e-30))


def spur_dbc(params, beta, alpha, seed, cycles, harmonic=1, counted=0, shift=C["TRACK_SHIFT_DEFAULT"]):
    """Spur of the locked DCO at harmonic times the reference rate, from the
    code sequence of a tracking run with noise. The DCO holds each code from
    its edge plus the logic delay to the next. Period and reference noise
    add no line and are left out of the sum, and the model holds no other
    coupling at the reference rate, such as the detector's kick or supply.
    With counted the dither and gain servo run, as in the product."""
    tuning = Tuning(params)
    band, fine = tuning.lock_code(TARGET_HZ)
    run = tracking_run(params, band, fine, 0.0, beta, alpha, cycles + 1, seed, servo=counted > 0, counted=counted,
                       shift=shift)
    starts = run.reference_s + params.logic_delay_s
    # fine[k] is in force at edge k, so it ran from edge k-1 plus the delay
    frequencies = np.array([tuning.frequency(band, code) for code in run.fine[1:]])
    return modulation_spur_dbc(starts, frequencies, harmonic / REFERENCE_PERIOD_S)


# lock from reset

@dataclass
class LockRun:
    lock_us: float
    states: np.ndarray
    bands: np.ndarray
    fines: np.ndarray
    phase_error_s: np.ndarray
    cycles: int
    settled_us: float = None
    betas: np.ndarray = field(default=None, repr=False)


SETTLE_WINDOW_S = 10e-12
SETTLE_HOLD = 64


def settled_time(errors, window_s=SETTLE_WINDOW_S, hold=SETTLE_HOLD):
    """Edge from which every later phase error lies within the window, when
    at least hold edges follow it, else None."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(~(np.abs(errors) <= window_s))[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first if len(errors) - first >= hold else None


def lock_from_reset(params, seed, start_phase_s, horizon_cycles, registers=None, temperature=None,
                    after_lock_cycles=0):
    """LogicTwin and the analog model from reset until lock. Returns the lock
    time in microseconds from the edge that takes the enable write (None
    when not locked within the horizon) and the state trace. With
    after_lock_cycles the run goes on past lock, and settled_us is the time
    from which the phase error stays within 10 ps to the end."""
    twin = LogicTwin(registers)
    twin.write("CTRL", 1)
    model = Analog(params, seed, temperature=temperature, start_phase_s=start_phase_s)
    states, bands, fines, betas, errors = [], [], [], [], [np.nan]

    # fcnt totals at the last three edges, the oldest reaching the logic
    counts = [0, 0, 0]
    early = 0
    next_early = 0
    lock_edge = None
    for j in range(horizon_cycles):
        out = twin.edge(early, counts[0] % 4096)
        states.append(out.state)
        bands.append(out.band)
        fines.append(out.fine)
        betas.append(twin.track_beta)
        if out.lock and lock_edge is None:
            lock_edge = j
        if lock_edge is not None and j >= lock_edge + after_lock_cycles:
            break
        result = model.cycle(out.band, out.fine, out.dco_en, out.div_rstb)
        errors.append(result.phase_error_s)
        early, next_early = next_early, result.early
        counts = [counts[1], counts[2], result.fcnt_total]
    errors = np.array(errors[:len(states)])
    settled = None
    if lock_edge is not None and after_lock_cycles:
        first = settled_time(errors)
        settled = None if first is None else first * REFERENCE_PERIOD_S * 1e6
    lock_us = None if lock_edge is None else lock_edge * REFERENCE_PERIOD_S * 1e6
    return LockRun(lock_us, np.array(states), np.array(bands), np.array(fines), errors, len(states), settled,
                   np.array(betas))


LOCK_HORIZON = 3000
SERVO_BAND = 0.15
SERVO_RUN = 1 << 17
SERVO_END = 1 << 15


@dataclass
class ServoSettle:
    settle_us: float
    end_beta: float
    lock_us: float
    low: int
    high: int


def settle_from_betas(betas, band=SERVO_BAND, end=SERVO_END):
    """Settling time in cycles of a beta trace that starts at lock: the first
    cycle from which beta stays within band of its end value, the mean of
    the last end cycles, through the end of the trace. Returns the cycle,
    the end value and the least and largest beta of the last end cycles."""
    betas = np.asarray(betas, dtype=float)
    if betas.ndim != 1 or not 0 < end <= betas.size:
        raise ValueError(f"a trace of {betas.size} cycles cannot hold an end value of {end}")
    if not np.all(np.isfinite(betas)) or np.any(betas <= 0):
        raise ValueError("the beta trace holds a value that is not a positive number")
    tail = betas[-end:]
    end_beta = float(np.mean(tail))
    outside = np.nonzero(np.abs(betas / end_beta - 1) > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first > betas.size - end:
        raise ValueError("beta is still outside its band in the cycles that set its end value")
    return first, end_beta, int(tail.min()), int(tail.max())


def servo_settle(params, seed, start_phase_s=0.0, cycles=SERVO_RUN, band=SERVO_BAND, end=SERVO_END, registers=None):
    """Time from lock until the tracking beta stays within band of its end
    value (settle_from_betas) over a run of cycles past lock, from reset on
    the logic's twin."""
    run = lock_from_reset(params, seed, start_phase_s, LOCK_HORIZON + cycles, registers, after_lock_cycles=cycles)
    if run.lock_us is None:
        raise ValueError("the loop did not lock, so the servo has no start")
    lock_edge = int(round(run.lock_us / (REFERENCE_PERIOD_S * 1e6)))
    betas = run.betas[lock_edge:]
    if betas.size < cycles:
        raise ValueError(f"the run ended {betas.size} cycles after lock, short of {cycles}")
    if np.any(run.states[lock_edge:] != LOCKED):
        raise ValueError("the loop lost lock while its gain servo settled")
    first, end_beta, low, high = settle_from_betas(betas, band, end)
    return ServoSettle(first * REFERENCE_PERIOD_S * 1e6, end_beta, run.lock_us, low, high)


def start_phases(seeds, span=REFERENCE_PERIOD_S):
    """A fixed start phase for each seed, spread over the span."""
    golden = (math.sqrt(5) - 1) / 2
    return [((seed * golden) % 1.0) * span for seed in seeds]


def lock_runs(params, seeds, horizon_cycles=2500, registers=None, after_lock_cycles=0):
    """lock_from_reset for each seed at its fixed start phase."""
    return [lock_from_reset(params, seed, phase, horizon_cycles, registers, after_lock_cycles=after_lock_cycles)
            for seed, phase in zip(seeds, start_phases(seeds))]


def lock_time_worst(params, seeds, horizon_cycles=2500, registers=None):
    """Worst lock time in microseconds over the seeds (inf when one fails to
    lock), with each seed's time."""
    times = [math.inf if run.lock_us is None else run.lock_us
             for run in lock_runs(params, seeds, horizon_cycles, registers)]
    return max(times), times


# temperature ramp

def count_slips(differences):
    """Slips in a sequence of divider edge counts minus reference edge
    counts: every step of the difference is as many whole periods gained or
    lost. Returns their number and the indices where they happen."""
    differences = np.asarray(differences, dtype=np.int64)
    if differences.size == 0:
        return 0, []
    steps = np.diff(differences)
    where = np.nonzero(steps)[0] + 1
    return int(np.sum(np.abs(steps))), [int(i) for i in where]


def peak_locked_error(errors, lock, period=REFERENCE_PERIOD_S):
    """Largest phase error magnitude over the edges with lock high; an edge
    with no divider edge within half a period counts as half a period."""
    errors = np.asarray(errors, dtype=float)
    lock = np.asarray(lock)
    if errors.shape != lock.shape or errors.ndim != 1:
        raise ValueError("phase errors and lock samples must match")
    if not np.any(lock):
        raise ValueError("lock never high")
    held = np.abs(errors[lock.astype(bool)])
    held[~np.isfinite(held)] = period / 2
    return float(held.max())


@dataclass
class RampRun:
    slips: int
    band_moves: int
    lock_us: float
    unlocked_cycles: int
    cycles: int
    end_band: int
    final_state: int
    slip_edges: list = field(default_factory=list)
    move_edges: list = field(default_factory=list)
    peak_error_s: float = math.nan


def temperature_ramp(params, seed, ramp_s=1e-3, start_c=-40.0, end_c=125.0, registers=None,
                     lock_horizon=3000):
    """Lock at start_c, then ramp to end_c in ramp_s with drift tracking on.
    A slip is a change of the divider's edge count against the reference's,
    counted in windows centred on the reference edges."""
    twin = LogicTwin(registers)
    twin.write("CTRL", 1)
    model = Analog(params, seed, temperature=start_c, start_phase_s=0.0)
    ramp_cycles = int(round(ramp_s / REFERENCE_PERIOD_S))
    counts = [0, 0, 0]
    early = next_early = 0
    half = REFERENCE_PERIOD_S / 2
    lock_edge = None
    moves = lost = 0
    move_edges, differences = [], []
    locked_errors, locked_flags = [], []
    band = None
    fdiv_total = 0
    j = 0
    out = None
    while j < lock_horizon + ramp_cycles:
        out = twin.edge(early, counts[0] % 4096)
        if lock_edge is None and out.lock:
            lock_edge = j
        if lock_edge is not None and j > lock_edge + ramp_cycles:
            break
        if lock_edge is None and j >= lock_horizon:
            break
        temperature = start_c
        if lock_edge is not None:
            temperature = start_c + (end_c - start_c) * min((j - lock_edge) / ramp_cycles, 1.0)
            if band is not None and out.band != band:
                moves += 1
                move_edges.append(j)
            if not out.lock and out.state != LOCKED:
                lost += 1
        band = out.band
        result = model.cycle(out.band, out.fine, out.dco_en, out.div_rstb, temperature=temperature)
        if lock_edge is not None:
            # the error at the next edge, while the lock flag presented here holds
            locked_errors.append(result.phase_error_s)
            locked_flags.append(out.lock)
        early, next_early = next_early, result.early
        counts = [counts[1], counts[2], result.fcnt_total]

        # divider edges before t_k + T/2 against reference edges up to t_k
        window = fdiv_total + int(np.sum(result.fdiv_edges < half))
        fdiv_total += len(result.fdiv_edges)
        if lock_edge is not None:
            differences.append(window - j)
        j += 1
    slips, slip_edges = count_slips(differences)
    slip_edges = [edge + lock_edge for edge in slip_edges]
    peak = peak_locked_error(locked_errors, locked_flags) if any(locked_flags) else math.nan
    return RampRun(slips=slips, band_moves=moves, peak_error_s=peak,
                   lock_us=None if lock_edge is None else lock_edge * REFERENCE_PERIOD_S * 1e6,
                   unlocked_cycles=lost, cycles=j, end_band=out.band, final_state=out.state,
                   slip_edges=slip_edges, move_edges=move_edges)


# tracking gains

@dataclass
class Gains:
    c0: int
    c511: int
    spread: int
    beta: int
    alpha: int


def tracking_gains(params, band, gain_target=None, shift=None, seed=1, temperature=None):
    """The GAIN state's counts at fine 0 and 511, each over GAIN_WINDOW
    cycles after COUNT_SETTLE, and the tracking beta and alpha the logic
    derives from them."""
    gain_target = C["GAIN_TARGET_DEFAULT"] if gain_target is None else gain_target
    shift = C["TRACK_SHIFT_DEFAULT"] if shift is None else shift
    model = Analog(params, seed, temperature=temperature, start_phase_s=0.0)
    totals = []
    for fine in (0, 511):
        for _ in range(C["COUNT_SETTLE"]):
            model.cycle(band, fine, 1, 1)
        start = model.cycle(band, fine, 1, 1).fcnt_total
        for _ in range(C["GAIN_WINDOW"]):
            end = model.cycle(band, fine, 1, 1).fcnt_total
        totals.append(end - start)
    c0, c511 = totals
    spread = c511 - c0
    beta, alpha = logic_gains(gain_target, spread, shift)
    return Gains(c0, c511, spread, beta, alpha)
