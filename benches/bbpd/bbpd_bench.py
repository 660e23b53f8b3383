#!/usr/bin/env python3
"""Offset, resolution, clock-to-early delay, kickback and power of the bang-bang phase detector."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import corner  # noqa: E402
import crossing as corner_crossing  # noqa: E402
import spice_run  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 20e-12
SETTLE = 1.9e-9
CONDITIONS = [("tt", 25), ("tt", -40), ("tt", 125),
              ("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125)]
FATAL = re.compile(r"error|abort|singular|timestep too small|no such|unknown|not found",
                   re.IGNORECASE)
STALL = re.compile(r"timestep too small", re.IGNORECASE)
STEP_RETRIES = (1.0, 0.95, 0.9)
CHECK_MARGINS = (0.1e-12, 0.2e-12, 0.4e-12)


class BenchError(RuntimeError):
    pass


def crossing(time, wave, level, rising, after, before=None):
    """First interpolated crossing of level in the given direction after a time, or None."""
    start = np.searchsorted(time, after)
    stop = len(time) if before is None else np.searchsorted(time, before)
    a, b = wave[start:stop - 1], wave[start + 1:stop]
    if rising:
        hits = np.nonzero((a < level) & (b >= level))[0]
    else:
        hits = np.nonzero((a > level) & (b <= level))[0]
    if not len(hits):
        return None
    i = start + hits[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


class Bench:
    def __init__(self, run, header, netlist, vdd, tag, maxstep):
        self.run = Path(run).resolve()
        self.run.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        self.vdd = float(vdd)
        self.tag = tag
        self.kit = self.run / "kit.sp"
        if not self.kit.exists():
            cells = subprocess.run(
                [sys.executable, str(ROOT / "benches" / "lib" / "kitcells.py"),
                 "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"],
                check=True, capture_output=True, text=True).stdout
            self.kit.write_text(cells)
        self.template = (HERE / "bbpd_tb.sp").read_text()
        self.maxstep = maxstep
        self.count = 0
        self.retries = 0

    @classmethod
    def at_corner(cls, run, name, temp, maxstep, wire_scale, vdd=None, res_scale=None, cap_scale=None):
        """A bench on blocks/bbpd.sp with a header written for one corner."""
        run = Path(run).resolve()
        run.mkdir(parents=True, exist_ok=True)
        vdd = float(corner.corner(name)["vdd"] if vdd is None else vdd)
        tag = f"{name}_{int(temp)}_{int(round(vdd * 1000))}"
        if res_scale is not None or cap_scale is not None:
            # no dot in the tag, because each run's files are named by swapping the stem's suffix
            tag += f"_r{int(round(res_scale * 100))}_c{int(round(cap_scale * 100))}"
        header = run / f"hdr_{tag}.sp"
        header.write_text(corner.header(name, temp=temp, wire_scale=wire_scale, vdd=vdd,
                                        res_scale=res_scale, cap_scale=cap_scale))
        netlist = run / "cells.sp"
        netlist.write_text(f".include {ROOT / 'blocks' / 'bbpd.sp'}\n")
        return cls(run, header, netlist, vdd, tag, maxstep)

    def simulate(self, offsets):
        """Run one deck with a divider edge offset (s) for each reference cycle."""
        self.count += 1
        stem = self.run / f"{self.tag}_{self.count:03d}"
        points = [(0.0, self.vdd)]
        for k, offset in enumerate(offsets):
            rise = FIRST_EDGE + k * PERIOD + offset
            fall = rise + PERIOD / 2
            # the kit inverter turns the source's falling edge into the rising port edge
            points += [(rise - EDGE / 2, self.vdd), (rise + EDGE / 2, 0.0),
                       (fall - EDGE / 2, 0.0), (fall + EDGE / 2, self.vdd)]
        pwl = " ".join(f"{t * 1e12:.4f}p {v:.4f}" for t, v in points)
        stop = FIRST_EDGE + len(offsets) * PERIOD - 0.05e-9
        # the kit's cards can stall the time step at one step cap and run at a slightly smaller one
        for attempt, factor in enumerate(STEP_RETRIES):
            deck = (self.template
                    .replace("@HEADER@", str(self.header))
                    .replace("@KIT@", str(self.kit))
                    .replace("@NETLIST@", str(self.netlist))
                    .replace("@REFDELAY@", f"{(FIRST_EDGE - EDGE / 2) * 1e12:.4f}p")
                    .replace("@DIVPWL@", pwl)
                    .replace("@STOP@", f"{stop * 1e9:.4f}n")
                    .replace("@MAXSTEP@", f"{self.maxstep * factor * 1e12:.3f}p")
                    .replace("@OUT@", str(stem) + ".dat"))
            deck_path = stem.with_suffix(".sp")
            deck_path.write_text(deck)
            log = stem.with_suffix(".log")
            with open(log, "w") as handle:
                returncode, _ = spice_run.run_counted(["ngspice", "-b", str(deck_path)], self.run, handle)
            text = log.read_text()
            bad = [line for line in text.splitlines() if FATAL.search(line)]
            if bad and STALL.search(text) and attempt + 1 < len(STEP_RETRIES):
                self.retries += 1
                continue
            if returncode or bad:
                raise BenchError(f"{log}: ngspice failed: {bad[:3] or returncode}")
            break
        data_path = stem.with_suffix(".dat")
        if not data_path.exists():
            raise BenchError(f"{log}: no waveform written")
        data = np.loadtxt(data_path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 10 or data[-1, 0] < stop * 0.999:
            raise BenchError(f"{data_path}: run stopped early or garbled")
        return self.analyse(data, offsets)

    def analyse(self, data, offsets):
        if not np.all(np.isfinite(data)):
            raise BenchError(f"{self.tag}: the waveforms hold NaN or infinity")
        time, ref, div, early, current = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
        dp, dm = data[:, 5], data[:, 6]
        half = self.vdd / 2
        cycles = []
        for k, offset in enumerate(offsets):
            nominal = FIRST_EDGE + k * PERIOD
            t_ref = crossing(time, ref, half, True, nominal - 0.2e-9, nominal + 0.2e-9)
            t_div = crossing(time, div, half, True, nominal + offset - 0.2e-9,
                             nominal + offset + 0.2e-9)
            if t_ref is None or t_div is None:
                raise BenchError(f"{self.tag}: no ref or div edge in cycle {k}")
            before = sample(time, early, t_ref - 5e-12)
            end = min(t_ref + PERIOD, time[-1])
            window = (time >= t_ref + SETTLE) & (time <= end)
            low, high = early[window].min(), early[window].max()
            if high < 0.1 * self.vdd:
                decision = False
            elif low > 0.9 * self.vdd:
                decision = True
            else:
                decision = None
            delay = None
            if decision is not None and (before > half) != decision:
                edge = crossing(time, early, half, decision, t_ref, t_ref + SETTLE)
                delay = None if edge is None else edge - t_ref
            kick = np.abs(div[(time >= t_ref - 20e-12) & (time <= t_ref + 200e-12)]
                          - sample(time, div, t_ref - 20e-12)).max()
            kick_inner = max(
                np.abs(wave[(time >= t_ref - 20e-12) & (time <= t_ref + 200e-12)]
                       - sample(time, wave, t_ref - 20e-12)).max() for wave in (dp, dm))
            cycles.append(dict(offset=t_div - t_ref, decision=decision, delay=delay,
                               kick=kick, kick_inner=kick_inner, t_ref=t_ref))
        start, stop = cycles[0]["t_ref"] - 0.5e-9, cycles[-1]["t_ref"] - 0.5e-9
        span = (time >= start) & (time <= stop)
        power = -self.vdd * np.trapezoid(current[span], time[span]) / (stop - start)
        return cycles, power

    def decide(self, offset):
        """Decision at one source offset, entered once from each state."""
        cycles, _ = self.simulate([-20e-12, offset, 20e-12, offset])
        if cycles[0]["decision"] is not True or cycles[2]["decision"] is not False:
            raise BenchError(f"{self.tag}: wrong decision at 20 ps")
        first, second = cycles[1], cycles[3]
        if first["decision"] is None or second["decision"] is None:
            return None, first, second
        if first["decision"] != second["decision"]:
            raise BenchError(f"{self.tag}: decision depends on the previous state at "
                             f"{offset * 1e12:.3f} ps")
        return first["decision"], first, second

    def threshold(self, resolution):
        low, high = -20e-12, 20e-12
        low_cycles = high_cycles = None
        while high - low > resolution:
            middle = (low + high) / 2
            decision, first, second = self.decide(middle)
            if decision is None:
                raise BenchError(f"{self.tag}: unresolved at {middle * 1e12:.3f} ps")
            if decision:
                low, low_cycles = middle, (first, second)
            else:
                high, high_cycles = middle, (first, second)
        if low_cycles is None or high_cycles is None:
            raise BenchError(f"{self.tag}: bisection never reached both sides")
        low_port = low_cycles[0]["offset"]
        high_port = high_cycles[0]["offset"]
        skew = (low_port - low + high_port - high) / 2
        delays = [c["delay"] for c in low_cycles + high_cycles if c["delay"] is not None]
        return dict(threshold=(low_port + high_port) / 2, skew=skew,
                    resolved=(high_port - low_port) / 2, slowest=max(delays))


def measure(bench, resolution):
    found = bench.threshold(resolution)
    threshold, skew = found["threshold"], found["skew"]

    # the check deck reaches the threshold from other states than the bisection did, and near
    # ff at -40 C its decision 0.1 ps off the threshold can differ, so the check widens a
    # bounded number of times and the window reported grows with it
    for margin in CHECK_MARGINS:
        targets = [-500e-12, 500e-12, -20e-12, 20e-12,
                   threshold - margin, threshold + margin, -0.1e-12, 0.1e-12]
        cycles, power = bench.simulate([t - skew for t in targets])
        for k, cycle in enumerate(cycles):
            cycle["expected"] = targets[k] < (0.0 if k >= 6 else threshold)
        bad = [k for k, c in enumerate(cycles[:6]) if c["decision"] != c["expected"]]
        if not bad:
            break
        if any(k < 4 for k in bad) or margin == CHECK_MARGINS[-1]:
            raise BenchError(f"{bench.tag}: wrong or unsettled decision in cycles {bad} "
                             f"at {margin * 1e12:g} ps from the threshold")
    resolved = found["resolved"] if margin == CHECK_MARGINS[0] else max(found["resolved"], margin)
    rise, fall = cycles[2]["delay"], cycles[3]["delay"]
    if rise is None or fall is None:
        raise BenchError(f"{bench.tag}: no clock-to-early edge at 20 ps")
    return dict(
        threshold_ps=threshold * 1e12,
        resolved_ps=resolved * 1e12,
        check_margin_ps=margin * 1e12,
        slowest_near_threshold_ps=found["slowest"] * 1e12,
        near_zero_correct=int(all(c["decision"] == c["expected"] for c in cycles[6:])),
        clk_to_early_rise_ps=rise * 1e12,
        clk_to_early_fall_ps=fall * 1e12,
        kick_div_high_mv=cycles[0]["kick"] * 1e3,
        kick_div_low_mv=cycles[1]["kick"] * 1e3,
        kick_inner_mv=max(c["kick_inner"] for c in cycles[:2]) * 1e3,
        power_uw=power * 1e6,
        decks=bench.count,
        step_retries=getattr(bench, "retries", 0),
    )


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/run/bbpd")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float)
    parser.add_argument("--maxstep", type=float, default=0.5e-12)
    parser.add_argument("--resolution", type=float, default=0.05e-12)
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--vdd", type=float)
    corner_crossing.add_option(parser)
    args = parser.parse_args()
    spread = {"vdd": args.vdd}
    if args.crossing:
        spread = corner_crossing.settings(args.crossing)
        conditions = [(spread.pop("corner"), spread.pop("temp"))]
    elif args.corner:
        temp = args.temp if args.temp is not None else corner.corner(args.corner)["temp"]
        conditions = [(args.corner, temp)]
    else:
        conditions = CONDITIONS
    failed = False
    for name, temp in conditions:
        bench = Bench.at_corner(args.run, name, temp, args.maxstep, args.wire_scale, **spread)
        try:
            figures = measure(bench, args.resolution)
        except BenchError as error:
            print(f"{bench.tag} FAIL {error}")
            failed = True
            continue
        print(f"{bench.tag} " + " ".join(
            f"{key}={value:.3f}" if isinstance(value, float) else f"{key}={value}"
            for key, value in figures.items()), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
