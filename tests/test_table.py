import re

import pytest

from knoll import table
from knoll.table import TableError

# values = x^2 + 3*y + x*y^2 on unequal spacing, so no corner repeats and the surface is not bilinear
SLEWS = [0.0, 1.0, 3.0]
LOADS = [0.0, 2.0, 3.0, 7.0]
VALUES = [[x * x + 3 * y + x * y * y for y in LOADS] for x in SLEWS]


# bilinear lookup

def test_table_corners_differ():
    assert VALUES == [[0, 6, 9, 21], [1, 11, 19, 71], [9, 27, 45, 177]]


def test_bilinear_off_grid():
    # u = 0.25 between x 0 and 1, v = 0.5 between y 2 and 3
    expected = 0.75 * 0.5 * 6 + 0.25 * 0.5 * 11 + 0.75 * 0.5 * 9 + 0.25 * 0.5 * 19
    assert expected == pytest.approx(9.375)
    assert table.bilinear(SLEWS, LOADS, VALUES, 0.25, 2.5) == pytest.approx(expected)


def test_bilinear_last_interval():
    # u = 0.75 between x 1 and 3, v = 0.75 between y 3 and 7
    value = table.bilinear(SLEWS, LOADS, VALUES, 2.5, 6.0)
    assert value == pytest.approx(0.0625 * 19 + 0.1875 * 45 + 0.1875 * 71 + 0.5625 * 177)
    assert value == pytest.approx(122.5)


def test_bilinear_on_nodes():
    assert table.bilinear(SLEWS, LOADS, VALUES, 1.0, 3.0) == pytest.approx(19.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, 0.0, 0.0) == pytest.approx(0.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, 3.0, 7.0) == pytest.approx(177.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, 3.0, 0.0) == pytest.approx(9.0)


@pytest.mark.parametrize("x, y", [(-0.01, 1.0), (3.01, 1.0), (1.0, -0.01), (1.0, 7.01)])
def test_bilinear_outside(x, y):
    with pytest.raises(TableError, match="outside"):
        table.bilinear(SLEWS, LOADS, VALUES, x, y)


@pytest.mark.parametrize("x", [9.5, 0.5])
def test_bilinear_outside_names_both_ends(x):
    message = f"{x} lies outside the axis 1.0 to 9.0"
    with pytest.raises(TableError, match=re.escape(message)):
        table.bilinear([1.0, 2.5, 9.0], LOADS, VALUES, x, 1.0)


@pytest.mark.parametrize("slews", [[0.0, 1.0, 1.0], [0.0, 3.0, 1.0]])
def test_bilinear_axis_not_increasing(slews):
    with pytest.raises(TableError, match="not strictly increasing"):
        table.bilinear(slews, LOADS, VALUES, 0.5, 1.0)


def test_bilinear_short_axis():
    with pytest.raises(TableError, match="two points"):
        table.bilinear([0.0], [0.0], [[1.0]], 0.0, 0.0)


def test_bilinear_shape():
    ragged = [row[:] for row in VALUES]
    ragged[1] = ragged[1][:3]
    with pytest.raises(TableError, match="shape"):
        table.bilinear(SLEWS, LOADS, ragged, 0.5, 1.0)
    with pytest.raises(TableError, match="shape"):
        table.bilinear(SLEWS, LOADS, VALUES[:2], 0.5, 1.0)
    with pytest.raises(TableError, match="shape"):
        table.bilinear(LOADS, SLEWS, VALUES, 0.5, 1.0)


# error bound

def test_bound():
    assert table.bound(100.0) == pytest.approx(5.0)
    assert table.bound(10.0) == pytest.approx(2.0)
    assert table.bound(-100.0) == pytest.approx(5.0)
    assert table.bound(40.0) == pytest.approx(2.0)
    assert table.bound(40.1) == pytest.approx(2.005)
    assert table.bound(39.9) == pytest.approx(2.0)


def test_bound_share():
    assert table.bound(100.0, 0.2) == pytest.approx(1.0)
    assert table.bound(10.0, 0.2) == pytest.approx(0.4)
    assert table.bound(40.1, 0.1) == pytest.approx(0.2005)


# midpoint rule, limit max(1%, 0.4 ps)

@pytest.mark.parametrize("middle, needed", [
    (10.39, False), (10.41, True),
    (9.61, False), (9.59, True),
])
def test_needs_midpoint_floor(middle, needed):
    assert table.needs_midpoint(9.0, 11.0, middle) is needed


@pytest.mark.parametrize("middle, needed", [
    (505.0, False), (505.1, True),
    (495.1, False), (494.9, True),
])
def test_needs_midpoint_percent(middle, needed):
    assert table.needs_midpoint(490.0, 510.0, middle) is needed


# midpoints of the written grid, in library units (ns and pJ)

def test_midpoints_of_an_index():
    assert table.midpoints([0.01, 0.03, 0.1]) == [0.02, 0.065]
    assert table.midpoints([0.0005, 0.0013]) == [0.0009]


@pytest.mark.parametrize("quantity, left, right, middle, needed", [
    # 0.15 ns has a bound of 7.5 ps, a fifth of which is 1.5 ps
    ("cell_rise", 0.1, 0.2, 0.1516, True), ("cell_rise", 0.1, 0.2, 0.1514, False),
    ("fall_transition", 0.1, 0.2, 0.1484, True), ("fall_transition", 0.1, 0.2, 0.1486, False),
    # 20 fJ lies under the 2 fJ floor, a fifth of which is 0.4 fJ
    ("rise_power_VPWR", 0.01, 0.03, 0.02041, True), ("rise_power_VPWR", 0.01, 0.03, 0.02039, False),
    ("fall_power_LOWLVPWR", -0.01, -0.03, -0.02041, True),
])
def test_midpoint_needed_in_ps_and_fj(header, quantity, left, right, middle, needed):
    assert table.midpoint_needed(quantity, left, right, middle, header) is needed


def test_midpoint_miss():
    assert table.midpoint_miss(9.0, 11.0, 10.3) == pytest.approx(0.3)
    assert table.midpoint_miss(11.0, 9.0, 9.7) == pytest.approx(0.3)


# step halving, limit max(0.5%, 0.2 ps)

@pytest.mark.parametrize("coarse, inside", [
    (10.19, True), (10.21, False),
    (9.81, True), (9.79, False),
])
def test_step_move_floor(coarse, inside):
    move, ok = table.step_move(coarse, 10.0)
    assert move == pytest.approx(abs(coarse - 10.0))
    assert ok is inside


@pytest.mark.parametrize("coarse, inside", [
    (502.4, True), (502.6, False),
    (497.6, True), (497.4, False),
])
def test_step_move_percent(coarse, inside):
    move, ok = table.step_move(coarse, 500.0)
    assert move == pytest.approx(abs(coarse - 500.0))
    assert ok is inside


def test_worst():
    assert table.worst([("cell_rise", 0.3), ("cell_fall", 0.7)]) == ("cell_fall", 0.7)
    assert table.worst([("cell_fall", 0.7), ("cell_rise", 0.3)]) == ("cell_fall", 0.7)
    with pytest.raises(TableError):
        table.worst([])


# steps down with load

@pytest.mark.parametrize("row, steps", [
    # a tenth of the 2 ps floor is 0.2 ps, and of 5% at 100 ps it is 0.5 ps
    ([30.0, 29.79, 31.0], [(0, pytest.approx(0.21), 2.0)]),
    ([30.0, 29.81, 31.0], []),
    ([100.0, 99.49, 120.0], [(0, pytest.approx(0.51), 5.0)]),
    ([100.0, 99.51, 120.0], []),
    ([10.0, 12.0, 11.7, 11.9], [(1, pytest.approx(0.3), 2.0)]),
])
def test_load_steps(row, steps):
    assert table.load_steps([row]) == [steps]


def test_load_steps_of_each_row():
    found = table.load_steps([[10.0, 9.0], [10.0, 11.0], [50.0, 49.0]])
    assert [len(row) for row in found] == [1, 0, 1]
