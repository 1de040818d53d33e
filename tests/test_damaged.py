import ast
import json
import multiprocessing
import os
import shutil
import subprocess
import sys
from multiprocessing.connection import wait
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from knoll import batch, cache, decks, direct, family, kit, liberty, netlist, run, train
from knoll import cell as cell_module

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
OTHER_CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
CORNER = "tt_025C_1v20"
TWO_ROWS = ROOT / "tests" / "cases" / "design" / "isolation_two_rows.csv"
# the cheapest row of the kit grid
CHEAP = (0.01, 0.0005)
KEY = "c" * 64
# long enough that two writers of one key overlap
RECORDS = [{"step": step, "cell_rise": 1.25e-10 * (step + 1), "settle_2": 1.8} for step in range(200)]


def cut(path):
    """Cut a file to half its length, as a full disc or a killed writer leaves it."""
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def without(field):
    def damage(text):
        entry = json.loads(text)
        del entry[field]
        return json.dumps(entry)
    return damage


def naming(text, path):
    return [line for line in text.splitlines() if str(path) in line]


def isolation_result(corner=CORNER):
    """A small characterisation result of the isolation cell with every field that is saved."""
    target = cell_module.load(CELL)
    arcs = {}
    for number, arc in enumerate(target.arcs):
        arcs[arc.name] = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                          "when": arc.when_string, "index_1": [0.01, 0.5],
                          "index_2": [0.0005, 0.005], "rows": 4}
        for offset, name in enumerate(batch.quantities(target)):
            base = 0.1 * (number + 1) + 0.01 * offset
            arcs[arc.name][name] = [[base, base + 0.05], [base + 0.2, base + 0.3]]
    volts = family.by_name("isolation", corner).volts
    return {"cell": CELL, "corner": corner, "supply": dict(volts), "arcs": arcs,
            "pincap": {pin.name: {"rise": 0.0011, "fall": 0.0013} for pin in target.inputs}}


# atomic writes

def test_write_text_replaces_the_whole_file(tmp_path):
    from knoll import files

    path = tmp_path / "deep" / "entry.json"
    assert files.write_text(path, "first\n" * 1000) == path
    files.write_text(path, "second\n")
    assert path.read_text() == "second\n"
    assert [item.name for item in path.parent.iterdir()] == ["entry.json"]
    assert path.stat().st_mode & 0o777 == files.MODE == 0o666 & ~files.UMASK

    # a failed rename leaves no temporary file behind
    (tmp_path / "folder").mkdir()
    (tmp_path / "folder" / "inside").write_text("kept\n")
    with pytest.raises(OSError):
        files.write_text(tmp_path / "folder", "text\n")
    assert sorted(item.name for item in tmp_path.iterdir()) == ["deep", "folder"]


def store_many(folder, barrier, count):
    barrier.wait()
    for number in range(count):
        cache.store(KEY, f"writer {os.getpid()} pass {number}", RECORDS, directory=folder)


def test_two_processes_store_one_key(tmp_path):
    context = multiprocessing.get_context("fork")
    barrier = context.Barrier(2)
    writers = [context.Process(target=store_many, args=(tmp_path, barrier, 40)) for _ in range(2)]
    for writer in writers:
        writer.start()

    # a writer that dies before the barrier breaks it, so the other one is not left waiting
    pending = {writer.sentinel: writer for writer in writers}
    while pending:
        for sentinel in wait(list(pending)):
            writer = pending.pop(sentinel)
            # the sentinel can be ready a moment before the exit status, so the writer is reaped first
            writer.join()
            if writer.exitcode:
                barrier.abort()

    assert [writer.exitcode for writer in writers] == [0, 0]
    assert cache.load(KEY, directory=tmp_path) == RECORDS
    assert [path.name for path in tmp_path.iterdir()] == [f"{KEY}.json"]


def writes(path):
    """Lines of a module that write a file other than through knoll/files.py."""
    tree = ast.parse(path.read_text())
    imported = {alias.asname or alias.name for node in ast.walk(tree)
                if isinstance(node, ast.ImportFrom) and node.module == "files" and node.level == 1
                for alias in node.names}
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        if isinstance(function, ast.Attribute):
            name = function.attr
            ours = isinstance(function.value, ast.Name) and function.value.id == "files"
        else:
            name = getattr(function, "id", "")
            ours = name in imported
        if name in ("write_text", "write_bytes") and not ours:
            found.append(node.lineno)
        elif name in ("open", "fdopen"):
            arguments = list(node.args) + [keyword.value for keyword in node.keywords
                                           if keyword.arg in ("mode", "flags")]
            modes = [argument.value for argument in arguments if isinstance(argument, ast.Constant)
                     and isinstance(argument.value, str) and set(argument.value) <= set("rwxabt+")]
            flags = [part for argument in arguments for part in ast.walk(argument)
                     if isinstance(part, ast.Attribute)
                     and part.attr in ("O_WRONLY", "O_RDWR", "O_CREAT", "O_APPEND")]
            if flags or any(set(mode) & set("wxa+") for mode in modes):
                found.append(node.lineno)
    return found


def test_every_write_goes_through_files():
    found = {path.name: writes(path) for path in sorted((ROOT / "knoll").glob("*.py"))
             if path.name != "files.py"}
    assert {name: lines for name, lines in found.items() if lines} == {}


# cache entries

@pytest.fixture
def fresh_cache(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "BUILD", tmp_path / "cache")
    monkeypatch.setattr(run, "RUN_DIR", tmp_path / "run")
    return tmp_path / "cache"


GOOD_ENTRY = json.dumps({"deck": "A_X step 0", "records": [{"cell_rise": 1e-10}]})


@pytest.mark.parametrize("text", [
    GOOD_ENTRY[:len(GOOD_ENTRY) // 2],
    "",
    "[]",
    json.dumps({"records": [{"cell_rise": 1e-10}]}),
    json.dumps({"deck": "A_X step 0"}),
    json.dumps({"deck": "A_X step 0", "records": "none"}),
    json.dumps({"deck": "A_X step 0", "records": [1.0]}),
], ids=["half", "empty", "list", "no deck", "no records", "records not a list", "record not an object"])
def test_damaged_entry_is_a_miss(tmp_path, capsys, text):
    path = tmp_path / f"{KEY}.json"
    path.write_text(text)
    assert cache.load(KEY, directory=tmp_path) is None
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and str(path) in lines[0], lines


def test_entry_without_a_field_of_the_caller(tmp_path, capsys):
    cache.store(KEY, "A_X step 0", [{"cell_rise": 1e-10}], directory=tmp_path)
    assert cache.load(KEY, directory=tmp_path) == [{"cell_rise": 1e-10}]
    assert cache.load(KEY, directory=tmp_path, fields=("cell_rise", "settle_1")) is None
    assert cache.load(KEY, directory=tmp_path, steps=2) is None
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2 and "settle_1" in lines[0], lines


@pytest.fixture(scope="module")
def isolation():
    target = cell_module.load(CELL)
    arc = next(arc for arc in target.arcs if arc.name == "A_X")
    corner = family.corner("isolation", [1.8])
    return target, arc, corner, kit.read_header(), netlist.text(target)


@pytest.fixture(scope="module")
def cached_row(isolation, tmp_path_factory):
    """The cheapest row run once through ngspice: its key, its cache entry and its values."""
    target, arc, corner, header, text = isolation
    folder = tmp_path_factory.mktemp("cached_row")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cache, "BUILD", folder / "cache")
        patch.setattr(run, "RUN_DIR", folder / "run")
        patch.setenv("KNOLL_JOBS", "1")
        work = batch.Batch(header)
        work.add_arc(target, arc, corner, [decks.Point(*CHEAP, corner.supply)], text, "grid")
        row_key, = work.jobs[0].row_keys
        values = work.run()
    return row_key, (folder / "cache" / f"{row_key}.json").read_text(), values


@pytest.mark.parametrize("damage", [lambda text: text[:len(text) // 2], without("records")],
                         ids=["half", "no records"])
def test_damaged_row_runs_again(isolation, cached_row, fresh_cache, monkeypatch, capsys, damage):
    target, arc, corner, header, text = isolation
    row_key, good, values = cached_row
    entry = fresh_cache / f"{row_key}.json"
    fresh_cache.mkdir()
    entry.write_text(damage(good))
    monkeypatch.setenv("KNOLL_JOBS", "1")
    capsys.readouterr()

    work = batch.Batch(header)
    work.add_arc(target, arc, corner, [decks.Point(*CHEAP, corner.supply)], text, "grid")
    assert [job.row_keys for job in work.jobs] == [[row_key]]
    again = work.run()
    assert again.keys() == values.keys()
    for row, found in again.items():
        assert {name: found[name] for name in batch.QUANTITIES} == {
            name: values[row][name] for name in batch.QUANTITIES}

    # the entry is replaced whole, and the damage was reported once
    replaced = json.loads(entry.read_text())
    assert len(replaced["records"]) == 1
    assert set(decks.ARC_MEASUREMENTS) <= set(replaced["records"][0])
    assert len(naming(capsys.readouterr().err, entry)) == 1


# results under build/results and build/train

@pytest.mark.parametrize("damage", [cut, "arcs", "rows"], ids=["half", "no arcs", "arc without rows"])
def test_damaged_characterisation_result(tmp_path, damage):
    result = isolation_result()
    if damage == "arcs":
        del result["arcs"]
    elif damage == "rows":
        del result["arcs"]["A_X"]["rows"]
    path = direct.save(result, directory=tmp_path)
    if callable(damage):
        damage(path)
    with pytest.raises(direct.CharacterisationError) as error:
        direct.load(CELL, CORNER, directory=tmp_path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


def test_whole_characterisation_result_loads(tmp_path):
    result = isolation_result()
    direct.save(result, directory=tmp_path)
    assert direct.load(CELL, CORNER, directory=tmp_path) == result


def test_written_size_stops_at_a_damaged_result(tmp_path, monkeypatch):
    monkeypatch.setattr(direct, "RESULTS", tmp_path)
    path = cut(direct.save(isolation_result(), directory=tmp_path))
    with pytest.raises(direct.CharacterisationError, match="cannot be used") as error:
        train.written_size("isolation", cell_module.load(CELL), "A_X")
    assert str(path) in str(error.value)


def training_records():
    return [{"arc": "A_X", "pair": 0, "supply": {"VPWR": 1.2}, "role": "corner", "slew": 0.01,
             "load": 0.0005, "cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.03,
             "fall_transition": 0.04, "rise_power_VPWR": 0.006, "fall_power_VPWR": 0.008,
             "cpu_s": 0.5}]


def training_toggles():
    return [{"pin": "A", "when": "SLEEP", "pair": 0, "supply": {"VPWR": 1.2}, "slew": 0.01,
             "rise_power_VPWR": -0.0014, "fall_power_VPWR": 0.0014, "cpu_s": 0.5}]


def training_leakage():
    return [{"pair": 0, "supply": {"VPWR": 1.2}, "when": when, "VPWR": current}
            for when, current in (("!A&!SLEEP", 9e-14), ("!A&SLEEP", 6e-14), ("A&!SLEEP", 1.4e-13),
                                  ("A&SLEEP", 7e-14))]


def training_capacitances():
    return [{"pair": 0, "supply": {"VPWR": 1.2}, "pin": "A", "rise": 0.0017, "fall": 0.0016}]


@pytest.mark.parametrize("damage", [cut, "rows", "slew", "pincap", "rise"],
                         ids=["half", "no rows", "row without slew", "no capacitances",
                              "capacitance without rise"])
def test_damaged_training_result(tmp_path, damage):
    records = training_records()
    capacitances = training_capacitances()
    if damage == "slew":
        del records[0]["slew"]
    if damage == "rise":
        del capacitances[0]["rise"]
    path = train.save("isolation", CELL, records, TWO_ROWS, capacitances, training_toggles(),
                      training_leakage(), directory=tmp_path)
    if damage in ("rows", "pincap"):
        path.write_text(without(damage)(path.read_text()))
    elif callable(damage):
        damage(path)
    with pytest.raises(train.TrainError) as error:
        train.load("isolation", CELL, directory=tmp_path, design_path=TWO_ROWS)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


def test_whole_training_result_loads(tmp_path):
    train.save("isolation", CELL, training_records(), TWO_ROWS, training_capacitances(),
               training_toggles(), training_leakage(), directory=tmp_path)
    result = train.load("isolation", CELL, directory=tmp_path, design_path=TWO_ROWS)
    assert result["rows"] == training_records()
    assert result["pincap"] == training_capacitances()
    assert result["design"] == "tests/cases/design/isolation_two_rows.csv"


def test_train_command_names_a_damaged_result(tmp_path, two_rows):
    """knoll train reads build/results for its count table, after its own runs."""
    copy = tmp_path / "knoll"
    for folder in ("knoll", "cells", "design"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copyfile(TWO_ROWS, copy / "design" / "isolation.csv")
    # the design was trained once for the session, so its runs come back from that cache
    shutil.copytree(two_rows[0] / "cache", copy / "build" / "cache")
    path = cut(direct.save(isolation_result("tt_025C_1v80"), directory=copy / "build" / "results"))

    result = subprocess.run([sys.executable, "-m", "knoll.cli", "train", "--family", "isolation",
                             "--cell", "lpflow_inputiso0p_1"],
                            cwd=copy, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(copy), KNOLL_JOBS="1"))
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    lines = [line for line in result.stderr.splitlines() if not line.startswith("[")]
    assert len(lines) == 1 and lines[0].startswith("knoll: ") and str(path) in lines[0], result.stderr


# Liberty fragments

@pytest.fixture
def fragments(tmp_path):
    """A good fragment of the isolation cell, and a library already at the output."""
    target = cell_module.load(CELL)
    path = liberty.write_fragment(target, isolation_result(), directory=tmp_path / "fragments")
    output = tmp_path / "lib" / "isolation.lib"
    output.parent.mkdir()
    output.write_text("/* an earlier library */\n")
    return target, path, output


def merge(target, folder, output):
    return liberty.merge("isolation", CORNER, [target], directory=folder, output=output)


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace(f'cell ("{CELL}")', f'cell ("{OTHER_CELL}")'),
    lambda text: "",
    lambda text: text + "area : 1;\n",
], ids=["half", "other cell", "empty", "attribute outside the cell"])
def test_damaged_fragment_is_refused(fragments, damage):
    target, path, output = fragments
    path.write_text(damage(path.read_text()))
    with pytest.raises(liberty.LibertyError) as error:
        merge(target, path.parent.parent, output)
    assert str(path) in str(error.value) and "\n" not in str(error.value)
    assert output.read_text() == "/* an earlier library */\n"
    assert [item.name for item in output.parent.iterdir()] == ["isolation.lib"]


def test_good_fragment_merges(fragments):
    target, path, output = fragments
    assert merge(target, path.parent.parent, output) == output
    library = parse_liberty(output.read_text())
    assert [str(group.args[0]).strip('"') for group in library.get_groups("cell")] == [CELL]
