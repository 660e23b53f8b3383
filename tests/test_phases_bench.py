import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("phases_lanes", ROOT / "benches/phases/phases_bench.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)

PERIOD = 1 / 3.0e9
CLOCK_PERIOD = PERIOD / 2
STOP = 3.2e-9
START = 0.5e-9
STEP = 0.5e-12


def square(time, rises, high, ramp=15e-12):
    """A 0 to 1 wave with linear edges, rising at each of rises and falling high later."""
    wave = np.zeros_like(time)
    for at in rises:
        wave += np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
        wave -= np.clip((time - at - high) / ramp + 0.5, 0.0, 1.0)
    return wave


def waves(offsets=(0.0, 0.0, 0.0, 0.0), swings=(0.3, 0.3, 0.3, 0.3), period=PERIOD, order=(0, 1, 2, 3),
          clock_high=CLOCK_PERIOD / 2, clock_period=None):
    """Lanes rising a quarter period apart plus their offsets, and a clock at twice the lane rate."""
    time = np.arange(0.0, STOP, STEP)
    result = {"time": time}
    cycles = 30e-12 + period * np.arange(int(STOP / period) + 1)
    for slot, lane in enumerate(order):
        wave = 2 * square(time, cycles + slot * period / 4 + offsets[lane], period / 2) - 1
        result[f"v(lane{lane}p)"] = 0.45 + swings[lane] / 4 * wave
        result[f"v(lane{lane}n)"] = 0.45 - swings[lane] / 4 * wave
    clock_period = period / 2 if clock_period is None else clock_period
    clock = 2 * square(time, 10e-12 + clock_period * np.arange(int(STOP / clock_period) + 1), clock_high) - 1
    result["v(xtop.ckp)"] = 0.35 + 0.35 * clock
    result["v(xtop.ckn)"] = 0.35 - 0.35 * clock
    return result


def test_known_spacing():
    spacing, period = phases.lane_spacing(waves(offsets=(0.0, 1e-12, -0.5e-12, 2e-12)), START)
    quarter = PERIOD / 4
    expected = np.array([quarter + 1e-12, quarter - 1.5e-12, quarter + 2.5e-12, quarter - 2e-12])
    assert period == pytest.approx(PERIOD, abs=0.01e-12)
    assert spacing == pytest.approx(expected, abs=0.02e-12)
    assert phases.spacing_error(spacing, period) == pytest.approx(2.5e-12, abs=0.02e-12)


def test_spacing_against_measured_period():
    slow = PERIOD * 1.01
    spacing, period = phases.lane_spacing(waves(period=slow), START)
    assert period == pytest.approx(slow, abs=0.01e-12)
    assert phases.spacing_error(spacing, period) < 0.02e-12


def test_swapped_lane():
    spacing, period = phases.lane_spacing(waves(order=(0, 2, 1, 3)), START)
    assert phases.spacing_error(spacing, period) > PERIOD / 8


def test_swing_factor_of_two():
    swings = phases.lane_swings(waves(swings=(0.3, 0.3, 0.6, 0.3)), START)
    assert swings == pytest.approx([0.3, 0.3, 0.6, 0.3], rel=1e-3)
    assert phases.swing_spread(swings) == pytest.approx(100, abs=0.5)
    assert phases.swing_spread([0.3, 0.33, 0.3, 0.3]) == pytest.approx(10, abs=1e-9)


def test_duty_error():
    long_high = phases.duty_error(waves(clock_high=CLOCK_PERIOD / 2 + 2e-12), START)
    short_high = phases.duty_error(waves(clock_high=CLOCK_PERIOD / 2 - 2e-12), START)
    assert long_high == pytest.approx(2e-12, abs=0.02e-12)
    assert short_high == pytest.approx(-2e-12, abs=0.02e-12)
    assert abs(phases.duty_error(waves(), START)) < 0.02e-12


@pytest.mark.parametrize("values", [(0.5, -2.0), (-2.0, 0.5)])
def test_worst_seed_either_order(values):
    by_seed = {3: {"figure": values[0]}, 7: {"figure": values[1]}}
    seed, value = phases.worst(by_seed, "figure")
    assert value == -2.0
    assert seed == (7 if values[1] == -2.0 else 3)


def test_worst_rejects_nan_and_nothing():
    with pytest.raises(phases.BenchError):
        phases.worst({1: {"figure": float("nan")}, 2: {"figure": 1.0}}, "figure")
    with pytest.raises(phases.BenchError):
        phases.worst({}, "figure")


@pytest.mark.parametrize("name", ["v(lane2n)", "v(xtop.ckp)", "time"])
def test_missing_wave(name):
    data = waves()
    del data[name]
    with pytest.raises(phases.BenchError):
        phases.seed_figures(data, START)


def test_divider_off_ratio():
    figures = phases.seed_figures(waves(period=PERIOD * 1.2, clock_period=CLOCK_PERIOD), START)
    assert "1/2.400" in figures["stopped"]
    assert "stopped" not in phases.seed_figures(waves(), START)


def test_garbled_and_short_waves():
    data = waves()
    data["v(lane1p)"][100] = np.nan
    with pytest.raises(phases.BenchError):
        phases.seed_figures(data, START)
    with pytest.raises(phases.BenchError):
        phases.seed_figures(waves(), STOP - 0.4e-9)



def test_stopped_lanes():
    flat = waves()
    flat["v(lane0p)"] = flat["v(lane0n)"].copy()
    figures = phases.seed_figures(flat, START)
    assert "lane 0" in figures["stopped"]
    assert "spacing_error_ps" not in figures
    assert figures["duty_error_ps"] == pytest.approx(0, abs=0.02)
    other = waves()
    other["v(lane3p)"] = other["v(lane3n)"].copy()
    assert "lane 3" in phases.seed_figures(other, START)["stopped"]


def seed(spacing, swing, duty, period=333.4):
    return {"spacing_error_ps": spacing, "swing_spread_pct": swing, "duty_error_ps": duty,
            "lane_period_ps": period, "clock_period_ps": period / 2}


@pytest.mark.parametrize("first", [True, False])
def test_summary_picks_worst_in_either_order(first):
    small, large = seed(1.0, 2.0, 0.3, 333.0), seed(2.5, 0.5, -0.9, 335.0)
    by_seed = {4: small, 9: large} if first else {4: large, 9: small}
    result = phases.summary(by_seed)
    assert result["spacing_error_ps"] == 2.5 and result["spacing_seed"] == (9 if first else 4)
    assert result["swing_spread_pct"] == 2.0 and result["swing_seed"] == (4 if first else 9)
    assert result["duty_error_ps"] == 0.9 and result["duty_seed"] == (9 if first else 4)
    assert (result["lane_period_min_ps"], result["lane_period_max_ps"]) == (333.0, 335.0)
    assert result["seeds"] == 2 and result["stopped_seeds"] == 0


def test_summary_with_a_stopped_seed():
    result = phases.summary({1: seed(1.0, 2.0, 0.3), 14: {"stopped": "lane 0 crosses 0 times",
                                                          "duty_error_ps": 0.2}})
    assert "spacing_error_ps" not in result and "swing_spread_pct" not in result
    assert result["duty_error_ps"] == 0.3
    assert result["stopped_seeds"] == 1 and result["first_stopped_seed"] == 14


def test_summary_rejects_a_far_period():
    with pytest.raises(phases.BenchError):
        phases.summary({1: seed(1.0, 2.0, 0.3, 333.4 * 1.03)})


NETLIST = """* two cells
.subckt one vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Nn y a vss vss nmos_slvt l=20n nfin=8
Rl y vss 1k
.ends one
Ntop y a 0 0 nmos_lvt l=20n nfin=1
"""


def test_sigma_of_the_architecture():
    assert phases.vt_sigma(1, 20e-9) == pytest.approx(1.1e-3 / np.sqrt(0.0705 * 0.02), rel=1e-9)
    assert phases.vt_sigma(4, 20e-9) == pytest.approx(phases.vt_sigma(1, 20e-9) / 2, rel=1e-9)


def test_mismatch_lines():
    text, count = phases.with_mismatch(NETLIST, 5)
    lines = text.splitlines()
    rng = np.random.default_rng(5)
    first = rng.normal(0.0, phases.vt_sigma(2, 20e-9))
    second = rng.normal(0.0, phases.vt_sigma(8, 20e-9))
    assert count == 2
    assert lines[2] == f"Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={first:.6e} $ pull-up"
    assert lines[3] == f"Nn y a vss vss nmos_slvt l=20n nfin=8 delvtrand={second:.6e}"
    assert lines[4] == "Rl y vss 1k"
    assert lines[6] == "Ntop y a 0 0 nmos_lvt l=20n nfin=1"
    assert phases.with_mismatch(NETLIST, 5)[0] == text
    assert phases.with_mismatch(NETLIST, 6)[0] != text


@pytest.mark.parametrize("broken", [
    NETLIST.replace(" nfin=8", ""),
    NETLIST.replace("nfin=8", "nfin=8 delvtrand=0.01"),
    NETLIST.replace("l=20n nfin=2", "l={len} nfin=2"),
    NETLIST.replace("nfin=8", "\n+ nfin=8"),
    "* no devices\n.subckt one a y\nRl a y 1k\n.ends\n",
])
def test_mismatch_rejects(broken):
    with pytest.raises(phases.BenchError):
        phases.with_mismatch(broken, 1)


def test_flattened_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "one.sp").write_text(NETLIST)
    top = tmp_path / "top.sp"
    top.write_text(f'* cells\n.include "{tmp_path / "cells" / "one.sp"}"\n.INCLUDE cells/one.sp\n')
    text = phases.flattened(top)
    assert text.count("Nn y a vss vss nmos_slvt") == 2
    assert ".include" not in text.lower()
    assert phases.with_mismatch(text, 1)[1] == 4


def test_flattened_missing_file(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".include gone.sp\n")
    with pytest.raises(phases.BenchError):
        phases.flattened(top)


TOP = """.subckt top vdd vss a y0 y1 y2
Xfirst vdd vss a y0 one
Xsecond vdd vss y0
+ y1 one $ the second stage
Xthird vdd vss y1 y2 one
.ends top
"""


def test_per_instance_draws():
    cells, top = phases.per_instance(NETLIST, TOP)
    names = [line.split()[1] for line in cells.splitlines() if line.startswith(".subckt")]
    assert names == ["one_xfirst", "one_xsecond", "one_xthird"]
    assert top.splitlines()[1] == "Xfirst vdd vss a y0 one_xfirst"
    assert top.splitlines()[3] == "+ y1 one_xsecond $ the second stage"
    assert top.splitlines()[4] == "Xthird vdd vss y1 y2 one_xthird"
    assert cells.splitlines()[-1] == "Ntop y a 0 0 nmos_lvt l=20n nfin=1"

    # each copy draws its own offsets, where one shared definition gave every instance the same
    text, count = phases.with_mismatch(cells, 3)
    assert count == 6
    offsets = [line.split("delvtrand=")[1].split()[0] for line in text.splitlines() if line.startswith("Nn ")]
    assert len(offsets) == 3 and len(set(offsets)) == 3
    assert phases.with_mismatch(NETLIST, 3)[1] == 2


def test_per_instance_keeps_a_single_instance():
    top = "Xonly vdd vss a y one\n"
    assert phases.per_instance(NETLIST, top) == (NETLIST, top)


def test_per_instance_on_the_lanes():
    blocks = ("bias", "dco", "c2d", "cml_div", "cml_buf", "tspc_div", "bbpd")
    netlist = "".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in blocks)
    cells, top = phases.per_instance(netlist, (ROOT / "blocks" / "pll_top.sp").read_text())
    lanes = [line.split()[-1] for line in top.splitlines() if line.startswith("Xlane")]
    assert lanes == [f"cml_buf_xlane{lane}" for lane in range(4)]
    buffer = phases.with_mismatch((ROOT / "blocks" / "cml_buf.sp").read_text(), 1)[1]
    assert phases.with_mismatch(cells, 1)[1] == phases.with_mismatch(netlist, 1)[1] + 3 * buffer
    assert ".subckt cml_buf " not in cells and "Xdiv " in top and top.count(" cml_div\n") == 1


@pytest.mark.parametrize("cells, top", [
    (NETLIST, TOP.replace("y2 one", "y2 two")),
    (NETLIST, TOP.replace("y2 one", "y2 one w=2")),
    (NETLIST.replace("Rl y vss 1k", "Xinner y vss other"), TOP),
    (NETLIST.replace(".ends one\n", ""), TOP),
    (NETLIST.replace(".subckt one vdd vss a y\n", ""), TOP),
])
def test_per_instance_rejects(cells, top):
    with pytest.raises(phases.BenchError):
        phases.per_instance(cells, top)


BIAS_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
en = 6.9999986272e-01
n.xbias.nn1a#di = 8.9698245671e-02
vbn = 3.5449032469e-01
vdd = 7.0000000000e-01
xbias.ng = 3.4617954925e-01
xbias.pg = 3.4633142572e-01
"""


def test_bias_start_nodes():
    nodes = phases.bias_start(BIAS_LOG)
    assert nodes == pytest.approx({"v(xtop.vbn)": 0.35449032469, "v(xtop.xbias.ng)": 0.34617954925,
                                   "v(xtop.xbias.pg)": 0.34633142572}, abs=1e-12)
    deck = phases.run_deck(nodes)
    assert deck.startswith(".ic v(xtop.vbn)=0.35449 v(xtop.xbias.ng)=0.34618 v(xtop.xbias.pg)=0.346331\n")
    analysis = deck.splitlines()[1].split()
    assert analysis[0] == ".tran"
    assert float(analysis[2]) == pytest.approx(phases.stop_time(), rel=1e-5)
    assert float(analysis[3]) == pytest.approx(phases.SETTLE - 2 * phases.STEP, rel=1e-5)


@pytest.mark.parametrize("log", [
    BIAS_LOG.replace("vbn = 3.5449032469e-01\n", ""),
    BIAS_LOG.replace("xbias.ng = 3.4617954925e-01\nxbias.pg = 3.4633142572e-01\n", ""),
    BIAS_LOG + "vbn = 3.5e-01\n",
    BIAS_LOG.replace("vbn = 3.5449032469e-01", "vbn = 9.1e-01"),
    BIAS_LOG.replace("xbias.pg = 3.4633142572e-01", "xbias.pg = nan"),
    "",
])
def test_bias_start_rejects(log):
    with pytest.raises(phases.BenchError):
        phases.bias_start(log)


def ring(band, crossing=35.4, slope=0.0268):
    """A band law whose period is linear in the band and crosses 6 GHz at crossing."""
    return 6.0e9 * (1 + slope * crossing) / (1 + slope * band)


def counted(law):
    asked = []

    def measure(bands):
        asked.extend(band for band in bands if band not in asked)
        return {band: law(band) for band in asked}
    return measure, asked


@pytest.mark.parametrize("crossing, nearest", [(35.4, 35), (35.7, 36), (15.4, 15), (95.4, 95), (0.2, 0), (126.9, 127)])
@pytest.mark.parametrize("slope", [0.02, 0.0268, 0.035])
def test_nearest_band_by_secant(crossing, nearest, slope):
    measure, asked = counted(lambda band: ring(band, crossing, slope))
    assert phases.nearest_band(measure, 32) == nearest
    assert len(asked) <= (3 if slope == 0.0268 else 5)


@pytest.mark.parametrize("crossing, path", [(87.4, [32, 79, 87, 88]), (87.6, [32, 79, 88, 87]),
                                            (20.3, [32, 22, 20, 21]), (20.7, [32, 22, 21, 20])])
def test_nearest_band_skips_the_neighbour_of_a_far_estimate(crossing, path):
    # a slope of 0.02 puts the one-point estimate 8 bands short at 87 and 2 past at 20
    measure, asked = counted(lambda band: ring(band, crossing, 0.02))
    assert phases.nearest_band(measure, 32) == round(crossing)
    assert asked == path


@pytest.mark.parametrize("bad", [0.0, -6.0e9, float("nan")])
def test_nearest_band_rejects_a_garbled_point(bad):
    law = lambda band: bad if band == 87 else ring(band, 87.4, 0.02)
    measure, _ = counted(law)
    with pytest.raises(phases.BenchError):
        phases.nearest_band(measure, 32)


def test_nearest_band_picks_the_nearer_side():
    # 6 GHz a quarter and three quarters of a band step below band 50
    for fraction, nearest in ((0.25, 50), (0.75, 51)):
        law = lambda band: 6.0e9 * (1 + 0.0268 * (50 + fraction)) / (1 + 0.0268 * band)
        measure, _ = counted(law)
        assert phases.nearest_band(measure, 32) == nearest


def test_nearest_band_bent_law():
    # a period that bends at the fast end of the bank still closes on its bracket
    law = lambda band: 1 / (1 / 12e9 + 2.2e-12 * band + 0.004e-12 * band ** 2)
    measure, asked = counted(law)
    band = phases.nearest_band(measure, 32)
    assert law(band - 1) > 6.0e9 > law(band + 1)
    assert len(asked) <= 8


@pytest.mark.parametrize("law", [lambda band: ring(band, -0.3), lambda band: ring(band, 127.4),
                                 lambda band: 0.5 * ring(band), lambda band: 3.0 * ring(band)])
def test_nearest_band_out_of_range(law):
    measure, _ = counted(law)
    with pytest.raises(phases.BenchError, match="no band brackets"):
        phases.nearest_band(measure, 32)


def test_period_estimate():
    points = {30: ring(30), 40: ring(40)}
    assert phases.period_estimate(points) == pytest.approx(35.4, abs=1e-6)
    assert phases.period_estimate({32: ring(32)}) == pytest.approx(35.4, abs=1e-6)
    with pytest.raises(phases.BenchError):
        phases.period_estimate({30: ring(40), 40: ring(30)})
    with pytest.raises(phases.BenchError):
        phases.period_estimate({})


@pytest.mark.parametrize("slow", [1.0, 1.0026, 1.015])
def test_a_slow_deck_keeps_its_last_rise(slow):
    # every lane rises just before the settling ends, so its third rise after it comes three
    # periods later; with a lane period of 334.2 ps (seed 5 at tt) a run of three nominal lane
    # periods ended before it
    period = phases.LANE_PERIOD * slow
    time = np.arange(0.0, phases.stop_time(), STEP)
    result = {"time": time}
    for lane in range(4):
        rises = phases.SETTLE - 1e-12 + period * np.arange(-4, 6)
        wave = 2 * square(time, rises, period / 2, ramp=5e-12) - 1
        result[f"v(lane{lane}p)"] = 0.45 + 0.075 * wave
        result[f"v(lane{lane}n)"] = 0.45 - 0.075 * wave
    _, _, rises = phases.lane_cycles(result, phases.SETTLE)
    assert len(rises) >= phases.MIN_CYCLES + 1
    last = phases.SETTLE - 1e-12 + (phases.MIN_CYCLES + 1) * period
    assert (last > phases.SETTLE + (phases.MIN_CYCLES + 1) * phases.LANE_PERIOD) == (slow > 1.001)


def test_dco_code_sizes_the_first_run_below_the_law(monkeypatch):
    asked = []

    def run_point(header, netlist, folder, band, fine, temperature, guess, step=None):
        asked.append((band, fine, guess, step))
        return {"f": ring(band, 17.3) * (1 + 2e-4 * (fine - 256)), "cpu_s": 1.0}

    monkeypatch.setattr(phases.dco_points, "run_point", run_point)
    band, fine, estimate, cpu, runs = phases.dco_code("hdr", "net", "dco", 1)
    assert asked[0] == (32, 256, pytest.approx(0.75 * 11.2e9 / (1 + 0.0268 * 32), rel=1e-12), phases.SEARCH_STEP)
    assert [entry[0] for entry in asked] == [32, 17, 18, 17, 17]
    # later runs are sized on the nearest band measured, and the fine pair on the band itself
    assert asked[1][2] == pytest.approx(ring(32, 17.3) * (1 + 0.0268 * 32) / (1 + 0.0268 * 17), rel=1e-12)
    assert [entry[1:3] for entry in asked[3:]] == [(128, ring(17, 17.3)), (384, ring(17, 17.3))]
    assert (band, runs, cpu) == (17, 5, 5.0)
    assert fine == round(256 + (6.0e9 / ring(17, 17.3) - 1) / 2e-4)


def fake_bench(tmp_path, monkeypatch, nominal_waves):
    """The bench on two seeds with the ngspice runs replaced: every seed's lanes run 1 ps late on
    lane 2, and the run with no mismatch gives nominal_waves."""
    header, netlist, top = tmp_path / "hdr.sp", tmp_path / "cells.sp", tmp_path / "top.sp"
    header.write_text("* corner\n")
    netlist.write_text(NETLIST)
    top.write_text(TOP)
    monkeypatch.setattr(phases.kitcells, "extract", lambda cells: "* kit\n")

    def run_seed(folder):
        mismatched = "delvtrand" in (folder / "cells.sp").read_text()
        data = waves(offsets=(0.0, 0.0, 1e-12, 0.0)) if mismatched else nominal_waves
        return data, 0.35, 2.0

    monkeypatch.setattr(phases, "run_seed", run_seed)
    return phases.bench(header, netlist, tmp_path / "run", 1, band=40, fine=200, seeds=[1, 2], top=top)


@pytest.mark.parametrize("late", [0.4e-12, -0.7e-12])
def test_systematic_spacing_from_the_run_without_mismatch(tmp_path, monkeypatch, late):
    figures, stopped = fake_bench(tmp_path, monkeypatch, waves(offsets=(0.0, late, 0.0, 0.0)))
    assert figures["systematic_spacing_ps"] == pytest.approx(abs(late) * 1e12, abs=0.02)
    assert figures["spacing_error_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["cpu_s"] == pytest.approx(6.0)
    assert not stopped
    assert "delvtrand" not in (tmp_path / "run" / "nominal" / "cells.sp").read_text()
    assert "delvtrand" in (tmp_path / "run" / "seed02" / "cells.sp").read_text()
    assert "one_xthird" in (tmp_path / "run" / "seed02" / "top.sp").read_text()
    assert figures["devices"] == 6


def test_systematic_spacing_fails_on_a_stopped_run(tmp_path, monkeypatch):
    flat = waves()
    flat["v(lane1p)"] = flat["v(lane1n)"].copy()
    with pytest.raises(phases.BenchError, match="no mismatch stopped"):
        fake_bench(tmp_path, monkeypatch, flat)


def test_systematic_spacing_fails_on_garbled_waves(tmp_path, monkeypatch):
    garbled = waves()
    garbled["v(lane3n)"][200] = np.nan
    with pytest.raises(phases.BenchError):
        fake_bench(tmp_path, monkeypatch, garbled)
    del garbled["v(lane3n)"]
    with pytest.raises(phases.BenchError):
        fake_bench(tmp_path, monkeypatch, garbled)


@pytest.mark.parametrize("nominal", [{}, {"clock_period_ps": 166.7}, {"clock_period_ps": 140.0, "spacing_error_ps": 0.1},
                                     {"clock_period_ps": 166.7, "spacing_error_ps": float("nan")},
                                     {"clock_period_ps": float("nan"), "spacing_error_ps": 0.1}])
def test_systematic_spacing_rejects(nominal):
    with pytest.raises(phases.BenchError):
        phases.systematic_spacing(nominal)
