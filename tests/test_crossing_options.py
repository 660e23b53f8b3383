import argparse
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load("dco_sweep_options", "benches/dco/sweep.py")
phases = load("phases_bench_options", "benches/cml_div/phases_bench.py")
bbpd = load("bbpd_bench_options", "benches/bbpd/bbpd_bench.py")


def test_dco_supply_and_tag_follow_the_crossing():
    plain = argparse.Namespace(corner="ss", temp=-40.0, wire_scale=1.0)
    assert sweep.supply(plain) == pytest.approx(0.665)
    assert sweep.run_tag(plain) == "ss_-40_w1"
    low = argparse.Namespace(corner="ff", temp=125.0, wire_scale=1.0, vdd=0.665, res_scale=0.8, cap_scale=0.8)
    assert sweep.supply(low) == pytest.approx(0.665)
    assert sweep.run_tag(low) == "ff_125_w1_v0.665_r0.8_c0.8"


def test_dco_deck_header_carries_the_crossing(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.kitcells, "extract", lambda cells: "* kit\n")
    args = argparse.Namespace(corner="ff", temp=125.0, wire_scale=1.0, vdd=0.665, res_scale=0.8, cap_scale=0.8,
                              blocks=str(ROOT / "blocks"))
    deck = sweep.write_deck(tmp_path, sweep.run_tag(args), args, 0, 511, 11e9)
    header = (tmp_path / "hdr_ff_125_w1_v0.665_r0.8_c0.8.sp").read_text().splitlines()
    assert ".param vdd=0.665" in header and ".param res_scale=0.8" in header and ".temp 125.0" in header
    assert "@HALF@" not in deck.read_text()
    assert "v(out)=0.3325" in deck.read_text()


def test_divider_run_uses_the_crossing_supply(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(phases.kitcells, "extract", lambda cells: "* kit\n")
    monkeypatch.setattr(phases, "simulate", lambda folder: {"folder": folder})

    def measure(waves, freq, stop, vdd):
        seen.update(folder=waves["folder"], vdd=vdd)
        return {}

    monkeypatch.setattr(phases, "measure", measure)
    phases.run_one(tmp_path, "ff", 125.0, 6e9, 8, overrides={"vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8})
    assert seen["vdd"] == pytest.approx(0.665)
    header = (seen["folder"] / "hdr.sp").read_text().splitlines()
    assert ".param vdd=0.665" in header and ".param cap_scale=0.8" in header
    assert seen["folder"].name.startswith("ff_125_c0.8_r0.8_v0.665_")


def test_detector_bench_at_a_crossing(tmp_path, monkeypatch):
    made = []

    def at_corner(run, name, temp, maxstep, wire_scale, **spread):
        made.append((name, temp, spread))
        raise SystemExit(0)

    monkeypatch.setattr(bbpd.Bench, "at_corner", staticmethod(at_corner))
    monkeypatch.setattr(sys, "argv", ["bbpd_bench.py", "--run", str(tmp_path), "--crossing", "ss_fast_rc"])
    with pytest.raises(SystemExit):
        bbpd.main()
    assert made == [("ss", 125.0, {"vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8})]


def test_detector_header_at_a_crossing(tmp_path, monkeypatch):
    (tmp_path / "kit.sp").write_text("* kit\n")
    bench = bbpd.Bench.at_corner(tmp_path, "ss", -40.0, 0.5e-12, None, vdd=0.665, res_scale=1.2, cap_scale=1.2)
    assert bench.tag == "ss_-40_665_r120_c120"
    assert "." not in bench.tag
    header = bench.header.read_text().splitlines()
    assert ".param res_scale=1.2" in header and ".temp -40.0" in header
