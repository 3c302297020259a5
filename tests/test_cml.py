"""The CML block generator on hlo_tff: ports, origin, repeatability, and the floor plans it refuses."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
AUTORUN = KIT / "tech/pymacros/autorun.lym"
CASES = Path(__file__).parent / "cases"
PORTS = ["CK", "CK_N", "Q", "Q_N", "RST", "SLEEP", "VBN"]


def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH"
    assert AUTORUN.is_file(), "the kit's autorun macro %s is missing" % AUTORUN
    return path


def schematic(tmp_path, ratio=None):
    """hlo_tff's filled schematic, at its own WL/WR or at another."""
    cell = tmp_path / "sizes" / "hlo_tff"
    cell.mkdir(parents=True)
    sizes = yaml.safe_load((ROOT / "cells/hlo_tff/hlo_tff.yaml").read_text())
    if ratio is not None:
        sizes["ratio"] = ratio
    (cell / "hlo_tff.yaml").write_text(yaml.safe_dump(sizes))
    shutil.copyfile(ROOT / "cells/hlo_tff/hlo_tff.spice.in", cell / "hlo_tff.spice.in")
    result = subprocess.run([sys.executable, "-m", "tessel.schematic", str(cell), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tmp_path / "hlo_tff.spice"


def generate(script, out, spice, **defines):
    temp = out / "tmp"
    temp.mkdir(parents=True, exist_ok=True)
    command = [klayout(), "-b", "-rm", str(AUTORUN), "-r", str(script), "-rd", "out=%s" % out,
               "-rd", "schematic=%s" % spice]
    for name, value in defines.items():
        command += ["-rd", "%s=%s" % (name, value)]
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=str(temp)),
                          capture_output=True, text=True, timeout=300)


def texts(layout, cell, layer):
    found = []
    for shape in cell.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found.append(shape.text.string)
    return sorted(found)


def test_the_block_has_its_ports_on_metal3_its_supplies_on_metal1_and_its_origin_at_zero(tmp_path):
    spice = schematic(tmp_path)
    result = generate(ROOT / "cells/hlo_tff/hlo_tff.rb", tmp_path / "a", spice)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "a/hlo_tff.gds"))
    top = layout.top_cell()
    assert top.name == "hlo_tff"
    assert texts(layout, top, (30, 25)) == PORTS
    assert texts(layout, top, (8, 25)) == ["VDD", "VSS"]
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    assert (boundary.left, boundary.bottom) == (0, 0)

    again = generate(ROOT / "cells/hlo_tff/hlo_tff.rb", tmp_path / "b", spice)
    assert again.returncode == 0, again.stderr
    other = db.Layout()
    other.read(str(tmp_path / "b/hlo_tff.gds"))
    for layer in ((1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0)):
        first = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        second = db.Region(other.top_cell().begin_shapes_rec(other.layer(*layer)))
        assert (first ^ second).is_empty(), "layer %s differs between two runs" % (layer,)


def test_a_schematic_of_another_ratio_is_refused(tmp_path):
    result = generate(ROOT / "cells/hlo_tff/hlo_tff.rb", tmp_path, schematic(tmp_path, ratio=0.5))
    assert result.returncode != 0
    assert "not WL/WR = 0.9" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("missing", "not placed: XTO"),
    ("unshared", "share no source"),
    ("twice", "placed twice"),
])
def test_a_bad_floor_plan_fails(tmp_path, case, message):
    result = generate(CASES / "cml_floorplan.rb", tmp_path, schematic(tmp_path), case=case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "hlo_tff.gds").exists()


def test_a_missing_schematic_fails(tmp_path):
    result = generate(ROOT / "cells/hlo_tff/hlo_tff.rb", tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_the_committed_lef_is_a_block_with_its_bias_on_metal3():
    text = (ROOT / "lef/hlo_tff.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    pin = text.split("PIN VBN")[1].split("END VBN")[0]
    assert "USE ANALOG ;" in pin and "LAYER Metal3 ;" in pin
