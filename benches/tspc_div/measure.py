#!/usr/bin/env python3
"""Division, duty, delay, reset and power of tspc_div from the transient bench's wave.txt."""

import argparse
import sys

import numpy as np


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_between(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def measure(time, inp, inn, rstb, out, fcnt, clk1, idd, vdd):
    if not all(np.isfinite(wave).all() for wave in (time, inp, inn, rstb, out, fcnt, clk1, idd)):
        raise ValueError("wave holds NaN or infinity")
    half = vdd / 2
    ref = crossings(time, inp - inn, 0.0, rising=False)
    out_rise = crossings(time, out, half, rising=True)
    out_fall = crossings(time, out, half, rising=False)
    fcnt_rise = crossings(time, fcnt, half, rising=True)
    clk_rise = crossings(time, clk1, half, rising=True)
    rstb_rise = crossings(time, rstb, half, rising=True)
    rstb_fall = crossings(time, rstb, half, rising=False)
    if len(rstb_rise) != 1 or len(rstb_fall) != 1:
        raise ValueError("rstb must rise once and fall once")
    t_release, t_reassert = rstb_rise[0], rstb_fall[0]

    held = (time > 0.5e-9) & (time < t_release)
    rehold = time > t_reassert + 1e-9
    result = {
        "reset_out_max_v": float(max(out[held].max(), out[rehold].max())),
        "reset_fcnt_max_v": float(max(fcnt[held].max(), fcnt[rehold].max())),
    }

    running = out_rise[(out_rise > t_release) & (out_rise < t_reassert)]
    if len(running) < 3:
        raise ValueError(f"only {len(running)} out rising edges after release")
    result["periods"] = len(running) - 1
    cycles = [count_between(ref, a, b) for a, b in zip(running[:-1], running[1:])]
    edges = [count_between(fcnt_rise, a, b) for a, b in zip(running[:-1], running[1:])]
    result["cycles_per_out"] = sorted(set(cycles))
    result["fcnt_per_out"] = sorted(set(edges))

    first_clk = clk_rise[clk_rise > t_release][0]
    launch = ref[ref < first_clk][-1]
    result["release_cycles"] = count_between(ref, t_release, launch)
    result["release_to_out_ns"] = float((running[0] - t_release) * 1e9)
    delays = []
    for edge in running:
        before = ref[ref < edge]
        index = len(ref[ref <= launch]) - 1
        while index + 12 < len(before):
            index += 12
        delays.append(edge - ref[index])
    result["delay_ps"] = float(np.mean(delays) * 1e12)

    duty = []
    for a, b in zip(running[:-1], running[1:]):
        fall = out_fall[(out_fall > a) & (out_fall < b)]
        if len(fall) != 1:
            raise ValueError("out must fall once a period")
        duty.append((fall[0] - a) - (b - a) / 2)
    result["duty_error_ps"] = float(np.max(np.abs(duty)) * 1e12)
    result["period_ns"] = float(np.mean(np.diff(running)) * 1e9)

    window = (time >= running[0]) & (time <= running[-1])
    charge = np.trapezoid(-idd[window], time[window])
    result["power_uw"] = float(vdd * charge / (running[-1] - running[0]) * 1e6)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    data = np.loadtxt(args.wave, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 1000:
        raise SystemExit(f"measure.py: {args.wave} is not a full bench wave")
    time, inp, inn, rstb, out, fcnt, clk1, idd = data.T
    result = measure(time, inp, inn, rstb, out, fcnt, clk1, idd, args.vdd)
    for key, value in result.items():
        print(f"{key} {value}")
    good = (result["cycles_per_out"] == [12] and result["fcnt_per_out"] == [6]
            and result["reset_out_max_v"] < 0.1 * args.vdd
            and result["reset_fcnt_max_v"] < 0.1 * args.vdd)
    print(f"divides {int(good)}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
