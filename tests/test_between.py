"""The between-points check: interpolation, limits, Liberty reading, pending rows, stated points and grids."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tessel.characterise import between, compare, plan as plans
from tessel.characterise.between import BetweenError, compare_pending, constraint_tables, interpolate, judge
from tessel.characterise.characterise import check_grids, constraint_grid
from tessel.characterise.liberty import write_library
from tessel.characterise.plan import DescriptionError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
INDEX = [0.0186, 0.51636, 1.263, 2.5074]
SPLIT = [0.0186, 0.26748, 0.51636, 1.263, 2.5074]
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
REMOVAL = ("CLR", "HIT", "removal_rising", "fall_constraint")
HEADER = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0,
          "nom_process": 1.0}


def good():
    return (CASES / "between_good.lib").read_text()


# interpolation

def test_interpolation_against_a_hand_calculation():
    tables = constraint_tables(good(), "latch")
    assert len(tables) == 1
    table = tables[0]
    assert (table["pin"], table["related"], table["kind"], table["direction"]) == \
        ("D", "CK", "setup_rising", "rise_constraint")
    # Between rows 2 and 3 (1.263, 2.5074) and columns 1 and 2 (0.51636, 1.263), at x = 1.885
    # and y = 0.88968: u = (1.885 - 1.263) / 1.2444 = 0.49984, v = (0.88968 - 0.51636) / 0.74664 = 0.5.
    # Corners 0.5, 0.7 (row 2) and 0.6, 0.8 (row 3): 0.50016*0.5*0.5 + 0.49984*0.5*0.6
    # + 0.50016*0.5*0.7 + 0.49984*0.5*0.8 = 0.125040 + 0.149952 + 0.175056 + 0.199936 = 0.649984
    value = interpolate(table["index_1"], table["index_2"], table["values"], 1.885, 0.88968)
    assert value == pytest.approx(0.649984, abs=2e-6)


def test_interpolation_is_exact_at_the_grid_and_refuses_outside():
    table = constraint_tables(good(), "latch")[0]
    assert interpolate(INDEX, INDEX, table["values"], 1.263, 0.51636) == pytest.approx(0.5)
    with pytest.raises(BetweenError):
        interpolate(INDEX, INDEX, table["values"], 2.6, 0.5)
    with pytest.raises(BetweenError):
        interpolate(INDEX, INDEX, table["values"][:3], 1.0, 0.5)


def test_points_lie_between_the_grid():
    for x, y in between.points(INDEX, INDEX):
        assert x not in INDEX and y not in INDEX
        assert INDEX[0] < x < INDEX[-1] and INDEX[0] < y < INDEX[-1]


# limits

def test_just_past_ten_ps():
    # 5% of 0.1 ns is 5 ps, so the 10 ps limit is the larger
    assert judge(0.0899, 0.100)[2]
    assert not judge(0.0901, 0.100)[2]


def test_just_past_five_percent():
    # 5% of 0.4 ns is 20 ps, larger than 10 ps
    assert judge(0.3799, 0.400)[2]
    assert not judge(0.3801, 0.400)[2]


def test_five_percent_of_a_negative_constraint():
    # hold and removal can be negative: 5% of 0.3 ns is 15 ps
    assert judge(-0.3151, -0.300)[2]
    assert not judge(-0.3149, -0.300)[2]


def test_a_pessimistic_liberty_never_misses():
    assert not judge(0.5, 0.1)[2]
    assert judge(0.1, 0.5)[2]


# Liberty and pending input

def test_garbled_liberty_fails():
    with pytest.raises(BetweenError):
        constraint_tables(good()[:400], "latch")


def test_missing_cell_fails():
    with pytest.raises(BetweenError):
        constraint_tables(good(), "flop")


def test_table_with_a_missing_row_fails():
    text = good().replace('"0.4, 0.6, 0.8, 1.0" \\\n', "").replace('"0.3, 0.5, 0.7, 0.9", \\', '"0.3, 0.5, 0.7, 0.9" \\')
    with pytest.raises(BetweenError):
        constraint_tables(text, "latch")


def test_template_with_swapped_variables_fails():
    text = good().replace("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;", 1)
    text = text.replace("variable_2 : related_pin_transition;", "variable_2 : constrained_pin_transition;", 1)
    with pytest.raises(BetweenError):
        constraint_tables(text, "latch")


def test_pending_rows_in_both_orders():
    misses = ["between:a/x/1", "between:a/x/2"]
    assert compare_pending(misses, ["between:a/x/2", "between:a/x/1"]) == ([], [])
    assert compare_pending(list(reversed(misses)), ["between:a/x/1"]) == (["between:a/x/2"], [])
    assert compare_pending(["between:a/x/1"], ["between:a/x/2", "between:a/x/1"]) == ([], ["between:a/x/2"])


def test_pending_row_without_a_reason_fails():
    with pytest.raises(BetweenError):
        between.pending_keys("plan:cell:x    not built\nbetween:a/x/1\n")
    assert between.pending_keys("plan:cell:x    not built\nbetween:a/x/1  optimistic by 12 ps\n") == ["between:a/x/1"]


def test_missing_liberty_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:x    not built\n")
    code = between.main(["--cell", "dh_hitlatch", "--lib", str(tmp_path / "none_{corner}.lib"),
                         "--pending", str(pending), "--work", str(tmp_path / "work")])
    assert code == 1


def test_missing_pending_list_fails(tmp_path):
    code = between.main(["--cell", "dh_hitlatch", "--lib", str(CASES / "between_good.lib"),
                         "--pending", str(tmp_path / "pending"), "--work", str(tmp_path / "work")])
    assert code == 1


def test_cell_without_constraints_gives_no_table_and_one_with_tables_fails():
    switch = (CASES / "specify_switch.lib").read_text()
    assert constraint_tables(switch, "case_switch", expected=False) == []
    with pytest.raises(BetweenError):
        constraint_tables(switch, "case_switch")
    with pytest.raises(BetweenError):
        constraint_tables(good(), "latch", expected=False)


# stated points

def hitlatch(**attributes):
    """dh_hitlatch's description, with attributes replaced."""
    return type("Variant", (plans.load("dh_hitlatch", ROOT / "cells"),), attributes)(1.2, HEADER, 1.0)


def table(kind, index_1, index_2):
    return {"pin": "CLR", "related": "HIT", "kind": kind, "direction": "fall_constraint", "index_1": index_1,
            "index_2": index_2, "values": np.zeros((len(index_1), len(index_2))).tolist()}


def test_the_removal_point_is_stated_for_that_arc_at_typ_only():
    plan = hitlatch()
    typical, slow = between.stated_points(plan, TYPICAL), between.stated_points(plan, SLOW)
    assert typical == {REMOVAL: [(0.88968, 0.26748)]}
    assert slow == {}
    removal = table("removal_rising", INDEX, SPLIT)
    chosen = between.table_points(removal, typical)
    assert (0.88968, 0.26748) in chosen and (0.88968, 0.26748) not in between.points(INDEX, SPLIT)
    assert "between:dh_hitlatch/typ_1p20V_25C/CLR/HIT/removal_rising/fall_constraint/0.8897,0.2675" in \
        [between.point_key("dh_hitlatch", TYPICAL, removal, x, y) for x, y in chosen]
    assert (0.88968, 0.26748) not in between.table_points(removal, slow)
    assert (0.88968, 0.26748) not in between.table_points(table("recovery_rising", SPLIT, INDEX), typical)


def test_a_stated_point_that_the_check_chooses_anyway_runs_once():
    kit = table("removal_rising", INDEX, INDEX)
    assert between.table_points(kit, {REMOVAL: [(0.8897, 0.2675)]}) == between.points(INDEX, INDEX)
    assert between.table_points(kit, {REMOVAL: [(0.7, 0.2)]}) == between.points(INDEX, INDEX) + [(0.7, 0.2)]


def test_a_stated_point_outside_its_table_fails():
    with pytest.raises(BetweenError):
        between.table_points(table("removal_rising", INDEX, SPLIT), {REMOVAL: [(2.6, 0.2)]})
    with pytest.raises(BetweenError):
        between.table_points(table("removal_rising", INDEX, SPLIT), {REMOVAL: [(0.5, 0.01)]})


@pytest.mark.parametrize("stated", [
    [(REMOVAL, TYPICAL, 0.88968, 0.26748)],
    {("CLR", "HIT", "setup_rising", "fall_constraint"): {TYPICAL: [(0.9, 0.3)]}},
    {("CLR", "HIT", "removal_rising", "rise_constraint"): {TYPICAL: [(0.9, 0.3)]}},
    {("HIT", "CLR", "removal_rising", "fall_constraint"): {TYPICAL: [(0.9, 0.3)]}},
    {REMOVAL: [(0.9, 0.3)]},
    {REMOVAL: {}},
    {REMOVAL: {"typ_nokit": [(0.9, 0.3)]}},
    {REMOVAL: {TYPICAL: [(0.9,)]}},
    {REMOVAL: {TYPICAL: [(0.9, 0.3, 0.1)]}},
    {REMOVAL: {TYPICAL: [("0.9 ns", 0.3)]}},
    {REMOVAL: {TYPICAL: 0.9}},
    {REMOVAL: {TYPICAL: []}},
    {REMOVAL: {TYPICAL: [(0.9, 0.3)], SLOW: [(0.9,)]}},
])
def test_a_garbled_stated_point_fails(stated):
    with pytest.raises(BetweenError):
        between.stated_points(hitlatch(between_points=stated), TYPICAL)


def run_check(tmp_path, cells, lib):
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:x    not built\n")
    return between.main(["--cell", "dh_hitlatch", "--corner", TYPICAL, "--cells-dir", str(cells), "--lib", str(lib),
                         "--netlist", str(ROOT / "cells" / "dh_hitlatch" / "dh_hitlatch.spice.in"),
                         "--pending", str(pending), "--work", str(tmp_path / "work")])


def test_a_stated_point_of_a_table_that_liberty_lacks_fails_the_check(tmp_path, capsys):
    assert run_check(tmp_path, ROOT / "cells", CASES / "between_hitlatch_recovery.lib") == 1
    assert "removal_rising" in capsys.readouterr().err


def test_a_garbled_stated_point_fails_the_check(tmp_path, capsys):
    text = (ROOT / "cells" / "dh_hitlatch" / "dh_hitlatch_char.py").read_text()
    assert text.count("[(0.88968, 0.26748)]") == 1
    folder = tmp_path / "cells" / "dh_hitlatch"
    folder.mkdir(parents=True)
    (folder / "dh_hitlatch_char.py").write_text(text.replace("[(0.88968, 0.26748)]", "[(0.88968,)]"))
    assert run_check(tmp_path, tmp_path / "cells", CASES / "between_hitlatch_recovery.lib") == 1
    assert "not pairs of slews" in capsys.readouterr().err


# a cell's own constraint grid

def test_hitlatch_splits_the_first_slew_interval_of_its_bent_axes():
    plan = hitlatch()
    check_grids(plan)
    assert constraint_grid(plan, "CLR", "HIT", "recovery_rising") == (SPLIT, INDEX)
    assert constraint_grid(plan, "CLR", "HIT", "removal_rising") == (INDEX, SPLIT)


def test_a_cell_without_a_grid_of_its_own_keeps_the_kits():
    plan = plans.load("dh_cntbit", ROOT / "cells")(1.2, HEADER, 1.0)
    check_grids(plan)
    assert plan.constraints()
    for pin, related, kind, _ in plan.constraints():
        assert constraint_grid(plan, pin, related, kind) == (INDEX, INDEX)


@pytest.mark.parametrize("grid", [
    [(("CLR", "HIT", "removal_rising"), INDEX, SPLIT)],
    {("CLR", "HIT", "setup_rising"): (SPLIT, INDEX)},
    {("CLR", "HIT", "removal_rising"): (INDEX,)},
    {("CLR", "HIT", "removal_rising"): (INDEX, list(reversed(SPLIT)))},
    {("CLR", "HIT", "removal_rising"): (INDEX, [0.0186, 0.26748, 0.26748, 2.5074])},
    {("CLR", "HIT", "removal_rising"): (INDEX, [0.0186, 0.26748, 1.263])},
    {("CLR", "HIT", "removal_rising"): (INDEX, [0.01, 0.26748, 2.5074])},
    {("CLR", "HIT", "removal_rising"): (INDEX, [2.5074])},
    {("CLR", "HIT", "removal_rising"): (INDEX, "0.0186, 2.5074")},
])
def test_a_garbled_grid_fails(grid):
    with pytest.raises(DescriptionError):
        check_grids(hitlatch(constraint_grid=grid))


def stand_in_library(plan, constraints):
    """dh_hitlatch's Liberty at the typical corner from made-up figures and the given constraint entries."""
    flat = [[0.1] * 7 for _ in range(7)]
    arcs = [{"key": key, "related": related, "out": out, "type": kind, "sense": sense, "when": when,
             "tables": {(quantity, "rise" if rising else "fall"): flat for rising in edges
                        for quantity in ("delay_ns", "slew_ns", "energy_pj")}}
            for key, related, out, edges, kind, sense, when, _ in plan.arcs()]
    keys = set(plan.inputs) | {key for _, _, rise, fall in plan.passive for key in (rise, fall) if key}
    pins = {key: {("energy", True): [0.001] * 7, ("energy", False): [0.001] * 7,
                  ("capacitance", True): 0.002, ("capacitance", False): 0.002} for key in keys}
    widths = [{"pin": pin, "tables": {direction: [0.2, 0.25, 0.3] for direction, _ in groups}}
              for pin, groups in plan.widths()]
    figures = {"arcs": arcs, "pins": pins, "leakage": [(state, 50.0) for state in plan.leakage_states()],
               "constraints": constraints, "widths": widths}
    return write_library(TYPICAL, HEADER, ["dh_hitlatch"], {"dh_hitlatch": plan}, {"dh_hitlatch": figures},
                         {"dh_hitlatch": 5.0}, "tests")


def constraint_entries(plan, grids):
    entries = []
    for pin, related, kind, groups in plan.constraints():
        index_1, index_2 = grids(pin, related, kind)
        entries.append({"pin": pin, "related": related, "type": kind, "index": (index_1, index_2),
                        "tables": {direction: [[0.1 + 0.01 * i + 0.001 * j for j in range(len(index_2))]
                                               for i in range(len(index_1))] for direction, _ in groups}})
    return entries


def test_liberty_gives_each_grid_a_template_and_reads_back():
    plan = hitlatch()
    text = stand_in_library(plan, constraint_entries(plan, lambda *key: constraint_grid(plan, *key)))
    for name in ("constraint_template_4x4", "constraint_template_5x4", "constraint_template_4x5"):
        assert text.count("lu_table_template (%s)" % name) == 1
    tables = {t["kind"]: t for t in constraint_tables(text, "dh_hitlatch")}
    assert (tables["recovery_rising"]["index_1"], tables["recovery_rising"]["index_2"]) == (SPLIT, INDEX)
    assert (tables["removal_rising"]["index_1"], tables["removal_rising"]["index_2"]) == (INDEX, SPLIT)
    assert np.shape(tables["removal_rising"]["values"]) == (4, 5)
    assert tables["removal_rising"]["values"][3][4] == pytest.approx(0.134)


def test_liberty_on_the_kits_grid_has_one_constraint_template():
    plan = hitlatch(constraint_grid={})
    text = stand_in_library(plan, constraint_entries(plan, lambda *key: (INDEX, INDEX)))
    assert text.count("lu_table_template (constraint_") == 1
    assert [len(t["index_2"]) for t in constraint_tables(text, "dh_hitlatch")] == [4, 4]


def test_a_table_that_does_not_fit_its_grid_fails():
    plan = hitlatch()
    entries = constraint_entries(plan, lambda *key: constraint_grid(plan, *key))
    entries[1]["index"] = (INDEX, INDEX)
    entries[1]["tables"]["fall_constraint"] = [[0.1] * 5 for _ in INDEX]
    with pytest.raises(KeyError):
        stand_in_library(plan, entries)


def test_sta_reads_a_grid_of_the_cells_own_without_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    plan = hitlatch()
    path = tmp_path / "grid.lib"
    path.write_text(stand_in_library(plan, constraint_entries(plan, lambda *key: constraint_grid(plan, *key))))
    script = tmp_path / "read.tcl"
    script.write_text("read_liberty %s\nreport_lib_cell tessel_%s/dh_hitlatch\n" % (path, TYPICAL))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0
    assert "Cell dh_hitlatch" in output
    assert [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()] == []


def test_comparison_finds_the_kits_grid_point_in_a_split_table():
    text = (CASES / "between_hitlatch_recovery.lib").read_text()
    # point (2, 1) of the kit's grid is CLR 1.263 and HIT 0.51636, the fourth row of the split CLR index
    value = compare.liberty_value(text, "dh_hitlatch", "constraint", "CLR", "HIT", "recovery_rising",
                                  "fall_constraint", 2, 1)
    assert value == pytest.approx(-0.0146955)
    moved = text.replace("0.51636, 1.263, 2.5074", "0.51636, 1.3, 2.5074")
    with pytest.raises(BetweenError):
        compare.liberty_value(moved, "dh_hitlatch", "constraint", "CLR", "HIT", "recovery_rising",
                              "fall_constraint", 2, 1)
