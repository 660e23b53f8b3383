"""The results tables: figures, margins and the worst point read from a run folder of known
figures, signoff's verdicts copied, and missing or garbled input."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "report"))

import spec_table  # noqa: E402

CONFIG = """
[[bench]]
name = "model"
command = "true"

[[bench]]
name = "flow"
command = "true"
no_corners = "own corners"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 5
max = 10
unit = "MHz"
at = { wire_scale = [1, 2] }

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4.0
unit = "ps"
corners = ["ss"]
at = { wire_scale = [1, 2] }

[[spec]]
name = "slack"
figure = "flow.slow_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
"""


def run_folder(tmp_path, model, flow=None, report=None):
    """A signoff run folder: model = {(corner, wire): {figure: value}}."""
    run = tmp_path / "run"
    for (corner, wire), figures in model.items():
        folder = run / "spec" / "model" / f"{corner}_wire_scale_{wire}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("some text line\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))
    if flow is not None:
        folder = run / "spec" / "flow" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(flow)
    items = report if report is not None else [{"name": "bandwidth", "status": "pass", "text": ""},
                                               {"name": "jitter", "status": "fail", "text": "x"},
                                               {"name": "slack", "status": "pass", "text": ""}]
    run.mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    config = tmp_path / "pll.toml"
    config.write_text(CONFIG)
    return run, config


def by_name(result):
    return {entry["row"]["name"]: entry for entry in result}


def test_margin_is_distance_to_the_nearer_limit_positive_inside():
    row = {"name": "b", "min": 5, "max": 10}
    assert spec_table.margin(row, 7.0) == pytest.approx(2.0)
    assert spec_table.margin(row, 9.5) == pytest.approx(0.5)
    assert spec_table.margin(row, 4.0) == pytest.approx(-1.0)
    assert spec_table.margin({"name": "j", "max": 4.0}, 1.0) == pytest.approx(3.0)
    assert spec_table.margin({"name": "s", "min": 0}, -2.8) == pytest.approx(-2.8)
    with pytest.raises(spec_table.TableError):
        spec_table.margin({"name": "none"}, 1.0)


@pytest.mark.parametrize("order", [(6.5, 9.0), (9.0, 6.5)])
def test_worst_point_in_both_orders(tmp_path, order):
    first, second = order
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": first, "jitter_ps": 1},
                                        ("tt", 2): {"bandwidth_mhz": second, "jitter_ps": 1},
                                        ("ss", 1): {"bandwidth_mhz": 7.5, "jitter_ps": 0.5},
                                        ("ss", 2): {"bandwidth_mhz": 7.5, "jitter_ps": 3.5}})
    rows = by_name(spec_table.table(run, config))
    worst = rows["bandwidth"]["worst"]
    # 9 MHz is 1 MHz inside the top, 6.5 MHz 1.5 MHz inside the bottom
    assert worst["value"] == pytest.approx(9.0)
    assert worst["margin"] == pytest.approx(1.0)
    assert worst["wire_scale"] == (2 if second == 9.0 else 1)
    assert len(rows["bandwidth"]["points"]) == 4
    # the jitter row is at ss only, and its worst is the larger figure
    jitter = rows["jitter"]
    assert [point["corner"] for point in jitter["points"]] == ["ss", "ss"]
    assert jitter["worst"]["value"] == pytest.approx(3.5)
    assert jitter["worst"]["wire_scale"] == 2
    assert jitter["status"] == "fail"


@pytest.mark.parametrize("values", [(5.5, 9.8), (9.8, 5.5)])
def test_worst_picks_the_thinner_side(tmp_path, values):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": values[0]},
                                        ("tt", 2): {"bandwidth_mhz": values[1]}})
    worst = by_name(spec_table.table(run, config))["bandwidth"]["worst"]
    assert worst["value"] == pytest.approx(9.8)
    assert worst["margin"] == pytest.approx(0.2)


def test_a_missing_figure_is_not_printed_never_a_figure(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.0}, ("tt", 2): {"peaking_db": 0.5}})
    entry = by_name(spec_table.table(run, config))["bandwidth"]
    assert entry["missing"] == 1
    assert entry["worst"]["value"] == pytest.approx(7.0)
    assert "(1 not printed)" in spec_table.markdown(spec_table.table(run, config), "a run")
    text = spec_table.rst(spec_table.table(run, config), "a run")
    assert "not printed" in text


def test_no_corner_bench_and_a_negative_slack(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.0}},
                             flow="flow result\nslow_slack_ns = -2.80477\nflow_cpu_s = 1825\n")
    slack = by_name(spec_table.table(run, config))["slack"]
    assert slack["worst"]["corner"] is None
    assert slack["worst"]["margin"] == pytest.approx(-2.80477)


def test_a_garbled_figure_fails(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": "nan"}})
    with pytest.raises(spec_table.TableError):
        spec_table.table(run, config)
    run2, config2 = run_folder(tmp_path / "b", {("tt", 1): {"bandwidth_mhz": "7.0x"}})
    with pytest.raises(spec_table.TableError):
        spec_table.table(run2, config2)


def test_a_missing_or_garbled_report_fails(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.0}})
    (run / "report.json").unlink()
    with pytest.raises(spec_table.TableError):
        spec_table.table(run, config)
    (run / "report.json").write_text("{\"checks\": {}}")
    with pytest.raises(spec_table.TableError):
        spec_table.table(run, config)
    run2, config2 = run_folder(tmp_path / "b", {("tt", 1): {"bandwidth_mhz": 7.0}}, report=[{"name": "x"}])
    with pytest.raises(spec_table.TableError):
        spec_table.table(run2, config2)


def test_cpu_of_each_job(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"blocks_cpu_s": 500, "noise_cpu_s": 100, "model_cpu_s": 25},
                                        ("tt", 2): {"blocks_cpu_s": 400, "noise_cpu_s": 100}},
                             flow="flow_cpu_s = 1825\n")
    jobs = {(bench, key): (total, parts) for bench, key, total, parts in spec_table.job_cpu(run, config)}
    assert jobs[("model", ("tt", None, 1))][0] == pytest.approx(625)
    # a part not printed leaves the total unread, not a smaller figure
    assert jobs[("model", ("tt", None, 2))][0] is None
    assert jobs[("flow", ("tt", None, None))][0] == pytest.approx(1825)
    text = spec_table.cpu_markdown(spec_table.job_cpu(run, config), "a run")
    assert "2 of 3 jobs printed their CPU, 2450 s in all." in text


def test_readme_blocks_are_replaced_once(tmp_path):
    text = f"a\n{spec_table.README_BEGIN}\nold\n{spec_table.README_END}\nb\n"
    new = spec_table.replace_between(text, spec_table.README_BEGIN, spec_table.README_END, "new\n")
    assert new == "a\nnew\nb\n"
    with pytest.raises(spec_table.TableError):
        spec_table.replace_between("a\n", spec_table.README_BEGIN, spec_table.README_END, "new\n")


def test_faults_from_the_report_and_the_patches(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.0}})
    patch = tmp_path / "a.patch"
    patch.write_text("Deliberate test bug, not a design change.\nThe fine bank\ntunes down.\n\n--- a/x\n+++ b/x\n")
    config.write_text(CONFIG + f'\n[[fault]]\nname = "fine_polarity"\npatch = "{patch}"\nfails = "spec:lock"\n')
    data = json.loads((run / "report.json").read_text())
    data["checks"]["faults"] = {"items": [{"name": "fine_polarity", "status": "pass", "text": "caught"}]}
    (run / "report.json").write_text(json.dumps(data))
    rows = spec_table.fault_rows(run, config)
    assert rows == [{"name": "fine_polarity", "plants": "The fine bank tunes down.", "fails": "spec:lock",
                     "status": "pass", "text": "caught"}]
    assert "``fine_polarity``" in spec_table.faults_rst(rows, "a run")
    # a report without the faults check fails
    del data["checks"]["faults"]
    (run / "report.json").write_text(json.dumps(data))
    with pytest.raises(spec_table.TableError):
        spec_table.fault_rows(run, config)


def test_figure_table_puts_each_wire_scale_in_its_corner_column(tmp_path):
    run, _ = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.7}, ("tt", 2): {"bandwidth_mhz": 7.5},
                                   ("ss", 2): {"bandwidth_mhz": 7.9}, ("ss", 1): {"peaking_db": 0.6}})
    text = spec_table.figures_rst(run, "model", "a run")
    lines = text.splitlines()
    row = lines.index("   * - tracking bandwidth, MHz (``bandwidth_mhz``)")
    # columns in corner order tt, ss; wire scale 1 / 2 in a cell; a figure not printed is a dash
    assert lines[row + 1:row + 3] == ["     - 7.70 / 7.50", "     - - / 7.90"]
    assert "     - tt" in lines and lines.index("     - tt") < lines.index("     - ss")
    with pytest.raises(spec_table.TableError):
        spec_table.figures_rst(run, "dco", "a run")


def test_main_writes_the_datasheet_table_and_the_readme_blocks(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.7, "blocks_cpu_s": 500, "noise_cpu_s": 100,
                                                    "model_cpu_s": 25}})
    readme = tmp_path / "README.md"
    readme.write_text(f"top\n{spec_table.README_BEGIN}\nold\n{spec_table.README_END}\nmiddle\n"
                      f"{spec_table.CPU_BEGIN}\nold\n{spec_table.CPU_END}\nend\n")
    out = tmp_path / "table.rst"
    tables = tmp_path / "tables"
    assert spec_table.main(["--run", str(run), "--config", str(config), "--name", "a run", "--rst", str(out),
                            "--readme", str(readme)]) == 0
    assert "``model`` bench" not in out.read_text() and "   * - bandwidth" in out.read_text()
    text = readme.read_text()
    assert "old" not in text and "| `bandwidth` | 5 to 10 MHz | 7.7 |" in text and "625 s" in text
    # a table of a bench that did not run fails the whole command
    assert spec_table.main(["--run", str(run), "--config", str(config), "--name", "a run",
                            "--tables", str(tables)]) == 1


def test_a_text_line_that_no_table_asks_for_is_left(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.0, "form": "two-run"}})
    assert by_name(spec_table.table(run, config))["bandwidth"]["worst"]["value"] == pytest.approx(7.0)


def test_a_stretch_row_takes_its_verdict_from_the_note(tmp_path):
    run, config = run_folder(tmp_path, {("tt", 1): {"bandwidth_mhz": 7.0}},
                             report=[{"name": "jitter", "status": "pass", "text": ""}])
    data = json.loads((run / "report.json").read_text())
    data["checks"]["spec"]["notes"] = ["stretch row bandwidth, met: 7 MHz (at least 5) at tt wire_scale=1"]
    (run / "report.json").write_text(json.dumps(data))
    assert by_name(spec_table.table(run, config))["bandwidth"]["status"] == "stretch, met"
