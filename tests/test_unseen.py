"""Unseen-point gate: drawing, judging and picking the worst"""

import numpy as np
import pytest

from warmvt.checks import unseen
from warmvt.liberty import read

SLEWS = [1e-10, 2e-10, 5e-10, 1e-9]
LOADS = [1e-15, 4e-15, 1.6e-14]


def test_draw_is_fixed_and_strictly_inside():
    first = unseen.draw(SLEWS, LOADS, "cell/A/Y/tt")
    again = unseen.draw(SLEWS, LOADS, "cell/A/Y/tt")
    other = unseen.draw(SLEWS, LOADS, "cell/A/Y/subvt")
    assert first == again
    assert first != other
    assert len(first) == unseen.POINTS
    for slew, load in first:
        assert slew not in SLEWS and load not in LOADS
        assert SLEWS[0] < slew < SLEWS[-1] and LOADS[0] < load < LOADS[-1]
    assert any(slew > SLEWS[-2] for slew, _ in first)
    assert any(load > LOADS[-2] for _, load in first)


def test_draw_needs_two_points_an_axis():
    with pytest.raises(unseen.UnseenError):
        unseen.draw([1e-10], LOADS, "cell")


@pytest.mark.parametrize("table, spice, passed", [
    (1.0499e-9, 1e-9, True),     # just under 5 %
    (1.0501e-9, 1e-9, False),    # just past 5 %
    (11.9e-12, 10e-12, True),    # 1.9 ps, under the 2 ps floor
    (12.1e-12, 10e-12, False),   # 2.1 ps, past it
    (-0.96e-9, -1e-9, True),     # a negative delay by its size
])
def test_error_bound(table, spice, passed):
    assert unseen.error(table, spice)[1] is passed


def test_error_fails_on_non_finite_value():
    with pytest.raises(unseen.UnseenError):
        unseen.error(float("nan"), 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    rows = [{"miss_s": 1e-12, "bound_s": 2e-12, "name": "small"},
            {"miss_s": 3e-11, "bound_s": 5e-11, "name": "large"}]
    assert unseen.worst([rows[order[0]], rows[order[1]]])["name"] == "large"


def test_worst_of_nothing_fails():
    with pytest.raises(unseen.UnseenError):
        unseen.worst([])


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(read.LibertyError):
        unseen.check_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") { area : 1.0; ')
    with pytest.raises(read.LibertyError):
        unseen.check_library(garbled)
