"""Schematic writer: sizes go into the template, and bad sizes fail."""
import pytest

from tessel import schematic


def test_fills_nested_sizes():
    text = schematic.fill("XN a b c d sg13_lv_nmos w=${logic.wn}u l=${l}u", {"l": 0.13, "logic": {"wn": 0.5}})
    assert text == "XN a b c d sg13_lv_nmos w=0.5u l=0.13u"


def test_missing_size_fails():
    with pytest.raises(KeyError):
        schematic.fill("w=${logic.wp}u", {"logic": {"wn": 0.5}})


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        schematic.fill("w=${logic.wn}u", {"logic": {"wn": "0.5x"}})


def test_missing_sizes_file_fails(tmp_path):
    cell = tmp_path / "nocell"
    cell.mkdir()
    (cell / "nocell.spice.in").write_text(".subckt nocell A\n.ends\n")
    with pytest.raises(FileNotFoundError):
        schematic.write(cell, tmp_path / "out")


def test_real_cells_have_every_size(tmp_path):
    for name, devices in (("dh_cntbit", 42), ("dh_hitlatch", 25)):
        out = schematic.write("cells/" + name, tmp_path)
        lines = [line for line in out.read_text().splitlines() if line.startswith("X")]
        assert len(lines) == devices
        assert "${" not in out.read_text()
        assert not any(" m=" in line for line in lines)
