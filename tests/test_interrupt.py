import io
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from knoll import cell, decks, design, run, toggle

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
DESIGN = Path("tests/cases/design/interrupt_isolation.csv")
COMMAND = ["-m", "knoll.cli", "train", "--family", "isolation", "--cell", "lpflow_inputiso0p_1",
           "--design", str(DESIGN)]
# two arcs of 8 rows, split for 2 workers into 2 decks each
DECKS = 4
PROGRESS = re.compile(r"^\[\d+/(\d+)\] (\S+): (\d+) rows, \S+ CPU-s, (.+)$")


def ngspice_runs(under):
    """ngspice processes whose working folder lies under a path."""
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            command = Path(f"/proc/{entry}/comm").read_text().strip()
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        if command == "ngspice" and folder.startswith(str(under)):
            found.append(int(entry))
    return found


def children(parent):
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            text = Path(f"/proc/{entry}/stat").read_text()
        except OSError:
            continue
        if int(text[text.rindex(")") + 2:].split()[1]) == parent:
            found.append(int(entry))
    return found


def alive(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return text[text.rindex(")") + 2] != "Z"


def end(pid):
    try:
        os.kill(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def progress_lines(lines):
    return [match for match in map(PROGRESS.match, lines) if match]


def reported(lines):
    """Rows of each deck that a progress line reports ok."""
    return {match.group(2): int(match.group(3)) for match in progress_lines(lines)
            if match.group(4) == "ok"}


def cached_rows(folder):
    """(deck, step) of each cached row by its file, each read back whole."""
    found = {}
    for path in folder.glob("*.json"):
        entry = json.loads(path.read_text())
        # the pin capacitance and leakage decks that follow the arc decks are cached whole
        if entry["deck"].endswith((".pincap", ".leakage")):
            continue
        deck, _, step = entry["deck"].partition(" step ")
        fields = decks.ARC_MEASUREMENTS if ".toggle" not in deck else ("settle_1", decks.CPU)
        assert len(entry["records"]) == 1 and set(fields) <= set(entry["records"][0]), path
        found[path] = (deck, int(step))
    return found


def project(tmp_path):
    copy = tmp_path / "knoll"
    for folder in ("knoll", "cells", "design"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / DESIGN).parent.mkdir(parents=True)
    shutil.copy(ROOT / DESIGN, copy / DESIGN)
    return copy


def start(copy, jobs=2):
    environment = dict(os.environ, KNOLL_JOBS=str(jobs), PYTHONPATH=str(copy))
    # a shell's background job ignores SIGINT and hands that on, so the run gets the default back
    return subprocess.Popen([sys.executable, *COMMAND], cwd=copy, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


def stop_midway(copy, number):
    """Signal a first run once its first deck is cached, while the others run or wait.

    Returns its exit status, progress lines, the rest of its stderr, and the workers and ngspice
    runs that outlived it; those are ended here, so a failed check leaves none behind."""
    first = start(copy)
    progress = []
    while not progress or not progress[-1].endswith(", ok"):
        line = first.stderr.readline()
        assert line, "the run ended before any deck finished:\n" + "".join(progress)
        progress.append(line.rstrip("\n"))
    workers = children(first.pid)
    running = ngspice_runs(copy)
    assert workers, "no worker seen"
    assert running, "no ngspice run left to stop"
    os.kill(first.pid, number)

    try:
        first.wait(timeout=120)
    finally:
        left = [pid for pid in workers if alive(pid)]
        for pid in left:
            end(pid)
        runs = [pid for pid in set(running + ngspice_runs(copy)) if alive(pid)]
        for pid in runs:
            end(pid)
        if first.returncode is None:
            first.kill()
    _, rest = first.communicate(timeout=120)
    return first.returncode, progress, rest.splitlines(), left + runs


def resume(copy, progress, rest, total):
    """Every row of a deck reported ok is cached, and a second run runs only the others."""
    lines = progress + rest
    assert {int(match.group(1)) for match in progress_lines(lines)} == {DECKS}, lines
    folder = copy / "build" / "cache"
    cached = cached_rows(folder)
    reported_rows = {(deck, step) for deck, count in reported(lines).items() for step in range(count)}
    assert reported_rows <= set(cached.values())
    assert not list((copy / "build" / "train").rglob("*.json"))
    stamps = {path: path.stat().st_mtime_ns for path in cached}

    # with more workers than decks, the rest of each arc is one deck, so both run at once
    second = start(copy, jobs=8)
    output, errors = second.communicate(timeout=600)
    assert second.returncode == 0, errors
    assert "results: " in output
    assert {path: path.stat().st_mtime_ns for path in cached} == stamps
    decks_run = progress_lines(errors.splitlines())
    assert all(match.group(4) == "ok" for match in decks_run), errors
    rerun = sum(int(match.group(3)) for match in decks_run
                if not match.group(2).endswith((".pincap", ".leakage")))
    # the input-pin energy rows follow the arc decks at both pairs, so the first run cached none
    target = cell.load(CELL)
    toggled = len(target.toggles()) * 2 * len(toggle.training_slews(target))
    assert 0 < len(cached) < total + toggled == len(cached) + rerun == len(cached_rows(folder)), errors


@pytest.fixture(scope="module")
def total():
    """Rows of every arc of the small design."""
    rows = design.read("isolation", ROOT / DESIGN)
    assert {row.cell for row in rows} == {CELL}
    return len(rows) * len(cell.load(CELL).arcs)


def test_design_is_small(total):
    rows = design.read("isolation", ROOT / DESIGN)
    pairs = sorted({tuple(volts for _, volts in row.supply) for row in rows})
    assert pairs == [(1.2,), (1.8,)]
    assert all(design.inside(held, pairs) for held in design.read_held_out()["isolation"])
    assert total == 16
    lines = (ROOT / DESIGN).read_text().splitlines()
    committed = (ROOT / "design" / "isolation.csv").read_text().splitlines()
    assert lines[0].startswith(design.GENERATOR.format("isolation") + ":")
    assert lines[1] == committed[1]


def test_interrupt_then_resume(tmp_path, total):
    copy = project(tmp_path)
    status, progress, rest, left = stop_midway(copy, signal.SIGINT)

    # one line, no traceback, every started run ended
    assert status == 130
    lines = [line for line in rest if not PROGRESS.match(line)]
    assert len(lines) == 1 and lines[0].startswith("knoll: interrupted; "), rest
    assert not left
    resume(copy, progress, rest, total)


def test_terminate_then_resume(tmp_path, total):
    copy = project(tmp_path)
    status, progress, rest, left = stop_midway(copy, signal.SIGTERM)

    # as Ctrl-C, with the status of SIGTERM
    assert status == 143, rest
    lines = [line for line in rest if not PROGRESS.match(line)]
    assert len(lines) == 1 and lines[0].startswith("knoll: terminated; "), rest
    assert not left, f"outlived knoll: {left}"
    resume(copy, progress, rest, total)


def raise_on_term(number, frame):
    raise RuntimeError("SIGTERM")


def sigterm_handler(job, base=None):
    """Stand-in for simulate that reports how the worker takes SIGTERM."""
    default = signal.getsignal(signal.SIGTERM) == signal.SIG_DFL
    return run.Outcome(job.name, [{}], None, "", 0.0, meta={"default": default})


def test_workers_take_sigterm_by_default(monkeypatch):
    monkeypatch.setenv("KNOLL_JOBS", "2")
    monkeypatch.setattr(run, "simulate", sigterm_handler)
    previous = signal.signal(signal.SIGTERM, raise_on_term)
    try:
        outcomes = run.run([run.Job(f"deck{number}", "", (), 1) for number in range(2)],
                           use_cache=False, progress=io.StringIO())
    finally:
        signal.signal(signal.SIGTERM, previous)
    assert [outcome.meta for outcome in outcomes] == [{"default": True}] * 2


def quick(job, base=None):
    return run.Outcome(job.name, [{}], None, "", 0.0)


class Interrupting(io.StringIO):
    """A progress stream that takes Ctrl-C at the first finished deck."""

    def write(self, text):
        raise KeyboardInterrupt


def test_interrupt_without_the_cache_promises_no_cached_deck(monkeypatch):
    monkeypatch.setenv("KNOLL_JOBS", "2")
    monkeypatch.setattr(run, "simulate", quick)
    with pytest.raises(run.Interrupted) as stopped:
        run.run([run.Job(f"deck{number}", "", (), 1) for number in range(4)], use_cache=False,
                progress=Interrupting())
    message = str(stopped.value)
    assert "cache" in message and "from the cache" not in message, message
    assert message.endswith("a new run simulates all 4 decks again"), message


def corners(values):
    """Exit status, stdout and stderr of `knoll corners` under each KNOLL_JOBS value, run side by side."""
    started = {value: subprocess.Popen([sys.executable, "-m", "knoll.cli", "corners", "isolation"],
                                       cwd=ROOT, env=dict(os.environ, KNOLL_JOBS=value, PYTHONPATH=str(ROOT)),
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
               for value in values}
    found = {}
    for value, process in started.items():
        output, errors = process.communicate(timeout=120)
        found[value] = (process.returncode, output, errors)
    return found


def test_bad_job_count_is_refused_first():
    # corners runs no deck, so only a check ahead of every command refuses the count
    for value, (status, output, errors) in corners(["abc", "0", "-1"]).items():
        assert (status, output) == (1, ""), value
        assert errors.splitlines() == [f"knoll: KNOLL_JOBS must be a positive count, not {value!r}"]


def test_job_count_is_taken():
    for value, (status, output, errors) in corners(["1", "2"]).items():
        assert status == 0 and output.split() and not errors, (value, errors)
