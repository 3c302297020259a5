"""Tests of the dh_pswitch generator: its VDDG island, ports and size checks."""
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
AUTORUN = KIT / "libs.tech/klayout/tech/pymacros/autorun.lym"
RULES = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SCRIPT = ROOT / "cells/dh_pswitch/dh_pswitch.rb"
SIZES = yaml.safe_load((ROOT / "cells/dh_pswitch/dh_pswitch.yaml").read_text())

BOUNDARY = (189, 4)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
TEXTS = {(8, 25): "Metal1", (10, 25): "Metal2"}


def generate(out, template, sizes=None):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    temp = Path(out) / "tmp"
    temp.mkdir(parents=True, exist_ok=True)
    command = [klayout, "-b", "-rm", str(AUTORUN), "-r", str(SCRIPT), "-rd", "out=%s" % out,
               "-rd", "template=%s" % template]
    if sizes is not None:
        path = Path(out) / "sizes.yaml"
        path.write_text(yaml.safe_dump(sizes))
        command += ["-rd", "sizes=%s" % path]
    env = dict(os.environ, TMPDIR=str(temp))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def changed(group, key, value):
    sizes = json.loads(json.dumps(SIZES))
    sizes[group][key] = value
    return sizes


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def nwell_rule():
    return json.loads(RULES.read_text())["drc_rules"]["NW_b1"]


@pytest.mark.slow
def test_the_island_keeps_the_rule_from_the_furthest_neighbour_well(tmp_path, template_file):
    result = generate(tmp_path, template_file)
    assert result.returncode == 0, result.stderr
    layout, cell = read(tmp_path / "dh_pswitch.gds")
    box = region(layout, cell, BOUNDARY).bbox().to_dtype(layout.dbu)
    wells = region(layout, cell, NWELL)
    assert wells.count() == 1, "one NWell island"
    island = wells.bbox().to_dtype(layout.dbu)
    reach = yaml.safe_load(template_file.read_text())["nwell_reach"]
    inset = reach + nwell_rule()
    assert island.left == pytest.approx(inset, abs=1e-6)
    assert box.right - island.right >= inset - 1e-6
    row = yaml.safe_load(template_file.read_text())["row_height"]
    assert (island.bottom, island.top) == pytest.approx((1.75, 2 * row - 1.75), abs=1e-6)


@pytest.mark.slow
def test_the_ports_are_labelled_with_vddg_on_metal2(tmp_path, template_file):
    assert generate(tmp_path, template_file).returncode == 0
    layout, cell = read(tmp_path / "dh_pswitch.gds")
    found = {}
    for layer, metal in TEXTS.items():
        index = layout.find_layer(*layer)
        for shape in cell.shapes(index).each():
            found.setdefault(shape.text.string, set()).add(metal)
    assert found == {"SLEEP": {"Metal1"}, "SLEEP_O": {"Metal1"}, "VDD": {"Metal1"}, "VSS": {"Metal1"},
                     "VDDG": {"Metal2"}}


@pytest.mark.slow
def test_a_further_neighbour_well_moves_the_island_in(tmp_path, template_file):
    values = yaml.safe_load(template_file.read_text())
    values["nwell_reach"] = round(values["nwell_reach"] + 0.2, 3)
    moved = tmp_path / "template.yaml"
    moved.write_text(yaml.safe_dump(values))
    assert generate(tmp_path, moved).returncode == 0
    layout, cell = read(tmp_path / "dh_pswitch.gds")
    island = region(layout, cell, NWELL).bbox().to_dtype(layout.dbu)
    assert island.left == pytest.approx(values["nwell_reach"] + nwell_rule(), abs=1e-6)


@pytest.mark.slow
def test_a_thick_oxide_header_lies_in_thick_oxide(tmp_path, template_file):
    sizes = changed("header", "model", "sg13_hv_pmos")
    sizes["header"].update(l=0.45, finger=0.8)
    result = generate(tmp_path, template_file, sizes)
    assert result.returncode == 0, result.stderr
    layout, cell = read(tmp_path / "dh_pswitch.gds")
    assert not region(layout, cell, THICK_OXIDE).is_empty()


@pytest.mark.slow
@pytest.mark.parametrize("sizes, message", [
    (changed("header", "finger", 1.3), "leaves the island"),
    (changed("header", "fingers", 2.5), "whole number"),
    (changed("header", "model", "sg13_lv_nmos"), "has no PCell"),
    (changed("header", "l", -0.13), "header.l"),
    (changed("buffer", "wn", "0.4x"), "buffer.wn"),
])
def test_a_bad_size_fails(tmp_path, template_file, sizes, message):
    result = generate(tmp_path, template_file, sizes)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "dh_pswitch.gds").exists()


@pytest.mark.slow
def test_a_finger_just_within_the_island_fits(tmp_path, template_file):
    assert generate(tmp_path, template_file, changed("header", "finger", 1.24)).returncode == 0
    assert generate(tmp_path / "past", template_file, changed("header", "finger", 1.245)).returncode != 0
