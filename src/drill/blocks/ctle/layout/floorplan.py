"""The CTLE top level: two rows of blocks facing one routing channel between them.

Every block port leaves its cell as a Metal3 escape on the cell's top edge (block.py); the
upper row is mirrored so its escapes face down. In the channel each net owns one horizontal
Metal4 track spanning its escapes. A lower-row escape rises in Metal3 to its track (Via3);
an upper-row escape steps onto a Metal4 pad above the tracks and drops in Metal5 (Via4).
Risers are vertical and tracks horizontal, one layer each, so no two nets can touch: the
channel is correct by construction, and LVS checks it anyway. Ports are labelled on their
tracks.

Track order (bottom up) puts the differential pairs of nets side by side (s1/s2, outp/outn,
inp/inn), so each pair sees the same neighbours and the same riser lengths.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ....errors import DrillError
from ....geom import cut_array, label, rect
from ....gen.mos import Dims
from ....tech import rule, snap
from ....tech.stack import CUTS
from .block import Block

# Project choices (not rules). Blocks stand this far apart: it clears the largest spacing
# between any two block edges (NWell to NWell, NW_b), checked in block_gap().
GAP_OVER_NWELL = 2.0
# Track widths (um): supplies and the high-current nets wide, signals at the via pad size.
WIDE = {"vdd": 3.0, "vss": 3.0, "s1": 1.5, "s2": 1.5, "outp": 1.5, "outn": 1.5}
ORDER = ["s1", "s2", "outp", "outn", "inp", "inn", "iref", "pk0", "pk1", "pk2",
         "g0", "g1", "g2", "os0", "os1", "os2", "os3", "os4", "vss", "vdd"]


def block_gap() -> float:
    gap = snap(rule("NW_b") * GAP_OVER_NWELL, up=True)
    need = max(rule("NW_b"), rule("Act_b"), rule("Mn_e"), rule("M1_b"))
    if gap < need:
        raise DrillError(f"block gap {gap} um below the largest edge spacing {need} um")
    return gap


@dataclass
class Track:
    net: str
    x0: float
    x1: float
    y0: float
    y1: float


@dataclass
class Floorplan:
    lib: gdstk.Library
    top: gdstk.Cell
    origins: dict[str, tuple[float, float]] = field(default_factory=dict)
    tracks: dict[str, Track] = field(default_factory=dict)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return (x0, y0, x1, y1)


def track_width(net: str) -> float:
    d = Dims()
    return WIDE.get(net, snap(max(d.track_w, CUTS["Via3"].size + 2 * rule("Mn_c1")), up=True))


def assemble(blocks: list[Block], ports: list[str], name: str = "ctle",
             fault: str | None = None, upper: list[Block] | None = None) -> Floorplan:
    """Place `blocks` left to right under the channel and `upper` (mirrored, escapes facing
    down) over it, and route every net. `ports` are labelled as pins.

    Faults (tests only): 'short' lands an outp riser on the outn track as well;
    'open' leaves out the Via3 of the last inp riser; 'space' draws a Metal4 stub one grid
    step under the Metal4 space from the first track.
    """
    upper = upper or []
    problems = [p for b in blocks + upper for p in b.check()]
    if problems:
        raise DrillError("; ".join(problems))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen: set[str] = set()
    for b in blocks + upper:
        for c in b.lib.cells:
            if c.name in seen:
                continue
            seen.add(c.name)
            lib.add(c)
    top = lib.new_cell(name)
    fp = Floorplan(lib, top)
    gap = block_gap()
    # x placement of both rows; escapes become risers (x0, x1, row)
    risers: dict[str, list[tuple[float, float, int]]] = {}
    xs_of: dict[str, float] = {}
    for row, row_blocks in ((0, blocks), (1, upper)):
        x = 0.0
        for b in row_blocks:
            bx0, _, bx1, _ = b.bbox
            ox = snap(x - bx0)
            xs_of[b.name] = ox
            for e in b.escapes:
                risers.setdefault(e.net, []).append((snap(e.x0 + ox), snap(e.x1 + ox), row))
            x = snap(ox + bx1 + gap)
    missing = [p for p in ports if p not in risers]
    if missing:
        raise DrillError(f"CTLE ports with no block escape: {', '.join(missing)}")
    # tracks bottom-up; the first clears the blocks' top edge by the wide-metal space
    space = rule("Mn_e")
    end = rule("Mn_c1")
    y = snap(space, up=True)
    nets = [n for n in ORDER if n in risers] + sorted(n for n in risers if n not in ORDER)
    for net in nets:
        w = track_width(net)
        xs = risers[net]
        x0, x1 = min(a for a, _, _ in xs) - end, max(b for _, b, _ in xs) + end
        grow = max(0.0, rule("Mn_d") / w - (x1 - x0)) / 2     # minimum metal area (M4.d)
        t = Track(net, snap(x0 - grow, up=False), snap(x1 + grow, up=True), y, snap(y + w))
        fp.tracks[net] = t
        rect(top, "Metal4", t.x0, t.y0, t.x1, t.y1)
        y = snap(t.y1 + space, up=True)
    # the upper row's escapes land on Metal4 pads in a strip of their own above the tracks
    # and drop in Metal5: a lower-row Metal3 riser and an upper-row riser at the same x
    # then never share a layer
    narrowest = min((b - a for xs in risers.values() for a, b, row in xs if row == 1), default=1.0)
    pad_h = snap(max(track_width(""), rule("Mn_d") / narrowest), up=True)   # M4.d minimum area
    pad_y0 = y
    y_ceiling = snap(pad_y0 + pad_h + space, up=True)
    for row, row_blocks in ((0, blocks), (1, upper)):
        for b in row_blocks:
            _, _, _, by1 = b.bbox
            ox = xs_of[b.name]
            if row == 0:
                origin = (ox, snap(-by1))
                top.add(gdstk.Reference(b.cell, origin))
            else:     # mirrored about x: its top edge (escapes) faces down onto the channel
                origin = (ox, snap(y_ceiling + by1))
                top.add(gdstk.Reference(b.cell, origin, x_reflection=True))
            fp.origins[b.name] = origin
    via3, via4 = CUTS["Via3"], CUTS["Via4"]
    e3 = max(via3.below_enc, via3.above_enc)
    e4 = max(via4.below_enc, via4.above_enc)

    def cuts(cut, e, a, b, y0, y1, net):
        if cut_array(top, cut, a + e, y0 + e, b - e, y1 - e) == 0:
            raise DrillError(f"riser of {net} ({b - a:.3f} um) too narrow for a {cut.layer}")

    def riser(a, b, row, t, with_via=True):
        if row == 0:
            rect(top, "Metal3", a, 0.0, b, t.y1)
            if with_via:
                cuts(via3, e3, a, b, t.y0, t.y1, t.net)
            return
        rect(top, "Metal3", a, pad_y0, b, y_ceiling)
        rect(top, "Metal4", a, pad_y0, b, pad_y0 + pad_h)
        cuts(via3, e3, a, b, pad_y0, pad_y0 + pad_h, t.net)
        cuts(via4, e4, a, b, pad_y0, pad_y0 + pad_h, t.net)
        rect(top, "Metal5", a, t.y0, b, pad_y0 + pad_h)
        if with_via:
            cuts(via4, e4, a, b, t.y0, t.y1, t.net)

    for net, xs in risers.items():
        for k, (a, b, row) in enumerate(xs):
            riser(a, b, row, fp.tracks[net],
                  not (fault == "open" and net == "inp" and k == len(xs) - 1))
    if fault == "short":      # an outp riser under the outn track lands on it too
        t = fp.tracks["outn"]
        a, b, row = next(r for r in risers["outp"] if t.x0 <= r[0] and r[1] <= t.x1)
        riser(a, b, row, t)
    if fault == "space":
        t = fp.tracks[nets[0]]
        y0 = t.y1 + rule("Mn_b") - rule("grid")
        rect(top, "Metal4", t.x0, y0, t.x0 + 1.0, y0 + rule("Mn_a"))
    for net in ports:
        t = fp.tracks[net]
        h = min(t.y1 - t.y0, t.x1 - t.x0)
        rect(top, "Metal4", t.x0, t.y0, t.x0 + h, t.y1, purpose="pin")
        label(top, net, t.x0 + h / 2, (t.y0 + t.y1) / 2, "Metal4")
    return fp
