import importlib.util
import json
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow/flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)
FlowError = flow_bench.FlowError


# detailed router's report and log

DRC = """violation type: Short
	srcs: net1043 net2210
	congestion information: 
	bbox = ( 12.204, 30.15 ) - ( 12.276, 30.168 ) on Layer M2
violation type: EOL
	srcs: net77
	bbox = ( 4.5, 8.1 ) - ( 4.56, 8.118 ) on Layer M3
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_drc_report_counts_violations():
    assert flow_bench.parse_drc_report(DRC) == 2
    assert flow_bench.parse_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_drc_report("violations: none found\n")


def test_route_log_takes_the_last_iteration():
    assert flow_bench.parse_route_log(ROUTE_LOG) == 0
    assert flow_bench.parse_route_log(ROUTE_LOG.replace("= 0.", "= 7.")) == 7


@pytest.mark.parametrize("change", [
    lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if "violations" not in line) + "\n",
    lambda text: "",
])
def test_unfinished_route_log_fails(change):
    with pytest.raises(FlowError):
        flow_bench.parse_route_log(change(ROUTE_LOG))


# slack of each corner

SLACK = """time unit ps
slow setup 12.5
slow hold -31.25
fast setup 1450.0
fast hold 8.75
"""


def test_corner_slack_in_ns():
    slacks = flow_bench.parse_corner_slack(SLACK)
    assert slacks["slow"] == {"setup": pytest.approx(0.0125), "hold": pytest.approx(-0.03125)}
    assert slacks["fast"]["setup"] == pytest.approx(1.45)


def test_corner_slack_in_ns_units():
    slacks = flow_bench.parse_corner_slack(SLACK.replace("time unit ps", "time unit ns"))
    assert slacks["slow"]["setup"] == pytest.approx(12.5)


def test_worst_takes_the_smaller_check_in_either_order():
    # hold worst at slow, setup worst at fast
    worst = flow_bench.worst_slacks(flow_bench.parse_corner_slack(SLACK))
    assert worst == {"slow": pytest.approx(-0.03125), "fast": pytest.approx(0.00875)}
    swapped = SLACK.replace("slow setup 12.5", "slow setup -40.0").replace("fast hold 8.75", "fast hold 2000")
    worst = flow_bench.worst_slacks(flow_bench.parse_corner_slack(swapped))
    assert worst == {"slow": pytest.approx(-0.04), "fast": pytest.approx(1.45)}


def test_corners_keep_their_own_slack_in_either_order():
    lines = SLACK.splitlines()
    reordered = "\n".join([lines[0], *lines[3:], *lines[1:3]]) + "\n"
    assert flow_bench.worst_slacks(flow_bench.parse_corner_slack(reordered)) == \
        flow_bench.worst_slacks(flow_bench.parse_corner_slack(SLACK))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("time unit ps\n", ""),
    lambda text: text.replace("time unit ps", "time unit furlongs"),
    lambda text: text.replace("fast hold 8.75\n", ""),
    lambda text: text.replace("slow setup 12.5", "slow setup 1.2.5"),
    lambda text: text.replace("slow setup 12.5", "slow setup INF"),
    lambda text: text + "slow hold 3.0\n",
    lambda text: text.replace("fast setup 1450.0", "fast setup 1e+30"),
    lambda text: "",
])
def test_garbled_slack_report_fails(change):
    with pytest.raises(FlowError):
        flow_bench.parse_corner_slack(change(SLACK))


# synthesis-stage timing and its bound

def synthesis_report(slow_setup, fast_setup, unit="ps"):
    return (f"time unit {unit}\nslow setup {slow_setup}\nslow hold 36.4\n"
            f"fast setup {fast_setup}\nfast hold 9.3\n")


# clean netlist and the sdc_units fault on commit d2e370d
CLEAN_SYNTHESIS = synthesis_report(109.100060, 390.231628)
FAULT_SYNTHESIS = synthesis_report(-2070.097168, -1226.151978)


def stops(text):
    return flow_bench.stops_after_synthesis(flow_bench.parse_corner_slack(text))


def test_bound_is_a_quarter_of_the_fcnt_period():
    assert flow_bench.SETUP_BOUND_NS == pytest.approx(-0.6667 / 4, rel=1e-3)


def test_clean_netlist_goes_on_and_the_fault_stops():
    assert not stops(CLEAN_SYNTHESIS)
    assert stops(FAULT_SYNTHESIS)


@pytest.mark.parametrize("slow, fast, stopped", [
    (-250, 390, True), (390, -250, True),
    (-100, 390, False), (390, -100, False),
    (-168, -166, True), (-166, -168, True),
    (-166, -166, False), (200, 200, False), (-200, -200, True),
])
def test_worst_setup_of_either_corner_against_the_bound(slow, fast, stopped):
    assert stops(synthesis_report(slow, fast)) is stopped


def test_bound_in_the_report_unit():
    assert stops(synthesis_report(-0.2, 0.39, unit="ns"))
    assert not stops(synthesis_report(-0.1, 0.39, unit="ns"))


def test_hold_does_not_stop_the_flow():
    text = CLEAN_SYNTHESIS.replace("slow hold 36.4", "slow hold -400")
    assert not stops(text)
    assert flow_bench.worst_slacks(flow_bench.parse_corner_slack(text))["slow"] == pytest.approx(-0.4)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("slow setup -2070.097168\n", ""),
    lambda text: text.replace("fast setup -1226.151978", "fast setup -12.26.15"),
    lambda text: text.replace("time unit ps\n", ""),
])
def test_garbled_synthesis_report_fails(change):
    with pytest.raises(FlowError):
        stops(change(FAULT_SYNTHESIS))


# flow settings and the synthesis run of sta

PRINTED = """make: some unrelated line
SDC_FILE: /work/flow/constraint.sdc
SLOW_LIB_FILES: /lib/a_SS.lib.gz /lib/b_SS.lib
FAST_LIB_FILES: /lib/a_FF.lib.gz  /lib/b_FF.lib 
"""


def test_printed_settings():
    values = flow_bench.parse_printed(PRINTED, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE"])
    assert values == {"SLOW_LIB_FILES": ["/lib/a_SS.lib.gz", "/lib/b_SS.lib"],
                      "FAST_LIB_FILES": ["/lib/a_FF.lib.gz", "/lib/b_FF.lib"],
                      "SDC_FILE": ["/work/flow/constraint.sdc"]}


@pytest.mark.parametrize("text", [
    PRINTED.replace("FAST_LIB_FILES", "FAST_LIBS"),
    PRINTED.replace("/lib/a_FF.lib.gz  /lib/b_FF.lib ", ""),
    PRINTED + "SLOW_LIB_FILES: /lib/c.lib\n",
    "",
])
def test_missing_printed_setting_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_printed(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def synthesised_folder(tmp_path, monkeypatch, report, exit_code=0, netlist=True):
    """A work folder with a synthesised netlist, and an sta that writes report (None: nothing)."""
    folders = flow_bench.stage_dirs(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    if netlist:
        (folders["results"] / flow_bench.SYNTHESIS_NETLIST).write_text("module x; endmodule\n")
    settings = {}
    for name in ("SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"):
        file = tmp_path / name.lower()
        file.write_text("x")
        settings[name] = [str(file)]
    monkeypatch.setattr(flow_bench, "flow_settings", lambda work, names: {name: settings[name] for name in names})
    runs = []

    def sta(argv, env, **options):
        runs.append(env)
        if report is not None:
            Path(env["REPORT"]).write_text(report)
        return subprocess.CompletedProcess(argv, exit_code)

    monkeypatch.setattr(flow_bench.subprocess, "run", sta)
    return tmp_path, runs


def test_synthesis_timing_reads_the_report_sta_writes(tmp_path, monkeypatch):
    work, runs = synthesised_folder(tmp_path, monkeypatch, FAULT_SYNTHESIS)
    slacks = flow_bench.time_synthesis(work, time.time() + 60)
    assert slacks["slow"]["setup"] == pytest.approx(-2.070097168)
    assert slacks["fast"]["setup"] == pytest.approx(-1.226151978)
    assert runs[0]["CORNERS"] == "slow fast" and runs[0]["SLOW_LIB_FILES"].endswith("slow_lib_files")
    assert runs[0]["FAST_LIB_FILES"].endswith("fast_lib_files")


@pytest.mark.parametrize("report, exit_code, netlist", [
    (None, 0, True), ("", 0, True), ("time unit ps\nslow setup 1\n", 0, True),
    (CLEAN_SYNTHESIS, 1, True), (CLEAN_SYNTHESIS, 0, False),
])
def test_failed_synthesis_timing_fails(tmp_path, monkeypatch, report, exit_code, netlist):
    work, runs = synthesised_folder(tmp_path, monkeypatch, report, exit_code, netlist)
    with pytest.raises(FlowError):
        flow_bench.time_synthesis(work, time.time() + 60)


def test_stale_synthesis_report_is_not_read(tmp_path, monkeypatch):
    work, runs = synthesised_folder(tmp_path, monkeypatch, None)
    (flow_bench.stage_dirs(work)["reports"] / flow_bench.SYNTHESIS_REPORT).write_text(CLEAN_SYNTHESIS)
    with pytest.raises(FlowError):
        flow_bench.time_synthesis(work, time.time() + 60)


# staged run

@pytest.mark.parametrize("report, stage, targets", [
    (CLEAN_SYNTHESIS, "routed", [["synth"], ["finish"]]),
    (FAULT_SYNTHESIS, "synthesis", [["synth"]]),
])
def test_flow_stops_after_synthesis_only_below_the_bound(tmp_path, monkeypatch, report, stage, targets):
    made = []
    monkeypatch.setattr(flow_bench, "run_make", lambda work, names, log, deadline: made.append(names))
    monkeypatch.setattr(flow_bench, "time_synthesis",
                        lambda work, deadline: flow_bench.parse_corner_slack(report))
    record = flow_bench.run_flow(tmp_path / "work")
    assert record["stage"] == stage and made == targets


# figures from a routed or a stopped result

def routed_folder(tmp_path, drc=DRC, log=ROUTE_LOG.replace("= 0.", "= 2."), slack=SLACK,
                  synthesis=CLEAN_SYNTHESIS):
    folders = flow_bench.stage_dirs(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        (folders["results"] / name).write_text("x")
    for folder, name, text in (("reports", "5_route_drc.rpt", drc), ("logs", "5_2_route.log", log),
                               ("reports", "6_corner_slack.rpt", slack),
                               ("reports", flow_bench.SYNTHESIS_REPORT, synthesis)):
        if text is not None:
            (folders[folder] / name).write_text(text)
    return tmp_path


def stopped_folder(tmp_path, synthesis=FAULT_SYNTHESIS):
    folders = flow_bench.stage_dirs(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    if synthesis is not None:
        (folders["reports"] / flow_bench.SYNTHESIS_REPORT).write_text(synthesis)
    return tmp_path


def test_figures(tmp_path):
    values = flow_bench.figures(routed_folder(tmp_path), "routed")
    assert values == {"drc_violations": 2, "slow_slack_ns": pytest.approx(-0.03125),
                      "fast_slack_ns": pytest.approx(0.00875),
                      "synthesis_slow_setup_ns": pytest.approx(0.1091),
                      "synthesis_fast_setup_ns": pytest.approx(0.390231628)}


def test_figures_of_a_stopped_flow(tmp_path):
    values = flow_bench.figures(stopped_folder(tmp_path), "synthesis")
    assert "drc_violations" not in values
    assert values["slow_slack_ns"] == pytest.approx(-2.070097168)
    assert values["fast_slack_ns"] == pytest.approx(-1.226151978)


@pytest.mark.parametrize("synthesis", [None, "", CLEAN_SYNTHESIS])
def test_stopped_flow_without_a_failing_report_fails(tmp_path, synthesis):
    with pytest.raises(FlowError):
        flow_bench.figures(stopped_folder(tmp_path, synthesis), "synthesis")


@pytest.mark.parametrize("files", [{"drc": None}, {"log": None}, {"slack": None}, {"drc": ""},
                                   {"synthesis": None}])
def test_missing_or_disagreeing_report_fails(tmp_path, files):
    with pytest.raises(FlowError):
        flow_bench.figures(routed_folder(tmp_path, **files), "routed")


def test_missing_result_fails(tmp_path):
    work = routed_folder(tmp_path)
    (flow_bench.stage_dirs(work)["results"] / "6_final.spef").unlink()
    with pytest.raises(FlowError, match="spef"):
        flow_bench.figures(work, "routed")


def test_unknown_stage_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.figures(routed_folder(tmp_path), "placed")


def test_bench_prints_no_violation_count_after_a_stop(tmp_path, monkeypatch, capsys):
    work = stopped_folder(tmp_path / "work")
    record = {"stage": "synthesis", "cpu_s": 40.0, "wall_s": 45.0, "reused": False}
    monkeypatch.setattr(flow_bench, "kept_result", lambda build: (work, record))
    monkeypatch.setattr("sys.argv", ["flow_bench.py", "--dir", str(tmp_path / "bench")])
    assert flow_bench.main() == 0
    printed = capsys.readouterr().out
    assert "drc_violations" not in printed and "synthesised netlist" in printed
    assert "slow_slack_ns = -2.0701" in printed and "fast_slack_ns = -1.22615" in printed


# kept result

def fake_flow(monkeypatch, record):
    """The flow replaced by one that makes its folder and returns record; the folders it ran in."""
    runs = []

    def run(work):
        runs.append(work)
        work.mkdir(parents=True)
        return dict(record)

    monkeypatch.setattr(flow_bench, "input_key", lambda: "0123abcd")
    monkeypatch.setattr(flow_bench, "run_flow", run)
    return runs


def test_routed_result_is_built_once(tmp_path, monkeypatch):
    runs = fake_flow(monkeypatch, {"stage": "routed", "cpu_s": 12.0, "wall_s": 7.0})
    first, record = flow_bench.routed(tmp_path)
    assert not record["reused"] and first == tmp_path / "0123abcd"
    second, record = flow_bench.routed(tmp_path)
    assert record["reused"] and record["cpu_s"] == 12.0 and second == first
    assert len(runs) == 1
    assert json.loads((first / "record.json").read_text()) == {"stage": "routed", "cpu_s": 12.0, "wall_s": 7.0}


def test_stopped_flow_is_kept_but_not_routed(tmp_path, monkeypatch):
    runs = fake_flow(monkeypatch, {"stage": "synthesis", "cpu_s": 40.0, "wall_s": 45.0})
    work, record = flow_bench.kept_result(tmp_path)
    assert record["stage"] == "synthesis"
    with pytest.raises(FlowError, match="stopped after synthesis"):
        flow_bench.routed(tmp_path)
    assert len(runs) == 1


def test_record_without_a_stage_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "input_key", lambda: "0123abcd")
    (tmp_path / "0123abcd").mkdir()
    (tmp_path / "0123abcd" / "record.json").write_text(json.dumps({"cpu_s": 12.0, "wall_s": 7.0}))
    with pytest.raises(FlowError):
        flow_bench.kept_result(tmp_path)


def test_failed_flow_keeps_no_record(tmp_path, monkeypatch):
    def run(work):
        work.mkdir(parents=True)
        raise FlowError("the flow failed (exit 2)")

    monkeypatch.setattr(flow_bench, "input_key", lambda: "0123abcd")
    monkeypatch.setattr(flow_bench, "run_flow", run)
    with pytest.raises(FlowError):
        flow_bench.routed(tmp_path)
    assert not (tmp_path / "0123abcd" / "record.json").exists()
