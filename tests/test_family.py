import argparse

import pytest

from knoll import cli, family
from knoll.family import FamilyError


# each end of each range, and a step of 10 mV past it
@pytest.mark.parametrize("volts", [(1.20, 1.80), (1.80, 1.80), (1.20, 1.60), (1.60, 1.95), (1.80, 1.95)])
def test_shifter_pair_inside(volts):
    assert family.corner("shifters", volts).volts == {"VDDL": volts[0], "VDDH": volts[1]}


@pytest.mark.parametrize("volts, axis", [((1.19, 1.80), "VDDL 1.19"), ((1.81, 1.95), "VDDL 1.81"),
                                         ((1.20, 1.59), "VDDH 1.59"), ((1.20, 1.96), "VDDH 1.96")])
def test_shifter_pair_outside(volts, axis):
    with pytest.raises(FamilyError, match=f"{axis} V lies outside VDDL 1.20 to 1.80 V, VDDH 1.60 to 1.95 V"):
        family.corner("shifters", volts)


def test_shifter_order():
    assert family.corner("shifters", (1.70, 1.71)).name == "tt_025C_1v70_1v71"
    with pytest.raises(FamilyError, match="VDDL 1.71 V lies above VDDH 1.70 V"):
        family.corner("shifters", (1.71, 1.70))


@pytest.mark.parametrize("volts, inside", [(1.20, True), (1.95, True), (1.19, False), (1.96, False)])
def test_isolation_range(volts, inside):
    if inside:
        assert family.corner("isolation", (volts,)).nominal_voltage == volts
    else:
        with pytest.raises(FamilyError, match=f"VPWR {volts:.2f} V lies outside VPWR 1.20 to 1.95 V"):
            family.corner("isolation", (volts,))


def test_default_corners_inside():
    for name in family.FAMILIES:
        assert [corner.name for corner in family.corners(name)]


def test_name_round_trip():
    assert family.by_name("shifters", "tt_025C_1v28_1v72").volts == {"VDDL": 1.28, "VDDH": 1.72}
    assert family.by_name("isolation", "tt_025C_1v57").name == "tt_025C_1v57"


@pytest.mark.parametrize("name", ["", "garbled", "tt_025C_1v80_", "tt_025C_1.80", "tt_25C_1v80", "TT_025C_1v80",
                                  "tt_025C_1v8", "tt_025C_xvyy_1v80", "tt_025C_1v80 "])
def test_garbled_name(name):
    with pytest.raises(FamilyError, match="is not of the form tt_025C_1v20_1v80"):
        family.rails_of(name)


@pytest.mark.parametrize("name", ["ss_025C_1v80", "tt_100C_1v80"])
def test_other_conditions(name):
    with pytest.raises(FamilyError, match="only tt at 25 C"):
        family.rails_of(name)


def test_families_by_rail_count():
    assert family.families_of("tt_025C_1v20_1v80") == ["shifters"]
    assert family.families_of("tt_025C_1v20") == ["isolation"]


def test_unknown_family():
    with pytest.raises(FamilyError, match="unknown family nokit; the families are isolation, shifters"):
        family.get("nokit")


def test_convergence_stays_at_two_corners(monkeypatch):
    # a default build that grows by a held-out corner leaves the step convergence where it was
    grown = dict(family.FAMILIES["isolation"], corners=[(1.80,), (1.20,), (1.57,)])
    monkeypatch.setitem(family.FAMILIES, "isolation", grown)
    arguments = argparse.Namespace(family="isolation", cell=None, corner=None)
    chosen = cli._selection(arguments, family.convergence_corners)
    assert [corner.name for corner in chosen[0][1]] == ["tt_025C_1v80", "tt_025C_1v20"]
    assert [corner.name for corner in cli._selection(arguments)[0][1]][-1] == "tt_025C_1v57"
    shifters = argparse.Namespace(family="shifters", cell=None, corner=None)
    assert ([corner.name for corner in cli._selection(shifters, family.convergence_corners)[0][1]]
            == ["tt_025C_1v80_1v80", "tt_025C_1v20_1v80"])
