import math
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bbpd_bench", ROOT / "benches/bbpd/bbpd_bench.py")
bbpd_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bbpd_bench)
FIRST_EDGE, PERIOD, BenchError, crossing = (bbpd_bench.FIRST_EDGE, bbpd_bench.PERIOD,
                                            bbpd_bench.BenchError, bbpd_bench.crossing)

VDD = 0.7


def ramp(time, at, rising=True, width=20e-12):
    wave = np.clip((time - at) / width + 0.5, 0.0, 1.0) * VDD
    return wave if rising else VDD - wave


def square(time, rises):
    wave = np.zeros_like(time)
    for at in rises:
        wave += ramp(time, at) - ramp(time, at + PERIOD / 2)
    return wave


def waves(offsets, decisions, delay=50e-12, kick=0.0):
    time = np.arange(0.0, FIRST_EDGE + len(offsets) * PERIOD, 0.5e-12)
    refs = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
    ref = square(time, refs)
    div = square(time, [r + o for r, o in zip(refs, offsets)])
    if kick:
        for r in refs:
            div -= kick * np.exp(-((time - r - 30e-12) / 10e-12) ** 2)
    early = np.zeros_like(time)
    level = 0.0
    for r, decision in zip(refs, decisions):
        target = VDD if decision else 0.0
        early = np.where(time >= r + delay, target, early) if target != level else early
        level = target
    current = np.full_like(time, -1e-6)
    zeros = np.zeros_like(time)
    return np.column_stack([time, ref, div, early, current, zeros, zeros, zeros, zeros, zeros])


def bench():
    item = bbpd_bench.Bench.__new__(bbpd_bench.Bench)
    item.vdd, item.tag = VDD, "test"
    return item


def test_crossing_known_time():
    time = np.linspace(0, 100e-12, 201)
    wave = ramp(time, 40e-12)
    assert crossing(time, wave, VDD / 2, True, 0.0) == pytest.approx(40e-12, abs=1e-15)
    assert crossing(time, wave, VDD / 2, False, 0.0) is None
    assert crossing(time, VDD - wave, VDD / 2, False, 0.0) == pytest.approx(40e-12, abs=1e-15)


def test_offset_sign_decision_and_delay():
    offsets = [-3e-12, 7e-12]
    cycles, power = bench().analyse(waves(offsets, [True, False]), offsets)
    assert cycles[0]["offset"] == pytest.approx(-3e-12, abs=0.01e-12)
    assert cycles[1]["offset"] == pytest.approx(7e-12, abs=0.01e-12)
    assert [c["decision"] for c in cycles] == [True, False]
    assert cycles[0]["delay"] == pytest.approx(50e-12, abs=0.6e-12)
    assert cycles[1]["delay"] == pytest.approx(50e-12, abs=0.6e-12)
    assert power == pytest.approx(0.7e-6, rel=1e-3)


def test_kick_is_measured():
    offsets = [-500e-12, 500e-12]
    cycles, _ = bench().analyse(waves(offsets, [True, False], kick=5e-3), offsets)
    assert cycles[0]["kick"] == pytest.approx(5e-3, rel=0.02)
    assert cycles[1]["kick"] == pytest.approx(5e-3, rel=0.02)


def test_late_output_is_unresolved():
    offsets = [-5e-12, 5e-12]
    cycles, _ = bench().analyse(waves(offsets, [True, False], delay=1.95e-9), offsets)
    assert cycles[0]["decision"] is None


def test_missing_edge_fails():
    offsets = [-5e-12, 5e-12]
    data = waves(offsets, [True, False])
    data[:, 2] = 0.0
    with pytest.raises(BenchError):
        bench().analyse(data, offsets)


def pulse(time, at, height, width=10e-12):
    return height * np.exp(-(((time - at) / width) ** 2))


@pytest.mark.parametrize("inner", [((3e-3, 1e-3), (1e-3, 5e-3)), ((1e-3, 5e-3), (3e-3, 1e-3))])
def test_inner_kick_takes_the_larger_side(inner):
    offsets = [-500e-12, 500e-12]
    data = waves(offsets, [True, False])
    for k, (dp, dm) in enumerate(inner):
        at = FIRST_EDGE + k * PERIOD + 30e-12
        data[:, 5] += pulse(data[:, 0], at, dp)
        data[:, 6] -= pulse(data[:, 0], at, dm)
    cycles, _ = bench().analyse(data, offsets)
    assert [c["kick_inner"] for c in cycles] == pytest.approx([max(pair) for pair in inner], rel=0.02)


def test_truncated_run_fails():
    offsets = [-5e-12, 5e-12]
    data = waves(offsets, [True, False])
    with pytest.raises(BenchError):
        bench().analyse(data[data[:, 0] < FIRST_EDGE + PERIOD - 0.5e-9], offsets)
    with pytest.raises((BenchError, ValueError)):
        bench().analyse(data[data[:, 0] < FIRST_EDGE + PERIOD + 1e-9], offsets)


def test_nan_on_early_fails():
    offsets = [-5e-12, 5e-12]
    data = waves(offsets, [True, False])
    data[np.searchsorted(data[:, 0], FIRST_EDGE + 3e-9), 3] = np.nan
    with pytest.raises(BenchError):
        bench().analyse(data, offsets)


def test_nan_on_supply_current_fails():
    offsets = [-5e-12, 5e-12]
    data = waves(offsets, [True, False])
    data[np.searchsorted(data[:, 0], FIRST_EDGE + 1e-9), 4] = np.nan
    with pytest.raises(BenchError):
        bench().analyse(data, offsets)


class Detector(bbpd_bench.Bench):
    """Ideal detector: early goes high when the div port edge leads ref by more than the threshold."""

    def __init__(self, threshold, skew, rise, fall, kicks):
        self.vdd, self.tag, self.count = VDD, "ideal", 0
        self.port_threshold, self.skew, self.rise, self.fall, self.kicks = threshold, skew, rise, fall, kicks

    def simulate(self, offsets):
        self.count += 1
        ports = [offset + self.skew for offset in offsets]
        time = np.arange(0.0, FIRST_EDGE + len(offsets) * PERIOD, 0.5e-12)
        refs = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
        data = np.zeros((len(time), 10))
        data[:, 0] = time
        data[:, 1] = square(time, refs)
        data[:, 2] = square(time, [r + p for r, p in zip(refs, ports)])
        level = False
        for r, port in zip(refs, ports):
            decision = port < self.port_threshold
            if decision != level:
                at = r + (self.rise if decision else self.fall)
                data[:, 3] += ramp(time, at) if decision else -ramp(time, at)
            level = decision
        data[:, 4] = -1e-6
        for k, (div, dp, dm) in self.kicks.items():
            at = refs[k] + 30e-12
            data[:, 2] -= pulse(time, at, div)
            data[:, 5] += pulse(time, at, dp)
            data[:, 6] += pulse(time, at, dm)
        return self.analyse(data, offsets)


KICKS = {0: (4e-3, 3e-3, 1e-3), 1: (2e-3, 1e-3, 5e-3)}


@pytest.mark.parametrize("threshold, skew, near_zero", [(1.2e-12, 3e-12, 0), (0.04e-12, -2e-12, 1)])
def test_measure_on_an_ideal_detector(threshold, skew, near_zero):
    figures = bbpd_bench.measure(Detector(threshold, skew, 60e-12, 45e-12, KICKS), 0.05e-12)
    assert figures["threshold_ps"] == pytest.approx(threshold * 1e12, abs=0.03)
    assert figures["resolved_ps"] <= 0.03
    assert figures["near_zero_correct"] == near_zero
    assert figures["clk_to_early_rise_ps"] == pytest.approx(60.0, abs=0.05)
    assert figures["clk_to_early_fall_ps"] == pytest.approx(45.0, abs=0.05)
    assert figures["kick_div_high_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["kick_div_low_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["kick_inner_mv"] == pytest.approx(5.0, rel=0.02)
    assert figures["power_uw"] == pytest.approx(0.7, rel=1e-3)
    assert figures["decks"] == 11


@pytest.mark.parametrize("rise, fall", [(60e-12, 45e-12), (45e-12, 60e-12)])
def test_slowest_decision_near_threshold(rise, fall):
    found = Detector(1.2e-12, 3e-12, rise, fall, {}).threshold(0.05e-12)
    assert found["slowest"] == pytest.approx(60e-12, abs=0.05e-12)
    assert found["skew"] == pytest.approx(3e-12, abs=0.01e-12)


@pytest.mark.parametrize("kicks", [{0: (0, 5e-3, 0), 1: (0, 0, 3e-3)}, {0: (0, 0, 3e-3), 1: (0, 5e-3, 0)}])
def test_inner_kick_is_the_larger_cycle(kicks):
    figures = bbpd_bench.measure(Detector(1.2e-12, 3e-12, 60e-12, 45e-12, kicks), 0.05e-12)
    assert figures["kick_inner_mv"] == pytest.approx(5.0, rel=0.02)


class HistoryDetector(Detector):
    """Ideal detector whose threshold moves by shift in the eight-cycle check deck."""

    def __init__(self, shift):
        super().__init__(1.2e-12, 3e-12, 60e-12, 45e-12, {})
        self.base, self.shift = 1.2e-12, shift

    def simulate(self, offsets):
        self.port_threshold = self.base - (self.shift if len(offsets) == 8 else 0.0)
        return super().simulate(offsets)


@pytest.mark.parametrize("shift, margin", [(0.0, 0.1), (0.15, 0.2), (-0.15, 0.2), (0.3, 0.4)])
def test_check_widens_for_a_history_dependent_threshold(shift, margin):
    figures = bbpd_bench.measure(HistoryDetector(shift * 1e-12), 0.05e-12)
    assert figures["check_margin_ps"] == pytest.approx(margin)
    if margin > 0.1:
        assert figures["resolved_ps"] == pytest.approx(margin)
    else:
        assert figures["resolved_ps"] <= 0.03
    assert figures["decks"] == 10 + round(math.log2(margin / 0.1)) + 1


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_check_fails_beyond_the_widest_margin(shift):
    with pytest.raises(BenchError, match="0.4 ps from the threshold"):
        bbpd_bench.measure(HistoryDetector(shift * 1e-12), 0.05e-12)
