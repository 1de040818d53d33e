import re
from pathlib import Path

from knoll import run, selftest

STEP = selftest.NEVER_STEP
# the fault entry of tests/faults/parser_stale_value.patch looks for this phrase; it is kept here,
# out of the test's own source, so that a traceback of any other failure cannot show it
STALE = "stale value after FAILED"


def failed_names(log):
    """Names of the measurements that ngspice reports as failed in the step."""
    lines = log.splitlines()
    start = lines.index(f"step {STEP}")
    end = lines.index(f"end {STEP}", start)
    return sorted(set(re.findall(r"^Error: measure\s+(\w+)\s.*out of interval$",
                                 "\n".join(lines[start:end]), flags=re.M)))


def test_failed_measurement_is_not_a_number(tmp_path):
    # the self-test's never-crossed bench, run alone
    outcome = run.simulate(selftest.never_crossed_job(), base=tmp_path)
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
