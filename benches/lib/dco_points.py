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

import numpy as np

import kitcells
import rawfile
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
# runs side by side, one ngspice thread each
WORKERS = 3
RUN_LIMIT_S = 600

MEASURES = ("tstart", "tstop", "tfall", "power")
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector", re.IGNORECASE)
KIT_CELLS = ["INVx1_ASAP7_75t_R"]
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

# the deck of every DCO run: the block loaded by c2d, each code input held by a kit inverter;
# a point run and a stepped-code sweep differ only in their analysis
BODY = """* {title}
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
"""

POINT_TAIL = """.tran {step:.6g} {stop:.6g} 0 {step:.6g}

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
DECK = BODY + POINT_TAIL

def sweep_tail(vectors):
    """The analysis of a stepped-code sweep, saving and writing the vectors."""
    names = " ".join(vectors)
    return (f".save {names}\n"
            ".tran {step:.12g} {stop:.12g} 0 {step:.12g}\n"
            "\n"
            ".control\n"
            "pre_osdi {osdi}\n"
            "set num_threads=1\n"
            "set filetype=binary\n"
            "run\n"
            f"write {{raw}} {names}\n"
            "quit\n"
            ".endc\n"
            ".end\n")


SWEEP_DECK = BODY + sweep_tail(("v(out)", "v(vdd_dco)"))
# the same sweep with the supply current kept, for the power at each code
POWER_SWEEP_DECK = BODY + sweep_tail(("v(out)", "v(vdd_dco)", "i(vdco)"))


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


def log_errors(text):
    """Lines of an ngspice log that report a failure; warnings are not failures."""
    return [line.strip() for line in text.splitlines()
            if ERROR_PATTERN.search(line) and not line.lower().lstrip().startswith("warning")]


def parse_log(text):
    """Measures printed by the deck. Any simulator error, a missing or non-finite value raises."""
    errors = log_errors(text)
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


def simulate(deck, run_dir, limit_s=RUN_LIMIT_S):
    """Run one deck, keep its log, return the log text and the CPU seconds."""
    log_path = deck.with_suffix(".log")
    try:
        with open(log_path, "w") as stream:
            returncode, cpu = spice_run.run_counted(["ngspice", "-b", deck.name], run_dir, stream, limit_s)
    except spice_run.RunTimeout:
        raise PointError(f"{deck.name}: ngspice ran past {limit_s} s") from None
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
        deck.write_text(DECK.format(title=f"dco point at band {band} and fine {fine}", header=Path(hdr).resolve(),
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



# stepped-code sweeps: one transient through many codes

# segment lengths assume a ring this much slower than guessed
SLOW_MARGIN = 0.92
EDGE_S = 20e-12
SWEEP_LIMIT_S = 3600

# fine curve timing
# the band plates charge for a few ns after the supply ramp, and the fine steps are 80 ppm
FINE_START_S = 3.0e-9
FINE_SETTLE_CYCLES = 2
FINE_PERIODS = 4
FINE_POINTS = 100
# fine guesses come from the band's measured or guessed ends
FINE_SLOW_MARGIN = 0.98
# a guess of a band's fine range from its fine 256: the tt bank spans 5 to 8% of its band
FINE_SPAN_GUESS = 0.08

# the loop model's fine curves: two periods a code, with the crossings read on a cubic. At tt,
# wire_scale 1 and band 35 their one-code steps came within 0.11 codes at -40 C and 0.07 codes at
# 125 C of the four-period sweep read linearly, which itself moved by up to 0.10 and 0.08 codes
# between two runs with other guesses. Two periods read linearly were 0.16 codes off at 125 C,
# and 50 points a cycle with a cubic 0.35 codes at -40 C.
TABLE_FINE_POINTS = 100
TABLE_FINE_PERIODS = 2
# one rise skipped after each switch in place of two took 20 to 28% off a curve's CPU, but at tt
# (both wire scales, transistors) it moved the worst DNL from 0.62 to 2.12 codes and the smallest
# step from 0.93 to 0.54 codes against main at commit 63e493e
TABLE_FINE_SETTLE = 2

# the loop model's band grid, on the step of the point runs at 6 GHz
GRID_POINTS = 100
GRID_PERIODS = 2
GRID_START_S = 2.0e-9
# a code that only switches cells on settles within 3 cycles; a cell switched off has its plate
# pulled up through its resistor (about 1.2 ns), so a code after one is held for 1.5 ns
GRID_SETTLE_CYCLES = 3
GRID_OFF_SETTLE_S = 1.5e-9
# codes measured around the interpolated band at 6 GHz, so that the band and both neighbours
# are in one more sweep
GRID_CANDIDATES = (-1, 0, 1, 2)
# the ss ring runs at 0.69 of the period law's guess at 125 C
GRID_FIRST_MARGIN = 0.65
GRID_TIMING = (GRID_START_S, GRID_SETTLE_CYCLES, GRID_OFF_SETTLE_S)
# bands at another temperature are guessed from those at the header's own, the period taken to
# grow 0.1% a degree. On main at commit 63e493e (tt, both wire scales, transistors) the grid bands
# ran 7 to 9% faster at -40 C than at 25 C and 7 to 9% slower at 125 C.
PERIOD_PER_DEGREE = 1.0e-3
# grid bands guessed below 4.5 GHz are far from the band at 6 GHz and only steer the band search,
# whose counts resolve 0.5%, so they run in a transient of their own at 50 points of their fastest
# cycle, about 0.1% low. A band that brackets 6 GHz is measured again with the bands around it.
FAR_HZ = 4.5e9
FAR_POINTS = 50

# the ramp's path: every band from PATH_MARGIN below the band nearest 6 GHz at the hottest
# temperature to PATH_MARGIN above the one at the coldest, at every temperature of the table
PATH_MARGIN = 2
PATH_ROUNDS = 3
# A plate pulled up at the start or by a cell switched off settles with a time constant of about
# 1.5 ns, so the path is held long after both, and its first band is read only after the start.
# The reference was one transient of bands 33 to 51 at tt, wire scale 1, -40, 25 and 125 C
# (transistors, blocks of main at commit 63e493e), each code held 12 cycles and read over 8
# periods at 100 points a 6 GHz cycle, with 10 ns after the start and 8 ns after an off switch.
# In it an on switch settled within 10 ppm of period in two cycles, and an off switch was still
# +150 to +330 ppm slow after 1.5 ns. Against it, chains of the same bands with 3.5 ns after an
# off switch read the band behind one 20 to 50 ppm slower than their neighbours, and a start
# band read from 6.5 ns was about 50 ppm slow at 25 and 125 C.
# The path runs at 50 points a 6 GHz cycle, where every band read 710 to 1620 ppm slower than the
# reference, smoothly along the band code and less at the slower bands, and the unit steps
# between the bands read after the start came within 0.35% of the reference's. At 70 points they
# read 250 to 560 ppm slow, within 0.45% on the steps, for 40% more CPU.
PATH_POINTS = 50
PATH_START_S = 7.0e-9
PATH_SETTLE_CYCLES = 2
PATH_OFF_SETTLE_S = 3.5e-9
PATH_TIMING = (PATH_START_S, PATH_SETTLE_CYCLES, PATH_OFF_SETTLE_S)


class ShortSegment(PointError):
    def __init__(self, rises, message):
        super().__init__(message)
        self.rises = list(rises)


def rising_crossings(time, voltage, level, cubic=False):
    """Times where voltage rises through level, linear between points, or with cubic on the cubic
    through the two points either side of each crossing."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise PointError("time and voltage vectors do not match")
    if np.any(np.diff(time) <= 0):
        raise PointError("time does not increase")
    index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    linear = time[index] + share * (time[index + 1] - time[index])
    if not cubic or len(time) < 4 or not len(index):
        return linear
    return cubic_crossings(time, voltage, level, index, share)


def cubic_crossings(time, voltage, level, index, share):
    """Crossings of level inside the intervals at index, on the cubic through four points around
    each, found by Newton's method from the linear share and kept inside the interval."""
    first = np.clip(index - 1, 0, len(time) - 4)
    rows = first[:, None] + np.arange(4)
    width = time[index + 1] - time[index]
    x = (time[rows] - time[index][:, None]) / width[:, None]
    y = voltage[rows] - level
    coefficients = np.linalg.solve(x[:, :, None] ** np.arange(4), y[:, :, None])[:, :, 0]
    root = share.copy()
    for _ in range(6):
        value = np.sum(coefficients * root[:, None] ** np.arange(4), axis=1)
        slope = np.sum(coefficients[:, 1:] * np.arange(1, 4) * root[:, None] ** np.arange(3), axis=1)
        root = np.clip(root - value / np.where(slope > 0, slope, np.inf), 0.0, 1.0)
    return time[index] + root * width


def segment_frequency(rises, start, end, skip, periods):
    """Frequency over the rises between start and end, after the first skip of them: the largest
    even number of whole periods there, and at least periods of them. The even count cancels the
    alternate-cycle error of the fixed time step."""
    first, last, count = segment_span(rises, start, end, skip, periods)
    return count / (last - first)


def segment_span(rises, start, end, skip, periods):
    """First and last rise of the periods that segment_frequency measures, and their count."""
    inside = [value for value in rises if start < value < end]
    usable = inside[skip:]
    count = len(usable) - 1
    count -= count % 2
    if count < periods:
        raise ShortSegment(inside, f"{len(inside)} rises between {start * 1e9:.4f} and {end * 1e9:.4f} ns, "
                         f"{skip + periods + 1} needed")
    if not usable[count] - usable[0] > 0:
        raise PointError("rises out of order")
    return usable[0], usable[count], count


class Sweep:
    """One transient through a list of codes: each code (band, fine, settle cycles) is held from its
    switch time for settle cycles and then the measured periods, at the guessed frequency."""

    deck = SWEEP_DECK
    vectors = ("v(out)", "v(vdd_dco)")
    frequency_rule = staticmethod(segment_frequency)

    def __init__(self, name, codes, guesses, step, start_s, periods, margin=SLOW_MARGIN, edge=EDGE_S,
                 cubic=False, read_after_start=False):
        self.name = name
        self.cubic = cubic
        self.read_after_start = read_after_start
        self.codes = list(codes)
        self.guesses = list(guesses)
        self.start_s = start_s
        self.margin = margin
        self.edge = edge
        self.cpu = 0.0
        self.note = ""
        self.step = step
        self.periods = periods
        self.segments = []
        time = 0.0
        # the first code's settle cycles count from the end of the start when read_after_start is set
        for (band, fine, settle), guess in zip(self.codes, guesses):
            start = start_s if not self.segments else 0.0
            hold = start + (settle + periods + 1) / (margin * guess)
            self.segments.append({"band": band, "fine": fine, "settle": settle, "switch": time,
                                  "read": time + (start if read_after_start else 0.0), "end": time + hold})
            time += hold
        self.stop = time

    def drivers(self):
        """A PWL source into a kit inverter for every code input, switching at the segment ends."""
        lines = []
        for kind, width in (("band", 7), ("fine", 9)):
            for bit in range(width):
                def level(segment):
                    return "0" if segment[kind] >> bit & 1 else "{vdd}"
                points = ["0 0", f"500p {level(self.segments[0])}"]
                for before, after in zip(self.segments, self.segments[1:]):
                    if level(before) != level(after):
                        points += [f"{after['switch']:.12g} {level(before)}",
                                   f"{after['switch'] + self.edge:.12g} {level(after)}"]
                lines.append(f"V{kind}{bit} {kind}{bit}_in 0 PWL({' '.join(points)})")
                lines.append(f"X{kind}{bit} 0 vdd {kind}{bit}_in {kind}{bit} INVx1_ASAP7_75t_R")
        return "\n".join(lines)

    def points(self):
        return self.stop / self.step

    def run(self, header, netlist, folder):
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        kit = folder / "kit.sp"
        write_once(kit, kitcells.extract(KIT_CELLS))
        deck = folder / f"{self.name}.sp"
        raw = folder / f"{self.name}.raw"
        if raw.exists():
            raw.unlink()
        deck.write_text(self.deck.format(title=f"dco code sweep {self.name}", header=Path(header).resolve(),
                                    netlist=Path(netlist).resolve(), kit=kit, codes=self.drivers(),
                                    step=self.step, stop=self.stop, osdi=OSDI, raw=raw.name))
        log, cpu = simulate(deck, folder, SWEEP_LIMIT_S)
        self.cpu = cpu
        errors = log_errors(log)
        if errors:
            raise PointError(f"{deck.name}: " + "; ".join(errors[:3]))
        try:
            data = rawfile.read(raw)
            waves = {name: data[name] for name in ("time", *self.vectors)}
        except (rawfile.RawFileError, KeyError, OSError) as error:
            raise PointError(f"{raw.name}: {error}") from None
        if waves["time"][-1] < self.stop * (1 - 1e-6):
            raise PointError(f"{raw.name} ends at {waves['time'][-1]:.4g} s before {self.stop:.4g} s")
        return self.results(waves), cpu

    def results(self, waves):
        return self.measure(waves["time"], waves["v(out)"], waves["v(vdd_dco)"])

    def again(self, name, step, edge):
        return type(self)(name, self.codes, self.guesses, step, self.start_s, self.periods, self.margin, edge,
                          self.cubic, read_after_start=self.read_after_start)

    def measure(self, time, out, supply):
        """A result for every segment. A segment too short for its ring gives f None and an
        estimate from its last period, to be run again."""
        rises = rising_crossings(time, out, np.max(supply) / 2, self.cubic)
        results = []
        for segment in self.segments:
            result = {"band": segment["band"], "fine": segment["fine"], "run": self.name}
            try:
                frequency = self.frequency_rule(rises, segment["read"], segment["end"], segment["settle"],
                                                self.periods)
                result.update(f=frequency, points=1 / (frequency * self.step))
            except ShortSegment as error:
                if len(error.rises) < 2:
                    raise PointError(f"{self.name}: the ring stopped at band {segment['band']} "
                                     f"fine {segment['fine']}") from None
                result.update(f=None, estimate=1 / (error.rises[-1] - error.rises[-2]))
            results.append(result)
        return results


class PowerSweep(Sweep):
    """A sweep that also gives the DCO supply power of each code over its measured periods."""

    deck = POWER_SWEEP_DECK
    vectors = ("v(out)", "v(vdd_dco)", "i(vdco)")

    def results(self, waves):
        time, out, supply = waves["time"], waves["v(out)"], waves["v(vdd_dco)"]
        measured = self.measure(time, out, supply)
        rises = rising_crossings(time, out, np.max(supply) / 2, self.cubic)
        power = -supply * waves["i(vdco)"]
        for segment, result in zip(self.segments, measured):
            if result["f"] is None:
                continue
            first, last, _ = segment_span(rises, segment["read"], segment["end"], segment["settle"],
                                          self.periods)
            inside = (time >= first) & (time <= last)
            result["power"] = float(np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
            if not result["power"] > 0:
                raise PointError(f"{self.name}: no supply power at band {segment['band']}")
        return measured


def run_with_retry(sweep, header, netlist, folder):
    """Run a sweep. At -40 C ngspice can stop on a time step too small (the fine varactors' internal
    drain nodes go singular), so such a sweep is run once more with edges twice as slow, and then
    on half the time step. The CPU of every attempt is counted."""
    lost = 0.0
    attempts = [sweep]
    for edge, step in ((2 * sweep.edge, sweep.step), (2 * sweep.edge, sweep.step / 2)):
        try:
            measured, cpu = attempts[-1].run(header, netlist, folder)
            break
        except PointError as error:
            if "too small" not in str(error):
                raise
            lost += attempts[-1].cpu
        attempts.append(sweep.again(f"{sweep.name}_retry{len(attempts)}", step, edge))
    else:
        measured, cpu = attempts[-1].run(header, netlist, folder)
    if len(attempts) > 1:
        last = attempts[-1]
        sweep.note = (f"stopped on a time step too small, run again as {last.name} with "
                      f"{last.edge * 1e12:g} ps edges and a {last.step * 1e12:.3g} ps step")
    return measured, cpu + lost


def fine_sweep(header, netlist, folder, band, bottom_hz, top_hz, name="fine", points=FINE_POINTS,
               periods=FINE_PERIODS, cubic=False, settle=FINE_SETTLE_CYCLES):
    """Frequencies at the boundary codes of fine_boundary_codes at one band, from one transient on
    the step of a 6 GHz cycle at 100 points, with guesses linear between the band's fine 0 and
    fine 511 frequencies. A code whose ring was slower than its guess is run once more in a
    transient guessed from the first. Returns the points, the CPU of every run and the last sweep.

    The 40 codes take about 50 ns of ring time and 130 s of CPU at tt, where 40 single runs of
    run_point take about 300 s. At tt, 125 C, wire_scale 2 and band 35 its one-code steps came
    within 0.074 codes of those of single runs, and its DNL was 0.180 codes against their 0.145.
    points, periods, cubic and settle set the step, the periods a code, the crossings' interpolation
    and the rises skipped after each switch."""
    codes = [(band, FINE_MIDDLE, FINE_SETTLE_CYCLES)]
    codes += [(band, code, settle) for code in fine_boundary_codes()]
    guesses = [bottom_hz + (top_hz - bottom_hz) * fine / FINE_TOP for _, fine, _ in codes]
    step = 1 / (points * TARGET_HZ)
    cpu = 0.0
    for attempt in range(2):
        sweep = Sweep(name if attempt == 0 else f"{name}_again", codes, guesses, step, FINE_START_S,
                      periods, FINE_SLOW_MARGIN, cubic=cubic)
        measured, seconds = run_with_retry(sweep, header, netlist, folder)
        cpu += seconds
        short = [point["fine"] for point in measured[1:] if point["f"] is None]
        if not short:
            return measured[1:], cpu, sweep
        guesses = [point["f"] if point["f"] is not None else point["estimate"] for point in measured]
    raise PointError(f"{sweep.name}: fine codes {short[:5]} too short for their ring twice")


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
    """Frequencies at the boundary codes from single runs of run_point, all on the step of a 6 GHz
    cycle, so that the step's own error cancels between neighbouring codes. The tuning table takes
    its fine curves from fine_sweep; these single runs are the reference that it was checked on."""
    step = 1 / (STEPS_PER_CYCLE * TARGET_HZ)
    return spice_run.side_by_side(
        [lambda c=c: run_point(header, netlist, run_dir, band, c, temperature, guess_hz, step)
         for c in fine_boundary_codes()], WORKERS)


def fine_curves(header, netlist, folder_of, band, guesses):
    """The fine curve at one band at each temperature of guesses ({temperature: Hz at fine 256}),
    each from one transient of fine_sweep in the folder folder_of(temperature), side by side, at
    the loop model's TABLE_FINE_POINTS, TABLE_FINE_PERIODS and TABLE_FINE_SETTLE with cubic crossings.
    Returns {temperature: {"points", "cpu_s", "run"}}."""
    temperatures = list(guesses)

    def one(temperature):
        folder = Path(folder_of(temperature)).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        middle = guesses[temperature]
        points, cpu, sweep = fine_sweep(header_at(header, temperature, folder), netlist, folder, band,
                                        middle * (1 - FINE_SPAN_GUESS / 2), middle * (1 + FINE_SPAN_GUESS / 2),
                                        points=TABLE_FINE_POINTS, periods=TABLE_FINE_PERIODS, cubic=True,
                                        settle=TABLE_FINE_SETTLE)
        return {"points": points, "cpu_s": cpu, "run": f"{folder.name}/{sweep.name}"}
    curves = spice_run.side_by_side([lambda t=t: one(t) for t in temperatures], WORKERS)
    return dict(zip(temperatures, curves))


def band_cells(band):
    """The band bank's cells switched on at a code: thermometer cells of the three low bits and
    one binary cell for each higher bit."""
    return {f"t{cell}" for cell in range(1, (band & 7) + 1)} | {f"b{bit}" for bit in range(3, 7) if band >> bit & 1}


def grid_order(bands, first=()):
    """The bands in chains along which each code only adds cells to the one before, so that a
    plate is pulled up only where a chain starts. The bands of first lead, in chains of their own."""
    leading = sorted(set(first) & set(bands))
    order = grid_order(leading) if leading else []
    remaining = sorted(set(bands) - set(leading))
    while remaining:
        chain = [remaining.pop(0)]
        while True:
            later = [band for band in remaining if band_cells(chain[-1]) <= band_cells(band)]
            if not later:
                break
            chain.append(later[0])
            remaining.remove(later[0])
        order += chain
    return order


def grid_codes(guesses, first=(), timing=GRID_TIMING):
    """Sweep codes (band, fine 256, settle cycles) for the bands of guesses ({band: Hz}) in
    grid_order, each held longer after a code that switched a cell off. timing (the start, the
    settle cycles and the settling after an off switch) holds the bands of first, or all of them
    when first is empty, and the grid's holds the rest."""
    codes = []
    previous = None
    for band in grid_order(guesses, first):
        _, cycles, off_settle_s = timing if band in first or not first else GRID_TIMING
        settle = cycles
        if previous is not None and not band_cells(previous) <= band_cells(band):
            settle = max(settle, math.ceil(off_settle_s * guesses[band]))
        codes.append((band, FINE_MIDDLE, settle))
        previous = band
    return codes


def band_sweep(header, netlist, folder, name, guesses, margin=SLOW_MARGIN, points_a_cycle=None, first=(),
               timing=GRID_TIMING, points_at_6ghz=GRID_POINTS):
    """Frequency and DCO supply power at fine 256 of each band of guesses ({band: Hz}), from one
    stepped-code transient on the step of a 6 GHz cycle at points_at_6ghz, or with points_a_cycle
    on that many points of the fastest guess, the points then marked coarse. Bands whose ring was
    slower than guessed are run once more in a transient guessed from the first. The first
    transient holds each code for a ring down to margin of its guess, the bands of first leading,
    with the settling of timing (as grid_codes) and their first read after the start. Returns
    {band: point} and the CPU of every run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if points_a_cycle is None:
        step = 1 / (points_at_6ghz * TARGET_HZ)
    else:
        step = 1 / (points_a_cycle * max(guesses.values()))
    points, cpu = {}, 0.0
    pending = dict(guesses)
    for attempt in range(2):
        codes = grid_codes(pending, first, timing)
        sweep = PowerSweep(name if attempt == 0 else f"{name}_again", codes, [pending[band] for band, _, _ in codes],
                           step, timing[0], GRID_PERIODS, margin if attempt == 0 else SLOW_MARGIN,
                           cubic=True, read_after_start=bool(first))
        measured, seconds = run_with_retry(sweep, header, netlist, folder)
        cpu += seconds
        pending = {}
        for point in measured:
            if point["f"] is None:
                pending[point["band"]] = point["estimate"]
            else:
                points[point["band"]] = {"f": point["f"], "power": point["power"], "run": f"{folder.name}/{sweep.name}",
                                         "coarse": points_a_cycle is not None}
        if not pending:
            return points, cpu
    raise PointError(f"{sweep.name}: bands {sorted(pending)[:5]} too short for their ring twice")


def guess_from(points, band):
    """A guess of a band's fine 256 from the nearest measured band, on the bank's period law."""
    if not points:
        return default_guess(band)
    near = min(points, key=lambda known: (abs(known - band), known))
    return points[near]["f"] * (1 + 0.0268 * near) / (1 + 0.0268 * band)


def grid_search(points):
    """The band whose fine 256 is nearest 6 GHz from the measured bands ({band: point}), and the
    bands still to measure: around the interpolated band while no two neighbours bracket 6 GHz,
    then the chosen band's neighbours, with any coarse band that brackets 6 GHz. The period is
    close to linear in the band code."""
    if not points[max(points)]["f"] <= TARGET_HZ <= points[min(points)]["f"]:
        raise PointError(f"6 GHz is outside the bands: {points[max(points)]['f'] / 1e9:.3f} to "
                         f"{points[min(points)]['f'] / 1e9:.3f} GHz")
    grid = sorted(points)
    low = max(band for band in grid if points[band]["f"] >= TARGET_HZ)
    highs = [band for band in grid if band > low]
    if not highs:
        raise PointError("6 GHz is at the slowest band measured")
    high = highs[0]
    coarse = {band for band in (low, high) if points[band].get("coarse")}
    if high == low + 1 and not coarse:
        band = low if points[low]["f"] - TARGET_HZ <= TARGET_HZ - points[high]["f"] else high
        wanted = {band - 1, band + 1}
    else:
        periods = (1 / points[low]["f"], 1 / points[high]["f"])
        estimate = low + (1 / TARGET_HZ - periods[0]) * (high - low) / (periods[1] - periods[0])
        band = None
        wanted = {math.floor(estimate) + offset for offset in GRID_CANDIDATES}
    wanted = {code for code in wanted if 0 <= code <= BAND_TOP and code not in points}
    return band, sorted(wanted | coarse)


def guess_at(point, temperature, measured_at):
    """A guess of a band's frequency at temperature from its point measured at measured_at."""
    frequency = point.get("f")
    if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) or not frequency > 0 \
            or not math.isfinite(frequency):
        raise PointError(f"no frequency to guess from: {frequency!r}")
    return frequency / (1 + PERIOD_PER_DEGREE * (temperature - measured_at))


def band_at(frequencies, target_hz=TARGET_HZ):
    """The band nearest target_hz from {band: Hz}, the period taken linear in the band code between
    the measured bands."""
    if not frequencies:
        raise PointError("no bands to find the band at 6 GHz in")
    for band, frequency in frequencies.items():
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band <= BAND_TOP:
            raise PointError(f"no band code {band!r}")
        if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) or not frequency > 0 \
                or not math.isfinite(frequency):
            raise PointError(f"no frequency at band {band}: {frequency!r}")
    bands = sorted(frequencies)
    periods = [1 / frequencies[band] for band in bands]
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise PointError("the period does not grow with the band code")
    target = 1 / target_hz
    if not periods[0] <= target <= periods[-1]:
        raise PointError(f"{target_hz / 1e9:g} GHz is outside bands {bands[0]} to {bands[-1]}")
    estimate = float(np.interp(target, periods, bands))
    return int(math.floor(estimate + 0.5))


def path_bands(hot, cold):
    """The ramp's path from the bands' frequencies ({band: Hz}) at its hottest and coldest
    temperatures: PATH_MARGIN bands either side of the bands nearest 6 GHz at the two ends."""
    ends = (band_at(hot), band_at(cold))
    return list(range(max(min(ends) - PATH_MARGIN, 0), min(max(ends) + PATH_MARGIN, BAND_TOP) + 1))


def interpolated_guess(points, band):
    """A band's frequency from the measured bands ({band: point}) either side of it, the period
    linear in the band code, or on the bank's period law beyond them."""
    known = sorted(points)
    if not known[0] <= band <= known[-1]:
        return guess_from(points, band)
    periods = [1 / points[code]["f"] for code in known]
    return 1 / float(np.interp(band, known, periods))


def tuning_table(header, netlist, run_dir, temperatures, fine_temperatures=None, grid_margin=GRID_FIRST_MARGIN):
    """Band and fine tuning points for the model's CornerParams.

    Bands at fine 256 are measured at every temperature in temperatures, the fine curve at
    fine_band at every one in fine_temperatures (default: the same list), all from stepped-code
    transients. The grid is measured first at the header's own temperature, its codes held for
    a ring down to grid_margin of the bank's period law. Every band of the ramp's path
    (path_bands) is then measured at every temperature in one transient, guessed from the grid
    on the period law and settled on PATH_TIMING, with the rest of the grid behind it, and the
    far bands apart at the other temperatures. The path grows while the band nearest 6 GHz at an end
    temperature comes within PATH_MARGIN of its end, and the bands around 6 GHz at the own
    temperature are searched among the measured ones as grid_search finds them."""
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
    folders = {temperature: run_dir / f"t{temperature:g}" for temperature in temperatures}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    headers = {temperature: header_at(header, temperature, folders[temperature]) for temperature in temperatures}
    points = {temperature: {} for temperature in temperatures}
    cpu = 0.0

    def sweeps(temperature, name, guesses, margin, far, first=(), timing=GRID_TIMING, points_at_6ghz=GRID_POINTS):
        near = {band: hz for band, hz in guesses.items() if band not in far}
        coarse = {band: hz for band, hz in guesses.items() if band in far}
        calls = []
        if near:
            calls.append(lambda: band_sweep(headers[temperature], netlist, folders[temperature], name, near, margin,
                                            first=first, timing=timing, points_at_6ghz=points_at_6ghz))
        if coarse:
            calls.append(lambda: band_sweep(headers[temperature], netlist, folders[temperature], f"{name}_far",
                                            coarse, margin, FAR_POINTS))
        return [(temperature, call) for call in calls]

    def measure(calls):
        nonlocal cpu
        results = spice_run.side_by_side([call for _, call in calls], WORKERS)
        for (temperature, _), (measured, seconds) in zip(calls, results):
            points[temperature].update(measured)
            cpu += seconds

    def guess(temperature, band):
        if points[temperature]:
            return interpolated_guess(points[temperature], band)
        return guess_at({"f": interpolated_guess(points[own], band)}, temperature, own)

    # own temperature: the grid on the period law, on the path's step because it only steers
    guesses = {band: default_guess(band) for band in BAND_GRID}
    measure(sweeps(own, "grid", guesses, grid_margin, {band for band, hz in guesses.items() if hz < FAR_HZ},
                   points_at_6ghz=PATH_POINTS))
    coarse = {band for band in BAND_GRID if points[own][band].get("coarse")}

    # the ramp's path at every temperature, guessed from the grid, then grown on what was measured
    # the rest of the grid follows the path on its step, the own temperature's too, so that no
    # band of the table sits next to one read on another step. That puts bands near 12 GHz at 25
    # points a cycle, and they only steer the band search.
    hot, cold = max(temperatures), min(temperatures)
    path = []
    for round_number in range(PATH_ROUNDS + 1):
        try:
            if not path:
                wanted = path_bands({band: guess_at(point, hot, own) for band, point in points[own].items()},
                                    {band: guess_at(point, cold, own) for band, point in points[own].items()})
            else:
                wanted = path_bands({band: point["f"] for band, point in points[hot].items()},
                                    {band: point["f"] for band, point in points[cold].items()})
        except PointError as error:
            raise PointError(f"ramp path: {error}") from None
        new = sorted(set(wanted) - set(path))
        if not new:
            break
        if round_number == PATH_ROUNDS:
            raise PointError(f"the ramp's path still grows after {PATH_ROUNDS} sweeps: bands {new}")
        name = "path" if not path else f"path{round_number + 1}"
        calls = []
        for temperature in temperatures:
            bands = set(new)
            if not path:
                bands |= set(BAND_GRID) - coarse if temperature == own else set(BAND_GRID)
            calls += sweeps(temperature, name, {band: guess(temperature, band) for band in sorted(bands)},
                            SLOW_MARGIN, coarse - set(new), new, PATH_TIMING, PATH_POINTS)
        measure(calls)
        path = sorted(set(path) | set(new))

    # bands around 6 GHz at the own temperature, then any of them at the other temperatures
    for round_number in range(SEARCH_LIMIT):
        try:
            fine_band, wanted = grid_search(points[own])
        except PointError as error:
            raise PointError(f"{error} at {own:g} C") from None
        if not wanted:
            break
        measure(sweeps(own, f"near{round_number + 1}", {band: guess_from(points[own], band) for band in wanted},
                       SLOW_MARGIN, set()))
    else:
        raise PointError(f"no band brackets 6 GHz at {own:g} C after {SEARCH_LIMIT} sweeps")
    band_codes = sorted(points[own])
    calls = []
    for temperature in temperatures:
        missing = sorted(set(band_codes) - set(points[temperature]))
        if missing:
            calls += sweeps(temperature, "rest", {band: guess(temperature, band) for band in missing}, SLOW_MARGIN,
                            set())
    if calls:
        measure(calls)

    # fine curve
    codes = fine_boundary_codes()
    fine_freq, linearity, fine_runs = {}, {}, {}
    curves = fine_curves(header, netlist, lambda temperature: folders[temperature], fine_band,
                         {temperature: points[temperature][fine_band]["f"] for temperature in fine_temperatures})
    for temperature in fine_temperatures:
        curve = curves[temperature]["points"]
        cpu += curves[temperature]["cpu_s"]
        fine_freq[temperature] = [point["f"] for point in curve]
        figures_here = fine_linearity(codes, fine_freq[temperature])
        figures_here["band_step_codes"] = band_step_codes(points[temperature], fine_band,
                                                          figures_here["mean_step_hz"])
        figures_here["span_band_steps"] = FINE_TOP / figures_here["band_step_codes"]
        linearity[temperature] = figures_here
        fine_runs[temperature] = [curves[temperature]["run"]]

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
        "runs": {"band": {temperature: sorted({points[temperature][band]["run"] for band in band_codes})
                          for temperature in temperatures},
                 "fine": fine_runs},
        "cpu_s": cpu,
    }
