import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches/power/power_bench.py")
power_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_bench)
logic_power = power_bench.logic_power
BenchError = power_bench.BenchError
LogicError = logic_power.LogicError

VDD = 0.7


def square(time, period, low, high, delay=0.0):
    """high for the first half of every period from delay, low for the second"""
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, high, low)


# supply averaging

def test_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    power = power_bench.average_power(time, np.full_like(time, VDD), current, 1e-9, 9e-9)
    assert power == pytest.approx(1.4e-3, rel=1e-9)


def test_two_level_current_over_whole_cycles():
    # 1 mA for half of each cycle and 3 mA for the other half: 2 mA, 1.4 mW at 0.7 V
    time = np.linspace(0, 20e-9, 200001)
    current = -square(time, 4e-9, 1e-3, 3e-3)
    power = power_bench.average_power(time, np.full_like(time, VDD), current, 4e-9, 16e-9)
    assert power == pytest.approx(1.4e-3, rel=1e-3)


def test_window_between_time_points():
    # a ramp of current, averaged between points that the run did not land on
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = -np.array([0.0, 1e-3, 2e-3, 3e-3])
    power = power_bench.average_power(time, np.full_like(time, 1.0), current, 0.5e-9, 2.5e-9)
    assert power == pytest.approx(1.5e-3, rel=1e-12)


def test_current_into_the_source_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError, match="wrong sign"):
        power_bench.average_power(time, np.full_like(time, VDD), np.full_like(time, 2e-3), 1e-9, 9e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_window_outside_the_run_fails(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError):
        power_bench.average_power(time, np.full_like(time, VDD), np.full_like(time, -1e-3), start, stop)


def test_nan_in_the_supply_fails():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    current[50] = np.nan
    with pytest.raises(BenchError):
        power_bench.average_power(time, np.full_like(time, VDD), current, 1e-9, 9e-9)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 100001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    edges = power_bench.crossings(time, voltage, 0.35)
    assert edges == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-14)


def test_cycle_window():
    edges = [1e-9, 5e-9, 9e-9, 13e-9, 17e-9]
    assert power_bench.cycle_window(edges, 4e-9, 2) == (5e-9, 13e-9)
    with pytest.raises(BenchError):
        power_bench.cycle_window(edges, 4e-9, 4)


# block powers from one run

INSTANCES = {"xdco": "dco", "xtspc": "tspc_div", "xbbpd": "bbpd", "xlane0": "cml_buf", "xlane1": "cml_buf",
             "xbias": "bias", "xc2d": "c2d", "xdiv": "cml_div"}
CURRENTS = {"xdco": 4e-3, "xtspc": 1e-3, "xlane0": 2e-3, "xlane1": 1e-3, "xbias": 0.5e-3, "xc2d": 1.5e-3,
            "xdiv": 3e-3}


def loop_vectors(ring_hz=5.4e9, divide=24):
    time = np.arange(0, 30e-9, 1e-12)
    vectors = {"time": time,
               "v(xtop.ring)": square(time, 1 / ring_hz, VDD, 0.0, 0.1e-9),
               "v(fdiv)": square(time, divide / ring_hz, VDD, 0.0, 0.1e-9),
               "v(ref)": square(time, 4e-9, VDD, 0.0, 1.02e-9)}
    for name in INSTANCES:
        vectors[f"v(vdd_{name})"] = np.full_like(time, VDD)
        vectors[f"i(v{name})"] = np.full_like(time, -CURRENTS.get(name, 0.0))
    # the detector draws 1 mA for 1 ns after each reference rise: 0.175 mW over whole reference
    # cycles, and 0.158 or 0.21 mW over three cycles of a divider that runs at 225 MHz
    pulses = (np.mod(time - 1.02e-9, 4e-9) < 1e-9) & (time > 1.02e-9)
    vectors["i(vxbbpd)"] = np.where(pulses, -1e-3, 0.0)
    return vectors


def test_block_powers():
    powers, dco_hz = power_bench.block_powers(loop_vectors(), INSTANCES, VDD, cycles=3, settle=10e-9)
    assert dco_hz == pytest.approx(5.4e9, rel=1e-4)
    assert powers["dco"] == pytest.approx(2.8, rel=1e-6)
    assert powers["cml_buf"] == pytest.approx(2.1, rel=1e-6)
    assert powers["tspc_div"] == pytest.approx(0.7, rel=1e-6)
    assert powers["bbpd"] == pytest.approx(0.175, rel=1e-3)


def test_block_powers_wrong_division_fails():
    with pytest.raises(BenchError, match="ring cycles"):
        power_bench.block_powers(loop_vectors(divide=12), INSTANCES, VDD, cycles=3, settle=10e-9)


def test_block_powers_missing_supply_fails():
    vectors = loop_vectors()
    del vectors["i(vxlane1)"]
    with pytest.raises(BenchError, match="xlane1"):
        power_bench.block_powers(vectors, INSTANCES, VDD, cycles=3, settle=10e-9)


# the loop top with a supply for each block

def test_split_top_of_the_loop():
    text = (ROOT / "blocks" / "pll_top.sp").read_text()
    subcircuit, ports, instances = power_bench.split_top(text)
    assert instances["xlane2"] == "cml_buf" and instances["xdco"] == "dco"
    assert sorted(set(instances.values())) == sorted(power_bench.BLOCKS)
    assert "vdd" not in ports and all(f"vdd_{name}" in ports for name in instances)
    lines = subcircuit.splitlines()
    assert sum(line.startswith("C") for line in lines) == sum(
        line.startswith("C") for line in power_bench.logical_lines(text))
    assert all(line.split()[1] == f"vdd_{line.split()[0].lower()}" for line in lines if line.startswith("X"))


TOP = """.subckt pll_top vdd vss a b
Xbias vdd vss en vbn bias
Xdco vdd vss en a
+ b ring dco
Xc2d vdd vss ring ckp ckn c2d
Xdiv vdd vss vbn ckp ckn ip in cml_div
Xtspc vdd vss ip in fdiv tspc_div
Xbbpd vdd vss ref fdiv early bbpd
Xlane0 vdd vss vbn ip in l0p l0n cml_buf
Cw_ring ring vss 1f
.ends
"""


def test_split_top_joins_continuations():
    subcircuit, ports, instances = power_bench.split_top(TOP)
    assert "Xdco vdd_xdco vss en a b ring dco" in subcircuit.splitlines()
    assert ports[:2] == ["vdd_xbias", "vdd_xdco"] and ports[-3:] == ["vss", "a", "b"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Xbias vdd vss", "Xbias vss vdd"),
    lambda text: text.replace("Cw_ring ring vss", "Cw_ring ring vdd"),
    lambda text: text.replace("Xlane0 vdd vss vbn ip in l0p l0n cml_buf\n", ""),
    lambda text: text.replace("Xbbpd vdd vss ref fdiv early bbpd", "Xbbpd vdd vss ref fdiv early vdd bbpd"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("pll_top vdd", "pll_top"),
])
def test_split_top_bad_top_fails(change):
    with pytest.raises(BenchError):
        power_bench.split_top(change(TOP))


# oscillator code

def test_next_band_follows_the_period_law():
    # 6.26 GHz at band 32, 2.3 ps a band: 6 GHz is 3 bands on
    assert power_bench.next_band({32: 6.26e9}) == 35


def test_next_band_closes_the_bracket_from_either_side():
    points = {32: 6.257e9, 35: 6.008e9}
    assert power_bench.next_band(points) == 36
    points = {38: 5.775e9, 36: 5.929e9}
    assert power_bench.next_band(points) == 35
    assert power_bench.next_band({35: 6.008e9, 36: 5.929e9}) is None


def test_fine_code():
    # 0.5 MHz a code, 6.02 GHz at 256: 40 codes down
    assert power_bench.fine_code(6.02e9, 6.02e9 - 64e6, 128) == 216
    assert power_bench.fine_code(5.98e9, 5.98e9 + 64e6, 384) == 296
    with pytest.raises(BenchError):
        power_bench.fine_code(6.02e9, 6.02e9 + 64e6, 128)


# logic power on the routed netlist

REPORT = """Annotated 13438 pin activities.
vcd         13438
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.928396e-04 6.638671e-06 1.287487e-07 1.996070e-04  81.4%
Combinational        2.421688e-05 2.103871e-05 3.903108e-07 4.564590e-05  18.6%
Clock                5.226541e-08 5.670513e-08 2.557942e-11 1.089961e-07   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.171090e-04 2.773408e-05 5.190837e-07 2.453622e-04 100.0%
                            88.5%        11.3%         0.2%
"""


def test_parse_power():
    power = logic_power.parse_power(REPORT)
    assert power["total"] == pytest.approx(2.453622e-4, rel=1e-9)
    assert power["leakage"] == pytest.approx(5.190837e-7, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Total                2.171090e-04", "Total                2.171O90e-04"),
    lambda text: text.replace("2.453622e-04 100.0%", "4.907244e-04 100.0%"),
    lambda text: text.replace("2.453622e-04 100.0%", "100.0%"),
    lambda text: text.replace("Power (Watts)", "Power (mW)"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Total")),
    lambda text: text + "Total                2.171090e-04 2.773408e-05 5.190837e-07 2.453622e-04 100.0%\n",
    lambda text: text.replace("2.453622e-04 100.0%", "-2.453622e-04 100.0%").replace(
        "2.171090e-04 2.773408e-05 5.190837e-07", "-2.171090e-04 -2.773408e-05 -5.190837e-07"),
])
def test_parse_power_garbled_fails(change):
    with pytest.raises(LogicError):
        logic_power.parse_power(change(REPORT))


def test_parse_annotation():
    assert logic_power.parse_annotation(REPORT) == (13438, 0)
    with pytest.raises(LogicError):
        logic_power.parse_annotation(REPORT.replace("unannotated     0", "unannotated     none"))
    with pytest.raises(LogicError):
        logic_power.parse_annotation(REPORT.replace("vcd         13438\n", ""))


def test_tool_errors():
    text = "Warning 1452: clock fcnt vcd period 1.33 differs from SDC clock period 0.667\nAnnotated 4 pin activities."
    assert len(logic_power.tool_errors(text)) == 1
    assert logic_power.tool_errors("Annotated 4 pin activities.") == []
    assert len(logic_power.tool_errors("Error: no such file\n")) == 1


def test_tool_errors_on_parasitics():
    text = "Warning: 6_final.spef line 4012, net _0421_ not found.\nAnnotated 4 pin activities."
    assert len(logic_power.tool_errors(text)) == 1


def test_routed_power_without_the_routed_result_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module okapi_pll_logic; endmodule\n")
    with pytest.raises(LogicError, match="6_final.spef"):
        logic_power.routed_power(tmp_path / "logic", netlist, tmp_path / "6_final.spef")
    with pytest.raises(LogicError, match="6_final.v"):
        logic_power.routed_power(tmp_path / "logic", tmp_path / "missing" / "6_final.v", netlist)


def test_locked_run():
    line = "VCD info: dumpfile gate.vcd opened\nlocked at cycle 703, band 35, fine 242, dumped 256 cycles\n"
    assert logic_power.locked_run(line) == (703, 35, 242, 256)
    with pytest.raises(LogicError):
        logic_power.locked_run("no lock in 4000 cycles\n")
    with pytest.raises(LogicError):
        logic_power.locked_run(line + line)


def test_liberty_units():
    header = 'capacitive_load_unit (1,ff);\n  time_unit : "1ps";\n'
    assert logic_power.liberty_units(header) == (1e-12, "1ff")
    assert logic_power.liberty_units(header.replace("1ps", "1ns"))[0] == 1e-9
    with pytest.raises(LogicError):
        logic_power.liberty_units(header.replace("1ps", "1fs"))
    with pytest.raises(LogicError):
        logic_power.liberty_units('time_unit : "1ps";\n')


def test_cpu_is_counted():
    assert math.isfinite(power_bench.own_cpu()) and power_bench.own_cpu() > 0
