import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lf  # noqa: E402

RTL = ROOT / "rtl" / "loop_filter.sv"
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
BENCH = ROOT / "tests" / "cases" / "tb_filter_twin.sv"
RESET_FINE = 300


def stimulus(cycles, seed):
    """Random decisions in runs of either bias, so that the integrator both
    dithers and saturates, with gears, holds and loads changing now and then,
    and stretches of the tracking gear long enough for servo windows."""
    rng = np.random.default_rng(seed)
    rows = []
    quiet = 0
    # a copy of the filter gives the dither that each servo stretch follows
    # to some degree, so that windows end at every size
    shadow = lf.filter_state(RESET_FINE)
    follow = 0.0
    gear, run, bias, hold = 0, 1, 0.5, 0
    beta, alpha = 512, 512
    servo, target, servo_gear = 0, 72, 6
    for _ in range(cycles):
        if quiet == 0 and rng.random() < 0.001:
            servo_gear = int(rng.choice([0, 1, 2, 3, 4, 5, 6, 6]))
            quiet = int(rng.integers(1100, 2600)) if servo_gear < 6 else int(rng.integers(4200, 5000))
            gear, run, hold, servo = 3, 1, 0, 1
            target = int(rng.choice([0, 16, 72, 200]))
            share = target * (lf.SERVO_FAST_GAIN if servo_gear < lf.SERVO_FINAL_GEAR else 16) / 16384
            follow = min(share * float(rng.choice([0.3, 0.8, 0.9, 1.0, 1.1, 1.25, 2.0])), 1.0)
        if quiet:
            quiet -= 1
            older = (shadow[lf.DITHER_PIPE] >> 1) & 1
            early = int(older if rng.random() < follow else rng.random() < 0.5)
            rows.append((early, run, gear, beta, alpha, 0, 0, hold, servo, target, servo_gear))
            lf.filter_edge(shadow, *rows[-1])
            continue
        if rng.random() < 0.03:
            gear = int(rng.integers(0, 4))
        if rng.random() < 0.04:
            run = int(rng.random() < 0.85)
        if rng.random() < 0.02:
            bias = float(rng.choice([0.5, 0.5, 0.05, 0.95, 0.0, 1.0]))
        if rng.random() < 0.02:
            beta = int(rng.integers(0, 32768))
            alpha = int(rng.integers(0, 262144))
        if rng.random() < 0.01:
            servo = int(rng.random() < 0.8)
            target = int(rng.integers(0, 256))
        if rng.random() < 0.002:
            servo_gear = int(rng.integers(0, 8))
        if rng.random() < 0.03:
            hold = int(rng.random() < 0.3)
        load = int(rng.random() < 0.01)
        load_fine = int(rng.integers(0, 512))
        early = int(rng.random() < bias)
        rows.append((early, run, gear, beta, alpha, load, load_fine, hold, servo, target, servo_gear))
        lf.filter_edge(shadow, *rows[-1])
    return np.array(rows, dtype=np.int64)


def twin_trace(rows, means=None, slews=None, residues=None):
    state = lf.filter_state(RESET_FINE)
    trace = []
    for early, run, gear, beta, alpha, load, load_fine, hold, servo, target, servo_gear in rows:
        if means is not None and not load and gear != state[lf.GEAR_LAST] and state[lf.REVERSALS] == 2:
            means.append(len(trace))
        reversal = lf.filter_reversal(state, early)
        request = lf.filter_edge(state, early, run, gear, beta, alpha, load, load_fine, hold, servo, target,
                                 servo_gear)
        if request == 0 and lf.window_ended(state):
            request = 8
        if slews is not None and run and not load and gear == 3 and state[lf.RUN_COUNT] == lf.SLEW_RUN:
            slews.append(len(trace))
        if residues is not None and state[lf.RESIDUE] != 0:
            residues.append(len(trace))
        trace.append((lf.filter_integrator(state), lf.filter_fine(state), reversal, request))
    return np.array(trace, dtype=np.int64)


def rtl_trace(rows, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = folder / "stimulus.txt"
    np.savetxt(path, rows, fmt="%d")
    binary = folder / "twin.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                            str(PACKAGE), str(BENCH), str(RTL)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={path}"], capture_output=True,
                            text=True, timeout=300, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines and lines[-1] == "done", result.stdout[-2000:]
    reset = lines[0].split()
    assert reset[0] == "reset" and int(reset[2]) == RESET_FINE and int(reset[1]) == RESET_FINE << lf.FRACTION
    edges = [line.split() for line in lines[1:-1]]
    assert all(len(edge) == 5 and edge[0] == "edge" for edge in edges)
    return np.array([[int(field) for field in edge[1:]] for edge in edges], dtype=np.int64)


def test_twin_matches_rtl_every_cycle(tmp_path):
    rows = stimulus(40000, seed=13)
    rtl = rtl_trace(rows, tmp_path)
    means, slews, residues = [], [], []
    twin = twin_trace(rows, means, slews, residues)
    assert rtl.shape == twin.shape == (len(rows), 4)
    mismatch = np.nonzero(np.any(rtl != twin, axis=1))[0]
    assert mismatch.size == 0, (f"first mismatch at cycle {mismatch[0]}: rtl {rtl[mismatch[0]]}, "
                                f"twin {twin[mismatch[0]]}, input {rows[mismatch[0]]}")

    # the run must have exercised both rails and the turning-point mean
    assert twin[:, 0].min() == 0 and twin[:, 0].max() == lf.INTEGRATOR_MAX
    assert twin[:, 1].min() == 0 and twin[:, 1].max() == lf.FINE_MAX
    assert len(means) >= 20
    assert twin[:, 2].sum() > 100
    assert np.sum(rows[:, 7] * rows[:, 1]) > 100
    assert len(slews) > 50 and len(residues) > 1000

    # and servo windows asking both ways by every size, and ending with no
    # request
    for size in (1, 2, 4, -1, -2, -4, 8):
        assert np.sum(twin[:, 3] == size) >= 1, size


def test_twin_detects_a_planted_difference(tmp_path):
    rows = stimulus(600, seed=12)
    rtl = rtl_trace(rows, tmp_path)
    flipped = rows.copy()
    flipped[300, 0] ^= 1
    assert np.any(twin_trace(flipped) != rtl)


def test_gear_steps_and_sign():
    # track_beta 64 (a quarter code) scales gear 0 to 64 codes and 4 codes of alpha
    state = lf.filter_state(256)
    lf.filter_edge(state, 0, 1, 0, 64, 0, 0, 0)
    assert lf.filter_integrator(state) == 256 * 16384 + 4 * 16384
    assert lf.filter_fine(state) == 256 + 4 + 64
    lf.filter_edge(state, 1, 1, 0, 64, 0, 0, 0)
    assert lf.filter_integrator(state) == 256 * 16384
    assert lf.filter_fine(state) == 256 - 64

    # tracking gear: beta 512/256 = 2 codes, alpha 512/16384 code
    state = lf.filter_state(256)
    lf.filter_edge(state, 1, 1, 3, 512, 512, 0, 0)
    assert lf.filter_integrator(state) == 256 * 16384 - 512
    assert lf.filter_fine(state) == (256 * 16384 - 512 - 2 * 16384) >> 14


@pytest.mark.parametrize("gear, beta, alpha", [(0, 16384, 65536), (1, 4096, 16384), (2, 1024, 4096),
                                               (3, 64, 9)])
def test_gear_table_scales_with_the_tracking_beta(gear, beta, alpha):
    assert lf.gear_gains(gear, 64, 9) == (beta, alpha)


def test_gear_table_clamps_beta():
    assert lf.gear_gains(0, 144, 0) == (32767, 4 * 32767)
    assert lf.gear_gains(1, 144, 0) == (9216, 36864)


def test_shift_starts_from_mean_of_turning_points():
    state = lf.filter_state(256)
    for early in (0, 0, 1, 1, 0):
        lf.filter_edge(state, early, 1, 1, 64, 0, 0, 0)
    # turning points at 258 and 256 codes, gear 2 starts from their mean
    assert state[lf.REVERSALS] == 2
    assert (state[lf.TURN_LAST], state[lf.TURN_PREVIOUS]) == (256 * 16384, 258 * 16384)
    lf.filter_edge(state, 0, 1, 2, 64, 0, 0, 0)
    assert lf.filter_integrator(state) == 257 * 16384 + 4096


def test_held_integral_keeps_the_integrator():
    state = lf.filter_state(256)
    lf.filter_edge(state, 0, 1, 0, 64, 0, 0, 0, 1)
    assert (lf.filter_integrator(state), lf.filter_fine(state)) == (256 * 16384, 256 + 64)
    assert lf.filter_reversal(state, 1) == 1 and lf.filter_reversal(state, 0) == 0


@pytest.mark.parametrize("early, mean", [(0, 256.25), (1, 255.75)])
def test_fraction_is_dithered(early, mean):
    # a quarter-code beta with no alpha must move the fine code by a quarter on average
    state = lf.filter_state(256)
    fines = []
    for _ in range(64):
        lf.filter_edge(state, early, 1, 3, 64, 0, 0, 0)
        fines.append(lf.filter_fine(state))
    assert np.mean(fines) == mean
    assert set(fines) == ({256, 257} if early == 0 else {255, 256})


def test_residue_cleared_by_load_reset_and_rails():
    assert lf.filter_state(256)[lf.RESIDUE] == 0
    state = lf.filter_state(256)
    lf.filter_edge(state, 0, 1, 3, 64, 0, 0, 0)
    assert state[lf.RESIDUE] == 4096
    lf.filter_edge(state, 0, 0, 3, 64, 0, 0, 0)
    assert state[lf.RESIDUE] == 4096
    lf.filter_edge(state, 0, 1, 3, 64, 0, 1, 200)
    assert state[lf.RESIDUE] == 0 and lf.filter_fine(state) == 200

    # below the bottom rail the fine code sits at 0 and no residue is kept
    state = lf.filter_state(0)
    lf.filter_edge(state, 1, 1, 3, 64, 0, 0, 0)
    assert (lf.filter_fine(state), state[lf.RESIDUE]) == (0, 0)
    state = lf.filter_state(511)
    state[lf.INTEGRATOR] = lf.INTEGRATOR_MAX
    lf.filter_edge(state, 0, 1, 3, 64, 0, 0, 0)
    assert (lf.filter_fine(state), state[lf.RESIDUE]) == (511, 0)


@pytest.mark.parametrize("early, sign", [(0, 1), (1, -1)])
def test_long_run_speeds_up_the_integrator(early, sign):
    state = lf.filter_state(256)
    steps = []
    for _ in range(lf.SLEW_RUN + 1):
        before = lf.filter_integrator(state)
        lf.filter_edge(state, early, 1, 3, 0, 8, 0, 0)
        steps.append(sign * (lf.filter_integrator(state) - before))
    assert steps == [8] * (lf.SLEW_RUN - 1) + [32, 32]

    # a reversal ends the run
    lf.filter_edge(state, 1 - early, 1, 3, 0, 8, 0, 0)
    assert state[lf.RUN_COUNT] == 1


def test_acquisition_gears_never_speed_up():
    state = lf.filter_state(256)
    for _ in range(lf.SLEW_RUN + 2):
        lf.filter_edge(state, 0, 1, 2, 16, 8, 0, 0)
    assert lf.filter_integrator(state) == 256 * 16384 + (lf.SLEW_RUN + 2) * 1024


def test_load_and_hold():
    state = lf.filter_state(256)
    lf.filter_edge(state, 0, 1, 0, 0, 0, 1, 100)
    assert (lf.filter_integrator(state), lf.filter_fine(state)) == (100 * 16384, 100)
    lf.filter_edge(state, 0, 0, 0, 0, 0, 0, 0)
    assert (lf.filter_integrator(state), lf.filter_fine(state)) == (100 * 16384, 100)


def test_settled_servo_steps_a_64th_within_its_bounds():
    # counted 64: bounds 16 and 512, steps of beta / 64 but at least one
    assert lf.servo_beta(128, 64, 1) == 130
    assert lf.servo_beta(128, 64, -1) == 126
    assert lf.servo_beta(64, 64, 1) == 65
    assert lf.servo_beta(64, 64, 0) == 64
    assert lf.servo_beta(20, 64, -1) == 19
    assert lf.servo_beta(17, 64, -1) == 16
    assert lf.servo_beta(16, 64, -1) == 16
    assert lf.servo_beta(510, 64, 1) == 512
    assert lf.servo_beta(512, 64, 1) == 512
    assert lf.servo_beta(1, 1, -1) == 1 and lf.servo_beta(1, 1, 1) == 2
    assert lf.servo_beta(8, 1, 1) == 8
    assert lf.servo_beta(32700, 8000, 1) == 32767


def test_fast_servo_steps_eighths_shifted_by_the_gear():
    # beta 256, counted 256 (bounds 64 and 2048)
    assert lf.servo_beta(256, 256, 4, 0) == 384
    assert lf.servo_beta(256, 256, -4, 0) == 128
    assert lf.servo_beta(256, 256, 2, 0) == 320
    assert lf.servo_beta(256, 256, 1, 1) == 288
    assert lf.servo_beta(256, 256, 4, 2) == 320
    assert lf.servo_beta(256, 256, -2, 3) == 224
    assert lf.servo_beta(256, 256, 4, 4) == 288
    assert lf.servo_beta(256, 256, 4, 5) == 272
    assert lf.servo_beta(256, 256, 0, 0) == 256
    # the bounds hold in the fast gears too
    assert lf.servo_beta(1800, 256, 4, 0) == 2048
    assert lf.servo_beta(100, 256, -4, 0) == 64
    assert [int(shift) for shift in lf.SERVO_GAIN_SHIFT[:lf.SERVO_FINAL_GEAR]] == [0, 0, 1, 1, 2, 3]


@pytest.mark.parametrize("correlation, target, asked", [
    (512, 96, -4), (136, 96, -2), (116, 96, -1), (96, 96, 0), (92, 96, 0), (90, 96, 1), (70, 96, 2),
    (0, 96, 4), (-200, 96, 4), (200, 100, -4), (100, 200, 4), (170, 200, 1), (160, 200, 2)])
def test_fast_servo_error_sizes(correlation, target, asked):
    assert lf.servo_error(correlation, target) == asked


def test_servo_gears_advance_to_the_settled_one():
    gears = [0]
    for _ in range(9):
        gears.append(int(lf.servo_gear_next(gears[-1])))
    assert gears == [0, 1, 2, 3, 4, 5, 6, 6, 6, 6]


SETTLED_WINDOW = 1 << int(lf.SERVO_WINDOW_LOG[lf.SERVO_FINAL_GEAR])


def servo_window(relation, target, beta=64, gear=lf.SERVO_FINAL_GEAR):
    """Requests over a window in the tracking gear with each decision set
    from the dither two edges before: equal, opposite or fixed."""
    state = lf.filter_state(256)
    dithers, requests = [], []
    for edge in range((1 << int(lf.SERVO_WINDOW_LOG[gear])) + 4):
        dither = state[lf.LFSR] & 1
        if relation == "fixed" or edge < 2:
            early = 1
        elif relation == "equal":
            early = dithers[-2]
        else:
            early = 1 - dithers[-2]
        requests.append(lf.filter_edge(state, early, 1, 3, beta, 0, 0, 0, 0, 1, target, gear))
        dithers.append(dither)
    return requests


@pytest.mark.parametrize("relation, target, asked", [("equal", 72, -1), ("opposite", 72, 1),
                                                       ("fixed", 255, 1), ("opposite", 0, 1)])
def test_servo_window_asks_on_its_last_sample(relation, target, asked):
    requests = servo_window(relation, target)
    # the first sample is taken on the third active edge, and a window is
    # judged on the edge after its last sample
    assert [k for k, value in enumerate(requests) if value] == [SETTLED_WINDOW + 2]
    assert requests[SETTLED_WINDOW + 2] == asked


@pytest.mark.parametrize("relation, asked", [("equal", -4), ("opposite", 4)])
def test_fast_servo_window_is_512_decisions(relation, asked):
    requests = servo_window(relation, 72, gear=0)
    assert [k for k, value in enumerate(requests) if value] == [514]
    assert requests[514] == asked


def test_fast_servo_dither_is_twice_the_proportional_step():
    quiet = lf.filter_state(256)
    dithered = lf.filter_state(256)
    lf.filter_edge(quiet, 0, 1, 3, 512, 0, 0, 0)
    lf.filter_edge(dithered, 0, 1, 3, 512, 0, 0, 0, 0, 1, 72, 0)
    assert lf.filter_fine(dithered) - lf.filter_fine(quiet) == 4
    assert lf.filter_integrator(dithered) == lf.filter_integrator(quiet)


def test_servo_dither_is_half_the_proportional_step():
    quiet = lf.filter_state(256)
    dithered = lf.filter_state(256)
    lf.filter_edge(quiet, 0, 1, 3, 512, 0, 0, 0)
    lf.filter_edge(dithered, 0, 1, 3, 512, 0, 0, 0, 0, 1, 72)
    # the reset pattern's first bit is 1, so the code goes up by a code
    assert lf.LFSR_RESET & 1 == 1
    assert lf.filter_fine(dithered) - lf.filter_fine(quiet) == 1
    assert lf.filter_integrator(dithered) == lf.filter_integrator(quiet)


def test_servo_window_restarts_after_a_gear_change():
    state = lf.filter_state(256)
    requests = []
    for edge in range(SETTLED_WINDOW + 600):
        gear = 2 if edge == 500 else 3
        requests.append(lf.filter_edge(state, 1, 1, gear, 64, 0, 0, 0, 0, 1, 255))
    assert [k for k, value in enumerate(requests) if value] == [500 + SETTLED_WINDOW + 3]


def test_servo_constants_follow_the_package():
    text = (ROOT / "rtl" / "pll_pkg.sv").read_text()
    for name in ("SERVO_FINAL_GEAR", "SERVO_FINAL_SHIFT", "SERVO_FAST_GAIN", "SERVO_LOW_SHIFT", "SERVO_HIGH_SHIFT",
                 "FRACTION", "BETA_MAX", "ALPHA_MAX"):
        assert f"localparam int {name} = {getattr(lf, name)};" in text, name
    assert f"localparam int SERVO_TARGET_DEFAULT = {lf.SERVO_TARGET};" in text


def package_table(text, function):
    """A gear's value from a case function of the package, gear by gear."""
    body = text[text.index(f"function automatic logic [3:0] {function}") if function == "servo_window_log"
                else text.index(f"function automatic logic [1:0] {function}"):]
    body = body[:body.index("endfunction")]
    values = {}
    for gears, value in re.findall(r"^\s*((?:3'd\d,?\s*)+):\s*return\s+\d+'d(\d+);", body, re.MULTILINE):
        for gear in re.findall(r"3'd(\d)", gears):
            values[int(gear)] = int(value)
    default = re.search(r"default:\s*return\s+\d+'d(\d+);", body)
    return [values.get(gear, int(default.group(1))) for gear in range(lf.SERVO_FINAL_GEAR + 1)]


def test_servo_gear_tables_follow_the_package():
    text = (ROOT / "rtl" / "pll_pkg.sv").read_text()
    assert package_table(text, "servo_window_log") == [int(value) for value in lf.SERVO_WINDOW_LOG]
    # the settled gear takes no fast step, so only the fast gears' shifts are compared
    fast = lf.SERVO_FINAL_GEAR
    assert package_table(text, "servo_gain_shift")[:fast] == [int(value) for value in lf.SERVO_GAIN_SHIFT[:fast]]
