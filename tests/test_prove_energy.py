
import pytest

from conftest import main_prove_on, narrow, other_isolation_lines
from knoll import cell as cell_module
from knoll import decks, family, leakage, prove, table, toggle
from knoll.prove import ProofError
from knoll.table import TableError

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05, 0.1]
TOGGLE_SLEWS = [0.01, 0.1, 0.3, 0.5]
PAIR = (1.57,)


def plan(*arguments):
    """The proof's plan of libraries written on this module's small index, which stands in for the
    kit's when the proof points are placed. The libraries hold the first isolation cell alone, so
    the family is taken as that cell."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(prove.kit, "read_indices", lambda name: (SLEWS, LOADS))
        narrow(patch, "isolation", ISOLATION)
        return prove.plan(*arguments)


def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def grid_table(name, base, index_1=SLEWS, index_2=LOADS):
    # every entry differs and names its table, row and column
    rows = ", ".join('"' + numbers([base + row + 0.1 * column for column in range(len(index_2))]) + '"'
                     for row in range(len(index_1)))
    return (f'{name} ("knoll_{len(index_1)}x{len(index_2)}") {{ index_1 ("{numbers(index_1)}"); '
            f'index_2 ("{numbers(index_2)}"); values ({rows}); }}')


def slew_table(name, base, index_1=TOGGLE_SLEWS):
    values = numbers([base + 0.1 * row for row in range(len(index_1))])
    return f'{name} ("knoll_power_{len(index_1)}") {{ index_1 ("{numbers(index_1)}"); values ("{values}"); }}'


def internal_power(rail, when, tables, related=None):
    lines = ["internal_power () {"]
    if related:
        lines.append(f'related_pin : "{related}";')
    lines.append(f'related_pg_pin : "{rail}";')
    if when:
        lines.append(f'when : "{when}";')
    return "\n".join(lines + tables + ["}"])


def arc_base(cell, arc):
    return 100.0 * (cell.arcs.index(arc) + 1)


def rail_base(cell, rail):
    return 20.0 * cell.power_rails().index(rail)


def arc_power(cell, arc):
    base = arc_base(cell, arc)
    return [internal_power(rail, arc.when_string,
                           [grid_table("rise_power", base + rail_base(cell, rail) + 10),
                            grid_table("fall_power", base + rail_base(cell, rail) + 15)], arc.related)
            for rail in cell.power_rails()]


def toggle_power(cell, pin, state):
    base = 1000.0 * ([name for name, _ in cell.toggles()].index(pin) + 1)
    return [internal_power(rail, toggle.when_string(state),
                           [slew_table("rise_power", base + rail_base(cell, rail) + 10),
                            slew_table("fall_power", base + rail_base(cell, rail) + 15)])
            for rail in cell.power_rails()]


def leakage_power(cell):
    """leakage_power of every state and power rail, each 2 nW, so that their mean is exact."""
    states = [toggle.when_string(state) for state in leakage.states(cell)]
    groups = [f'leakage_power () {{ when : "{when}"; related_pg_pin : "{rail}"; value : 2.0; }}'
              for when in states for rail in cell.power_rails()]
    return [f"cell_leakage_power : {2.0 * len(cell.power_rails())};"] + groups


def library_text(cell, arc_groups=arc_power, toggle_groups=toggle_power, voltage_unit='"1V"'):
    """A library of one cell with every table the proof reads, in the kit's units."""
    states = dict(cell.toggles())
    pins = leakage_power(cell)
    for pin in cell.pins.values():
        lines = [f'pin ("{pin.name}") {{', f"direction : {pin.direction};"]
        if pin.direction == "input":
            lines += ["rise_capacitance : 0.0012;", "fall_capacitance : 0.0011;"]
            if pin.name in states:
                lines += toggle_groups(cell, pin.name, states[pin.name])
        else:
            for arc in cell.arcs:
                if arc.output != pin.name:
                    continue
                lines += ["timing () {", f'related_pin : "{arc.related}";']
                if arc.when_string:
                    lines.append(f'when : "{arc.when_string}";')
                lines += [grid_table(name, arc_base(cell, arc) + offset)
                          for offset, name in enumerate(("cell_rise", "cell_fall", "rise_transition",
                                                         "fall_transition"))]
                lines.append("}")
                lines += arc_groups(cell, arc)
        pins.append("\n".join(lines + ["}"]))
    units = f"voltage_unit : {voltage_unit};\n" if voltage_unit else ""
    return (f'library ("nokit_energy") {{\ntime_unit : "1ns";\n{units}leakage_power_unit : "1nW";\n'
            f'capacitive_load_unit (1.0, pf);\n'
            f'cell ("{cell.name}") {{\n' + "\n".join(pins) + "\n}\n}\n")


def write(tmp_path, cell, **options):
    path = tmp_path / "energy.lib"
    path.write_text(library_text(cell, **options))
    return path


def group_of(path, cell, header):
    return prove.cell_group(path, prove.read_library(path, header), cell.name)


def shifter():
    return cell_module.load(SHIFTER)


def line(share, quantity="rise_power_VPWR", **fields):
    found = {"family": "isolation", "cell": "lpflow_inputiso0p_1", "arc": "A_X",
             "class": "isolation data A to X", "corner": "tt_025C_1v57", "quantity": quantity,
             "kind": "centre", "slew_ns": 0.25, "load_pf": 0.0125, "direct": 4.5, "table": 4.6,
             "error": 0.1, "bound": 2.0, "share": share, "verdict": "ok"}
    found.update(fields)
    return found


# verdicts, bound max(5%, 2 fJ)

@pytest.mark.parametrize("direct_fj, table_fj, ok", [
    (100.0, 105.01, False), (100.0, 104.99, True), (100.0, 94.99, False), (100.0, 95.01, True),
    (-100.0, -105.01, False), (-100.0, -104.99, True), (-100.0, -94.99, False), (-100.0, -95.01, True),
    (10.0, 12.004, False), (10.0, 11.996, True), (10.0, 7.996, False), (10.0, 8.004, True),
    (-10.0, -12.004, False), (-10.0, -11.996, True), (-10.0, -7.996, False), (-10.0, -8.004, True),
])
def test_judge_energy(direct_fj, table_fj, ok):
    error, bound, share, within = prove.judge_energy(direct_fj, table_fj)
    assert within is ok
    assert error == pytest.approx(abs(table_fj - direct_fj))
    assert bound == pytest.approx(max(0.05 * abs(direct_fj), 2.0))
    assert share == pytest.approx(error / bound)


@pytest.mark.parametrize("table_fj, ok", [(-3.5, True), (3.0, False), (-1.01, True), (-0.99, False),
                                         (-4.99, True), (-5.01, False)])
def test_negative_energy_is_compared_with_its_sign(table_fj, ok):
    error, bound, _, within = prove.judge_energy(-3.0, table_fj)
    assert within is ok
    assert error == pytest.approx(abs(table_fj + 3.0))
    assert bound == pytest.approx(2.0)


# linear lookup in slew

TOGGLE_VALUES = [3.0, -1.0, 4.0, 10.0]


def test_linear_off_grid():
    # u = 0.25 between 0.01 and 0.1
    assert table.linear(TOGGLE_SLEWS, TOGGLE_VALUES, 0.0325) == pytest.approx(0.75 * 3.0 + 0.25 * -1.0)


def test_linear_last_interval():
    # u = 0.75 between 0.3 and 0.5
    assert table.linear(TOGGLE_SLEWS, TOGGLE_VALUES, 0.45) == pytest.approx(8.5)


def test_linear_on_nodes():
    for slew, value in zip(TOGGLE_SLEWS, TOGGLE_VALUES):
        assert table.linear(TOGGLE_SLEWS, TOGGLE_VALUES, slew) == pytest.approx(value)


@pytest.mark.parametrize("slew", [0.0099, 0.5001])
def test_linear_outside(slew):
    with pytest.raises(TableError, match="outside"):
        table.linear(TOGGLE_SLEWS, TOGGLE_VALUES, slew)


@pytest.mark.parametrize("slews, message", [([0.01, 0.3, 0.1, 0.5], "not strictly increasing"),
                                            ([0.01, 0.1, 0.1, 0.5], "not strictly increasing"),
                                            ([0.1], "two points")])
def test_linear_garbled_axis(slews, message):
    with pytest.raises(TableError, match=message):
        table.linear(slews, TOGGLE_VALUES[:len(slews)], 0.1)


def test_linear_shape():
    with pytest.raises(TableError, match="shape"):
        table.linear(TOGGLE_SLEWS, TOGGLE_VALUES[:3], 0.2)


# proof slews of a toggled input

@pytest.mark.parametrize("written", [TOGGLE_SLEWS, [0.01, 0.055, 0.1, 0.2, 0.3, 0.5]])
def test_slew_points_lie_off_the_written_index(written):
    found = prove.slew_points(TOGGLE_SLEWS, written)
    assert [kind for kind, _ in found] == ["centre"] * 3 + ["first_slew"]
    assert [slew for _, slew in found] == pytest.approx(
        [0.01 ** 0.5 * 0.1 ** 0.5, 0.03 ** 0.5, 0.15 ** 0.5, 0.01 * 10 ** 0.1])
    for kind, slew in found:
        assert written[0] < slew < written[-1], kind
        assert all(abs(slew - index) > 1e-6 * index for index in written), kind


def test_slew_point_on_the_written_index_is_refused():
    with pytest.raises(ProofError, match="centre point at slew 0.0316228 lies on or outside the written index"):
        prove.slew_points(TOGGLE_SLEWS, sorted(TOGGLE_SLEWS + [0.1 ** 1.5]))


@pytest.mark.parametrize("slews, message", [([0.1], "needs two values"),
                                            ([0.1, 0.1], "not positive and strictly increasing"),
                                            ([0.0, 0.1], "not positive and strictly increasing")])
def test_slew_points_refuse_a_bad_axis(slews, message):
    with pytest.raises(ProofError, match=message):
        prove.slew_points(slews, slews)


# written internal_power

def test_arc_energy_found_by_related_pin_rail_and_when(tmp_path, header, isolation):
    path = write(tmp_path, isolation)
    group = group_of(path, isolation, header)
    for arc in isolation.arcs:
        tables = prove.arc_energy_tables(path, group, isolation, arc, (SLEWS, LOADS))
        assert list(tables) == ["rise_power_VPWR", "fall_power_VPWR"]
        for quantity, offset in zip(tables, (10, 15)):
            index_1, index_2, values = tables[quantity]
            assert (index_1, index_2) == (SLEWS, LOADS)
            first = arc_base(isolation, arc) + offset
            assert values[0][0] == pytest.approx(first) and values[2][3] == pytest.approx(first + 2.3)


def test_arc_energy_per_rail_of_the_level_shifter(tmp_path, header):
    cell = shifter()
    path = write(tmp_path, cell)
    tables = prove.arc_energy_tables(path, group_of(path, cell, header), cell, cell.arcs[0],
                                     (SLEWS, LOADS))
    assert set(tables) == set(decks.energy_quantities(cell))
    assert tables["fall_power_VPWR"][2][0][0] == pytest.approx(100 + 20 + 15)
    assert tables["rise_power_LOWLVPWR"][2][0][0] == pytest.approx(100 + 10)


def test_missing_rail_group_is_named(tmp_path, header):
    cell = shifter()

    def only_vpwr(cell, arc):
        return [group for group in arc_power(cell, arc) if '"LOWLVPWR"' not in group]

    path = write(tmp_path, cell, arc_groups=only_vpwr)
    with pytest.raises(ProofError, match=r"energy\.lib: no internal_power group of cell \S+ arc A_X "
                                         r"\(related_pin A, related_pg_pin LOWLVPWR, when none\)"):
        prove.arc_energy_tables(path, group_of(path, cell, header), cell, cell.arcs[0], (SLEWS, LOADS))


def test_missing_arc_power_fails_the_plan(tmp_path, header, isolation):
    corner = family.corner("isolation", PAIR)
    path = prove.library_path("isolation", corner, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(library_text(isolation, arc_groups=lambda cell, arc: []))
    with pytest.raises(ProofError, match="no internal_power group of cell .* arc A_X"):
        plan(["isolation"], {"isolation": [PAIR]}, header, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda groups: groups + groups, r"2 internal_power groups of cell \S+ arc A_X"),
    (lambda groups: [group.replace('when : "!SLEEP";', 'when : "SLEEP";') for group in groups],
     r"no internal_power group of cell \S+ arc A_X \(related_pin A, related_pg_pin VPWR, when !SLEEP\)"),
    (lambda groups: [group.replace('related_pin : "A";', 'related_pin : "SLEEP";') for group in groups],
     r"no internal_power group of cell \S+ arc A_X"),
    (lambda groups: [group.replace("fall_power", "fall_transition") for group in groups],
     r"arc A_X \(related_pin A, related_pg_pin VPWR, when !SLEEP\) has no fall_power"),
    (lambda groups: [group.replace('"0.001, 0.01, 0.05, 0.1"', '"0.001, 0.02, 0.05, 0.1"', 1)
                     for group in groups], "rise_power indices differ from its timing tables"),
    (lambda groups: [group.replace("110, 110.1, 110.2, 110.3", "110, 110.1, 110.2") for group in groups],
     "rise_power values are not 3 by 4"),
    (lambda groups: [group.replace("110, 110.1", "110, watts") for group in groups],
     "rise_power values are not numbers"),
])
def test_garbled_arc_power_fails(tmp_path, header, isolation, change, message):
    def changed(cell, arc):
        groups = arc_power(cell, arc)
        return change(groups) if arc.name == "A_X" else groups

    path = write(tmp_path, isolation, arc_groups=changed)
    arc = isolation.arcs[0]
    with pytest.raises(ProofError, match=message):
        prove.arc_energy_tables(path, group_of(path, isolation, header), isolation, arc, (SLEWS, LOADS))


def test_toggle_tables_found_by_rail_and_when(tmp_path, header, isolation):
    path = write(tmp_path, isolation)
    group = group_of(path, isolation, header)
    for number, (pin, state) in enumerate(isolation.toggles(), start=1):
        tables = prove.toggle_tables(path, group, isolation, pin, state)
        assert list(tables) == ["rise_power_VPWR", "fall_power_VPWR"]
        index_1, values = tables["fall_power_VPWR"]
        assert index_1 == TOGGLE_SLEWS
        assert values == pytest.approx([1000 * number + 15 + 0.1 * row for row in range(4)])


@pytest.mark.parametrize("change, message", [
    (lambda groups: [], r"no internal_power group of cell \S+ pin A \(related_pg_pin VPWR, when SLEEP\)"),
    (lambda groups: groups + groups, r"2 internal_power groups of cell \S+ pin A"),
    (lambda groups: [group.replace('when : "SLEEP";', 'when : "!SLEEP";') for group in groups],
     r"no internal_power group of cell \S+ pin A \(related_pg_pin VPWR, when SLEEP\)"),
    (lambda groups: [group.replace("rise_power", "rise_transition") for group in groups],
     r"pin A \(related_pg_pin VPWR, when SLEEP\) has no rise_power"),
    (lambda groups: [group.replace('index_1 ("0.01, 0.1, 0.3, 0.5"); values',
                                   'index_1 ("0.01, 0.1, 0.3, 0.5"); index_2 ("1, 2"); values', 1)
                     for group in groups], "has an index_2"),
    (lambda groups: [group.replace("1010, 1010.1, 1010.2, 1010.3", "1010, 1010.1, 1010.2")
                     for group in groups], "rise_power values are not one row of 4"),
    (lambda groups: [group.replace('index_1 ("0.01, 0.1, 0.3, 0.5")', 'index_1 ("0.01, 0.2, 0.3, 0.5")', 1)
                     for group in groups], "fall_power_VPWR indices differ from its rise_power_VPWR"),
])
def test_garbled_toggle_power_fails(tmp_path, header, isolation, change, message):
    def changed(cell, pin, state):
        groups = toggle_power(cell, pin, state)
        return change(groups) if pin == "A" else groups

    path = write(tmp_path, isolation, toggle_groups=changed)
    with pytest.raises(ProofError, match=message):
        prove.toggle_tables(path, group_of(path, isolation, header), isolation, "A", {"SLEEP": 1})


@pytest.mark.parametrize("voltage_unit, message", [
    ('"1mV"', r"voltage_unit 1mV is not the kit's 1V"),
    ('"10V"', r"voltage_unit 10V is not the kit's 1V"),
    ('"1 volt"', r"voltage_unit .* is not a number followed by"),
    (None, "has no voltage_unit"),
])
def test_voltage_unit_must_be_the_kits(tmp_path, header, isolation, voltage_unit, message):
    path = write(tmp_path, isolation, voltage_unit=voltage_unit)
    with pytest.raises(ProofError, match=message):
        prove.check_voltage_unit(path, prove.read_library(path, header), header)


def test_plan_reads_every_energy(tmp_path, header, isolation):
    corner = family.corner("isolation", PAIR)
    path = prove.library_path("isolation", corner, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(library_text(isolation))
    arcs, pins, toggles, _ = plan(["isolation"], {"isolation": [PAIR]}, header, tmp_path)
    assert [proof.arc.name for proof in arcs] == ["A_X", "SLEEP_X"]
    assert set(arcs[0].tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                   "rise_power_VPWR", "fall_power_VPWR"}
    assert len(pins) == 1
    assert [(proof.pin, proof.state) for proof in toggles] == [("A", {"SLEEP": 1}), ("SLEEP", {"A": 0})]
    for proof in toggles:
        assert set(proof.tables) == {"rise_power_VPWR", "fall_power_VPWR"}
        assert proof.points == prove.slew_points(SLEWS, TOGGLE_SLEWS)


# lines from direct values, without ngspice

def arc_proof(isolation, corner, values_at):
    arc = isolation.arcs[0]
    tables = {quantity: (SLEWS, LOADS, [[values_at(quantity, slew, load) for load in LOADS]
                                        for slew in SLEWS])
              for quantity in decks.energy_quantities(isolation)}
    return prove.ArcProof("isolation", corner, isolation, arc, tables,
                          [("last_cell", 0.3, 0.075), ("centre", 0.02, 0.003)])


def test_energy_lines_in_fj(header, isolation):
    corner = family.corner("isolation", PAIR)

    # a plane in slew and load reads back exactly; fall is negative, and its table is off by 3 fJ
    def plane(quantity, slew, load):
        return (0.004 + 0.01 * slew + 0.02 * load) * (1 if quantity.startswith("rise") else -1)

    proof = arc_proof(isolation, corner, plane)
    values = {}
    for _, slew, load in proof.points:
        found = {quantity: plane(quantity, slew, load) for quantity in decks.energy_quantities(isolation)}
        found["fall_power_VPWR"] -= 0.003
        values[(isolation.name, "A_X", decks.Point(slew, load, corner.supply))] = found
    lines = prove.energy_lines(proof, values, header)
    assert [(line["quantity"], line["kind"]) for line in lines] == [
        ("rise_power_VPWR", "last_cell"), ("fall_power_VPWR", "last_cell"),
        ("rise_power_VPWR", "centre"), ("fall_power_VPWR", "centre")]
    rise, fall = lines[:2]
    assert rise["direct"] == pytest.approx(1000 * (0.004 + 0.003 + 0.0015))
    assert rise["error"] == pytest.approx(0.0, abs=1e-9) and rise["verdict"] == "ok"
    assert fall["direct"] == pytest.approx(-1000 * (0.004 + 0.003 + 0.0015) - 3.0)
    assert fall["table"] == pytest.approx(-1000 * (0.004 + 0.003 + 0.0015))
    assert fall["error"] == pytest.approx(3.0) and fall["bound"] == pytest.approx(2.0)
    assert fall["verdict"] == "MISS" and fall["load_pf"] == pytest.approx(0.075)
    assert all(line["arc"] == "A_X" and line["class"] == "isolation data A to X" for line in lines)
    assert {prove.quantity_class(line) for line in lines} == {"energy"}

    del values[(isolation.name, "A_X", decks.Point(0.02, 0.003, corner.supply))]
    with pytest.raises(ProofError, match="no direct run of lpflow_inputiso0p_1 A_X"):
        prove.energy_lines(proof, values, header)


def test_toggle_lines_in_fj(header, isolation):
    corner = family.corner("isolation", PAIR)
    written = {"rise_power_VPWR": (TOGGLE_SLEWS, [-0.001, -0.0012, -0.0014, -0.002]),
               "fall_power_VPWR": (TOGGLE_SLEWS, [0.001, 0.0011, 0.0015, 0.004])}
    proof = prove.ToggleProof("isolation", corner, isolation, "SLEEP", {"A": 0}, written,
                              [("last_slew", 0.4), ("centre", 0.0325)])
    energies = {(isolation.name, "SLEEP", corner.supply, 0.4): {"rise_power_VPWR": -0.0017,
                                                                  "fall_power_VPWR": 0.0001,
                                                                  decks.CPU: 1.0},
                (isolation.name, "SLEEP", corner.supply, 0.0325): {"rise_power_VPWR": -0.00105,
                                                                     "fall_power_VPWR": 0.00102,
                                                                     decks.CPU: 1.0}}
    lines = prove.toggle_lines(proof, energies, header)
    assert [(line["quantity"], line["kind"]) for line in lines] == [
        ("rise_power_VPWR", "last_slew"), ("fall_power_VPWR", "last_slew"),
        ("rise_power_VPWR", "centre"), ("fall_power_VPWR", "centre")]
    assert all(line["arc"] == "SLEEP" and line["load_pf"] == 0.0 for line in lines)
    assert all(line["class"] == "isolation enable SLEEP to X" for line in lines)
    assert lines[0]["table"] == pytest.approx(-1.7) and lines[0]["verdict"] == "ok"
    # 2.75 fJ written against 0.1 fJ simulated
    assert lines[1]["table"] == pytest.approx(2.75) and lines[1]["verdict"] == "MISS"
    assert lines[2]["table"] == pytest.approx(-1.05) and lines[3]["table"] == pytest.approx(1.025)
    assert lines[3]["error"] == pytest.approx(0.005)

    with pytest.raises(ProofError, match="no direct toggle of lpflow_inputiso0p_1 SLEEP at "
                                         "tt_025C_1v57, slew 0.4"):
        prove.toggle_lines(proof, {}, header)


# reports

def test_quantity_class():
    assert prove.quantity_class(line(0.1)) == "energy"
    assert prove.quantity_class(line(0.1, "fall_power_LOWLVPWR")) == "energy"
    assert prove.quantity_class(line(0.1, "cell_rise")) == "timing"
    assert prove.quantity_class(line(0.1, "fall_capacitance")) == "capacitance"


def test_worst_energy_either_order():
    small, large = line(0.3), line(0.8, "fall_power_VPWR")
    assert prove.worst([small, large]) is large
    assert prove.worst([large, small]) is large


def test_summary_gives_fj_for_energy():
    lines = [line(0.3), line(0.6, arc="A", kind="first_slew", load_pf=0.0, error=1.2, bound=2.0),
             line(0.2, "cell_rise", error=1.0, bound=5.0)]
    shown = prove.summary(lines)
    assert shown == [
        "lpflow_inputiso0p_1 isolation data A to X, rise_power_VPWR at tt_025C_1v57: 1 values, worst "
        "error 0.100 of 2.000 fJ (0.300 of the bound), rise_power_VPWR at centre 0.25 ns, 0.0125 pF",
        "lpflow_inputiso0p_1 input A, rise_power_VPWR at tt_025C_1v57: 1 values, worst error 1.200 of "
        "2.000 fJ (0.600 of the bound), rise_power_VPWR of pin A at first_slew 0.25 ns",
        "lpflow_inputiso0p_1 isolation data A to X, cell_rise at tt_025C_1v57: 1 values, worst error "
        "1.000 of 5.000 ps (0.200 of the bound), cell_rise at centre 0.25 ns, 0.0125 pF"]
    arc_first = prove.summary([line(0.9, error=1.8), line(0.3)])[0]
    assert arc_first.endswith("fJ (0.900 of the bound), rise_power_VPWR at centre 0.25 ns, 0.0125 pF")


def test_energy_miss_line_and_exit(monkeypatch, tmp_path):
    missed = line(1.5, "fall_power_VPWR", direct=-3.0, table=0.0, error=3.0, bound=2.0, verdict="MISS")
    assert prove.miss_line(missed).endswith("direct -3.000, table 0.000, error 3.000 of 2.000 fJ")

    lines = [line(0.1), missed] + other_isolation_lines()
    status, printed = main_prove_on(monkeypatch, tmp_path, lines)
    assert status == 1
    assert any(shown.startswith("MISS isolation lpflow_inputiso0p_1 A_X tt_025C_1v57 fall_power_VPWR "
                                "centre") for shown in printed)
    alone = f"isolation:liberty:{ISOLATION}/tt_025C_1v57/present"
    assert any(shown.startswith(f"signoff/pending has no row of a part left out; add: {alone}")
               for shown in printed)


def test_energy_lines_round_trip(tmp_path):
    written = [line(0.25, "fall_power_VPWR", direct=-3.0, table=-3.5, error=0.5, bound=2.0),
               line(0.0, arc="SLEEP", kind="last_slew", load_pf=0.0, direct=-1.006, table=-1.006,
                    error=0.0, bound=2.0)]
    path = prove.write_proof(written, tmp_path / "proof.csv")
    assert prove.read_proof(path) == written
