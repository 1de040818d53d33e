import pytest
from liberty.parser import parse_liberty

from knoll import cell as cell_module
from knoll import decks, family, kit, liberty

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SLEWS = [0.01, 0.5]
LOADS = [0.0005, 0.005, 0.05]
AREA = 12.5

ARCS = {
    SHIFTER: {
        "A_X": ("A", "X", "positive_unate", ""),
    },
    ISOLATION: {
        "A_X": ("A", "X", "positive_unate", "!SLEEP"),
        "SLEEP_X": ("SLEEP", "X", "negative_unate", "A"),
    },
}
PINCAPS = {
    SHIFTER: {"A": {"rise": 0.0051, "fall": 0.0057}},
    ISOLATION: {"A": {"rise": 0.0011, "fall": 0.0013}, "SLEEP": {"rise": 0.0015, "fall": 0.0019}},
}
CORNERS = {
    SHIFTER: ("shifters", "tt_025C_1v20_1v80", {"VDDL": 1.2, "VDDH": 1.8}),
    ISOLATION: ("isolation", "tt_025C_1v20", {"VPWR": 1.2}),
}


def grid(base):
    # row i is slew i, column j is load j
    return [[round(base + 0.1 * row + 0.01 * column, 6) for column in range(len(LOADS))]
            for row in range(len(SLEWS))]


def table_base(arc_number, table_number):
    return 10.0 * arc_number + table_number + 1.0


def result(name):
    arcs = {}
    for arc_number, (arc_name, (related, output, sense, when)) in enumerate(ARCS[name].items()):
        arcs[arc_name] = {"related": related, "output": output, "sense": sense, "when": when,
                          "index_1": list(SLEWS), "index_2": list(LOADS),
                          "rows": len(SLEWS) * len(LOADS)}
        for table_number, table in enumerate(liberty.TABLES
                                             + decks.energy_quantities(cell_module.load(name))):
            arcs[arc_name][table] = grid(table_base(arc_number, table_number))
    _, corner, supply = CORNERS[name]
    pincap = {pin: dict(values) for pin, values in PINCAPS[name].items()}
    return {"cell": name, "corner": corner, "supply": dict(supply), "arcs": arcs, "pincap": pincap}


def parsed_cell(name):
    text = liberty.cell_group(cell_module.load(name), result(name), AREA)
    return parse_liberty("library (test) {\n" + text + "}\n").get_group("cell")


def groups_by_name(group, kind):
    return {str(item.args[0]).strip('"'): item for item in group.get_groups(kind)}


# synthetic arcs match the cell descriptions

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_arcs_match_cells(name):
    cell = cell_module.load(name)
    described = {arc.name: (arc.related, arc.output, arc.sense, arc.when_string) for arc in cell.arcs}
    assert described == ARCS[name]


# power and ground pins

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_pg_pins(name):
    group = parsed_cell(name)
    pg_pins = groups_by_name(group, "pg_pin")

    expected = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
                "VPB": ("nwell", None), "VNB": ("pwell", None)}
    if name == SHIFTER:
        expected["LOWLVPWR"] = ("primary_power", None)
    assert set(pg_pins) == set(expected)
    for rail, (pg_type, bias) in expected.items():
        pin = pg_pins[rail]
        assert pin.get_attribute("voltage_name") == rail
        assert pin.get_attribute("pg_type") == pg_type
        assert pin.get_attribute("related_bias_pin") == bias


@pytest.mark.parametrize("name, rails", [
    (SHIFTER, {"A": ("LOWLVPWR", "VGND"), "X": ("VPWR", "VGND")}),
    (ISOLATION, {"A": ("VPWR", "VGND"), "SLEEP": ("VPWR", "VGND"), "X": ("VPWR", "VGND")}),
])
def test_signal_pin_rails(name, rails):
    pins = groups_by_name(parsed_cell(name), "pin")
    assert set(pins) == set(rails)
    for pin, (power, ground) in rails.items():
        assert pins[pin].get_attribute("related_power_pin") == power
        assert pins[pin].get_attribute("related_ground_pin") == ground


# level shifter and isolation attributes

def test_shifter_attributes():
    group = parsed_cell(SHIFTER)
    pins = groups_by_name(group, "pin")

    assert group.get_attribute("area") == pytest.approx(AREA)
    assert group.get_attribute("is_level_shifter") == "true"
    assert group.get_attribute("level_shifter_type") == "LH"
    assert group.get_attributes("input_voltage_range") == [[pytest.approx(1.2), pytest.approx(1.8)]]
    assert group.get_attributes("output_voltage_range") == [[pytest.approx(1.6), pytest.approx(1.95)]]
    assert group.get_attribute("is_isolation_cell") is None

    assert pins["A"].get_attribute("level_shifter_data_pin") == "true"
    assert pins["A"].get_attribute("input_signal_level") == "LOWLVPWR"
    assert pins["X"].get_attribute("output_signal_level") == "VPWR"
    assert pins["X"].get_attribute("function") == "A"


def test_shifter_ranges_from_family(monkeypatch):
    ranges = {"VDDL": (1.25, 1.75), "VDDH": (1.65, 1.90)}
    monkeypatch.setitem(family.FAMILIES["shifters"], "ranges", ranges)
    group = parsed_cell(SHIFTER)
    assert group.get_attributes("input_voltage_range") == [[pytest.approx(1.25), pytest.approx(1.75)]]
    assert group.get_attributes("output_voltage_range") == [[pytest.approx(1.65), pytest.approx(1.90)]]


def test_isolation_attributes():
    group = parsed_cell(ISOLATION)
    pins = groups_by_name(group, "pin")

    assert group.get_attribute("is_isolation_cell") == "true"
    assert group.get_attribute("is_level_shifter") is None
    assert pins["SLEEP"].get_attribute("isolation_cell_enable_pin") == "true"
    assert pins["SLEEP"].get_attribute("isolation_cell_data_pin") is None
    assert pins["A"].get_attribute("isolation_cell_data_pin") == "true"
    assert pins["A"].get_attribute("isolation_cell_enable_pin") is None
    assert pins["X"].get_attribute("function") == "A&!SLEEP"
    for pin in pins.values():
        assert pin.get_attribute("input_signal_level") is None
        assert pin.get_attribute("output_signal_level") is None


# input capacitance

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_capacitance(name):
    pins = groups_by_name(parsed_cell(name), "pin")
    for pin, values in PINCAPS[name].items():
        group = pins[pin]
        assert group.get_attribute("rise_capacitance") == pytest.approx(values["rise"])
        assert group.get_attribute("fall_capacitance") == pytest.approx(values["fall"])
        assert group.get_attribute("capacitance") == pytest.approx(0.5 * (values["rise"] + values["fall"]))
    assert pins["X"].get_attribute("capacitance") is None


# timing groups and table order

@pytest.mark.parametrize("name", [SHIFTER, ISOLATION])
def test_timing(name):
    output = groups_by_name(parsed_cell(name), "pin")["X"]
    timings = {str(timing.get_attribute("related_pin")).strip('"'): timing
               for timing in output.get_groups("timing")}
    assert set(timings) == {related for related, _, _, _ in ARCS[name].values()}

    for arc_number, (related, _, sense, when) in enumerate(ARCS[name].values()):
        timing = timings[related]
        assert timing.get_attribute("timing_sense") == sense
        assert timing.get_attribute("timing_type") == "combinational"
        assert timing.get_attribute("when") == (when or None)

        for table_number, table in enumerate(liberty.TABLES):
            values = timing.get_group(table).get_array("values")
            base = table_base(arc_number, table_number)
            assert values.shape == (len(SLEWS), len(LOADS))
            assert values[1][0] == pytest.approx(base + 0.1)
            assert values[0][2] == pytest.approx(base + 0.02)
            for row, expected in zip(values.tolist(), grid(base)):
                assert row == pytest.approx(expected)


def test_isolation_when():
    output = groups_by_name(parsed_cell(ISOLATION), "pin")["X"]
    when = {str(timing.get_attribute("related_pin")).strip('"'): timing.get_attribute("when")
            for timing in output.get_groups("timing")}
    assert when == {"A": "!SLEEP", "SLEEP": "A"}


# merged library at corners the kit does not ship

def merged(tmp_path, name):
    cell = cell_module.load(name)
    family, corner, _ = CORNERS[name]
    fragment = liberty.write_fragment(cell, result(name), directory=tmp_path)
    assert fragment == tmp_path / name / f"{corner}.lib"
    path = liberty.merge(family, corner, [cell], directory=tmp_path, output=tmp_path / f"{family}.lib")
    return path, path.read_text()


@pytest.mark.parametrize("name, nominal, rails", [
    (SHIFTER, 1.8, {"LOWLVPWR": 1.2, "VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}),
    (ISOLATION, 1.2, {"VPWR": 1.2, "VPB": 1.2, "VGND": 0.0, "VNB": 0.0}),
])
def test_merge_corner(tmp_path, name, nominal, rails):
    _, text = merged(tmp_path, name)
    _, corner, _ = CORNERS[name]
    library = parse_liberty(text)

    assert library.get_attribute("nom_voltage") == pytest.approx(nominal)
    assert library.get_attribute("default_operating_conditions") == corner
    conditions = library.get_groups("operating_conditions")
    assert [str(group.args[0]).strip('"') for group in conditions] == [corner]
    assert conditions[0].get_attribute("voltage") == pytest.approx(nominal)
    assert "tt_025C_1v80" not in text
    voltage_map = {str(rail).strip('"'): volts for rail, volts in library.get_attributes("voltage_map")}
    assert voltage_map == pytest.approx(rails)

    group = library.get_group("cell")
    assert group.args[0] == name
    assert group.get_attribute("area") == pytest.approx(kit.cell_area(name))


def test_merge_kit_header(tmp_path):
    path, _ = merged(tmp_path, SHIFTER)
    ours = kit.read_header(path)
    shipped = kit.read_header()

    for field in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                  "pulling_resistance_unit", "capacitive_load_unit"):
        assert getattr(ours, field) == getattr(shipped, field), field
    assert ours.thresholds == shipped.thresholds
    assert ours.slew_derate == shipped.slew_derate

    wave, kit_wave = ours.driver_waveform, shipped.driver_waveform
    assert wave["template"] == kit_wave["template"]
    assert wave["name"] == kit_wave["name"]
    for variable in ("variable_1", "variable_2"):
        assert wave["template_group"][variable] == kit_wave["template_group"][variable]
    assert wave["index_1"] == pytest.approx(kit_wave["index_1"], rel=1e-7)
    assert wave["index_2"] == pytest.approx(kit_wave["index_2"], rel=1e-7)
    assert len(wave["values"]) == len(kit_wave["values"])
    for row, kit_row in zip(wave["values"], kit_wave["values"]):
        assert row == pytest.approx(kit_row, rel=1e-7)


def test_merge_parses(tmp_path):
    _, text = merged(tmp_path, ISOLATION)
    library = parse_liberty(text)
    output = groups_by_name(library.get_group("cell"), "pin")["X"]
    timing = next(group for group in output.get_groups("timing")
                  if group.get_attribute("related_pin") == "SLEEP")
    table = timing.get_group("fall_transition")

    assert table.args[0] == "knoll_delay_2x3"
    assert table.get_array("index_2").tolist() == [pytest.approx(LOADS)]
    assert table.get_array("values")[1][2] == pytest.approx(table_base(1, 3) + 0.12)
    templates = [str(group.args[0]).strip('"') for group in library.get_groups("lu_table_template")]
    assert "knoll_delay_2x3" in templates


def test_library_of_ngspice_runs_says_so(tmp_path):
    _, text = merged(tmp_path, ISOLATION)
    opening = text[:text.index("*/")]
    assert opening.startswith("/* generated by knoll; do not edit\n"), opening
    assert f"{ISOLATION}: simulated by knoll characterise in its own ngspice runs" in opening
    assert "model" not in opening


def test_library_of_the_model_gives_its_digest(tmp_path):
    cell = cell_module.load(ISOLATION)
    family_name, corner, _ = CORNERS[ISOLATION]
    model = "0123456789abcdef" * 4
    liberty.write_fragment(cell, result(ISOLATION), directory=tmp_path, model=model)
    path = liberty.merge(family_name, corner, [cell], directory=tmp_path, output=tmp_path / "model.lib")
    text = path.read_text()
    opening = text[:text.index("*/")]
    assert f"{ISOLATION}: predicted by knoll lib from its fitted model, data sha256 {model}" in opening
    assert "ngspice" not in opening
    assert parse_liberty(text).get_group("cell").args[0] == ISOLATION

    # the direct route takes no fragment of the model
    with pytest.raises(liberty.LibertyError, match=r"predicted from the model .* knoll characterise"):
        liberty.merge(family_name, corner, [cell], directory=tmp_path, output=tmp_path / "direct.lib",
                      direct=True)
    assert not (tmp_path / "direct.lib").exists()


# bad input

def test_missing_pin_capacitance():
    data = result(ISOLATION)
    del data["pincap"]["SLEEP"]
    with pytest.raises(liberty.LibertyError, match="no capacitance of pin SLEEP"):
        liberty.cell_group(cell_module.load(ISOLATION), data, AREA)


def test_wrong_cell():
    with pytest.raises(liberty.LibertyError, match=f"result of {SHIFTER} given for {ISOLATION}"):
        liberty.cell_group(cell_module.load(ISOLATION), result(SHIFTER), AREA)


def test_merge_missing_fragment(tmp_path):
    cells = [cell_module.load(SHIFTER)]
    with pytest.raises(liberty.LibertyError, match="no fragment"):
        liberty.merge("shifters", "tt_025C_1v20_1v80", cells, directory=tmp_path,
                      output=tmp_path / "shifters.lib")
    assert not (tmp_path / "shifters.lib").exists()
