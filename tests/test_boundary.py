"""The static boundary: reading the hold bench's figures and choosing the least static ratio."""
import pytest

from tessel import bench, boundary


def test_figures_are_read_from_the_bench_output():
    found = boundary.read_figures("master: 227.5 mV\ncount_errors = 0\nheld_diff_mv = 227.5\n")
    assert found == {"count_errors": 0, "held_diff_mv": 227.5}


def test_a_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="held_diff_mv"):
        boundary.read_figures("count_errors = 0\n")


def test_a_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="unreadable"):
        boundary.read_figures("count_errors = 0\nheld_diff_mv = 2x7\n")


@pytest.mark.parametrize("errors, held, static", [(0, 50.0, True), (0, 49.9, False), (1, 227.5, False)])
def test_static_means_the_hold_rows_pass(errors, held, static):
    assert boundary.is_static({"count_errors": errors, "held_diff_mv": held}) is static


@pytest.mark.parametrize("order", [("0.4", "0.45", "0.5"), ("0.5", "0.45", "0.4")])
def test_the_boundary_is_the_least_static_ratio_in_either_order(order):
    static = {"0.4": False, "0.45": True, "0.5": True}
    assert boundary.boundary({ratio: static[ratio] for ratio in order}) == "0.45"


def test_a_static_ratio_below_a_failing_one_does_not_count():
    assert boundary.boundary({"0.4": True, "0.45": False, "0.5": True}) == "0.5"


def test_no_static_top_ratio_fails():
    with pytest.raises(boundary.BoundaryError, match="not static"):
        boundary.boundary({"0.4": True, "0.5": False})


def test_an_empty_sweep_fails():
    with pytest.raises(boundary.BoundaryError):
        boundary.boundary({})
