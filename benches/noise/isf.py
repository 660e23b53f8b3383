#!/usr/bin/env python3
"""Phase noise of the DCO from its impulse sensitivity function and device noise.

An estimate from device noise and simulated sensitivities, after Hajimiri and
Lee (A general theory of phase noise in electrical oscillators, 1998). The
kit's cards set no noise parameters, so the flicker noise is BSIM-CMG's
default.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "noise"))

import dco_points  # noqa: E402
import held  # noqa: E402
import kitcells  # noqa: E402
import rawfile  # noqa: E402
import spice_run  # noqa: E402

KICKS = 20
# the linearity run gives the first few kicks at twice the charge and stops after them
LINEAR_KICKS = 6
KICK_CHARGE_C = 2e-15
KICK_RAMP_S = 0.5e-12
KICK_FLAT_S = 1e-12
# at tt, wire_scale 1, band 35 and fine 232, 100 points a cycle, kicks two cycles apart and the
# first kick at 1.5 ns gave the period jitter within 0.1%, the phase noise at 1 MHz within 0.01 dB
# and the flicker corner within 3.3% of 200 points, three cycles and 2.5 ns, at 0.36 of the CPU
SPACING_CYCLES = 2
FIRST_KICK_S = 1.5e-9
STEPS_PER_CYCLE = 100
RING = ("n1", "n2", "out")
LINEAR_NODE = "out"
WORKERS = 2
TEMPLATE = Path(__file__).with_name("kick_tran.sp")


class IsfError(RuntimeError):
    pass


def top_net(port, own_ports):
    """Net of the deck that a port of the dco probe lands on."""
    if port == "vdd":
        return "vdd_dco"
    if port == "vss":
        return "0"
    return port if port in own_ports else f"d_{port}"


def kick_times(frequency_hz):
    """Start of each kick; one kick every SPACING_CYCLES and a 1/KICKS share
    more, so that the kicks walk once over the cycle."""
    period = 1 / frequency_hz
    return [FIRST_KICK_S + index * (SPACING_CYCLES + 1 / KICKS) * period for index in range(KICKS)]


def kick_source(name, net, starts, charge):
    amplitude = charge / (KICK_FLAT_S + KICK_RAMP_S)
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP_S:.6e} {amplitude:.6e}",
                   f"{start + KICK_RAMP_S + KICK_FLAT_S:.6e} {amplitude:.6e}",
                   f"{start + 2 * KICK_RAMP_S + KICK_FLAT_S:.6e} 0"]
    return f"I{name} 0 {net} PWL({' '.join(points)})"


def rising(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_mean(phase, values):
    """Mean over one cycle of samples at phases in [0, 1), by the periodic
    trapezoid rule."""
    order = np.argsort(phase)
    x = np.asarray(phase, dtype=float)[order]
    y = np.asarray(values, dtype=float)[order]
    if x.size < 3 or x[0] < 0 or x[-1] >= 1 or np.any(np.diff(x) <= 0):
        raise IsfError("phases must be distinct and within one cycle")
    x = np.concatenate([x, [x[0] + 1]])
    y = np.concatenate([y, [y[0]]])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def phase_noise_terms(phase, sensitivity, white, flicker):
    """Coefficients A and B of L(f) = A/f^2 + B/f^3 (1/Hz). sensitivity G
    (rad/C), white noise W (A^2/Hz, one-sided) and flicker F (A^2, S = F/f)
    are {node: samples at phase}. A node's white noise gives
    mean(G^2 W) / (2 (2 pi f)^2), and its flicker, upconverted through the
    mean of G sqrt(F), gives mean(G sqrt F)^2 / (2 (2 pi f)^2 f)."""
    a = b = 0.0
    for node in sensitivity:
        g = np.asarray(sensitivity[node], dtype=float)
        a += cycle_mean(phase, g ** 2 * np.asarray(white[node])) / (2 * (2 * math.pi) ** 2)
        b += cycle_mean(phase, g * np.sqrt(np.asarray(flicker[node]))) ** 2 / (2 * (2 * math.pi) ** 2)
    return a, b


def period_jitter(white_coefficient, frequency_hz):
    """White period jitter of L = f0^3 sigma^2 / f^2."""
    return math.sqrt(white_coefficient / frequency_hz ** 3)


def transient(header, netlist, folder, band, fine, frequency_hz, runs):
    """The kick runs: {name: (node, charge, kicks)}; returns their waves and CPU."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = held.netlist_text(netlist)
    probe_text, ports = held.probe(text, "dco")
    own = held.subcircuit(text, "dco")[0].split()[2:]
    (folder / "dco_probe.sp").write_text(probe_text)
    kit = folder / "kit.sp"
    kit.write_text(kitcells.extract(dco_points.KIT_CELLS))
    nets = [top_net(port, own) for port in ports]
    starts = kick_times(frequency_hz)
    period = 1 / frequency_hz
    saved = " ".join(f"v({net})" for net in nets if net != "0") + " i(vdco)"

    def one(name, node, charge, count):
        stop = starts[count - 1] + (SPACING_CYCLES + 1.5) * period
        kicks = "\n".join(kick_source(f"k{ring}", top_net(ring, own), starts, charge if ring == node else 0.0)
                          for ring in RING)
        deck = TEMPLATE.read_text().format(
            band=band, fine=fine, header=Path(header).resolve(), netlist=Path(netlist).resolve(),
            probe=folder / "dco_probe.sp", kit=kit, codes=dco_points.code_drivers(band, fine),
            ports=" ".join(nets), kicks=kicks, step=period / STEPS_PER_CYCLE, stop=stop,
            osdi=held.OSDI, raw=f"{name}.raw", saved=saved)
        (folder / f"{name}.raw").unlink(missing_ok=True)
        cpu = held.run(folder, name, deck)
        try:
            return rawfile.read(folder / f"{name}.raw"), cpu
        except (rawfile.RawFileError, OSError) as error:
            raise IsfError(f"{name}: {error}") from None

    names = list(runs)
    results = spice_run.side_by_side([lambda n=n: one(n, *runs[n]) for n in names], WORKERS)
    waves = {name: result[0] for name, result in zip(names, results)}
    return waves, sum(result[1] for result in results), ports, own, starts


def sensitivity(reference, kicked, starts, vdd, charge):
    """Phase of each kick in the unkicked cycle (0 at the rising out
    crossing) and the phase shift per injected charge (rad/C, an advance
    positive), from the rising out crossings before each kick and before the
    next."""
    ref = rising(reference["time"], reference["v(out)"], vdd / 2)
    hit = rising(kicked["time"], kicked["v(out)"], vdd / 2)
    count = min(ref.size, hit.size)
    if count < 4:
        raise IsfError(f"the runs give {ref.size} and {hit.size} rising crossings")
    ref, hit = ref[:count], hit[:count]
    phases, shifts = [], []
    centres = [start + KICK_RAMP_S + KICK_FLAT_S / 2 for start in starts]
    for index, (start, centre) in enumerate(zip(starts, centres)):
        before = int(np.searchsorted(ref, start)) - 1
        after = (int(np.searchsorted(ref, starts[index + 1])) - 1 if index + 1 < len(starts)
                 else before + SPACING_CYCLES)
        if before < 0 or after + 1 >= count or after - before < 2:
            raise IsfError(f"kick {index} has no crossing around it")
        period = ref[before + 1] - ref[before]
        phases.append(((centre - ref[before]) / period) % 1.0)
        delay = (hit[after] - ref[after]) - (hit[before] - ref[before])
        shifts.append(-2 * math.pi * delay / period / charge)
    return np.array(phases), np.array(shifts)


def bias_points(reference, ports, own, starts):
    """The dco's nodes at each kick's centre in the unkicked run."""
    time = reference["time"]
    points = []
    for start in starts:
        centre = start + KICK_RAMP_S + KICK_FLAT_S / 2
        values = {}
        for port in ports:
            net = top_net(port, own)
            values[port] = 0.0 if net == "0" else float(np.interp(centre, time, reference[f"v({net})"]))
        points.append((values, list(RING)))
    return points


def estimate(header, netlist, folder, band, fine, frequency_hz, vdd):
    """Phase noise terms, white period jitter and flicker corner of the dco
    at band and fine, an estimate from device noise and simulated
    sensitivities."""
    folder = Path(folder)
    runs = {"unkicked": (None, 0.0, KICKS)}
    runs.update({f"kick_{node}": (node, KICK_CHARGE_C, KICKS) for node in RING})
    runs["kick_double"] = (LINEAR_NODE, 2 * KICK_CHARGE_C, LINEAR_KICKS)
    waves, tran_cpu, ports, own, starts = transient(header, netlist, folder, band, fine, frequency_hz, runs)
    reference = waves["unkicked"]

    phase = None
    gains = {}
    for node in RING:
        phase, gains[node] = sensitivity(reference, waves[f"kick_{node}"], starts, vdd, KICK_CHARGE_C)
    _, double = sensitivity(reference, waves["kick_double"], starts[:LINEAR_KICKS], vdd, 2 * KICK_CHARGE_C)
    single = gains[LINEAR_NODE][:LINEAR_KICKS]
    linearity = float(np.dot(double, single) / np.dot(single, single))

    points = bias_points(reference, ports, own, starts)
    noise, noise_cpu = held.noise_at(header, netlist, folder / "held", "dco", points, "dco", WORKERS)
    white = {node: [entry[node][0] for entry in noise] for node in RING}
    flicker = {node: [entry[node][1] for entry in noise] for node in RING}
    a, b = phase_noise_terms(phase, gains, white, flicker)

    # measured frequency and a per-node switched capacitance from the supply power
    ref = rising(reference["time"], reference["v(out)"], vdd / 2)
    span = (ref > starts[0]) & (ref < starts[-1])
    crossings = ref[span]
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    time = reference["time"]
    window = (time >= crossings[0]) & (time <= crossings[-1])
    power = -np.trapezoid((reference["v(vdd_dco)"] * reference["i(vdco)"])[window], time[window]) / (
        crossings[-1] - crossings[0])
    out = reference["v(out)"][window]
    swing = float(out.max() - out.min())
    q_max = power / (len(RING) * frequency * vdd ** 2) * swing
    return {
        "frequency_hz": frequency, "power_w": power, "q_max_c": q_max,
        "white_coefficient": a, "flicker_coefficient": b,
        "period_jitter_s": period_jitter(a, frequency), "flicker_corner_hz": b / a,
        "pn_1mhz_dbc": 10 * math.log10(a / 1e12 + b / 1e18),
        "linearity": linearity, "phase": phase.tolist(),
        "isf": {node: (np.asarray(gains[node]) * q_max).tolist() for node in RING},
        "isf_mean": {node: cycle_mean(phase, np.asarray(gains[node]) * q_max) for node in RING},
        "white_a2_hz": white, "flicker_a2": flicker,
        "cpu_s": tran_cpu + noise_cpu, "kicks": KICKS, "kick_charge_c": KICK_CHARGE_C,
        "run": (f"isf: {len(runs)} dco transients at band {band} fine {fine} ({KICKS} kicks of "
                f"{KICK_CHARGE_C * 1e15:g} fC a ring node, {LINEAR_KICKS} at {2 * KICK_CHARGE_C * 1e15:g} fC on {LINEAR_NODE}) "
                f"and .noise at {KICKS} held bias points, isf/"),
    }
