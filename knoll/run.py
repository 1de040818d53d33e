import multiprocessing
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import cache, parse
from .cell import ROOT
from .files import write_text

RUN_DIR = ROOT / "build" / "run"
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
# a deck is one model load (about 8 s), so it is split only to feed idle workers; at 120 rows a row
# took 6% more CPU time in the two-core CI runs of 2026-12-21, which ate the saving
MAX_ROWS = 60
# the number of this process among the workers of its pool, which names its run folder; a deck
# run outside a pool takes the first
slot = 1


class RunError(Exception):
    pass


class Interrupted(Exception):
    """Ctrl-C or SIGTERM during a run, after its queued decks were cancelled and its workers and
    ngspice runs ended."""

    def __init__(self, message, signal_number=signal.SIGINT):
        super().__init__(message)
        self.signal_number = signal_number


class Terminated(BaseException):
    """SIGTERM, raised in the main thread as Ctrl-C raises KeyboardInterrupt."""


def terminate(signal_number, frame):
    raise Terminated


@dataclass
class Job:
    name: str
    text: str
    expected: tuple
    steps: int
    library: str = ""
    section: str = "tt"
    meta: dict = field(default_factory=dict)
    # keys of an arc deck's rows in step order; such a deck is cached row by row, never whole
    row_keys: list | None = None
    # a bench deck that must fail on FAILED records, such as the self-test's never-crossed row
    meant_to_fail: bool = False


@dataclass
class Outcome:
    name: str
    records: list | None
    error: str | None
    log: str
    seconds: float
    cached: bool = False
    partial: list | None = None
    meta: dict = field(default_factory=dict)
    stalled: set = field(default_factory=set)
    problems: list = field(default_factory=list)  # (step, reason, measurement) of a failed parse

    @property
    def failed(self):
        """(step, measurement) of each FAILED record."""
        return [(step, name) for step, reason, name in self.problems if reason == "FAILED"]


def jobs_count():
    value = os.environ.get("KNOLL_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise RunError(f"KNOLL_JOBS must be a positive count, not {value!r}")
        return int(value)
    return len(os.sched_getaffinity(0)) or 1


def worker_folder(base):
    folder = Path(base) / f"worker-{slot}"
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.is_file():
        write_text(init, SPICEINIT)
    return folder


def _start_worker(started):
    # each worker leads its own process group, so a terminal's Ctrl-C reaches only this process
    os.setpgrp()
    # a forked worker keeps the handler of knoll, which would turn SIGTERM into an exception
    signal.signal(signal.SIGTERM, signal.SIG_DFL)

    # every run reuses the folders worker-1 to worker-N, so build/run/ holds one folder a worker
    # and a failed deck's log stays until a deck of the same name runs there again
    global slot
    with started.get_lock():
        started.value += 1
        slot = started.value


def simulate(job, base=None):
    """Run one deck in this worker's folder and parse its log; no exception crosses back."""
    folder = worker_folder(base or RUN_DIR)
    deck = folder / f"{job.name}.sp"
    log = folder / f"{job.name}.log"
    write_text(deck, job.text)
    if log.exists():
        log.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = _child_seconds()
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                                capture_output=True, text=True, env=environment)
    except OSError as error:
        return Outcome(job.name, None, f"{deck}: ngspice cannot be run: {error}", str(log), 0.0)
    seconds = _child_seconds() - before
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.stderr.strip():
        text += "".join(f"\nstderr: {line}" for line in result.stderr.strip().splitlines())
    try:
        records = parse.parse(text, job.expected, job.steps, deck=str(deck))
    except parse.ParseError as error:
        return Outcome(job.name, None, str(error), str(log), seconds, partial=error.records,
                       meta=job.meta, stalled=error.stalled_steps(),
                       problems=[(problem.step, problem.reason, problem.measurement)
                                 for problem in error.problems])
    if result.returncode != 0:
        return Outcome(job.name, None, f"{deck}: ngspice exited with {result.returncode}",
                       str(log), seconds, partial=records, meta=job.meta)
    return Outcome(job.name, records, None, str(log), seconds, meta=job.meta)


def _child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def run(jobs, use_cache=True, progress=sys.stderr):
    """Run every job; returns outcomes in job order. Only clean decks are cached.

    A job with row keys is not looked up; each step of its clean deck is stored under its
    row's key, and its rows are looked up by the caller."""
    outcomes = {}
    todo = []
    for job in jobs:
        if job.row_keys is not None and len(job.row_keys) != job.steps:
            raise RunError(f"{job.name}: {len(job.row_keys)} row keys for {job.steps} rows")
        if job.row_keys is not None or not use_cache:
            todo.append((job, None))
            continue
        deck_key = cache.key(job.text, job.library, job.section)
        records = cache.load(deck_key)
        if records is not None and len(records) == job.steps:
            outcomes[job.name] = Outcome(job.name, records, None, "", 0.0, cached=True, meta=job.meta)
        else:
            todo.append((job, deck_key))
    if not todo:
        return [outcomes[job.name] for job in jobs]

    started = multiprocessing.Value("i", 0)
    executor = ProcessPoolExecutor(max_workers=jobs_count(), initializer=_start_worker,
                                   initargs=(started,))
    futures = {}
    stored = 0
    try:
        for job, deck_key in todo:
            futures[executor.submit(simulate, job)] = (job, deck_key)
        finished = len(outcomes)
        for future in as_completed(futures):
            job, deck_key = futures[future]
            outcome = future.result()
            outcomes[job.name] = outcome
            finished += 1
            # stored before the progress line, so that a deck reported ok is in the cache
            if outcome.error is None and use_cache and job.row_keys is not None:
                for step, (row_key, record) in enumerate(zip(job.row_keys, outcome.records)):
                    cache.store(row_key, f"{job.name} step {step}", [record])
                stored += 1
            elif outcome.error is None and deck_key:
                cache.store(deck_key, job.name, outcome.records)
                stored += 1
            print(f"[{finished}/{len(jobs)}] {job.name}: {job.steps} rows, "
                  f"{outcome.seconds:.1f} CPU-s, {state(job, outcome)}", file=progress, flush=True)
    except (KeyboardInterrupt, Terminated) as error:
        number = signal.SIGTERM if isinstance(error, Terminated) else signal.SIGINT
        previous = {name: signal.signal(name, signal.SIG_IGN) for name in (signal.SIGINT, signal.SIGTERM)}
        try:
            raise stop(executor, len(todo) - stored, len(todo), number, use_cache) from None
        finally:
            for name, handler in previous.items():
                signal.signal(name, handler)
    finally:
        executor.shutdown(cancel_futures=True)
    return [outcomes[job.name] for job in jobs]


def state(job, outcome):
    """The verdict of a progress line."""
    if outcome.error is None:
        return "no error, though the bench means it to fail" if job.meant_to_fail else "ok"
    if job.meant_to_fail and outcome.failed and len(outcome.failed) == len(outcome.problems):
        return "failed as the bench intends"
    if outcome.stalled:
        steps = ", ".join(str(step) for step in sorted(outcome.stalled))
        return f"step{'s' if len(outcome.stalled) > 1 else ''} {steps} stalled on a collapsed time step"
    return "FAILED"


def stop(executor, unsaved, count, number=signal.SIGINT, use_cache=True):
    """Cancel the queued decks and end every worker with the ngspice runs it started."""
    # the pool cancels its own queue; a future cancelled from here trips its manager thread
    # when it then marks the pool broken
    executor.shutdown(wait=False, cancel_futures=True)
    workers = [process.pid for process in multiprocessing.active_children()]
    ended = [pid for pid, (command, group) in _processes() if group in workers and command == "ngspice"]
    for pid in ended:
        _kill(pid)
    for worker in workers:
        try:
            os.killpg(worker, signal.SIGKILL)
        except ProcessLookupError:
            pass

    # a worker can start its next deck between the search and the kill, so its group is read again
    for pid in set(ended + workers + [pid for pid, (_, group) in _processes() if group in workers]):
        _wait_gone(pid)
    if not use_cache:
        return Interrupted(f"{len(ended)} ngspice run(s) ended; the cache is off for this run, so "
                           f"no deck was stored and a new run simulates all {count} decks again",
                           number)
    return Interrupted(f"{unsaved} of {count} decks not cached, "
                       f"{len(ended)} ngspice run(s) ended; a new run takes the finished decks "
                       f"from the cache", number)


def _processes():
    """(pid, (command, process group)) of every process that can still be read."""
    found = []
    for entry in os.listdir("/proc"):
        if entry.isdigit() and (stat := _stat(entry)):
            found.append((int(entry), (stat[0], int(stat[1][2]))))
    return found


def _stat(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    # the command sits in parentheses and may itself hold spaces
    command = text[text.index("(") + 1:text.rindex(")")]
    return command, text[text.rindex(")") + 2:].split()


def _wait_gone(pid, polls=250):
    # a killed process stays a zombie until its parent reaps it, which counts as gone
    for _ in range(polls):
        stat = _stat(pid)
        if stat is None or stat[1][0] == "Z":
            return
        time.sleep(0.02)
    raise RunError(f"process {pid} did not end after SIGKILL")


def _kill(pid):
    try:
        os.kill(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def chunks(rows, workers, limit=MAX_ROWS):
    """Split rows into the fewest decks that keep every worker busy, none over the limit."""
    count = max(1, -(-len(rows) // limit))
    if len(rows) >= 2 * workers:
        count = max(count, workers)
    size = -(-len(rows) // count)
    return [rows[start:start + size] for start in range(0, len(rows), size)]
