import io
from pathlib import Path

import pytest

from knoll import run, selftest

RUNS = 3
WORKERS = 2


def jobs():
    """Three clean RC decks and one that ngspice cannot read."""
    bench = selftest.rc_job()
    clean = [run.Job(f"rc{number}", bench.text, bench.expected, bench.steps) for number in range(3)]
    return clean + [run.Job("broken", "broken deck\nR1 a\n.end\n", bench.expected, bench.steps)]


def test_each_worker_keeps_one_folder_and_a_failed_log_stays(tmp_path, monkeypatch):
    monkeypatch.setenv("KNOLL_JOBS", str(WORKERS))
    monkeypatch.setattr(run, "RUN_DIR", tmp_path / "run")
    for _ in range(RUNS):
        outcomes = run.run(jobs(), use_cache=False, progress=io.StringIO())
        assert [outcome.error is None for outcome in outcomes] == [True, True, True, False]

        # the deck that the error names, and its log, are still there after the run
        broken = outcomes[-1]
        deck = Path(broken.error.split(":", 1)[0])
        assert deck.is_file() and deck.parent.parent == tmp_path / "run", broken.error
        assert Path(broken.log).is_file() and Path(broken.log).parent == deck.parent

        folders = [path for path in (tmp_path / "run").iterdir() if path.is_dir()]
        assert len(folders) <= WORKERS, sorted(path.name for path in folders)


# rows per deck

@pytest.mark.parametrize("rows, workers, sizes", [
    (60, 1, [60]),
    (61, 1, [31, 30]),
    (1920, 2, [60] * 32),
    (1920, 8, [60] * 32),
    (240, 8, [30] * 8),
    (15, 8, [15]),
    (16, 8, [2] * 8),
    (1, 1, [1]),
])
def test_chunks_keep_every_worker_busy_and_none_over_the_limit(rows, workers, sizes):
    parts = run.chunks(list(range(rows)), workers)
    assert [len(part) for part in parts] == sizes
    assert [row for part in parts for row in part] == list(range(rows))
