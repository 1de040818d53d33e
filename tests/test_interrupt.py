import json
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = ["-m", "knoll.cli", "characterise", "--family", "isolation", "--corner", "tt_025C_1v80"]
DECKS = 6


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

    # only finished decks are cached
    finished = {line.split()[1].rstrip(":") for line in progress + rest.splitlines() if line.endswith(", ok")}
    cached = {json.loads(path.read_text())["deck"] for path in (copy / "build" / "cache").glob("*.json")}
    assert finished <= cached and len(cached) < DECKS
    assert not list((copy / "build" / "lib").glob("fragments/*/*.lib"))

    # a second run takes the cached decks and finishes
    second = start(copy)
    output, errors = second.communicate(timeout=1200)
    assert second.returncode == 0, errors
    assert errors.splitlines()[0].startswith(f"[{len(cached) + 1}/{DECKS}] "), errors
    assert "tt_025C_1v80" in output
