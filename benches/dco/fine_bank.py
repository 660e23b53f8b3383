#!/usr/bin/env python3
"""Fine bank linearity at the band nearest 6 GHz, for each corner and temperature given."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import corner as corner_lib  # noqa: E402
import dco_points  # noqa: E402

BLOCKS = ["bbpd", "bias", "c2d", "cml_buf", "cml_div", "dco", "tspc_div"]
HEAD = ("corner", "temp", "band", "f0_mhz", "f256_mhz", "f511_mhz", "step_mhz", "min_step",
        "dnl", "band_step", "span", "mw", "cpu_s")


def measure(corner, temperature, blocks, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.sp"
    header.write_text(corner_lib.header(corner, temperature) + ".option seed=1\n")
    netlist = run_dir / "netlist.sp"
    netlist.write_text("".join(f".include {Path(blocks).resolve() / name}.sp\n" for name in BLOCKS))
    points = {}
    band = dco_points.nearest_band(header, netlist, run_dir, None, points)
    curve = dco_points.fine_curve(header, netlist, run_dir, band, None, points[band]["f"])
    codes = dco_points.fine_boundary_codes()
    frequencies = [point["f"] for point in curve]
    figures = dco_points.fine_linearity(codes, frequencies)
    steps = dco_points.band_step_codes(points, band, figures["mean_step_hz"])
    by_code = dict(zip(codes, curve))
    cpu = sum(point["cpu_s"] for point in list(points.values()) + curve)
    return [corner, f"{temperature:g}", str(band),
            f"{by_code[0]['f'] / 1e6:.1f}", f"{by_code[256]['f'] / 1e6:.1f}", f"{by_code[511]['f'] / 1e6:.1f}",
            f"{figures['mean_step_hz'] / 1e6:.4f}", f"{figures['min_step_codes']:.3f}",
            f"{figures['dnl_codes']:.3f}", f"{steps:.1f}", f"{511 / steps:.2f}",
            f"{points[band]['power'] * 1e3:.3f}", f"{cpu:.0f}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], required=True)
    parser.add_argument("--temp", type=float, action="append", required=True)
    parser.add_argument("--blocks", default=str(ROOT / "blocks"))
    parser.add_argument("--run-dir", default="build/run/dco_fine")
    args = parser.parse_args()
    print(" ".join(f"{name:>9}" for name in HEAD), flush=True)
    try:
        for temperature in args.temp:
            row = measure(args.corner, temperature, args.blocks,
                          Path(args.run_dir) / f"{args.corner}_{temperature:g}")
            print(" ".join(f"{cell:>9}" for cell in row), flush=True)
    except dco_points.PointError as error:
        print(f"fine_bank.py: simulation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
