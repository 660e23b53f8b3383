#!/usr/bin/env python3
"""DCO tuning range and band overlap at one corner, on transistors.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), or by hand
with --header, --netlist and --dir. Every figure comes from ngspice transients of the dco block
loaded by c2d, with each code input held by a kit inverter.

Two single-code runs of dco_points.run_point (band 0 fine 511 and band 127 fine 0) give the ends
of the range and a first guess of every band. Stepped-code transients then run through every
band, each code held for its settling and one or more whole periods. Where the guessed range
comes near 5.0 to 7.0 GHz, both fine ends of a band are measured on one common step of 50 points
a 6 GHz cycle, and these codes alone set the overlap. Every other band is scanned once, at the
fine end nearest the window, on 20 points a cycle or the step limit. A scan code only has to show
that its band stays out of the window and holds no extreme of the range. It counts as outside
when it clears the window by SCAN_TOLERANCE. One that does not is measured again on the common
step with both fine ends of its band and its neighbours, and one that comes within
SCAN_TOLERANCE of the range ends is measured again alone. fmin_ghz and fmax_ghz are the extremes
of the point runs and the common-step codes.

The fine curve, its linearity and the band step in fine codes are figures of the model bench
(fine_dnl_codes, fine_min_step_codes and band_step_codes, at -40 and 125 C), which runs the same
deck through the fine boundary codes of the band nearest 6 GHz.

Accuracy. fmin_ghz and fmax_ghz come from the point runs on 100 points a cycle, within 0.1% of
the converged frequency. The common step reads a code low by about 3.3e6 ppm over the square of
its points a cycle, a smooth function of frequency that cancels in the overlap's ratio of
differences. Settling and the alternate-cycle error of a single period remain, and leave
overlap_pct good to 2% of its value. On a transient through bands 28 to 35 at tt, 125 C and wire
scale 1, the seven overlaps (240 to 353%) with one period a code on 3.33 ps came within 2.5 of
those with two periods on 1.67 ps. At tt, -40 C and wire scale 2, the bench's 155.6% at bands
31/32 came within 0.2 of a 1.67 ps transient's 155.7%. With the two bands of a pair in
transients on different steps (3.03 and 3.43 ps), the overlap at bands 31/32 at tt, 125 C moved
by 4.9. A scan code reads up to 0.8% low on 20 points a cycle, and up to 0.8% more one period
after a band cell switched off three periods before, within SCAN_TOLERANCE.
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
# every code near the window runs on one step, 50 points a 6 GHz cycle, so that the step's own
# error is a smooth function of frequency and cancels in the overlap
SWEEP_POINTS = 50
TARGET_HZ = 6.0e9
# the supply ramp ends at 0.5 ns, and the first three periods after it run up to 0.3% fast
START_S = 0.5e-9
START_RISES = 4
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

# scan of the bands away from the window
SCAN_POINTS = 20
SCAN_MIN_POINTS = 16
# the period across a switch that turns band cells on is 0.4% short, which the scan can take
SCAN_SETTLE_CYCLES = 0
SCAN_SETTLE_OFF_CYCLES = 3
SCAN_TOLERANCE = 0.02

ORDER = ["fmin_ghz", "fmax_ghz", "overlap_pct", "cpu_s"]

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
    thermometer = {f"t{cell}" for cell in range(1, (band & 7) + 1)}
    return thermometer | {f"b{bit}" for bit in range(3, 7) if band >> bit & 1}


class TimeLaw:
    """Guessed frequency at a code: the period linear in the band code between the two reference
    points, and a fine span of 8% across each band (the tt bank spans 5 to 8%)."""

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


def settle_cycles(previous, band, fine, scan=False):
    """Cycles to skip after the switch from previous, (band, fine) or None at a sweep's start."""
    if previous is None:
        return START_RISES
    previous_band, previous_fine = previous
    if not band_cells(previous_band) <= band_cells(band):
        return SCAN_SETTLE_OFF_CYCLES if scan else SETTLE_OFF_CYCLES
    if scan:
        return SCAN_SETTLE_CYCLES
    return SETTLE_CYCLES if fine != previous_fine else SETTLE_ON_CYCLES


def ordered_codes(wanted, scan=()):
    """Codes (band, fine, settle cycles) for wanted, a list of (band, fine codes) in the order to run,
    with the bands in scan on the scan's settling. Inside a group of eight band codes a higher band
    only switches cells on, while a cell switched off needs SETTLE_OFF_CYCLES. Both fine ends of a
    band are taken in the order that starts from the last fine code, so the fine code changes
    once a band."""
    codes = []
    previous = None
    for band, fines in wanted:
        fines = sorted(fines, key=lambda fine: (codes[-1][1] != fine) if codes else fine)
        for fine in fines:
            codes.append((band, fine, settle_cycles(previous, band, fine, band in scan)))
            previous = (band, fine)
    return codes


def first_pass(law):
    """Codes and whether each is a scan code: both fine ends of every band whose guessed range
    comes near the window, and one scan code of every other band, fine 0 above the window and
    fine 511 below it. The point runs stand for the bank's outer fine ends, band 0 fine 511 and
    band 127 fine 0."""
    low, high = WINDOW_HZ
    wanted, scan = [], set()
    for band in range(BAND_TOP + 1):
        middle = law.middle(band)
        if low / WINDOW_MARGIN[0] <= middle <= high * WINDOW_MARGIN[1]:
            wanted.append((band, (0, FINE_TOP)))
            continue
        scan.add(band)
        fine = 0 if middle > high else FINE_TOP
        if (band, fine) in ((0, FINE_TOP), (BAND_TOP, 0)):
            fine = FINE_TOP - fine
        wanted.append((band, (fine,)))
    codes = ordered_codes(wanted, scan)
    return codes, [band in scan for band, _, _ in codes]


def code_steps(guesses, scan):
    """Time step that each code needs: SCAN_POINTS a cycle for a scan code, and the common step
    of SWEEP_POINTS a 6 GHz cycle for every other code unless its guess asks for a finer one.
    None is over STEP_LIMIT."""
    common = 1 / (SWEEP_POINTS * TARGET_HZ)
    steps = []
    for guess, flag in zip(guesses, scan):
        wanted = 1 / (SCAN_POINTS * guess) if flag else min(common, SLOW_MARGIN / (MIN_POINTS * guess))
        steps.append(min(wanted, STEP_LIMIT))
    return steps


def tolerance(point):
    return SCAN_TOLERANCE if point.get("scan") else 0.0


def missing_codes(measured, failed=(), ends=None):
    """Codes still to run on the common step: the failed codes, both fine ends of every band not
    shown to stay out of the window and of its neighbours, every code measured on too few points a
    cycle, and every scan code that may be an extreme of the range.

    ends holds the point runs, which count for the out-of-window test and the range ends but give
    no band's ends to the overlap. A band measured at one fine end is shown to stay out of the window
    only when the fine bank tunes up at every band measured at both ends, and its fine 0 is above
    the window or its fine 511 below it, a scan code by SCAN_TOLERANCE."""
    low, high = WINDOW_HZ
    failed = set(failed)
    known = dict(ends or {})
    known.update(measured)
    bands = {band for band, _ in known} | {band for band, _ in failed}
    missing_bands = [band for band in range(BAND_TOP + 1) if band not in bands]
    if missing_bands:
        raise BenchError(f"bands {missing_bands[:5]} were never measured")
    both = [band for band in bands if (band, 0) in known and (band, FINE_TOP) in known]
    tunes_up = bool(both) and all(known[(band, FINE_TOP)]["f"] > known[(band, 0)]["f"] for band in both)

    def above(point):
        return point["f"] > high * (1 + tolerance(point))

    def below(point):
        return point["f"] < low * (1 - tolerance(point))

    def outside(band):
        ends_here = [known[(band, fine)] for fine in (0, FINE_TOP) if (band, fine) in known]
        if band in both:
            return all(above(point) for point in ends_here) or all(below(point) for point in ends_here)
        if not tunes_up:
            return False
        if (band, 0) in known:
            return above(known[(band, 0)])
        if (band, FINE_TOP) in known:
            return below(known[(band, FINE_TOP)])
        return False

    near = {neighbour for band in bands if not outside(band)
            for neighbour in (band - 1, band, band + 1) if 0 <= neighbour <= BAND_TOP}
    codes = {(band, fine) for band in near for fine in (0, FINE_TOP)
             if (band, fine) not in measured or measured[(band, fine)].get("scan")}
    codes |= {code for code, point in measured.items()
              if point["points"] < (SCAN_MIN_POINTS if point.get("scan") else MIN_POINTS)}
    exact = [point["f"] for point in known.values() if not point.get("scan")]
    if ends:
        codes |= {code for code, point in measured.items() if point.get("scan")
                  and (point["f"] * (1 + SCAN_TOLERANCE) > max(exact)
                       or point["f"] * (1 - SCAN_TOLERANCE) < min(exact))}
    return sorted(codes | failed)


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
                 edge=dco_points.EDGE_S, cubic=False):
        super().__init__(name, codes, guesses, step, start_s, periods, margin, edge, cubic)


def split_runs(codes, guesses, steps, scan, max_runs):
    """The code list cut into at most max_runs transients, each on the finest step of its codes,
    to the fewest time points in all. Cuts fall at group starts, and always between a scan code
    and another. The first code of each transient skips the start of the ring instead of its
    settling. Returns (codes, guesses, step, scan) for each transient."""
    changes = [index for index in range(1, len(codes)) if scan[index] != scan[index - 1]]
    starts = [index for index, code in enumerate(codes)
              if index > 0 and code[0] % GROUP == 0 and codes[index - 1][0] != code[0]
              and index not in changes]
    if len(changes) + 1 > max_runs:
        raise BenchError(f"{len(changes) + 1} kinds of sweep do not fit in {max_runs} runs")

    def opening(code):
        return (code[0], code[1], START_RISES)

    def cost(first, last):
        time = START_S + hold_time(opening(codes[first]), guesses[first])
        time += sum(hold_time(code, guess) for code, guess in zip(codes[first + 1:last], guesses[first + 1:last]))
        return time / min(steps[first:last])

    best = None
    for count in range(min(max_runs - 1 - len(changes), len(starts)) + 1):
        for cuts in itertools.combinations(starts, count):
            bounds = [0, *sorted((*cuts, *changes)), len(codes)]
            total = sum(cost(a, b) for a, b in zip(bounds, bounds[1:]))
            if best is None or total < best[0]:
                best = (total, bounds)
    bounds = best[1]
    return [([opening(codes[a]), *codes[a + 1:b]], guesses[a:b], min(steps[a:b]), scan[a])
            for a, b in zip(bounds, bounds[1:])]


def run_sweeps(header, netlist, folder, name, codes, guesses, steps, scan, max_runs):
    sweeps, kinds = [], []
    for index, (chunk, chunk_guesses, step, kind) in enumerate(split_runs(codes, guesses, steps, scan, max_runs)):
        label = f"scan_{index + 1}" if kind else f"{name}_{index + 1}"
        sweeps.append(BandSweep(label, chunk, chunk_guesses, step, START_S))
        kinds.append(kind)
    results = spice_run.side_by_side([lambda sweep=sweep: run_with_retry(sweep, header, netlist, folder)
                                      for sweep in sweeps], WORKERS)
    measured = []
    for (points, _), kind in zip(results, kinds):
        for point in points:
            point["scan"] = kind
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

    # range ends on single-code runs
    ends = spice_run.side_by_side(
        [lambda: dco_points.run_point(header, netlist, folder, 0, FINE_TOP),
         lambda: dco_points.run_point(header, netlist, folder, BAND_TOP, 0)], WORKERS)
    cpu += sum(point["cpu_s"] for point in ends)
    law = TimeLaw(ends[0]["f"], ends[1]["f"])
    end_points = {(0, FINE_TOP): ends[0], (BAND_TOP, 0): ends[1]}
    log.append(f"reference points: band 0 fine 511 {ends[0]['f'] / 1e9:.5f} GHz, "
               f"band 127 fine 0 {ends[1]['f'] / 1e9:.5f} GHz ({ends[0]['run']} {ends[0]['cpu_s']:.1f} s, "
               f"{ends[1]['run']} {ends[1]['cpu_s']:.1f} s)")

    # band sweep
    measured, failed = {}, {}

    def store(points):
        for point in points:
            code = (point["band"], point["fine"])
            if point["f"] is None:
                failed[code] = point["estimate"]
            else:
                measured[code] = point
                failed.pop(code, None)

    codes, scan = first_pass(law)
    guesses = [law.guess(band, fine) for band, fine, _ in codes]
    steps = code_steps(guesses, scan)
    points, seconds, runs = run_sweeps(header, netlist, folder, "sweep", codes, guesses, steps, scan, MAX_RUNS)
    cpu += seconds
    store(points)

    # codes near the window, too coarse or too short, on a step and guess of their own
    for round_number in range(RETRY_ROUNDS):
        missing = missing_codes(measured, failed, end_points)
        if not missing:
            break
        known = {code: point["f"] for code, point in {**end_points, **measured}.items()} | failed
        wanted = [(band, tuple(fine for code_band, fine in missing if code_band == band))
                  for band in sorted({band for band, _ in missing})]
        codes = ordered_codes(wanted)
        guesses = [law.guess(band, fine, known) for band, fine, _ in codes]
        scan = [False] * len(codes)
        steps = code_steps(guesses, scan)
        points, seconds, more = run_sweeps(header, netlist, folder, f"again{round_number + 1}", codes,
                                           guesses, steps, scan, WORKERS)
        cpu += seconds
        store(points)
        runs += more
    else:
        if missing_codes(measured, failed, end_points):
            raise BenchError(f"codes near the window still unmeasured after {RETRY_ROUNDS} more sweeps")

    table = ["band fine f_hz points_a_cycle run"]
    table += [f"{band} {fine} {point['f']:.9e} {point['points']:.1f} {point['run']}"
              for (band, fine), point in sorted(measured.items())]
    (folder / "codes.txt").write_text("\n".join(table) + "\n")

    # sweep against the reference points
    for code, point in end_points.items():
        if code in measured and not measured[code]["scan"]:
            difference = measured[code]["f"] / point["f"] - 1
            log.append(f"sweep against run_point at band {code[0]} fine {code[1]}: {difference * 1e6:+.0f} ppm")

    # range and overlap
    exact = {code: point for code, point in measured.items() if not point["scan"]}
    frequencies = [point["f"] for point in exact.values()] + [point["f"] for point in ends]
    ranges = {band: (exact[(band, 0)]["f"], exact[(band, FINE_TOP)]["f"])
              for band in range(BAND_TOP + 1) if (band, 0) in exact and (band, FINE_TOP) in exact}
    try:
        overlap = band_overlap(ranges)
    except ValueError as error:
        raise BenchError(f"band overlap: {error}") from None
    reversed_pairs = [band for band in range(BAND_TOP)
                      for fine in (0, FINE_TOP)
                      if (band, fine) in measured and (band + 1, fine) in measured
                      and measured[(band + 1, fine)]["f"] >= measured[(band, fine)]["f"]]
    scanned = sum(point["scan"] for point in measured.values())
    log.append(f"band sweep: {len(measured) - scanned} codes on {SWEEP_POINTS} points a 6 GHz cycle and "
               f"{scanned} scan codes in {'; '.join(runs)}")
    log.append(f"smallest overlap at bands "
               f"{overlap['pair'][0]}/{overlap['pair'][1]} of {overlap['pairs']} pairs; "
               f"band order reversed after bands {sorted(set(reversed_pairs)) or 'none'}")

    figures = {"fmin_ghz": min(frequencies) / 1e9, "fmax_ghz": max(frequencies) / 1e9,
               "overlap_pct": overlap["overlap_pct"], "cpu_s": cpu}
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
