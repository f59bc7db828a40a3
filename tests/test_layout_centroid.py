import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from cupit_dac import common_centroid  # noqa: E402


def centroid(nets, name):
    places = [place for place, net in nets.items() if net == name]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def test_counts_of_the_drawn_array():
    nets = common_centroid(3, 17, 16, 5)
    assert len(nets) == 51
    assert Counter(nets.values()) == {"S": 16, "P4": 16, "P3": 8, "P2": 4, "P1": 2, "P0": 1, "DUMMY": 4}


def test_every_group_centred():
    nets = common_centroid(3, 17, 16, 5)
    for name in set(nets.values()):
        assert centroid(nets, name) == pytest.approx((1.0, 8.0))
    assert nets[(1, 8)] == "P0"


def test_groups_spread_over_the_array():
    nets = common_centroid(3, 17, 16, 5)
    for name in ("S", "P4"):
        rows = {row for (row, _), net in nets.items() if net == name}
        columns = {column for (_, column), net in nets.items() if net == name}
        assert rows == {0, 1, 2}
        assert len(columns) >= 10


def test_square_keeps_the_centre():
    nets = common_centroid(7, 7, 16, 5)
    assert Counter(nets.values())["DUMMY"] == 2
    assert centroid(nets, "S") == pytest.approx((3.0, 3.0))
    assert centroid(nets, "P3") == pytest.approx((3.0, 3.0))


def test_array_too_small_fails():
    with pytest.raises(SystemExit):
        common_centroid(3, 15, 16, 5)


def test_even_side_fails():
    with pytest.raises(SystemExit):
        common_centroid(4, 13, 16, 5)
    with pytest.raises(SystemExit):
        common_centroid(13, 4, 16, 5)


def test_two_odd_groups_fail():
    with pytest.raises(SystemExit):
        common_centroid(3, 17, 15, 5)
