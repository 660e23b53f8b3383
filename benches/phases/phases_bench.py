#!/usr/bin/env python3
"""Lane phase spacing, lane swings and converter duty of the clock path over 16 mismatch seeds,
and the spacing of one more run with no mismatch.

The deck is pll_top on transistors with the loop open: bias, dco at the code nearest 6.0 GHz,
c2d, cml_div at trim 8, the four cml_buf lanes with their loads, and tspc_div with bbpd
behind it on a 250 MHz reference. Every device of every instance carries its own threshold
offset delvtrand drawn from a fixed seed, so a cell that the top instances more than once (the
four cml_buf lanes) runs as one copy an instance.

Spacing is taken against a quarter of the measured lane period, not against 83.33 ps. The
DCO runs open loop at a code found on the oscillator deck alone, which puts the whole deck a
few tenths of a percent off 6.0 GHz, and each seed's offsets in the ring move it further. The
locked loop holds the DCO at exactly 6.0 GHz, so that period error never reaches the lanes,
while the spacing errors of the converter, the latches and the buffers are delays that stay
as they are. The four spacings of a cycle add up to the period.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), or by
hand with --header, --netlist and --dir.
"""

import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import dco_points  # noqa: E402
import kitcells  # noqa: E402
import rawfile  # noqa: E402
import spice_run  # noqa: E402

TOP = ROOT / "blocks" / "pll_top.sp"
SEEDS = range(1, 17)
TARGET_HZ = 6.0e9
LANE_PERIOD = 2 / TARGET_HZ
# 100 points a DCO cycle: on seed 1 with no mismatch at tt its spacings came within 0.05 ps,
# its duty within 0.03 ps and its lane period within 0.03% of those on 200 points, on 60% of
# the CPU. The step beats with a clock that runs close to 6 GHz: seed 12 at tt, run for 12 ns,
# wanders 1.91 to 2.12 ps in spacing error, 0.70 to 0.77 ps in duty and 0.34 to 0.51% in swing
# spread with a period of 4.5 ns, against 2.02 ps, 0.75 ps and 0.42% on 200 points.
STEP = 1 / (100 * TARGET_HZ)
TRIM_CODE = 8
FINE_LOW, FINE_HIGH = 128, 384

# threshold mismatch of the architecture, 1.1 mV um over the root of the gate area
VT_AREA_COEFFICIENT = 1.1e-3 * 1e-6
FIN_WIDTH = 70.5e-9

# the divider runs from 0.6 ns and the spacing holds from 0.7 ns, while the swings grow with
# vbn, which dips as the supply ramps and is back within 5 mV of its operating point at 1.3 ns
# and 2 mV at 1.6 ns (seed 12 at tt; 1.7 and 2.0 ns with vbn alone set)
SETTLE = 1.3e-9
# whole lane cycles measured after SETTLE; the run lasts one more, wherever lane 0 first rises
MIN_CYCLES = 2
# the code is found on the oscillator deck, so the whole deck runs a little off 6 GHz
PERIOD_TOLERANCE = 0.02
# the band only has to be the nearest, so the band search runs at the architecture's 50 points
# a cycle for frequency
SEARCH_STEP = 1 / (50 * TARGET_HZ)
SEARCH_ROUNDS = 8
# relative period step a band, as in dco_points.default_guess
BAND_SLOPE = 0.0268
# the first band's run is sized for a ring at this share of the period law's guess, which still
# gives it 13 rises down to 4.0 GHz. At ss band 32 runs at 4.55 and 4.32 GHz (wire scales 1 and
# 2, transistors, main at commit f20f8a1), too slow for a run sized on the law, which then ran
# again at half the guess.
FIRST_GUESS_SHARE = 0.75
# a divider that slips or runs free is a result of the design, not of the bench
DIVIDE_TOLERANCE = 0.01

# seeds run side by side, one ngspice thread each; PHASES_WORKERS can only lower it
WORKERS = 3
RUN_LIMIT_S = 1800

LANES = [(f"v(lane{lane}p)", f"v(lane{lane}n)") for lane in range(4)]
CLOCK = ("v(xtop.ckp)", "v(xtop.ckn)")
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector|singular|not found", re.IGNORECASE)
SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


class StoppedLanes(BenchError):
    """Whole waves in which the lanes or the clock do not toggle, a result of the design."""


# mismatch

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a plain number: {text!r}")
    return float(match.group(1)) * SI_SCALE.get(match.group(2), 1.0)


def vt_sigma(nfin, length):
    """Threshold sigma in volts of a device of nfin fins and gate length in metres."""
    if not (nfin > 0 and length > 0):
        raise BenchError(f"no gate area: nfin {nfin}, l {length}")
    return VT_AREA_COEFFICIENT / math.sqrt(nfin * FIN_WIDTH * length)


def flattened(path, depth=0):
    """The text of a netlist with every .include replaced by the included file's text."""
    path = Path(path)
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""(?i)\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", line)
        if match:
            lines.append(flattened(path.parent / match.group(1), depth + 1).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def with_mismatch(text, seed):
    """The netlist with delvtrand on every N device inside a subcircuit, drawn in the order of
    the lines from numpy's default_rng(seed). Returns the text and the number of devices."""
    rng = np.random.default_rng(seed)
    lines = text.splitlines()
    out = []
    inside = False
    count = 0
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        elif word.startswith(".ends"):
            inside = False
        elif inside and re.match(r"n\S*\s", word):
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise BenchError(f"device line continued on the next line: {line.strip()}")
            code, comment = re.split(r"\s\$", line, maxsplit=1) if re.search(r"\s\$", line) else (line, None)
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", code.lower()))
            if "delvtrand" in params:
                raise BenchError(f"device already has delvtrand: {line.strip()}")
            if "nfin" not in params or "l" not in params:
                raise BenchError(f"device without nfin or l: {line.strip()}")
            sigma = vt_sigma(spice_number(params["nfin"]), spice_number(params["l"]))
            line = f"{code.rstrip()} delvtrand={rng.normal(0.0, sigma):.6e}"
            if comment is not None:
                line += f" ${comment}"
            count += 1
        out.append(line)
    if not count:
        raise BenchError("the netlist holds no N device inside a subcircuit")
    return "\n".join(out) + "\n", count


def logical_lines(text):
    """Lists of the physical line indices of each line with its + continuations."""
    groups = []
    for index, line in enumerate(text.splitlines()):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def per_instance(cells, top):
    """The cells and the top with one copy of a cell for each instance of it in the top, named
    cell_instance, so that every instance draws its own offsets. A cell instanced once keeps its
    name. A cell that instances another cell, or an instance of a cell not in cells, raises."""
    cell_lines = cells.splitlines()
    definitions = {}
    current = None
    for index, line in enumerate(cell_lines):
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"garbled subcircuit line: {line.strip()}")
            current, start = words[1].lower(), index
        elif word == ".ends":
            if current is None:
                raise BenchError(f".ends outside a subcircuit: {line.strip()}")
            definitions[current] = (start, index)
            current = None
        elif current is not None and word.startswith("x"):
            raise BenchError(f"cell {current} instances a subcircuit, whose copies would share their draw")
    if current is not None:
        raise BenchError(f"cell {current} has no .ends")

    top_lines = top.splitlines()
    instances = []
    for group in logical_lines(top):
        words = " ".join(top_lines[index].lstrip("+") for index in group).split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            cell = words[-1].lower()
            if "=" in cell:
                raise BenchError(f"{words[0]} passes parameters to its cell")
            if cell not in definitions:
                raise BenchError(f"{words[0]} instances {words[-1]}, which the cells do not define")
            instances.append((group[-1], words[0].lower(), cell))
    repeated = {cell for _, _, cell in instances if sum(other == cell for _, _, other in instances) > 1}

    for index, instance, cell in instances:
        if cell in repeated:
            code, mark, comment = top_lines[index].partition("$")
            head, _, _ = code.rstrip().rpartition(" ")
            top_lines[index] = f"{head} {cell}_{instance}" + (f" {mark}{comment}" if mark else "")
    out = []
    copies = {}
    for cell in repeated:
        start, end = definitions[cell]
        copies[start] = (end, [(f"{cell}_{instance}", cell_lines[start + 1:end])
                               for _, instance, name in instances if name == cell])
    index = 0
    while index < len(cell_lines):
        if index in copies:
            end, bodies = copies[index]
            ports = cell_lines[index].split()[2:]
            for name, body in bodies:
                out += [" ".join([".subckt", name, *ports]), *body, f".ends {name}"]
            index = end + 1
        else:
            out.append(cell_lines[index])
            index += 1
    return "\n".join(out) + "\n", "\n".join(top_lines) + "\n"


# measurement

def crossings(time, wave, rising=True, level=0.0):
    """Interpolated times at which wave crosses level in one direction."""
    before, after = wave[:-1] - level, wave[1:] - level
    hits = np.nonzero((before < 0) & (after >= 0))[0] if rising else \
        np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[hits] / (before[hits] - after[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def differential(waves, pair):
    missing = [name for name in ("time", *pair) if name not in waves]
    if missing:
        raise BenchError("missing waves: " + " ".join(missing))
    time = np.asarray(waves["time"], dtype=float)
    wave = np.asarray(waves[pair[0]], dtype=float) - np.asarray(waves[pair[1]], dtype=float)
    if len(time) < 2 or len(time) != len(wave) or not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchError(f"garbled waves {pair[0]}, {pair[1]}")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not rise")
    return time, wave


def lane_cycles(waves, start):
    """Lane 0 rising crossings after start that open a whole measured cycle, and each lane's
    differential wave."""
    lanes = [differential(waves, pair) for pair in LANES]
    time = lanes[0][0]
    if time[-1] < (start + (MIN_CYCLES + 1) * LANE_PERIOD) * (1 - 1e-9):
        raise BenchError(f"the waves end at {time[-1] * 1e9:.3f} ns")
    for lane, (_, wave) in enumerate(lanes):
        rises = crossings(time, wave)
        rises = rises[rises >= start]
        if len(rises) < MIN_CYCLES + 1:
            raise StoppedLanes(f"lane {lane} crosses {len(rises)} times after {start * 1e9:.2f} ns")
    rises = crossings(time, lanes[0][1])
    return time, [wave for _, wave in lanes], rises[rises >= start]


def lane_spacing(waves, start):
    """Mean spacing of lanes 0 to 1, 1 to 2, 2 to 3 and 3 to the next cycle's 0 (s), and the
    mean lane period (s), from the rising differential crossings after start. Each step goes to
    the next lane's first crossing, so lanes out of order give spacings far from a quarter."""
    time, lanes, rises = lane_cycles(waves, start)
    edges = [crossings(time, wave) for wave in lanes]
    spacings = []
    for begin in rises:
        chain = [begin]
        for lane in (1, 2, 3, 0):
            later = edges[lane][edges[lane] > chain[-1]]
            if not len(later):
                break
            chain.append(later[0])
        else:
            spacings.append(np.diff(chain))
    if len(spacings) < MIN_CYCLES:
        raise BenchError(f"{len(spacings)} whole lane cycles after {start * 1e9:.2f} ns")
    return np.mean(spacings, axis=0), float(np.mean(np.diff(rises)))


def spacing_error(spacing, period):
    """Largest deviation (s) of the four spacings from a quarter of the period."""
    spacing = np.asarray(spacing, dtype=float)
    if spacing.shape != (4,) or not period > 0:
        raise BenchError("spacing needs four lane pairs and a period")
    return float(np.max(np.abs(spacing - period / 4)))


def lane_swings(waves, start):
    """Differential peak-to-peak swing of each lane (V), the mean over the measured cycles."""
    time, lanes, rises = lane_cycles(waves, start)
    swings = []
    for wave in lanes:
        cycles = []
        for begin, end in zip(rises, rises[1:]):
            part = wave[(time >= begin) & (time < end)]
            if len(part) < 4:
                raise BenchError("too few points in a lane cycle")
            cycles.append(np.max(part) - np.min(part))
        swings.append(float(np.mean(cycles)))
    return swings


def swing_spread(swings):
    """(largest / smallest - 1) of the lane swings, in percent."""
    swings = np.asarray(swings, dtype=float)
    if swings.shape != (4,) or not np.all(swings > 0):
        raise BenchError(f"lane swings {swings} are not four positive values")
    return float((np.max(swings) / np.min(swings) - 1) * 100)


def duty_error(waves, start):
    """(T_high - T_low) / 2 of ckp - ckn (s), the mean over the whole clock cycles after start."""
    time, clock = differential(waves, CLOCK)
    if time[-1] < (start + (MIN_CYCLES + 1) * LANE_PERIOD) * (1 - 1e-9):
        raise BenchError(f"the waves end at {time[-1] * 1e9:.3f} ns")
    rises = crossings(time, clock)
    rises = rises[rises >= start]
    falls = crossings(time, clock, rising=False)
    if len(rises) < 2 * MIN_CYCLES + 1:
        raise StoppedLanes(f"the clock crosses {len(rises)} times after {start * 1e9:.2f} ns")
    highs = []
    for begin, end in zip(rises, rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise BenchError(f"the clock falls {len(fall)} times in the cycle at {begin * 1e9:.3f} ns")
        highs.append(fall[0] - begin)
    period = np.mean(np.diff(rises))
    high = np.mean(highs)
    return float((high - (period - high)) / 2)


def clock_period(waves, start):
    """Mean period (s) of ckp - ckn after start."""
    time, clock = differential(waves, CLOCK)
    rises = crossings(time, clock)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise StoppedLanes(f"the clock crosses {len(rises)} times after {start * 1e9:.2f} ns")
    return float(np.mean(np.diff(rises)))


def seed_figures(waves, start):
    """Figures of one seed. A seed whose lanes or clock stop keeps what was measured and the
    reason under "stopped"."""
    figures = {}
    try:
        figures["duty_error_ps"] = duty_error(waves, start) * 1e12
        figures["clock_period_ps"] = clock_period(waves, start) * 1e12
        spacing, period = lane_spacing(waves, start)
        swings = lane_swings(waves, start)
        ratio = period * 1e12 / figures["clock_period_ps"]
        if abs(ratio / 2 - 1) > DIVIDE_TOLERANCE:
            raise StoppedLanes(f"the lanes run at 1/{ratio:.3f} of the clock")
    except StoppedLanes as error:
        figures["stopped"] = str(error)
        return figures
    figures.update(spacing_ps=[float(value * 1e12) for value in spacing],
                   lane_period_ps=period * 1e12,
                   spacing_error_ps=spacing_error(spacing, period) * 1e12,
                   swings_mv=[value * 1e3 for value in swings],
                   swing_spread_pct=swing_spread(swings))
    return figures


def summary(by_seed):
    """Worst figures over the seeds and the seed of each. Where any seed's lanes stopped,
    spacing and swing are left out, since the worst seed has no figure."""
    if not by_seed:
        raise BenchError("no seed to sum up")
    stopped = sorted(seed for seed, figures in by_seed.items() if "stopped" in figures)
    running = {seed: figures for seed, figures in by_seed.items() if seed not in stopped}
    far = [seed for seed, figures in by_seed.items() if "clock_period_ps" in figures
           and abs(figures["clock_period_ps"] * 2e-12 / LANE_PERIOD - 1) > PERIOD_TOLERANCE]
    if far:
        raise BenchError("clock period more than 2% from 166.67 ps at seeds " + " ".join(map(str, far)))
    result = {}
    if not stopped:
        result["spacing_seed"], result["spacing_error_ps"] = worst(running, "spacing_error_ps")
        result["swing_seed"], result["swing_spread_pct"] = worst(running, "swing_spread_pct")
    clocked = {seed: figures for seed, figures in by_seed.items() if "duty_error_ps" in figures}
    if len(clocked) == len(by_seed):
        result["duty_seed"], duty = worst(clocked, "duty_error_ps")
        result["duty_error_ps"] = abs(duty)
    if running:
        periods = [figures["lane_period_ps"] for figures in running.values()]
        result["lane_period_min_ps"], result["lane_period_max_ps"] = min(periods), max(periods)
    result["seeds"] = len(by_seed)
    result["stopped_seeds"] = len(stopped)
    if stopped:
        result["first_stopped_seed"] = stopped[0]
    return result


def systematic_spacing(nominal):
    """Spacing error (ps) of the run with no mismatch. A stopped or garbled run raises, because
    this figure has no worst seed to fall back on."""
    if "stopped" in nominal:
        raise BenchError(f"the run with no mismatch stopped: {nominal['stopped']}")
    if not abs(nominal.get("clock_period_ps", float("nan")) * 2e-12 / LANE_PERIOD - 1) <= PERIOD_TOLERANCE:
        raise BenchError(f"the run with no mismatch has a clock period of {nominal.get('clock_period_ps')} ps")
    value = nominal.get("spacing_error_ps")
    if not isinstance(value, float) or not math.isfinite(value):
        raise BenchError(f"the run with no mismatch gave no spacing error: {value!r}")
    return value


def worst(by_seed, key):
    """The seed with the largest magnitude of a figure, and that figure."""
    if not by_seed:
        raise BenchError("no seed to pick from")
    values = {seed: figures[key] for seed, figures in by_seed.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{key} is not a number at some seed")
    seed = max(sorted(values), key=lambda item: abs(values[item]))
    return seed, values[seed]


# decks

def code_drivers(name, code, width):
    """Code lines, each held by a kit inverter; a bit of 0 ramps its input with the supply."""
    lines = []
    for bit in range(width):
        source = "0" if (code >> bit) & 1 else "pwl 0 0 100p {vdd}"
        lines.append(f"V{name}{bit} {name}{bit}_in 0 {source}")
        lines.append(f"X{name}{bit} 0 vdd {name}{bit}_in {name}{bit} INVx1_ASAP7_75t_R")
    return lines


def stop_time():
    # a deck up to PERIOD_TOLERANCE slow must still give lane 3 its last rise
    return SETTLE + (MIN_CYCLES + 1) * LANE_PERIOD * (1 + PERIOD_TOLERANCE)


def write_seed(folder, header, netlist_text, top_text, kit_text, band, fine, seed):
    """One seed's run folder; seed None writes the cells as they are, with no mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    cells, count = (netlist_text, 0) if seed is None else with_mismatch(netlist_text, seed)
    (folder / "hdr.sp").write_text(f".include {Path(header).resolve()}\n")
    (folder / "cells.sp").write_text(cells)
    (folder / "kit.sp").write_text(kit_text)
    (folder / "top.sp").write_text(top_text)
    codes = code_drivers("band", band, 7) + code_drivers("fine", fine, 9) + code_drivers("trim", TRIM_CODE, 4)
    (folder / "codes.sp").write_text("\n".join(codes) + "\n")
    for deck in ("bias_op.sp", "phases_tb.sp"):
        shutil.copy(HERE / deck, folder / deck)
    return count


def ngspice(folder, deck):
    """Run one deck in its folder; the log text and the CPU seconds. An error in the log raises."""
    log_path = folder / Path(deck).with_suffix(".log").name
    try:
        with open(log_path, "w") as log:
            returncode, cpu = spice_run.run_counted(["ngspice", "-b", deck], folder, log, RUN_LIMIT_S)
    except spice_run.RunTimeout:
        raise BenchError(f"{folder.name}/{deck}: ngspice ran past {RUN_LIMIT_S} s") from None
    text = log_path.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if ERROR_PATTERN.search(line) and "warning" not in line.lower()]
    if returncode or problems:
        raise BenchError(f"{folder.name}/{deck}: ngspice exit {returncode}: " + "; ".join(problems[:3]))
    return text, cpu


def bias_start(text):
    """Node voltages of the bias block from the bias deck's log, named as in the lane deck
    ({"v(xtop.vbn)": volts, "v(xtop.xbias.ng)": volts, ...})."""
    found = re.findall(r"(?m)^(vbn|xbias\.\w+) = (\S+)$", text)
    names = [name for name, _ in found]
    if names.count("vbn") != 1:
        raise BenchError(f"the bias deck printed vbn {names.count('vbn')} times")
    if len(names) == 1 or len(set(names)) != len(names):
        raise BenchError("the bias deck printed no node of the bias block, or one twice")
    nodes = {f"v(xtop.{name})": spice_number(value) for name, value in found}
    vbn = nodes["v(xtop.vbn)"]
    if not 0 <= vbn < 0.8:
        raise BenchError(f"the bias deck gave vbn = {vbn:.4g} V")
    return nodes


def run_deck(nodes):
    """The lane deck's start and analysis: every bias node at its operating point, and waves
    kept from the settling time on."""
    # the 500 fF bias filter takes about 10 ns to charge through the mirror, so the whole bias
    # block starts at its operating point. en still lags the supply ramp by about 0.2 ns and
    # holds the block off, so vbn dips to 0.30 V, against 0.26 V with vbn alone set.
    start = " ".join(f"{name}={value:.6g}" for name, value in nodes.items())
    return f".ic {start}\n.tran {STEP:.9g} {stop_time():.9g} {SETTLE - 2 * STEP:.9g} {STEP:.9g}\n"


def run_seed(folder):
    """Run one seed's bias and lane decks; the lane waves, the start of vbn and the CPU seconds
    of both."""
    text, bias_cpu = ngspice(folder, "bias_op.sp")
    nodes = bias_start(text)
    vbn = nodes["v(xtop.vbn)"]
    (folder / "run.sp").write_text(run_deck(nodes))
    raw = folder / "phases.raw"
    if raw.exists():
        raw.unlink()
    _, cpu = ngspice(folder, "phases_tb.sp")
    if not raw.exists():
        raise BenchError(f"{folder.name}: ngspice wrote no waves")
    try:
        waves = rawfile.read(raw)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None
    if waves["time"][-1] < stop_time() * (1 - 1e-6):
        raise BenchError(f"{folder.name}: the run ended at {waves['time'][-1] * 1e9:.3f} ns")
    return waves, vbn, bias_cpu + cpu


def measure_seed(folder):
    waves, vbn, cpu = run_seed(folder)
    try:
        figures = seed_figures(waves, SETTLE)
    except BenchError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    figures.update(vbn_start_v=vbn, cpu_s=cpu)
    return figures


# dco code

def period_estimate(points, target=TARGET_HZ):
    """Band (a real number) whose fine 256 runs at target, from the measured bands ({band: Hz}).
    The period is close to linear in the band code: two points give the line through the two
    nearest the target period, one point gives the line of dco_points.default_guess through it."""
    if not points or not all(value > 0 for value in points.values()):
        raise BenchError(f"no measured band to estimate from: {points}")
    period = 1 / target
    if len(points) == 1:
        (band, frequency), = points.items()
        return ((1 + BAND_SLOPE * band) * frequency / target - 1) / BAND_SLOPE
    nearest = sorted(points, key=lambda band: (abs(1 / points[band] - period), band))[:2]
    (low, high) = sorted(nearest)
    rise = 1 / points[high] - 1 / points[low]
    if not rise > 0:
        raise BenchError(f"band {high} is not slower than band {low}")
    return low + (period - 1 / points[low]) * (high - low) / rise


def nearest_band(measure, first):
    """Band whose fine 256 is nearest 6 GHz; measure(bands) returns {band: Hz} of the bands asked
    for and of every band measured before. Each round measures the band nearest the estimate and,
    once the estimate redone with it still points there, its neighbour towards 6 GHz."""

    def checked(bands):
        points = measure(bands)
        bad = {band: value for band, value in points.items() if not (math.isfinite(value) and value > 0)}
        if bad or not all(band in points for band in bands):
            raise BenchError(f"bands {sorted(bands)} measured as {bad or points}")
        return points

    points = checked([first])
    for _ in range(SEARCH_ROUNDS):
        band = nearest_estimate(points)
        points = checked([band])
        # the first estimate takes the slope of dco_points.default_guess, which put it 7 and 10
        # bands short at ff (wire scales 1 and 2, transistors, main at commit f20f8a1), so its
        # neighbour is measured only once the line through both points agrees
        again = nearest_estimate(points)
        if again != band and again not in points:
            band = again
            points = checked([band])
        other = band + 1 if points[band] > TARGET_HZ else band - 1
        if not 0 <= other <= dco_points.BAND_TOP:
            break
        points = checked([other])
        fast, slow = sorted((band, other))
        if points[fast] >= TARGET_HZ >= points[slow]:
            return fast if points[fast] - TARGET_HZ <= TARGET_HZ - points[slow] else slow
    raise BenchError(f"no band brackets 6 GHz after {SEARCH_ROUNDS} rounds: "
                     + ", ".join(f"{band} at {value / 1e9:.3f} GHz" for band, value in sorted(points.items())))


def nearest_estimate(points):
    return min(max(int(round(period_estimate(points))), 0), dco_points.BAND_TOP)


def dco_code(header, netlist, folder, workers):
    """Band nearest 6 GHz at fine 256 on the oscillator deck at 50 points a 6 GHz cycle, then the
    fine code from the slope between two codes."""
    points = {}

    def measure(bands):
        new = [band for band in bands if band not in points]
        runs = []
        for band in new:
            near = min(points, key=lambda known: abs(known - band)) if points else None
            guess = dco_points.default_guess(band) * FIRST_GUESS_SHARE if near is None else \
                points[near]["f"] * (1 + BAND_SLOPE * near) / (1 + BAND_SLOPE * band)
            runs.append(lambda band=band, guess=guess: dco_points.run_point(
                header, netlist, folder, band, dco_points.FINE_MIDDLE, None, guess, SEARCH_STEP))
        points.update(zip(new, spice_run.side_by_side(runs, workers)))
        return {band: point["f"] for band, point in points.items()}

    first = int(round((dco_points.default_guess(0) / TARGET_HZ - 1) / BAND_SLOPE))
    band = nearest_band(measure, first)

    # the fine pair keeps the oscillator deck's own step: at 50 points it read the ring slow and
    # put the whole deck 0.12% faster (tt, band 35, fine 239 against 229)
    low, high = spice_run.side_by_side(
        [lambda code=code: dco_points.run_point(header, netlist, folder, band, code, None, points[band]["f"])
         for code in (FINE_LOW, FINE_HIGH)], workers)
    slope = (high["f"] - low["f"]) / (FINE_HIGH - FINE_LOW)
    if not slope > 0:
        raise BenchError(f"the fine bank does not raise the frequency at band {band}")
    fine = int(round(FINE_LOW + (TARGET_HZ - low["f"]) / slope))
    if not 0 <= fine <= dco_points.FINE_TOP:
        raise BenchError(f"6 GHz needs fine code {fine} at band {band}")
    cpu = sum(point["cpu_s"] for point in points.values()) + low["cpu_s"] + high["cpu_s"]
    estimate = low["f"] + (fine - FINE_LOW) * slope
    return band, fine, estimate, cpu, len(points) + 2


def bench(header, netlist, folder, workers, band=None, fine=None, seeds=SEEDS, top=TOP):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, top):
        if not path or not Path(path).is_file():
            raise BenchError(f"no file {path}")
    netlist_text, top_text = per_instance(flattened(netlist), Path(top).read_text())
    with_mismatch(netlist_text, min(seeds))
    search_cpu = 0.0
    search_runs = 0
    estimate = float("nan")
    if band is None or fine is None:
        band, fine, estimate, search_cpu, search_runs = dco_code(header, netlist, folder / "dco", workers)

    kit_text = kitcells.extract(KIT_CELLS)
    folders = {seed: folder / f"seed{seed:02d}" for seed in seeds}
    devices = [write_seed(path, header, netlist_text, top_text, kit_text, band, fine, seed)
               for seed, path in folders.items()]
    write_seed(folder / "nominal", header, netlist_text, top_text, kit_text, band, fine, None)
    runs = [lambda path=path: measure_seed(path) for path in [folder / "nominal", *folders.values()]]
    nominal, *results = spice_run.side_by_side(runs, workers)
    by_seed = dict(zip(folders, results))
    (folder / "phases.json").write_text(json.dumps(
        {"band": band, "fine": fine, "estimate_hz": estimate, "nominal": nominal, "seeds": by_seed}, indent=1) + "\n")
    figures = summary(by_seed)
    figures["systematic_spacing_ps"] = systematic_spacing(nominal)
    figures.update(devices=devices[0], band=band, fine=fine, search_runs=search_runs, search_cpu_s=search_cpu,
                   cpu_s=search_cpu + nominal["cpu_s"] + sum(result["cpu_s"] for result in results))
    return figures, {seed: result["stopped"] for seed, result in by_seed.items() if "stopped" in result}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, help="skip the search and use this band")
    parser.add_argument("--fine", type=int, help="and this fine code")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    args = parser.parse_args()
    if not args.dir:
        print("phases bench: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    workers = max(1, min(WORKERS, int(os.environ.get("PHASES_WORKERS", WORKERS))))
    try:
        figures, stopped = bench(args.header, args.netlist, args.dir, workers, args.band, args.fine, args.seeds)
    except (BenchError, dco_points.PointError, OSError, ValueError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        return 1
    # every run finished, so stopped lanes are a result: the spacing and swing rows then find
    # no figure and fail
    for seed, reason in stopped.items():
        print(f"phases bench: seed {seed} stopped ({reason}), spacing and swing not printed", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
