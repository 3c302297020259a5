"""The between-points check: interpolation, the limits, Liberty reading and the pending rows."""
from pathlib import Path

import pytest

from tessel.characterise import between
from tessel.characterise.between import BetweenError, compare_pending, constraint_tables, interpolate, judge

CASES = Path(__file__).parent / "cases"
INDEX = [0.0186, 0.51636, 1.263, 2.5074]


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
