import re
import shutil
import subprocess

import numpy as np
import pytest

import lock

DECK = """short run
V1 a 0 pulse 0 0.7 100p 10p 10p 200p 500p
R1 a 0 1k
.control
set filetype=binary
tran 1p 1n
write {raw} v(a)
quit
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    raw = tmp_path / "short.raw"
    path = tmp_path / "short.sp"
    path.write_text(DECK.format(raw=raw))
    return path, raw


def test_a_full_run_is_read(deck):
    path, raw = deck
    vectors, cpu, total, retries = lock.run_ngspice(path, path.with_suffix(".log"), raw, 1e-9)
    assert vectors["time"][-1] == pytest.approx(1e-9)
    assert 0 <= cpu <= total
    assert retries == 0


def test_a_run_that_ends_early_fails_after_its_retries(deck):
    path, raw = deck
    with pytest.raises(lock.BenchError) as caught:
        lock.run_ngspice(path, path.with_suffix(".log"), raw, 2e-9)
    assert caught.value.args[0].count("ended at") == len(lock.RETRIES)
    assert (path.parent / "short_retry2.sp").exists()


def test_an_error_line_fails_without_a_retry(deck):
    path, raw = deck
    path.write_text(path.read_text().replace("R1 a 0 1k", "R1 a 0 1k\nX1 a b nosuchcell"))
    with pytest.raises(lock.BenchError):
        lock.run_ngspice(path, path.with_suffix(".log"), raw, 1e-9)
    assert not (path.parent / "short_retry1.sp").exists()


def test_the_deck_stops_where_the_run_is_held_to_end():
    # six digits would end a 1.5 us run 3 ppm early, and the end check would take it for a stall
    stop = 1.5180249e-6
    (line,) = [line for line in lock.control("run.raw", ["v(a)"], stop, 1.667e-12) if line.startswith("tran")]
    assert float(line.split()[2]) == pytest.approx(stop, rel=1e-10)


def test_code_lines_are_inverted_by_their_driver():
    lines = lock.driven_codes("fine", 5, 9, "{vdd}")
    sources = [line for line in lines if line.startswith("V")]
    assert sources[0].endswith(" 0")
    assert sources[1].endswith(" {vdd}")
    assert sources[2].endswith(" 0")
    assert all(line.endswith(" {vdd}") for line in sources[3:])
    assert len(sources) == 9


def square(time, edges, width, vdd=0.7, ramp=20e-12):
    voltage = np.zeros_like(time)
    for edge in edges:
        voltage += vdd * (np.clip((time - edge) / ramp + 0.5, 0, 1)
                          - np.clip((time - edge - width) / ramp + 0.5, 0, 1))
    return voltage


def synthetic(errors_ps, codes):
    period = lock.REFERENCE_PERIOD
    count = len(errors_ps)
    time = np.arange(0.0, (count + 1) * period, 4e-12)
    reference = 2e-9 + np.arange(count) * period
    divider = reference - np.asarray(errors_ps) * 1e-12
    fcnt = np.concatenate([edge + np.arange(6) * period / 6 for edge in divider])
    vectors = {"time": time,
               "v(ref)": square(time, reference, period / 2),
               "v(fdiv)": square(time, divider, period / 2),
               "v(fcnt)": square(time, fcnt, period / 12),
               "v(early)": square(time, [r for r, e in zip(reference, errors_ps) if e > 0], period * 0.9)}
    for bit in range(9):
        vectors[f"v(fine{bit})"] = np.full_like(time, 0.7 if (codes >> bit) & 1 else 0.0)
    return vectors, reference


def figures(errors_ps, codes=277, start_fine=279, start_step_codes=2.0):
    bench = lock.Bench.__new__(lock.Bench)
    bench.vdd = 0.7
    bench.start_fine = start_fine
    bench.start_step_codes = start_step_codes
    vectors, reference = synthetic(errors_ps, codes)
    return bench.figures(vectors, reference[0])


def test_figures_of_a_settling_run():
    # a frequency step from zero phase error
    errors = [0, 6, 11, 14, 12, 9] + [2, -2] * 33
    result, measured, codes, _ = figures(errors)
    assert measured * 1e12 == pytest.approx(errors, abs=0.05)
    assert result.locked == 1
    assert result.settle_ns == pytest.approx(5 * 4.0, abs=0.01)
    assert result.peak_error_ps == pytest.approx(14, abs=0.05)
    assert result.initial_error_ps == pytest.approx(0, abs=0.05)
    assert set(codes) == {277}


def test_figures_keep_the_sign_of_a_lagging_divider():
    result, measured, _, _ = figures([-30, -20, -5] + [1, -1] * 33)
    assert measured[0] * 1e12 == pytest.approx(-30, abs=0.05)
    assert result.initial_error_ps == pytest.approx(-30, abs=0.05)


def test_figures_of_a_drifting_run_are_not_locked():
    result, _, _, _ = figures(list(20 + 0.67 * np.arange(70)))
    assert result.locked == 0


def test_figures_read_the_integrator_move_from_the_code_lines():
    errors = [20, 18, 14, 9] + [2, -2] * 33
    result = figures(errors, codes=277)[0]
    assert result.integrator_move_codes == pytest.approx(2.0)
    assert result.locked == 1
    # the code lines never left the start code
    result = figures(errors, codes=279)[0]
    assert result.integrator_move_codes == pytest.approx(0.0)
    assert result.locked == 0
    # a bit line read the wrong way round moves the code by 256
    assert figures(errors, codes=277 ^ 256)[0].locked == 0


def test_code_lines_move_from_the_start_code():
    lines = lock.driven_codes("band", 36, 7, "{vdd}", start=64)
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert sources["Vband2"].endswith("pwl 0 {vdd} 20p {vdd} 30p 0")
    assert sources["Vband6"].endswith("pwl 0 0 20p 0 30p {vdd}")
    assert sources["Vband0"].endswith(" {vdd}") and "pwl" not in sources["Vband0"]


MHZ = 1e6


def linear_frequencies(step_hz=0.66e6, code_at_target=240.25):
    return 6.0e9 + (np.arange(512) - code_at_target) * step_hz


def test_the_start_code_is_the_laws_whole_code_and_fraction():
    frequencies = linear_frequencies()
    assert lock.start_code(frequencies, 6.0e9) == (240, 256)
    # 4 steps of 0.17 MHz above and below
    assert lock.start_code(frequencies, 6.0e9 + 0.68e6) == (241, round(0.2803 * 1024))
    assert lock.start_code(frequencies, 6.0e9 - 0.68e6) == (239, round(0.2197 * 1024))
    # a fraction that rounds to a whole code takes that code
    assert lock.start_code(frequencies, 6.0e9 + 0.7499999 * 0.66e6) == (241, 0)
    assert lock.start_code(frequencies, frequencies[0] - 1.0) is None
    assert lock.start_code(frequencies, frequencies[-1] + 1.0) is None


def test_the_proportional_step_is_beta_of_the_local_step():
    from model.params import load_corner
    params = load_corner("tt")
    step = lock.Tuning(params).fine_step_hz(35, 244)
    assert lock.proportional_step_hz(params, 35, 64, 244) == pytest.approx(step / 4)
    assert lock.proportional_step_hz(params, 35, 128, 244) == pytest.approx(step / 2)


def test_a_falling_law_gives_no_start():
    from model.params import load_corner
    params = load_corner("tt")
    rows = {temp: list(reversed(row)) for temp, row in params.fine_freq_hz.items()}
    falling = lock.replace(params, fine_freq_hz=rows)
    with pytest.raises(lock.BenchError, match="does not rise"):
        lock.law_frequencies(falling, 35)


def plan_params():
    from model.params import load_corner
    params = load_corner("tt")
    return lock.replace(params, dco_period_jitter_s=0.0, dco_flicker_corner_hz=0.0, reference_jitter_s=0.0,
                        detector_noise_s=0.0, divider_jitter_s=0.0, clock_path_jitter_s=0.0,
                        lane_buffer_jitter_s=0.0)


def plan_code(params):
    """The band and whole fine code nearest 6 GHz of a corner's file."""
    from model.tuning import Tuning
    return Tuning(params).lock_code(6.0e9)


def test_the_plan_takes_the_shortest_steady_start_within_the_factors():
    params = plan_params()
    band, code = plan_code(params)
    gains = lock.model_loop.tracking_gains(params, band)
    step = lock.proportional_step_hz(params, band, gains.beta, code)
    plan = lock.plan_starts(params, band, gains.beta, gains.alpha, step)
    accepted = [start for start in plan if start.accepted]
    assert accepted and plan[:len(accepted)] == accepted
    best = plan[0]
    assert all(best.run_cycles <= start.run_cycles for start in accepted)
    assert all(4.0 <= start.factor <= 8.0 for start in plan)
    for start in accepted:
        assert start.peak_ps >= lock.PEAK_MARGIN * lock.measure.WINDOW_PS
        assert start.run_cycles == lock.run_cycles(start.settle)
        frequency = lock.start_frequency(params, band, start.code + start.fraction / 1024)
        assert frequency - 6.0e9 == pytest.approx(start.sign * start.factor * step, abs=step / 50)
    # the shortest start settles in about 100 cycles, a start of 8 steps takes several times that
    assert 60 <= best.settle <= 130
    longest = [start for start in plan if start.factor == 8.0 and start.settle is not None]
    assert longest and min(start.settle for start in longest) > 3 * best.settle


def test_the_direction_rule_holds_for_every_offset_in_the_bound(monkeypatch):
    params = plan_params()
    band, code = plan_code(params)
    gains = lock.model_loop.tracking_gains(params, band)
    step = lock.proportional_step_hz(params, band, gains.beta, code)
    best = lock.plan_starts(params, band, gains.beta, gains.alpha, step)[0]
    assert lock.direction_holds(params, band, best.code, best.fraction, gains.beta, gains.alpha, best.sign)
    # the same start judged against the other direction fails
    assert not lock.direction_holds(params, band, best.code, best.fraction, gains.beta, gains.alpha, -best.sign)


def test_the_run_covers_the_model_settling_and_the_spare_hold():
    assert lock.run_cycles(32) == 40 + 64 + 32
    assert lock.run_cycles(0) == 96
    assert lock.run_cycles(33) == 42 + 96
    with pytest.raises(lock.BenchError):
        lock.run_cycles(None)


def comparison(settle_ns, peak_ps, model_index, model_peak_ps, cycles=100):
    figures = lock.measure.LockFigures(locked=1, settle_ns=settle_ns, peak_error_ps=peak_ps, initial_error_ps=0,
                                       hold_cycles=70, early_in_hold=30, late_in_hold=40, fcnt_bad_cycles=0,
                                       cycles=cycles, integrator_move_codes=1.5)
    errors = np.zeros(cycles)
    errors[5] = model_peak_ps * 1e-12
    # the start cycle is left out of the peak
    errors[0] = 3 * model_peak_ps * 1e-12
    return lock.model_comparison(figures, model_index, errors)


def test_the_model_is_compared_in_percent_of_the_transistors():
    result = comparison(128.0, 21.6, 30, 20.0)
    assert result["model_settle_ns"] == pytest.approx(120.0)
    assert result["settle_error_pct"] == pytest.approx(100 * 8 / 128)
    assert result["peak_error_pct"] == pytest.approx(100 * 1.6 / 21.6)
    # a model slower than the transistors counts the same way
    assert comparison(120.0, 20.0, 32, 21.6)["settle_error_pct"] == pytest.approx(100 * 8 / 120)
    # a factor of two shows as 100%
    assert comparison(64.0, 20.0, 32, 20.0)["settle_error_pct"] == pytest.approx(100.0)


def test_a_comparison_without_a_figure_gives_no_number():
    assert np.isnan(comparison(float("nan"), 21.6, 30, 20.0)["settle_error_pct"])
    assert np.isnan(comparison(128.0, 21.6, None, 20.0)["settle_error_pct"])
    with pytest.raises(lock.BenchError):
        comparison(128.0, 21.6, 30, float("nan"))


def test_the_logic_takes_a_fractional_start(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    bench = lock.Bench.__new__(lock.Bench)
    bench.folder = tmp_path
    bench.compiled = set()
    bench.beta, bench.alpha = 66, 66
    # run on its own, with no ports driven, the logic stops at its range checks or runs out of events
    assert subprocess.run(["vvp", "-n", str(bench.logic(241, 341))], capture_output=True).returncode == 0
    assert subprocess.run(["vvp", "-n", str(bench.logic(511, 1))], capture_output=True).returncode != 0


def test_the_logic_is_compiled_at_the_derived_gains(tmp_path, monkeypatch):
    bench = lock.Bench.__new__(lock.Bench)
    bench.folder = tmp_path
    bench.compiled = set()
    bench.beta, bench.alpha = 66, 67
    commands = []
    monkeypatch.setattr(lock.subprocess, "run", lambda command, **kwargs: commands.append(command) or
                        subprocess.CompletedProcess(command, 0, "", ""))
    bench.logic(241, 341)
    bench.logic(241, 341)
    assert len(commands) == 1
    assert "-Pokapi_lock_logic.TRACK_BETA=66" in commands[0]
    assert "-Pokapi_lock_logic.TRACK_ALPHA=67" in commands[0]
    bench.beta = 132
    bench.logic(241, 341)
    assert len(commands) == 2 and "-Pokapi_lock_logic.TRACK_BETA=132" in commands[1]


def test_a_stall_reruns_the_placement_and_the_loop_at_the_next_cap(monkeypatch):
    bench = lock.Bench.__new__(lock.Bench)
    attempts = []
    monkeypatch.setattr(bench, "gains", lambda *args: "plan")

    def run_at(band, plan, band_points, fine_points, blocks, attempt):
        attempts.append((attempt, plan))
        if attempt < 2:
            raise lock.failure(lock.NumericalStall, f"stall {attempt}", 5.0 + attempt)
        return "figures"

    monkeypatch.setattr(bench, "run_at", run_at)
    assert bench.run(35, 242, 6.0e9, 0.5e6, {}, {}, {}) == "figures"
    # every attempt places the start again from the same plan
    assert attempts == [(0, "plan"), (1, "plan"), (2, "plan")]
    # the stalled attempts' CPU is kept for the setup figure
    assert bench.stalled_cpu == pytest.approx(11.0)

    def always(*args):
        raise lock.NumericalStall("stall")

    monkeypatch.setattr(bench, "run_at", always)
    with pytest.raises(lock.BenchError) as caught:
        bench.run(35, 242, 6.0e9, 0.5e6, {}, {}, {})
    assert caught.value.args[0].count("stall") == len(lock.RETRIES)


def test_each_attempt_caps_the_step_lower():
    assert lock.RETRIES[0] == 1.0
    assert all(b < a for a, b in zip(lock.RETRIES, lock.RETRIES[1:]))


def test_the_model_tuning_comes_from_the_open_loop_runs():
    sweep = {128: 5930e6, 231: 5997.8e6, 384: 6103e6}
    loops = {235: 6000.65e6, 236: 6001.36e6}
    bands, fines = lock.model_tuning(35, {31: 6300e6, 35: 6014.6e6}, sweep, loops)
    # the sweep's point near the lock gives way to the open-loop runs; its end codes stay for the slope
    assert sorted(fines) == [128, 235, 236, 384]
    assert fines[235] == loops[235]
    # the band point is the fine law's own at code 256, linear in period between 236 and 384
    share = (256 - 236) / (384 - 236)
    expected = 1 / (1 / 6001.36e6 + share * (1 / 6103e6 - 1 / 6001.36e6))
    assert bands[35] == pytest.approx(expected, rel=1e-12)
    assert bands[31] == 6300e6


def test_a_model_tuning_that_falls_or_has_no_open_loop_fails():
    with pytest.raises(lock.BenchError):
        lock.model_tuning(35, {35: 6e9}, {128: 5930e6, 384: 6103e6}, {})
    with pytest.raises(lock.BenchError):
        lock.model_tuning(35, {35: 6e9}, {128: 5930e6, 384: 6103e6}, {235: 6001.4e6, 236: 6000.6e6})
    with pytest.raises(lock.BenchError):
        lock.model_tuning(35, {35: 6e9}, {128: 5930e6, 384: 6103e6}, {235: float("nan"), 236: 6000.6e6})


def evaluate_law(expression, code):
    """The period law's ngspice expression, evaluated in Python."""
    return eval(expression, {"uramp": lambda x: max(x, 0.0), "code": code})


def test_the_period_law_is_the_models_interpolation():
    from model.tuning import interpolate_code
    points = {384: 6.1032e9, 128: 5.9307e9, 236: 6.00136e9, 235: 6.00065e9}
    expression = lock.period_law(points)
    codes = np.array(sorted(points), dtype=float)
    periods = np.array([1 / points[c] for c in sorted(points)])
    # at the points, between them, and on the extended end segments
    for code in (0.0, 128.0, 200.0, 235.0, 235.49, 236.0, 300.0, 384.0, 511.0):
        assert evaluate_law(expression, code) == pytest.approx(interpolate_code(codes, periods, code), rel=1e-12)
    # a step of one code between 235 and 236 is that pair's, not the sweep's slope
    step = evaluate_law(expression, 235.0) - evaluate_law(expression, 236.0)
    assert step == pytest.approx(1 / 6.00065e9 - 1 / 6.00136e9, rel=1e-9)


def test_a_period_law_without_two_good_points_fails():
    with pytest.raises(lock.BenchError):
        lock.period_law({235: 6e9})
    with pytest.raises(lock.BenchError):
        lock.period_law({235: 6e9, 236: 0.0})
    with pytest.raises(lock.BenchError):
        lock.period_law({235: 6e9, 236: float("nan")})


def test_the_behavioural_deck_defines_its_law_and_starts_its_phase_at_zero(tmp_path):
    bench = lock.Bench.__new__(lock.Bench)
    bench.folder, bench.header, bench.netlist, bench.kit = tmp_path, tmp_path / "h", tmp_path / "n", tmp_path / "k"
    law = {128: 5.93e9, 384: 6.10e9}
    path, _ = bench.loop_deck("settling", 35, tmp_path / "logic.vvp", 1e-9, 20e-9, 40e-9,
                              top="behavioural", law=law)
    text = path.read_text()
    assert f".func dco_period(code) {{{lock.period_law(law)}}}" in text
    assert ".ic v(xtop.xosc.dev)=0" in text
    assert "pll_top_behavioural.sp" in text and "+ pll_top_behavioural" in text
    # ports that the behavioural top only loads are held through a resistor: band 35 is 0100011, trim 8 is 1000
    for port, level in [("en", "{vdd}"), ("rstb", "{vdd}"), ("band0", "{vdd}"), ("band1", "{vdd}"),
                        ("band2", "0"), ("band5", "{vdd}"), ("band6", "0"), ("trim0", "0"), ("trim3", "{vdd}")]:
        assert f"\nV{port} {port}_src 0 {level}\nR{port} {port}_src {port} 2.7k\n" in text
    assert not re.search(r"(?m)^V(en|rstb|band\d|trim\d) (en|rstb|band\d|trim\d) ", text)
    assert "Xband" not in text and "Xtrim" not in text and "Xen " not in text and "Xrstb" not in text
    assert "Xfine0 0 vdd fine0_in fine0 INVx1_ASAP7_75t_R" in text and "Xref2" in text and "Xearly_load" in text
    path, _ = bench.loop_deck("check", 35, tmp_path / "logic.vvp", 1e-9, 20e-9, 40e-9)
    text = path.read_text()
    assert ".func" not in text and ".ic" not in text and "pll_top_behavioural" not in text
    assert "blocks/pll_top.sp" in text and "+ pll_top\n" in text
    assert "Xband0 0 vdd band0_in band0" in text and "Xtrim3 0 vdd trim3_in trim3" in text
    assert "Xen 0 vdd en_in en" in text and "Xrstb 0 vdd rstb_in rstb" in text


class ModelRun:
    def __init__(self, cycles, error_s=4e-12):
        self.phase_error_s = np.full(cycles, error_s)
        self.decisions = np.array([1, -1] * cycles)[:cycles]


def two_run_bench(monkeypatch, form, settling_locked, check_ok):
    """A Bench whose runs are stand-ins: a held run at code 235, a start of
    4 proportional steps (0.17 MHz) above 6 GHz there that the model settles
    in 20 cycles, and settling and check runs of given verdicts."""
    bench = lock.Bench.__new__(lock.Bench)
    bench.form = form
    bench.model_cpu = 0.0
    bench.beta = 66
    bench.slope = 0.7e6
    calls = []
    runs = {235: (np.arange(8) * 4e-9, np.arange(8) * 4e-9 + 1e-9, 6.0003e9)}
    held = (np.arange(8) * 4e-9 + 2e-12, np.arange(8) * 4e-9 + 1e-9)
    start = lock.Start(sign=1, factor=4.0, code=235, fraction=731, target_hz=6.00068e9, settle=20, peak_ps=13.0,
                       run_cycles=lock.run_cycles(20), accepted=True)
    monkeypatch.setattr(bench, "place_start", lambda *args: (start, runs, "params", {128: 5.93e9}, 0.17e6))
    monkeypatch.setattr(lock, "start_frequency", lambda params, band, fine: 6.0e9 + (fine - 234.3) * 0.6e6)
    monkeypatch.setattr(bench, "model_run", lambda params, band, start, error, cycles: (20, ModelRun(cycles)))
    monkeypatch.setattr(bench, "behavioural_edges", lambda band, code, attempt: held)

    def closed_loop(name, band, code, fraction, divider, reference, cycles, attempt, top="transistor",
                    tail=lock.REFERENCE_PERIOD / 2):
        source = ("held behavioural run" if divider is held[0] else
                  "open loop at 235" if divider is runs[235][0] else "another run")
        calls.append((name, top, cycles, source, code, fraction))
        return {"run": name}, 0.0
    monkeypatch.setattr(bench, "closed_loop", closed_loop)
    settling = lock.measure.LockFigures(locked=int(settling_locked), settle_ns=80.0, peak_error_ps=13.5,
                                        initial_error_ps=0.0, hold_cycles=100, early_in_hold=40,
                                        late_in_hold=60, fcnt_bad_cycles=0, cycles=126,
                                        integrator_move_codes=1.6)
    errors = np.full(126, 5e-12)
    monkeypatch.setattr(bench, "figures", lambda vectors, start: (settling, errors, np.zeros(126), np.zeros(126)))
    check_errors = np.full(11, 5.1e-12)
    monkeypatch.setattr(bench, "cycles", lambda vectors, start: (None, check_errors, None, None, None))
    verdict = lock.measure.CheckFigures(ok=int(check_ok), cycles=10, fcnt_bad_cycles=0, decided_cycles=10,
                                        wrong_decisions=0, code_move_codes=0.3, trajectory_difference_ps=0.1,
                                        trajectory_tolerance_ps=2.3, sign_change_rate=0.0)
    seen = []
    monkeypatch.setattr(lock.measure, "check_figures", lambda *args: seen.append(args) or verdict)
    bench.seen = seen
    return bench, calls


@pytest.mark.parametrize("settling_locked, check_ok, locked", [(1, 1, 1), (1, 0, 0), (0, 1, 0)])
def test_the_two_run_form_locks_only_when_both_runs_pass(monkeypatch, settling_locked, check_ok, locked):
    bench, calls = two_run_bench(monkeypatch, "two-run", settling_locked, check_ok)
    figures, *_ = bench.run_at(35, ["plan"], {35: 6e9}, {128: 5.93e9, 384: 6.1e9}, {}, 0)
    assert figures.locked == locked
    assert bench.settling_locked == settling_locked
    # the settling run is behavioural from its own held run, for the model's cycles;
    # the check is on transistors from the held run at the start code, for ten;
    # both start at the same code and fraction
    assert sorted(calls) == sorted([("settling", "behavioural", bench.run_cycles, "held behavioural run", 235, 731),
                                    ("check", "transistor", lock.measure.CHECK_CYCLES, "open loop at 235", 235, 731)])
    assert bench.run_cycles == lock.run_cycles(20)
    assert bench.lock_run == "check" and bench.settle_run == "settling"
    # the check is held to the settling run's errors, against a step above 6 GHz
    (args,) = bench.seen
    assert args[5] is not None and len(args[5]) == 126 and args[6] == 1
    # the start: 235 + 731/1024 on a law of 0.6 MHz a code through 234.3
    assert bench.start_offset == pytest.approx((235 + 731 / 1024 - 234.3) * 0.6e6)
    assert bench.start_factor == pytest.approx(bench.start_offset / 0.17e6)
    assert bench.held_offset == pytest.approx(0.3e6)
    # the model against the check over edges 1 to 10: 4 ps against 5.1 ps
    assert bench.model_check_rms_ps == pytest.approx(1.1)
    assert bench.model_check_rms_pct == pytest.approx(100 * 1.1 / 13.5)
    assert bench.model_check_sign_change_rate == pytest.approx(1.0)


def test_a_start_outside_the_factors_fails(monkeypatch):
    bench, _ = two_run_bench(monkeypatch, "two-run", 1, 1)
    monkeypatch.setattr(lock, "start_frequency", lambda params, band, fine: 6.0e9 + 0.17e6 * 9)
    with pytest.raises(lock.BenchError, match="proportional steps"):
        bench.run_at(35, ["plan"], {35: 6e9}, {}, {}, 0)
    monkeypatch.setattr(lock, "start_frequency", lambda params, band, fine: 6.0e9 - 0.17e6 * 3)
    with pytest.raises(lock.BenchError, match="proportional steps"):
        bench.run_at(35, ["plan"], {35: 6e9}, {}, {}, 0)


def test_the_full_form_runs_the_settling_on_transistors(monkeypatch):
    bench, calls = two_run_bench(monkeypatch, "full", 1, 0)
    figures, *_ = bench.run_at(35, ["plan"], {35: 6e9}, {128: 5.93e9, 384: 6.1e9}, {}, 2)
    assert figures.locked == 1
    assert calls == [("lock_retry2", "transistor", bench.run_cycles, "open loop at 235", 235, 731)]
    assert bench.lock_run == "lock_retry2"


def placement_bench(monkeypatch, deck_shift_codes, plans):
    """A Bench whose held runs read the law deck_shift_codes above the points
    and whose plans, one a call, hold the given accepted starts."""
    bench = lock.Bench.__new__(lock.Bench)
    bench.beta, bench.alpha, bench.model_cpu = 66, 66, 0.0
    bench.settled, bench.scale = {219: 6.0e9 + (219 + deck_shift_codes - 240.0) * 0.66e6}, 1.0012
    held = []

    def open_loop(band, fine, attempt=0):
        held.append(fine)
        return None, None, 6.0e9 + (fine + deck_shift_codes - 240.0) * 0.66e6

    calls = iter(plans)
    monkeypatch.setattr(bench, "open_loop", open_loop)
    monkeypatch.setattr(bench, "model_params", lambda band, bands, fines, blocks: fines)
    monkeypatch.setattr(lock, "proportional_step_hz", lambda *args: 0.17e6)
    monkeypatch.setattr(lock, "plan_starts", lambda *args: next(calls))
    return bench, held


def start_at(code, fraction, factor=4.0, accepted=True):
    return lock.Start(sign=1, factor=factor, code=code, fraction=fraction, target_hz=6.0e9, settle=90,
                      peak_ps=13.0, run_cycles=lock.run_cycles(90), accepted=accepted)


def test_one_held_run_places_the_start(monkeypatch):
    sweep = {0: 5.84e9, 128: 5.93e9, 384: 6.10e9, 511: 6.18e9}
    # the settled law puts the start at 240.5, and the held run goes to 240
    plan = [start_at(240, 512)]
    bench, held = placement_bench(monkeypatch, 0.0, [[start_at(240, 300), start_at(240, 600, factor=4.5)]])
    start, runs, params, fines, step = bench.place_start(35, plan, {35: 6e9}, sweep, {}, 0)
    assert held == [240]
    assert (start.code, start.fraction) == (240, 300)
    # the held run's frequency and the settled point go into the law, beside the points' ends times the scale
    assert fines[240] == pytest.approx(6.0e9) and fines[219] == bench.settled[219]
    assert sorted(fines) == [0, 128, 219, 240, 384, 511]
    assert fines[511] == pytest.approx(6.18e9 * 1.0012)
    assert step == 0.17e6


def test_a_second_held_run_follows_only_where_no_start_is_reachable(monkeypatch):
    sweep = {0: 5.84e9, 128: 5.93e9, 384: 6.10e9, 511: 6.18e9}
    plan = [start_at(240, 512)]
    # the deck reads higher than the settled point: the accepted starts lie at code 239
    bench, held = placement_bench(monkeypatch, 1.2, [[start_at(239, 700), start_at(239, 900)],
                                                     [start_at(239, 700)]])
    start, runs, _, fines, _ = bench.place_start(35, plan, {35: 6e9}, sweep, {}, 0)
    assert held == [240, 239] and sorted(runs) == [239, 240]
    assert (start.code, start.fraction) == (239, 700)
    assert 239 in fines and 240 in fines
    # no accepted start from either held code fails after two held runs
    bench, held = placement_bench(monkeypatch, 1.2, [[start_at(239, 700)], [start_at(238, 10)]])
    with pytest.raises(lock.BenchError, match="no accepted start"):
        bench.place_start(35, plan, {35: 6e9}, sweep, {}, 0)
    assert held == [240, 239]
    # nor does a rejected start count as reachable
    bench, held = placement_bench(monkeypatch, 0.0, [[start_at(240, 300, accepted=False)]])
    with pytest.raises(lock.BenchError, match="no accepted start"):
        bench.place_start(35, plan, {35: 6e9}, sweep, {}, 0)
    assert held == [240]


def test_a_behavioural_deck_steps_coarser_until_it_stalls():
    assert lock.step_cap("behavioural", 0) == pytest.approx(2 * lock.MAX_STEP)
    assert lock.step_cap("transistor", 0) == pytest.approx(lock.MAX_STEP)
    for attempt in range(1, len(lock.RETRIES)):
        assert lock.step_cap("behavioural", attempt) == lock.step_cap("transistor", attempt) < lock.MAX_STEP


def test_the_law_is_scaled_to_the_settled_point():
    sweep = {0: 5.84e9, 128: 5.93e9, 219: 5.997e9, 384: 6.10e9, 511: 6.18e9}
    bands, fines = lock.model_tuning(35, {35: 6e9}, sweep, {219: 6.0043e9}, scale=6.0043 / 5.997)
    assert sorted(fines) == [0, 128, 219, 384, 511]
    assert fines[219] == 6.0043e9 and fines[0] == pytest.approx(5.84e9 * 6.0043 / 5.997)
    with pytest.raises(lock.BenchError):
        lock.model_tuning(35, {35: 6e9}, sweep, {219: 6.0043e9}, scale=float("nan"))


def test_the_cpu_parts_follow_the_run_names():
    parts = lock.cpu_parts({"dco_b35_f256": 10.0, "dco_b35_f0": 12.0, "settled_b35_f219": 30.0, "open_loop_240": 150.0,
                            "settling_held": 20.0, "settling": 600.0, "check": 300.0, "check_retry1": 5.0})
    assert parts == {"points": 52.0, "held": 150.0, "settling_held": 20.0, "settling": 600.0, "check": 305.0}
    with pytest.raises(lock.BenchError):
        lock.cpu_parts({"mystery": 1.0})


# band search by three probes a round

def band_law(band):
    return 11.2e9 / (1 + 0.0268 * band)


def search(target, law=band_law):
    low, high, points, rounds = 0, 127, {}, 0
    while low < high:
        for band in lock.search_probes(low, high):
            points[band] = law(band)
        low, high = lock.narrow_bracket(points, low, high, target)
        rounds += 1
    return low, rounds


@pytest.mark.parametrize("target, band", [(6.0e9, 33), (5.9e9, 34), (3.0e9, 102), (11.3e9, 0), (1.0e9, 127)])
def test_the_search_finds_the_first_band_at_or_below_the_target(target, band):
    # band 33 is the first at or below 6 GHz on this law: band 32 is above it
    assert band_law(32) > 6.0e9 >= band_law(33)
    found, rounds = search(target)
    assert found == band
    assert rounds <= 4


def test_probes_split_the_bracket_into_four():
    assert lock.search_probes(0, 127) == [31, 63, 95]
    assert lock.search_probes(32, 40) == [34, 36, 38]
    assert lock.search_probes(5, 6) == [5]
    with pytest.raises(lock.BenchError):
        lock.search_probes(6, 6)


@pytest.mark.parametrize("first, second", [(6.2e9, 5.8e9), (5.8e9, 6.2e9)])
def test_the_bracket_keeps_the_frequency_falling_with_the_band(first, second):
    points = {10: first, 20: second}
    if first > second:
        assert lock.narrow_bracket(points, 0, 127, 6.0e9) == (11, 20)
    else:
        # a higher band above the target after a lower one below it is out of order
        with pytest.raises(lock.BenchError, match="above"):
            lock.narrow_bracket(points, 0, 127, 6.0e9)


def test_the_bracket_needs_a_band_inside_it():
    with pytest.raises(lock.BenchError, match="no band"):
        lock.narrow_bracket({5: 6.5e9}, 10, 20, 6.0e9)


def test_a_dco_point_gives_its_frequency_and_cpu(monkeypatch, tmp_path):
    bench = lock.Bench.__new__(lock.Bench)
    bench.header, bench.netlist, bench.folder = tmp_path / "h.sp", tmp_path / "n.sp", tmp_path
    bench.cpu, bench.total_cpu, bench.retries = {}, {}, {}
    seen = []

    def run_point(header, netlist, run_dir, band, fine, guess_hz=None, step=None):
        seen.append((band, fine, guess_hz, step))
        return {"f": 6.0123e9, "cpu_s": 9.5, "run": f"dco_b{band}_f{fine}"}

    monkeypatch.setattr(lock.dco_points, "run_point", run_point)
    assert bench.dco_frequency(35, 128, 6.01e9, lock.MAX_STEP) == 6.0123e9
    assert seen == [(35, 128, 6.01e9, lock.MAX_STEP)]
    assert bench.total_cpu["dco_b35_f128"] == 9.5 and bench.retries["dco_b35_f128"] == 0


def test_a_failed_dco_point_fails_the_bench(monkeypatch, tmp_path):
    bench = lock.Bench.__new__(lock.Bench)
    bench.header, bench.netlist, bench.folder = tmp_path / "h.sp", tmp_path / "n.sp", tmp_path

    def run_point(*args, **kwargs):
        raise lock.dco_points.PointError("missing measures: tstop")

    monkeypatch.setattr(lock.dco_points, "run_point", run_point)
    with pytest.raises(lock.BenchError, match="band 35, fine 256.*tstop"):
        bench.dco_frequency(35, 256)


def test_the_open_loop_frequency_is_read_from_the_start_edge():
    # start-up periods of 4.4 ns, then 24 cycles of 6.0012 GHz a period
    period = 24 / 6.0012e9
    edges = np.concatenate([2.6e-9 + 4.4e-9 * np.arange(4), 2.6e-9 + 4 * 4.4e-9 + period * np.arange(6)])
    assert lock.open_loop_frequency(edges) == pytest.approx(6.0012e9, rel=1e-9)
    assert lock.open_loop_frequency(edges, first=0, cycles=4) == pytest.approx(24 / 4.4e-9, rel=1e-9)


@pytest.mark.parametrize("edges", [np.arange(lock.START_EDGE + lock.OPEN_LOOP_CYCLES) * 4e-9, np.full(10, 2e-9), np.array([np.nan] * 10)])
def test_an_open_loop_without_its_edges_fails(edges):
    with pytest.raises(lock.BenchError):
        lock.open_loop_frequency(edges)


def bent_law(band):
    # the period bends at the fast end, as the band bank's does
    return 11.2e9 / (1 + 0.0268 * band + 0.0002 * band ** 2)


def tt_law(band):
    # the periods that the dco points at tt read on main at commit 63e493e, on a parabola through them
    bands = [31, 41, 42, 63, 95]
    periods = [142.80e-12, 164.11e-12, 166.27e-12, 212.39e-12, 284.26e-12]
    return 1 / float(np.polyval(np.polyfit(bands, periods, 2), band))


def ss_law(band):
    # the periods that the dco points at ss read on main at commit 63e493e, linear between them
    bands = [7, 15, 16, 17, 18, 19, 20, 21, 23, 31, 63, 95, 96]
    periods = [134.82, 159.93, 163.23, 166.58, 169.95, 173.35, 176.79, 180.24, 187.23, 215.95, 336.50, 461.00, 464.74]
    return 1 / (float(np.interp(band, bands, periods)) * 1e-12)


def linear_law(band):
    # 6 GHz lies a third of the way from band 40 to band 41
    return 1 / (100e-12 + (band - 40 - 1 / 3) * 2.2e-12 + 1 / 6e9 - 100e-12)


def recorded_search(law, target, first=lock.REFERENCE_BANDS):
    rounds = []

    def run_round(probes, low, high, points):
        for band in probes:
            assert band not in points and low <= band < high
        rounds.append(list(probes))
        return [(band, law(band)) for band in probes]

    low, points = lock.band_search(run_round, target, first)
    return low, points, rounds


@pytest.mark.parametrize("law", [band_law, bent_law, tt_law, ss_law, linear_law])
@pytest.mark.parametrize("target", [6.0e9, 5.9e9, 3.0e9, 11.0e9, 1.6e9])
def test_the_band_search_finds_the_band_of_the_split_search(law, target):
    low, points, rounds = recorded_search(law, target)
    assert low == search(target, law)[0]
    assert rounds[0] == list(lock.REFERENCE_BANDS)
    assert sum(len(probes) for probes in rounds) <= 12


@pytest.mark.parametrize("law, band", [(band_law, 33), (bent_law, 27), (tt_law, 43), (ss_law, 18), (linear_law, 41)])
def test_the_band_search_takes_few_points_near_6_ghz(law, band):
    low, points, rounds = recorded_search(law, 6.0e9)
    assert low == band and law(band - 1) > 6.0e9 >= law(band)
    # both bands about 6 GHz are measured, so that the lock band needs no further point
    assert band - 1 in points and band in points
    # a period linear in the band closes the search on the secant's two bands
    if law is linear_law:
        assert rounds == [[16, 96], [40, 41]]
    if law is ss_law:
        assert rounds == [[16, 96], [17], [18]]
    assert sum(len(probes) for probes in rounds) <= 6


def test_a_kink_in_the_band_law_costs_one_secant_round():
    # linear to band 96, then ten times as steep: the first secant aims at the top of the bank
    def kinked(band):
        return 1 / (100e-12 + 2e-12 * min(band, 96) + 20e-12 * max(band - 96, 0))

    target = 1 / (100e-12 + 2e-12 * 96 + 20e-12 * 10.5)
    low, points, rounds = recorded_search(kinked, target)
    assert low == 107
    assert rounds == [[16, 96], [126], [106, 107]]


def test_two_secant_rounds_that_miss_give_way_to_a_split():
    # a 60 ps jump at band 50 and a bend from band 60 hold the secant short of the target
    def jumping(band):
        return 1 / (100e-12 + 2e-12 * band + (60e-12 if band >= 50 else 0) + 1e-12 * max(band - 60, 0) ** 1.5)

    target = 1 / (100e-12 + 2e-12 * 70 + 60e-12 + 1e-12 * 10 ** 1.5 + 0.1e-12)
    low, points, rounds = recorded_search(jumping, target)
    assert low == search(target, jumping)[0] == 71
    assert rounds[:4] == [[16, 96], [52, 53], [62, 63], lock.search_probes(64, 96)]


@pytest.mark.parametrize("frequency", [float("nan"), 0.0, -6e9, float("inf")])
def test_a_band_search_with_a_garbled_point_fails(frequency):
    def run_round(probes, low, high, points):
        return [(probes[0], frequency)] + [(band, band_law(band)) for band in probes[1:]]

    with pytest.raises(lock.BenchError, match="gave"):
        lock.band_search(run_round, 6.0e9)


def test_a_band_search_round_that_measures_nothing_fails():
    with pytest.raises(lock.BenchError, match="no band measured"):
        lock.band_search(lambda probes, low, high, points: [], 6.0e9)

    def first_round_only(probes, low, high, points):
        return [(band, band_law(band)) for band in probes] if not points else []

    with pytest.raises(lock.BenchError, match="no band measured"):
        lock.band_search(first_round_only, 6.0e9)


def searching_bench(monkeypatch, law=band_law):
    bench = lock.Bench.__new__(lock.Bench)
    runs = []

    def dco_frequency(band, fine, guess=None, step=None):
        runs.append((band, fine, step))
        return law(band) + (fine - 256) * 0.7e6

    def settled_frequency(band, fine, guess):
        runs.append((band, fine, "settled"))
        return law(band) + (fine - 256) * 0.7e6, law(band) + (fine - 256) * 0.7e6 + 7.3e6

    monkeypatch.setattr(bench, "dco_frequency", dco_frequency)
    monkeypatch.setattr(bench, "settled_frequency", settled_frequency)
    return bench, runs


def test_the_lock_band_and_code_come_from_dco_points(monkeypatch):
    bench, runs = searching_bench(monkeypatch)
    band, code, check, slope, points, fines = bench.find_lock_code()
    assert bench.settled == {code: pytest.approx(check + 7.3e6)}
    # band 32 lies 29 MHz above 6 GHz and band 33 56 MHz below it
    assert band == 32 and slope == pytest.approx(0.7e6)
    assert code == round(256 + (6.0e9 - band_law(32)) / 0.7e6) and check == pytest.approx(fines[code])
    # the fine law's ends and the lock code, at the lock band; the lock code from the settled run alone
    assert sorted(fines) == sorted([0, 128, 384, 511, code])
    assert all(band == 32 for band, fine, _ in runs if fine != 256)
    assert [step for _, fine, step in runs if fine == code] == ["settled"]
    # the fine codes run on the loop's step cap; the band points on their own
    assert all(step == lock.MAX_STEP for _, fine, step in runs if fine not in (256, code))
    assert all(step is None for _, fine, step in runs if fine == 256)
    assert sum(fine == 256 for _, fine, _ in runs) <= 6


def test_a_stalled_band_point_is_served_by_its_neighbour(monkeypatch):
    bench, runs = searching_bench(monkeypatch)
    measure = bench.dco_frequency

    def dco_frequency(band, fine, guess=None, step=None):
        if band == 96:
            raise lock.BenchError("dco point at band 96, fine 256: stalled")
        return measure(band, fine, guess, step)

    monkeypatch.setattr(bench, "dco_frequency", dco_frequency)
    band, *_ = bench.find_lock_code()
    assert band == 32
    assert [band for band, fine, _ in runs if fine == 256][:2] == [16, 97]


def test_secant_probes_straddle_the_secant_band():
    # periods 150 and 160 ps at bands 30 and 31: 205 ps lies at band 35.5, beyond them
    points = {30: 1 / 150e-12, 31: 1 / 160e-12}
    assert lock.secant_probes(points, 32, 127, 1 / 205e-12) == [35, 36]
    assert lock.secant_probes(points, 32, 127, 1 / 195e-12) == [34, 35]
    # below them, from the same two
    points = {40: 1 / 250e-12, 41: 1 / 260e-12}
    assert lock.secant_probes(points, 0, 40, 1 / 205e-12) == [35, 36]
    # between the bracket's two ends: periods 150 and 250 ps at bands 30 and 40 put 200 ps at band 35
    assert lock.secant_probes({30: 1 / 150e-12, 40: 1 / 250e-12}, 31, 40, 1 / 200e-12) == [34, 35]
    # the two nearest the bracket, whichever side they lie and in either order
    points = {10: 1 / 100e-12, 30: 1 / 150e-12, 31: 1 / 160e-12}
    assert lock.secant_probes(points, 32, 127, 1 / 205e-12) == [35, 36]
    assert lock.secant_probes(dict(reversed(list(points.items()))), 32, 127, 1 / 205e-12) == [35, 36]
    points = {31: 1 / 160e-12, 50: 1 / 350e-12, 90: 1 / 750e-12}
    assert lock.secant_probes(points, 32, 50, 1 / 205e-12) == [35, 36]
    # the estimate is held inside the bracket, and a measured band is not probed again
    assert lock.secant_probes({30: 1 / 150e-12, 31: 1 / 160e-12}, 32, 40, 1 / 900e-12) == [39]
    assert lock.secant_probes({30: 1 / 150e-12, 45: 1 / 300e-12}, 31, 45, 1 / 151e-12) == [31]
    assert lock.secant_probes({30: 1 / 150e-12, 45: 1 / 300e-12}, 31, 45, 1 / 299e-12) == [44]
    assert lock.secant_probes({30: 1 / 150e-12}, 32, 127, 1 / 200e-12) is None
    with pytest.raises(lock.BenchError, match="not slower"):
        lock.secant_probes({30: 1 / 160e-12, 31: 1 / 150e-12}, 32, 127, 1 / 200e-12)
    with pytest.raises(lock.BenchError):
        lock.secant_probes(points, 40, 40, 5e9)


SETTLED_LOG = """result_tstart = 8.724288000000000e-09
result_tstop = 1.005657000000000e-08
result_tfall = 8.806265000000000e-09
result_power = 3.082334000000000e-03
result_early_tstart = 1.227553000000000e-09
result_early_tstop = 2.561479000000000e-09
"""


def test_a_settled_run_gives_its_early_and_its_settled_frequency():
    early, settled = lock.settled_reads(SETTLED_LOG)
    assert early == pytest.approx(8 / (2.561479e-9 - 1.227553e-9), rel=1e-12)
    assert settled == pytest.approx(8 / (1.005657e-8 - 8.724288e-9), rel=1e-12)
    # at tt the early read lies 7 MHz below the settled one
    assert settled - early == pytest.approx(7.2e6, abs=0.5e6)


@pytest.mark.parametrize("log", [
    SETTLED_LOG.replace("result_early_tstop = 2.561479000000000e-09\n", ""),
    SETTLED_LOG.replace("2.561479000000000e-09", "nan"),
    SETTLED_LOG.replace("2.561479000000000e-09", "1.0e-09"),
    SETTLED_LOG.replace("result_early_tstart = 1.227553000000000e-09", "result_early_tstart = 1.2e-09 s"),
    SETTLED_LOG + "doAnalyses: TRAN:  Timestep too small\n",
    ""])
def test_a_settled_run_without_both_reads_fails(log):
    with pytest.raises(lock.dco_points.PointError):
        lock.settled_reads(log)


def test_the_settled_deck_reads_the_early_rises_as_a_point_run():
    lines = lock.early_lines().splitlines()
    assert f"rise={lock.dco_points.FIRST_RISE} td=5e-10" in lines[0]
    assert f"rise={lock.dco_points.LAST_RISE} td=5e-10" in lines[1]


def test_a_start_factor_is_held_to_its_range_within_the_fraction_quantum():
    # a grid start of 4 steps lands a fraction of a code short of it
    assert lock.factor_accepted(-3.9998, 0.0009)
    assert lock.factor_accepted(8.0005, 0.0009)
    assert not lock.factor_accepted(3.99, 0.0009)
    assert not lock.factor_accepted(-8.01, 0.0009)
    assert not lock.factor_accepted(2.0, 0.0009)


@pytest.mark.parametrize("factor, quantum", [(float("nan"), 0.001), (4.0, float("nan")), (4.0, -0.1), (4.0, 0.6)])
def test_a_garbled_start_factor_fails(factor, quantum):
    with pytest.raises(lock.BenchError):
        lock.factor_accepted(factor, quantum)


def test_a_check_cut_at_its_tail_gives_every_cycle_it_judges():
    bench = lock.Bench.__new__(lock.Bench)
    bench.vdd = 0.7
    errors_ps = np.array([0.2, -3.5, -4.0, -4.4, -4.1, -3.2, -2.0, -0.8, 0.3, 1.0, 1.4, 1.2, 0.9, 0.5])
    vectors, reference = synthetic(errors_ps, 279)
    stop = reference[0] + lock.measure.CHECK_CYCLES * lock.REFERENCE_PERIOD + lock.CHECK_TAIL
    kept = vectors["time"] <= stop
    cut = {name: values[kept] for name, values in vectors.items()}
    _, errors, early, counts, codes = bench.cycles(cut, reference[0])
    cycles = lock.measure.CHECK_CYCLES
    assert len(errors) == cycles + 1 and len(counts) == cycles
    assert errors * 1e12 == pytest.approx(errors_ps[:cycles + 1], abs=0.01)
    assert list(counts) == [6] * cycles
    assert list(early[:cycles]) == [1 if error > 0 else -1 for error in errors_ps[:cycles]]
    # a quarter of a period less and the last edge is lost, which the check does not pass
    kept = vectors["time"] <= stop - lock.REFERENCE_PERIOD / 4
    _, errors, early, counts, codes = bench.cycles({name: values[kept] for name, values in vectors.items()},
                                                   reference[0])
    assert len(errors) == cycles
    with pytest.raises(lock.measure.MeasureError):
        lock.measure.check_figures(errors, early, counts, codes, 279.0, errors, 1)


def test_only_the_check_ends_at_its_tail(monkeypatch, tmp_path):
    bench = lock.Bench.__new__(lock.Bench)
    stops = []
    monkeypatch.setattr(bench, "logic", lambda code, fraction=0: tmp_path / "logic.vvp")
    monkeypatch.setattr(bench, "loop_deck", lambda name, band, vvp, delay, release, stop, **kwargs:
                        (stops.append(stop) or tmp_path / f"{name}.sp", tmp_path / f"{name}.raw"))
    monkeypatch.setattr(bench, "simulate", lambda name, path, raw, stop, factors: {})
    divider = 2.5e-9 + np.arange(8) * lock.REFERENCE_PERIOD
    reference = 1e-9 + np.arange(8) * lock.REFERENCE_PERIOD
    _, start = bench.closed_loop("check", 35, 210, 0, divider, reference, 10, 0, tail=lock.CHECK_TAIL)
    _, start = bench.closed_loop("settling", 35, 210, 0, divider, reference, 200, 0)
    assert start == divider[lock.START_EDGE]
    assert stops[0] == pytest.approx(start + 10 * lock.REFERENCE_PERIOD + lock.REFERENCE_PERIOD / 8, abs=1e-15)
    assert stops[1] == pytest.approx(start + 200 * lock.REFERENCE_PERIOD + lock.REFERENCE_PERIOD / 2, abs=1e-15)


@pytest.mark.parametrize("delay, edges", [(0.59e-9, 7), (1.9e-9, 7), (2.1e-9, 6)])
def test_the_held_run_ends_half_a_period_after_its_last_edge(monkeypatch, delay, edges):
    # a divider whose first edge follows the reset's release by the delay, cut at the run's stop
    bench = lock.Bench.__new__(lock.Bench)
    stops = []
    period = 24 / 6.0012e9

    def held_edges(name, band, code, stop, attempt, top="transistor"):
        stops.append(stop)
        divider = lock.RESET_RELEASE + delay + period * np.arange(10)
        reference = 1e-9 + lock.REFERENCE_PERIOD * np.arange(10)
        return divider[divider <= stop], reference[reference <= stop]

    monkeypatch.setattr(bench, "held_edges", held_edges)
    if edges < lock.START_EDGE + lock.OPEN_LOOP_CYCLES + 1:
        with pytest.raises(lock.BenchError, match="divider edges"):
            bench.open_loop(42, 224)
    else:
        divider, reference, frequency = bench.open_loop(42, 224)
        assert len(divider) == edges and frequency == pytest.approx(6.0012e9, rel=1e-9)
    assert stops == [pytest.approx(lock.RESET_RELEASE + 6.5 * lock.REFERENCE_PERIOD, abs=1e-15)]


def test_held_levels_hold_the_band_and_trim_codes_through_a_resistor():
    lines = lock.held_levels(2, "{vdd}")
    assert len(lines) == 26
    levels = {line.split()[0][1:]: line.split()[3] for line in lines if line.startswith("V")}
    assert levels["band0"] == "0" and levels["band1"] == "{vdd}" and levels["band6"] == "0"
    assert lock.held_levels(64, "{vdd}") != lock.held_levels(1, "{vdd}")
    assert {name: level for name, level in
            ((line.split()[0][1:], line.split()[3]) for line in lock.held_levels(64, "{vdd}") if line.startswith("V"))
            if name.startswith("band")} == {f"band{bit}": "{vdd}" if bit == 6 else "0" for bit in range(7)}
    assert [line.split()[3] for line in lines if line.startswith("R")] == ["2.7k"] * 13
    for band in (-1, 128):
        with pytest.raises(lock.BenchError):
            lock.held_levels(band, "{vdd}")


def test_cycle_table_pads_the_model_and_the_check():
    reference = np.arange(5) * 4e-9
    errors = np.array([1, 2, 3, 2, 1]) * 1e-12
    codes = np.array([256, 256, 255, 255, 255])
    table = lock.cycle_table(reference, errors, codes, [1e-12, 2.5e-12, 3e-12, 2e-12, 1e-12, 0.5e-12],
                             [1e-12, 2.1e-12])
    assert table.shape == (5, 5)
    assert table[:, 1] == pytest.approx([1, 2, 3, 2, 1])
    # the model is cut to the settling run, the check filled with NaN after its cycles
    assert table[:, 3] == pytest.approx([1, 2.5, 3, 2, 1])
    assert table[:2, 4] == pytest.approx([1, 2.1])
    assert np.all(np.isnan(table[2:, 4]))
    # no check in the full form
    assert np.all(np.isnan(lock.cycle_table(reference, errors, codes, None, None)[:, 4]))
    with pytest.raises(lock.BenchError):
        lock.cycle_table(reference, errors[:4], codes, None, None)
