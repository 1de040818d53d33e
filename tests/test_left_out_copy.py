from pathlib import Path

import pytest

from conftest import knoll_in, project_copy

PATCH = Path(__file__).parent / "cases" / "left_out" / "slow_isolation_rise.patch"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
HELD_OUT = "tt_025C_1v57"
SHIPPED = "tt_025C_1v80"


def key(corner):
    """The family holds one cell, so a corner where it is left out is left out whole."""
    return f"isolation:liberty:{corner}/present"


def knoll(copy, *arguments):
    return knoll_in(copy, *arguments)


def holds(path, cell=CELL):
    return f'cell ("{cell}")' in Path(path).read_text()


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


@pytest.fixture(scope="module")
def copy(tmp_path_factory, shared_cache):
    """The project's tracked files and its trained build, with the isolation model made to miss."""
    return project_copy(tmp_path_factory.mktemp("left_out"), shared_cache, PATCH)


@pytest.fixture(scope="module")
def missed(copy):
    """The default libraries of the copy, and the proof of the held-out corner VPWR 1.57 V."""
    status, out, errors = knoll(copy, "lib", "--family", "isolation")
    assert status == 0, "\n".join(errors)
    assert all(holds(library(copy, corner)) for corner in ("tt_025C_1v80", HELD_OUT))
    # before any proof the model stands unproven, so a pair of its own holds no cell of it
    status, out, errors = knoll(copy, "lib", "--family", "isolation", "--pair", "1.63")
    assert status == 0 and not library(copy, "tt_025C_1v63", "pairs/isolation").exists(), out
    assert f"tt_025C_1v63: {CELL} is left out, because its model is not proven yet at" in out
    return knoll(copy, "prove", "--corner", HELD_OUT)


def test_miss_at_a_held_out_corner_is_left_out_and_listed(copy, missed):
    status, out, errors = missed
    assert status == 1, out + "\n".join(errors)
    added = [line for line in out.splitlines() if line.startswith("signoff/pending has no row")]
    assert len(added) == 1, out
    assert f"add: {key(HELD_OUT)}  every cell is left out: {CELL}, because it misses the proof" in added[0]
    assert not library(copy, HELD_OUT).exists()
    assert holds(library(copy, HELD_OUT, "left_out/isolation"))
    assert holds(library(copy, "tt_025C_1v72"))

    # the leave-out holds while the model stands
    status, out, errors = knoll(copy, "lib", "--family", "isolation")
    assert status == 0, "\n".join(errors)
    assert f"{HELD_OUT}: no library, because every cell of isolation is left out" in out
    assert not library(copy, HELD_OUT).exists() and holds(library(copy, "tt_025C_1v72"))

    # the row that the proof asked for, and the corner's lib dropped from the configuration, let it
    # pass, and the cell is still measured
    add_row(copy, added[0].split("add: ", 1)[1])
    status, out, errors = knoll(copy, "prove", "--corner", HELD_OUT)
    assert status == 1 and (f"isolation.toml: corner {HELD_OUT} names a lib while every cell of "
                            f"isolation is left out there") in out, out
    drop_lib(copy, HELD_OUT)
    status, out, errors = knoll(copy, "prove", "--corner", HELD_OUT)
    assert status == 0, out + "\n".join(errors)
    assert f"LEFT OUT {key(HELD_OUT)}  every cell is left out: {CELL}, because it misses the proof" in out
    assert "MISS isolation lpflow_inputiso0p_1 A_X tt_025C_1v57 cell_rise" in out


def test_library_at_a_pair_of_its_own_omits_the_cell(copy, missed):
    status, out, errors = knoll(copy, "lib", "--family", "isolation", "--pair", "1.63")
    assert status == 0, "\n".join(errors)
    assert not library(copy, "tt_025C_1v63", "pairs/isolation").exists()
    assert f"tt_025C_1v63: {CELL} is left out, because the left-out record holds it at {HELD_OUT}" in out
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
    assert not library(copy, SHIPPED).exists()
    failed = [line for line in out.splitlines() if "kit-median gate" in line]
    assert len(failed) == 1 and failed[0].startswith(f"isolation: {CELL} is left out at {SHIPPED}, "
                                                     f"a pair that the PDK ships"), out
    assert "signoff/pending has no row" not in out
