import functools
import io

import pytest

from knoll import cell as cell_module
from knoll import batch, decks, family, kit, netlist, run, selftest

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
GOOD = {"cell_rise": 1e-10, "cell_fall": 2e-10, "rise_transition": 3e-11, "fall_transition": 4e-11,
        "settle_1": 0.0, "settle_2": 1.8, "settle_3": 0.0, "tran_seconds": 0.5,
        **{name: 1e-15 for name in decks.energy_measurements(cell_module.load(CELL))}}
NEVER_FAILED = [(selftest.NEVER_STEP, "FAILED", name) for name in batch.QUANTITIES]


# stand-ins for simulate, at module level so that the pool can send them to its workers

def answer(job, base=None):
    return job.meta["answer"]


def stall_once(job, base=None):
    """Step 1 of a first deck stalls, with its levels as given in the deck's meta; a retry is clean."""
    if "retry" in job.name:
        return run.Outcome(job.name, [dict(GOOD) for _ in range(job.steps)], None, "deck.log", 1.0,
                           meta=job.meta)
    partial = [dict(GOOD) for _ in range(job.steps)]
    partial[1] = {"settle_1": 0.0, "settle_2": job.meta.get("level", 1.8)}
    return run.Outcome(job.name, None, "stalled", "deck.log", 1.0, partial=partial, meta=job.meta,
                       stalled={1}, problems=[(1, "timestep too small", None)])


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setenv("KNOLL_JOBS", "1")

    def use(function):
        monkeypatch.setattr(run, "simulate", function)
    return use


def progress_of(jobs):
    """The progress line of each job of one run."""
    out = io.StringIO()
    run.run(jobs, use_cache=False, progress=out)
    lines = out.getvalue().splitlines()
    assert len(lines) == len(jobs)
    return {line.split(": ", 1)[0].split("] ", 1)[1]: line for line in lines}


def never_crossed(error, problems, records=None, partial=None):
    job = selftest.never_crossed_job()
    outcome = run.Outcome(job.name, records, error, "never.log", 1.0, partial=partial,
                          problems=problems)
    job.meta = {"answer": outcome}
    return job, outcome


def test_never_crossed_deck_fails_as_meant(stand_in):
    stand_in(answer)
    full = {name: 1e-10 for name in decks.arc_measurements(cell_module.load(selftest.NEVER_CELL))}
    levels = {name: 0.0 for name in ("settle_1", "settle_2", "settle_3", decks.CPU)}
    job, outcome = never_crossed("4 problem(s)", NEVER_FAILED, partial=[full, levels, full])
    assert job.meant_to_fail

    line = progress_of([job])[job.name]
    assert line.endswith(", failed as the bench intends"), line
    assert "FAILED" not in line
    assert [check.ok for check in selftest.never_crossed_checks(outcome)] == [True]


def test_never_crossed_deck_that_passes_is_named(stand_in):
    stand_in(answer)
    job, outcome = never_crossed(None, [], records=[dict(GOOD)] * selftest.NEVER_ROWS)

    line = progress_of([job])[job.name]
    assert line.endswith(", no error, though the bench means it to fail"), line
    # the self-test still reports it
    check, = selftest.never_crossed_checks(outcome)
    assert not check.ok and check.note == "the deck came back without an error"


def test_other_failures_are_failed(stand_in):
    stand_in(answer)
    never, _ = never_crossed("2 problem(s)", NEVER_FAILED[:1] + [(0, "unparsed line", None)])
    plain = run.Job("plain", "", decks.ARC_MEASUREMENTS, 1)
    plain.meta = {"answer": run.Outcome("plain", None, "1 problem(s)", "plain.log", 1.0,
                                        problems=[(0, "unparsed line", None)])}
    clean = run.Job("clean", "", decks.ARC_MEASUREMENTS, 1)
    clean.meta = {"answer": run.Outcome("clean", [dict(GOOD)], None, "clean.log", 1.0)}

    lines = progress_of([never, plain, clean])
    assert lines["never_crossed"].endswith(", FAILED")
    assert lines["plain"].endswith(", FAILED")
    assert lines["clean"].endswith(", ok")


@pytest.fixture
def queued():
    target = cell_module.load(CELL)
    corner = family.corner("isolation", (1.8,))
    points = [decks.Point(slew, 0.0005, corner.supply) for slew in (0.01, 0.1224745, 1.5)]
    work = batch.Batch(kit.read_header(), use_cache=False)
    work.add_arc(target, target.arcs[0], corner, points, netlist.text(target), "grid")
    return work


def batch_progress(monkeypatch):
    out = io.StringIO()
    monkeypatch.setattr(run, "run", functools.partial(run.run, progress=out))
    return out


def test_stalled_deck_names_its_rows(stand_in, monkeypatch, queued, capsys):
    stand_in(stall_once)
    out = batch_progress(monkeypatch)
    name = queued.jobs[0].name
    queued.run()

    first, retry = out.getvalue().splitlines()
    assert first.startswith(f"[1/1] {name}: 3 rows, ")
    assert first.endswith(", step 1 stalled on a collapsed time step"), first
    assert retry.startswith(f"[1/1] {name}retry0: 1 rows, ") and retry.endswith(", ok")
    assert capsys.readouterr().err.splitlines() == [
        f"{name}: 1 stalled row(s) run again at 0.9 of their step (slew 0.122475, load 0.0005 at "
        f"VPWR 1.80)"]


def test_stall_without_a_retry_is_not_promised_one(stand_in, monkeypatch, queued, capsys):
    stand_in(stall_once)
    out = batch_progress(monkeypatch)
    queued.jobs[0].meta["level"] = 0.0
    with pytest.raises(batch.CharacterisationError, match="settled level"):
        queued.run()

    line, = out.getvalue().splitlines()
    assert line.endswith(", step 1 stalled on a collapsed time step"), line
    assert "run again" not in capsys.readouterr().err
