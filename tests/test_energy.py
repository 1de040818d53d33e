import math
import re
from pathlib import Path

import pytest

from knoll import decks, family, kit, netlist, parse, run, toggle, train
from knoll import cell as cell_module
from knoll.batch import CharacterisationError
from knoll.cell import CellError

CASES = Path(__file__).parent / "cases"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
CLAMP_HIGH = "sky130_fd_sc_hd__nokit_inputiso1n"
DESIGN = CASES / "design" / "isolation_two_rows.csv"


@pytest.fixture(scope="module")
def shifter():
    return cell_module.load(SHIFTER)


# energy per edge and rail from a record, by hand

# windows of 2 ns and 4 ns, and a 0.5 pF load on the 1.8 V output rail
WINDOWS = ((1e-9, 3e-9), (3e-9, 7e-9))
OUTPUT = ("X", 0.5e-12, 1.8)
RECORD = {
    "e1_lowlvpwr": 5e-15, "e1_lowlvpwr_quiet": 1e-6,
    "e1_vpwr": 1.7e-12, "e1_vpwr_quiet": 2e-6,
    "e1_vpb": 3e-14, "e1_vpb_quiet": 4e-6,
    "e2_lowlvpwr": -7e-15, "e2_lowlvpwr_quiet": 0.5e-6,
    "e2_vpwr": 6e-14, "e2_vpwr_quiet": 3e-6,
    "e2_vpb": 5e-15, "e2_vpb_quiet": 0.25e-6,
}


def test_rail_energies_rising_output_first(shifter, header):
    # window 1, output 0.002 V to 1.798 V, so C V dv = 0.5p * 1.8 * 1.796 = 1.6164 pJ
    #   LOWLVPWR  5 fJ - 1 uW * 2 ns = 3 fJ
    #   VPWR      1700 fJ - 2 uW * 2 ns + (30 fJ - 4 uW * 2 ns) - 1616.4 fJ = 101.6 fJ
    # window 2, output falls, so nothing is taken off for the load
    #   LOWLVPWR  -7 fJ - 0.5 uW * 4 ns = -9 fJ
    #   VPWR      60 fJ - 3 uW * 4 ns + (5 fJ - 0.25 uW * 4 ns) = 52 fJ
    found = decks.rail_energies(shifter, RECORD, WINDOWS, ("rise", "fall"), (0.002, 1.798, 0.001),
                                header, OUTPUT)
    assert found == pytest.approx({"rise_power_LOWLVPWR": 0.003, "rise_power_VPWR": 0.1016,
                                   "fall_power_LOWLVPWR": -0.009, "fall_power_VPWR": 0.052},
                                  rel=1e-9)


def test_rail_energies_rising_output_second(shifter, header):
    # a negative-unate arc: window 2 carries the rising output, 0.002 V to 1.799 V,
    # so C V dv = 0.5p * 1.8 * 1.797 = 1.6173 pJ comes off VPWR there
    found = decks.rail_energies(shifter, RECORD, WINDOWS, ("fall", "rise"), (1.797, 0.002, 1.799),
                                header, OUTPUT)
    assert found == pytest.approx({"fall_power_LOWLVPWR": 0.003, "fall_power_VPWR": 1.718,
                                   "rise_power_LOWLVPWR": -0.009, "rise_power_VPWR": -1.5653},
                                  rel=1e-9)


def test_rail_energies_without_output(shifter, header):
    # a toggle row: no output moves, so only the quiet power comes off
    found = decks.rail_energies(shifter, RECORD, WINDOWS, ("rise", "fall"), (0.0, 0.0, 0.0), header)
    assert found == pytest.approx({"rise_power_LOWLVPWR": 0.003, "rise_power_VPWR": 1.718,
                                   "fall_power_LOWLVPWR": -0.009, "fall_power_VPWR": 0.052},
                                  rel=1e-9)


def test_arc_energies_take_the_load_charge_at_the_output_rail(shifter, header):
    # at 1.20/1.95 with 0.5 pF, X rises 0.001 V to 1.949 V in window 1, so
    # C V dv = 0.5p * 1.95 * 1.948 = 1.8993 pJ comes off VPWR, where LOWLVPWR's 1.20 V would take 1.1688 pJ
    #   VPWR      2000 fJ + 10 fJ - 1899.3 fJ = 110.7 fJ
    # no quiet power, so the windows' lengths do not enter
    arc = shifter.arcs[0]
    assert (arc.related, arc.output, arc.sense) == ("A", "X", "positive_unate")
    corner = family.corner("shifters", (1.2, 1.95))
    record = {name: 0.0 for name in decks.energy_measurements(shifter)}
    record.update(e1_lowlvpwr=5e-15, e1_vpwr=2e-12, e1_vpb=1e-14,
                  e2_lowlvpwr=-7e-15, e2_vpwr=6e-14, e2_vpb=5e-15,
                  settle_1=0.001, settle_2=1.949, settle_3=0.002)
    found = decks.arc_energies(shifter, arc, decks.Point(0.1, 0.5, corner.supply), record, header)
    assert found == pytest.approx({"rise_power_LOWLVPWR": 0.005, "rise_power_VPWR": 0.1107,
                                   "fall_power_LOWLVPWR": -0.007, "fall_power_VPWR": 0.065},
                                  rel=1e-9)


def test_well_energy_adds_into_its_rail(shifter, header):
    plain = decks.rail_energies(shifter, RECORD, WINDOWS, ("rise", "fall"), (0.0, 0.0, 0.0), header)
    record = dict(RECORD, e1_vpb=RECORD["e1_vpb"] + 1e-15)
    moved = decks.rail_energies(shifter, record, WINDOWS, ("rise", "fall"), (0.0, 0.0, 0.0), header)
    assert moved["rise_power_VPWR"] - plain["rise_power_VPWR"] == pytest.approx(0.001, rel=1e-6)
    for name in ("rise_power_LOWLVPWR", "fall_power_LOWLVPWR", "fall_power_VPWR"):
        assert moved[name] == plain[name]


def test_rail_energies_in_library_units(shifter, header):
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert kit.voltage_scale(header) == pytest.approx(1.0)
    record = {name: (1e-12 if not name.endswith("_quiet") else 0.0) for name in RECORD}
    found = decks.rail_energies(shifter, record, WINDOWS, ("rise", "fall"), (0.0, 0.0, 0.0), header)
    # 1 pJ from each source; VPWR and its well give 2 pJ
    assert found == pytest.approx({"rise_power_LOWLVPWR": 1.0, "rise_power_VPWR": 2.0,
                                   "fall_power_LOWLVPWR": 1.0, "fall_power_VPWR": 2.0}, rel=1e-12)


# output functions

@pytest.mark.parametrize("a, sleep, value", [(0, 0, 0), (0, 1, 0), (1, 0, 1), (1, 1, 0)])
def test_isolation_function(isolation, a, sleep, value):
    assert cell_module.evaluate("A & !SLEEP", {"A": a, "SLEEP": sleep}, "test") == value
    assert isolation.evaluate("X", {"A": a, "SLEEP": sleep}) == value


@pytest.mark.parametrize("a, sleep_b, value", [(0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 1)])
def test_clamp_high_function(a, sleep_b, value):
    assert cell_module.evaluate("A | !SLEEP_B", {"A": a, "SLEEP_B": sleep_b}, "test") == value


@pytest.mark.parametrize("function, message", [
    ("A &", "ends early"),
    ("(A", "unclosed parenthesis"),
    ("A B", "left over"),
    ("A & nokit_pin", "no level"),
])
def test_garbled_function(function, message):
    with pytest.raises(CellError, match=message):
        cell_module.evaluate(function, {"A": 1, "B": 0}, "test")


def test_toggles(isolation, shifter):
    assert isolation.toggles() == [("A", {"SLEEP": 1}), ("SLEEP", {"A": 0})]
    assert shifter.toggles() == []
    clamp = cell_module.load(CLAMP_HIGH, CASES / "energy")
    assert clamp.toggles() == [("A", {"SLEEP_B": 0}), ("SLEEP_B", {"A": 1})]


# rendered decks

def energy_lines(text):
    return [line for line in text.splitlines() if re.match(r"^\.meas tran e\d_", line)]


@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_arc_deck_energy_cards(name, header):
    target = cell_module.load(name)
    corner = family.corners(target.family)[0]
    points = [decks.Point(0.1, 0.01, corner.supply), decks.Point(0.5, 0.05, corner.supply)]
    text, _ = decks.render_arc(target, target.arcs[0], points, header, netlist.text(target), corner)

    wanted = []
    for edge, (start, stop) in enumerate((("t1-1p", "t2-1p"), ("t2-1p", "tend-1p")), start=1):
        for source, _ in target.supplying_rails():
            power = f"par('(v({source})-v(0))*(-i(V{source}))')"
            card = f"e{edge}_{source.lower()}"
            wanted += [f".meas tran {card} INTEG {power} FROM={{{start}}} TO={{{stop}}}",
                       f".meas tran {card}_quiet FIND {power} AT={{{start}}}"]
    assert sorted(energy_lines(text)) == sorted(wanted)
    # ground rails deliver no energy
    assert not [line for line in energy_lines(text) if re.search(r"_v(gnd|nb)\b", line)]
    assert "VPB" in {source for source, _ in target.supplying_rails()}

    # DR-13: every row integrates at reltol 1e-4
    options = [line for line in text.splitlines() if line.startswith("option ")]
    assert len(options) == len(points)
    assert all("reltol=1e-4" in line.split() for line in options)


def test_toggle_deck_has_no_load(isolation, header):
    corner = family.corners(isolation.family)[0]
    rows = [toggle.row(isolation, slew, corner.supply, header) for slew in (0.1, 0.5)]
    pin, state = isolation.toggles()[0]
    text = toggle.render(isolation, pin, state, rows, header, netlist.text(isolation), corner)

    assert "cl" not in dict(rows[0]["params"])
    assert not re.search(r"\bcl\b", text)
    assert not [line for line in text.splitlines() if line.upper().startswith("CLOAD")]
    assert len(energy_lines(text)) == 2 * 2 * len(isolation.supplying_rails())
    options = [line for line in text.splitlines() if line.startswith("option ")]
    assert len(options) == len(rows) and all("reltol=1e-4" in line.split() for line in options)


# a row without an energy value fails its deck

def log_text(records):
    lines = []
    for step, record in enumerate(records):
        lines += [f"step {step}", "", "  Measurements for Transient Analysis", ""]
        lines += [f"{name:<20}=  {value:e}" for name, value in record.items() if name != decks.CPU]
        lines += ["", f"Transient analysis time = {record[decks.CPU]}", f"end {step}"]
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


def test_missing_energy_fails_the_deck(shifter):
    expected = decks.arc_measurements(shifter)
    whole = {name: (number + 1) * 1e-12 for number, name in enumerate(expected)}
    assert parse.parse(log_text([whole, whole]), expected, 2) == [pytest.approx(whole)] * 2

    short = {name: value for name, value in whole.items() if name != "e1_vpwr"}
    with pytest.raises(parse.ParseError) as caught:
        parse.parse(log_text([whole, short]), expected, 2, deck="energy.sp")
    (problem,) = caught.value.problems
    assert (problem.step, problem.reason) == (1, "no value for e1_vpwr")


# output held while a pin toggles

# 1% of the 1.8 V rail
LIMIT = 0.01 * 1.8


@pytest.mark.parametrize("name, pin, state, want", [
    (ISOLATION, "A", {"SLEEP": 1}, 0.0),
    (CLAMP_HIGH, "A", {"SLEEP_B": 0}, 1.8),
])
@pytest.mark.parametrize("settle", toggle.SETTLES)
@pytest.mark.parametrize("offset, ok", [(1.001, False), (0.999, True)])
def test_check_still(name, pin, state, want, settle, offset, ok):
    target = cell_module.load(name, CASES / "energy" if name == CLAMP_HIGH else None)
    supply = family.corner("isolation", (1.8,)).supply
    assert toggle.expected_level(target, pin, state, supply) == want
    # the level moves off its own end of the rail toward the other
    level = want + LIMIT * offset if want == 0.0 else want - LIMIT * offset
    record = {other: want for other in toggle.SETTLES}
    record[settle] = level
    if ok:
        toggle.check_still(target, pin, state, supply, record, "toggle.sp, step 0")
    else:
        with pytest.raises(CharacterisationError, match=f"at {settle} where {want:.2f} V"):
            toggle.check_still(target, pin, state, supply, record, "toggle.sp, step 0")


def test_check_still_refuses_no_value(isolation):
    supply = family.corner("isolation", (1.8,)).supply
    record = {"settle_1": 0.0, "settle_2": math.nan, "settle_3": 0.0}
    with pytest.raises(CharacterisationError, match="settle_2"):
        toggle.check_still(isolation, "A", {"SLEEP": 1}, supply, record, "toggle.sp, step 0")


def test_toggle_whose_output_moves_names_its_log_and_step(isolation, header, monkeypatch, tmp_path):
    """The second row of a toggle deck leaves X unsettled; the error names the deck's ngspice log
    and that row's step."""
    corner = family.corner("isolation", (1.57,))
    pin, state = isolation.toggles()[0]
    slews = kit.read_indices(isolation.name)[0][:2]
    settled = toggle.expected_level(isolation, pin, state, corner.supply)
    log = tmp_path / "worker-1" / "deck.log"

    def ran(jobs, use_cache=True):
        outcomes = []
        for job in jobs:
            records = [{name: 0.0 for name in toggle.measurements(isolation)} for _ in range(job.steps)]
            for record in records:
                record.update({name: settled for name in toggle.SETTLES})
            records[1]["settle_2"] = math.nan
            outcomes.append(run.Outcome(job.name, records, None, str(log), 1.0))
        return outcomes

    monkeypatch.setenv("KNOLL_JOBS", "1")
    monkeypatch.setattr(run, "run", ran)
    with pytest.raises(CharacterisationError) as error:
        toggle.run_toggles([(isolation, pin, state, corner, slews)], header, use_cache=False)
    message = str(error.value)
    assert "\n" not in message
    assert message.startswith(f"{log}, step 1 (slew {slews[1]:g} at {corner.name}): X reads nan V "
                              f"at settle_2"), message


# training results without an energy

def training_result(target):
    energies = decks.energy_quantities(target)
    row = {"arc": target.arcs[0].name, "pair": 0, "supply": {"VPWR": 1.8}, "role": "corner",
           "slew": 0.01, "load": 0.0005, "cell_rise": 0.1, "cell_fall": 0.2,
           "rise_transition": 0.03, "fall_transition": 0.04, "cpu_s": 0.5}
    row.update({name: 0.01 * (number + 1) for number, name in enumerate(energies)})
    entry = {"pin": target.inputs[0].name, "when": "", "pair": 0, "supply": {"VPWR": 1.8},
             "slew": 0.01, "cpu_s": 0.2}
    entry.update({name: 0.001 * (number + 1) for number, name in enumerate(energies)})
    capacitance = {"pair": 0, "supply": {"VPWR": 1.8}, "pin": target.inputs[0].name,
                   "rise": 0.0017, "fall": 0.0016}
    currents = [{"pair": 0, "supply": {"VPWR": 1.8}, "when": "",
                 **{rail: 1e-12 for rail in target.power_rails()}}]
    return [row], [capacitance], [entry], currents


@pytest.mark.parametrize("name", [ISOLATION, SHIFTER])
def test_whole_training_result_loads(tmp_path, name):
    target = cell_module.load(name)
    rows, capacitances, toggles, currents = training_result(target)
    train.save(target.family, name, rows, DESIGN, capacitances, toggles, currents, directory=tmp_path)
    result = train.load(target.family, name, directory=tmp_path, design_path=DESIGN)
    assert (result["rows"], result["toggles"]) == (rows, toggles)


@pytest.mark.parametrize("name, quantity", [(ISOLATION, "rise_power_VPWR"),
                                            (ISOLATION, "fall_power_VPWR"),
                                            (SHIFTER, "rise_power_LOWLVPWR"),
                                            (SHIFTER, "fall_power_VPWR")])
@pytest.mark.parametrize("where", ["row", "input-pin energy"])
def test_training_result_without_energy(tmp_path, name, quantity, where):
    target = cell_module.load(name)
    rows, capacitances, toggles, currents = training_result(target)
    del (rows if where == "row" else toggles)[0][quantity]
    path = train.save(target.family, name, rows, DESIGN, capacitances, toggles, currents,
                      directory=tmp_path)
    with pytest.raises(train.TrainError, match=f"{where} 0 has no {quantity}") as caught:
        train.load(target.family, name, directory=tmp_path, design_path=DESIGN)
    assert str(path) in str(caught.value)
