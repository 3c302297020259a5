"""Tests of the differential pair symmetry deck."""
import re
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

import decks

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import pair_symmetry_cases as cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "pair_symmetry.drc"
SUMMARY = re.compile(r"pair_symmetry: (\d+) pairs, (\d+) asymmetric$")


def run_deck(tmp_path, *definitions):
    return decks.run_deck(DECK, tmp_path, *definitions)


def check(tmp_path, gds, cell):
    """Run the deck on one cell; returns its exit status, its lines of output and the report's path."""
    report = tmp_path / "pair_symmetry.lyrdb"
    status, lines = run_deck(tmp_path, "input=%s" % gds, "cell=%s" % cell, "report=%s" % report)
    return status, lines, report


def summary(lines):
    match = SUMMARY.match(lines[-1])
    assert match, "last line is no summary: %s" % lines[-1]
    return int(match.group(1)), int(match.group(2))


def report_items(report):
    database = rdb.ReportDatabase("")
    database.load(str(report))
    return {category.name(): category.num_items()
            for pair in database.each_category() for category in pair.each_sub_category()}


# symmetric pairs

def test_symmetric_pair(tmp_path):
    status, lines, report = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds"), "pair")
    assert status == 0, lines
    assert summary(lines) == (1, 0)
    assert lines[0] == "pair TAIL: $1 at (-0.255, 0.5) and $2 at (0.255, 0.5), axis x = 0, symmetric"
    assert report_items(report) == {}


def test_fingered_halves_are_one_pair(tmp_path):
    status, lines, _ = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds", fingers=2), "pair")
    assert status == 0, lines
    assert summary(lines) == (1, 0)
    assert "at (-0.9, 0.5)" in lines[0] and "at (0.9, 0.5)" in lines[0], lines[0]


def test_stacked_pair_has_a_horizontal_axis(tmp_path):
    status, lines, _ = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds", turned=True), "pair")
    assert status == 0, lines
    assert summary(lines) == (1, 0)
    assert "axis y = 0, symmetric" in lines[0], lines[0]


def test_half_grid_axis_passes(tmp_path):
    status, lines, _ = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds", spread=5), "pair")
    assert status == 0, lines
    assert summary(lines) == (1, 0)
    assert "axis x = 0.0025" in lines[0], lines[0]


def test_clock_device_of_equal_size_leaves_the_group(tmp_path):
    status, lines, _ = check(tmp_path, cases.stage_cell(tmp_path / "stage.gds"), "stage")
    assert status == 0, lines
    assert summary(lines) == (3, 0)
    assert [line.split(":")[0] for line in lines[:-1]] == ["pair MR", "pair SR", "pair TR"]


# tolerance

@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shift, verdict", [(5, (1, 0)), (-5, (1, 0)), (10, (1, 1)), (-10, (1, 1))])
def test_drain_metal1_shift(tmp_path, side, shift, verdict):
    gds = cases.pair_cell(tmp_path / "pair.gds", shift=shift, side=side)
    status, lines, report = check(tmp_path, gds, "pair")
    assert summary(lines) == verdict
    if verdict[1]:
        assert status == 1, lines
        assert lines[0].endswith("asymmetric in Metal1"), lines[0]
        assert set(report_items(report)) == {"Metal1"}
    else:
        assert status == 0, lines


def test_stacked_pair_shift_fails(tmp_path):
    status, lines, _ = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds", turned=True, shift=10), "pair")
    assert status == 1, lines
    assert summary(lines) == (1, 1)


@pytest.mark.parametrize("side", ["left", "right"])
def test_metal1_stub_on_one_side_fails(tmp_path, side):
    status, lines, report = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds", stub=side), "pair")
    assert status == 1, lines
    assert summary(lines) == (1, 1)
    assert lines[0].endswith("asymmetric in Metal1"), lines[0]
    assert report_items(report)["Metal1"] > 0


# inputs that cannot be checked

def test_missing_layer_fails(tmp_path):
    gds = cases.pair_cell(tmp_path / "pair.gds", without=[cases.CONT])
    status, lines, _ = check(tmp_path, gds, "pair")
    assert status == 1, lines
    assert lines[-1] == "pair_symmetry: error: layer Cont holds no shape in pair"


def test_empty_cell_fails(tmp_path):
    status, lines, _ = check(tmp_path, cases.empty_cell(tmp_path / "empty.gds"), "empty")
    assert status == 1, lines
    assert lines[-1] == "pair_symmetry: error: layer Activ holds no shape in empty"


def test_garbled_file_fails(tmp_path):
    status, lines, _ = check(tmp_path, cases.garbled_file(tmp_path / "garbled.gds"), "pair")
    assert status == 1, lines
    assert lines[-1].startswith("pair_symmetry: error: "), lines[-1]
    assert "garbled.gds" in lines[-1]


def test_missing_file_fails(tmp_path):
    status, lines, _ = check(tmp_path, tmp_path / "absent.gds", "pair")
    assert status == 1, lines
    assert lines[-1].startswith("pair_symmetry: error: "), lines[-1]
    assert "absent.gds" in lines[-1]


def test_unknown_cell_fails(tmp_path):
    status, lines, _ = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds"), "other")
    assert status == 1, lines
    assert lines[-1].startswith("pair_symmetry: error: "), lines[-1]
    assert "other" in lines[-1]


def test_missing_cell_argument_fails(tmp_path):
    status, lines = run_deck(tmp_path, "input=%s" % cases.pair_cell(tmp_path / "pair.gds"))
    assert status == 1, lines
    assert lines[-1].startswith("pair_symmetry: error: give -rd input="), lines[-1]


def test_four_equal_devices_cannot_pair(tmp_path):
    status, lines, _ = check(tmp_path, cases.two_pair_cell(tmp_path / "two_pairs.gds"), "two_pairs")
    assert status == 1, lines
    assert lines[-1].startswith("pair_symmetry: error: net TAIL has 4 devices of one size that cannot be paired"), \
        lines[-1]


def test_common_net_on_a_gate_is_no_pair(tmp_path):
    status, lines, _ = check(tmp_path, cases.pair_cell(tmp_path / "pair.gds", tail_to_gate=True), "pair")
    assert status == 1, lines
    assert lines[-1] == "pair_symmetry: error: no differential pair in pair"
