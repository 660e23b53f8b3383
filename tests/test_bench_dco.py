import argparse
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dco_sweep", ROOT / "benches/dco/sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

VDD = 0.7
PERIOD = 1 / 6e9
KNOWN = {
    "tstart": 1e-9,
    "tstop": 1e-9 + 11 * PERIOD,
    "tfall": 1e-9 + 0.48 * PERIOD,
    "idd": -2e-3,
    "vmean": 0.36,
    "tmrise": 1.01e-9,
    "tmfall": 1.01e-9 + 0.52 * PERIOD,
    "tmnext": 1.01e-9 + PERIOD,
    "idis": -1e-6,
    "vmax": 0.68,
    "vmin": 0.05,
}
MEASURES = {name: KNOWN[name] for name in sweep.NAMES}


def log_text(measures=MEASURES, extra=""):
    lines = ["Note: Starting dynamic gmin stepping",
             "Warning: singular matrix:  check node n.xdco.nvb0#di",
             "Note: Source stepping completed",
             "tstart              =  1.000000e-09"]
    lines += [f"result {name} {value}" for name, value in measures.items()]
    return "\n".join(lines) + "\n" + extra


def test_parse_reads_every_measure():
    assert sweep.parse(log_text()) == pytest.approx(MEASURES, rel=1e-12)


def test_parse_fails_on_a_missing_measure():
    measures = {key: value for key, value in MEASURES.items() if key != "tmrise"}
    with pytest.raises(sweep.SimulationError, match="missing measures: tmrise"):
        sweep.parse(log_text(measures))


def test_parse_fails_on_an_empty_measure():
    # a failed measure leaves its variable unset, so echo prints nothing after the name
    measures = dict(MEASURES, tmnext="")
    with pytest.raises(sweep.SimulationError, match="tmnext"):
        sweep.parse(log_text(measures))


@pytest.mark.parametrize("text", ["1.2e-9x", "-nan", "-NAN", "inf"])
def test_parse_fails_on_a_garbled_value(text):
    with pytest.raises(sweep.SimulationError, match="tstop"):
        sweep.parse(log_text(dict(MEASURES, tstop=text)))


@pytest.mark.parametrize("line", [
    "Error: measure  tstart  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5806e-10",
    "run simulation(s) aborted",
])
def test_parse_fails_on_a_simulator_error(line):
    with pytest.raises(sweep.SimulationError):
        sweep.parse(log_text(extra=line + "\n"))


def test_figures_from_known_measures():
    result = sweep.figures(MEASURES, 40, 300, VDD)
    assert result["band"] == 40 and result["fine"] == 300
    assert result["f"] == pytest.approx(6e9, rel=1e-9)
    assert result["duty_half"] == pytest.approx(0.48, abs=1e-9)
    assert result["duty_mean"] == pytest.approx(0.52, abs=1e-9)
    assert result["power"] == pytest.approx(1.4e-3, rel=1e-9)
    assert result["swing"] == pytest.approx(0.63, abs=1e-12)


def tuning(top, fine_square=0.0):
    """Stand-in for simulate with 1/f linear in the band code and 1 MHz a fine code."""
    def frequency(band, fine):
        return top / (1 + 0.0268 * band) + fine * 1e6 + fine ** 2 * fine_square

    def simulate(args, band, fine, guess):
        return {"band": band, "fine": fine, "f": frequency(band, fine), "duty_half": 0.5,
                "duty_mean": 0.5, "power": 1e-3, "swing": 0.6}
    return frequency, simulate


# 6 GHz lies nearer the lower band code in the first case and nearer the upper in the second
@pytest.mark.parametrize("top, lock", [(11.2e9, (35, 221)), (11.25e9, (36, 274))])
def test_band_and_fine_search(monkeypatch, top, lock):
    frequency, simulate = tuning(top)
    monkeypatch.setattr(sweep, "simulate", simulate)
    result = sweep.Corner(None).report()
    assert result["lock"] == lock
    band, fine = lock
    other = {35: 36, 36: 35}[band]
    assert abs(frequency(band, 256) - 6e9) < abs(frequency(other, 256) - 6e9)
    assert abs(result["f_lock"] - 6e9) <= 0.5e6
    step = frequency(band, 256) - frequency(band + 1, 256)
    assert result["band_step_codes"] == pytest.approx(step / 1e6, rel=1e-9)
    assert result["band_step_pct"] == pytest.approx(100 * step / frequency(band, 256), rel=1e-9)
    assert result["fine_span_steps"] == pytest.approx(511e6 / step, rel=1e-9)
    assert result["power_mw"] == pytest.approx(1.0)


def test_local_and_average_fine_step(monkeypatch):
    frequency, simulate = tuning(11.2e9, fine_square=1e3)
    monkeypatch.setattr(sweep, "simulate", simulate)
    result = sweep.Corner(None).report()
    fine = result["lock"][1]
    assert result["fine_mhz"] == pytest.approx(1 + 2 * fine * 1e-3, rel=1e-9)
    assert result["fine_mhz_avg"] == pytest.approx(1.511, rel=1e-9)


@pytest.mark.parametrize("top", [5e9, 30e9])
def test_target_out_of_range_gives_no_lock(monkeypatch, top):
    monkeypatch.setattr(sweep, "simulate", tuning(top)[1])
    result = sweep.Corner(None).report()
    assert result["lock"] is None
    assert "f_lock" not in result


@pytest.mark.xfail(strict=True, reason="band_for stops after six interpolation steps with the bracket "
                                       "still open and report then locks to a band that is not the nearest")
def test_band_search_on_a_curved_band_law(monkeypatch):
    def frequency(band, fine):
        return 11.2e9 / (1 + 0.005 * band) ** 6 + fine * 1e6

    monkeypatch.setattr(sweep, "simulate", lambda args, band, fine, guess: {
        "band": band, "fine": fine, "f": frequency(band, fine), "duty_half": 0.5, "duty_mean": 0.5,
        "power": 1e-3, "swing": 0.6})
    nearest = min(range(128), key=lambda band: abs(frequency(band, 256) - 6e9))
    try:
        result = sweep.Corner(None).report()
    except sweep.SimulationError:
        return
    assert result["lock"][0] == nearest


def bench_args(tmp_path):
    return argparse.Namespace(corner="tt", temp=25.0, wire_scale=1.0, run_dir=str(tmp_path),
                              blocks=str(ROOT / "blocks"))


def fake_ngspice(monkeypatch, logs):
    decks = []

    def run(command, cwd, **kwargs):
        decks.append(Path(cwd) / command[-1])
        return subprocess.CompletedProcess(command, 0, logs[len(decks) - 1], "")
    monkeypatch.setattr(sweep.subprocess, "run", run)
    monkeypatch.setattr(sweep.kitcells, "extract", lambda cells: "* kit\n")
    return decks


def stop_time(deck):
    line = next(line for line in deck.read_text().splitlines() if line.startswith(".tran"))
    return float(line.split()[2])


def test_simulate_retries_a_ring_slower_than_guessed(monkeypatch, tmp_path):
    short = "Error: measure  tstop  when(WHEN) : out of interval\n"
    decks = fake_ngspice(monkeypatch, [short, log_text()])
    stops = []
    original = sweep.write_deck

    def write_deck(*args, **kwargs):
        deck = original(*args, **kwargs)
        stops.append(stop_time(deck))
        return deck
    monkeypatch.setattr(sweep, "write_deck", write_deck)
    result = sweep.simulate(bench_args(tmp_path), 40, 300, 6e9)
    assert len(decks) == 2
    assert stops[1] > stops[0]
    assert result["f"] == pytest.approx(6e9, rel=1e-9)
    assert result["power"] == pytest.approx(2e-3 * sweep.corner_lib.corner("tt")["vdd"], rel=1e-9)


def test_simulate_fails_on_a_log_without_a_measure(monkeypatch, tmp_path):
    measures = {key: value for key, value in MEASURES.items() if key != "vmin"}
    decks = fake_ngspice(monkeypatch, [log_text(measures)] * 3)
    with pytest.raises(sweep.SimulationError, match="vmin"):
        sweep.simulate(bench_args(tmp_path), 40, 300, 6e9)
    assert len(decks) == 1


def test_deck_includes_resolve_from_a_relative_run_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    args = bench_args(tmp_path)
    args.run_dir = "build/run/dco"
    decks = fake_ngspice(monkeypatch, [log_text()])
    sweep.simulate(args, 40, 300, 6e9)
    includes = [line.split(None, 1)[1] for line in decks[0].read_text().splitlines()
                if line.lower().startswith(".include")]
    assert includes
    for include in includes:
        assert (decks[0].parent / include).is_file(), include
