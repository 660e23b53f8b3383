#!/usr/bin/env python3
"""Saturation margin (Vds - Vdsat) of the cml_div tails and latch pairs, and of the tail of each
cml_buf lane, over a steady cycle, with the divider at 6 GHz on c2d, the bias block, its lane
buffers and tspc_div."""

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "junctions"))
import corner  # noqa: E402
import crossing  # noqa: E402
import junctions  # noqa: E402
import kitcells  # noqa: E402
import rawfile  # noqa: E402
import spice_run  # noqa: E402

CORNERS = ("tt", "ss", "ff")
POINTS = CORNERS + tuple(crossing.CROSSINGS)
BLOCKS = ("bias", "c2d", "cml_div", "cml_buf", "tspc_div")
KIT_CELLS = ["INVx1_ASAP7_75t_R"]
DECK = "headroom_tb.sp"
RAW = "headroom.raw"
CLOCK_HZ = 6e9
STEPS_PER_CYCLE = 100
# the bias settles within 3.4 ns at every crossing, and the waves are kept from here on
SETTLE = 8e-9
CYCLES = 4
# the worst cycle's minimum must agree with the best cycle's to this, or the run is not steady
STEADY_V = 5e-3
# a device counts as conducting from half its peak current in the cycle, because a pair device
# that is off can sit with its source above its drain, which no saturation margin describes
ON_SHARE = 0.5
RUN_LIMIT_S = 3600
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector|singular", re.IGNORECASE)
METHOD = ("Vds from the drain and source node voltages, Vdsat from the BSIM-CMG vdssat output "
          "of the device, both at each time point of the transient")


class BenchError(RuntimeError):
    pass


# divider devices

def subcircuit(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise BenchError(f"no subcircuit {name}")


def divider_devices(text):
    """Tail and latch pair devices of cml_div as [(name, role, drain, gate, source)]. A tail has
    vbn on its gate, a clock device ckp or ckn, a hold device the drain of a device on its own
    source, and an input device any other gate. The trim switches are left out."""
    found = []
    for line in subcircuit(text, "cml_div")[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("N"):
            continue
        if len(words) < 5:
            raise BenchError(f"garbled device line: {line}")
        if not words[2].startswith("trim"):
            found.append((words[0].lower(), words[1], words[2], words[3]))
    devices = []
    for name, drain, gate, source in found:
        if gate == "vbn":
            role = "tail"
        elif gate in ("ckp", "ckn"):
            role = "clock"
        elif any(other[1] == gate and other[3] == source for other in found):
            role = "hold"
        else:
            role = "input"
        devices.append((name, role, drain, gate, source))
    roles = [device[1] for device in devices]
    if roles.count("tail") != 2 or not (roles.count("input") == roles.count("hold") == roles.count("clock") == 4):
        raise BenchError(f"cml_div holds {', '.join(roles)}, not two latches")
    return devices


def node_vectors(subckt_line, instance_line, instance):
    """Vector name of each net of the subcircuit, its ports by the instance's nets."""
    ports = subckt_line.split()[2:]
    nets = instance_line.split()[1:-1]
    if len(ports) != len(nets):
        raise BenchError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
    names = {port: (None if net == "0" else f"v({net.lower()})") for port, net in zip(ports, nets)}
    return lambda node: names[node] if node in names else f"v({instance}.{node.lower()})"


def lane_tails(text, deck):
    """The vbn tail of cml_buf in each lane instance of the deck, as [(instance, rows, vector)].
    A tail of one device is one row in the form of divider_devices. A stack of devices on vbn in
    series from the tail node to vss gives two rows, both named by the top device: the stack as a
    whole ("tail"), from the tail node to vss and read through the outputs of its bottom device,
    and its top device alone ("top"). A row that is read through another device carries that
    device's name as a sixth item."""
    lines = subcircuit(text, "cml_buf")
    devices = []
    for line in lines[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("N"):
            continue
        if len(words) < 5:
            raise BenchError(f"garbled device line: {line}")
        if words[2] == "vbn":
            devices.append((words[0].lower(), words[1], words[2], words[3]))
    chain = tail_chain(devices)
    top, bottom = chain[-1], chain[0]
    if len(chain) == 1:
        rows = [(top[0], "tail", *top[1:])]
    else:
        # the bottom device has the stack's gate-source voltage. In DC sweeps of the tail node the
        # stack's current bends where the node reaches that device's vdssat, as a single device's
        # does at its own, while the top device at its small overdrive reads 40 to 60 mV less margin
        rows = [(top[0], "tail", top[1], top[2], "vss", bottom[0]), (top[0], "top", *top[1:])]
    lanes = [line for line in deck.splitlines()
             if line[:1].upper() == "X" and line.split()[-1].lower() == "cml_buf"]
    if not lanes:
        raise BenchError("the deck holds no cml_buf lane")
    groups = []
    for line in lanes:
        instance = line.split()[0].lower()
        groups.append((instance, rows, node_vectors(lines[0], line, instance)))
    return groups


def tail_chain(devices):
    """Devices (name, drain, gate, source) in series from vss, bottom first, each on the drain of
    the one below; all of them, or an error."""
    if not devices:
        raise BenchError("cml_buf holds no device on vbn, no tail")
    remaining, chain, node = list(devices), [], "vss"
    while remaining:
        below = [device for device in remaining if device[3] == node]
        if len(below) != 1:
            raise BenchError(f"cml_buf holds {len(below)} devices on vbn with the source on {node}, "
                             f"not one tail stack")
        chain.append(below[0])
        remaining.remove(below[0])
        node = below[0][1]
        if node == "vss":
            raise BenchError(f"tail device {below[0][0]} has its drain on vss")
    return chain


def device_label(instance, name):
    return name if instance == "xdiv" else f"{instance}.{name}"


def probes(groups):
    """Node and device vectors of [(instance, devices, vector)]."""
    nodes, device_vectors = set(), []
    for instance, devices, vector in groups:
        for name, _, drain, gate, source, *through in devices:
            nodes.update(v for v in (vector(drain), vector(gate), vector(source)) if v)
            outputs = through[0] if through else name
            device_vectors += [f"@n.{instance}.{outputs}[{output}]" for output in ("vdssat", "vth", "ids")]
    return sorted(nodes | {"v(ip)", "v(in)", "v(ckp)", "v(ckn)", "v(vbn)"}) + device_vectors


def control(vectors, osdi):
    lines = [".control", f"pre_osdi {osdi}", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(vectors), "run", f"write {RAW} " + " ".join(vectors), "quit", ".endc"]
    return "\n".join(lines) + "\n"


# run folder

def point_settings(name):
    if name in CORNERS:
        entry = corner.corner(name)
        return {"corner": name, "temp": float(entry["temp"]), "vdd": float(entry["vdd"]),
                "res_scale": float(entry["params"]["res_scale"]),
                "cap_scale": float(entry["params"]["cap_scale"]),
                "wire_scale": float(entry["params"]["wire_scale"])}
    entry = crossing.settings(name)
    entry["wire_scale"] = 1.0
    return entry


def local_header(settings):
    """Header of the point with its model card copied beside it, and that card's source."""
    text = corner.header(settings["corner"], temp=settings["temp"], wire_scale=settings["wire_scale"],
                         vdd=settings["vdd"], res_scale=settings["res_scale"],
                         cap_scale=settings["cap_scale"])
    cards = re.findall(r"(?m)^\.include (\S+)$", text)
    if len(cards) != 1:
        raise BenchError(f"corner header includes {len(cards)} files")
    return text.replace(f".include {cards[0]}", ".include models.pm"), Path(cards[0])


def kit_with_junctions(text):
    """Kit cells with the project's junction geometry on every device."""
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            out.append(line)
            out += junctions.GEOMETRY
            continue
        if re.match(r"N\S+\s", line):
            fins = re.findall(r"\bnfin=(\d+)\b", line)
            if len(fins) != 1:
                raise BenchError(f"kit device without one fin count: {line}")
            line = f"{line} {junctions.device_terms(fins[0])}"
        out.append(line)
    return "\n".join(out) + "\n"


def write_point(folder, name):
    settings = point_settings(name)
    folder.mkdir(parents=True, exist_ok=True)
    header, card = local_header(settings)
    shutil.copy(card, folder / "models.pm")
    (folder / "hdr.sp").write_text(header)
    (folder / "kit.sp").write_text(kit_with_junctions(kitcells.extract(KIT_CELLS)))
    for block in BLOCKS:
        shutil.copy(ROOT / "blocks" / f"{block}.sp", folder / f"{block}.sp")
    (folder / "blocks.sp").write_text("".join(f".include {block}.sp\n" for block in BLOCKS))
    period = 1 / CLOCK_HZ
    step = period / STEPS_PER_CYCLE
    stop = SETTLE + (CYCLES + 1.5) * 2 * period
    (folder / "run.sp").write_text(f".param tck={period:.9g}\n"
                                   f".tran {step:.6g} {stop:.9g} {SETTLE - 2 * step:.9g} {step:.6g} uic\n")
    deck = (HERE / DECK).read_text()
    devices = divider_devices((folder / "cml_div.sp").read_text())
    instance = [line for line in deck.splitlines() if line.startswith("Xdiv ")]
    if len(instance) != 1:
        raise BenchError(f"{DECK} holds {len(instance)} Xdiv lines")
    subckt_line = subcircuit((folder / "cml_div.sp").read_text(), "cml_div")[0]
    groups = [("xdiv", devices, node_vectors(subckt_line, instance[0], "xdiv"))]
    groups += lane_tails((folder / "cml_buf.sp").read_text(), deck)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / "control.sp").write_text(control(probes(groups), osdi))
    (folder / DECK).write_text(deck)
    return settings, groups, stop


# reading

def read_log(path):
    """Fail on a missing log, an error line, or a log without the transient's row count."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"log: {error}") from None
    problems = [line.strip() for line in text.splitlines()
                if ERROR_PATTERN.search(line) and not line.lower().lstrip().startswith("warning")]
    if problems:
        raise BenchError("; ".join(problems[:3]))
    if not re.search(r"(?m)^\s*No\. of Data Rows\s*:\s*\d+", text):
        raise BenchError(f"{Path(path).name} does not report a finished transient")


def read_waves(path, names, stop):
    try:
        waves = rawfile.read(path)
    except (rawfile.RawFileError, OSError, ValueError) as error:
        raise BenchError(f"waves: {error}") from None
    missing = [name for name in names if name not in waves]
    if missing:
        raise BenchError(f"waves lack {', '.join(missing[:4])}")
    if len(waves["time"]) < 100 or waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"run ended at {waves['time'][-1] * 1e9:.3f} ns")
    return waves


def raw_name(vector):
    if vector.startswith("@"):
        return f"i({vector})" if vector.endswith("[ids]") else f"v({vector})"
    return vector


def rising(time, wave):
    a, b = wave[:-1], wave[1:]
    hits = np.nonzero((a < 0) & (b >= 0))[0]
    return time[hits] - wave[hits] * (time[hits + 1] - time[hits]) / (b[hits] - a[hits])


def steady_cycles(time, i_diff, count=CYCLES, clock_hz=CLOCK_HZ):
    """The last count whole cycles of i as (start, end) pairs, each of two clock periods."""
    edges = rising(time, i_diff)
    if len(edges) < count + 1:
        raise BenchError(f"i has {len(edges)} rising crossings, the divider is not dividing")
    edges = edges[-(count + 1):]
    periods = np.diff(edges) * clock_hz
    if np.any(np.abs(periods - 2) > 0.02):
        raise BenchError(f"i periods of {', '.join(f'{p:.3f}' for p in periods)} clock cycles, not 2")
    return list(zip(edges[:-1], edges[1:]))


def margin_minimum(time, device, span, on=None):
    """Least Vds - Vdsat in the time span, where on is given only at the instants it marks, and
    every wave of the device at that instant."""
    start, end = span
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"{np.count_nonzero(inside)} time points in the cycle")
    if on is not None:
        inside &= on
        if not inside.any():
            raise BenchError("no conducting instant in the cycle")
    margin = np.where(inside, device["vds"] - device["vdsat"], np.inf)
    at = int(np.argmin(margin))
    return {"margin_mv": float(margin[at] * 1e3), "time_ns": float(time[at] * 1e9),
            **{f"{key}_mv": float(device[key][at] * 1e3) for key in ("vds", "vdsat", "vov")}}


def device_margin(time, device, cycles, steady_v=STEADY_V, on_share=ON_SHARE):
    """Worst cycle's minimum margin, after checking that each cycle's minimum agrees to steady_v,
    and the worst minimum while the device carries at least on_share of its peak current.
    device holds the waves vds, vdsat, vov (Vgs - Vth) and ids."""
    for key in ("vds", "vdsat", "vov", "ids"):
        if len(device[key]) != len(time):
            raise BenchError(f"{key} has {len(device[key])} points for {len(time)} times")
        if not np.all(np.isfinite(device[key])):
            raise BenchError(f"{key} holds NaN or infinity")
    minima = [margin_minimum(time, device, span) for span in cycles]
    values = [entry["margin_mv"] for entry in minima]
    if max(values) - min(values) > steady_v * 1e3:
        raise BenchError(f"cycle minima spread {max(values) - min(values):.1f} mV, not steady")
    figures = worst(minima)
    figures["spread_mv"] = float(max(values) - min(values))
    conducting = []
    for start, end in cycles:
        inside = (time >= start) & (time <= end)
        peak = np.max(device["ids"][inside])
        if peak <= 0:
            raise BenchError("no current in the cycle")
        conducting.append(margin_minimum(time, device, (start, end), device["ids"] >= on_share * peak))
    figures["on"] = worst(conducting)
    return figures


def worst(rows, key="margin_mv"):
    """The row of least margin."""
    if not rows:
        raise BenchError("no margins to compare")
    return min(rows, key=lambda row: row[key])


def point_figures(waves, groups):
    time = waves["time"]
    cycles = steady_cycles(time, waves["v(ip)"] - waves["v(in)"])

    def wave(name):
        if name not in waves:
            raise BenchError(f"waves lack {name}")
        return waves[name]

    rows = []
    for instance, devices, vector in groups:
        def level(node):
            return wave(vector(node)) if vector(node) else np.zeros_like(time)

        for name, role, drain, gate, source, *through in devices:
            label = device_label(instance, name)
            outputs = through[0] if through else name
            try:
                device = {"vds": level(drain) - level(source),
                          "vdsat": wave(raw_name(f"@n.{instance}.{outputs}[vdssat]")),
                          "vov": level(gate) - level(source) - wave(raw_name(f"@n.{instance}.{outputs}[vth]")),
                          "ids": wave(raw_name(f"@n.{instance}.{outputs}[ids]"))}
                figures = device_margin(time, device, cycles)
            except BenchError as error:
                raise BenchError(f"{label}: {error}") from None
            rows.append({"device": label, "role": role, **figures})
    return {"rows": rows, "worst": worst(rows),
            "worst_on": worst([{"device": row["device"], **row["on"]} for row in rows]),
            "vbn_mv": float(np.mean(waves["v(vbn)"][time >= cycles[0][0]]) * 1e3)}


# runs

def run_point(root, name):
    folder = Path(root).resolve() / name
    settings, groups, stop = write_point(folder, name)
    raw = folder / RAW
    raw.unlink(missing_ok=True)
    log_path = folder / "headroom_tb.log"
    try:
        with open(log_path, "w") as log:
            returncode, cpu = spice_run.run_counted(["ngspice", "-b", DECK], folder, log, RUN_LIMIT_S)
    except spice_run.RunTimeout:
        raise BenchError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    if returncode:
        raise BenchError(f"{name}: ngspice exit code {returncode}")
    try:
        read_log(log_path)
        names = [raw_name(v) for v in probes(groups)]
        waves = read_waves(raw, names, stop)
        figures = point_figures(waves, groups)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return {"point": name, **settings, "clock_ghz": CLOCK_HZ / 1e9, "trim": 8, "cpu_s": cpu, **figures}


def report(result):
    lines = [f"{result['point']}: {result['corner']}, {result['temp']:g} C, {result['vdd']:g} V, "
             f"res_scale {result['res_scale']:g}, cap_scale {result['cap_scale']:g}, "
             f"wire_scale {result['wire_scale']:g}, vbn {result['vbn_mv']:.0f} mV, cpu {result['cpu_s']:.0f} s",
             f"  {'':18} {'over the cycle':^29}   {'while conducting':^22}",
             f"  {'device':12} {'role':5} {'margin':>8} {'vds':>6} {'vdsat':>6} {'vgs-vth':>7}"
             f"   {'margin':>8} {'vds':>6} {'vdsat':>6}   (mV)"]
    for row in result["rows"]:
        on = row["on"]
        lines.append(f"  {row['device']:12} {row['role']:5} {row['margin_mv']:8.1f} {row['vds_mv']:6.0f} "
                     f"{row['vdsat_mv']:6.0f} {row['vov_mv']:7.0f}   {on['margin_mv']:8.1f} "
                     f"{on['vds_mv']:6.0f} {on['vdsat_mv']:6.0f}")
    low, low_on = result["worst"], result["worst_on"]
    lines.append(f"  worst {low['device']} {low['margin_mv']:.1f} mV over the cycle, "
                 f"{low_on['device']} {low_on['margin_mv']:.1f} mV while conducting")
    return "\n".join(lines)


def overall(results, key):
    low = worst([{**result[key], "point": result["point"]} for result in results])
    return low, (f"{low['device']} at {low['point']}, {low['margin_mv']:.1f} mV "
                 f"(vds {low['vds_mv']:.0f} mV, vdsat {low['vdsat_mv']:.0f} mV)")


def tail_summary(results):
    """Worst vbn tail of the divider, of the lanes and of both, over the points."""
    tails = [{"point": result["point"], **row} for result in results for row in result["rows"]
             if row["role"] == "tail"]
    sets = {"worst_tail": ("tail", tails),
            "worst_divider_tail": ("divider tail", [row for row in tails if "." not in row["device"]]),
            "worst_lane_tail": ("lane tail", [row for row in tails if "." in row["device"]])}
    summary = {}
    for key, (title, rows) in sets.items():
        low = worst(rows)
        summary[key] = (low, f"worst {title}: {low['device']} at {low['point']}, {low['margin_mv']:.1f} mV "
                             f"(vds {low['vds_mv']:.0f} mV, vdsat {low['vdsat_mv']:.0f} mV)")
    return summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="run folder")
    parser.add_argument("--corner", nargs="+", choices=POINTS, default=list(POINTS),
                        help="sign-off corners and crossings to run, all by default")
    args = parser.parse_args()
    points = list(dict.fromkeys(args.corner))

    def call(name):
        try:
            return run_point(args.run, name)
        except BenchError as error:
            return {"point": name, "error": str(error)}

    results = spice_run.side_by_side([lambda name=name: call(name) for name in points], len(points))
    print(f"minimum of Vds - Vdsat over each of {CYCLES} cycles of i at {CLOCK_HZ / 1e9:g} GHz, trim 8, "
          f"the worst cycle shown")
    print(f"{METHOD}, and Vth from the device's vth output; "
          f"conducting is from {ON_SHARE:g} of the device's peak current in the cycle")
    good = [result for result in results if "error" not in result]
    for result in results:
        print(report(result) if "error" not in result else f"{result['point']}: failed, {result['error']}")
    summary = {"method": METHOD, "cycles": CYCLES, "on_share": ON_SHARE, "points": results,
               "cpu_s": sum(result["cpu_s"] for result in good)}
    if good:
        summary["worst"], text = overall(good, "worst")
        print(f"worst of all over the cycle: {text}")
        summary["worst_on"], text = overall(good, "worst_on")
        print(f"worst of all while conducting: {text}")
        for key, text in tail_summary(good).items():
            summary[key] = text[0]
            print(text[1])
    print(f"cpu {summary['cpu_s']:.0f} s")
    args.run.mkdir(parents=True, exist_ok=True)
    (args.run / "headroom.json").write_text(json.dumps(summary, indent=1) + "\n")
    return 1 if len(good) != len(results) else 0


if __name__ == "__main__":
    sys.exit(main())
