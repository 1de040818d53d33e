import re

import pytest
from liberty.parser import parse_liberty

import conftest
from knoll import cell as cell_module
from knoll import decks, family, kit, leakage, liberty, toggle

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
AREA = 12.5
SLEWS = [0.01, 0.5]
LOADS = [0.0005, 0.005, 0.05]
CORNERS = {
    SHIFTER: ("shifters", "tt_025C_1v20_1v80"),
    ISOLATION: ("isolation", "tt_025C_1v20"),
}

# written leakage_power in nW per state and power rail, every value its own, one of them negative
WRITTEN = {
    SHIFTER: {"!A": {"LOWLVPWR": 0.0018, "VPWR": 0.0473},
              "A": {"LOWLVPWR": -0.0006, "VPWR": 0.0911}},
    ISOLATION: {"!A&!SLEEP": {"VPWR": 0.0125}, "!A&SLEEP": {"VPWR": 0.0342},
                "A&!SLEEP": {"VPWR": -0.0071}, "A&SLEEP": {"VPWR": 0.2218}},
}
# the mean over the states of the sum over the rails, by hand
MEAN = {
    SHIFTER: ((0.0018 + 0.0473) + (-0.0006 + 0.0911)) / 2,
    ISOLATION: (0.0125 + 0.0342 - 0.0071 + 0.2218) / 4,
}
VOLTS = {SHIFTER: {"LOWLVPWR": 1.2, "VPWR": 1.8}, ISOLATION: {"VPWR": 1.2}}


def result(name, currents=True):
    """A result at the family's 1.20 V corner whose currents give the WRITTEN values at 1 nW."""
    cell = cell_module.load(name)
    arcs = {}
    for number, arc in enumerate(cell.arcs):
        entry = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                 "when": arc.when_string, "index_1": list(SLEWS), "index_2": list(LOADS),
                 "rows": len(SLEWS) * len(LOADS)}
        for quantity in liberty.TABLES + decks.energy_quantities(cell):
            entry[quantity] = [[0.01 * (number + 1) + 0.001 * (row + column) for column in range(len(LOADS))]
                               for row in range(len(SLEWS))]
        arcs[arc.name] = entry
    data = {"cell": name, "corner": CORNERS[name][1],
            "supply": dict(family.by_name(*CORNERS[name]).volts), "arcs": arcs,
            "pincap": {pin.name: {"rise": 0.0011, "fall": 0.0013} for pin in cell.inputs}}
    if currents:
        data["leakage"] = {when: {rail: value * 1e-9 / VOLTS[name][rail] for rail, value in rails.items()}
                           for when, rails in WRITTEN[name].items()}
    return data


def parsed_cell(name, data, leakage_unit=None):
    text = liberty.cell_group(cell_module.load(name), data, AREA, leakage_unit)
    return parse_liberty("library (test) {\n" + text + "}\n").get_group("cell")


def text_of(group, name):
    value = group.get_attribute(name)
    return None if value is None else str(kit.plain(value)).strip('"')


def leakage_groups(group):
    """{(when, related_pg_pin): value} of every leakage_power group, each pair once."""
    found = {}
    for power in group.get_groups("leakage_power"):
        key = (text_of(power, "when"), text_of(power, "related_pg_pin"))
        assert key not in found, key
        found[key] = power.get_attribute("value")
    return found


# written groups

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_result_states_and_rails(name):
    cell = cell_module.load(name)
    assert list(WRITTEN[name]) == [toggle.when_string(state) for state in leakage.states(cell)]
    for rails in WRITTEN[name].values():
        assert list(rails) == cell.power_rails()
    values = [value for rails in WRITTEN[name].values() for value in rails.values()]
    assert len(values) == len(set(values))
    for rail, volts in VOLTS[name].items():
        assert cell.rail_voltage(rail, result(name)["supply"]) == volts


@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_leakage_power_reads_back(name):
    found = leakage_groups(parsed_cell(name, result(name)))
    expected = {(when, rail): value for when, rails in WRITTEN[name].items() for rail, value in rails.items()}
    assert found == expected


@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_cell_leakage_power_is_the_mean(name):
    group = parsed_cell(name, result(name))
    assert group.get_attribute("cell_leakage_power") == pytest.approx(MEAN[name], abs=1e-10)
    assert MEAN == pytest.approx({SHIFTER: 0.0698, ISOLATION: 0.06535})


def test_negative_current_is_written_negative():
    text = liberty.cell_group(cell_module.load(SHIFTER), result(SHIFTER), AREA)
    assert re.search(r'when : "A";\s+related_pg_pin : "LOWLVPWR";\s+value : -0\.0006;', text)
    assert leakage_groups(parsed_cell(SHIFTER, result(SHIFTER)))[("A", "LOWLVPWR")] == -0.0006


def test_groups_sit_before_the_pins():
    text = liberty.cell_group(cell_module.load(ISOLATION), result(ISOLATION), AREA)
    last = text.rindex("leakage_power ()")
    assert text.index("cell_leakage_power") < text.index("leakage_power ()")
    assert last < text.index('pin ("A")') and text.rindex('pg_pin ("') < text.index("cell_leakage_power")


def test_leakage_unit_given():
    # in pW the same currents read a thousand times larger
    found = leakage_groups(parsed_cell(ISOLATION, result(ISOLATION), leakage_unit=1e-12))
    assert found[("A&SLEEP", "VPWR")] == pytest.approx(221.8)
    group = parsed_cell(ISOLATION, result(ISOLATION), leakage_unit=1e-12)
    assert group.get_attribute("cell_leakage_power") == pytest.approx(65.35)


@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_no_leakage_writes_none(name):
    group = parsed_cell(name, result(name, currents=False))
    assert group.get_groups("leakage_power") == []
    assert group.get_attribute("cell_leakage_power") is None


# bad results

@pytest.mark.parametrize("name, when, rail", [
    (SHIFTER, "A", "VPWR"), (SHIFTER, "!A", "LOWLVPWR"), (ISOLATION, "!A&SLEEP", "VPWR"),
])
def test_missing_rail_fails(name, when, rail):
    data = result(name)
    del data["leakage"][when][rail]
    with pytest.raises(liberty.LibertyError,
                       match=re.escape(f"{name}: no leakage of state {when} on {rail}")):
        liberty.cell_group(cell_module.load(name), data, AREA)


@pytest.mark.parametrize("name, when, rail", [(SHIFTER, "!A", "LOWLVPWR"), (ISOLATION, "A&!SLEEP", "VPWR")])
def test_missing_state_fails(name, when, rail):
    data = result(name)
    del data["leakage"][when]
    with pytest.raises(liberty.LibertyError,
                       match=re.escape(f"{name}: no leakage of state {when} on {rail}")):
        liberty.cell_group(cell_module.load(name), data, AREA)


def test_stray_state_fails():
    data = result(ISOLATION)
    data["leakage"]["A&B"] = {"VPWR": 1e-12}
    with pytest.raises(liberty.LibertyError, match="leakage of state A&B, which is no state"):
        liberty.cell_group(cell_module.load(ISOLATION), data, AREA)


# merged library read by the tools

def merged(folder, name):
    cell = cell_module.load(name)
    family_name, corner = CORNERS[name]
    liberty.write_fragment(cell, result(name), directory=folder / "fragments")
    return liberty.merge(family_name, corner, [cell], directory=folder / "fragments",
                         output=folder / f"{family_name}.lib")


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    return [merged(folder / name, name) for name in (SHIFTER, ISOLATION)]


def test_merged_groups_in_the_kits_unit(libraries):
    for path, name in zip(libraries, (SHIFTER, ISOLATION)):
        library = parse_liberty(path.read_text())
        assert text_of(library, "leakage_power_unit") == kit.read_header().leakage_power_unit == "1nW"
        expected = {(when, rail): value for when, rails in WRITTEN[name].items()
                    for rail, value in rails.items()}
        assert leakage_groups(library.get_group("cell")) == expected


def test_opensta_reads(libraries, tmp_path):
    conftest.read_in_opensta(libraries, tmp_path)


@pytest.mark.parametrize("index", [0, 1], ids=["shifter", "isolation"])
def test_yosys_reads(libraries, index):
    conftest.read_in_yosys(libraries[index])
