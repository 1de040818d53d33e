import re

import pytest

from knoll import cell as cell_module
from knoll import batch, decks, family, kit, netlist, run

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
GOOD = {"cell_rise": 1e-10, "cell_fall": 2e-10, "rise_transition": 3e-11, "fall_transition": 4e-11,
        "settle_1": 0.0, "settle_2": 1.8, "settle_3": 0.0, "tran_seconds": 0.5,
        **{name: 1e-15 for name in decks.energy_measurements(cell_module.load(CELL))}}


@pytest.fixture
def queued():
    cell = cell_module.load(CELL)
    corner = family.corner("isolation", (1.8,))
    points = [decks.Point(slew, 0.0005, corner.supply) for slew in (0.01, 0.1224745, 1.5)]
    work = batch.Batch(kit.read_header(), use_cache=False)
    work.add_arc(cell, cell.arcs[0], corner, points, netlist.text(cell), "grid")
    return work, points


def steps(job):
    return [float(value) for value in re.findall(r"^tran \S+ \S+ 0 (\S+)$", job.text, re.M)]


def fake_runs(monkeypatch, answers):
    """Each call of run.run gets the next answer: a function of the jobs that gives outcomes."""
    calls = []

    def fake(jobs, use_cache=True):
        calls.append(list(jobs))
        return answers[len(calls) - 1](jobs)

    monkeypatch.setattr(batch.run, "run", fake)
    return calls


def stalled(jobs, step=1, level=1.8):
    outcomes = []
    for job in jobs:
        partial = [dict(GOOD) for _ in range(job.steps)]
        partial[step] = {"settle_1": 0.0, "settle_2": level}
        outcomes.append(run.Outcome(job.name, None, "stalled", "deck.log", 1.0, partial=partial,
                                    meta=job.meta, stalled={step}))
    return outcomes


def clean(jobs):
    return [run.Outcome(job.name, [dict(GOOD) for _ in range(job.steps)], None, "deck.log", 1.0,
                        meta=job.meta) for job in jobs]


def test_stalled_row_runs_again_at_a_smaller_step(monkeypatch, queued):
    work, points = queued
    calls = fake_runs(monkeypatch, [stalled, clean])
    values = work.run()

    assert len(calls) == 2
    first, retry = calls[0][0], calls[1][0]
    assert retry.steps == 1
    assert steps(retry) == [pytest.approx(steps(first)[1] * batch.RETRY_STEP, rel=1e-3)]
    assert set(values) == {(CELL, "A_X", point) for point in points}
    assert work.step_scale == 1.0


def test_second_stall_is_an_error(monkeypatch, queued):
    work, _ = queued
    fake_runs(monkeypatch, [stalled, lambda jobs: stalled(jobs, step=0)])
    with pytest.raises(batch.CharacterisationError, match="stalled"):
        work.run()


def test_stall_with_a_wrong_level_is_no_retry(monkeypatch, queued):
    work, _ = queued
    calls = fake_runs(monkeypatch, [lambda jobs: stalled(jobs, level=0.0)])
    with pytest.raises(batch.CharacterisationError, match="settled level of X before the second edge is 0.00 V"):
        work.run()
    assert len(calls) == 1


def test_other_error_is_no_retry(monkeypatch, queued):
    work, _ = queued

    def broken(jobs):
        outcomes = stalled(jobs)
        for outcome in outcomes:
            outcome.stalled = set()
            outcome.error = "line 7, step 1: unparsed line"
        return outcomes

    calls = fake_runs(monkeypatch, [broken])
    with pytest.raises(batch.CharacterisationError, match="unparsed line"):
        work.run()
    assert len(calls) == 1


def test_second_call_for_one_arc_keeps_both(monkeypatch, queued):
    work, points = queued
    cell = cell_module.load(CELL)
    corner = family.corner("isolation", (1.8,))
    more = [decks.Point(slew, 0.0242979, corner.supply) for slew in (0.05, 0.7)]
    work.add_arc(cell, cell.arcs[0], corner, more, netlist.text(cell), "grid")
    names = [job.name for job in work.jobs]
    assert len(names) == len(set(names))

    fake_runs(monkeypatch, [clean])
    values = work.run()
    assert {key[2] for key in values} == set(points + more)
