#!/usr/bin/env python3
"""Power of the analog blocks from one transistor run of the loaded loop at the code nearest 6 GHz,
each block instance on its own supply source, and the logic's power from OpenSTA on the routed
netlist and parasitics of the OpenROAD flow. The codes are held by kit inverters, so the loop is
open and the detector's decisions load only the logic's input.

The routed result is the flow bench's own (benches/flow/flow_bench.py), kept under build/flow for
the current inputs. This bench runs the flow only when that result is not there yet, and a flow
bench that starts later reads it.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), or by hand
with --header, --netlist and --dir.
"""

import argparse
import math
import os
import re
import resource
import string
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import dco_points  # noqa: E402
import kitcells  # noqa: E402
import loop_blocks  # noqa: E402
import rawfile  # noqa: E402
import spice_run  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_power  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "flow"))
import flow_bench  # noqa: E402

TOP = ROOT / "blocks" / "pll_top.sp"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

DCO_TARGET = 6.0e9
REFERENCE_PERIOD = 4e-9
DIVIDE = 24
TRIM = 8
# 100 points a 6 GHz cycle, the step of the lock bench and the dco points
MAX_STEP = 1 / DCO_TARGET / 100
FIRST_REFERENCE = 1e-9
RESET_RELEASE = 2e-9
# at tt every supply's power agrees within 0.1% from one divider cycle to the next once 10 ns
# have passed, and three divider cycles after that are averaged
SETTLE = 10e-9
CYCLES = 3
STOP = SETTLE + (CYCLES + 1.5) * REFERENCE_PERIOD
RUN_LIMIT_S = 1800
SEARCH_LIMIT = 6
BLOCKS = ("bias", "dco", "c2d", "cml_div", "cml_buf", "tspc_div", "bbpd")
# the detector works on reference edges and is averaged over reference cycles, every other block
# over divider cycles, each a whole number of its own clock's cycles
REFERENCE_TIMED = ("bbpd",)
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector|singular", re.IGNORECASE)

DECK = Path(__file__).resolve().parent / "power_tb.sp"


class BenchError(RuntimeError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_top(text):
    """The loop top with every block instance on its own supply node vdd_<instance>.

    Returns the subcircuit pll_top_split, its port list and {instance: cell}. Every instance
    must take vdd as its first node, and nothing else may touch vdd, so that each supply's
    current is exactly its block's."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt pll_top ")]
    if len(heads) != 1:
        raise BenchError(f"the loop top defines pll_top {len(heads)} times")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise BenchError("pll_top has no .ends")
    ports = lines[head].split()[2:]
    if ports.count("vdd") != 1:
        raise BenchError("pll_top must have exactly one vdd port")

    instances = {}
    body = []
    for line in lines[head + 1:ends[0]]:
        fields = line.split()
        if fields[0][0].lower() == "x":
            if len(fields) < 4 or fields[1] != "vdd":
                raise BenchError(f"block instance {fields[0]} does not take vdd first")
            if "vdd" in fields[2:]:
                raise BenchError(f"block instance {fields[0]} takes vdd twice")
            name = fields[0].lower()
            if name in instances:
                raise BenchError(f"block instance {fields[0]} repeats")
            instances[name] = fields[-1].lower()
            fields[1] = f"vdd_{name}"
        elif "vdd" in fields:
            raise BenchError(f"{fields[0]} in pll_top touches vdd, which has no block of its own")
        body.append(" ".join(fields))
    if not instances:
        raise BenchError("pll_top has no block instance")
    unknown = sorted(set(instances.values()) - set(BLOCKS))
    missing = sorted(set(BLOCKS) - set(instances.values()))
    if unknown or missing:
        raise BenchError(f"pll_top blocks differ from the bench's: extra {unknown}, missing {missing}")

    supplies = [f"vdd_{name}" for name in instances]
    index = ports.index("vdd")
    split_ports = ports[:index] + supplies + ports[index + 1:]
    subcircuit = [f".subckt pll_top_split {' '.join(split_ports)}", *body, ".ends"]
    return "\n".join(subcircuit), split_ports, instances


def code_drivers(band, fine, trim):
    """Each code and trim input held by a kit inverter, its input ramping with the supply."""
    if not (0 <= band <= dco_points.BAND_TOP and 0 <= fine <= dco_points.FINE_TOP and 0 <= trim <= 15):
        raise BenchError(f"code out of range: band {band}, fine {fine}, trim {trim}")
    lines = []
    for prefix, value, width in (("band", band, 7), ("fine", fine, 9), ("trim", trim, 4)):
        for bit in range(width):
            source = "0" if (value >> bit) & 1 else "pwl 0 0 500p {vdd}"
            lines.append(f"V{prefix}{bit} {prefix}{bit}_in 0 {source}")
            lines.append(f"X{prefix}{bit} 0 vdd {prefix}{bit}_in {prefix}{bit} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def deck_text(header, netlist, kit, band, fine, raw):
    subcircuit, ports, instances = split_top(TOP.read_text())
    supplies = [f"V{name} vdd_{name} 0 pwl 0 0 500p {{vdd}}" for name in instances]
    vectors = ["v(ref)", "v(fdiv)", "v(xtop.ring)"]
    vectors += [f"v(vdd_{name})" for name in instances] + [f"i(v{name})" for name in instances]
    nodes = ["0" if port == "vss" else port for port in ports]
    text = string.Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, kit=kit, top=subcircuit, supplies="\n".join(supplies),
        release=f"{RESET_RELEASE:.6g}", release_end=f"{RESET_RELEASE + 20e-12:.6g}",
        codes=code_drivers(band, fine, TRIM), first=f"{FIRST_REFERENCE:.6g}",
        half=f"{REFERENCE_PERIOD / 2 - 20e-12:.6g}", period=f"{REFERENCE_PERIOD:.6g}",
        ports=" ".join(nodes), osdi=OSDI, vectors=" ".join(vectors), step=f"{MAX_STEP:.6g}",
        stop=f"{STOP:.6g}", raw=raw)
    return text, instances


def crossings(time, voltage, level):
    """Rising crossings of level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise BenchError("time and voltage must be arrays of equal length, two points at least")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    above = voltage >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_window(edges, after, cycles):
    """From the first edge at or after `after` to the edge `cycles` later."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges >= after]
    if cycles < 1 or later.size < cycles + 1:
        raise BenchError(f"{later.size} edges after {after:.3e} s, {cycles + 1} needed")
    return float(later[0]), float(later[cycles])


def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a supply source from start to stop, in W.

    ngspice counts a source's current from its positive node through the source, so a source
    that delivers power carries a negative current. A source that takes power in is an error."""
    time = np.asarray(time, dtype=float)
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    if time.shape != power.shape or time.size < 2:
        raise BenchError("time, voltage and current must be arrays of equal length")
    if not np.all(np.isfinite(power)):
        raise BenchError("the supply waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    energy = float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)
    mean = energy / (stop - start)
    if not mean > 0:
        raise BenchError(f"the supply takes in {-mean:.4e} W, so its current has the wrong sign")
    return mean


def block_powers(vectors, instances, vdd, cycles=CYCLES, settle=SETTLE):
    """Each block's mean supply power in mW, summed over its instances, and the run's checks."""
    time = vectors["time"]
    half = vdd / 2
    divider = crossings(time, vectors["v(fdiv)"], half)
    reference = crossings(time, vectors["v(ref)"], half)
    ring = crossings(time, vectors["v(xtop.ring)"], half)
    windows = {"divider": cycle_window(divider, settle, cycles),
               "reference": cycle_window(reference, settle, cycles)}

    # the divider must run at one edge for every 24 ring cycles
    start, stop = windows["divider"]
    ring_cycles = int(np.count_nonzero((ring >= start) & (ring < stop)))
    if abs(ring_cycles - DIVIDE * cycles) > 1:
        raise BenchError(f"{ring_cycles} ring cycles in {cycles} divider cycles, {DIVIDE * cycles} expected")
    inside = ring[(ring >= start) & (ring <= stop)]
    dco_hz = (inside.size - 1) / (inside[-1] - inside[0])

    powers = {block: 0.0 for block in BLOCKS}
    for name, cell in instances.items():
        key = f"i(v{name})"
        if key not in vectors or f"v(vdd_{name})" not in vectors:
            raise BenchError(f"the run wrote no supply of {name}")
        start, stop = windows["reference" if cell in REFERENCE_TIMED else "divider"]
        watts = average_power(time, vectors[f"v(vdd_{name})"], vectors[key], start, stop)
        powers[cell] += watts * 1e3
    return powers, dco_hz


def log_errors(text):
    return [line.strip() for line in text.splitlines()
            if ERROR_PATTERN.search(line) and not line.lower().lstrip().startswith("warning")]


def run_deck(deck, folder, stop):
    log_path = deck.with_suffix(".log")
    raw = deck.with_suffix(".raw")
    try:
        with open(log_path, "w") as stream:
            returncode, cpu = spice_run.run_counted(["ngspice", "-b", deck.name], folder, stream, RUN_LIMIT_S)
    except spice_run.RunTimeout:
        raise BenchError(f"{deck.name}: ngspice ran past {RUN_LIMIT_S} s") from None
    errors = log_errors(log_path.read_text(errors="replace"))
    if returncode != 0 or errors:
        raise BenchError(f"{deck.name} failed (exit {returncode}): " + "; ".join(errors[:3]))
    if not raw.is_file():
        raise BenchError(f"{deck.name} wrote no raw file")
    vectors = rawfile.read(raw)
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{deck.name} ended at {vectors['time'][-1]:.4e} s of {stop:.4e} s")
    return vectors, cpu


def next_band(points, target=DCO_TARGET):
    """The next band to measure at fine 256, from the period's near-linear law in the band code,
    or None when two neighbouring bands bracket the target."""
    bands = sorted(points)
    for band in bands:
        if band + 1 in points and points[band] >= target >= points[band + 1]:
            return None
    if len(bands) == 1:
        band = bands[0]
        slope = 0.0268 / (1 + 0.0268 * band) / points[band]
    else:
        # the two measured bands nearest the target
        near = sorted(bands, key=lambda b: abs(1 / points[b] - 1 / target))[:2]
        low, high = sorted(near)
        band = near[0]
        slope = (1 / points[high] - 1 / points[low]) / (high - low)
    if not slope > 0:
        raise BenchError("the band's period does not rise with the code")
    estimate = band + (1 / target - 1 / points[band]) / slope
    choice = min(max(int(round(estimate)), 0), dco_points.BAND_TOP)
    if choice in points:
        # the nearest band is measured, so its neighbour across the target closes the bracket
        choice += 1 if points[choice] > target else -1
    if not 0 <= choice <= dco_points.BAND_TOP or choice in points:
        raise BenchError(f"no band brackets {target / 1e9:.3f} GHz")
    return choice


def fine_code(f_middle, f_other, other, target=DCO_TARGET):
    """The fine code nearest the target, linear between fine 256 and another code."""
    slope = (f_other - f_middle) / (other - dco_points.FINE_MIDDLE)
    if not slope > 0:
        raise BenchError("the fine bank does not raise the frequency")
    code = dco_points.FINE_MIDDLE + (target - f_middle) / slope
    return min(max(int(round(code)), 0), dco_points.FINE_TOP)


def find_code(header, netlist, folder):
    """Band and fine code nearest 6 GHz at the header's corner and wire scale, from DCO runs
    loaded by the converter (dco_points.run_point)."""
    points = {}
    cpu = 0.0
    band = int(round((11.2e9 / DCO_TARGET - 1) / 0.0268))
    for _ in range(SEARCH_LIMIT):
        point = dco_points.run_point(header, netlist, folder, band, dco_points.FINE_MIDDLE)
        cpu += point["cpu_s"]
        points[band] = point["f"]
        band = next_band(points)
        if band is None:
            break
    else:
        raise BenchError(f"no band brackets 6 GHz after {SEARCH_LIMIT} runs")
    band = min(points, key=lambda b: abs(points[b] - DCO_TARGET))
    other = dco_points.FINE_MIDDLE + (128 if points[band] < DCO_TARGET else -128)
    point = dco_points.run_point(header, netlist, folder, band, other, guess_hz=points[band])
    cpu += point["cpu_s"]
    fine = fine_code(points[band], point["f"], other)
    return band, fine, cpu


def analog(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = loop_blocks.header_param(Path(header).read_text(), "vdd")
    except loop_blocks.BlockError as error:
        raise BenchError(str(error)) from None
    band, fine, search_cpu = find_code(header, netlist, folder / "dco")

    kit = folder / "kit.sp"
    kit.write_text(kitcells.extract(KIT_CELLS))
    deck = folder / "power.sp"
    text, instances = deck_text(Path(header).resolve(), Path(netlist).resolve(), kit.resolve(),
                                band, fine, "power.raw")
    deck.write_text(text)
    vectors, run_cpu = run_deck(deck, folder, STOP)
    powers, dco_hz = block_powers(vectors, instances, vdd)
    return {"powers": powers, "band": band, "fine": fine, "dco_hz": dco_hz,
            "search_cpu": search_cpu, "run_cpu": run_cpu}


def own_cpu():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give --header, --netlist and --dir, or run under signoff")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"power: no file {path}", file=sys.stderr)
            return 1
    folder = Path(args.dir).resolve()

    try:
        result = analog(args.header, args.netlist, folder / "analog")
        work, record = flow_bench.routed()
        results = flow_bench.stage_dirs(work)["results"]
        logic = logic_power.routed_power(folder / "logic", results / "6_final.v", results / "6_final.spef")
    except (BenchError, dco_points.PointError, rawfile.RawFileError, logic_power.LogicError,
            flow_bench.FlowError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    state = "read from" if record["reused"] else "built in"
    print(f"routed logic {state} {work}")
    blocks = {f"{block}_mw": result["powers"][block] for block in BLOCKS}
    blocks["logic_mw"] = logic["total_mw"]
    figures = {"total_mw": sum(blocks.values()), **blocks,
               "dco_ghz": result["dco_hz"] / 1e9, "band": result["band"], "fine": result["fine"],
               "logic_annotated_pct": logic["annotated_pct"],
               "run_cpu_s": result["run_cpu"], "search_cpu_s": result["search_cpu"], "cpu_s": own_cpu()}
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"power: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
