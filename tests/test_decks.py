import dataclasses
import os
import re

import pytest

from knoll import cell, decks, family, kit, netlist
from knoll.decks import DeckError

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
MEAS = re.compile(r"^\.meas tran (\w+) TRIG v\((\w+)\) VAL=\{([^}]*)\} (RISE|FALL)=1 TD=\{([^}]*)\} "
                  r"TARG v\((\w+)\) VAL=\{([^}]*)\} (RISE|FALL)=1 TD=\{([^}]*)\}$")


def arc_of(target, name):
    return next(arc for arc in target.arcs if arc.name == name)


def points(target_corner, pairs):
    return [decks.Point(slew, load, target_corner.supply) for slew, load in pairs]


def render(name, arc_name, pairs=((0.1, 0.01), (0.5, 0.05)), header=None, corner=None,
           step_scale=1.0):
    target = cell.load(name)
    corner = corner or family.corners(target.family)[0]
    header = header or kit.read_header()
    return decks.render_arc(target, arc_of(target, arc_name), points(corner, pairs), header,
                            netlist.text(target), corner, step_scale)


def lines(text):
    return [line.strip() for line in text.splitlines()]


def cards(text):
    found = []
    for line in lines(text):
        if not line.startswith(".meas") or line.split()[2].startswith(("settle_", "e1_", "e2_")):
            continue
        match = MEAS.match(line)
        assert match, line
        found.append(match.groups())
    assert sorted(card[0] for card in found) == sorted(
        ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
    return found


def scaled_header(lower, upper, input_pct, output_pct):
    header = kit.read_header()
    thresholds = dict(header.thresholds)
    for edge in ("rise", "fall"):
        thresholds[f"input_threshold_pct_{edge}"] = input_pct
        thresholds[f"output_threshold_pct_{edge}"] = output_pct
        thresholds[f"slew_lower_threshold_pct_{edge}"] = lower
        thresholds[f"slew_upper_threshold_pct_{edge}"] = upper

    # the driver waveform has to describe the same ramp under the new slew thresholds
    wave = dict(header.driver_waveform)
    span = (upper - lower) / 100.0
    wave["values"] = [[level * slew / span for level in wave["index_2"]] for slew in wave["index_1"]]
    return dataclasses.replace(header, thresholds=thresholds, driver_waveform=wave)


# deck layout

def test_arc_deck_layout():
    text, rows = render(ISOLATION, "A_X")
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                          "sky130.lib.spice")
    body = lines(text)

    assert [line for line in body if line.startswith(".lib")] == [f'.lib "{models}" tt']
    assert body.count(".temp 25.0") == 1
    assert body.count(".option noinit norefvalue") == 1

    control = body[body.index(".control"):body.index(".endc") + 1]
    assert body.count(".control") == 1 and body.count(".endc") == 1
    assert control[-2:] == ["quit", ".endc"]
    assert len(rows) == 2
    for index, row in enumerate(rows):
        start = control.index(f"echo step {index}")
        end = control.index(f"echo end {index}")
        block = control[start:end]
        assert control.count(f"echo step {index}") == 1 and control.count(f"echo end {index}") == 1
        assert f"alterparam VPWR={row['supply']['VPWR']}" in block
        assert f"alterparam ramp={row['ramp']}" in block
        assert f"alterparam cl={row['load']}" in block
        assert f"alterparam t2={row['t2']}" in block
        assert f"alterparam tend={row['tend']}" in block
        assert block.count("reset") == 1
        assert [line for line in block if line.startswith("tran ")] == [
            f"tran {row['tmax']} {row['tend']} 0 {row['tmax']}"]
    assert sum(line.startswith("tran ") for line in control) == len(rows)


def test_arc_deck_temperature():
    hot = family.Corner("isolation", (("VPWR", 1.8),), temperature=100.0)
    text, _ = render(ISOLATION, "A_X", corner=hot)
    assert ".temp 100.0" in lines(text)
    assert ".temp 25.0" not in lines(text)


def test_arc_deck_no_rows():
    target = cell.load(ISOLATION)
    corner = family.corners("isolation")[0]
    with pytest.raises(DeckError, match="at least one row"):
        decks.render_arc(target, target.arcs[0], [], kit.read_header(), netlist.text(target), corner)


# measurement cards

def test_cards_positive_unate():
    found = cards(render(SHIFTER, "A_X")[0])
    for card in found:
        assert card[4] == card[8]

    name, trig, trig_val, trig_edge, td, targ, targ_val, targ_edge, _ = found[0]
    assert (name, trig, trig_edge, targ, targ_edge, td) == ("cell_rise", "A", "RISE", "X", "RISE", "t1-1p")
    assert trig_val == "0.5*VDDL" and targ_val == "0.5*VDDH"
    assert [card[0] for card in found] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert [card[4] for card in found] == ["t1-1p", "t1-1p", "t2-1p", "t2-1p"]


def test_cards_negative_unate():
    found = cards(render(ISOLATION, "SLEEP_X")[0])
    name, trig, _, trig_edge, td, targ, _, targ_edge, _ = found[0]
    assert (name, trig, trig_edge, targ, targ_edge, td) == ("cell_fall", "SLEEP", "RISE", "X", "FALL", "t1-1p")
    name, trig, _, trig_edge, td, targ, _, targ_edge, _ = found[2]
    assert (name, trig, trig_edge, targ, targ_edge, td) == ("cell_rise", "SLEEP", "FALL", "X", "RISE", "t2-1p")


def test_cards_thresholds_from_header():
    header = scaled_header(10.0, 90.0, 30.0, 70.0)
    text, rows = render(ISOLATION, "A_X", header=header)
    found = {card[0]: card for card in cards(text)}

    assert found["cell_rise"][2] == "0.3*VPWR" and found["cell_rise"][6] == "0.7*VPWR"
    assert found["cell_fall"][2] == "0.3*VPWR" and found["cell_fall"][6] == "0.7*VPWR"
    assert (found["rise_transition"][2], found["rise_transition"][6]) == ("0.1*VPWR", "0.9*VPWR")
    assert (found["fall_transition"][2], found["fall_transition"][6]) == ("0.9*VPWR", "0.1*VPWR")
    assert "0.5*VPWR" not in text
    assert float(rows[0]["ramp"]) == pytest.approx(0.1e-9 / 0.8, rel=1e-6)


# driver ramp

def test_ramp_seconds():
    header = kit.read_header()
    assert decks.ramp_seconds(0.1, header) == pytest.approx(0.1e-9 / 0.6)
    derated = dataclasses.replace(header, slew_derate=0.5)
    assert decks.ramp_seconds(0.1, derated) == pytest.approx(0.5 * 0.1e-9 / 0.6)


def test_ramp_seconds_thresholds_differ():
    header = kit.read_header()
    thresholds = dict(header.thresholds, slew_lower_threshold_pct_fall=30.0)
    with pytest.raises(DeckError, match="differ"):
        decks.ramp_seconds(0.1, dataclasses.replace(header, thresholds=thresholds))


def test_check_waveform():
    header = kit.read_header()
    decks.check_waveform(header)

    wave = dict(header.driver_waveform)
    wave["values"] = [row[:] for row in wave["values"]]
    wave["values"][3][1] += 1e-5
    with pytest.raises(DeckError, match="not a straight ramp"):
        decks.check_waveform(dataclasses.replace(header, driver_waveform=wave))


def test_check_waveform_threshold_mismatch():
    header = kit.read_header()
    thresholds = dict(header.thresholds)
    for edge in ("rise", "fall"):
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 10.0
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 90.0
    with pytest.raises(DeckError, match="not a straight ramp"):
        decks.check_waveform(dataclasses.replace(header, thresholds=thresholds))


# time step and settling window

def test_row_step():
    target = cell.load(SHIFTER)
    header = kit.read_header()
    corner = family.corners("shifters")[1]
    for point in points(corner, [(0.01, 0.0005), (1.5, 0.549)]):
        fastest, _ = decks.edge_estimate(target, point.load, header)
        row = decks.arc_row(target, point, header)
        half = decks.arc_row(target, point, header, step_scale=0.5)
        assert float(row["tmax"]) < fastest
        assert float(half["tmax"]) == pytest.approx(float(row["tmax"]) / 2, rel=1e-3)


def test_row_window_grows_with_load():
    target = cell.load(ISOLATION)
    header = kit.read_header()
    corner = family.corners("isolation")[0]
    light, heavy = (decks.arc_row(target, point, header)
                    for point in points(corner, [(0.1, 0.001), (0.1, 0.1)]))
    assert float(heavy["t2"]) > float(light["t2"])
    assert float(heavy["tend"]) - float(heavy["t2"]) > float(light["tend"]) - float(light["t2"])


# rails and side pins

def test_rail_expression():
    shifter = cell.load(SHIFTER)
    assert decks.rail_expression(shifter, "VPWR") == "VDDH"
    assert decks.rail_expression(shifter, "VPB") == "VDDH"
    assert decks.rail_expression(shifter, "LOWLVPWR") == "VDDL"
    assert decks.rail_expression(shifter, "VGND") == "0"
    assert decks.rail_expression(shifter, "VNB") == "0"

    isolation = cell.load(ISOLATION)
    assert decks.rail_expression(isolation, "VPB") == "VPWR"
    assert decks.rail_expression(isolation, "VGND") == "0"


def test_side_pins():
    data = lines(render(ISOLATION, "A_X")[0])
    assert "VSLEEP SLEEP 0 {0}" in data
    assert not any(line.startswith("VA ") and "PWL" not in line for line in data)

    enable = lines(render(ISOLATION, "SLEEP_X")[0])
    assert "VA A 0 {VPWR}" in enable
    assert any(line.startswith("VSLEEP SLEEP 0 PWL(") for line in enable)


# pin capacitance deck

def test_pincap_deck():
    target = cell.load(ISOLATION)
    corner = family.corners("isolation")[1]
    rows = decks.pincap_rows(target, target.inputs, [corner.supply])
    levels = {row["pin"]: row["levels"] for row in rows}
    assert levels["A"] == {"A": (0.0, 1.2), "SLEEP": (0.0, 0.0)}
    assert levels["SLEEP"] == {"A": (1.2, 1.2), "SLEEP": (0.0, 1.2)}

    text = decks.render_pincap(target, rows, kit.read_header(), netlist.text(target), corner, 0.1)
    body = lines(text)
    assert sum(line.startswith(".lib") for line in body) == 1
    assert body.count(".temp 25.0") == 1
    control = body[body.index(".control"):]
    for index in range(len(rows)):
        assert control.count(f"echo step {index}") == 1 and control.count(f"echo end {index}") == 1
    assert sum(line.startswith("tran ") for line in control) == len(rows)
    assert control[-3:] == ["quit", ".endc", ".end"]
    assert "alterparam hi_SLEEP=1.2" in control and "alterparam lo_A=1.2" in control
