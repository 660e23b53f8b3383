"""Loop filter twin, bit-exact to the okapi_loop_filter RTL.

The state is an int64 array so that numba loops can carry it. Each call of
filter_edge is one rising reference edge; the decision it takes is the one
the RTL captured on the falling edge before it.
"""

import numpy as np
from numba import njit

FRACTION = 14
INTEGRATOR_MAX = (1 << 23) - 1
FINE_MAX = 511

INTEGRATOR = 0
FINE = 1
GEAR_LAST = 2
DECISION_VALID = 3
EARLY_LAST = 4
REVERSALS = 5
TURN_LAST = 6
TURN_PREVIOUS = 7
RESIDUE = 8
RUN_COUNT = 9
LFSR = 10
DITHER_PIPE = 11
DITHER_VALID = 12
CORRELATION = 13
SAMPLES = 14
STATE_SIZE = 15

BETA_MAX = 32767
LFSR_RESET = 0xACE1

# servo constants, as in the RTL package
SERVO_WINDOW = 1024
SERVO_TARGET = 72
SERVO_SHIFT = 5
SERVO_LOW_SHIFT = 2
SERVO_HIGH_SHIFT = 3
ALPHA_MAX = (1 << 18) - 1

# a run of this many equal decisions in the tracking gear multiplies alpha by
# 2^SLEW_SHIFT, so that the integrator outruns a temperature drift
SLEW_RUN = 16
SLEW_SHIFT = 2

# acquisition gear k shifts the tracking beta up by 8 - 2k
GEAR_SHIFT = np.array([8, 6, 4, 0], dtype=np.int64)


@njit(cache=True)
def gear_gains(gear, track_beta, track_alpha):
    """Beta (8 fractional bits) and alpha (14 fractional bits) of a gear."""
    gear = gear & 3
    track_beta = track_beta & 0x7FFF
    if gear == 3:
        return track_beta, track_alpha & 0x3FFFF
    beta = min(track_beta << GEAR_SHIFT[gear], BETA_MAX)
    return beta, 4 * beta


@njit(cache=True)
def tracking_alpha(beta, shift):
    """Tracking alpha of a beta, (beta << 6) >> shift within 1 and ALPHA_MAX."""
    return min(max((beta << 6) >> (shift & 0xF), 1), ALPHA_MAX)


@njit(cache=True)
def servo_beta(beta, counted, request):
    """Beta after a servo request (+1 larger, -1 smaller), a 32nd of beta a
    step, within a quarter and eight times the counted beta."""
    step = max(beta >> SERVO_SHIFT, 1)
    low = max(counted >> SERVO_LOW_SHIFT, 1)
    high = min(counted << SERVO_HIGH_SHIFT, BETA_MAX)
    if request > 0:
        return min(beta + step, high)
    if request < 0:
        return low if beta < step or beta - step < low else beta - step
    return beta


@njit(cache=True)
def filter_state(reset_fine=256):
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    state[INTEGRATOR] = reset_fine << FRACTION
    state[FINE] = reset_fine
    state[LFSR] = LFSR_RESET
    return state


@njit(cache=True)
def filter_fine(state):
    return state[FINE]


@njit(cache=True)
def filter_integrator(state):
    return state[INTEGRATOR]


@njit(cache=True)
def filter_integer(state):
    """Integrator[22:14], the code the drift tracking watches."""
    return state[INTEGRATOR] >> FRACTION


@njit(cache=True)
def filter_reversal(state, early_captured):
    """The reversal output ahead of an edge: a valid decision that differs
    from the one taken on the edge before."""
    return int(state[DECISION_VALID] == 1 and (early_captured & 1) != state[EARLY_LAST])


@njit(cache=True)
def filter_edge(state, early_captured, run, gear, track_beta, track_alpha, load, load_fine,
                hold_integral=0, servo=0, servo_target=SERVO_TARGET):
    """One edge; returns the servo's request, +1 for a larger beta, -1 for a
    smaller one, 0 for none."""
    gear = gear & 3
    early_captured = early_captured & 1

    beta, alpha = gear_gains(gear, track_beta, track_alpha)

    shift = gear != state[GEAR_LAST]
    reversal = state[DECISION_VALID] == 1 and early_captured != state[EARLY_LAST]
    if state[DECISION_VALID] == 1 and not reversal:
        run_count = min(state[RUN_COUNT] + 1, SLEW_RUN)
    else:
        run_count = 1
    if gear == 3 and run_count == SLEW_RUN:
        alpha = alpha << SLEW_SHIFT

    # floor of the mean of the last two turning points
    turn_last = state[TURN_LAST]
    turn_previous = state[TURN_PREVIOUS]
    turn_mean = (turn_last >> 1) + (turn_previous >> 1) + (turn_last & turn_previous & 1)

    integrator = state[INTEGRATOR]
    base = turn_mean if (shift and state[REVERSALS] == 2) else integrator

    if early_captured:
        integrator_sum = base - alpha
    else:
        integrator_sum = base + alpha
    if hold_integral:
        integrator_next = integrator
    elif integrator_sum < 0:
        integrator_next = 0
    elif integrator_sum > INTEGRATOR_MAX:
        integrator_next = INTEGRATOR_MAX
    else:
        integrator_next = integrator_sum

    # servo: a dither of half the proportional step, and the decision two
    # edges after it
    dither_active = servo != 0 and run != 0 and gear == 3 and load == 0
    dither = 0
    request = 0
    if dither_active:
        lfsr = state[LFSR]
        dither = (beta << 5) if (lfsr & 1) else -(beta << 5)
        sample = (state[DITHER_VALID] >> 1) & 1 == 1
        older = (state[DITHER_PIPE] >> 1) & 1
        correlation_next = state[CORRELATION] + (1 if early_captured == older else -1)
        window_end = sample and state[SAMPLES] + 1 == SERVO_WINDOW
        if window_end:
            if correlation_next > (servo_target & 0xFF):
                request = -1
            elif correlation_next < (servo_target & 0xFF):
                request = 1
        state[LFSR] = (((lfsr ^ (lfsr >> 2) ^ (lfsr >> 3) ^ (lfsr >> 5)) & 1) << 15) | (lfsr >> 1)
        state[DITHER_PIPE] = ((state[DITHER_PIPE] << 1) & 2) | (lfsr & 1)
        state[DITHER_VALID] = ((state[DITHER_VALID] << 1) & 2) | 1
        if window_end:
            state[CORRELATION] = 0
            state[SAMPLES] = 0
        elif sample:
            state[CORRELATION] = correlation_next
            state[SAMPLES] += 1
    else:
        state[DITHER_VALID] = 0
        state[CORRELATION] = 0
        state[SAMPLES] = 0

    if early_captured:
        fine_sum = integrator_next - (beta << 6) + dither
    else:
        fine_sum = integrator_next + (beta << 6) + dither
    # first-order sigma-delta on the fraction, cleared at either rail
    dithered = fine_sum + state[RESIDUE]
    if dithered < 0:
        fine_next = 0
        residue_next = 0
    elif dithered > INTEGRATOR_MAX:
        fine_next = FINE_MAX
        residue_next = 0
    else:
        fine_next = dithered >> FRACTION
        residue_next = dithered & ((1 << FRACTION) - 1)

    if load:
        load_fine = load_fine & 0x1FF
        state[INTEGRATOR] = load_fine << FRACTION
        state[FINE] = load_fine
        state[GEAR_LAST] = gear
        state[DECISION_VALID] = 0
        state[REVERSALS] = 0
        state[RESIDUE] = 0
        state[RUN_COUNT] = 0
        return request

    state[GEAR_LAST] = gear
    if run:
        state[INTEGRATOR] = integrator_next
        state[FINE] = fine_next
        state[RESIDUE] = residue_next
        state[RUN_COUNT] = run_count
        state[DECISION_VALID] = 1
        state[EARLY_LAST] = early_captured
        if shift:
            state[REVERSALS] = 0
        elif reversal:
            state[TURN_PREVIOUS] = turn_last
            state[TURN_LAST] = integrator
            if state[REVERSALS] != 2:
                state[REVERSALS] += 1
    elif shift:
        state[DECISION_VALID] = 0
        state[REVERSALS] = 0
    return request
