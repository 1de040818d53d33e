import math

import pytest

from knoll import design, kit
from knoll.design import DesignError

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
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


# rows
def rows_by_pair(name):
    groups = {}
    for row in design.read(name):
        groups.setdefault((row.cell, row.pair), []).append(row)
    return groups


@pytest.mark.parametrize("name", ["shifters", "isolation"])
def test_rows_inside_box_and_last_intervals(name):
    groups = rows_by_pair(name)
    assert len(groups) == len(design.lattice(name))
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
