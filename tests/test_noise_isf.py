import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "noise"))

import edges  # noqa: E402
import held  # noqa: E402
import isf  # noqa: E402

FREQUENCY = np.logspace(3, 10, 8)
CELL = """.subckt inv vdd vss a y
* stage
Nn y a vss vss nmos_slvt l=20n nfin=2 $ pull-down
Np y a
+ vdd vdd pmos_slvt l=20n nfin=2
Cl y m {1f*cap_scale}
.ends inv
"""


def test_spectrum_splits_into_white_and_flicker():
    density = np.sqrt(1e-16 / FREQUENCY + 1e-22)
    white, flicker = held.split_spectrum(FREQUENCY, density)
    assert white == pytest.approx(1e-22, rel=1e-3) and flicker == pytest.approx(1e-16, rel=1e-3)
    white, flicker = held.split_spectrum(FREQUENCY, np.full(FREQUENCY.size, 1e-11))
    assert white == pytest.approx(1e-22) and flicker == 0.0


@pytest.mark.parametrize("density", [np.zeros(8), np.full(2, 1e-11)])
def test_garbled_spectrum_fails(density):
    with pytest.raises(held.HeldError):
        held.split_spectrum(FREQUENCY[:density.size], density)


def test_probe_makes_every_node_a_port():
    text, ports = held.probe(CELL, "inv")
    assert ports == ["vdd", "vss", "a", "y", "m"]
    assert text.splitlines()[0] == ".subckt inv_probe vdd vss a y m"
    with pytest.raises(held.HeldError):
        held.probe(CELL, "nand")
    with pytest.raises(held.HeldError):
        held.probe(CELL.replace("Cl y m", "Qx y m"), "inv")


def test_probe_keeps_the_cells_own_parameters_and_functions():
    cell = CELL.replace("* stage\n", "* stage\n.param fin_pitch=27n diff_len=34n\n"
                        ".func jarea(n) {n*fin_pitch*diff_len}\n")
    text, ports = held.probe(cell, "inv")
    assert ports == ["vdd", "vss", "a", "y", "m"]
    assert ".func jarea(n) {n*fin_pitch*diff_len}" in text.splitlines()
    assert held.elements(held.subcircuit(cell, "inv")[1])[0].startswith("Nn y a vss vss")
    assert edges.neighbours(held.subcircuit(cell, "inv")[1])["y"] == {"a", "vss", "vdd", "m"}


TRIMMED = """.subckt out vdd vss a y trim
Nn y a t vss nmos_slvt l=20n nfin=2
Nt t clk vss vss nmos_slvt l=20n nfin=2
Rl vdd y 1k
Ct y plate 0.4f
Ns plate trim vss vss nmos_slvt l=20n nfin=1
Cc y gate 2f
Np gate vss z vdd pmos_slvt l=20n nfin=1
Nq z gate vss vss nmos_slvt l=20n nfin=1
.ends out
"""


def test_a_plate_behind_an_open_switch_is_a_load_not_a_step():
    body = held.subcircuit(TRIMMED, "out")[1]
    moves = edges.neighbours(body, {"trim", "vss"}, {"vdd"})
    assert "plate" not in moves
    assert moves["y"] == {"a", "t", "vdd", "plate", "gate"}
    # a gate biased through a p device held on by vss still steps the edge
    assert moves["gate"] == {"vss", "z", "y"}
    assert moves["t"] == {"y", "a", "clk", "vss"}
    # the same switch held high is closed, so its plate counts again
    assert "plate" in edges.neighbours(body, {"vss"}, {"vdd", "trim"})
    assert "gate" not in edges.neighbours(body, {"trim"}, {"vdd", "vss"})
    with pytest.raises(edges.EdgeError):
        edges.neighbours(body + ["Nx y a vss vss resistor_model l=20n"])


def test_held_off_levels_by_rail_and_swing():
    time = np.linspace(0.0, 1e-9, 101)
    flat = np.ones_like(time)
    nodes = {"vdd": 0.7 * flat, "VSS": 0 * flat, "Trim": 0.02 * flat, "bias": 0.35 * flat,
             "en": 0.65 * flat, "Y": 0.35 + 0.3 * np.sin(2e10 * time),
             "late": np.where(time < 0.5e-9, 0.35 + 0.3 * np.sin(2e10 * time), 0.68)}
    low, high = edges.held_off_levels(time, nodes, 0.0)
    assert low == {"vss", "trim"} and high == {"vdd", "en"}
    low, high = edges.held_off_levels(time, nodes, 0.6e-9)
    assert low == {"vss", "trim"} and high == {"vdd", "en", "late"}
    with pytest.raises(edges.EdgeError):
        edges.held_off_levels(time, nodes, 2e-9)
    with pytest.raises(edges.EdgeError):
        edges.held_off_levels(time, {name: wave for name, wave in nodes.items() if name != "vdd"}, 0.0)


def test_cycle_mean_of_a_known_shape():
    phase = (np.arange(32) + 0.5) / 32
    assert isf.cycle_mean(phase, np.sin(2 * math.pi * phase) ** 2) == pytest.approx(0.5, rel=1e-9)
    assert isf.cycle_mean(phase[::-1], 1 + phase[::-1] * 0) == pytest.approx(1.0)
    with pytest.raises(isf.IsfError):
        isf.cycle_mean(np.array([0.1, 0.1, 0.5]), np.ones(3))


def test_phase_noise_terms_known_values():
    phase = (np.arange(24) + 0.5) / 24
    gain = 2e12 * np.ones(24)
    white = {"n": 1e-22 * np.ones(24)}
    flicker = {"n": 1e-16 * np.ones(24)}
    a, b = isf.phase_noise_terms(phase, {"n": gain}, white, flicker)
    assert a == pytest.approx(4e24 * 1e-22 / (2 * (2 * math.pi) ** 2))
    assert b == pytest.approx(4e24 * 1e-16 / (2 * (2 * math.pi) ** 2))
    double, _ = isf.phase_noise_terms(phase, {"n": 2 * gain}, white, flicker)
    assert double == pytest.approx(4 * a)
    _, balanced = isf.phase_noise_terms(phase, {"n": 2e12 * np.sin(2 * math.pi * phase)}, white, flicker)
    assert balanced < 1e-20 * b


def test_period_jitter_inverts_the_white_phase_noise():
    sigma = 70e-15
    assert isf.period_jitter(6e9 ** 3 * sigma ** 2, 6e9) == pytest.approx(sigma)


def ring_wave(time, starts, delays):
    shift = np.zeros_like(time)
    for start, delay in zip(starts, delays):
        shift += np.where(time > start + 2e-12, delay, 0.0)
    return {"time": time, "v(out)": 0.35 + 0.35 * np.sin(2 * math.pi * 6e9 * (time - shift))}


@pytest.mark.parametrize("sign", [1, -1])
def test_sensitivity_reads_a_known_delay_with_its_sign(sign):
    time = np.arange(0, 20e-9, 0.2e-12)
    starts = isf.kick_times(6e9)
    delays = sign * 0.1e-12 * (1 + np.arange(len(starts)) % 3)
    phases, gains = isf.sensitivity(ring_wave(time, starts, 0 * delays), ring_wave(time, starts, delays),
                                    starts, 0.7, 2e-15)
    expected = -2 * math.pi * delays * 6e9 / 2e-15
    assert np.allclose(gains, expected, rtol=0.01)
    assert np.all((phases >= 0) & (phases < 1)) and len(set(np.round(phases, 3))) == len(starts)


def test_node_jitter_known_value():
    # S t_w / (2 I^2), t_w = swing / (2 SR)
    value = edges.node_jitter(4e-24, 50e-6, 5e10, 0.6)
    assert value == pytest.approx(math.sqrt(4e-24 * 6e-12 / (2 * 2.5e-9)))
    assert edges.node_jitter(4e-24, 25e-6, 5e10, 0.6) == pytest.approx(2 * value)
    with pytest.raises(edges.EdgeError):
        edges.node_jitter(4e-24, 0.0, 5e10, 0.6)


def test_edge_path_follows_the_latest_crossing_back_to_the_input():
    moves = {"y": {"b", "c"}, "b": {"a"}, "c": {"a"}}
    times = {"y": [30e-12], "b": [20e-12], "c": [10e-12]}
    path = edges.edge_path(times, moves, "a", "y", 0.0, 30e-12)
    assert [node for node, _ in path] == ["y", "b"]
    times = {"y": [30e-12], "b": [5e-12], "c": [25e-12]}
    assert [node for node, _ in edges.edge_path(times, moves, "a", "y", 0.0, 30e-12)] == ["y", "c"]


def test_a_slow_block_takes_its_path_from_the_input_edge_that_set_it_off():
    # b follows the 5 GHz input 90 ps late and the output 30 ps after b, so the last
    # input edge before the output's comes 20 ps before it, with no b edge between
    time = np.arange(0.0, 2e-9, 0.5e-12)
    wave = lambda delay: 0.35 + 0.35 * np.sin(2 * math.pi * 5e9 * (time - delay))
    nodes = {"vdd": np.full(time.size, 0.7), "vss": np.zeros(time.size), "a": wave(0.0), "b": wave(90e-12),
             "y": wave(120e-12)}
    moves = {"y": {"b", "vdd"}, "b": {"a", "vss"}}
    points = edges.edge_points({"time": time}, nodes, list(nodes), {"a"}, "a", "y", 0.5e-9, moves)
    assert [point["node"] for point in points] == ["y", "b"]
    # with b close behind the input the last input edge holds the path as before
    nodes.update(b=wave(10e-12), y=wave(40e-12))
    points = edges.edge_points({"time": time}, nodes, list(nodes), {"a"}, "a", "y", 0.5e-9, moves)
    assert [point["node"] for point in points] == ["y", "b"]
    assert points[0]["time"] - points[1]["time"] == pytest.approx(30e-12, abs=1e-12)


def test_netlist_includes_are_followed(tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "inv.sp").write_text(CELL)
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{tmp_path / "blocks" / "inv.sp"}"\n.include blocks/inv.sp\n')
    _, ports = held.probe(held.netlist_text(top), "inv")
    assert ports == ["vdd", "vss", "a", "y", "m"]
    (tmp_path / "broken.spice").write_text(".include nowhere.sp\n")
    with pytest.raises(OSError):
        held.netlist_text(tmp_path / "broken.spice")



def test_divider_from_the_chain_run_and_a_missing_wave_fails():
    from test_loop_blocks import divider_waves

    waves = divider_waves(restart=0.6e-9)
    figures = edges.divider({"waves": waves}, 0.7)
    assert figures["restart_delay_s"] == pytest.approx(0.6e-9, abs=2e-12)
    assert "chain" in figures["run"]
    del waves["v(fdiv)"]
    with pytest.raises(edges.EdgeError, match="fdiv"):
        edges.divider({"waves": waves}, 0.7)
