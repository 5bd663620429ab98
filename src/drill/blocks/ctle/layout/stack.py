"""The CTLE top level: blocks stacked on one vertical axis, a routing band above each tier.

    tier 0 (bottom) ... tier n: each a row of blocks centred on x = 0, escapes up (block.py)
    band i (above tier i):      one horizontal Metal4 track per net with an escape in
                                tier i, spanning only its escapes and its trunks
    trunks:                     vertical Metal5 lines joining a net's tracks in different
                                bands (Via4 on each), at x positions the caller chooses,
                                mirror images for the differential nets

An escape rises in Metal3 from its block's top edge to its own track (Via3). Risers are
Metal3 and vertical, tracks Metal4 and horizontal, trunks Metal5 and vertical: no two nets
share a layer where they cross, so the wiring is correct by construction (LVS checks it
anyway). A trunk may not pass over a block that draws Metal4 or Metal5 (the peaking bank),
so such a block sits in the bottom tier. Ports are labelled on their tracks.
"""
from __future__ import annotations

import gdstk

from ....errors import DrillError
from ....geom import cut_array, label, rect
from ....tech import layer, rule, snap
from ....tech.stack import CUTS
from .block import Block
from .floorplan import Floorplan, Track, block_gap, track_width

# Track order in a band, bottom up: the pairs of differential nets side by side
ORDER = ["s1", "s2", "outn", "outp", "inp", "inn", "iref", "pk0", "pk1", "pk2",
         "g0", "g1", "g2", "os0", "os1", "os2", "os3", "os4", "vss", "vdd"]
UPPER_METALS = ("Metal4", "Metal5")


def _has(cell: gdstk.Cell, names) -> bool:
    for n in names:
        lay, dt = layer(n)
        if cell.get_polygons(layer=lay, datatype=dt):
            return True
    return False


def _cuts(top, cut, a, b, y0, y1, net):
    e = max(cut.below_enc, cut.above_enc)
    if cut_array(top, cut, a + e, y0 + e, b - e, y1 - e) == 0:
        raise DrillError(f"{net}: {b - a:.3f} x {y1 - y0:.3f} um too small for a {cut.layer}")


def stack(tiers: list[list[Block]], ports: list[str], trunks: dict[str, list[float]],
          name: str = "ctle", fault: str | None = None) -> Floorplan:
    """Place `tiers` bottom-up and route them. `trunks[net]` gives the x of each trunk of a
    net that has tracks in more than one band.

    Faults (tests only): 'short' lands an outp riser on the outn track as well; 'open'
    leaves out the Via3 of the inp riser; 'space' draws a Metal4 stub one grid step under
    the Metal4 space from the first track.
    """
    blocks = [b for t in tiers for b in t]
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
    # escapes per tier, in top coordinates; which bands each net has a track in
    risers: list[dict[str, list[tuple[float, float]]]] = []
    placed: list[list[tuple[Block, float]]] = []
    for row in tiers:
        total = sum(b.bbox[2] - b.bbox[0] for b in row) + gap * (len(row) - 1)
        x = snap(-total / 2)
        here: dict[str, list[tuple[float, float]]] = {}
        pl = []
        for b in row:
            ox = snap(x - b.bbox[0])
            pl.append((b, ox))
            for e in b.escapes:
                here.setdefault(e.net, []).append((snap(e.x0 + ox), snap(e.x1 + ox)))
            x = snap(ox + b.bbox[2] + gap)
        risers.append(here)
        placed.append(pl)
    bands = {n: [i for i, r in enumerate(risers) if n in r] for n in {n for r in risers for n in r}}
    missing = [p for p in ports if p not in bands]
    if missing:
        raise DrillError(f"ports with no block escape: {', '.join(missing)}")
    for net, idx in bands.items():
        if len(idx) > 1 and not trunks.get(net):
            raise DrillError(f"net {net} has tracks in bands {idx} but no trunk")
    tw = {n: max(track_width(n), snap(via4.size + 2 * max(via4.below_enc, via4.above_enc)
                                      + 2 * rule("grid"), up=True)) for n in bands}
    # tiers and bands bottom-up
    y = 0.0
    band_tracks: list[dict[str, Track]] = []
    for i, pl in enumerate(placed):
        h = max(b.bbox[3] - b.bbox[1] for b, _ in pl)
        y_top = snap(y + h)
        for b, ox in pl:
            origin = (ox, snap(y_top - b.bbox[3]))
            top.add(gdstk.Reference(b.cell, origin))
            fp.origins[b.name] = origin
        tracks: dict[str, Track] = {}
        yt = snap(y_top + space, up=True)
        here = risers[i]
        nets = [n for n in ORDER if n in here] + sorted(n for n in here if n not in ORDER)
        for net in nets:
            w = tw[net]
            xs = [v for a, b_ in here[net] for v in (a, b_)]
            if len(bands[net]) > 1:
                xs += [v for x in trunks[net] for v in (x - w / 2, x + w / 2)]
            x0, x1 = min(xs) - end, max(xs) + end
            grow = max(0.0, rule("Mn_d") / w - (x1 - x0)) / 2      # minimum metal area
            t = Track(net, snap(x0 - grow, up=False), snap(x1 + grow, up=True), yt, snap(yt + w))
            tracks[net] = t
            rect(top, "Metal4", t.x0, t.y0, t.x1, t.y1)
            yt = snap(t.y1 + space, up=True)
        for net, xs in here.items():
            t = tracks[net]
            for k, (a, b_) in enumerate(xs):
                rect(top, "Metal3", a, y_top, b_, t.y1)
                if not (fault == "open" and net == "inp"):
                    _cuts(top, via3, a, b_, t.y0, t.y1, net)
        if fault == "short" and "outp" in here and "outn" in tracks:
            t = tracks["outn"]            # an outp riser reaches the outn track as well
            a, b_ = here["outp"][0]
            rect(top, "Metal3", a, y_top, b_, max(t.y1, tracks["outp"].y1))
            _cuts(top, via3, a, b_, t.y0, t.y1, "outp")
        band_tracks.append(tracks)
        y = snap(max(yt, y_top + gap), up=True)
    # trunks: Metal5 from the lowest to the highest track of the net, Via4 on each
    for net, idx in bands.items():
        if len(idx) < 2:
            continue
        ts = [band_tracks[i][net] for i in idx]
        w = tw[net]
        for x in trunks[net]:
            a, b_ = snap(x - w / 2), snap(x + w / 2)
            for i in range(idx[0] + 1, idx[-1] + 1):
                for blk, ox in placed[i]:
                    bx0, _, bx1, _ = blk.bbox
                    if a < bx1 + ox and b_ > bx0 + ox and _has(blk.cell, UPPER_METALS):
                        raise DrillError(f"trunk of {net} at x={x} crosses {blk.name}, "
                                         f"which draws Metal4/Metal5")
            rect(top, "Metal5", a, ts[0].y0, b_, ts[-1].y1)
            for t in ts:
                _cuts(top, via4, a, b_, t.y0, t.y1, net)
    for i, tracks in enumerate(band_tracks):
        for net, t in tracks.items():
            fp.tracks[f"{net}@{i}"] = t
    if fault == "space":
        t = band_tracks[0][next(iter(band_tracks[0]))]
        y0 = t.y1 + rule("Mn_b") - rule("grid")
        rect(top, "Metal4", t.x0, y0, t.x0 + 1.0, y0 + rule("Mn_a"))
    for net in ports:
        t = band_tracks[bands[net][0]][net]
        h = min(t.y1 - t.y0, t.x1 - t.x0)
        rect(top, "Metal4", t.x0, t.y0, t.x0 + h, t.y1, purpose="pin")
        label(top, net, t.x0 + h / 2, (t.y0 + t.y1) / 2, "Metal4")
    return fp
