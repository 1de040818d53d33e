from pathlib import Path

import pytest

from knoll import cell as cells, decks, family
from knoll.parse import ParseError, Problem, parse

CASES = Path(__file__).parent / "cases" / "parse"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
NAMES = decks.ARC_MEASUREMENTS
CPU = decks.CPU
STEPS = 3
CROSSINGS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def text(name):
    return (CASES / name).read_text()


def lines(name):
    return text(name).splitlines()


def number_of(name, wanted, start=1):
    """1-based number of the first line from start on whose stripped text starts with wanted."""
    for number, line in enumerate(lines(name), start=1):
        if number >= start and line.strip().startswith(wanted):
            return number
    raise AssertionError(f"{name} has no line starting with {wanted!r}")


def failure(name, steps=STEPS):
    with pytest.raises(ParseError) as caught:
        parse(text(name), NAMES, steps, deck=name)
    return caught.value


def only(error, reason):
    found = [problem for problem in error.problems if problem.reason == reason]
    assert len(found) == 1, error.problems
    return found[0]


def assert_named(error, problem):
    """The message names the deck, the step and the line."""
    message = str(error)
    assert message.startswith(f"{error.deck}: ")
    where = f"step {problem.step}" if problem.step is not None else "outside any step"
    assert f"line {problem.line}, {where}: {problem.reason}" in message


def without_cpu(record):
    return {name: value for name, value in record.items() if name != CPU}


def clean_records():
    return parse(text("clean.log"), NAMES, STEPS, deck="clean.log")


def test_clean_log():
    records = clean_records()
    assert len(records) == STEPS
    cell = cells.load(ISOLATION)
    arc = next(arc for arc in cell.arcs if arc.name == "A_X")
    supply = family.corner("isolation", (1.8,)).supply
    levels = decks.expected_levels(cell, arc, supply)
    for record in records:
        assert set(record) == set(NAMES)
        for name in CROSSINGS:
            # seconds: a positive delay or transition well under a nanosecond for these loads
            assert 1e-12 < record[name] < 1e-9, (name, record[name])
        for index, want in enumerate(levels, start=1):
            assert record[f"settle_{index}"] == pytest.approx(want, abs=0.01)
    # larger slews and loads in later rows: every delay and transition grows
    for name in CROSSINGS:
        assert records[0][name] < records[1][name] < records[2][name]


def test_failed_pair_is_one_record():
    name = "failed.log"
    error = failure(name)
    pairs = [number for number, line in enumerate(lines(name), start=1)
             if line.startswith("Error: measure") and "out of interval" in line]
    failed_lines = [line for line in lines(name) if line.rstrip().endswith("failed!")]
    assert len(pairs) == len(failed_lines) == 4
    # one FAILED problem for each Error / failed! pair, on the Error line, and nothing else
    assert [problem.reason for problem in error.problems] == ["FAILED"] * 4
    assert [problem.line for problem in error.failed] == pairs
    assert {problem.step for problem in error.failed} == {1}
    for problem in error.failed:
        assert " / .meas tran " in problem.text and problem.text.endswith("failed!")
        assert_named(error, problem)
    assert "FAILED" in str(error)

    # the steps around it parsed, and the failed step holds no value for what failed
    clean = clean_records()
    assert len(error.records) == STEPS
    # a separate run, so only the CPU time of its rows may differ
    assert without_cpu(error.records[0]) == without_cpu(clean[0])
    assert set(error.records[1]) == {"settle_1", "settle_2", "settle_3", CPU}
    assert set(error.records[2]) == set(NAMES)


def test_other_ngspice_error():
    name = "error.log"
    error = failure(name)
    problem = only(error, "ngspice error")
    assert problem.step == 1
    assert problem.line == number_of(name, "Error: parameter 'no_such_param' not found")
    assert_named(error, problem)
    assert not error.failed
    assert [set(record) == set(NAMES) for record in error.records] == [True] * STEPS


@pytest.mark.parametrize("name, reason, step, line", [
    ("unparsed.log", "unparsed line", 1, "knoll test: a line that ngspice never prints"),
    ("twice.log", "value given twice in a step", 1, None),
    ("missing.log", "no value for rise_transition", 1, "end 1"),
    ("outside.log", "value outside a step, after step 1", None, None),
])
def test_edited_log(name, reason, step, line):
    error = failure(name)
    assert len(error.problems) == 1, error.problems
    problem = error.problems[0]
    assert problem.reason == reason
    assert problem.step == step
    if name == "twice.log":
        first = number_of(name, "cell_fall", start=number_of(name, "step 1"))
        assert lines(name)[first] == lines(name)[first - 1]
        assert problem.line == first + 1
    elif name == "outside.log":
        assert problem.line == number_of(name, "end 1") + 1
        assert problem.text.startswith("settle_2")
    else:
        assert problem.line == number_of(name, line, start=number_of(name, "step 1"))
    assert_named(error, problem)
    # the steps that parsed are on the error
    clean = clean_records()
    assert error.records[0] == clean[0] and error.records[2] == clean[2]


def test_truncated_log():
    name = "truncated.log"
    error = failure(name)
    last = len(lines(name))
    problem = only(error, "log ends inside step 2")
    assert (problem.step, problem.line) == (2, last)
    assert_named(error, problem)
    assert only(error, "log ends before ngspice finished").line == last
    clean = clean_records()
    assert error.records[:2] == clean[:2]


# synthetic logs for cases that no real run gives

def synthetic(steps, extra=None):
    """A log of clean steps; extra maps a step to lines put before its values."""
    out = ["Note: Compatibility modes selected: hs a", ""]
    for step in range(steps):
        out += [f"step {step}", "  Measurements for Transient Analysis", ""]
        out += (extra or {}).get(step, [])
        out += [f"{name:<20}=  {1e-11 * (index + 1):e}" for index, name in enumerate(NAMES)
                if name != CPU]
        out += ["", f"Transient analysis time = {0.1 * (step + 1):.3f}", f"end {step}"]
    return "\n".join(out + ["ngspice-45 done", ""])


def test_synthetic_log_is_clean():
    records = parse(synthetic(STEPS), NAMES, STEPS)
    assert len(records) == STEPS and all(set(record) == set(NAMES) for record in records)


def test_row_cpu_time():
    records = parse(synthetic(STEPS), NAMES, STEPS)
    assert [record[CPU] for record in records] == [pytest.approx(0.1), pytest.approx(0.2),
                                                   pytest.approx(0.3)]


@pytest.mark.parametrize("edit, reasons", [
    (lambda log: log.replace("Transient analysis time = 0.200\n", ""),
     ["no value for tran_seconds"]),
    (lambda log: log.replace("Transient analysis time = 0.200\n",
                             "Transient analysis time = 0.200\nTransient analysis time = 0.200\n"),
     ["value given twice in a step"]),
    (lambda log: log.replace("end 1\n", "end 1\nTransient analysis time = 0.200\n"),
     ["value outside a step, after step 1"]),
    (lambda log: log.replace("Transient analysis time = 0.200", "Transient analysis time = 0.2x"),
     ["unparsed line", "no value for tran_seconds"]),
])
def test_row_cpu_time_strict(edit, reasons):
    log = edit(synthetic(STEPS))
    assert log != synthetic(STEPS)
    with pytest.raises(ParseError) as caught:
        parse(log, NAMES, STEPS, deck="cpu.sp")
    assert [problem.reason for problem in caught.value.problems] == reasons


def test_failed_record_names_its_measurement():
    error = failure("failed.log")
    assert sorted((problem.step, problem.measurement) for problem in error.failed) == [
        (1, name) for name in sorted(CROSSINGS)]


def test_lone_error_line_is_an_ngspice_error():
    lone = "Error: measure  cell_rise  trig(TARG) : out of interval"
    with pytest.raises(ParseError) as caught:
        parse(synthetic(STEPS, {1: [lone]}), NAMES, STEPS, deck="lone.sp")
    error = caught.value
    assert [problem.reason for problem in error.problems] == ["ngspice error"]
    assert not error.failed
    problem = error.problems[0]
    assert problem.step == 1 and problem.text == lone
    assert problem.line == synthetic(STEPS, {1: [lone]}).splitlines().index(lone) + 1
    assert_named(error, problem)


def test_lone_error_line_at_the_end():
    lone = "Error: measure  cell_rise  trig(TARG) : out of interval"
    # the run stopped right after the Error line, so no failed! line can follow it
    log = synthetic(STEPS).replace("ngspice-45 done\n", lone + "\n")
    with pytest.raises(ParseError) as caught:
        parse(log, NAMES, STEPS, deck="end.sp")
    error = caught.value
    assert [problem.reason for problem in error.problems] == [
        "ngspice error", "log ends before ngspice finished"]
    assert error.problems[0].line == len(log.splitlines())


LONE_FAILED = " .meas tran cell_rise trig v(a) val=0.9 rise=1 failed!"


def test_lone_failed_line_in_a_step():
    log = synthetic(STEPS, {1: [LONE_FAILED]})
    with pytest.raises(ParseError) as caught:
        parse(log, NAMES, STEPS, deck="lone.sp")
    error = caught.value
    assert [problem.reason for problem in error.problems] == ["FAILED"]
    assert [(problem.step, problem.measurement) for problem in error.failed] == [(1, "cell_rise")]
    assert error.failed[0].line == log.splitlines().index(LONE_FAILED) + 1
    assert_named(error, error.failed[0])


def test_lone_failed_line_outside_a_step():
    log = synthetic(STEPS).replace("end 1\n", f"end 1\n{LONE_FAILED}\n")
    with pytest.raises(ParseError) as caught:
        parse(log, NAMES, STEPS, deck="lone.sp")
    error = caught.value
    assert [problem.reason for problem in error.problems] == ["measurement outside a step"]
    assert error.problems[0].step is None
    assert not error.failed


def test_line_cut_at_the_end():
    log = synthetic(STEPS).replace("ngspice-45 done\n", "settle_1 = 4.642606e-0")
    with pytest.raises(ParseError) as caught:
        parse(log, NAMES, STEPS, deck="cut.sp")
    reasons = [problem.reason for problem in caught.value.problems]
    assert reasons[0] == "log cut inside a line"
    assert "log ends before ngspice finished" in reasons


def test_empty_log():
    with pytest.raises(ParseError) as caught:
        parse("", NAMES, STEPS, deck="empty.sp")
    reasons = [problem.reason for problem in caught.value.problems]
    assert f"log holds 0 of {STEPS} steps" in reasons
    assert "log ends before ngspice finished" in reasons
    assert str(caught.value).startswith("empty.sp: ")
    assert caught.value.records == []


def test_one_step_missing():
    with pytest.raises(ParseError) as caught:
        parse(synthetic(STEPS - 1), NAMES, STEPS, deck="short.sp")
    error = caught.value
    problem = only(error, f"log holds {STEPS - 1} of {STEPS} steps")
    assert len(error.problems) == 1
    assert_named(error, problem)
    assert len(error.records) == STEPS - 1


# the message lists eight problems at most

def numbered_problems(count):
    return [Problem(number, 1, f"knoll test: line {number}", "unparsed line")
            for number in range(1, count + 1)]


@pytest.mark.parametrize("count, tail", [(8, ""), (9, "\n  and 1 more")])
def test_message_lists_eight_problems(count, tail):
    problems = numbered_problems(count)
    error = ParseError("many.sp", problems, [])
    shown = "\n  ".join(str(problem) for problem in problems[:8])
    assert str(error) == f"many.sp: {count} problem(s)\n  {shown}{tail}"


# a transient that stalls on a collapsed time step

STALL = ['doAnalyses: TRAN:  Timestep too small; time = 2.55e-09, timestep = 4e-25: '
         'trouble with node "xdut.a_297_47#"', "tran simulation(s) aborted"]


def stalled_log(step, extra=()):
    lines = synthetic(STEPS).splitlines()
    start = lines.index(f"step {step}")
    end = lines.index(f"end {step}")
    lines[start + 1:end] = STALL + list(extra)
    return "\n".join(lines) + "\n"


def test_stalled_step_is_named():
    with pytest.raises(ParseError) as caught:
        parse(stalled_log(1), NAMES, STEPS, deck="stall.sp")
    reasons = [problem.reason for problem in caught.value.problems]
    assert reasons[:2] == ["timestep too small", "analysis aborted"]
    assert reasons[2].startswith("no value for")
    assert caught.value.stalled_steps() == {1}


def test_stall_with_another_problem_is_no_stall():
    failed = [" .meas tran cell_rise trig v(a) val=0.9 rise=1 failed!"]
    with pytest.raises(ParseError) as caught:
        parse(stalled_log(1, failed), NAMES, STEPS, deck="stall.sp")
    assert caught.value.stalled_steps() == set()


def test_stall_with_a_problem_in_another_step_is_no_stall():
    log = stalled_log(1).replace("end 2\n", "knoll test: a foreign line\nend 2\n")
    with pytest.raises(ParseError) as caught:
        parse(log, NAMES, STEPS, deck="stall.sp")
    assert caught.value.stalled_steps() == set()
