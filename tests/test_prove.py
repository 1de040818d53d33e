from pathlib import Path

import pytest

from conftest import main_prove_on, narrow, other_isolation_lines
from knoll import cell as cell_module
from knoll import batch, decks, design, family, kit, leakage, liberty, netlist, prove, run
from knoll import table, toggle
from knoll.cell import Arc
from knoll.prove import ProofError

CASES = Path(__file__).parent / "cases" / "prove"
CELL = "sky130_fd_sc_hd__nokit_proof"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS = [0.0005, 0.0013, 0.0035, 0.0094, 0.0255, 0.0690, 0.1694]


def header():
    return kit.read_header()


def line(share, quantity="cell_rise"):
    return {"class": "isolation data A to X", "corner": "tt_025C_1v57", "quantity": quantity,
            "share": share}


# proof points

def written(axis, middles):
    """A written index: the kit's values and the arithmetic midpoints of the intervals named."""
    return sorted(axis + [0.5 * (axis[k] + axis[k + 1]) for k in middles])


WRITTEN_SLEWS = written(SLEWS, [0, 3, 5])
WRITTEN_LOADS = written(LOADS, [1, 5])


@pytest.mark.parametrize("index_1, index_2", [(SLEWS, LOADS), (WRITTEN_SLEWS, WRITTEN_LOADS),
                                              (written(SLEWS, range(6)), written(LOADS, range(6)))])
def test_points_lie_off_the_written_grid_in_both_axes(index_1, index_2):
    found = prove.points(SLEWS, LOADS, index_1, index_2)
    kinds = [kind for kind, _, _ in found]
    assert len(found) == 51
    assert (kinds.count("centre"), kinds.count("first_slew"), kinds.count("first_load")) == (36, 6, 6)
    for kind, slew, load in found:
        assert index_1[0] < slew < index_1[-1] and index_2[0] < load < index_2[-1], kind
        assert all(abs(slew - index) > 1e-6 * index for index in index_1), kind
        assert all(abs(load - index) > 1e-6 * index for index in index_2), kind


def test_centres_are_geometric():
    found = [(slew, load) for kind, slew, load in prove.points(SLEWS, LOADS, SLEWS, LOADS)
             if kind == "centre"]
    assert found[0] == pytest.approx(((0.01 * 0.0230506) ** 0.5, (0.0005 * 0.0013) ** 0.5))
    assert found[-1] == pytest.approx(((0.6507428 * 1.5) ** 0.5, (0.0690 * 0.1694) ** 0.5))


def test_edge_points_lie_a_tenth_in_on_a_log_scale():
    found = prove.points(SLEWS, LOADS, SLEWS, LOADS)
    first_slew = [slew for kind, slew, _ in found if kind == "first_slew"]
    first_load = [load for kind, _, load in found if kind == "first_load"]
    # slew 0.0109 ns, as the fourth review named it
    assert first_slew == pytest.approx([0.01 * 2.30506 ** 0.1] * 6)
    assert round(first_slew[0], 4) == 0.0109
    assert first_load == pytest.approx([0.0005 * 2.6 ** 0.1] * 6)
    assert sorted(load for kind, _, load in found if kind == "first_slew") == pytest.approx(
        [(low * high) ** 0.5 for low, high in zip(LOADS, LOADS[1:])])


def test_last_intervals_and_last_cell_of_the_written_index():
    found = {kind: (slew, load) for kind, slew, load in
             prove.points(SLEWS, LOADS, WRITTEN_SLEWS, WRITTEN_LOADS) if kind.startswith("last")}
    # the written slew index holds the midpoint of the last kit interval, so its last interval is
    # the upper half of the kit's
    last_slew = 0.5 * (0.5 * (SLEWS[-2] + SLEWS[-1]) + SLEWS[-1])
    last_load = 0.5 * (0.5 * (LOADS[-2] + LOADS[-1]) + LOADS[-1])
    first_slew = 0.5 * (SLEWS[0] + 0.5 * (SLEWS[0] + SLEWS[1]))
    first_load = 0.5 * (LOADS[0] + LOADS[1])
    assert found["last_slew"] == pytest.approx((last_slew, first_load))
    assert found["last_load"] == pytest.approx((first_slew, last_load))
    assert found["last_cell"] == pytest.approx((last_slew, last_load))


def test_point_on_the_written_grid_is_refused():
    # a written index that holds the geometric centre of the kit's first slew interval
    index_1 = sorted(SLEWS + [(SLEWS[0] * SLEWS[1]) ** 0.5])
    with pytest.raises(ProofError, match="centre point at slew 0.0151824, load .* lies on the written grid"):
        prove.points(SLEWS, LOADS, index_1, LOADS)


@pytest.mark.parametrize("index_1, index_2, message", [
    ([0.1], LOADS, "index_1 .* needs two values"),
    ([0.4, 0.1], LOADS, "index_1 .* is not positive and strictly increasing"),
    (SLEWS, [0.0, 0.01], "index_2 .* is not positive and strictly increasing"),
])
def test_points_refuse_a_bad_axis(index_1, index_2, message):
    with pytest.raises(ProofError, match=message):
        prove.points(index_1, index_2, index_1, index_2)


def test_proof_corners_are_the_default_build():
    """Every corner that the default build writes is proven, per cell (QR-5)."""
    for name in family.FAMILIES:
        pairs = prove.build_pairs([name])[name]
        assert [family.corner(name, volts) for volts in pairs] == design.build_corners(name)
        assert set(family.get(name)["corners"]) <= set(pairs)


# verdicts

@pytest.mark.parametrize("direct_ps, table_ps, ok", [
    (100.0, 105.01, False), (100.0, 104.99, True), (100.0, 94.99, False), (100.0, 95.01, True),
    (30.0, 32.01, False), (30.0, 31.99, True), (30.0, 27.99, False), (30.0, 28.01, True),
])
def test_judge_timing(direct_ps, table_ps, ok):
    error, bound, share, within = prove.judge(direct_ps, table_ps)
    assert within is ok
    assert error == pytest.approx(abs(table_ps - direct_ps))
    assert bound == pytest.approx(table.bound(direct_ps))
    assert share == pytest.approx(error / bound)


@pytest.mark.parametrize("direct_ff, table_ff, ok", [
    (1.0, 1.101, False), (1.0, 1.099, True), (1.0, 0.899, False), (1.0, 0.901, True),
    (4.0, 4.201, False), (4.0, 4.199, True),
])
def test_judge_capacitance(direct_ff, table_ff, ok):
    error, bound, share, within = prove.judge_capacitance(direct_ff, table_ff)
    assert within is ok
    assert bound == pytest.approx(max(0.05 * direct_ff, 0.1))


def test_worst_either_order():
    small, large = line(0.2), line(0.7, "cell_fall")
    assert prove.worst([small, large]) is large
    assert prove.worst([large, small]) is large


def test_worst_needs_lines():
    with pytest.raises(ProofError, match="no proof lines"):
        prove.worst([])


def test_main_prove_counts_and_names_misses(monkeypatch, tmp_path):
    lines = prove.read_proof(CASES / "proof.csv") + other_isolation_lines()
    status, printed = main_prove_on(monkeypatch, tmp_path, lines)
    assert status == 1
    assert printed[0] == ("lpflow_inputiso0p_1 isolation data A to X, cell_rise at tt_025C_1v57: "
                          "1 values, worst error 1.767 of 5.062 ps (0.349 of the bound), cell_rise at "
                          "centre 0.2513 ns, 0.01221 pF")
    assert printed[1].startswith("lpflow_inputiso0p_1 isolation enable SLEEP to X, fall_capacitance at "
                                 "tt_025C_1v57: 1 values, worst error 0.189 of 0.100 fF")
    for shown, short in zip(printed[2:4], ("lpflow_inputiso1n_1", "lpflow_isobufsrc_8")):
        assert shown == (f"{short} isolation data A to X, cell_rise at tt_025C_1v57: 1 values, worst "
                         f"error 1.000 of 4.000 ps (0.250 of the bound), cell_rise at centre 0.2513 ns, "
                         f"0.01221 pF")
    assert printed[4].startswith("4 values at 1 pairs, 1 outside the bound")
    assert printed[5].startswith("MISS isolation lpflow_inputiso0p_1 SLEEP tt_025C_1v57 fall_capacitance")
    # the other two cells stay, so the corner's library is still written and named
    alone = f"isolation:liberty:{ISOLATION}/tt_025C_1v57/present"
    assert printed[6].startswith(f"LEFT OUT {alone}  left out, because it misses the proof, worst 1.888")
    assert printed[7].startswith(f"signoff/pending has no row of a part left out; add: {alone}")
    assert len(printed) == 8

    # a miss of every cell leaves the corner out whole, and the committed configuration still
    # names its library
    every = lines[:2] + [dict(line, table=86.0, error=6.0, share=1.5, verdict="MISS")
                         for line in lines[2:]]
    status, printed = main_prove_on(monkeypatch, tmp_path, every)
    assert status == 1
    assert printed[4].startswith("4 values at 1 pairs, 3 outside the bound")
    assert [shown.split()[2] for shown in printed[5:8]] == ["lpflow_inputiso0p_1", "lpflow_inputiso1n_1",
                                                           "lpflow_isobufsrc_8"]
    assert all(shown.startswith("MISS isolation ") for shown in printed[5:8])
    assert printed[8].startswith("LEFT OUT isolation:liberty:tt_025C_1v57/present  every cell is left out")
    assert printed[9].startswith("signoff/pending has no row of a part left out")
    assert printed[10].startswith("isolation.toml: corner tt_025C_1v57 names a lib")
    assert len(printed) == 11

    assert main_prove_on(monkeypatch, tmp_path, lines[:1] + lines[2:])[0] == 0


# proof table

def test_proof_table_round_trip(tmp_path):
    written = [{"family": "isolation", "cell": "lpflow_inputiso0p_1", "arc": "A_X",
                "class": "isolation data A to X", "corner": "tt_025C_1v57", "quantity": "cell_rise",
                "kind": "centre", "slew_ns": 0.25, "load_pf": 0.0125, "direct": 100.0, "table": 103.0,
                "error": 3.0, "bound": 5.0, "share": 0.6, "verdict": "ok"}]
    path = prove.write_proof(written, tmp_path / "proof.csv")
    assert prove.read_proof(path) == written


def test_read_proof_reads_the_case():
    lines = prove.read_proof(CASES / "proof.csv")
    assert [line["verdict"] for line in lines] == ["ok", "MISS"]
    assert lines[1]["direct"] == pytest.approx(1.0112)
    assert lines[1]["quantity"] == "fall_capacitance"


@pytest.mark.parametrize("name, message", [
    ("nothing.csv", r"proof table .*nothing\.csv not found"),
    ("bad_header.csv", r"bad_header\.csv, line 1: the columns must be family,cell,arc"),
    ("short_row.csv", r"short_row\.csv, line 3: 14 fields where 15 are expected"),
    ("text_number.csv", r"text_number\.csv, line 2: table 'n/a' is not a number"),
])
def test_read_proof_refuses(name, message):
    with pytest.raises(ProofError, match=message):
        prove.read_proof(CASES / name)


# written tables

def library(name="tables.lib"):
    path = CASES / name
    return path, prove.cell_group(path, prove.read_library(path, header()), CELL)


@pytest.mark.parametrize("related, when, base", [("A", {"B": 0}, 1.0), ("A", {"B": 1}, 12.0),
                                                 ("B", {}, 23.0)])
def test_arc_found_by_related_pin_and_when(related, when, base):
    path, group = library()
    tables = prove.arc_tables(path, group, CELL, Arc(related, "X", "positive_unate", when))
    for offset, quantity in enumerate(batch.QUANTITIES):
        index_1, index_2, values = tables[quantity]
        assert index_1 == [0.1, 0.4] and index_2 == [0.002, 0.01, 0.05]
        first = base + offset
        corners = [(0.1, 0.002, first), (0.1, 0.05, first + 0.02), (0.4, 0.002, first + 0.03),
                   (0.4, 0.05, first + 0.05)]
        for slew, load, value in corners:
            assert table.bilinear(index_1, index_2, values, slew, load) == pytest.approx(value)


def test_missing_arc_is_named():
    path, group = library()
    with pytest.raises(ProofError, match=r"tables\.lib: no timing group of cell \S+ arc B_X "
                                         r"\(related_pin B, when A\)"):
        prove.arc_tables(path, group, CELL, Arc("B", "X", "positive_unate", {"A": 1}))
    with pytest.raises(ProofError, match="has no pin Y"):
        prove.arc_tables(path, group, CELL, Arc("A", "Y", "positive_unate", {"B": 0}))


def test_missing_table_is_named():
    path, group = library("no_fall_transition.lib")
    with pytest.raises(ProofError, match=r"no_fall_transition\.lib: cell \S+ arc A_X \(related_pin A, "
                                         r"when !B\) has no fall_transition"):
        prove.arc_tables(path, group, CELL, Arc("A", "X", "positive_unate", {"B": 0}))


def test_pin_capacitance():
    path, group = library()
    assert prove.pin_capacitance(path, group, CELL, "A") == {"rise": 0.0012, "fall": 0.0011}
    with pytest.raises(ProofError, match="pin B has no numeric fall_capacitance"):
        prove.pin_capacitance(path, group, CELL, "B")
    with pytest.raises(ProofError, match="has no pin C"):
        prove.pin_capacitance(path, group, CELL, "C")


@pytest.mark.parametrize("name, message", [
    ("nothing.lib", r"library \S+nothing\.lib not found"),
    ("garbled.lib", r"library \S+garbled\.lib does not parse"),
    ("proof.csv", r"library \S+proof\.csv does not parse"),
])
def test_unreadable_library(name, message):
    with pytest.raises(ProofError, match=message):
        prove.read_library(CASES / name, header())


@pytest.mark.parametrize("time_unit, load_unit, shown", [
    ('"1ns"', "(1.0, ff)", "units 1ns and 1 ff"),
    ('"1ps"', "(1.0, pf)", "units 1ps and 1 pf"),
])
def test_library_with_one_unit_wrong_is_refused_in_one_line(tmp_path, time_unit, load_unit, shown):
    """One line, rather than a thousandfold miss at every point of one quantity."""
    text = (CASES / "tables.lib").read_text()
    assert 'time_unit : "1ns";' in text and "capacitive_load_unit (1.0, pf);" in text
    path = tmp_path / "units.lib"
    path.write_text(text.replace('time_unit : "1ns";', f"time_unit : {time_unit};")
                    .replace("capacitive_load_unit (1.0, pf);", f"capacitive_load_unit {load_unit};"))
    with pytest.raises(ProofError) as error:
        prove.read_library(path, header())
    message = str(error.value)
    assert "\n" not in message
    assert message.startswith(f"library {path}: {shown} are not the kit's 1ns and 1 pf"), message

def test_missing_cell():
    path = CASES / "tables.lib"
    with pytest.raises(ProofError, match=r"tables\.lib: no cell sky130_fd_sc_hd__nokit_other"):
        prove.cell_group(path, prove.read_library(path, header()), "sky130_fd_sc_hd__nokit_other")


def test_missing_library_names_its_commands(tmp_path):
    with pytest.raises(ProofError, match=r"library \S+/isolation/knoll_isolation_tt_025C_1v57\.lib "
                                         r"not found; knoll lib --family isolation writes it"):
        prove.plan(["isolation"], {"isolation": [(1.57,)]}, header(), tmp_path)


# end to end with ngspice: a library written from a small box at one held-out pair

BOX_SLEWS = [0.1, 0.15]
BOX_LOADS = [0.01, 0.015]
TOGGLED = "A"


def write_library(folder, cell, corner, tables, capacitances, toggles):
    arcs = {}
    for arc in cell.arcs:
        arcs[arc.name] = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                          "when": arc.when_string, "index_1": BOX_SLEWS, "index_2": BOX_LOADS,
                          "rows": 4, **tables[arc.name]}
    # placeholder leakage, which the box does not prove
    currents = {toggle.when_string(state): {rail: 1e-12 for rail in cell.power_rails()}
                for state in leakage.states(cell)}
    result = {"cell": cell.name, "corner": corner.name, "supply": dict(corner.supply), "arcs": arcs,
              "pincap": capacitances, "toggles": toggles, "leakage": currents}
    liberty.write_fragment(cell, result, folder / "fragments")
    liberty.merge("isolation", corner.name, [cell], folder / "fragments",
                  prove.library_path("isolation", corner, folder / "lib"))
    return folder / "lib"


def test_plan_reads_every_cell_of_one_library(tmp_path, monkeypatch):
    """Three cells in one library, each with pin capacitances of its own, as the isolation family
    writes them."""
    corner = family.corner("isolation", (1.57,))
    cells = [cell_module.load(name) for name in family.get("isolation")["cells"]]
    assert len(cells) == 3
    for number, cell in enumerate(cells, 1):
        arcs = {arc.name: {"related": arc.related, "output": arc.output, "sense": arc.sense,
                           "when": arc.when_string, "index_1": BOX_SLEWS, "index_2": BOX_LOADS,
                           "rows": 4, **{quantity: [[0.1 * number, 0.2], [0.3, 0.4]]
                                         for quantity in batch.quantities(cell)}}
                for arc in cell.arcs}
        pins = {pin.name: {"rise": 0.001 * number, "fall": 0.002 * number} for pin in cell.inputs}
        toggles = {pin: {"when": toggle.when_string(state), "index_1": BOX_SLEWS,
                         **{quantity: [0.1, 0.2] for quantity in toggle.quantities(cell)}}
                   for pin, state in cell.toggles()}
        currents = {toggle.when_string(state): {rail: 1e-12 for rail in cell.power_rails()}
                    for state in leakage.states(cell)}
        liberty.write_fragment(cell, {"cell": cell.name, "corner": corner.name,
                                      "supply": dict(corner.supply), "arcs": arcs, "pincap": pins,
                                      "toggles": toggles, "leakage": currents}, tmp_path / "fragments")
    liberty.merge("isolation", corner.name, cells, tmp_path / "fragments",
                  prove.library_path("isolation", corner, tmp_path / "lib"))

    monkeypatch.setattr(prove.kit, "read_indices", lambda name: (BOX_SLEWS, BOX_LOADS))
    arcs, pins, toggles, leaks = prove.plan(["isolation"], {"isolation": [(1.57,)]}, header(),
                                            tmp_path / "lib")
    assert [proof.cell.name for proof in pins] == [cell.name for cell in cells]
    for number, proof in enumerate(pins, 1):
        for edges in proof.written.values():
            assert edges == pytest.approx({"rise": 0.001 * number, "fall": 0.002 * number})
    assert len(arcs) == 6
    for proof in arcs:
        number = [cell.name for cell in cells].index(proof.cell.name) + 1
        assert proof.tables["cell_rise"][2][0][0] == pytest.approx(0.1 * number)


@pytest.fixture(scope="module")
def box(tmp_path_factory):
    """Direct runs of the box corners and of the proof points of A_X and of pin A at VPWR 1.57 V.

    The proof points depend on the table indices alone, so they are drawn from a first library
    with the box's indices and placeholder values. Its pin capacitances are written from the
    proof's own run, so they check the units and nothing more. The SLEEP toggle is written with
    placeholders and is not simulated, to keep the run short."""
    folder = tmp_path_factory.mktemp("box")
    kit_header = header()
    cell = cell_module.load(ISOLATION)
    corner = family.corner("isolation", (1.57,))
    held = {"isolation": [(1.57,)]}
    pins = {pin.name: {"rise": 0.001, "fall": 0.001} for pin in cell.inputs}
    states = dict(cell.toggles())

    def plan(libraries):
        # the proof points come from the kit's index, here the box's own, and the family is taken
        # as the one cell that the box writes
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(prove.kit, "read_indices", lambda name: (BOX_SLEWS, BOX_LOADS))
            narrow(patch, "isolation", ISOLATION)
            arcs, pin_proofs, toggles, _ = prove.plan(["isolation"], held, kit_header, libraries)
        return ([proof for proof in arcs if proof.arc.name == "A_X"], pin_proofs,
                [proof for proof in toggles if proof.pin == TOGGLED])

    def placeholder_toggles():
        return {pin: {"when": toggle.when_string(state), "index_1": BOX_SLEWS,
                      **{quantity: [0.1, 0.2] for quantity in toggle.quantities(cell)}}
                for pin, state in states.items()}

    flat = {arc.name: {quantity: [[0.1, 0.2], [0.3, 0.4]] for quantity in batch.quantities(cell)}
            for arc in cell.arcs}
    arcs, pin_proofs, toggles = plan(write_library(folder, cell, corner, flat, pins,
                                                   placeholder_toggles()))
    corners = [prove.ArcProof("isolation", corner, cell, arc, {},
                              [("box", slew, load) for slew in BOX_SLEWS for load in BOX_LOADS])
               for arc in cell.arcs]
    toggle_corners = [prove.ToggleProof("isolation", corner, cell, TOGGLED, states[TOGGLED], {},
                                        [("box", slew) for slew in BOX_SLEWS])]
    # decks and netlists go to the test's own folder, so that build/ is left as it is
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(run, "RUN_DIR", folder / "run")
        patch.setattr(netlist, "BUILD", folder / "netlists")
        values, capacitances, energies = prove.simulate(arcs + corners, pin_proofs,
                                                        toggles + toggle_corners, kit_header,
                                                        use_cache=False)

    def lines(time_scale=1.0, load_scale=1.0, energy_scale=1.0):
        def scaled(arc, quantity):
            scale = time_scale if quantity in batch.QUANTITIES else energy_scale
            return [[scale * values[(cell.name, arc.name, decks.Point(slew, load, corner.supply))]
                     [quantity] for load in BOX_LOADS] for slew in BOX_SLEWS]

        tables = {arc.name: {quantity: scaled(arc, quantity) for quantity in batch.quantities(cell)}
                  for arc in cell.arcs}
        written = {pin: {edge: load_scale * value for edge, value in edges.items()}
                   for pin, edges in capacitances[(cell.name, corner.name)].items()}
        toggled = placeholder_toggles()
        toggled[TOGGLED].update({quantity: [energy_scale * energies[(cell.name, TOGGLED, corner.supply,
                                                                     slew)][quantity]
                                            for slew in BOX_SLEWS]
                                 for quantity in toggle.quantities(cell)})
        arcs, pin_proofs, toggles = plan(write_library(folder, cell, corner, tables, written, toggled))
        return prove.compare(arcs, pin_proofs, toggles, values, capacitances, energies, kit_header)

    return lines, folder


def test_units_end_to_end(box):
    lines, folder = box
    found = lines()
    timing = [line for line in found if prove.quantity_class(line) == "timing"]
    capacitance = [line for line in found if prove.quantity_class(line) == "capacitance"]
    energy = [line for line in found if prove.quantity_class(line) == "energy"]
    # one centre, two edge points and the last three, which coincide in a box of one cell
    assert len(timing) == 6 * 4 and len(capacitance) == 4 and len(energy) == 6 * 2 + 2 * 2
    assert [line for line in found if line["verdict"] != "ok"] == []

    # ps, ns and pF of the isolation cell at a 0.1 ns ramp and about 12 fF
    for line in timing:
        assert 5.0 < line["direct"] < 500.0, line
        assert BOX_SLEWS[0] < line["slew_ns"] < BOX_SLEWS[1], line
        assert BOX_LOADS[0] < line["load_pf"] < BOX_LOADS[1], line
    # fF of a minimum-size input
    for line in capacitance:
        assert 0.5 < line["direct"] < 3.0, line
        assert line["error"] == pytest.approx(0.0, abs=1e-3)
    # fJ of the arcs at about 12 fF, and of pin A, whose toggles see no load
    for line in energy:
        assert BOX_SLEWS[0] < line["slew_ns"] < BOX_SLEWS[1], line
        assert (line["arc"] == TOGGLED) is (line["load_pf"] == 0.0), line
        low, high = (2.5, 50.0) if line["arc"] == "A_X" else (0.1, 5.0)
        assert low < abs(line["direct"]) < high, line
    assert {line["quantity"] for line in energy} == {"rise_power_VPWR", "fall_power_VPWR"}

    path = prove.write_proof(found, folder / "proof.csv")
    assert [line["verdict"] for line in prove.read_proof(path)] == ["ok"] * len(found)
    shown = prove.summary(found)
    assert shown[0].startswith("lpflow_inputiso0p_1 isolation data A to X, cell_rise at tt_025C_1v57: "
                               "6 values, worst")
    assert any(line.startswith("lpflow_inputiso0p_1 isolation data A to X, rise_power_VPWR at "
                               "tt_025C_1v57: 6 values, worst") and " fJ (" in line for line in shown)
    assert any(line.startswith("lpflow_inputiso0p_1 input A, rise_power_VPWR at tt_025C_1v57: "
                               "2 values, worst") and " fJ (" in line for line in shown)


@pytest.mark.parametrize("time_scale, load_scale, missed", [
    (2.0, 1.0, "timing"), (0.5, 1.0, "timing"), (1000.0, 1.0, "timing"), (0.001, 1.0, "timing"),
    (1.0, 2.0, "capacitance"), (1.0, 1000.0, "capacitance"), (1.0, 0.001, "capacitance"),
])
def test_scaled_library_misses(box, time_scale, load_scale, missed):
    lines, _ = box
    found = lines(time_scale, load_scale)
    for line in found:
        expected = "MISS" if prove.quantity_class(line) == missed else "ok"
        assert line["verdict"] == expected, line


@pytest.mark.parametrize("energy_scale", [2.0, 0.25, 0.001, -1.0, 1000.0])
def test_scaled_energy_misses(box, energy_scale):
    """The arc energies are above 2.5 fJ, so each of these scales misses them; the toggles of
    pin A are near 1 fJ, inside the 2 fJ floor, so only a factor of 1000 misses them."""
    lines, _ = box
    found = lines(energy_scale=energy_scale)
    for line in found:
        if prove.quantity_class(line) != "energy":
            assert line["verdict"] == "ok", line
        elif line["arc"] == "A_X" or energy_scale == 1000.0:
            assert line["verdict"] == "MISS", line
