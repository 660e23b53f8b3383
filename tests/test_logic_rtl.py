import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "reset"))

import reset_bench  # noqa: E402

TOP = "okapi_pll_logic"
RTL = [ROOT / "rtl" / name for name in (
    "pll_pkg.sv", "loop_filter.sv", "freq_counter.sv", "registers.sv", "sequencer.sv", "pll_logic.sv",
)]
LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
SEQUENTIAL = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
COMBINATIONAL = [
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
]
CELL_LINE = re.compile(r"^\s+(\d+)\s+[\d.]+\s+cells$")
KIT_CELL = re.compile(r"^\s+(\d+)\s+[\d.]+\s+(\w+_ASAP7_75t_R)$")


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def run(command, cwd, timeout=600):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def test_lint(tmp_path):
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)], cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "%Warning" not in log and "%Error" not in log, log


def test_icarus_compiles_without_warnings(tmp_path):
    require("iverilog")
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(tmp_path / "logic"),
                  *map(str, RTL)], cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert log.strip() == "", log


def test_synthesis_maps_to_kit_cells_without_latches(tmp_path):
    require("yosys")
    libraries = [LIBERTY / SEQUENTIAL, *(LIBERTY / name for name in COMBINATIONAL)]
    for library in libraries:
        assert library.is_file(), f"no Liberty file {library}"
    every_library = " ".join(f"-liberty {library}" for library in libraries)
    netlist = tmp_path / "netlist.v"
    script = tmp_path / "synth.ys"
    script.write_text("\n".join([
        f"read_slang {' '.join(map(str, RTL))} --top {TOP}",
        f"synth -top {TOP} -flatten",
        "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*",
        f"dfflibmap -liberty {libraries[0]}",
        f"abc {every_library}",
        "opt_clean",
        "select -assert-none t:$*",
        f"stat {every_library}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n")
    result = run(["yosys", "-l", str(tmp_path / "yosys.log"), "-s", str(script)], cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "Latch inferred" not in log

    # the last statistics are those of the mapped design
    report = log[log.rindex("Printing statistics"):]
    totals = [int(match.group(1)) for match in map(CELL_LINE.match, report.splitlines()) if match]
    assert len(totals) == 1, report[:2000]
    cells = {match.group(2): int(match.group(1)) for match in map(KIT_CELL.match, report.splitlines()) if match}
    assert sum(cells.values()) == totals[0]
    assert not [name for name in cells if name.startswith(("DHL", "DLL"))], cells
    # register bits in the RTL: counter 50, register block 94, reset
    # synchroniser 2, loop filter 165, sequencer 188 and its dividers 99;
    # synthesis may drop a few that never change
    flops = sum(count for name, count in cells.items() if name.startswith("DFF"))
    assert 582 <= flops <= 598, cells
    print(f"mapped cells {totals[0]}, flip-flops {flops}")

    text = netlist.read_text()
    assert f"module {TOP}(" in text
    assert "DFFASRHQNx1_ASAP7_75t_R" in text and "\\$" not in text


# reset bench

def sample_log(override=None):
    lines = []
    for cycle in range(reset_bench.CYCLES):
        for name, width in reset_bench.OUTPUTS.items():
            bits = "0" * width
            if override and (cycle, name) in override:
                bits = override[(cycle, name)]
            lines.append(f"{cycle} {name} {bits}")
    lines.append("done")
    lines.append("/work/tb/reset/tb_reset.sv:53: $finish called at 71000 (1ps)")
    return "\n".join(lines) + "\n"


def test_reset_parser_counts_nothing_in_a_clean_log():
    assert reset_bench.count_unknown(sample_log()) == 0


def test_reset_parser_counts_unknown_bits():
    assert reset_bench.count_unknown(sample_log({(3, "band"): "0x00000"})) == 1
    assert reset_bench.count_unknown(sample_log({(0, "fine"): "zzzzzzzzz"})) == 9


def test_reset_parser_counts_a_bit_once_over_cycles():
    log = sample_log({(1, "trim"): "x000", (5, "trim"): "x00x", (7, "lock"): "x"})
    assert reset_bench.count_unknown(log) == 3


@pytest.mark.parametrize("change", [
    lambda text: text.replace("2 band 0000000", "2 band 00000O0"),
    lambda text: text.replace("2 band 0000000", "2 band 000000"),
    lambda text: text.replace("2 band 0000000\n", ""),
    lambda text: text.replace("done\n", ""),
    lambda text: text.replace("4 lock 0", "4 lock 0\n4 lock 0"),
    lambda text: text.replace("4 lock 0", "4 unlock 0"),
    lambda text: "warning: something\n" + text,
    lambda text: "",
], ids=["garbled", "short", "missing", "unfinished", "twice", "unknown_name", "extra_line", "empty"])
def test_reset_parser_rejects_a_damaged_log(change):
    with pytest.raises(reset_bench.BenchError):
        reset_bench.count_unknown(change(sample_log()))


def test_reset_bench(tmp_path):
    require("iverilog", "vvp")
    result = run([sys.executable, str(ROOT / "benches" / "reset" / "reset_bench.py"), "--dir", str(tmp_path)],
                 cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "unknown_outputs = 0", result.stdout
