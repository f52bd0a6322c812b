# ----------------------------------------------------------------------
# inputs.py  input files refused in one line naming the file
# ----------------------------------------------------------------------
from __future__ import annotations

import json
from pathlib import Path


def one_line(where, text) -> str:
    return " ".join(f"{where}: {text}".split())


def read_text(path, error: type[Exception]) -> str:
    """Text of path, or error with one line naming the file."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(one_line(path, "no such file")) from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(one_line(path, f"cannot be read ({problem})")) from None


def read_json(path, error: type[Exception]):
    """Parsed JSON of path, or error with one line naming the file."""
    try:
        return json.loads(read_text(path, error))
    except json.JSONDecodeError as problem:
        raise error(one_line(path, f"not JSON ({problem})")) from None
