import pytest

from knoll import batch, cell, converge, table
from knoll.table import TableError

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
CASES = "tests/cases/cells"


def row(value_ns):
    return {name: value_ns for name in batch.QUANTITIES}


def line(quantity, move, limit):
    return {"class": "isolation data A to X", "corner": "tt_025C_1v80", "slew_ns": 0.01,
            "load_pf": 0.0005, "quantity": quantity, "unit": "ps", "move": f"{move:.4f}",
            "limit": f"{limit:.4f}"}


# a tenth of the larger of 5% and 2 ps

@pytest.mark.parametrize("fine_ns, coarse_ns, within", [
    (0.010, 0.01021, False), (0.010, 0.01019, True),
    (0.500, 0.50260, False), (0.500, 0.50240, True),
    (0.500, 0.49740, False), (0.500, 0.49760, True),
])
def test_compare_limit(fine_ns, coarse_ns, within):
    found = converge.compare([row(coarse_ns)], [row(fine_ns)])
    assert [entry[6] for entry in found] == [within] * 4
    assert found[0][4] == pytest.approx(1000 * abs(coarse_ns - fine_ns))


@pytest.mark.parametrize("moved", [0, 1])
def test_compare_flags_the_row_that_moved(moved):
    coarse = [row(0.1), row(0.1)]
    coarse[moved] = row(0.1006)   # 0.6 ps against 0.5 ps
    found = converge.compare(coarse, [row(0.1), row(0.1)])
    flagged = {entry[0] for entry in found if not entry[6]}
    assert flagged == {moved}


def test_compare_missing_quantity():
    broken = row(0.1)
    del broken["fall_transition"]
    with pytest.raises(TableError, match="no fall_transition"):
        converge.compare([row(0.1)], [broken])
    with pytest.raises(TableError, match="no fall_transition"):
        converge.compare([broken], [row(0.1)])


def test_compare_row_count():
    with pytest.raises(TableError, match="2 coarse rows against 1 fine"):
        converge.compare([row(0.1), row(0.1)], [row(0.1)])


# the worst line is the largest share of its own limit, whatever the order

def test_worst_either_order():
    small = line("cell_rise", 0.03, 0.2)     # 0.15 of its limit
    large = line("cell_fall", 0.05, 0.1)     # 0.5 of its limit
    assert converge.worst([small, large]) is large
    assert converge.worst([large, small]) is large


def test_worst_is_by_share_not_by_move():
    big_move = line("cell_rise", 0.4, 5.0)   # 0.08 of its limit
    big_share = line("cell_fall", 0.1, 0.2)  # 0.5 of its limit
    assert converge.worst([big_move, big_share]) is big_share
    assert converge.worst([big_share, big_move]) is big_share


def test_worst_needs_lines():
    with pytest.raises(TableError):
        converge.worst([])


def test_summary_names_the_worst_of_each_group():
    lines = [line("cell_rise", 0.03, 0.2), line("cell_fall", 0.05, 0.1)]
    shifter = dict(line("rise_transition", 0.01, 0.2), **{"class": "level shifter A to X",
                                                         "corner": "tt_025C_1v80_1v80"})
    found = converge.summary(lines + [shifter])
    assert len(found) == 2
    assert found[0].startswith("isolation data A to X at tt_025C_1v80: largest move 0.0500 of 0.1000 ps")
    assert "(0.500 of the limit), cell_fall" in found[0]
    assert found[1].startswith("level shifter A to X at tt_025C_1v80_1v80")


def test_arc_class():
    shifter = cell.load(SHIFTER)
    isolation = cell.load(ISOLATION)
    assert converge.arc_class(shifter, shifter.arcs[0]) == "level shifter A to X"
    names = {arc.name: converge.arc_class(isolation, arc) for arc in isolation.arcs}
    assert names == {"A_X": "isolation data A to X", "SLEEP_X": "isolation enable SLEEP to X"}
    # a pin with no role is named by the cell's family
    plain = cell.load("sky130_fd_sc_hd__nokit_good", CASES)
    assert converge.arc_class(plain, plain.arcs[0]).startswith(f"{plain.family} ")


def test_corner_rows():
    assert converge.corner_rows([1, 2, 3], [10, 20]) == [(1, 10), (3, 10), (3, 20)]


def test_step_share_is_a_tenth():
    assert table.STEP_SHARE == 0.1


# energy: a tenth of the larger of 5% and 2 fJ, in library units of 1 pJ

ENERGY = ("rise_power_VPWR",)


@pytest.mark.parametrize("fine_fj, coarse_fj, within", [
    (10.0, 10.21, False), (10.0, 10.19, True),
    (-10.0, -10.21, False), (-10.0, -9.81, True),
    (100.0, 100.51, False), (100.0, 99.51, True),
])
def test_compare_energy_limit(fine_fj, coarse_fj, within):
    found = converge.compare([{ENERGY[0]: coarse_fj / 1000}], [{ENERGY[0]: fine_fj / 1000}],
                             ENERGY, femtojoules=1000.0)
    assert [entry[6] for entry in found] == [within]
    assert found[0][4] == pytest.approx(abs(coarse_fj - fine_fj))
    assert found[0][5] == pytest.approx(0.1 * max(0.05 * abs(fine_fj), 2.0))


def test_compare_energy_needs_its_unit():
    with pytest.raises(TableError, match="no energy unit"):
        converge.compare([{ENERGY[0]: 0.01}], [{ENERGY[0]: 0.01}], ENERGY)
