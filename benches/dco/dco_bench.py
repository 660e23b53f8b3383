#!/usr/bin/env python3
"""DCO tuning range, band overlap and fine linearity at one corner, on transistors.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), or by hand
with --header, --netlist and --dir. Every figure comes from ngspice transients of the dco block
loaded by c2d, with each code input held by a kit inverter.

Two single-code runs of dco_points.run_point (band 0 fine 511 and band 127 fine 0) give the ends
of the range and a first guess of every band. The sweep then steps the code inputs through every
band in a few transients, each code held for a few cycles after its switch has settled. The fine
curve at the band nearest 6 GHz is one more transient through the boundary codes of
dco_points.fine_boundary_codes. fmin_ghz and fmax_ghz are the extremes of every code measured.

Against run_point at tt, 25 C and wire_scale 1, the sweep read 900 ppm low at band 0 fine 511,
650 ppm low at band 127 fine 0, 860 and 820 ppm low at band 35 fine 0 and 511, and 770 ppm low
at band 64 fine 511. That is the error of 50 points a cycle against 100, alike at neighbouring
codes, so it moves the overlap and the band step by well under 1% of a step.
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
TARGET_HZ = 6.0e9
BAND_TOP = dco_points.BAND_TOP
FINE_TOP = dco_points.FINE_TOP
FINE_MIDDLE = dco_points.FINE_MIDDLE
GROUP = 8

# sweep timing, in cycles of the ring
# the period across the switch is lost, and the next one is still up to 400 ppm off
SETTLE_CYCLES = 2
# a cell switched off has its plate pulled up through its resistor (about 1.3 ns at tt), so
# the period takes five cycles to come within 0.01%
SETTLE_OFF_CYCLES = 5
SWEEP_PERIODS = 2
SWEEP_POINTS = 50
# the supply ramp ends at 0.5 ns
START_S = 1.2e-9
# a sweep code measured at fewer points a cycle is run again on a step of its own
MIN_POINTS = 45
WINDOW_MARGIN = 1.1
MAX_RUNS = 8
RETRY_ROUNDS = 3
# sweeps run side by side, one ngspice thread each; four keep the cores busy when few jobs are left
WORKERS = 4

ORDER = ["fmin_ghz", "fmax_ghz", "overlap_pct", "band_step_codes", "fine_dnl_codes", "cpu_s"]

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


def ordered_codes(wanted, settle_all=None):
    """Codes (band, fine, settle cycles) for wanted, a list of (band, fine codes) in the order to run.
    Inside a group of eight band codes a higher band only switches cells on, which settles in a
    few cycles, while a cell switched off needs SETTLE_OFF_CYCLES. Both fine ends of a band are
    taken in the order that starts from the last fine code, so the fine code changes once a band."""
    codes = []
    previous = None
    for band, fines in wanted:
        fines = sorted(fines, key=lambda fine: (codes[-1][1] != fine) if codes else fine)
        for fine in fines:
            settle = SETTLE_CYCLES
            if settle_all is not None:
                settle = settle_all
            elif previous is not None and not band_cells(previous) <= band_cells(band):
                settle = SETTLE_OFF_CYCLES
            codes.append((band, fine, settle))
            previous = band
    return codes


def first_pass(law):
    """Every band: both fine ends at the ends of the bank and where the guessed range comes near
    the window, fine 0 above it and fine 511 below it, so that a single code is the one nearest
    the window."""
    low, high = WINDOW_HZ
    wanted = []
    for band in range(BAND_TOP + 1):
        middle = law.middle(band)
        if band in (0, BAND_TOP) or low / WINDOW_MARGIN <= middle <= high * WINDOW_MARGIN:
            wanted.append((band, (0, FINE_TOP)))
        elif middle > high:
            wanted.append((band, (0,)))
        else:
            wanted.append((band, (FINE_TOP,)))
    return ordered_codes(wanted)


def missing_codes(measured, failed=()):
    """Codes still to run: the failed codes, both fine ends of every band not shown to stay out of
    the window and of its neighbours, and every code measured on fewer than MIN_POINTS points a
    cycle.

    A band measured at one fine end is shown to stay out of the window only when the fine bank
    tunes up at every band measured at both ends, and its fine 0 is above the window or its
    fine 511 below it."""
    low, high = WINDOW_HZ
    failed = set(failed)
    bands = {band for band, _ in measured} | {band for band, _ in failed}
    missing_bands = [band for band in range(BAND_TOP + 1) if band not in bands]
    if missing_bands:
        raise BenchError(f"bands {missing_bands[:5]} were never measured")
    both = [band for band in bands if (band, 0) in measured and (band, FINE_TOP) in measured]
    tunes_up = bool(both) and all(measured[(band, FINE_TOP)]["f"] > measured[(band, 0)]["f"] for band in both)

    def outside(band):
        if band in both:
            values = (measured[(band, 0)]["f"], measured[(band, FINE_TOP)]["f"])
            return min(values) > high or max(values) < low
        if not tunes_up:
            return False
        if (band, 0) in measured:
            return measured[(band, 0)]["f"] > high
        if (band, FINE_TOP) in measured:
            return measured[(band, FINE_TOP)]["f"] < low
        return False

    near = {neighbour for band in bands if not outside(band)
            for neighbour in (band - 1, band, band + 1) if 0 <= neighbour <= BAND_TOP}
    codes = {(band, fine) for band in near for fine in (0, FINE_TOP) if (band, fine) not in measured}
    codes |= {code for code, point in measured.items() if point["points"] < MIN_POINTS}
    return sorted(codes | failed)


def split_runs(codes, guesses, max_runs):
    """The code list cut at group starts into at most max_runs transients, each on the step of its
    own fastest code, to the fewest time points in all."""
    starts = [index for index, code in enumerate(codes)
              if index > 0 and code[0] % GROUP == 0 and codes[index - 1][0] != code[0]]

    def points(first, last):
        chunk = guesses[first:last]
        time = START_S + sum((settle + SWEEP_PERIODS + 1) / (SLOW_MARGIN * guess)
                             for (_, _, settle), guess in zip(codes[first:last], chunk))
        return time * SWEEP_POINTS * max(chunk)

    best = None
    for count in range(min(max_runs - 1, len(starts)) + 1):
        for cuts in itertools.combinations(starts, count):
            bounds = [0, *cuts, len(codes)]
            total = sum(points(a, b) for a, b in zip(bounds, bounds[1:]))
            if best is None or total < best[0]:
                best = (total, bounds)
    bounds = best[1]
    return [(codes[a:b], guesses[a:b]) for a, b in zip(bounds, bounds[1:])]


def run_sweeps(header, netlist, folder, name, codes, guesses, max_runs):
    sweeps = []
    for index, (chunk, chunk_guesses) in enumerate(split_runs(codes, guesses, max_runs)):
        step = 1 / (SWEEP_POINTS * max(chunk_guesses))
        sweeps.append(Sweep(f"{name}_{index + 1}", chunk, chunk_guesses, step, START_S, SWEEP_PERIODS))
    results = spice_run.side_by_side([lambda sweep=sweep: run_with_retry(sweep, header, netlist, folder)
                                      for sweep in sweeps], WORKERS)
    points = [point for measured, _ in results for point in measured]
    runs = [f"{sweep.name} ({len(sweep.codes)} codes, {sweep.stop * 1e9:.1f} ns, "
            f"step {sweep.step * 1e12:.3g} ps, {cpu:.1f} s{', ' + sweep.note if sweep.note else ''})"
            for sweep, (_, cpu) in zip(sweeps, results)]
    return points, sum(cpu for _, cpu in results), runs


def nearest_band(ranges, target=TARGET_HZ):
    """Band whose middle of the fine range is nearest the target, with both neighbours measured."""
    candidates = [band for band in ranges if band - 1 in ranges and band + 1 in ranges]
    if not candidates:
        raise BenchError("no band with both neighbours measured at both fine ends")
    return min(candidates, key=lambda band: (abs(sum(ranges[band]) / 2 - target), band))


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

    codes = first_pass(law)
    guesses = [law.guess(band, fine) for band, fine, _ in codes]
    points, seconds, runs = run_sweeps(header, netlist, folder, "sweep", codes, guesses, MAX_RUNS)
    cpu += seconds
    store(points)

    # codes near the window, too coarse or too short, on a step and guess of their own
    for round_number in range(RETRY_ROUNDS):
        missing = missing_codes(measured, failed)
        if not missing:
            break
        known = {code: point["f"] for code, point in measured.items()} | failed
        codes = ordered_codes([(band, (fine,)) for band, fine in missing], settle_all=SETTLE_OFF_CYCLES)
        guesses = [law.guess(band, fine, known) for band, fine, _ in codes]
        points, seconds, more = run_sweeps(header, netlist, folder, f"again{round_number + 1}", codes,
                                           guesses, WORKERS)
        cpu += seconds
        store(points)
        runs += more
    else:
        if missing_codes(measured, failed):
            raise BenchError(f"codes near the window still unmeasured after {RETRY_ROUNDS} more sweeps")

    table = ["band fine f_hz points_a_cycle run"]
    table += [f"{band} {fine} {point['f']:.9e} {point['points']:.1f} {point['run']}"
              for (band, fine), point in sorted(measured.items())]
    (folder / "codes.txt").write_text("\n".join(table) + "\n")

    # sweep against the reference points
    for point in ends:
        band, fine = (0, FINE_TOP) if point is ends[0] else (BAND_TOP, 0)
        if (band, fine) in measured:
            difference = measured[(band, fine)]["f"] / point["f"] - 1
            log.append(f"sweep against run_point at band {band} fine {fine}: {difference * 1e6:+.0f} ppm")

    # range and overlap
    frequencies = [point["f"] for point in measured.values()] + [point["f"] for point in ends]
    ranges = {band: (measured[(band, 0)]["f"], measured[(band, FINE_TOP)]["f"])
              for band in range(BAND_TOP + 1) if (band, 0) in measured and (band, FINE_TOP) in measured}
    try:
        overlap = band_overlap(ranges)
    except ValueError as error:
        raise BenchError(f"band overlap: {error}") from None
    reversed_pairs = [band for band in range(BAND_TOP)
                      for fine in (0, FINE_TOP)
                      if (band, fine) in measured and (band + 1, fine) in measured
                      and measured[(band + 1, fine)]["f"] >= measured[(band, fine)]["f"]]
    log.append(f"band sweep: {len(measured)} codes in {'; '.join(runs)}")
    log.append(f"smallest overlap at bands "
               f"{overlap['pair'][0]}/{overlap['pair'][1]} of {overlap['pairs']} pairs; "
               f"band order reversed after bands {sorted(set(reversed_pairs)) or 'none'}")

    # fine curve and band step at the band nearest 6 GHz
    band = nearest_band(ranges)
    curve, seconds, sweep = dco_points.fine_sweep(header, netlist, folder, band, *ranges[band])
    cpu += seconds
    try:
        linearity = dco_points.fine_linearity(dco_points.fine_boundary_codes(), [point["f"] for point in curve])
    except ValueError as error:
        raise BenchError(f"fine curve: {error}") from None
    middles = {neighbour: {"f": sum(ranges[neighbour]) / 2} for neighbour in (band - 1, band, band + 1)}
    band_step = dco_points.band_step_codes(middles, band, linearity["mean_step_hz"])
    log.append(f"fine curve at band {band} ({sweep.stop * 1e9:.1f} ns, {seconds:.1f} s{', ' + sweep.note if sweep.note else ''}): mean step {linearity['mean_step_hz'] / 1e6:.4f} MHz, "
               f"smallest step {linearity['min_step_codes']:.3f} codes")

    figures = {"fmin_ghz": min(frequencies) / 1e9, "fmax_ghz": max(frequencies) / 1e9,
               "overlap_pct": overlap["overlap_pct"], "band_step_codes": band_step,
               "fine_dnl_codes": linearity["dnl_codes"], "cpu_s": cpu}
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
