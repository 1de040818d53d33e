from pathlib import Path

import pytest

from knoll import cell
from knoll.cell import CellError

CASES = Path(__file__).parent / "cases" / "cells"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


# shipped descriptions

def test_all_cells():
    assert {ISOLATION, SHIFTER} <= set(cell.all_cells())


def test_shifter():
    shifter = cell.load("lpflow_lsbuf_lh_isowell_4")
    assert shifter.name == SHIFTER and shifter.short == "lpflow_lsbuf_lh_isowell_4"
    assert shifter.family == "shifters" and shifter.netlist == "cdl"
    assert shifter.axes == {"VDDL": "LOWLVPWR", "VDDH": "VPWR"}
    assert [pin.name for pin in shifter.inputs] == ["A"]
    assert [pin.name for pin in shifter.outputs] == ["X"]
    assert shifter.pins["A"].power == "LOWLVPWR"
    assert shifter.pin_with_role("level_shifter_data").name == "A"
    assert shifter.pin_with_role("isolation_enable") is None
    assert shifter.level_shifter["type"] == "LH"

    (arc,) = shifter.arcs
    assert (arc.name, arc.sense, arc.when, arc.when_string) == ("A_X", "positive_unate", {}, "")


def test_isolation_side_states():
    isolation = cell.load(ISOLATION)
    assert isolation.family == "isolation" and isolation.netlist == "spice"
    data, enable = isolation.arcs

    # the data arc gets the enable pin released from asserted = 1
    assert (data.name, data.sense, data.when) == ("A_X", "positive_unate", {"SLEEP": 0})
    assert data.when_string == "!SLEEP"
    assert (enable.name, enable.sense, enable.when) == ("SLEEP_X", "negative_unate", {"A": 1})
    assert enable.when_string == "A"


def test_rail_voltage():
    shifter = cell.load(SHIFTER)
    supply = {"VDDL": 1.2, "VDDH": 1.8}
    assert shifter.rail_voltage("LOWLVPWR", supply) == 1.2
    assert shifter.rail_voltage("VPWR", supply) == 1.8
    assert shifter.rail_voltage("VPB", supply) == 1.8
    assert shifter.rail_voltage("VGND", supply) == 0.0
    assert shifter.rail_voltage("VNB", supply) == 0.0

    isolation = cell.load(ISOLATION)
    assert isolation.rail_voltage("VPB", {"VPWR": 1.2}) == 1.2


def test_rail_voltage_missing_axis():
    shifter = cell.load(SHIFTER)
    with pytest.raises(CellError, match="gives no VDDL"):
        shifter.rail_voltage("LOWLVPWR", {"VDDH": 1.8})


# descriptions with one fault each

def test_case_baseline():
    assert [arc.name for arc in cell.load("nokit_good", CASES).arcs] == ["A_X", "SLEEP_X"]


@pytest.mark.parametrize("name, message", [
    ("nokit_no_family", "missing 'family'"),
    ("nokit_pg_type", "rail VGND has unknown pg_type bulk"),
    ("nokit_side", r"arc SLEEP_X must hold every side input \['A'\]"),
    ("nokit_rail", "pin SLEEP: rail VDDX is not a rail of the cell"),
    ("nokit_missing", "no cell description"),
])
def test_case_faults(name, message):
    with pytest.raises(CellError, match=message):
        cell.load(name, CASES)
