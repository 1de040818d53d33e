import hashlib
import json
import re
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from . import files
from .cell import ROOT

BUILD = ROOT / "build" / "cache"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\"\s]+)\"?(?:\s+(\S+))?", re.IGNORECASE)


class CacheError(Exception):
    pass


def section_files(path, section, seen=None):
    """Every file that a .lib section reads, followed through .include and .lib recursively."""
    path = Path(path).resolve()
    seen = [] if seen is None else seen
    if not path.is_file():
        raise CacheError(f"model file {path} not found")
    inside = section is None
    found_section = section is None
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if section is not None:
            if lowered.startswith(".lib") and len(stripped.split()) == 2 and stripped.split()[1] == section:
                inside = found_section = True
                continue
            if lowered.startswith(".endl"):
                inside = False
                continue
        if not inside:
            continue
        match = INCLUDE.match(stripped)
        if not match:
            continue
        target = (path.parent / match.group(2)).resolve()
        if match.group(1).lower() == "lib" and match.group(3):
            if (target, match.group(3)) not in seen:
                seen.append((target, match.group(3)))
                section_files(target, match.group(3), seen)
        elif (target, None) not in seen:
            seen.append((target, None))
            section_files(target, None, seen)
    if not found_section:
        raise CacheError(f"{path} has no .lib section {section}")
    return seen


def models_digest(library, section):
    """Contents of the library and of every file its section reads, read afresh each time."""
    if not Path(library).is_file():
        raise CacheError(f"model library {library} not found")
    digest = hashlib.sha256()
    digest.update(Path(library).read_bytes())
    for path, _ in section_files(library, section):
        digest.update(str(path.name).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CacheError(f"ngspice cannot be run: {error}")
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise CacheError("ngspice -v printed no version line")


def context(library, section):
    """The ngspice version line and the models digest, which every key of one run shares."""
    return ngspice_version(), models_digest(str(library), section)


def text_key(deck_text, shared):
    """Key of a deck's text under a context; a row's key is that of the deck of the row alone."""
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    for part in shared:
        digest.update(part.encode())
    return digest.hexdigest()


def key(deck_text, library, section):
    return text_key(deck_text, context(library, section))


def load(deck_key, directory=None, steps=None, fields=()):
    """Records stored under a key, or None when there are none.

    An entry that does not parse, or lacks its deck name, its records or a field that the
    caller asks for, counts as a miss, so its rows run again and the entry is replaced. One
    line on stderr names it."""
    path = Path(directory or BUILD) / f"{deck_key}.json"
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
    except ValueError as error:
        return _damaged(path, f"not JSON: {error}")
    if not isinstance(entry, dict):
        return _damaged(path, "not a JSON object")
    if "deck" not in entry:
        return _damaged(path, "no deck name")
    records = entry.get("records")
    if not isinstance(records, list) or not all(isinstance(record, dict) for record in records):
        return _damaged(path, "no list of records")
    if steps is not None and len(records) != steps:
        return _damaged(path, f"{len(records)} records where {steps} are expected")
    for step, record in enumerate(records):
        missing = [name for name in fields if name not in record]
        if missing:
            return _damaged(path, f"record {step} lacks {', '.join(missing)}")
    return records


def _damaged(path, reason):
    print(f"knoll: cache entry {path} cannot be used ({reason}), so its rows run again",
          file=sys.stderr)
    return None


def store(deck_key, name, records, directory=None):
    path = Path(directory or BUILD) / f"{deck_key}.json"
    files.write_text(path, json.dumps({"deck": name, "records": records}))
