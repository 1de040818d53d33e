import math
import re

import pytest

from knoll import cell as cell_module
from knoll.decks import Point
from knoll.batch import LevelError, check_levels, check_settled

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
RAIL = 1.8
INSIDE = 0.17
PAST = 0.19
LABELS = {1: "before the first edge", 2: "before the second edge", 3: "at the end"}

# settled levels in order: before the first edge, before the second, at the end
SETTLED = {
    "A_X": (0.0, RAIL, 0.0),
    "SLEEP_X": (RAIL, 0.0, RAIL),
}


def arc(cell, name):
    return next(item for item in cell.arcs if item.name == name)


def rows(supply):
    return [Point(0.01, 0.0005, supply)]


def record(levels):
    return {f"settle_{index}": level for index, level in enumerate(levels, start=1)}


def check(cell_name, arc_name, records, supply=(("VPWR", RAIL),)):
    cell = cell_module.load(cell_name)
    check_levels(cell, arc(cell, arc_name), rows(supply), records, "deck")


# expected levels pass

@pytest.mark.parametrize("arc_name", ["A_X", "SLEEP_X"])
def test_expected_levels(arc_name):
    check(ISOLATION, arc_name, [record(SETTLED[arc_name])])


# each settled level just inside and just past a tenth of the rail, on both sides

@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("index", [1, 2, 3])
@pytest.mark.parametrize("arc_name", ["A_X", "SLEEP_X"])
def test_level_inside(arc_name, index, direction):
    levels = list(SETTLED[arc_name])
    levels[index - 1] += direction * INSIDE
    check(ISOLATION, arc_name, [record(levels)])


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("index", [1, 2, 3])
@pytest.mark.parametrize("arc_name", ["A_X", "SLEEP_X"])
def test_level_past(arc_name, index, direction):
    levels = list(SETTLED[arc_name])
    levels[index - 1] += direction * PAST
    message = (f"settled level of X {LABELS[index]} is {levels[index - 1]:.2f} V "
               f"where VPWR is {RAIL:.2f} V")
    with pytest.raises(LevelError, match=re.escape(message)):
        check(ISOLATION, arc_name, [record(levels)])


def test_later_row():
    good = record(SETTLED["A_X"])
    bad = record((0.0, RAIL - PAST, 0.0))
    cell = cell_module.load(ISOLATION)
    supply = (("VPWR", RAIL),)
    points = [Point(0.01, 0.0005, supply), Point(0.5, 0.05, supply)]
    with pytest.raises(LevelError, match="step 1 "):
        check_levels(cell, arc(cell, "A_X"), points, [good, bad], "deck")


# level shifter is held to its output rail, not its input rail

SHIFTER_SUPPLY = (("VDDL", 1.2), ("VDDH", 1.8))


def test_shifter_levels():
    check(SHIFTER, "A_X", [record((0.0, 1.8, 0.0))], SHIFTER_SUPPLY)


def test_shifter_input_rail_level():
    message = "settled level of X before the second edge is 1.20 V where VPWR is 1.80 V"
    with pytest.raises(LevelError, match=re.escape(message)):
        check(SHIFTER, "A_X", [record((0.0, 1.2, 0.0))], SHIFTER_SUPPLY)


# missing or garbled levels

def test_no_settle_values():
    with pytest.raises(LevelError):
        check(ISOLATION, "A_X", [{"cell_rise": 1e-10, "cell_fall": 1e-10}])


@pytest.mark.parametrize("index", [1, 2, 3])
def test_one_settle_value_missing(index):
    levels = record(SETTLED["A_X"])
    del levels[f"settle_{index}"]
    with pytest.raises(LevelError, match=f"settle_{index}"):
        check(ISOLATION, "A_X", [levels])


def test_record_missing():
    with pytest.raises(LevelError):
        check(ISOLATION, "A_X", [])


def test_level_not_a_number():
    levels = list(SETTLED["A_X"])
    levels[1] = math.nan
    with pytest.raises(LevelError):
        check(ISOLATION, "A_X", [record(levels)])


# settling within 1% of the rail before each edge

def settled(arc_name, records, supply=(("VPWR", RAIL),)):
    cell = cell_module.load(ISOLATION)
    check_settled(cell, arc(cell, arc_name), rows(supply), records, "deck")


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("index", [1, 2, 3])
@pytest.mark.parametrize("arc_name", ["A_X", "SLEEP_X"])
def test_settled_inside(arc_name, index, direction):
    levels = list(SETTLED[arc_name])
    levels[index - 1] += direction * 0.0179
    settled(arc_name, [record(levels)])


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("index", [1, 2, 3])
@pytest.mark.parametrize("arc_name", ["A_X", "SLEEP_X"])
def test_settled_past(arc_name, index, direction):
    levels = list(SETTLED[arc_name])
    levels[index - 1] += direction * 0.0181
    with pytest.raises(LevelError, match=f"X has not settled {LABELS[index]}"):
        settled(arc_name, [record(levels)])


# A_X rises first, so each of these levels is expected to differ from the one before it
@pytest.mark.parametrize("index, level, want", [(2, 1.75, "1.80"), (3, 0.05, "0.00")])
def test_settled_names_the_expected_level(index, level, want):
    levels = list(SETTLED["A_X"])
    levels[index - 1] = level
    message = f"X has not settled {LABELS[index]} ({level:.4f} V where {want} V is expected)"
    with pytest.raises(LevelError, match=re.escape(message)):
        settled("A_X", [record(levels)])


def test_settled_needs_every_level():
    with pytest.raises(LevelError, match="no settled level settle_2"):
        settled("A_X", [{"settle_1": 0.0, "settle_3": 0.0}])


def test_settled_not_a_number():
    with pytest.raises(LevelError, match="has not settled"):
        settled("A_X", [record((0.0, math.nan, 0.0))])
