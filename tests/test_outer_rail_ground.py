"""Tests of the outer-rail ground deck."""
import re
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

import decks

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import outer_rail_cases as cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "outer_rail_ground.drc"
TEMPLATE = ROOT / "build" / "template" / "template.yaml"
SUMMARY = re.compile(r"outer_rail_ground: (\d+) checks on \S+, (\d+) failed$")


def write_template(tmp_path, text=None, drop=None):
    """A template file with the measured row height and rail width, or the given text, or one key left out."""
    if text is None:
        values = {"row_height": 3.78, "rail_width": 0.44, "site_width": 0.48}
        text = "".join("%s: %s\n" % (key, value) for key, value in values.items() if key != drop)
    path = tmp_path / "template.yaml"
    path.write_text(text)
    return path


def run_deck(tmp_path, *definitions):
    return decks.run_deck(DECK, tmp_path, *definitions)


def check(tmp_path, gds, cell, template=None):
    """Run the deck on one cell; returns its exit status, its lines of output and the report's categories."""
    template = template or write_template(tmp_path)
    report = tmp_path / "outer_rails.lyrdb"
    status, lines = run_deck(tmp_path, "input=%s" % gds, "cell=%s" % cell, "template=%s" % template,
                             "report=%s" % report)
    return status, lines, report_items(report)


def summary(lines):
    match = SUMMARY.match(lines[-1])
    assert match, "last line is no summary: %s" % lines[-1]
    return int(match.group(1)), int(match.group(2))


def report_items(report):
    assert report.is_file(), "the deck wrote no report"
    database = rdb.ReportDatabase("")
    database.load(str(report))
    return {category.name(): category.num_items() for category in database.each_category()}


def failing(tmp_path, **options):
    status, lines, items = check(tmp_path, cases.rails_cell(tmp_path / "rails.gds", **options), "rails")
    assert status == 1, lines
    return lines, items


# cells that pass

def test_good_cell(tmp_path):
    status, lines, items = check(tmp_path, cases.rails_cell(tmp_path / "rails.gds"), "rails")
    assert status == 0, lines
    assert summary(lines) == (7, 0)
    assert lines[:-1] == ["bottom rail at y = 0: VSS over x = 0 to 4.8, substrate tie",
                          "middle rail at y = 3.78: VDD over x = 0 to 4.8",
                          "top rail at y = 7.56: VSS over x = 0 to 4.8, substrate tie",
                          "VDDG: on no rail",
                          "NWell: within y = 0.22 to 7.34"]
    assert items == {}


@pytest.mark.parametrize("options", [{"vddg": None}, {"vddg": "near"}, {"vddg": "crossing"}, {"nwell": (220, 7340)}],
                         ids=["no VDDG", "VDDG 5 nm from the rail", "VDDG over the rail on Metal2", "NWell at the rails' inner edges"])
def test_edge_cases_pass(tmp_path, options):
    status, lines, items = check(tmp_path, cases.rails_cell(tmp_path / "rails.gds", **options), "rails")
    assert status == 0, lines
    assert summary(lines) == (7, 0)
    assert items == {}


# rails

@pytest.mark.parametrize("rail, side", [("bottom", "right"), ("top", "left")])
@pytest.mark.parametrize("short, passes", [(cases.TOLERANCE - 1, True), (cases.TOLERANCE + 1, False)])
def test_outer_rail_short_of_a_side(tmp_path, rail, side, short, passes):
    gds = cases.rails_cell(tmp_path / "rails.gds", short=short, rail=rail, side=side)
    status, lines, items = check(tmp_path, gds, "rails")
    if passes:
        assert status == 0, lines
        assert summary(lines) == (7, 0)
    else:
        assert status == 1, lines
        assert summary(lines) == (7, 1)
        assert items == {"%s rail not VSS" % rail: 1}


@pytest.mark.parametrize("rail, text", [("bottom", "VDD"), ("middle", "VSS")])
def test_rail_with_the_wrong_label_fails(tmp_path, rail, text):
    lines, items = failing(tmp_path, relabel=(rail, text))
    supply = cases.RAILS[rail][1]
    assert summary(lines) == (7, 1)
    assert items == {"%s rail not %s" % (rail, supply): 1}
    assert "not %s at x = 0 to 4.8 (labels %s)" % (supply, text) in "\n".join(lines)


def test_rail_without_contacts_has_no_tie(tmp_path):
    lines, items = failing(tmp_path, untied="top")
    assert summary(lines) == (7, 1)
    assert items == {"top rail without substrate tie": 1}
    assert lines[2] == "top rail at y = 7.56: VSS over x = 0 to 4.8, no substrate tie"


# VDDG

@pytest.mark.parametrize("vddg", ["touching", "overlapping"])
def test_vddg_metal1_on_the_middle_rail_fails(tmp_path, vddg):
    lines, items = failing(tmp_path, vddg=vddg)
    assert summary(lines) == (7, 2)
    assert set(items) == {"middle rail not VDD", "VDDG on a rail"}
    assert "(labels VDD VDDG)" in lines[1], lines[1]
    assert lines[3] == "VDDG: on a rail in Metal1"


# wells

@pytest.mark.parametrize("nwell", [(219, 5810), (1750, 7341)])
def test_nwell_in_an_outer_rail_band_fails(tmp_path, nwell):
    lines, items = failing(tmp_path, nwell=nwell)
    assert summary(lines) == (7, 1)
    assert items == {"NWell outside the outer rails": 1}


# inputs that cannot be checked

def error(lines, items):
    assert items == {"error": 1}
    assert lines[-1].startswith("outer_rail_ground: error: "), lines[-1]
    return lines[-1][len("outer_rail_ground: error: "):]


@pytest.mark.parametrize("layer, name", [(cases.BOUNDARY, "Boundary"), (cases.METAL1, "Metal1"),
                                         (cases.METAL1_LABEL, "Metal1 label")])
def test_missing_layer_fails(tmp_path, layer, name):
    lines, items = failing(tmp_path, without=[layer])
    assert error(lines, items) == "layer %s holds no shape in rails" % name


def test_empty_cell_fails(tmp_path):
    status, lines, items = check(tmp_path, cases.empty_cell(tmp_path / "empty.gds"), "empty")
    assert status == 1, lines
    assert error(lines, items) == "cell empty holds no shape"


def test_single_height_boundary_fails(tmp_path):
    lines, items = failing(tmp_path, height=cases.ROW)
    assert error(lines, items) == "the boundary of rails is 3.78 um high, the template's double height is 7.56 um"


@pytest.mark.parametrize("gds, cell", [("garbled.gds", "rails"), ("absent.gds", "rails"), ("rails.gds", "other")])
def test_unreadable_input_fails(tmp_path, gds, cell):
    cases.rails_cell(tmp_path / "rails.gds")
    cases.garbled_file(tmp_path / "garbled.gds")
    status, lines, items = check(tmp_path, tmp_path / gds, cell)
    assert status == 1, lines
    message = error(lines, items)
    assert gds in message or cell in message, message


@pytest.mark.parametrize("template, message", [
    ({"drop": "rail_width"}, "template key rail_width in {path} is not a positive number: nil"),
    ({"text": "row_height: [3.78\n"}, "template file {path} is unreadable: "),
    ({"text": "3.78\n"}, "template file {path} holds no mapping"),
])
def test_unreadable_template_fails(tmp_path, template, message):
    path = write_template(tmp_path, **template)
    status, lines, items = check(tmp_path, cases.rails_cell(tmp_path / "rails.gds"), "rails", path)
    assert status == 1, lines
    assert error(lines, items).startswith(message.format(path=path))


def test_missing_template_fails(tmp_path):
    path = tmp_path / "absent.yaml"
    status, lines, items = check(tmp_path, cases.rails_cell(tmp_path / "rails.gds"), "rails", path)
    assert status == 1, lines
    assert error(lines, items) == "template file %s does not exist" % path


def test_missing_template_argument_fails(tmp_path):
    status, lines = run_deck(tmp_path, "input=%s" % cases.rails_cell(tmp_path / "rails.gds"), "cell=rails")
    assert status == 1, lines
    assert lines[-1].startswith("outer_rail_ground: error: give -rd input="), lines[-1]


# the library's double-height cells, which make gds writes to build/gds

@pytest.mark.parametrize("cell", ["dh_cntbit", "dh_hitlatch"])
def test_row_cell_passes(tmp_path, cell):
    gds = ROOT / "build" / "gds" / ("%s.gds" % cell)
    assert gds.is_file(), "%s is missing: make gds writes it" % gds
    assert TEMPLATE.is_file(), "%s is missing: make template writes it" % TEMPLATE
    status, lines, items = check(tmp_path, gds, cell, TEMPLATE)
    assert status == 0, lines
    assert summary(lines) == (7, 0)
    assert items == {}
