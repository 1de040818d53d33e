import argparse
import contextlib
import io
import os
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

from knoll import cli, design, family, liberty, train

ROOT = Path(__file__).resolve().parent.parent
RANGES = "VDDL 1.20 to 1.80 V, VDDH 1.60 to 1.95 V, VDDL at most VDDH"
FORMAT = "is not of the form tt_025C_1v20_1v80"

# each bad input, and a piece of the one line that must name the value and what is accepted
BAD = [
    ("characterise --corner garbled", f"corner name garbled {FORMAT}"),
    ("characterise --corner tt_025C_xvyy_1v80", f"corner name tt_025C_xvyy_1v80 {FORMAT}"),
    ("characterise --corner tt_025C_9v99_1v80", f"VDDL 9.99 V lies outside {RANGES}"),
    ("characterise --family shifters --corner tt_025C_9v99_1v80", f"VDDL 9.99 V lies outside {RANGES}"),
    ("characterise --family shifters --corner tt_025C_1v95_1v60", f"VDDL 1.95 V lies outside {RANGES}"),
    ("characterise --family shifters --corner tt_025C_1v80_1v60",
     f"VDDL 1.80 V lies above VDDH 1.60 V, where {RANGES}"),
    ("characterise --family shifters --corner tt_025C_1v20_1v96", f"VDDH 1.96 V lies outside {RANGES}"),
    ("characterise --corner tt_025C_1v19", "VPWR 1.19 V lies outside VPWR 1.20 to 1.95 V"),
    ("characterise --family isolation --corner tt_025C_1v80_1v80",
     "corner tt_025C_1v80_1v80 gives 2 rail voltage(s) where isolation takes 1 (VPWR)"),
    ("characterise --corner tt_025C_1v80_1v80_1v80", "gives 3 rail voltages; shifters takes 2; isolation takes 1"),
    ("characterise --corner ss_025C_1v80", "only tt at 25 C is characterised"),
    ("characterise --family nokit", "unknown family nokit; the families are isolation, shifters"),
    ("characterise --cell nokit", "no cell nokit in shifters, isolation; the cells are lpflow_lsbuf_lh_isowell_4, "
                                  "lpflow_inputiso0p_1"),
    ("merge --family shifters --corner garbled", f"corner name garbled {FORMAT}"),
    ("merge --family nokit", "unknown family nokit; the families are isolation, shifters"),
    ("merge --family isolation --cell nokit_inv --corner tt_025C_1v80", "no cell nokit_inv in isolation"),
    ("merge --family shifters --corner tt_025C_1v20_1v59", f"VDDH 1.59 V lies outside {RANGES}"),
    ("merge --family shifters --corner tt_025C_1v37_1v83",
     "no fragment of lpflow_lsbuf_lh_isowell_4 at tt_025C_1v37_1v83"),
    ("selftest --corner tt_025C_2v00", "VPWR 2.00 V lies outside VPWR 1.20 to 1.95 V"),
    ("converge --family nokit", "unknown family nokit"),
    ("corners nokit", "invalid choice: 'nokit'"),
    ("characterise --slew 5", "unrecognized arguments: --slew 5"),
    ("design --family nokit", "invalid choice: 'nokit'"),
    ("design", "the following arguments are required: --family"),
    ("train --family nokit", "invalid choice: 'nokit'"),
    ("train --family shifters --cell nokit",
     "no cell nokit in shifters; the cells are lpflow_lsbuf_lh_isowell_4"),
    ("design --family isolation --output /", "design / is a folder"),
    ("design --family isolation --output /nokit/isolation.csv", "folder /nokit not found"),
    ("fit --family nokit", "invalid choice: 'nokit'"),
    ("fit --family shifters --cell nokit", "no cell nokit in shifters"),
    ("refine --family nokit", "invalid choice: 'nokit'"),
    ("refine --family isolation --rounds 0", "--rounds must be a count of at least 1, not 0"),
    ("lib --family nokit", "invalid choice: 'nokit'"),
    ("lib --family shifters --pair 1.80/1.60", f"VDDL 1.80 V lies above VDDH 1.60 V, where {RANGES}"),
    ("lib --family shifters --pair 1.20/1.99", f"VDDH 1.99 V lies outside {RANGES}"),
    ("lib --family isolation --pair 1.2x", "pair 1.2x is not VPWR in volts, like 1.33"),
    ("lib --family isolation --pair 1.50/1.80", "isolation takes 1 rail voltage(s) (VPWR), not 2"),
    ("prove --family nokit", "invalid choice: 'nokit'"),
    ("lib --family isolation --pair 1.575", "pair 1.575 is not on the 10 mV step that corner names keep"),
    ("lib --family shifters --pair 1.284/1.716",
     "pair 1.284/1.716 is not on the 10 mV step that corner names keep"),
    ("lib --family isolation --pair nan", "pair nan is not VPWR in volts, like 1.33"),
    ("lib --family isolation --pair inf", "pair inf is not VPWR in volts, like 1.33"),
    ("lib --family isolation --pair 1e999", "pair 1e999 is not VPWR in volts, like 1.33"),
    ("lib --family shifters --pair nan/1.8", "pair nan/1.8 is not VDDL/VDDH in volts, like 1.33/1.75"),
    ("lib --family shifters --pair 1.5/inf", "pair 1.5/inf is not VDDL/VDDH in volts, like 1.33/1.75"),
]


def built():
    """Every file under build/ with its size and time, to show that a refusal changes none."""
    folder = ROOT / "build"
    return {path: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in folder.rglob("*") if path.is_file()} if folder.is_dir() else {}


def knoll(arguments):
    words = arguments.split() if isinstance(arguments, str) else arguments
    return subprocess.run([sys.executable, "-m", "knoll.cli", *words], capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=120)


def refusal(arguments):
    """Exit status, stdout and stderr of knoll run in this process.

    A refusal comes before any run, so a fresh interpreter adds only its start-up. Warnings are
    written to stderr as an interpreter would print them, so that a warning still fails the
    one-line check. test_merge_names_the_command refuses through python -m knoll.cli."""
    output, errors = io.StringIO(), io.StringIO()
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            try:
                status = cli.main(arguments.split())
            except SystemExit as stop:
                status = stop.code
    for warning in caught:
        errors.write(warnings.formatwarning(warning.message, warning.category, warning.filename,
                                            warning.lineno))
    return status, output.getvalue(), errors.getvalue()


@pytest.mark.parametrize("arguments, says", BAD, ids=[arguments for arguments, _ in BAD])
def test_bad_input(arguments, says):
    before = built()
    status, output, errors = refusal(arguments)
    assert status in (1, 2)
    assert output == ""
    lines = errors.splitlines()
    assert len(lines) == 1 and says in lines[0], errors
    assert built() == before


def test_empty_pair_is_refused():
    # an empty pair is no pair at all, and must not stand for the default corners
    before = built()
    result = knoll(["lib", "--family", "isolation", "--pair", ""])
    assert result.returncode == 1 and result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and 'pair "" is not VPWR in volts, like 1.33' in lines[0], result.stderr
    assert built() == before


def test_merge_names_the_command():
    # knoll lib writes no fragment that merge takes
    result = knoll("merge --family shifters --corner tt_025C_1v37_1v83")
    assert result.stderr.strip().endswith(
        "knoll characterise --family shifters --corner tt_025C_1v37_1v83 writes it")


def options(parser):
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, command in action.choices.items():
                for option, text in options(command):
                    yield f"{name} {option}", text
        elif not isinstance(action, argparse._HelpAction):
            yield "/".join(action.option_strings) or action.dest, action.help


def test_every_option_has_help():
    found = dict(options(cli.parser()))
    assert "characterise --no-cache" in found and "corners family" in found
    assert not [option for option, text in found.items() if not text]


def test_help_gives_ranges():
    text = cli.parser()._subparsers._group_actions[0].choices["characterise"].format_help()
    assert " ".join(text.split()).count(" ".join(family.ranges("shifters").split())) == 1


def test_refine_finds_a_stale_design_before_training(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "design"
    folder.mkdir()
    stale = design.path_of("isolation").read_text().splitlines()
    (folder / "isolation.csv").write_text("\n".join(stale[:-1]) + "\n")
    monkeypatch.setattr(design, "FOLDER", folder)
    monkeypatch.setattr(train, "train", lambda *a, **k: pytest.fail("trained a stale design"))
    assert cli.main(["refine", "--family", "isolation"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("knoll: ") and " is not what " in lines[0], lines


def test_merge_of_one_cell(monkeypatch, capsys):
    # a planted fault characterises one cell, while the family's other fragments are the model's
    merged = []
    monkeypatch.setattr(liberty, "merge", lambda name, corner, cells, **options: merged.append(
        (name, corner, [cell.name for cell in cells], options)) or "merged")
    assert cli.main(["merge", "--family", "isolation", "--cell", "lpflow_inputiso1n_1",
                     "--corner", "tt_025C_1v80"]) == 0
    assert merged == [("isolation", "tt_025C_1v80", ["sky130_fd_sc_hd__lpflow_inputiso1n_1"],
                       {"direct": True})]
    assert cli.main(["merge", "--family", "isolation", "--corner", "tt_025C_1v80"]) == 0
    assert merged[1][2] == family.get("isolation")["cells"]
