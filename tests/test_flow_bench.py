import importlib.util
import json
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


# figures from a routed result

def routed_folder(tmp_path, drc=DRC, log=ROUTE_LOG.replace("= 0.", "= 2."), slack=SLACK):
    folders = flow_bench.stage_dirs(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        (folders["results"] / name).write_text("x")
    for folder, name, text in (("reports", "5_route_drc.rpt", drc), ("logs", "5_2_route.log", log),
                               ("reports", "6_corner_slack.rpt", slack)):
        if text is not None:
            (folders[folder] / name).write_text(text)
    return tmp_path


def test_figures(tmp_path):
    values = flow_bench.figures(routed_folder(tmp_path))
    assert values == {"drc_violations": 2, "slow_slack_ns": pytest.approx(-0.03125),
                      "fast_slack_ns": pytest.approx(0.00875)}


@pytest.mark.parametrize("files", [{"drc": None}, {"log": None}, {"slack": None}, {"drc": ""}])
def test_missing_or_disagreeing_report_fails(tmp_path, files):
    with pytest.raises(FlowError):
        flow_bench.figures(routed_folder(tmp_path, **files))


def test_missing_result_fails(tmp_path):
    work = routed_folder(tmp_path)
    (flow_bench.stage_dirs(work)["results"] / "6_final.spef").unlink()
    with pytest.raises(FlowError, match="spef"):
        flow_bench.figures(work)


# kept result

def test_routed_result_is_built_once(tmp_path, monkeypatch):
    runs = []

    def run(work):
        runs.append(work)
        work.mkdir(parents=True)
        return {"cpu_s": 12.0, "wall_s": 7.0}

    monkeypatch.setattr(flow_bench, "input_key", lambda: "0123abcd")
    monkeypatch.setattr(flow_bench, "run_flow", run)
    first, record = flow_bench.routed(tmp_path)
    assert not record["reused"] and first == tmp_path / "0123abcd"
    second, record = flow_bench.routed(tmp_path)
    assert record["reused"] and record["cpu_s"] == 12.0 and second == first
    assert len(runs) == 1
    assert json.loads((first / "record.json").read_text()) == {"cpu_s": 12.0, "wall_s": 7.0}


def test_failed_flow_keeps_no_record(tmp_path, monkeypatch):
    def run(work):
        work.mkdir(parents=True)
        raise FlowError("the flow failed (exit 2)")

    monkeypatch.setattr(flow_bench, "input_key", lambda: "0123abcd")
    monkeypatch.setattr(flow_bench, "run_flow", run)
    with pytest.raises(FlowError):
        flow_bench.routed(tmp_path)
    assert not (tmp_path / "0123abcd" / "record.json").exists()
