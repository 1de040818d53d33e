import io
import json
from pathlib import Path

import pytest

from knoll import cell as cell_module, family, left_out, liberty, prove
from knoll.cell import PREFIX, ROOT
from knoll.left_out import LeftOutError

CASES = Path(__file__).parent / "cases"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
INPUTISO1N = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
CELLS = (ISOLATION, INPUTISO1N, ISOBUFSRC)
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
HELD_OUT = "tt_025C_1v57"
SHIPPED = "tt_025C_1v80"
OTHER = "sky130_fd_sc_hd__nokit_second"


# figures that differ by cell, to show that a row carries each cell's own
FIGURES = {ISOLATION: (1.25, "A_X cell_rise at centre"),
           INPUTISO1N: (1.5, "SLEEP_B_X cell_fall at centre"),
           ISOBUFSRC: (2.75, "SLEEP_X rise_transition at centre")}


def record(*corners, reason="proof", every=False):
    """A record of the isolation family that leaves out lpflow_inputiso0p_1 at the given corners,
    or every cell of the family there."""
    cells = {}
    for cell_name in CELLS:
        share, where = FIGURES[cell_name]
        left = corners if every or cell_name == ISOLATION else ()
        figures = {corner: {"reason": reason, "share": share, "where": where} for corner in left}
        cells[cell_name] = {"model": "digest", "corners": figures, "proven": []}
    return {"isolation": cells}


def pending(tmp_path, *rows):
    """A pending list of the given rows; a bare key stands for a row with a made-up reason."""
    path = tmp_path / "pending"
    path.write_text("knoll:sdf  no SDF is written or read back yet\n"
                    + "".join(row + "\n" if " " in row else f"{row}  left out\n" for row in rows))
    return path


def listed_rows(found, *keys):
    """The rows that the record asks for, as they must stand in the pending list."""
    rows = left_out.rows(found, ["isolation"])
    return [rows[listed] for listed in keys]


def configs(tmp_path, *dropped):
    """The isolation configuration with the lib of the given corners dropped, in a folder of its own."""
    folder = tmp_path / "signoff"
    folder.mkdir(exist_ok=True)
    lines = []
    corner = None
    for line in (ROOT / "signoff" / "isolation.toml").read_text().splitlines():
        if line.startswith("name = "):
            corner = line.split('"')[1]
        if line.startswith("lib = ") and corner in dropped:
            continue
        lines.append(line)
    (folder / "isolation.toml").write_text("\n".join(lines) + "\n")
    return folder


def key(corner):
    """The key of a corner where every cell of the isolation family is left out."""
    return left_out.corner_key("isolation", corner)


@pytest.fixture
def two_cells(monkeypatch):
    """An isolation family of two cells, where one can be left out alone."""
    cells = family.FAMILIES["isolation"]["cells"] + [OTHER]
    monkeypatch.setitem(family.FAMILIES["isolation"], "cells", cells)
    found = record()
    found["isolation"][OTHER] = {"model": "other", "corners": {}, "proven": []}
    return found


# record

def test_record_round_trip(tmp_path):
    path = left_out.write(record(HELD_OUT), tmp_path / "left_out.json")
    assert left_out.read(path) == record(HELD_OUT)


def test_missing_record_is_empty_unless_required(tmp_path):
    assert left_out.read(tmp_path / "left_out.json") == {}
    with pytest.raises(LeftOutError, match=r"no left-out record \S+; knoll lib writes it"):
        left_out.read(tmp_path / "left_out.json", required=True)


@pytest.mark.parametrize("damage, says", [
    (lambda text: text[:len(text) // 2], "not JSON"),
    (lambda text: "[]", "not a JSON object"),
    (lambda text: text.replace('"isolation"', '"nokit"'), "unknown family nokit"),
    (lambda text: text.replace('"proof"', '"clamped"'), "reason 'clamped'"),
    (lambda text: text.replace("1.25", '"1.25"'), "not a finite number"),
    (lambda text: text.replace('"model": "digest", ', ""), "not an object of model, corners and proven"),
    (lambda text: text.replace('"proven": []', '"proven": "tt_025C_1v57"'), "not a list of names"),
], ids=["half", "list", "family", "reason", "share", "model", "proven"])
def test_damaged_record_is_refused_in_one_line(tmp_path, damage, says):
    path = tmp_path / "left_out.json"
    path.write_text(damage(json.dumps(record(HELD_OUT))))
    with pytest.raises(LeftOutError) as error:
        left_out.read(path)
    assert str(path) in str(error.value) and says in str(error.value)
    assert "\n" not in str(error.value)


def test_entries_of_another_model_are_dropped():
    found = record(HELD_OUT, "tt_025C_1v99")
    corners = [family.corner("isolation", (1.57,))]
    assert left_out.renew(found, "isolation", {ISOLATION: "digest"}, corners) == []
    assert list(found["isolation"][ISOLATION]["corners"]) == [HELD_OUT]
    assert left_out.renew(found, "isolation", {ISOLATION: "refitted"}, corners) == [ISOLATION]
    assert found["isolation"][ISOLATION] == {"model": "refitted", "corners": {}, "proven": []}


def test_pair_of_its_own_holds_only_the_current_model():
    found = record(HELD_OUT)
    assert left_out.held(found, "isolation", {ISOLATION: "digest"}) == [ISOLATION]
    assert left_out.held(found, "isolation", {ISOLATION: "refitted"}) == []
    assert left_out.held(record(), "isolation", {ISOLATION: "digest"}) == []


def test_pair_of_its_own_waits_for_every_default_corner():
    found = record()
    corners = [family.corner("isolation", (volts,)) for volts in (1.57, 1.80)]
    assert left_out.unproven(found, "isolation", {ISOLATION: "digest"}, corners) == {
        ISOLATION: [HELD_OUT, SHIPPED]}
    left_out.proven(found, "isolation", ISOLATION, SHIPPED, 0.2, "here", False)
    assert left_out.unproven(found, "isolation", {ISOLATION: "digest"}, corners) == {ISOLATION: [HELD_OUT]}
    left_out.proven(found, "isolation", ISOLATION, HELD_OUT, 0.3, "here", False)
    assert left_out.unproven(found, "isolation", {ISOLATION: "digest"}, corners) == {}
    # a proof of an earlier model counts for nothing
    assert left_out.unproven(found, "isolation", {ISOLATION: "refitted"}, corners) == {
        ISOLATION: [HELD_OUT, SHIPPED]}


def test_miss_leaves_out_and_a_pass_brings_back():
    found = record()
    assert left_out.proven(found, "isolation", ISOLATION, HELD_OUT, 1.3, "here", True)
    assert left_out.cells_at(found, "isolation", HELD_OUT) == [ISOLATION]
    assert not left_out.proven(found, "isolation", ISOLATION, HELD_OUT, 1.4, "there", True)
    assert found["isolation"][ISOLATION]["corners"][HELD_OUT]["share"] == 1.4
    assert left_out.proven(found, "isolation", ISOLATION, HELD_OUT, 0.4, "here", False)
    assert left_out.cells_at(found, "isolation", HELD_OUT) == []


def test_refused_cell_stays_out_when_it_passes():
    found = record(HELD_OUT, reason="refused")
    assert not left_out.proven(found, "isolation", ISOLATION, HELD_OUT, 0.4, "here", False)
    figure = found["isolation"][ISOLATION]["corners"][HELD_OUT]
    assert figure["proof"] == {"share": 0.4, "where": "here"}
    assert "the proof's worst is 0.400 of the bound (here)" in left_out.describe(figure)
    left_out.accept(found, "isolation", ISOLATION, HELD_OUT)
    assert left_out.cells_at(found, "isolation", HELD_OUT) == []


def test_cell_with_no_entry_is_refused():
    with pytest.raises(LeftOutError, match=f"no entry of {SHIFTER} in shifters; knoll lib --family "
                                           f"shifters writes it"):
        left_out.proven(record(), "shifters", SHIFTER, "tt_025C_1v57_1v88", 0.1, "here", False)


# pending rows

def test_corner_left_out_whole_needs_its_row(tmp_path):
    found = configs(tmp_path, HELD_OUT)
    whole = record(HELD_OUT, every=True)
    (problem,) = left_out.problems(whole, ["isolation"], pending(tmp_path), found)
    assert problem == (f"signoff/pending has no row of a part left out; add: {key(HELD_OUT)}  every "
                       f"cell is left out: {ISOLATION}, because it misses the proof, worst 1.250 of "
                       f"the bound (A_X cell_rise at centre); {INPUTISO1N}, because it misses the "
                       f"proof, worst 1.500 of the bound (SLEEP_B_X cell_fall at centre); {ISOBUFSRC}, "
                       f"because it misses the proof, worst 2.750 of the bound (SLEEP_X "
                       f"rise_transition at centre)")
    rows = listed_rows(whole, key(HELD_OUT))
    assert left_out.problems(whole, ["isolation"], pending(tmp_path, *rows), found) == []


@pytest.mark.parametrize("changed", CELLS)
def test_row_with_another_figure_is_replaced(tmp_path, changed):
    earlier = record(HELD_OUT, every=True)
    earlier["isolation"][changed]["corners"][HELD_OUT]["share"] = 9.999
    rows = listed_rows(earlier, key(HELD_OUT))
    whole = record(HELD_OUT, every=True)
    (problem,) = left_out.problems(whole, ["isolation"], pending(tmp_path, *rows),
                                   configs(tmp_path, HELD_OUT))
    assert problem == (f"signoff/pending holds {key(HELD_OUT)} with another figure than this run's; "
                       f"replace it with: {listed_rows(whole, key(HELD_OUT))[0]}")


def test_corner_left_out_whole_drops_its_lib(tmp_path):
    whole = record(HELD_OUT, every=True)
    rows = listed_rows(whole, key(HELD_OUT))
    (problem,) = left_out.problems(whole, ["isolation"], pending(tmp_path, *rows), configs(tmp_path))
    assert problem == (f"isolation.toml: corner {HELD_OUT} names a lib while every cell of isolation "
                       f"is left out there, and no library is written; drop its lib")


def test_corner_of_a_cell_left_out_alone_keeps_its_lib(tmp_path):
    listed = left_out.key("isolation", ISOLATION, HELD_OUT)
    found = record(HELD_OUT)
    (problem,) = left_out.problems(found, ["isolation"], pending(tmp_path), configs(tmp_path))
    assert problem == (f"signoff/pending has no row of a part left out; add: {listed}  left out, "
                       f"because it misses the proof, worst 1.250 of the bound (A_X cell_rise at "
                       f"centre)")
    rows = listed_rows(found, listed)
    assert left_out.problems(found, ["isolation"], pending(tmp_path, *rows), configs(tmp_path)) == []
    (problem,) = left_out.problems(found, ["isolation"], pending(tmp_path, *rows),
                                   configs(tmp_path, HELD_OUT))
    assert problem == (f'isolation.toml: corner {HELD_OUT} must name lib = '
                       f'["build/lib/isolation/knoll_isolation_{HELD_OUT}.lib"], the library that '
                       f'the default build writes there')


def test_corner_kept_names_its_library(tmp_path):
    (problem,) = left_out.problems(record(), ["isolation"], pending(tmp_path),
                                   configs(tmp_path, "tt_025C_1v72"))
    assert problem == ('isolation.toml: corner tt_025C_1v72 must name lib = '
                       '["build/lib/isolation/knoll_isolation_tt_025C_1v72.lib"], the library that '
                       'the default build writes there')


def test_committed_configurations_follow_an_empty_record(tmp_path):
    for name in family.FAMILIES:
        assert left_out.config_problems({}, name) == [], name


def test_cell_left_out_alone_needs_its_row(tmp_path, two_cells):
    listed = left_out.key("isolation", OTHER, HELD_OUT)
    two_cells["isolation"][OTHER]["corners"][HELD_OUT] = {"reason": "refused", "share": 0.15,
                                                          "where": "A_X cell_fall"}
    (problem,) = left_out.problems(two_cells, ["isolation"], pending(tmp_path), configs(tmp_path))
    assert problem == (f"signoff/pending has no row of a part left out; add: {listed}  left out, "
                       f"because the writer refuses a step down with load of 0.150 of the bound "
                       f"(A_X cell_fall)")
    rows = list(left_out.rows(two_cells, ["isolation"]).values())
    assert left_out.problems(two_cells, ["isolation"], pending(tmp_path, *rows), configs(tmp_path)) == []


@pytest.mark.parametrize("listed", [key("tt_025C_1v72"),
                                    left_out.key("isolation", ISOLATION, "tt_025C_1v72")])
def test_row_without_a_part_left_out_is_stale(tmp_path, listed):
    (problem,) = left_out.problems(record(), ["isolation"], pending(tmp_path, listed), configs(tmp_path))
    assert problem == (f"signoff/pending lists {listed}, but no such part is left out; remove that row")


def test_cell_row_of_a_corner_left_out_whole_is_stale(tmp_path):
    listed = [left_out.key("isolation", cell_name, HELD_OUT) for cell_name in CELLS]
    found = left_out.problems(record(HELD_OUT, every=True), ["isolation"], pending(tmp_path, *listed),
                              configs(tmp_path, HELD_OUT))
    assert [problem.split(";")[0] for problem in found] == [
        "signoff/pending has no row of a part left out",
        *(f"signoff/pending lists {stale}, but no such part is left out" for stale in listed)]


def test_rows_of_other_families_are_not_judged(tmp_path):
    listed = left_out.key("shifters", SHIFTER, "tt_025C_1v20_1v80")
    assert left_out.problems(record(), ["isolation"], pending(tmp_path, listed), configs(tmp_path)) == []


@pytest.mark.parametrize("keys", [(), (key(SHIPPED),)], ids=["not listed", "listed"])
def test_part_left_out_at_the_shipped_pair_fails_either_way(tmp_path, keys):
    found = left_out.problems(record(SHIPPED, every=True), ["isolation"], pending(tmp_path, *keys),
                              configs(tmp_path, SHIPPED))
    assert len(found) == len(CELLS), found
    for problem, cell_name in zip(found, CELLS):
        assert problem.startswith(f"isolation: {cell_name} is left out at {SHIPPED}, a pair that the "
                                  f"PDK ships, so the kit-median gate would have nothing to judge there")


@pytest.mark.parametrize("keys", [(), (left_out.key("isolation", ISOLATION, SHIPPED),)],
                         ids=["not listed", "listed"])
def test_cell_left_out_alone_at_the_shipped_pair_fails_either_way(tmp_path, keys):
    (problem,) = left_out.problems(record(SHIPPED), ["isolation"], pending(tmp_path, *keys),
                                   configs(tmp_path))
    assert problem.startswith(f"isolation: {ISOLATION} is left out at {SHIPPED}, a pair that the PDK "
                              f"ships, so the kit-median gate would have nothing to judge there")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(LeftOutError, match="pending list .* not found"):
        left_out.problems(record(), ["isolation"], tmp_path / "pending")


# the proof's status

@pytest.fixture
def proof(monkeypatch, tmp_path):
    """main_prove on the proof case at VPWR 1.57 V, where every cell of the isolation family has
    a passing line and a miss, with the record, the pending list and the merges kept in tmp_path."""
    lines = prove.read_proof(CASES / "left_out" / "proof.csv")
    merged = []
    monkeypatch.setattr(left_out, "RECORD", tmp_path / "left_out.json")
    monkeypatch.setattr(left_out, "merge", lambda name, corner, *rest: merged.append((name, corner)))

    def run(found, keys=(), corner=HELD_OUT, dropped=()):
        left_out.write(record())
        monkeypatch.setattr(left_out, "PENDING", pending(tmp_path, *keys))
        monkeypatch.setattr(left_out, "CONFIGS", configs(tmp_path, *dropped))
        for line in found:
            line["corner"] = corner
        monkeypatch.setattr(prove, "prove", lambda families, pairs, record=None: found)
        out = io.StringIO()
        volts = {HELD_OUT: 1.57, SHIPPED: 1.80}[corner]
        status = prove.main_prove(["isolation"], out, {"isolation": [(volts,)]})
        return status, out.getvalue().splitlines(), merged
    return lines, run


def passing(lines, *missed):
    """The passing lines of the proof case, and the misses of the given cells alone."""
    shorts = [cell_name.removeprefix(PREFIX) for cell_name in missed]
    return [line for line in lines if line["verdict"] == "ok" or line["cell"] in shorts]


# the row of the held-out corner once every cell misses the proof case there
PROOF_ROW = (f"{key(HELD_OUT)}  every cell is left out: {ISOLATION}, because it misses the proof, "
             f"worst 1.888 of the bound (fall_capacitance of pin SLEEP); {INPUTISO1N}, because it "
             f"misses the proof, worst 2.250 of the bound (rise_capacitance of pin SLEEP_B); "
             f"{ISOBUFSRC}, because it misses the proof, worst 2.750 of the bound (SLEEP_X cell_fall "
             f"at centre 0.1859 ns, 0.01495 pF)")


def test_miss_is_left_out_and_asks_for_its_row(proof):
    lines, run = proof
    status, printed, merged = run(lines, dropped=[HELD_OUT])
    assert status == 1 and merged == [("isolation", HELD_OUT)]
    assert printed[-1] == f"signoff/pending has no row of a part left out; add: {PROOF_ROW}"
    assert left_out.cells_at(left_out.read(), "isolation", HELD_OUT) == list(CELLS)


def test_listed_part_left_out_passes(proof):
    lines, run = proof
    status, printed, _ = run(lines, [PROOF_ROW], dropped=[HELD_OUT])
    assert status == 0, printed
    assert printed[-1] == f"LEFT OUT {PROOF_ROW}"


def test_miss_of_one_cell_leaves_it_out_alone(proof):
    lines, run = proof
    listed = left_out.key("isolation", ISOLATION, HELD_OUT)
    row = (f"{listed}  left out, because it misses the proof, worst 1.888 of the bound "
           f"(fall_capacitance of pin SLEEP)")
    status, printed, merged = run(passing(lines, ISOLATION))
    assert status == 1 and merged == [("isolation", HELD_OUT)]
    assert printed[-1] == f"signoff/pending has no row of a part left out; add: {row}"
    found = left_out.read()
    assert left_out.cells_at(found, "isolation", HELD_OUT) == [ISOLATION]
    assert all(found["isolation"][cell_name]["proven"] == [HELD_OUT] for cell_name in CELLS)

    status, printed, _ = run(passing(lines, ISOLATION), [row])
    assert status == 0, printed
    assert printed[-1] == f"LEFT OUT {row}"


def test_stale_row_fails(proof):
    lines, run = proof
    status, printed, merged = run(passing(lines), [key("tt_025C_1v72")])
    assert status == 1 and merged == []
    assert printed[-1] == (f"signoff/pending lists {key('tt_025C_1v72')}, but no such part is left "
                           f"out; remove that row")


def test_miss_at_the_shipped_pair_fails_when_listed(proof):
    lines, run = proof
    status, printed, _ = run(lines, [key(SHIPPED)], SHIPPED, [SHIPPED])
    assert status == 1
    failed = printed[-len(CELLS):]
    assert all("kit-median gate" in line for line in failed), printed
    assert [line.split()[1] for line in failed] == list(CELLS)


@pytest.fixture
def merges(monkeypatch, tmp_path):
    """liberty.merge recorded as (output, cells left out), each writing its output."""
    found = []

    def merge(name, corner, cells, fragments, output, left_out=()):
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text("library\n")
        found.append((Path(output).relative_to(tmp_path), sorted(left_out)))
        return output
    monkeypatch.setattr(liberty, "merge", merge)
    return found


def test_corner_left_out_whole_writes_no_library(tmp_path, merges, isolation):
    cells = [isolation] + [cell_module.load(cell_name) for cell_name in CELLS[1:]]
    main = tmp_path / "isolation" / f"knoll_isolation_{HELD_OUT}.lib"
    main.parent.mkdir()
    main.write_text("an earlier library\n")
    written, omitted = left_out.merge("isolation", HELD_OUT, cells, record(HELD_OUT, every=True),
                                      tmp_path)
    assert written is None and omitted == list(CELLS) and not main.exists()
    assert merges == [(Path("left_out/isolation") / main.name, [])]

    written, omitted = left_out.merge("isolation", HELD_OUT, cells, record(), tmp_path)
    assert written == main and omitted == []
    assert merges[1:] == [(Path("isolation") / main.name, [])]
    assert not (tmp_path / merges[0][0]).exists()


def test_cell_left_out_alone_goes_to_its_own_library(tmp_path, merges, isolation, two_cells):
    two_cells["isolation"][OTHER]["corners"][HELD_OUT] = {"reason": "proof", "share": 1.1,
                                                          "where": "here"}
    other = type("Cell", (), {"name": OTHER})()
    written, omitted = left_out.merge("isolation", HELD_OUT, [isolation, other], two_cells, tmp_path)
    name = f"knoll_isolation_{HELD_OUT}.lib"
    assert omitted == [OTHER]
    assert merges == [(Path("isolation") / name, [OTHER]), (Path("left_out/isolation") / name, [ISOLATION])]


def test_library_leaves_out_a_cell_and_keeps_the_rails(tmp_path, isolation):
    output = liberty.merge("isolation", HELD_OUT, [isolation], tmp_path, tmp_path / "empty.lib",
                           left_out=[ISOLATION])
    text = output.read_text()
    assert "cell (" not in text and 'voltage_map ("VPWR", 1.57);' in text
