import os
import stat

import pytest

from knoll import cache
from knoll.cache import CacheError

BANNER = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n******\n"


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that prints the given text for -v."""
    def install(text):
        script = tmp_path / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'BANNER'\n{text}BANNER\n")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
        cache.ngspice_version.cache_clear()
    yield install
    cache.ngspice_version.cache_clear()


def test_version_line_after_banner(simulator):
    simulator(BANNER)
    assert cache.ngspice_version() == "ngspice-45 : Circuit level simulation program"


def test_version_is_in_the_key(simulator, tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.endl tt\n")
    simulator(BANNER)
    first = cache.key("* deck\n.end\n", library, "tt")
    simulator(BANNER.replace("ngspice-45", "ngspice-44"))
    assert cache.key("* deck\n.end\n", library, "tt") != first


def test_no_version_line(simulator):
    simulator("******\n** Circuit level simulation program\n******\n")
    with pytest.raises(CacheError, match="no version line"):
        cache.ngspice_version()
