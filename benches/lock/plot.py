#!/usr/bin/env python3
"""Plot a lock run's phase error and fine code per reference cycle from its cycles.csv."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cycles", help="cycles.csv written by lock.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="settling run, tt")
    args = parser.parse_args()

    table = np.genfromtxt(args.cycles, delimiter=",", names=True)
    if table.size < 2:
        raise SystemExit(f"plot.py: {args.cycles} holds no cycles")
    time_ns = (table["reference_s"] - table["reference_s"][0]) * 1e9

    figure, (error_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    error_axis.plot(time_ns, table["error_ps"], ".-", markersize=2, linewidth=0.8)
    error_axis.axhspan(-10, 10, color="0.9")
    error_axis.set_ylabel("phase error (ps)")
    error_axis.set_title(args.title, fontsize=10)
    code_axis.step(time_ns, table["fine"], where="post", linewidth=0.8)
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("time from the first active reference edge (ns)")
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
