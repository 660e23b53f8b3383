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


def test_areas_added_to_each_finfet_only():
    block = ".subckt b d g s\nNa d g s s nmos_rvt l=20n nfin=4 $ note\nRa d s 1k\nNb d g s s nmos_slvt l=20n nfin=2\n.ends\n"
    lines = junctions.with_areas(block).splitlines()
    area, perimeter = junctions.junction_geometry(4)
    assert lines[1] == (f"Na d g s s nmos_rvt l=20n nfin=4 asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} "
                        f"pdej={perimeter:.4g} $ note")
    assert lines[2] == "Ra d s 1k"
    assert "asej" in lines[3] and lines[3].startswith("Nb d g s s nmos_slvt l=20n nfin=2 ")
    with pytest.raises(junctions.JunctionError):
        junctions.with_areas(".subckt b d s\nRa d s 1k\n.ends\n")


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
    lines = capsys.readouterr().out.splitlines()
    names = lines[0].split()[1:]
    rows = {line.split()[0]: dict(zip(names, map(float, line.split()[1:]))) for line in lines[1:5]}
    kit, zeroed, areas, both = rows["kit"], rows["zeroed"], rows["areas"], rows["areas_zeroed"]

    # the kit's cards alone give no junction capacitance
    assert kit["off_vgs"] < -0.1
    assert [kit[name] for name in ("cjdt_nin", "cjst_nin", "cjdt_nip", "cjdt_ntail")] == [0, 0, 0, 0]
    assert zeroed["node_cap"] == pytest.approx(kit["node_cap"], rel=1e-6)
    assert both["node_cap"] == pytest.approx(kit["node_cap"], rel=1e-6)

    # with areas the node gains the drain junction, below its zero-bias value under reverse bias
    area, perimeter = junctions.junction_geometry(48)
    zero_bias = 5e-4 * area + 5e-10 * perimeter
    added = areas["node_cap"] - kit["node_cap"]
    assert added == pytest.approx(areas["cjdt_nin"], rel=0.02)
    assert 0.6 * zero_bias < added < zero_bias
