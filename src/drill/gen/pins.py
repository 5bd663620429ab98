"""Pins as the kit draws them: a pin shape (<metal>.pin) with the name on <metal>.text.

The LVS deck reads the text; klayout-pex attaches a net's port node only where a text lies
inside a pin shape (otherwise it hangs the port on an arbitrary device terminal, which
puts a contact resistance in series with the whole net). So every pin gets both.
"""
from __future__ import annotations

import gdstk

from ..geom import label, rect


def pin(cell: gdstk.Cell, name: str, x: float, y: float, metal: str, half: float) -> None:
    """A square pin shape of side 2*half centred on (x, y), and the label at its centre."""
    rect(cell, metal, x - half, y - half, x + half, y + half, purpose="pin")
    label(cell, name, x, y, metal)
