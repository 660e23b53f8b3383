#!/usr/bin/env python3
"""Closed-loop lock run on transistors with the loop filter RTL in d_cosim.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR), or by hand with --header, --netlist and --dir.
"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import dco_points  # noqa: E402
import kitcells  # noqa: E402
import loop_blocks  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spice_run  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import loop as model_loop  # noqa: E402
from model.params import CornerParams, ParamsError  # noqa: E402
from model.tuning import Tuning  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "model"))
import model_bench  # noqa: E402

REFERENCE_PERIOD = 4e-9
DCO_TARGET = 6.0e9
# the start: a frequency step from zero phase error, 4 to 8 proportional
# steps off 6 GHz (never under 2), with a model peak above the lock window
START_FACTORS = (4.0, 8.0)
LEAST_FACTOR = 2.0
FACTOR_STEP = 0.25
FRACTION_STEPS = 1024
START_ERROR = 0.0
PEAK_MARGIN = 1.2
# a start is taken only where the model's settling moves by no more than the
# comparison's own 20% for a start a quarter step either side, because the
# settling of a bang-bang loop jumps by a whole ring-down at some offsets
SETTLE_SPREAD = 0.2
# the dco points read the ring within 3 ns of its start, while its band
# plates still charge, and at tt they read 7.3 MHz (11 codes) below the held
# whole deck; the same point deck read from 8 ns on came within 0.03 MHz of
# the deck, so one such point at the lock code scales the law
SETTLED_START = 8e-9
# the run lasts the model's settling time for that start, a quarter more for
# the model's error, then the 64 cycles of the lock verdict and 32 to spare
HOLD_SPARE = 32
SETTLE_MARGIN = 1.25
MODEL_CYCLES = 1200
MODEL_SEED = 1
# the fine law's end codes, measured on the loop's step cap
LAW_ENDS = (0, 128, 384, 511)
# the behavioural decks' first attempt caps the step at 50 points a 6 GHz
# cycle, which halves their CPU; their phase integrator is exact at any step,
# and their divider edges moved by under 0.4 ps against 100 points
SETTLING_STEP_FACTOR = 2.0
# the two-run form: the settling run with the behavioural oscillator and
# dividers, and measure.CHECK_CYCLES reference cycles on transistors alone from
# the same start, which must follow the settling run (measure.check_figures);
# the full form runs the whole settling on transistors
FORMS = ("two-run", "full")
# ngspice runs that do not depend on each other run side by side, one thread each
WORKERS = 3
LOGIC_LOCK = threading.Lock()
START_EDGE = 4
# the open-loop frequency is read over two reference cycles from the start
# edge, by which the oscillator has settled to within 0.05 of a code; reads
# over 2 to 8 cycles scatter by 0.02 MHz
OPEN_LOOP_CYCLES = 2
# the held run ends half a period after the reference cycle of the last
# divider edge it reads; the first divider edge came 0.59 ns after the reset's
# release (transistors at tt, 25 C, on main at commit 63e493e)
OPEN_LOOP_TAIL = REFERENCE_PERIOD / 2
RESET_RELEASE = 2e-9
# the check ends an eighth of a period past its last reference edge, which
# takes in that edge's divider edge and the last fcnt window (a twelfth of a
# period); the decisions it judges are read half a period after the edges
# before that one
CHECK_TAIL = REFERENCE_PERIOD / 8
NEVER = 1e-6
SAFE_BAND = 64
# the behavioural top only loads its enable, reset, band and trim ports with
# wire caps, so each is held by a source behind the output resistance of the
# kit inverter that drove it, which holds a high level through 2.7 kohm and a
# low one through 1.9 kohm (DC runs of INVx1 at tt, 25 C; 1.6 to 3.4 kohm at
# ss and ff). Without the 13 inverters the first 150 ns of the settling deck
# took 25% less CPU, and its edges moved by under 0.06 ps (tt, 25 C, on main
# at commit 63e493e)
HELD_RESISTANCE = "2.7k"
# the band search's first round, two bands either side of the lock band at tt
# (42 on main at commit 63e493e), through which a period linear in the band
# places the next round
REFERENCE_BANDS = (16, 96)
# the reference source puts breakpoints at its edges, and the step control
# refines every fast edge, so the cap of 100 points a DCO cycle sets the
# oscillator's frequency error, the same in the sweep and the loop; at 50
# points (3.3 ps) and at 2.5 ps the kit cards stall the step at ff and -40 C
# while the detector regenerates (see the design failures)
MAX_STEP = 1 / DCO_TARGET / 100
ERROR_PATTERN = re.compile(r"error|simulation interrupted|timestep too small|singular matrix|aborted"
                           r"|unable to open|cannot open|not found", re.IGNORECASE)
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
LOGIC_SOURCES = ["rtl/pll_pkg.sv", "rtl/loop_filter.sv", "tb/cosim/lock_logic.sv"]
OSDI = "/asap7/models/osdi/bsimcmg.osdi"

# the supply ramps from zero, because the powered operating point of the
# fine bank's line drivers fails at some bands; the enable follows once the
# supply is up, so that the ring starts from its stopped state
SUPPLY = ["Vdd vdd 0 pwl 0 0 500p {vdd}",
          "Ven en_in 0 pwl 0 0 500p {vdd} 700p {vdd} 720p 0"]


class BenchError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def driven_codes(prefix, value, width, vdd, start=None):
    """Code lines, each driven by a kit inverter from a level that moves from
    the start code to the code at 20 ps, before the oscillator is enabled."""
    lines = []
    begin = code_bits(value if start is None else start, width)
    for bit, level in enumerate(code_bits(value, width)):
        first, final = (0 if begin[bit] else vdd), (0 if level else vdd)
        source = str(final) if first == final else f"pwl 0 {first} 20p {first} 30p {final}"
        lines.append(f"V{prefix}{bit} {prefix}{bit}_in 0 {source}")
        lines.append(f"X{prefix}{bit} 0 vdd {prefix}{bit}_in {prefix}{bit} INVx1_ASAP7_75t_R")
    return lines


def held_levels(band, vdd):
    """The enable, the reset and the band and trim codes of the behavioural
    deck, each held at its final level by a source behind HELD_RESISTANCE."""
    if not 0 <= band <= 127:
        raise BenchError(f"band {band} is outside the band bank")
    levels = [("en", 1), ("rstb", 1)]
    levels += [(f"band{bit}", level) for bit, level in enumerate(code_bits(band, 7))]
    levels += [(f"trim{bit}", level) for bit, level in enumerate(code_bits(8, 4))]
    lines = []
    for port, level in levels:
        lines.append(f"V{port} {port}_src 0 {vdd if level else 0}")
        lines.append(f"R{port} {port}_src {port} {HELD_RESISTANCE}")
    return lines


def control(raw, vectors, stop, step):
    # looser absolute tolerances than the defaults (100 pA, 100 uV) get the
    # operating point and more runs past the kit cards' stalls (see the design
    # failures), and stay far below the loop's signal currents and swings
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [
        ".option method=trap minbreak=1e-15 abstol=1e-10 vntol=1e-4 reltol=2e-4",
        ".control",
        f"pre_osdi {pdk}{OSDI}",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(vectors)}",
        # the stop in full, since run_once holds the run's end to it within 1 ppm
        f"tran {step:.4g} {stop:.12g} 0 {step:.4g}",
        f"write {raw} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]


# each retry caps the step a little lower
RETRIES = [1.0, 0.97, 0.94, 0.91]
STALL_PATTERN = re.compile(r"timestep too small|operating point could not|ended at", re.IGNORECASE)


class NumericalStall(BenchError):
    pass


def step_cap(top, attempt):
    """The step cap of a loop deck at an attempt; a behavioural deck that
    stalled reruns on the transistor decks' caps."""
    factor = SETTLING_STEP_FACTOR if top == "behavioural" and attempt == 0 else 1.0
    return MAX_STEP * RETRIES[attempt] * factor


def open_loop_frequency(divider, first=START_EDGE, cycles=OPEN_LOOP_CYCLES, ratio=24):
    """The oscillator's frequency from the divider's rising edges: `cycles`
    periods from edge `first`, times the division ratio."""
    divider = np.asarray(divider, dtype=float)
    if divider.size < first + cycles + 1:
        raise BenchError(f"open loop: {divider.size} divider edges, {first + cycles + 1} needed")
    span = divider[first + cycles] - divider[first]
    if not np.isfinite(span) or not span > 0:
        raise BenchError("open loop: the divider's edges do not advance")
    return ratio * cycles / span


def search_probes(low, high, count=3):
    """Bands that split the bracket [low, high) into count + 1 parts."""
    if not 0 <= low < high:
        raise BenchError(f"no bracket to search: {low} to {high}")
    return sorted({low + (high - low) * part // (count + 1) for part in range(1, count + 1)})


def secant_probes(points, low, high, target):
    """The two bands of the bracket [low, high) about the band where the
    period, linear in the band through the two measured bands nearest the
    bracket, reaches the target's, less those measured; None where fewer
    than two bands are measured or both are."""
    if not 0 <= low < high:
        raise BenchError(f"no bracket to search: {low} to {high}")
    if len(points) < 2:
        return None

    def distance(band):
        return low - band if band < low else band - high + 1 if band >= high else 0

    first, second = sorted(sorted(points, key=lambda band: (distance(band), band))[:2])
    fast, slow = 1.0 / points[first], 1.0 / points[second]
    if not slow > fast:
        raise BenchError(f"band {second} is not slower than band {first}")
    estimate = first + (1.0 / target - fast) / (slow - fast) * (second - first)
    place = min(max(int(np.ceil(estimate)), low), high)
    probes = [band for band in (place - 1, place) if low <= band < high and band not in points]
    return probes or None


def band_search(run_round, target, first=REFERENCE_BANDS, low=0, high=127):
    """The bracket of the first band at or below the target, and the measured
    bands ({band: Hz}). run_round(probes, low, high, points) measures a
    round's bands and returns (band, Hz) pairs. The first round measures the
    reference bands, and each later one the two bands about the secant's
    estimate, but after two secant rounds in a row that leave a bracket,
    three bands that split it into four."""
    points = {}
    probes, kind, misses = list(first), "reference", 0
    while low < high:
        # no measured band lies inside the bracket, so every probe is new
        if kind == "secant":
            probes = secant_probes(points, low, high, target)
            kind = "secant" if probes else "split"
        if kind == "split":
            probes = search_probes(low, high)
        for band, frequency in run_round(probes, low, high, points):
            if not (np.isfinite(frequency) and frequency > 0):
                raise BenchError(f"band {band} gave {frequency} Hz")
            points[band] = frequency
        low, high = narrow_bracket(points, low, high, target)
        misses = misses + 1 if kind == "secant" else 0
        kind = "split" if misses == 2 else "secant"
    return low, points


def narrow_bracket(points, low, high, target):
    """The bracket [low, high) of the first band at or below the target, from the measured
    bands in it ({band: Hz}); the frequency falls as the band code rises."""
    inside = {band: value for band, value in points.items() if low <= band < high}
    if not inside:
        raise BenchError(f"no band measured in {low} to {high}")
    above = [band for band, value in inside.items() if value > target]
    below = [band for band, value in inside.items() if value <= target]
    if above and below and max(above) > min(below):
        raise BenchError(f"band {min(below)} is at or below {target / 1e9:g} GHz but band {max(above)} above it")
    return (max(above) + 1 if above else low), (min(below) if below else high)


def model_tuning(band, band_points, sweep_fine, open_loops, ends=LAW_ENDS, centre=256, scale=1.0):
    """The model's tuning at the lock band, taken from settled runs near
    the start (the held whole deck read from the start edge, and the point
    deck read from SETTLED_START), with the sweep's end codes, times scale,
    for the slope beyond them, since the sweep's points read the ring
    before its plates settle. The band point at the lock band is the fine
    law's own frequency at the centre code, so that the model meets the
    settled frequencies exactly. Returns the band points and the fine points."""
    if not open_loops:
        raise BenchError("no open-loop frequency for the model's fine law")
    if not (np.isfinite(scale) and scale > 0):
        raise BenchError(f"the law's scale {scale} is not a positive number")
    fines = {code: sweep_fine[code] * scale for code in ends if code in sweep_fine and code not in open_loops}
    fines.update(open_loops)
    codes = sorted(fines)
    if len(codes) < 2:
        raise BenchError("the model's fine law needs two codes at least")
    periods = [1.0 / fines[code] for code in codes]
    if not all(np.isfinite(periods)) or any(b >= a for a, b in zip(periods, periods[1:])):
        raise BenchError("the model's fine law does not rise with the code")
    bands = dict(band_points)
    bands[band] = 1.0 / float(np.interp(centre, codes, periods))
    return bands, fines


def period_law(points):
    """The oscillator's period in seconds as an ngspice expression of `code`:
    piecewise linear in the code through the points ({code: Hz}), with the end
    segments extended, as model.tuning interpolates the fine law."""
    codes = sorted(points)
    if len(codes) < 2:
        raise BenchError("the period law needs two codes at least")
    frequencies = [float(points[code]) for code in codes]
    if not all(np.isfinite(frequencies)) or not all(value > 0 for value in frequencies):
        raise BenchError("a point of the period law is not a positive frequency")
    periods = [1.0 / value for value in frequencies]
    slopes = [(b - a) / (cb - ca) for a, b, ca, cb in zip(periods, periods[1:], codes, codes[1:])]
    terms = [f"{periods[0]!r}", f"({slopes[0]!r}) * (code - {codes[0]})"]
    for code, before, after in zip(codes[1:-1], slopes, slopes[1:]):
        terms.append(f"({after - before!r}) * uramp(code - {code})")
    return " + ".join(terms)


@dataclass
class Start:
    sign: int
    factor: float
    code: int
    fraction: int
    target_hz: float
    settle: object
    peak_ps: float
    run_cycles: object = None
    accepted: bool = False


def law_frequencies(params, band):
    """The model's frequency at every fine code of the band, rising with the code."""
    tuning = Tuning(params)
    frequencies = np.array([tuning.frequency(band, code) for code in range(512)])
    if not (np.all(np.isfinite(frequencies)) and np.all(np.diff(frequencies) > 0)):
        raise BenchError("the model's fine law does not rise with the code")
    return frequencies


def factor_accepted(factor, quantum):
    """Whether a start of factor proportional steps lies in START_FACTORS,
    within the quantum that the start's 1/1024 fraction of a code allows
    (in proportional steps), and at least LEAST_FACTOR from 6 GHz."""
    if not (np.isfinite(factor) and np.isfinite(quantum) and 0 <= quantum < 0.5):
        raise BenchError(f"start factor {factor} or its quantum {quantum} is not usable")
    size = abs(factor)
    return bool(START_FACTORS[0] - quantum <= size <= START_FACTORS[1] + quantum and size >= LEAST_FACTOR)


def start_frequency(params, band, fine):
    """The law's frequency at a fine code between two whole codes, the mean
    that the sigma-delta gives."""
    return Tuning(params).frequency(band, fine)


def proportional_step_hz(params, band, beta, code):
    """The proportional step (beta in 1/256 of a code) in Hz, at the law's
    local step around the code."""
    return beta / 256 * Tuning(params).fine_step_hz(band, int(round(code)))


def start_code(frequencies, target_hz):
    """Whole code and fraction (1/1024) at which the law reaches the target,
    or None outside the fine range."""
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        return None
    place = float(np.interp(target_hz, frequencies, np.arange(len(frequencies))))
    code = int(np.floor(place))
    fraction = int(round((place - code) * FRACTION_STEPS))
    if fraction == FRACTION_STEPS:
        code, fraction = code + 1, 0
    if code > 511 or (code == 511 and fraction):
        return None
    return code, fraction


def direction_holds(params, band, code, fraction, beta, alpha, sign, cycles=measure.CHECK_CYCLES):
    """Whether the check's code move keeps the step's sign, and the check
    takes a decision beyond the detector's offset, for every detector offset
    within the bound, in the model from the start."""
    start = code + fraction / FRACTION_STEPS
    bound = measure.OFFSET_BOUND_PS
    for offset_ps in np.arange(-bound, bound + 1e-9, 0.25):
        shifted = replace(params, detector_offset_s=offset_ps * 1e-12)
        run = model_loop.tracking_run(shifted, band, code, 0.0, beta, alpha, cycles + 1, MODEL_SEED,
                                      noise=False, start_fraction=fraction)
        errors = run.phase_error_s * 1e12
        if not np.all(np.isfinite(errors)):
            return False
        if measure.code_move(run.fine, start, sign, cycles) <= 0:
            return False
        if not np.any(np.abs(errors[:cycles]) >= measure.DECIDED_PS):
            return False
    return True


def plan_starts(params, band, beta, alpha, prop_hz):
    """Every start of the factor grid, both ways from 6 GHz, with the model's
    settling and peak from zero phase error, best first: accepted before
    the others, then by run length and factor. A start is accepted when its
    peak clears the lock window by PEAK_MARGIN, its settling does not jump
    for a start FACTOR_STEP either side, and direction_holds."""
    frequencies = law_frequencies(params, band)
    low, high = START_FACTORS
    grid = np.arange(low - FACTOR_STEP, high + FACTOR_STEP + 1e-9, FACTOR_STEP)
    table = {}
    for sign in (1, -1):
        for factor in grid:
            target = DCO_TARGET + sign * factor * prop_hz
            place = start_code(frequencies, target)
            if place is None:
                continue
            code, fraction = place
            run = model_loop.tracking_run(params, band, code, 0.0, beta, alpha, MODEL_CYCLES, MODEL_SEED,
                                          noise=False, start_fraction=fraction)
            errors = run.phase_error_s * 1e12
            settle = measure.settle_index(errors) if np.all(np.isfinite(errors)) else None
            peak = measure.peak_error(errors) if np.all(np.isfinite(errors)) else float("nan")
            table[sign, round(factor, 6)] = Start(sign, float(factor), code, fraction, target, settle, peak)
    starts = []
    for (sign, factor), start in table.items():
        if not low <= factor <= high:
            continue
        if start.settle is not None:
            start.run_cycles = run_cycles(start.settle)
        neighbours = [table.get((sign, round(factor + step, 6))) for step in (-FACTOR_STEP, FACTOR_STEP)]
        steady = start.settle is not None and start.settle > 0 and all(
            other is not None and other.settle is not None
            and abs(other.settle - start.settle) <= SETTLE_SPREAD * start.settle for other in neighbours)
        start.accepted = bool(steady and start.peak_ps >= PEAK_MARGIN * measure.WINDOW_PS
                              and direction_holds(params, band, start.code, start.fraction, beta, alpha, sign))
        starts.append(start)
    return sorted(starts, key=lambda s: (not s.accepted, s.run_cycles if s.run_cycles is not None else 1 << 30,
                                         s.factor))


def run_cycles(model_settle_cycles, hold=measure.HOLD_CYCLES, spare=HOLD_SPARE, margin=SETTLE_MARGIN):
    """Reference cycles of the closed loop: the model's settling for the
    start with a margin for the model's error, the hold of the lock verdict
    and the cycles to spare."""
    if model_settle_cycles is None or not model_settle_cycles >= 0:
        raise BenchError("the model gives no settling time for the start")
    return int(np.ceil(model_settle_cycles * margin)) + hold + spare


def padded(values, length):
    """values as a float column of length, cut or filled with NaN."""
    values = np.asarray([] if values is None else values, dtype=float)[:length]
    return np.concatenate([values, np.full(length - values.size, np.nan)])


def cycle_table(reference, errors, codes, model_errors, check_errors):
    """The columns of cycles.csv, one row a reference cycle of the settling run: its edge, phase
    error (ps) and fine code, the model's phase error from the same start (ps), and the transistor
    check's phase error over its cycles (ps, NaN after them and in the full form)."""
    length = len(reference)
    if len(errors) != length or len(codes) != length:
        raise BenchError(f"cycle table: {length} edges, {len(errors)} errors and {len(codes)} codes")
    return np.column_stack([reference, np.asarray(errors, dtype=float) * 1e12, codes,
                            padded(model_errors, length) * 1e12, padded(check_errors, length) * 1e12])


CYCLE_HEADER = "reference_s,error_ps,fine,model_error_ps,check_error_ps"


def model_comparison(figures, model_index, model_errors):
    """Settling time and peak phase error of the model against the
    transistors, in percent of the transistors' figure, and the model's own
    figures; a figure that the transistors do not give is NaN."""
    model_errors = np.asarray(model_errors, dtype=float)
    if model_errors.size == 0 or not np.all(np.isfinite(model_errors)):
        raise BenchError("the model's phase errors are missing or not numbers")
    model_settle_ns = float("nan") if model_index is None else model_index * REFERENCE_PERIOD * 1e9
    model_peak_ps = measure.peak_error(model_errors * 1e12)
    settle, peak = figures.settle_ns, figures.peak_error_ps
    return {
        "model_settle_ns": model_settle_ns,
        "model_peak_error_ps": model_peak_ps,
        "settle_error_pct": (abs(model_settle_ns - settle) / settle * 100
                             if np.isfinite(settle) and settle > 0 else float("nan")),
        "peak_error_pct": (abs(model_peak_ps - peak) / peak * 100 if np.isfinite(peak) and peak > 0
                           else float("nan")),
    }


def failure(kind, message, cpu):
    error = kind(message)
    error.cpu = cpu
    return error


def ngspice_batch(deck_path, log_path):
    """Run ngspice on one deck; its exit code and its own CPU seconds."""
    with open(log_path, "w") as log:
        return spice_run.run_counted(["ngspice", "-b", str(deck_path)], deck_path.parent, log)


def side_by_side(calls):
    """Each call in a thread, WORKERS at once, results in order; a stall is
    raised only where no call failed otherwise."""
    return spice_run.side_by_side(calls, WORKERS, last=(NumericalStall,))


def run_once(deck_path, log_path, raw_path, stop):
    returncode, cpu = ngspice_batch(deck_path, log_path)
    text = Path(log_path).read_text(errors="replace")
    problems = [line for line in text.splitlines() if ERROR_PATTERN.search(line)
                and "warning" not in line.lower()]
    if returncode != 0 or problems:
        message = (f"ngspice failed on {deck_path.name} (exit {returncode}): "
                   + "; ".join(problem[-200:] for problem in problems[:5]))
        raise failure(NumericalStall if STALL_PATTERN.search(message) else BenchError, message, cpu)
    if not Path(raw_path).exists():
        raise failure(BenchError, f"ngspice wrote no {raw_path}", cpu)
    vectors = rawfile.read(raw_path)

    # ngspice can end a transient early with no error line and exit code 0
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise failure(NumericalStall, f"{deck_path.name} ended at {vectors['time'][-1]:.4e} s of {stop:.4e} s",
                      cpu)
    return vectors, cpu


def run_ngspice(deck_path, log_path, raw_path, stop, factors=RETRIES):
    """Run a deck, and rerun it with a slightly smaller step cap where the
    kit's BSIM-CMG cards stall the time step (see the design failures).
    Returns the vectors, the CPU seconds of the run that finished, the CPU
    seconds of every attempt, and the number of reruns. A single factor
    runs the deck once."""
    deck = Path(deck_path).read_text()
    total = 0.0
    failures = []
    for attempt, factor in enumerate(factors):
        path = Path(deck_path)
        if attempt:
            path = path.with_name(f"{path.stem}_retry{attempt}{path.suffix}")
            text = re.sub(r"(?m)^tran (\S+) (\S+) 0 (\S+)$",
                          lambda m: f"tran {float(m.group(1)) * factor:.4g} {m.group(2)} 0 "
                                    f"{float(m.group(3)) * factor:.4g}", deck)
            path.write_text(text)
        try:
            outcome = run_once(path, Path(log_path).with_name(f"{path.stem}.log"), raw_path, stop)
        except BenchError as error:
            total += getattr(error, "cpu", 0.0)
            failures.append(str(error))
            if isinstance(error, NumericalStall) and attempt + 1 < len(factors):
                continue
            kind = NumericalStall if isinstance(error, NumericalStall) else BenchError
            raise failure(kind, " / ".join(failures), total) from None
        vectors, cpu = outcome
        total += cpu
        return vectors, cpu, total, attempt


EARLY_MEASURES = ("early_tstart", "early_tstop")


def early_lines():
    """Measures of the point deck's own read, from dco_points.SETTLE."""
    lines = [f"meas tran {name} when v(out)=$&vhalf rise={rise} td={dco_points.SETTLE:.6g}"
             for name, rise in zip(EARLY_MEASURES, (dco_points.FIRST_RISE, dco_points.LAST_RISE))]
    lines += [f"let result_{name} = {name}\nprint result_{name}" for name in EARLY_MEASURES]
    return "\n".join(lines)


def settled_reads(log):
    """The frequency of a settled point deck's log over the early rises and
    over the rises from SETTLED_START."""
    values = dco_points.parse_log(log)
    missing = [name for name in EARLY_MEASURES if name not in values]
    if missing:
        raise dco_points.PointError("missing measures: " + " ".join(missing))
    period = (values["early_tstop"] - values["early_tstart"]) / (dco_points.LAST_RISE - dco_points.FIRST_RISE)
    if not period > 0:
        raise dco_points.PointError(f"early rise {dco_points.LAST_RISE} does not follow rise {dco_points.FIRST_RISE}")
    return 1.0 / period, dco_points.figures(values)["f"]


class Bench:
    def __init__(self, header, netlist, folder, vdd, corner, form="two-run"):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = vdd
        self.corner = corner
        if form not in FORMS:
            raise BenchError(f"no form {form}")
        self.form = form
        self.folder.mkdir(parents=True, exist_ok=True)
        self.kit = self.folder / "kit.sp"
        self.kit.write_text(kitcells.extract(KIT_CELLS))
        self.cpu = {}
        self.total_cpu = {}
        self.retries = {}
        self.compiled = set()

    def simulate(self, name, path, raw, stop, factors=RETRIES):
        """Run one deck and record its CPU time, every attempt's and its reruns."""
        vectors, self.cpu[name], self.total_cpu[name], self.retries[name] = run_ngspice(
            path, self.folder / f"{name}.log", raw, stop, factors)
        return vectors

    def includes(self, top):
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {self.kit}"]
        if top == "transistor":
            lines.append(f".include {ROOT / 'blocks' / 'pll_top.sp'}")
        else:
            lines.append(f".include {ROOT / 'benches' / 'behavioural' / 'pll_top_behavioural.sp'}")
        return lines

    # oscillator points: the dco block loaded by c2d, as in the model bench's band grid
    def dco_frequency(self, band, fine, guess=None, step=None):
        try:
            point = dco_points.run_point(self.header, self.netlist, self.folder / "dco", band, fine,
                                         guess_hz=guess, step=step)
        except dco_points.PointError as error:
            raise BenchError(f"dco point at band {band}, fine {fine}: {error}") from None
        name = point["run"]
        self.cpu[name] = self.total_cpu[name] = point["cpu_s"]
        self.retries[name] = 0
        return point["f"]

    def settled_frequency(self, band, fine, guess):
        """The point deck at one code on the loop's step cap, read over the
        same rises from dco_points.SETTLE, as dco_frequency reads it, and
        from SETTLED_START on: the two frequencies."""
        folder = self.folder / "dco"
        folder.mkdir(parents=True, exist_ok=True)
        kit = folder / "kit.sp"
        dco_points.write_once(kit, kitcells.extract(dco_points.KIT_CELLS))
        name = f"settled_b{band}_f{fine}"
        stop = SETTLED_START + (dco_points.LAST_RISE + 1) / (0.9 * guess)
        deck = folder / f"{name}.sp"
        deck.write_text(dco_points.DECK.format(
            title=f"settled dco point at band {band} and fine {fine}", header=self.header.resolve(),
            netlist=self.netlist.resolve(), kit=kit, codes=dco_points.code_drivers(band, fine), step=MAX_STEP,
            stop=stop, osdi=dco_points.OSDI, first=dco_points.FIRST_RISE, last=dco_points.LAST_RISE,
            settle=SETTLED_START, results=dco_points.result_lines() + "\n" + early_lines()))
        log, cpu = dco_points.simulate(deck, folder)
        self.cpu[name] = self.total_cpu[name] = cpu
        self.retries[name] = 0
        try:
            return settled_reads(log)
        except dco_points.PointError as error:
            raise BenchError(f"settled dco point at band {band}, fine {fine}: {error}") from None

    def find_lock_code(self):
        def guess(band, points):
            # from the nearest measured band by the default law, so that each point gets its own step
            if not points:
                return dco_points.default_guess(band)
            near = min(points, key=lambda known: abs(known - band))
            return points[near] * dco_points.default_guess(band) / dco_points.default_guess(near)

        def probe(band, low, high, taken, points):
            try:
                return band, self.dco_frequency(band, 256, guess(band, points))
            except BenchError:
                # a neighbour serves the search where a point stalls, unless it is measured or probed
                other = band + 1 if band + 1 < high else band - 1
                if other < low or other in points or other in taken:
                    raise
                return other, self.dco_frequency(other, 256, guess(other, points))

        def run_round(probes, low, high, points):
            return side_by_side([lambda b=b: probe(b, low, high, tuple(probes), points) for b in probes])

        low, points = band_search(run_round, DCO_TARGET)
        candidates = [b for b in (low - 1, low) if 0 <= b <= 127]

        def neighbour(band):
            try:
                return self.dco_frequency(band, 256, guess(band, points))
            except BenchError:
                return None

        missing = [band for band in candidates if band not in points]
        for band, frequency in zip(missing, side_by_side([lambda b=b: neighbour(b) for b in missing])):
            if frequency is not None:
                points[band] = frequency
        candidates = [b for b in candidates if b in points]
        if not candidates:
            raise BenchError(f"no band next to {low} could be simulated")
        band = min(candidates, key=lambda b: abs(points[b] - DCO_TARGET))

        # the fine law's ends on the loop's step cap, so that the step's own error cancels in the slope
        ends = side_by_side([lambda fine=fine: self.dco_frequency(band, fine, points[band], MAX_STEP)
                             for fine in LAW_ENDS])
        fine_points = dict(zip(LAW_ENDS, ends))
        low_f, high_f = fine_points[128], fine_points[384]
        slope = (high_f - low_f) / 256
        if slope <= 0:
            raise BenchError(f"fine bank does not raise the frequency ({low_f:.4e} to {high_f:.4e} Hz)")
        code = 128 + (DCO_TARGET - low_f) / slope
        if not 0 <= code <= 511:
            raise BenchError(f"6 GHz needs fine code {code:.1f} at band {band}")
        code = int(round(code))
        # the lock code's point is the settled run's early read, which is the point deck
        # with a later stop; at tt on main at commit 63e493e both read the same edges to 1 fs
        check, settled = self.settled_frequency(band, code, points[band])
        self.settled = {code: settled}
        fine_points[code] = check
        values = [fine_points[fine] for fine in sorted(fine_points)]
        if not all(b > a for a, b in zip(values, values[1:])):
            raise BenchError(f"the fine points at band {band} do not rise with the code: {fine_points}")
        return band, code, check, slope, points, fine_points

    # closed loop
    def logic(self, start_fine, start_fraction=0):
        # one compiled logic for each start and gain, compiled once, since
        # runs side by side may hold the same start or different ones
        output = self.folder / f"logic_{start_fine}_{start_fraction}_{self.beta}_{self.alpha}.vvp"
        with LOGIC_LOCK:
            if output not in self.compiled:
                self.compile_logic(output, start_fine, start_fraction)
                self.compiled.add(output)
        return output

    def compile_logic(self, output, start_fine, start_fraction):
        command = ["iverilog", "-g2012", "-o", str(output),
                   f"-Pokapi_lock_logic.START_FINE={start_fine}",
                   f"-Pokapi_lock_logic.START_FRACTION={start_fraction}",
                   f"-Pokapi_lock_logic.TRACK_BETA={self.beta}",
                   f"-Pokapi_lock_logic.TRACK_ALPHA={self.alpha}",
                   *[str(ROOT / source) for source in LOGIC_SOURCES]]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError("iverilog failed: " + result.stderr.strip())

    def loop_deck(self, name, band, vvp, reference_delay, release, stop, extra=(),
                  step=MAX_STEP, top="transistor", law=None):
        """The whole deck, on transistors or with the behavioural oscillator
        and dividers, whose period law (points {fine code: Hz}) it defines."""
        vdd = "{vdd}"
        deck = [f"closed loop {name}", *self.includes(top)]
        if top == "behavioural":
            deck += [SUPPLY[0], *held_levels(band, vdd)]
        else:
            deck += [*SUPPLY, "Xen 0 vdd en_in en INVx1_ASAP7_75t_R",
                     f"Vrstb rstb_in 0 pwl 0 {vdd} {RESET_RELEASE:.6g} {vdd} {RESET_RELEASE + 20e-12:.6g} 0",
                     "Xrstb 0 vdd rstb_in rstb INVx1_ASAP7_75t_R"]
            # the operating point is taken at band 64, where it converges, because
            # at some bands it fails on the kit cards (see the design failures)
            deck += driven_codes("band", band, 7, vdd, start=SAFE_BAND)
            deck += driven_codes("trim", 8, 4, vdd)

        # reference: 20 ps edges through a source resistance into kit buffers
        deck += [f"Vref ref_src 0 pulse 0 {vdd} {reference_delay:.6g} 20p 20p "
                 f"{REFERENCE_PERIOD / 2 - 20e-12:.6g} {REFERENCE_PERIOD:.6g}",
                 "Rref ref_src ref_in {100*res_scale}",
                 "Xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R",
                 "Xref2 0 vdd ref_b ref INVx2_ASAP7_75t_R"]

        # logic in d_cosim, its fine outputs through kit inverters
        deck += [f"Vlogic_rst rst_src 0 pwl 0 0 {release:.6g} 0 {release + 20e-12:.6g} {vdd}",
                 "Xearly_load 0 vdd early early_b INVx1_ASAP7_75t_R",
                 "Ain [ref early rst_src] [ref_d early_d rst_d] to_digital",
                 ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} "
                 "rise_delay=1e-12 fall_delay=1e-12",
                 "Alogic [ref_d early_d rst_d] [" + " ".join(f"~fine_d{b}" for b in range(8, -1, -1))
                 + "] logic",
                 # ngspice lower-cases the path in sim_args, so the compiled logic
                 # is named relative to the run folder, where ngspice runs
                 f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).name}\"] delay=1e-12",
                 "Aout [" + " ".join(f"fine_d{b}" for b in range(9)) + "] ["
                 + " ".join(f"fine{b}_in" for b in range(9)) + "] to_analog",
                 ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12"]
        deck += [f"Xfine{b} 0 vdd fine{b}_in fine{b} INVx1_ASAP7_75t_R" for b in range(9)]

        cell = "pll_top"
        if top == "behavioural":
            cell = "pll_top_behavioural"
            deck += [f".func dco_period(code) {{{period_law(law)}}}", ".ic v(xtop.xosc.dev)=0"]
        deck += ["Xtop vdd 0 en band0 band1 band2 band3 band4 band5 band6",
                 "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 trim0 trim1 trim2 trim3",
                 "+ rstb ref early fcnt fdiv lane0p lane0n lane1p lane1n lane2p lane2n lane3p lane3n",
                 f"+ {cell}"]
        raw = self.folder / f"{name}.raw"
        vectors = ["v(ref)", "v(fdiv)", "v(fcnt)", "v(early)"] + [f"v(fine{b})" for b in range(9)] + list(extra)
        deck += control(raw, vectors, stop, step)
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        return path, raw

    def held_edges(self, name, band, code, stop, attempt, top="transistor"):
        """Divider and reference edges of the whole deck with the logic held
        at a whole code, at the step of the given attempt."""
        vvp = self.logic(code)
        name += f"_retry{attempt}" if attempt else ""
        path, raw = self.loop_deck(name, band, vvp, 1e-9, NEVER, stop, step=step_cap(top, attempt),
                                   top=top, law=self.law if top == "behavioural" else None)
        vectors = self.simulate(name, path, raw, stop, factors=(1.0,))
        half = self.vdd / 2
        return (measure.crossings(vectors["time"], vectors["v(fdiv)"], half),
                measure.crossings(vectors["time"], vectors["v(ref)"], half))

    def open_loop(self, band, start_fine, attempt=0):
        """Run the whole deck with the logic held at a whole code, for the
        divider's edges and its frequency, at the step of the given attempt."""
        stop = RESET_RELEASE + (START_EDGE + OPEN_LOOP_CYCLES) * REFERENCE_PERIOD + OPEN_LOOP_TAIL
        divider, reference = self.held_edges(f"open_loop_{start_fine}", band, start_fine, stop, attempt)
        if len(reference) < 2:
            raise BenchError(f"open loop: {len(reference)} reference edges")
        return divider, reference, open_loop_frequency(divider)

    def place_start(self, band, plan, band_points, sweep_fine, blocks, attempt):
        """The held whole deck at the whole code of the planned start; its
        frequency goes into the model's law, and the best start that the
        law reaches from that code is taken. Only where none is reachable
        does a second held run follow, at the code that the new law gives.
        Returns the start, the held runs, the model's corner, its fine
        points and the proportional step in Hz."""
        held = plan[0].code
        runs = {}
        for _ in range(2):
            if not 0 <= held <= 510:
                raise BenchError(f"start code {held} is outside the fine range")
            runs[held] = self.open_loop(band, held, attempt)
            settled = dict(self.settled)
            settled.update({code: run[2] for code, run in runs.items()})
            bands, fines = model_tuning(band, band_points, sweep_fine, settled, scale=self.scale)
            params = self.model_params(band, bands, fines, blocks)
            began = time.process_time()
            step_hz = proportional_step_hz(params, band, self.beta, held)
            starts = [start for start in plan_starts(params, band, self.beta, self.alpha, step_hz) if start.accepted]
            self.model_cpu += time.process_time() - began
            reachable = [start for start in starts if start.code == held]
            if reachable:
                return reachable[0], runs, params, fines, step_hz
            if not starts or starts[0].code in runs:
                break
            held = starts[0].code
        raise BenchError(f"no accepted start between {START_FACTORS[0]:g} and {START_FACTORS[1]:g} "
                         f"proportional steps from the held codes {sorted(runs)}")

    def behavioural_edges(self, band, code, attempt):
        """Divider and reference edges of the behavioural deck with the logic
        held at the start code, up to the start edge and one more cycle."""
        stop = RESET_RELEASE + (START_EDGE + 2) * REFERENCE_PERIOD
        divider, reference = self.held_edges("settling_held", band, code, stop, attempt, top="behavioural")
        # the behavioural dividers run from time zero: the edges before the
        # reset's release fall in the supply's ramp and are not counted
        divider = divider[divider > RESET_RELEASE]
        if len(divider) <= START_EDGE or len(reference) < 2:
            raise BenchError(f"behavioural held run: {len(divider)} divider and {len(reference)} reference edges")
        return divider, reference

    def closed_loop(self, name, band, code, fraction, divider, reference, cycles, attempt, top="transistor",
                    tail=REFERENCE_PERIOD / 2):
        """The closed loop from the start: the reference edge on the
        START_EDGE divider edge of the held run at the start code (divider and
        reference edges of that run, same top), which the closed loop repeats
        until its release, then `cycles` reference cycles. Returns the
        vectors and the start time."""
        buffer_delay = float(np.median((reference - 1e-9) % REFERENCE_PERIOD))
        start = divider[START_EDGE] + START_ERROR
        reference_delay = (start - buffer_delay) % REFERENCE_PERIOD
        release = start - REFERENCE_PERIOD / 4
        stop = start + cycles * REFERENCE_PERIOD + tail
        vvp = self.logic(code, fraction)
        path, raw = self.loop_deck(name, band, vvp, reference_delay, release, stop,
                                   step=step_cap(top, attempt), top=top,
                                   law=self.law if top == "behavioural" else None)
        return self.simulate(name, path, raw, stop, factors=(1.0,)), start

    def block_figures(self):
        """Detector, divider and code-path figures for the model, from the
        same block runs (loop_blocks) that the model bench makes, here at this
        bench's corner."""
        started = loop_blocks.children_cpu()
        detector = loop_blocks.detector(self.header, self.netlist, self.folder)
        divider = loop_blocks.divider(self.header, self.netlist, self.folder)
        code = loop_blocks.logic_delay(self.header, self.netlist, self.folder)
        self.blocks_cpu = loop_blocks.children_cpu() - started
        return {"detector": detector, "divider": divider, "code": code}

    def model_params(self, band, band_points, fine_points, blocks):
        """The model's corner from the band and fine points of model_tuning,
        and the blocks' delays and offset. No noise: the transistor run has none."""
        facts = model_bench.header_facts(self.header.read_text())
        temp = facts["temp"]
        bands = sorted(band_points)
        fines = sorted(fine_points)
        detector, divider, code = blocks["detector"], blocks["divider"], blocks["code"]
        sources = {
            "band_freq_hz": (f"lock bench dco points (dco_points.run_point) at fine 256, bands {bands}, "
                             f"but band {band} "
                             "from the fine law's own frequency at code 256 (lock.model_tuning)"),
            "fine_freq_hz": (f"lock bench held whole deck at the start code and dco points at codes "
                             f"{', '.join(str(code) for code in LAW_ENDS)} (lock.model_tuning), band {band}, "
                             f"codes {fines}"),
            "detector_offset_s": "loop_blocks.detector: " + detector["run"],
            "detector_sigma_s": "loop_blocks.detector: " + detector["run"],
            "restart_delay_s": "loop_blocks.divider: " + divider["run"],
            "logic_delay_s": "loop_blocks.logic_delay: " + code["run"],
            "dco_period_jitter_s": "none: the transistor transient has no device noise",
            "dco_flicker_corner_hz": "none: the transistor transient has no device noise",
            "reference_jitter_s": "none: the transistor transient has no device noise",
        }
        try:
            return CornerParams(
                corner=self.corner, process=facts["process"], vdd=facts["vdd"], temp=temp,
                wire_scale=facts["wire_scale"], band_codes=bands,
                band_freq_hz={temp: [band_points[b] for b in bands]}, fine_band=band,
                fine_codes=fines, fine_freq_hz={temp: [fine_points[f] for f in fines]},
                detector_offset_s=detector["offset_s"], detector_sigma_s=detector["sigma_s"],
                restart_delay_s=divider["restart_delay_s"], logic_delay_s=code["logic_delay_s"],
                dco_period_jitter_s=0.0, dco_flicker_corner_hz=0.0, reference_jitter_s=0.0,
                sources=sources, comment="Written by benches/lock/lock.py for its own model run.")
        except ParamsError as error:
            raise BenchError(f"model corner: {error}") from None

    def model_run(self, params, band, start, phase_error_s, cycles):
        """The model from the transistor start: settling index and run."""
        code, fraction = start[0], start[1]
        began = time.process_time()
        run = model_loop.tracking_run(params, band, code, phase_error_s, self.beta, self.alpha, cycles,
                                      MODEL_SEED, noise=False, start_fraction=fraction)
        self.model_cpu += time.process_time() - began
        errors = np.asarray(run.phase_error_s, dtype=float)
        if not np.all(np.isfinite(errors)):
            raise BenchError("the model lost a divider edge from the transistor start")
        return measure.settle_index(errors * 1e12), run

    def gains(self, band, band_points, fine_points, lock_code, check_hz, blocks):
        """The logic's tracking beta and alpha from its gain count, and the
        start plan, on the model with the dco points' law, scaled to the
        settled point at the lock code. The count runs at the law's ends,
        which the held runs do not move."""
        self.scale = self.settled[lock_code] / check_hz
        bands, fines = model_tuning(band, band_points, fine_points, self.settled, scale=self.scale)
        params = self.model_params(band, bands, fines, blocks)
        began = time.process_time()
        gains = model_loop.tracking_gains(params, band)
        self.beta, self.alpha, self.gain_spread = gains.beta, gains.alpha, gains.spread
        plan = plan_starts(params, band, gains.beta, gains.alpha,
                           proportional_step_hz(params, band, gains.beta, lock_code))
        self.model_cpu += time.process_time() - began
        if not plan or not plan[0].accepted:
            raise BenchError(f"no start between {START_FACTORS[0]:g} and {START_FACTORS[1]:g} proportional "
                             "steps passes the model's conditions")
        return plan

    def run(self, band, lock_code, check_hz, slope, band_points, fine_points, blocks):
        """Gains and start plan, then the held run, model and closed loop at
        one step cap; a stall in any of them reruns them all at the next
        cap, so the start edge and the start frequency always come from the
        step of the run that finished."""
        self.model_cpu = 0.0
        self.slope = slope
        plan = self.gains(band, band_points, fine_points, lock_code, check_hz, blocks)
        failures = []
        # the CPU of attempts that stalled, which no finished run records
        self.stalled_cpu = 0.0
        for attempt in range(len(RETRIES)):
            try:
                return self.run_at(band, plan, band_points, fine_points, blocks, attempt)
            except NumericalStall as error:
                failures.append(str(error))
                self.stalled_cpu += getattr(error, "cpu", 0.0)
        raise BenchError(" / ".join(failures))

    def run_at(self, band, plan, band_points, fine_points, blocks, attempt):
        self.check_errors = None
        start, runs, self.params, self.law, self.step_hz = self.place_start(band, plan, band_points, fine_points,
                                                                             blocks, attempt)
        code, fraction = start.code, start.fraction
        divider, reference, held_hz = runs[code]
        self.held_runs = len(runs)
        self.start_fine = code + fraction / FRACTION_STEPS
        self.start_code, self.start_fraction = code, fraction
        self.start_offset = start_frequency(self.params, band, self.start_fine) - DCO_TARGET
        self.held_offset = held_hz - DCO_TARGET
        self.start_factor = self.start_offset / self.step_hz
        self.start_sign = 1 if self.start_offset > 0 else -1
        # half a 1/1024 fraction of a code, in proportional steps of beta/256 codes
        quantum = 128 / (self.beta * FRACTION_STEPS)
        if not factor_accepted(self.start_factor, quantum):
            raise BenchError(f"start {self.start_offset / 1e6:+.4f} MHz is {self.start_factor:+.2f} "
                             "proportional steps from 6 GHz")
        # the step that the integrator must take back, in codes of the sweep's slope
        self.start_step_codes = self.start_offset / self.slope

        # the model from this start sizes the run
        self.model_plan_cycles = start.settle
        self.model_plan_peak_ps = start.peak_ps
        self.run_cycles = run_cycles(start.settle)

        self.lock_attempt = attempt
        suffix = f"_retry{attempt}" if attempt else ""
        if self.form == "full":
            # the whole settling on transistors
            self.lock_run = "lock" + suffix
            vectors, start_time = self.closed_loop(self.lock_run, band, code, fraction, divider, reference,
                                                   self.run_cycles, attempt)
            figures, errors, codes, edges = self.figures(vectors, start_time)
        else:
            # the two-run form: the settling run and the transistor check side by side
            self.settle_run, self.lock_run = "settling" + suffix, "check" + suffix

            def settling():
                held = self.behavioural_edges(band, code, attempt)
                return self.closed_loop(self.settle_run, band, code, fraction, *held, self.run_cycles,
                                        attempt, top="behavioural")

            def check():
                return self.closed_loop(self.lock_run, band, code, fraction, divider, reference,
                                        measure.CHECK_CYCLES, attempt, tail=CHECK_TAIL)

            (settle_vectors, settle_start), (check_vectors, check_start) = side_by_side([settling, check])
            figures, errors, codes, edges = self.figures(settle_vectors, settle_start)
            _, check_errors, check_early, check_counts, check_codes = self.cycles(check_vectors, check_start)
            self.check_errors = check_errors
            self.check = measure.check_figures(check_errors, check_early, check_counts, check_codes,
                                               self.start_fine, errors, self.start_sign)
            self.settling_locked = figures.locked
            figures.locked = int(figures.locked and self.check.ok)

            # the model against the check, cycle by cycle, from the check's own start
            cycles = measure.CHECK_CYCLES
            _, model_check = self.model_run(self.params, band, (code, fraction), float(check_errors[0]), cycles + 1)
            difference = (np.asarray(model_check.phase_error_s[1:cycles + 1]) - check_errors[1:cycles + 1]) * 1e12
            self.model_check_rms_ps = float(np.sqrt(np.mean(difference ** 2)))
            self.model_check_rms_pct = self.model_check_rms_ps / figures.peak_error_ps * 100
            self.model_check_sign_change_rate = measure.sign_change_rate(model_check.decisions[:cycles])

        # the model again from the start that the finished run measured
        index, model = self.model_run(self.params, band, (code, fraction), float(errors[0]), len(errors))
        self.comparison = model_comparison(figures, index, model.phase_error_s)
        self.model_errors = model.phase_error_s
        return figures, errors, codes, edges

    def cycles(self, vectors, start):
        """Reference edges from the start, phase errors, decisions, fcnt counts
        and fine codes, one a reference cycle."""
        half = self.vdd / 2
        t = vectors["time"]
        reference = measure.crossings(t, vectors["v(ref)"], half)
        reference = reference[reference > start - REFERENCE_PERIOD / 4]
        divider = measure.crossings(t, vectors["v(fdiv)"], half)
        fcnt = measure.crossings(t, vectors["v(fcnt)"], half)
        errors = measure.phase_errors(reference, divider, REFERENCE_PERIOD)
        early = measure.decisions(t, vectors["v(early)"], reference + REFERENCE_PERIOD / 2, half)
        counts = measure.edges_per_cycle(fcnt, reference + REFERENCE_PERIOD / 12)
        codes = np.zeros(len(reference))
        for bit in range(9):
            level = np.interp(reference - REFERENCE_PERIOD / 4, t, vectors[f"v(fine{bit})"]) > half
            codes += level * (1 << bit)
        return reference, errors, early, counts, codes

    def figures(self, vectors, start):
        reference, errors, early, counts, codes = self.cycles(vectors, start)
        figures = measure.lock_figures(reference, errors, early, counts, codes, start_time=reference[0],
                                       start_code=self.start_fine, start_step_codes=self.start_step_codes)
        return figures, errors, codes, reference


def cpu_parts(total_cpu):
    """CPU seconds of the dco points, the held transistor runs, the held
    behavioural runs, the settling runs and the transistor loop runs (the
    check, or the whole settling of the full form), from each run's name."""
    parts = {"points": 0.0, "held": 0.0, "settling_held": 0.0, "settling": 0.0, "check": 0.0}
    for name, cpu in total_cpu.items():
        if name.startswith(("dco", "settled")):
            parts["points"] += cpu
        elif name.startswith("open_loop"):
            parts["held"] += cpu
        elif name.startswith("settling_held"):
            parts["settling_held"] += cpu
        elif name.startswith("settling"):
            parts["settling"] += cpu
        elif name.startswith(("check", "lock")):
            parts["check"] += cpu
        else:
            raise BenchError(f"no CPU part for the run {name}")
    return parts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--form", choices=FORMS, default="two-run",
                        help="two-run: the behavioural settling run and the transistor check; "
                             "full: the whole settling on transistors")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir and args.vdd > 0):
        raise SystemExit("lock.py: needs a header, a netlist, a run folder and vdd")

    wall = time.time()
    bench = Bench(args.header, args.netlist, args.dir, args.vdd, args.corner, args.form)
    try:
        band, code, check, slope, band_points, fine_points = bench.find_lock_code()
        print(f"lock_band = {band}")
        print(f"sweep_lock_code = {code}")
        print(f"fine_mhz_per_code = {slope / 1e6:.4f}")
        print(f"settled_shift_mhz = {(bench.settled[code] - check) / 1e6:.4f}")
        blocks = bench.block_figures()
        figures, errors, codes, reference = bench.run(band, code, check, slope, band_points, fine_points,
                                                      blocks)
    except (BenchError, measure.MeasureError, rawfile.RawFileError, loop_blocks.BlockError,
            model_bench.BenchError, ValueError) as error:
        print(f"lock.py: {error}", file=sys.stderr)
        return 1

    np.savetxt(Path(args.dir) / "cycles.csv",
               cycle_table(reference, errors, codes, bench.model_errors, bench.check_errors),
               delimiter=",", header=CYCLE_HEADER, comments="")
    bench.params.save(Path(args.dir) / "model_params.json")
    comparison = bench.comparison
    print(f"form = {bench.form}")
    print(f"track_beta = {bench.beta}")
    print(f"track_alpha = {bench.alpha}")
    print(f"gain_spread = {bench.gain_spread}")
    print(f"proportional_step_mhz = {bench.step_hz / 1e6:.4f}")
    print(f"start_code = {bench.start_code}")
    print(f"start_fraction = {bench.start_fraction / FRACTION_STEPS:.4f}")
    print(f"start_offset_mhz = {bench.start_offset / 1e6:.4f}")
    print(f"start_factor = {bench.start_factor:.3f}")
    print(f"held_offset_mhz = {bench.held_offset / 1e6:.4f}")
    print(f"held_runs = {bench.held_runs}")
    print(f"model_plan_settle_cycles = {bench.model_plan_cycles}")
    print(f"model_plan_peak_error_ps = {bench.model_plan_peak_ps:.3f}")
    print(f"run_cycles = {bench.run_cycles}")
    # the settling figures name their run: the transistor run of the full
    # form, or the behavioural settling run of the two-run form
    settle_run = bench.lock_run if bench.form == "full" else bench.settle_run
    print(f"settle_run = {settle_run}")
    print(f"locked = {figures.locked}")
    if bench.form == "two-run":
        print(f"settling_locked = {bench.settling_locked}")
        check = bench.check
        print(f"check_ok = {check.ok}")
        print(f"check_cycles = {check.cycles}")
        print(f"check_fcnt_bad_cycles = {check.fcnt_bad_cycles}")
        print(f"check_decided_cycles = {check.decided_cycles}")
        print(f"check_wrong_decisions = {check.wrong_decisions}")
        print(f"check_code_move_codes = {check.code_move_codes:.3f}")
        print(f"check_trajectory_difference_ps = {check.trajectory_difference_ps:.3f}")
        print(f"check_trajectory_tolerance_ps = {check.trajectory_tolerance_ps:.3f}")
        print(f"check_sign_change_rate = {check.sign_change_rate:.3f}")
        print(f"model_check_sign_change_rate = {bench.model_check_sign_change_rate:.3f}")
        print(f"model_check_rms_ps = {bench.model_check_rms_ps:.3f}")
        print(f"model_check_rms_pct = {bench.model_check_rms_pct:.2f}")
    print(f"settle_ns = {figures.settle_ns:.3f}")
    print(f"peak_error_ps = {figures.peak_error_ps:.3f}")
    print(f"initial_error_ps = {figures.initial_error_ps:.3f}")
    print(f"hold_cycles = {figures.hold_cycles}")
    print(f"hold_spare_cycles = {figures.hold_cycles - measure.HOLD_CYCLES}")
    print(f"early_in_hold = {figures.early_in_hold}")
    print(f"late_in_hold = {figures.late_in_hold}")
    print(f"fcnt_bad_cycles = {figures.fcnt_bad_cycles}")
    print(f"start_step_codes = {bench.start_step_codes:.3f}")
    print(f"integrator_move_codes = {figures.integrator_move_codes:.3f}")
    # a figure that the run could not give is left out, so that its row fails as missing
    for key in ("model_settle_ns", "model_peak_error_ps", "settle_error_pct", "peak_error_pct"):
        if np.isfinite(comparison[key]):
            print(f"{key} = {comparison[key]:.3f}")

    # cpu of each part, every attempt included; cpu_s is the transistor run's: the whole settling, or the check
    parts = cpu_parts(bench.total_cpu)
    print(f"lock_run = {bench.lock_run}")
    print(f"cpu_s = {bench.cpu[bench.lock_run]:.1f}")
    if bench.form == "two-run":
        print(f"settling_cpu_s = {bench.cpu[bench.settle_run]:.1f}")
    print(f"points_cpu_s = {parts['points']:.1f}")
    print(f"held_cpu_s = {parts['held']:.1f}")
    print(f"settling_held_cpu_s = {parts['settling_held']:.1f}")
    print(f"model_cpu_s = {bench.model_cpu:.1f}")
    print(f"blocks_cpu_s = {bench.blocks_cpu:.1f}")
    print(f"stalled_cpu_s = {bench.stalled_cpu:.1f}")
    print(f"setup_cpu_s = {parts['points'] + parts['held'] + parts['settling_held'] + bench.stalled_cpu:.1f}")
    total = sum(bench.total_cpu.values()) + bench.stalled_cpu + bench.blocks_cpu + bench.model_cpu
    print(f"total_cpu_s = {total:.1f}")
    print(f"lock_attempts = {bench.lock_attempt + 1}")
    print(f"retries = {sum(bench.retries.values()) + bench.lock_attempt}")
    print(f"wall_s = {time.time() - wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
