"""Text files"""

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
