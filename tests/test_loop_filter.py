import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "loop_filter.sv"
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
WRAPPER = ROOT / "tb" / "cosim" / "lock_logic.sv"
RUN = ROOT / "tb" / "loop_filter" / "run.sh"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def run(command, cwd, timeout=600):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def run_bench(bench, build):
    require("bash", "iverilog", "vvp")
    result = run(["bash", str(RUN), str(build), bench], cwd=build)
    log = result.stdout + result.stderr
    (build / f"{bench}.log").write_text(log)
    lines = result.stdout.strip().splitlines()
    assert lines, f"{bench} bench printed nothing\n{log}"
    summary = SUMMARY.match(lines[-1])
    assert summary, f"{bench} bench did not end with its summary line\n{log}"
    misses = [line for line in lines if line.startswith("FAIL")]
    assert result.returncode == 0, f"{bench} bench exited {result.returncode}\n" + "\n".join(misses or [log])
    assert int(summary.group(1)) > 0 and summary.group(2) == "0", lines[-1]
    return result.stdout


def test_loop_filter_bench(tmp_path):
    log = run_bench("loop_filter", tmp_path)
    assert "integrator" in log and "32-cycle mean" in log


def test_lock_logic_bench(tmp_path):
    run_bench("lock_logic", tmp_path)


def test_lock_logic_compiles_as_top_with_parameters(tmp_path):
    require("iverilog")
    result = run(
        [
            "iverilog", "-g2012", "-Wall", "-Wno-timescale",
            "-s", "okapi_lock_logic",
            "-P", "okapi_lock_logic.START_FINE=300",
            "-P", "okapi_lock_logic.TRACK_BETA=640",
            "-P", "okapi_lock_logic.TRACK_ALPHA=256",
            "-o", str(tmp_path / "lock_logic"),
            str(PACKAGE), str(WRAPPER), str(RTL),
        ],
        cwd=tmp_path,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "lock_logic").is_file()


def test_loop_filter_lint(tmp_path):
    require("verilator")
    # the package holds the constants of every block, so the ones this filter
    # leaves unused are waived in the package file only, to keep an unused
    # parameter of the filter itself a warning
    waiver = tmp_path / "package_waiver.vlt"
    waiver.write_text('`verilator_config\nlint_off -rule UNUSEDPARAM -file "*/pll_pkg.sv"\n')
    result = run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "okapi_loop_filter",
         str(waiver), str(PACKAGE), str(RTL)],
        cwd=tmp_path,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "%Warning" not in log and "%Error" not in log, log


def test_loop_filter_synthesis(tmp_path):
    require("yosys")
    script = f"read_slang {PACKAGE} {RTL}; synth -top okapi_loop_filter; stat"
    result = run(["yosys", "-p", script], cwd=tmp_path)
    log = result.stdout + result.stderr
    (tmp_path / "yosys.log").write_text(log)
    assert result.returncode == 0, log[-4000:]
    assert "=== okapi_loop_filter ===" in log, log[-4000:]
    stat = log[log.rindex("=== okapi_loop_filter ==="):]
    assert "DLATCH" not in stat, "synthesis inferred a latch"
    cells = re.search(r"^\s*(\d+) cells$", stat, re.MULTILINE)
    assert cells and int(cells.group(1)) > 0, stat

    # integrator 23, fine 9, turning points 2 x 23, gear 2, reversals 2,
    # decision capture, last decision, history valid, residue 14 and run 5,
    # then the servo's lfsr 16, dither pipe 2, valid 2, correlation 14,
    # samples 12, and the finished window's flag and correlation 15
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\$_DFF\w*$", stat, re.MULTILINE))
    assert flops == 165, stat
