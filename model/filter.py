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
WINDOW_END = 15
WINDOW_DONE = 16
CORRELATION_DONE = 17
STATE_SIZE = 18

BETA_MAX = 32767
LFSR_RESET = 0xACE1

# servo constants, as in the RTL package
SERVO_TARGET = 72
SERVO_LOW_SHIFT = 2
SERVO_HIGH_SHIFT = 3
ALPHA_MAX = (1 << 18) - 1

# servo gears from a gain count: gears 0 to 5 run one window each at four
# times the dither and step beta by eighths of itself, shifted down by
# SERVO_GAIN_SHIFT; gear 6 is the settled servo, a 64th of beta a window.
# The fast gears' target is SERVO_FAST_GAIN sixteenths of the register's
# at their window length, where four times the dither raises the
# correlation about 2.9 times at the settled gain
SERVO_FINAL_GEAR = 6
SERVO_FINAL_SHIFT = 6
SERVO_FAST_GAIN = 46
SERVO_WINDOW_LOG = np.array([9, 9, 9, 10, 10, 11, 12], dtype=np.int64)
SERVO_GAIN_SHIFT = np.array([0, 0, 1, 1, 2, 3, 3], dtype=np.int64)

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
def servo_beta(beta, counted, request, gear=SERVO_FINAL_GEAR):
    """Beta after a servo request, within a quarter and eight times the
    counted beta. In the last gear the request is +1 or -1 and the step a
    64th of beta; in a fast gear it is a size of 1, 2 or 4 with its sign,
    and the step that many eighths of beta shifted down by the gear."""
    low = max(counted >> SERVO_LOW_SHIFT, 1)
    high = min(counted << SERVO_HIGH_SHIFT, BETA_MAX)
    if gear == SERVO_FINAL_GEAR:
        step = max(beta >> SERVO_FINAL_SHIFT, 1)
    else:
        size = abs(request)
        step = (((beta >> 1) if size & 4 else 0) + ((beta >> 2) if size & 2 else 0)
                + ((beta >> 3) if size & 1 else 0)) >> SERVO_GAIN_SHIFT[gear]
    if request > 0:
        return min(beta + step, high)
    if request < 0:
        return low if beta < step or beta - step < low else beta - step
    return beta


@njit(cache=True)
def servo_error(correlation, target):
    """A fast gear's request: the correlation's error against the larger of
    it and the target, as a size of 4 from 6/16, 2 from 3/16 and 1 from
    1/16, positive for a beta too small."""
    error = target - correlation
    scale = max(correlation, target)
    size = 0
    if abs(error) * 16 >= 6 * scale:
        size = 4
    elif abs(error) * 16 >= 3 * scale:
        size = 2
    elif abs(error) * 16 >= scale:
        size = 1
    return size if error > 0 else -size


@njit(cache=True)
def servo_gear_next(gear):
    """Each window's end moves a fast gear on to the next."""
    return min(gear + 1, SERVO_FINAL_GEAR)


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
def window_ended(state):
    """Whether the servo's window ended on the last edge."""
    return state[WINDOW_END] == 1


@njit(cache=True)
def filter_reversal(state, early_captured):
    """The reversal output ahead of an edge: a valid decision that differs
    from the one taken on the edge before."""
    return int(state[DECISION_VALID] == 1 and (early_captured & 1) != state[EARLY_LAST])


@njit(cache=True)
def filter_edge(state, early_captured, run, gear, track_beta, track_alpha, load, load_fine,
                hold_integral=0, servo=0, servo_target=SERVO_TARGET, servo_gear=SERVO_FINAL_GEAR):
    """One edge; returns the servo's request, positive for a larger beta,
    negative for a smaller one, 0 for none. The servo gear sets the window,
    the dither and the target."""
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

    # the window that ended on the edge before is judged on this one, with
    # the gear and target in force now
    fast = servo_gear != SERVO_FINAL_GEAR
    window_log = SERVO_WINDOW_LOG[servo_gear]
    gain = SERVO_FAST_GAIN if fast else 16
    target = ((servo_target & 0xFF) * gain) >> (14 - window_log)
    state[WINDOW_END] = state[WINDOW_DONE]
    if state[WINDOW_DONE] == 1:
        done = state[CORRELATION_DONE]
        if not fast:
            if done > target:
                request = -1
            elif done < target:
                request = 1
        else:
            request = servo_error(done, target)
    state[WINDOW_DONE] = 0

    if dither_active:
        lfsr = state[LFSR]
        size = 7 if fast else 5
        dither = (beta << size) if (lfsr & 1) else -(beta << size)
        sample = (state[DITHER_VALID] >> 1) & 1 == 1
        older = (state[DITHER_PIPE] >> 1) & 1
        correlation_next = state[CORRELATION] + (1 if early_captured == older else -1)
        window_end = sample and state[SAMPLES] + 1 == 1 << window_log
        if window_end:
            state[WINDOW_DONE] = 1
            state[CORRELATION_DONE] = correlation_next
        state[LFSR] = (((lfsr ^ (lfsr >> 2) ^ (lfsr >> 3) ^ (lfsr >> 5)) & 1) << 15) | (lfsr >> 1)
        state[DITHER_PIPE] = ((state[DITHER_PIPE] << 1) & 2) | (lfsr & 1)
        state[DITHER_VALID] = ((state[DITHER_VALID] << 1) & 2) | 1
        if window_end:
            state[CORRELATION] = 0
            state[SAMPLES] = 0
        elif sample:
            state[CORRELATION] = correlation_next
            state[SAMPLES] = (state[SAMPLES] + 1) & 0xFFF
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
