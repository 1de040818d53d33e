import dataclasses
import math
import re

import numpy
import pytest
from threadpoolctl import threadpool_limits

import conftest
from knoll import batch, cell as cell_module, decks, design, family, kit, refine, surrogate, table

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
HELD_OUT = [(1.28,), (1.57,), (1.72,)]
NOTHING_ADDED = {"pairs": [], "rows": []}
SLEWS, LOADS = kit.read_indices(ISOLATION)


# synthetic training results

def training(cell, pairs, value):
    """A training result as train.save writes it, 16 rows per pair from the design's own box rows."""
    axes = list(cell.axes)
    rows = []
    for arc in cell.arcs:
        for index, volts in enumerate(pairs):
            for role, slew, load in design.box_rows(SLEWS, LOADS, design.sobol_segment(index)):
                slew, load = float(design.number(slew)), float(design.number(load))
                row = {"arc": arc.name, "pair": index, "supply": dict(zip(axes, volts)), "role": role,
                       "slew": slew, "load": load}
                row.update({quantity: value(quantity, slew, load, volts) for quantity in batch.QUANTITIES})
                row.update({quantity: conftest.energy(quantity, slew, load, volts)
                            for quantity in decks.energy_quantities(cell)})
                row["cpu_s"] = 0.5
                rows.append(row)
    pincap = [{"pair": index, "supply": dict(zip(axes, volts)), "pin": pin.name,
               "rise": 0.0017 * (1 + 0.02 * volts[-1] + 0.03 * (volts[-1] - 1.5) ** 2),
               "fall": 0.0016 * (1 + 0.03 * volts[-1])}
              for index, volts in enumerate(pairs) for pin in cell.inputs]
    return {"family": cell.family, "cell": cell.name, "design": "design/synthetic.csv", "rows": rows,
            "pincap": pincap, "toggles": conftest.toggles(cell, pairs),
            "leakage": conftest.leakage(cell, pairs)}


def plain(quantity, slew, load, volts):
    """Delay and transition that scale as 1/VDD, affine in slew and load (ns, pF)."""
    speed = 1.8 / volts[-1]
    if quantity.startswith("cell_"):
        return speed * (0.1 + 4.0 * load + 0.3 * slew)
    return speed * (0.04 + 8.0 * load + 0.3 * slew)


def power_law(quantity, slew, load, volts):
    """Delay plus half the ramp, and transition, as power laws of slew and load with a cross term."""
    u, w = math.log(slew / 0.01), math.log(load / 0.0005)
    speed = 1.8 / volts[-1]
    if quantity.startswith("cell_"):
        return 0.12 * speed * math.exp(0.55 * u + 0.35 * w - 0.03 * u * w) - 0.5 * slew / 0.6
    return 0.04 * speed * math.exp(0.2 * u + 0.55 * w - 0.02 * u * w)


def rail_bump(quantity, slew, load, volts):
    """A 10 ps bump in VPWR at 1.65 V, 50 mV wide, on delays at small slew and load only."""
    value = power_law(quantity, slew, load, volts)
    if not quantity.startswith("cell_"):
        return value
    small = math.exp(-(slew / 0.02 + load / 0.002))
    return value + 0.010 * math.exp(-0.5 * ((volts[-1] - 1.65) / 0.05) ** 2) * small


# the bump sits at the log centre of kit interval (3, 2), the same at every pair
BUMP_SLEW = math.sqrt(SLEWS[3] * SLEWS[4])
BUMP_LOAD = math.sqrt(LOADS[2] * LOADS[3])


def slew_bump(quantities):
    """A 50 ps bump, narrow in ln slew (0.15) and wider in ln load (0.6), on the given quantities."""
    def value(quantity, slew, load, volts):
        base = power_law(quantity, slew, load, volts)
        if quantity not in quantities:
            return base
        return base + 0.050 * math.exp(-0.5 * (math.log(slew / BUMP_SLEW) / 0.15) ** 2
                                       - 0.5 * (math.log(load / BUMP_LOAD) / 0.6) ** 2)
    return value


# a kit interval of the isolation lattice's design that holds no row at any pair
EMPTY = (0, 2)
HIDDEN_SLEW = math.sqrt(SLEWS[0] * SLEWS[1])
HIDDEN_LOAD = math.sqrt(LOADS[2] * LOADS[3])


def hidden_feature(quantity, slew, load, volts):
    """Transitions that flatten below about 0.03 ns under a 8% ripple in slew and load, with a 3 ps
    bump on fall_transition at the centre of the empty interval, too narrow to reach any row."""
    value = power_law(quantity, slew, load, volts)
    if not quantity.endswith("transition"):
        return value
    value = (0.008 * 1.8 / volts[-1] * math.exp(0.5 * math.log(load / 0.0005))
             * (1 + (slew / 0.03) ** 3) ** 0.2
             * (1 + 0.08 * math.sin(1.9 * math.log(slew)) * math.sin(1.6 * math.log(load))))
    if quantity == "fall_transition":
        value += 0.003 * math.exp(-0.5 * (math.log(slew / HIDDEN_SLEW) / 0.12) ** 2
                                  - 0.5 * (math.log(load / HIDDEN_LOAD) / 0.15) ** 2)
    return value


SCENARIOS = {
    "plain": plain,
    "power_law": power_law,
    "rail": rail_bump,
    "slew_delay": slew_bump(("cell_rise", "cell_fall")),
    "slew_every_quantity": slew_bump(batch.QUANTITIES),
    "hidden": hidden_feature,
}


@pytest.fixture(scope="module")
def scenario(isolation, header):
    """Fitted cell entry and plan of a named scenario, each fitted once."""
    fitted_scenarios = {}

    def get(name):
        if name not in fitted_scenarios:
            result = training(isolation, design.lattice("isolation"), SCENARIOS[name])
            with threadpool_limits(limits=1):
                model = surrogate._fit_cell("isolation", isolation, result, header)
                errors = surrogate.errors(model, isolation, result, header)
                capacitance = surrogate.capacitance_errors(model, isolation, result, header)
            entry = refine.Cell(isolation, result, model, errors, capacitance, True)
            if name == "hidden":
                with threadpool_limits(limits=1):
                    entry.findings = refine.model_findings(model, isolation, header)
            fitted_scenarios[name] = entry, refine.plan("isolation", [entry], HELD_OUT, NOTHING_ADDED)
        return fitted_scenarios[name]
    return get


def interval(pair, lattice):
    """The two lattice values on either side of a one-rail pair, or None on a lattice value."""
    values = sorted(volts for volts, in lattice)
    if any(abs(pair[0] - value) <= design.TOLERANCE for value in values):
        return None
    upper = next(value for value in values if value > pair[0])
    return values[values.index(upper) - 1], upper


def check_keeps_off(plan):
    for pair in plan.pairs:
        assert pair not in HELD_OUT
        for kept in HELD_OUT:
            assert design.distance(pair, kept) >= design.keep_off("isolation", kept) - design.TOLERANCE, pair


# refinement on synthetic data (TR-1, SR-1)

@pytest.mark.parametrize("name", ["plain", "power_law"])
def test_smooth_function_adds_nothing(scenario, name):
    entry, plan = scenario(name)
    assert (plan.pairs, plan.rows, plan.limits) == ([], [], [])
    assert max(error.by_row for error in entry.errors) <= refine.HALF


def test_rail_error_at_small_delays_adds_a_pair_between_lattice_pairs(scenario):
    entry, plan = scenario("rail")
    lattice = design.lattice("isolation")
    assert plan.pairs
    for pair in plan.pairs:
        assert interval(pair, lattice) is not None, pair
        assert abs(100 * pair[0] - round(100 * pair[0])) < 1e-6
    assert any(1.50 < pair[0] < 1.80 for pair in plan.pairs), plan.pairs
    flagged = [error for error in entry.errors if error.volts == (1.65,) and error.by_pair > refine.HALF]
    assert flagged and all(error.by_pair > refine.RAIL_RATIO * error.by_row for error in flagged)
    check_keeps_off(plan)


@pytest.mark.xfail(strict=True, reason="the row at 1.80 V, 0.01 ns, 0.5 fF left out misses 0.507 of the "
                                       "bound, so six rows are added in slew 0.01 to 0.0230506 ns, load "
                                       "0.0005 to 0.00132014 pF")
def test_rail_error_at_small_delays_adds_no_rows(scenario):
    _, plan = scenario("rail")
    assert plan.rows == [], plan.reasons


def test_rail_error_splits_each_interval_once(scenario):
    _, plan = scenario("rail")
    lattice = design.lattice("isolation")
    intervals = [interval(pair, lattice) for pair in plan.pairs]
    assert len(intervals) == len(set(intervals)), plan.pairs


def in_bump_interval(row):
    cell_name, slew, load = row
    return (cell_name == ISOLATION and SLEWS[3] <= slew <= SLEWS[4] and LOADS[2] <= load <= LOADS[3])


def test_local_slew_error_adds_six_rows_in_its_interval(scenario):
    entry, plan = scenario("slew_delay")
    assert plan.pairs == []
    assert len(plan.rows) == refine.ADDED_ROWS == 6
    assert all(in_bump_interval(row) for row in plan.rows), plan.rows
    assert len(set(plan.rows)) == 6
    assert len(plan.reasons) == 1
    assert f"slew {SLEWS[3]:g} to {SLEWS[4]:g} ns, load {LOADS[2]:g} to {LOADS[3]:g} pF" in plan.reasons[0]


@pytest.mark.xfail(strict=True, reason="with the bump on transitions too, the leave-one-row-out errors "
                                       "spread from interval (3, 2) to (1, 2), (5, 2), (1, 3) and (2, 2) "
                                       "(worst 2.06 of the bound), so the plan adds 30 rows")
def test_local_slew_error_on_every_quantity_adds_rows_in_its_interval_alone(scenario):
    _, plan = scenario("slew_every_quantity")
    assert plan.pairs == []
    assert len(plan.rows) == 6 and all(in_bump_interval(row) for row in plan.rows), plan.reasons


# a region without rows (QR-1)

def planned_regions(plan):
    """Kit intervals that a plan adds rows in or queues for the next round."""
    found = {(refine.kit_cell(SLEWS, slew), refine.kit_cell(LOADS, load)) for _, slew, load in plan.rows}
    for line in plan.waiting:
        low_slew, low_load = (float(word) for word in (line.split("slew ")[1].split()[0],
                                                        line.split("load ")[1].split()[0]))
        found.add((refine.kit_cell(SLEWS, low_slew), refine.kit_cell(LOADS, low_load)))
    return found


def test_hidden_feature_lies_where_no_row_is(scenario, header):
    entry, _ = scenario("hidden")
    assert not [row for row in entry.result["rows"]
                if (refine.kit_cell(SLEWS, row["slew"]), refine.kit_cell(LOADS, row["load"])) == EMPTY]
    # the model misses the bump by more than the bound at every pair
    for volts in entry.model.pairs:
        written = entry.model.timing("A_X", "fall_transition", [HIDDEN_SLEW], [HIDDEN_LOAD], volts,
                                     header)[0]
        true = hidden_feature("fall_transition", HIDDEN_SLEW, HIDDEN_LOAD, volts)
        assert abs(written - true) * 1000 > table.bound(true * 1000), volts


def test_hidden_feature_is_missed_by_the_leave_out_errors(scenario):
    """Kept to show why the spread is read: with the spread's findings taken away, the two
    leave-out errors put no row in the empty interval."""
    entry, _ = scenario("hidden")
    blind = refine.plan("isolation", [dataclasses.replace(entry, findings=[])], HELD_OUT, NOTHING_ADDED)
    assert EMPTY not in planned_regions(blind)


def test_hidden_feature_is_found_by_the_spread(scenario):
    entry, plan = scenario("hidden")
    spread = [finding for finding in entry.findings if finding.criterion == "spread"
              and (refine.kit_cell(SLEWS, finding.slew), refine.kit_cell(LOADS, finding.load)) == EMPTY]
    assert spread and max(finding.share for finding in spread) > refine.HALF
    assert EMPTY in planned_regions(plan)


def test_spread_shares_follow_the_fit_transform(scenario, header):
    """The spread of ln(transition) is carried to ps by the value, and shown against its bound."""
    entry, _ = scenario("hidden")
    fit_ = entry.model.fits[("A_X", "fall_transition")]
    volts = (1.80,)
    raw = surrogate.raw_inputs([HIDDEN_SLEW], [HIDDEN_LOAD], [volts])
    deviation = fit_.spread(raw)[0]
    value_ps = 1000 * entry.model.timing("A_X", "fall_transition", [HIDDEN_SLEW], [HIDDEN_LOAD],
                                         volts, header)[0]
    share = surrogate.spread_shares(entry.model, "A_X", "fall_transition", [HIDDEN_SLEW],
                                    [HIDDEN_LOAD], volts, header)[0]
    assert share == pytest.approx(value_ps * deviation / table.bound(value_ps), rel=1e-9)
    # at a training row the spread is near the noise floor, far below any bound
    row = next(row for row in entry.result["rows"] if row["arc"] == "A_X" and row["supply"]["VPWR"] == 1.8)
    at_row = surrogate.spread_shares(entry.model, "A_X", "fall_transition", [row["slew"]], [row["load"]],
                                     volts, header)[0]
    assert at_row < 0.05


# findings of the model itself

def finding(criterion, slew, load, share):
    return refine.Finding(criterion, "A_X", "cell_fall", (1.50,), slew, load, share)


@pytest.mark.parametrize("share, added", [(0.101, True), (0.099, False)])
def test_step_down_just_past_a_tenth_of_the_bound_adds_rows(isolation, share, added):
    entry = limited_entry(isolation, 16, [])
    entry.findings = [finding("step", 0.3, 0.0009, share)]
    plan = refine.plan("isolation", [entry], HELD_OUT, NOTHING_ADDED)
    assert bool(plan.rows) is added
    if added:
        assert all(SLEWS[4] <= slew <= SLEWS[5] and LOADS[0] <= load <= LOADS[1] for _, slew, load in plan.rows)
        assert "1 step down with load reach their limit (worst step down with load 0.10 of the bound" in plan.reasons[0]


@pytest.mark.parametrize("order", [1, -1])
def test_regions_of_every_criterion_are_ranked_by_their_own_limits(isolation, order):
    """A step of 0.3 of the bound is three times its limit, and comes before a spread of 1.2 and a
    row left out of 0.9 of the bound, which are 2.4 and 1.8 times theirs."""
    entry = limited_entry(isolation, 16, [error(0.4, 0.04, 0.9)])
    entry.findings = [finding("spread", 0.015, 0.005, 1.2), finding("step", 0.03, 0.002, 0.3)][::order]
    plan = refine.plan("isolation", [entry], HELD_OUT, NOTHING_ADDED)
    assert [reason.split(" in ")[1].split(",")[0] for reason in plan.reasons] == [
        f"slew {SLEWS[1]:g} to {SLEWS[2]:g} ns", f"slew {SLEWS[0]:g} to {SLEWS[1]:g} ns"]
    assert plan.waiting == [f"lpflow_inputiso0p_1: slew {SLEWS[4]:g} to {SLEWS[5]:g} ns, load "
                            f"{LOADS[4]:g} to {LOADS[5]:g} pF (worst row left out 0.90 of the bound)"]


@pytest.mark.parametrize("before, added", [(42, True), (43, False)])
def test_rows_added_past_their_limit_are_not_added(isolation, before, added):
    entry = limited_entry(isolation, 16, [error(0.4, 0.04, 0.9)])
    taken = {"pairs": [], "rows": [(ISOLATION, 0.2, 0.02)] * before}
    plan = refine.plan("isolation", [entry], HELD_OUT, taken)
    assert bool(plan.rows) is added
    if not added:
        assert plan.limits == [f"lpflow_inputiso0p_1: no rows in slew {SLEWS[4]:g} to {SLEWS[5]:g} ns, "
                               f"load {LOADS[4]:g} to {LOADS[5]:g} pF (worst row left out 0.90 of the "
                               f"bound, A_X cell_rise at 1.50), because six more would take the 43 rows "
                               f"per pair that refinement added past its limit of 48"]


def test_local_slew_error_on_every_quantity_takes_its_interval_first(scenario):
    _, plan = scenario("slew_every_quantity")
    assert plan.pairs == []
    assert all(in_bump_interval(row) for row in plan.rows[:6])


@pytest.mark.parametrize("name", sorted(SCENARIOS))
def test_plan_keeps_off_the_held_out_pairs(scenario, name):
    _, plan = scenario(name)
    check_keeps_off(plan)
    for cell_name, slew, load in plan.rows:
        assert SLEWS[0] <= slew <= SLEWS[-1] and LOADS[0] <= load <= LOADS[-1]


# rows limit

def error(slew, load, by_row, volts=(1.50,)):
    return surrogate.Error("A_X", "cell_rise", 2, volts, slew, load, "sobol", 0.2, by_row, by_row, True)


class Linear:
    """A stand-in fit, linear in slew and load, whose tables need no midpoint (ns, pF)."""

    def predict(self, raw, shifts=None):
        return 0.05 + 0.3 * numpy.exp(raw[:, 0]) + 4.0 * numpy.exp(raw[:, 1])


def limited_entry(isolation, rows_per_pair, errors):
    """A cell entry whose result holds rows_per_pair rows at each pair, with the given errors.

    Its model writes the kit's own 7 by 7 grid at every corner."""
    lattice = design.lattice("isolation")
    rows = [{"arc": arc.name, "pair": index, "supply": {"VPWR": volts[0]}}
            for arc in isolation.arcs for index, volts in enumerate(lattice) for _ in range(rows_per_pair)]
    fits = {(arc.name, quantity): Linear() for arc in isolation.arcs for quantity in batch.QUANTITIES}
    model = surrogate.Model("isolation", ISOLATION, ("VPWR",), "", lattice, {}, fits, {}, {}, {})
    return refine.Cell(isolation, {"rows": rows}, model, errors, [], False)


# a lesser miss in interval (1, 1) and the worst in (4, 4), which sorts after it
TWO_REGIONS = [error(0.03, 0.002, 0.9), error(0.03, 0.0025, 0.7), error(0.4, 0.04, 3.0)]


def test_rows_past_the_kit_grid_are_not_added(isolation):
    plan = refine.plan("isolation", [limited_entry(isolation, 44, TWO_REGIONS)], HELD_OUT, NOTHING_ADDED)
    assert (plan.rows, plan.pairs, plan.reasons) == ([], [], [])
    assert len(plan.limits) == 2
    assert all("would take its 44 rows per pair past the 49 of the" in line for line in plan.limits)
    assert f"slew {SLEWS[4]:g} to {SLEWS[5]:g} ns" in plan.limits[0]
    assert f"slew {SLEWS[1]:g} to {SLEWS[2]:g} ns" in plan.limits[1]


def test_worst_region_is_taken_first_when_only_one_fits(isolation):
    plan = refine.plan("isolation", [limited_entry(isolation, 38, TWO_REGIONS)], HELD_OUT, NOTHING_ADDED)
    assert len(plan.rows) == 6
    assert all(SLEWS[4] <= slew <= SLEWS[5] and LOADS[4] <= load <= LOADS[5] for _, slew, load in plan.rows)
    assert len(plan.limits) == 1
    assert f"slew {SLEWS[1]:g} to {SLEWS[2]:g} ns" in plan.limits[0]
    assert "would take its 44 rows per pair past the 49 of the" in plan.limits[0]


def toggle_error(by_row, slew=1.0):
    return surrogate.Error("SLEEP", "fall_power_VPWR", 2, (1.50,), slew, 0.0, surrogate.TOGGLE_ROLE,
                           0.003, by_row, by_row, True)


@pytest.mark.parametrize("order", [1, -1])
def test_input_pin_miss_adds_no_arc_rows(isolation, order):
    """Input-pin rows sit at fixed slews, so a miss is listed and no arc row is added for it."""
    errors = [toggle_error(0.6, 0.2), toggle_error(0.9, 1.0), toggle_error(0.5, 0.5)][::order]
    plan = refine.plan("isolation", [limited_entry(isolation, 16, errors)], HELD_OUT, NOTHING_ADDED)
    assert (plan.rows, plan.pairs, plan.reasons) == ([], [], [])
    assert plan.limits == ["lpflow_inputiso0p_1: input SLEEP fall_power_VPWR with a row left out "
                           "misses 0.90 of the bound (slew 1 ns at 1.50); refinement adds no "
                           "input-pin slews"]


def test_input_pin_within_half_the_bound_is_not_listed(isolation):
    plan = refine.plan("isolation", [limited_entry(isolation, 16, [toggle_error(0.5)])], HELD_OUT,
                       NOTHING_ADDED)
    assert (plan.rows, plan.limits) == ([], [])


def test_both_regions_fit_below_the_kit_grid(isolation):
    plan = refine.plan("isolation", [limited_entry(isolation, 37, TWO_REGIONS)], HELD_OUT, NOTHING_ADDED)
    assert len(plan.rows) == 12 and plan.limits == []
    assert len(set(plan.rows)) == 12


def test_fitted_local_error_past_the_written_grid_is_not_added(scenario):
    """The limit is the largest table that the model writes at the default corners."""
    entry, _ = scenario("slew_delay")
    limit = refine.written_size(entry.model, entry.cell)
    first = [row for row in entry.result["rows"] if row["arc"] == entry.cell.arcs[0].name]
    per_pair = len(first) // len(entry.model.pairs)
    # one row short of the limit after six more, then exactly at it
    for extra, added in ((limit - refine.ADDED_ROWS - per_pair + 1, False),
                         (limit - refine.ADDED_ROWS - per_pair, True)):
        by_pair = {}
        for row in first:
            by_pair.setdefault(row["pair"], []).append(row)
        rows = list(entry.result["rows"])
        for own in by_pair.values():
            rows += [own[k % len(own)] for k in range(extra)]
        plan = refine.plan("isolation", [dataclasses.replace(entry, result=dict(entry.result, rows=rows))],
                           HELD_OUT, NOTHING_ADDED)
        if added:
            assert len(plan.rows) == refine.ADDED_ROWS and plan.limits == []
        else:
            assert plan.rows == [] and len(plan.limits) == 1
            assert f"past the {limit} of the full written grid" in plan.limits[0]


# the fit CSV

def test_write_log_writes_the_fit_csv_with_its_header(isolation, tmp_path):
    entry = refine.Cell(isolation, {}, None, [error(0.3, 0.02, 0.4), toggle_error(0.6, 0.2)], [], False)
    path = refine.write_log("isolation", [entry], tmp_path)
    assert path == tmp_path / "fit_isolation.csv"
    assert path.read_text().splitlines() == [
        ",".join(refine.LOG_FIELDS),
        "lpflow_inputiso0p_1,A_X,cell_rise,2,1.50,sobol,0.3,0.02,0.2,0.4000,0.4000,yes",
        "lpflow_inputiso0p_1,SLEEP,fall_power_VPWR,2,1.50,toggle,0.2,0,0.003,0.6000,0.6000,yes"]

# neighbours and split pairs

def test_neighbours_on_one_rail():
    lattice = design.lattice("isolation")
    assert refine.neighbours((1.65,), lattice) == [(1.80,), (1.50,)]
    assert refine.neighbours((1.20,), lattice) == [(1.35,)]
    assert refine.neighbours((1.95,), lattice) == [(1.80,)]


def test_neighbours_on_two_rails():
    lattice = design.lattice("shifters")
    assert refine.neighbours((1.50, 1.80), lattice) == [
        (1.65, 1.80), (1.35, 1.80), (1.50, 1.95), (1.50, 1.60), (1.65, 1.95)]
    assert refine.neighbours((1.60, 1.60), lattice) == [(1.50, 1.60), (1.80, 1.80)]


def test_split_pair_moves_off_a_held_out_pair():
    lattice = design.lattice("isolation")
    assert refine.split_pair("isolation", (1.20,), (1.35,), lattice, HELD_OUT) == (1.24,)
    assert refine.split_pair("isolation", (1.35,), (1.50,), lattice, HELD_OUT) in [(1.42,), (1.43,)]


def test_split_pair_on_two_rails_keeps_off_1v42_1v80():
    lattice = design.lattice("shifters")
    held = design.read_held_out()["shifters"]
    assert (1.42, 1.80) in held
    point = refine.split_pair("shifters", (1.35, 1.80), (1.50, 1.80), lattice, held)
    assert point == (1.46, 1.80)
    assert design.distance(point, (1.42, 1.80)) >= design.keep_off("shifters", (1.42, 1.80))
    # with 1.42/1.80 not held out, the midpoint 1.425 rounds to a 10 mV neighbour
    assert refine.split_pair("shifters", (1.35, 1.80), (1.50, 1.80), lattice, [(1.57, 1.88)]) in [
        (1.42, 1.80), (1.43, 1.80)]


def test_split_pair_compares_pairs_on_the_step():
    """A pair within the 10 mV step's tolerance of 1.43 is 1.43, so the split takes 1.42."""
    lattice = design.lattice("isolation")
    for taken in ((1.430000001,), (1.4299999999,)):
        assert refine.split_pair("isolation", (1.35,), (1.50,), lattice + [taken], HELD_OUT) == (1.42,)

def test_split_pair_without_room_gives_none():
    assert refine.split_pair("isolation", (1.20,), (1.22,), [(1.20,), (1.22,)], [(1.21,)]) is None


# refinement file

OPENING = "# Pairs and rows added by refinement.\n# One table per family.\n"


def test_refinement_text_round_trips(tmp_path):
    path = tmp_path / "refinement.toml"
    path.write_text(OPENING + "\n[isolation]\naxes = [\"VPWR\"]\npairs = []\nrows = []\n")
    rows = [(ISOLATION, 0.02094076, 0.0005567899), (ISOLATION, 1.324838, 0.005328857)]
    added = {"isolation": {"pairs": [(1.43,), (1.24,)], "rows": rows},
             "shifters": {"pairs": [(1.46, 1.80)], "rows": [(SHIFTER, 0.2, 0.01)]}}
    rounds = {"isolation": 2, "shifters": 1}
    text = refine.refinement_text(added, rounds, path)
    assert text.startswith(OPENING + "\n[isolation]\n")
    path.write_text(text)
    assert design.read_refinement(path) == added
    assert refine.read_rounds(path) == rounds
    assert refine.refinement_text(design.read_refinement(path), rounds, path) == text


def test_refinement_text_of_nothing_added(tmp_path):
    path = tmp_path / "refinement.toml"
    path.write_text(OPENING)
    added = {"isolation": {"pairs": [], "rows": []}, "shifters": {"pairs": [], "rows": []}}
    path.write_text(refine.refinement_text(added, {}, path))
    assert design.read_refinement(path) == added
    assert refine.read_rounds(path) == {"isolation": 0, "shifters": 0}


# regions per round

THREE_REGIONS = TWO_REGIONS + [error(1.2, 0.1, 1.5)]


def test_a_round_takes_the_two_worst_regions():
    isolation = cell_module.load(ISOLATION)
    plan = refine.plan("isolation", [limited_entry(isolation, 16, THREE_REGIONS)], HELD_OUT, NOTHING_ADDED)
    assert len(plan.rows) == 2 * refine.ADDED_ROWS and plan.limits == []
    # the worst (3.0) and the next (1.5) are taken, and the region of 0.9 waits
    assert any(SLEWS[4] <= slew <= SLEWS[5] for _, slew, _ in plan.rows)
    assert any(SLEWS[5] <= slew <= SLEWS[6] for _, slew, _ in plan.rows)
    assert len(plan.waiting) == 1 and "worst row left out 0.90" in plan.waiting[0]


def test_a_round_takes_the_two_worst_regions_in_either_order():
    isolation = cell_module.load(ISOLATION)
    plan = refine.plan("isolation", [limited_entry(isolation, 16, list(reversed(THREE_REGIONS)))],
                       HELD_OUT, NOTHING_ADDED)
    assert len(plan.waiting) == 1 and "worst row left out 0.90" in plan.waiting[0]


# thresholds

def rail_error(by_row, by_pair, volts=(1.50,)):
    return surrogate.Error("A_X", "cell_rise", 2, volts, 0.3, 0.02, "sobol", 0.2, by_row, by_pair, True)


@pytest.mark.parametrize("by_row, added", [(0.501, True), (0.499, False)])
def test_row_left_out_just_past_half_the_bound_adds_rows(by_row, added):
    isolation = cell_module.load(ISOLATION)
    plan = refine.plan("isolation", [limited_entry(isolation, 16, [error(0.3, 0.02, by_row)])], HELD_OUT,
                       NOTHING_ADDED)
    assert len(plan.rows) == (refine.ADDED_ROWS if added else 0)


@pytest.mark.parametrize("by_row, by_pair, added", [(0.29, 0.6, True), (0.31, 0.6, False),
                                                    (0.1, 0.501, True), (0.1, 0.499, False)])
def test_pair_left_out_past_half_the_bound_and_twice_its_row_adds_a_pair(by_row, by_pair, added):
    isolation = cell_module.load(ISOLATION)
    plan = refine.plan("isolation", [limited_entry(isolation, 16, [rail_error(by_row, by_pair)])],
                       HELD_OUT, NOTHING_ADDED)
    assert bool(plan.pairs) == added
    assert plan.rows == []


def test_end_pair_is_not_judged_by_leaving_it_out():
    isolation = cell_module.load(ISOLATION)
    end = surrogate.Error("A_X", "cell_rise", 0, (1.20,), 0.3, 0.02, "sobol", 0.2, 0.1, 3.0, False)
    plan = refine.plan("isolation", [limited_entry(isolation, 16, [end])], HELD_OUT, NOTHING_ADDED)
    assert (plan.pairs, plan.rows) == ([], [])


# pairs per round

def test_a_round_adds_at_most_two_pairs_the_worst_first():
    isolation = cell_module.load(ISOLATION)
    misses = [rail_error(0.1, share, (volts,)) for volts, share in
              ((1.35, 0.6), (1.50, 0.9), (1.65, 0.7), (1.80, 0.8))]
    plan = refine.plan("isolation", [limited_entry(isolation, 16, misses)], HELD_OUT, NOTHING_ADDED)
    assert len(plan.pairs) == refine.PAIRS_PER_ROUND == 2
    # 1.50 V (0.9) has equal gaps, so both are split, and 1.80, 1.65 and 1.35 wait in that order
    assert sorted(plan.pairs) == [(1.43,), (1.61,)]
    assert all("between 1.50 and" in line for line in plan.reasons)
    assert [line.split()[3] for line in plan.waiting] == ["1.80", "1.65", "1.35"]


# the committed files of a refusing round

def test_refine_refuses_a_design_that_is_not_its_refinement(tmp_path, monkeypatch):
    folder = tmp_path / "design"
    folder.mkdir()
    refinement = folder / "refinement.toml"
    refinement.write_text(design.REFINEMENT.read_text())
    stale = design.path_of("isolation").read_text().splitlines()
    (folder / "isolation.csv").write_text("\n".join(stale[:-1]) + "\n")
    monkeypatch.setattr(design, "FOLDER", folder)
    monkeypatch.setattr(refine, "fit_family", lambda *a, **k: pytest.fail("fitted a stale design"))
    with pytest.raises(refine.RefineError, match="is not what .* gives; `knoll design --family isolation`"):
        refine.refine("isolation", path=refinement, log=lambda line: None)


def test_refused_plan_writes_nothing(tmp_path, monkeypatch):
    folder = tmp_path / "design"
    folder.mkdir()
    refinement = folder / "refinement.toml"
    # a family below its round limit, so that the plan is tried
    text, count = re.subn(r"(\[isolation\]\naxes = \[[^]]*\]\nrounds = )\d+", r"\g<1>1",
                          design.REFINEMENT.read_text())
    assert count == 1
    refinement.write_text(text)
    design.write("isolation", folder / "isolation.csv", refinement)
    monkeypatch.setattr(design, "FOLDER", folder)
    before = {path: path.read_bytes() for path in folder.iterdir()}
    # a pair that the file holds already, as a plan from a model that lacks it would give
    listed = design.read_refinement(refinement)["isolation"]["pairs"][0]
    monkeypatch.setattr(refine, "fit_family", lambda *a, **k: [])
    monkeypatch.setattr(refine, "plan", lambda *a, **k: refine.Plan(pairs=[listed], reasons=["trial"]))
    with pytest.raises(refine.RefineError, match="refused, and nothing is written .*given twice"):
        refine.refine("isolation", path=refinement, log=lambda line: None)
    assert {path: path.read_bytes() for path in folder.iterdir()} == before


# cells fitted side by side

def fake_fit(name, cell, header):
    import os
    import time
    if cell.name.endswith("inputiso0p_1"):
        time.sleep(0.5)
    return cell.name, os.getpid()


def broken_fit(name, cell, header):
    if cell.name.endswith("isobufsrc_8"):
        raise refine.RefineError(f"{cell.short}: no model")
    return fake_fit(name, cell, header)


@pytest.mark.parametrize("jobs, parallel", [("1", False), ("2", True), ("8", True)])
def test_fit_family_keeps_the_cell_order(monkeypatch, jobs, parallel):
    import os
    monkeypatch.setenv("KNOLL_JOBS", jobs)
    monkeypatch.setattr(refine, "fit_cell", fake_fit)
    found = refine.fit_family("isolation", header=object())
    assert [name for name, _ in found] == family.get("isolation")["cells"]
    # the first cell's fit is the slowest, so a pool gives the others to another process
    pids = {pid for _, pid in found}
    assert (len(pids) >= 2) == parallel
    assert (os.getpid() in pids) != parallel


def test_fit_family_passes_a_failure_on(monkeypatch):
    monkeypatch.setenv("KNOLL_JOBS", "3")
    monkeypatch.setattr(refine, "fit_cell", broken_fit)
    with pytest.raises(refine.RefineError, match="lpflow_isobufsrc_8: no model"):
        refine.fit_family("isolation", header=object())
