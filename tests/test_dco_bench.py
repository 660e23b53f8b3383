import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches/dco/dco_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GHZ = 1e9


def linear_bank(step=0.1, half_span=0.15, bands=range(41)):
    """Band middles from 8 GHz down by step, each band spanning middle +- half_span (GHz)."""
    return {band: ((8.0 - step * band - half_span) * GHZ, (8.0 - step * band + half_span) * GHZ)
            for band in bands}


def narrowed(table, band, half_span):
    middle = sum(table[band]) / 2
    table = dict(table)
    table[band] = (middle - half_span * GHZ, middle + half_span * GHZ)
    return table


# band overlap

def test_overlap_of_a_uniform_bank():
    # overlap 0.2 GHz on a 0.1 GHz step
    result = bench.band_overlap(linear_bank())
    assert result["overlap_pct"] == pytest.approx(200.0, rel=1e-9)
    # bands 9 to 31 reach into 5 to 7 GHz, so pairs from 8/9 to 31/32
    assert result["pairs"] == 24


def test_overlap_of_a_bank_with_gaps():
    # each band spans 0.08 GHz on a 0.1 GHz step, so 0.02 GHz is uncovered
    result = bench.band_overlap(linear_bank(half_span=0.04))
    assert result["overlap_pct"] == pytest.approx(-20.0, rel=1e-9)


def test_overlap_is_the_same_for_a_fine_bank_that_tunes_down():
    table = {band: (high, low) for band, (low, high) in linear_bank().items()}
    assert bench.band_overlap(table)["overlap_pct"] == pytest.approx(200.0, rel=1e-9)


def test_a_pair_out_of_order_counts_as_a_gap():
    table = linear_bank()
    table[20], table[21] = table[21], table[20]
    result = bench.band_overlap(table)
    assert result["overlap_pct"] == -100.0
    assert result["pair"] == (20, 21)


def test_a_reversed_pair_outside_the_window_is_not_taken():
    table = linear_bank()
    table[2], table[3] = table[3], table[2]
    assert bench.band_overlap(table)["overlap_pct"] == pytest.approx(200.0, rel=1e-9)


def test_a_pair_with_only_its_lower_band_in_the_window_is_taken():
    # band 35 sits far above band 34 at 4.6 GHz, as a band bank with a short top weight
    table = linear_bank()
    table[35] = (6.0 * GHZ, 6.3 * GHZ)
    result = bench.band_overlap(table)
    assert result["overlap_pct"] == -100.0
    assert result["pair"] == (34, 35)


@pytest.mark.parametrize("first, second", [(12, 25), (25, 12)])
def test_the_smaller_of_two_unequal_overlaps_is_taken(first, second):
    # 0.02 GHz leaves 0.07 of overlap on each side of the band, 0.01 leaves 0.06
    table = narrowed(narrowed(linear_bank(), first, 0.02), second, 0.01)
    result = bench.band_overlap(table)
    assert result["overlap_pct"] == pytest.approx(60.0, rel=1e-9)
    assert second in result["pair"]


@pytest.mark.parametrize("change", [
    lambda table: table.update({20: (float("nan"), 6.0 * GHZ)}),
    lambda table: table.update({20: (-6.0 * GHZ, 6.0 * GHZ)}),
    lambda table: table.update({20: (6.0 * GHZ,)}),
    lambda table: table.update({20: (6.0 * GHZ, 6.1 * GHZ, 6.2 * GHZ)}),
    lambda table: table.update({"20": (6.0 * GHZ, 6.1 * GHZ)}),
    lambda table: (table.pop(1), table.__setitem__(True, (6.0 * GHZ, 6.1 * GHZ))),
    lambda table: table.update({128: (6.0 * GHZ, 6.1 * GHZ)}),
    lambda table: table.pop(32),
    lambda table: table.pop(8),
])
def test_overlap_fails_on_garbled_input(change):
    table = linear_bank()
    change(table)
    with pytest.raises(ValueError):
        bench.band_overlap(table)


def test_overlap_fails_with_no_band_in_the_window():
    with pytest.raises(ValueError, match="no band"):
        bench.band_overlap(linear_bank(bands=range(5)))


# crossings and segment frequency

def test_rising_crossings_of_a_sine():
    frequency = 6 * GHZ
    time = np.arange(0, 2e-9, 1 / (50 * frequency))
    voltage = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)
    rises = bench.rising_crossings(time, voltage, 0.35)
    assert np.allclose(rises, np.arange(1, len(rises) + 1) / frequency, atol=2e-14)
    assert len(rises) == 11


def test_rising_crossings_fail_on_unequal_vectors():
    with pytest.raises(bench.BenchError):
        bench.rising_crossings([0, 1, 2], [0, 1], 0.5)


def test_segment_frequency_skips_the_switch_and_keeps_an_even_count():
    period = 1 / (6 * GHZ)
    # the first two periods after the switch are off, later ones alternate by 1%
    rises = [0.1e-9, 0.1e-9 + 2 * period]
    for index in range(5):
        rises.append(rises[-1] + period * (1.01 if index % 2 else 0.99))
    frequency = bench.segment_frequency(rises, 0.0, rises[-1] + 1e-13, skip=1, periods=2)
    # five usable periods, of which the first four are taken
    assert frequency == pytest.approx(1 / period, rel=1e-12)


def test_segment_frequency_keeps_to_its_segment():
    rises = list(np.arange(20) * 1e-10)
    assert bench.segment_frequency(rises, 0.45e-9, 1.05e-9, skip=2, periods=2) == pytest.approx(1e10)


def test_segment_frequency_fails_on_too_few_rises():
    rises = [1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    with pytest.raises(bench.BenchError, match="rises"):
        bench.segment_frequency(rises, 0.0, 1e-9, skip=2, periods=3)


def test_whole_period_frequency_takes_odd_counts():
    rises = [0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9]
    # after one settling rise, two whole periods of 0.2 ns
    assert bench.whole_period_frequency(rises, 0.0, 1e-9, skip=1, periods=1) == pytest.approx(5e9)
    # one period is enough, where segment_frequency wants an even count
    assert bench.whole_period_frequency(rises[:3], 0.0, 1e-9, skip=1, periods=1) == pytest.approx(5e9)
    with pytest.raises(bench.ShortSegment):
        bench.segment_frequency(rises[:3], 0.0, 1e-9, skip=1, periods=1)


def test_whole_period_frequency_fails_on_too_few_rises():
    with pytest.raises(bench.ShortSegment, match="rises"):
        bench.whole_period_frequency([0.1e-9, 0.3e-9], 0.0, 1e-9, skip=1, periods=1)


# code order

def test_band_cells_are_nested_inside_a_group():
    for band in range(127):
        if (band + 1) % 8:
            assert bench.band_cells(band) < bench.band_cells(band + 1)
    assert bench.band_cells(63) == {f"t{cell}" for cell in range(1, 8)} | {"b3", "b4", "b5"}
    assert bench.band_cells(64) == {"b6"}


def test_a_cell_switched_off_gets_the_long_settle():
    codes = bench.ordered_codes([(7, (0,)), (8, (0, 511)), (9, (511, 0))])
    assert codes == [(7, 0, bench.START_RISES), (8, 0, bench.SETTLE_OFF_CYCLES),
                     (8, 511, bench.SETTLE_CYCLES), (9, 511, bench.SETTLE_ON_CYCLES),
                     (9, 0, bench.SETTLE_CYCLES)]


def test_scan_codes_settle_on_the_scan_rules():
    codes = bench.ordered_codes([(6, (0,)), (7, (0,)), (8, (0,)), (9, (511,))], scan={7, 8, 9})
    assert codes == [(6, 0, bench.START_RISES), (7, 0, bench.SCAN_SETTLE_CYCLES),
                     (8, 0, bench.SCAN_SETTLE_OFF_CYCLES), (9, 511, bench.SCAN_SETTLE_CYCLES)]
    assert bench.SCAN_SETTLE_CYCLES < bench.SCAN_SETTLE_OFF_CYCLES < bench.SETTLE_OFF_CYCLES


def test_the_first_pass_measures_every_band_once_and_both_ends_near_the_window():
    law = bench.TimeLaw(11.2 * GHZ, 2.55 * GHZ)
    codes, scan = bench.first_pass(law)
    bands = [band for band, _, _ in codes]
    assert sorted(set(bands)) == list(range(128))
    both = {band for band in set(bands) if bands.count(band) == 2}
    for band in range(128):
        middle = law.middle(band)
        near = 5 * GHZ / bench.WINDOW_MARGIN[0] <= middle <= 7 * GHZ * bench.WINDOW_MARGIN[1]
        assert (band in both) == near
        assert {flag for code, flag in zip(codes, scan) if code[0] == band} == {not near}
        if not near:
            fine = [code for code_band, code, _ in codes if code_band == band][0]
            assert fine == (0 if middle > 7 * GHZ else 511)
    # the point runs stand for band 0 fine 511 and band 127 fine 0
    assert (0, 511) not in [code[:2] for code in codes] and (127, 0) not in [code[:2] for code in codes]


def point(frequency, points=50):
    return {"f": frequency, "points": points}


def test_missing_codes_cover_the_window_and_its_neighbours():
    measured = {}
    for band in range(128):
        middle = 11.2 * GHZ / (1 + 0.0268 * band)
        if band in range(20, 50):
            measured[(band, 0)] = point(middle * 0.975)
            measured[(band, 511)] = point(middle * 1.025)
        else:
            measured[(band, 0 if middle > 7 * GHZ else 511)] = point(middle * (0.975 if middle > 7 * GHZ else 1.025))
    assert bench.missing_codes(measured) == []

    # a band below the window found at 6 GHz needs its other end and both neighbours
    measured[(100, 511)] = point(6.0 * GHZ)
    assert bench.missing_codes(measured) == [(99, 0), (100, 0), (101, 0)]

    # a coarse code is run again
    measured[(100, 511)] = point(3.0 * GHZ, points=bench.MIN_POINTS - 5)
    assert bench.missing_codes(measured) == [(100, 511)]


def test_missing_codes_run_a_failed_code_again_with_its_neighbours():
    measured = {}
    for band in range(128):
        middle = 11.2 * GHZ / (1 + 0.0268 * band)
        if band in range(20, 50):
            measured[(band, 0)] = point(middle * 0.975)
            measured[(band, 511)] = point(middle * 1.025)
        elif band != 100:
            measured[(band, 0 if middle > 7 * GHZ else 511)] = point(middle * (0.975 if middle > 7 * GHZ else 1.025))
    assert bench.missing_codes(measured, {(100, 511): 3.2 * GHZ}) == [(99, 0), (100, 0), (100, 511), (101, 0)]


def test_missing_codes_trust_no_single_end_when_the_fine_bank_tunes_down():
    measured = {(band, 0): point(11.2 * GHZ / (1 + 0.0268 * band)) for band in range(128)}
    measured[(30, 511)] = point(measured[(30, 0)]["f"] * 0.95)
    missing = bench.missing_codes(measured)
    assert len(missing) == 127


def scanned_bank():
    """Bands 20 to 50 at both ends on 50 points a cycle, every other band one scan code."""
    measured = {}
    for band in range(128):
        middle = 11.2 * GHZ / (1 + 0.0268 * band)
        if band in range(20, 51):
            measured[(band, 0)] = point(middle * 0.975)
            measured[(band, 511)] = point(middle * 1.025)
        elif middle > 7 * GHZ:
            measured[(band, 0)] = dict(point(middle * 0.975, 20), scan=True)
        else:
            measured[(band, 511)] = dict(point(middle * 1.025, 20), scan=True)
    return measured


def test_a_scan_code_counts_as_outside_only_by_its_tolerance():
    measured = scanned_bank()
    assert bench.missing_codes(measured) == []

    # 1% under 5 GHz is inside the scan's tolerance, 3% is not
    below = {**measured, (60, 511): dict(point(4.95 * GHZ, 20), scan=True)}
    assert bench.missing_codes(below) == [(59, 0), (59, 511), (60, 0), (60, 511), (61, 0), (61, 511)]
    below[(60, 511)] = dict(point(4.85 * GHZ, 20), scan=True)
    assert bench.missing_codes(below) == []

    # 1% over 7 GHz likewise
    above = {**measured, (10, 0): dict(point(7.07 * GHZ, 20), scan=True)}
    assert bench.missing_codes(above) == [(9, 0), (9, 511), (10, 0), (10, 511), (11, 0), (11, 511)]
    above[(10, 0)] = dict(point(7.25 * GHZ, 20), scan=True)
    assert bench.missing_codes(above) == []


def test_a_scan_code_near_an_end_of_the_range_is_measured_again():
    measured = scanned_bank()
    ends = {(0, 511): point(11.2 * GHZ * 1.025, 100), (127, 0): point(2.55 * GHZ, 100)}
    assert bench.missing_codes(measured, ends=ends) == []

    # within 2% of the slowest point run, and above the fastest
    low = {**measured, (126, 511): dict(point(2.58 * GHZ, 20), scan=True)}
    assert bench.missing_codes(low, ends=ends) == [(126, 511)]
    high = {**measured, (1, 0): dict(point(11.6 * GHZ, 20), scan=True)}
    assert bench.missing_codes(high, ends=ends) == [(1, 0)]


def test_a_scan_code_on_too_few_points_is_run_again():
    measured = scanned_bank()
    measured[(100, 511)] = dict(measured[(100, 511)], points=bench.SCAN_MIN_POINTS - 1)
    assert bench.missing_codes(measured) == [(100, 511)]


def test_split_runs_keep_scan_and_window_codes_apart():
    law = bench.TimeLaw(11.2 * GHZ, 2.55 * GHZ)
    codes, scan = bench.first_pass(law)
    guesses = [law.guess(band, fine) for band, fine, _ in codes]
    steps = bench.code_steps(guesses, scan)
    runs = bench.split_runs(codes, guesses, steps, scan, bench.MAX_RUNS)
    assert len(runs) <= bench.MAX_RUNS
    assert [code[:2] for chunk, _, _, _ in runs for code in chunk] == [code[:2] for code in codes]
    kind_of = {code[:2]: flag for code, flag in zip(codes, scan)}
    step_of = {code[:2]: step for code, step in zip(codes, steps)}
    for chunk, chunk_guesses, step, kind in runs:
        assert {kind_of[code[:2]] for code in chunk} == {kind}
        assert step == min(step_of[code[:2]] for code in chunk)
        assert chunk[0][2] == bench.START_RISES
        assert chunk[1:] == [code for code in codes if code[:2] in {c[:2] for c in chunk[1:]}]
        assert len(chunk_guesses) == len(chunk)
    # every code near the window on the one step of 50 points a 6 GHz cycle
    assert [step for _, _, step, kind in runs if not kind] == [pytest.approx(1 / (50 * 6 * GHZ))]
    assert max(step for _, _, step, _ in runs) <= bench.STEP_LIMIT


def test_code_steps():
    steps = bench.code_steps([4 * GHZ, 9 * GHZ, 2 * GHZ, 12 * GHZ, 2 * GHZ], [False, True, True, False, False])
    assert steps[0] == pytest.approx(1 / (50 * 6 * GHZ))
    assert steps[1] == pytest.approx(1 / (20 * 9 * GHZ))
    assert steps[2] == bench.STEP_LIMIT
    # a code far faster than the window gets a step of its own
    assert steps[3] == pytest.approx(bench.SLOW_MARGIN / (bench.MIN_POINTS * 12 * GHZ))
    assert steps[4] == steps[0]


def test_split_runs_fail_when_the_kinds_do_not_fit():
    codes = [(band, 0, 1) for band in range(6)]
    with pytest.raises(bench.BenchError, match="do not fit"):
        bench.split_runs(codes, [6 * GHZ] * 6, [3e-12] * 6, [True, False] * 3, 4)


def test_missing_codes_fail_on_a_band_never_measured():
    measured = {(band, 0): point(11.2 * GHZ / (1 + 0.0268 * band)) for band in range(127)}
    with pytest.raises(bench.BenchError, match="never measured"):
        bench.missing_codes(measured)


# sweep deck and run

def sweep_of(codes, guess=6 * GHZ):
    return bench.Sweep("test", codes, [guess] * len(codes), 1 / (50 * guess), 1e-9, 2)


def test_drivers_switch_each_bit_at_its_segment():
    sweep = sweep_of([(5, 0, 2), (6, 511, 2)])
    switch = sweep.segments[1]["switch"]
    assert switch == pytest.approx(1e-9 + 5 / (bench.SLOW_MARGIN * 6 * GHZ))
    lines = dict(line.split(" ", 1) for line in sweep.drivers().splitlines() if line.startswith("V"))
    # a set bit holds its inverter input low
    assert lines["Vband0"] == f"band0_in 0 PWL(0 0 500p 0 {switch:.12g} 0 {switch + 20e-12:.12g} {{vdd}})"
    assert lines["Vband1"] == f"band1_in 0 PWL(0 0 500p {{vdd}} {switch:.12g} {{vdd}} {switch + 20e-12:.12g} 0)"
    assert lines["Vband2"] == "band2_in 0 PWL(0 0 500p 0)"
    assert lines["Vfine8"] == f"fine8_in 0 PWL(0 0 500p {{vdd}} {switch:.12g} {{vdd}} {switch + 20e-12:.12g} 0)"
    assert sum(line.startswith("X") and "INVx1_ASAP7_75t_R" in line for line in sweep.drivers().splitlines()) == 16


def write_raw(path, time, out, supply):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(out)\tvoltage", "\t2\tv(vdd_dco)\tvoltage", "Values:"]
    for index, values in enumerate(zip(time, out, supply)):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def fake_ngspice(monkeypatch, log, frequencies=None, cut=1.0):
    def run_counted(argv, cwd, stream, limit_s=None):
        stream.write(log)
        deck = Path(cwd) / argv[-1]
        sweep = fake_ngspice.sweep
        if frequencies is not None:
            time = np.linspace(0, sweep.stop * cut, int(4 * sweep.stop / sweep.step))
            switches = [segment["switch"] for segment in sweep.segments]
            middles = (time[1:] + time[:-1]) / 2
            rate = np.asarray(frequencies)[np.searchsorted(switches, middles, side="right") - 1]
            cycles = np.concatenate([[0.0], np.cumsum(rate * np.diff(time))])
            out = 0.35 + 0.3 * np.sin(2 * np.pi * cycles)
            write_raw(deck.with_suffix(".raw"), time, out, np.full_like(time, 0.7))
        return 0, 1.5
    monkeypatch.setattr(bench.dco_points.spice_run, "run_counted", run_counted)
    monkeypatch.setattr(bench.dco_points.kitcells, "extract", lambda cells: "* kit\n")


def test_sweep_run_measures_each_segment(monkeypatch, tmp_path):
    sweep = sweep_of([(5, 0, 2), (6, 0, 2), (6, 511, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 6.1 * GHZ, 6.5 * GHZ])
    header, netlist = tmp_path / "h.sp", tmp_path / "n.sp"
    header.write_text(".temp 25\n")
    netlist.write_text("")
    results, cpu = sweep.run(header, netlist, tmp_path / "run")
    assert [round(result["f"] / 1e6) for result in results] == [6200, 6100, 6500]
    assert [(result["band"], result["fine"]) for result in results] == [(5, 0), (6, 0), (6, 511)]
    assert cpu == 1.5


def test_sweep_run_returns_a_short_segment_with_an_estimate(monkeypatch, tmp_path):
    # the middle code runs at half the guess, so its segment holds under three cycles
    sweep = sweep_of([(5, 0, 2), (6, 0, 2), (6, 511, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 3.0 * GHZ, 6.5 * GHZ])
    results, _ = sweep.run(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")
    assert results[1]["f"] is None
    assert results[1]["estimate"] == pytest.approx(3.0 * GHZ, rel=1e-3)
    assert results[2]["f"] == pytest.approx(6.5 * GHZ, rel=1e-3)


def test_scan_sweep_measures_one_period_a_code(monkeypatch, tmp_path):
    codes = [(5, 0, 4), (6, 0, 0), (7, 0, 0)]
    sweep = bench.BandSweep("scan", codes, [6 * GHZ] * 3, 1 / (20 * 6 * GHZ), 0.5e-9)
    # each code after the first is held for two cycles over the margin
    assert sweep.segments[1]["end"] - sweep.segments[1]["switch"] == pytest.approx(2 / (bench.SLOW_MARGIN * 6 * GHZ))
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 5.8 * GHZ, 6.3 * GHZ])
    results, _ = sweep.run(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")
    assert [result["f"] / GHZ for result in results] == [pytest.approx(value, rel=3e-3) for value in (6.2, 5.8, 6.3)]


def stall_first_run(monkeypatch, time):
    """The first ngspice run stops on a time step too small at time; later ones run the fake.
    Returns the list of decks run."""
    fake = bench.dco_points.spice_run.run_counted
    calls = []

    def run_counted(argv, cwd, stream, limit_s=None):
        calls.append(argv[-1])
        if len(calls) == 1:
            stream.write(f"doAnalyses: TRAN:  Timestep too small; time = {time}\n")
            return 0, 2.0
        return fake(argv, cwd, stream, limit_s)
    monkeypatch.setattr(bench.dco_points.spice_run, "run_counted", run_counted)
    return calls


def test_a_scan_sweep_is_run_again_as_a_scan_sweep(monkeypatch, tmp_path):
    sweep = bench.BandSweep("scan", [(5, 0, 4), (6, 0, 0)], [6 * GHZ] * 2, 1 / (20 * 6 * GHZ), 0.5e-9)
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 6.1 * GHZ])
    calls = stall_first_run(monkeypatch, "3.2e-10")
    results, _ = bench.run_with_retry(sweep, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")
    assert calls == ["scan.sp", "scan_retry1.sp"]
    assert [round(result["f"] / 1e7) for result in results] == [620, 610]


def test_sweep_run_fails_when_the_ring_stops(monkeypatch, tmp_path):
    sweep = sweep_of([(5, 0, 2), (6, 0, 2), (6, 511, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 0.1 * GHZ, 6.5 * GHZ])
    with pytest.raises(bench.BenchError, match="stopped at band 6 fine 0"):
        sweep.run(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")


@pytest.mark.parametrize("log, cut", [
    ("doAnalyses: TRAN:  Timestep too small; time = 2.5e-10\n", 1.0),
    ("Error: no such vector out\n", 1.0),
    ("Note: fine\n", 0.5),
])
def test_sweep_run_fails_on_a_failed_simulation(monkeypatch, tmp_path, log, cut):
    sweep = sweep_of([(5, 0, 2), (6, 0, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, log, frequencies=[6.2 * GHZ, 6.1 * GHZ], cut=cut)
    with pytest.raises(bench.BenchError):
        sweep.run(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")


def test_sweep_run_fails_without_a_raw_file(monkeypatch, tmp_path):
    sweep = sweep_of([(5, 0, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n")
    with pytest.raises(bench.BenchError, match="test.raw"):
        sweep.run(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")


# figures and command line

def test_format_figures_fails_on_a_missing_or_garbled_figure():
    figures = dict.fromkeys(bench.ORDER, 1.0)
    assert bench.format_figures(figures)[0] == "fmin_ghz = 1"
    for bad in (None, float("nan"), "3"):
        with pytest.raises(bench.BenchError):
            bench.format_figures(dict(figures, overlap_pct=bad))


def test_main_fails_without_a_header(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr("sys.argv", ["dco_bench.py", "--header", str(tmp_path / "none.sp"),
                                     "--netlist", str(tmp_path / "none.sp"), "--dir", str(tmp_path)])
    assert bench.main() == 1
    assert "no file" in capsys.readouterr().err


# fault patch

def test_band_weight_patch_applies_cleanly(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("no patch tool")
    (tmp_path / "blocks").mkdir()
    shutil.copy(ROOT / "blocks/dco.sp", tmp_path / "blocks/dco.sp")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i",
                             str(ROOT / "tests/faults/band_weight.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
    text = (tmp_path / "blocks/dco.sp").read_text()
    for node in (1, 2, 3):
        assert f"Cb{node}b6 " in text
    assert text.count("{155.25f*cap_scale} $ test bug") == 3
    assert "310.5f" not in text


def test_a_sweep_stopped_on_a_small_step_runs_once_more_with_slower_edges(monkeypatch, tmp_path):
    sweep = sweep_of([(5, 0, 2), (6, 0, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 6.1 * GHZ])
    calls = stall_first_run(monkeypatch, "3.2e-08")
    results, cpu = bench.run_with_retry(sweep, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")
    assert calls == ["test.sp", "test_retry1.sp"]
    assert "test_retry1" in sweep.note and "=" not in sweep.note
    assert cpu == pytest.approx(3.5)
    assert [round(result["f"] / 1e6) for result in results] == [6200, 6100]
    switch = sweep.segments[1]["switch"]
    assert f"{switch + 40e-12:.12g}" in (tmp_path / "run/test_retry1.sp").read_text()


def test_a_sweep_that_stops_three_times_fails(monkeypatch, tmp_path):
    sweep = sweep_of([(5, 0, 2)])
    decks = []

    def run_counted(argv, cwd, stream, limit_s=None):
        decks.append((Path(cwd) / argv[-1]).read_text())
        stream.write("doAnalyses: TRAN:  Timestep too small; time = 3.2e-08\n")
        return 0, 2.0
    monkeypatch.setattr(bench.dco_points.spice_run, "run_counted", run_counted)
    monkeypatch.setattr(bench.dco_points.kitcells, "extract", lambda cells: "* kit\n")
    with pytest.raises(bench.BenchError, match="too small"):
        bench.run_with_retry(sweep, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run")
    assert len(decks) == 3
    assert f".tran {sweep.step / 2:.12g} " in decks[2]
