import math
from pathlib import Path

import numpy as np
import pytest

import dco_points

CODES = dco_points.fine_boundary_codes()
UNIT = 0.6e6


def linear(code):
    return 5.8e9 + UNIT * code


def frequencies(law=linear, codes=CODES):
    return [law(code) for code in codes]


def test_boundary_codes():
    assert CODES[:11] == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32]
    assert CODES[11:13] == [63, 64] and CODES[-3:] == [479, 480, 511]
    assert len(CODES) == 40
    assert all(32 * cell - 1 in CODES and 32 * cell in CODES for cell in range(1, 16))


def test_linear_bank():
    result = dco_points.fine_linearity(CODES, frequencies())
    assert result["mean_step_hz"] == pytest.approx(UNIT, rel=1e-12)
    assert result["dnl_codes"] == pytest.approx(0, abs=1e-9)
    assert result["min_step_codes"] == pytest.approx(1, abs=1e-9)


def test_backward_step_at_a_cell():
    # every code from 128 up loses 1.5 units, so 127 -> 128 goes half a unit backwards
    result = dco_points.fine_linearity(CODES, frequencies(lambda code: linear(code) - UNIT * 1.5 * (code >= 128)))
    mean = (linear(511) - 1.5 * UNIT - linear(0)) / 511
    assert result["min_step_codes"] == pytest.approx(-0.5 * UNIT / mean, rel=1e-9)
    assert result["min_step_codes"] < 0


def test_double_step_is_caught():
    result = dco_points.fine_linearity(CODES, frequencies(lambda code: linear(code) + UNIT * (code >= 256)))
    mean = 512 * UNIT / 511
    assert result["dnl_codes"] == pytest.approx(2 * UNIT / mean - 1, rel=1e-9)
    assert result["dnl_codes"] > 0.9


@pytest.mark.parametrize("first, second", [(0.4, 1.7), (1.7, 0.4)])
def test_unequal_steps_in_both_orders(first, second):
    def law(code):
        return linear(code) + UNIT * ((first - 1) * (code >= 64) + (second - 1) * (code >= 384))
    result = dco_points.fine_linearity(CODES, frequencies(law))
    mean = (law(511) - law(0)) / 511
    assert result["min_step_codes"] == pytest.approx(0.4 * UNIT / mean, rel=1e-9)
    assert result["dnl_codes"] == pytest.approx(1.7 * UNIT / mean - 1, rel=1e-9)


def test_bank_tuning_backwards_gives_a_negative_step():
    result = dco_points.fine_linearity(CODES, frequencies(lambda code: 6.2e9 - UNIT * code))
    assert result["mean_step_hz"] == pytest.approx(-UNIT, rel=1e-12)
    assert result["min_step_codes"] == pytest.approx(-1, rel=1e-9)


def test_flat_bank_raises():
    with pytest.raises(ValueError):
        dco_points.fine_linearity(CODES, [6e9] * len(CODES))


@pytest.mark.parametrize("codes", [CODES[1:], CODES[:-1], CODES[::-1], CODES[:5] + CODES[4:],
                                   [0, 2, 4, 511], [float(code) for code in CODES]])
def test_bad_codes_raise(codes):
    with pytest.raises(ValueError):
        dco_points.fine_linearity(codes, frequencies(codes=codes))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0, "6e9x"])
def test_bad_frequency_raises(bad):
    values = frequencies()
    values[7] = bad
    with pytest.raises(ValueError):
        dco_points.fine_linearity(CODES, values)


def test_fine_steps_name_the_lower_code():
    law = lambda code: linear(code) + 0.5 * UNIT * (code >= 160) - 0.25 * UNIT * (code >= 64)
    mean, steps = dco_points.fine_steps(CODES, frequencies(law))
    assert mean == pytest.approx(UNIT * (1 + 0.25 / 511), rel=1e-9)
    table = dict(steps)
    assert table[159] == pytest.approx(1.5 * UNIT / mean, rel=1e-9)
    assert table[63] == pytest.approx(0.75 * UNIT / mean, rel=1e-9)
    assert table[0] == pytest.approx(UNIT / mean, rel=1e-9)
    assert [code for code, _ in steps] == [code for code in CODES if code + 1 in CODES]
    with pytest.raises(ValueError):
        dco_points.fine_steps([0, 2, 511], [5.8e9, 5.9e9, 6.1e9])


def test_length_mismatch_raises():
    with pytest.raises(ValueError):
        dco_points.fine_linearity(CODES, frequencies()[:-1])


# log parsing
PERIOD = 1 / 6e9
CYCLES = dco_points.LAST_RISE - dco_points.FIRST_RISE
MEASURES = {"tstart": 1.3e-9, "tstop": 1.3e-9 + CYCLES * PERIOD, "tfall": 1.3e-9 + 0.46 * PERIOD, "power": 3.1e-3}


def log_text(measures=MEASURES, extra=""):
    lines = ["Warning: Model issue on line 35 :", "unrecognized parameter (version) - ignored",
             "Note: Starting dynamic gmin stepping", "tstart              =  1.300000e-09"]
    lines += [f"result_{name} = {value}" for name, value in measures.items()]
    return "\n".join(lines) + "\n" + extra


def test_parse_reads_every_measure():
    assert dco_points.parse_log(log_text()) == pytest.approx(MEASURES, rel=1e-12)


def test_figures_from_known_measures():
    point = dco_points.figures(MEASURES)
    assert point["f"] == pytest.approx(6e9, rel=1e-9)
    assert point["duty"] == pytest.approx(0.46, abs=1e-9)
    assert point["power"] == pytest.approx(3.1e-3)


def test_swapped_edges_raise():
    with pytest.raises(dco_points.PointError):
        dco_points.figures(dict(MEASURES, tstart=MEASURES["tstop"], tstop=MEASURES["tstart"]))


@pytest.mark.parametrize("name", sorted(MEASURES))
def test_missing_measure_raises(name):
    measures = {key: value for key, value in MEASURES.items() if key != name}
    with pytest.raises(dco_points.PointError, match=f"missing measures: {name}"):
        dco_points.parse_log(log_text(measures))


@pytest.mark.parametrize("text", ["1.2e-9x", "nan", "-NAN", "inf", ""])
def test_garbled_measure_raises(text):
    with pytest.raises(dco_points.PointError, match="tstop"):
        dco_points.parse_log(log_text(dict(MEASURES, tstop=text)))


@pytest.mark.parametrize("line", [
    "Error: measure  tstop  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5806e-10",
    "Error: Could not find include file header.sp",
    "run simulation(s) aborted",
])
def test_simulator_error_raises(line):
    with pytest.raises(dco_points.PointError):
        dco_points.parse_log(log_text(extra=line + "\n"))


def corner_files(tmp_path, temperature=25):
    header = tmp_path / "header.sp"
    header.write_text(f"* tt\n.include /models.pm\n.option seed=1\n.temp {temperature}\n.param vdd=0.7\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".include /blocks/c2d.sp\n.include /blocks/dco.sp\n")
    return header, netlist


def fake_ngspice(monkeypatch, logs):
    decks = []

    def run(command, cwd, stdout, limit_s=None):
        decks.append(Path(cwd) / command[-1])
        stdout.write(logs[len(decks) - 1])
        return 0, 1.0
    monkeypatch.setattr(dco_points.spice_run, "run_counted", run)
    monkeypatch.setattr(dco_points.kitcells, "extract", lambda cells: "* kit\n")
    return decks


def test_run_point_deck_and_result(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    decks = fake_ngspice(monkeypatch, [log_text()])
    point = dco_points.run_point(header, netlist, tmp_path / "run", 40, 300, temperature=-40)
    assert point["f"] == pytest.approx(6e9, rel=1e-9) and point["power"] == pytest.approx(3.1e-3)
    deck = decks[0].read_text()
    copy = (tmp_path / "run" / "header_-40.sp").read_text()
    assert ".temp -40" in copy and ".temp 25" not in copy and ".option seed=1" in copy
    assert f".include {netlist.resolve()}" in deck and "header_-40.sp" in deck
    assert "Xc2d vdd 0 out ckp ckn c2d" in deck and "reltol=2e-4" in deck
    assert "set num_threads=1" in deck
    # 300 is fine bits 2, 3, 5 and 8, held low at the inverter inputs
    high = {line.split()[0][1:] for line in deck.splitlines() if line.startswith(("Vband", "Vfine")) and line.endswith(" 0 0")}
    assert {f"fine{bit}" for bit in (2, 3, 5, 8)} | {"band3", "band5"} == high


def test_run_point_fails_on_a_missing_measure(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    measures = {key: value for key, value in MEASURES.items() if key != "power"}
    decks = fake_ngspice(monkeypatch, [log_text(measures)] * 3)
    with pytest.raises(dco_points.PointError, match="power"):
        dco_points.run_point(header, netlist, tmp_path / "run", 40, 300)
    assert len(decks) == 1


def test_run_point_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    fake_ngspice(monkeypatch, [log_text()])
    with pytest.raises(dco_points.PointError, match="no file"):
        dco_points.run_point(header, tmp_path / "absent.sp", tmp_path / "run", 40, 300)


def test_run_point_fails_on_a_header_without_temperature(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    header.write_text(".include /models.pm\n")
    fake_ngspice(monkeypatch, [log_text()])
    with pytest.raises(dco_points.PointError, match=".temp"):
        dco_points.run_point(header, netlist, tmp_path / "run", 40, 300, temperature=125)


def test_run_point_retries_a_ring_slower_than_guessed(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    decks = fake_ngspice(monkeypatch, ["Error: measure  tstop  when(WHEN) : out of interval\n", log_text()])
    point = dco_points.run_point(header, netlist, tmp_path / "run", 40, 300, guess_hz=12e9)
    assert len(decks) == 2 and point["f"] == pytest.approx(6e9, rel=1e-9)


def test_fixed_step_is_kept(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    fast = dict(MEASURES, tstop=MEASURES["tstart"] + CYCLES / 9e9)
    decks = fake_ngspice(monkeypatch, [log_text(fast)] * 3)
    point = dco_points.run_point(header, netlist, tmp_path / "run", 40, 300, step=3e-12)
    assert len(decks) == 1 and point["step"] == 3e-12
    point = dco_points.run_point(header, netlist, tmp_path / "run", 40, 300, guess_hz=6e9)
    assert len(decks) == 3 and point["step"] == pytest.approx(1 / (100 * 9e9), rel=1e-6)


def band_law(band, top=11.2e9, fine=256):
    return top / (1 + 0.0268 * band) + fine * 1e6


def fake_points(monkeypatch, law):
    calls = []

    def run_point(header, netlist, run_dir, band, fine, temperature=None, guess_hz=None, step=None):
        calls.append((band, fine, temperature))
        return {"f": law(band, fine, temperature), "power": 3e-3, "duty": 0.5, "cpu_s": 1.0,
                "run": f"b{band}_f{fine}_t{temperature}", "step": step}
    monkeypatch.setattr(dco_points, "run_point", run_point)

    def fine_sweep(header, netlist, folder, band, bottom_hz, top_hz, name="fine", points=100, periods=4,
                   cubic=False, settle=2):
        temperature = dco_points.header_temperature(header)
        calls.append((band, "sweep", temperature, points, periods, cubic, settle))
        points = [{"band": band, "fine": fine, "f": law(band, fine, temperature), "run": name}
                  for fine in dco_points.fine_boundary_codes()]
        return points, 1.0, type("FakeSweep", (), {"name": name})
    monkeypatch.setattr(dco_points, "fine_sweep", fine_sweep)

    def band_sweep(header, netlist, folder, name, guesses, margin=dco_points.SLOW_MARGIN, points_a_cycle=None,
                   first=(), timing=dco_points.GRID_TIMING, points_at_6ghz=dco_points.GRID_POINTS):
        temperature = dco_points.header_temperature(header)
        calls.append((tuple(sorted(guesses)), 256, temperature, name, dict(guesses), margin, tuple(sorted(first)),
                      timing, points_at_6ghz))
        points = {band: {"f": law(band, 256, temperature), "power": 3e-3, "run": f"{Path(folder).name}/{name}",
                         "coarse": points_a_cycle is not None} for band in guesses}
        return points, 1.0
    monkeypatch.setattr(dco_points, "band_sweep", band_sweep)
    return calls


# 6 GHz lies nearer the lower band code in the first case and nearer the upper in the second
@pytest.mark.parametrize("top, nearest", [(11.2e9, 35), (11.25e9, 36)])
def test_nearest_band_both_sides(monkeypatch, tmp_path, top, nearest):
    fake_points(monkeypatch, lambda band, fine, temperature: band_law(band, top))
    points = {}
    band = dco_points.nearest_band("h", "n", tmp_path, None, points)
    assert band == nearest
    assert min(points, key=lambda code: abs(points[code]["f"] - 6e9)) == nearest


def test_nearest_band_out_of_range_raises(monkeypatch, tmp_path):
    fake_points(monkeypatch, lambda band, fine, temperature: band_law(band, 30e9))
    with pytest.raises(dco_points.PointError, match="outside"):
        dco_points.nearest_band("h", "n", tmp_path, None, {})


@pytest.mark.parametrize("low, high", [(80e6, 90e6), (90e6, 80e6)])
def test_band_step_takes_the_larger_neighbour(low, high):
    points = {9: {"f": 6.1e9 + low}, 10: {"f": 6.1e9}, 11: {"f": 6.1e9 - high}}
    assert dco_points.band_step_codes(points, 10, 0.5e6) == pytest.approx(180, rel=1e-9)


def test_tuning_table(monkeypatch, tmp_path):
    def law(band, fine, temperature):
        return band_law(band) * (1 - 2e-4 * temperature) + UNIT * (fine - 256)
    calls = fake_points(monkeypatch, law)
    header, netlist = corner_files(tmp_path)
    table = dco_points.tuning_table(header, netlist, tmp_path, [-40, 25, 125], [-40, 125], grid_margin=0.8)
    band = table["fine_band"]
    assert abs(law(band, 256, 25) - 6e9) <= min(abs(law(other, 256, 25) - 6e9) for other in range(128))
    assert table["band_codes"] == sorted(set(table["band_codes"]))
    assert {0, 16, 112, 127, band - 1, band, band + 1} <= set(table["band_codes"])
    assert set(table["band_freq_hz"]) == {-40.0, 25.0, 125.0}
    assert table["band_freq_hz"][125.0][0] == pytest.approx(law(0, 256, 125), rel=1e-12)
    assert table["band_freq_hz"][-40.0][-1] == pytest.approx(law(127, 256, -40), rel=1e-12)
    assert table["fine_codes"] == CODES and set(table["fine_freq_hz"]) == {-40.0, 125.0}
    assert table["fine_freq_hz"][-40.0][-1] == pytest.approx(law(band, 511, -40), rel=1e-12)
    figures = table["fine_linearity"][125.0]
    assert figures["min_step_codes"] == pytest.approx(1, abs=1e-6)
    step = law(band - 1, 256, 125) - law(band, 256, 125)
    assert figures["band_step_codes"] == pytest.approx(step / UNIT, rel=1e-6)
    assert table["cpu_s"] == len(calls)
    assert all(call[1] == 256 for call in calls if call[2] == 25.0)
    # one fine sweep at each fine temperature, at the header's own temperature copy, on the model's settings
    sweeps = [call for call in calls if call[1] == "sweep"]
    assert sorted(call[2] for call in sweeps) == [-40.0, 125.0]
    assert all(call[3:] == (dco_points.TABLE_FINE_POINTS, dco_points.TABLE_FINE_PERIODS, True,
                            dco_points.TABLE_FINE_SETTLE) for call in sweeps)
    # the grid at the own temperature, its far bands apart and held for the given margin of the law
    bands = [call for call in calls if call[1] == 256]
    grid = [call for call in bands if call[3].startswith("grid")]
    assert {call[2] for call in grid} == {25.0} and all(call[5] == 0.8 for call in grid)
    assert [call[8] for call in grid if call[3] == "grid"] == [dco_points.PATH_POINTS]
    assert sorted(code for call in grid for code in call[0]) == dco_points.BAND_GRID
    far = [code for call in grid if call[3] == "grid_far" for code in call[0]]
    assert far and all(dco_points.default_guess(code) < dco_points.FAR_HZ for code in far)
    assert all(call[4][code] == dco_points.default_guess(code) for call in grid for code in call[0])
    # then the path at every temperature, leading its transient on the path's settling and step
    # (this bank drifts less than the period law, so the guessed path is wider than the true one)
    path = [call for call in bands if call[3] == "path" and call[2] == 25.0][0][6]
    assert list(path) == list(range(path[0], path[-1] + 1))
    assert band in path and set(ramp_path(law, 125.0, -40.0)) < set(path) <= set(table["band_codes"])
    assert not [call for call in bands if call[3].startswith(("near", "rest", "path2"))]
    for temperature in (-40.0, 25.0, 125.0):
        runs = {call[3]: call for call in bands if call[2] == temperature and call[3].startswith("path")}
        assert runs["path"][6] == path
        assert runs["path"][7:] == (dco_points.PATH_TIMING, dco_points.PATH_POINTS)
        assert all(call[5] == dco_points.SLOW_MARGIN for call in runs.values())
        # the rest of the grid follows, its far bands apart at the other temperatures
        if temperature == 25.0:
            assert set(runs) == {"path"} and sorted(runs["path"][0] + tuple(far)) == table["band_codes"]
            continue
        assert set(runs) == {"path", "path_far"} and runs["path_far"][0] == tuple(far)
        assert sorted(runs["path"][0] + runs["path_far"][0]) == table["band_codes"]
        for call in runs.values():
            for code, guess in call[4].items():
                # on the period of the grid at 25 C, linear in the band code
                grid_periods = [1 / law(code, 256, 25) for code in dco_points.BAND_GRID]
                expected = 1 / np.interp(code, dco_points.BAND_GRID, grid_periods)
                assert guess == pytest.approx(expected / (1 + 1e-3 * (temperature - 25)), rel=1e-9)
    assert table["power_w"] == 3e-3
    assert table["runs"]["fine"] == {-40.0: ["t-40/fine"], 125.0: ["t125/fine"]}
    assert table["runs"]["band"][125.0] == ["t125/path", "t125/path_far"]
    assert table["runs"]["band"][25.0] == ["t25/grid_far", "t25/path"]


def ramp_path(law, hot, cold):
    """The path from the law itself: two bands beyond those nearest 6 GHz at the two ends."""
    def nearest(temperature):
        return min(range(128), key=lambda band: abs(1 / law(band, 256, temperature) - 1 / 6e9))
    return list(range(nearest(hot) - 2, nearest(cold) + 3))


def temperature_law(hot, cold):
    """A bank whose period grows hot per degree above 25 C and cold per degree below it."""
    def law(band, fine, temperature):
        slope = hot if temperature > 25 else cold
        return band_law(band) / (1 + slope * (temperature - 25)) + UNIT * (fine - 256)
    return law


# the period law's guess falls short of the path at its fast end, then at its slow end
@pytest.mark.parametrize("hot, cold", [(2.5e-3, 1e-3), (1e-3, 2.5e-3)])
def test_tuning_table_grows_a_short_path(monkeypatch, tmp_path, hot, cold):
    law = temperature_law(hot, cold)
    calls = fake_points(monkeypatch, law)
    header, netlist = corner_files(tmp_path)
    table = dco_points.tuning_table(header, netlist, tmp_path, [-40, 25, 125], [-40, 125])
    path = ramp_path(law, 125.0, -40.0)
    guessed = [call for call in calls if call[1] == 256 and call[3] == "path" and call[2] == 25.0][0][6]
    later = [call for call in calls if call[1] == 256 and call[3] == "path2"]
    grown = list(later[0][0])
    assert not set(path) <= set(guessed) and set(path) <= set(guessed + later[0][0]) <= set(table["band_codes"])
    assert (grown[-1] < guessed[0]) == (hot > cold) and (grown[0] > guessed[-1]) == (hot < cold)
    # the added bands at every temperature, in a transient of their own on the path's settling
    assert sorted(call[2] for call in later) == [-40.0, 25.0, 125.0]
    assert all(call[0] == tuple(grown) == call[6] and call[7] == dco_points.PATH_TIMING for call in later)
    assert not [call for call in calls if call[1] == 256 and call[3] == "path3"]
    for temperature in (-40.0, 25.0, 125.0):
        assert table["band_freq_hz"][temperature] == pytest.approx(
            [law(code, 256, temperature) for code in table["band_codes"]], rel=1e-12)


def test_tuning_table_path_that_keeps_growing_fails(monkeypatch, tmp_path):
    calls = fake_points(monkeypatch, temperature_law(2.5e-3, 1e-3))
    monkeypatch.setattr(dco_points, "PATH_ROUNDS", 1)
    header, netlist = corner_files(tmp_path)
    with pytest.raises(dco_points.PointError, match="still grows"):
        dco_points.tuning_table(header, netlist, tmp_path, [-40, 25, 125], [-40, 125])
    assert not [call for call in calls if call[1] == "sweep"]


def test_tuning_table_measures_searched_bands_at_every_temperature(monkeypatch, tmp_path):
    # with no margin the path holds only the bands nearest 6 GHz at its ends, so the search adds a
    # neighbour at 25 C, which 125 C then takes too
    law = temperature_law(1e-3, 1e-3)
    calls = fake_points(monkeypatch, law)
    monkeypatch.setattr(dco_points, "PATH_MARGIN", 0)
    header, netlist = corner_files(tmp_path)
    table = dco_points.tuning_table(header, netlist, tmp_path, [25, 125], [125])
    band = table["fine_band"]
    near = [call for call in calls if call[1] == 256 and call[3].startswith("near")]
    rest = [call for call in calls if call[1] == 256 and call[3] == "rest"]
    assert near and {call[2] for call in near} == {25.0}
    assert [call[2] for call in rest] == [125.0] and set(rest[0][0]) == {code for call in near for code in call[0]}
    assert {band - 1, band, band + 1} <= set(table["band_codes"])
    assert table["band_freq_hz"][125.0] == pytest.approx([law(code, 256, 125) for code in table["band_codes"]])


def linear_bank(first_ps=150.0, step_ps=2.0, bands=range(0, 128, 8)):
    return {band: 1e12 / (first_ps + step_ps * band) for band in bands}


# 6 GHz (166.67 ps) at band 8.33 on this bank, and at band 8.67 on the second
@pytest.mark.parametrize("first_ps, nearest", [(150.0, 8), (149.333, 9)])
def test_band_at_interpolates_the_period(first_ps, nearest):
    assert dco_points.band_at(linear_bank(first_ps)) == nearest
    assert dco_points.band_at(linear_bank(first_ps, bands=[0, 40])) == nearest
    assert dco_points.band_at(linear_bank(), 1e12 / 230.0) == 40


@pytest.mark.parametrize("frequencies, message", [
    ({}, "no bands"),
    ({0: 7e9, 8: "6e9"}, "no frequency at band 8"),
    ({0: 7e9, 8: float("nan")}, "no frequency"),
    ({0: 7e9, 8: -5e9}, "no frequency"),
    ({0: 7e9, 8: None}, "no frequency"),
    ({0: 7e9, True: 5e9}, "no band code"),
    ({0: 7e9, 128: 5e9}, "no band code"),
    ({0: 7e9, "8": 5e9}, "no band code"),
    ({0: 5e9, 8: 7e9}, "does not grow"),
    ({0: 5.5e9, 8: 5e9}, "outside"),
    ({0: 8e9, 8: 7e9}, "outside")])
def test_band_at_garbled_input_fails(frequencies, message):
    with pytest.raises(dco_points.PointError, match=message):
        dco_points.band_at(frequencies)


def test_path_bands_span_both_ends():
    hot = linear_bank(156.0)     # 6 GHz at band 5.33
    cold = linear_bank(140.0)    # and at band 13.33
    assert dco_points.path_bands(hot, cold) == list(range(3, 16))
    # the same path with the ends swapped
    assert dco_points.path_bands(cold, hot) == list(range(3, 16))
    assert dco_points.path_bands(hot, hot) == [3, 4, 5, 6, 7]


def test_path_bands_stop_at_the_bank_ends():
    assert dco_points.path_bands(linear_bank(166.0), linear_bank(166.0))[0] == 0
    assert dco_points.path_bands(*[linear_bank(-87.0, bands=[64, 127])] * 2)[-2:] == [126, 127]


def test_path_bands_garbled_input_fails():
    with pytest.raises(dco_points.PointError, match="no bands"):
        dco_points.path_bands({}, linear_bank())
    with pytest.raises(dco_points.PointError, match="no frequency"):
        dco_points.path_bands(linear_bank(), {0: 7e9, 8: "5e9"})


def test_interpolated_guess_between_and_beyond_the_bands():
    points = {band: {"f": hz} for band, hz in linear_bank(bands=[8, 16]).items()}
    assert dco_points.interpolated_guess(points, 12) == pytest.approx(1e12 / 174.0, rel=1e-12)
    assert dco_points.interpolated_guess(points, 8) == pytest.approx(1e12 / 166.0, rel=1e-12)
    assert dco_points.interpolated_guess(points, 20) == pytest.approx(dco_points.guess_from(points, 20), rel=1e-12)
    assert dco_points.interpolated_guess(points, 4) == pytest.approx(dco_points.guess_from(points, 4), rel=1e-12)


@pytest.mark.parametrize("temperature, factor", [(125.0, 1 / 1.1), (-40.0, 1 / 0.935), (25.0, 1.0)])
def test_guess_at_other_temperatures(temperature, factor):
    assert dco_points.guess_at({"f": 6e9}, temperature, 25.0) == pytest.approx(6e9 * factor, rel=1e-12)
    # and back from there
    assert dco_points.guess_at({"f": 6e9 * factor}, 25.0, temperature) == pytest.approx(
        6e9 * factor / (1 + 1e-3 * (25.0 - temperature)), rel=1e-12)


def test_guess_at_hot_is_slower_than_cold():
    hot = dco_points.guess_at({"f": 6e9}, 125.0, -40.0)
    cold = dco_points.guess_at({"f": 6e9}, -40.0, 125.0)
    assert hot == pytest.approx(6e9 / 1.165) and cold == pytest.approx(6e9 / 0.835)


@pytest.mark.parametrize("point", [{}, {"f": None}, {"f": "6e9"}, {"f": float("nan")}, {"f": -6e9}, {"f": True}])
def test_guess_at_without_a_frequency_fails(point):
    with pytest.raises(dco_points.PointError, match="no frequency"):
        dco_points.guess_at(point, 125.0, 25.0)


def test_tuning_table_needs_the_own_temperature(monkeypatch, tmp_path):
    fake_points(monkeypatch, lambda band, fine, temperature: band_law(band))
    header, netlist = corner_files(tmp_path)
    with pytest.raises(ValueError, match="own temperature"):
        dco_points.tuning_table(header, netlist, tmp_path, [-40, 125])


def test_run_point_fails_on_a_hung_simulator(monkeypatch, tmp_path):
    header, netlist = corner_files(tmp_path)
    fake_ngspice(monkeypatch, [])

    def hang(command, cwd, stdout, limit_s=None):
        raise dco_points.spice_run.RunTimeout(f"{command[-1]} ran past {limit_s} s")
    monkeypatch.setattr(dco_points.spice_run, "run_counted", hang)
    with pytest.raises(dco_points.PointError, match="ran past"):
        dco_points.run_point(header, netlist, tmp_path / "run", 40, 300)


def load_fine_bank():
    import importlib.util
    root = Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("fine_bank", root / "benches/dco/fine_bank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fine_bank_row(monkeypatch, tmp_path):
    fine_bank = load_fine_bank()

    def law(band, fine, temperature):
        return band_law(band) + UNIT * (fine - 256) - 0.5 * UNIT * (fine >= 128)
    fake_points(monkeypatch, law)
    row = dict(zip(fine_bank.HEAD, fine_bank.measure("tt", 125.0, tmp_path / "blocks", tmp_path / "run")))
    band = int(row["band"])
    assert abs(law(band, 256, None) - 6e9) < abs(law(band + 1, 256, None) - 6e9)
    assert float(row["f256_mhz"]) == pytest.approx(law(band, 256, None) / 1e6, abs=0.1)
    mean = (law(band, 511, None) - law(band, 0, None)) / 511
    assert float(row["min_step"]) == pytest.approx(0.5 * UNIT / mean, abs=1e-3)
    assert ".temp 125" in (tmp_path / "run" / "header.sp").read_text()
    assert "dco.sp" in (tmp_path / "run" / "netlist.sp").read_text()


def test_fine_bank_fails_on_a_failed_point(monkeypatch, tmp_path, capsys):
    fine_bank = load_fine_bank()

    def fail(*args, **kwargs):
        raise dco_points.PointError("dco_b0_f256.sp: missing measures: power")
    monkeypatch.setattr(fine_bank.dco_points, "run_point", fail)
    monkeypatch.setattr("sys.argv", ["fine_bank.py", "--corner", "tt", "--temp", "25", "--run-dir", str(tmp_path)])
    assert fine_bank.main() == 1
    assert "missing measures" in capsys.readouterr().err


@pytest.mark.parametrize("guess, step", [(5.5e9, 1 / 600e9), (6.5e9, 1 / 650e9), (3e9, 1 / 400e9)])
def test_step_follows_the_guess(monkeypatch, tmp_path, guess, step):
    header, netlist = corner_files(tmp_path)
    measures = dict(MEASURES, tstop=MEASURES["tstart"] + CYCLES / guess)
    decks = fake_ngspice(monkeypatch, [log_text(measures)])
    point = dco_points.run_point(header, netlist, tmp_path / "run", 40, 300, guess_hz=guess)
    assert point["step"] == pytest.approx(step, rel=1e-9)
    tran = next(line for line in decks[0].read_text().splitlines() if line.startswith(".tran"))
    assert float(tran.split()[1]) == pytest.approx(step, rel=1e-5)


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
                point["estimate"] = 5.5e9
            results.append(point)
        return results, 10.0
    monkeypatch.setattr(dco_points, "run_with_retry", run_with_retry)
    return sweeps


def fine_law(fine):
    return 5.8e9 + fine * 0.8e6


def test_fine_sweep_gives_every_boundary_code_after_its_settling_code(monkeypatch, tmp_path):
    sweeps = fake_sweeps(monkeypatch, [fine_law])
    points, cpu, sweep = dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8e9, 6.2e9)
    codes = dco_points.fine_boundary_codes()
    assert [point["fine"] for point in points] == codes
    assert [point["f"] for point in points] == [fine_law(code) for code in codes]
    assert sweeps[0].codes[0][1] == 256 and len(sweeps) == 1 and cpu == 10.0
    # guesses linear from the bottom at fine 0 to the top at fine 511
    assert sweeps[0].guesses[1] == pytest.approx(5.8e9)
    assert sweeps[0].guesses[-1] == pytest.approx(6.2e9)
    assert sweep.step == pytest.approx(1 / (100 * 6e9))


def test_fine_sweep_skips_the_given_rises_after_each_boundary_code(monkeypatch, tmp_path):
    sweeps = fake_sweeps(monkeypatch, [fine_law])
    dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8e9, 6.2e9, settle=1)
    settles = [settle for _, _, settle in sweeps[0].codes]
    assert settles[0] == dco_points.FINE_SETTLE_CYCLES == 2
    assert settles[1:] == [1] * len(dco_points.fine_boundary_codes())
    # a shorter settling gives a shorter transient
    sweeps = fake_sweeps(monkeypatch, [fine_law, fine_law])
    dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8e9, 6.2e9, settle=1)
    dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8e9, 6.2e9)
    assert sweeps[0].stop < sweeps[1].stop
    assert all(settle == 2 for _, _, settle in sweeps[1].codes)


def test_fine_sweep_runs_a_short_code_again_on_its_estimate(monkeypatch, tmp_path):
    sweeps = fake_sweeps(monkeypatch, [lambda fine: None if fine == 511 else fine_law(fine), fine_law])
    points, cpu, sweep = dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8e9, 6.2e9)
    assert len(sweeps) == 2 and sweep.name == "fine_again" and cpu == 20.0
    assert sweeps[1].guesses[-1] == 5.5e9
    assert sweeps[1].guesses[1] == fine_law(0)
    assert points[-1]["f"] == fine_law(511)


def test_fine_sweep_fails_on_a_code_short_twice(monkeypatch, tmp_path):
    def short(fine):
        return None if fine == 0 else fine_law(fine)
    fake_sweeps(monkeypatch, [short, short])
    with pytest.raises(dco_points.PointError, match=r"fine codes \[0\]"):
        dco_points.fine_sweep("h", "n", tmp_path, 35, 5.8e9, 6.2e9)


# stepped band grid
def test_band_cells_thermometer_and_binary():
    assert dco_points.band_cells(0) == set()
    assert dco_points.band_cells(3) == {"t1", "t2", "t3"}
    assert dco_points.band_cells(35) == {"t1", "t2", "t3", "b5"}
    assert dco_points.band_cells(127) == {f"t{cell}" for cell in range(1, 8)} | {"b3", "b4", "b5", "b6"}


def test_grid_order_only_adds_cells_inside_a_chain():
    order = dco_points.grid_order(dco_points.BAND_GRID + [34, 35, 36])
    assert sorted(order) == sorted(set(dco_points.BAND_GRID + [34, 35, 36]))
    offs = [after for before, after in zip(order, order[1:])
            if not dco_points.band_cells(before) <= dco_points.band_cells(after)]
    # 24, 36, 48, 80 and 96 are pairwise apart, so five chains and four codes after a cell switched off
    assert len(offs) == 4


@pytest.mark.parametrize("first", [(41, 42, 43, 44), (44, 43, 42, 41)])
def test_grid_order_puts_the_first_bands_ahead(first):
    order = dco_points.grid_order(dco_points.BAND_GRID + [41, 42, 43, 44], first)
    assert order[:4] == [41, 42, 43, 44]
    assert sorted(order[4:]) == dco_points.BAND_GRID
    assert dco_points.grid_order(dco_points.BAND_GRID, first) == dco_points.grid_order(dco_points.BAND_GRID)


def test_grid_codes_lead_with_the_first_bands():
    codes = dco_points.grid_codes({8: 9e9, 16: 8e9, 24: 7e9}, first=[16])
    assert [band for band, _, _ in codes] == [16, 8, 24]
    assert codes[0][2] == dco_points.GRID_SETTLE_CYCLES
    assert codes[1][2] == math.ceil(dco_points.GRID_OFF_SETTLE_S * 9e9)


def test_path_order_is_chains_of_added_cells():
    path = list(range(33, 52))
    order = dco_points.grid_order(dco_points.BAND_GRID + path, path)
    assert order[:len(path)] == [33, 34, 35, 36, 37, 38, 39, 47, 40, 41, 42, 43, 44, 45, 46, 48, 49, 50, 51]
    offs = [after for before, after in zip(order, order[1:len(path)])
            if not dco_points.band_cells(before) <= dco_points.band_cells(after)]
    assert offs == [40, 48]


def test_grid_codes_hold_the_path_on_its_own_timing():
    path = [38, 39, 40, 41]
    guesses = {band: 6e9 for band in path} | {0: 12e9, 16: 9e9}
    codes = dco_points.grid_codes(guesses, path, dco_points.PATH_TIMING)
    assert [band for band, _, _ in codes] == [38, 39, 40, 41, 0, 16]
    settles = [settle for _, _, settle in codes]
    assert settles[:2] == [dco_points.PATH_SETTLE_CYCLES] * 2 == [2, 2]
    # an off switch on the path takes 3.5 ns, one behind it the grid's 1.5 ns
    assert settles[2] == math.ceil(3.5e-9 * 6e9) == 21 and settles[3] == 2
    assert settles[4] == math.ceil(1.5e-9 * 12e9) and settles[5] == dco_points.GRID_SETTLE_CYCLES
    # with no leading bands the timing holds every code
    codes = dco_points.grid_codes({40: 6e9, 39: 6e9}, timing=dco_points.PATH_TIMING)
    assert [settle for _, _, settle in codes] == [2, 21]


def test_grid_codes_hold_longer_after_a_cell_switched_off():
    codes = dco_points.grid_codes({8: 9e9, 16: 8e9, 24: 7e9})
    assert [band for band, _, _ in codes] == [8, 24, 16]
    assert codes[0][2] == codes[1][2] == dco_points.GRID_SETTLE_CYCLES
    assert codes[2][2] == math.ceil(dco_points.GRID_OFF_SETTLE_S * 8e9) > dco_points.GRID_SETTLE_CYCLES
    assert all(fine == 256 for _, fine, _ in codes)


def grid_points(law, bands):
    return {band: {"f": law(band)} for band in bands}


@pytest.mark.parametrize("top, nearest", [(11.2e9, 35), (11.25e9, 36)])
def test_grid_search_closes_on_the_nearest_band(top, nearest):
    points = grid_points(lambda band: band_law(band, top), dco_points.BAND_GRID)
    band, wanted = dco_points.grid_search(points)
    assert band is None and wanted and min(wanted) <= nearest <= max(wanted)
    points.update(grid_points(lambda band: band_law(band, top), wanted))
    band, wanted = dco_points.grid_search(points)
    assert band == nearest
    points.update(grid_points(lambda band: band_law(band, top), wanted))
    assert dco_points.grid_search(points) == (nearest, [])
    assert {nearest - 1, nearest + 1} <= set(points)


def test_grid_search_measures_a_coarse_bracket_again():
    points = grid_points(lambda band: band_law(band), dco_points.BAND_GRID)
    points[48]["coarse"] = True
    band, wanted = dco_points.grid_search(points)
    assert band is None and 48 in wanted and 32 not in wanted
    points.update(grid_points(lambda band: band_law(band), wanted))
    assert 48 not in dco_points.grid_search(points)[1]


def test_grid_search_outside_the_bands_fails():
    with pytest.raises(dco_points.PointError, match="outside"):
        dco_points.grid_search(grid_points(lambda band: band_law(band, 30e9), dco_points.BAND_GRID))


def sweep_waves(frequencies, segments, step, power_w=3e-3, vdd=0.7):
    """Waves of a ring whose frequency is frequencies[k] inside segment k, its supply current
    giving power_w."""
    time = np.arange(0, segments[-1]["end"], step)
    phase = np.zeros_like(time)
    rate = np.select([(time >= s["switch"]) & (time < s["end"]) for s in segments], frequencies, frequencies[-1])
    phase[1:] = np.cumsum(rate[:-1] * step)
    out = vdd / 2 - vdd / 2 * np.cos(2 * np.pi * phase)
    return {"time": time, "v(out)": out, "v(vdd_dco)": np.full_like(time, vdd),
            "i(vdco)": np.full_like(time, -power_w / vdd)}


def test_power_sweep_reads_each_code_and_its_power():
    codes = [(34, 256, 3), (35, 256, 3), (36, 256, 3)]
    frequencies = [6.1e9, 6.0e9, 5.9e9]
    sweep = dco_points.PowerSweep("grid", codes, frequencies, 1 / (50 * 6e9), 1e-9, 2, cubic=True)
    results = sweep.results(sweep_waves(frequencies, sweep.segments, sweep.step))
    assert [result["band"] for result in results] == [34, 35, 36]
    for result, frequency in zip(results, frequencies):
        assert result["f"] == pytest.approx(frequency, rel=2e-5)
        assert result["power"] == pytest.approx(3e-3, rel=1e-9)


def test_power_sweep_reads_the_first_code_after_the_start():
    # the ring runs 2% slow for the first 1.5 ns, as after the supply ramp
    codes = [(34, 256, 2), (35, 256, 2)]
    frequencies = [6.1e9, 6.0e9]
    readings = []
    for read_after_start in (False, True):
        sweep = dco_points.PowerSweep("path", codes, frequencies, 1 / (50 * 6e9), 2e-9, 2, cubic=True,
                                      read_after_start=read_after_start)
        waves = sweep_waves(frequencies, sweep.segments, sweep.step)
        time = waves["time"]
        rate = np.where(time < 1.5e-9, 0.98 * 6.1e9, np.where(time < sweep.segments[1]["switch"], 6.1e9, 6.0e9))
        phase = np.concatenate([[0.0], np.cumsum(rate[:-1] * sweep.step)])
        waves["v(out)"] = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
        readings.append([result["f"] for result in sweep.results(waves)])
    blended, settled = readings
    assert settled[0] == pytest.approx(6.1e9, rel=2e-5) and settled[1] == pytest.approx(6.0e9, rel=2e-5)
    assert blended[0] < 6.1e9 * (1 - 5e-3) and blended[1] == pytest.approx(settled[1], rel=1e-12)
    # the first code's reads start at the end of the start, the rest at their switch
    assert [segment["read"] - segment["switch"] for segment in sweep.segments] == [2e-9, 0.0]
    assert sweep.again("again", sweep.step, 40e-12).read_after_start


def test_band_sweep_reads_a_leading_path_after_the_start(monkeypatch, tmp_path):
    sweeps = []

    def run_with_retry(sweep, header, netlist, folder):
        sweeps.append(sweep)
        return [{"band": band, "fine": fine, "f": 6e9, "power": 3e-3} for band, fine, _ in sweep.codes], 1.0
    monkeypatch.setattr(dco_points, "run_with_retry", run_with_retry)
    guesses = {band: 6e9 for band in (38, 39, 40)}
    dco_points.band_sweep("h", "n", tmp_path, "path", guesses, first=[38, 39, 40], timing=dco_points.PATH_TIMING,
                          points_at_6ghz=dco_points.PATH_POINTS)
    dco_points.band_sweep("h", "n", tmp_path, "grid", guesses)
    path, grid = sweeps
    assert path.read_after_start and not grid.read_after_start
    assert path.start_s == dco_points.PATH_START_S == 7e-9 and grid.start_s == dco_points.GRID_START_S
    assert path.step == pytest.approx(1 / (50 * 6e9)) and grid.step == pytest.approx(1 / (100 * 6e9))


def test_cubic_crossings_beat_the_linear_ones_on_a_coarse_step():
    # a step that no edge falls on
    step = 1 / (40.3 * 6e9)
    time = np.arange(0, 2e-9, step)
    voltage = 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * 6e9 * time))
    expected = np.arange(1, 12) / 6e9
    linear = dco_points.rising_crossings(time, voltage, 0.35)[:11]
    cubic = dco_points.rising_crossings(time, voltage, 0.35, cubic=True)[:11]
    assert np.max(np.abs(cubic - expected)) < 0.4 * np.max(np.abs(linear - expected))
    assert np.max(np.abs(cubic - expected)) < 1e-14


def test_cubic_crossings_fail_like_the_linear_ones():
    with pytest.raises(dco_points.PointError):
        dco_points.rising_crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5, cubic=True)
