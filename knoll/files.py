import json
import os
import tempfile
from pathlib import Path

# mkstemp creates its file readable by the owner alone, so the mode that a plain open would give
# is set before the rename
UMASK = os.umask(0o022)
os.umask(UMASK)
MODE = 0o666 & ~UMASK


def write_text(path, text):
    """Write a file whole or not at all: a uniquely named temporary file beside it, then a rename."""
    return write_bytes(path, text.encode())


def write_bytes(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as out:
            out.write(data)
        os.chmod(temporary, MODE)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def read_json(path, fault):
    """A JSON file's value and None, or None and the reason it cannot be used.

    fault gives that reason for a value that parsed, or None when the value serves."""
    try:
        value = json.loads(Path(path).read_text())
    except (ValueError, UnicodeDecodeError) as error:
        return None, f"not JSON: {error}"
    reason = fault(value)
    return (None, reason) if reason else (value, None)
