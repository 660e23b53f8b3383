"""Self-checking cases of the logic testbench: okapi_pll_logic in Icarus,
closed around the loop model's DCO, divider and detector."""

import dataclasses
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from closed_loop import ADDRESS, PERIOD_PS, ClosedLoop  # noqa: E402
import logic_checks as checks  # noqa: E402
from model.analog import Analog  # noqa: E402
from model.filter import SERVO_FINAL_GEAR, SERVO_WINDOW_LOG, tracking_alpha  # noqa: E402
from model.jitter import scaled_noise  # noqa: E402
from model.loop import SERVO_BAND, SHORTEST_TRANSFER, pooled_transfer, settle_from_betas  # noqa: E402
from model.params import CornerParams  # noqa: E402
from model.tuning import Tuning  # noqa: E402

PERIOD = PERIOD_PS * 1e-12
TARGET_HZ = 6.0e9
LOCK_LIMIT_CYCLES = 1000
END_CYCLES = 32
END_ERROR_LIMIT = 20e-12
STATE = {"RESET": 0, "START": 1, "SEARCH": 2, "GAIN": 3, "ACQUIRE": 4, "TRACK": 5, "LOCKED": 6,
         "FAIL": 7}
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"


def package():
    return checks.package_constants(PACKAGE.read_text())


def corner(name):
    return CornerParams.load(ROOT / "tests" / "cases" / f"params_{name}.json")


def report(name, passed, figures):
    line = checks.format_result(name, passed, figures)
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(line + "\n")
    cocotb.log.info(line)
    assert passed, line


# parameter variants

def _rows(table, codes, change):
    return {temp: change(np.asarray(codes, dtype=float), np.asarray(row, dtype=float)).tolist()
            for temp, row in table.items()}


def scale_fine(params, factor):
    """Fine bank gain scaled about fine 256, in period so that the tuning
    law's fine offsets scale exactly."""
    def change(codes, freqs):
        periods = 1.0 / freqs
        centre = np.interp(256.0, codes, periods)
        return 1.0 / (centre + factor * (periods - centre))
    return dataclasses.replace(params, fine_freq_hz=_rows(params.fine_freq_hz, params.fine_codes, change))


def scale_frequency(params, factor):
    def change(codes, freqs):
        return freqs * factor
    return dataclasses.replace(params,
                               band_freq_hz=_rows(params.band_freq_hz, params.band_codes, change),
                               fine_freq_hz=_rows(params.fine_freq_hz, params.fine_codes, change))


def coarse_bands(params, nearest_hz, band, ratio, fine_span_hz):
    """Bands a constant ratio apart with the one given at nearest_hz, and a
    fine bank of fine_span_hz over its whole range, at every temperature."""
    codes = list(range(128))
    band_row = [nearest_hz * ratio ** (band - code) for code in codes]
    fine_codes = [0, 511]
    fine_row = [nearest_hz - fine_span_hz / 2, nearest_hz + fine_span_hz / 2]
    return dataclasses.replace(params, band_codes=codes, band_freq_hz={params.temp: band_row},
                               fine_band=band, fine_codes=fine_codes,
                               fine_freq_hz={params.temp: fine_row})


# runs

async def start_loop(dut, params, seed, temperature=None, setup=()):
    loop = ClosedLoop(dut, Analog(params, seed, temperature=temperature), temperature)
    await loop.reset()
    for name, value in setup:
        await loop.write(name, value)
    await loop.write("CTRL", 1)
    return loop, loop.cycle


def spread_counts(tuning, band, temperature=None):
    """fcnt edges between fine 0 and fine 511 in a gain window."""
    window = package()["GAIN_WINDOW"] * PERIOD
    return (tuning.frequency(band, 511, temperature) - tuning.frequency(band, 0, temperature)) * window / 4


def holds_target(tuning, band, temperature):
    return tuning.frequency(band, 0, temperature) <= TARGET_HZ <= tuning.frequency(band, 511, temperature)


def first_index(values, wanted, start=0):
    for index in range(start, len(values)):
        if values[index] == wanted:
            return index
    return None


def lock_figures(loop, start, params, temperature=None):
    """The common verdict of a lock from reset, with its figures."""
    trace = loop.trace
    temperature = params.temp if temperature is None else temperature
    tuning = Tuning(params)
    cycles = checks.lock_cycles(trace["lock"], start)
    band, fine = trace["band"][-1], trace["fine"][-1]
    end_error = checks.worst_error(trace["phase_error"][-END_CYCLES:])
    in_range = holds_target(tuning, band, temperature) and 0 < fine < 511
    acquire = first_index(trace["state"], STATE["ACQUIRE"], start)
    figures = {
        "lock_us": math.inf if cycles is None else cycles * PERIOD * 1e6,
        "acquire_to_lock_cycles": -1 if cycles is None or acquire is None else start + cycles - acquire,
        "cal_fail": max(trace["cal_fail"]),
        "band": band,
        "fine": fine,
        "end_error_ps": end_error * 1e12,
    }
    passed = (cycles is not None and cycles <= LOCK_LIMIT_CYCLES and figures["cal_fail"] == 0
              and in_range and abs(end_error) <= END_ERROR_LIMIT)
    return passed, figures


async def lock_case(dut, params, seed, cycles=LOCK_LIMIT_CYCLES + 200, **options):
    loop, start = await start_loop(dut, params, seed, **options)
    await loop.run(cycles)
    passed, figures = lock_figures(loop, start, params, options.get("temperature"))
    return loop, start, passed, figures


# lock from reset at every corner: lock within 4 us, no cal_fail, a band whose
# fine range holds 6 GHz, fine off its rails, the last 32 phase errors within 20 ps

@cocotb.test()
async def lock_tt(dut):
    _, _, passed, figures = await lock_case(dut, corner("tt"), seed=11)
    report("lock_tt", passed, figures)


@cocotb.test()
async def lock_ss(dut):
    _, _, passed, figures = await lock_case(dut, corner("ss"), seed=12)
    report("lock_ss", passed, figures)


@cocotb.test()
async def lock_ff(dut):
    _, _, passed, figures = await lock_case(dut, corner("ff"), seed=13)
    report("lock_ff", passed, figures)


# each corner's full device noise: lock from reset, then the tracking gear
# with the gain servo through its fast gears and one settled window; the lock
# checks above must hold at the end, lock must never drop, and the corner's
# file must carry the device-noise estimate

DEVICE_NOISE = ("detector_noise_s", "divider_jitter_s", "clock_path_jitter_s", "dco_flicker_corner_hz")
TRACK_GEAR = 3
SETTLED_WINDOW = 1 << int(SERVO_WINDOW_LOG[SERVO_FINAL_GEAR])
SERVO_CYCLES_FROM_LOCK = sum(1 << int(log) for log in SERVO_WINDOW_LOG)


async def noise_case(dut, name, params, seed):
    device = all(getattr(params, field) > 0 for field in DEVICE_NOISE)
    loop, start = await start_loop(dut, params, seed)
    await loop.run(LOCK_LIMIT_CYCLES + 200, stop=lambda trace: trace["lock"][-1] == 1)
    await loop.run(SERVO_CYCLES_FROM_LOCK)
    trace = loop.trace
    passed, figures = lock_figures(loop, start, params)
    locked = first_index(trace["lock"], 1, start)
    tracking = first_index(trace["gear"], TRACK_GEAR, start)
    settled = trace["phase_error"][-SETTLED_WINDOW:]
    figures.update({
        "device_noise": int(device),
        "edge_noise_ps": math.sqrt(params.detector_noise_s ** 2 + params.divider_jitter_s ** 2
                                   + params.clock_path_jitter_s ** 2) * 1e12,
        "track_cycles": -1 if tracking is None else len(trace["gear"]) - tracking,
        "lock_drops": -1 if locked is None else checks.lock_drops(trace["lock"], start),
        "end_state": trace["state"][-1],
        "end_gear": trace["gear"][-1],
        "beta": trace["track_beta"][-1],
        "settled_rms_ps": float(np.sqrt(np.mean(np.square(settled)))) * 1e12,
    })
    passed = (passed and device and figures["lock_drops"] == 0 and trace["state"][-1] == STATE["LOCKED"]
              and trace["gear"][-1] == TRACK_GEAR and figures["track_cycles"] >= SERVO_CYCLES_FROM_LOCK)
    report(name, passed, figures)


@cocotb.test()
async def noise_tt(dut):
    await noise_case(dut, "noise_tt", corner("tt"), seed=14)


@cocotb.test()
async def noise_ss(dut):
    await noise_case(dut, "noise_ss", corner("ss"), seed=15)


@cocotb.test()
async def noise_ff(dut):
    await noise_case(dut, "noise_ff", corner("ff"), seed=16)


# dco gain halved and doubled: the tracking beta must equal GAIN_TARGET over
# the true spread within two counts, and the loop must lock as above

async def gain_case(dut, name, factor, seed):
    params = scale_fine(corner("tt"), factor)
    loop, start, passed, figures = await lock_case(dut, params, seed)
    trace = loop.trace
    tuning = Tuning(params)
    gain_at = first_index(trace["state"], STATE["GAIN"], start)
    acquire_at = first_index(trace["state"], STATE["ACQUIRE"], start)
    if gain_at is None or acquire_at is None:
        figures["beta"] = -1
        report(name, False, figures)
        return
    band = trace["band"][gain_at]
    spread = spread_counts(tuning, band)
    nominal_spread = spread_counts(Tuning(corner("tt")), band)
    beta = trace["track_beta"][acquire_at]
    low, high = checks.beta_bounds(package()["GAIN_TARGET_DEFAULT"], spread)
    figures.update({"beta": beta, "beta_low": low, "beta_high": high, "spread": spread,
                    "spread_ratio": spread / nominal_spread})
    report(name, passed and low <= beta <= high, figures)


@cocotb.test()
async def gain_half(dut):
    await gain_case(dut, "gain_half", 0.5, seed=21)


@cocotb.test()
async def gain_double(dut):
    await gain_case(dut, "gain_double", 2.0, seed=22)


# 6 GHz within one search count of a tested band: the tuning is scaled so
# that an odd band, tested on the last trial, sits at 6 GHz plus the offset;
# the chosen band's fine range must hold 6 GHz and the loop must lock

async def boundary_case(dut, name, offset_counts, seed):
    params = corner("tt")
    tuning = Tuning(params)
    band, _ = tuning.lock_code(TARGET_HZ)
    band |= 1
    count_hz = 4 / (package()["SEARCH_WINDOW"] * PERIOD)
    factor = (TARGET_HZ + offset_counts * count_hz) / tuning.frequency(band, 256)
    params = scale_frequency(params, factor)
    loop, start, passed, figures = await lock_case(dut, params, seed)
    tested = any(value == band for value in loop.trace["band"][start:])
    figures.update({"tested_band": band, "tested": int(tested)})
    report(name, passed and tested, figures)


@cocotb.test()
async def boundary_below(dut):
    await boundary_case(dut, "boundary_below", -0.5, seed=31)


@cocotb.test()
async def boundary_at(dut):
    await boundary_case(dut, "boundary_at", 0.0, seed=32)


@cocotb.test()
async def boundary_above(dut):
    await boundary_case(dut, "boundary_above", 0.5, seed=33)


# temperature drift: after lock the temperature ramps at 2.5 times the tracking
# integrator's own slew (0.6 of its slew in a long run of equal decisions) until
# three band moves are due; every move between two thermometer codes must
# relearn BAND_STEP to within 8 codes of the tuning's own step, and so must a
# carry into the binary cells where it teaches the step, with no slip in the
# model's fcnt windows or phase, and lock must stay high with lol low

DRIFT_MOVES = 3
DRIFT_SLEW_SHARE = 2.5
DRIFT_MARGIN_CODES = 100
DRIFT_STEP_TOLERANCE = 8
DRIFT_MAX_CYCLES = 60000


class Ramp:
    def __init__(self, start_temperature):
        self.start_temperature = start_temperature
        self.start_cycle = None
        self.rate = 0.0
        self.stop_temperature = start_temperature

    def __call__(self, cycle):
        if self.start_cycle is None or cycle < self.start_cycle:
            return self.start_temperature
        value = self.start_temperature + self.rate * (cycle - self.start_cycle)
        return min(value, self.stop_temperature) if self.rate > 0 else max(value, self.stop_temperature)


def matching_fine(tuning, band, frequency, temperature):
    """Fine code, as a real number, at which the band runs at the frequency."""
    low, high = 0.0, 511.0
    for _ in range(60):
        middle = (low + high) / 2
        if tuning.frequency(band, middle, temperature) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@cocotb.test()
async def drift(dut):
    params = corner("tt")
    tuning = Tuning(params)
    ramp = Ramp(params.temp)
    loop, start = await start_loop(dut, params, seed=41, temperature=ramp)
    trace = loop.trace
    await loop.run(LOCK_LIMIT_CYCLES, stop=lambda trace: trace["lock"][-1] == 1)
    await loop.run(2 * package()["LOCK_WINDOW"])
    first = checks.lock_cycles(trace["lock"], start)
    if first is None:
        report("drift", False, {"lock_us": math.inf})
        return

    # ramp in the direction that slows the ring, so the fine code rises
    band, fine = trace["band"][-1], trace["fine"][-1]
    alpha = trace["track_alpha"][-1] / 16384
    fine_hz = tuning.fine_step_hz(band, fine)
    slope = (tuning.frequency(band, fine, params.temp + 1) - tuning.frequency(band, fine, params.temp - 1)) / 2

    # the tuning is piecewise linear in temperature, so take the slope on the
    # side the ramp goes to
    side = -math.copysign(1.0, slope)
    slope = side * (tuning.frequency(band, fine, params.temp + side) - tuning.frequency(band, fine, params.temp))
    step_codes = (tuning.frequency(band - 1, 256) - tuning.frequency(band, 256)) / fine_hz
    codes = (package()["DRIFT_HIGH"] - fine) + (DRIFT_MOVES - 1) * step_codes + DRIFT_MARGIN_CODES
    rate = DRIFT_SLEW_SHARE * alpha * fine_hz / abs(slope)
    ramp.rate = math.copysign(rate, -slope)
    ramp.stop_temperature = params.temp + math.copysign(codes * fine_hz / abs(slope), -slope)
    ramp.start_cycle = loop.cycle
    ramp_cycles = min(int(math.ceil(codes / (DRIFT_SLEW_SHARE * alpha))) + 400, DRIFT_MAX_CYCLES)
    locked_at = len(trace["lock"])
    await loop.run(ramp_cycles)

    # moves and the step learned by each
    move_rows = [index for index in range(locked_at, len(trace["band"]))
                 if trace["band"][index] != trace["band"][index - 1]]
    moves, unit_moves, errors = len(move_rows), 0, []
    for number, index in enumerate(move_rows):
        old, new = trace["band"][index - 1], trace["band"][index]
        carry = (new & 7) == (0 if new > old else 7)
        unit_moves += int(not carry)
        end = move_rows[number + 1] if number + 1 < len(move_rows) else len(trace["band"])
        learned_at = first_index(trace["band_step_write"], 1, index)
        if learned_at is None or learned_at >= end:
            if not carry:
                errors.append(math.inf)
            continue
        before = trace["integrator"][index - 1] >> package()["FRACTION"]
        learned = abs((trace["integrator"][learned_at] >> package()["FRACTION"]) - before)
        temperature = ramp(learned_at)
        expected = abs(matching_fine(tuning, new, TARGET_HZ, temperature)
                       - matching_fine(tuning, old, TARGET_HZ, temperature))
        errors.append(abs(learned - expected))
    band_step = await loop.read("BAND_STEP")
    status = checks.status_fields(await loop.read("STATUS"))
    slips = checks.phase_slips(trace["phase_error"][locked_at:], PERIOD)
    windows = checks.window_counts(trace["fcnt_total"], locked_at, package()["LOCK_WINDOW"])
    bad = checks.bad_windows(windows, package()["LOCK_TARGET"], package()["LOCK_TOLERANCE"])
    drops = checks.lock_drops(trace["lock"], start)
    worst = max(errors) if errors else math.inf
    figures = {"moves": moves, "unit_moves": unit_moves, "relearned": sum(trace["band_step_write"][locked_at:]),
               "band_step": band_step, "worst_step_error_codes": worst, "phase_slips": slips,
               "bad_windows": bad, "lock_drops": drops, "lol": status["lol"],
               "ramp_c": ramp(loop.cycle) - params.temp, "ramp_cycles": ramp_cycles}
    passed = (moves >= DRIFT_MOVES and unit_moves <= figures["relearned"] <= moves and worst <= DRIFT_STEP_TOLERANCE
              and slips == 0 and bad == 0 and drops == 0 and status["lol"] == 0 and status["lock"] == 1)
    report("drift", passed, figures)


# reference phase step of half a period once locked: lol must be set, lock
# must fall and rise again within 4 us of the step, and writing 1 to
# STATUS[1] must clear lol

@cocotb.test()
async def phase_step(dut):
    loop, start = await start_loop(dut, corner("tt"), seed=51)
    trace = loop.trace
    await loop.run(LOCK_LIMIT_CYCLES, stop=lambda trace: trace["lock"][-1] == 1)
    await loop.run(2 * package()["LOCK_WINDOW"])
    if checks.lock_cycles(trace["lock"], start) is None:
        report("phase_step", False, {"lock_us": math.inf})
        return
    step_at = loop.cycle
    loop.shift_reference(PERIOD / 2)
    await loop.run(LOCK_LIMIT_CYCLES + 200)
    dropped = checks.lock_cycles([1 - value for value in trace["lock"]], step_at)
    relock = None if dropped is None else checks.lock_cycles(trace["lock"], step_at + dropped)
    before = checks.status_fields(await loop.read("STATUS"))
    await loop.write("STATUS", 0)
    kept = checks.status_fields(await loop.read("STATUS"))
    await loop.write("STATUS", 2)
    cleared = checks.status_fields(await loop.read("STATUS"))
    figures = {"drop_cycles": -1 if dropped is None else dropped,
               "relock_us": math.inf if relock is None else (dropped + relock) * PERIOD * 1e6,
               "lol": before["lol"], "lol_after_zero": kept["lol"], "lol_after_clear": cleared["lol"],
               "lock_after_clear": cleared["lock"]}
    passed = (relock is not None and dropped + relock <= LOCK_LIMIT_CYCLES and before["lol"] == 1
              and kept["lol"] == 1 and cleared["lol"] == 0 and cleared["lock"] == 1)
    report("phase_step", passed, figures)


# divider start phases: the restart delay of the divider, which sets its
# phase on the reference after every release, is swept over the whole
# reference period; every one must lock within 4 us

START_PHASES = 8


@cocotb.test()
async def start_phases(dut):
    params = corner("tt")
    times = []
    for index in range(START_PHASES):
        delay = index * PERIOD / START_PHASES
        variant = dataclasses.replace(params, restart_delay_s=delay)
        loop, start = await start_loop(dut, variant, seed=61 + index)
        await loop.run(LOCK_LIMIT_CYCLES + 20, stop=lambda trace: trace["lock"][-1] == 1)
        cycles = checks.lock_cycles(loop.trace["lock"], start)
        times.append(math.inf if cycles is None else cycles * PERIOD * 1e6)
    figures = {"phases": START_PHASES, "worst_lock_us": max(times), "best_lock_us": min(times)}
    figures.update({f"lock_us_{index}": value for index, value in enumerate(times)})
    report("start_phases", max(times) <= LOCK_LIMIT_CYCLES * PERIOD * 1e6, figures)


# registers: addresses, reset values, every writable bit, read-only and
# unused addresses, manual mode driving the codes, hold freezing START, and
# lol set by a frequency step and cleared by a write of 1 to STATUS[1]

REGISTER_MAP = {"CTRL": 0, "BAND_MANUAL": 1, "FINE_MANUAL": 2, "ACQ_GEARS": 3, "TRACK_GEAR": 4,
                "GAIN_TARGET": 5, "BAND_STEP": 6, "TRIM": 7, "STATUS": 8, "BAND": 9, "FINE": 10, "COUNT": 11,
                "SERVO": 12, "BETA": 13}
REGISTER_WIDTH = {"CTRL": 3, "BAND_MANUAL": 7, "FINE_MANUAL": 9, "ACQ_GEARS": 16, "TRACK_GEAR": 8,
                  "GAIN_TARGET": 12, "BAND_STEP": 10, "TRIM": 4, "SERVO": 9}
READ_ONLY = ("STATUS", "BAND", "FINE", "COUNT", "BETA")
UNUSED = (14, 15)
PATTERNS = (0xFFFF, 0xA5A5, 0x5A5A, 0x0000)


def reset_values():
    constants = package()
    return {"CTRL": 0, "BAND_MANUAL": constants["BAND_MANUAL_DEFAULT"],
            "FINE_MANUAL": constants["FINE_MANUAL_DEFAULT"],
            "ACQ_GEARS": constants["DRIFT_CYCLES_DEFAULT"] << 8 | constants["ACQ_CYCLES_DEFAULT"],
            "TRACK_GEAR": constants["TRACK_SHIFT_DEFAULT"], "GAIN_TARGET": constants["GAIN_TARGET_DEFAULT"],
            "BAND_STEP": constants["BAND_STEP_DEFAULT"], "TRIM": constants["TRIM_DEFAULT"],
            "STATUS": 0, "BAND": constants["START_BAND"], "FINE": constants["START_FINE"], "COUNT": 0,
            "SERVO": constants["SERVO_TARGET_DEFAULT"], "BETA": 1, 14: 0, 15: 0}


async def read_all(loop):
    return {name: await loop.read(name) for name in reset_values()}


@cocotb.test()
async def registers(dut):
    params = corner("tt")
    loop = ClosedLoop(dut, Analog(params, 71))
    await loop.reset()
    misses = []

    def expect(what, value, wanted):
        if value != wanted:
            misses.append(f"{what} read {value:#x} for {wanted:#x}")

    for name, address in REGISTER_MAP.items():
        expect(f"package address of {name}", ADDRESS.get(name, -1), address)

    expected = reset_values()
    for name, value in (await read_all(loop)).items():
        expect(f"reset {name}", value, expected[name])
    expect("trim port", loop.trace["trim"][-1], expected["TRIM"])

    # read and write, CTRL excepted
    for name, width in REGISTER_WIDTH.items():
        if name == "CTRL":
            continue
        for pattern in PATTERNS:
            await loop.write(name, pattern)
            expect(f"{name} after {pattern:#x}", await loop.read(name), pattern & ((1 << width) - 1))
            if name == "TRIM":
                expect(f"trim port after {pattern:#x}", loop.trace["trim"][-1], pattern & 15)
        await loop.write(name, expected[name])

    # CTRL bits above hold read 0 and start nothing
    await loop.write("CTRL", 0xFFF8)
    expect("CTRL after 0xfff8", await loop.read("CTRL"), 0)
    expect("state after 0xfff8", loop.trace["state"][-1], STATE["RESET"])

    # read-only and unused addresses ignore writes
    for name in READ_ONLY + UNUSED:
        await loop.write(name, 0xFFFF)
    for name, value in (await read_all(loop)).items():
        expect(f"{name} after read-only writes", value, expected[name])

    # manual mode drives the codes and holds RESET
    await loop.write("BAND_MANUAL", 0x55)
    await loop.write("FINE_MANUAL", 0x123)
    await loop.write("CTRL", 3)
    await loop.run(4)
    trace = loop.trace
    expect("manual band", trace["band"][-1], 0x55)
    expect("manual fine", trace["fine"][-1], 0x123)
    expect("manual dco_en", trace["dco_en"][-1], 1)
    expect("manual div_rstb", trace["div_rstb"][-1], 1)
    expect("manual state", trace["state"][-1], STATE["RESET"])
    expect("manual BAND", await loop.read("BAND"), 0x55)
    expect("manual FINE", await loop.read("FINE"), 0x123)
    expect("CTRL manual", await loop.read("CTRL"), 3)
    await loop.write("CTRL", 0)
    await loop.write("BAND_MANUAL", expected["BAND_MANUAL"])
    await loop.write("FINE_MANUAL", expected["FINE_MANUAL"])
    await loop.run(2)
    expect("band after manual", trace["band"][-1], expected["BAND"])
    expect("dco_en after manual", trace["dco_en"][-1], 0)

    # hold freezes START, which has no count to spoil
    await loop.write("CTRL", 1)
    start = loop.cycle
    await loop.run(8)
    await loop.write("CTRL", 5)
    held = len(trace["state"])
    await loop.run(2 * package()["START_CYCLES"])
    expect("CTRL hold", await loop.read("CTRL"), 5)
    expect("states held", set(trace["state"][held:]) == {STATE["START"]}, True)
    expect("codes held", (set(trace["band"][held:]), set(trace["fine"][held:])) == ({64}, {256}), True)
    await loop.write("CTRL", 1)
    released = len(trace["state"])
    await loop.run(package()["START_CYCLES"])
    expect("SEARCH after the hold", STATE["SEARCH"] in trace["state"][released:], True)

    # lock, then a 100 C step of the ring's temperature: lol set, then cleared
    await loop.run(LOCK_LIMIT_CYCLES, stop=lambda trace: trace["lock"][-1] == 1)
    locked = checks.lock_cycles(trace["lock"], start) is not None
    status = checks.status_fields(await loop.read("STATUS"))
    expect("STATUS lock", status["lock"], 1)
    expect("STATUS state", status["state"], trace["state"][-1])
    expect("STATUS lol before the step", status["lol"], 0)
    loop.temperature = params.temp + 100
    await loop.run(3 * package()["LOCK_WINDOW"])
    status = checks.status_fields(await loop.read("STATUS"))
    expect("STATUS lol after the step", status["lol"], 1)
    await loop.write("STATUS", 0xFFFD)
    expect("STATUS lol after a write of 0", checks.status_fields(await loop.read("STATUS"))["lol"], 1)
    await loop.write("STATUS", 2)
    expect("STATUS lol after a write of 1", checks.status_fields(await loop.read("STATUS"))["lol"], 0)
    expect("COUNT after lock", int(await loop.read("COUNT")) > 0, True)

    for miss in misses:
        cocotb.log.error(miss)
    report("registers", locked and not misses, {"misses": len(misses), "locked": int(locked)})


# calibration that cannot succeed: a ring whose bands all run below or all
# above 6 GHz (the search ends out of range), a fine bank with no gain (the
# spread is under SPREAD_MIN) and a band 100 MHz off with too short a fine
# range (three searches without lock); each must end in FAIL with cal_fail
# set, lock never high, and the codes frozen

async def failing_case(dut, name, params, seed, cycles):
    loop, start = await start_loop(dut, params, seed)
    await loop.run(cycles)
    trace = loop.trace
    failed_at = first_index(trace["state"], STATE["FAIL"], start)
    frozen = (failed_at is not None
              and len(set(trace["band"][failed_at:])) == 1 and len(set(trace["fine"][failed_at:])) == 1)
    figures = {"fail_cycles": -1 if failed_at is None else failed_at - start,
               "cal_fail": trace["cal_fail"][-1], "lock_seen": max(trace["lock"][start:]),
               "frozen": int(frozen), "searches": searches(trace["state"], start)}
    passed = (failed_at is not None and trace["cal_fail"][-1] == 1 and figures["lock_seen"] == 0
              and frozen and trace["dco_en"][-1] == 1)
    report(name, passed, figures)


def searches(states, start):
    entries = 0
    for before, after in zip(states[start:], states[start + 1:]):
        if after == STATE["SEARCH"] and before != STATE["SEARCH"]:
            entries += 1
    return entries


@cocotb.test()
async def unreachable_low(dut):
    params = corner("tt")
    top = Tuning(params).frequency(0, 511)
    await failing_case(dut, "unreachable_low", scale_frequency(params, 0.9 * TARGET_HZ / top), 81, 600)


@cocotb.test()
async def unreachable_high(dut):
    params = corner("tt")
    bottom = Tuning(params).frequency(127, 0)
    await failing_case(dut, "unreachable_high", scale_frequency(params, 1.1 * TARGET_HZ / bottom), 82, 600)


@cocotb.test()
async def no_fine_gain(dut):
    await failing_case(dut, "no_fine_gain", scale_fine(corner("tt"), 0.0), 83, 800)


@cocotb.test()
async def offset_100mhz(dut):
    params = coarse_bands(corner("tt"), TARGET_HZ + 100e6, 64, 1.05, 80e6)
    await failing_case(dut, "offset_100mhz", params, 84, 3000)


# gear sequence: from the ACQUIRE load the filter must be stopped for
# RESTART_CYCLES + DECISION_DELAY edges, then run gear 0 with the integrator
# held until the first reversal (or PULLIN_MAX cycles) and gear 0 for the
# configured cycles; the probe of the neighbouring band runs gears 0, 1 and 2
# for PROBE_CYCLES each, and the return from it a held pull-in, gear 1 for
# PROBE_CYCLES and gear 2 for the configured cycles, before gear 3

GEAR_TAIL = 16


def free_running(trace, start):
    return sum(1 for run, held in zip(trace["run"][start:], trace["hold_integral"][start:]) if run and not held)


def held_run(trace, index):
    """Edges from index on with the integrator held, and the first edge after them."""
    count = 0
    while index + count < len(trace["run"]) and trace["hold_integral"][index + count]:
        count += 1
    return count, index + count


def pull_in_ended(trace, last, length, constants):
    # samples follow their edge, and a decision the model makes in cycle j
    # reaches the detector input after edge j + 1 and the filter at edge
    # j + 2, so edge last + 1 takes the decision of cycle last - 1
    reversed_at_end = trace["early"][last - 1] != trace["early"][last - 2]
    return length >= 1 and (reversed_at_end or length == constants["PULLIN_MAX"])


async def gear_case(dut, name, acquire_cycles, seed):
    constants = package()
    probe = constants["PROBE_CYCLES"]
    setup = () if acquire_cycles is None else (
        ("ACQ_GEARS", constants["DRIFT_CYCLES_DEFAULT"] << 8 | acquire_cycles),)
    acquire_cycles = constants["ACQ_CYCLES_DEFAULT"] if acquire_cycles is None else acquire_cycles
    free = 2 * acquire_cycles + 4 * probe + 2 + GEAR_TAIL
    loop, start = await start_loop(dut, corner("tt"), seed, setup=setup)
    await loop.run(LOCK_LIMIT_CYCLES, stop=lambda trace: trace["state"][-1] == STATE["FAIL"] or (
        trace["run"][-1] and free_running(trace, start) >= free))
    trace = loop.trace
    loaded = first_index(trace["load"], 1, start)
    running = None if loaded is None else first_index(trace["run"], 1, loaded)
    delay = constants["RESTART_CYCLES"] + constants["DECISION_DELAY"]
    sequence, pull_in, pull_in_back, ended = [], 0, 0, False
    if running is not None:
        pull_in, after = held_run(trace, running)
        returned = after + acquire_cycles + 1 + 3 * probe
        pull_in_back, _ = held_run(trace, returned)
        ended = (pull_in_ended(trace, after - 1, pull_in, constants)
                 and pull_in_ended(trace, returned + pull_in_back - 1, pull_in_back, constants))
        end = returned + pull_in_back + probe + acquire_cycles + 1 + GEAR_TAIL
        sequence = checks.gear_sequence(trace["gear"][running:end], trace["run"][running:end])
    wanted = [(0, pull_in + acquire_cycles + 1 + probe), (1, probe), (2, probe), (0, pull_in_back), (1, probe),
              (2, acquire_cycles + 1), (3, GEAR_TAIL)]
    cocotb.log.info(f"{name} gears {sequence}, pull-ins {pull_in} and {pull_in_back}")
    figures = {"stopped_cycles": -1 if running is None else running - loaded,
               "gear_runs": len(sequence), "pull_in_cycles": pull_in, "return_pull_in_cycles": pull_in_back}
    for index, (gear, cycles) in enumerate(sequence[:7]):
        figures[f"run{index}_gear{gear}_cycles"] = cycles
    passed = (running is not None and running - loaded == delay and ended
              and 1 <= pull_in <= constants["PULLIN_MAX"] and 1 <= pull_in_back <= constants["PULLIN_MAX"]
              and sequence == wanted)
    report(name, passed, figures)


@cocotb.test()
async def gears_default(dut):
    await gear_case(dut, "gears_default", None, 91)


@cocotb.test()
async def gears_written(dut):
    await gear_case(dut, "gears_written", 20, 92)


# gain servo: with every noise input halved or doubled the servo must bring
# beta to a gain whose model transfer lies within 5 to 10 MHz, a loop whose
# servo sits at its lower bound must stay locked, and from lock the fast
# gears must bring beta within 15% of its end value in 20 us

SERVO_CYCLES = 72000
SERVO_SEEDS = range(1, 9)
SERVO_BANDWIDTH_MHZ = (5.0, 10.0)


async def servo_run(dut, params, seed, setup=()):
    loop, start = await start_loop(dut, params, seed, setup=setup)
    await loop.run(LOCK_LIMIT_CYCLES + 200)
    passed, figures = lock_figures(loop, start, params)
    await loop.run(SERVO_CYCLES)
    trace = loop.trace
    acquire = first_index(trace["state"], STATE["ACQUIRE"], start)
    counted = -1 if acquire is None else trace["track_beta"][acquire]
    locked = first_index(trace["lock"], 1, start)
    drops = -1 if locked is None else checks.lock_drops(trace["lock"], start)
    figures.update({"beta_counted": counted, "beta": trace["track_beta"][-1], "lock_drops": drops,
                    "end_state": trace["state"][-1]})
    passed = passed and counted > 0 and drops == 0 and trace["state"][-1] == STATE["LOCKED"]
    return loop, passed, figures


async def servo_noise_case(dut, name, factor, seed):
    params = scaled_noise(corner("tt"), factor)
    loop, passed, figures = await servo_run(dut, params, seed)
    if passed:
        beta = figures["beta"]
        alpha = int(tracking_alpha(beta, package()["TRACK_SHIFT_DEFAULT"]))
        transfer = pooled_transfer(params, beta, alpha, SERVO_SEEDS, SHORTEST_TRANSFER, servo=True,
                                   counted=figures["beta_counted"])
        figures["bandwidth_mhz"] = transfer.bandwidth_mhz
        low, high = SERVO_BANDWIDTH_MHZ
        passed = low <= transfer.bandwidth_mhz <= high
    report(name, passed, figures)


@cocotb.test()
async def servo_noise_half(dut):
    await servo_noise_case(dut, "servo_noise_half", 0.5, seed=101)


@cocotb.test()
async def servo_noise_double(dut):
    await servo_noise_case(dut, "servo_noise_double", 2.0, seed=102)


@cocotb.test()
async def servo_at_bound(dut):
    # four times the default GAIN_TARGET counts a beta four times too large
    # and the halved noise asks for less still, so the servo comes down to its
    # lower bound, a quarter of the counted beta, and must hold the loop there
    target = 4 * package()["GAIN_TARGET_DEFAULT"]
    loop, passed, figures = await servo_run(dut, scaled_noise(corner("tt"), 0.5), seed=103,
                                            setup=(("GAIN_TARGET", target),))
    bound = max(figures["beta_counted"] >> package()["SERVO_LOW_SHIFT"], 1)
    tail = loop.trace["track_beta"][-(1 << int(SERVO_WINDOW_LOG[SERVO_FINAL_GEAR])):]
    end_error = checks.worst_error(loop.trace["phase_error"][-END_CYCLES:])
    figures.update(beta_bound=bound, end_error_ps=end_error * 1e12)
    passed = passed and min(tail) == max(tail) == bound and abs(end_error) <= END_ERROR_LIMIT
    report("servo_at_bound", passed, figures)


SETTLE_CYCLES = 1 << 16
SETTLE_END = 1 << 14
SETTLE_LIMIT_US = 20.0


@cocotb.test()
async def servo_settle(dut):
    params = corner("tt")
    loop, start = await start_loop(dut, params, 104)
    await loop.run(LOCK_LIMIT_CYCLES + 200)
    passed, figures = lock_figures(loop, start, params)
    await loop.run(SETTLE_CYCLES)
    trace = loop.trace
    locked = first_index(trace["lock"], 1, start)
    settle_us = math.inf
    if locked is not None and len(trace["track_beta"]) - locked >= SETTLE_CYCLES:
        drops = checks.lock_drops(trace["lock"], start)
        figures["lock_drops"] = drops
        try:
            first, end_beta, low, high = settle_from_betas(trace["track_beta"][locked:], SERVO_BAND, SETTLE_END)
        except ValueError as error:
            cocotb.log.info(f"servo_settle: {error}")
            passed = False
        else:
            settle_us = first * PERIOD * 1e6
            figures.update(servo_settle_us=settle_us, end_beta=end_beta, end_low=low, end_high=high)
        passed = passed and drops == 0
    passed = passed and settle_us <= SETTLE_LIMIT_US
    report("servo_settle", passed, figures)
