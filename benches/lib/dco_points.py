"""DCO tuning points at one corner, measured on the blocks that signoff hands a command bench.

The header and netlist are the files named by $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a block
patched in a copy of the project is the block that is measured.
"""

import math
import numbers
import os
import re
import threading
from pathlib import Path

import kitcells
import spice_run

TARGET_HZ = 6.0e9
FINE_MIDDLE = 256
FINE_TOP = 511
BAND_TOP = 127
# the period bends at the fast end of the bank, so the grid is denser there
BAND_GRID = [0, 8, 16, 24, 32, 48, 64, 80, 96, 112, BAND_TOP]

# the ring starts during the supply ramp, and its first rises carry the start-up
FIRST_RISE = 5
LAST_RISE = 13
SETTLE = 0.5e-9
STEPS_PER_CYCLE = 100
SEARCH_LIMIT = 8
# the fine curves' points run side by side, one ngspice thread each
WORKERS = 3
RUN_LIMIT_S = 600

MEASURES = ("tstart", "tstop", "tfall", "power")
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector", re.IGNORECASE)
KIT_CELLS = ["INVx1_ASAP7_75t_R"]
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

DECK = """* dco point at band {band} and fine {fine}
.include {header}
.include {netlist}
.include {kit}

* supplies
* both rails ramp from 0 V, because the powered operating point of the code decoders can fail
Vdco vdd_dco 0 PWL(0 0 500p {{vdd}})
Vaux vdd 0 PWL(0 0 500p {{vdd}})

* enable
* held from the start, so the ring starts with the supply. Released at 0.72 ns, it found the
* ring nodes short of their disabled levels by amounts that differed by code, and neighbouring
* codes then differed by up to 40 ppm from the start-up alone for several ns.
Ven en_src 0 0
Ren en_src en_in {{1k*res_scale}}
Cwenin en_in 0 {{1f*cap_scale}}
Xen 0 vdd en_in en INVx1_ASAP7_75t_R
Cwen en 0 {{1f*cap_scale}}

* code drivers
{codes}

Xdco vdd_dco 0 en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 out dco

* c2d as the next stage
Cwout out 0 {{1f*cap_scale}}
Xc2d vdd 0 out ckp ckn c2d
Cckp ckp 0 {{2f*cap_scale}}
Cckn ckn 0 {{2f*cap_scale}}

.option method=trap reltol=2e-4
.tran {step:.6g} {stop:.6g} 0 {step:.6g}

.control
pre_osdi {osdi}
set num_threads=1
run
let vhalf = vecmax(v(vdd_dco)) / 2
let pdco = -v(vdd_dco) * i(vdco)
meas tran tstart when v(out)=$&vhalf rise={first} td={settle:.6g}
meas tran tstop when v(out)=$&vhalf rise={last} td={settle:.6g}
meas tran tfall when v(out)=$&vhalf fall=1 td=$&tstart
meas tran power avg pdco from=$&tstart to=$&tstop
set numdgt=15
{results}
quit
.endc
.end
"""


class PointError(RuntimeError):
    pass


def code_drivers(band, fine):
    """Each code input held by a kit inverter from the complement of its bit."""
    if not (0 <= band <= BAND_TOP and 0 <= fine <= FINE_TOP):
        raise PointError(f"code out of range: band {band}, fine {fine}")
    bits = [(f"band{bit}", (band >> bit) & 1) for bit in range(7)]
    bits += [(f"fine{bit}", (fine >> bit) & 1) for bit in range(9)]
    lines = []
    for name, level in bits:
        source = "0" if level else "PWL(0 0 500p {vdd})"
        lines.append(f"V{name} {name}_in 0 {source}")
        lines.append(f"X{name} 0 vdd {name}_in {name} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def header_at(header, temperature, run_dir):
    """A copy of the header with its .temp line set to the temperature."""
    text = Path(header).read_text()
    if not re.search(r"(?im)^\s*\.temp\s", text):
        raise PointError(f"{header} has no .temp line")
    if temperature is None:
        return Path(header)
    copy = Path(run_dir) / f"header_{temperature:g}.sp"
    write_once(copy, re.sub(r"(?im)^\s*\.temp\s.*$", f".temp {temperature:g}", text))
    return copy


def header_temperature(header):
    match = re.search(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not match:
        raise PointError(f"{header} has no .temp line")
    return float(match.group(1))


def result_lines():
    # echo gives six digits, 10 fs on an edge time, so print the measures at full precision
    return "\n".join(f"let result_{name} = {name}\nprint result_{name}" for name in MEASURES)


def parse_log(text):
    """Measures printed by the deck. Any simulator error, a missing or non-finite value raises."""
    errors = [line.strip() for line in text.splitlines()
              if ERROR_PATTERN.search(line) and not line.lower().lstrip().startswith("warning")]
    if errors:
        raise PointError("; ".join(errors[:3]))
    values = {}
    for line in text.splitlines():
        if not line.startswith("result_"):
            continue
        match = re.fullmatch(r"result_(\w+) = (\S+)", line.strip())
        if not match:
            raise PointError(f"unreadable measure line {line.strip()!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise PointError(f"measure {name} gave {text_value!r}") from None
        # ngspice prints nan and inf without an error
        if not math.isfinite(value):
            raise PointError(f"measure {name} gave {text_value!r}")
        values[name] = value
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise PointError("missing measures: " + " ".join(missing))
    return values


def figures(values):
    period = (values["tstop"] - values["tstart"]) / (LAST_RISE - FIRST_RISE)
    if not period > 0:
        raise PointError(f"rise {LAST_RISE} does not follow rise {FIRST_RISE}")
    duty = (values["tfall"] - values["tstart"]) / period
    if not 0 < duty < 1 or values["power"] <= 0:
        raise PointError(f"implausible point: duty {duty:.3g}, power {values['power']:.3g} W")
    return {"f": 1 / period, "power": values["power"], "duty": duty}


def default_guess(band):
    return 11.2e9 / (1 + 0.0268 * band)


def simulate(deck, run_dir):
    """Run one deck, keep its log, return the log text and the CPU seconds."""
    log_path = deck.with_suffix(".log")
    try:
        with open(log_path, "w") as stream:
            returncode, cpu = spice_run.run_counted(["ngspice", "-b", deck.name], run_dir, stream, RUN_LIMIT_S)
    except spice_run.RunTimeout:
        raise PointError(f"{deck.name}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = log_path.read_text(errors="replace")
    if returncode != 0:
        log += f"\nerror: ngspice exit code {returncode}\n"
    return log, cpu


def write_once(path, text):
    """Write a file that runs side by side may each write with the same text:
    through a spare of this thread's own, renamed over it."""
    spare = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, path)


def run_point(header, netlist, run_dir, band, fine, temperature=None, guess_hz=None, step=None):
    """Frequency (Hz), DCO supply power (W) and duty at one code, from one ngspice run.

    The time step is capped at 1/100 of a 6 GHz cycle, as in the loop run, so that the step's own
    frequency error is the same there and here. A faster ring gets 100 steps of its own cycle,
    and one below 4.5 GHz about 133. A given step is used as it is."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise PointError(f"no file {path}")
    guess = guess_hz or default_guess(band)
    kit = run_dir / "kit.sp"
    write_once(kit, kitcells.extract(KIT_CELLS))
    hdr = header_at(header, temperature, run_dir)
    tag = "" if temperature is None else f"_t{temperature:g}"
    name = f"dco_b{band}_f{fine}{tag}"
    cpu = 0.0
    fixed = step is not None

    # a ring slower than guessed runs out of rises, and one faster than guessed gets too coarse a step
    for attempt in range(3):
        cap = step if fixed else 1 / (STEPS_PER_CYCLE * max(guess, min(TARGET_HZ, guess / 0.75)))
        stop = SETTLE + (LAST_RISE + 1) / (0.9 * guess)
        deck = run_dir / f"{name}.sp"
        deck.write_text(DECK.format(band=band, fine=fine, header=Path(hdr).resolve(),
                                    netlist=Path(netlist).resolve(), kit=kit,
                                    codes=code_drivers(band, fine), step=cap, stop=stop,
                                    osdi=OSDI, first=FIRST_RISE, last=LAST_RISE, settle=SETTLE,
                                    results=result_lines()))
        log, seconds = simulate(deck, run_dir)
        cpu += seconds
        try:
            point = figures(parse_log(log))
        except PointError as error:
            if "out of interval" not in log or attempt == 2:
                raise PointError(f"{deck.name}: {error}") from None
            guess *= 0.5
            continue
        if fixed or point["f"] <= 1.05 * max(TARGET_HZ, guess) or attempt == 2:
            break
        guess = point["f"]
    point.update(cpu_s=cpu, run=name, step=cap)
    return point


def fine_boundary_codes():
    """Codes either side of every binary carry of the low bits and of every 32-code cell."""
    codes = {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, FINE_TOP}
    for cell in range(2, 16):
        codes.update((32 * cell - 1, 32 * cell))
    return sorted(codes)


def fine_linearity(codes, frequencies):
    """Mean step from codes 0 and 511, and the worst measured one-code steps in units of it."""
    mean, steps = fine_steps(codes, frequencies)
    values = [step for _, step in steps]
    return {"mean_step_hz": mean,
            "dnl_codes": max(abs(step - 1) for step in values),
            "min_step_codes": min(values)}


def fine_steps(codes, frequencies):
    """Mean step from codes 0 and 511, and each measured one-code step (lower code, step in mean
    steps). A bank that tunes down gives negative steps."""
    codes = list(codes)
    frequencies = [float(value) for value in frequencies]
    if len(codes) != len(frequencies):
        raise ValueError(f"{len(codes)} codes and {len(frequencies)} frequencies")
    if any(not isinstance(code, numbers.Integral) or isinstance(code, bool) for code in codes):
        raise ValueError("codes must be integers")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError("codes must be sorted without repeats")
    if any(not math.isfinite(value) or value <= 0 for value in frequencies):
        raise ValueError("frequencies must be finite and positive")
    if codes[:1] != [0] or codes[-1] != FINE_TOP:
        raise ValueError("codes must run from 0 to 511")
    table = dict(zip(codes, frequencies))
    mean = (table[FINE_TOP] - table[0]) / FINE_TOP
    if mean == 0:
        raise ValueError("codes 0 and 511 give the same frequency")
    steps = [(code, (table[code + 1] - table[code]) / abs(mean)) for code in codes if code + 1 in table]
    if not steps:
        raise ValueError("no two codes are one apart")
    return mean, steps


def nearest_band(header, netlist, run_dir, temperature, points):
    """Band whose fine 256 is nearest 6 GHz, from the band grid in points ({band: point}).

    The period is close to linear in the band code, so the grid is interpolated and the
    bracket is then closed by measuring neighbours. Every point run is added to points."""
    def measure(band):
        if band not in points:
            guess = default_guess(band)
            if points:
                near = min(points, key=lambda known: abs(known - band))
                guess = points[near]["f"] * (1 + 0.0268 * near) / (1 + 0.0268 * band)
            points[band] = run_point(header, netlist, run_dir, band, FINE_MIDDLE, temperature, guess)
        return points[band]["f"]

    for band in BAND_GRID:
        measure(band)
    if not points[BAND_TOP]["f"] <= TARGET_HZ <= points[0]["f"]:
        raise PointError(f"6 GHz is outside the bands at {temperature} C: "
                         f"{points[BAND_TOP]['f'] / 1e9:.3f} to {points[0]['f'] / 1e9:.3f} GHz")
    grid = sorted(points)
    low = max(band for band in grid if points[band]["f"] >= TARGET_HZ)
    high = min(band for band in grid if band > low)
    periods = (1 / points[low]["f"], 1 / points[high]["f"])
    estimate = low + (1 / TARGET_HZ - periods[0]) * (high - low) / (periods[1] - periods[0])
    band = min(max(int(math.floor(estimate)), 0), BAND_TOP - 1)
    for _ in range(SEARCH_LIMIT):
        upper, lower = measure(band), measure(band + 1)
        if upper >= TARGET_HZ >= lower:
            return band if upper - TARGET_HZ <= TARGET_HZ - lower else band + 1
        band = band + 1 if lower > TARGET_HZ else band - 1
        if not 0 <= band < BAND_TOP:
            break
    raise PointError(f"no band brackets 6 GHz at {temperature} C after {SEARCH_LIMIT} steps")


def band_step_codes(points, band, mean_step_hz):
    """The larger band step next to band, in fine codes."""
    steps = [points[lower]["f"] - points[lower + 1]["f"] for lower in (band - 1, band)
             if lower in points and lower + 1 in points]
    if not steps:
        raise PointError(f"no measured neighbour of band {band}")
    return max(steps) / mean_step_hz


def fine_curve(header, netlist, run_dir, band, temperature, guess_hz):
    """Frequencies at the boundary codes, all on the step of a 6 GHz cycle, so that the step's
    own error cancels between neighbouring codes."""
    return fine_curves(header, netlist, lambda temperature: Path(run_dir), band, {temperature: guess_hz})[temperature]


def fine_curves(header, netlist, folder_of, band, guesses):
    """fine_curve at each temperature of guesses ({temperature: Hz}), every point side by side,
    in the folder folder_of(temperature)."""
    step = 1 / (STEPS_PER_CYCLE * TARGET_HZ)
    jobs = [(temperature, code) for temperature in guesses for code in fine_boundary_codes()]
    points = spice_run.side_by_side(
        [lambda t=t, c=c: run_point(header, netlist, folder_of(t), band, c, t, guesses[t], step) for t, c in jobs],
        WORKERS)
    curves = {temperature: [] for temperature in guesses}
    for (temperature, _), point in zip(jobs, points):
        curves[temperature].append(point)
    return curves


def tuning_table(header, netlist, run_dir, temperatures, fine_temperatures=None):
    """Band and fine tuning points for the model's CornerParams.

    Bands at fine 256 are measured at every temperature in temperatures, the fine curve at
    fine_band at every one in fine_temperatures (default: the same list)."""
    temperatures = [float(value) for value in temperatures]
    fine_temperatures = temperatures if fine_temperatures is None else [float(v) for v in fine_temperatures]
    if len(set(temperatures)) != len(temperatures) or len(set(fine_temperatures)) != len(fine_temperatures):
        raise ValueError("temperatures repeat")
    if not set(fine_temperatures) <= set(temperatures):
        raise ValueError("every fine temperature needs its band grid")
    own = header_temperature(header)
    if own not in temperatures:
        raise ValueError(f"the header's own temperature {own:g} C is not among the band temperatures")
    run_dir = Path(run_dir)

    # fine band at the corner's own temperature
    points = {temperature: {} for temperature in temperatures}
    fine_band = nearest_band(header, netlist, run_dir / f"t{own:g}", own, points[own])
    neighbours = {band for band in (fine_band - 1, fine_band, fine_band + 1) if 0 <= band <= BAND_TOP}
    band_codes = sorted(set(points[own]) | neighbours)

    for band in band_codes:
        if band not in points[own]:
            points[own][band] = run_point(header, netlist, run_dir / f"t{own:g}", band, FINE_MIDDLE, own,
                                          points[own][fine_band]["f"])

    # same band codes at every temperature, each guessed from the last band's drift
    for temperature in temperatures:
        known = points[temperature]
        folder = run_dir / f"t{temperature:g}"
        drift = 1.0
        for band in band_codes:
            if band not in known:
                known[band] = run_point(header, netlist, folder, band, FINE_MIDDLE, temperature,
                                        points[own][band]["f"] * drift)
                drift = known[band]["f"] / points[own][band]["f"]
    cpu = sum(point["cpu_s"] for known in points.values() for point in known.values())

    # fine curve
    codes = fine_boundary_codes()
    fine_freq, linearity, fine_runs = {}, {}, {}
    curves = fine_curves(header, netlist, lambda temperature: run_dir / f"t{temperature:g}", fine_band,
                         {temperature: points[temperature][fine_band]["f"] for temperature in fine_temperatures})
    for temperature in fine_temperatures:
        curve = curves[temperature]
        cpu += sum(point["cpu_s"] for point in curve)
        fine_freq[temperature] = [point["f"] for point in curve]
        figures_here = fine_linearity(codes, fine_freq[temperature])
        figures_here["band_step_codes"] = band_step_codes(points[temperature], fine_band,
                                                          figures_here["mean_step_hz"])
        figures_here["span_band_steps"] = FINE_TOP / figures_here["band_step_codes"]
        linearity[temperature] = figures_here
        fine_runs[temperature] = [point["run"] for point in curve]

    return {
        "temp": own,
        "band_codes": band_codes,
        "band_freq_hz": {temperature: [points[temperature][band]["f"] for band in band_codes]
                         for temperature in temperatures},
        "fine_band": fine_band,
        "fine_codes": codes,
        "fine_freq_hz": fine_freq,
        "fine_linearity": linearity,
        "power_w": points[own][fine_band]["power"],
        "runs": {"band": {temperature: [points[temperature][band]["run"] for band in band_codes]
                          for temperature in temperatures},
                 "fine": fine_runs},
        "cpu_s": cpu,
    }
