#!/usr/bin/env python3
"""The logic through OpenROAD-flow-scripts on asap7, from the RTL through routing and extraction.

Prints the detailed router's violation count and the worst setup or hold slack of the final
routed design at the slow and the fast corner (from flow/corner_slack.tcl, which the flow runs on
its own extracted parasitics), in ns.

The flow runs in two stages. After synthesis, OpenSTA times the netlist at both corners with
ideal clocks and no wires (flow/synth_slack.tcl). Where the worst setup slack there is below
SETUP_BOUND_NS, the flow stops, and the bench prints that stage's slacks and no violation count,
so the count's row fails as missing while the bench itself exits 0.

The flow's result is kept in build/flow/KEY, where KEY hashes the RTL, flow/, this script and
the tools' versions. The power bench reads the same result, so within one sign-off run the flow
runs once, in whichever of the two benches asks first, and the other waits on the lock and reads
it. A flow that stopped after synthesis is kept as well, and the power bench fails on it. Run by
signoff as a command bench with no corners ($SIGNOFF_DIR), or by hand.
"""

import argparse
import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
RTL = ["pll_pkg.sv", "loop_filter.sv", "freq_counter.sv", "registers.sv", "sequencer.sv", "pll_logic.sv"]
DESIGN = "okapi_pll_logic"
PLATFORM = "asap7"
VARIANT = "base"
CORNERS = ("slow", "fast")
SYNTHESIS_TARGETS = ["synth"]
ROUTE_TARGETS = ["finish"]
SYNTHESIS_NETLIST = "1_2_yosys.v"
SYNTHESIS_REPORT = "1_synth_slack.rpt"
STAGES = ("synthesis", "routed")
RUN_LIMIT_S = 4200

# A quarter of the fcnt period. On commit d2e370d the clean netlist's clock paths read +109 ps
# (fcnt) and +160 ps (ref_clk) at the slow corner here, and 80 and 51 ps once routed, so the
# later stages cost them 29 to 109 ps and won nothing back. The sdc_units fault reads -2070 ps,
# and its timing repair after the clock tree was stopped by hand after 115 min, still failing.
SETUP_BOUND_NS = -0.1667

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home}")
    return home


def tool_version(argv):
    try:
        result = subprocess.run(argv, capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise FlowError(f"{argv[0]} does not run") from None
    if result.returncode != 0:
        raise FlowError(f"{' '.join(argv)} failed (exit {result.returncode})")
    return result.stdout.strip()


def input_key():
    """Hash of everything the routed result depends on that can change under the project."""
    digest = hashlib.sha256()
    home = flow_home()
    paths = [ROOT / "rtl" / name for name in RTL] + sorted(FLOW.iterdir()) + [Path(__file__).resolve()]
    paths += [home / "Makefile", home / "platforms" / PLATFORM / "config.mk"]
    for path in paths:
        if not path.is_file():
            raise FlowError(f"missing {path}")
        digest.update(str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path).encode())
        digest.update(path.read_bytes())
    for argv in (["openroad", "-version"], ["yosys", "-V"]):
        digest.update(tool_version(argv).encode())
    return digest.hexdigest()[:16]


def stage_dirs(work):
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results")}


def flow_environment(work):
    environment = dict(os.environ)
    environment.update({"WORK_HOME": str(work), "FLOW_VARIANT": VARIANT, "TMPDIR": "/tmp"})
    # yosys-abc stops on a dumb terminal
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def make_argv(*targets):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *targets]


def run_tool(argv, late, **options):
    """subprocess.run of argv; a missing program or a run past its time-out (late, the message)
    is a FlowError."""
    try:
        return subprocess.run(argv, **options)
    except FileNotFoundError:
        raise FlowError(f"{argv[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(late) from None


def run_make(work, targets, log, deadline):
    limit = deadline - time.time()
    if limit <= 0:
        raise FlowError(f"the flow ran past {RUN_LIMIT_S} s, see {log}")
    with open(log, "a") as stream:
        result = run_tool(make_argv(*targets), f"the flow ran past {RUN_LIMIT_S} s, see {log}", cwd=work,
                          stdout=stream, stderr=subprocess.STDOUT, env=flow_environment(work), timeout=limit)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}), see {log}")


def parse_printed(text, names):
    """{name: [words]} from the flow's print-NAME lines, each of which must be there and not empty."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{name}: (.*)$", text, re.MULTILINE)
        if len(lines) != 1 or not lines[0].split():
            raise FlowError(f"the flow gives no single value of {name}")
        values[name] = lines[0].split()
    return values


def flow_settings(work, names):
    result = run_tool(make_argv(*(f"print-{name}" for name in names)), "the flow's settings took over 120 s to print",
                      cwd=work, capture_output=True, text=True, env=flow_environment(work), timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow's settings do not print (exit {result.returncode})")
    return parse_printed(result.stdout, names)


def time_synthesis(work, deadline):
    """Times the synthesised netlist with OpenSTA and returns parse_corner_slack's reading."""
    folders = stage_dirs(work)
    netlist = folders["results"] / SYNTHESIS_NETLIST
    report = folders["reports"] / SYNTHESIS_REPORT
    if not netlist.is_file():
        raise FlowError(f"synthesis wrote no {SYNTHESIS_NETLIST}")
    libraries = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = flow_settings(work, ["SDC_FILE", *libraries])
    for path in [*settings["SDC_FILE"], *(path for name in libraries for path in settings[name])]:
        if not Path(path).is_file():
            raise FlowError(f"missing {path}")
    report.unlink(missing_ok=True)

    environment = dict(os.environ)
    environment.update({name: " ".join(settings[name]) for name in libraries})
    environment.update({"CORNERS": " ".join(CORNERS), "NETLIST": str(netlist), "DESIGN_NAME": DESIGN,
                        "SDC_FILE": settings["SDC_FILE"][0], "REPORT": str(report)})
    log = folders["logs"] / "1_synth_slack.log"
    argv = ["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "synth_slack.tcl")]
    with open(log, "w") as stream:
        result = run_tool(argv, f"the flow ran past {RUN_LIMIT_S} s, see {log}", cwd=work, stdout=stream,
                          stderr=subprocess.STDOUT, env=environment, timeout=max(deadline - time.time(), 1))
    if result.returncode != 0:
        raise FlowError(f"sta failed on the synthesised netlist (exit {result.returncode}), see {log}")
    return parse_corner_slack(read_file(report, "synthesis slack report"))


def worst_setup(slacks):
    return min(slacks[corner]["setup"] for corner in CORNERS)


def stops_after_synthesis(slacks):
    return worst_setup(slacks) < SETUP_BOUND_NS


def run_flow(work):
    """Runs the flow into work, stopping after synthesis when its timing says so.

    Returns the stage that it reached and the CPU and wall seconds that it took."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    deadline = start + RUN_LIMIT_S

    run_make(work, SYNTHESIS_TARGETS, log, deadline)
    stage = "synthesis" if stops_after_synthesis(time_synthesis(work, deadline)) else "routed"
    if stage == "routed":
        run_make(work, ROUTE_TARGETS, log, deadline)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"stage": stage, "cpu_s": cpu, "wall_s": time.time() - start}


def kept_result(build=None):
    """The folder of the flow's result for the current inputs, run now unless it is there.

    Returns the folder and the record of the run that made it."""
    build = Path(build) if build else ROOT / "build" / "flow"
    build.mkdir(parents=True, exist_ok=True)
    key = input_key()
    work = build / key
    record_path = work / "record.json"
    with open(build / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record_path.is_file():
            record = json.loads(record_path.read_text())
            reused = True
        else:
            record = run_flow(work)
            record_path.write_text(json.dumps(record))
            reused = False
    if record.get("stage") not in STAGES:
        raise FlowError(f"the record in {work} names no stage of the flow")
    record["reused"] = reused
    return work, record


def routed(build=None):
    """As kept_result, for a reader that needs the routed design."""
    work, record = kept_result(build)
    if record["stage"] != "routed":
        raise FlowError(f"the flow stopped after {record['stage']} on its timing, "
                        f"see {stage_dirs(work)['reports'] / SYNTHESIS_REPORT}")
    return work, record


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = len(VIOLATION_LINE.findall(text))
    if text.strip() and count == 0:
        raise FlowError("the DRC report holds text but no violation entry")
    return count


def parse_route_log(text):
    """The violation count of the detailed router's last iteration in its log."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router's log does not reach the end of routing")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def parse_corner_slack(text):
    """{corner: {"setup": ns, "hold": ns}} from the report that flow/corner_slack.tcl writes."""
    unit = re.findall(r"^time unit (\w+)\s*$", text, re.MULTILINE)
    if len(unit) != 1 or unit[0] not in TIME_UNITS:
        raise FlowError(f"the slack report gives no known time unit: {unit}")
    scale = TIME_UNITS[unit[0]]
    slacks = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("time unit"):
            continue
        match = re.fullmatch(rf"(\w+) (setup|hold) ({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"unreadable slack line {line!r}")
        corner, check, value = match.groups()
        if check in slacks.setdefault(corner, {}):
            raise FlowError(f"the {corner} {check} slack is given twice")
        slacks[corner][check] = float(value) * scale
    for corner in CORNERS:
        if set(slacks.get(corner, {})) != {"setup", "hold"}:
            raise FlowError(f"the slack report lacks the {corner} corner's setup or hold slack")
    # the timer reports a corner with no constrained path as an enormous slack
    for corner, checks in slacks.items():
        for check, value in checks.items():
            if abs(value) > 1e6:
                raise FlowError(f"the {corner} {check} slack {value:g} ns is no path's")
    return slacks


def worst_slacks(slacks):
    """The smaller of setup and hold at each corner, in ns."""
    return {corner: min(slacks[corner]["setup"], slacks[corner]["hold"]) for corner in CORNERS}


def read_file(path, what):
    if not path.is_file():
        raise FlowError(f"no {what} ({path})")
    return path.read_text(errors="replace")


def figures(work, stage):
    folders = stage_dirs(work)
    synthesis = parse_corner_slack(read_file(folders["reports"] / SYNTHESIS_REPORT, "synthesis slack report"))
    values = {f"synthesis_{corner}_setup_ns": synthesis[corner]["setup"] for corner in CORNERS}
    if stage == "synthesis":
        if not stops_after_synthesis(synthesis):
            raise FlowError("the flow stopped after synthesis, but its slack there is within the bound")
        slacks = worst_slacks(synthesis)
        return {"slow_slack_ns": slacks["slow"], "fast_slack_ns": slacks["fast"], **values}
    if stage != "routed":
        raise FlowError(f"no figures for the stage {stage!r}")

    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (folders["results"] / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    report = parse_drc_report(read_file(folders["reports"] / "5_route_drc.rpt", "DRC report"))
    logged = parse_route_log(read_file(folders["logs"] / "5_2_route.log", "detailed routing log"))
    if report != logged:
        raise FlowError(f"the DRC report lists {report} violations, the router's log {logged}")
    slacks = worst_slacks(parse_corner_slack(read_file(folders["reports"] / "6_corner_slack.rpt",
                                                       "corner slack report")))
    return {"drc_violations": report, "slow_slack_ns": slacks["slow"], "fast_slack_ns": slacks["fast"], **values}


def own_cpu():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow_bench")))
    parser.add_argument("--build", help="folder of the kept routed results (default build/flow)")
    args = parser.parse_args()
    Path(args.dir).mkdir(parents=True, exist_ok=True)

    try:
        work, record = kept_result(args.build)
        values = figures(work, record["stage"])
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    state = "read from" if record["reused"] else "built in"
    print(f"flow result {state} {work}, wall {record['wall_s']:.0f} s, cpu {record['cpu_s']:.0f} s")
    if record["stage"] == "synthesis":
        print(f"slack from the synthesised netlist: the flow stopped there, its setup slack "
              f"being below {SETUP_BOUND_NS} ns")
    else:
        print("slack from the routed design")
    values.update({"flow_cpu_s": record["cpu_s"], "flow_wall_s": record["wall_s"], "cpu_s": own_cpu()})
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
