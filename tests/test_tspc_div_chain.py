import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tspc_div_chain", ROOT / "benches/tspc_div/chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)

VDD = 0.665
PERIOD = 1 / 3e9
RELEASE = 2e-9


def ramp(time, at, width=10e-12):
    return np.clip((time - at) / width + 0.5, 0, 1)


def chain_waves(cycles_per_out=12, fcnt_cycles=2, i_swing=0.25, gate_swing=0.2, outs=4):
    time = np.arange(0.0, RELEASE + (outs * cycles_per_out + 2) * PERIOD, 1e-12)
    phase = 2 * np.pi * time / PERIOD
    ip = 0.55 + i_swing / 2 * np.sin(phase)
    inn = 0.55 - i_swing / 2 * np.sin(phase)
    first = RELEASE + 0.35 * PERIOD
    out_rises = first + cycles_per_out * PERIOD * np.arange(outs)
    out = sum(ramp(time, at) - ramp(time, at + cycles_per_out * PERIOD / 2) for at in out_rises)
    fcnt_rises = first - 30e-12 + fcnt_cycles * PERIOD * np.arange(outs * cycles_per_out // fcnt_cycles)
    fcnt = sum(ramp(time, at) - ramp(time, at + fcnt_cycles * PERIOD / 2) for at in fcnt_rises)
    return {"time": time, "v(ip)": ip, "v(in)": inn, "v(rstb)": VDD * ramp(time, RELEASE),
            "v(out)": VDD * out, "v(fcnt)": VDD * fcnt,
            "v(xdut.gp)": VDD / 2 + gate_swing / 2 * np.sin(phase),
            "v(xdut.gn)": VDD / 2 - 0.9 * gate_swing / 2 * np.sin(phase),
            "v(vbn)": np.full_like(time, 0.34)}


def test_divide_by_twelve_and_swings():
    result = chain.measure(chain_waves(), VDD, RELEASE)
    assert result["cycles_per_out"] == [12]
    assert result["fcnt_per_out"] == [6]
    assert result["divides"] == 1
    assert result["i_swing_mv"] == pytest.approx(250.0, rel=1e-3)
    assert result["gate_swing_mv"] == pytest.approx(200.0, rel=1e-3)
    assert result["gate_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert result["release_to_out_ns"] == pytest.approx(0.35 * PERIOD * 1e9, abs=2e-3)


def test_gate_swing_takes_the_larger_side():
    waves = chain_waves()
    waves["v(xdut.gp)"], waves["v(xdut.gn)"] = waves["v(xdut.gn)"], waves["v(xdut.gp)"]
    assert chain.measure(waves, VDD, RELEASE)["gate_swing_mv"] == pytest.approx(200.0, rel=1e-3)


def test_wrong_division_is_caught():
    result = chain.measure(chain_waves(cycles_per_out=6, outs=6), VDD, RELEASE)
    assert result["cycles_per_out"] == [6] and result["divides"] == 0
    result = chain.measure(chain_waves(fcnt_cycles=4), VDD, RELEASE)
    assert result["fcnt_per_out"] == [3] and result["divides"] == 0


def test_garbled_or_short_waves_fail():
    waves = chain_waves()
    waves["v(out)"][300] = np.nan
    with pytest.raises(chain.BenchError):
        chain.measure(waves, VDD, RELEASE)
    with pytest.raises(chain.BenchError):
        chain.measure(chain_waves(outs=2), VDD, RELEASE)


def test_cut_resistors():
    assert chain.cut_lines(1.2, 0.0) == ""
    lines = chain.cut_lines(1.2, 0.2).splitlines()
    assert lines == ["Rcutp vdd ip {4.8k*res_scale}", "Rcutn vdd in {4.8k*res_scale}"]
    assert "{2.8k*res_scale}" in chain.cut_lines(1.2, 0.3)
    for bad in (-0.1, 1.0):
        with pytest.raises(chain.BenchError):
            chain.cut_lines(1.2, bad)


def test_latch_load_from_the_block():
    assert chain.latch_load_kohm((ROOT / "blocks" / "cml_div.sp").read_text()) > 0
    assert chain.latch_load_kohm("Rap vdd ip {1.2k*res_scale} $ load\n") == 1.2
    with pytest.raises(chain.BenchError):
        chain.latch_load_kohm("Rbp vdd qp {1.26k*res_scale}\n")


def test_a_crossing_sets_the_header_and_the_supply(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(chain.kitcells, "extract", lambda cells: "* kit\n")

    def run(command, cwd, **kwargs):
        (cwd / "wave.txt").write_text("")
        seen["header"] = (cwd / "hdr.sp").read_text().splitlines()
        return type("Result", (), {"returncode": 0, "stdout": "", "stderr": ""})()

    monkeypatch.setattr(chain.subprocess, "run", run)
    monkeypatch.setattr(chain, "read_wave", lambda path: {"time": [chain.RELEASE + chain.RUN_AFTER_RELEASE]})
    monkeypatch.setattr(chain, "measure", lambda waves, vdd, release: {"vdd": vdd})
    spread = {"vdd": 0.735, "res_scale": 1.2, "cap_scale": 1.2}
    assert chain.run_case(tmp_path, "ff", -40.0, 0.2, 6e9, 1, spread) == {"vdd": 0.735}
    assert ".param vdd=0.735" in seen["header"] and ".param res_scale=1.2" in seen["header"]
    assert ".temp -40.0" in seen["header"]
