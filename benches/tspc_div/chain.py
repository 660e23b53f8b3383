#!/usr/bin/env python3
"""Division of tspc_div on the real c2d, bias and cml_div chain, with the I swing cut."""

import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import corner  # noqa: E402
import crossing  # noqa: E402
import kitcells  # noqa: E402

spec = importlib.util.spec_from_file_location("tspc_div_measure", HERE / "measure.py")
divider_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_measure)
count_between, crossings = divider_measure.count_between, divider_measure.crossings

BLOCKS = ("bias", "c2d", "cml_div", "cml_buf", "tspc_div")
FATAL = re.compile(r"error|abort|too small|no convergence|nan\b", re.IGNORECASE)
NAMES = ("time", "v(ip)", "v(in)", "v(rstb)", "v(out)", "v(fcnt)", "v(xdut.gp)", "v(xdut.gn)", "v(vbn)")
RELEASE = 10e-9
RUN_AFTER_RELEASE = 15e-9


class BenchError(RuntimeError):
    pass


def latch_load_kohm(text):
    """Latch A load resistor of cml_div in kilohms, before res_scale."""
    found = re.search(r"^Rap\s+\S+\s+\S+\s+\{([0-9.]+)k\*res_scale\}", text, re.MULTILINE)
    if not found:
        raise BenchError("no latch A load resistor (Rap) in cml_div")
    return float(found.group(1))


def cut_lines(load_kohm, cut):
    """Resistors across the latch A loads that lower its swing by the fraction cut."""
    if not 0.0 <= cut < 1.0:
        raise BenchError(f"swing cut {cut} outside [0, 1)")
    if cut == 0.0:
        return ""
    kept = 1.0 - cut
    shunt = load_kohm * kept / cut
    return (f"Rcutp vdd ip {{{shunt:.6g}k*res_scale}}\n"
            f"Rcutn vdd in {{{shunt:.6g}k*res_scale}}\n")


def measure(waves, vdd, release):
    """Division, fcnt count and the swings of I and of the tspc_div gate over the last fdiv period."""
    if any(not np.isfinite(waves[name]).all() for name in NAMES):
        raise BenchError("waveform holds NaN or infinity")
    time = waves["time"]
    half = vdd / 2
    diff = waves["v(ip)"] - waves["v(in)"]
    i_fall = crossings(time, diff, 0.0, rising=False)
    out_rise = crossings(time, waves["v(out)"], half, rising=True)
    out_rise = out_rise[out_rise > release]
    fcnt_rise = crossings(time, waves["v(fcnt)"], half, rising=True)
    if len(out_rise) < 3:
        raise BenchError(f"only {len(out_rise)} fdiv rising edges after release")
    pairs = list(zip(out_rise[:-1], out_rise[1:]))
    last = (time >= pairs[-1][0]) & (time <= pairs[-1][1])
    gate = max(np.ptp(waves[name][last]) for name in ("v(xdut.gp)", "v(xdut.gn)"))
    i_swing = min(np.ptp(waves[name][last]) for name in ("v(ip)", "v(in)"))
    result = {
        "cycles_per_out": sorted({count_between(i_fall, a, b) for a, b in pairs}),
        "fcnt_per_out": sorted({count_between(fcnt_rise, a, b) for a, b in pairs}),
        "periods": len(pairs),
        "i_swing_mv": float(i_swing * 1e3),
        "gate_swing_mv": float(gate * 1e3),
        "gate_ratio": float(gate / i_swing),
        "release_to_out_ns": float((out_rise[0] - release) * 1e9),
    }
    result["divides"] = int(result["cycles_per_out"] == [12] and result["fcnt_per_out"] == [6])
    return result


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
    if tuple(names) != NAMES:
        raise BenchError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 1000:
        raise BenchError(f"{path}: short or garbled waveform")
    return {name: data[:, k] for k, name in enumerate(names)}


def run_case(folder, name, temp, cut, fclk, wire_scale, spread=None):
    """spread holds vdd, res_scale and cap_scale for a corner crossing, or nothing for the corner's own."""
    spread = spread or {}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hdr.sp").write_text(corner.header(name, temp=temp, wire_scale=wire_scale, **spread))
    (folder / "kit.sp").write_text(kitcells.extract(["INVx1_ASAP7_75t_R"]))
    (folder / "cells.sp").write_text("".join(
        f".include {ROOT / 'blocks' / block}.sp\n" for block in BLOCKS))
    load = latch_load_kohm((ROOT / "blocks" / "cml_div.sp").read_text())
    stop = RELEASE + RUN_AFTER_RELEASE
    step = 1.0 / (200 * fclk)
    (folder / "case.sp").write_text(
        f".param fclk={fclk:.6g}\n.param trel={RELEASE:.6g}\n"
        f".param tstep={step:.6g}\n.param tstop={stop:.6g}\n" + cut_lines(load, cut))
    shutil.copy(HERE / "chain_tb.sp", folder / "chain_tb.sp")
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "chain_tb.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "chain_tb.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if result.returncode or bad or not wave.exists():
        raise BenchError(f"ngspice failed in {folder}: {'; '.join(bad[:3]) or result.returncode}")
    waves = read_wave(wave)
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{folder}: run stopped at {waves['time'][-1] * 1e9:.2f} ns")
    vdd = float(spread.get("vdd", corner.corner(name)["vdd"]))
    return measure(waves, vdd, RELEASE)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], default="ss")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--cut", type=float, nargs="+", default=[0.0, 0.2],
                        help="fractions of the latch A swing removed, one run each")
    parser.add_argument("--fclk", type=float, default=6e9)
    parser.add_argument("--wire-scale", type=float, default=1)
    crossing.add_option(parser)
    args = parser.parse_args()
    spread, label = {}, f"{args.corner}_{args.temp:g}"
    if args.crossing:
        spread = crossing.settings(args.crossing)
        args.corner, args.temp = spread.pop("corner"), spread.pop("temp")
        label = args.crossing
    failed = False
    for cut in args.cut:
        folder = args.run / f"{label}_cut{cut:g}_w{args.wire_scale:g}"
        try:
            figures = run_case(folder, args.corner, args.temp, cut, args.fclk, args.wire_scale, spread)
        except BenchError as error:
            print(f"{args.corner} {args.temp:g} cut={cut:g} FAIL {error}", flush=True)
            failed = True
            continue
        failed |= not figures["divides"]
        print(f"{args.corner} {args.temp:g} cut={cut:g} " + " ".join(
            f"{key}={value:.3f}" if isinstance(value, float) else f"{key}={value}"
            for key, value in figures.items()), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
