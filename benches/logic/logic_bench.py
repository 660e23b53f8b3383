#!/usr/bin/env python3
"""Logic testbench: every case of tb/logic/logic_cases.py, each in its own
Icarus run under cocotb, closed around the loop model.

Run by signoff as a command bench with no corners ($SIGNOFF_DIR), or by hand
with --dir. Prints a line per case, then the failures and passed figures.
"""

import argparse
import ast
import os
import resource
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "tb" / "logic"
sys.path.insert(0, str(TESTBENCH))

import logic_checks as checks  # noqa: E402

CASES_MODULE = "logic_cases"
TOP = "okapi_pll_logic"
SOURCES = ["pll_pkg.sv", "loop_filter.sv", "freq_counter.sv", "registers.sv", "sequencer.sv", "pll_logic.sv"]
CORNERS = ["tt", "ss", "ff"]
SEED = 1


class BenchError(RuntimeError):
    pass


def case_names(path):
    """Names of the cocotb tests of the case module, in file order."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb test in {path}")
    return names


def check_inputs():
    for name in SOURCES:
        if not (ROOT / "rtl" / name).is_file():
            raise BenchError(f"missing rtl/{name}")
    sys.path.insert(0, str(ROOT))
    try:
        import model.analog  # noqa: F401
        import model.tuning  # noqa: F401
        from model.params import CornerParams
    except ImportError as error:
        raise BenchError(f"model: {error}") from None
    for corner in CORNERS:
        CornerParams.load(ROOT / "tests" / "cases" / f"params_{corner}.json")


def build(runner, folder):
    log = folder / "build.log"
    try:
        runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP,
                     build_dir=folder / "sim", timescale=("1ns", "1ps"), build_args=["-g2012"],
                     always=True, log_file=log)
    except Exception as error:
        raise BenchError(f"build failed ({error}), see {log}") from None


def run_case(runner, folder, name):
    """The case's result line, or a FAIL line when it left none."""
    results = folder / f"{name}.txt"
    results.unlink(missing_ok=True)
    xml = folder / f"{name}.xml"
    # assertion rewriting would recompile every imported module in each run,
    # and the cases state their own verdicts
    environment = {"LOGIC_RESULTS": str(results), "NUMBA_CACHE_DIR": str(folder / "numba"),
                   "PYTHONPATH": os.pathsep.join([str(TESTBENCH), str(ROOT)]),
                   "COCOTB_REWRITE_ASSERTION_FILES": " "}
    try:
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, testcase=name, seed=SEED,
                    build_dir=folder / "sim", test_dir=folder, results_xml=str(xml),
                    extra_env=environment, log_file=folder / f"{name}.log")
    except Exception as error:
        return f"{name} FAIL", f"simulation: {error}"
    text = results.read_text() if results.is_file() else ""
    line, reason = read_result(text, name, cocotb_passed(xml))
    return line, None if reason is None else f"{reason}, see {folder / name}.log"


def read_result(text, name, simulator_passed):
    """The line to print for a case and the reason when the case's own
    verdict cannot stand: no line, more than one, a garbled one, or a PASS
    that cocotb contradicts."""
    lines = text.splitlines()
    if len(lines) != 1:
        return f"{name} FAIL", f"{len(lines)} result lines"
    try:
        reported, passed, figures = checks.parse_result(lines[0])
    except checks.CheckError as error:
        return f"{name} FAIL", str(error)
    if reported != name:
        return f"{name} FAIL", f"result line of {reported}"
    if passed and not simulator_passed:
        return checks.format_result(name, False, figures), "cocotb reported a failure"
    return lines[0], None


def cocotb_passed(xml):
    from cocotb_tools.runner import get_results
    try:
        total, failed = get_results(xml)
    except Exception:
        return False
    return total == 1 and failed == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args()

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / "numba", ignore_errors=True)
    start = time.time()

    try:
        check_inputs()
        names = case_names(TESTBENCH / f"{CASES_MODULE}.py")
        if args.case:
            unknown = sorted(set(args.case) - set(names))
            if unknown:
                raise BenchError(f"unknown cases: {', '.join(unknown)}")
            names = [name for name in names if name in args.case]
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        build(runner, folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    failures = passed = 0
    for name in names:
        line, reason = run_case(runner, folder, name)
        if line.split()[1] == "PASS":
            passed += 1
        else:
            failures += 1
        print(line if reason is None else f"{line} ({reason.replace('=', ':')})", flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases run in {time.time() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s cpu")
    print(f"failures = {failures}")
    print(f"passed = {passed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
