"""Tests of the template measurement."""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import gds_cases  # noqa: E402

from tessel import template  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def run(*args):
    return subprocess.run([sys.executable, "-m", "tessel.template", *args], cwd=ROOT,
                          capture_output=True, text=True)


def library(tmp_path, cells, name="cells.gds"):
    return gds_cases.write_library(tmp_path / name, cells)


# kit

def test_kit_cells_agree(tmp_path):
    out = tmp_path / "template.yaml"
    result = run("--gds", str(KIT_GDS), "--out", str(out))
    assert result.returncode == 0, result.stderr
    values = yaml.safe_load(out.read_text())
    expected = {"row_height": 3.78, "site_width": 0.48, "rail_width": 0.44, "nwell_edge": 1.75,
                "nwell_top": 0.39, "nwell_reach": 0.30, "psd_edge": 1.76, "psd_top": 3.6, "psd_tap": 0.18, "tap_activ": 0.15}
    for key, value in expected.items():
        assert values[key] == pytest.approx(value, abs=1e-6), key
        report = values["measurement"][key]
        assert report["cells_measured"] == 84
        assert report["cells_agreeing"] >= (84 if key == "nwell_reach" else 83)
        assert report["tolerance_um"] == template.TOLERANCE_UM
        assert report["rule"]
    assert values["source"] == str(KIT_GDS)


def test_default_gds_is_the_kit(tmp_path):
    out = tmp_path / "template.yaml"
    assert run("--out", str(out)).returncode == 0
    assert yaml.safe_load(out.read_text())["source"] == str(KIT_GDS)


# sides, not bounding boxes

def test_inner_shapes_do_not_move_the_edges(tmp_path):
    gds = library(tmp_path, [("a", {"notch": True}), ("b", {"width": 2880, "notch": True}), ("c", {"width": 480})])
    values = template.measure(gds)
    assert values["nwell_edge"] == 1.75
    assert values["psd_edge"] == 1.76
    assert values["site_width"] == 0.48
    assert values["measurement"]["nwell_edge"]["cells_agreeing"] == 3


def test_values_of_a_nominal_library(tmp_path):
    values = template.measure(library(tmp_path, [("a", {}), ("b", {"width": 480})]))
    assert (values["row_height"], values["site_width"], values["rail_width"], values["nwell_top"],
            values["psd_top"], values["psd_tap"], values["tap_activ"]) == (3.78, 0.48, 0.44, 0.39, 3.6, 0.18, 0.15)


# tolerance

def test_just_within_tolerance_passes(tmp_path):
    values = template.measure(library(tmp_path, [("a", {}), ("b", {"nwell": (1755, 4170)})]))
    assert values["measurement"]["nwell_edge"]["cells_agreeing"] == 2


def test_just_past_tolerance_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="nwell_edge"):
        template.measure(library(tmp_path, [("a", {}), ("b", {"nwell": (1756, 4170)})]))


def test_psd_just_past_tolerance_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="psd_edge"):
        template.measure(library(tmp_path, [("a", {}), ("b", {"psd": (1766, 3600)})]))


# the greatest NWell reach past a side, in any cell and on either side

@pytest.mark.parametrize("first, second", [((240, 240), (240, 300)), ((300, 240), (240, 240))])
def test_the_greatest_nwell_reach_is_taken_in_either_order(tmp_path, first, second):
    values = template.measure(library(tmp_path, [("a", {"reach": first}), ("b", {"reach": second})]))
    assert values["nwell_reach"] == 0.3


def test_a_cell_with_no_nwell_past_a_side_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="nwell_reach: no NWell past a side of b"):
        template.measure(library(tmp_path, [("a", {}), ("b", {"reach": (240, 0)})]))


# disagreement in both orders

@pytest.mark.parametrize("first, second", [(1750, 1800), (1800, 1750)])
def test_two_disagreeing_cells_fail_in_either_order(tmp_path, first, second):
    gds = library(tmp_path, [("a", {"nwell": (first, 4170)}), ("b", {"nwell": (second, 4170)})])
    with pytest.raises(template.TemplateError, match="nwell_edge: 1 of 2"):
        template.measure(gds)


@pytest.mark.parametrize("first, second", [(480, 500), (500, 480)])
def test_two_disagreeing_widths_fail_in_either_order(tmp_path, first, second):
    gds = library(tmp_path, [("a", {"width": first}), ("b", {"width": second})])
    with pytest.raises(template.TemplateError, match="site_width"):
        template.measure(gds)


def test_cli_fails_with_a_message_on_disagreement(tmp_path):
    gds = library(tmp_path, [("a", {}), ("b", {}), ("c", {"psd": (1600, 3600)})])
    result = run("--gds", str(gds), "--out", str(tmp_path / "template.yaml"))
    assert result.returncode == 1
    assert "psd_edge: 2 of 3 cells agree on 1.76 um, 3 needed; disagreeing: c" in result.stderr
    assert not (tmp_path / "template.yaml").exists()


# share of agreeing cells

def odd_library(tmp_path, count, odd_names):
    cells = [("c%02d" % i, {"psd": (1700, 3600)} if "c%02d" % i in odd_names else {}) for i in range(count)]
    return library(tmp_path, cells)


@pytest.mark.parametrize("odd", ["c00", "c49"])
def test_one_odd_cell_in_fifty_passes_wherever_it_is(tmp_path, odd):
    values = template.measure(odd_library(tmp_path, 50, {odd}))
    assert values["psd_edge"] == 1.76
    assert values["measurement"]["psd_edge"]["cells_agreeing"] == 49


def test_two_odd_cells_in_fifty_fail(tmp_path):
    with pytest.raises(template.TemplateError, match="psd_edge: 48 of 50"):
        template.measure(odd_library(tmp_path, 50, {"c00", "c49"}))


def test_one_odd_cell_in_forty_nine_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="psd_edge: 48 of 49"):
        template.measure(odd_library(tmp_path, 49, {"c10"}))


# shapes that are missing or off centre

def test_rail_off_centre_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="rail_width"):
        template.measure(library(tmp_path, [("a", {"rail": (200, 240)})]))


def test_missing_psd_strip_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="psd_edge: 1 of 2"):
        template.measure(library(tmp_path, [("a", {}), ("b", {"psd": None})]))


def test_missing_nwell_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="nwell_edge: 1 of 2"):
        template.measure(library(tmp_path, [("a", {}), ("b", {"nwell": None})]))


# bad inputs

def test_missing_gds_fails(tmp_path):
    result = run("--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path / "template.yaml"))
    assert result.returncode == 1
    assert "GDS not found" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream file\n")
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.measure(gds)


def test_gds_without_boundary_layer_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    cell = layout.create_cell("a")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 1440, 220))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(template.TemplateError, match="no layer 189/4"):
        template.measure(tmp_path / "plain.gds")


def test_gds_without_cells_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    for layer in ((189, 4), (1, 0), (14, 0), (31, 0), (8, 0)):
        layout.layer(*layer)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(template.TemplateError):
        template.measure(tmp_path / "empty.gds")


def test_cell_without_boundary_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    gds_cases.kit_like_cell(layout, "a")
    layout.create_cell("b").shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 1440, 220))
    layout.write(str(tmp_path / "mixed.gds"))
    with pytest.raises(template.TemplateError, match="without a 189/4 boundary: b"):
        template.measure(tmp_path / "mixed.gds")
