"""Tests of the double-height cell generators."""
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout"
AUTORUN = KIT / "tech/pymacros/autorun.lym"
PORTS = {"dh_cntbit": ["CNT", "SI", "SCK", "SHIFT", "Q"], "dh_hitlatch": ["HIT", "CLR", "P"]}

BOUNDARY = (189, 4)
METAL1 = (8, 0)
PINS = {(8, 25): (8, 2), (10, 25): (10, 2)}
GRID = 0.005


# layout checks

def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbox(layout, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def check_size(layout, cell, template):
    boundary = region(layout, cell, BOUNDARY)
    assert boundary.count() == 1, "no single boundary shape on 189/4"
    box = boundary.bbox().to_dtype(layout.dbu)
    assert (box.left, box.bottom) == (0, 0), "boundary does not start at the origin"
    height = 2 * template["row_height"]
    assert abs(box.height() - height) < 1e-6, "cell height %g, not %g" % (box.height(), height)
    sites = box.width() / template["site_width"]
    assert abs(sites - round(sites)) < 1e-6, "cell width %g is no multiple of the site" % box.width()
    return box.width()


def check_rails(layout, cell, template):
    width = check_size(layout, cell, template)
    metal = region(layout, cell, METAL1)
    half = template["rail_width"] / 2
    for line in (0.0, template["row_height"], 2 * template["row_height"]):
        band = dbox(layout, 0, line - half, width, line + half)
        assert (band - metal).is_empty(), "no full Metal1 rail at y = %g" % line
        for edge in (line - half - GRID, line + half):
            outside = dbox(layout, 0, edge, width, edge + GRID)
            assert not (outside - metal).is_empty(), "Metal1 rail at y = %g is wider than %g" % (line, 2 * half)


def labels(layout, cell):
    found = []
    for text_layer, pin_layer in PINS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        pins = region(layout, cell, pin_layer)
        metal = region(layout, cell, (pin_layer[0], 0))
        for shape in cell.shapes(index).each():
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not (spot & pins).is_empty(), "label %s has no pin shape" % text.string
            assert not (spot & metal).is_empty(), "label %s is not on metal" % text.string
            found.append((text.string, text.y * layout.dbu))
    return found


def check_labels(layout, cell, ports, template):
    found = labels(layout, cell)
    names = sorted(name for name, _ in found)
    assert names == sorted(ports + ["VDD", "VSS", "VSS"]), "labels %s" % names
    rails = sorted(round(y, 3) for name, y in found if name == "VSS")
    assert rails == [0.0, round(2 * template["row_height"], 3)], "VSS labels at %s" % rails
    vdd = [round(y, 3) for name, y in found if name == "VDD"]
    assert vdd == [round(template["row_height"], 3)], "VDD label at %s" % vdd


# generator runs

def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH"
    assert AUTORUN.is_file(), "the kit's autorun macro %s is missing" % AUTORUN
    return path


def generate(script, out, template, cwd=ROOT):
    # the kit's PCell library writes a fixed file name in the temp folder: one folder a run
    temp = Path(out) / "tmp"
    temp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=str(temp))
    command = [klayout(), "-b", "-rm", str(AUTORUN), "-r", str(script), "-rd", "out=%s" % out,
               "-rd", "template=%s" % template]
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(PORTS))
def test_generator(cell, tmp_path, template_file):
    template = yaml.safe_load(template_file.read_text())
    script = ROOT / "cells" / cell / (cell + ".rb")
    first = generate(script, tmp_path / "first", template_file)
    assert first.returncode == 0, first.stderr
    second = generate(script, tmp_path / "second", template_file)
    assert second.returncode == 0, second.stderr

    gds = tmp_path / "first" / (cell + ".gds")
    layout = read(gds)
    assert [c.name for c in layout.top_cells()] == [cell]
    top = layout.top_cell()
    check_rails(layout, top, template)
    check_labels(layout, top, PORTS[cell], template)
    assert gds.read_bytes() == (tmp_path / "second" / (cell + ".gds")).read_bytes(), "GDS differs between runs"


def copy_generator(tmp_path, cell):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    return tmp_path / "cells" / cell


@pytest.mark.slow
def test_garbled_size_fails(tmp_path, template_file):
    folder = copy_generator(tmp_path, "dh_cntbit")
    sizes = folder / "dh_cntbit.yaml"
    sizes.write_text(sizes.read_text().replace("wn: 0.50", "wn: 0.5o", 1))
    result = generate(folder / "dh_cntbit.rb", tmp_path / "out", template_file, cwd=tmp_path)
    assert result.returncode != 0
    assert "logic.wn" in result.stderr
    assert not (tmp_path / "out" / "dh_cntbit.gds").exists()


@pytest.mark.slow
def test_missing_sizes_fails(tmp_path, template_file):
    folder = copy_generator(tmp_path, "dh_hitlatch")
    (folder / "dh_hitlatch.yaml").unlink()
    result = generate(folder / "dh_hitlatch.rb", tmp_path / "out", template_file, cwd=tmp_path)
    assert result.returncode != 0
    assert "dh_hitlatch.yaml does not exist" in result.stderr


@pytest.mark.slow
def test_template_without_key_fails(tmp_path, template_file):
    values = yaml.safe_load(template_file.read_text())
    del values["psd_top"]
    broken = tmp_path / "template.yaml"
    broken.write_text(yaml.safe_dump(values))
    result = generate(ROOT / "cells/dh_hitlatch/dh_hitlatch.rb", tmp_path / "out", broken)
    assert result.returncode != 0
    assert "psd_top" in result.stderr


# checks on drawn cases

TEMPLATE = {"row_height": 3.78, "site_width": 0.48, "rail_width": 0.44}


def case(width=0.96, rails=None, texts=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    height = 2 * TEMPLATE["row_height"]
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, width, height))
    half = TEMPLATE["rail_width"] / 2
    if rails is None:
        rails = [(line, half) for line in (0.0, TEMPLATE["row_height"], height)]
    for line, rail_half in rails:
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, line - rail_half, width, line + rail_half))
    if texts is None:
        texts = [("VSS", 0.0), ("VDD", TEMPLATE["row_height"]), ("VSS", height)]
    for name, y in texts:
        cell.shapes(layout.layer(8, 2)).insert(db.DBox(0, y - half, width, y + half))
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, width / 2, y))
    return layout, cell


def test_good_case_passes():
    layout, cell = case()
    check_rails(layout, cell, TEMPLATE)
    check_labels(layout, cell, [], TEMPLATE)


def test_width_past_a_site_fails():
    layout, cell = case(width=0.96 + GRID)
    with pytest.raises(AssertionError, match="multiple of the site"):
        check_size(layout, cell, TEMPLATE)


@pytest.mark.parametrize("index,shift,half,message", [
    (0, 0.0, 0.22 - GRID, "no full Metal1 rail"),
    (0, 0.0, 0.22 + GRID, "wider"),
    (1, GRID, 0.22, "no full Metal1 rail"),
    (2, -GRID, 0.22, "no full Metal1 rail"),
])
def test_rail_off_its_line_or_width_fails(index, shift, half, message):
    rails = [(line, 0.22) for line in (0.0, TEMPLATE["row_height"], 2 * TEMPLATE["row_height"])]
    rails[index] = (rails[index][0] + shift, half)
    layout, cell = case(rails=rails)
    with pytest.raises(AssertionError, match=message):
        check_rails(layout, cell, TEMPLATE)


@pytest.mark.parametrize("texts", [
    [("VSS", 0.0), ("VDD", 3.78)],
    [("VSS", 0.0), ("VDD", 3.78), ("VSS", 7.56), ("VSS", 7.56)],
    [("VSS", 0.0), ("VSS", 3.78), ("VDD", 7.56)],
    [("VDD", 0.0), ("VSS", 3.78), ("VSS", 7.56)],
])
def test_wrong_rail_labels_fail(texts):
    layout, cell = case(texts=texts)
    with pytest.raises(AssertionError):
        check_labels(layout, cell, [], TEMPLATE)


def test_label_off_metal_fails():
    layout, cell = case()
    cell.shapes(layout.layer(8, 2)).insert(db.DBox(0.2, 1.5, 0.4, 1.7))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("A", 0.3, 1.6))
    with pytest.raises(AssertionError, match="not on metal"):
        check_labels(layout, cell, ["A"], TEMPLATE)
