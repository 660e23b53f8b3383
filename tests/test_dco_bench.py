import importlib.util
import re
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


def test_outer_bands_bound_the_others_through_their_cells():
    # above: 15 (t7 and b3) and 23 (t7 and b4) hold every lower group, 25 holds 24
    assert bench.outer_bands(range(26), above=True) == [15, 23, 25]
    # below: every band from 64 holds b6, and 60 to 63 hold the cells of 60
    assert bench.outer_bands(range(60, 128), above=False) == [60, 64]
    assert bench.outer_bands([], above=True) == []


def test_outer_bands_do_not_depend_on_the_order_given():
    for bands, above in ((range(26), True), (range(60, 128), False), ([64, 60, 15], True)):
        assert bench.outer_bands(list(bands)[::-1], above) == bench.outer_bands(list(bands), above)
    # 64 (b6) holds nothing of 63 (b3 to b5 and seven thermometer cells), so both bound
    assert bench.outer_bands([63, 64], above=True) == [63, 64]
    assert bench.outer_bands([64, 63], above=False) == [63, 64]
    # 72 holds 64 and 8, so above it alone bounds, below 64 and 8 do
    assert bench.outer_bands([64, 72, 8], above=True) == [72]
    assert bench.outer_bands([72, 8, 64], above=False) == [8, 64]


@pytest.mark.parametrize("band", [-1, 128, 3.0, True, None, "7"])
def test_a_garbled_band_code_fails(band):
    with pytest.raises(bench.BenchError, match="band code"):
        bench.band_cells(band)
    with pytest.raises(bench.BenchError, match="band code"):
        bench.outer_bands([5, band], above=True)


def test_cells_nest_when_a_band_holding_more_cells_runs_slower():
    slow, fast = point(5.0 * GHZ), point(5.5 * GHZ)
    # 9 holds the cells of 8 and of 1
    assert bench.cells_nest({(8, 0): fast, (9, 0): slow, (1, 0): point(9 * GHZ)})
    assert not bench.cells_nest({(8, 0): slow, (9, 0): fast})
    assert not bench.cells_nest({(9, 0): fast, (8, 0): slow})
    # codes at different fine codes or of bands whose cells do not nest are not compared
    assert bench.cells_nest({(8, 0): slow, (9, 511): fast})
    assert bench.cells_nest({(15, 0): slow, (16, 0): fast})
    # a scan code may read low by its tolerance, but no more
    assert bench.cells_nest({(8, 0): point(5.0 * GHZ, 20, bench.SCAN), (9, 0): point(5.05 * GHZ)})
    assert not bench.cells_nest({(8, 0): point(5.0 * GHZ, 20, bench.SCAN), (9, 0): point(5.2 * GHZ)})


def test_the_first_pass_surveys_the_window_and_scans_the_outer_bands():
    law = bench.TimeLaw(11.2 * GHZ, 2.55 * GHZ)
    codes, kinds = bench.first_pass(law)
    near = [band for band in range(128)
            if 5 * GHZ / bench.WINDOW_MARGIN[0] <= law.middle(band) <= 7 * GHZ * bench.WINDOW_MARGIN[1]]
    above = [band for band in range(128) if band < near[0]]
    below = [band for band in range(128) if band > near[-1]]
    assert near == list(range(near[0], near[-1] + 1)) and above and below
    surveyed = [code[:2] for code, kind in zip(codes, kinds) if kind == bench.SURVEY]
    assert sorted(surveyed) == [(band, fine) for band in near for fine in (0, 511)]
    scanned = [code[:2] for code, kind in zip(codes, kinds) if kind == bench.SCAN]
    assert scanned == ([(band, 0) for band in bench.outer_bands(above, True)]
                       + [(band, 511) for band in bench.outer_bands(below, False)])
    assert len(scanned) < 10
    # the scan codes come first and last, so the kinds fall in three runs
    assert [kind for index, kind in enumerate(kinds) if index == 0 or kind != kinds[index - 1]] == \
        [bench.SCAN, bench.SURVEY, bench.SCAN]


def point(frequency, points=50, kind=bench.SURVEY):
    return {"f": frequency, "points": points, "kind": kind}


def law_middle(band):
    return 11.2 * GHZ / (1 + 0.0268 * band)


def covered_bank(window=range(20, 50), scale=1.0):
    """Bands of window surveyed at both ends, and the outer bands above and below it scanned, on
    law_middle times scale."""
    measured = {}
    for band in window:
        measured[(band, 0)] = point(law_middle(band) * scale * 0.975)
        measured[(band, 511)] = point(law_middle(band) * scale * 1.025)
    above = [band for band in range(128) if band < window[0]]
    below = [band for band in range(128) if band > window[-1]]
    for band in bench.outer_bands(above, True):
        measured[(band, 0)] = point(law_middle(band) * scale * 0.975, 20, bench.SCAN)
    for band in bench.outer_bands(below, False):
        measured[(band, 511)] = point(law_middle(band) * scale * 1.025, 20, bench.SCAN)
    return measured


def test_scan_codes_of_the_outer_bands_show_every_other_band_outside():
    measured = covered_bank()
    assert len(measured) < 70
    assert bench.missing_codes(measured, guess=law_middle) == []


def test_a_band_no_code_shows_outside_is_scanned_then_surveyed_with_its_neighbours():
    # band 64 (b6 alone) found at 6 GHz leaves the bands that hold b6 unbounded
    measured = covered_bank()
    assert (64, 511) in measured
    measured[(64, 511)] = point(6.0 * GHZ, 20, bench.SCAN)
    missing = bench.missing_codes(measured, guess=law_middle)
    scanned = {band for band, _, kind in missing if kind == bench.SCAN}
    assert scanned and all(band & 64 for band in scanned)
    assert all(fine == 511 for _, fine, kind in missing if kind == bench.SCAN)
    assert [code for code in missing if code[2] == bench.SURVEY] == [
        (band, fine, bench.SURVEY) for band in (63, 64, 65) for fine in (0, 511)]

    # a scan code of its own that lands in the window calls for both ends and the neighbours
    for band in scanned:
        measured[(band, 511)] = point(law_middle(band) * 1.025, 20, bench.SCAN)
    measured[(65, 511)] = point(6.1 * GHZ, 20, bench.SCAN)
    missing = bench.missing_codes(measured, guess=law_middle)
    assert {(64, 0), (64, 511), (65, 0), (65, 511), (66, 0), (66, 511)} <= {code[:2] for code in missing}
    assert all(kind == bench.SURVEY for _, _, kind in missing)


def test_a_band_bounds_another_only_through_nested_cells():
    # without 56 (b3 to b5), every band below but 56 holds the cells of 49 (b4, b5 and t1), 50
    # or 64 (b6), whatever the order of the codes
    measured = covered_bank()
    assert bench.outer_bands(range(50, 128), above=False) == [50, 56, 64]
    del measured[(56, 511)]
    assert bench.missing_codes(measured, guess=law_middle) == [(56, 511, bench.SCAN)]
    assert bench.missing_codes(dict(reversed(measured.items())), guess=law_middle) == [(56, 511, bench.SCAN)]


def test_codes_against_the_nesting_leave_each_band_to_its_own_codes():
    measured = covered_bank()
    assert bench.missing_codes(measured, guess=law_middle) == []
    # band 46 holds the cells of 45 but runs faster, so no band is bounded through another
    measured[(46, 0)] = point(measured[(45, 0)]["f"] * 1.01)
    missing = bench.missing_codes(measured, guess=law_middle)
    scanned = {band for band, _, kind in missing if kind == bench.SCAN}
    outer = set(bench.outer_bands(range(20), True)) | set(bench.outer_bands(range(50, 128), False))
    assert scanned == (set(range(20)) | set(range(52, 128))) - outer
    # band 49 no longer bounds 50, whose own scan code is within its tolerance of the window
    assert {(50, 0, bench.SURVEY), (51, 511, bench.SURVEY)} <= set(missing)
    # the same pair the other way round bears the nesting out
    measured[(46, 0)] = point(measured[(45, 0)]["f"] * 0.99)
    assert bench.missing_codes(measured, guess=law_middle) == []


def test_missing_codes_without_a_guess_survey_every_band_not_shown_outside():
    measured = covered_bank()
    del measured[(64, 511)]
    missing = bench.missing_codes(measured)
    assert all(kind == bench.SURVEY for _, _, kind in missing)
    others = [bench.band_cells(band) for band in bench.outer_bands(range(50, 128), above=False) if band != 64]
    unbounded = [band for band in range(50, 128) if not any(cells <= bench.band_cells(band) for cells in others)]
    assert 64 in unbounded and 127 not in unbounded
    assert {(band, fine) for band in unbounded for fine in (0, 511)} <= {code[:2] for code in missing}


def test_missing_codes_cover_the_window_and_its_neighbours():
    # band 49 from 5.0 to 5.26 GHz
    measured = covered_bank(scale=1.06)
    # a surveyed band that falls below the window stays unmeasured next to it
    measured[(50, 0)] = point(4.0 * GHZ)
    measured[(50, 511)] = point(4.2 * GHZ)
    assert bench.missing_codes(measured, guess=law_middle) == []
    # one that reaches into the window needs both ends of its neighbour, and no longer bounds
    # 52 to 55, which hold its cells
    measured[(50, 511)] = point(5.1 * GHZ)
    assert bench.missing_codes(measured, guess=law_middle) == [
        (51, 0, bench.SURVEY), (51, 511, bench.SURVEY), *[(band, 511, bench.SCAN) for band in range(52, 56)]]

    # a coarse code is run again on its own kind
    measured = covered_bank()
    measured[(30, 511)] = point(measured[(30, 511)]["f"], points=bench.MIN_POINTS - 5)
    assert bench.missing_codes(measured, guess=law_middle) == [(30, 511, bench.SURVEY)]


def test_missing_codes_run_a_failed_code_again_with_its_neighbours():
    measured = covered_bank()
    del measured[(30, 511)]
    assert bench.missing_codes(measured, {(30, 511): 6.2 * GHZ}, guess=law_middle) == [(30, 511, bench.SURVEY)]
    # a failed scan code leaves its bands unbounded, so they are surveyed with their neighbours
    measured = covered_bank()
    del measured[(64, 511)]
    missing = bench.missing_codes(measured, {(64, 511): 3.2 * GHZ}, guess=law_middle)
    assert (64, 511, bench.SURVEY) in missing and (63, 0, bench.SURVEY) in missing


def test_missing_codes_trust_no_single_end_when_the_fine_bank_tunes_down():
    measured = covered_bank()
    measured[(30, 511)] = point(measured[(30, 0)]["f"] * 0.95)
    missing = bench.missing_codes(measured, guess=law_middle)
    scanned = {band for band, _, kind in missing if kind == bench.SCAN}
    surveyed = {band for band, _, kind in missing if kind == bench.SURVEY}
    # every band away from the window is scanned on its own, or surveyed next to a band with codes
    assert len(scanned) > 60 and not scanned & surveyed
    assert scanned | surveyed | {band for band, _ in measured} == set(range(128))


def test_a_scan_code_counts_as_outside_only_by_its_tolerance():
    # the scan codes of bands 64 (b6) and 15 (b3 and seven thermometer cells) alone bound them
    measured = covered_bank()
    below, above = 64, 15
    assert below in bench.outer_bands(range(50, 128), above=False)
    assert above in bench.outer_bands(range(20), above=True)

    # 1% under 5 GHz is inside the scan's tolerance, 3% is not
    low = {**measured, (below, 511): point(4.95 * GHZ, 20, bench.SCAN)}
    assert (below, 0, bench.SURVEY) in bench.missing_codes(low, guess=law_middle)
    low[(below, 511)] = point(4.85 * GHZ, 20, bench.SCAN)
    assert bench.missing_codes(low, guess=law_middle) == []

    # 1% over 7 GHz likewise
    high = {**measured, (above, 0): point(7.07 * GHZ, 20, bench.SCAN)}
    assert (above, 511, bench.SURVEY) in bench.missing_codes(high, guess=law_middle)
    high[(above, 0)] = point(7.25 * GHZ, 20, bench.SCAN)
    assert bench.missing_codes(high, guess=law_middle) == []


def test_an_end_run_bounds_every_band():
    # band 127 fine 0 above the window puts every band above it, band 0 fine 511 below it
    ends = {(127, 0): point(7.2 * GHZ, 100, bench.END), (0, 511): point(20 * GHZ, 100, bench.END)}
    measured = {(band, fine): point(8.0 * GHZ * (1 + 0.001 * fine)) for band in (0, 1) for fine in (0, 511)}
    assert bench.missing_codes(measured, ends=ends, guess=law_middle) == []
    ends[(127, 0)] = point(6.9 * GHZ, 100, bench.END)
    assert bench.missing_codes(measured, ends=ends, guess=law_middle) != []


def test_a_scan_code_near_an_end_of_the_range_is_measured_again():
    measured = covered_bank()
    ends = {(0, 511): point(11.2 * GHZ * 1.025, 100, bench.END), (127, 0): point(2.2 * GHZ, 100, bench.END)}
    assert bench.missing_codes(measured, ends=ends, guess=law_middle) == []

    # within 2% of the slowest end, and above the fastest
    below = bench.outer_bands(range(50, 128), above=False)[-1]
    low = {**measured, (below, 511): point(2.23 * GHZ, 20, bench.SCAN)}
    assert bench.missing_codes(low, ends=ends, guess=law_middle) == [(below, 511, bench.SURVEY)]
    above = bench.outer_bands(range(20), above=True)[0]
    high = {**measured, (above, 0): point(11.6 * GHZ, 20, bench.SCAN)}
    assert bench.missing_codes(high, ends=ends, guess=law_middle) == [(above, 0, bench.SURVEY)]


def test_a_scan_code_on_too_few_points_is_run_again():
    measured = covered_bank()
    measured[(64, 511)] = dict(measured[(64, 511)], points=bench.SCAN_MIN_POINTS - 1)
    assert bench.missing_codes(measured, guess=law_middle) == [(64, 511, bench.SCAN)]


def test_split_runs_put_the_scan_codes_in_the_survey():
    law = bench.TimeLaw(11.2 * GHZ, 2.55 * GHZ)
    codes, kinds = bench.first_pass(law)
    guesses = [law.guess(band, fine) for band, fine, _ in codes]
    steps = bench.code_steps(guesses, kinds)
    runs = bench.split_runs(codes, guesses, steps, kinds, bench.MAX_RUNS)
    assert len(runs) <= bench.MAX_RUNS
    assert [code[:2] for chunk, _, _, _ in runs for code in chunk] == [code[:2] for code in codes]
    assert [kind for _, _, _, chunk_kinds in runs for kind in chunk_kinds] == kinds
    step_of = {code[:2]: step for code, step in zip(codes, steps)}
    for chunk, chunk_guesses, step, chunk_kinds in runs:
        assert step == min(step_of[code[:2]] for code in chunk)
        # a transient with survey codes opens on OPENING_S at its first guess over the margin
        if bench.SURVEY in chunk_kinds:
            rises = chunk[0][2]
            assert rises == math.ceil(bench.OPENING_S * chunk_guesses[0] / bench.SLOW_MARGIN)
            assert 3e-9 <= rises / chunk_guesses[0] < 3e-9 / bench.SLOW_MARGIN + 1 / chunk_guesses[0]
        else:
            assert chunk[0][2] == bench.START_RISES
        assert chunk[1:] == [code for code in codes if code[:2] in {c[:2] for c in chunk[1:]}]
        assert len(chunk_guesses) == len(chunk) == len(chunk_kinds)
        # a transient opens at a group start
        assert chunk is runs[0][0] or chunk[0][0] % bench.GROUP == 0
    # every survey code on the one step of 40 points a 6 GHz cycle
    survey_steps = [step for _, _, step, chunk_kinds in runs if bench.SURVEY in chunk_kinds]
    assert survey_steps and all(step == pytest.approx(1 / (40 * 6 * GHZ)) for step in survey_steps)
    assert max(step for _, _, step, _ in runs) <= bench.STEP_LIMIT


def test_split_runs_cut_where_a_fast_code_needs_a_finer_step():
    # the only cut falls at band 24, and eight bands on the coarse step save more than a second start costs
    codes = [(band, 0, 1) for band in range(16, 32)]
    guesses = [6 * GHZ] * 16
    steps = [1e-12] * 2 + [4e-12] * 14
    runs = bench.split_runs(codes, guesses, steps, [bench.SURVEY] * 16, 4)
    assert [[code[0] for code in chunk] for chunk, _, _, _ in runs] == [list(range(16, 24)), list(range(24, 32))]
    assert [step for _, _, step, _ in runs] == [1e-12, 4e-12]
    # one coarse band does not pay for a start
    short = bench.split_runs(codes[6:9], guesses[:3], [1e-12] * 2 + [4e-12], [bench.SURVEY] * 3, 4)
    assert len(short) == 1 and short[0][2] == 1e-12
    one = bench.split_runs(codes, guesses, steps, [bench.SURVEY] * 16, 1)
    assert len(one) == 1 and one[0][2] == 1e-12


def test_code_steps():
    kinds = [bench.SURVEY, bench.SCAN, bench.SCAN, bench.SURVEY, bench.SURVEY]
    steps = bench.code_steps([4 * GHZ, 9 * GHZ, 2 * GHZ, 12 * GHZ, 2 * GHZ], kinds)
    assert steps[0] == pytest.approx(1 / (40 * 6 * GHZ))
    assert steps[1] == pytest.approx(1 / (20 * 9 * GHZ))
    assert steps[2] == bench.STEP_LIMIT
    # a code far faster than the window gets a step of its own
    assert steps[3] == pytest.approx(1 / (bench.MIN_POINTS * 12 * GHZ))
    assert steps[4] == steps[0]
    # the top of the survey stays on the common step, a code just past 8 GHz does not
    near = bench.code_steps([7.6 * GHZ, 8.1 * GHZ], [bench.SURVEY, bench.SURVEY])
    assert near == [pytest.approx(1 / (40 * 6 * GHZ)), pytest.approx(1 / (30 * 8.1 * GHZ))]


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


def test_an_end_sweep_counts_its_rises_from_the_end_of_the_supply_ramp():
    sweep = bench.EndSweep("end", [(0, 511, bench.START_RISES)], [7 * GHZ], 1 / (40 * 17 * GHZ), 0.5e-9,
                           margin=1.0)
    assert sweep.segments[0]["switch"] == 0.5e-9
    assert sweep.stop == pytest.approx(0.5e-9 + (bench.START_RISES + 2) / (7 * GHZ))
    time = np.arange(0, sweep.stop, sweep.step)
    for frequency in (9 * GHZ, 12 * GHZ):
        out = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)
        result = sweep.measure(time, out, np.full_like(time, 0.7))[0]
        assert result["f"] == pytest.approx(frequency, rel=2e-3)
        assert result["points"] == pytest.approx(40 * 17 / (frequency / GHZ), rel=2e-3)
    # a ring slower than the low guess leaves too few rises
    out = 0.35 + 0.3 * np.sin(2 * np.pi * 5 * GHZ * time)
    assert sweep.measure(time, out, np.full_like(time, 0.7))[0]["f"] is None


def test_an_end_sweep_holds_one_code():
    with pytest.raises(bench.BenchError, match="one code"):
        bench.EndSweep("end", [(0, 511, 4), (1, 511, 0)], [7 * GHZ] * 2, 1e-12, 0.5e-9)


def fake_end_runs(monkeypatch, results):
    """Each end run returns the next of results, (f, points) or (None, estimate); the sweeps run
    are kept."""
    sweeps = []

    def run(sweep, header, netlist, folder):
        sweeps.append(sweep)
        first, second = results[len(sweeps) - 1]
        point = {"band": 0, "fine": 511, "run": sweep.name}
        point.update({"f": None, "estimate": second} if first is None else {"f": first, "points": second})
        return [point], 2.0
    monkeypatch.setattr(bench, "run_with_retry", run)
    return sweeps


def test_an_end_run_is_run_again_on_a_longer_hold_or_a_finer_step(monkeypatch, tmp_path):
    low, high = bench.END_GUESSES_HZ[(0, 511)]
    sweeps = fake_end_runs(monkeypatch, [(None, 6.0 * GHZ), (18 * GHZ, 38.0), (18 * GHZ, 41.0)])
    point = bench.end_point(tmp_path, tmp_path, tmp_path, 0, 511)
    assert point["f"] == 18 * GHZ and point["kind"] == bench.END and point["cpu_s"] == 6.0
    assert [sweep.name for sweep in sweeps] == ["end_b0_f511", "end_b0_f511_again1", "end_b0_f511_again2"]
    # a ring slower than the low guess gets a hold for its estimate over the margin
    assert sweeps[0].guesses == [low] and sweeps[1].guesses == [pytest.approx(6.0 * GHZ * bench.SLOW_MARGIN)]
    # one faster than the high guess a step for its own frequency over the margin
    assert sweeps[1].step == pytest.approx(1 / (bench.END_POINTS * high))
    assert sweeps[2].step == pytest.approx(bench.SLOW_MARGIN / (bench.END_POINTS * 18 * GHZ))


def test_an_end_run_fails_after_its_last_round(monkeypatch, tmp_path):
    fake_end_runs(monkeypatch, [(None, 1.0 * GHZ)] * bench.RETRY_ROUNDS)
    with pytest.raises(bench.BenchError, match="no end run"):
        bench.end_point(tmp_path, tmp_path, tmp_path, 0, 511)
    with pytest.raises(KeyError):
        bench.end_point(tmp_path, tmp_path, tmp_path, 5, 511)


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


# supply pushing

def pushing_law(supply, slope_mhz_per_mv=9.0, bow=0.0):
    """A ring at 6 GHz at 0.7 V, with slope_mhz_per_mv and a quadratic term of bow MHz/mV^2."""
    millivolts = (supply - 0.7) * 1e3
    return 6 * GHZ + (slope_mhz_per_mv * millivolts + bow * millivolts ** 2) * 1e6


def runs_on(law, supplies=(0.695, 0.7, 0.705)):
    return [{"supply_v": supply, "f": law(supply), "run": f"r{index}"} for index, supply in enumerate(supplies)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_supply_pushing_is_the_centred_difference(order):
    runs = runs_on(lambda supply: pushing_law(supply, 9.0, bow=0.4))
    result = bench.supply_pushing([runs[index] for index in order])
    # the quadratic term cancels in the centred difference and not in the one-sided slopes
    assert result["pushing_mhz_per_mv"] == pytest.approx(9.0, rel=1e-9)
    assert result["below_mhz_per_mv"] == pytest.approx(9.0 - 0.4 * 5, rel=1e-9)
    assert result["above_mhz_per_mv"] == pytest.approx(9.0 + 0.4 * 5, rel=1e-9)


def test_supply_pushing_keeps_its_sign_and_scale():
    falling = bench.supply_pushing(runs_on(lambda supply: pushing_law(supply, -3.0)))
    assert falling["pushing_mhz_per_mv"] == pytest.approx(-3.0, rel=1e-9)
    wide = bench.supply_pushing(runs_on(lambda supply: pushing_law(supply, 4.0), (0.69, 0.7, 0.71)))
    assert wide["pushing_mhz_per_mv"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda runs: runs[:2],
    lambda runs: runs + runs[:1],
    lambda runs: [dict(runs[0], f=None), *runs[1:]],
    lambda runs: [dict(runs[0], f=float("nan")), *runs[1:]],
    lambda runs: [{"f": runs[0]["f"]}, *runs[1:]],
    lambda runs: [dict(runs[0], supply_v="0.695"), *runs[1:]],
    lambda runs: [dict(runs[0], supply_v=0.7), *runs[1:]],
    lambda runs: [dict(runs[0], supply_v=0.69), *runs[1:]],
])
def test_supply_pushing_fails_on_a_missing_or_garbled_run(change):
    with pytest.raises(bench.BenchError):
        bench.supply_pushing(change(runs_on(pushing_law)))


def fine_ranges(bands, middle_at_zero=6.3 * GHZ, band_step=0.1 * GHZ, span=0.4 * GHZ, down=False):
    ranges = {}
    for band in bands:
        middle = middle_at_zero - band_step * band
        ends = (middle - span / 2, middle + span / 2)
        ranges[band] = ends[::-1] if down else ends
    return ranges


def test_lock_code_is_the_fine_code_nearest_6ghz_in_the_band_nearest_at_fine_256():
    # band 3 is at 6.0 GHz at fine 255.5, band 2 0.1 GHz above it
    band, fine, frequency = bench.lock_code(fine_ranges(range(8)))
    assert band == 3
    assert fine == 256
    assert frequency == pytest.approx(5.8 * GHZ + 0.4 * GHZ * 256 / 511)
    # moved up 0.06 GHz, band 4 is nearest (5.96 GHz against 6.06 at band 3), 6 GHz at fine 307,
    # whatever the order of the bands
    for order in (range(8), reversed(range(8))):
        ranges = fine_ranges(order, middle_at_zero=6.36 * GHZ)
        band, fine, _ = bench.lock_code(ranges)
        assert (band, fine) == (4, round(511 * 0.24 / 0.4)) == (4, 307)


def test_lock_code_of_a_bank_tuning_down():
    band, fine, frequency = bench.lock_code(fine_ranges(range(8), middle_at_zero=6.36 * GHZ, down=True))
    assert (band, fine) == (4, 511 - 307)
    assert frequency == pytest.approx(6 * GHZ, abs=0.4 * GHZ / 511)


def test_lock_code_takes_a_fine_end_when_no_band_reaches_6ghz():
    band, fine, _ = bench.lock_code(fine_ranges([0, 1], middle_at_zero=6.6 * GHZ, span=0.1 * GHZ))
    assert (band, fine) == (1, 0)


@pytest.mark.parametrize("ranges", [
    {},
    {3: (5.8 * GHZ,)},
    {3: (5.8 * GHZ, float("nan"))},
    {3: (5.8 * GHZ, 5.8 * GHZ)},
    {3: (5.8 * GHZ, -6.2 * GHZ)},
    {128: (5.8 * GHZ, 6.2 * GHZ)},
    {"3": (5.8 * GHZ, 6.2 * GHZ)},
])
def test_lock_code_fails_on_garbled_ranges(ranges):
    with pytest.raises(bench.BenchError):
        bench.lock_code(ranges)


def test_the_pushing_deck_moves_vdd_dco_alone():
    for offset, text in ((-5e-3, "{vdd-0.005}"), (0.0, "{vdd+0}"), (5e-3, "{vdd+0.005}")):
        sweep = bench.PushingSweep("p", 35, 200, 6 * GHZ, 1 / (40 * 6 * GHZ), offset)
        deck = sweep.deck.format(title="t", header="h", netlist="n", kit="k", codes=sweep.drivers(), step=1e-12,
                                 stop=1e-9, osdi="o", raw="r")
        assert f"Vdco vdd_dco 0 PWL(0 0 500p {text})" in deck
        assert "Vaux vdd 0 PWL(0 0 500p {vdd})" in deck
        assert deck.count("vdd_dco 0 PWL") == 1


def fake_pushing_ngspice(monkeypatch, law, stalls=()):
    """ngspice that writes a sine at law(supply), the supply taken from the deck's vdd_dco offset
    at a 0.7 V corner, on the deck's own step; the deck names in stalls stop on a small step."""
    decks = []

    def run_counted(argv, cwd, stream, limit_s=None):
        deck = Path(cwd) / argv[-1]
        text = deck.read_text()
        decks.append(deck.name)
        if deck.name in stalls:
            stream.write("doAnalyses: TRAN:  Timestep too small; time = 3.2e-09\n")
            return 0, 0.5
        offset = float(re.search(r"vdd_dco 0 PWL\(0 0 500p \{vdd([-+][^}]*)\}", text).group(1))
        step, stop = (float(value) for value in re.search(r"\.tran (\S+) (\S+)", text).groups())
        supply = 0.7 + offset
        time = np.linspace(0, stop, round(stop / step) + 1)
        out = supply / 2 + 0.3 * np.sin(2 * np.pi * law(supply) * time)
        write_raw(deck.with_suffix(".raw"), time, out, np.full_like(time, supply))
        return 0, 2.0
    monkeypatch.setattr(bench.dco_points.spice_run, "run_counted", run_counted)
    monkeypatch.setattr(bench.dco_points.kitcells, "extract", lambda cells: "* kit\n")
    return decks


def test_pushing_runs_read_the_law_on_one_step(monkeypatch, tmp_path):
    decks = fake_pushing_ngspice(monkeypatch, lambda supply: pushing_law(supply, 9.0, bow=0.4))
    runs, cpu, step = bench.pushing_runs(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run", 35, 200, 6 * GHZ)
    assert sorted(decks) == ["pushing_vdd.sp", "pushing_vdd_minus_5mv.sp", "pushing_vdd_plus_5mv.sp"]
    assert cpu == pytest.approx(6.0)
    assert step == pytest.approx(1 / (bench.SURVEY_POINTS * 6 * GHZ))
    assert sorted(run["supply_v"] for run in runs) == pytest.approx([0.695, 0.7, 0.705], abs=1e-9)
    assert bench.supply_pushing(runs)["pushing_mhz_per_mv"] == pytest.approx(9.0, rel=2e-3)


def test_pushing_runs_go_to_half_the_step_together(monkeypatch, tmp_path):
    decks = fake_pushing_ngspice(monkeypatch, pushing_law, stalls={"pushing_vdd_plus_5mv.sp"})
    runs, cpu, step = bench.pushing_runs(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run", 35, 200, 6 * GHZ)
    assert len(decks) == 6
    assert sorted(decks[3:]) == ["pushing_vdd_half1.sp", "pushing_vdd_minus_5mv_half1.sp",
                                 "pushing_vdd_plus_5mv_half1.sp"]
    assert step == pytest.approx(1 / (2 * bench.SURVEY_POINTS * 6 * GHZ))
    assert cpu == pytest.approx(2.0 + 2.0 + 0.5 + 3 * 2.0)
    assert bench.supply_pushing(runs)["pushing_mhz_per_mv"] == pytest.approx(9.0, rel=2e-3)


def test_pushing_runs_fail_when_the_ring_runs_slow(monkeypatch, tmp_path):
    fake_pushing_ngspice(monkeypatch, lambda supply: 0.8 * pushing_law(supply))
    with pytest.raises(bench.BenchError, match="slower"):
        bench.pushing_runs(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run", 35, 200, 6 * GHZ)


def test_pushing_runs_fail_when_every_step_stalls(monkeypatch, tmp_path):
    stalls = {f"pushing_{name}{suffix}.sp" for name in ("vdd", "vdd_minus_5mv", "vdd_plus_5mv")
              for suffix in ("", "_half1")}
    fake_pushing_ngspice(monkeypatch, pushing_law, stalls=stalls)
    with pytest.raises(bench.BenchError, match="too small"):
        bench.pushing_runs(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path / "run", 35, 200, 6 * GHZ)
