import io
from pathlib import Path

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
