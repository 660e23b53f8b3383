#!/usr/bin/env python3
"""DCO tuning range and band overlap at one corner, on transistors.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), or by hand
with --header, --netlist and --dir. Every figure comes from ngspice transients of the dco block
loaded by c2d, with each code input held by a kit inverter.

The ends of the range, band 0 fine 511 and band 127 fine 0, are each measured in a short transient
of their own and give a first guess of every band. A stepped-code transient then runs through the
bands, each code held for its settling and one or more whole periods. Where the guessed range comes
near 5.0 to 7.0 GHz, both fine ends of a band are surveyed on one common step of 40 points a 6 GHz
cycle, and these codes alone set the overlap.

A band away from the window is shown to stay out of it through the nesting of the band cells. This
assumes that every band cell adds capacitance to the ring at every fine code, so that a code whose
cells hold those of another runs slower at the same fine code. The bands above the window are
bounded by scanning fine 0 of those whose cells no other band above holds, and the bands below by
scanning fine 511 of those that hold no other band's cells below, a handful of codes in all, run
in the survey's transients. A band counts as outside when such a code clears the window, a scan
code by SCAN_TOLERANCE. Another band's code is used only when the fine bank tunes up at every band
measured at both ends and no measured code runs faster than one at its fine code whose cells it
holds. A band that no code shows to be outside is scanned on its own, and one whose own code does
not show it outside is surveyed at both ends with its neighbours. By the same nesting the range
ends are its extremes, and fmin_ghz and fmax_ghz are the extremes of the end runs and the surveyed
codes.

The fine curve, its linearity and the band step in fine codes are figures of the model bench
(fine_dnl_codes, fine_min_step_codes and band_step_codes, at -40 and 125 C), which runs the same
deck through the fine boundary codes of the band nearest 6 GHz.

The supply pushing is taken at the lock code, the band whose fine 256 is nearest 6 GHz and the
fine code nearest 6 GHz in it. Both come from the surveyed fine ends of the bands, the frequency
taken linear in the fine code between them, so no run is spent on finding the code. That code is
then run three times from the supply ramp, with vdd_dco at the corner's supply and PUSHING_STEP_V
above and below it, all on the survey's common step. The centred difference of the three gives
supply_pushing_mhz_per_mv, and the step's error, a smooth function of frequency, largely cancels
in it.

Accuracy. At tt, ss and ff, -40 and 125 C, wire scale 1 and 2, the bench was run against the
bench on main at commit 63e493e, which took the range ends from point runs on 100 points a cycle
and surveyed on 50 (transistors, both). The end runs here have 44 to 119 points a cycle, and
fmin_ghz and fmax_ghz came out between 0.01% higher and 0.17% lower. The common step reads a code
low by about 3.3e6 ppm over the square of its points a cycle, a smooth function of frequency that
cancels in the overlap's ratio of differences. Settling and the alternate-cycle error of a single
period remain, and the overlap of one pair moved by up to 3% of its value between the two benches
inside the survey, and by up to 7% at its edges.
overlap_pct came within 1.2% at nine of the twelve corners and 2.2% lower at tt, -40 C and wire
scale 2 (324.3 at bands 31/32 against 331.7 at 63/64, where main has 334.6 at 31/32). At ss and
125 C main's smallest overlap is at the pair joining a retry transient to the survey, which its
short start leaves low, and overlap_pct came out 7.4% and 2.7% higher here (226.4 against 210.9
at wire scale 1, 243.1 against 236.6 at wire scale 2). A scan code reads up to 0.8% low on 20
points a cycle, and up to 0.8% more one period after a band cell switched off three periods
before, within SCAN_TOLERANCE.
"""

import argparse
import itertools
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import dco_points  # noqa: E402
import spice_run  # noqa: E402

WINDOW_HZ = (5.0e9, 7.0e9)
BAND_TOP = dco_points.BAND_TOP
FINE_TOP = dco_points.FINE_TOP
GROUP = 8

SCAN, SURVEY, END = "scan", "survey", "end"

# sweep timing, in cycles of the ring
# a band switch that only turns cells on is within 50 ppm from the second period
SETTLE_ON_CYCLES = 1
# the period across a fine switch is lost, and the next one is still up to 400 ppm off
SETTLE_CYCLES = 2
# a cell switched off has its plate pulled up through its resistor (about 1.3 ns at tt), so
# the period takes five cycles to come within 0.01%
SETTLE_OFF_CYCLES = 5
# one whole period a code at least: an odd count keeps the fixed step's alternate-cycle error,
# under 50 ppm at 50 points a cycle and 300 ppm at 20
SWEEP_PERIODS = 1
TARGET_HZ = 6.0e9
# the supply ramp ends at 0.5 ns, and the first three periods after it run up to 0.3% fast
START_S = 0.5e-9
START_RISES = 4
# a transient with survey codes holds its first code for OPENING_S after the supply ramp, because
# codes measured in the first few ns after it read low. At ss and 125 C a retry transient measured the bands at
# an edge of the window, and the pair joining it to the survey came out 12 and 26 points below the
# pairs further in without the hold, and within 6 with it (transistors, this bench on main at
# commit 63e493e).
OPENING_S = 3.0e-9
# a sweep code measured at fewer points a cycle is run again on a step of its own
MIN_POINTS = 30
# near the window the guessed middle ran up to 4% slow of the measured one, never fast, so the
# margin below the window is the wider
WINDOW_MARGIN = (1.1, 1.04)
MAX_RUNS = 8
RETRY_ROUNDS = 3
# sweeps run side by side, one ngspice thread each; four keep the cores busy when few jobs are left
WORKERS = 4

# a step of 9 ps stalled ngspice on a slow band at -40 C, and one of 11 ps at 125 C
STEP_LIMIT = 6e-12

# survey of the window: every code near it on one step of 40 points a 6 GHz cycle, so that the
# step's own error is a smooth function of frequency and cancels in the overlap. The CPU follows
# the simulated time more than the points: at tt, -40 C and wire scale 2 (transistors, on main at
# commit 63e493e) the survey took 2.0 s a ns on 40 points and 2.2 s on 50.
SURVEY_POINTS = 40

# scan of the bands away from the window
SCAN_POINTS = 20
SCAN_MIN_POINTS = 16
# the period across a switch that turns band cells on is 0.4% short, which the scan can take
SCAN_SETTLE_CYCLES = 0
SCAN_SETTLE_OFF_CYCLES = 3
SCAN_TOLERANCE = 0.02

# range ends, each held from the supply ramp for a ring as slow as the low guess, on a step of
# END_POINTS a cycle of the high guess. In the point runs of the bench on main at commit 63e493e
# (transistors, tt, ss and ff, -40 and 125 C, wire scale 1 and 2) band 0 fine 511 ran 7.98 to
# 16.72 GHz and band 127 fine 0 1.68 to 4.51 GHz.
END_POINTS = 40
END_GUESSES_HZ = {(0, FINE_TOP): (7.0e9, 18.5e9), (BAND_TOP, 0): (1.5e9, 5.0e9)}

# supply pushing at the lock code
# only vdd_dco moves, through the deck's own source, so the code drivers, the enable inverter
# and c2d stay at the corner's supply
PUSHING_STEP_V = 5e-3
PUSHING_OFFSETS_V = (-PUSHING_STEP_V, 0.0, PUSHING_STEP_V)
# an even count of periods on cubic crossings, read after OPENING_S like the survey's first code.
# The ring is still speeding up then, but the slope has nearly settled. In the tt run of this
# bench at commit 90a0ca1 (transistors, -40 C wire scale 1 and 125 C wire scale 2), the slope over
# pairs of periods moved by under 0.2% from 3.5 ns to the end of the run. In the tt, ss and ff runs
# at that commit the middle run read 0.11 to 0.25% below the survey at the same code, only partly
# from that settling. On the survey's law of the step's error, 40 points a cycle read the slope
# about 0.6% low, which is not corrected.
PUSHING_PERIODS = 12
# the guess is the survey's own reading of the code on the same step, so the hold needs little margin
PUSHING_MARGIN = 0.97
SUPPLY_LINE = "Vdco vdd_dco 0 PWL(0 0 500p {{vdd}})"

ORDER = ["fmin_ghz", "fmax_ghz", "overlap_pct", "supply_pushing_mhz_per_mv", "pushing_band", "pushing_fine",
         "pushing_cpu_s", "cpu_s"]

# the bench's errors and its sweeps' are one kind
BenchError = dco_points.PointError
ShortSegment = dco_points.ShortSegment
Sweep = dco_points.Sweep
rising_crossings = dco_points.rising_crossings
segment_frequency = dco_points.segment_frequency
run_with_retry = dco_points.run_with_retry
SLOW_MARGIN = dco_points.SLOW_MARGIN


def band_overlap(ranges, window=WINDOW_HZ):
    """Smallest overlap of adjacent bands near the window, in percent of the band step.

    ranges maps a band code to its frequencies at fine 0 and fine 511 (Hz). A band's range runs
    from the lower to the higher of the two, and its middle is their mean. The pair of codes b and
    b + 1 is taken when the range of either band reaches into the window (a range touching an end
    of the window counts). For such a pair

        step    = middle(b) - middle(b + 1)
        overlap = top(b + 1) - bottom(b)
        share   = 100 * overlap / step          when step > 0
        share   = -100                          when step <= 0

    so a share below 0 is a gap between the bands and a share of 100 is an overlap of one whole
    step. A higher code must give a lower band, so a pair whose step is zero or negative is out of
    order and counts as a gap of one whole step, whatever its ranges. Returns the smallest share,
    its pair and the number of pairs taken. Both bands of every pair taken must be in ranges.
    """
    low, high = window
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"bad window {window}")
    table = {}
    for band, pair in ranges.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)):
            raise ValueError(f"band code {band!r} is not an integer")
        if not 0 <= band <= BAND_TOP:
            raise ValueError(f"band code {band} out of range")
        values = [float(value) for value in pair]
        if len(values) != 2:
            raise ValueError(f"band {band} has {len(values)} frequencies, not 2")
        if any(not math.isfinite(value) or value <= 0 for value in values):
            raise ValueError(f"band {band} frequencies {values} are not finite and positive")
        table[int(band)] = (min(values), max(values))

    def reaches(band):
        return band in table and table[band][0] <= high and table[band][1] >= low

    pairs = sorted({lower for band in table if reaches(band) for lower in (band - 1, band)
                    if 0 <= lower < BAND_TOP})
    if not pairs:
        raise ValueError("no band reaches into the window")
    worst = None
    for lower in pairs:
        for band in (lower, lower + 1):
            if band not in table:
                raise ValueError(f"band {band} is missing next to the window")
        (bottom, top), (next_bottom, next_top) = table[lower], table[lower + 1]
        step = (bottom + top) / 2 - (next_bottom + next_top) / 2
        share = 100 * (next_top - bottom) / step if step > 0 else -100.0
        if worst is None or share < worst[0]:
            worst = (share, lower)
    return {"overlap_pct": worst[0], "pair": (worst[1], worst[1] + 1), "pairs": len(pairs)}


def band_cells(band):
    """Band cells switched on at a code: the thermometer cells of the three low bits and the
    binary cells of the four high bits."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= BAND_TOP:
        raise BenchError(f"band code {band!r} is not one of 0 to {BAND_TOP}")
    thermometer = {f"t{cell}" for cell in range(1, (band & 7) + 1)}
    return thermometer | {f"b{bit}" for bit in range(3, 7) if band >> bit & 1}


def outer_bands(bands, above):
    """The bands that bound all of bands through their cells: above the window those whose cells
    no other band of bands holds, below it those that hold no other band's cells.

    This holds only while every band cell adds capacitance at every fine code, so that a band
    whose cells hold another's runs slower at the same fine code. The order of the band codes is
    not used, because a carry into a binary cell switches thermometer cells off."""
    bands = set(bands)
    if above:
        return sorted(band for band in bands if not any(band_cells(band) < band_cells(other) for other in bands))
    return sorted(band for band in bands if not any(band_cells(other) < band_cells(band) for other in bands))


class TimeLaw:
    """Guessed frequency at a code: the period linear in the band code between the two range
    ends, and a fine span of 8% across each band (the tt bank spans 5 to 8%)."""

    SPAN = 0.08

    def __init__(self, top_hz, bottom_hz):
        self.top_period = 1 / top_hz
        self.bottom_period = 1 / bottom_hz

    def middle(self, band):
        period = self.top_period + (self.bottom_period - self.top_period) * band / BAND_TOP
        return 1 / period

    def guess(self, band, fine, known=None):
        if known and (band, fine) in known:
            return known[(band, fine)]
        if known:
            other = FINE_TOP - fine
            if fine in (0, FINE_TOP) and (band, other) in known:
                factor = 1 + self.SPAN if fine == FINE_TOP else 1 / (1 + self.SPAN)
                return known[(band, other)] * factor
        return self.middle(band) * (1 + self.SPAN * (fine / FINE_TOP - 0.5))


def settle_cycles(previous, band, fine, kind=SURVEY):
    """Cycles to skip after the switch from previous, (band, fine) or None at a sweep's start."""
    if previous is None:
        return START_RISES
    previous_band, previous_fine = previous
    if not band_cells(previous_band) <= band_cells(band):
        return SCAN_SETTLE_OFF_CYCLES if kind == SCAN else SETTLE_OFF_CYCLES
    if kind == SCAN:
        return SCAN_SETTLE_CYCLES
    return SETTLE_CYCLES if fine != previous_fine else SETTLE_ON_CYCLES


def ordered_codes(wanted, scan=(), kind=SURVEY):
    """Codes (band, fine, settle cycles) for wanted, a list of (band, fine codes) in the order to run,
    with the bands in scan on the scan's settling and the others on that of kind. Inside a group of
    eight band codes a higher band only switches cells on, while a cell switched off needs
    SETTLE_OFF_CYCLES. Both fine ends of a band are taken in the order that starts from the last
    fine code, so the fine code changes once a band."""
    codes = []
    previous = None
    for band, fines in wanted:
        fines = sorted(fines, key=lambda fine: (codes[-1][1] != fine) if codes else fine)
        for fine in fines:
            codes.append((band, fine, settle_cycles(previous, band, fine, SCAN if band in scan else kind)))
            previous = (band, fine)
    return codes


def first_pass(law):
    """Codes and the kind of each: both fine ends of every band whose guessed range comes near the
    window, surveyed, and the scan codes of outer_bands, fine 0 above the window and fine 511
    below it."""
    low, high = WINDOW_HZ
    middles = {band: law.middle(band) for band in range(BAND_TOP + 1)}
    above = [band for band, middle in middles.items() if middle > high * WINDOW_MARGIN[1]]
    below = [band for band, middle in middles.items() if middle < low / WINDOW_MARGIN[0]]
    wanted = {band: (0, FINE_TOP) for band in middles if band not in above and band not in below}
    wanted.update({band: (0,) for band in outer_bands(above, True)})
    wanted.update({band: (FINE_TOP,) for band in outer_bands(below, False)})
    scan = {band for band, fines in wanted.items() if len(fines) == 1}
    codes = ordered_codes(sorted(wanted.items()), scan, SURVEY)
    return codes, [SCAN if band in scan else SURVEY for band, _, _ in codes]


def code_steps(guesses, kinds):
    """Time step that each code needs: SCAN_POINTS a cycle for a scan code, and the common step
    of SURVEY_POINTS a 6 GHz cycle for a survey code unless its guess asks for a finer one. None is
    over STEP_LIMIT.

    A survey code is taken to run at its guess here, so the fine 511 of the top band surveyed
    (about 7.6 GHz guessed) keeps the common step. With SLOW_MARGIN the whole survey ran on 4.06 ps
    at tt, -40 C and wire scale 2 (transistors, on main at commit 63e493e). A code that runs fast of
    its guess to under MIN_POINTS is run again."""
    common = 1 / (SURVEY_POINTS * TARGET_HZ)
    steps = []
    for guess, kind in zip(guesses, kinds):
        wanted = 1 / (SCAN_POINTS * guess) if kind == SCAN else min(common, 1 / (MIN_POINTS * guess))
        steps.append(min(wanted, STEP_LIMIT))
    return steps


def tolerance(point):
    return SCAN_TOLERANCE if point.get("kind") == SCAN else 0.0


def cells_nest(known):
    """Whether the codes in known bear out the nesting that outer_bands relies on: no code runs
    faster than another at its fine code whose cells it holds, a scan code taken as up to
    SCAN_TOLERANCE faster than it read."""
    codes = [(band_cells(band), fine, point) for (band, fine), point in known.items()]
    return not any(fine == other_fine and cells < other_cells
                   and other_point["f"] > point["f"] * (1 + tolerance(point))
                   for cells, fine, point in codes for other_cells, other_fine, other_point in codes)


def missing_codes(measured, failed=(), ends=None, guess=None):
    """Codes (band, fine, kind) still to run: the failed codes, a scan code of every band that no
    code shows to stay out of the window and that has none of its own, both fine ends of every band
    whose own codes do not show it out and of its neighbours, every code measured on too few points
    a cycle, and every scan code that may be an extreme of the range.

    ends holds the end runs, which count for the out-of-window test and the range ends but give no
    band's ends to the overlap. A band measured at both ends is outside when both are above the
    window or both below it. Any other band is outside only when the fine bank tunes up at every
    band measured at both ends, and a fine 0 of a band whose cells hold its own is above the
    window, or a fine 511 of a band whose cells its own hold is below it, a scan code by
    SCAN_TOLERANCE. Another band's code counts only while cells_nest holds for every code in
    known. guess(band) is the band's guessed middle, which picks the fine end of a band's
    own scan code; without it both ends are surveyed."""
    low, high = WINDOW_HZ
    failed = set(failed)
    known = dict(ends or {})
    known.update(measured)
    both = {band for band in range(BAND_TOP + 1) if (band, 0) in known and (band, FINE_TOP) in known}
    tunes_up = bool(both) and all(known[(band, FINE_TOP)]["f"] > known[(band, 0)]["f"] for band in both)
    nested = cells_nest(known)
    tops = [(band_cells(band), point) for (band, fine), point in known.items() if fine == 0]
    bottoms = [(band_cells(band), point) for (band, fine), point in known.items() if fine == FINE_TOP]

    def above(point):
        return point["f"] > high * (1 + tolerance(point))

    def below(point):
        return point["f"] < low * (1 - tolerance(point))

    def outside(band):
        if band in both:
            ends_here = [known[(band, 0)], known[(band, FINE_TOP)]]
            return all(above(point) for point in ends_here) or all(below(point) for point in ends_here)
        if not tunes_up:
            return False
        cells = band_cells(band)

        def holds(larger, smaller):
            return smaller <= larger if nested else smaller == larger

        return (any(holds(other, cells) and above(point) for other, point in tops)
                or any(holds(cells, other) and below(point) for other, point in bottoms))

    inside = [band for band in range(BAND_TOP + 1) if not outside(band)]
    # a band with no code of its own, guessed out of the window, is scanned first
    unmeasured = {band for band in inside if guess is not None and not (low <= guess(band) <= high)
                  and not any((band, fine) in known or (band, fine) in failed for fine in (0, FINE_TOP))}
    codes = {(band, 0 if guess(band) > high else FINE_TOP, SCAN) for band in unmeasured}
    near = {neighbour for band in inside if band not in unmeasured
            for neighbour in (band - 1, band, band + 1) if 0 <= neighbour <= BAND_TOP}
    codes |= {(band, fine, SURVEY) for band in near for fine in (0, FINE_TOP)
              if (band, fine) not in measured or measured[(band, fine)].get("kind") == SCAN}
    codes |= {(*code, point.get("kind", SURVEY)) for code, point in measured.items()
              if point["points"] < (SCAN_MIN_POINTS if point.get("kind") == SCAN else MIN_POINTS)}
    exact = [point["f"] for point in known.values() if point.get("kind") != SCAN]
    if ends:
        codes |= {(*code, SURVEY) for code, point in measured.items() if point.get("kind") == SCAN
                  and (point["f"] * (1 + SCAN_TOLERANCE) > max(exact)
                       or point["f"] * (1 - SCAN_TOLERANCE) < min(exact))}
    codes |= {(*code, SURVEY) for code in failed}
    # a code wanted on the survey too is not scanned
    surveyed = {code[:2] for code in codes if code[2] != SCAN}
    return sorted(code for code in codes if code[2] != SCAN or code[:2] not in surveyed)


def hold_time(code, guess):
    band, fine, settle = code
    return (settle + SWEEP_PERIODS + 1) / (SLOW_MARGIN * guess)


def whole_period_frequency(rises, start, end, skip, periods):
    """Frequency over every whole period between start and end after the first skip rises, at
    least periods of them, odd counts too."""
    inside = [value for value in rises if start < value < end]
    usable = inside[skip:]
    if len(usable) < periods + 1:
        raise ShortSegment(inside, f"{len(inside)} rises between {start * 1e9:.4f} and {end * 1e9:.4f} ns, "
                           f"{skip + periods + 1} needed")
    span = usable[-1] - usable[0]
    if not span > 0:
        raise BenchError("rises out of order")
    return (len(usable) - 1) / span


class BandSweep(Sweep):
    """A sweep whose codes are each measured by whole_period_frequency."""

    frequency_rule = staticmethod(whole_period_frequency)

    def __init__(self, name, codes, guesses, step, start_s, periods=SWEEP_PERIODS, margin=SLOW_MARGIN,
                 edge=dco_points.EDGE_S, cubic=False, read_after_start=False):
        super().__init__(name, codes, guesses, step, start_s, periods, margin, edge, cubic, read_after_start)


class EndSweep(BandSweep):
    """A sweep of one code held from the start, whose rises are counted from the end of the supply
    ramp, as in a point run."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **dict(kwargs, read_after_start=True))
        if len(self.codes) != 1:
            raise BenchError(f"an end sweep holds one code, not {len(self.codes)}")
        self.segments[0]["switch"] = self.start_s


def end_point(header, netlist, folder, band, fine, guesses=END_GUESSES_HZ):
    """Frequency at a range end from a transient of its own, run again on a longer hold or a finer
    step when the ring ran slower than the low guess or faster than the high one."""
    low, high = guesses[(band, fine)]
    cpu = 0.0
    for attempt in range(RETRY_ROUNDS):
        name = f"end_b{band}_f{fine}" + (f"_again{attempt}" if attempt else "")
        sweep = EndSweep(name, [(band, fine, START_RISES)], [low], 1 / (END_POINTS * high), START_S, margin=1.0)
        points, seconds = run_with_retry(sweep, header, netlist, folder)
        cpu += seconds
        point = points[0]
        if point["f"] is None:
            low = min(low, point["estimate"]) * SLOW_MARGIN
        elif point["points"] < END_POINTS:
            high = point["f"] / SLOW_MARGIN
        else:
            return dict(point, kind=END, cpu_s=cpu, step=sweep.step, stop=sweep.stop)
    raise BenchError(f"band {band} fine {fine}: no end run held the ring on {END_POINTS} points a cycle "
                     f"after {RETRY_ROUNDS} runs")


def lock_code(ranges, target=TARGET_HZ):
    """The band whose fine 256 is nearest target and the fine code nearest target in it, with the
    frequency there. ranges maps a band to its frequencies at fine 0 and fine 511 (Hz), and the
    frequency is taken linear in the fine code between them. A band that cannot reach target gives
    its nearest fine end."""
    table = {}
    for band, pair in ranges.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= BAND_TOP:
            raise BenchError(f"band code {band!r} is not one of 0 to {BAND_TOP}")
        values = [float(value) for value in pair]
        if len(values) != 2 or any(not math.isfinite(value) or value <= 0 for value in values):
            raise BenchError(f"band {band} frequencies {pair!r} are not two finite positive values")
        if values[0] == values[1]:
            raise BenchError(f"band {band} has the same frequency at both fine ends")
        table[int(band)] = values
    if not table:
        raise BenchError("no band measured at both fine ends for the lock code")

    def at(band, fine):
        bottom, top = table[band]
        return bottom + (top - bottom) * fine / FINE_TOP

    band = min(table, key=lambda code: (abs(at(code, dco_points.FINE_MIDDLE) - target), code))
    bottom, top = table[band]
    fine = min(max(round(FINE_TOP * (target - bottom) / (top - bottom)), 0), FINE_TOP)
    return band, fine, at(band, fine)


def supply_pushing(points):
    """Centred difference of frequency over supply, in MHz/mV, from three runs each with f (Hz)
    and supply_v (V), in any order. The middle supply must sit halfway between the other two,
    within 1% of their spacing. Also returns the one-sided slopes below and above it."""
    if len(points) != 3:
        raise BenchError(f"supply pushing needs 3 runs, not {len(points)}")
    values = []
    for point in points:
        pair = (point.get("supply_v"), point.get("f"))
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or not value > 0 for value in pair):
            raise BenchError(f"supply pushing run {point.get('run', '?')} gave supply and frequency {pair!r}")
        values.append(tuple(float(value) for value in pair))
    (low_v, low_hz), (middle_v, middle_hz), (high_v, high_hz) = sorted(values)
    span = high_v - low_v
    if not span > 0 or abs(middle_v - (low_v + high_v) / 2) > 0.01 * span:
        raise BenchError(f"supplies {low_v:.6g}, {middle_v:.6g} and {high_v:.6g} V are not evenly spaced")
    per_mv = 1e-6 / 1e3
    return {"pushing_mhz_per_mv": (high_hz - low_hz) / span * per_mv,
            "below_mhz_per_mv": (middle_hz - low_hz) / (middle_v - low_v) * per_mv,
            "above_mhz_per_mv": (high_hz - middle_hz) / (high_v - middle_v) * per_mv}


def supply_deck(offset_v):
    """The sweep deck with vdd_dco offset_v from the corner's supply."""
    if dco_points.SWEEP_DECK.count(SUPPLY_LINE) != 1:
        raise BenchError("the sweep deck has no single vdd_dco source to offset")
    return dco_points.SWEEP_DECK.replace(SUPPLY_LINE, f"Vdco vdd_dco 0 PWL(0 0 500p {{{{vdd{offset_v:+.6g}}}}})")


class PushingSweep(dco_points.Sweep):
    """One code held from the supply ramp with vdd_dco offset from the corner's supply, measured
    over an even count of periods from OPENING_S after the ramp. The supply is read back from the
    waveform."""

    def __init__(self, name, band, fine, guess, step, offset_v):
        self.offset_v = offset_v
        self.deck = supply_deck(offset_v)
        opening = max(START_RISES, math.ceil(OPENING_S * guess))
        super().__init__(name, [(band, fine, opening)], [guess], step, START_S, PUSHING_PERIODS, PUSHING_MARGIN,
                         cubic=True, read_after_start=True)

    def results(self, waves):
        time, supply = waves["time"], waves["v(vdd_dco)"]
        measured = self.measure(time, waves["v(out)"], supply)
        read = time >= self.segments[0]["read"]
        measured[0]["supply_v"] = float(np.mean(supply[read]))
        return measured


def pushing_label(offset_v):
    millivolts = f"{abs(offset_v) * 1e3:g}mv"
    return "vdd" if offset_v == 0 else f"vdd_{'plus' if offset_v > 0 else 'minus'}_{millivolts}"


def pushing_runs(header, netlist, folder, band, fine, guess, step=1 / (SURVEY_POINTS * TARGET_HZ)):
    """The three pushing runs side by side on one step. When ngspice stops on a time step too small,
    all three are run again on half the step, so that they still share it. Returns the runs'
    points, the CPU of every attempt and the step used."""
    cpu = 0.0
    for attempt, attempt_step in enumerate((step, step / 2)):
        suffix = f"_half{attempt}" if attempt else ""
        sweeps = [PushingSweep(f"pushing_{pushing_label(offset)}{suffix}", band, fine, guess, attempt_step, offset)
                  for offset in PUSHING_OFFSETS_V]
        try:
            results = spice_run.side_by_side([lambda sweep=sweep: sweep.run(header, netlist, folder)
                                              for sweep in sweeps], WORKERS)
        except dco_points.PointError as error:
            cpu += sum(sweep.cpu for sweep in sweeps)
            if "too small" in str(error) and attempt == 0:
                continue
            raise
        cpu += sum(seconds for _, seconds in results)
        points = [measured[0] for measured, _ in results]
        for point in points:
            if point["f"] is None:
                raise BenchError(f"{point['run']}: the ring ran slower than {PUSHING_MARGIN} of its guess "
                                 f"{guess / 1e9:.4f} GHz")
            if point["points"] < MIN_POINTS:
                raise BenchError(f"{point['run']}: {point['points']:.1f} points a cycle, under {MIN_POINTS}")
        return points, cpu, attempt_step


def split_runs(codes, guesses, steps, kinds, max_runs):
    """The code list cut into at most max_runs transients, each on the finest step of its codes,
    to the fewest time points in all. Cuts fall at group starts. The first code of each transient
    skips the start of the ring instead of its settling, and in a transient with survey codes the
    rises of OPENING_S at its guess over SLOW_MARGIN. Returns (codes, guesses, step, kinds) for
    each transient."""
    starts = [index for index, code in enumerate(codes)
              if index > 0 and code[0] % GROUP == 0 and codes[index - 1][0] != code[0]]

    def opening(first, last):
        band, fine, _ = codes[first]
        if SURVEY not in kinds[first:last]:
            return (band, fine, START_RISES)
        return (band, fine, max(START_RISES, math.ceil(OPENING_S * guesses[first] / SLOW_MARGIN)))

    def cost(first, last):
        time = START_S + hold_time(opening(first, last), guesses[first])
        time += sum(hold_time(code, guess) for code, guess in zip(codes[first + 1:last], guesses[first + 1:last]))
        return time / min(steps[first:last])

    best = None
    for count in range(min(max_runs - 1, len(starts)) + 1):
        for cuts in itertools.combinations(starts, count):
            bounds = [0, *cuts, len(codes)]
            total = sum(cost(a, b) for a, b in zip(bounds, bounds[1:]))
            if best is None or total < best[0]:
                best = (total, bounds)
    bounds = best[1]
    return [([opening(a, b), *codes[a + 1:b]], guesses[a:b], min(steps[a:b]), kinds[a:b])
            for a, b in zip(bounds, bounds[1:])]


def run_sweeps(header, netlist, folder, name, codes, guesses, kinds, max_runs):
    sweeps, sweep_kinds = [], []
    runs = split_runs(codes, guesses, code_steps(guesses, kinds), kinds, max_runs)
    for index, (chunk, chunk_guesses, step, chunk_kinds) in enumerate(runs):
        sweeps.append(BandSweep(f"{name}_{index + 1}", chunk, chunk_guesses, step, START_S))
        sweep_kinds.append(chunk_kinds)
    results = spice_run.side_by_side([lambda sweep=sweep: run_with_retry(sweep, header, netlist, folder)
                                      for sweep in sweeps], WORKERS)
    measured = []
    for (points, _), chunk_kinds in zip(results, sweep_kinds):
        for point, kind in zip(points, chunk_kinds):
            point["kind"] = kind
            measured.append(point)
    runs = [f"{sweep.name} ({len(sweep.codes)} codes, {sweep.stop * 1e9:.1f} ns, "
            f"step {sweep.step * 1e12:.3g} ps, {cpu:.1f} s{', ' + sweep.note if sweep.note else ''})"
            for sweep, (_, cpu) in zip(sweeps, results)]
    return measured, sum(cpu for _, cpu in results), runs


def bench(header, netlist, run_dir):
    for path in (header, netlist):
        if not path or not Path(path).is_file():
            raise BenchError(f"no file {path}")
    run_dir = Path(run_dir).resolve()
    folder = run_dir / "dco"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    log = []

    # range ends
    ends = spice_run.side_by_side(
        [lambda code=code: end_point(header, netlist, folder, *code) for code in END_GUESSES_HZ], WORKERS)
    cpu += sum(point["cpu_s"] for point in ends)
    end_points = dict(zip(END_GUESSES_HZ, ends))
    top, bottom = end_points[(0, FINE_TOP)], end_points[(BAND_TOP, 0)]
    law = TimeLaw(top["f"], bottom["f"])
    log.append(f"range ends: band 0 fine 511 {top['f'] / 1e9:.5f} GHz, band 127 fine 0 {bottom['f'] / 1e9:.5f} GHz "
               + "(" + ", ".join(f"{point['run']} {point['points']:.0f} points a cycle {point['cpu_s']:.1f} s"
                                 for point in ends) + ")")

    measured, failed = {}, {}

    def store(points):
        for point in points:
            code = (point["band"], point["fine"])
            if point["f"] is None:
                failed[code] = point["estimate"]
            else:
                measured[code] = point
                failed.pop(code, None)

    # survey of the window with the scan of the outer bands
    codes, kinds = first_pass(law)
    guesses = [law.guess(band, fine) for band, fine, _ in codes]
    points, seconds, runs = run_sweeps(header, netlist, folder, "survey", codes, guesses, kinds, MAX_RUNS)
    cpu += seconds
    store(points)

    # bands not shown out of the window, codes too coarse or too short, on a guess of their own
    for round_number in range(RETRY_ROUNDS):
        missing = missing_codes(measured, failed, end_points, law.middle)
        if not missing:
            break
        known = {code: point["f"] for code, point in {**end_points, **measured}.items()} | failed
        scan = {band for band, _, kind in missing if kind == SCAN}
        wanted = [(band, tuple(fine for code_band, fine, _ in missing if code_band == band))
                  for band in sorted({band for band, _, _ in missing})]
        codes = ordered_codes(wanted, scan)
        kinds = [SCAN if band in scan else SURVEY for band, _, _ in codes]
        guesses = [law.guess(band, fine, known) for band, fine, _ in codes]
        points, seconds, more = run_sweeps(header, netlist, folder, f"again{round_number + 1}", codes, guesses,
                                           kinds, WORKERS)
        cpu += seconds
        store(points)
        runs += more
    else:
        if missing_codes(measured, failed, end_points, law.middle):
            raise BenchError(f"codes near the window still unmeasured after {RETRY_ROUNDS} more sweeps")

    table = ["band fine f_hz points_a_cycle kind run"]
    table += [f"{band} {fine} {point['f']:.9e} {point['points']:.1f} {point['kind']} {point['run']}"
              for (band, fine), point in sorted(measured.items())]
    (folder / "codes.txt").write_text("\n".join(table) + "\n")

    # range and overlap
    surveyed = {code: point for code, point in measured.items() if point["kind"] != SCAN}
    frequencies = [point["f"] for point in surveyed.values()] + [point["f"] for point in ends]
    ranges = {band: (surveyed[(band, 0)]["f"], surveyed[(band, FINE_TOP)]["f"])
              for band in range(BAND_TOP + 1) if (band, 0) in surveyed and (band, FINE_TOP) in surveyed}
    try:
        overlap = band_overlap(ranges)
    except ValueError as error:
        raise BenchError(f"band overlap: {error}") from None
    reversed_pairs = [band for band in range(BAND_TOP)
                      for fine in (0, FINE_TOP)
                      if (band, fine) in surveyed and (band + 1, fine) in surveyed
                      and surveyed[(band + 1, fine)]["f"] >= surveyed[(band, fine)]["f"]]
    log.append(f"band sweep: {len(surveyed)} codes on {SURVEY_POINTS} points a 6 GHz cycle and "
               f"{len(measured) - len(surveyed)} scan codes in {'; '.join(runs)}")
    log.append(f"smallest overlap at bands {overlap['pair'][0]}/{overlap['pair'][1]} of {overlap['pairs']} pairs; "
               f"band order reversed after bands {sorted(set(reversed_pairs)) or 'none'}")

    # supply pushing
    band, fine, guess = lock_code(ranges)
    runs, pushing_cpu, step = pushing_runs(header, netlist, folder, band, fine, guess)
    cpu += pushing_cpu
    pushing = supply_pushing(runs)
    log.append(f"supply pushing at band {band} fine {fine} (survey {guess / 1e9:.5f} GHz) on a {step * 1e12:.3g} ps "
               f"step: " + ", ".join(f"{point['run']} {point['supply_v']:.4f} V {point['f'] / 1e9:.5f} GHz "
                                     f"{point['points']:.1f} points a cycle" for point in runs)
               + f"; {pushing['below_mhz_per_mv']:.4g} MHz/mV below and {pushing['above_mhz_per_mv']:.4g} above")

    figures = {"fmin_ghz": min(frequencies) / 1e9, "fmax_ghz": max(frequencies) / 1e9,
               "overlap_pct": overlap["overlap_pct"], "supply_pushing_mhz_per_mv": pushing["pushing_mhz_per_mv"],
               "pushing_band": band, "pushing_fine": fine, "pushing_cpu_s": pushing_cpu, "cpu_s": cpu}
    return figures, log


def format_figures(figures):
    lines = []
    for name in ORDER:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} is {value!r}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        print("dco bench: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures, log = bench(args.header, args.netlist, args.dir)
        lines = format_figures(figures)
    except (BenchError, dco_points.PointError, ValueError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    # signoff reads every printed line with an equals sign as a figure
    for line in log:
        print(line.replace("=", ":"), file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
