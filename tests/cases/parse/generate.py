# run from the project root with ngspice on the path and PDK_ROOT set:
#   python tests/cases/parse/generate.py
import os
import re
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from knoll import cell as cells, decks, family, kit, netlist, run, selftest  # noqa: E402

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ARC = "A_X"
ROWS = 3
# the one step that every edit touches
STEP = 1
FOREIGN = "knoll test: a line that ngspice never prints"


def render():
    """The clean deck: rows at the first three kit grid slews, each with its own grid load."""
    header = kit.read_header()
    cell = cells.load(CELL)
    arc = next(arc for arc in cell.arcs if arc.name == ARC)
    corner = family.corner("isolation", (1.8,))
    slews, loads = kit.read_indices(CELL)
    points = [decks.Point(slews[index], loads[index], corner.supply) for index in range(ROWS)]
    text, _ = decks.render_arc(cell, arc, points, header, netlist.text(cell), corner)
    return text


def edit_step(text, step, pattern, replacement):
    """Replace one line of the .control block of one step; exactly one must match."""
    start = text.index(f"echo step {step}\n")
    end = text.index(f"echo end {step}\n", start)
    block, count = re.subn(pattern, replacement, text[start:end], flags=re.M)
    if count != 1:
        raise SystemExit(f"edit {pattern!r} matched {count} lines of step {step}")
    return text[:start] + block + text[end:]


def simulate(name, text, folder):
    job = run.Job(name, text, decks.ARC_MEASUREMENTS, ROWS)
    outcome = run.simulate(job, base=folder)
    log = Path(outcome.log).read_text()
    # nothing of the temporary run folder may stay in a committed file
    return outcome, log.replace(str(Path(outcome.log).parent), "RUN")


def step_lines(lines, step):
    """Indexes of the lines from 'step N' to 'end N'."""
    start = lines.index(f"step {step}")
    return start, lines.index(f"end {step}", start)


def value_line(lines, step, name):
    start, end = step_lines(lines, step)
    for index in range(start, end):
        if re.match(rf"{name}\s*=", lines[index]):
            return index
    raise SystemExit(f"clean log has no {name} value in step {step}")


def derived(clean):
    """The bad logs made from the clean one by one small edit each."""
    lines = clean.split("\n")
    logs = {}

    edited = list(lines)
    edited.insert(value_line(lines, STEP, "cell_fall") + 1, FOREIGN)
    logs["unparsed"] = edited

    edited = list(lines)
    _, end = step_lines(lines, STEP)
    edited.insert(end + 1, lines[value_line(lines, STEP, "settle_2")])
    logs["outside"] = edited

    edited = list(lines)
    index = value_line(lines, STEP, "cell_fall")
    edited.insert(index + 1, lines[index])
    logs["twice"] = edited

    edited = list(lines)
    del edited[value_line(lines, STEP, "rise_transition")]
    logs["missing"] = edited

    # cut through the middle of a value line of the last step, as a killed run leaves it
    index = value_line(lines, ROWS - 1, "cell_fall")
    logs["truncated"] = lines[:index] + [lines[index][:len(lines[index]) // 2]]

    return {name: "\n".join(edited) for name, edited in logs.items()}


def main():
    clean_deck = render()
    # the self-test's never-crossed bench: step 1 carries a 1 F load
    failed_deck = selftest.never_crossed_job().text
    error_deck = edit_step(clean_deck, STEP, r"^(alterparam cl=.*)$",
                           r"\1\nalterparam no_such_param=1")
    written = {}
    with tempfile.TemporaryDirectory(prefix="knoll-parse-") as folder:
        for name, deck in (("clean", clean_deck), ("failed", failed_deck), ("error", error_deck)):
            outcome, log = simulate(name, deck, folder)
            written[f"{name}.log"] = log
            written[f"{name}.sp"] = deck.replace(os.environ["PDK_ROOT"], "$PDK_ROOT")
            # each real run must fail, or not, the way its log is meant to
            if name == "clean" and outcome.error:
                raise SystemExit(f"clean run failed:\n{outcome.error}")
            if name == "failed" and "FAILED" not in (outcome.error or ""):
                raise SystemExit(f"failed run did not fail on a measurement:\n{outcome.error}")
            if name == "error" and "ngspice error" not in (outcome.error or ""):
                raise SystemExit(f"error run shows no ngspice error:\n{outcome.error}")
    for name, log in derived(written["clean.log"]).items():
        written[f"{name}.log"] = log
    for name, text in sorted(written.items()):
        (HERE / name).write_text(text)
        print(f"wrote {(HERE / name).relative_to(ROOT)}")


if __name__ == "__main__":
    main()
