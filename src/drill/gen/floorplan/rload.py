"""A block of rppd resistors for a top-level stack (block contract, block.py): the
segments of drill.gen.rstring (interleaved, end dummies, ptap ring) flattened one level into
the block cell with their terminals renamed to the block's nets, each net's Metal3 escape
dropped onto its Metal2 tracks (Via2) and two vss escapes standing on the ring.

Used for the CTLE's loads and the phase detector's latch loads and level shift."""
from __future__ import annotations

from dataclasses import dataclass
from types import SimpleNamespace

import gdstk

from ...errors import DrillError
from ...geom import cut_array, via_stack
from ...tech import rule, snap
from ...tech.stack import cut_between
from ..mos import Dims, Track
from ..mos_array import ring_gap
from ..ring import ring_width
from ..rstring import rstring
from .block import Block, Escape, draw_escape
from .escapes import ESC_SPACE, WIDE


@dataclass(frozen=True)
class RLoad:
    """`units[k]` parallel segments (w x l um) for resistor k; `nets` maps the string's
    terminals R{k}A / R{k}B to block nets; `escapes` lists the nets left to right (spread
    evenly over the row) with their widths; `lines` are the block's device lines (the
    design's own names and values); `currents` the design DC current (mA) per port."""
    name: str
    w: float
    l: float
    units: tuple[int, ...]
    nets: dict
    escapes: tuple[tuple[str, float], ...]
    lines: tuple[str, ...]
    currents: dict
    ports: tuple[str, ...]


def via2_on(cell: gdstk.Cell, x0: float, x1: float, t: Track, d: Dims) -> None:
    """Via2 cuts where a Metal3 escape [x0, x1] crosses a Metal2 track (end enclosure kept)."""
    e = d.vn_end
    if not cut_array(cell, cut_between("Metal2", "Metal3"), x0 + e, t.y0 + e, x1 - e, t.y1 - e):
        raise DrillError(f"no Via2 fits on track {t.net}")


def vss_escape(cell, ring, x0: float, x1: float, y_top: float) -> Escape:
    """A vss escape standing on the ring's top side (Metal1 -> Metal3 stack); the top edge
    y_top is the ring's pSD, beyond its metal."""
    y0 = ring.inner[3]
    via_stack(cell, "Metal1", "Metal3", x0, y0, x1, ring.outer[3])
    return draw_escape(cell, "vss", x0, x1, y0, y_top, y_top - y0)


def check_gaps(escapes: list[Escape], name: str, gap: float = ESC_SPACE) -> None:
    es = sorted(escapes, key=lambda e: e.x0)
    for a, b in zip(es, es[1:]):
        if b.x0 - a.x1 < gap - 1e-9:
            raise DrillError(f"{name}: escapes {a.net} and {b.net} only {b.x0 - a.x1:.3f} um apart")


def rload_block(spec: RLoad, fault: str | None = None) -> Block:
    """Draw `spec`. Faults (tests): rstring's ('unit_l': one segment of the last resistor
    10 % long)."""
    name, d = spec.name, Dims()
    v = rstring(spec.w, spec.l, list(spec.units), connect="parallel", dummies=1,
                name=f"{name}_core", fault=fault)
    core = v.lib[f"{name}_core"]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in v.lib.cells:
        if c is not core:
            lib.add(c)
    top = lib.new_cell(name)
    # flatten the string one level (PCells stay referenced), pins renamed to block nets
    for poly in core.polygons:
        top.add(poly.copy())
    for ref in core.references:
        top.add(ref.copy())
    tracks: dict[str, list[Track]] = {}
    for lb in core.labels:
        text = spec.nets.get(lb.text, lb.text)
        top.add(gdstk.Label(text, lb.origin, layer=lb.layer, texttype=lb.texttype))
        if lb.text in spec.nets and lb.text != "B":
            y = lb.origin[1]
            tracks.setdefault(text, []).append(Track(text, snap(y - d.track_w / 2), snap(y + d.track_w / 2)))
    # the rstring's tracks span the row; its ring is the outermost shape
    (X0, Y0), (X1, Y1) = core.bounding_box()
    rw, pe = ring_width(), rule("pSD_c")     # the ring's pSD is the outermost shape
    o = (X0 + pe, Y0 + pe, X1 - pe, Y1 - pe)
    ring = SimpleNamespace(inner=(o[0] + rw, o[1] + rw, o[2] - rw, o[3] - rw), outer=o)
    x_lo = snap(ring.inner[0] + ring_gap())  # track left end (rstring: x0 - track pitch)
    x_hi = snap(ring.inner[2] - ring_gap())
    n = len(spec.escapes)
    q = snap((x_hi - x_lo) / (n + 1))
    escapes = []
    for k, (net, wd) in enumerate(spec.escapes):
        mid = (n - 1) / 2          # mirror-symmetric about the row's centre
        cx = (x_lo + q * (k + 1) if k < mid else x_hi - q * (n - k) if k > mid
              else snap((X0 + X1) / 2))
        x0, x1 = snap(cx - wd / 2), snap(cx + wd / 2)
        for t in tracks[net]:
            via2_on(top, x0, x1, t, d)
        y_from = min(t.y0 for t in tracks[net])
        escapes.append(draw_escape(top, net, x0, x1, y_from, Y1, d.track_w))
    for x0 in (x_lo, x_hi - WIDE):
        escapes.append(vss_escape(top, ring, snap(x0), snap(x0 + WIDE), Y1))
    check_gaps(escapes, name)
    extra = [ln.replace(" B B ", " vss vss ", 1).replace("RDUM", f"RDUM_{name}", 1)
             for ln in v.cdl.splitlines() if ln.startswith("RDUM")]
    tap = [ln.replace("R1 B sub!", f"RTAP_{name} vss sub!", 1)
           for ln in v.cdl.splitlines() if ln.startswith("R1 B sub!")]
    if len(extra) != 1 or len(tap) != 1:
        raise DrillError("rstring CDL: expected one RDUM and one ring line")
    cdl = (f"* {name}: rppd, row {v.info['row']} (D = dummy on vss)\n"
           f".SUBCKT {name} {' '.join(spec.ports)}\n" + "\n".join(list(spec.lines) + extra + tap)
           + "\n.ENDS\n")
    (bx0, by0), (bx1, by1) = top.bounding_box()
    return Block(name, lib, cdl, list(spec.ports), escapes, currents=dict(spec.currents),
                 notes={"row": v.info["row"], "order": v.info["order"], "r_unit": v.info["r_unit"],
                        "centroids": v.info["centroids"], "size_um": (bx1 - bx0, by1 - by0),
                        "area_um2": (bx1 - bx0) * (by1 - by0)})
