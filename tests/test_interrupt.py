import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = ["-m", "knoll.cli", "characterise", "--family", "isolation", "--corner", "tt_025C_1v80"]
PROGRESS = re.compile(r"^\[\d+/\d+\] (\S+): (\d+) rows, \S+ CPU-s, (ok|FAILED)$")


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


def alive(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return text[text.rindex(")") + 2] != "Z"


def reported(lines):
    """Rows of each deck that a progress line reports ok."""
    found = {}
    for line in lines:
        match = PROGRESS.match(line)
        if match and match.group(3) == "ok":
            found[match.group(1)] = int(match.group(2))
    return found


def cached_rows(folder):
    """(deck, step) of each cached arc row by its file; pin capacitance decks are left out."""
    found = {}
    for path in folder.glob("*.json"):
        deck, _, step = json.loads(path.read_text())["deck"].partition(" step ")
        if step:
            found[path] = (deck, int(step))
    return found


def start(copy):
    environment = dict(os.environ, KNOLL_JOBS="2", PYTHONPATH=str(copy))
    # a shell's background job ignores SIGINT and hands that on, so the run gets the default back
    return subprocess.Popen([sys.executable, *COMMAND], cwd=copy, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


def test_interrupt_then_resume(tmp_path):
    copy = tmp_path / "knoll"
    for folder in ("knoll", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # interrupt once the first deck is cached, while the others run or wait
    first = start(copy)
    progress = []
    while not progress or not progress[-1].endswith(", ok"):
        line = first.stderr.readline()
        assert line, "the run ended before any deck finished:\n" + "".join(progress)
        progress.append(line.rstrip("\n"))
    running = ngspice_runs(copy)
    assert running, "no ngspice run left to interrupt"
    os.kill(first.pid, signal.SIGINT)
    _, rest = first.communicate(timeout=120)

    # one line, no traceback, every started run ended
    assert first.returncode == 130
    lines = [line for line in rest.splitlines() if not line.startswith("[")]
    assert len(lines) == 1 and lines[0].startswith("knoll: interrupted; "), rest
    assert not [pid for pid in running if alive(pid)]
    assert not [pid for pid in ngspice_runs(copy) if alive(pid)]

    # every row of a deck reported ok is cached
    folder = copy / "build" / "cache"
    finished = reported(progress + rest.splitlines())
    cached = cached_rows(folder)
    reported_rows = {(deck, step) for deck, count in finished.items() for step in range(count)}
    assert reported_rows <= set(cached.values())
    assert not list((copy / "build" / "lib").glob("fragments/*/*.lib"))
    stamps = {path: path.stat().st_mtime_ns for path in cached}

    # a second run takes the cached rows as they are and runs each of the others once
    second = start(copy)
    output, errors = second.communicate(timeout=1200)
    assert second.returncode == 0, errors
    assert "tt_025C_1v80" in output
    assert {path: path.stat().st_mtime_ns for path in cached} == stamps
    grid = [deck for deck, _ in cached_rows(folder).values() if ".grid" in deck]
    rerun = sum(count for deck, count in reported(errors.splitlines()).items() if ".grid" in deck)
    assert len(cached) < len(grid) == len(cached) + rerun, errors
