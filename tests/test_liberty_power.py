
import pytest
from liberty.parser import parse_liberty

import conftest
from knoll import cell as cell_module
from knoll import decks, family, liberty, toggle

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
AREA = 12.5

# the isolation arcs have transposed grids, so a template named rows by columns the wrong way is caught
GRIDS = {
    "A_X": ([0.01, 0.2, 0.5], [0.0005, 0.05]),
    "SLEEP_X": ([0.01, 0.5], [0.0005, 0.005, 0.05]),
}
SHIFTER_GRID = ([0.01, 0.5], [0.0005, 0.005, 0.05])
TOGGLE_SLEWS = [0.01, 0.1, 0.3, 0.5]
CORNERS = {
    SHIFTER: ("shifters", "tt_025C_1v20_1v80"),
    ISOLATION: ("isolation", "tt_025C_1v20"),
}


def code(number, quantity, row, column=0):
    # every value of every table differs, and each one names its table, row and column
    return round(100 * number + 10 * quantity + row + 0.1 * column + 0.05, 6)


def result(name, toggles=True):
    cell = cell_module.load(name)
    arcs = {}
    for arc_number, arc in enumerate(cell.arcs):
        index_1, index_2 = SHIFTER_GRID if name == SHIFTER else GRIDS[arc.name]
        entry = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                 "when": arc.when_string, "index_1": list(index_1), "index_2": list(index_2),
                 "rows": len(index_1) * len(index_2)}
        for quantity, table in enumerate(liberty.TABLES + decks.energy_quantities(cell)):
            entry[table] = [[code(arc_number, quantity, row, column) for column in range(len(index_2))]
                            for row in range(len(index_1))]
        arcs[arc.name] = entry
    data = {"cell": name, "corner": CORNERS[name][1],
            "supply": dict(family.by_name(*CORNERS[name]).volts), "arcs": arcs,
            "pincap": {pin.name: {"rise": 0.0011, "fall": 0.0013} for pin in cell.inputs}}
    if toggles:
        data["toggles"] = {}
        for pin_number, (pin, state) in enumerate(cell.toggles(), start=len(cell.arcs)):
            entry = {"when": toggle.when_string(state), "index_1": list(TOGGLE_SLEWS)}
            for quantity, table in enumerate(toggle.quantities(cell)):
                entry[table] = [code(pin_number, quantity, row) for row in range(len(TOGGLE_SLEWS))]
            data["toggles"][pin] = entry
    return data


def parsed_cell(name, data):
    text = liberty.cell_group(cell_module.load(name), data, AREA)
    return parse_liberty("library (test) {\n" + text + "}\n").get_group("cell")


def pins(group):
    return {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}


def text_of(group, name):
    value = group.get_attribute(name)
    return None if value is None else str(value).strip('"')


def table(group, name):
    found = group.get_groups(name)
    assert len(found) == 1, name
    return found[0]


def merged(tmp_path, name, data=None):
    cell = cell_module.load(name)
    family_name, corner = CORNERS[name]
    liberty.write_fragment(cell, data or result(name), directory=tmp_path / "fragments")
    return liberty.merge(family_name, corner, [cell], directory=tmp_path / "fragments",
                         output=tmp_path / f"{family_name}.lib")


# the fixture itself

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_every_table_differs(name):
    data = result(name)
    tables = [entry[quantity] for entry in data["arcs"].values() for quantity in liberty.TABLES]
    tables += [entry[quantity] for entry in data["arcs"].values()
               for quantity in decks.energy_quantities(cell_module.load(name))]
    tables += [[entry[quantity]] for entry in data.get("toggles", {}).values()
               for quantity in toggle.quantities(cell_module.load(name))]
    values = [value for rows in tables for row in rows for value in row]
    assert len(values) == len(set(values))


# output pins

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_arc_power(name):
    cell = cell_module.load(name)
    data = result(name)
    output = pins(parsed_cell(name, data))["X"]
    groups = output.get_groups("internal_power")
    assert len(groups) == len(cell.arcs) * len(cell.power_rails())

    for arc in cell.arcs:
        entry = data["arcs"][arc.name]
        for rail in cell.power_rails():
            found = [group for group in groups
                     if text_of(group, "related_pin") == arc.related
                     and text_of(group, "related_pg_pin") == rail]
            assert len(found) == 1, (arc.name, rail)
            group = found[0]
            assert text_of(group, "when") == (arc.when_string or None)

            for edge in ("rise_power", "fall_power"):
                written = table(group, edge)
                expected = entry[f"{edge}_{rail}"]
                rows, columns = len(entry["index_1"]), len(entry["index_2"])
                assert written.args[0] == f"knoll_power_{rows}x{columns}"
                assert written.get_array("index_1").tolist() == [entry["index_1"]]
                assert written.get_array("index_2").tolist() == [entry["index_2"]]
                values = written.get_array("values")
                assert values.shape == (rows, columns)
                assert values[rows - 1][columns - 1] == expected[rows - 1][columns - 1]
                assert values.tolist() == expected


def test_negative_energy_is_kept():
    data = result(ISOLATION)
    data["arcs"]["SLEEP_X"]["fall_power_VPWR"][1][2] = -0.0042
    text = liberty.cell_group(cell_module.load(ISOLATION), data, AREA)
    assert "-0.0042" in text

    output = pins(parse_liberty("library (test) {\n" + text + "}\n").get_group("cell"))["X"]
    group = next(group for group in output.get_groups("internal_power")
                 if text_of(group, "related_pin") == "SLEEP")
    assert table(group, "fall_power").get_array("values")[1][2] == -0.0042


# input pins

def test_toggle_power():
    cell = cell_module.load(ISOLATION)
    data = result(ISOLATION)
    assert {pin: entry["when"] for pin, entry in data["toggles"].items()} == {"A": "SLEEP", "SLEEP": "!A"}
    written = pins(parsed_cell(ISOLATION, data))

    for pin, entry in data["toggles"].items():
        groups = written[pin].get_groups("internal_power")
        assert [text_of(group, "related_pg_pin") for group in groups] == cell.power_rails()
        for group, rail in zip(groups, cell.power_rails()):
            assert text_of(group, "related_pin") is None
            assert text_of(group, "when") == entry["when"]
            for edge in ("rise_power", "fall_power"):
                values = table(group, edge)
                assert values.args[0] == f"knoll_power_{len(TOGGLE_SLEWS)}"
                assert values.get_array("index_1").tolist() == [TOGGLE_SLEWS]
                assert values.get_array("values").tolist() == [entry[f"{edge}_{rail}"]]


def test_toggle_without_state_has_no_when():
    data = result(ISOLATION)
    data["toggles"]["A"]["when"] = ""
    group = pins(parsed_cell(ISOLATION, data))["A"].get_groups("internal_power")[0]
    assert group.get_attribute("when") is None


@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_no_toggles_no_input_power(name):
    written = pins(parsed_cell(name, result(name, toggles=False)))
    for pin in cell_module.load(name).inputs:
        assert written[pin.name].get_groups("internal_power") == []


# bad input

@pytest.mark.parametrize("quantity", decks.energy_quantities(cell_module.load(SHIFTER)))
def test_missing_arc_energy(quantity):
    data = result(SHIFTER)
    del data["arcs"]["A_X"][quantity]
    with pytest.raises(liberty.LibertyError, match=f"{SHIFTER} arc A_X: no {quantity} in the result"):
        liberty.cell_group(cell_module.load(SHIFTER), data, AREA)


@pytest.mark.parametrize("quantity", toggle.quantities(cell_module.load(ISOLATION)))
def test_missing_toggle_energy(quantity):
    data = result(ISOLATION)
    del data["toggles"]["SLEEP"][quantity]
    with pytest.raises(liberty.LibertyError, match=f"{ISOLATION} pin SLEEP toggle: no {quantity}"):
        liberty.cell_group(cell_module.load(ISOLATION), data, AREA)


def test_energy_off_its_grid():
    data = result(ISOLATION)
    data["arcs"]["A_X"]["rise_power_VPWR"].pop()
    with pytest.raises(liberty.LibertyError, match="rise_power_VPWR is not 3 by 2"):
        liberty.cell_group(cell_module.load(ISOLATION), data, AREA)


def test_toggle_of_no_input():
    data = result(ISOLATION)
    data["toggles"]["X"] = data["toggles"]["A"]
    with pytest.raises(liberty.LibertyError, match="toggles of X"):
        liberty.cell_group(cell_module.load(ISOLATION), data, AREA)


# merged library

@pytest.mark.parametrize("name, toggles, sizes", [
    (ISOLATION, True, {"3x2", "2x3", "4"}),
    (ISOLATION, False, {"3x2", "2x3"}),
    (SHIFTER, True, {"2x3"}),
], ids=["isolation", "isolation without toggles", "shifter"])
def test_power_templates(tmp_path, name, toggles, sizes):
    library = parse_liberty(merged(tmp_path, name, result(name, toggles)).read_text())
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("power_lut_template")}
    assert set(templates) == {f"knoll_power_{size}" for size in sizes}

    for size in sizes:
        group = templates[f"knoll_power_{size}"]
        counts = [int(count) for count in size.split("x")]
        assert group.get_attribute("variable_1") == "input_transition_time"
        variable_2 = "total_output_net_capacitance" if len(counts) == 2 else None
        assert group.get_attribute("variable_2") == variable_2
        for axis, count in enumerate(counts, start=1):
            assert group.get_array(f"index_{axis}").tolist() == [list(range(1, count + 1))]
        if len(counts) == 1:
            assert group.get_attribute("index_2") is None


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    return [merged(folder / name, name) for name in (SHIFTER, ISOLATION)]


def test_opensta_reads(libraries, tmp_path):
    conftest.read_in_opensta(libraries, tmp_path)


@pytest.mark.parametrize("index", [0, 1], ids=["shifter", "isolation"])
def test_yosys_reads(libraries, index):
    conftest.read_in_yosys(libraries[index])
