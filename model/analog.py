"""Analog side of the loop, one reference cycle a call.

The DCO is followed edge by edge. Each period is the tuning law's period for
the codes in force, scaled by the flicker component, plus its own white
period error. The feedback divider counts 24 DCO periods with fdiv high for
the first 12, and fcnt rises every fourth period in phase with fdiv. The
detector samples fdiv at the reference edge, shifted by its offset and its
decision noise.

Every random number is a hash of the seed, a stream and an index (the DCO
period, the reference edge), so that a look ahead of the DCO sees exactly
the period errors that the next call will use.
"""

import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from .params import REFERENCE_PERIOD_S
from .tuning import Tuning, tuning_period

DIVIDE = 24
FDIV_HIGH = 12
FCNT_DIVIDE = 4
LANE_DIVIDE = 2
HELD = -1
WAITING = -2
EDGE_BUFFER = 256
SHORTEST_PERIOD_S = 20e-12
EDGE_LIMIT = 4096
FLICKER_LOW_HZ = 1e3
FLICKER_HIGH_HZ = 30e6
FLICKER_POLES_PER_DECADE = 2

# streams of the random hash
DCO_STREAM = 1
REFERENCE_STREAM = 2
DETECTOR_STREAM = 3
PHASE_STREAM = 4
FLICKER_STREAM = 5

# float state
T_NOW = 0
LAST_EDGE = 1
PERIOD = 2
LAST_FDIV = 3
RESTART_TIME = 4
START_PHASE = 5
FLOAT_STATE = 6

# integer state
CYCLE = 0
PERIOD_INDEX = 1
DIV_COUNT = 2
DCO_ON = 3
FCNT_TOTAL = 4
ENABLES = 5
DIV_RSTB_LAST = 6
STARTED = 7
SEED = 8
FDIV_TOTAL = 9
INT_STATE = 10

# constants
REFERENCE_PERIOD = 0
LOGIC_DELAY = 1
RESTART_DELAY = 2
DETECTOR_OFFSET = 3
DETECTOR_SIGMA = 4
DCO_SIGMA = 5
REFERENCE_SIGMA = 6
CONSTANTS = 7


@njit(cache=True)
def mix(value):
    z = value + np.uint64(0x9E3779B97F4A7C15)
    z = (z ^ (z >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
    z = (z ^ (z >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
    return z ^ (z >> np.uint64(31))


@njit(cache=True)
def uniform(seed, stream, index):
    key = mix(np.uint64(seed) * np.uint64(0x100000001B3) + np.uint64(stream))
    bits = mix(key ^ np.uint64(index & 0x7FFFFFFFFFFFFFFF))
    return ((bits >> np.uint64(11)) + 0.5) * (1.0 / 9007199254740992.0)


@njit(cache=True)
def gaussian(seed, stream, index):
    u1 = uniform(seed, stream, 2 * index)
    u2 = uniform(seed, stream, 2 * index + 1)
    return math.sqrt(-2.0 * math.log(u1)) * math.cos(2.0 * math.pi * u2)


@njit(cache=True)
def reference_edge(constants, seed, k, perturbation):
    return (k * constants[REFERENCE_PERIOD] + perturbation
            + constants[REFERENCE_SIGMA] * gaussian(seed, REFERENCE_STREAM, k))


@njit(cache=True)
def next_count(count, time, restart_time):
    if count == HELD:
        return HELD
    if count == WAITING:
        return 0 if time >= restart_time else WAITING
    return (count + 1) % DIVIDE


@njit(cache=True)
def fdiv_high(count):
    return 0 <= count < FDIV_HIGH


@njit(cache=True)
def flicker_step(flicker, seed, k):
    # rows: decay a cycle, innovation sigma, present value
    total = 0.0
    for i in range(flicker.shape[1]):
        flicker[2, i] = flicker[0, i] * flicker[2, i] + flicker[1, i] * gaussian(seed, FLICKER_STREAM + i, k)
        total += flicker[2, i]
    return total


@njit(cache=True)
def commit(state, counts, edge, t0, fcnt_out, fdiv_out, sizes, trace_time, trace_count, lane_out):
    count = next_count(counts[DIV_COUNT], edge, state[RESTART_TIME])
    # the lane clock rises on every second dco edge, in step with the divider's count
    if count >= 0 and count % LANE_DIVIDE == 0 and sizes[3] < lane_out.size:
        lane_out[sizes[3]] = edge - t0
        sizes[3] += 1
    counts[DIV_COUNT] = count
    counts[PERIOD_INDEX] += 1
    state[LAST_EDGE] = edge
    if count >= 0 and count % FCNT_DIVIDE == 0:
        counts[FCNT_TOTAL] += 1
        if edge >= t0 and sizes[0] < fcnt_out.size:
            fcnt_out[sizes[0]] = edge - t0
            sizes[0] += 1
        if count == 0:
            state[LAST_FDIV] = edge
            counts[FDIV_TOTAL] += 1
            if sizes[1] < fdiv_out.size:
                fdiv_out[sizes[1]] = edge - t0
                sizes[1] += 1
    if sizes[2] < trace_time.size:
        trace_time[sizes[2]] = edge
        trace_count[sizes[2]] = count
        sizes[2] += 1


@njit(cache=True)
def analog_cycle(state, counts, flicker, constants, tables, band, fine, dco_en, div_rstb, temperature,
                 perturbation, fcnt_out, fdiv_out, sizes, lane_out):
    """One reference cycle from t_k to t_k+1. Returns the detector decision
    at t_k+1 and the phase error there (NaN without a divider edge within
    half a period). fcnt and fdiv rising edges of the cycle go to fcnt_out
    and fdiv_out relative to t_k, their numbers to sizes[0] and sizes[1],
    lane clock rising edges to lane_out and sizes[3].
    A divider edge after t_k+1 is predicted with the present codes, so a
    lagging divider's phase error leaves out the next code change."""
    seed = counts[SEED]
    k = counts[CYCLE]
    t0 = state[T_NOW]
    t1 = reference_edge(constants, seed, k + 1, perturbation)
    tc = t0 + constants[LOGIC_DELAY]
    sigma = constants[DCO_SIGMA]
    sizes[0] = 0
    sizes[1] = 0
    sizes[2] = 0
    sizes[3] = 0
    trace_time = np.empty(EDGE_BUFFER)
    trace_count = np.empty(EDGE_BUFFER, dtype=np.int64)

    drift = flicker_step(flicker, seed, k) if flicker.shape[1] > 0 else 0.0
    period_new = tuning_period(tables, band, fine, temperature) * (1.0 - drift)
    if not period_new >= SHORTEST_PERIOD_S:
        raise ValueError("the tuning law gives a DCO period under 20 ps at these codes")

    # first call: a running divider's edge leads reference edge 0 by the
    # start phase
    if counts[STARTED] == 0:
        counts[STARTED] = 1
        counts[DIV_RSTB_LAST] = div_rstb
        state[PERIOD] = period_new
        state[LAST_FDIV] = -np.inf
        if dco_en:
            counts[DCO_ON] = 1
            counts[ENABLES] = 1
            anchor = reference_edge(constants, seed, 0, 0.0) - state[START_PHASE]
            if anchor > t0:
                anchor -= DIVIDE * period_new * math.ceil((anchor - t0) / (DIVIDE * period_new))
            state[LAST_EDGE] = anchor
            state[LAST_FDIV] = anchor
            counts[DIV_COUNT] = 0 if div_rstb else HELD
        else:
            counts[DCO_ON] = 0
            counts[DIV_COUNT] = DIVIDE - 1 if div_rstb else HELD

    # old codes up to the change at tc
    count_start = counts[DIV_COUNT]
    if counts[DCO_ON]:
        for _ in range(EDGE_LIMIT):
            jitter = sigma * gaussian(seed, DCO_STREAM, counts[PERIOD_INDEX])
            edge = state[LAST_EDGE] + state[PERIOD] + jitter
            if edge > tc:
                break
            commit(state, counts, edge, t0, fcnt_out, fdiv_out, sizes, trace_time, trace_count, lane_out)

    # changes at tc
    if not div_rstb:
        counts[DIV_COUNT] = HELD
    elif not counts[DIV_RSTB_LAST]:
        counts[DIV_COUNT] = WAITING
        state[RESTART_TIME] = t0 + constants[RESTART_DELAY]
    counts[DIV_RSTB_LAST] = div_rstb

    if counts[DCO_ON] and dco_en:
        # the period in progress finishes its remaining share at the new rate
        jitter = sigma * gaussian(seed, DCO_STREAM, counts[PERIOD_INDEX])
        done = (tc - state[LAST_EDGE]) / (state[PERIOD] + jitter)
        state[LAST_EDGE] = tc - done * (period_new + jitter)
    elif dco_en:
        counts[ENABLES] += 1
        if counts[ENABLES] == 1:
            share = (state[START_PHASE] / period_new) % 1.0
        else:
            share = uniform(seed, PHASE_STREAM, counts[ENABLES])
        state[LAST_EDGE] = tc - (1.0 - share) * period_new
    counts[DCO_ON] = 1 if dco_en else 0
    state[PERIOD] = period_new
    if sizes[2] < trace_time.size:
        trace_time[sizes[2]] = tc
        trace_count[sizes[2]] = counts[DIV_COUNT]
        sizes[2] += 1

    # new codes up to t1
    if counts[DCO_ON]:
        for _ in range(EDGE_LIMIT):
            jitter = sigma * gaussian(seed, DCO_STREAM, counts[PERIOD_INDEX])
            edge = state[LAST_EDGE] + state[PERIOD] + jitter
            if edge >= t1:
                break
            commit(state, counts, edge, t0, fcnt_out, fdiv_out, sizes, trace_time, trace_count, lane_out)

    # detector: the divider count in force at its sampling instant
    sample = t1 - constants[DETECTOR_OFFSET] + constants[DETECTOR_SIGMA] * gaussian(seed, DETECTOR_STREAM, k + 1)
    level_count = counts[DIV_COUNT]
    if sample < t1:
        level_count = count_start
        for i in range(sizes[2]):
            if trace_time[i] <= sample:
                level_count = trace_count[i]

    # look ahead with the present codes for the decision and the next fdiv edge
    ahead_edge = state[LAST_EDGE]
    ahead_count = counts[DIV_COUNT]
    ahead_index = counts[PERIOD_INDEX]
    next_fdiv = np.inf
    limit = t1 + constants[REFERENCE_PERIOD] / 2
    if counts[DCO_ON]:
        for _ in range(EDGE_LIMIT):
            if ahead_edge > limit:
                break
            jitter = sigma * gaussian(seed, DCO_STREAM, ahead_index)
            ahead_edge = ahead_edge + state[PERIOD] + jitter
            ahead_index += 1
            if sample >= t1 and ahead_edge <= sample:
                level_count = next_count(ahead_count, ahead_edge, state[RESTART_TIME])
            ahead_count = next_count(ahead_count, ahead_edge, state[RESTART_TIME])
            if ahead_count == 0:
                next_fdiv = ahead_edge
                break
    early = 1 if fdiv_high(level_count) else 0

    error = np.nan
    half = constants[REFERENCE_PERIOD] / 2
    before = t1 - state[LAST_FDIV]
    after = next_fdiv - t1
    if before <= after and before <= half:
        error = before
    elif after < before and after <= half:
        error = -after

    state[T_NOW] = t1
    counts[CYCLE] = k + 1
    return early, error


def flicker_poles(params, reference_period=REFERENCE_PERIOD_S, frequency_hz=6e9):
    """Decay, innovation and state of first-order frequency noise processes,
    two a decade, whose sum has the 1/f fractional-frequency spectrum that
    meets the white period jitter's at the flicker corner."""
    corner = params.dco_flicker_corner_hz
    if corner <= 0 or params.dco_period_jitter_s <= 0:
        return np.zeros((3, 0))
    decades = math.log10(FLICKER_HIGH_HZ / FLICKER_LOW_HZ)
    count = int(round(decades * FLICKER_POLES_PER_DECADE)) + 1
    poles = np.geomspace(FLICKER_LOW_HZ, FLICKER_HIGH_HZ, count)
    taus = 1.0 / (2 * math.pi * poles)

    # white period jitter sigma gives a flat one-sided S_y of 2 sigma^2 f0
    white = 2 * params.dco_period_jitter_s ** 2 * frequency_hz
    middle = math.sqrt(FLICKER_LOW_HZ * FLICKER_HIGH_HZ)
    shape = middle * np.sum(4 * taus / (1 + (2 * math.pi * middle * taus) ** 2))
    variance = white * corner / shape
    decay = np.exp(-reference_period / taus)
    flicker = np.zeros((3, count))
    flicker[0] = decay
    flicker[1] = np.sqrt(variance * (1 - decay ** 2))
    return flicker


def constants_of(params, noise=True):
    constants = np.zeros(CONSTANTS)
    constants[REFERENCE_PERIOD] = REFERENCE_PERIOD_S
    constants[LOGIC_DELAY] = params.logic_delay_s
    constants[RESTART_DELAY] = params.restart_delay_s
    constants[DETECTOR_OFFSET] = params.detector_offset_s
    if noise:
        # a divider or clock path edge that moves is a sampling instant that moves the other way
        constants[DETECTOR_SIGMA] = math.sqrt(params.detector_sigma_s ** 2 + params.detector_noise_s ** 2
                                              + params.divider_jitter_s ** 2 + params.clock_path_jitter_s ** 2)
        constants[DCO_SIGMA] = params.dco_period_jitter_s
        constants[REFERENCE_SIGMA] = params.reference_jitter_s
    return constants


@dataclass
class CycleResult:
    early: int
    fcnt_edges: np.ndarray
    phase_error_s: float
    fcnt_total: int
    fdiv_edges: np.ndarray
    reference_s: float
    next_reference_s: float


class Analog:
    """DCO, dividers and detector between two reference edges.

    start_phase_s: with the DCO running in the first call, the lead of the
    divider's rising edge on reference edge 0; with the DCO off, the delay
    from its first enable to its first edge, modulo its period. Later enables
    start at a random phase. first_cycle is the index of the reference edge
    at which the first call begins."""

    def __init__(self, params, seed, temperature=None, start_phase_s=0.0, noise=True, first_cycle=0):
        self.params = params
        self.tuning = Tuning(params)
        self.temperature = params.temp if temperature is None else temperature
        self.constants = constants_of(params, noise)
        self.flicker = flicker_poles(params) if noise else np.zeros((3, 0))
        self.state = np.zeros(FLOAT_STATE)
        self.counts = np.zeros(INT_STATE, dtype=np.int64)
        self.counts[SEED] = seed
        self.counts[CYCLE] = first_cycle
        self.state[START_PHASE] = start_phase_s
        self.state[T_NOW] = reference_edge(self.constants, seed, first_cycle, 0.0)
        self.fcnt_out = np.zeros(EDGE_BUFFER)
        self.fdiv_out = np.zeros(EDGE_BUFFER)
        self.lane_out = np.zeros(EDGE_BUFFER)
        self.sizes = np.zeros(4, dtype=np.int64)

    @property
    def reference_s(self):
        return float(self.state[T_NOW])

    def cycle(self, band, fine, dco_en, div_rstb, temperature=None, perturbation_s=0.0):
        """One reference cycle with the codes presented after the present
        edge. perturbation_s moves the next reference edge."""
        temperature = self.temperature if temperature is None else temperature
        start = float(self.state[T_NOW])
        early, error = analog_cycle(self.state, self.counts, self.flicker, self.constants, self.tuning.tables,
                                    float(band), float(fine), int(dco_en), int(div_rstb), float(temperature),
                                    float(perturbation_s), self.fcnt_out, self.fdiv_out, self.sizes,
                                    self.lane_out)
        return CycleResult(early=int(early), fcnt_edges=self.fcnt_out[:self.sizes[0]].copy(),
                           phase_error_s=float(error), fcnt_total=int(self.counts[FCNT_TOTAL]),
                           fdiv_edges=self.fdiv_out[:self.sizes[1]].copy(), reference_s=start,
                           next_reference_s=float(self.state[T_NOW]))
