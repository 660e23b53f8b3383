import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.jitter import scaled_noise  # noqa: E402
from model.logic import C, tracking_gains as logic_gains  # noqa: E402
from model.params import CornerParams, load_corner  # noqa: E402
from model.tuning import Tuning  # noqa: E402

T_REF = 4e-9


@pytest.fixture(scope="module")
def tt():
    return load_corner("tt")


def lock_code(params):
    return Tuning(params).lock_code(6e9)


@pytest.mark.parametrize("lead, sign", [(20e-12, 1), (-20e-12, -1)])
def test_tracking_run_starts_like_the_lock_bench(tt, lead, sign):
    band, fine = lock_code(tt)
    run = loop.tracking_run(tt, band, fine, lead, 512, 512, 6, seed=1, noise=False)
    assert run.phase_error_s[0] == pytest.approx(lead, abs=1e-15)
    assert list(run.decisions[:4]) == [sign] * 4
    # the start code holds at edges 0 and 1, the first step is seen at edge 2
    assert list(run.fine[:2]) == [fine, fine]
    assert run.fine[2] == fine - sign * 2 - (1 if sign > 0 else 0)


def test_tracking_run_settles_without_noise(tt):
    band, fine = lock_code(tt)
    run = loop.tracking_run(tt, band, fine + 2, 20e-12, 512, 512, 150, seed=1, noise=False)
    assert np.all(np.abs(run.phase_error_s[80:]) < 5e-12)
    assert set(run.decisions[80:]) == {1, -1}


def test_frequency_error_ramps_the_phase(tt):
    band, fine = lock_code(tt)
    tuning = Tuning(tt)
    run = loop.tracking_run(tt, band, fine + 10, 0.0, 0, 0, 20, seed=1, noise=False)
    offset = tuning.frequency(band, fine + 10) / 6e9 - 1
    slope = np.polyfit(np.arange(20), run.phase_error_s, 1)[0]
    assert slope == pytest.approx(offset * T_REF / (1 + offset), rel=0.01)
    assert slope > 0


@pytest.mark.parametrize("fraction, share", [(0, 0.0), (256, 0.25), (768, 0.75)])
def test_a_fractional_start_dithers_the_code(tt, fraction, share):
    band, fine = lock_code(tt)
    run = loop.tracking_run(tt, band, fine, 0.0, 0, 0, 402, seed=1, noise=False, start_fraction=fraction)
    # edges 0 and 1 hold the whole code, then the sigma-delta averages the fraction
    assert list(run.fine[:2]) == [fine, fine]
    assert set(run.fine[2:]) <= {fine, fine + 1}
    assert np.mean(run.fine[2:] - fine) == pytest.approx(share, abs=0.01)


def test_a_fraction_out_of_range_fails(tt):
    band, fine = lock_code(tt)
    for fraction in (-1, 1024):
        with pytest.raises(ValueError):
            loop.tracking_run(tt, band, fine, 0.0, 0, 0, 4, seed=1, noise=False, start_fraction=fraction)
    with pytest.raises(ValueError):
        loop.tracking_run(tt, band, 511, 0.0, 0, 0, 4, seed=1, noise=False, start_fraction=1)


def test_tracking_run_repeats_for_a_seed(tt):
    band, fine = lock_code(tt)
    first, again, other = (loop.tracking_run(tt, band, fine, 0.0, 128, 128, 300, seed=s) for s in (4, 4, 5))
    assert np.array_equal(first.phase_error_s, again.phase_error_s)
    assert np.array_equal(first.fine, again.fine)
    assert not np.array_equal(first.phase_error_s, other.phase_error_s)


def test_nearest_errors():
    divider = np.array([0.0, 4e-9, 8.1e-9])
    errors = loop.nearest_errors([0.5e-12, 4e-9 - 1e-12, 8e-9, 20e-9], divider)
    assert errors[:3] == pytest.approx([0.5e-12, -1e-12, -0.1e-9])
    assert math.isnan(errors[3])


def first_order(source, gain):
    output = np.zeros_like(source)
    for k in range(1, len(source)):
        output[k] = output[k - 1] + gain * (source[k - 1] - output[k - 1])
    return output


def test_transfer_of_a_known_low_pass():
    rng = np.random.default_rng(1)
    source = rng.standard_normal(1 << 16)
    gain = 0.2
    output = first_order(source, gain)
    frequency, transfer = loop.welch_transfer(source, output, 512, 250e6)
    bandwidth, peaking = loop.bandwidth_and_peaking(frequency, transfer)
    # |H| = g / |z - 1 + g| reaches 1/sqrt(2) at cos w = 1 - g^2 / (2 (1 - g))
    exact = math.acos(1 - gain ** 2 / (2 * (1 - gain))) / (2 * math.pi) * 250e6
    assert bandwidth == pytest.approx(exact, rel=0.02)
    assert abs(peaking) < 0.2


def test_peaking_of_a_resonant_loop():
    rng = np.random.default_rng(2)
    source = rng.standard_normal(1 << 16)
    output = np.zeros_like(source)
    # second order with a known resonance: x_k = 2 r cos(t) x_k-1 - r^2 x_k-2 + b s_k
    r, theta = 0.93, 0.2
    a1, a2 = 2 * r * math.cos(theta), -r * r
    b = 1 - a1 - a2
    for k in range(2, len(source)):
        output[k] = a1 * output[k - 1] + a2 * output[k - 2] + b * source[k]
    frequency, transfer = loop.welch_transfer(source, output, 1024, 250e6)
    z = np.exp(1j * 2 * math.pi * frequency / 250e6)
    exact = np.abs(b / (1 - a1 / z - a2 / z ** 2))
    _, peaking = loop.bandwidth_and_peaking(frequency, transfer)
    assert peaking == pytest.approx(20 * math.log10(exact.max()), abs=0.3)
    assert peaking > 3


def test_transfer_without_a_corner_fails():
    frequency = np.linspace(1e6, 100e6, 100)
    with pytest.raises(ValueError):
        loop.bandwidth_and_peaking(frequency, np.ones(100))
    with pytest.raises(ValueError):
        loop.bandwidth_and_peaking(frequency, np.full(100, 0.1))


def test_jitter_transfer_repeats(tt):
    first = loop.jitter_transfer(tt, 512, 512, seed=3, cycles=1 << 18)
    again = loop.jitter_transfer(tt, 512, 512, seed=3, cycles=1 << 18)
    other = loop.jitter_transfer(tt, 512, 512, seed=4, cycles=1 << 18)
    assert first == again
    assert other[0] == pytest.approx(first[0], rel=0.05)
    assert 20 < first[0] < 125


def test_jitter_transfer_refuses_a_short_run(tt):
    with pytest.raises(ValueError, match="cycles"):
        loop.jitter_transfer(tt, 512, 512, seed=3, cycles=1 << 14)


def test_modulation_spur_of_a_known_tone():
    f0, rate, deviation = 6e9, 250e6, 1e-5
    tone = rate / 8
    starts = np.arange(4097) / rate
    centres = starts[:-1] + 0.5 / rate
    frequencies = f0 * (1 + deviation * np.cos(2 * math.pi * tone * centres))
    # held segments add a sinc of the tone over the hold
    index = f0 * deviation / tone * np.sinc(tone / rate)
    expected = 20 * math.log10(index / 2)
    assert loop.modulation_spur_dbc(starts, frequencies, tone) == pytest.approx(expected, abs=0.1)
    assert loop.modulation_spur_dbc(starts, frequencies, 2 * tone) < expected - 40
    with pytest.raises(ValueError):
        loop.modulation_spur_dbc(starts[:-1], frequencies, tone)


def test_count_slips():
    assert loop.count_slips([0, 0, 0, 1, 1, 1, -1, -1]) == (3, [3, 6])
    assert loop.count_slips([2, 2, 2]) == (0, [])
    assert loop.count_slips([]) == (0, [])


def test_tracking_gains_count_like_the_rtl(tt):
    band, _ = lock_code(tt)
    tuning = Tuning(tt)
    gains = loop.tracking_gains(tt, band, gain_target=512, shift=6)
    for count, fine in ((gains.c0, 0), (gains.c511, 511)):
        assert abs(count - tuning.frequency(band, fine) * C["GAIN_WINDOW"] * T_REF / 4) <= 1
    assert gains.spread == gains.c511 - gains.c0
    assert (gains.beta, gains.alpha) == logic_gains(512, gains.spread, 6)


def test_lock_from_reset_at_tt(tt):
    run = loop.lock_from_reset(tt, seed=1, start_phase_s=1e-10, horizon_cycles=2000)
    assert run.lock_us is not None and 2.0 < run.lock_us < 4.0
    assert run.states[-1] == 6
    again = loop.lock_from_reset(tt, seed=1, start_phase_s=1e-10, horizon_cycles=2000)
    assert np.array_equal(run.fines, again.fines)


def test_lock_from_reset_out_of_range_fails(tt):
    data = json.loads(tt.to_json())
    # the whole range, every band and temperature, 10% below 6 GHz
    top = max(f for table in ("band_freq_hz", "fine_freq_hz") for row in data[table].values() for f in row)
    for table in ("band_freq_hz", "fine_freq_hz"):
        data[table] = {t: [f * 0.9 * 6e9 / top for f in row] for t, row in data[table].items()}
    run = loop.lock_from_reset(CornerParams.from_json(json.dumps(data)), 1, 0.0, 1200)
    assert run.lock_us is None
    assert run.states[-1] == 7


def test_settled_time():
    errors = np.r_[np.full(10, 50e-12), np.zeros(64)]
    assert loop.settled_time(errors) == 10
    assert loop.settled_time(errors[:70]) is None
    assert loop.settled_time(np.r_[errors, np.nan]) is None


def test_lock_time_worst_takes_the_worst(tt):
    worst, times = loop.lock_time_worst(tt, [1, 2, 3], horizon_cycles=1500)
    assert len(times) == 3 and worst == max(times) and all(2.0 < t < 4.0 for t in times)
    worst, times = loop.lock_time_worst(tt, [1, 2], horizon_cycles=400)
    assert worst == math.inf and times == [math.inf, math.inf]


def test_steady_temperature_holds_lock(tt):
    run = loop.temperature_ramp(tt, 1, ramp_s=8e-6, start_c=25.0, end_c=25.0)
    assert run.lock_us is not None
    assert (run.slips, run.band_moves, run.unlocked_cycles) == (0, 0, 0)
    assert run.cycles >= 2000


def test_a_ramp_too_fast_to_follow_slips(tt):
    data = json.loads(tt.to_json())
    # the DCO falls by a third from -40 to 125 C
    for table in ("band_freq_hz", "fine_freq_hz"):
        rows = data[table]
        rows[max(rows, key=float)] = [f * 2 / 3 for f in rows[min(rows, key=float)]]
    params = CornerParams.from_json(json.dumps(data))
    run = loop.temperature_ramp(params, 1, ramp_s=8e-6)
    assert run.lock_us is not None
    assert run.slips > 0 and run.slip_edges[0] > 0


def test_servo_raises_beta_with_the_noise(tt):
    # the bang-bang gain falls as the noise grows, so the servo must ask for more beta
    settled = [loop.servo_settled(scaled_noise(tt, factor), 64, 6, seed=1).beta for factor in (0.5, 1.0, 2.0)]
    assert settled[0] < settled[1] < settled[2]
    assert settled[2] > 1.5 * settled[0]


def test_servo_holds_its_bounds(tt):
    band, fine = lock_code(tt)
    run = loop.tracking_run(scaled_noise(tt, 4.0), band, fine, 0.0, 64, 64, 40000, seed=1, servo=True, counted=16,
                            servo_gear=0)
    assert run.betas.max() == 128 and run.betas.min() >= 64
    fixed = loop.tracking_run(tt, band, fine, 0.0, 64, 64, 4000, seed=1, servo=True)
    assert set(fixed.betas) == {64}


def test_pooled_transfer_spreads_and_repeats(tt):
    first = loop.pooled_transfer(tt, 96, 96, [1, 2], 1 << 18)
    again = loop.pooled_transfer(tt, 96, 96, [1, 2], 1 << 18)
    assert (first.bandwidth_mhz, first.peaking_db) == (again.bandwidth_mhz, again.peaking_db)
    seeds = [run.bandwidth_mhz for run in first.runs]
    assert min(seeds) - 3 * first.bandwidth_spread_mhz <= first.bandwidth_mhz <= max(seeds) + 3 * first.bandwidth_spread_mhz
    assert first.bandwidth_spread_mhz == pytest.approx(np.std(seeds)) and first.unread_seeds == 0
    with pytest.raises(ValueError):
        loop.pooled_transfer(tt, 96, 96, [1], 1 << 18)


def test_pooled_transfer_of_known_low_passes():
    # two records of one first-order loop pool to its exact -3 dB point
    rng = np.random.default_rng(3)
    cross = auto = 0
    for _ in range(2):
        source = rng.standard_normal(1 << 15)
        frequency, c, a = loop.welch_spectra(source, first_order(source, 0.2), 512, 250e6)
        cross, auto = cross + c, auto + a
    bandwidth, _ = loop.bandwidth_and_peaking(frequency, loop.spectra_ratio(cross, auto))
    exact = math.acos(1 - 0.2 ** 2 / (2 * 0.8)) / (2 * math.pi) * 250e6
    assert bandwidth == pytest.approx(exact, rel=0.02)


# first-order low pass at 7 MHz on a 10 kHz grid, fine enough that reading in dB between bins costs under 1e-4
CORNER_HZ = 7e6
GRID_HZ = np.arange(1, 5001) * 10e3


def low_pass(corner_hz):
    return 1 / (1 + 1j * GRID_HZ / corner_hz)


def spectra_of(*transfers):
    """Cross and auto spectra of seeds with these transfers and a flat source of unit power."""
    return [transfer * np.ones(GRID_HZ.size) for transfer in transfers], [np.ones(GRID_HZ.size) for _ in transfers]


def corner_and_unread():
    # 0.6 (3 H - 1) and 0.4 (3 H - 1) read at x^2 = 0.94 / 0.14 and 0.14 / 0.34 (x = f / 7 MHz) and start at
    # 1.2 and 0.8; the flat third seed has no -3 dB point, and the three sum to 3 H
    pooled = low_pass(CORNER_HZ)
    return 0.6 * (3 * pooled - 1), 0.4 * (3 * pooled - 1), np.ones(GRID_HZ.size, dtype=complex)


def test_pooled_spectra_read_through_a_seed_without_corner():
    crosses, autos = spectra_of(*corner_and_unread())
    pooled = loop.pooled_spectra(GRID_HZ, crosses, autos)
    assert pooled.unread_seeds == 1
    assert pooled.bandwidth_mhz == pytest.approx(7.0, rel=1e-4)
    assert abs(pooled.peaking_db) < 1e-4
    high, low = math.sqrt(0.94 / 0.14) * 7.0, math.sqrt(0.14 / 0.34) * 7.0
    assert pooled.bandwidth_spread_mhz == pytest.approx((high - low) / 2, rel=1e-4)
    assert pooled.peaking_spread_db == pytest.approx(10 * math.log10(1.5), rel=1e-4)
    with pytest.raises(loop.NoCorner):
        loop.bandwidth_and_peaking(GRID_HZ, crosses[2] / autos[2])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_pooled_spectra_spread_in_any_order(order):
    crosses, autos = spectra_of(*corner_and_unread())
    pooled = loop.pooled_spectra(GRID_HZ, [crosses[i] for i in order], [autos[i] for i in order])
    assert pooled.unread_seeds == 1 and pooled.bandwidth_mhz == pytest.approx(7.0, rel=1e-4)
    assert pooled.bandwidth_spread_mhz == pytest.approx((math.sqrt(0.94 / 0.14) - math.sqrt(0.14 / 0.34)) * 3.5,
                                                        rel=1e-4)


@pytest.mark.parametrize("corners", [(5e6, 9e6), (9e6, 5e6)])
def test_spread_of_two_read_seeds(corners):
    # one half of the difference, so ddof 0
    both = loop.pooled_spectra(GRID_HZ, *spectra_of(*[low_pass(corner) for corner in corners]))
    assert both.unread_seeds == 0 and both.bandwidth_spread_mhz == pytest.approx(2.0, rel=1e-4)
    assert 5.0 < both.bandwidth_mhz < 9.0 and both.peaking_spread_db < 1e-4


def test_pooled_spectra_with_one_seed_read_have_no_spread():
    # the second seed starts below -3 dB
    pooled = low_pass(CORNER_HZ)
    crosses, autos = spectra_of(2 * pooled - 0.5, np.full(GRID_HZ.size, 0.5, dtype=complex))
    result = loop.pooled_spectra(GRID_HZ, crosses, autos)
    assert result.unread_seeds == 1 and result.bandwidth_mhz == pytest.approx(7.0, rel=1e-4)
    assert math.isnan(result.bandwidth_spread_mhz) and math.isnan(result.peaking_spread_db)


def garble(kind, crosses, autos):
    frequency = GRID_HZ
    if kind == "falling frequency":
        frequency = GRID_HZ[::-1]
    elif kind == "nan cross":
        crosses[1][40] = math.nan
    elif kind == "infinite auto":
        autos[0][7] = math.inf
    elif kind == "negative power":
        autos[2][100] = -1.0
    elif kind == "zero power":
        autos[2][100] = 0.0
    elif kind == "short auto":
        autos[1] = autos[1][:-1]
    elif kind == "empty":
        crosses, autos = [np.array([]) for _ in crosses], [np.array([]) for _ in autos]
    elif kind == "one seed":
        crosses, autos = crosses[:1], autos[:1]
    elif kind == "missing auto":
        autos = autos[:2]
    elif kind == "flat pool":
        crosses = [np.ones(GRID_HZ.size, dtype=complex) for _ in crosses]
    return frequency, crosses, autos


@pytest.mark.parametrize("kind", ["falling frequency", "nan cross", "infinite auto", "negative power", "zero power",
                                  "short auto", "empty", "one seed", "missing auto", "flat pool"])
def test_garbled_pooled_spectra_fail(kind):
    frequency, crosses, autos = garble(kind, *spectra_of(*corner_and_unread()))
    with pytest.raises(ValueError):
        loop.pooled_spectra(frequency, crosses, autos)


def test_pooled_transfer_counts_an_unread_seed(monkeypatch):
    transfers = dict(zip([4, 5, 6], corner_and_unread()))
    asked = []

    def detail(params, beta, alpha, seed, cycles, **keywords):
        asked.append((seed, keywords["unread"]))
        cross, auto = transfers[seed] * np.ones(GRID_HZ.size), np.ones(GRID_HZ.size)
        return loop.Transfer(None, None, GRID_HZ, cross / auto, cross=cross, auto=auto)

    monkeypatch.setattr(loop, "jitter_transfer_detail", detail)
    pooled = loop.pooled_transfer(None, 96, 96, range(4, 7), 1 << 18, smooth=1)
    assert asked == [(4, True), (5, True), (6, True)]
    assert pooled.seeds == [4, 5, 6] and len(pooled.runs) == 3
    assert pooled.unread_seeds == 1 and pooled.bandwidth_mhz == pytest.approx(7.0, rel=1e-4)


def test_peak_locked_error_reads_only_locked_edges():
    errors = [50e-12, -3e-12, 7e-12, -9e-12, 40e-12]
    assert loop.peak_locked_error(errors, [0, 1, 1, 1, 0]) == pytest.approx(9e-12)
    assert loop.peak_locked_error(errors[::-1], [0, 1, 1, 1, 0]) == pytest.approx(9e-12)
    assert loop.peak_locked_error([1e-12, math.nan], [1, 1]) == pytest.approx(2e-9)
    for lock in ([1, 1, 1], [0, 0, 0, 0, 0]):
        with pytest.raises(ValueError):
            loop.peak_locked_error(errors, lock)


def test_servo_settling_from_a_known_trace():
    # 100 cycles at 60, then 80 to the end: 25% below and then at the end value
    betas = [60] * 100 + [80] * 900
    first, end, low, high = loop.settle_from_betas(betas, band=0.15, end=200)
    assert (first, end, low, high) == (100, 80.0, 80, 80)
    # from above, and a step just inside the band does not count
    betas = [100] * 300 + [90] * 50 + [80] * 650
    assert loop.settle_from_betas(betas, band=0.15, end=200)[0] == 300
    # half the band catches a factor of two in it
    assert loop.settle_from_betas(betas, band=0.075, end=200)[0] == 350


def test_servo_settling_reads_the_last_excursion():
    betas = [80] * 1000
    betas[400] = 50
    betas[700] = 120
    assert loop.settle_from_betas(betas, band=0.15, end=200)[0] == 701
    assert loop.settle_from_betas(betas[::-1], band=0.15, end=200)[0] == 600


@pytest.mark.parametrize("betas, end", [([80] * 100, 200), ([80] * 500 + [40] * 100, 200),
                                        ([80] * 300 + [float("nan")] * 10 + [80] * 300, 200),
                                        ([80] * 300 + [0] * 10 + [80] * 300, 200), ([80] * 300, 0)])
def test_servo_settling_rejects_what_it_cannot_read(betas, end):
    with pytest.raises(ValueError):
        loop.settle_from_betas(betas, band=0.15, end=end)


# jitter peaking from reference tones

TONE_RATE = 250e6


def tone_record(frequency_hz, amplitude, size=8000, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency_hz / TONE_RATE * np.arange(size) + phase)


@pytest.mark.parametrize("delay", [0, 3])
def test_tone_gain_reads_a_known_gain_and_delay(delay):
    # the output moves by half the tone, delay samples late, on top of noise that both runs share
    frequency = 1.25e6
    tone = tone_record(frequency, 0.3e-12)
    noise = 2e-12 * np.random.default_rng(5).standard_normal(tone.size)
    moved = noise + 0.5 * tone_record(frequency, 0.3e-12, phase=0.3 - 2 * np.pi * frequency / TONE_RATE * delay)
    gain = loop.tone_gain(tone, moved, noise, frequency, TONE_RATE)
    assert gain == pytest.approx(0.5 * np.exp(-2j * np.pi * frequency / TONE_RATE * delay), abs=1e-9)
    # runs swapped give the sign of the tone reversed, and a doubled response reads twice
    assert loop.tone_gain(tone, noise, moved, frequency, TONE_RATE) == pytest.approx(-gain, abs=1e-9)
    twice = noise + 2 * (moved - noise)
    assert loop.tone_gain(tone, twice, noise, frequency, TONE_RATE) == pytest.approx(2 * gain, abs=1e-9)


def test_tone_gain_ignores_what_both_runs_share():
    # a line of the loop's own at the tone's frequency, in both runs, leaves the gain alone
    frequency = 1.5e6
    tone = tone_record(frequency, 0.3e-12)
    own = tone_record(frequency, 0.05e-12, phase=1.1)
    gain = loop.tone_gain(tone, own + 0.9 * tone, own, frequency, TONE_RATE)
    assert gain == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("kind", ["short output", "nan output", "not whole periods", "above half the rate",
                                  "no tone", "two rows"])
def test_tone_gain_fails_on_garbled_input(kind):
    frequency, tone = 1.0e6, tone_record(1.0e6, 0.3e-12)
    moved, quiet = 0.8 * tone, np.zeros(tone.size)
    if kind == "short output":
        moved = moved[:-1]
    elif kind == "nan output":
        moved = moved.copy()
        moved[10] = math.nan
    elif kind == "not whole periods":
        frequency = 1.01e6
    elif kind == "above half the rate":
        frequency = TONE_RATE
    elif kind == "no tone":
        tone = np.zeros(tone.size)
    elif kind == "two rows":
        tone, moved, quiet = np.vstack([tone, tone]), np.vstack([moved, moved]), np.vstack([quiet, quiet])
    with pytest.raises(ValueError):
        loop.tone_gain(tone, moved, quiet, frequency, TONE_RATE)


TONE_GRID = (0.5e6, 1.0e6, 1.5e6, 2.0e6)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_tone_peaking_picks_the_largest_in_either_order(order):
    # 1.02, 1.12 and 1.06 inside the grid; the seeds scatter by +-0.02 around each mean
    means = np.array([1.01, 1.02, 1.12, 1.06])
    frequencies = np.array(TONE_GRID)[list(order)]
    means = means[list(order)]
    if order[0] == 3:
        # keep the frequencies rising: the same values read from the other end of the grid
        frequencies, means = np.array(TONE_GRID), np.array([1.06, 1.12, 1.02, 1.01])
    gains = np.vstack([means + 0.02, means - 0.02])
    result = loop.tone_peaking(frequencies, gains)
    assert result.peaking_db == pytest.approx(20 * math.log10(1.12), abs=1e-9)
    assert result.frequency_hz == (1.5e6 if order[0] == 0 else 1.0e6)
    # two seeds at +-0.02: a standard error of 0.02, 20 log10(e) 0.02 / 1.12 dB
    assert result.standard_error_db == pytest.approx(20 / math.log(10) * 0.02 / 1.12, rel=1e-9)


def test_tone_peaking_of_a_phase_spread_reads_the_mean_not_the_magnitudes():
    # two seeds of gain 1.2 at +-60 degrees average to 0.6, under the 0.9 beside them
    half = np.exp(1j * np.pi / 3)
    gains = np.array([[0.8, 1.2 * half, 0.9, 0.5], [0.8, 1.2 * np.conj(half), 0.9, 0.5]])
    result = loop.tone_peaking(TONE_GRID, gains)
    assert result.peaking_db == pytest.approx(20 * math.log10(0.9), abs=1e-9)


@pytest.mark.parametrize("kind", ["peak at the start", "peak at the end", "one seed", "nan gain", "falling grid",
                                  "short grid"])
def test_tone_peaking_fails_unless_the_peak_is_bracketed_and_read(kind):
    frequencies = np.array(TONE_GRID)
    gains = np.array([[1.0, 1.1, 1.05, 0.8], [1.0, 1.1, 1.05, 0.8]], dtype=complex)
    if kind == "peak at the start":
        gains[:, 0] = 1.3
    elif kind == "peak at the end":
        gains[:, 3] = 1.3
    elif kind == "one seed":
        gains = gains[:1]
    elif kind == "nan gain":
        gains[1, 2] = math.nan
    elif kind == "falling grid":
        frequencies = frequencies[::-1]
    elif kind == "short grid":
        frequencies, gains = frequencies[:2], gains[:, :2]
    with pytest.raises(ValueError):
        loop.tone_peaking(frequencies, gains)


def test_tone_transfer_of_the_loop_repeats_and_reads_near_unity(tt):
    # two seeds at three tones of a short record: near 0 dB well inside the bandwidth, highest between
    band, _ = lock_code(tt)
    gains = loop.tracking_gains(tt, band, seed=1)
    arguments = dict(frequencies_hz=(0.25e6, 1.0e6, 4.0e6), settle=2000, cycles=8000, servo=True,
                     counted=gains.beta, shift=C["TRACK_SHIFT_DEFAULT"])
    first = loop.tone_transfer(tt, gains.beta, gains.alpha, [1, 2], **arguments)
    again = loop.tone_transfer(tt, gains.beta, gains.alpha, [1, 2], **arguments)
    assert first.peaking_db == again.peaking_db and first.frequency_hz == 1.0e6
    assert 0 < first.peaking_db < 3 and np.all(np.abs(20 * np.log10(np.abs(first.gains))) < 3)
    assert np.all(first.errors_db > 0)
    with pytest.raises(ValueError):
        loop.tone_transfer(tt, gains.beta, gains.alpha, [1], **arguments)
