import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("balance", ROOT / "benches/cml_div/balance.py")
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)

DIVIDER = """.subckt cml_div vdd vss vbn ckp ckn ip in qp qn
Rap vdd ip {1.2k*res_scale} $ stronger
Ran vdd in {1.2k*res_scale}
Nai1 in qn sa vss nmos_slvt l=20n nfin=44 asej={jarea(44)} adej={jarea(44)} psej={jperim(44)} pdej={jperim(44)} $ wide
Nat ta vbn vss vss nmos_slvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Rbp vdd qp {1.26k*res_scale}
Rbn vdd qn {1.26k*res_scale}
Nbi1 qn ip sb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbt tb vbn vss vss nmos_slvt l=20n nfin=19 asej={jarea(19)} adej={jarea(19)} psej={jperim(19)} pdej={jperim(19)}
Ntq0 tq0 trim0 vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cbala ip vss {1.5f*cap_scale}
.ends cml_div
"""


def test_equal_latches_copies_latch_b():
    lines = balance.equal_latches(DIVIDER).splitlines()
    assert lines[1] == "Rap vdd ip {1.26k*res_scale}"
    assert lines[2] == "Ran vdd in {1.26k*res_scale}"
    assert lines[3] == ("Nai1 in qn sa vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} "
                        "psej={jperim(38)} pdej={jperim(38)}")
    assert "nfin=19 asej={jarea(19)}" in lines[4] and lines[4].startswith("Nat ta vbn")
    assert lines[5:10] == DIVIDER.splitlines()[5:10]
    assert not any(line.startswith("Cbal") for line in lines)


def test_equal_latches_leaves_an_equal_divider_alone():
    once = balance.equal_latches(DIVIDER)
    assert balance.equal_latches(once) == once


@pytest.mark.parametrize("broken", [
    DIVIDER.replace("Nbt tb", "Nbtail tb"),
    DIVIDER.replace("Rbp vdd qp {1.26k*res_scale}", "Rbp vdd qp"),
    DIVIDER.replace("nfin=38 asej", "asej"),
    "\n".join(line for line in DIVIDER.splitlines() if not line.startswith(("Na", "Ra"))),
])
def test_equal_latches_rejects(broken):
    with pytest.raises(balance.BalanceError):
        balance.equal_latches(broken)


def test_variant_cells(tmp_path):
    cells = balance.write_variant(tmp_path / "equal", "equal", DIVIDER)
    text = cells.read_text()
    assert text.count(".include") == len(balance.CELLS)
    assert f'"{tmp_path / "equal" / "cml_div.sp"}"' in text
    assert f'"{ROOT / "blocks" / "tspc_div.sp"}"' in text
    assert "nfin=44" not in (tmp_path / "equal" / "cml_div.sp").read_text()
    balance.write_variant(tmp_path / "sized", "sized", DIVIDER)
    assert (tmp_path / "sized" / "cml_div.sp").read_text() == DIVIDER


def figures(systematic, worst):
    return {"systematic_spacing_ps": systematic, "spacing_error_ps": worst, "spacing_seed": 12,
            "swing_spread_pct": 0.41, "cpu_s": 210.0, "band": 42, "fine": 232}


def test_table_rows():
    rows = [balance.row("ss", 1.0, "equal", figures(0.6104, 2.4567)),
            balance.row("ss", 1.0, "sized", figures(0.0214, 2.1))]
    text = balance.table(rows)
    lines = text.splitlines()
    assert lines[2] == "| ss | 1 | equal | 0.610 | 2.457 | 12 | 0.41 | 210 |"
    assert lines[3] == "| ss | 1 | sized | 0.021 | 2.100 | 12 | 0.41 | 210 |"
    assert json.loads(json.dumps(rows))[1]["systematic_spacing_ps"] == 0.0214


def test_row_without_the_systematic_figure_fails():
    entry = figures(0.1, 2.0)
    del entry["systematic_spacing_ps"]
    with pytest.raises(balance.BalanceError):
        balance.row("tt", 1.0, "sized", entry)
    with pytest.raises(balance.BalanceError):
        balance.table([])


def test_stopped_seeds_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(balance.phases_bench, "dco_code", lambda *args: (42, 232, 6e9, 30.0, 5))
    monkeypatch.setattr(balance.phases_bench, "bench",
                        lambda *args: (figures(0.1, 2.0), {4: "lane 0 crosses 0 times"}))
    with pytest.raises(balance.BalanceError, match="stopped"):
        balance.run_point(tmp_path, "tt", 1.0, DIVIDER, 1, [1, 2])


def test_both_variants_on_one_code(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(balance.phases_bench, "dco_code", lambda *args: (42, 232, 6e9, 30.0, 5))

    def bench(header, cells, folder, workers, band, fine, seeds):
        asked.append((Path(cells).parent.name, band, fine))
        equal = "nfin=44" not in (Path(cells).parent / "cml_div.sp").read_text()
        return figures(0.6 if equal else 0.05, 2.4 if equal else 2.2), {}

    monkeypatch.setattr(balance.phases_bench, "bench", bench)
    rows, cpu = balance.run_point(tmp_path, "ss", 2.0, DIVIDER, 1, [1, 2])
    assert asked == [("equal", 42, 232), ("sized", 42, 232)]
    assert [(entry["variant"], entry["systematic_spacing_ps"]) for entry in rows] == [("equal", 0.6), ("sized", 0.05)]
    assert cpu == 30.0
    assert "wire_scale=2" in (tmp_path / "header.spice").read_text().replace(" ", "")
