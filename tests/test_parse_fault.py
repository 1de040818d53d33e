import re
from pathlib import Path

from knoll import cell as cells, decks, family, kit, netlist, run

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ROWS = 3
STEP = 1
# the fault entry of tests/faults/parser_stale_value.patch looks for this phrase; it is kept here,
# out of the test's own source, so that a traceback of any other failure cannot show it
STALE = "stale value after FAILED"


def deck_text():
    header = kit.read_header()
    cell = cells.load(ISOLATION)
    arc = next(arc for arc in cell.arcs if arc.name == "A_X")
    corner = family.corner("isolation", (1.8,))
    slews, loads = kit.read_indices(ISOLATION)
    points = [decks.Point(slews[index], loads[index], corner.supply) for index in range(ROWS)]
    text, _ = decks.render_arc(cell, arc, points, header, netlist.text(cell), corner)
    start = text.index(f"echo step {STEP}\n")
    end = text.index(f"echo end {STEP}\n", start)
    # a 1 F load in the middle step, so X never crosses there
    block, count = re.subn(r"^alterparam cl=.*$", "alterparam cl=1", text[start:end], flags=re.M)
    assert count == 1, f"step {STEP} of the rendered deck has {count} 'alterparam cl' lines"
    return text[:start] + block + text[end:]


def failed_names(log):
    """Names of the measurements that ngspice reports as failed in the step."""
    lines = log.splitlines()
    start = lines.index(f"step {STEP}")
    end = lines.index(f"end {STEP}", start)
    return sorted(set(re.findall(r"^Error: measure\s+(\w+)\s.*out of interval$",
                                 "\n".join(lines[start:end]), flags=re.M)))


def test_failed_measurement_is_not_a_number(tmp_path):
    job = run.Job("stale_after_failed", deck_text(), decks.ARC_MEASUREMENTS, ROWS)
    outcome = run.simulate(job, base=tmp_path)
    log = Path(outcome.log).read_text() if Path(outcome.log).is_file() else ""
    names = failed_names(log) if f"end {STEP}" in log else []
    assert names, (f"precondition: ngspice printed no failed measurement in step {STEP} of "
                   f"{outcome.log}; the deck did not run as this test needs")

    # what the run hands back for the failed step: its records, or the partial ones of the error
    records = outcome.records if outcome.records is not None else (outcome.partial or [])
    step = records[STEP] if len(records) > STEP else {}
    numbers = {name: step[name] for name in names if isinstance(step.get(name), (int, float))}
    wrong = []
    if outcome.error is None:
        wrong.append("the deck came back without an error")
    elif "FAILED" not in outcome.error:
        wrong.append(f"its error does not say FAILED: {outcome.error}")
    if numbers:
        earlier = {name: records[STEP - 1].get(name) for name in numbers}
        wrong.append(f"step {STEP} holds numbers {numbers} for them "
                     f"(step {STEP - 1} holds {earlier})")
    assert not wrong, (f"{STALE}: ngspice reported {', '.join(names)} as failed in "
                       f"step {STEP} of {outcome.log}, but " + "; ".join(wrong))
