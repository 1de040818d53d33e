import pytest

from knoll import family, kitpower
from knoll.kitpower import Comparison, KitPowerError

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KNOLL_SLEWS = [0.01, 0.1, 0.5, 1.5]
KNOLL_LOADS = [0.0005, 0.01, 0.1, 0.5]
# the last load lies a few ppm past knoll's, as the PDK's does
KIT_SLEWS = [0.01, 0.05, 0.1, 0.3, 1.5]
KIT_LOADS = [0.0005, 0.005, 0.01, 0.05, 0.5000002]


# liberty builders

def numbers(values):
    return ", ".join(f"{value:.10g}" for value in values)


def grid(name, energy, index_1, index_2):
    rows = ", ".join('"' + numbers([energy(slew, load) for load in index_2]) + '"' for slew in index_1)
    return (f'{name} ("t") {{ index_1 ("{numbers(index_1)}"); index_2 ("{numbers(index_2)}"); '
            f'values ({rows}); }}')


def row(name, energy, index_1):
    return f'{name} ("t") {{ index_1 ("{numbers(index_1)}"); values ("{numbers(map(energy, index_1))}"); }}'


def power(tables, related=None, rail=None, when=None):
    lines = ["internal_power () {"]
    for name, value in (("related_pin", related), ("related_pg_pin", rail), ("when", when)):
        if value:
            lines.append(f'{name} : "{value}";')
    return "\n".join(lines + tables + ["}"])


def library(cell, pins):
    body = "\n".join(f'pin ("{name}") {{\ndirection : {direction};\n' + "\n".join(groups) + "\n}"
                     for name, (direction, groups) in pins.items())
    return ('library ("nokit") {\ntime_unit : "1ns";\nvoltage_unit : "1V";\n'
            f'capacitive_load_unit (1.0, pf);\ncell ("{cell}") {{\n{body}\n}}\n}}\n')


def write(tmp_path, family, corner, cell, knoll_pins, kit_pins):
    knoll = tmp_path / family / f"knoll_{family}_{corner}.lib"
    knoll.parent.mkdir()
    knoll.write_text(library(cell, knoll_pins))
    kit = tmp_path / "kit.lib"
    kit.write_text(library(cell, kit_pins))
    return kit


def constant(value):
    return lambda slew, load=None: value


# ratios

def pairs(order):
    # knoll's sums 2, 6, 12, 20 over the PDK's 1, 2, 3, 4, so the ratios are 2, 3, 4 and 5
    knoll_rise = [[0.5, 2.5], [4.5, 6.5]]
    knoll_fall = [[1.5, 3.5], [7.5, 13.5]]
    kit_rise = [[0.3, 0.5], [0.7, 0.9]]
    kit_fall = [[0.7, 1.5], [2.3, 3.1]]
    tables = [knoll_rise, knoll_fall, kit_rise, kit_fall]
    if order == "reversed":
        tables = [[list(reversed(values)) for values in reversed(found)] for found in tables]
    return [([0.1, 0.2], [0.01, 0.02], values) for values in tables]


@pytest.mark.parametrize("order", ["ascending", "reversed"])
def test_ratios(order):
    knoll_rise, knoll_fall, kit_rise, kit_fall = pairs(order)
    points, named = kitpower.compare_tables([knoll_rise, knoll_fall], kit_rise, kit_fall, 1.0)
    ratios = [point.knoll / point.kit for point in points]
    assert ratios == pytest.approx([2, 3, 4, 5] if order == "ascending" else [5, 4, 3, 2])
    median, least, greatest, count = kitpower.ratios(points)
    assert (median, least, greatest, count) == pytest.approx((3.5, 2.0, 5.0, 4))
    assert named is None


@pytest.mark.parametrize("kit_fj, counted", [(0.5001, True), (-0.5001, True), (0.4999, False),
                                             (-0.4999, False)])
def test_near_zero(kit_fj, counted):
    knoll = ([0.1, 0.2, 0.3, 0.4], None, [4.0, 4.0, 4.0, 4.0])
    kit_rise = ([0.1, 0.2, 0.3, 0.4], None, [1.0, 2.0, 3.0, 0.2])
    kit_fall = ([0.1, 0.2, 0.3, 0.4], None, [1.0, 2.0, 3.0, kit_fj - 0.2])
    points, named = kitpower.compare_tables([knoll], kit_rise, kit_fall, 1.0)
    assert named is points[3] and named.kit == pytest.approx(kit_fj)
    assert kitpower.ratios(points)[3] == (4 if counted else 3)

    entry = Comparison("isolation", "lpflow_inputiso0p_1", "A", when="SLEEP", rails=("VPWR",),
                       points=points, named=named)
    text = kitpower.line(entry)
    assert ("left out: 1 with the PDK's sum within 0.5 fJ of zero" in text) is not counted
    assert text.endswith(f"ratio {4.0 / kit_fj:.3f}" if counted else "within 0.5 fJ of zero)")


# libraries

@pytest.mark.parametrize("text, message", [(None, "not found"), ('library ("nokit") { cell (', "does not parse")])
def test_unusable_knoll_library_fails(tmp_path, header, text, message):
    if text is not None:
        (tmp_path / "isolation").mkdir()
        (tmp_path / "isolation" / "knoll_isolation_tt_025C_1v80.lib").write_text(text)
    with pytest.raises(KitPowerError, match=message) as caught:
        kitpower.kit_energy("isolation", header, libraries=tmp_path, kit_path=tmp_path / "kit.lib")
    assert "knoll_isolation_tt_025C_1v80.lib" in str(caught.value) and "\n" not in str(caught.value)


def test_one_sided_groups_are_named(tmp_path, header):
    slew_tables = [row("rise_power", constant(0.004), KIT_SLEWS), row("fall_power", constant(0.003), KIT_SLEWS)]
    grid_tables = [grid("rise_power", constant(0.02), KIT_SLEWS, KIT_LOADS),
                   grid("fall_power", constant(0.01), KIT_SLEWS, KIT_LOADS)]
    knoll_pins = {"A": ("input", [power(slew_tables, rail="VPWR", when="SLEEP")]),
                  "SLEEP": ("input", [power(slew_tables, rail="VPWR", when="!A")]),
                  "X": ("output", [power(grid_tables, "A", "VPWR", "!SLEEP")])}
    kit_pins = {"A": ("input", [power(slew_tables)]),
                "SLEEP": ("input", []),
                "X": ("output", [power(grid_tables, "A"), power(grid_tables, "SLEEP")])}
    kit = write(tmp_path, "isolation", "tt_025C_1v80", ISOLATION, knoll_pins, kit_pins)

    lines = [kitpower.line(entry)
             for entry in kitpower.kit_energy("isolation", header, libraries=tmp_path, kit_path=kit)]
    assert len(lines) == 6
    # the library holds the first isolation cell alone, and the PDK holds all three
    assert "isolation lpflow_inputiso1n_1: cell in the PDK only" in lines
    assert "isolation lpflow_isobufsrc_8: cell in the PDK only" in lines
    assert "isolation lpflow_inputiso0p_1 pin SLEEP: internal_power in knoll only" in lines
    assert "isolation lpflow_inputiso0p_1 X from SLEEP: internal_power in the PDK only" in lines
    assert any(line.startswith("isolation lpflow_inputiso0p_1 X from A (when !SLEEP, rails VPWR): "
                               "knoll/PDK median 1.000") for line in lines)


def test_point_by_hand(tmp_path, header):
    knoll_tables = {"LOWLVPWR": (lambda s, l: -0.002 + 0.001 * s + 0.01 * l,
                                 lambda s, l: 0.017 + 0.002 * s + 0.003 * l),
                    "VPWR": (lambda s, l: 0.045 + 0.03 * s + 0.02 * l,
                             lambda s, l: 0.041 + 0.004 * s + 0.015 * l)}
    knoll_groups = [power([grid("rise_power", rise, KNOLL_SLEWS, KNOLL_LOADS),
                           grid("fall_power", fall, KNOLL_SLEWS, KNOLL_LOADS)], "A", rail)
                    for rail, (rise, fall) in knoll_tables.items()]
    kit_group = power([grid("rise_power", lambda s, l: 0.06 + 0.05 * s + 0.9 * l, KIT_SLEWS, KIT_LOADS),
                       grid("fall_power", lambda s, l: 0.08 - 0.02 * s - 0.8 * l, KIT_SLEWS, KIT_LOADS)],
                      "A")
    kit = write(tmp_path, "shifters", "tt_025C_1v80_1v80", SHIFTER,
                {"A": ("input", []), "X": ("output", knoll_groups)},
                {"A": ("input", []), "X": ("output", [kit_group])})

    [entry] = kitpower.kit_energy("shifters", header, libraries=tmp_path, kit_path=kit)
    assert entry.rails == ("LOWLVPWR", "VPWR") and len(entry.points) == 25
    assert all(point.knoll is not None for point in entry.points)
    point = entry.named
    assert (point.slew, point.load) == pytest.approx((0.3, 0.05))

    # knoll's grid brackets 0.3 ns and 0.05 pF, and each table is linear, so bilinear is exact there
    knoll_fj = 1000 * ((-0.002 + 0.0003 + 0.0005) + (0.017 + 0.0006 + 0.00015)
                       + (0.045 + 0.009 + 0.001) + (0.041 + 0.0012 + 0.00075))
    kit_fj = 1000 * ((0.06 + 0.015 + 0.045) + (0.08 - 0.006 - 0.04))
    assert (point.knoll, point.kit) == pytest.approx((114.5, 154.0))
    assert (point.knoll, point.kit) == pytest.approx((knoll_fj, kit_fj))
    assert kitpower.line(entry).endswith("knoll 114.500 fJ, PDK 154.000 fJ, ratio 0.744")


# leakage per state

def leakage_library(cell, groups):
    body = "\n".join(f'leakage_power () {{\nwhen : "{when}";\n'
                     + (f'related_pg_pin : "{rail}";\n' if rail else "") + f"value : {value};\n}}"
                     for when, rail, value in groups)
    return ('library ("nokit") {\ntime_unit : "1ns";\nvoltage_unit : "1V";\n'
            f'capacitive_load_unit (1.0, pf);\ncell ("{cell}") {{\n{body}\n}}\n}}\n')


def test_leakage_states_match_in_any_order_and_sum_over_rails(tmp_path, header):
    knoll = tmp_path / "shifters" / "knoll_shifters_tt_025C_1v80_1v80.lib"
    knoll.parent.mkdir()
    knoll.write_text(leakage_library(SHIFTER, [("A", "LOWLVPWR", 0.002), ("A", "VPWR", 0.007),
                                               ("!A", "LOWLVPWR", -0.001), ("!A", "VPWR", 0.013)]))
    kit = tmp_path / "kit.lib"
    kit.write_text(leakage_library(SHIFTER, [("A", None, 0.0145), ("!A", None, 0.008)]))
    found = kitpower.kit_leakage("shifters", header, libraries=tmp_path, kit_path=kit)
    assert found == [(SHIFTER, "!A", pytest.approx(0.012), 0.008), (SHIFTER, "A", pytest.approx(0.009), 0.0145)]
    line = kitpower.leakage_line("shifters", *found[0], "1nW")
    assert "knoll 0.012 1nW" in line and "PDK 0.008 1nW" in line and "ratio 1.500" in line


def test_leakage_literals_ignore_order():
    assert kitpower.literals("!SLEEP&A") == kitpower.literals("A & !SLEEP")
    assert kitpower.literals("A&SLEEP") != kitpower.literals("A&!SLEEP")


@pytest.fixture
def first_isolation_cell(monkeypatch):
    """The isolation family narrowed to the one cell that a test writes."""
    entry = dict(family.get("isolation"), cells=[ISOLATION])
    monkeypatch.setitem(family.FAMILIES, "isolation", entry)


def test_missing_cell_at_the_shipped_pair_fails(tmp_path, header):
    knoll = tmp_path / "isolation" / "knoll_isolation_tt_025C_1v80.lib"
    knoll.parent.mkdir()
    knoll.write_text(leakage_library(ISOLATION, [("A&!SLEEP", "VPWR", 0.008)]))
    kit = tmp_path / "kit.lib"
    kit.write_text(leakage_library(ISOLATION, [("!SLEEP&A", None, 0.0012)]))
    with pytest.raises(KitPowerError, match="no cell sky130_fd_sc_hd__lpflow_inputiso1n_1"):
        kitpower.kit_leakage("isolation", header, libraries=tmp_path, kit_path=kit)


def test_leakage_state_on_one_side_is_named(tmp_path, header, first_isolation_cell):
    knoll = tmp_path / "isolation" / "knoll_isolation_tt_025C_1v80.lib"
    knoll.parent.mkdir()
    knoll.write_text(leakage_library(ISOLATION, [("A&!SLEEP", "VPWR", 0.008)]))
    kit = tmp_path / "kit.lib"
    kit.write_text(leakage_library(ISOLATION, [("!SLEEP&A", None, 0.0012), ("SLEEP&A", None, 0.007)]))
    found = kitpower.kit_leakage("isolation", header, libraries=tmp_path, kit_path=kit)
    assert [(when, knoll_value, kit_value) for _, when, knoll_value, kit_value in found] == [
        ("A&!SLEEP", 0.008, 0.0012), ("A&SLEEP", None, 0.007)]
    assert kitpower.leakage_line("isolation", *found[1], "1nW").endswith("knoll has no such state")


def test_leakage_without_a_value_fails(tmp_path, header, first_isolation_cell):
    knoll = tmp_path / "isolation" / "knoll_isolation_tt_025C_1v80.lib"
    knoll.parent.mkdir()
    knoll.write_text(leakage_library(ISOLATION, [("A&!SLEEP", "VPWR", '"x"')]))
    kit = tmp_path / "kit.lib"
    kit.write_text(leakage_library(ISOLATION, []))
    with pytest.raises(KitPowerError, match="without a numeric value"):
        kitpower.kit_leakage("isolation", header, libraries=tmp_path, kit_path=kit)
