#!/usr/bin/env python3
"""The logic through OpenROAD-flow-scripts on asap7, from the RTL through routing and extraction.

Prints the detailed router's violation count and the worst setup or hold slack of the final
routed design at the slow and the fast corner (from flow/corner_slack.tcl, which the flow runs on
its own extracted parasitics), in ns.

The routed result is kept in build/flow/KEY, where KEY hashes the RTL, flow/, this script and
the tools' versions. The power bench reads the same result, so within one sign-off run the flow
runs once, in whichever of the two benches asks first, and the other waits on the lock and reads
it. Run by signoff as a command bench with no corners ($SIGNOFF_DIR), or by hand.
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
TARGETS = ["finish"]
RUN_LIMIT_S = 5400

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


def run_flow(work):
    """Runs the flow into work and returns the CPU seconds that it took."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"
    argv = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *TARGETS]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    try:
        with open(log, "w") as stream:
            result = subprocess.run(argv, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                    env=flow_environment(work), timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise FlowError("make is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran past {RUN_LIMIT_S} s, see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"cpu_s": cpu, "wall_s": time.time() - start}


def routed(build=None):
    """The folder of the routed result for the current inputs, run now unless it is there.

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
            record["reused"] = True
            return work, record
        record = run_flow(work)
        record_path.write_text(json.dumps(record))
    record["reused"] = False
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


def figures(work):
    folders = stage_dirs(work)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (folders["results"] / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    report = parse_drc_report(read_file(folders["reports"] / "5_route_drc.rpt", "DRC report"))
    logged = parse_route_log(read_file(folders["logs"] / "5_2_route.log", "detailed routing log"))
    if report != logged:
        raise FlowError(f"the DRC report lists {report} violations, the router's log {logged}")
    slacks = worst_slacks(parse_corner_slack(read_file(folders["reports"] / "6_corner_slack.rpt",
                                                       "corner slack report")))
    return {"drc_violations": report, "slow_slack_ns": slacks["slow"], "fast_slack_ns": slacks["fast"]}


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
        work, record = routed(args.build)
        values = figures(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    state = "read from" if record["reused"] else "built in"
    print(f"routed result {state} {work}, wall {record['wall_s']:.0f} s, cpu {record['cpu_s']:.0f} s")
    values.update({"flow_cpu_s": record["cpu_s"], "flow_wall_s": record["wall_s"], "cpu_s": own_cpu()})
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
