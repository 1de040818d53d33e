import math
import os
import stat

import pytest

from knoll import batch, decks, run, selftest
from knoll import cell as cell_module

TAU = selftest.TAU
ENERGY = selftest.CAPACITANCE * selftest.VOLTS ** 2
START, STOP = selftest.energy_window()
# a 1 uW standing load over the window
STANDING = 1e-6 * (STOP - START)
EXACT = {"delay": math.log(2) * TAU, "rise": math.log(9) * TAU, "e_source": ENERGY,
         "e_source_quiet": 0.0, "e_resistor": ENERGY / 2, "e_resistor_quiet": 0.0,
         "e_standing": STANDING, "e_standing_quiet": 1e-6, decks.CPU: 0.1}
FIGURES = ("delay", "rise", "e_source", "e_resistor")


def verdicts(checks):
    return [check.ok for check in checks]


# RC figures, each to 0.1%

def test_rc_exact_answers_pass():
    checks = selftest.rc_checks(dict(EXACT))
    assert verdicts(checks) == [True] * 5
    assert [check.expected for check in checks[:4]] == pytest.approx(
        [6.931472e-7, 2.197225e-6, 1e-9, 5e-10], rel=1e-6)
    assert checks[4].measured == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("figure", range(4))
@pytest.mark.parametrize("offset, ok", [(0.0011, False), (-0.0011, False),
                                        (0.0009, True), (-0.0009, True)])
def test_rc_figure_limit(figure, offset, ok):
    record = dict(EXACT)
    record[FIGURES[figure]] *= 1 + offset
    checks = selftest.rc_checks(record)
    assert checks[figure].ok is ok
    assert checks[figure].error_pct == pytest.approx(100 * offset, rel=1e-6)
    # the other figures are untouched
    assert verdicts(checks[:figure] + checks[figure + 1:]) == [True] * 4


def test_rc_energy_less_quiet_power():
    # 1 uW of quiet power over the window is 50 pJ, which must come off both energies
    record = dict(EXACT, e_source=ENERGY + STANDING, e_source_quiet=1e-6,
                  e_resistor=ENERGY / 2 + STANDING, e_resistor_quiet=1e-6)
    assert verdicts(selftest.rc_checks(record)) == [True] * 5
    record["e_source_quiet"] = 0.0
    assert verdicts(selftest.rc_checks(record)) == [True, True, False, True, True]


@pytest.mark.parametrize("quiet, ok", [
    (1e-6, True),
    (0.0, False),                                   # the quiet power not taken off
    (-1e-6, False),                                 # taken off with the wrong sign
    (1e-6 + 1.001e-12 / (STOP - START), False),     # just past 0.1% of C V^2
    (1e-6 + 0.999e-12 / (STOP - START), True),
    (1e-6 - 1.001e-12 / (STOP - START), False),
    (1e-6 - 0.999e-12 / (STOP - START), True),
])
def test_standing_load_limit(quiet, ok):
    checks = selftest.rc_checks(dict(EXACT, e_standing_quiet=quiet))
    assert verdicts(checks) == [True] * 4 + [ok]


def test_window_energy():
    assert decks.window_energy({"e": 3.0, "e_quiet": 0.5}, "e", 1.0, 3.0) == pytest.approx(2.0)
    assert decks.window_energy({"e": 3.0, "e_quiet": -0.5}, "e", 1.0, 3.0) == pytest.approx(4.0)


# glitch bench

def glitch(first, named=math.log(2) * TAU):
    return {"first": first, "named": named, "glitch_peak": 0.79, decks.CPU: 0.1}


def test_glitch_first_crossing_must_be_negative():
    assert verdicts(selftest.glitch_checks(glitch(-17.7e-6))) == [True, True]
    # the glitch no longer reaching the threshold leaves the first crossing on the edge
    assert verdicts(selftest.glitch_checks(glitch(math.log(2) * TAU))) == [False, True]


@pytest.mark.parametrize("offset, ok", [(0.0011, False), (-0.0011, False),
                                        (0.0009, True), (-0.0009, True)])
def test_glitch_named_limit(offset, ok):
    checks = selftest.glitch_checks(glitch(-17.7e-6, math.log(2) * TAU * (1 + offset)))
    assert verdicts(checks) == [True, ok]


# never-crossed bench

EXPECTED_FAILED = [(selftest.NEVER_STEP, name) for name in batch.QUANTITIES]


FULL = {name: 1e-10 for name in decks.arc_measurements(cell_module.load(selftest.NEVER_CELL))}
LEVELS = {name: 0.0 for name in ("settle_1", "settle_2", "settle_3", decks.CPU)}


def never(error, failed, others=(), partial=None):
    problems = [(step, "FAILED", name) for step, name in failed] + list(others)
    records = partial if partial is not None else [dict(FULL), dict(LEVELS), dict(FULL)]
    return run.Outcome("never_crossed", None, error, "never.log", 1.0, partial=records,
                       problems=problems)


@pytest.mark.parametrize("error, failed, others, partial, ok", [
    ("FAILED", EXPECTED_FAILED, (), None, True),
    (None, [], (), None, False),
    ("FAILED", EXPECTED_FAILED[1:], (), None, False),
    ("FAILED", [(0, name) for name in batch.QUANTITIES], (), None, False),
    ("FAILED", EXPECTED_FAILED + [(2, "cell_rise")], (), None, False),
    ("FAILED", EXPECTED_FAILED + EXPECTED_FAILED[:1], (), None, False),
    ("unparsed line", [], [(1, "unparsed line", None)], None, False),
    # the right FAILED records beside any other problem, or a row that lost its values
    ("FAILED", EXPECTED_FAILED, [(0, "unparsed line", None)], None, False),
    ("FAILED", EXPECTED_FAILED, [(2, "log holds 2 of 3 steps", None)],
     [dict(FULL), dict(LEVELS)], False),
    ("FAILED", EXPECTED_FAILED, (), [dict(FULL), dict(LEVELS), dict(LEVELS)], False),
    ("FAILED", EXPECTED_FAILED, (), [dict(FULL), dict(LEVELS, cell_rise=1e-10), dict(FULL)], False),
])
def test_never_crossed_checks(error, failed, others, partial, ok):
    assert verdicts(selftest.never_crossed_checks(never(error, failed, others, partial))) == [ok]


def test_failed_deck_is_a_failed_check():
    outcome = run.Outcome("selftest_rc", None, "rc.sp: 1 problem(s)", "rc.log", 0.0)
    checks = selftest.judge(outcome, selftest.rc_checks)
    assert verdicts(checks) == [False]
    assert checks[0].note == "rc.sp: 1 problem(s)"


# real runs, and logs that are missing or garbled

def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_benches_pass_in_ngspice(tmp_path):
    for job, checks in ((selftest.rc_job(), selftest.rc_checks),
                        (selftest.glitch_job(), selftest.glitch_checks)):
        outcome = run.simulate(job, base=tmp_path)
        assert outcome.error is None, outcome.error
        found = selftest.judge(outcome, checks)
        assert verdicts(found) == [True] * len(found), found


def test_glitch_that_misses_the_threshold_fails(tmp_path, monkeypatch):
    # 0.5 mA lifts the output to about 0.2 V, under the 0.5 V threshold
    monkeypatch.setattr(selftest, "GLITCH", dict(selftest.GLITCH, current="0.5m"))
    outcome = run.simulate(selftest.glitch_job(), base=tmp_path)
    checks = selftest.judge(outcome, selftest.glitch_checks)
    assert verdicts(checks) == [False, True]
    assert checks[0].measured == pytest.approx(checks[1].measured, rel=1e-3)


def test_missing_log_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    tools = fake_ngspice(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    outcome = run.simulate(selftest.rc_job(), base=tmp_path / "run")
    assert outcome.error and "log holds 0 of 1 steps" in outcome.error
    assert verdicts(selftest.judge(outcome, selftest.rc_checks)) == [False]


def test_garbled_log_fails(tmp_path, monkeypatch):
    clean = run.simulate(selftest.rc_job(), base=tmp_path / "clean")
    assert clean.error is None, clean.error
    text = open(clean.log).read()
    line = next(line for line in text.splitlines() if line.startswith("delay "))
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace(line, line.replace("e-07", "e-0?7")))

    (tmp_path / "bin").mkdir()
    tools = fake_ngspice(tmp_path / "bin", f'cp "{garbled}" "$3"\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    outcome = run.simulate(selftest.rc_job(), base=tmp_path / "run")
    assert outcome.error and "unparsed line" in outcome.error and "no value for delay" in outcome.error
    assert verdicts(selftest.judge(outcome, selftest.rc_checks)) == [False]


def test_never_crossed_in_ngspice():
    outcome, = run.run([selftest.never_crossed_job()], use_cache=False)
    checks = selftest.never_crossed_checks(outcome)
    assert verdicts(checks) == [True], checks
