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


# code order

def test_band_cells_are_nested_inside_a_group():
    for band in range(127):
        if (band + 1) % 8:
            assert bench.band_cells(band) < bench.band_cells(band + 1)
    assert bench.band_cells(63) == {f"t{cell}" for cell in range(1, 8)} | {"b3", "b4", "b5"}
    assert bench.band_cells(64) == {"b6"}


def test_a_cell_switched_off_gets_the_long_settle():
    codes = bench.ordered_codes([(7, (0,)), (8, (0, 511)), (9, (511, 0))])
    assert codes == [(7, 0, bench.SETTLE_CYCLES), (8, 0, bench.SETTLE_OFF_CYCLES),
                     (8, 511, bench.SETTLE_CYCLES), (9, 511, bench.SETTLE_CYCLES),
                     (9, 0, bench.SETTLE_CYCLES)]


def test_the_first_pass_measures_every_band_once_and_both_ends_near_the_window():
    law = bench.TimeLaw(11.2 * GHZ, 2.55 * GHZ)
    codes = bench.first_pass(law)
    bands = [band for band, _, _ in codes]
    assert sorted(set(bands)) == list(range(128))
    both = {band for band in set(bands) if bands.count(band) == 2}
    assert {0, 127} <= both
    for band in range(1, 127):
        middle = law.middle(band)
        near = 5 * GHZ / bench.WINDOW_MARGIN <= middle <= 7 * GHZ * bench.WINDOW_MARGIN
        assert (band in both) == near
        if not near:
            fine = [code for code_band, code, _ in codes if code_band == band][0]
            assert fine == (0 if middle > 7 * GHZ else 511)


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
    measured[(100, 511)] = point(3.0 * GHZ, points=40)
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
    assert text.count("{156.8f*cap_scale} $ test bug") == 3
    assert "313.6f" not in text


def test_a_sweep_stopped_on_a_small_step_runs_once_more_with_slower_edges(monkeypatch, tmp_path):
    sweep = sweep_of([(5, 0, 2), (6, 0, 2)])
    fake_ngspice.sweep = sweep
    fake_ngspice(monkeypatch, "Note: fine\n", frequencies=[6.2 * GHZ, 6.1 * GHZ])
    fake = bench.dco_points.spice_run.run_counted
    calls = []

    def run_counted(argv, cwd, stream, limit_s=None):
        calls.append(argv[-1])
        if len(calls) == 1:
            stream.write("doAnalyses: TRAN:  Timestep too small; time = 3.2e-08\n")
            return 0, 2.0
        return fake(argv, cwd, stream, limit_s)
    monkeypatch.setattr(bench.dco_points.spice_run, "run_counted", run_counted)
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


# the fine curve of one stepped-code transient

def fake_sweeps(monkeypatch, answers):
    """run_with_retry answering each sweep in turn: a frequency a fine code, or None for a segment
    too short for its ring (its estimate 5.5 GHz)."""
    sweeps = []

    def run_with_retry(sweep, header, netlist, folder):
        sweeps.append(sweep)
        law = answers[len(sweeps) - 1]
        results = []
        for band, fine, _ in sweep.codes:
            value = law(fine)
            point = {"band": band, "fine": fine, "run": sweep.name, "f": value}
            if value is None:
                point["estimate"] = 5.5 * GHZ
            results.append(point)
        return results, 10.0
    monkeypatch.setattr(bench.dco_points, "run_with_retry", run_with_retry)
    return sweeps


def fine_law(fine):
    return 5.8 * GHZ + fine * 0.8e6


def test_fine_sweep_gives_every_boundary_code_after_its_settling_code(monkeypatch, tmp_path):
    sweeps = fake_sweeps(monkeypatch, [fine_law])
    points, cpu, sweep = bench.dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8 * GHZ, 6.2 * GHZ)
    codes = bench.dco_points.fine_boundary_codes()
    assert [point["fine"] for point in points] == codes
    assert [point["f"] for point in points] == [fine_law(code) for code in codes]
    assert sweeps[0].codes[0][1] == 256 and len(sweeps) == 1 and cpu == 10.0
    # guesses linear from the bottom at fine 0 to the top at fine 511
    assert sweeps[0].guesses[1] == pytest.approx(5.8 * GHZ)
    assert sweeps[0].guesses[-1] == pytest.approx(6.2 * GHZ)
    assert sweep.step == pytest.approx(1 / (100 * 6 * GHZ))


def test_fine_sweep_runs_a_short_code_again_on_its_estimate(monkeypatch, tmp_path):
    sweeps = fake_sweeps(monkeypatch, [lambda fine: None if fine == 511 else fine_law(fine), fine_law])
    points, cpu, sweep = bench.dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8 * GHZ, 6.2 * GHZ)
    assert len(sweeps) == 2 and sweep.name == "fine_again" and cpu == 20.0
    assert sweeps[1].guesses[-1] == 5.5 * GHZ
    assert sweeps[1].guesses[1] == fine_law(0)
    assert points[-1]["f"] == fine_law(511)


def test_fine_sweep_fails_on_a_code_short_twice(monkeypatch, tmp_path):
    def short(fine):
        return None if fine == 0 else fine_law(fine)
    fake_sweeps(monkeypatch, [short, short])
    with pytest.raises(bench.BenchError, match=r"fine codes \[0\]"):
        bench.dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8 * GHZ, 6.2 * GHZ)
