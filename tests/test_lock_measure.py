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
    first = figures_of(*settled_case([30, -45, 5] + [1, -1] * 40))
    second = figures_of(*settled_case([-45, 30, 5] + [1, -1] * 40))
    assert first.peak_error_ps == pytest.approx(45)
    assert second.peak_error_ps == pytest.approx(45)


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

def check_case(first_ps=20.0, drop_ps=0.4, start_code=235.5, codes=None, early=None, cycles=10):
    """A start with the divider 20 ps ahead that the loop pulls in by drop_ps a cycle,
    its code two below the start, every decision early."""
    errors = (first_ps - drop_ps * np.arange(cycles + 1)) * 1e-12
    codes = np.full(cycles + 1, start_code - 2.0) if codes is None else np.asarray(codes, dtype=float)
    early = np.ones(cycles + 1, dtype=int) if early is None else np.asarray(early)
    counts = np.full(cycles, measure.FCNT_PER_REFERENCE)
    return errors, early, counts, codes


def test_a_check_that_pulls_in_the_right_way_passes():
    result = measure.check_figures(*check_case(), start_code=235.5)
    assert result.ok == 1
    assert result.cycles == 10
    assert result.code_move_codes == pytest.approx(2.0)
    assert result.error_drop_ps == pytest.approx(4.0)
    assert result.decided_cycles == 10 and result.wrong_decisions == 0 and result.fcnt_bad_cycles == 0


def test_a_check_with_the_divider_behind_wants_late_decisions_and_a_rising_code():
    errors, _, counts, _ = check_case()
    errors = -errors
    late = -np.ones(11, dtype=int)
    up = np.full(11, 237.5)
    assert measure.check_figures(errors, late, counts, up, 235.5).ok == 1
    # the same run with early decisions or a falling code has the wrong sign
    assert measure.check_figures(errors, -late, counts, up, 235.5).wrong_decisions == 10
    falling = measure.check_figures(errors, late, counts, np.full(11, 233.5), 235.5)
    assert falling.ok == 0 and falling.code_move_codes == pytest.approx(-2.0)


def test_a_code_that_moves_the_wrong_way_fails():
    errors, early, counts, _ = check_case()
    result = measure.check_figures(errors, early, counts, np.full(11, 237.5), 235.5)
    assert result.ok == 0 and result.code_move_codes < 0


def test_an_error_that_grows_fails():
    result = measure.check_figures(*check_case(drop_ps=-0.4), start_code=235.5)
    assert result.ok == 0 and result.error_drop_ps == pytest.approx(-4.0)


def test_a_wrong_count_or_decision_fails():
    errors, early, counts, codes = check_case()
    counts[7] = 5
    assert measure.check_figures(errors, early, counts, codes, 235.5).fcnt_bad_cycles == 1
    assert measure.check_figures(errors, early, counts, codes, 235.5).ok == 0
    errors, early, counts, codes = check_case()
    early[3] = -1
    result = measure.check_figures(errors, early, counts, codes, 235.5)
    assert result.ok == 0 and result.wrong_decisions == 1


def test_decisions_near_zero_error_are_not_held_to_a_sign():
    # from 20 ps down by 2 ps a cycle: the errors of cycles 8 and 9 are 4 and 2 ps
    errors, early, counts, codes = check_case(drop_ps=2.0)
    early[8:] = -1
    result = measure.check_figures(errors, early, counts, codes, 235.5)
    assert result.decided_cycles == 8 and result.wrong_decisions == 0 and result.ok == 1


def test_only_the_first_cycles_count():
    errors, early, counts, codes = check_case(cycles=14)
    counts[12] = 0
    assert measure.check_figures(errors, early, counts, codes, 235.5).ok == 1


def test_a_short_garbled_or_undecided_check_raises():
    errors, early, counts, codes = check_case()
    with pytest.raises(MeasureError):
        measure.check_figures(errors[:10], early[:10], counts, codes[:10], 235.5)
    with pytest.raises(MeasureError):
        measure.check_figures(errors, early[:5], counts, codes, 235.5)
    codes[4] = np.nan
    with pytest.raises(MeasureError):
        measure.check_figures(errors, early, counts, codes, 235.5)
    errors, early, counts, codes = check_case(first_ps=2.0, drop_ps=0.1)
    with pytest.raises(MeasureError):
        measure.check_figures(errors, early, counts, codes, 235.5)
