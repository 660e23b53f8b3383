#!/usr/bin/env python3
"""Run the lane buffer testbench at each corner and both ends of temperature."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bias"))
from run_bias import CASES, cases, parser, row, simulate  # noqa: E402,F401

FIGURES = ["vbn", "vbn_ripple_mv", "vtail", "in_mv", "swing_mv", "delay_ps", "rise_ps", "delay_shift_low",
           "delay_shift_high", "in_mv_low", "in_mv_high", "swing_mv_low", "swing_mv_high", "power_mw"]


def main():
    args = parser().parse_args()
    conditions, extra = cases(args)
    print("corner temp " + " ".join(FIGURES))
    for corner, temp in conditions:
        values = simulate(HERE / "cml_buf_tb.sp", args.rundir, corner, temp, extra)
        print(row(values, FIGURES, corner, temp), flush=True)


if __name__ == "__main__":
    main()
