import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "cml_div"))

import headroom  # noqa: E402
import junctions  # noqa: E402

PERIOD = 2 / headroom.CLOCK_HZ


def cycles(count=headroom.CYCLES):
    return [(k * PERIOD, (k + 1) * PERIOD) for k in range(count)]


def device(vds, vdsat, ids=None, vov=None):
    time = np.linspace(0, headroom.CYCLES * PERIOD, 4001)
    phase = 2 * np.pi * time / PERIOD
    waves = {"vds": vds(phase), "vdsat": vdsat(phase) + 0 * time,
             "ids": (ids(phase) if ids else 1e-4 + 0 * time),
             "vov": (vov(phase) if vov else 0.1 + 0 * time)}
    return time, waves


def write_raw(path, waves, cut=0):
    names = list(waves)
    points = len(waves[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([waves[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data[:len(data) - cut])


# margin reader

def test_margin_is_vds_less_vdsat_at_its_least():
    # vds dips to 150 mV at mid-cycle over a 100 mV vdsat, so the margin is 50 mV there;
    # twice the margin or vdsat less vds would read 100 mV or -150 mV
    time, waves = device(lambda p: 0.2 + 0.05 * np.cos(p), lambda p: 0.1)
    figures = headroom.device_margin(time, waves, cycles())
    assert figures["margin_mv"] == pytest.approx(50, abs=0.01)
    assert figures["vds_mv"] == pytest.approx(150, abs=0.01)
    assert figures["vdsat_mv"] == pytest.approx(100, abs=0.01)
    assert (figures["time_ns"] * 1e-9 / PERIOD) % 1 == pytest.approx(0.5, abs=1e-3)
    assert figures["spread_mv"] == pytest.approx(0, abs=0.01)


def test_margin_follows_a_moving_vdsat():
    # vds flat at 200 mV and vdsat peaking at 180 mV leaves 20 mV
    time, waves = device(lambda p: 0.2 + 0 * p, lambda p: 0.14 + 0.04 * np.cos(p))
    figures = headroom.device_margin(time, waves, cycles())
    assert figures["margin_mv"] == pytest.approx(20, abs=0.01)
    assert figures["vdsat_mv"] == pytest.approx(180, abs=0.01)


def test_margin_while_conducting_leaves_out_the_off_half():
    # the device carries current where cos(p) >= 0, so its least margin while on is at
    # cos(p) = 0, 100 mV, while the whole cycle dips to 50 mV
    time, waves = device(lambda p: 0.2 + 0.05 * np.cos(p), lambda p: 0.1,
                         ids=lambda p: 1e-4 * (1 + np.cos(p)))
    figures = headroom.device_margin(time, waves, cycles())
    assert figures["margin_mv"] == pytest.approx(50, abs=0.01)
    assert figures["on"]["margin_mv"] == pytest.approx(100, abs=0.1)


def test_margin_keeps_the_worst_cycle():
    time, waves = device(lambda p: 0.2 + 0.05 * np.cos(p), lambda p: 0.1)
    waves["vds"] = waves["vds"] - 0.004 * (time > 2 * PERIOD)
    figures = headroom.device_margin(time, waves, cycles())
    assert figures["margin_mv"] == pytest.approx(46, abs=0.01)
    assert figures["spread_mv"] == pytest.approx(4, abs=0.01)


def test_margin_that_drifts_is_not_steady():
    time, waves = device(lambda p: 0.2 + 0.05 * np.cos(p), lambda p: 0.1)
    waves["vds"] = waves["vds"] - 0.01 * time / time[-1]
    with pytest.raises(headroom.BenchError, match="not steady"):
        headroom.device_margin(time, waves, cycles())


def test_margin_refuses_bad_waves():
    time, waves = device(lambda p: 0.2 + 0 * p, lambda p: 0.1)
    waves["vdsat"][100] = np.nan
    with pytest.raises(headroom.BenchError, match="NaN"):
        headroom.device_margin(time, waves, cycles())
    time, waves = device(lambda p: 0.2 + 0 * p, lambda p: 0.1)
    waves["vds"] = waves["vds"][:-1]
    with pytest.raises(headroom.BenchError, match="points"):
        headroom.device_margin(time, waves, cycles())
    time, waves = device(lambda p: 0.2 + 0 * p, lambda p: 0.1, ids=lambda p: 0 * p)
    with pytest.raises(headroom.BenchError, match="no current"):
        headroom.device_margin(time, waves, cycles())


def test_steady_cycles_need_a_divide_by_two():
    time = np.linspace(0, 6 * PERIOD, 6001)
    spans = headroom.steady_cycles(time, np.sin(2 * np.pi * time / PERIOD - 0.3))
    assert len(spans) == headroom.CYCLES
    assert all(end - start == pytest.approx(PERIOD, rel=1e-4) for start, end in spans)
    assert spans[-1][1] < time[-1]
    with pytest.raises(headroom.BenchError, match="not 2"):
        headroom.steady_cycles(time, np.sin(4 * np.pi * time / PERIOD - 0.3))
    with pytest.raises(headroom.BenchError, match="not dividing"):
        headroom.steady_cycles(time, 0.1 + 0 * time)


# worst

def test_worst_in_both_orders():
    low = {"device": "nat", "margin_mv": -3.0}
    high = {"device": "nbt", "margin_mv": 12.0}
    assert headroom.worst([low, high]) is low
    assert headroom.worst([high, low]) is low
    with pytest.raises(headroom.BenchError):
        headroom.worst([])


def test_worst_point_in_both_orders():
    def result(point, margin):
        return {"point": point, "worst": {"device": "nat", "margin_mv": margin, "vds_mv": 180.0,
                                          "vdsat_mv": 180.0 - margin}}
    for results in ([result("tt", 22.0), result("ss", -4.0)], [result("ss", -4.0), result("tt", 22.0)]):
        low, text = headroom.overall(results, "worst")
        assert low["point"] == "ss" and low["margin_mv"] == -4.0
        assert "ss" in text and "-4.0 mV" in text


# ngspice output

def test_log_must_exist_and_finish(tmp_path):
    log = tmp_path / "headroom_tb.log"
    with pytest.raises(headroom.BenchError, match="log"):
        headroom.read_log(log)
    log.write_text("Circuit: cml_div saturation margins\nNo. of Data Rows : 1238\n")
    headroom.read_log(log)
    log.write_text("Circuit: cml_div saturation margins\nInitial Transient Solution\n")
    with pytest.raises(headroom.BenchError, match="finished"):
        headroom.read_log(log)
    log.write_text("Error: no such vector @n.xdiv.nat[vdssat]\nNo. of Data Rows : 1238\n")
    with pytest.raises(headroom.BenchError, match="no such vector"):
        headroom.read_log(log)
    log.write_text("doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 12\n")
    with pytest.raises(headroom.BenchError, match="too small"):
        headroom.read_log(log)


def test_raw_read_and_refused(tmp_path):
    time = np.linspace(0, 1e-9, 200)
    waves = {"time": time, "v(ip)": 0.7 + 0 * time, "v(@n.xdiv.nat[vdssat])": 0.16 + 0 * time}
    raw = tmp_path / "headroom.raw"
    write_raw(raw, waves)
    read = headroom.read_waves(raw, ["v(ip)", "v(@n.xdiv.nat[vdssat])"], 1e-9)
    assert read["v(@n.xdiv.nat[vdssat])"][5] == pytest.approx(0.16)
    with pytest.raises(headroom.BenchError, match="lack"):
        headroom.read_waves(raw, ["v(ip)", "v(@n.xdiv.nbt[vdssat])"], 1e-9)
    with pytest.raises(headroom.BenchError, match="ended"):
        headroom.read_waves(raw, ["v(ip)"], 2e-9)
    write_raw(raw, waves, cut=8)
    with pytest.raises(headroom.BenchError, match="bytes"):
        headroom.read_waves(raw, ["v(ip)"], 1e-9)
    raw.write_bytes(b"\x00\x17garbage")
    with pytest.raises(headroom.BenchError):
        headroom.read_waves(raw, ["v(ip)"], 1e-9)
    raw.unlink()
    with pytest.raises(headroom.BenchError):
        headroom.read_waves(raw, ["v(ip)"], 1e-9)


# deck

def test_divider_devices_of_both_latches():
    devices = headroom.divider_devices((ROOT / "blocks" / "cml_div.sp").read_text())
    roles = {name: role for name, role, *_ in devices}
    assert roles == {"nai1": "input", "nai2": "input", "nah1": "hold", "nah2": "hold",
                     "nac1": "clock", "nac2": "clock", "nat": "tail",
                     "nbi1": "input", "nbi2": "input", "nbh1": "hold", "nbh2": "hold",
                     "nbc1": "clock", "nbc2": "clock", "nbt": "tail"}
    assert ("nat", "tail", "ta", "vbn", "vss") in devices
    with pytest.raises(headroom.BenchError):
        headroom.divider_devices(".subckt cml_div vdd vss vbn\nNat ta vbn vss vss nmos_slvt\n.ends\n")
    with pytest.raises(headroom.BenchError):
        headroom.divider_devices(".subckt c2d vdd vss in ckp ckn\n.ends\n")


def test_probes_name_the_nets_of_the_instance():
    text = (ROOT / "blocks" / "cml_div.sp").read_text()
    deck = (ROOT / "benches" / "cml_div" / headroom.DECK).read_text()
    instance = [line for line in deck.splitlines() if line.startswith("Xdiv ")][0]
    vector = headroom.node_vectors(headroom.subcircuit(text, "cml_div")[0], instance, "xdiv")
    assert vector("vss") is None
    assert vector("ip") == "v(ip)"
    assert vector("ta") == "v(xdiv.ta)"
    vectors = headroom.probes([("xdiv", headroom.divider_devices(text), vector)])
    for name in ("nat", "nbt", "nai1", "nbc2"):
        assert f"@n.xdiv.{name}[vdssat]" in vectors
        assert f"@n.xdiv.{name}[vth]" in vectors
    assert headroom.raw_name("@n.xdiv.nat[ids]") == "i(@n.xdiv.nat[ids])"
    assert headroom.raw_name("@n.xdiv.nat[vdssat]") == "v(@n.xdiv.nat[vdssat])"


def test_lane_tails_of_the_deck():
    text = (ROOT / "blocks" / "cml_buf.sp").read_text()
    deck = (ROOT / "benches" / "cml_div" / headroom.DECK).read_text()
    groups = headroom.lane_tails(text, deck)
    assert [instance for instance, *_ in groups] == ["xbuf0", "xbuf1", "xbuf2", "xbuf3"]
    instance, rows, vector = groups[2]
    assert rows == [("ntail", "tail", "tail", "vbn", "vss", "ntaild"), ("ntail", "top", "tail", "vbn", "tail_1")]
    assert vector("tail") == "v(xbuf2.tail)" and vector("tail_1") == "v(xbuf2.tail_1)"
    assert vector("vbn") == "v(vbn)" and vector("vss") is None
    vectors = headroom.probes(groups)
    assert "v(xbuf3.tail)" in vectors and "v(xbuf3.tail_1)" in vectors
    assert "@n.xbuf1.ntaild[vdssat]" in vectors and "@n.xbuf1.ntail[vdssat]" in vectors
    assert "@n.xbuf0.ntaild[ids]" in vectors and "@n.xbuf0.ntailc[ids]" not in vectors
    assert headroom.device_label("xbuf2", "ntail") == "xbuf2.ntail"
    assert headroom.device_label("xdiv", "nat") == "nat"


BUFFER = """.subckt cml_buf vdd vss vbn inp inn outp outn
Rp vdd outn 1k
Rn vdd outp 1k
Nip outn inp tail vss nmos_rvt l=20n nfin=48
Nin outp inn tail vss nmos_rvt l=20n nfin=48
{tail}
Cw1 tail vss 0.15f
.ends cml_buf
"""
# a three-high stack written out of order, top in the middle
STACK = ("Ntailc tail_2 vbn vss vss nmos_slvt l=20n nfin=72\n"
         "Ntail tail vbn tail_1 vss nmos_slvt l=20n nfin=72 $ top\n"
         "Ntailb tail_1 vbn tail_2 vss nmos_slvt l=20n nfin=72")
SINGLE = "Ntail tail vbn vss vss nmos_slvt l=20n nfin=24"


def test_tail_stack_in_any_order():
    assert headroom.tail_chain([("ntailc", "tail_2", "vbn", "vss"), ("ntail", "tail", "vbn", "tail_1"),
                                ("ntailb", "tail_1", "vbn", "tail_2")]) == \
        [("ntailc", "tail_2", "vbn", "vss"), ("ntailb", "tail_1", "vbn", "tail_2"), ("ntail", "tail", "vbn", "tail_1")]
    deck = "Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf"
    (_, rows, _), = headroom.lane_tails(BUFFER.format(tail=STACK), deck)
    assert rows == [("ntail", "tail", "tail", "vbn", "vss", "ntailc"), ("ntail", "top", "tail", "vbn", "tail_1")]
    (_, rows, _), = headroom.lane_tails(BUFFER.format(tail=SINGLE), deck)
    assert rows == [("ntail", "tail", "tail", "vbn", "vss")]


@pytest.mark.parametrize("tail, problem", [
    (SINGLE + "\nNextra tail vbn vss vss nmos_slvt l=20n nfin=24", "2 devices on vbn with the source on vss"),
    (STACK + "\nNextra tail vbn tail_1 vss nmos_slvt l=20n nfin=72", "2 devices on vbn with the source on tail_1"),
    (STACK.replace("tail_1 vbn tail_2", "tail_1 vbn tail_9"), "0 devices on vbn with the source on tail_2"),
    (STACK.replace("Ntail tail vbn tail_1", "Ntail tail_1 vbn tail"), "0 devices on vbn with the source on tail_1"),
    (STACK.replace("Ntailc tail_2 vbn vss", "Ntailc vss vbn tail_2"), "0 devices on vbn with the source on vss"),
    (SINGLE.replace("tail vbn vss", "vss vbn vss"), "drain on vss"),
    (SINGLE.replace("tail vbn vss", "tail vb vss"), "no device on vbn"),
    ("Ntail tail vbn", "garbled"),
])
def test_lane_tails_refuse_a_tail_that_is_not_one_stack(tail, problem):
    with pytest.raises(headroom.BenchError, match=problem):
        headroom.lane_tails(BUFFER.format(tail=tail), "Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf")


def test_lane_tails_refuse_a_garbled_deck():
    text = (ROOT / "blocks" / "cml_buf.sp").read_text()
    deck = (ROOT / "benches" / "cml_div" / headroom.DECK).read_text()
    with pytest.raises(headroom.BenchError, match="no cml_buf lane"):
        headroom.lane_tails(text, deck.replace(" cml_buf\n", " cml_div_buf\n"))
    with pytest.raises(headroom.BenchError, match="nets for"):
        headroom.lane_tails(text, deck.replace("Xbuf1 vdd 0 vbn qp qn", "Xbuf1 vdd 0 vbn qp"))
    with pytest.raises(headroom.BenchError, match="no subcircuit"):
        headroom.lane_tails(text.replace("cml_buf", "cml_amp"), deck)


def lane_waves(vds_mv, stack=True):
    """Waves of a dividing i and one lane tail a lane. The tail node dips 50 mV below its mean.
    A stack's middle node sits at a flat 100 mV, its bottom device reads 120 mV of vdssat and
    250 mV of vth and its top device 60 mV and 270 mV, so the stack's margin is the mean less
    170 mV and the top's the mean less 210 mV. A single device reads 100 mV and 250 mV, so its
    margin is the mean less 150 mV."""
    time = np.linspace(0, 6 * PERIOD, 6001)
    phase = 2 * np.pi * time / PERIOD
    waves = {"time": time, "v(ip)": 0.5 + 0.15 * np.sin(phase - 0.3), "v(in)": 0.5 - 0.15 * np.sin(phase - 0.3),
             "v(vbn)": 0.36 + 0 * time}
    outputs = {"ntailc": (0.12, 0.25), "ntail": (0.06, 0.27)} if stack else {"ntail": (0.1, 0.25)}
    for lane, mean in enumerate(vds_mv):
        waves[f"v(xbuf{lane}.tail)"] = mean * 1e-3 + 0.05 * np.cos(phase)
        if stack:
            waves[f"v(xbuf{lane}.tail_1)"] = 0.1 + 0 * time
        for device, (vdsat, vth) in outputs.items():
            waves[f"v(@n.xbuf{lane}.{device}[vdssat])"] = vdsat + 0 * time
            waves[f"v(@n.xbuf{lane}.{device}[vth])"] = vth + 0 * time
            waves[f"i(@n.xbuf{lane}.{device}[ids])"] = 3e-4 + 0 * time
    return waves


def lane_groups(count, stack=True):
    text = BUFFER.format(tail=STACK if stack else SINGLE)
    deck = "\n".join(f"Xbuf{lane} vdd 0 vbn ip in l{lane}p l{lane}n cml_buf" for lane in range(count))
    return headroom.lane_tails(text, deck)


def test_lane_tail_margin_known_answer():
    # 220 mV mean less the 50 mV dip over 100 mV vdsat leaves 70 mV, vgs - vth 110 mV
    figures = headroom.point_figures(lane_waves([220], stack=False), lane_groups(1, stack=False))
    row, = figures["rows"]
    assert row["device"] == "xbuf0.ntail" and row["role"] == "tail"
    assert row["margin_mv"] == pytest.approx(70, abs=0.01)
    assert row["vds_mv"] == pytest.approx(170, abs=0.01)
    assert row["vov_mv"] == pytest.approx(110, abs=0.01)
    assert figures["vbn_mv"] == pytest.approx(360, abs=0.01)


def test_stacked_lane_tail_margin_known_answer():
    # the stack: 170 mV from the tail node to vss over the bottom's 120 mV leaves 50 mV, vgs - vth
    # 110 mV; the top: 70 mV over its own 60 mV leaves 10 mV, vgs - vth 360 - 100 - 270 = -10 mV
    figures = headroom.point_figures(lane_waves([220]), lane_groups(1))
    stack, top = figures["rows"]
    assert stack["device"] == top["device"] == "xbuf0.ntail"
    assert (stack["role"], top["role"]) == ("tail", "top")
    assert stack["margin_mv"] == pytest.approx(50, abs=0.01)
    assert stack["vds_mv"] == pytest.approx(170, abs=0.01) and stack["vdsat_mv"] == pytest.approx(120, abs=0.01)
    assert stack["vov_mv"] == pytest.approx(110, abs=0.01)
    assert top["margin_mv"] == pytest.approx(10, abs=0.01)
    assert top["vds_mv"] == pytest.approx(70, abs=0.01) and top["vdsat_mv"] == pytest.approx(60, abs=0.01)
    assert top["vov_mv"] == pytest.approx(-10, abs=0.01)


def test_lane_tail_worst_in_both_orders():
    for order in ([230, 190], [190, 230]):
        figures = headroom.point_figures(lane_waves(order), lane_groups(2))
        low = headroom.worst([row for row in figures["rows"] if row["role"] == "tail"])
        assert low["device"] == f"xbuf{order.index(190)}.ntail" and low["role"] == "tail"
        assert low["margin_mv"] == pytest.approx(20, abs=0.01)
        assert figures["worst"]["role"] == "top" and figures["worst"]["margin_mv"] == pytest.approx(-20, abs=0.01)


def test_lane_tail_missing_wave_fails():
    waves = lane_waves([220, 220])
    del waves["v(@n.xbuf1.ntailc[vdssat])"]
    with pytest.raises(headroom.BenchError, match="xbuf1.ntail: waves lack"):
        headroom.point_figures(waves, lane_groups(2))
    waves = lane_waves([220])
    del waves["v(xbuf0.tail_1)"]
    with pytest.raises(headroom.BenchError, match="lack v\\(xbuf0.tail_1\\)"):
        headroom.point_figures(waves, lane_groups(1))
    waves = lane_waves([220])
    del waves["v(xbuf0.tail)"]
    with pytest.raises(headroom.BenchError, match="lack v\\(xbuf0.tail\\)"):
        headroom.point_figures(waves, lane_groups(1))


def test_tail_summary_splits_divider_and_lanes_in_both_orders():
    def tail(device, margin):
        return {"device": device, "role": "tail", "margin_mv": margin, "vds_mv": 150.0,
                "vdsat_mv": 150.0 - margin}
    divider = {"point": "ss", "rows": [tail("nat", -44.0), tail("nbt", -49.0),
                                       {**tail("nac2", -190.0), "role": "clock"}]}
    lanes = {"point": "ss_fast_rc", "rows": [tail("xbuf0.ntail", 12.0), tail("xbuf3.ntail", -5.0),
                                             {**tail("xbuf0.ntail", -60.0), "role": "top"}]}
    for results in ([divider, lanes], [lanes, divider]):
        summary = headroom.tail_summary(results)
        assert summary["worst_tail"][0]["device"] == "nbt"
        assert summary["worst_divider_tail"][0]["margin_mv"] == -49.0
        low, text = summary["worst_lane_tail"]
        assert low["device"] == "xbuf3.ntail" and low["point"] == "ss_fast_rc" and low["role"] == "tail"
        assert "-5.0 mV" in text
    with pytest.raises(headroom.BenchError):
        headroom.tail_summary([divider])


def test_kit_cells_carry_the_junction_geometry():
    kit = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nNMM0 Y A VSS VSS nmos_rvt l=20n nfin=3\n" \
          "NMM1 Y A VDD VDD pmos_rvt l=20n nfin=3\n.ENDS\n"
    text = headroom.kit_with_junctions(kit)
    assert junctions.geometry_problems(text) == []
    assert "asej={jarea(3)}" in text
    assert junctions.geometry_problems(kit) != []


def test_written_point_includes_nothing_by_an_absolute_path(tmp_path):
    headroom.write_point(tmp_path / "ss_cold", "ss_cold")
    for deck in (tmp_path / "ss_cold").glob("*.sp"):
        for line in deck.read_text().splitlines():
            if line.lower().startswith(".include"):
                assert not line.split()[1].startswith("/"), f"{deck.name}: {line}"
    header = (tmp_path / "ss_cold" / "hdr.sp").read_text()
    assert ".temp -40" in header and ".param vdd=0.665" in header
    assert "res_scale=1.2" in header and "cap_scale=1.2" in header and "wire_scale=1" in header
