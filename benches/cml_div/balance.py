#!/usr/bin/env python3
"""Lane spacing of the divider with its latches as sized against both latches equal to latch b,
with no mismatch and over the phases bench's 16 seeds, on scratch copies of the netlist."""

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "phases"))

import corner  # noqa: E402
import dco_points  # noqa: E402
import phases_bench  # noqa: E402

CELLS = ["bias", "dco", "c2d", "cml_div", "cml_buf", "tspc_div", "bbpd"]
CORNERS = ("tt", "ss", "ff")
VARIANTS = ("equal", "sized")
FIGURES = ("systematic_spacing_ps", "spacing_error_ps", "spacing_seed", "swing_spread_pct", "cpu_s")


class BalanceError(RuntimeError):
    pass


# divider copies

def equal_latches(text):
    """The divider with every device and resistor of latch a given its latch b counterpart's value
    (Nai1 from Nbi1, Rap from Rbp), and any fixed capacitor on i (Cbal...) removed."""
    lines = text.splitlines()
    devices = {}
    for line in lines:
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"(?i)[nr]b\w+", words[0]):
            devices[words[0].lower()] = words
    out = []
    changed = 0
    for line in lines:
        code = line.split("$")[0]
        words = code.split()
        if words and words[0].lower().startswith("cbal"):
            continue
        if words and re.fullmatch(r"(?i)[nr]a\w+", words[0]):
            name = words[0].lower()
            other = devices.get(name[0] + "b" + name[2:])
            if other is None:
                raise BalanceError(f"{words[0]} has no latch b counterpart")
            if name.startswith("r"):
                if len(words) != 4 or len(other) != 4:
                    raise BalanceError(f"garbled resistor line: {line.strip()}")
                line = " ".join(words[:3] + [other[3]])
            else:
                fins = re.search(r"\bnfin=(\d+)\b", " ".join(other))
                if not fins or not re.search(r"\bnfin=\d+\b", code):
                    raise BalanceError(f"no fin count on {words[0]} or its counterpart")
                line = re.sub(r"\b(nfin=|jarea\(|jperim\()\d+", lambda match: match.group(1) + fins.group(1),
                              code.rstrip())
            changed += 1
        out.append(line)
    if not changed:
        raise BalanceError("the divider holds no latch a device")
    return "\n".join(out) + "\n"


def write_variant(folder, variant, divider_text):
    """A cells file that includes the blocks, with the divider from a copy in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    divider = folder / "cml_div.sp"
    divider.write_text(equal_latches(divider_text) if variant == "equal" else divider_text)
    lines = [f'.include "{divider if cell == "cml_div" else ROOT / "blocks" / f"{cell}.sp"}"' for cell in CELLS]
    cells = folder / "cells.spice"
    cells.write_text("\n".join(lines) + "\n")
    return cells


# runs

def run_point(folder, name, wire_scale, divider_text, workers, seeds):
    """Both variants at one corner and wire scale, on one DCO code found with the divider as sized
    (the divider does not load the ring)."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner.header(name, wire_scale=wire_scale))
    cells = {variant: write_variant(folder / variant, variant, divider_text) for variant in VARIANTS}
    band, fine, _, search_cpu, _ = phases_bench.dco_code(header, cells["sized"], folder / "dco", workers)
    rows = []
    for variant in VARIANTS:
        figures, stopped = phases_bench.bench(header, cells[variant], folder / variant / "phases", workers,
                                              band, fine, seeds)
        if stopped:
            raise BalanceError(f"{name}, wire scale {wire_scale}, {variant}: seeds {sorted(stopped)} stopped")
        rows.append(row(name, wire_scale, variant, figures))
    return rows, search_cpu


def row(name, wire_scale, variant, figures):
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise BalanceError(f"{name}, wire scale {wire_scale}, {variant}: no {', '.join(missing)}")
    return {"corner": name, "wire_scale": wire_scale, "variant": variant, "band": figures["band"],
            "fine": figures["fine"], **{key: figures[key] for key in FIGURES}}


def table(rows):
    """Markdown table of the rows, one a corner, wire scale and variant."""
    if not rows:
        raise BalanceError("no rows to tabulate")
    lines = ["| Corner | Wire scale | Latches | Systematic spacing (ps) | Worst spacing, 16 seeds (ps) "
             "| Worst seed | Swing spread (%) | CPU (s) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for entry in rows:
        lines.append(f"| {entry['corner']} | {entry['wire_scale']:g} | {entry['variant']} "
                     f"| {entry['systematic_spacing_ps']:.3f} | {entry['spacing_error_ps']:.3f} "
                     f"| {entry['spacing_seed']} | {entry['swing_spread_pct']:.2f} | {entry['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="scratch folder")
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--wire-scale", type=float, nargs="+", default=[1.0])
    parser.add_argument("--seeds", type=int, nargs="+", default=list(phases_bench.SEEDS))
    parser.add_argument("--workers", type=int, default=phases_bench.WORKERS)
    args = parser.parse_args()
    divider_text = (ROOT / "blocks" / "cml_div.sp").read_text()
    rows, cpu = [], 0.0
    try:
        for name in dict.fromkeys(args.corner):
            for wire_scale in dict.fromkeys(args.wire_scale):
                folder = args.run / f"{name}_wire_scale_{wire_scale:g}"
                if folder.exists():
                    shutil.rmtree(folder)
                found, search_cpu = run_point(folder, name, wire_scale, divider_text, max(1, args.workers),
                                              args.seeds)
                rows += found
                cpu += search_cpu + sum(entry["cpu_s"] for entry in found)
        text = table(rows)
    except (BalanceError, phases_bench.BenchError, dco_points.PointError, OSError, ValueError) as error:
        print(f"balance failed: {error}", file=sys.stderr)
        return 1
    text += (f"\nTransistors, each corner at its own temperature, band and fine from the phases bench's "
             f"search with the divider as sized, seeds {args.seeds[0]} to {args.seeds[-1]}, "
             f"cpu {cpu:.0f} s.\n")
    (args.run / "compare.md").write_text(text)
    (args.run / "compare.json").write_text(json.dumps({"rows": rows, "cpu_s": cpu}, indent=1) + "\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
