"""The wiring table of hlo_tff's complementary nodes, and the compact block's coupling."""
from pathlib import Path

import pytest

from tessel import bench, wiring

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
GDS = ROOT / "build/gds/hlo_tff.gds"
PORTS = "CK CK_N Q Q_N SLEEP RST VBN VDD VSS"
# the old block's wiring (ce08bc4) put 13.0 fF between m and m_n and 14.8 fF between s and s_n
COUPLING_LIMIT_FF = 5.0


def netlist(tmp_path, capacitors):
    lines = [".subckt hlo_tff %s" % PORTS] + capacitors + [".ends hlo_tff"]
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def full(extra=()):
    caps = ["C1 m m_n 2f", "C2 m VSS 1.5f", "C3 m mr 0.5f", "C4 m_n 0 1f", "C5 s s_n 3f", "C6 s_n VSS 0.25f",
            "C7 Q Q_N 0.5f", "C8 CK CK_N 1f"]
    return caps + list(extra)


def test_a_node_against_a_hand_calculation(tmp_path):
    rows = wiring.table(netlist(tmp_path, full(["C9 m_n m 0.5f"])))
    m = rows["m"]
    # 2 + 0.5 fF to m_n, 1.5 fF to VSS, 0.5 fF to mr: 4.5 fF, 7 fF with the complement twice
    assert m["complement"] == pytest.approx(2.5)
    assert m["ground"] == pytest.approx(1.5)
    assert m["other"] == pytest.approx(0.5)
    assert m["total"] == pytest.approx(4.5)
    assert m["effective"] == pytest.approx(7.0)
    # node 0 counts as ground
    assert rows["m_n"]["ground"] == pytest.approx(1.0)


def test_a_node_that_no_capacitor_reaches_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no capacitor reaches CK"):
        wiring.table(netlist(tmp_path, [c for c in full() if not c.startswith("C8")]))


def test_a_garbled_capacitor_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unreadable"):
        wiring.table(netlist(tmp_path, full(["C9 m m_n"])))
    with pytest.raises(bench.BenchError):
        wiring.table(netlist(tmp_path, full(["C9 m m_n 2x"])))


def test_a_missing_netlist_or_layout_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        wiring.table(tmp_path / "none.spice")
    with pytest.raises(bench.BenchError, match="missing"):
        wiring.area_um2(tmp_path / "none.gds")


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert wiring.main(["--netlist", str(tmp_path / "none.spice"), "--gds", str(GDS)]) == 2
    assert "wiring failed" in capsys.readouterr().err


def test_complementary_nodes_of_the_extracted_block_stay_apart():
    rows = wiring.table(EXTRACTED)
    for node in ("m", "m_n", "s", "s_n"):
        assert rows[node]["complement"] < COUPLING_LIMIT_FF, node
    width, height, area = wiring.area_um2(GDS)
    assert area == pytest.approx(width * height)
