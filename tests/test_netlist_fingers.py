"""The joined fingers of lpflow_isobufsrc_8 against its kit SPICE netlist as shipped, by a second
simulation of the same SLEEP to X rows: one at 1.5 ns and 0.5 fF, where cell_fall is negative at
1.80 V, and one at 10 ps and 0.42 pF."""
from concurrent.futures import ProcessPoolExecutor

import pytest

from knoll import cell as cell_module
from knoll import decks, family, kit, netlist, run

NAME = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
ROWS = ((1.5, 0.0005), (0.01, 0.42))
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the two circuits solve the same equations, so the measurements agree to the printed digits
RELATIVE = 1e-5


def shipped(name):
    lines = netlist.kit_file("spice").read_text().splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    end = lines.index(".ends", start)
    return f"* {name} from the kit SPICE netlist, as shipped\n" + "\n".join(lines[start:end + 1]) + "\n"


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    cell = cell_module.load(NAME)
    arc = next(arc for arc in cell.arcs if arc.related == "SLEEP")
    corner = family.corner("isolation", (1.80,))
    header = kit.read_header()
    points = [decks.Point(slew, load, corner.supply) for slew, load in ROWS]
    jobs = []
    for kind, text in (("joined", netlist.text(cell)), ("shipped", shipped(NAME))):
        deck, _ = decks.render_arc(cell, arc, points, header, text, corner)
        jobs.append(run.Job(f"fingers_{kind}", deck, decks.arc_measurements(cell), len(ROWS)))
    base = tmp_path_factory.mktemp("fingers")
    with ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(run.simulate, jobs, [base, base]))
    for outcome in outcomes:
        assert outcome.error is None, outcome.error
    return outcomes[0].records, outcomes[1].records


def test_joined_text():
    assert netlist.text(cell_module.load(NAME)) != shipped(NAME)


@pytest.mark.parametrize("row", range(len(ROWS)))
@pytest.mark.parametrize("name", TIMES)
def test_fingers_agree(records, row, name):
    joined, as_shipped = records[0][row][name], records[1][row][name]
    assert joined == pytest.approx(as_shipped, rel=RELATIVE, abs=1e-16), (
        f"{name} at {ROWS[row]}: joined {joined * 1e12:.4f} ps, as shipped {as_shipped * 1e12:.4f} ps")


def test_negative_delay_row(records):
    # the slow row is the corner of DR-1, where the output falls before the input's midpoint
    assert records[1][0]["cell_fall"] < 0
