"""Reading a GDS the user gave us, with one-line errors for bad files."""
from __future__ import annotations

from pathlib import Path

from .errors import DrillError
from .files import require_file


def read_layout(path: Path | str):
    """Load with klayout.db; raise DrillError if the file is not a readable GDS/OASIS."""
    import klayout.db as kdb

    path = require_file(path, "layout")
    head = path.read_bytes()[:4]
    # GDSII starts with a HEADER record (length 6, type 0x0002); OASIS with "%SEM"
    if not (head[:4] == b"\x00\x06\x00\x02" or head[:4] == b"%SEM"):
        raise DrillError(f"not a GDS or OASIS file: {path}")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise DrillError(f"malformed layout {path}: {str(e).splitlines()[0]}") from None
    return ly


def top_cell_name(path: Path | str, top: str | None = None) -> str:
    """The requested top cell (checked to exist) or the file's single top cell."""
    ly = read_layout(path)
    if top is not None:
        if ly.cell(top) is None:
            raise DrillError(f"cell {top!r} not in {path}")
        return top
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise DrillError(f"{path} has {len(tops)} top cells ({', '.join(tops[:5])}); give --top")
    return tops[0]
