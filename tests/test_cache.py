import pytest

from knoll import cache
from knoll.cache import CacheError

DECK = "* knoll arc test deck\n.end\n"


@pytest.fixture(autouse=True)
def fixed_simulator(monkeypatch):
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-test")


@pytest.fixture
def models(tmp_path):
    root = tmp_path / "models"
    for folder in ("tt", "ff", "shared"):
        (root / folder).mkdir(parents=True)
    (root / "models.lib.spice").write_text(
        "* small model library\n"
        ".lib tt\n"
        ".param corner_factor=1\n"
        '.include "tt/fet.spice"\n'
        ".include tt/res.spice\n"
        ".endl tt\n"
        "\n"
        ".lib ff\n"
        ".include ff/fet.spice\n"
        ".endl ff\n")
    (root / "tt" / "fet.spice").write_text('.include "../shared/global.spice"\n.param vth0_n=0.45\n')
    (root / "tt" / "res.spice").write_text(".param rsh_poly=48.2\n")
    (root / "shared" / "global.spice").write_text(".param tox=4.1e-9\n")
    (root / "ff" / "fet.spice").write_text(".param vth0_n=0.41\n")
    return root


def fresh_key(library, section="tt"):
    return cache.key(DECK, library, section)


# model files behind a section

def test_section_files(models):
    found = [path for path, _ in cache.section_files(models / "models.lib.spice", "tt")]
    assert found == [models / "tt" / "fet.spice", models / "shared" / "global.spice",
                     models / "tt" / "res.spice"]


def test_key_follows_nested_include(models):
    library = models / "models.lib.spice"
    before = fresh_key(library)
    assert fresh_key(library) == before

    (models / "shared" / "global.spice").write_text(".param tox=4.2e-9\n")
    assert fresh_key(library) != before


def test_key_follows_direct_include(models):
    library = models / "models.lib.spice"
    before = fresh_key(library)
    (models / "tt" / "res.spice").write_text(".param rsh_poly=48.3\n")
    assert fresh_key(library) != before


def test_key_ignores_other_section(models):
    library = models / "models.lib.spice"
    before = fresh_key(library)
    (models / "ff" / "fet.spice").write_text(".param vth0_n=0.40\n")
    assert fresh_key(library) == before


def test_key_follows_deck(models):
    library = models / "models.lib.spice"
    assert cache.key(DECK, library, "tt") != cache.key(DECK + "* other\n", library, "tt")


def test_row_key_follows_nested_include(models):
    library = models / "models.lib.spice"
    before = cache.text_key(DECK, cache.context(library, "tt"))
    assert before == fresh_key(library)

    (models / "shared" / "global.spice").write_text(".param tox=4.2e-9\n")
    assert cache.text_key(DECK, cache.context(library, "tt")) != before


def test_missing_include(models):
    (models / "shared" / "global.spice").unlink()
    with pytest.raises(CacheError, match="global.spice not found"):
        fresh_key(models / "models.lib.spice")


def test_missing_section(models):
    with pytest.raises(CacheError, match="no .lib section ss"):
        fresh_key(models / "models.lib.spice", "ss")


def test_missing_library(tmp_path):
    with pytest.raises(CacheError, match="not found"):
        fresh_key(tmp_path / "nokit.lib.spice")


# stored records

def test_store_load(tmp_path):
    records = [{"step": 0, "cell_rise": 1.25e-10}, {"step": 1, "cell_rise": 2.5e-10}]
    cache.store("a" * 64, "A_X tt_025C_1v80", records, directory=tmp_path)
    assert cache.load("a" * 64, directory=tmp_path) == records
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a" * 64 + ".json"]


def test_load_unknown(tmp_path):
    assert cache.load("b" * 64, directory=tmp_path) is None
