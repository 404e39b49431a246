"""Track assignment in a routing channel."""

import pytest

pytest.importorskip("pya")

from monodel.layout.block import left_edge  # noqa: E402


@pytest.mark.parametrize("intervals", [
    [(0, 1000, "a"), (500, 2000, "b")],
    [(500, 2000, "b"), (0, 1000, "a")],
])
def test_overlapping_intervals_take_two_tracks_in_either_order(intervals):
    index, count = left_edge(intervals, 500)
    print("tracks:", index)
    assert count == 2
    assert index["a"] != index["b"]


def test_intervals_exactly_a_gap_apart_share_a_track():
    index, count = left_edge([(0, 1000, "a"), (1500, 2000, "b")], 500)
    assert count == 1


def test_intervals_one_grid_step_too_close_do_not_share():
    index, count = left_edge([(0, 1000, "a"), (1495, 2000, "b")], 500)
    assert count == 2


def test_reversed_interval_fails():
    with pytest.raises(ValueError):
        left_edge([(1000, 0, "a")], 500)


def test_a_net_twice_in_one_group_fails():
    with pytest.raises(ValueError):
        left_edge([(0, 100, "a"), (5000, 6000, "a")], 500)
