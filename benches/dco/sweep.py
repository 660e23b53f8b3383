#!/usr/bin/env python3
"""Run the DCO testbench at one corner and print its tuning figures."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import corner as corner_lib  # noqa: E402
import crossing  # noqa: E402
import kitcells  # noqa: E402

FIRST, LAST = 6, 17
NAMES = ["tstart", "tstop", "tfall", "idd", "vmean", "tmrise", "tmfall", "tmnext", "vmax", "vmin"]
TARGET = 6.0e9


class SimulationError(RuntimeError):
    pass


def code_drivers(band, fine):
    lines = []
    bits = [(f"band{i}", (band >> i) & 1) for i in range(7)]
    bits += [(f"fine{i}", (fine >> i) & 1) for i in range(9)]
    for name, bit in bits:
        level = "0" if bit else f"PWL({SUPPLY})"
        lines.append(f"V{name} {name}_in 0 {level}")
        lines.append(f"X{name} 0 vdd {name}_in {name} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def load_lines(blocks):
    if (blocks / "c2d.sp").exists():
        include = f".include {blocks}/c2d.sp"
        load = "\n".join([
            "* c2d as the next stage, its outputs loaded by a stated 2 fF each",
            "Xc2d vdd 0 out ckp ckn c2d",
            "Cckp ckp 0 {2f*cap_scale}",
            "Cckn ckn 0 {2f*cap_scale}",
        ])
    else:
        include = ""
        load = "* stand-in for the c2d input\nCc2d out 0 {5f*cap_scale}"
    return include, load


SUPPLY = "0 0 500p {vdd}"
ENABLE = "0 0 500p {vdd} 700p {vdd} 720p 0"
SETTLE = 0.72e-9


def supply(args):
    vdd = getattr(args, "vdd", None)
    return corner_lib.corner(args.corner)["vdd"] if vdd is None else vdd


def run_tag(args):
    tag = f"{args.corner}_{args.temp:g}_w{args.wire_scale:g}"
    spread = [(key, getattr(args, key, None)) for key in ("vdd", "res_scale", "cap_scale")]
    return tag + "".join(f"_{key[0]}{value:g}" for key, value in spread if value is not None)


def write_deck(run_dir, tag, args, band, fine, fguess, enable=ENABLE, settle=SETTLE):
    hdr = run_dir / f"hdr_{tag}.sp"
    hdr.write_text(corner_lib.header(args.corner, args.temp, args.wire_scale, supply(args),
                                     getattr(args, "res_scale", None), getattr(args, "cap_scale", None)))
    kit = run_dir / "kit.sp"
    if not kit.exists():
        kit.write_text(kitcells.extract(["INVx1_ASAP7_75t_R"]))
    vdd = supply(args)
    step = 1.0 / (50 * fguess)
    stop = settle + 0.3e-9 + (LAST + 3) / (0.6 * fguess)
    blocks = Path(args.blocks)
    include, load = load_lines(blocks)
    text = (HERE / "dco_tran.sp").read_text()
    for key, value in {
        "@HEADER@": str(hdr), "@KIT@": str(kit), "@BLOCKS@": str(blocks),
        "@LOADINC@": include, "@LOAD@": load, "@CODES@": code_drivers(band, fine),
        "@STEP@": f"{step:.4g}", "@STOP@": f"{stop:.4g}", "@HALF@": f"{vdd / 2:.4g}",
        "@FIRST@": str(FIRST), "@LAST@": str(LAST),
        "@ENABLE@": enable, "@TD@": f"{settle:.4g}",
        "@SUPPLY@": SUPPLY,
    }.items():
        text = text.replace(key, value)
    deck = run_dir / f"dco_{tag}_b{band}_f{fine}.sp"
    deck.write_text(text)
    return deck


def parse(log):
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*error|fatal|abort|too small", line, re.I)]
    if errors:
        raise SimulationError("; ".join(errors[:3]))
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "result":
            try:
                values[parts[1]] = float(parts[2])
            except ValueError:
                raise SimulationError(f"measure {parts[1]} gave {parts[2]!r}") from None
            # ngspice prints nan and inf without an error
            if not math.isfinite(values[parts[1]]):
                raise SimulationError(f"measure {parts[1]} gave {parts[2]!r}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise SimulationError("missing measures: " + " ".join(missing))
    return values


def simulate(args, band, fine, fguess):
    # ngspice runs in the run folder, so the deck's include paths must not be relative to ours
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tag = run_tag(args)
    for attempt in range(3):
        deck = write_deck(run_dir, tag, args, band, fine, fguess)
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                              capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        (run_dir / (deck.stem + ".log")).write_text(log)
        try:
            values = parse(log)
        except SimulationError as error:
            # a ring slower than guessed runs out of edges, so try once more with a longer stop
            if attempt == 2 or "out of interval" not in log:
                raise error
            fguess /= 2.5
            continue
        break
    return figures(values, band, fine, supply(args))


def figures(values, band, fine, vdd):
    period = (values["tstop"] - values["tstart"]) / (LAST - FIRST)
    return {
        "band": band, "fine": fine,
        "f": 1.0 / period,
        "duty_half": (values["tfall"] - values["tstart"]) / period,
        "duty_mean": (values["tmfall"] - values["tmrise"]) / (values["tmnext"] - values["tmrise"]),
        "power": -values["idd"] * vdd,
        "swing": values["vmax"] - values["vmin"],
    }


class Corner:
    def __init__(self, args):
        self.args = args
        self.cache = {}

    def f(self, band, fine):
        key = (band, fine)
        if key not in self.cache:
            guess = 11.2e9 / (1 + 0.0268 * band)
            self.cache[key] = simulate(self.args, band, fine, guess)
        return self.cache[key]

    def band_for(self, fine, lo_point, hi_point):
        # 1/f is close to linear in the band code, so interpolate the period
        lo, hi = 0, 127
        plo, phi = 1 / lo_point["f"], 1 / hi_point["f"]
        for _ in range(6):
            guess = lo + (1 / TARGET - plo) * (hi - lo) / (phi - plo)
            band = min(max(int(round(guess)), lo + 1), hi - 1)
            point = self.f(band, fine)
            if point["f"] >= TARGET:
                lo, plo = band, 1 / point["f"]
            else:
                hi, phi = band, 1 / point["f"]
            if hi - lo <= 1:
                break
        return lo, hi

    def report(self):
        low0, low1 = self.f(127, 0), self.f(127, 511)
        high0, high1 = self.f(0, 0), self.f(0, 511)
        result = {"fmin": low0["f"], "fmin_fine511": low1["f"],
                  "fmax_fine0": high0["f"], "fmax": high1["f"]}
        if not (low0["f"] < TARGET < high1["f"]):
            result["lock"] = None
            return result
        lo, hi = self.band_for(256, self.f(0, 256), self.f(127, 256))
        # the band whose fine range holds 6 GHz nearest its middle
        band = min((lo, hi), key=lambda b: abs(self.f(b, 256)["f"] - TARGET))
        f0, f511 = self.f(band, 0), self.f(band, 511)
        slope = (f511["f"] - f0["f"]) / 511
        fine = min(max(int(round((TARGET - f0["f"]) / slope)), 16), 495)
        here = self.f(band, fine)
        fine = min(max(int(round(fine + (TARGET - here["f"]) / slope)), 16), 495)
        here = self.f(band, fine)
        step = self.f(band, 256)["f"] - self.f(band + 1, 256)["f"]
        local = (self.f(band, fine + 16)["f"] - self.f(band, fine - 16)["f"]) / 32
        result.update({
            "lock": (band, fine), "f_lock": here["f"],
            "band_step_pct": 100 * step / self.f(band, 256)["f"],
            "band_step_codes": step / slope,
            "fine_mhz": local / 1e6, "fine_mhz_avg": slope / 1e6,
            "fine_span_steps": (f511["f"] - f0["f"]) / step,
            "power_mw": here["power"] * 1e3,
            "duty_half": here["duty_half"], "duty_mean": here["duty_mean"],
            "swing": here["swing"],
        })
        return result


def print_ends(args):
    """Lowest and highest frequency of the bank, as figure lines."""
    low = simulate(args, 127, 0, 11.2e9 / (1 + 0.0268 * 127))
    high = simulate(args, 0, 511, 11.2e9)
    print(f"# {args.corner} {args.temp:g} C")
    print(f"fmin_ghz = {low['f'] / 1e9:.6g}")
    print(f"fmax_ghz = {high['f'] / 1e9:.6g}")
    print(f"power_fmax_mw = {high['power'] * 1e3:.6g}", flush=True)


def print_table(rows):
    head = ("corner", "temp", "wire", "fmin", "fmin_f511", "fmax_f0", "fmax",
            "band", "fine", "f_lock", "step%", "step_codes", "MHz/code", "avg",
            "span", "mW", "duty_half", "duty_mean")
    print(" ".join(f"{h:>10}" for h in head))
    for (corner, temp, wire), r in rows:
        cells = [corner, f"{temp:g}", f"{wire:g}", f"{r['fmin']/1e9:.3f}", f"{r['fmin_fine511']/1e9:.3f}",
                 f"{r['fmax_fine0']/1e9:.3f}", f"{r['fmax']/1e9:.3f}"]
        if r.get("lock"):
            cells += [str(r["lock"][0]), str(r["lock"][1]), f"{r['f_lock']/1e9:.4f}",
                      f"{r['band_step_pct']:.3f}", f"{r['band_step_codes']:.1f}",
                      f"{r['fine_mhz']:.3f}", f"{r['fine_mhz_avg']:.3f}",
                      f"{r['fine_span_steps']:.2f}", f"{r['power_mw']:.3f}",
                      f"{100*r['duty_half']:.2f}", f"{100*r['duty_mean']:.2f}"]
        else:
            cells += ["6 GHz out of range"]
        print(" ".join(f"{c:>10}" for c in cells), flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], action="append")
    parser.add_argument("--temp", type=float, action="append",
                        help="temperatures to run; default -40, the corner's own and 125")
    parser.add_argument("--wire-scale", type=float, default=1)
    parser.add_argument("--point", nargs=2, type=int, metavar=("BAND", "FINE"),
                        help="run one code and print its raw figures")
    parser.add_argument("--ends", action="store_true",
                        help="run only band 127 fine 0 and band 0 fine 511, and print the range")
    parser.add_argument("--run-dir", default="build/run/dco")
    parser.add_argument("--blocks", default=str(ROOT / "blocks"))
    crossing.add_option(parser)
    args = parser.parse_args()
    args.vdd = args.res_scale = args.cap_scale = None
    corners = args.corner or ["tt", "ss", "ff"]
    if args.crossing:
        entry = crossing.settings(args.crossing)
        corners, args.temp = [entry["corner"]], [entry["temp"]]
        args.vdd, args.res_scale, args.cap_scale = entry["vdd"], entry["res_scale"], entry["cap_scale"]
    rows = []
    try:
        for name in corners:
            own = corner_lib.corner(name)["temp"]
            temps = args.temp or sorted({-40.0, float(own), 125.0})
            for temp in temps:
                one = argparse.Namespace(**vars(args))
                one.corner, one.temp = name, temp
                if args.ends:
                    print_ends(one)
                    continue
                if args.point:
                    band, fine = args.point
                    print(name, temp, simulate(one, band, fine, 11.2e9 / (1 + 0.0268 * band)))
                    continue
                rows.append(((name, temp, args.wire_scale), Corner(one).report()))
                print_table(rows[-1:])
    except SimulationError as error:
        print(f"sweep.py: simulation failed: {error}", file=sys.stderr)
        return 1
    if rows:
        print()
        print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
