import math

import pytest

from knoll import design, family, kit
from knoll.design import DesignError

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
CASES = design.ROOT / "tests" / "cases" / "design"


def toward(start, millivolts, angle):
    """A pair millivolts away from start, in the direction angle (radians) over both rails."""
    return (start[0] + millivolts / 1000 * math.cos(angle), start[1] + millivolts / 1000 * math.sin(angle))


# held-out distance
def test_quarter_interval_one_rail():
    assert design.keep_off("isolation", (1.28,)) == pytest.approx(0.0375)
    design.check_distance("isolation", [(1.20,), (1.28 + 0.038,)], [(1.57,), (1.28,)])
    with pytest.raises(DesignError, match=r"training pair 1.317 lies 37.0 mV from held-out pair 1.28, "
                                          r"nearer than a quarter of the local lattice interval \(37.5 mV\)"):
        design.check_distance("isolation", [(1.20,), (1.28 + 0.037,)], [(1.57,), (1.28,)])


@pytest.mark.parametrize("angle", [0.0, 0.7, 2.5, 4.0])
def test_quarter_interval_two_rails(angle):
    kept = (1.42, 1.80)
    design.check_distance("shifters", [toward(kept, 38, angle)], [kept])
    with pytest.raises(DesignError, match=r"lies 37.0 mV from held-out pair 1.42/1.80"):
        design.check_distance("shifters", [(1.20, 1.60), toward(kept, 37, angle)], [kept])


def test_local_interval_picks_the_shorter_gap_on_either_axis():
    # VDDL gap 150 mV first, VDDH gap 200 mV second; then VPWR gap 200 mV first, KAPWR 150 mV second
    assert design.local_interval("shifters", (1.28, 1.72)) == pytest.approx(0.15)
    assert design.local_interval("kapwr", (1.70, 1.42)) == pytest.approx(0.15)
    # on a lattice value of one axis, the other axis brackets the pair
    assert design.local_interval("shifters", (1.42, 1.80)) == pytest.approx(0.15)
    assert design.local_interval("shifters", (1.80, 1.70)) == pytest.approx(0.20)


def test_local_interval_on_a_lattice_value_of_every_axis_takes_the_shorter_gap():
    # 1.35 V has gaps of 150 mV below and 200 mV above on both axes of shifters_hl
    assert design.local_interval("shifters_hl", (1.35, 1.35)) == pytest.approx(0.15)

def test_shifters_hl_lattice_keeps_off_1v42():
    # the architecture's first shifters_hl lattice held 1.40, 20 mV from the shifters' held-out 1.42/1.80
    assert design.local_interval("shifters_hl", (1.72, 1.30)) == pytest.approx(0.15)
    with pytest.raises(DesignError, match="lies 20.0 mV from held-out pair 1.42/1.80"):
        design.check_distance("shifters", [(1.40, 1.80)], [(1.42, 1.80)])


def test_every_family_design_holds():
    held = design.read_held_out()
    for name in design.LATTICES:
        training, kept = design.check(name)
        assert kept == held[name]
        for pair in kept:
            assert min(design.distance(pair, other) for other in training) >= design.keep_off(name, pair)


def test_lattices():
    shifters = design.lattice("shifters")
    assert len(shifters) == 14 and (1.60, 1.60) in shifters and (1.65, 1.60) not in shifters
    assert all(low <= high for low, high in shifters)
    assert len(design.lattice("isolation")) == 6
    kapwr = design.lattice("kapwr")
    assert (1.60, 1.60) in kapwr and all(keep <= vpwr for vpwr, keep in kapwr)
    assert all(vpwr <= vin for vin, vpwr in design.lattice("shifters_hl"))


# range of a requested pair
@pytest.mark.parametrize("extra, words", [
    ((1.81, 1.90), "VDDL 1.81 V lies outside VDDL 1.20 to 1.80 V, VDDH 1.60 to 1.95 V, VDDL at most VDDH"),
    ((1.75, 1.70), "VDDL 1.75 V lies above VDDH 1.70 V"),
    ((1.30, 1.96), "VDDH 1.96 V lies outside")])
def test_pair_outside_range_refused(monkeypatch, extra, words):
    monkeypatch.setitem(design.LATTICES["shifters"], "extra", [extra])
    with pytest.raises(DesignError, match=words):
        design.lattice("shifters")


def test_pair_at_range_end_accepted(monkeypatch):
    monkeypatch.setitem(design.LATTICES["shifters"], "extra", [(1.80, 1.90)])
    assert (1.80, 1.90) in design.lattice("shifters")


# equal-rail edge
def test_equal_rail_pair_holds_the_edge(monkeypatch):
    training = design.lattice("shifters")
    assert design.inside((1.68, 1.70), training)
    assert design.inside((1.60, 1.60), training)
    assert not design.inside((1.59, 1.58), training)
    monkeypatch.setitem(design.LATTICES["shifters"], "extra", [])
    without = design.lattice("shifters")
    assert not design.inside((1.68, 1.70), without)
    with pytest.raises(DesignError, match=r"held-out pair 1.68/1.70 lies outside the trained region, "
                                          r"the polygon .*1.50/1.60 1.80/1.80"):
        design.check("shifters")


@pytest.mark.parametrize("name, volts, within", [
    ("shifters", (1.70, 1.70), True), ("shifters", (1.70, 1.699), False),
    ("shifters", (1.20, 1.60), True), ("shifters", (1.199, 1.60), False),
    ("shifters", (1.80, 1.95), True), ("shifters", (1.80, 1.951), False),
    ("kapwr", (1.70, 1.70), True), ("kapwr", (1.699, 1.70), False),
    ("kapwr", (1.60, 1.20), True), ("kapwr", (1.60, 1.199), False)])
def test_region_edges(name, volts, within):
    assert design.inside(volts, design.lattice(name)) == within


def test_one_rail_region():
    training = design.lattice("isolation")
    assert design.inside((1.95,), training)
    assert not design.inside((1.96,), training)
    assert design.region("isolation", training) == "VPWR 1.20 to 1.95 V"


# region of fewer than three or collinear pairs
@pytest.mark.parametrize("training, volts, within", [
    ([(1.60, 1.60), (1.80, 1.80)], (1.80, 1.80), True),
    ([(1.60, 1.60), (1.80, 1.80)], toward((1.80, 1.80), 10, math.pi / 4), False),
    ([(1.60, 1.60), (1.80, 1.80)], (1.60, 1.60), True),
    ([(1.60, 1.60), (1.80, 1.80)], (1.70, 1.70), True),
    ([(1.60, 1.60), (1.80, 1.80)], (1.70, 1.71), False),
    ([(1.20, 1.80), (1.50, 1.80), (1.80, 1.80)], (1.20, 1.80), True),
    ([(1.20, 1.80), (1.50, 1.80), (1.80, 1.80)], (1.19, 1.80), False),
    ([(1.20, 1.80), (1.50, 1.80), (1.80, 1.80)], (1.42, 1.80), True),
    ([(1.20, 1.80), (1.50, 1.80), (1.80, 1.80)], (1.42, 1.81), False),
    ([(1.80, 1.80)], (1.80, 1.80), True),
    ([(1.80, 1.80)], (1.81, 1.80), False),
    ([(1.80,)], (1.80,), True),
    ([(1.80,)], (1.81,), False)])
def test_segment_and_point_edges(training, volts, within):
    assert design.inside(volts, training) == within


@pytest.mark.parametrize("name, training, words", [
    ("shifters", [(1.80, 1.80), (1.20, 1.80), (1.50, 1.80)], "the segment 1.20/1.80 to 1.80/1.80 (VDDL/VDDH)"),
    ("shifters", [(1.80, 1.80), (1.60, 1.60)], "the segment 1.60/1.60 to 1.80/1.80 (VDDL/VDDH)"),
    ("shifters", [(1.80, 1.80)], "the single pair 1.80/1.80 (VDDL/VDDH)"),
    ("isolation", [(1.80,)], "the single pair 1.80 (VPWR)"),
    ("isolation", [(1.80,), (1.20,)], "VPWR 1.20 to 1.80 V")])
def test_region_in_words(name, training, words):
    assert design.region(name, training) == words


def test_region_refusal_of_a_segment():
    design.check_region("shifters", [(1.20, 1.80), (1.80, 1.80)], [(1.42, 1.80)])
    with pytest.raises(DesignError, match=r"^shifters: held-out pair 1.28/1.72 lies outside the trained "
                                          r"region, the segment 1.20/1.80 to 1.80/1.80 \(VDDL/VDDH\)$"):
        design.check_region("shifters", [(1.20, 1.80), (1.80, 1.80)], [(1.42, 1.80), (1.28, 1.72)])


# region of the design CSV's own pairs, per cell
@pytest.mark.parametrize("name, case, words", [
    ("isolation", "isolation_no_1v20.csv",
     f"cell {ISOLATION}: held-out pair 1.28 lies outside the trained region, VPWR 1.35 to 1.95 V"),
    ("shifters", "shifters_no_1v60_1v60.csv",
     f"cell {SHIFTER}: held-out pair 1.68/1.70 lies outside the trained region, the polygon "
     f".*1.50/1.60 1.80/1.80"),
    ("shifters", "shifters_vddh_1v80.csv",
     r"held-out pair 1.28/1.72 lies outside the trained region, the segment 1.20/1.80 to 1.80/1.80 "
     r"\(VDDL/VDDH\)"),
    ("shifters", "shifters_two_pairs.csv",
     r"held-out pair 1.28/1.72 lies outside the trained region, the segment 1.20/1.60 to 1.80/1.80 "
     r"\(VDDL/VDDH\)"),
    ("shifters", "shifters_one_pair.csv",
     r"held-out pair 1.28/1.72 lies outside the trained region, the single pair 1.80/1.80 "
     r"\(VDDL/VDDH\)")])
def test_design_pairs_enclose_held_out(name, case, words):
    with pytest.raises(DesignError, match=words) as caught:
        design.read(name, CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}, ") and "\n" not in str(caught.value)


def test_region_is_checked_per_cell(monkeypatch):
    # inputiso1p_1 holds only 1.20 to 1.50, which encloses 1.28 but not 1.57, while the cells'
    # pairs pooled would span 1.20 to 1.95
    other = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    monkeypatch.setitem(family.FAMILIES["isolation"], "cells", [ISOLATION, other])
    with pytest.raises(DesignError, match=rf"cell {other}: held-out pair 1.57 lies outside the trained "
                                          rf"region, VPWR 1.20 to 1.50 V"):
        design.read("isolation", CASES / "isolation_two_cells.csv")


# rows
def rows_by_pair(name):
    """Rows of the committed design at each lattice pair, less the rows that refinement added."""
    groups = {}
    lattice = len(design.lattice(name))
    for row in design.read(name):
        if row.pair < lattice and row.role != "added":
            groups.setdefault((row.cell, row.pair), []).append(row)
    return groups


@pytest.mark.parametrize("name", ["shifters", "isolation"])
def test_rows_inside_box_and_last_intervals(name):
    groups = rows_by_pair(name)
    assert len(groups) == len(design.lattice(name)) * len(family.get(name)["cells"])
    for (cell, _), rows in groups.items():
        slews, loads = kit.read_indices(cell)
        assert len(rows) == design.ROWS_PER_PAIR
        assert all(slews[0] <= row.slew <= slews[-1] and loads[0] <= row.load <= loads[-1] for row in rows)
        assert any(slews[-2] < row.slew < slews[-1] for row in rows)
        assert any(loads[-2] < row.load < loads[-1] for row in rows)
        corners = {(row.slew, row.load) for row in rows if row.role == "corner"}
        assert corners == {(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])}


def test_pairs_get_different_sobol_points():
    groups = rows_by_pair("shifters")
    first = {(row.slew, row.load) for row in groups[(SHIFTER, 0)] if row.role == "sobol"}
    second = {(row.slew, row.load) for row in groups[(SHIFTER, 1)] if row.role == "sobol"}
    assert len(first) == len(second) == design.ROWS_PER_PAIR - design.FIXED_ROWS
    assert not first & second
    assert (design.sobol_segment(0) != design.sobol_segment(1)).all()


@pytest.mark.parametrize("name", ["shifters", "isolation"])
def test_same_seed_same_csv(name, tmp_path):
    first = design.write(name, tmp_path / "first.csv").read_bytes()
    second = design.write(name, tmp_path / "second.csv").read_bytes()
    assert first == second
    # the committed design is what the generator writes now
    assert design.path_of(name).read_bytes() == first


@pytest.mark.parametrize("name", ["shifters", "isolation"])
def test_write_to_the_design_folder(name, tmp_path, monkeypatch):
    committed = design.path_of(name).read_bytes()
    monkeypatch.setattr(design, "FOLDER", tmp_path)
    assert design.write(name) == tmp_path / f"{name}.csv"
    assert (tmp_path / f"{name}.csv").read_bytes() == committed


# refinement
def refinement(folder, isolation="pairs = []\nrows = []", shifters="pairs = []\nrows = []", more=""):
    path = folder / "refinement.toml"
    path.write_text(f'[shifters]\naxes = ["VDDL", "VDDH"]\n{shifters}\n\n'
                    f'[isolation]\naxes = ["VPWR"]\n{isolation}\n{more}')
    return path


ROW = f'{{cell = "{ISOLATION}", slew_ns = 0.3, load_pf = 0.02}}'


def base_design(folder):
    """The isolation design of the lattice alone, with no refinement."""
    folder.mkdir(exist_ok=True)
    return design.read("isolation", design.write("isolation", folder / "base.csv", refinement(folder)))


def test_committed_refinement_only_appends(tmp_path):
    committed = design.read("isolation")
    before = base_design(tmp_path / "base")
    lattice = len(design.lattice("isolation"))
    assert [row for row in committed if row.pair < lattice and row.role != "added"] == before
    assert all(row.role == "added" or row.pair >= lattice for row in set(committed) - set(before))


def test_added_pair_is_appended(tmp_path):
    before = base_design(tmp_path / "base")
    added = refinement(tmp_path, isolation="pairs = [[1.53]]\nrows = []")
    path = design.write("isolation", tmp_path / "isolation.csv", added)
    after = design.read("isolation", path)

    # each cell's rows of the lattice come first and in their order, then its rows at the new pair
    for cell in family.get("isolation")["cells"]:
        mine = [row for row in before if row.cell == cell]
        found = [row for row in after if row.cell == cell]
        assert found[:len(mine)] == mine
        new = found[len(mine):]
        assert len(new) == design.ROWS_PER_PAIR
        assert {(row.pair, row.supply) for row in new} == {(6, (("VPWR", 1.53),))}
        slews, loads = kit.read_indices(cell)
        expected = design.box_rows(slews, loads, design.sobol_segment(6))
        assert [(row.role, row.slew) for row in new] == [(role, float(design.number(slew)))
                                                         for role, slew, _ in expected]
    assert len(after) == len(before) + design.ROWS_PER_PAIR * len(family.get("isolation")["cells"])
    assert str(added) in path.read_text().splitlines()[0]


def test_added_row_is_placed_at_every_pair(tmp_path):
    before = base_design(tmp_path / "base")
    path = design.write("isolation", tmp_path / "isolation.csv",
                        refinement(tmp_path, isolation=f"pairs = [[1.53]]\nrows = [{ROW}]"))
    after = design.read("isolation", path)
    assert [row for row in after if row.pair < 6 and row.role != "added"] == before
    added = [row for row in after if row.role == "added"]
    assert [row.pair for row in added] == list(range(7))
    assert {(row.cell, row.slew, row.load) for row in added} == {(ISOLATION, 0.3, 0.02)}


def test_missing_refinement(tmp_path):
    with pytest.raises(DesignError, match="refinement file .* not found"):
        design.text("isolation", str(tmp_path / "none.toml"))


@pytest.mark.parametrize("isolation, more, words", [
    ("pairs = [[1.53]\nrows = []", "", "not readable TOML"),
    ("pairs = []\nrows = []", '[nokit]\naxes = ["VPWR"]\npairs = []\nrows = []\n',
     "family nokit: unknown family nokit"),
    ("pairs = [[1.53, 1.60]]\nrows = []", "", r"family isolation: pair \[1.53, 1.6\] is not 1 voltage"),
    ("pairs = [[1.97]]\nrows = []", "", "family isolation: isolation: VPWR 1.97 V lies outside"),
    ("pairs = [[1.55]]\nrows = []", "",
     "family isolation: isolation: training pair 1.55 lies 20.0 mV from held-out pair 1.57"),
    ("pairs = [[1.50]]\nrows = []", "", "family isolation: pair 1.50 is a lattice pair already"),
    ("pairs = [[1.525]]\nrows = []", "", "family isolation: pair 1.525 is not on the 10 mV step"),
    ("pairs = [[1.53], [1.53]]\nrows = []", "", "family isolation: pair 1.53 is given twice"),
    (f'pairs = []\nrows = [{{cell = "{ISOLATION}", slew_ns = 1.6, load_pf = 0.02}}]', "",
     f"family isolation, row of {ISOLATION}: slew 1.6 ns, load 0.02 pF lies outside the box"),
    ('pairs = []\nrows = [{cell = "nokit", slew_ns = 0.3, load_pf = 0.02}]', "",
     "family isolation: cell nokit is not in isolation"),
    (f'pairs = []\nrows = [{{cell = "{ISOLATION}", slew_ns = 0.3}}]', "",
     "must hold exactly cell, slew_ns and load_pf"),
    (f"pairs = []\nrows = [{ROW}, {ROW}]", "", f"row {ISOLATION} 0.3 ns 0.02 pF is given twice"),
    ("pairs = []", "", "family isolation: must hold exactly axes, pairs and rows")])
def test_garbled_refinement(tmp_path, isolation, more, words):
    path = refinement(tmp_path, isolation, more=more)
    for name in ("isolation", "shifters"):
        with pytest.raises(DesignError, match=words) as caught:
            design.text(name, path)
        assert str(caught.value).startswith(str(path)) and "\n" not in str(caught.value)


@pytest.mark.parametrize("pairs, words", [
    ("[[1.43], [1.430000001]]", "family isolation: pair 1.43 is given twice"),
    ("[[1.4299999999], [1.43]]", "family isolation: pair 1.43 is given twice"),
    ("[[1.500000001]]", "family isolation: pair 1.50 is a lattice pair already"),
    ("[[1.4999999999]]", "family isolation: pair 1.50 is a lattice pair already"),
])
def test_refinement_pairs_are_compared_on_the_step(tmp_path, pairs, words):
    path = refinement(tmp_path, f"pairs = {pairs}\nrows = []")
    with pytest.raises(DesignError, match=words) as caught:
        design.read_refinement(path)
    assert str(caught.value).startswith(str(path)) and "\n" not in str(caught.value)


def test_refinement_pair_is_taken_on_the_step(tmp_path):
    path = refinement(tmp_path, "pairs = [[1.430000001], [1.2399999999]]\nrows = []",
                      "pairs = [[1.4600000001, 1.8]]\nrows = []")
    added = design.read_refinement(path)
    assert added["isolation"]["pairs"] == [(1.43,), (1.24,)]
    assert added["shifters"]["pairs"] == [(1.46, 1.80)]


def test_refinement_without_a_family(tmp_path):
    path = tmp_path / "refinement.toml"
    path.write_text('[shifters]\naxes = ["VDDL", "VDDH"]\npairs = []\nrows = []\n')
    with pytest.raises(DesignError, match=f"{path}: no table for isolation"):
        design.text("shifters", path)


# output of knoll design
def test_output_folder_refused(tmp_path):
    with pytest.raises(DesignError, match=f"design {tmp_path} is a folder"):
        design.write("isolation", tmp_path)


def test_output_under_missing_folder_refused(tmp_path):
    with pytest.raises(DesignError, match=f"folder {tmp_path / 'none'} not found"):
        design.write("isolation", tmp_path / "none" / "isolation.csv")
    assert not (tmp_path / "none").exists()


def test_output_write_error_is_one_line(tmp_path):
    path = tmp_path / ("x" * 300 + ".csv")
    with pytest.raises(DesignError, match="not written: File name too long") as caught:
        design.write("isolation", path)
    assert "\n" not in str(caught.value)
    assert list(tmp_path.iterdir()) == []


# garbled and missing inputs
def test_missing_design(tmp_path):
    with pytest.raises(DesignError, match=r"not found; `knoll design --family shifters` writes it"):
        design.read("shifters", tmp_path / "none.csv")


@pytest.mark.parametrize("case, words", [
    ("no_generator.csv", "line 1: not a design of shifters written by knoll design"),
    ("columns.csv", "line 2: the columns must be cell,pair,VDDL,VDDH,role,slew_ns,load_pf"),
    ("short_line.csv", "line 4: 6 fields where 7 are expected"),
    ("not_number.csv", "line 3: could not convert string to float"),
    ("outside_box.csv", "line 3: slew 1.6 ns, load 0.0005 pF lies outside the box"),
    ("outside_range.csv", "line 3: shifters: VDDL 1.81 V lies outside"),
    ("near_held_out.csv", "line 3: shifters: training pair 1.42/1.83 lies 30.0 mV from held-out pair 1.42/1.80"),
    ("other_cell.csv", "line 3: cell sky130_fd_sc_hd__lpflow_inputiso0p_1 is not in shifters"),
    ("pair_mismatch.csv", "line 4: pair 0 is 1.20/1.80 here and 1.20/1.60 above"),
    ("empty.csv", "no rows")])
def test_garbled_design(case, words):
    with pytest.raises(DesignError, match=words):
        design.read("shifters", CASES / case)


def test_missing_held_out(tmp_path):
    with pytest.raises(DesignError, match="held-out file .* not found"):
        design.read_held_out(tmp_path / "none.toml")
    with pytest.raises(DesignError, match="held-out file .* not found"):
        design.read_held_out(str(tmp_path / "none.toml"))


def test_garbled_held_out_named_by_text():
    with pytest.raises(DesignError, match="not readable TOML"):
        design.read_held_out(str(CASES / "garbled.toml"))


@pytest.mark.parametrize("case, words", [
    ("garbled.toml", "not readable TOML"),
    ("axes.toml", r"family shifters: axes \['VDDH', 'VDDL'\] are not the family's"),
    ("short_pair.toml", r"family isolation: pair \[1.28, 1.57\] is not 1 voltage"),
    ("text_pair.toml", r"family isolation: pair \['1.28'\] is not 1 voltage"),
    ("outside.toml", "family isolation: isolation: VPWR 1.97 V lies outside VPWR 1.20 to 1.95 V"),
    ("twice.toml", "family isolation: pair 1.57 is given twice"),
    ("missing_family.toml", "no held-out pairs for kapwr"),
    ("nokit.toml", "family nokit: unknown family nokit")])
def test_garbled_held_out(case, words):
    with pytest.raises(DesignError, match=words):
        design.read_held_out(CASES / case)


# the rows of the first isolation cell as they stood before lpflow_inputiso1n_1 and
# lpflow_isobufsrc_8 joined the family, so that none of its cached rows is run again

def test_first_isolation_cell_keeps_every_row():
    before = (CASES / "isolation_before_other_cells.csv").read_text().splitlines()
    now = design.path_of("isolation").read_text().splitlines()
    assert before[0] == now[1], "the columns of the isolation design changed"
    kept = iter(now[2:])
    # every earlier row stands, in its order, and rows added since only come between them
    missing = [row for row in before[1:] if row not in kept]
    assert missing == [], missing[:3]
    assert len(before) == 577
