"""Detector, divider and logic timing at one corner, measured for the loop model.

The header and netlist are the files named by $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a block
patched in a copy of the project is the block that is measured.
"""

import importlib.util
import math
import re
import resource
from pathlib import Path

import numpy as np

import kitcells
import spice_run

ROOT = Path(__file__).resolve().parents[2]
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

DETECTOR_RESOLUTION = 0.1e-12
DETECTOR_MAX_STEP = 2e-12

DCO_HZ = 6.0e9
REFERENCE_PERIOD = 4e-9
DIVIDE = 24
FCNT_PER_PERIOD = 6
# the divider is released on the second reference edge, once the bias is within a few percent
FIRST_EDGE = 4e-9
RELEASE_EDGE = 8e-9
STOP = 14e-9
STEPS_PER_CYCLE = 100
EDGE_WINDOW = 0.5e-9

# the code flop runs on a 2 GHz clock, since only its clock-to-output matters
CODE_PERIOD = 0.5e-9
CODE_FALL_EDGE = 1.5e-9
CODE_RISE_EDGE = 2e-9
CODE_STOP = 2.3e-9
# a 5 ps cap stalled the time step on the reference edge at tt
CODE_MAX_STEP = 1e-12

KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
WAVE_NAMES = ("time", "v(ref)", "v(rstb)", "v(fdiv)", "v(fcnt)", "v(ip)", "v(in)")
CODE_NAMES = ("time", "v(ref)", "v(fine8)")
ERROR_PATTERN = re.compile(r"\berror\b|fatal|abort|too small|interrupted|cannot open|unable to open"
                           r"|could not find|no such vector|singular", re.IGNORECASE)

DIVIDER_DECK = """* tspc_div restart on the real clock chain
.include {header}
.include {netlist}
.include {kit}

.param tck={{1/{fclk:.6g}}}

* supply
Vsup vdd 0 {{vdd}}

* bias, enabled by a kit inverter
Ven enb 0 0
Xen 0 vdd enb en INVx1_ASAP7_75t_R
Xbias vdd 0 en vbn bias

* ring-like clock, a pulse through a source resistor into a kit inverter
Vring src 0 pulse(0 {{vdd}} 50p 30p 30p {{tck/2-30p}} {{tck}})
Rring src srcr {{200*res_scale}}
Xring 0 vdd srcr ring INVx1_ASAP7_75t_R
Xc2d vdd 0 ring ckp ckn c2d

* default trim code 8
{trim}
Xdiv vdd 0 vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn cml_div

* lane buffers with their routes and lane inputs
Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf
Xbuf2 vdd 0 vbn in ip l2p l2n cml_buf
Xbuf1 vdd 0 vbn qp qn l1p l1n cml_buf
Xbuf3 vdd 0 vbn qn qp l3p l3n cml_buf
{lanes}

* reference, 20 ps edges through a source resistor and two kit inverters
Vref refsrc 0 pulse(0 {{vdd}} {first:.6g} 20p 20p {{{period:.6g}/2-20p}} {period:.6g})
Rref refsrc refin {{200*res_scale}}
Xref1 0 vdd refin refb INVx2_ASAP7_75t_R
Xref2 0 vdd refb ref INVx2_ASAP7_75t_R

* divider reset from a kit flip-flop, asserted on the first edges and released on one edge
Vrd rdsrc 0 pwl(0 0 {release_d:.6g} 0 {release_d_end:.6g} {{vdd}})
Xrd 0 vdd rdsrc rd INVx1_ASAP7_75t_R
Xrff 0 vdd ref rd rstb DFFHQNx1_ASAP7_75t_R

Xdut vdd 0 rstb ip in fcnt fdiv tspc_div

* detector and counter inputs
Xlo 0 vdd fdiv fdivl INVx1_ASAP7_75t_R
Xlf 0 vdd fcnt fcntl INVx1_ASAP7_75t_R
Clo fdivl 0 {{1f*cap_scale}}
Clf fcntl 0 {{1f*cap_scale}}

* wires between blocks
{wires}

* the chain's operating point does not converge, so the run starts from zero with the bias
* start-up, the latch is given a state and the self-biased gates start near their threshold
.ic v(ip)={{vdd}} v(in)={{vdd-0.3}}

.option method=trap reltol=2e-4 vntol=1e-4
.tran {step:.6g} {stop:.6g} 0 {step:.6g} uic

.control
pre_osdi {osdi}
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {wave} v(ref) v(rstb) v(fdiv) v(fcnt) v(ip) v(in)
quit
.endc
.end
"""

CODE_DECK = """* reference edge to the dco fine8 port through a kit flip-flop and code inverter
.include {header}
.include {netlist}
.include {kit}

* supply and every held input ramp from 0 V, because the powered operating point of the dco
* code decoders can fail
Vsup vdd 0 PWL(0 0 500p {{vdd}})

* clock, 20 ps edges through a source resistor and two kit inverters
Vref refsrc 0 pulse(0 {{vdd}} {first:.6g} 20p 20p {{{period:.6g}/2-20p}} {period:.6g})
Rref refsrc refin {{200*res_scale}}
Xref1 0 vdd refin refb INVx2_ASAP7_75t_R
Xref2 0 vdd refb ref INVx2_ASAP7_75t_R

* code flip-flop and driver, d low for one edge
Vcd cdsrc 0 pwl(0 0 {d_low:.6g} 0 {d_low_end:.6g} {{vdd}} {d_high:.6g} {{vdd}} {d_high_end:.6g} 0)
Xcd 0 vdd cdsrc cd INVx1_ASAP7_75t_R
Xcff 0 vdd ref cd cq DFFHQNx1_ASAP7_75t_R
Xcdrv 0 vdd cq fine8 INVx1_ASAP7_75t_R

* the other code inputs and the enable, held low by kit inverters
{codes}
Vdcoen dcoenb 0 PWL(0 0 500p {{vdd}})
Xdcoen 0 vdd dcoenb dcoen INVx1_ASAP7_75t_R
Xdco vdd 0 dcoen band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ring_idle dco
Xc2d vdd 0 ring_idle ckp ckn c2d

* wires between blocks
Cw_ref ref 0 {{1f*wire_scale*cap_scale}}
Cw_fine8 fine8 0 {{1f*wire_scale*cap_scale}}
Cw_ring ring_idle 0 {{1f*wire_scale*cap_scale}}

.option method=trap reltol=2e-4
.tran 1p {stop:.6g} 0 {max_step:.6g}

.control
pre_osdi {osdi}
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {wave} v(ref) v(fine8)
quit
.endc
.end
"""


class BlockError(RuntimeError):
    pass


def header_param(text, name):
    """Value of one .param of the header, which must be a plain number given once."""
    values = []
    for line in text.splitlines():
        if not re.match(r"\s*\.param\b", line, re.IGNORECASE):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if key.lower() == name.lower():
                values.append(value)
    if len(values) != 1:
        raise BlockError(f"header gives .param {name} {len(values)} times")
    try:
        number = float(values[0])
    except ValueError:
        raise BlockError(f"header .param {name}={values[0]} is not a number") from None
    if not math.isfinite(number):
        raise BlockError(f"header .param {name} is not finite")
    return number


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def load_bbpd_bench():
    spec = importlib.util.spec_from_file_location("bbpd_bench", ROOT / "benches" / "bbpd" / "bbpd_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def detector_figures(figures):
    """Model parameters from the figures of the detector's threshold search.

    offset_s is the divider lead at which early flips (the negative of the bench's threshold,
    which is the divider's lag). sigma_s is the full width of the last bisection bracket, or of
    the check when that had to widen: every decision outside it settled in time, so the
    unresolved or late window is narrower. The
    transient has no device noise, so this is an upper bound of the metastable window, not a
    simulated noise sigma. clk_to_early_s is the slower of the two output edges at 20 ps."""
    names = ("threshold_ps", "resolved_ps", "clk_to_early_rise_ps", "clk_to_early_fall_ps")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"detector figures lack {', '.join(missing)}")
    values = {}
    for name in names:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"detector figure {name} is {value!r}")
        values[name] = float(value)
    if values["resolved_ps"] <= 0:
        raise BlockError("detector bracket has no width")
    if min(values["clk_to_early_rise_ps"], values["clk_to_early_fall_ps"]) <= 0:
        raise BlockError("detector output edge comes before the reference edge")
    return {
        "offset_s": -values["threshold_ps"] * 1e-12,
        "sigma_s": 2 * values["resolved_ps"] * 1e-12,
        "clk_to_early_s": max(values["clk_to_early_rise_ps"], values["clk_to_early_fall_ps"]) * 1e-12,
    }


def detector(header, netlist, run_dir, resolution=DETECTOR_RESOLUTION, maxstep=DETECTOR_MAX_STEP):
    """Threshold, metastable width and clock-to-early delay of bbpd, from bbpd_bench's search."""
    vdd = header_param(Path(header).read_text(), "vdd")
    bbpd = load_bbpd_bench()
    folder = Path(run_dir) / "detector"
    before = children_cpu()
    try:
        bench = bbpd.Bench(folder, header, netlist, vdd, "detector", maxstep)
        figures = bbpd.measure(bench, resolution)
    except bbpd.BenchError as error:
        raise BlockError(f"detector: {error}") from None
    result = detector_figures(figures)
    result["cpu_s"] = children_cpu() - before
    result["run"] = (f"bbpd threshold bisection to {resolution * 1e12:g} ps and a check deck at "
                     f"{figures.get('check_margin_ps', 0.1):g} ps from the threshold, "
                     f"{figures['decks']} decks ({figures.get('step_retries', 0)} rerun at a smaller step cap) "
                     f"in {folder.name}/")
    return result


def crossings(time, wave, level, rising):
    """Every interpolated crossing of level in one direction."""
    a, b = wave[:-1], wave[1:]
    hits = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    return time[hits] + (level - wave[hits]) * (time[hits + 1] - time[hits]) / (wave[hits + 1] - wave[hits])


def edge_near(edges, nominal, what, window=EDGE_WINDOW):
    near = edges[np.abs(edges - nominal) < window]
    if len(near) != 1:
        raise BlockError(f"{len(near)} {what} edges within {window * 1e9:g} ns of {nominal * 1e9:g} ns")
    return float(near[0])


def first_after(edges, start, limit, what):
    later = edges[(edges > start) & (edges < start + limit)]
    if not len(later):
        raise BlockError(f"no {what} edge within {limit * 1e9:g} ns after {start * 1e9:.3f} ns")
    return float(later[0])


def divider_figures(waves, vdd, fclk=DCO_HZ):
    """Restart delay of tspc_div from the divider run's waves."""
    missing = [name for name in WAVE_NAMES if name not in waves]
    if missing:
        raise BlockError(f"divider waves lack {', '.join(missing)}")
    if any(not np.all(np.isfinite(waves[name])) for name in WAVE_NAMES):
        raise BlockError("divider waves hold NaN or infinity")
    time = waves["time"]
    if len(time) < 100 or time[-1] < RELEASE_EDGE + EDGE_WINDOW:
        raise BlockError("divider run is short")
    half = vdd / 2
    ref_rise = crossings(time, waves["v(ref)"], half, True)
    t_release = edge_near(ref_rise, RELEASE_EDGE, "reference")

    # reset held before the release edge, fdiv low through it
    held = (time > t_release - REFERENCE_PERIOD / 2) & (time < t_release)
    if waves["v(rstb)"][held].max() > 0.1 * vdd:
        raise BlockError("rstb is not held low before the release edge")
    if waves["v(fdiv)"][held].max() > 0.1 * vdd:
        raise BlockError("fdiv is not held low in reset")

    rstb_rise = first_after(crossings(time, waves["v(rstb)"], half, True), t_release, EDGE_WINDOW, "rstb")
    fdiv_rise = crossings(time, waves["v(fdiv)"], half, True)
    first = first_after(fdiv_rise, rstb_rise, REFERENCE_PERIOD, "fdiv")
    period = DIVIDE / fclk
    second = first_after(fdiv_rise, first, 1.5 * period, "second fdiv")
    if abs(second - first - period) > 0.02 * period:
        raise BlockError(f"fdiv period {(second - first) * 1e9:.3f} ns, not {DIVIDE} clock cycles")
    fcnt_rise = crossings(time, waves["v(fcnt)"], half, True)
    count = int(np.count_nonzero((fcnt_rise > first) & (fcnt_rise <= second)))
    if count != FCNT_PER_PERIOD:
        raise BlockError(f"{count} fcnt edges in an fdiv period, not {FCNT_PER_PERIOD}")

    span = (time >= first) & (time <= second)
    swing = min(np.ptp(waves["v(ip)"][span]), np.ptp(waves["v(in)"][span]))
    return {
        "restart_delay_s": first - t_release,
        "ref_to_rstb_s": rstb_rise - t_release,
        "rstb_to_fdiv_s": first - rstb_rise,
        "fdiv_period_s": second - first,
        "i_swing_v": float(swing),
    }


def code_figures(waves, vdd):
    """Reference edge to fine8 through the code flip-flop and inverter, the slower of its two edges."""
    missing = [name for name in CODE_NAMES if name not in waves]
    if missing:
        raise BlockError(f"code waves lack {', '.join(missing)}")
    if any(not np.all(np.isfinite(waves[name])) for name in CODE_NAMES):
        raise BlockError("code waves hold NaN or infinity")
    time = waves["time"]
    if len(time) < 10 or time[-1] < CODE_RISE_EDGE + CODE_PERIOD / 4:
        raise BlockError("code run is short")
    half = vdd / 2
    ref_rise = crossings(time, waves["v(ref)"], half, True)
    t_fall = edge_near(ref_rise, CODE_FALL_EDGE, "reference", CODE_PERIOD / 2)
    t_rise = edge_near(ref_rise, CODE_RISE_EDGE, "reference", CODE_PERIOD / 2)
    if waves["v(fine8)"][(time > t_fall - CODE_PERIOD / 2) & (time < t_fall)].min() < 0.9 * vdd:
        raise BlockError("fine8 is not high before its falling edge")
    fall = first_after(crossings(time, waves["v(fine8)"], half, False), t_fall, CODE_PERIOD / 2, "fine8 falling")
    rise = first_after(crossings(time, waves["v(fine8)"], half, True), t_rise, CODE_PERIOD / 2, "fine8 rising")
    return {"logic_delay_s": max(fall - t_fall, rise - t_rise),
            "code_fall_s": fall - t_fall, "code_rise_s": rise - t_rise}


def code_lines(held):
    """Every dco code input but the driven ones, held low by a kit inverter."""
    lines = []
    for name in [f"band{bit}" for bit in range(7)] + [f"fine{bit}" for bit in range(9)]:
        if name in held:
            continue
        lines.append(f"V{name} {name}_in 0 PWL(0 0 500p {{vdd}})")
        lines.append(f"X{name} 0 vdd {name}_in {name} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def divider_deck(header, netlist, kit, wave, fclk=DCO_HZ):
    trim = []
    for bit in range(4):
        level = "0" if bit == 3 else "{vdd}"
        trim.append(f"Vt{bit} t{bit}b 0 {level}")
        trim.append(f"Xt{bit} 0 vdd t{bit}b trim{bit} INVx1_ASAP7_75t_R")
    lanes = [f"Cl{k}{side} l{k}{side} 0 {{(5f*wire_scale+4f)*cap_scale}}" for k in range(4) for side in "pn"]
    wires = [f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}"
             for net in ("ring", "ckp", "ckn", "ip", "in", "qp", "qn", "fdiv", "fcnt", "rstb", "ref")]
    return DIVIDER_DECK.format(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(), kit=kit, fclk=fclk,
        trim="\n".join(trim), lanes="\n".join(lanes), wires="\n".join(wires),
        first=FIRST_EDGE, period=REFERENCE_PERIOD,
        release_d=RELEASE_EDGE - REFERENCE_PERIOD / 2, release_d_end=RELEASE_EDGE - REFERENCE_PERIOD / 2 + 20e-12,
        step=1 / (STEPS_PER_CYCLE * fclk), stop=STOP, osdi=OSDI, wave=wave)


def code_deck(header, netlist, kit, wave):
    return CODE_DECK.format(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(), kit=kit,
        first=CODE_FALL_EDGE - CODE_PERIOD, period=CODE_PERIOD,
        d_low=CODE_FALL_EDGE - CODE_PERIOD / 2, d_low_end=CODE_FALL_EDGE - CODE_PERIOD / 2 + 20e-12,
        d_high=CODE_RISE_EDGE - CODE_PERIOD / 2, d_high_end=CODE_RISE_EDGE - CODE_PERIOD / 2 + 20e-12,
        codes=code_lines({"fine8"}), stop=CODE_STOP, max_step=CODE_MAX_STEP, osdi=OSDI, wave=wave)


def read_wave(path, names=WAVE_NAMES):
    path = Path(path)
    if not path.exists():
        raise BlockError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        columns = tuple(handle.readline().split())
    if columns != names:
        raise BlockError(f"{path.name}: columns {columns}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path.name}: {error}") from None
    if data.shape[1] != len(names):
        raise BlockError(f"{path.name}: garbled rows")
    return {name: data[:, k] for k, name in enumerate(names)}


def check_log(text):
    errors = [line.strip() for line in text.splitlines()
              if ERROR_PATTERN.search(line) and not line.lower().lstrip().startswith("warning")]
    if errors:
        raise BlockError("; ".join(errors[:3]))


def run_deck(folder, name, text, names, stop):
    """Run one deck in folder, check its log and return its waves and CPU seconds."""
    wave = folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as stream:
        returncode, cpu = spice_run.run_counted(["ngspice", "-b", deck.name], folder, stream)
    log = log_path.read_text(errors="replace")
    if returncode:
        raise BlockError(f"{name}: ngspice exit code {returncode}")
    check_log(log)
    waves = read_wave(wave, names)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BlockError(f"{name} run ended at {waves['time'][-1] * 1e9:.3f} ns")
    return waves, cpu


def prepare(header, run_dir, name):
    folder = Path(run_dir).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header_param(Path(header).read_text(), "vdd")
    kit = folder / "kit.sp"
    kit.write_text(kitcells.extract(KIT_CELLS))
    return folder, vdd, kit


def divider(header, netlist, run_dir, fclk=DCO_HZ):
    """Restart delay of tspc_div on the real bias, c2d and cml_div chain at 3 GHz on I, its
    reset released by a kit flip-flop on a reference edge."""
    folder, vdd, kit = prepare(header, run_dir, "divider")
    waves, cpu = run_deck(folder, "divider", divider_deck(header, netlist, kit, "divider.txt", fclk),
                          WAVE_NAMES, STOP)
    figures = divider_figures(waves, vdd, fclk)
    figures["cpu_s"] = cpu
    figures["run"] = "tspc_div released on the bias, c2d and cml_div chain, divider/divider.sp"
    return figures


def logic_delay(header, netlist, run_dir):
    """Reference edge to the dco's fine8 port through a kit flip-flop and a kit inverter, with the
    stopped dco as the load. The dco's own code decoder is not in the figure."""
    folder, vdd, kit = prepare(header, run_dir, "code")
    waves, cpu = run_deck(folder, "code", code_deck(header, netlist, kit, "code.txt"), CODE_NAMES, CODE_STOP)
    figures = code_figures(waves, vdd)
    figures["cpu_s"] = cpu
    figures["run"] = "kit flip-flop and inverter into dco fine8, code/code.sp"
    return figures
