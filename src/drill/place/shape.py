"""Choosing the core array shape (rows x columns) for a number of slots.

Sensible means: nearly square on the chip (the caller gives the pitch ratio px/py, since
routing channels make columns wider than rows are tall), little waste, and odd row and
column counts where the waste allows, because only an odd x odd array has a slot at its
exact centre (integer lattice), which lets odd capacitors meet the centre exactly.
"""
from __future__ import annotations

import math

from ..errors import DrillError


def ranked_shapes(slots: int, aspect: float = 1.0, min_rows: int = 1, centre_slot: bool = True,
                  centre_domino: bool = False) -> list[tuple[int, int]]:
    """Candidate (rows, cols), best first; aspect = column pitch / row pitch (physical).
    centre_slot: an odd unit wants an odd x odd array (a slot at the centre);
    centre_domino: a non-unit wants even rows and odd columns (a domino at the centre)."""
    if slots < 1:
        raise DrillError("nothing to place")
    scored = {}
    for cols in range(1, slots + 1):
        base = max(min_rows, math.ceil(slots / cols))
        for rows in (base, base + 1):
            waste = rows * cols - slots
            squareness = 0.5 * abs(math.log(rows / (cols * aspect)))
            parity = 0.1 * ((rows % 2 == 0) + (cols % 2 == 0))
            if centre_slot and (rows % 2 == 0 or cols % 2 == 0):
                parity += 0.2
            if centre_domino and (rows % 2 == 1 or cols % 2 == 0):
                parity += 0.2
            scored[(rows, cols)] = squareness + waste / slots + parity
    return sorted(scored, key=lambda s: (scored[s], s))


def choose_shape(slots: int, aspect: float = 1.0, min_rows: int = 1, centre_slot: bool = True,
                 centre_domino: bool = False) -> tuple[int, int]:
    return ranked_shapes(slots, aspect, min_rows, centre_slot, centre_domino)[0]


def check_shape(shape: tuple[int, int], slots: int, min_rows: int = 1) -> tuple[int, int]:
    try:
        rows, cols = (int(v) for v in shape)
    except (TypeError, ValueError):
        raise DrillError(f"array shape {shape!r}: give two whole numbers, rows and columns") from None
    if rows < 1 or cols < 1:
        raise DrillError(f"array shape {rows}x{cols}: rows and columns must be positive")
    if rows < min_rows:
        raise DrillError(f"array shape {rows}x{cols}: non-unit capacitors need at least "
                         f"{min_rows} rows")
    if rows * cols < slots:
        raise DrillError(f"array shape {rows}x{cols} has {rows * cols} slots; "
                         f"the ratios need {slots}")
    return rows, cols
