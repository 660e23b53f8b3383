"""Figures of the closed-loop lock run, from its waveforms."""

from dataclasses import dataclass

import numpy as np

WINDOW_PS = 10.0
HOLD_CYCLES = 64
FCNT_PER_REFERENCE = 6
# after settling, the fine code must have moved from the start code by the
# start step within this many codes, so that a loop whose integrator never
# moves (its proportional path alone holding the window) is not locked
MOVE_TOLERANCE_CODES = 1.0
# the transistor check of the two-run form: reference cycles from the start
CHECK_CYCLES = 10
# the detector's offset may reach 2 ps (ss, wire scale 2), so a decision is held
# to the error's sign only 1 ps beyond that
OFFSET_BOUND_PS = 2.0
DECIDED_PS = 3.0
# the check may leave the settling run's trajectory by the open-loop read
# (0.02 MHz, 0.13 ps over ten cycles), the placement on each run's own held
# edge, and the behavioural law's step near the start code against the
# bank's (5% of a code); the ring's slower answer to each code change grows
# with the trajectory itself, hence the share
TRAJECTORY_FLOOR_PS = 1.0
TRAJECTORY_SHARE = 0.25


class MeasureError(ValueError):
    pass


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and voltage must be arrays of equal length, two points at least")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference_edges, divider_edges, period):
    """Reference edge time minus the nearest divider edge: positive when the divider leads."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size == 0:
        raise MeasureError("the divider has no rising edge")
    nearest = np.searchsorted(divider_edges, reference_edges)
    before = divider_edges[np.clip(nearest - 1, 0, divider_edges.size - 1)]
    after = divider_edges[np.clip(nearest, 0, divider_edges.size - 1)]
    chosen = np.where(np.abs(reference_edges - before) <= np.abs(after - reference_edges), before, after)
    errors = reference_edges - chosen
    if np.any(np.abs(errors) > period / 2):
        worst = float(np.max(np.abs(errors)))
        raise MeasureError(f"a reference edge has no divider edge within half a period ({worst:.3e} s)")
    return errors


def edges_per_cycle(edges, window_starts):
    """Edges counted in each interval between consecutive window starts.

    In lock the fcnt edges line up with the reference edges, so the windows
    should start half an fcnt period after them to count each edge once.
    """
    counts = np.histogram(np.asarray(edges, dtype=float), bins=np.asarray(window_starts, dtype=float))[0]
    return counts


def decisions(time, voltage, sample_times, level):
    """Detector output at each sample time: +1 for early, -1 for late."""
    values = np.interp(sample_times, time, voltage)
    return np.where(values >= level, 1, -1)


@dataclass
class LockFigures:
    locked: int
    settle_ns: float
    peak_error_ps: float
    initial_error_ps: float
    hold_cycles: int
    early_in_hold: int
    late_in_hold: int
    fcnt_bad_cycles: int
    cycles: int
    integrator_move_codes: float


def settle_index(errors_ps, window_ps=WINDOW_PS):
    """First cycle from which every later error lies within the window, or None."""
    outside = np.nonzero(np.abs(np.asarray(errors_ps)) > window_ps)[0]
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + 1
    return last if last < len(errors_ps) else None


def peak_error(errors):
    """Largest error magnitude after the start cycle, which holds the placed start."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise MeasureError("no cycle after the start")
    return float(np.max(np.abs(errors[1:])))


def integrator_move(codes, index, start_code):
    """Start code minus the mean fine code from the settling cycle on: how far
    the integrator has taken the code, positive for a code lowered."""
    codes = np.asarray(codes, dtype=float)
    if index is None or index >= len(codes):
        return float("nan")
    return float(start_code - np.mean(codes[index:]))


def lock_figures(reference_edges, errors, early, fcnt_counts, codes, start_time, start_code,
                 start_step_codes, window_ps=WINDOW_PS, hold=HOLD_CYCLES):
    """Lock holds when the error stays in the window for at least `hold` cycles to the end,
    with decisions of both signs there, fcnt counted 6 edges in every cycle, and the
    mean fine code there moved from the start code by the start step (in codes, positive
    for a start above the target) within MOVE_TOLERANCE_CODES."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    errors_ps = np.asarray(errors, dtype=float) * 1e12
    early = np.asarray(early)
    fcnt_counts = np.asarray(fcnt_counts)
    codes = np.asarray(codes, dtype=float)
    if not (len(reference_edges) == len(errors_ps) == len(early) == len(codes)):
        raise MeasureError("edges, errors, decisions and fine codes differ in length")
    if len(fcnt_counts) != len(reference_edges) - 1:
        raise MeasureError("fcnt counts must cover each interval between reference edges")
    if len(errors_ps) < 2:
        raise MeasureError("no reference cycle after the start")
    if not (np.all(np.isfinite(codes)) and np.isfinite(start_code) and np.isfinite(start_step_codes)):
        raise MeasureError("a fine code, the start code or the start step is not a number")
    index = settle_index(errors_ps, window_ps)
    hold_cycles = 0 if index is None else len(errors_ps) - index
    in_hold = early[index:] if index is not None else early[:0]
    early_count = int(np.sum(in_hold > 0))
    late_count = int(np.sum(in_hold < 0))
    bad = int(np.sum(fcnt_counts != FCNT_PER_REFERENCE))
    move = integrator_move(codes, index, start_code)
    moved = bool(np.isfinite(move) and abs(move - start_step_codes) <= MOVE_TOLERANCE_CODES)
    locked = int(index is not None and hold_cycles >= hold and early_count > 0
                 and late_count > 0 and bad == 0 and moved)
    settle = float("nan") if index is None else (reference_edges[index] - start_time) * 1e9
    return LockFigures(
        locked=locked,
        settle_ns=settle,
        peak_error_ps=peak_error(errors_ps),
        initial_error_ps=float(errors_ps[0]),
        hold_cycles=hold_cycles,
        early_in_hold=early_count,
        late_in_hold=late_count,
        fcnt_bad_cycles=bad,
        cycles=len(errors_ps),
        integrator_move_codes=move,
    )


def sign_change_rate(decisions):
    """Share of decisions that differ from the one before."""
    decisions = np.asarray(decisions)
    if decisions.size < 2:
        raise MeasureError("a sign-change rate needs two decisions")
    return float(np.mean(decisions[1:] != decisions[:-1]))


def code_move(codes, start_code, step_sign, cycles=CHECK_CYCLES):
    """Start code minus the mean fine code over the second half of the check,
    times the step's sign (+1 for a start above 6 GHz): positive when the code
    moves against the frequency step. The first half is left out because
    there the error is still within a detector offset of zero, and the
    decisions may go either way."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < cycles + 1 or step_sign not in (1, -1):
        raise MeasureError("code move needs cycles + 1 codes and a step sign of +1 or -1")
    return float(step_sign * (start_code - np.mean(codes[cycles // 2 + 1:cycles + 1])))


def trajectory_tolerance(trajectory_ps):
    return TRAJECTORY_FLOOR_PS + TRAJECTORY_SHARE * float(np.max(np.abs(trajectory_ps)))


@dataclass
class CheckFigures:
    ok: int
    cycles: int
    fcnt_bad_cycles: int
    decided_cycles: int
    wrong_decisions: int
    code_move_codes: float
    trajectory_difference_ps: float
    trajectory_tolerance_ps: float
    sign_change_rate: float


def check_figures(errors, early, fcnt_counts, codes, start_code, trajectory, step_sign, cycles=CHECK_CYCLES,
                  decided_ps=DECIDED_PS):
    """The short transistor run of the two-run form over its first `cycles`
    reference cycles (cycles + 1 edges), against the settling run from the
    same start (trajectory, its phase errors). It passes when fcnt counts 6
    edges in every cycle, every phase error lies within trajectory_tolerance
    of the trajectory's, every decision taken at an error of at least
    decided_ps has the error's sign (early, +1, while the divider leads), at
    least one is taken there, and the code moves against the frequency step
    (code_move, step_sign +1 for a start above 6 GHz)."""
    errors_ps = np.asarray(errors, dtype=float) * 1e12
    trajectory_ps = np.asarray(trajectory, dtype=float) * 1e12
    early = np.asarray(early)
    fcnt_counts = np.asarray(fcnt_counts)
    codes = np.asarray(codes, dtype=float)
    if not (len(errors_ps) == len(early) == len(codes)):
        raise MeasureError("errors, decisions and fine codes differ in length")
    if len(errors_ps) < cycles + 1 or len(fcnt_counts) < cycles or len(trajectory_ps) < cycles + 1:
        raise MeasureError(f"the check needs {cycles + 1} reference edges, {cycles} fcnt counts and "
                           f"{cycles + 1} trajectory errors, and has {len(errors_ps)}, {len(fcnt_counts)} "
                           f"and {len(trajectory_ps)}")
    errors_ps, early, codes = errors_ps[:cycles + 1], early[:cycles], codes[:cycles + 1]
    trajectory_ps, fcnt_counts = trajectory_ps[:cycles + 1], fcnt_counts[:cycles]
    if not (np.all(np.isfinite(errors_ps)) and np.all(np.isfinite(codes)) and np.all(np.isfinite(trajectory_ps))
            and np.isfinite(start_code)):
        raise MeasureError("an error, a fine code, the trajectory or the start code is not a number")
    if not np.all(np.isin(early, (1, -1))):
        raise MeasureError("a decision is neither early nor late")
    decided = np.abs(errors_ps[:cycles]) >= decided_ps
    wrong = int(np.sum(decided & (early != np.sign(errors_ps[:cycles]))))
    move = code_move(codes, start_code, step_sign, cycles)
    difference = float(np.max(np.abs(errors_ps - trajectory_ps)))
    tolerance = trajectory_tolerance(trajectory_ps)
    bad = int(np.sum(fcnt_counts != FCNT_PER_REFERENCE))
    ok = int(bad == 0 and int(np.sum(decided)) > 0 and wrong == 0 and move > 0 and difference <= tolerance)
    return CheckFigures(ok=ok, cycles=cycles, fcnt_bad_cycles=bad, decided_cycles=int(np.sum(decided)),
                        wrong_decisions=wrong, code_move_codes=move, trajectory_difference_ps=difference,
                        trajectory_tolerance_ps=tolerance, sign_change_rate=sign_change_rate(early))
