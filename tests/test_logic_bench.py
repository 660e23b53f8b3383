import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("tb/logic", "benches/logic"):
    sys.path.insert(0, str(ROOT / folder))

import logic_bench  # noqa: E402
import logic_checks as checks  # noqa: E402
from logic_checks import CheckError  # noqa: E402

PERIOD = 4e-9


# lock time

def test_lock_cycles_counts_from_the_start():
    lock = [0] * 10 + [1] * 5
    assert checks.lock_cycles(lock, 0) == 10
    assert checks.lock_cycles(lock, 4) == 6
    assert checks.lock_cycles(lock, 12) == 0


def test_lock_cycles_ignores_lock_before_the_start():
    lock = [1, 1, 0, 0, 0, 1]
    assert checks.lock_cycles(lock, 2) == 3
    assert checks.lock_cycles([1, 0, 0], 1) is None


def test_lock_cycles_rejects_garbled_input():
    with pytest.raises(CheckError):
        checks.lock_cycles([0, 2, 1], 0)
    with pytest.raises(CheckError):
        checks.lock_cycles([0, None, 1], 0)
    with pytest.raises(CheckError):
        checks.lock_cycles([0, 1], 2)
    with pytest.raises(CheckError):
        checks.lock_cycles([], 0)


def test_lock_drops_counts_falls_after_first_lock():
    assert checks.lock_drops([0, 0, 1, 1, 1], 0) == 0
    assert checks.lock_drops([0, 1, 0, 1, 1, 0, 0, 1], 0) == 2
    assert checks.lock_drops([1, 0, 0, 1, 1], 2) == 0
    with pytest.raises(CheckError):
        checks.lock_drops([0, 0, 0], 0)


# slips

def test_window_counts_known_answer():
    totals = [6 * cycle for cycle in range(129)]
    assert checks.window_counts(totals, 0, 64) == [384, 384]
    assert checks.window_counts(totals, 10, 64) == [384]
    assert checks.window_counts([0, 5, 11, 18, 24], 0, 2) == [11, 13]


def test_window_counts_catch_a_double_rate_and_a_slip():
    double = [12 * cycle for cycle in range(130)]
    assert checks.window_counts(double, 0, 64) == [768, 768]
    slipped = [6 * cycle + (6 if cycle >= 100 else 0) for cycle in range(129)]
    assert checks.window_counts(slipped, 0, 64) == [384, 390]


def test_window_counts_reject_garbled_input():
    with pytest.raises(CheckError):
        checks.window_counts([0, 6, 5, 12], 0, 2)
    with pytest.raises(CheckError):
        checks.window_counts([0, 6, 12], 0, 0)
    with pytest.raises(CheckError):
        checks.window_counts([0, 6, 12], 3, 1)


def test_bad_windows_in_both_orders():
    assert checks.bad_windows([384, 385, 383], 384, 1) == 0
    assert checks.bad_windows([384, 390], 384, 1) == 1
    assert checks.bad_windows([390, 384], 384, 1) == 1
    assert checks.bad_windows([378, 384, 386], 384, 1) == 2
    with pytest.raises(CheckError):
        checks.bad_windows([], 384, 1)


def test_phase_slips_known_wraps():
    steady = [3e-12, -2e-12, 1e-12, 0.0]
    assert checks.phase_slips(steady, PERIOD) == 0
    ramp = [1.6e-9, 1.8e-9, 1.95e-9, -1.9e-9, -1.7e-9]
    assert checks.phase_slips(ramp, PERIOD) == 1
    assert checks.phase_slips(ramp[::-1], PERIOD) == 1
    assert checks.phase_slips(ramp + ramp, PERIOD) == 3


def test_phase_slips_do_not_count_a_large_smooth_error():
    swing = [0.0, 0.6e-9, 1.2e-9, 1.8e-9, 1.2e-9, 0.6e-9, -0.6e-9, -1.8e-9]
    assert checks.phase_slips(swing, PERIOD) == 0


def test_phase_slips_reject_garbled_input():
    with pytest.raises(CheckError):
        checks.phase_slips([0.0, math.nan, 0.0], PERIOD)
    with pytest.raises(CheckError):
        checks.phase_slips([0.0, 2.5e-9], PERIOD)
    with pytest.raises(CheckError):
        checks.phase_slips([0.0], PERIOD)


def test_worst_error_keeps_the_sign_in_both_orders():
    assert checks.worst_error([5e-12, -7e-12, 2e-12]) == -7e-12
    assert checks.worst_error([2e-12, -7e-12, 5e-12]) == -7e-12
    assert checks.worst_error([-3e-12, 9e-12]) == 9e-12
    assert checks.worst_error([9e-12, -3e-12]) == 9e-12
    with pytest.raises(CheckError):
        checks.worst_error([])
    with pytest.raises(CheckError):
        checks.worst_error([1e-12, math.nan])


# gears and gain

def test_gear_sequence_counts_running_cycles():
    gears = [0] * 4 + [0] * 3 + [1] * 3 + [2] * 3 + [3] * 2
    running = [0] * 4 + [1] * 11
    assert checks.gear_sequence(gears, running) == [(0, 3), (1, 3), (2, 3), (3, 2)]


def test_gear_sequence_sees_a_stuck_or_swapped_gear():
    assert checks.gear_sequence([0] * 6, [1] * 6) == [(0, 6)]
    assert checks.gear_sequence([1, 1, 0, 0], [1] * 4) == [(1, 2), (0, 2)]


def test_gear_sequence_rejects_garbled_input():
    with pytest.raises(CheckError):
        checks.gear_sequence([0, 1], [1])
    with pytest.raises(CheckError):
        checks.gear_sequence([0, 4], [1, 1])
    with pytest.raises(CheckError):
        checks.gear_sequence([0, 1], [1, 2])


def test_beta_bounds_known_answer_and_inverse_scaling():
    assert checks.beta_bounds(32, 16.0) == (28, 37)
    low, high = checks.beta_bounds(32, 8.0)
    assert (low, high) == (51, 85)
    assert not low <= 32 <= high
    low, high = checks.beta_bounds(32, 32.0)
    assert (low, high) == (15, 17)
    assert not low <= 32 <= high


def test_beta_bounds_clamp_and_reject():
    assert checks.beta_bounds(4095, 1.0) == (21840, 32767)
    assert checks.beta_bounds(1, 100.0) == (1, 1)
    with pytest.raises(CheckError):
        checks.beta_bounds(32, 0.0)
    with pytest.raises(CheckError):
        checks.beta_bounds(32, math.nan)


# result lines

def test_result_line_round_trip():
    line = checks.format_result("lock_tt", True, {"lock_us": 2.74, "band": 36, "end_error_ps": -1.5})
    assert line == "lock_tt PASS lock_us:2.74 band:36 end_error_ps:-1.5"
    assert checks.parse_result(line) == ("lock_tt", True, {"lock_us": 2.74, "band": 36.0, "end_error_ps": -1.5})
    name, passed, figures = checks.parse_result(checks.format_result("drift", False, {"lock_us": math.inf}))
    assert (name, passed, figures["lock_us"]) == ("drift", False, math.inf)


def test_result_line_rejects_garbled_input():
    for line in ("", "lock_tt", "lock_tt OK", "lock_tt PASS lock_us=2.7", "lock_tt PASS lock_us:",
                 "lock_tt PASS lock_us:2.7x", "lock_tt PASS a:1 a:2", "Lock PASS", "lock_tt pass"):
        with pytest.raises(CheckError):
            checks.parse_result(line)
    with pytest.raises(CheckError):
        checks.format_result("lock tt", True, {})
    with pytest.raises(CheckError):
        checks.format_result("lock_tt", True, {"lock us": 1})


def test_read_result_keeps_only_a_single_own_line():
    line = "lock_tt PASS lock_us:2.74"
    assert logic_bench.read_result(line + "\n", "lock_tt", True) == (line, None)
    assert logic_bench.read_result("", "lock_tt", True)[0] == "lock_tt FAIL"
    assert logic_bench.read_result(line + "\n" + line, "lock_tt", True)[0] == "lock_tt FAIL"
    assert logic_bench.read_result("lock_ss PASS", "lock_tt", True)[0] == "lock_tt FAIL"
    assert logic_bench.read_result("lock_tt PASS lock_us=2", "lock_tt", True)[0] == "lock_tt FAIL"


def test_read_result_a_simulator_failure_overrides_pass():
    line, reason = logic_bench.read_result("lock_tt PASS lock_us:2.74", "lock_tt", False)
    assert line.split()[:2] == ["lock_tt", "FAIL"]
    assert reason
    assert logic_bench.read_result("lock_tt FAIL lock_us:9", "lock_tt", False) == ("lock_tt FAIL lock_us:9", None)


def test_status_fields_known_answer():
    assert checks.status_fields(0x61) == {"lock": 1, "lol": 0, "cal_fail": 0, "state": 6}
    assert checks.status_fields(0x76) == {"lock": 0, "lol": 1, "cal_fail": 1, "state": 7}
    with pytest.raises(CheckError):
        checks.status_fields(-1)
    with pytest.raises(CheckError):
        checks.status_fields("0x61")


# inputs

def test_package_constants():
    text = "package p;\n  localparam int COUNT_SETTLE = 4;\n  localparam int LOCK_TARGET = 384;\n" \
           "  typedef enum logic [2:0] { A = 3'd0 } state_t;\nendpackage\n"
    assert checks.package_constants(text) == {"COUNT_SETTLE": 4, "LOCK_TARGET": 384}
    with pytest.raises(CheckError):
        checks.package_constants("localparam int A = 1;\nlocalparam int A = 2;\n")
    with pytest.raises(CheckError):
        checks.package_constants("package p;\nendpackage\n")


def test_case_names_in_file_order(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def second(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def first(dut):\n    pass\n")
    assert logic_bench.case_names(module) == ["second", "first"]
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_names(module)
    module.write_text("async def broken(:\n")
    with pytest.raises(SyntaxError):
        logic_bench.case_names(module)
