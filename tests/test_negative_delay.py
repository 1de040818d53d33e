"""lpflow_isobufsrc_8's SLEEP to X cell_fall at the kit's slowest slew and least load, where the
output falls before SLEEP crosses its midpoint once VPWR is high enough (design review DR-1). The
held-out pairs 1.57 and 1.72 lie on either side of the sign change."""
from concurrent.futures import ProcessPoolExecutor

import pytest

from knoll import cell as cell_module
from knoll import decks, family, kit, left_out, netlist, prove, run, table

NAME = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
SLEW_NS = 1.5
LOAD_PF = 0.0005
PAIRS = (1.57, 1.72)
PS = 1e-12


def sleep_arc(cell):
    return next(arc for arc in cell.arcs if arc.related == "SLEEP")


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    cell = cell_module.load(NAME)
    header = kit.read_header()
    jobs = []
    for volts in PAIRS:
        corner = family.corner("isolation", (volts,))
        point = decks.Point(SLEW_NS, LOAD_PF, corner.supply)
        text, _ = decks.render_arc(cell, sleep_arc(cell), [point], header, netlist.text(cell), corner)
        jobs.append(run.Job(f"negative_delay_{corner.name}", text, decks.arc_measurements(cell), 1))
    base = tmp_path_factory.mktemp("negative_delay")
    with ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(run.simulate, jobs, [base] * len(jobs)))
    for outcome in outcomes:
        assert outcome.error is None, outcome.error
    return {volts: outcome.records[0]["cell_fall"] for volts, outcome in zip(PAIRS, outcomes)}


def written_cell_fall(volts):
    """The written cell_fall at the table's corner, from the corner's library or, where the cell is
    left out there, from the library of the cells left out."""
    header = kit.read_header()
    corner = family.corner("isolation", (volts,))
    cell = cell_module.load(NAME)
    for path in (left_out.main_path("isolation", corner.name),
                 left_out.library_path("isolation", corner.name)):
        if not path.is_file():
            continue
        library = prove.read_library(path, header)
        if not any(str(kit.plain(group.args[0])) == NAME for group in library.get_groups("cell")):
            continue
        group = prove.cell_group(path, library, NAME)
        index_1, index_2, values = prove.arc_tables(path, group, NAME, sleep_arc(cell))["cell_fall"]
        return table.bilinear(index_1, index_2, values, SLEW_NS, LOAD_PF) * header.time_scale
    raise AssertionError(f"no library of {corner.name} holds {NAME}; make libs writes them")


def test_sign_changes_between_the_held_out_pairs(direct):
    low, high = direct[PAIRS[0]], direct[PAIRS[1]]
    assert low > 0 > high, f"cell_fall {low / PS:.1f} ps at {PAIRS[0]} V, {high / PS:.1f} ps at {PAIRS[1]} V"


@pytest.mark.parametrize("volts", PAIRS)
def test_written_cell_fall_within_the_bound(direct, volts):
    measured, written = direct[volts], written_cell_fall(volts)
    bound = max(0.05 * abs(measured), 2 * PS)
    assert (written > 0) == (measured > 0), f"written {written / PS:.1f} ps, direct {measured / PS:.1f} ps"
    assert abs(written - measured) <= bound, (
        f"at {volts} V written {written / PS:.2f} ps, direct {measured / PS:.2f} ps, "
        f"error {abs(written - measured) / PS:.2f} ps against {bound / PS:.2f} ps")
