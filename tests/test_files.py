"""Atomic writes: a write that fails halfway leaves the old file whole and no temporary."""
import pytest

from drill.errors import DrillError
from drill.files import write_atomic, write_gds_atomic


class _BrokenLib:
    """A library whose writer dies after writing part of the file."""
    def write_gds(self, path):
        with open(path, "wb") as f:
            f.write(b"\x00\x06half")
        raise OSError(28, "No space left on device")


def test_failed_gds_write_keeps_the_old_file(tmp_path):
    target = tmp_path / "cell.gds"
    target.write_bytes(b"old")
    with pytest.raises(DrillError, match="No space left"):
        write_gds_atomic(_BrokenLib(), target)
    assert target.read_bytes() == b"old"
    assert [p.name for p in tmp_path.iterdir()] == ["cell.gds"]


def test_text_and_bytes_replace_whole(tmp_path):
    target = tmp_path / "a.cdl"
    target.write_text("old")
    write_atomic(target, "new text")
    assert target.read_text() == "new text"
    write_atomic(target, b"\x01\x02")
    assert target.read_bytes() == b"\x01\x02"
    assert [p.name for p in tmp_path.iterdir()] == ["a.cdl"]
