import json
import re
import shutil

from conftest import knoll_in, project_copy, proven_in

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
PAIR = "tt_025C_1v33"
SHIPPED = "tt_025C_1v80"


def opening(path):
    """The comment that opens a library, which says how it was made."""
    match = re.match(r"\s*/\*(.*?)\*/", path.read_text(), re.S)
    assert match, f"{path} opens with no comment"
    return " ".join(match.group(1).split())


def digest(copy):
    return json.loads((copy / "build" / "models" / "isolation" / f"{CELL}.json").read_text())["data"]


def one_refusal(result):
    status, output, errors = result
    assert status == 1 and output == "", output
    assert len(errors) == 1 and errors[0].startswith("knoll: "), errors
    return errors[0]


def test_pair_fragment_stays_apart_and_merge_refuses_the_models(tmp_path, shared_cache):
    copy = project_copy(tmp_path, shared_cache)
    proven_in(copy, "isolation")
    lib = copy / "build" / "lib"
    status, _, errors = knoll_in(copy, "lib", "--family", "isolation", "--pair", "1.33")
    assert status == 0, errors
    written = [path for path in lib.rglob(f"*{PAIR}*") if path.is_file()]
    assert written and all(path.is_relative_to(lib / "pairs") for path in written), written
    assert len([path for path in written if path.parent.name == CELL]) == 1, written

    # the direct route's merge finds no fragment of its own at the pair
    one_refusal(knoll_in(copy, "merge", "--family", "isolation", "--corner", PAIR))
    assert not (lib / "isolation" / f"knoll_isolation_{PAIR}.lib").exists()

    # nor takes the model's fragment where its own belong
    fragment, = [path for path in written if path.parent.name == CELL]
    planted = lib / "fragments" / CELL / f"{PAIR}.lib"
    planted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(fragment, planted)
    said = one_refusal(knoll_in(copy, "merge", "--family", "isolation", "--corner", PAIR))
    assert str(planted) in said and "model" in said, said
    assert not (lib / "isolation" / f"knoll_isolation_{PAIR}.lib").exists()

    # nor the default build's, which are the model's too
    status, _, errors = knoll_in(copy, "lib", "--family", "isolation")
    assert status == 0, errors
    built = lib / "isolation" / f"knoll_isolation_{SHIPPED}.lib"
    before = built.read_bytes()
    said = one_refusal(knoll_in(copy, "merge", "--family", "isolation", "--corner", SHIPPED))
    assert "model" in said and f"knoll characterise --family isolation --corner {SHIPPED}" in said, said
    assert built.read_bytes() == before


def test_libraries_of_the_model_say_so(tmp_path, shared_cache):
    copy = project_copy(tmp_path, shared_cache)
    proven_in(copy, "isolation")
    lib = copy / "build" / "lib"
    for arguments in (("--pair", "1.33"), ()):
        status, _, errors = knoll_in(copy, "lib", "--family", "isolation", *arguments)
        assert status == 0, errors
    for path in (lib / "pairs" / "isolation" / f"knoll_isolation_{PAIR}.lib",
                 lib / "isolation" / f"knoll_isolation_{SHIPPED}.lib"):
        said = opening(path)
        assert f"{CELL}: predicted" in said and f"model, data sha256 {digest(copy)}" in said, said
        assert "ngspice" not in said and "make libs" not in said, said
