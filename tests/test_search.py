"""Seeded bisection: brackets that miss, the resolution and the widening limit."""
import pytest

from tessel.characterise.characterise import (EDGE_HALF_WIDTH_NS, SEED_HALF_WIDTH_NS, CharacterisationError,
                                              WideningError, predict, search, search_sides)


class Cell:
    """works(x) for a cell that needs x >= boundary; records every x asked for."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.asked = []

    def __call__(self, x):
        self.asked.append(x)
        return x >= self.boundary


def check_answer(cell, answer, resolution):
    assert answer >= cell.boundary
    assert answer - cell.boundary <= resolution
    assert answer in cell.asked


def test_full_range_finds_the_boundary():
    cell = Cell(0.1234)
    check_answer(cell, search(cell, -1.0, 1.0, 0.001), 0.001)


def test_seeded_bracket_that_holds_the_answer_takes_few_steps():
    cell = Cell(0.1234)
    check_answer(cell, search(cell, -1.0, 1.0, 0.002, seed=0.125, half_width=0.006), 0.002)
    assert len(cell.asked) <= 5


@pytest.mark.parametrize("seed", [0.05, 0.20])
def test_seeded_bracket_that_misses_widens(seed):
    # the bracket 0.044..0.056 lies below the answer, and 0.194..0.206 above it
    cell = Cell(0.1234)
    answer = search(cell, -1.0, 1.0, 0.002, seed=seed, half_width=0.006)
    check_answer(cell, answer, 0.002)
    assert answer not in (seed - 0.006, seed + 0.006)


def test_a_miss_below_never_returns_the_bracket_end():
    # the answer lies just above the bracket's high end, which fails
    cell = Cell(0.1061)
    answer = search(cell, -1.0, 1.0, 0.002, seed=0.100, half_width=0.006)
    assert answer != pytest.approx(0.106)
    check_answer(cell, answer, 0.002)


def test_a_miss_above_never_returns_the_bracket_end():
    # the answer lies below the bracket's low end, which works
    cell = Cell(0.0915)
    answer = search(cell, -1.0, 1.0, 0.002, seed=0.100, half_width=0.006)
    check_answer(cell, answer, 0.002)
    assert answer < 0.094


def test_bracket_just_past_the_resolution_takes_one_more_step():
    cell = Cell(0.1005)
    answer = search(cell, 0.0, 1.0, 0.002, seed=0.1010, half_width=0.001001)
    check_answer(cell, answer, 0.002)
    assert len(cell.asked) == 3
    cell = Cell(0.1005)
    answer = search(cell, 0.0, 1.0, 0.002, seed=0.1010, half_width=0.001)
    assert len(cell.asked) == 2


def test_widening_limit_reached_fails():
    cell = Cell(0.9)
    with pytest.raises(WideningError):
        search(cell, -1.0, 1.0, 0.002, seed=0.0, half_width=0.001, widenings=3)
    cell = Cell(-0.9)
    with pytest.raises(WideningError):
        search(cell, -1.0, 1.0, 0.002, seed=0.0, half_width=0.001, widenings=3)


def test_answer_outside_the_range_fails_in_both_directions():
    with pytest.raises(CharacterisationError):
        search(Cell(2.0), -1.0, 1.0, 0.002, seed=0.9, half_width=0.05)
    with pytest.raises(CharacterisationError):
        search(Cell(-2.0), -1.0, 1.0, 0.002, seed=-0.9, half_width=0.05)


def test_full_range_that_does_not_bracket_fails():
    with pytest.raises(CharacterisationError):
        search(lambda x: True, -1.0, 1.0)
    with pytest.raises(CharacterisationError):
        search(lambda x: False, -1.0, 1.0)


def test_seed_outside_the_range_fails():
    with pytest.raises(CharacterisationError):
        search(Cell(0.5), 0.0, 1.0, 0.002, seed=3.0, half_width=0.006)


def test_search_stops_after_a_bounded_count():
    with pytest.raises(CharacterisationError):
        search(lambda x: x >= 0.5, 0.0, 1.0, 0.0)


def test_prediction_from_the_neighbours():
    table = [[1.0, 2.5, None, None], [None] * 4, [None] * 4, [None] * 4]
    assert predict(table, 0, 0) == (None, None)
    # one neighbour: the whole range
    assert predict(table, 0, 1) == (None, None)
    assert predict(table, 1, 0) == (None, None)
    # the step from 1.0 to 2.5 repeated, with the wide bracket
    assert predict(table, 0, 2) == (pytest.approx(4.0), EDGE_HALF_WIDTH_NS)
    table[0][2] = 4.2
    table[1][0] = 1.5
    table[2][0] = 2.5
    assert predict(table, 3, 0) == (pytest.approx(3.5), EDGE_HALF_WIDTH_NS)
    # the plane of the left, upper and upper-left points, with the narrow bracket
    assert predict(table, 1, 1) == (pytest.approx(2.5 + 1.5 - 1.0), SEED_HALF_WIDTH_NS)


# side states

class Sides:
    """works(side, x) for side states that need x >= their own boundary."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.asked = []

    def __call__(self, side, x):
        self.asked.append((side, x))
        return x >= self.boundaries[side]


@pytest.mark.parametrize("boundaries", [[0.10, 0.16], [0.16, 0.10]])
def test_sides_in_both_orders_give_the_highest_boundary(boundaries):
    cell = Sides(boundaries)
    order = [0, 1]
    answer = search_sides(cell, [0, 1], -1.0, 1.0, order=order)
    assert 0.16 <= answer <= 0.162
    assert order[0] == boundaries.index(0.16)


@pytest.mark.parametrize("boundaries, seed, half_width", [
    ([0.10, 0.16], 0.10, 0.003),      # seeded on the lower side, which hands over
    ([0.10, 0.16], None, None),       # the whole range
    ([-5.0, 0.16], None, None),       # the first side works over the whole range
    ([0.16, -5.0], None, None),       # the same in the other order
    ([-5.0, 0.16], 0.16, 0.003),      # a seed far from the first side's boundary
    ([0.10, 0.90], 0.10, 0.003),      # a second side far above, found over the rest of the range
])
def test_sides_end_at_the_highest_boundary(boundaries, seed, half_width):
    answer = search_sides(Sides(boundaries), [0, 1], -1.0, 1.0, seed=seed, half_width=half_width, order=[0, 1])
    highest = max(boundaries)
    assert highest <= answer <= highest + 0.002


def test_sides_that_all_work_at_the_low_end_fail():
    with pytest.raises(CharacterisationError):
        search_sides(Sides([-5.0, -3.0]), [0, 1], -1.0, 1.0, order=[0, 1])


def test_a_side_that_never_works_fails():
    cell = Sides([0.10, 5.0])
    with pytest.raises(CharacterisationError):
        search_sides(cell, [0, 1], -1.0, 1.0, order=[0, 1])


def test_the_other_sides_run_once_at_the_answer():
    cell = Sides([0.16, 0.10, 0.05])
    search_sides(cell, [0, 1, 2], -1.0, 1.0, seed=0.16, half_width=0.003, order=[0, 1, 2])
    assert sum(1 for side, _ in cell.asked if side != 0) == 2
