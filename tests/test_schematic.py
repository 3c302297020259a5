"""Schematic writer: sizes go into the template, and bad sizes fail."""
import pytest
import yaml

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


def test_a_model_name_is_filled_as_it_is():
    text = schematic.fill("XH a b c c ${header.model} w=${header.w}u", {"header": {"model": "sg13_hv_pmos", "w": 2}})
    assert text == "XH a b c c sg13_hv_pmos w=2u"


@pytest.mark.parametrize("sizes, error", [
    ({"header": {"w": 2}}, KeyError),
    ({"header": {"model": "sg13 hv"}}, ValueError),
    ({"header": {"model": 3}}, ValueError),
])
def test_a_missing_or_garbled_model_fails(sizes, error):
    with pytest.raises(error):
        schematic.fill("XH a b c c ${header.model}", sizes)


def test_a_model_name_is_no_size():
    with pytest.raises(ValueError):
        schematic.fill("w=${header.model}u", {"header": {"model": "sg13_lv_pmos"}})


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


def test_a_size_expression_is_filled_and_rounded_to_a_nanometre():
    text = schematic.fill("w=${ratio*read.w}u w=${read.w/3}u", {"ratio": 0.7, "read": {"w": 10.0}})
    assert text == "w=7u w=3.333u"


@pytest.mark.parametrize("expression", ["ratio**2", "__import__('os')", "ratio*", "read.w/0"])
def test_an_expression_that_is_not_plain_arithmetic_fails(expression):
    with pytest.raises((KeyError, ValueError)):
        schematic.fill("w=${%s}u" % expression, {"ratio": 0.7, "read": {"w": 10.0}})


@pytest.mark.parametrize("ratio, kept", [(0.7, True), (0, False)])
def test_an_if_block_stays_only_where_its_size_is_not_zero(ratio, kept):
    text = schematic.fill("XA a\n.if ratio\nXL l w=${ratio}u\n.endif\nXB b\n", {"ratio": ratio})
    assert text == ("XA a\nXL l w=0.7u\nXB b\n" if kept else "XA a\nXB b\n")


@pytest.mark.parametrize("template, message", [
    (".if ratio\n.if ratio\n.endif\n.endif\n", "nested"),
    (".if ratio\nXL l\n", "without .endif"),
    (".endif\n", "without .if"),
    (".if\nXL l\n.endif\n", "unreadable"),
])
def test_a_broken_if_block_fails(template, message):
    with pytest.raises(ValueError, match=message):
        schematic.fill(template, {"ratio": 0.7})


def test_an_if_on_a_missing_size_fails():
    with pytest.raises(KeyError):
        schematic.fill(".if latch\n.endif\n", {"ratio": 0.7})


@pytest.mark.parametrize("ratio, devices", [(0.7, 31), (0, 20)])
def test_hlo_tff_loses_its_latching_side_at_ratio_zero(tmp_path, ratio, devices):
    cell = tmp_path / "hlo_tff"
    cell.mkdir()
    sizes = yaml.safe_load(open("cells/hlo_tff/hlo_tff.yaml"))
    sizes["ratio"] = ratio
    (cell / "hlo_tff.yaml").write_text(yaml.safe_dump(sizes))
    (cell / "hlo_tff.spice.in").write_text(open("cells/hlo_tff/hlo_tff.spice.in").read())
    lines = [line for line in schematic.write(cell, tmp_path / "out").read_text().splitlines() if line.startswith("X")]
    assert len(lines) == devices
    assert any(line.startswith("XML1 ") for line in lines) == (ratio != 0)
    assert any(line.startswith("XMR1 ") for line in lines)
