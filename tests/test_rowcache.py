import io
import os
import shutil

import pytest

from knoll import batch, cache, cell, decks, family, kit, netlist, run, selftest, toggle

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
GOOD = {"cell_rise": 1e-10, "cell_fall": 2e-10, "rise_transition": 3e-11, "fall_transition": 4e-11,
        "settle_1": 0.0, "settle_2": 1.8, "settle_3": 0.0, "tran_seconds": 0.5,
        **{name: 1e-15 for name in decks.energy_measurements(cell.load(CELL))}}
# the cheapest rows of the kit grid, and one more beside them
CHEAP = ((0.01, 0.0005), (0.0230506, 0.0005), (0.01, 0.00132014))


@pytest.fixture(scope="module")
def isolation():
    target = cell.load(CELL)
    arc = next(arc for arc in target.arcs if arc.name == "A_X")
    return target, arc, family.corner("isolation", [1.8]), kit.read_header(), netlist.text(target)


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "BUILD", tmp_path / "cache")
    monkeypatch.setattr(run, "RUN_DIR", tmp_path / "run")
    return tmp_path / "cache"


@pytest.fixture
def counted(tmp_path, monkeypatch):
    """ngspice behind a wrapper that logs the arguments of each run and the steps of its deck."""
    real = shutil.which("ngspice")
    assert real, "precondition: ngspice is on PATH"
    # the version line is read once per process, so it is read before the runs are counted
    cache.ngspice_version()
    log = tmp_path / "ngspice.log"
    folder = tmp_path / "bin"
    folder.mkdir()
    wrapper = folder / "ngspice"
    wrapper.write_text("#!/bin/sh\n"
                       'for argument in "$@"; do deck="$argument"; done\n'
                       'steps=$(grep -c "^echo step" "$deck" 2>/dev/null)\n'
                       f'echo "$* | $steps" >> "{log}"\n'
                       f'exec "{real}" "$@"\n')
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return log


# at module level, so that a worker can take it and say why it failed
def refuse(*arguments, **options):
    raise AssertionError("a cached toggle row was simulated again")


def points(corner, pairs=CHEAP):
    return [decks.Point(slew, load, corner.supply) for slew, load in pairs]


def block(text, step):
    """The lines of one step of a deck, without its markers."""
    start = text.index(f"echo step {step}\n") + len(f"echo step {step}\n")
    return text[start:text.index(f"echo end {step}\n", start)]


def row_keys(work):
    return {row: row_key for job in work.jobs
            for row, row_key in zip(work.rows[job.name], job.row_keys)}


def runs(log):
    """Steps of the deck of each ngspice run."""
    if not log.is_file():
        return []
    return [int(line.rsplit("|", 1)[1]) for line in log.read_text().splitlines()]


def stored(folder):
    return {path.stem for path in folder.glob("*.json")} if folder.is_dir() else set()


def clean(jobs, use_cache=True):
    return [run.Outcome(job.name, [dict(GOOD) for _ in range(job.steps)], None, "deck.log", 1.0,
                        meta=job.meta) for job in jobs]


def test_row_renders_alone(isolation, fresh_cache, monkeypatch):
    target, arc, corner, header, text = isolation
    first, row, last, other = points(corner, ((0.01, 0.0005), (0.0531329, 0.00348554),
                                              (1.5, 0.169383), (0.122474, 0.0005)))

    def rendered(rows):
        return decks.render_arc(target, arc, rows, header, text, corner)[0]

    alone = rendered([row])
    assert block(rendered([first, row, last]), 1) == block(alone, 0)
    assert block(rendered([row, other]), 0) == block(alone, 0)

    # the same key whichever batch the row is added in
    monkeypatch.setenv("KNOLL_JOBS", "1")
    keys = []
    for rows in ([first, row, last], [row, other]):
        work = batch.Batch(header)
        work.add_arc(target, arc, corner, rows, text, "grid")
        keys.append(row_keys(work)[row])
    assert keys == [cache.key(alone, decks.models_path(), corner.process)] * 2


def test_added_row_runs_alone(isolation, fresh_cache, counted, monkeypatch):
    target, arc, corner, header, text = isolation
    rows = points(corner)

    def characterise(chosen):
        work = batch.Batch(header)
        work.add_arc(target, arc, corner, chosen, text, "grid")
        return work.run()

    monkeypatch.setenv("KNOLL_JOBS", "2")
    assert len(characterise(rows[:2])) == 2
    assert runs(counted) == [2]

    values = characterise(rows)
    assert runs(counted) == [2, 1]
    assert set(values) == {(target.name, arc.name, row) for row in rows}

    # decks are chunked by the worker count, rows are not
    monkeypatch.setenv("KNOLL_JOBS", "1")
    assert characterise(rows) == values
    assert runs(counted) == [2, 1]


def test_toggle_rows_come_back_from_the_cache(isolation, fresh_cache, counted, monkeypatch):
    target, _, corner, header, _ = isolation
    slews = (0.01, 0.0230506, 0.0531329)

    def toggles(chosen):
        return toggle.run_toggles([(target, "A", {"SLEEP": 1}, corner, list(chosen))], header)

    monkeypatch.setenv("KNOLL_JOBS", "1")
    first = toggles(slews[:2])
    assert runs(counted) == [2]
    assert len(stored(fresh_cache)) == 2

    with monkeypatch.context() as patch:
        patch.setattr(run, "simulate", refuse)
        assert toggles(slews[:2]) == first
    assert runs(counted) == [2]

    values = toggles(slews)
    assert runs(counted) == [2, 1]
    assert set(values) == {(target.name, "A", corner.supply, slew) for slew in slews}
    assert {key: values[key] for key in first} == first


def test_failed_deck_stores_nothing(fresh_cache):
    job = selftest.never_crossed_job()
    job.row_keys = [f"{step:064x}" for step in range(job.steps)]
    outcome, = run.run([job], progress=io.StringIO())
    assert outcome.failed, outcome.error
    assert not stored(fresh_cache)


def test_stalled_deck_stores_its_sound_rows(isolation, fresh_cache, monkeypatch):
    target, arc, corner, header, text = isolation
    rows = points(corner)
    calls = []

    # step 1 stalls, and step 2 ends 50 mV off its rail
    def stalled_then_clean(jobs, use_cache=True):
        calls.append(jobs)
        if len(calls) > 1:
            return clean(jobs)
        partial = [dict(GOOD), {"settle_1": 0.0, "settle_2": 1.8}, dict(GOOD, settle_3=0.05)]
        return [run.Outcome(jobs[0].name, None, "stalled", "deck.log", 1.0, partial=partial,
                            meta=jobs[0].meta, stalled={1})]

    monkeypatch.setenv("KNOLL_JOBS", "1")
    monkeypatch.setattr(batch.run, "run", stalled_then_clean)
    work = batch.Batch(header)
    work.add_arc(target, arc, corner, rows, text, "grid")
    first = work.jobs[0]
    assert len(work.run()) == 3
    assert stored(fresh_cache) == {first.row_keys[0]}

    # the stalled row is keyed at its retry step, and once cached there it is not run again
    smaller = batch.Batch(header, step_scale=batch.RETRY_STEP)
    retry_key = smaller.row_key(target, arc, corner, rows[1], text, batch.RETRY_STEP)
    assert calls[1][0].row_keys == [retry_key]
    cache.store(retry_key, "retry", [dict(GOOD)])
    again = batch.Batch(header)
    again.add_arc(target, arc, corner, rows[:2], text, "grid")
    assert not again.jobs
    assert len(again.run()) == 2


def test_without_cache_nothing_is_looked_up_or_stored(isolation, fresh_cache, monkeypatch):
    target, arc, corner, header, text = isolation

    def refuse(*arguments, **keywords):
        raise AssertionError("the cache was used")

    monkeypatch.setattr(cache, "load", refuse)
    monkeypatch.setattr(cache, "store", refuse)
    work = batch.Batch(header, use_cache=False)
    work.add_arc(target, arc, corner, points(corner)[:1], text, "grid")
    assert work.jobs[0].row_keys is None
    assert len(work.run()) == 1
    assert not fresh_cache.exists()


def test_models_digest_once_per_run(isolation, fresh_cache, monkeypatch):
    target, arc, corner, header, text = isolation
    digests = []
    real = cache.models_digest

    def counted_digest(*arguments):
        digests.append(arguments)
        return real(*arguments)

    monkeypatch.setattr(cache, "models_digest", counted_digest)
    monkeypatch.setattr(batch.run, "run", clean)
    work = batch.Batch(header)
    for count in (1, 2):
        work.add_arc(target, arc, corner, points(corner), text, "grid")
        work.run()
        assert len(digests) == count
