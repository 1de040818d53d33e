import itertools

import pytest

from knoll import cell as cell_module
from knoll import design, family, kit, surrogate, table

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
INDEX_1 = [0.1, 0.2]
INDEX_2 = [0.001, 0.002, 0.004]


def rows(first_ns, drop_ps):
    """A table whose first row steps down by drop_ps from first_ns and then rises; the second row
    rises alone."""
    second = first_ns - drop_ps / 1000
    return [[first_ns, second, second + 0.01], [first_ns + 0.1, first_ns + 0.2, first_ns + 0.3]]


def steps(header, first_ns, drop_ps):
    tables = {quantity: rows(first_ns, drop_ps) if quantity == "cell_fall" else
              [[0.1, 0.2, 0.3], [0.2, 0.3, 0.4]] for quantity in ("cell_rise", "cell_fall",
                                                                   "rise_transition",
                                                                   "fall_transition")}
    return surrogate.steps_of("A_X", tables, INDEX_1, INDEX_2, header)


# a tenth of the bound: 0.5 ps at 100 ps, and 0.2 ps on the 2 ps floor at 20 ps
@pytest.mark.parametrize("first_ns, drop_ps, refused", [
    (0.100, 0.501, True), (0.100, 0.499, False), (0.020, 0.201, True), (0.020, 0.199, False),
])
def test_step_just_past_a_tenth_of_the_bound_is_refused(header, first_ns, drop_ps, refused):
    found = steps(header, first_ns, drop_ps)
    assert bool(found) == refused
    if refused:
        (step,) = found
        assert (step.arc, step.quantity, step.slew, step.low, step.high) == ("A_X", "cell_fall", 0.1,
                                                                              0.001, 0.002)
        assert step.drop == pytest.approx(drop_ps)
        assert step.bound == pytest.approx(table.bound(1000 * first_ns))


@pytest.mark.parametrize("order", [(0.6, 0.9), (0.9, 0.6)])
def test_refusal_names_its_worst_step_in_either_order(header, order):
    found = [surrogate.Step("A_X", "cell_fall", 0.1, 0.001, 0.002, drop, 5.0) for drop in order]
    refusal = surrogate.RefusedTable(ISOLATION, "tt_025C_1v57", found, {}, header)
    assert refusal.share == pytest.approx(0.18)
    assert refusal.where.startswith("A_X cell_fall at slew 0.1 ns falls 0.90 ps from load 1 to 2 fF")
    assert str(refusal).count("falls") == 2


# the writer's own path, on the built isolation model with one table given a step

def stepped(drop_share):
    """written_tables with the A to X cell_rise of the first slew stepped down from its first load
    by a share of the bound."""
    original = surrogate.written_tables

    def written(model, arc, slews, loads, volts, header):
        index_1, index_2, tables = original(model, arc, slews, loads, volts, header)
        if arc == "A_X":
            values = tables["cell_rise"].copy()
            first_ps = values[0][0] * header.time_scale / 1e-12
            values[0][1] = values[0][0] - drop_share * table.bound(first_ps) * 1e-12 / header.time_scale
            tables = dict(tables, cell_rise=values)
        return index_1, index_2, tables
    return written


@pytest.fixture(scope="module")
def isolation_model():
    path = surrogate.model_path("isolation", ISOLATION)
    assert path.is_file(), f"no model {path}; make libs fits it"
    return surrogate.load("isolation", ISOLATION)


def test_writer_refuses_a_step_and_writes_it_as_predicted(monkeypatch, isolation_model, isolation,
                                                          header):
    corner = family.corner("isolation", (1.57,))
    monkeypatch.setattr(surrogate, "written_tables", stepped(0.101))
    with pytest.raises(surrogate.RefusedTable) as refusal:
        surrogate.table_result(isolation_model, isolation, corner, header)
    (step,) = refusal.value.steps
    assert (step.arc, step.quantity) == ("A_X", "cell_rise")
    assert step.share == pytest.approx(0.101)
    assert f"{ISOLATION} at tt_025C_1v57: 1 step(s) down with load" in str(refusal.value)
    arc = refusal.value.result["arcs"]["A_X"]
    expected = stepped(0.101)(isolation_model, "A_X", *kit.read_indices(ISOLATION),
                              (1.57,), header)[2]["cell_rise"]
    assert arc["cell_rise"] == [[float(value) for value in row] for row in expected]


def test_writer_takes_a_step_inside_a_tenth_as_predicted(monkeypatch, isolation_model, isolation,
                                                         header):
    corner = family.corner("isolation", (1.57,))
    monkeypatch.setattr(surrogate, "written_tables", stepped(0.099))
    result = surrogate.table_result(isolation_model, isolation, corner, header)
    values = result["arcs"]["A_X"]["cell_rise"][0]
    assert values[1] < values[0]


# every default corner and every 10 mV pair of the built models

def pairs_of(name):
    entry = family.get(name)
    axes = [[step / 100 for step in range(round(100 * low), round(100 * high) + 1)]
            for low, high in (entry["ranges"][axis] for axis in entry["axes"])]
    found = []
    for volts in itertools.product(*axes):
        try:
            family.corner(name, volts)
        except family.FamilyError:
            continue
        found.append(volts)
    for corner in design.build_corners(name):
        volts = tuple(corner.volts[axis] for axis in entry["axes"])
        if volts not in found:
            found.append(volts)
    return found


def test_every_pair_of_the_ranges_is_taken():
    assert len(pairs_of("isolation")) == 76
    # VDDL 1.20 to 1.80 and VDDH 1.60 to 1.95 on the 10 mV step, VDDL at most VDDH
    assert len(pairs_of("shifters")) == 61 * 36 - sum(range(1, 21))
    assert (1.28, 1.72) in pairs_of("shifters") and (1.81, 1.80) not in pairs_of("shifters")


# lpflow_isobufsrc_8 is a listed miss: its model's SLEEP to X fall_transition steps down by up to
# 0.53 ps (0.265 of the bound) between 0.5 and 1.02 fF at 0.0231 ns from 1.20 to 1.24 V, where
# ngspice rises by 0.58 ps in four direct rows at 1.20 V, so the cell is left out at 1.20 V and of a library at those pairs
MODELS = [("shifters", name) for name in family.get("shifters")["cells"]] + [
    pytest.param("isolation", name, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: SLEEP_X fall_transition steps down by 0.53 ps (0.265 of the bound) at "
               "1.20 V and at every 10 mV pair to 1.24 V (0.228)"))
    if name.endswith("isobufsrc_8") else ("isolation", name)
    for name in family.get("isolation")["cells"]]


@pytest.mark.parametrize("name, cell_name", MODELS)
def test_no_written_table_steps_down_with_load(name, cell_name, header):
    refused = []
    pairs = pairs_of(name)
    path = surrogate.model_path(name, cell_name)
    assert path.is_file(), f"no model {path}; make libs fits it"
    model = surrogate.load(name, cell_name)
    cell = cell_module.load(cell_name)
    indices = kit.read_indices(cell_name)
    for volts in pairs:
        surrogate.check_pair(model, volts)
        found = surrogate.refusals(model, cell, volts, header, indices)
        if found:
            worst = max(found, key=lambda step: step.share)
            refused.append((worst.share, f"{cell.short} at {'/'.join(f'{v:.2f}' for v in volts)}: "
                                         f"{len(found)} step(s), worst {worst.share:.3f} of the "
                                         f"bound, {worst.describe(header)}"))
    refused.sort(reverse=True)
    assert not refused, (f"{len(refused)} of {len(pairs)} pairs refused, the worst first:\n"
                         + "\n".join(text for _, text in refused))
