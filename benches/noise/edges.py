"""Edge jitter of the loop's other blocks from device noise at their switching points.

One transient of the clock chain (the divider run of the loop blocks, with the
detector added on fdiv and ref) gives each block's nodes at the instants they
cross their mid-level on the way from the block's input edge to its output
edge. At each such instant the block is held at that bias and .noise gives the
white noise current into the switching node and the current that charges it.
A node charged by a current I at a slew rate SR, with white noise S (A^2/Hz,
one-sided) over the middle half of its swing, t_w = swing / (2 SR), moves its
crossing by

    sigma^2 = S t_w / (2 I^2)

and the nodes of one edge add in power. An estimate from device noise and
simulated sensitivities, with flicker left out: it moves the edge slowly and
the loop removes it inside its bandwidth.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "noise"))

import held  # noqa: E402
import loop_blocks  # noqa: E402
import rawfile  # noqa: E402

WORKERS = 2
SMALLEST_SWING_V = 0.15
# the latch decides within this time of the reference edge
DETECTOR_WINDOW_S = 60e-12
# input edges before the last one that may have set off an output edge
EARLIER_INPUTS = 2

# block: instance in the chain run, input net, output net (None: a fixed window after the input
# edge), and the ports driven from outside, whose noise belongs to the stage before
BLOCKS = {
    "c2d": ("xc2d", "ring", "ckp", ("in",)),
    "cml_div": ("xdiv", "ckp", "ip", ("vbn", "ckp", "ckn", "trim0", "trim1", "trim2", "trim3")),
    "tspc_div": ("xdut", "ip", "fdiv", ("rstb", "inp", "inn")),
    "bbpd": ("xbbpd", "ref", None, ("ref", "div")),
    "cml_buf": ("xbuf0", "ip", "l0p", ("vbn", "inp", "inn")),
}


class EdgeError(RuntimeError):
    pass


def chain_deck(header, netlist, kit, raw):
    text = loop_blocks.divider_deck(header, netlist, kit, "unused.txt")
    text = text.replace("Xlo 0 vdd fdiv fdivl INVx1_ASAP7_75t_R",
                        "Xbbpd vdd 0 ref fdiv early bbpd\nCearly early 0 {1f*cap_scale}\n"
                        "Xlo 0 vdd fdiv fdivl INVx1_ASAP7_75t_R")
    text, count = re.subn(r"(?m)^wrdata .*$", f"set filetype=binary\nwrite {raw}", text)
    if count != 1 or "Xbbpd" not in text:
        raise EdgeError("the divider deck has changed its form")
    return text


def instance_nets(deck_text, instance):
    for line in held.logical_lines(deck_text.splitlines()):
        fields = line.split()
        if fields[0].lower() == instance:
            return [net.lower() for net in fields[1:-1]], fields[-1]
    raise EdgeError(f"the chain deck has no instance {instance}")


def crossings(time, wave, level):
    sign = wave >= level
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def node_waves(waves, nets, ports, instance):
    out = {}
    for port, net in zip(ports, nets):
        name = "0" if net in ("0", "gnd") else net
        out[port] = np.zeros_like(waves["time"]) if name == "0" else waves[f"v({name})"]
    for port in ports[len(nets):]:
        key = f"v({instance}.{port.lower()})"
        if key not in waves:
            raise EdgeError(f"the chain run saved no {key}")
        out[port] = waves[key]
    return out


def neighbours(body, low=frozenset(), high=frozenset()):
    """For each node, the nodes that can move it: the gates and far channel
    ends of the devices whose channel ends on it, and the far ends of its
    resistors and capacitors. Nodes that no channel drives are left out, and so
    are nodes whose every channel is held off, an n device gated by a static
    low node or a p device by a static high one (a trim capacitor's plate
    behind its open switch): such a node only follows what it is coupled to,
    a load rather than a step of an edge."""
    found = {}
    live = set()
    low = {node.lower() for node in low}
    high = {node.lower() for node in high}
    for line in held.elements(body):
        fields = line.split()
        nodes = [node.lower() for node in held.element_nodes(line)]
        if fields[0][0].lower() in "nm":
            drain, gate, source = nodes[:3]
            model = fields[5].lower() if len(fields) > 5 else ""
            if model.startswith("nmos"):
                off = gate in low
            elif model.startswith("pmos"):
                off = gate in high
            else:
                raise EdgeError(f"device {fields[0]} is neither nmos nor pmos")
            for near, far in ((drain, source), (source, drain)):
                found.setdefault(near, set()).update({gate, far})
                if not off:
                    live.add(near)
        else:
            first, second = nodes
            found.setdefault(first, set()).add(second)
            found.setdefault(second, set()).add(first)
    return {node: found[node] - {node} for node in live}


# a static node within this of a rail holds a device on that rail's side off
OFF_MARGIN_V = 0.1


def held_off_levels(time, nodes, start):
    """The static nodes (swing under SMALLEST_SWING_V after start) within
    OFF_MARGIN_V of vss and of vdd: the low and the high set."""
    late = time >= start
    if not late.any():
        raise EdgeError("the chain run ends before the edges are read")
    rails = {port.lower(): wave for port, wave in nodes.items() if port.lower() in ("vdd", "vss")}
    if set(rails) != {"vdd", "vss"}:
        raise EdgeError("the block has no vdd or no vss port")
    bottom, top = float(rails["vss"][late].mean()), float(rails["vdd"][late].mean())
    low, high = set(), set()
    for port, wave in nodes.items():
        level = wave[late]
        if level.max() - level.min() >= SMALLEST_SWING_V:
            continue
        if level.max() <= bottom + OFF_MARGIN_V:
            low.add(port.lower())
        elif level.min() >= top - OFF_MARGIN_V:
            high.add(port.lower())
    return low, high


def edge_path(times, moves, input_port, output_port, low, high):
    """The nodes of one edge, back from the output's crossing: each step goes to
    the node among those that can move the present one that crossed last
    before it, until the input or a node with no earlier crossing."""
    path = [(output_port, high)]
    node, instant = output_port, high
    for _ in range(64):
        candidates = []
        for other in moves.get(node, ()):
            if other == input_port:
                return path
            earlier = [value for value in times.get(other, ()) if low <= value < instant]
            if earlier:
                candidates.append((max(earlier), other))
        if not candidates:
            return path
        instant, node = max(candidates)
        if any(node == seen for seen, _ in path):
            return path
        path.append((node, instant))
    raise EdgeError(f"the path back from {output_port} does not end")


def edge_points(waves, nodes, ports, inputs, input_port, output_port, start, moves):
    """The switching nodes of one edge, each with its crossing, slew and swing."""
    time = waves["time"]
    late = time >= start

    def mid(wave):
        return (wave[late].max() + wave[late].min()) / 2, wave[late].max() - wave[late].min()

    level, _ = mid(nodes[input_port])
    ins = crossings(time, nodes[input_port], level)
    ins = ins[ins >= start]
    if output_port is None:
        if ins.size == 0:
            raise EdgeError(f"{input_port} does not switch")
        low, high = ins[-1], ins[-1] + DETECTOR_WINDOW_S
        if high > time[-1]:
            low, high = ins[-2], ins[-2] + DETECTOR_WINDOW_S
    else:
        level, _ = mid(nodes[output_port])
        outs = crossings(time, nodes[output_port], level)
        outs = outs[outs >= start]
        if outs.size == 0:
            raise EdgeError(f"{output_port} does not switch")
        high = outs[-1]
        before = ins[ins < high]
        if before.size == 0:
            raise EdgeError(f"no {input_port} edge before the {output_port} edge")
        low = before[-1]
    swings = {}
    for port in ports:
        if port in inputs or port in ("vdd", "vss") or port.lower() not in moves:
            continue
        level, swing = mid(nodes[port])
        if swing >= SMALLEST_SWING_V:
            swings[port.lower()] = (level, swing)

    def window(low, high):
        return {node: [value for value in crossings(time, nodes[by_name[node]], level)
                       if low <= value <= high * (1 + 1e-12)] for node, (level, _) in swings.items()}

    by_name = {port.lower(): port for port in ports}
    if output_port is None:
        # the first node to cross at the window's end, the latch's decision
        times = window(low, high)
        ends = [(max(values), node) for node, values in times.items() if values]
        if not ends:
            raise EdgeError(f"no node switches between {low * 1e9:.4f} and {high * 1e9:.4f} ns")
        high, output_port = max(ends)
        path = edge_path(times, moves, input_port.lower(), output_port.lower(), low, high * (1 + 1e-12))
    else:
        # a block slower than half its input's period is set off by an earlier input edge than
        # the last one, whose window holds the whole path: the longest path of the last few
        # input edges is taken, the latest edge among equals
        trials = [edge_path(window(low, high), moves, input_port.lower(), output_port.lower(), low,
                            high * (1 + 1e-12)) for low in before[::-1][:EARLIER_INPUTS + 1]]
        path = max(trials, key=len)
    points = []
    for node, instant in path:
        port = by_name[node]
        slew = abs(float(np.interp(instant, time, np.gradient(nodes[port], time))))
        values = {name: float(np.interp(instant, time, nodes[name])) for name in ports}
        points.append({"node": port, "time": float(instant), "slew": slew, "swing": swings[node][1],
                       "values": values})
    return points


def node_jitter(white, current, slew, swing):
    """Crossing jitter of a node charged by current with white noise."""
    if not (white > 0 and slew > 0 and swing > 0) or current == 0:
        raise EdgeError("a switching node needs positive noise, slew and swing and a charging current")
    window = swing / 2 / slew
    return math.sqrt(white * window / (2 * current ** 2))


def chain_run(header, netlist, folder):
    """The chain transient in folder: its deck text, waves and CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = folder / "kit.sp"
    kit.write_text(loop_blocks.kitcells.extract(loop_blocks.KIT_CELLS))
    deck = chain_deck(header, netlist, kit, "chain.raw")
    (folder / "chain.raw").unlink(missing_ok=True)
    cpu = held.run(folder, "chain", deck)
    try:
        waves = rawfile.read(folder / "chain.raw")
    except (rawfile.RawFileError, OSError) as error:
        raise EdgeError(f"chain: {error}") from None
    if waves["time"][-1] < loop_blocks.STOP * (1 - 1e-6):
        raise EdgeError(f"chain run ended at {waves['time'][-1] * 1e9:.3f} ns")
    return {"deck": deck, "waves": waves, "cpu_s": cpu}


def divider(chain, vdd):
    """Restart delay of tspc_div (loop_blocks.divider_figures) from the chain run, whose fdiv and ref
    also carry the detector."""
    try:
        waves = {name: chain["waves"][name] for name in loop_blocks.WAVE_NAMES}
    except KeyError as error:
        raise EdgeError(f"the chain run saved no {error}") from None
    figures = loop_blocks.divider_figures(waves, vdd)
    figures["run"] = "tspc_div released on the bias, c2d and cml_div chain with bbpd on fdiv and ref, edges/chain.sp"
    return figures


def estimate(header, netlist, folder, chain=None):
    """Edge jitter (s) of each block in BLOCKS, with its nodes' shares, on the chain run of chain_run
    (run here when not given). The CPU returned leaves out a chain run that was given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = held.netlist_text(netlist)
    cpu = 0.0
    if chain is None:
        chain = chain_run(header, netlist, folder)
        cpu = chain["cpu_s"]
    deck, waves = chain["deck"], chain["waves"]
    start = loop_blocks.RELEASE_EDGE

    results = {}
    for block, (instance, input_net, output_net, driven) in BLOCKS.items():
        nets, cell = instance_nets(deck, instance)
        _, ports = held.probe(netlist_text, cell)
        own = held.subcircuit(netlist_text, cell)[0].split()[2:]
        nodes = node_waves(waves, nets, ports, instance)
        inputs = set(driven)
        input_port = own[nets.index(input_net)]
        output_port = None if output_net is None else own[nets.index(output_net)]
        moves = neighbours(held.subcircuit(netlist_text, cell)[1], *held_off_levels(waves["time"], nodes, start))
        points = edge_points(waves, nodes, ports, inputs, input_port, output_port, start, moves)
        noise, noise_cpu = held.noise_at(header, netlist, folder / block, cell,
                                         [(point["values"], [point["node"]]) for point in points], block, WORKERS)
        cpu += noise_cpu
        shares = []
        for point, entry in zip(points, noise):
            white, _, current = entry[point["node"]]
            shares.append((point["node"], node_jitter(white, current, point["slew"], point["swing"]),
                           white, current, point["slew"]))
        results[block] = {"jitter_s": math.sqrt(sum(share[1] ** 2 for share in shares)), "nodes": shares,
                          "run": f"edges: chain transient and .noise at {len(points)} {cell} switching points, edges/"}
    return results, cpu
