"""Drain-current noise into the nodes of a block held at a quasi-static bias.

Every port and internal node of the block is held by a voltage source at its
value at one instant of a transient. The noise current into a target node is
the noise of the current through its holding source, read as a voltage by a
unit current-controlled voltage source. With every node held, no capacitance
shapes the spectrum, which is then the devices' white and flicker noise.
"""

import math
import re
from pathlib import Path

import numpy as np

import spice_run

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
NOISE_POINTS_PER_DECADE = 1
RUN_LIMIT_S = 900
TWO_NODES = "crl"
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector|singular|not found", re.IGNORECASE)


class HeldError(RuntimeError):
    pass


def logical_lines(lines):
    """Lines with their '+' continuations joined and comments dropped."""
    joined = []
    for line in lines:
        text = line.split("$")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise HeldError("a continuation line opens the subcircuit")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def netlist_text(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise HeldError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) < 2:
                raise HeldError(f"{path}: an .include names no file")
            name = Path(fields[1].strip("'\""))
            lines.append(netlist_text(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuit(netlist_text, cell):
    """Header line and body lines of one subcircuit of a netlist."""
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise HeldError(f"the netlist has no subcircuit {cell}")
    for end in range(start + 1, len(lines)):
        if lines[end].strip().lower().startswith(".ends"):
            break
    else:
        raise HeldError(f"subcircuit {cell} has no .ends")
    body = lines[start:end]
    logical = logical_lines(body)
    return logical[0], logical[1:]


def elements(body):
    """The element lines of a subcircuit body, without its own .param and .func statements."""
    return [line for line in body if not line.startswith(".")]


def element_nodes(line):
    fields = line.split()
    letter = fields[0][0].lower()
    if letter in "nm":
        return fields[1:5]
    if letter in TWO_NODES:
        return fields[1:3]
    raise HeldError(f"element {fields[0]} is neither a device, a resistor nor a capacitor")


def probe(netlist_text, cell):
    """The subcircuit renamed cell_probe with every internal node made a port,
    and its port list."""
    header, body = subcircuit(netlist_text, cell)
    ports = header.split()[2:]
    known = {port.lower() for port in ports}
    internal = []
    for line in elements(body):
        for node in element_nodes(line):
            if node.lower() not in known and node != "0":
                known.add(node.lower())
                internal.append(node)
    text = [f".subckt {cell}_probe {' '.join(ports + internal)}"] + body + [f".ends {cell}_probe"]
    return "\n".join(text) + "\n", ports + internal


def deck(header, netlist, probe_file, cell, ports, points, prefix):
    """One deck that holds the block at each point and runs one noise analysis
    a target. points: [(values {port: volts}, [target ports])]."""
    names = [f"h{index}" for index in range(len(ports))]
    lines = [f"* {cell} held at {len(points)} instants for its noise",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {Path(probe_file).resolve()}", ""]
    lines.append(f"X{cell} {' '.join(names)} {cell}_probe")
    first = points[0][0]
    for port, name in zip(ports, names):
        lines.append(f"V{name} {name} 0 dc {first[port]:.9g}")
        lines.append(f"H{name} s{name} 0 V{name} 1")
    lines += ["Vin inref 0 dc 0 ac 1", "Rin inref 0 1k", "",
              ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "option numdgt=9"]
    analyses = 0
    for index, (values, targets) in enumerate(points):
        for port, name in zip(ports, names):
            lines.append(f"alter V{name} dc = {values[port]:.9g}")
        lines.append("op")
        currents = " ".join(f"i(V{names[ports.index(target)]})" for target in targets)
        lines.append(f"wrdata {prefix}_{index}_dc.txt {currents}")
        for target in targets:
            name = names[ports.index(target)]
            lines.append(f"noise v(s{name}) Vin dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}")
            analyses += 1
            # each analysis makes a spectrum plot and a total plot, and leaves the total current
            lines.append(f"setplot noise{2 * analyses - 1}")
            lines.append(f"wrdata {prefix}_{index}_{target}.txt onoise_spectrum")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, name):
    errors = [line.strip() for line in text.splitlines()
              if ERROR_PATTERN.search(line) and not line.lower().lstrip().startswith("warning")]
    if errors:
        raise HeldError(f"{name}: " + "; ".join(errors[:3]))


def run(folder, name, text):
    """Run one deck in folder, check its log, return its CPU seconds."""
    deck_path = Path(folder) / f"{name}.sp"
    deck_path.write_text(text)
    log_path = deck_path.with_suffix(".log")
    try:
        with open(log_path, "w") as stream:
            code, cpu = spice_run.run_counted(["ngspice", "-b", deck_path.name], folder, stream, RUN_LIMIT_S)
    except spice_run.RunTimeout:
        raise HeldError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    if code:
        raise HeldError(f"{name}: ngspice exit code {code}")
    check_log(log_path.read_text(errors="replace"), name)
    return cpu


def read_columns(path, columns):
    path = Path(path)
    if not path.exists():
        raise HeldError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise HeldError(f"{path.name}: {error}") from None
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise HeldError(f"{path.name}: garbled rows")
    return data


def split_spectrum(frequency, density):
    """White level W (A^2/Hz) and flicker coefficient F (A^2) of S = F/f + W,
    fitted to a current noise density in A/sqrt(Hz), each point weighted by
    its own size."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 3 or np.any(frequency <= 0) or np.any(power <= 0):
        raise HeldError("a noise spectrum needs three positive points at least")
    design = np.column_stack([1 / frequency, np.ones_like(frequency)]) / power[:, None]
    (flicker, white), *_ = np.linalg.lstsq(design, np.ones_like(power), rcond=None)
    # a node with no flicker (a resistor's only) fits a slightly negative F, so it is fitted as white alone
    if flicker < 0:
        flicker = 0.0
        white = float(np.sum(1 / power) / np.sum(1 / power ** 2))
    if not (white > 0 and flicker >= 0):
        raise HeldError(f"noise spectrum does not fit F/f + W (F {flicker:.3g}, W {white:.3g})")
    return float(white), float(flicker)


def noise_at(header, netlist, folder, cell, points, name, workers=2):
    """Noise into the targets of each point: a list, per point, of
    {target: (white A^2/Hz, flicker A^2, dc current A into the node)}.
    The points are split over `workers` decks run side by side."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe_text, ports = probe(netlist_text(netlist), cell)
    probe_file = folder / f"{cell}_probe.sp"
    probe_file.write_text(probe_text)
    for values, targets in points:
        missing = [port for port in ports if port not in values]
        if missing:
            raise HeldError(f"{name}: no bias for {', '.join(missing[:4])}")
        if not targets or any(target not in ports for target in targets):
            raise HeldError(f"{name}: a target is not a node of {cell}")
    shares = [list(range(len(points)))[part::workers] for part in range(workers)]
    shares = [share for share in shares if share]

    def one(part, share):
        prefix = f"{name}{part}"
        text = deck(header, netlist, probe_file, cell, ports, [points[i] for i in share], prefix)
        return run(folder, prefix, text)

    cpu = sum(spice_run.side_by_side([lambda p=p, s=s: one(p, s) for p, s in enumerate(shares)], workers))
    results = [None] * len(points)
    for part, share in enumerate(shares):
        for local, index in enumerate(share):
            targets = points[index][1]
            dc = read_columns(folder / f"{name}{part}_{local}_dc.txt", len(targets) + 1)[0, 1:]
            entry = {}
            for target, current in zip(targets, dc):
                spectrum = read_columns(folder / f"{name}{part}_{local}_{target}.txt", 2)
                white, flicker = split_spectrum(spectrum[:, 0], spectrum[:, 1])
                # the devices' current into the node leaves through its holding source
                entry[target] = (white, flicker, float(current))
            results[index] = entry
    return results, cpu
