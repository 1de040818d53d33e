import re
from pathlib import Path

import pytest

from conftest import knoll_in, project_copy

PATCH = Path(__file__).parent / "cases" / "left_out" / "slow_isolation_rise.patch"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
INPUTISO1N = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
HELD_OUT = "tt_025C_1v57"
SHIPPED = "tt_025C_1v80"
# the writer refuses a table of lpflow_isobufsrc_8 here, so the build leaves it out
REFUSED = "tt_025C_1v20"


def key(corner, cell=CELL):
    """The key of a cell left out at a corner where the other cells of the family stay."""
    return f"isolation:liberty:{cell}/{corner}/present"


def knoll(copy, *arguments):
    return knoll_in(copy, *arguments)


def cells_in(path):
    return re.findall(r'cell \("([^"]+)"\)', Path(path).read_text())


def library(copy, corner, folder="isolation"):
    return copy / "build" / "lib" / folder / f"knoll_isolation_{corner}.lib"


def drop_lib(copy, corner):
    path = copy / "signoff" / "isolation.toml"
    lines = path.read_text().splitlines()
    named = lines.index(f'name = "{corner}"')
    taken = next(k for k in range(named, len(lines)) if lines[k].startswith("lib = "))
    path.write_text("\n".join(lines[:taken] + lines[taken + 1:]) + "\n")


def add_row(copy, row):
    with open(copy / "signoff" / "pending", "a") as pending:
        pending.write(row + "\n")


def replace_rows(copy, out):
    """Put in the pending rows that the proof asks to replace; the keys of those rows."""
    asked = [line.split("replace it with: ", 1)[1] for line in out.splitlines()
             if "with another figure than this run's" in line]
    rows = {row.split()[0]: row for row in asked}
    path = copy / "signoff" / "pending"
    lines = [rows.get(line.split()[0], line) if line.strip() else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return sorted(rows)


@pytest.fixture(scope="module")
def copy(tmp_path_factory, shared_cache):
    """The project's tracked files and its trained build, with the isolation model made to miss."""
    return project_copy(tmp_path_factory.mktemp("left_out"), shared_cache, PATCH)


@pytest.fixture(scope="module")
def missed(copy):
    """The default libraries of the copy, and the proof of the held-out corner VPWR 1.57 V."""
    status, out, errors = knoll(copy, "lib", "--family", "isolation")
    assert status == 0, "\n".join(errors)
    for corner in ("tt_025C_1v80", HELD_OUT):
        assert cells_in(library(copy, corner)) == [CELL, INPUTISO1N, ISOBUFSRC], corner
    # before any proof the models stand unproven, so a pair of its own holds no cell of them
    status, out, errors = knoll(copy, "lib", "--family", "isolation", "--pair", "1.63")
    assert status == 0 and not library(copy, "tt_025C_1v63", "pairs/isolation").exists(), out
    for cell in (CELL, INPUTISO1N):
        assert f"tt_025C_1v63: {cell} is left out, because its model is not proven yet at" in out
    assert (f"tt_025C_1v63: {ISOBUFSRC} is left out, because the left-out record holds it at "
            f"{REFUSED}") in out
    return knoll(copy, "prove", "--corner", HELD_OUT)


def test_miss_at_a_held_out_corner_is_left_out_and_listed(copy, missed):
    status, out, errors = missed
    assert status == 1, out + "\n".join(errors)
    added = [line for line in out.splitlines() if line.startswith("signoff/pending has no row")]
    assert len(added) == 1, out
    assert f"add: {key(HELD_OUT)}  left out, because it misses the proof" in added[0]
    assert cells_in(library(copy, HELD_OUT)) == [INPUTISO1N, ISOBUFSRC]
    assert cells_in(library(copy, HELD_OUT, "left_out/isolation")) == [CELL]
    assert cells_in(library(copy, "tt_025C_1v72")) == [CELL, INPUTISO1N, ISOBUFSRC]
    # the committed row of lpflow_isobufsrc_8 carries the proof's figure at the refused corner,
    # which the copy has not proven
    assert replace_rows(copy, out) == [key(REFUSED, ISOBUFSRC)], out

    # the leave-out holds while the model stands
    status, out, errors = knoll(copy, "lib", "--family", "isolation")
    assert status == 0, "\n".join(errors)
    assert f"{HELD_OUT}: {CELL} is left out, because it misses the proof" in out
    assert cells_in(library(copy, HELD_OUT)) == [INPUTISO1N, ISOBUFSRC]
    assert cells_in(library(copy, "tt_025C_1v72")) == [CELL, INPUTISO1N, ISOBUFSRC]

    # with the row that the proof asked for it passes, while the corner keeps its lib for the
    # cells that stay, and the cell is still measured
    add_row(copy, added[0].split("add: ", 1)[1])
    configuration = copy / "signoff" / "isolation.toml"
    kept = configuration.read_text()
    drop_lib(copy, HELD_OUT)
    status, out, errors = knoll(copy, "prove", "--corner", HELD_OUT)
    assert status == 1 and f"isolation.toml: corner {HELD_OUT} must name lib = " in out, out
    configuration.write_text(kept)
    status, out, errors = knoll(copy, "prove", "--corner", HELD_OUT)
    assert status == 0, out + "\n".join(errors)
    assert f"LEFT OUT {key(HELD_OUT)}  left out, because it misses the proof" in out
    assert "MISS isolation lpflow_inputiso0p_1 A_X tt_025C_1v57 cell_rise" in out
    assert all(line.startswith("MISS isolation lpflow_inputiso0p_1 ") for line in out.splitlines()
               if line.startswith("MISS")), out


def test_library_at_a_pair_of_its_own_omits_the_cell(copy, missed):
    status, out, errors = knoll(copy, "lib", "--family", "isolation", "--pair", "1.63")
    assert status == 0, "\n".join(errors)
    assert not library(copy, "tt_025C_1v63", "pairs/isolation").exists()
    assert f"tt_025C_1v63: {CELL} is left out, because the left-out record holds it at {HELD_OUT}" in out
    assert f"tt_025C_1v63: {INPUTISO1N} is left out, because its model is not proven yet at" in out
    assert (f"tt_025C_1v63: {ISOBUFSRC} is left out, because the left-out record holds it at "
            f"{REFUSED}") in out
    assert "tt_025C_1v63: no library, because every cell of isolation is left out" in out


def test_damaged_record_is_refused_in_one_line(copy, missed):
    record = copy / "build" / "lib" / "left_out.json"
    kept = record.read_text()
    try:
        record.write_text(kept[:len(kept) // 2])
        for arguments in (("lib", "--family", "isolation"), ("prove", "--corner", HELD_OUT)):
            status, out, errors = knoll(copy, *arguments)
            assert status == 1 and out == ""
            assert len(errors) == 1 and f"left-out record {record} cannot be used" in errors[0], errors
    finally:
        record.write_text(kept)


def test_miss_at_the_shipped_pair_fails_even_when_listed(copy, missed):
    add_row(copy, f"{key(SHIPPED)}  listed to show that no row can stand for it")
    status, out, errors = knoll(copy, "prove", "--corner", SHIPPED)
    assert status == 1, out + "\n".join(errors)
    assert cells_in(library(copy, SHIPPED)) == [INPUTISO1N, ISOBUFSRC]
    assert cells_in(library(copy, SHIPPED, "left_out/isolation")) == [CELL]
    failed = [line for line in out.splitlines() if "kit-median gate" in line]
    assert len(failed) == 1 and failed[0].startswith(f"isolation: {CELL} is left out at {SHIPPED}, "
                                                     f"a pair that the PDK ships"), out
    assert "signoff/pending has no row" not in out
    assert f"signoff/pending lists {key(SHIPPED)}" not in out
