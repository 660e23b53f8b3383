"""Power of the logic at typical, from OpenSTA on the routed netlist of the OpenROAD flow with
the parasitics of the flow's extraction, and the activity of the locked loop from an Icarus run
of that same netlist.

The cells are simulated from models that Yosys writes from the functions in the typical Liberty.
The netlist must follow the RTL cycle for cycle into lock."""

import gzip
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ["pll_pkg.sv", "loop_filter.sv", "freq_counter.sv", "registers.sv", "sequencer.sv", "pll_logic.sv"]
TOP = "okapi_pll_logic"
TESTBENCH = ROOT / "tb" / "power" / "tb_power_activity.sv"
SCOPE = "tb_power_activity/dut"
LIBERTY = ["asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
           "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"]
REFERENCE_PERIOD = 4e-9
FCNT_PERIOD = 1 / 1.5e9
# a few pins, such as a tie cell's, may take the propagated activity
MIN_ANNOTATED = 0.99
TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9, "10ps": 1e-11, "100ps": 1e-10}
LOCK_LINE = re.compile(r"^locked at cycle (\d+), band (\d+), fine (\d+), dumped (\d+) cycles$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
RUN_LIMIT_S = 600

# simulation models of the cells that the netlist uses, from the functions in the same Liberty
MODELS = """read_liberty -ignore_miss_func {libs}
read_verilog {netlist}
hierarchy -top {top}
delete {top}
write_verilog -noattr {models}
"""

POWER = """foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {top}
read_spef {spef}
create_clock -name ref_clk -period {reference:.6g} [get_ports ref_clk]
create_clock -name fcnt -period {fcnt:.6g} [get_ports fcnt]
set_clock_groups -asynchronous -group ref_clk -group fcnt
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


class LogicError(RuntimeError):
    pass


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def liberty_units(text):
    """Time unit in seconds and capacitance unit of one Liberty library's header."""
    time = re.search(r'time_unit\s*:\s*"([^"]+)"', text)
    cap = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if not time or not cap:
        raise LogicError("a Liberty file gives no time or capacitance unit")
    if time.group(1) not in TIME_UNITS:
        raise LogicError(f"unknown Liberty time unit {time.group(1)}")
    return TIME_UNITS[time.group(1)], f"{float(cap.group(1)):g}{cap.group(2).lower()}"


def unpack_liberty(folder):
    """The TT libraries, uncompressed into folder, and their one time unit in seconds."""
    source = flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    paths, units = [], set()
    for name in LIBERTY:
        path = source / name
        if not path.is_file():
            raise LogicError(f"no Liberty file {path}")
        target = folder / name.removesuffix(".gz")
        if name.endswith(".gz"):
            with gzip.open(path, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copyfile(path, target)
        with open(target, errors="replace") as stream:
            units.add(liberty_units(stream.read(20000)))
        paths.append(target)
    if len(units) != 1:
        raise LogicError(f"the Liberty files differ in units: {sorted(units)}")
    return paths, units.pop()[0]


def run_tool(argv, folder, log_name):
    log = folder / log_name
    try:
        with open(log, "w") as stream:
            result = subprocess.run(argv, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise LogicError(f"{argv[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{argv[0]} ran past {RUN_LIMIT_S} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise LogicError(f"{argv[0]} failed (exit {result.returncode}), see {log}")
    return text


def cell_models(folder, libs, netlist):
    names = [path.name for path in libs]
    (folder / "models.ys").write_text(MODELS.format(libs=" ".join(names), netlist=netlist, top=TOP,
                                                    models="cells.v"))
    run_tool(["yosys", "-q", "-l", "models.log", "models.ys"], folder, "models.out")
    if not (folder / "cells.v").is_file():
        raise LogicError("yosys wrote no cell models")
    return folder / "cells.v"


def locked_run(text):
    """Lock cycle, band and fine of the activity run's summary line."""
    matches = LOCK_LINE.findall(text)
    if len(matches) != 1:
        raise LogicError(f"the activity run printed {len(matches)} lock lines")
    return tuple(int(value) for value in matches[0])


def simulate(folder, sources, name):
    """The locked activity run on the given sources; its summary and VCD file."""
    vvp = folder / f"{name}.vvp"
    vcd = folder / f"{name}.vcd"
    run_tool(["iverilog", "-g2012", "-o", vvp.name, str(TESTBENCH), *[str(path) for path in sources]],
             folder, f"{name}_build.log")
    text = run_tool(["vvp", "-n", vvp.name, f"+vcd={vcd.name}"], folder, f"{name}_run.log")
    summary = locked_run(text)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise LogicError(f"the {name} run wrote no VCD")
    return summary, vcd


def parse_annotation(text):
    """Pins annotated from the VCD and pins left unannotated."""
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(vcd) != 1 or len(missing) != 1:
        raise LogicError("the activity annotation report is missing or garbled")
    return int(vcd[0]), int(missing[0])


def parse_power(text):
    """Internal, switching, leakage and total power in W from OpenSTA's report_power."""
    if not re.search(r"Power \(Watts\)", text):
        raise LogicError("report_power gives no power in watts")
    lines = [line for line in text.splitlines() if line.startswith("Total")]
    if len(lines) != 1:
        raise LogicError(f"report_power has {len(lines)} Total lines")
    match = TOTAL_LINE.match(lines[0])
    if not match:
        raise LogicError(f"unreadable Total line {lines[0]!r}")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if min(internal, switching, leakage) < 0 or not total > 0:
        raise LogicError(f"implausible Total line {lines[0]!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise LogicError(f"the parts of the Total line do not add up: {lines[0]!r}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def tool_errors(text):
    """Errors, and warnings that make the activity or the parasitics wrong (a clock of the wrong
    period or none, a SPEF net or pin that the netlist lacks)."""
    patterns = (r"^Error|differs from SDC clock period|has no vcd transitions|VCD max time is zero"
                r"|\.spef line \d+")
    return [line for line in text.splitlines() if re.search(patterns, line)]


def routed_power(folder, netlist, spef):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (netlist, spef):
        if not Path(path).is_file():
            raise LogicError(f"no routed result {path}")
    libs, time_unit = unpack_liberty(folder)
    models = cell_models(folder, libs, netlist)

    rtl_summary, _ = simulate(folder, [ROOT / "rtl" / name for name in RTL], "rtl")
    gate_summary, vcd = simulate(folder, [netlist, models], "gate")
    if gate_summary != rtl_summary:
        raise LogicError(f"the routed netlist locks as {gate_summary}, the RTL as {rtl_summary}")

    # clock periods in the Liberty time unit (ps for asap7)
    script = POWER.format(libs=" ".join(path.name for path in libs), netlist=netlist, spef=spef, top=TOP,
                          reference=REFERENCE_PERIOD / time_unit, fcnt=FCNT_PERIOD / time_unit,
                          scope=SCOPE, vcd=vcd.name)
    (folder / "power.tcl").write_text(script)
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "power.log")
    errors = tool_errors(text)
    if errors:
        raise LogicError("sta: " + "; ".join(errors[:3]))
    annotated, missing = parse_annotation(text)
    if annotated == 0 or annotated / (annotated + missing) < MIN_ANNOTATED:
        raise LogicError(f"the VCD annotates {annotated} pins and leaves {missing}")
    power = parse_power(text)
    return {"total_mw": power["total"] * 1e3, "annotated_pct": 100 * annotated / (annotated + missing),
            "lock_cycle": gate_summary[0]}
