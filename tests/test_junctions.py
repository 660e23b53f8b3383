import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("junctions_bench", ROOT / "benches/junctions/junctions.py")
junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(junctions)

CARD = """* two cards
.model nmos_slvt bsimcmg_va type = 1
+version = 107             bulkmod = 1
.model pmos_slvt bsimcmg_va type = -1
+version = 107             bulkmod = 1
"""

LOG = """
off_vgs = -3.32e-01
cjdt_nin = 0.000000e+00
cjst_nin = 0.000000e+00
cjdt_nip = 0.000000e+00
cjdt_ntail = 0.000000e+00
node_cap = 1.230000e-15
node_g = 1.000000e-03
"""


def test_every_card_gets_zero_junction_capacitance():
    text = junctions.zeroed_card(CARD)
    lines = text.splitlines()
    zero = "+cjs=0 cjd=0 cjsws=0 cjswd=0 cjswgs=0 cjswgd=0"
    assert lines[2] == zero and lines[5] == zero
    assert text.count(zero) == 2


def test_a_file_without_cards_fails():
    with pytest.raises(junctions.JunctionError):
        junctions.zeroed_card("* nothing here\n")


def test_geometry_of_48_fins():
    area, perimeter = junctions.junction_geometry(48)
    assert area == pytest.approx(48 * 27e-9 * 34e-9)
    assert perimeter == pytest.approx(2 * (48 * 27e-9 + 34e-9))
    assert junctions.junction_geometry(24)[0] == pytest.approx(area / 2)


GOOD = """.subckt b d g s
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}
Na d g s s nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ note
Ra d s 1k
Nb d g s s nmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
.ends
"""


def test_a_netlist_with_the_geometry_on_every_device_holds():
    assert junctions.geometry_problems(GOOD) == []
    # a deck states it at its top level
    deck = "* deck\n" + "\n".join(junctions.GEOMETRY) + "\n" + GOOD.splitlines()[4] + "\n"
    assert junctions.geometry_problems(deck) == []


@pytest.mark.parametrize("text, problem", [
    (GOOD.replace("asej={jarea(12)}", "asej={jarea(2)}"), "nfin=12 carries"),
    (GOOD.replace("adej={jarea(4)}", "adej={jarea(40)}"), "nfin=4 carries"),
    (GOOD.replace(" pdej={jperim(12)}", ""), "nfin=12 carries"),
    (GOOD.replace(" psej={jperim(4)} pdej={jperim(4)}", " pdej={jperim(4)} psej={jperim(4)}"), "nfin=4 carries"),
    (GOOD.replace("nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}", "nfin=4"),
     "no junction terms"),
    (GOOD.replace(".func jperim(n) {2*(n*fin_pitch+diff_len)}\n", ""), "ahead of: .func jperim"),
    (GOOD.replace("diff_len=34n", "diff_len=54n"), "ahead of: .param fin_pitch=27n diff_len=34n"),
    (GOOD.replace("Ra d s 1k", ".ends\n.subckt c d g s\nRa d s 1k"), "Nb in subcircuit c ahead of"),
    (GOOD.replace(" $ note", "\n+ l=20n"), "continues on the next line"),
    (GOOD.replace("l=20n nfin=12", "nfin=12 l=20n nfin=12"), "2 nfin values"),
])
def test_a_device_off_the_geometry_is_named(text, problem):
    problems = junctions.geometry_problems(text)
    assert len(problems) == 1 and problem in problems[0], problems


def test_stripped_takes_only_the_junction_terms_off():
    lines = junctions.stripped(GOOD).splitlines()
    assert lines[4] == "Na d g s s nmos_rvt l=20n nfin=4 $ note"
    assert lines[6] == "Nb d g s s nmos_slvt l=20n nfin=12"
    assert lines[1:4] == list(junctions.GEOMETRY) and lines[5] == "Ra d s 1k"


def test_every_project_netlist_carries_the_geometry(capsys):
    paths = junctions.netlists()
    names = {path.relative_to(ROOT).as_posix() for path in paths}
    assert {f"blocks/{cell}.sp" for cell in ("bias", "dco", "c2d", "cml_div", "cml_buf", "tspc_div", "bbpd")} <= names
    assert junctions.check(paths) == []
    assert "blocks/dco.sp devices = 247 problems = 0" in capsys.readouterr().out


def test_the_stated_lines_match_the_python_geometry():
    # fin_pitch and diff_len of the netlists' lines are FIN_PITCH and DIFFUSION
    assert junctions.GEOMETRY[0] == f".param fin_pitch={FIN_NM}n diff_len={DIFF_NM}n"
    assert junctions.FIN_PITCH == pytest.approx(FIN_NM * 1e-9) and junctions.DIFFUSION == pytest.approx(DIFF_NM * 1e-9)


FIN_NM = 27
DIFF_NM = 34


def test_log_figures():
    values = junctions.read_log(LOG)
    assert values["node_cap"] == pytest.approx(1.23e-15)
    assert values["off_vgs"] == pytest.approx(-0.332)


@pytest.mark.parametrize("log", [LOG.replace("node_cap = 1.230000e-15\n", ""),
                                 LOG.replace("1.230000e-15", "nan"),
                                 LOG + "Error: no such vector cjdt\n"])
def test_missing_garbled_or_failed_log(log):
    with pytest.raises(junctions.JunctionError):
        junctions.read_log(log)


def test_junction_capacitance_on_the_drain_node(tmp_path, capsys):
    assert junctions.main(["--run", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " devices = " not in line]
    names = lines[0].split()[1:]
    rows = {line.split()[0]: dict(zip(names, map(float, line.split()[1:]))) for line in lines[1:4]}
    blocks, bare, zeroed = rows["blocks"], rows["stripped"], rows["zeroed"]

    # without the instance terms, or with the cards' coefficients zeroed, there is no junction
    assert blocks["off_vgs"] < -0.1
    assert [bare[name] for name in ("cjdt_nin", "cjst_nin", "cjdt_nip", "cjdt_ntail")] == [0, 0, 0, 0]
    assert [zeroed[name] for name in ("cjdt_nin", "cjst_nin", "cjdt_nip", "cjdt_ntail")] == [0, 0, 0, 0]
    assert zeroed["node_cap"] == pytest.approx(bare["node_cap"], rel=1e-6)

    # the committed block gains the drain junction, below its zero-bias value under reverse bias
    area, perimeter = junctions.junction_geometry(48)
    zero_bias = 5e-4 * area + 5e-10 * perimeter
    added = blocks["node_cap"] - bare["node_cap"]
    assert added == pytest.approx(blocks["cjdt_nin"], rel=0.02)
    assert 0.6 * zero_bias < added < zero_bias


def test_a_netlist_off_the_geometry_stops_the_bench(tmp_path, monkeypatch, capsys):
    bad = tmp_path / "bad.sp"
    bad.write_text(GOOD.replace("asej={jarea(12)}", "asej={jarea(2)}"))
    monkeypatch.setattr(junctions, "netlists", lambda: [bad])
    monkeypatch.setattr(junctions, "ROOT", tmp_path)
    assert junctions.main(["--run", str(tmp_path / "run")]) == 1
    assert "nfin=12 carries" in capsys.readouterr().err
