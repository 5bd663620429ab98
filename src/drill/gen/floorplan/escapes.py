"""Escapes of a MOS array block (drill.gen.mos_array) to its top edge, as the block
contract (block.py) asks: every net's Metal3 escape dropped straight onto the net's Metal2
tracks over the array (Via2 on every one), vss escapes standing on the tap ring. Moved here
from the CTLE's core cells so the CML driver and the phase detector draw theirs the same way.
"""
from __future__ import annotations

import gdstk

from ...geom import cut_array, via_stack
from ...tech import snap
from ...tech.stack import cut_between
from ..mos import Dims
from ..mos_array import ArrayInfo
from .block import Escape, draw_escape

ESC_SPACE = 0.6            # escape edge to edge (the router's Via3 pads, block contract)
WIDE = 1.0                 # supply / high-current escapes (block contract)


def via2_row(cell: gdstk.Cell, x0: float, x1: float, y0: float, y1: float):
    """Via2 cuts along a track (y0..y1) under an escape (x0..x1)."""
    cut, d = cut_between("Metal2", "Metal3"), Dims()
    cut_array(cell, cut, x0 + d.vn_end, y0 + (y1 - y0 - d.vn) / 2, x1 - d.vn_end,
              y0 + (y1 - y0 + d.vn) / 2)


def array_escapes(top: gdstk.Cell, info: ArrayInfo, plan: list[tuple[str, float, float]],
                  ring_vss: list[tuple[float, float]], vss_on_ring: set[str]) -> list[Escape]:
    """plan: (net, x0, x1) over the array, each down to its lowest track with Via2 on
    every track of the net; ring_vss: (x0, x1) vss escapes standing on the ring's top side.
    Nets in vss_on_ring also get a Via1/Via2 stack where they cross the ring (vss)."""
    ring = info.ring
    (_, _), (_, y_top) = top.bounding_box()
    y_top = snap(y_top)
    pin_h = Dims().track_w
    out = []
    for net, x0, x1 in plan:
        tracks = info.tracks[net]
        for t in tracks:
            via2_row(top, x0, x1, t[1], t[3])
        if net in vss_on_ring:
            via_stack(top, "Metal1", "Metal3", x0, ring.inner[3], x1, ring.outer[3])
        out.append(draw_escape(top, net, x0, x1, min(t[1] for t in tracks), y_top, pin_h))
    for x0, x1 in ring_vss:
        via_stack(top, "Metal1", "Metal3", x0, ring.inner[3], x1, ring.outer[3])
        out.append(draw_escape(top, "vss", x0, x1, ring.inner[3], y_top, pin_h))
    return out


def cluster(nets: list[str], xc: float, w: dict[str, float],
            space: float = ESC_SPACE) -> list[tuple[str, float, float]]:
    """Escapes side by side, `space` apart, centred on xc."""
    total = sum(w[n] for n in nets) + space * (len(nets) - 1)
    x = snap(xc - total / 2)
    out = []
    for n in nets:
        out.append((n, x, snap(x + w[n])))
        x = snap(x + w[n] + space)
    return out


def ring_vss(info: ArrayInfo, x_in_lo: float, x_in_hi: float,
             at_ends: bool = False) -> list[tuple[float, float]]:
    """One vss escape at each end of the ring's top side, outside [x_in_lo, x_in_hi]: next
    to that span, or (at_ends) at the ring's corners."""
    r = info.ring
    lo = snap(r.outer[0] if at_ends else max(r.outer[0], x_in_lo - ESC_SPACE - WIDE))
    hi = snap(r.outer[2] if at_ends else min(r.outer[2], x_in_hi + ESC_SPACE + WIDE))
    return [(lo, snap(lo + WIDE)), (snap(hi - WIDE), hi)]


def tap_line(info: ArrayInfo, name: str = "R1") -> str:
    """The CDL line of the array's tap ring (one ptap1/ntap1 device, metal on vss)."""
    return f"{name} vss sub! {info.ring.device} {info.ring.cdl_params()}"
