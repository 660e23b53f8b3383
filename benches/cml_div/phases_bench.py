#!/usr/bin/env python3
"""Division, quadrature spacing, swings, clock duty and power of c2d and cml_div."""

import argparse
import json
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

CONDITIONS = [("tt", 25), ("tt", -40), ("tt", 125),
              ("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125)]
FATAL = re.compile(r"error|abort|timestep too small|no such|not found|unknown", re.IGNORECASE)
EDGE = 30e-12
SETTLE_TIME = 8e-9
MEASURE_CYCLES = 12
BLOCKS = {"standin": ("c2d", "cml_div", "bias"),
          "blocks": ("c2d", "cml_div", "bias", "cml_buf", "tspc_div")}


class BenchError(RuntimeError):
    pass


def crossings(time, wave, level, rising):
    """Every interpolated crossing of level in one direction."""
    a, b = wave[:-1], wave[1:]
    hits = np.nonzero((a < level) & (b >= level))[0] if rising else \
        np.nonzero((a > level) & (b <= level))[0]
    return time[hits] + (level - wave[hits]) * (time[hits + 1] - time[hits]) / (wave[hits + 1] - wave[hits])


def after(edges, t):
    later = edges[edges > t]
    if not len(later):
        raise BenchError(f"no crossing after {t * 1e12:.1f} ps")
    return later[0]


def source_deck(freq, dco):
    if dco is not None:
        band, fine = dco
        lines = [".include %s" % (ROOT / "blocks" / "dco.sp")]
        pins = []
        for name, code, width in (("band", band, 7), ("fine", fine, 9)):
            for k in range(width):
                level = "0" if (code >> k) & 1 else "{vdd}"
                lines.append(f"V{name}{k}b {name}{k}b 0 {level}")
                lines.append(f"X{name}{k} 0 vdd {name}{k}b {name}{k} INVx1_ASAP7_75t_R")
                pins.append(f"{name}{k}")
        lines.append("Xdco vdd 0 en %s ring dco" % " ".join(pins))
        return "\n".join(lines) + "\n"
    period = 1.0 / freq
    width = period / 2 - EDGE
    # pulse through a source resistor into a kit inverter, so the converter sees gate-driven edges
    return ("Vring src 0 PULSE(0 {vdd} 50p %.4g %.4g %.6g %.6g)\n" % (EDGE, EDGE, width, period) +
            "Rring src srcr {200*res_scale}\n"
            "Xring 0 vdd srcr ring INVx1_ASAP7_75t_R\n")


def write_run(folder, name, temp, freq, code, wire_scale, dco, loads, overrides=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hdr.sp").write_text(corner.header(name, temp=temp, wire_scale=wire_scale, **(overrides or {})))
    (folder / "kit.sp").write_text(kitcells.extract(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]))
    (folder / "blocks.sp").write_text("".join(
        ".include %s\n" % (ROOT / "blocks" / f"{block}.sp") for block in BLOCKS[loads]))
    shutil.copy(HERE / f"loads_{loads}.sp", folder / "loads.sp")
    (folder / "source.sp").write_text(source_deck(freq, dco))
    step = 1.0 / (200 * freq)
    stop = SETTLE_TIME + (MEASURE_CYCLES + 1) * 2 / freq
    bits = "".join(".param bit%d=%d\n" % (k, (code >> k) & 1) for k in range(4))
    (folder / "run.sp").write_text(bits + ".tran %.4g %.6g 0 %.4g uic\n" % (step, stop, step))
    shutil.copy(HERE / "phases_tb.sp", folder / "phases_tb.sp")
    return stop


def simulate(folder):
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    result = subprocess.run(["ngspice", "-b", "phases_tb.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "phases_tb.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if result.returncode or bad or not wave.exists():
        raise BenchError("ngspice failed in %s: %s" % (folder, "; ".join(bad[:3]) or result.returncode))
    with open(wave) as handle:
        names = handle.readline().split()
    data = np.loadtxt(wave, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError("short or garbled waveform in %s" % folder)
    return {name: data[:, i] for i, name in enumerate(names)}


def measure(waves, freq, stop, vdd):
    if not all(np.isfinite(wave).all() for wave in waves.values()):
        raise BenchError("waveform holds NaN or infinity")
    time = waves["time"]
    start = stop - MEASURE_CYCLES * 2 / freq
    window = time >= start - 2 / freq
    t = time[window]
    v = {key: waves[key][window] for key in waves}

    # differential clock at the clock pairs
    clock = v["v(ckp)"] - v["v(ckn)"]
    clock_rise = crossings(t, clock, 0, True)
    clock_fall = crossings(t, clock, 0, False)
    clock_rise = clock_rise[clock_rise > start]
    if len(clock_rise) < 2 * MEASURE_CYCLES - 2:
        raise BenchError("clock has %d rising crossings in the window" % len(clock_rise))
    clock_period = np.mean(np.diff(clock_rise))
    high = np.mean([after(clock_fall, r) - r for r in clock_rise[:-1]])
    duty_error = (high - (clock_period - high)) / 2
    ckp_rise = crossings(t, v["v(ckp)"], vdd / 2, True)
    ckn_fall = crossings(t, v["v(ckn)"], vdd / 2, False)
    skew = np.mean([after(ckn_fall, r - clock_period / 2) - r for r in ckp_rise[ckp_rise > start][:-1]])
    ckp_fall = crossings(t, v["v(ckp)"], vdd / 2, False)
    ckp_high = np.mean([after(ckp_fall, r) - r for r in ckp_rise[ckp_rise > start][:-1]])
    ckp_duty_error = (2 * ckp_high - clock_period) / 2

    # lane phases, rising crossings of i, q, ib, qb
    i_diff = v["v(ip)"] - v["v(in)"]
    q_diff = v["v(qp)"] - v["v(qn)"]
    lanes = [crossings(t, i_diff, 0, True), crossings(t, q_diff, 0, True),
             crossings(t, i_diff, 0, False), crossings(t, q_diff, 0, False)]
    i_rise = lanes[0][lanes[0] > start]
    if len(i_rise) < MEASURE_CYCLES - 2:
        raise BenchError("i has %d rising crossings, the divider is not dividing" % len(i_rise))
    out_period = np.mean(np.diff(i_rise))
    ratio = out_period / clock_period
    spacing = []
    for r in i_rise[:-2]:
        edge = [r]
        for lane in lanes[1:] + [lanes[0]]:
            edge.append(after(lane, edge[-1]))
        spacing.append(np.diff(edge))
    spacing = np.mean(spacing, axis=0)
    clock_fall_in = clock_fall[clock_fall > start]
    delay_a = np.mean([min(after(lanes[0], r), after(lanes[2], r)) - r for r in clock_rise[:-2]])
    delay_b = np.mean([min(after(lanes[1], r), after(lanes[3], r)) - r for r in clock_fall_in[:-2]])
    nominal = out_period / 4

    # single-ended swings over the window
    swings = {}
    for key in ("ip", "in", "qp", "qn"):
        wave = v[f"v({key})"][t >= start]
        swings[key] = float(np.max(wave) - np.min(wave))

    # power over whole output periods
    end = i_rise[-1]
    first = i_rise[0]
    span = (t >= first) & (t <= end)
    power = {}
    for block, key in (("c2d", "i(vc2d)"), ("cml_div", "i(vdiv)")):
        current = -np.trapezoid(v[key][span], t[span]) / (end - first)
        power[block] = current * vdd * 1e3

    tails = {key: float(np.min(v[f"v(xdiv.{key})"][t >= start])) for key in ("ta", "tb")}
    return {
        "divides": bool(abs(ratio - 2) < 0.01),
        "ratio": float(ratio),
        "clock_ghz": float(1e-9 / clock_period),
        "duty_error_ps": float(duty_error * 1e12),
        "ckp_duty_error_ps": float(ckp_duty_error * 1e12),
        "skew_ps": float(skew * 1e12),
        "spacing_ps": [float(x * 1e12) for x in spacing],
        "spacing_error_ps": [float((x - nominal) * 1e12) for x in spacing],
        "delay_a_ps": float(delay_a * 1e12),
        "delay_b_ps": float(delay_b * 1e12),
        "swing_v": swings,
        "power_mw": power,
        "tail_min_v": tails,
    }


def run_one(root, name, temp, freq, code, wire_scale=1, dco=None, loads="blocks", overrides=None):
    """overrides holds vdd, res_scale and cap_scale for a crossing, or nothing for the corner's own."""
    overrides = overrides or {}
    source = "pulse" if dco is None else "dco%d_%d" % tuple(dco)
    spread = "".join(f"_{key[0]}{value:g}" for key, value in sorted(overrides.items()))
    folder = root / f"{name}_{temp:g}{spread}_{freq / 1e9:g}_{code}_w{wire_scale:g}_{loads}_{source}"
    stop = write_run(folder, name, temp, freq, code, wire_scale, dco, loads, overrides)
    waves = simulate(folder)
    vdd = overrides.get("vdd", corner.corner(name)["vdd"])
    return measure(waves, freq, stop, vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="run folder")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float)
    parser.add_argument("--freq", type=float, default=6e9)
    parser.add_argument("--trim", type=int, default=8)
    parser.add_argument("--wire-scale", type=float, default=1)
    parser.add_argument("--loads", choices=sorted(BLOCKS), default="blocks")
    parser.add_argument("--dco", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="drive c2d from blocks/dco.sp at these codes instead of the pulse stand-in")
    crossing.add_option(parser)
    args = parser.parse_args()
    conditions = CONDITIONS if args.corner is None else \
        [(args.corner, args.temp if args.temp is not None else corner.corner(args.corner)["temp"])]
    overrides = {}
    if args.crossing:
        entry = crossing.settings(args.crossing)
        conditions = [(entry.pop("corner"), entry.pop("temp"))]
        overrides = entry
    failed = False
    for name, temp in conditions:
        try:
            figures = run_one(args.run, name, temp, args.freq, args.trim, args.wire_scale,
                              dco=args.dco, loads=args.loads, overrides=overrides)
        except BenchError as error:
            print(json.dumps({"corner": name, "temp": temp, "error": str(error)}))
            failed = True
            continue
        print(json.dumps({"corner": name, "temp": temp, "freq": args.freq, "trim": args.trim, **figures}))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
