import math
from pathlib import Path

import pytest

from conftest import knoll_in, project_copy
from knoll import cell as cell_module
from knoll import family, kit, prove
from knoll.cell import PREFIX

CASES = Path(__file__).parent / "cases" / "prove"
CELLS = family.get("isolation")["cells"]
CORNER = "tt_025C_1v57"


def proven(folder, cache, patch):
    """The proof table of the isolation cells at VPWR 1.57 V in a copy with a planted patch, and
    what knoll prove prints there."""
    copy = project_copy(folder, cache, CASES / patch)
    status, out, errors = knoll_in(copy, "lib", "--family", "isolation")
    assert status == 0, "\n".join(errors)
    status, out, errors = knoll_in(copy, "prove", "--family", "isolation", "--corner", CORNER)
    assert status == 1, out + "\n".join(errors)
    return prove.read_proof(copy / "build" / "report" / "proof.csv"), out.splitlines()


def printed_misses(printed, cell_name, arc, quantity, kind):
    """The MISS lines that knoll prove printed of one cell, arc, quantity and kind of point."""
    start = f"MISS isolation {cell_name.removeprefix(PREFIX)} {arc} {CORNER} {quantity} {kind} at "
    return [shown for shown in printed if shown.startswith(start)]


def lines_of(lines, cell_name, arc, quantity, kind):
    short = cell_name.removeprefix(PREFIX)
    found = [line for line in lines
             if (line["cell"], line["arc"], line["quantity"], line["kind"]) == (short, arc, quantity, kind)]
    assert found, (short, arc, quantity, kind)
    return found


def test_raised_cell_misses_at_its_centre(tmp_path, shared_cache):
    """The patch raises A_X cell_rise of every cell, each around the centre of its own kit index."""
    lines, printed = proven(tmp_path, shared_cache, "raised_cell.patch")
    for cell_name in CELLS:
        slews, loads = kit.read_indices(cell_name)
        slew, load = math.sqrt(slews[3] * slews[4]), math.sqrt(loads[3] * loads[4])
        centres = lines_of(lines, cell_name, "A_X", "cell_rise", "centre")
        (centre,) = [line for line in centres if line["slew_ns"] == pytest.approx(slew, rel=1e-5)
                     and line["load_pf"] == pytest.approx(load, rel=1e-5)]
        assert centre["verdict"] == "MISS" and centre["share"] > 1.5, centre
        missed = [line for line in centres if line["verdict"] == "MISS"]
        shown = printed_misses(printed, cell_name, "A_X", "cell_rise", "centre")
        assert len(shown) == len(missed), shown


def test_error_on_the_first_slew_row_misses_at_the_edge_alone(tmp_path, shared_cache):
    """Kept to show why the edge points exist: the centres of the same tables pass. The patch
    raises SLEEP_X, which lpflow_inputiso0p_1 and lpflow_isobufsrc_8 have, and lpflow_inputiso1n_1
    (whose enable is SLEEP_B) has not."""
    lines, printed = proven(tmp_path, shared_cache, "edge_row.patch")
    raised = [cell_name for cell_name in CELLS
              if any(arc.name == "SLEEP_X" for arc in cell_module.load(cell_name).arcs)]
    assert raised == [CELLS[0], CELLS[2]]
    for cell_name in raised:
        edge = lines_of(lines, cell_name, "SLEEP_X", "rise_transition", "first_slew")
        missed = [line for line in edge if line["verdict"] == "MISS"]
        assert missed, edge
        shown = printed_misses(printed, cell_name, "SLEEP_X", "rise_transition", "first_slew")
        assert len(shown) == len(missed), shown
        centres = lines_of(lines, cell_name, "SLEEP_X", "rise_transition", "centre")
        assert [line["verdict"] for line in centres] == ["ok"] * 36, [line for line in centres
                                                                      if line["verdict"] != "ok"]
