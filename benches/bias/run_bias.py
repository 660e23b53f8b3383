#!/usr/bin/env python3
"""Run the bias testbench at each corner and both ends of temperature."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIB = HERE.parent / "lib"
sys.path.insert(0, str(LIB))
import crossing  # noqa: E402
CASES = [("tt", 25), ("tt", -40), ("tt", 125), ("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125)]
FIGURES = ["ibias_out", "vbn_final", "startup_ns", "restart_ns", "vbn_off", "p_uw"]


def simulate(deck, rundir, corner, temp, extra=()):
    rundir.mkdir(parents=True, exist_ok=True)
    header = subprocess.run([sys.executable, LIB / "corner.py", corner, "--temp", str(temp), *extra],
                            check=True, capture_output=True, text=True).stdout
    (rundir / "hdr.sp").write_text(header)
    kit = subprocess.run([sys.executable, LIB / "kitcells.py", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"],
                         check=True, capture_output=True, text=True).stdout
    (rundir / "kit.sp").write_text(kit)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (rundir / f"{deck.stem}_{corner}_{temp:g}.log").write_text(log)

    # ngspice can abort with exit code 0, and a failed measure keeps an old value
    bad = failures(log)
    if result.returncode != 0 or bad:
        raise SystemExit(f"{deck.name} {corner} {temp}: simulation failed\n" + "\n".join(bad[:10]))
    return figures(log)


def failures(log):
    lines = log.splitlines()
    found = []
    for k, line in enumerate(lines):
        if not re.search(r"error|failed|aborted|singular|timestep too small", line, re.I):
            continue
        # a singular matrix at the first operating point that gmin stepping then solves is no failure
        after = " ".join(lines[k + 1:k + 5])
        if re.search(r"singular", line, re.I) and re.search(r"(gmin|source) stepping completed", after, re.I):
            continue
        found.append(line)
    return found


def figures(log):
    # a value must sit on its own line, so an empty print does not take the next line
    values = {}
    for match in re.finditer(r"^(\w+)[ \t]*=[ \t]*(\S+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def row(values, names, corner, temp):
    # ngspice prints nan and inf without an error
    missing = [name for name in names if not math.isfinite(values.get(name, math.nan))]
    if missing:
        raise SystemExit(f"{corner} {temp}: no value for {', '.join(missing)}")
    return f"{corner} {temp} " + " ".join(f"{values[name]:.4g}" for name in names)


def cases(args):
    """Corner and temperature list, and the extra corner.py options, from the command line."""
    extra = ["--wire-scale", str(args.wire_scale)] if args.wire_scale else []
    if args.crossing is None:
        return CASES, extra
    options = crossing.corner_options(args.crossing)
    return [(options[0], float(options[2]))], extra + options[3:]


def parser():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--wire-scale", type=float)
    crossing.add_option(parser)
    return parser


def main():
    args = parser().parse_args()
    conditions, extra = cases(args)
    print("corner temp " + " ".join(FIGURES))
    for corner, temp in conditions:
        values = simulate(HERE / "bias_tb.sp", args.rundir, corner, temp, extra)
        print(row(values, FIGURES, corner, temp), flush=True)


if __name__ == "__main__":
    main()
