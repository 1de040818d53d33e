"""The joined fingers of lpflow_isobufsrc_8 against its kit SPICE netlist as shipped, by a second
simulation: SLEEP to X rows at 1.80 V (1.5 ns and 0.5 fF, where cell_fall is negative, and 10 ps and
0.42 pF) with their energies, and the leakage of every input state."""
from concurrent.futures import ProcessPoolExecutor

import pytest

from knoll import cell as cell_module
from knoll import decks, family, kit, leakage, netlist, run

NAME = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
ROWS = ((1.5, 0.0005), (0.01, 0.42))
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the two circuits solve the same equations, so times agree to the printed digits; the step
# control sees other device counts, which moves an energy by up to 0.05 fJ at 0.42 pF, and a rail's
# standing power and the VPWR leakage read about 2e-15 A apart in either netlist
RELATIVE = 1e-5
ENERGY_J = 1e-16
STANDING_W = 1e-11
LEAKAGE_A = 5e-15


def shipped(name):
    lines = netlist.kit_file("spice").read_text().splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    end = lines.index(".ends", start)
    return f"* {name} from the kit SPICE netlist, as shipped\n" + "\n".join(lines[start:end + 1]) + "\n"


def slack(name):
    if name in TIMES or name.startswith("settle"):
        return 0.0
    if name.endswith("_quiet"):
        return STANDING_W
    if name.startswith("leak_"):
        return LEAKAGE_A
    return ENERGY_J


def disagreements(joined, as_shipped):
    """Every measurement of every row that differs by more than its slack, in either order."""
    found = []
    for row, (one, other) in enumerate(zip(joined, as_shipped)):
        if set(one) != set(other):
            found.append(f"row {row}: measurements {sorted(set(one) ^ set(other))} in one record only")
            continue
        for name in one:
            if name == "tran_seconds":
                continue
            if abs(one[name] - other[name]) > max(RELATIVE * max(abs(one[name]), abs(other[name])),
                                                  slack(name)):
                found.append(f"row {row} {name}: joined {one[name]:.6e}, as shipped {other[name]:.6e}")
    return found


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    cell = cell_module.load(NAME)
    arc = next(arc for arc in cell.arcs if arc.related == "SLEEP")
    corner = family.corner("isolation", (1.80,))
    header = kit.read_header()
    points = [decks.Point(slew, load, corner.supply) for slew, load in ROWS]
    states = [leakage.row(cell, corner.supply, state) for state in leakage.states(cell)]
    jobs = []
    for kind, text in (("joined", netlist.text(cell)), ("shipped", shipped(NAME))):
        deck, _ = decks.render_arc(cell, arc, points, header, text, corner)
        jobs.append(run.Job(f"fingers_{kind}", deck, decks.arc_measurements(cell), len(ROWS)))
        jobs.append(run.Job(f"fingers_{kind}_leakage", leakage.render(cell, states, text, corner),
                            leakage.measurements(cell), len(states)))

    # one run folder a deck
    bases = [tmp_path_factory.mktemp(job.name) for job in jobs]
    with ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(run.simulate, jobs, bases))
    for outcome in outcomes:
        assert outcome.error is None, outcome.error
    return {job.name: outcome.records for job, outcome in zip(jobs, outcomes)}


def test_joined_text():
    assert netlist.text(cell_module.load(NAME)) != shipped(NAME)


@pytest.mark.parametrize("deck", ["fingers_{}", "fingers_{}_leakage"])
def test_fingers_agree(records, deck):
    found = disagreements(records[deck.format("joined")], records[deck.format("shipped")])
    assert not found, "\n".join(found)


def test_negative_delay_row(records):
    # the slow row is the corner of DR-1, where the output falls before the input's midpoint
    assert records["fingers_shipped"][0]["cell_fall"] < 0


def test_comparison_sees_a_factor_of_two_and_swapped_edges(records):
    joined, as_shipped = records["fingers_joined"], records["fingers_shipped"]
    doubled = [dict(row, cell_rise=2 * row["cell_rise"]) for row in joined]
    swapped = [dict(row, cell_rise=row["cell_fall"], cell_fall=row["cell_rise"]) for row in joined]
    energy = [dict(row, e2_vpwr=2 * row["e2_vpwr"]) for row in joined]
    for changed in (doubled, swapped, energy):
        assert disagreements(changed, as_shipped)
        assert disagreements(as_shipped, changed)
    assert disagreements(joined[:1] + [{}], as_shipped)
