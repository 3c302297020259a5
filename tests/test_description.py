"""Loading and validating each cell's characterisation description."""
from pathlib import Path

import pytest

from tessel.characterise import plan as plans
from tessel.characterise.plan import DescriptionError
from tessel.characterise.simulate import subcircuit_ports

ROOT = Path(__file__).parent.parent
DESCRIPTIONS = Path(__file__).parent / "cases" / "descriptions"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0}


def ports(cell):
    return subcircuit_ports(ROOT / "cells" / cell / ("%s.spice.in" % cell), cell)


@pytest.mark.parametrize("cell", ["dh_cntbit", "dh_hitlatch"])
def test_each_cell_description_loads_and_fits_its_ports(cell):
    found = plans.load(cell, ROOT / "cells")
    plans.validate(found(1.2, THRESHOLDS, 1.0), ports(cell))


def test_missing_description_fails(tmp_path):
    with pytest.raises(DescriptionError):
        plans.load("dh_hitlatch", tmp_path)


def test_garbled_description_fails():
    with pytest.raises(DescriptionError):
        plans.load("dh_hitlatch", DESCRIPTIONS / "garbled")


def test_description_without_a_plan_class_fails():
    with pytest.raises(DescriptionError):
        plans.load("dh_hitlatch", DESCRIPTIONS / "no_plan")


def test_description_of_another_cell_fails(tmp_path):
    folder = tmp_path / "dh_hitlatch"
    folder.mkdir()
    (folder / "dh_hitlatch_char.py").write_text((ROOT / "cells/dh_cntbit/dh_cntbit_char.py").read_text())
    with pytest.raises(DescriptionError):
        plans.load("dh_hitlatch", tmp_path)


def test_description_naming_a_pin_the_cell_lacks_fails():
    base = plans.load("dh_hitlatch", ROOT / "cells")

    class Foreign(base):
        def widths(self):
            return base.widths(self) + [("RST", [("rise_constraint", [None])])]

    with pytest.raises(DescriptionError, match="RST"):
        plans.validate(Foreign(1.2, THRESHOLDS, 1.0), ports("dh_hitlatch"))


def test_description_naming_a_pin_in_a_when_the_cell_lacks_fails():
    base = plans.load("dh_cntbit", ROOT / "cells")

    class Foreign(base):
        constraint_when = {("SI", "SCK"): "SHIFT&!EN"}

    with pytest.raises(DescriptionError, match="EN"):
        plans.validate(Foreign(1.2, THRESHOLDS, 1.0), ports("dh_cntbit"))


def test_description_leaving_a_port_without_direction_fails():
    base = plans.load("dh_hitlatch", ROOT / "cells")

    class Partial(base):
        inputs = ["HIT"]

    with pytest.raises(DescriptionError):
        plans.validate(Partial(1.2, THRESHOLDS, 1.0), ports("dh_hitlatch"))
