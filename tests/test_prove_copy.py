import math
from pathlib import Path

import pytest

from conftest import knoll_in, project_copy
from knoll import kit, prove

CASES = Path(__file__).parent / "cases" / "prove"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
CORNER = "tt_025C_1v57"
SLEWS, LOADS = kit.read_indices(ISOLATION)


def proven(folder, cache, patch):
    """The proof table of the isolation cell at VPWR 1.57 V in a copy with a planted patch."""
    copy = project_copy(folder, cache, CASES / patch)
    status, out, errors = knoll_in(copy, "lib", "--family", "isolation")
    assert status == 0, "\n".join(errors)
    status, out, errors = knoll_in(copy, "prove", "--family", "isolation", "--corner", CORNER)
    assert status == 1, out + "\n".join(errors)
    return prove.read_proof(copy / "build" / "report" / "proof.csv")


def lines_of(lines, arc, quantity, kind):
    found = [line for line in lines if (line["arc"], line["quantity"], line["kind"]) == (arc, quantity, kind)]
    assert found
    return found


def test_raised_cell_misses_at_its_centre(tmp_path, shared_cache):
    lines = proven(tmp_path, shared_cache, "raised_cell.patch")
    slew, load = math.sqrt(SLEWS[3] * SLEWS[4]), math.sqrt(LOADS[3] * LOADS[4])
    (centre,) = [line for line in lines_of(lines, "A_X", "cell_rise", "centre")
                 if line["slew_ns"] == pytest.approx(slew, rel=1e-5)
                 and line["load_pf"] == pytest.approx(load, rel=1e-5)]
    assert centre["verdict"] == "MISS" and centre["share"] > 1.5, centre


def test_error_on_the_first_slew_row_misses_at_the_edge_alone(tmp_path, shared_cache):
    """Kept to show why the edge points exist: the centres of the same tables pass."""
    lines = proven(tmp_path, shared_cache, "edge_row.patch")
    edge = lines_of(lines, "SLEEP_X", "rise_transition", "first_slew")
    assert [line for line in edge if line["verdict"] == "MISS"], edge
    centres = lines_of(lines, "SLEEP_X", "rise_transition", "centre")
    assert [line["verdict"] for line in centres] == ["ok"] * 36, [line for line in centres
                                                                  if line["verdict"] != "ok"]
