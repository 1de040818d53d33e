import json
import shutil

import pytest

from knoll import batch, cache, design, direct, leakage, run, toggle, train
from knoll.design import ROOT

TWO_ROWS = ROOT / "tests" / "cases" / "design" / "isolation_two_rows.csv"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "BUILD", tmp_path / "cache")
    monkeypatch.setattr(run, "RUN_DIR", tmp_path / "run")
    monkeypatch.setattr(train, "RESULTS", tmp_path / "train")
    return tmp_path


def test_two_rows_train_and_come_back_from_the_cache(two_rows, scratch, monkeypatch):
    folder, _, paths = two_rows
    result = train.load("isolation", CELL, directory=folder / "train", design_path=TWO_ROWS)
    assert paths == [train.result_path("isolation", CELL, directory=folder / "train",
                                       design_path=TWO_ROWS)]
    assert paths[0].parent.parent == folder / "train" / "isolation" / "side"
    assert not (folder / "train" / "isolation" / f"{CELL}.json").exists()
    assert result["design"] == "tests/cases/design/isolation_two_rows.csv"
    assert [(row["arc"], row["supply"]["VPWR"]) for row in result["rows"]] == [
        ("A_X", 1.20), ("A_X", 1.95), ("SLEEP_X", 1.20), ("SLEEP_X", 1.95)]
    for row in result["rows"]:
        assert all(row[name] > 0 for name in batch.QUANTITIES)
    # a higher rail is faster on every quantity of both arcs
    low, high = result["rows"][0], result["rows"][1]
    assert all(high[name] < low[name] for name in batch.QUANTITIES)

    def refuse(*arguments, **options):
        raise AssertionError("a cached row was simulated again")
    monkeypatch.setattr(run, "simulate", refuse)
    shutil.copytree(folder / "cache", scratch / "cache")
    again, _ = train.train("isolation", "lpflow_inputiso0p_1", design_path=TWO_ROWS)
    assert train.load("isolation", CELL, design_path=TWO_ROWS) == result


def test_missing_result(scratch):
    with pytest.raises(train.TrainError, match="no training result .* `knoll train --family isolation`"):
        train.load("isolation", CELL)


def fake_results(sizes):
    """direct.load answering with tables of the given (slews, loads) per corner."""
    def load(cell, corner):
        if corner not in sizes:
            raise direct.CharacterisationError(f"no characterisation result {corner}")
        slews, loads = sizes[corner]
        table = {"index_1": [0.0] * slews, "index_2": [0.0] * loads, "rows": 140}
        return {"arcs": {"A_X": table, "SLEEP_X": table}}
    return load


@pytest.mark.parametrize("sizes, largest", [
    ({"tt_025C_1v80": (10, 11), "tt_025C_1v20": (8, 7)}, ((10, 11), "tt_025C_1v80", 140)),
    ({"tt_025C_1v80": (8, 7), "tt_025C_1v20": (10, 11)}, ((10, 11), "tt_025C_1v20", 140)),
    ({"tt_025C_1v80": (9, 9)}, ((9, 9), "tt_025C_1v80", 140)),
    ({}, None)])
def test_written_size_is_the_largest_table(monkeypatch, sizes, largest):
    monkeypatch.setattr(direct, "load", fake_results(sizes))
    target = train.cells_of("isolation")[0]
    assert train.written_size("isolation", target, "A_X") == largest


def test_count_against_a_hand_count(monkeypatch):
    monkeypatch.setattr(direct, "load", fake_results({"tt_025C_1v80": (10, 11), "tt_025C_1v20": (8, 7)}))
    target = train.cells_of("isolation")[0]
    rows = [train.design.Row(CELL, pair, (("VPWR", volts),), "corner", 0.01, 0.0005)
            for pair, volts in ((0, 1.20), (0, 1.20), (1, 1.35))]
    table, summaries = train.count("isolation", [(target, rows, [])])
    assert table == [("lpflow_inputiso0p_1", "A_X", "1.20", 2, 110), ("lpflow_inputiso0p_1", "A_X", "1.35", 1, 110),
                     ("lpflow_inputiso0p_1", "SLEEP_X", "1.20", 2, 110),
                     ("lpflow_inputiso0p_1", "SLEEP_X", "1.35", 1, 110)]
    # 3 rows at 2 pairs against 2 full grids of 10 by 11
    assert summaries[0].startswith("lpflow_inputiso0p_1 A_X: 3 rows trained at 2 pairs; a full grid of the "
                                   "written size (10 by 11, the largest table written at the built corners, "
                                   "at tt_025C_1v80) takes 220")


def test_unknown_cell():
    with pytest.raises(train.TrainError, match="no cell nokit in isolation; the cells are lpflow_inputiso0p_1"):
        train.cells_of("isolation", "nokit")


def fake_runs(monkeypatch, during=None):
    """Arc and pin capacitance runs that return fixed values; during() is called while they run."""
    def arcs(self, retry=True):
        if during:
            during()
        return {(cell.name, arc.name, point): {**{name: 0.1 for name in batch.quantities(cell)},
                                              "tran_seconds": 0.5}
                for cell, arc, point in self.queued}

    original = batch.Batch.add_arc

    def add_arc(self, cell, arc, corner, points, *rest, **options):
        self.queued = getattr(self, "queued", []) + [(cell, arc, point) for point in points]
        return original(self, cell, arc, corner, points, *rest, **options)

    monkeypatch.setattr(batch.Batch, "add_arc", add_arc)
    monkeypatch.setattr(batch.Batch, "run", arcs)
    monkeypatch.setattr(direct, "pin_capacitances", lambda cells, corners_of, header, use_cache=True: {
        (cell.name, corner.name): {pin.name: {"rise": 0.0017, "fall": 0.0016} for pin in cell.inputs}
        for cell in cells for corner in corners_of(cell)})
    monkeypatch.setattr(leakage, "run_leakage", lambda requests, use_cache=True: {
        (cell.name, tuple(corner.supply), toggle.when_string(state)): {rail: 1e-12 for rail in cell.power_rails()}
        for cell, corner in requests for state in leakage.states(cell)})
    monkeypatch.setattr(toggle, "run_toggles", lambda requests, header, use_cache=True: {
        (cell.name, pin, tuple(corner.supply), slew): {**{name: 0.001 for name in toggle.quantities(cell)},
                                                       "tran_seconds": 0.5}
        for cell, pin, _, corner, slews in requests for slew in slews})


def test_result_of_the_design_as_read_is_current(scratch, monkeypatch, tmp_path):
    design_path = tmp_path / "isolation.csv"
    design_path.write_text(TWO_ROWS.read_text())
    fake_runs(monkeypatch)
    train.train("isolation", "lpflow_inputiso0p_1", design_path=design_path)
    train.check_current(train.load("isolation", CELL, design_path=design_path), design_path)


def test_design_rewritten_during_the_runs_is_not_taken_as_trained(scratch, monkeypatch, tmp_path):
    design_path = tmp_path / "isolation.csv"
    design_path.write_text(TWO_ROWS.read_text())
    fake_runs(monkeypatch, lambda: design_path.write_text(TWO_ROWS.read_text() + TWO_ROWS.read_text()
                                                          .splitlines()[-1] + "\n"))
    train.train("isolation", "lpflow_inputiso0p_1", design_path=design_path)
    with pytest.raises(train.TrainError, match="made from another version of"):
        train.check_current(train.load("isolation", CELL, design_path=design_path), design_path)


def test_side_design_trains_into_a_result_of_its_own(scratch, monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    _, (committed,) = train.train("isolation", "lpflow_inputiso0p_1")
    before = committed.read_bytes()

    # a side design named like the family's own
    side = tmp_path / "isolation.csv"
    side.write_text(TWO_ROWS.read_text())
    _, (path,) = train.train("isolation", "lpflow_inputiso0p_1", design_path=side)
    assert committed.read_bytes() == before
    assert path != committed and path.is_relative_to(scratch / "train" / "isolation")

    result = train.load("isolation", CELL)
    assert result == json.loads(before)
    train.check_current(result)
    own = train.load("isolation", CELL, design_path=side)
    assert own["design"] == str(side) and len(own["rows"]) == 4
    train.check_current(own, design_path=side)


def test_result_of_a_side_design_is_not_the_familys(scratch):
    # as an earlier knoll train --design left it, in the family's own place
    path = scratch / "train" / "isolation" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"family": "isolation", "cell": CELL,
                                "design": "tests/cases/design/isolation_two_rows.csv",
                                "design_sha256": train.design_digest(TWO_ROWS), "rows": [],
                                "pincap": [], "toggles": [], "leakage": []}))
    result = train.load("isolation", CELL)
    committed = design.path_of("isolation").relative_to(ROOT)
    with pytest.raises(train.TrainError, match=f"made from tests/cases/design/isolation_two_rows.csv, "
                                               f"not the committed {committed}; `knoll train "
                                               f"--family isolation` trains it"):
        train.check_current(result)
