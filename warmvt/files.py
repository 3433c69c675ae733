"""Text files"""

import json
from pathlib import Path


def read_text(path, error=ValueError):
    """A file's text; a byte that is not UTF-8 raises error, naming the file and line."""
    path = Path(path)
    data = path.read_bytes()
    try:
        return data.decode()
    except UnicodeDecodeError as fault:
        line = data.count(b"\n", 0, fault.start) + 1
        raise error(f"{path}:{line}: byte 0x{data[fault.start]:02x} is not UTF-8 text") from None


def read_json(path, error=ValueError):
    """A JSON file's data; a missing file, a byte that is not UTF-8 or garbled JSON raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        return json.loads(read_text(path, error))
    except json.JSONDecodeError as fault:
        raise error(f"{path}: {fault}") from None
