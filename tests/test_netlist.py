import os
from pathlib import Path

import pytest

from knoll import cell, netlist
from knoll.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], words[5],
                               dict(word.split("=", 1) for word in words[6:] if "=" in word))
    return found


# kit CDL

def test_cdl_shifter():
    text = netlist.from_cdl(SHIFTER)
    lines = text.splitlines()
    assert lines[0] == f".SUBCKT {SHIFTER} A LOWLVPWR VGND VNB VPB VPWR X"
    assert lines[-1] == f".ends {SHIFTER}"

    found = devices(text)
    assert len(found) == 10 and len(lines) == 12
    for _, model, params in found.values():
        assert model.startswith("sky130_fd_pr__")
        assert not model.startswith("sky130_fd_pr__sky130_fd_pr__")
        assert set(params) <= {"w", "l", "m", "mult", "sa", "sb", "sd"}

    nodes, model, params = found["XMI24"]
    assert nodes == ["X", "net60", "VPWR", "VPB"]
    assert model == "sky130_fd_pr__pfet_01v8_hvt"
    assert params == {"w": "1.0", "l": "0.15", "m": "4", "mult": "1",
                      "sa": "0.265", "sb": "0.265", "sd": "0.28"}

    nodes, model, params = found["XMI23"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert params == {"w": "0.42", "l": "0.15", "m": "1", "mult": "1",
                      "sa": "0.265", "sb": "0.265", "sd": "0.28"}

    for dropped in ("topography", "area", "perim"):
        assert dropped not in text


def test_cdl_own_file():
    found = devices(netlist.from_cdl("nokit_inv", CASES / "good.cdl"))
    assert found["XMI1"][1] == "sky130_fd_pr__pfet_01v8_hvt"
    assert found["XMI2"][1] == "sky130_fd_pr__nfet_01v8"
    assert found["XMI2"][2] == {"w": "0.42", "l": "0.15", "m": "2"}


# kit SPICE

def test_spice_isolation():
    path = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
            / "sky130_fd_sc_hd.spice")
    lines = path.read_text().splitlines()
    start = lines.index(f".subckt {ISOLATION} A SLEEP VGND VNB VPB VPWR X")
    end = lines.index(".ends", start)
    assert netlist.from_spice(ISOLATION) == ("\n".join(lines[start:end + 1]) + "\n", 0)


# parallel fingers of the kit SPICE netlist

def test_fingers_joined():
    text, joined = netlist.from_spice("nokit_buf", CASES / "fingers.spice")
    found = devices(text)
    assert joined == 4
    assert sorted(found, key=lambda name: int(name[1:])) == [
        "X0", "X3", "X4", "X6", "X7", "X8", "X9", "X10", "X12", "X13", "X14", "X15", "X16", "X17",
        "X18", "X19", "X20", "X21"]

    # X1 runs between the same nets in the other order, and X11 lists w and l the other way round
    assert found["X0"][2]["m"] == "3"
    assert found["X3"][2]["m"] == "2"
    assert found["X10"][2] == {"l": "150000u", "w": "1e+06u", "m": "2"}

    # another width, body, gate, model, length or channel net stays apart
    for name in ("X4", "X6", "X7", "X12", "X13", "X14"):
        assert "m" not in found[name][2], name

    # one-sided parameters, a multiplier of its own, a continued card and another cell pass through
    for name in ("X15", "X16", "X17", "X18"):
        assert "m" not in found[name][2] or found[name][2]["m"] == "2", name
    assert found["X15"][2]["ad"] == "0.17" and "m" not in found["X15"][2]
    assert found["X17"][2] == {"w": "650000u", "l": "150000u", "mult": "2"}
    assert "X19 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\n+ l=150000u" in text
    assert "X20 A VGND VNB VPB VPWR mid nokit_inv\nX21 A VGND VNB VPB VPWR mid nokit_inv" in text
    assert text.startswith(".subckt nokit_buf A VGND VNB VPB VPWR\n+ X\n")


def test_isobufsrc_fingers():
    name = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
    text, joined = netlist.from_spice(name)
    found = devices(text)
    assert len(found) == 6 and joined == 30
    assert sorted(int(params["m"]) for _, _, params in found.values()) == [2, 2, 8, 8, 8, 8]
    assert netlist.text(cell.load(name)).startswith(
        f"* {name} from the kit SPICE netlist, 30 parallel fingers joined")


@pytest.mark.parametrize("case, message", [
    ("garbled_finger.spice", "device X0: unreadable parameter 'w'"),
    ("short_finger.spice", "device X0 has 3 nets before its model, not four"),
])
def test_damaged_finger(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.from_spice("nokit_buf", CASES / case)


def test_text_source_line():
    assert netlist.text(cell.load(ISOLATION)).startswith(f"* {ISOLATION} from the kit SPICE netlist")
    assert netlist.text(cell.load(SHIFTER)).startswith(f"* {SHIFTER} from the kit CDL schematic")


# failures

def test_unknown_cell():
    with pytest.raises(NetlistError, match="no subcircuit sky130_fd_sc_hd__nokit_cell"):
        netlist.from_cdl("sky130_fd_sc_hd__nokit_cell")
    with pytest.raises(NetlistError, match="no subcircuit sky130_fd_sc_hd__nokit_cell"):
        netlist.from_spice("sky130_fd_sc_hd__nokit_cell")


def test_device_without_length():
    with pytest.raises(NetlistError, match="MI2 has no l"):
        netlist.from_cdl("nokit_inv", CASES / "no_length.cdl")


def test_garbled_parameter():
    with pytest.raises(NetlistError, match="unreadable parameter 'sb'"):
        netlist.from_cdl("nokit_inv", CASES / "garbled.cdl")


def test_subckt_without_ends():
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.from_cdl("nokit_inv", CASES / "no_ends.cdl")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        netlist.from_cdl(SHIFTER)


@pytest.mark.parametrize("section, drawn", [("tt", False), ("ff", False), ("tt_mm", True),
                                            ("mc", True)])
def test_mismatch_sections(section, drawn):
    assert netlist.mismatch(section) == drawn


def test_joined_fingers_refused_with_mismatch(monkeypatch):
    monkeypatch.setattr(netlist.family, "PROCESS", "tt_mm")
    with pytest.raises(NetlistError, match="draws mismatch per device"):
        netlist.text(cell.load("sky130_fd_sc_hd__lpflow_isobufsrc_8"))
    assert netlist.text(cell.load(ISOLATION)).startswith(f"* {ISOLATION} from the kit SPICE netlist, as shipped")
