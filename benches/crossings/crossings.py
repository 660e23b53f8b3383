#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings that the sign-off corners leave out."""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import crossing  # noqa: E402
import dco_points  # noqa: E402

# dco runs the sweep bench's two end codes, dco_points the same codes on the deck of the model bench
BLOCKS = ("bias", "cml_buf", "tspc_div", "cml_div", "dco", "dco_points", "bbpd")
TSPC_INPUT_HZ = 3.0e9
RUN_LIMIT_S = 3600


class ReadError(ValueError):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ReadError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReadError(f"{name}: {text!r} is not finite")
    return value


def read_row(text):
    """The row under the 'corner temp ...' heading that the bias and lane buffer benches print."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        names = line.split()
        if names[:2] != ["corner", "temp"]:
            continue
        if k + 1 >= len(lines):
            raise ReadError("no row under the heading")
        cells = lines[k + 1].split()
        if len(cells) != len(names):
            raise ReadError(f"row has {len(cells)} cells for {len(names)} names")
        return {name: number(cell, name) for name, cell in zip(names[2:], cells[2:])}
    raise ReadError("no 'corner temp' heading")


def read_json(text):
    """The one JSON line of the divider bench."""
    rows = [line for line in text.splitlines() if line.startswith("{")]
    if len(rows) != 1:
        raise ReadError(f"{len(rows)} JSON lines, expected one")
    try:
        row = json.loads(rows[0])
    except json.JSONDecodeError as error:
        raise ReadError(f"garbled JSON line: {error}") from None
    if "error" in row:
        raise ReadError(row["error"])
    return row


def read_pairs(text, separator):
    """Lines or fields of name, separator, number. A field that is not a number is kept as text."""
    values = {}
    if separator == " ":
        fields = [line.split(None, 1) for line in text.splitlines() if line.strip()]
    else:
        fields = [field.split(separator, 1) for field in text.split() if separator in field]
    for parts in fields:
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        try:
            values[name] = number(value, name)
        except ReadError:
            values[name] = value
    return values


def read_tspc(text):
    values = read_pairs(text, " ")
    if "divides" not in values:
        raise ReadError("no divides line")
    return values


def read_bbpd(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ReadError("no output")
    if " FAIL " in f" {lines[-1]} ":
        raise ReadError(lines[-1])
    return read_pairs(lines[-1], "=")


def read_dco(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in ("fmin_ghz", "fmax_ghz") if name not in values]
    if missing:
        raise ReadError("no " + " or ".join(missing))
    return values


READERS = {"bias": read_row, "cml_buf": read_row, "cml_div": read_json,
           "tspc_div": read_tspc, "bbpd": read_bbpd, "dco": read_dco, "dco_points": read_dco}

# figures shown in the table, with their format
SHOWN = {
    "bias": [("ibias_out", "ibias {:.1f} uA"), ("vbn_final", "vbn {:.3f} V"), ("startup_ns", "start {:.1f} ns"),
             ("restart_ns", "restart {:.1f} ns"), ("vbn_off", "vbn off {:.2g} V")],
    "cml_buf": [("in_mv", "in {:.0f} mV"), ("swing_mv", "out {:.0f} mV"), ("swing_mv_low", "out@-50mV {:.0f}"),
                ("swing_mv_high", "out@+50mV {:.0f}"), ("delay_ps", "delay {:.1f} ps"),
                ("delay_shift_low", "shift {:+.2f}"), ("delay_shift_high", "/ {:+.2f} ps"), ("vtail", "vtail {:.3f} V")],
    "cml_div": [("ratio", "ratio {:.3f}"), ("duty_error_ps", "duty {:+.2f} ps"), ("skew_ps", "skew {:+.2f} ps"),
                ("spacing_worst_ps", "spacing worst {:+.2f} ps"), ("swing_i_mv", "I {:.0f} mV"),
                ("swing_q_mv", "Q {:.0f} mV"), ("tail_min_v", "tail min {:.3f} V")],
    "tspc_div": [("cycles_per_out", "cycles {}"), ("fcnt_per_out", "fcnt {}"), ("delay_ps", "delay {:.0f} ps"),
                 ("duty_error_ps", "duty {:.1f} ps"), ("reset_out_max_v", "reset out {:.3f} V")],
    "bbpd": [("threshold_ps", "threshold {:+.2f} ps"), ("resolved_ps", "window {:.2f} ps"),
             ("slowest_near_threshold_ps", "slowest {:.0f} ps"), ("clk_to_early_rise_ps", "rise {:.0f}"),
             ("clk_to_early_fall_ps", "/ fall {:.0f} ps"), ("near_zero_correct", "near zero {:g}")],
    "dco": [("fmin_ghz", "fmin {:.3f} GHz"), ("fmax_ghz", "fmax {:.3f} GHz")],
}
SHOWN["dco_points"] = SHOWN["dco"]


def derived(block, figures):
    """Figures that the table and the checks take from the bench's nested ones."""
    if block != "cml_div":
        return figures
    figures = dict(figures)
    swing = figures["swing_v"]
    figures["spacing_worst_ps"] = max(figures["spacing_error_ps"], key=abs)
    figures["swing_i_mv"] = 1e3 * min(swing["ip"], swing["in"])
    figures["swing_q_mv"] = 1e3 * min(swing["qp"], swing["qn"])
    figures["swing_spread_pct"] = 100 * (max(swing.values()) - min(swing.values())) / max(swing.values())
    figures["tail_min_v"] = min(figures["tail_min_v"].values())
    return figures


def checks(block, f):
    """(name, passed, source) for each target. source is 'block' for the bench's or the architecture's
    own target, 'spec' for a row of the specification."""
    if block == "bias":
        return [("starts", f["startup_ns"] > 0, "block"),
                ("restarts", f["restart_ns"] > 0, "block"),
                ("off below 50 mV", f["vbn_off"] < 0.05, "block")]
    if block == "cml_buf":
        limiting = abs(f["swing_mv_high"] - f["swing_mv_low"]) <= 0.05 * f["swing_mv"]
        shift = max(abs(f["delay_shift_low"]), abs(f["delay_shift_high"]))
        return [("output within 5% over +-50 mV of input", limiting, "block"),
                ("delay shift within 0.3 ps", shift <= 0.3, "block")]
    if block == "cml_div":
        return [("divides by 2", bool(f["divides"]), "block"),
                ("clock duty error within 0.8 ps", abs(f["duty_error_ps"]) <= 0.8, "block"),
                ("spacing within 1.2 ps (duty and latch lines)", abs(f["spacing_worst_ps"]) <= 1.2, "block"),
                ("phase_spacing 3 ps, no mismatch", abs(f["spacing_worst_ps"]) <= 3.0, "spec"),
                ("swing_match 10%, divider outputs", f["swing_spread_pct"] <= 10.0, "spec")]
    if block == "tspc_div":
        return [("divides by 12, 6 fcnt, held in reset", f["divides"] == 1, "block")]
    if block == "bbpd":
        # the bench stops on a wrong decision at 20 or 500 ps or beside the threshold, and the
        # threshold itself is a static phase offset with no target
        return [("decisions right beside the threshold", f["check_margin_ps"] <= 0.4, "block"),
                ("settles before the reference falls", f["slowest_near_threshold_ps"] < 2000, "block")]
    if block in ("dco", "dco_points"):
        low, high = f["fmin_ghz"], f["fmax_ghz"]
        return [("6.0 GHz inside the bands", low < 6.0 < high, "spec"),
                ("reaches 5.0 GHz", low <= 5.0, "spec"),
                ("reaches 7.0 GHz", high >= 7.0, "spec")]
    raise KeyError(block)


def command(block, name, folder):
    python = sys.executable
    if block == "bias":
        return [python, str(ROOT / "benches/bias/run_bias.py"), str(folder), "--crossing", name]
    if block == "cml_buf":
        return [python, str(ROOT / "benches/cml_buf/run_cml_buf.py"), str(folder), "--crossing", name]
    if block == "cml_div":
        return [python, str(ROOT / "benches/cml_div/phases_bench.py"), "--run", str(folder), "--crossing", name]
    if block == "tspc_div":
        options = crossing.corner_options(name)
        return ["bash", str(ROOT / "benches/tspc_div/run.sh"), str(folder), options[0], options[2],
                f"{TSPC_INPUT_HZ:g}", *options[3:]]
    if block == "bbpd":
        return [python, str(ROOT / "benches/bbpd/bbpd_bench.py"), "--run", str(folder), "--crossing", name]
    if block == "dco":
        return [python, str(ROOT / "benches/dco/sweep.py"), "--run-dir", str(folder), "--crossing", name, "--ends"]
    raise KeyError(block)


def dco_ends(name, folder):
    """Band 127 fine 0 and band 0 fine 511 on the model bench's DCO point deck, as figure lines."""
    header, netlist = folder / "hdr.sp", folder / "cells.sp"
    header.write_text(crossing.header(name))
    netlist.write_text("".join(f".include {ROOT / 'blocks' / block}.sp\n" for block in ("dco", "c2d")))
    try:
        low = dco_points.run_point(header, netlist, folder, 127, 0)
        high = dco_points.run_point(header, netlist, folder, 0, 511)
    except dco_points.PointError as error:
        return "", str(error), 1
    return (f"fmin_ghz = {low['f'] / 1e9:.6g}\nfmax_ghz = {high['f'] / 1e9:.6g}\n"
            f"power_fmax_mw = {high['power'] * 1e3:.6g}\n", "", 0)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(block, name, root):
    """One bench at one crossing: its figures, checks and CPU seconds, or the reason it failed."""
    folder = root / name / block
    folder.mkdir(parents=True, exist_ok=True)
    start = children_cpu()
    try:
        if block == "dco_points":
            output, errors, code = dco_ends(name, folder)
        else:
            result = subprocess.run(command(block, name, folder), capture_output=True, text=True,
                                    timeout=RUN_LIMIT_S)
            output, errors, code = result.stdout, result.stderr, result.returncode
        (folder / "bench.out").write_text(output + errors)
    except subprocess.TimeoutExpired:
        output, errors, code = "", f"no result within {RUN_LIMIT_S} s", None
    entry = {"block": block, "crossing": name, "cpu_s": children_cpu() - start, "exit": code}
    try:
        figures = derived(block, READERS[block](output))
        entry["figures"] = figures
        entry["checks"] = checks(block, figures)
    except (ReadError, KeyError, TypeError) as error:
        tail = (errors.strip().splitlines() or [""])[-1]
        entry["error"] = f"{error} {tail}".strip()
        entry["checks"] = [("bench ran", False, "block")]
    # the tspc_div and bbpd benches exit non-zero on their own failed target, which the checks hold
    if code != 0 and "error" not in entry and block not in ("tspc_div", "bbpd"):
        entry["checks"].append((f"bench exit {code}", False, "block"))
    return entry


def shown(block, figures):
    cells = []
    for name, form in SHOWN[block]:
        if name in figures:
            cells.append(form.format(figures[name]))
    return ", ".join(cells)


def verdict(entry, source):
    own = [passed for _, passed, where in entry["checks"] if where == source]
    if not own:
        return "-"
    return "pass" if all(own) else "FAIL"


def table(entries):
    lines = ["| Block | Crossing | Figures | Block targets | Specification rows | Failed checks | CPU (s) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for entry in entries:
        figures = entry.get("error") or shown(entry["block"], entry["figures"])
        failed = "; ".join(name for name, passed, _ in entry["checks"] if not passed) or "none"
        lines.append(f"| {entry['block']} | {entry['crossing']} | {figures} | {verdict(entry, 'block')} | "
                     f"{verdict(entry, 'spec')} | {failed} | {entry['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="run folder")
    parser.add_argument("--block", choices=BLOCKS, action="append", help="default: every block")
    parser.add_argument("--crossing", choices=sorted(crossing.CROSSINGS), action="append",
                        help="default: every crossing")
    args = parser.parse_args()
    blocks = args.block or list(BLOCKS)
    names = args.crossing or list(crossing.CROSSINGS)
    args.run.mkdir(parents=True, exist_ok=True)

    heading = "| crossing | corner | temp (C) | vdd (V) | res_scale | cap_scale |\n| --- | --- | --- | --- | --- | --- |\n"
    for name in names:
        entry = crossing.settings(name)
        heading += (f"| {name} | {entry['corner']} | {entry['temp']:g} | {entry['vdd']:g} | "
                    f"{entry['res_scale']:g} | {entry['cap_scale']:g} |\n")
    print(heading, flush=True)

    entries = []
    for block in blocks:
        for name in names:
            entries.append(run(block, name, args.run))
            print(table(entries[-1:]).splitlines()[-1], flush=True)
    text = heading + "\n" + table(entries)
    (args.run / "crossings.txt").write_text(text)
    (args.run / "crossings.json").write_text(json.dumps(entries, indent=1, default=str))
    print()
    print(text, end="")
    bad = [entry for entry in entries if not all(passed for _, passed, _ in entry["checks"])]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
