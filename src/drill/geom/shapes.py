"""Drawing helpers over gdstk, by layer name, on the manufacturing grid.

Coordinates are in um. Every shape is snapped to the kit grid, so a generator never emits
an off-grid edge however its arithmetic went.
"""
from __future__ import annotations

import math

import gdstk

from ..tech import layer, snap
from ..tech.stack import Cut, cut_between, metals_between


def rect(cell: gdstk.Cell, name: str, x0: float, y0: float, x1: float, y1: float,
         purpose: str = "drawing") -> gdstk.Polygon:
    lay, dt = layer(name, purpose)
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    poly = gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt)
    cell.add(poly)
    return poly


def label(cell: gdstk.Cell, text: str, x: float, y: float, metal: str = "Metal1") -> gdstk.Label:
    """A pin name on the metal's text layer (what the kit's LVS reads as a port)."""
    lay, tt = layer(metal, "text")
    lab = gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=tt)
    cell.add(lab)
    return lab


def _fit(length: float, size: float, space: float) -> int:
    return max(0, math.floor((length + space) / (size + space) + 1e-9))


def cut_array(cell: gdstk.Cell, cut: Cut, x0: float, y0: float, x1: float, y1: float) -> int:
    """As many cuts as fit in the box, centred, at the array spacing the count calls for."""
    size = cut.size
    nx, ny = _fit(x1 - x0, size, cut.space), _fit(y1 - y0, size, cut.space)
    if nx == 0 or ny == 0:
        return 0
    space = cut.space_for(nx, ny)
    if space != cut.space:
        nx, ny = _fit(x1 - x0, size, space), _fit(y1 - y0, size, space)
    pitch = size + space
    ox = snap(x0 + (x1 - x0 - (nx * pitch - space)) / 2)
    oy = snap(y0 + (y1 - y0 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut.layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size,
                 oy + j * pitch + size)
    return nx * ny


def via_stack(cell: gdstk.Cell, lower: str, upper: str, x0: float, y0: float,
              x1: float, y1: float) -> int:
    """Metal from `lower` to `upper` over the box, with a full cut array between each pair.

    Each metal is the box itself; the cuts sit inside it by the larger of the two
    enclosures. Returns the number of cuts in the smallest level (the stack's bottleneck).
    """
    metals = metals_between(lower, upper)
    for m in metals:
        rect(cell, m, x0, y0, x1, y1)
    counts = []
    for lo, hi in zip(metals, metals[1:]):
        cut = cut_between(lo, hi)
        e = max(cut.below_enc, cut.above_enc)
        n = cut_array(cell, cut, x0 + e, y0 + e, x1 - e, y1 - e)
        if n == 0:
            raise ValueError(f"box {x1 - x0:.3f} x {y1 - y0:.3f} um too small for one {cut.layer}")
        counts.append(n)
    return min(counts) if counts else 0
