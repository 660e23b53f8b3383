#!/usr/bin/env python3
"""Reset test of the whole logic in Icarus.

Run by signoff as a command bench with no corners (it works in $SIGNOFF_DIR),
or by hand with --dir. It prints unknown_outputs, the number of output bits
that are x or z in any cycle after the reset release.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [
    "tb/reset/tb_reset.sv",
    "rtl/pll_pkg.sv",
    "rtl/loop_filter.sv",
    "rtl/freq_counter.sv",
    "rtl/registers.sv",
    "rtl/sequencer.sv",
    "rtl/pll_logic.sv",
]
OUTPUTS = {
    "reg_rdata": 16,
    "dco_en": 1,
    "div_rstb": 1,
    "band": 7,
    "fine": 9,
    "trim": 4,
    "lock": 1,
    "cal_fail": 1,
}
CYCLES = 16
SAMPLE = re.compile(r"^(\d+) (\w+) ([01xzXZ]+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class BenchError(RuntimeError):
    pass


def count_unknown(text, outputs=OUTPUTS, cycles=CYCLES):
    """Output bits that are x or z in any sample; anything unexpected in the log is an error."""
    unknown = {name: set() for name in outputs}
    seen = set()
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or (finished and FINISH.match(line)):
            continue
        if line == "done":
            finished = True
            continue
        match = SAMPLE.match(line)
        if match is None or finished:
            raise BenchError(f"unparsed line {line!r}")
        cycle, name, bits = int(match.group(1)), match.group(2), match.group(3).lower()
        if name not in outputs:
            raise BenchError(f"unknown output {name!r}")
        if len(bits) != outputs[name]:
            raise BenchError(f"{name} has {len(bits)} bits, expected {outputs[name]}")
        if (cycle, name) in seen:
            raise BenchError(f"{name} printed twice in cycle {cycle}")
        seen.add((cycle, name))
        for position, bit in enumerate(reversed(bits)):
            if bit in "xz":
                unknown[name].add(position)
    if not finished:
        raise BenchError("the testbench did not finish")
    missing = {(cycle, name) for cycle in range(cycles) for name in outputs} - seen
    if missing:
        raise BenchError(f"{len(missing)} samples missing, first {sorted(missing)[0]}")
    return sum(len(bits) for bits in unknown.values())


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / (Path(command[0]).name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def bench(folder):
    binary = folder / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
         *(str(ROOT / source) for source in SOURCES)], folder)
    log = run(["vvp", "-n", str(binary)], folder)
    return count_unknown(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args()

    try:
        if args.dir is None:
            with tempfile.TemporaryDirectory() as folder:
                unknown = bench(Path(folder))
        else:
            args.dir.mkdir(parents=True, exist_ok=True)
            unknown = bench(args.dir.resolve())
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
