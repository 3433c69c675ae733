"""Text files that are not UTF-8 end in one line naming the file and line"""

from pathlib import Path

import pytest

from warmvt import corners, files, pending
from warmvt.cells import extract
from warmvt.liberty import read, write

CASES = Path(__file__).parent / "cases"


def spoilt(source, folder, line):
    """A copy of source with a Latin-1 byte in the given line."""
    lines = Path(source).read_bytes().splitlines(keepends=True)
    lines[line - 1] = lines[line - 1].rstrip(b"\n") + b" caf\xe9\n"
    path = Path(folder) / Path(source).name
    path.write_bytes(b"".join(lines))
    return path


def test_utf8_text_is_read_whole(tmp_path):
    path = tmp_path / "notes"
    path.write_text("first line\nsecond, with \u00b5\n")
    assert files.read_text(path) == "first line\nsecond, with \u00b5\n"


@pytest.mark.parametrize("line", [1, 3])
def test_a_byte_that_is_not_utf8_names_its_line(tmp_path, line):
    path = spoilt(CASES / "extract_buf_1_good.spice", tmp_path, line)
    with pytest.raises(ValueError, match=f"^{path}:{line}: byte 0xe9 is not UTF-8 text$") as error:
        files.read_text(path)
    print(error.value)


@pytest.mark.parametrize("reader, source, error", [
    (lambda path: extract.check_netlist(path, "buf_1"), CASES / "extract_buf_1_good.spice", extract.ExtractError),
    (pending.rows, Path(__file__).resolve().parents[1] / "signoff" / "pending", pending.PendingError),
    (corners.load, Path(__file__).resolve().parents[1] / "signoff" / "warmvt.limits.toml", corners.CornerError),
    (read.read, CASES / "paths_small.lib", read.LibertyError),
    (write.load_cell, CASES / "records" / "tt_025C_1v80" / "sky130_fd_sc_hd__buf_1.json", write.WriteError),
])
def test_each_reader_fails_with_its_own_error(tmp_path, reader, source, error):
    path = spoilt(source, tmp_path, 2)
    with pytest.raises(error, match="is not UTF-8 text") as raised:
        reader(path)
    print(f"{type(raised.value).__name__}: {raised.value}")
    assert str(raised.value).startswith(f"{path}:2: ")


def test_json_that_is_missing_garbled_or_not_utf8_fails_naming_the_file(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"cell": "nand3_2"}')
    assert files.read_json(path) == {"cell": "nand3_2"}
    for content, says in ((None, "no such file"), (b"{ not json", "Expecting"), (b'{"a": "\xff"}', "not UTF-8")):
        path.unlink(missing_ok=True)
        if content is not None:
            path.write_bytes(content)
        with pytest.raises(ValueError, match=says) as error:
            files.read_json(path)
        print(f"{says}: {error.value}")
        assert str(path) in str(error.value)
