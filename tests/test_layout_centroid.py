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
    nets = common_centroid(7, 16, 5)
    assert len(nets) == 49
    assert Counter(nets.values()) == {"S": 16, "P4": 16, "P3": 8, "P2": 4, "P1": 2, "P0": 1, "DUMMY": 2}


def test_every_group_centred():
    nets = common_centroid(7, 16, 5)
    for name in set(nets.values()):
        assert centroid(nets, name) == pytest.approx((3.0, 3.0))
    assert nets[(3, 3)] == "P0"


def test_groups_spread_over_rows():
    nets = common_centroid(7, 16, 5)
    rows = {row for (row, _), net in nets.items() if net == "P4"}
    assert len(rows) >= 5


def test_larger_square_keeps_the_centre():
    nets = common_centroid(9, 16, 5)
    assert Counter(nets.values())["DUMMY"] == 81 - 47
    assert centroid(nets, "S") == pytest.approx((4.0, 4.0))


def test_square_too_small_fails():
    with pytest.raises(SystemExit):
        common_centroid(5, 16, 5)


def test_even_side_fails():
    with pytest.raises(SystemExit):
        common_centroid(8, 16, 5)


def test_two_odd_groups_fail():
    with pytest.raises(SystemExit):
        common_centroid(7, 15, 5)
