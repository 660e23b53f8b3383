import numpy as np
import pytest

import measure
from measure import MeasureError

PERIOD = 4e-9


def square(edges_up, edges_down, stop, step=1e-12, low=0.0, high=0.7, ramp=20e-12):
    time = np.arange(0.0, stop, step)
    voltage = np.full_like(time, low)
    for up, down in zip(edges_up, edges_down):
        rise = np.clip((time - up) / ramp + 0.5, 0, 1)
        fall = np.clip((time - down) / ramp + 0.5, 0, 1)
        voltage += (high - low) * (rise - fall)
    return time, voltage


def test_crossings_known_edges():
    time, voltage = square([1e-9, 5e-9], [3e-9, 7e-9], 9e-9)
    assert measure.crossings(time, voltage, 0.35) == pytest.approx([1e-9, 5e-9], abs=1e-14)
    assert measure.crossings(time, voltage, 0.35, rising=False) == pytest.approx([3e-9, 7e-9], abs=1e-14)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1e-12, 2e-12])
    voltage = np.array([0.0, 0.2, 0.6])
    assert measure.crossings(time, voltage, 0.35)[0] == pytest.approx(1.375e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.35)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.35)


def test_phase_error_sign_and_size():
    reference = np.array([1e-9, 5e-9, 9e-9]) + 20e-12
    leading = np.array([1e-9, 5e-9, 9e-9])
    lagging = np.array([1e-9, 5e-9, 9e-9]) + 50e-12
    assert measure.phase_errors(reference, leading, PERIOD) == pytest.approx([20e-12] * 3)
    assert measure.phase_errors(reference, lagging, PERIOD) == pytest.approx([-30e-12] * 3)


def test_phase_error_catches_a_factor_of_two():
    reference = np.array([1e-9, 5e-9])
    divider = np.array([1e-9, 5e-9]) - np.array([10e-12, 20e-12])
    errors = measure.phase_errors(reference, divider, PERIOD)
    assert errors[1] == pytest.approx(2 * errors[0])
    assert errors[1] != pytest.approx(errors[0])


def test_phase_error_needs_a_divider_edge_nearby():
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9, 5e-9], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [], PERIOD)


def test_edges_per_cycle():
    reference = np.array([0.0, 4e-9, 8e-9])
    fcnt = np.concatenate([np.arange(6) * PERIOD / 6 + 0.1e-9, np.arange(5) * PERIOD / 5 + 4.1e-9])
    assert list(measure.edges_per_cycle(fcnt, reference)) == [6, 5]


def test_decisions_follow_the_level():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    voltage = np.array([0.7, 0.7, 0.0, 0.0])
    assert list(measure.decisions(time, voltage, [0.5e-9, 2.5e-9], 0.35)) == [1, -1]


START_CODE = 258
STEP = 2.0


def settled_case(errors_ps, early=None):
    """Reference edges, errors, decisions, fcnt counts and fine codes of a run whose
    code falls from the start code by the start step once the error is in the window."""
    count = len(errors_ps)
    reference = np.arange(count) * PERIOD
    if early is None:
        early = np.where(np.asarray(errors_ps) > 0, 1, -1)
    fcnt = np.full(count - 1, 6)
    codes = np.where(np.abs(np.asarray(errors_ps)) > 10, START_CODE, START_CODE - STEP)
    return reference, np.asarray(errors_ps) * 1e-12, np.asarray(early), fcnt, codes


def figures_of(reference, errors, early, fcnt, codes, start_code=START_CODE, step=STEP):
    return measure.lock_figures(reference, errors, early, fcnt, codes, start_time=0.0,
                                start_code=start_code, start_step_codes=step)


def test_lock_holds_with_both_decisions():
    errors = [20, 25, 15, 5] + [2, -2] * 40
    figures = figures_of(*settled_case(errors))
    assert figures.locked == 1
    assert figures.settle_ns == pytest.approx(3 * 4.0)
    assert figures.peak_error_ps == pytest.approx(25)
    assert figures.initial_error_ps == pytest.approx(20)


def test_peak_error_picks_the_worst_in_both_orders():
    first = figures_of(*settled_case([0, 30, -45, 5] + [1, -1] * 40))
    second = figures_of(*settled_case([0, -45, 30, 5] + [1, -1] * 40))
    assert first.peak_error_ps == pytest.approx(45)
    assert second.peak_error_ps == pytest.approx(45)


def test_peak_error_leaves_out_the_start_cycle():
    # a placed start of 20 ps, then a step response that peaks at 13 ps
    figures = figures_of(*settled_case([20, 13, 11, 6] + [1, -1] * 40))
    assert figures.peak_error_ps == pytest.approx(13)
    assert measure.peak_error([-20, 6.5, -13]) == pytest.approx(13)
    assert measure.peak_error([-20, -13, 6.5]) == pytest.approx(13)
    with pytest.raises(MeasureError):
        measure.peak_error([20])


def test_a_frozen_loop_is_not_locked():
    drifting = list(20 - 0.67 * np.arange(100))
    reference, errors, _, fcnt, codes = settled_case(drifting)
    figures = figures_of(reference, errors, np.ones(100), fcnt, codes)
    assert figures.locked == 0


def test_one_sided_decisions_are_not_locked():
    reference, errors, _, fcnt, codes = settled_case([20] + [3] * 80)
    figures = figures_of(reference, errors, np.ones(81), fcnt, codes)
    assert figures.hold_cycles == 80
    assert figures.locked == 0


def test_short_hold_is_not_locked():
    figures = figures_of(*settled_case([20] * 40 + [1, -1] * 30))
    assert figures.hold_cycles == 60
    assert figures.locked == 0


def test_a_missed_fcnt_edge_is_not_locked():
    reference, errors, early, fcnt, codes = settled_case([5] + [1, -1] * 40)
    fcnt[30] = 7
    figures = figures_of(reference, errors, early, fcnt, codes)
    assert figures.fcnt_bad_cycles == 1
    assert figures.locked == 0


def test_error_outside_at_the_end_never_settles():
    figures = figures_of(*settled_case([1, -1] * 40 + [12]))
    assert figures.locked == 0
    assert np.isnan(figures.settle_ns)


def test_lock_figures_reject_mismatched_lengths():
    reference, errors, early, fcnt, codes = settled_case([1, -1] * 40)
    with pytest.raises(MeasureError):
        figures_of(reference, errors[:-1], early, fcnt, codes)
    with pytest.raises(MeasureError):
        figures_of(reference, errors, early, fcnt[:-1], codes)
    with pytest.raises(MeasureError):
        figures_of(reference, errors, early, fcnt, codes[:-1])
    garbled = codes.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        figures_of(reference, errors, early, fcnt, garbled)


def test_integrator_move_known_answer():
    errors = [20, 15] + [2, -2] * 40
    reference, errors, early, fcnt, _ = settled_case(errors)
    codes = np.array([258, 258] + [256, 257] * 40, dtype=float)
    figures = figures_of(reference, errors, early, fcnt, codes, step=1.5)
    assert figures.integrator_move_codes == pytest.approx(1.5)
    assert figures.locked == 1


def test_a_loop_whose_integrator_never_moves_is_not_locked():
    reference, errors, early, fcnt, codes = settled_case([20, 15] + [2, -2] * 40)
    figures = figures_of(reference, errors, early, fcnt, np.full_like(codes, START_CODE))
    assert figures.integrator_move_codes == pytest.approx(0.0)
    assert figures.locked == 0


def test_a_move_of_twice_the_step_or_of_the_wrong_sign_is_not_locked():
    reference, errors, early, fcnt, codes = settled_case([20, 15] + [2, -2] * 40)
    doubled = np.where(codes < START_CODE, START_CODE - 2 * STEP, START_CODE)
    assert figures_of(reference, errors, early, fcnt, doubled).locked == 0
    raised = np.where(codes < START_CODE, START_CODE + STEP, START_CODE)
    figures = figures_of(reference, errors, early, fcnt, raised)
    assert figures.integrator_move_codes == pytest.approx(-STEP)
    assert figures.locked == 0
    # a start below the target: the code must rise by the step
    assert figures_of(reference, errors, early, fcnt, raised, step=-STEP).locked == 1


def test_integrator_move_counts_only_the_settled_cycles():
    codes = np.array([300, 280, 256, 256, 256, 256])
    assert measure.integrator_move(codes, 2, 258) == pytest.approx(2.0)
    assert measure.integrator_move(codes, 0, 258) == pytest.approx(258 - np.mean(codes))
    assert np.isnan(measure.integrator_move(codes, None, 258))


# the transistor check of the two-run form

# a frequency step above 6 GHz from zero phase error: the error grows, then
# turns as the integrator takes the step back
TRAJECTORY_PS = np.array([0.0, 2.0, 3.5, 4.5, 5.0, 5.2, 5.0, 4.5, 3.8, 3.0, 2.2])
START = 235.6
# the second half (edges 6 to 10) averages 235.2, 0.4 below the start
CODES = np.array([235, 236, 235, 236, 236, 235, 235, 235, 236, 235, 235], dtype=float)


def check_case(shift_ps=0.3, codes=CODES, early=None, trajectory=TRAJECTORY_PS, cycles=10):
    """A check that runs shift_ps off the trajectory, its decisions the error's sign."""
    errors = (trajectory + shift_ps) * 1e-12
    early = np.where(errors > 0, 1, -1) if early is None else np.asarray(early)
    counts = np.full(cycles, measure.FCNT_PER_REFERENCE)
    return errors, early, counts, np.asarray(codes, dtype=float)


def check(errors, early, counts, codes, start=START, trajectory=TRAJECTORY_PS, sign=1):
    return measure.check_figures(errors, early, counts, codes, start, np.asarray(trajectory) * 1e-12, sign)


def test_a_check_that_grows_then_shrinks_with_its_trajectory_passes():
    result = check(*check_case())
    assert result.ok == 1
    assert result.cycles == 10
    assert result.code_move_codes == pytest.approx(0.4)
    assert result.trajectory_difference_ps == pytest.approx(0.3)
    assert result.trajectory_tolerance_ps == pytest.approx(1.0 + 0.25 * 5.2)
    # edges 2 to 9 lie at 3 ps or more after the 0.3 ps shift
    assert result.decided_cycles == 8 and result.wrong_decisions == 0 and result.fcnt_bad_cycles == 0


def test_the_trajectory_tolerance_is_a_floor_and_a_share_of_the_excursion():
    assert measure.trajectory_tolerance([0.0, -8.0, 4.0]) == pytest.approx(3.0)
    assert measure.trajectory_tolerance([0.0, 4.0, -8.0]) == pytest.approx(3.0)
    assert measure.trajectory_tolerance([0.0, 0.0]) == pytest.approx(1.0)


def test_a_check_that_leaves_the_trajectory_fails():
    tolerance = 1.0 + 0.25 * 5.2
    assert check(*check_case(shift_ps=tolerance - 0.05)).ok == 1
    result = check(*check_case(shift_ps=tolerance + 0.05))
    assert result.ok == 0 and result.trajectory_difference_ps == pytest.approx(tolerance + 0.05)
    # twice the trajectory, and a single cycle off by more than the tolerance
    errors, early, counts, codes = check_case(shift_ps=0.0)
    assert check(2 * errors, early, counts, codes).ok == 0
    errors[7] += (tolerance + 0.1) * 1e-12
    assert check(errors, early, counts, codes).ok == 0


def test_a_check_of_the_opposite_sign_fails():
    errors, early, counts, codes = check_case(shift_ps=0.0)
    result = check(-errors, -early, counts, codes)
    assert result.ok == 0 and result.trajectory_difference_ps == pytest.approx(2 * 5.2)


def test_a_code_that_moves_the_wrong_way_fails():
    raised = 2 * START - CODES
    result = check(*check_case(codes=raised))
    assert result.ok == 0 and result.code_move_codes == pytest.approx(-0.4)
    # the same rising code is the right way for a start below 6 GHz
    errors, early, counts, _ = check_case(shift_ps=0.0)
    below = check(-errors, -early, counts, raised, trajectory=-TRAJECTORY_PS, sign=-1)
    assert below.ok == 1 and below.code_move_codes == pytest.approx(0.4)
    # and a falling one the wrong way there
    assert check(-errors, -early, counts, CODES, trajectory=-TRAJECTORY_PS, sign=-1).ok == 0


def test_the_first_half_of_the_codes_cannot_flip_the_move():
    # a detector offset near the zero-error start turns the first decisions
    # the wrong way and raises the code for a few cycles
    codes = CODES.copy()
    codes[1:6] = 237
    early = np.array([-1, -1, 1, 1, 1, 1, 1, 1, 1, 1, 1])
    errors, _, counts, _ = check_case()
    errors[:2] = np.array([0.3, 1.8]) * 1e-12
    result = check(errors, early, counts, codes)
    assert result.ok == 1 and result.code_move_codes == pytest.approx(0.4)
    assert measure.code_move(codes, START, 1) == pytest.approx(0.4)


def test_a_wrong_count_or_decision_fails():
    errors, early, counts, codes = check_case()
    counts[7] = 5
    result = check(errors, early, counts, codes)
    assert result.fcnt_bad_cycles == 1 and result.ok == 0
    errors, early, counts, codes = check_case()
    early[4] = -1
    result = check(errors, early, counts, codes)
    assert result.ok == 0 and result.wrong_decisions == 1


def test_decisions_near_zero_error_are_not_held_to_a_sign():
    errors, early, counts, codes = check_case()
    # edges 0 and 1 lie at 0.3 and 2.3 ps, inside the offset bound and its margin
    early[:2] = -1
    result = check(errors, early, counts, codes)
    assert result.decided_cycles == 8 and result.wrong_decisions == 0 and result.ok == 1


def test_a_check_with_no_decision_beyond_the_offset_fails():
    small = TRAJECTORY_PS / 2
    result = check(*check_case(trajectory=small), trajectory=small)
    assert result.decided_cycles == 0 and result.ok == 0


def test_only_the_first_cycles_count():
    trajectory = np.concatenate([TRAJECTORY_PS, [1.0, 0.0, -1.0, -2.0]])
    codes = np.concatenate([CODES, [240, 240, 240, 240]])
    errors, early, counts, codes = check_case(codes=codes, trajectory=trajectory, cycles=14)
    counts[12] = 0
    errors[13] = 40e-12
    assert check(errors, early, counts, codes, trajectory=trajectory).ok == 1


def test_a_short_garbled_or_missing_check_raises():
    errors, early, counts, codes = check_case()
    with pytest.raises(MeasureError):
        check(errors[:10], early[:10], counts, codes[:10])
    with pytest.raises(MeasureError):
        check(errors, early[:5], counts, codes)
    with pytest.raises(MeasureError):
        check(errors, early, counts[:9], codes)
    with pytest.raises(MeasureError):
        check(errors, early, counts, codes, trajectory=TRAJECTORY_PS[:10])
    garbled = codes.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        check(errors, early, counts, garbled)
    garbled = errors.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        check(garbled, early, counts, codes)
    with pytest.raises(MeasureError):
        check(errors, early, counts, codes, trajectory=np.full(11, np.nan))
    undecided = early.copy()
    undecided[2] = 0
    with pytest.raises(MeasureError):
        check(errors, undecided, counts, codes)
    with pytest.raises(MeasureError):
        check(errors, early, counts, codes, sign=0)


def test_sign_change_rate_known_answer():
    assert measure.sign_change_rate([1, 1, -1, -1, 1]) == pytest.approx(0.5)
    assert measure.sign_change_rate([1, -1, 1, -1, 1]) == pytest.approx(1.0)
    assert measure.sign_change_rate([-1] * 5) == 0.0
    with pytest.raises(MeasureError):
        measure.sign_change_rate([1])
