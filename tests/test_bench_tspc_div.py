import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tspc_div_measure", ROOT / "benches/tspc_div/measure.py")
tspc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tspc)

VDD = 0.7
PERIOD = 1 / 3e9
RELEASE = 2e-9 + 0.5 * PERIOD
REASSERT = RELEASE + 13.5e-9
STOP = REASSERT + 1.5e-9
FIRST_REF = 0.1e-9
NAMES = ("time", "inp", "inn", "rstb", "out", "fcnt", "clk1", "idd")


def levels(time, rises, falls, start=0.0, ramp=20e-12):
    wave = np.full_like(time, start)
    for at in rises:
        wave += np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
    for at in falls:
        wave -= np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
    return wave


def bump(time, at, height, width=20e-12):
    return height * np.exp(-(((time - at) / width) ** 2))


def divider(cycles=(12, 12, 12, 12), duty=(0.0, 0.0, 0.0), delay=40e-12, skipped=2, fcnt_cycles=2,
            glitch_out=(0.03, 0.01), glitch_fcnt=(0.01, 0.04), current=100e-6):
    """Waves of an ideal divider whose out edges follow the given input cycle counts."""
    time = np.arange(0.0, STOP, 1e-12)
    refs = FIRST_REF + PERIOD * np.arange(int(STOP / PERIOD) + 1)
    refs = refs[refs < STOP - PERIOD]
    diff = levels(time, refs[:-1] + PERIOD / 2, refs, start=1.0) * 2 - 1
    inp = 0.45 + 0.15 * diff
    inn = 0.45 - 0.15 * diff

    rstb = VDD * levels(time, [RELEASE], [REASSERT])

    first = np.nonzero(refs > RELEASE)[0][0]
    launch = first + skipped
    clk_rises = refs[launch:] + 15e-12
    clk_rises = clk_rises[clk_rises < REASSERT]
    clk1 = VDD * levels(time, clk_rises, clk_rises + PERIOD / 2)

    # out rises a fixed delay after every counted input crossing, and reset clears it
    marks = launch + np.concatenate([[0], np.cumsum(cycles[:-1])])
    out_rises = refs[marks] + delay
    out_rises = out_rises[out_rises < REASSERT]
    out_falls = [rise + 6 * PERIOD + error for rise, error in zip(out_rises, duty)]
    out_falls += [REASSERT + 0.1e-9] * (len(out_rises) - len(out_falls))
    out = VDD * levels(time, out_rises, out_falls)
    out += bump(time, 1.0e-9, glitch_out[0]) + bump(time, REASSERT + 1.2e-9, glitch_out[1])

    fcnt_rises = refs[launch::fcnt_cycles] + 10e-12
    fcnt_rises = fcnt_rises[fcnt_rises < REASSERT]
    fcnt = VDD * levels(time, fcnt_rises, fcnt_rises + fcnt_cycles * PERIOD / 2)
    fcnt += bump(time, 1.2e-9, glitch_fcnt[0]) + bump(time, REASSERT + 1.3e-9, glitch_fcnt[1])

    idd = np.full_like(time, -current)
    return dict(time=time, inp=inp, inn=inn, rstb=rstb, out=out, fcnt=fcnt, clk1=clk1, idd=idd,
                launch=refs[launch])


def run(waves):
    return tspc.measure(*(waves[name] for name in NAMES), VDD)


def test_crossings_pick_the_direction():
    time = np.arange(0.0, 1e-9, 1e-12)
    wave = VDD * levels(time, [200e-12], [700e-12])
    assert tspc.crossings(time, wave, VDD / 2, rising=True) == pytest.approx([200e-12], abs=1e-15)
    assert tspc.crossings(time, wave, VDD / 2, rising=False) == pytest.approx([700e-12], abs=1e-15)


def test_divide_by_twelve():
    waves = divider()
    result = run(waves)
    assert result["periods"] == 3
    assert result["cycles_per_out"] == [12]
    assert result["fcnt_per_out"] == [6]
    assert result["period_ns"] == pytest.approx(12 * PERIOD * 1e9, abs=1e-4)


def test_uneven_division_is_listed():
    result = run(divider(cycles=(12, 11, 13, 12)))
    assert result["cycles_per_out"] == [11, 12, 13]


def test_fcnt_at_half_rate_is_caught():
    assert run(divider(fcnt_cycles=4))["fcnt_per_out"] == [3]


def test_delay_from_launching_falling_crossing():
    assert run(divider(delay=40e-12))["delay_ps"] == pytest.approx(40.0, abs=0.5)
    assert run(divider(delay=80e-12))["delay_ps"] == pytest.approx(80.0, abs=0.5)


def test_release_cycles_and_release_to_out():
    for skipped in (0, 2):
        waves = divider(skipped=skipped)
        result = run(waves)
        assert result["release_cycles"] == skipped + 1
        expected = (waves["launch"] + 40e-12 - RELEASE) * 1e9
        assert result["release_to_out_ns"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("duty", [(9e-12, -3e-12, 2e-12), (2e-12, 3e-12, -9e-12)])
def test_duty_error_is_the_worst_period(duty):
    assert run(divider(duty=duty))["duty_error_ps"] == pytest.approx(9.0, abs=0.1)


@pytest.mark.parametrize("held, rehold", [(0.05, 0.02), (0.02, 0.05)])
def test_reset_levels_take_the_higher_window(held, rehold):
    result = run(divider(glitch_out=(held, rehold), glitch_fcnt=(rehold, held)))
    assert result["reset_out_max_v"] == pytest.approx(0.05, abs=1e-4)
    assert result["reset_fcnt_max_v"] == pytest.approx(0.05, abs=1e-4)


def test_power_sign_and_size():
    assert run(divider(current=100e-6))["power_uw"] == pytest.approx(70.0, rel=1e-3)
    assert run(divider(current=-100e-6))["power_uw"] == pytest.approx(-70.0, rel=1e-3)


def test_reset_never_released_fails():
    waves = divider()
    waves["rstb"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="rstb"):
        run(waves)


def test_truncated_wave_fails():
    waves = divider()
    keep = waves["time"] < RELEASE + 6e-9
    with pytest.raises(ValueError, match="rstb"):
        run({name: waves[name][keep] for name in NAMES})


def test_stuck_output_fails():
    waves = divider()
    waves["out"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="out rising edges"):
        run(waves)


@pytest.mark.parametrize("name", ["out", "idd", "inp"])
def test_nan_sample_fails(name):
    waves = divider()
    waves[name][len(waves["time"]) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        run(waves)


def write_wave(path, waves, rows=None):
    table = np.column_stack([waves[name] for name in NAMES])[:rows]
    np.savetxt(path, table, header=" ".join(NAMES), comments="")


def test_main_reports_a_good_divider(tmp_path, monkeypatch, capsys):
    wave = tmp_path / "wave.txt"
    write_wave(wave, divider())
    monkeypatch.setattr(sys, "argv", ["measure.py", str(wave), "--vdd", str(VDD)])
    assert tspc.main() == 0
    lines = dict(line.split(" ", 1) for line in capsys.readouterr().out.splitlines())
    assert lines["cycles_per_out"] == "[12]"
    assert lines["divides"] == "1"


def test_main_fails_a_divide_by_eleven(tmp_path, monkeypatch, capsys):
    wave = tmp_path / "wave.txt"
    write_wave(wave, divider(cycles=(11, 11, 11, 11)))
    monkeypatch.setattr(sys, "argv", ["measure.py", str(wave), "--vdd", str(VDD)])
    assert tspc.main() == 1
    assert "divides 0" in capsys.readouterr().out


def test_main_rejects_a_short_file(tmp_path, monkeypatch):
    wave = tmp_path / "wave.txt"
    write_wave(wave, divider(), rows=500)
    monkeypatch.setattr(sys, "argv", ["measure.py", str(wave), "--vdd", str(VDD)])
    with pytest.raises(SystemExit, match="not a full bench wave"):
        tspc.main()
