"""A block's top level: blocks stacked on one vertical axis, routing bands between tiers.

    tiers, bottom up:  each a row of blocks centred on x = 0 that faces up (escapes on its
                       top edge, block.py) or down (drawn mirrored: escapes on its bottom)
    bands:             between two tiers when one of them faces it (and above / below the
                       ends): one horizontal Metal4 track per net with an escape there,
                       spanning only its escapes and its trunks
    trunks:            vertical Metal5 lines joining a net's tracks in different bands
                       (Via4 on each), at x positions the caller chooses, mirror images for
                       the differential nets

An escape rises (or drops) in Metal3 from its block's edge to its own track (Via3). Risers
are Metal3 and vertical, tracks Metal4 and horizontal, trunks Metal5 and vertical, so nets
cross only on different layers; in a band shared by two tiers the lower tier's nets take
the lower tracks, so risers from below and from above never meet (checked). A trunk may not
pass over a block that draws Metal4 or Metal5 (the peaking bank). The wiring is correct by
construction and LVS checks it anyway. Ports are labelled on their tracks.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ...errors import DrillError
from ...geom import cut_array, label, rect
from ..mos import Dims
from ...tech import em, layer, rule, snap
from ...tech.stack import CUTS
from .block import Block

# Project choices (not rules). Blocks stand this far apart: it clears the largest spacing
# between any two block edges (NWell to NWell, NW_b), checked in block_gap().
GAP_OVER_NWELL = 2.0


@dataclass(frozen=True)
class Routing:
    """A block's routing choices: track widths (um) of its wide nets (others at the via pad
    size), the currents (mA) its tracks and trunks are sized and EM-checked for, and the
    track order in a band, bottom up (nets not named go last, by name; `outward`: from the
    facing tier outward). A block's risers
    carry what the block declares through that port (Block.currents)."""
    wide: dict[str, float] = field(default_factory=dict)
    em_ma: dict[str, float] = field(default_factory=dict)
    order: tuple[str, ...] = ()
    # read `order` from the facing tier outward in a band faced from above only (the bottom
    # band of a downward tier), so mirrored tiers get mirrored bands
    outward: bool = False
    # net -> the one band its design current flows in (e.g. vss from the tails to its pin):
    # its tracks in the other bands and its trunks carry no bias current and are drawn at
    # the via pad size, unchecked
    current_band: dict[str, int] = field(default_factory=dict)

    def carries(self, net: str, band: int | None) -> bool:
        """Whether the net's route piece in `band` (None: a trunk) carries em_ma[net]."""
        return net in self.em_ma and self.current_band.get(net, band) == band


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
    # (net, what, layer, width um or cut count, current mA) of every route piece that
    # carries a design current
    pieces: list[tuple[str, str, str, float, float]] = field(default_factory=list)

    def em_violations(self) -> list[str]:
        """Route pieces of the high-current nets over the kit's electromigration limits:
        lines by width (mA per um), landings by cut count (mA per cut)."""
        out = []
        for net, what, lay, v, i in self.pieces:
            if lay.startswith("Via"):
                need = -(-i // em.via_ma(lay))
                if v < need:
                    out.append(f"{net} {what}: {int(v)} {lay} cuts for {i} mA, needs {int(need)}")
            else:
                j = em.jmax_ma_per_um(lay)
                if v * j < i - 1e-9:
                    out.append(f"{net} {what}: {lay} {v:.3f} um carries {i} mA, needs {i / j:.3f} um")
        return out

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return (x0, y0, x1, y1)


def metal_space(w_a: float, w_b: float) -> float:
    """Space between two parallel Metal2-5 lines of widths w_a, w_b: the wide-metal space
    (Mn.f) when one is wider than the deck's threshold (it compares with Mn_f_w / 2), else
    Mn.e."""
    return rule("Mn_f") if max(w_a, w_b) > rule("Mn_f_w") / 2 else rule("Mn_e")


def track_width(net: str, routing: Routing = Routing()) -> float:
    d = Dims()
    return routing.wide.get(net, snap(max(d.track_w, CUTS["Via3"].size + 2 * rule("Mn_c1")),
                                      up=True))


def trunk_width(net: str, routing: Routing = Routing()) -> float:
    """Width of a net's tracks and trunks as drawn: its track width, at least a Via4 pad."""
    via4 = CUTS["Via4"]
    return max(track_width(net, routing), snap(via4.size + 2 * max(via4.below_enc, via4.above_enc)
                                               + 2 * rule("grid"), up=True))


UPPER_METALS = ("Metal4", "Metal5")


def _has(cell: gdstk.Cell, names) -> bool:
    for n in names:
        lay, dt = layer(n)
        if cell.get_polygons(layer=lay, datatype=dt):
            return True
    return False


def _cuts(top, cut, a, b, y0, y1, net) -> int:
    e = max(cut.below_enc, cut.above_enc)
    n = cut_array(top, cut, a + e, y0 + e, b - e, y1 - e)
    if n == 0:
        raise DrillError(f"{net}: {b - a:.3f} x {y1 - y0:.3f} um too small for a {cut.layer}")
    return n


def tier_origins(bboxes: list[tuple[float, float, float, float]],
                 x0: float | None = None) -> list[float]:
    """x offsets of a tier's blocks (bounding boxes), side by side block_gap() apart and
    centred on x = 0 as a row, or from left edge `x0`: what stack() places, for a caller
    that aligns escapes."""
    gap = block_gap()
    total = sum(b[2] - b[0] for b in bboxes) + gap * (len(bboxes) - 1)
    x = snap(-total / 2) if x0 is None else snap(x0)
    out = []
    for b in bboxes:
        ox = snap(x - b[0])
        out.append(ox)
        x = snap(ox + b[2] + gap)
    return out


@dataclass
class Tier:
    blocks: list[Block]
    down: bool = False          # mirrored: its escapes face the band below it
    x0: float | None = None     # the tier's left edge; None: centred on x = 0


def _band_order(lower: dict, upper: dict, order: tuple[str, ...]) -> list[str]:
    """Lower-tier nets first, shared ones next, upper-tier nets last (each in the routing order); the
    shared nets in the first order in which no riser from below meets one from above."""
    key = lambda n: (order.index(n) if n in order else len(order), n)
    lo, up = set(lower), set(upper)
    first, last = sorted(lo - up, key=key), sorted(up - lo, key=key)
    shared = sorted(lo & up, key=key)
    sp = rule("Mn_b")

    def meet(a, b):
        return any(a0 < b1 + sp and b0 < a1 + sp for a0, a1, _ in lower[a] for b0, b1, _ in upper[b])
    # the lexicographically first order (in the routing order) in which no riser from below
    # meets one from above above its track: a min-key topological sort of "a before b"
    # (what trying the permutations in order finds first, without their n! cost)
    before = {a: {b for b in shared if b != a and meet(a, b)} for a in shared}
    indeg = {n: sum(n in v for v in before.values()) for n in shared}
    ready = [n for n in shared if indeg[n] == 0]
    out: list[str] = []
    while ready:
        n = min(ready, key=key)
        ready.remove(n)
        out.append(n)
        for m in sorted(before[n], key=key):
            indeg[m] -= 1
            if indeg[m] == 0:
                ready.append(m)
    if len(out) == len(shared):
        return first + out + last
    return first + shared + last            # _check_meet names the clash


def stack(tiers: list[Tier], ports: list[str], trunks: dict[str, list[float]],
          name: str, routing: Routing = Routing(), fault: str | None = None,
          open_net: str = "inp") -> Floorplan:
    """Place `tiers` bottom-up and route them. `trunks[net]` gives the x of each trunk of a
    net that has tracks in more than one band.

    Faults (tests only): 'short' lands an outp riser on the outn track as well; 'open'
    leaves out the Via3 of the `open_net` risers; 'space' draws a Metal4 stub one grid step under
    the Metal4 space from the first track.
    """
    blocks = [b for t in tiers for b in t.blocks]
    problems = [p for b in blocks for p in b.check()]
    if problems:
        raise DrillError("; ".join(problems))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen: set[str] = set()
    for b in blocks:
        for c in b.lib.cells:
            if c.name not in seen:
                seen.add(c.name)
                lib.add(c)
    top = lib.new_cell(name)
    fp = Floorplan(lib, top)
    gap, space, end = block_gap(), rule("Mn_e"), rule("Mn_c1")
    via3, via4 = CUTS["Via3"], CUTS["Via4"]
    n = len(tiers)
    # x placement; each tier's escapes (x0, x1, mA) go to band k+1 (up) or k (down)
    esc: list[dict[str, list[tuple[float, float, float]]]] = []
    xs_of: list[list[float]] = []
    for t in tiers:
        here: dict[str, list[tuple[float, float, float]]] = {}
        ox_list = tier_origins([b.bbox for b in t.blocks], t.x0)
        for b, ox in zip(t.blocks, ox_list):
            count = {m: sum(e.net == m for e in b.escapes) for m in b.currents}
            for e in b.escapes:
                ma = b.currents[e.net] / count[e.net] if e.net in b.currents else 0.0
                here.setdefault(e.net, []).append((snap(e.x0 + ox), snap(e.x1 + ox), ma))
        esc.append(here)
        xs_of.append(ox_list)
    below = [esc[k - 1] if k > 0 and not tiers[k - 1].down else {} for k in range(n + 1)]
    above = [esc[k] if k < n and tiers[k].down else {} for k in range(n + 1)]
    bands = {}
    for k in range(n + 1):
        for net in sorted(set(below[k]) | set(above[k])):     # sorted: the same GDS every run
            bands.setdefault(net, []).append(k)
    missing = [p for p in ports if p not in bands]
    if missing:
        raise DrillError(f"ports with no block escape: {', '.join(missing)}")
    for net, idx in bands.items():
        if len(idx) > 1 and not trunks.get(net):
            raise DrillError(f"net {net} has tracks in bands {idx} but no trunk")
    tw = {m: trunk_width(m, routing) for m in bands}
    quiet = {m: trunk_width(m) for m in routing.current_band}   # elsewhere
    y = 0.0
    band_tracks: list[dict[str, Track]] = []
    spans: list[tuple[Block, float, float, float]] = []      # block, ox, y0, y1 in top
    for k in range(n + 1):
        tracks: dict[str, Track] = {}
        nets = _band_order(below[k], above[k], routing.order)
        if routing.outward and above[k] and not below[k]:
            nets = nets[::-1]
        if nets:
            y_lo = y                      # the lower tier's escape edge (or the bottom)
            yt = snap(y_lo + space, up=True)
            prev_w = 0.0
            for net in nets:
                w = tw[net] if routing.current_band.get(net, k) == k else quiet[net]
                if prev_w:
                    yt = snap(yt - space + metal_space(prev_w, w), up=True)
                prev_w = w
                xs = [v for src in (below[k], above[k]) for a, b_, _ in src.get(net, [])
                      for v in (a, b_)]
                if len(bands[net]) > 1:
                    xs += [v for x in trunks[net] for v in (x - w / 2, x + w / 2)]
                x0, x1 = min(xs) - end, max(xs) + end
                grow = max(0.0, rule("Mn_d") / w - (x1 - x0)) / 2      # minimum metal area
                t = Track(net, snap(x0 - grow, up=False), snap(x1 + grow, up=True), yt, snap(yt + w))
                tracks[net] = t
                rect(top, "Metal4", t.x0, t.y0, t.x1, t.y1)
                if routing.carries(net, k):
                    fp.pieces.append((net, f"track in band {k}", "Metal4", w, routing.em_ma[net]))
                yt = snap(t.y1 + space, up=True)
            y_hi = yt                     # the upper tier's escape edge
            _risers(fp, top, tracks, below[k], y_lo, None, k, fault, open_net)
            _risers(fp, top, tracks, above[k], None, y_hi, k, fault, open_net)
            _check_meet(tracks, below[k], above[k], k)
            _join_close(top, below[k], above[k], y_lo, y_hi, k)
            y = y_hi
        band_tracks.append(tracks)
        if k == n:
            break
        t = tiers[k]
        if k > 0 and not nets:
            y = snap(y + gap, up=True)    # back to back: the block gap only
        h = max(b.bbox[3] - b.bbox[1] for b in t.blocks)
        for b, ox in zip(t.blocks, xs_of[k]):
            if t.down:                    # escape edge (its top, mirrored) at y
                origin = (ox, snap(y + b.bbox[3]))
                top.add(gdstk.Reference(b.cell, origin, x_reflection=True))
                spans.append((b, ox, y, y + b.bbox[3] - b.bbox[1]))
            else:                         # escape edge at y + h
                origin = (ox, snap(y + h - b.bbox[3]))
                top.add(gdstk.Reference(b.cell, origin))
                spans.append((b, ox, y + h - (b.bbox[3] - b.bbox[1]), y + h))
            fp.origins[b.name] = origin
        y = snap(y + h)
    _trunks(fp, top, bands, band_tracks, trunks, {**tw, **quiet}, spans,
            {m: i for m, i in routing.em_ma.items() if routing.carries(m, None)})
    for k, tracks in enumerate(band_tracks):
        for net, t in tracks.items():
            fp.tracks[f"{net}@{k}"] = t
    if fault == "space":
        first = next(tr for tr in band_tracks if tr)
        t = next(iter(first.values()))
        y0 = t.y1 + rule("Mn_b") - rule("grid")
        rect(top, "Metal4", t.x0, y0, t.x0 + 1.0, y0 + rule("Mn_a"))
    for net in ports:
        t = band_tracks[bands[net][0]][net]
        h = min(t.y1 - t.y0, t.x1 - t.x0)
        rect(top, "Metal4", t.x0, t.y0, t.x0 + h, t.y1, purpose="pin")
        label(top, net, t.x0 + h / 2, (t.y0 + t.y1) / 2, "Metal4")
    return fp


def _risers(fp, top, tracks, src, y_from, y_to, k, fault, open_net="inp"):
    """Metal3 from a tier's escape edge to each net's track, Via3 on the track. From below
    (y_from given) or from above (y_to given)."""
    via3 = CUTS["Via3"]
    for net, xs in src.items():
        t = tracks[net]
        for a, b_, ma in xs:
            y0, y1 = (y_from, t.y1) if y_to is None else (t.y0, y_to)
            rect(top, "Metal3", a, y0, b_, y1)
            if fault == "open" and net == open_net:
                continue
            n = _cuts(top, via3, a, b_, t.y0, t.y1, net)
            if ma:
                what = f"riser at x={a:g} (band {k})"
                fp.pieces += [(net, what, "Metal3", b_ - a, ma), (net, what, via3.layer, n, ma)]
    if fault == "short" and "outp" in src and "outn" in tracks:
        t = tracks["outn"]               # an outp riser reaches the outn track as well
        a, b_, _ = src["outp"][0]
        o = tracks["outp"]
        y0, y1 = (y_from, max(t.y1, o.y1)) if y_to is None else (min(t.y0, o.y0), y_to)
        rect(top, "Metal3", a, y0, b_, y1)
        _cuts(top, via3, a, b_, t.y0, t.y1, "outp")


def _check_meet(tracks, lower, upper, k):
    """A riser from below and one from above of different nets must not meet in Metal3."""
    sp = rule("Mn_b")
    for na, xa in lower.items():
        for nb, xb in upper.items():
            if na == nb or tracks[na].y1 + sp <= tracks[nb].y0:
                continue
            for a0, a1, _ in xa:
                for b0, b1, _ in xb:
                    if a0 < b1 + sp and b0 < a1 + sp:
                        raise DrillError(f"band {k}: riser of {na} from below meets riser of "
                                         f"{nb} from above at x={a0:g}")


def _join_close(top, lower, upper, y_lo, y_hi, k):
    """A riser from below and one from above of the same net closer than the Metal3 space
    would leave a notch: fill the box spanning both over the band's height, after checking
    that the box keeps the space from every other net's riser in the band."""
    sp = rule("Mn_b")
    boxes = []
    for net in sorted(set(lower) & set(upper)):
        for a0, a1, _ in lower[net]:
            for b0, b1, _ in upper[net]:
                if a0 < b1 + sp and b0 < a1 + sp:
                    boxes.append((net, min(a0, b0), max(a1, b1)))
    for net, x0, x1 in boxes:
        for other, xs in list(lower.items()) + list(upper.items()):
            if other == net:
                continue
            for c0, c1, _ in xs:
                if c0 < x1 + sp and x0 < c1 + sp:
                    raise DrillError(f"band {k}: joining the {net} risers at x={x0:g} comes "
                                     f"too close to {other}")
        rect(top, "Metal3", x0, y_lo, x1, y_hi)


def _trunks(fp, top, bands, band_tracks, trunks, tw, spans, em_ma):
    """Metal5 from the lowest to the highest track of a net, Via4 on each; never over a
    block that draws Metal4/Metal5."""
    via4 = CUTS["Via4"]
    for net, idx in bands.items():
        if len(idx) < 2:
            continue
        ts = [band_tracks[k][net] for k in idx]
        w = tw[net]
        for x in trunks[net]:
            a, b_ = snap(x - w / 2), snap(x + w / 2)
            for blk, ox, y0, y1 in spans:
                bx0, _, bx1, _ = blk.bbox
                if (a < bx1 + ox and b_ > bx0 + ox and y0 < ts[-1].y1 and y1 > ts[0].y0
                        and _has(blk.cell, UPPER_METALS)):
                    raise DrillError(f"trunk of {net} at x={x} crosses {blk.name}, "
                                     f"which draws Metal4/Metal5")
            rect(top, "Metal5", a, ts[0].y0, b_, ts[-1].y1)
            if net in em_ma:
                fp.pieces.append((net, f"trunk at x={x:g}", "Metal5", w, em_ma[net]))
            for t in ts:
                n = _cuts(top, via4, a, b_, t.y0, t.y1, net)
                if net in em_ma:
                    fp.pieces.append((net, f"trunk at x={x:g} landing", via4.layer, n, em_ma[net]))
