"""Matched MOS arrays (pairs, mirrors, folded mirrors): rows routed and tied, in a tap ring.

    rows:   RowPlan per row (gate/strip nets, channel order), stacked downward: odd rows
            are mirrored about the channel they share with the row above (so their channel
            order reads from their own side); an even row below faces the row above gate
            side to gate side. Rows walled in by other rows tie their dummy gates to a gate
            track of the tie net (the first row, and the last if mirrored, may run them out
            to the ring instead).
    spines: nets whose tracks appear more than once are joined by Metal3 spines at both
            row ends; the left order is mirrored on the right, so no net is always nearest.
    ring:   a closed ptap (nmos) or ntap (pmos, inside one NWell) ring is the bulk tie;
            dummy gates run out in Metal1 to it, so dummies are off (gate at bulk).

Every track of every net spans the same x range (spine to spine): equal Metal2 length.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import gdstk

from ..errors import DrillError
from ..geom import rect
from ..tech import layer, rule, snap
from .mos import DEVICES, Dims, Row, RowPlan, load_row, place, place_row_cell, to_top, via2, wire_row
from .pins import pin
from .ring import Ring, tap_ring


@dataclass
class ArraySpec:
    name: str
    dev: str
    wf: float
    l: float
    rows: list[RowPlan]
    spine_left: list[str]           # spine order at the left end, from the rows outward
    spine_right: list[str]          # the same at the right end (D1/D2 swapped: balanced)
    pins: list[str]                 # nets labelled on their Metal2 tracks
    bulk_pin: str = "B"
    fault: str | None = None        # planted faults for tests (see build_array)


@dataclass
class ArrayInfo:
    ring: Ring
    rows: list[Row]
    tracks: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    spines: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    bbox: tuple[float, float, float, float] = (0, 0, 0, 0)


def ring_gap() -> float:
    """Diffusion-to-diffusion clearance of the tie ring (pSD/NWell enclosures plus spacing)."""
    return snap(max(rule("pSD_c1") + rule("pSD_d"), rule("pSD_c") + rule("pSD_d1"),
                    rule("Act_b"), rule("M1_b")), up=True)


def _ring_inner(top: gdstk.Cell, pol: str) -> tuple[float, float, float, float]:
    """Inner edge of the tie ring: ring_gap() beyond everything drawn, and for nmos also
    pSD.c + pSD.d beyond the rows' Activ, since tap_ring's pSD reaches pSD.c inside its
    diffusion and must keep pSD.d from the n+ Activ (without spines nothing else keeps
    it there). pmos: the PCell's pSD sits pSD.d1 from the ntap diffusion."""
    bb = top.bounding_box()
    gap = ring_gap()
    box = [bb[0][0] - gap, bb[0][1] - gap, bb[1][0] + gap, bb[1][1] + gap]
    name, g = ("Activ", rule("pSD_c") + rule("pSD_d")) if pol == "n" else ("pSD", rule("pSD_d1"))
    lay, dt = layer(name)
    polys = top.get_polygons(layer=lay, datatype=dt)
    if polys:
        (x0, y0), (x1, y1) = gdstk.Cell("_diff").add(*polys).bounding_box()
        box = [min(box[0], x0 - g), min(box[1], y0 - g), max(box[2], x1 + g), max(box[3], y1 + g)]
    # outward onto the grid: the clearances are minima
    return (-snap(-box[0], up=True), -snap(-box[1], up=True), snap(box[2], up=True), snap(box[3], up=True))


def build_array(spec: ArraySpec) -> tuple[gdstk.Library, ArrayInfo]:
    """Draw the array. Faults (tests only): 'no_dummies' draws the rows without their end
    dummies; 'finger_w' makes ONE matched finger of the first row 50 nm wider (its Activ
    extended under that gate only), the smallest realistic drawing slip; 'd1_load' hangs
    10 um of Metal2 on drain D1 alone (an unbalanced route)."""
    d = Dims()
    _, pol = DEVICES[spec.dev]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(spec.name)
    plans = [_strip_dummies(p) if spec.fault == "no_dummies" else p for p in spec.rows]
    rows = [load_row(spec.dev, p.wf or spec.wf, p.l or spec.l, len(p.gate_nets)) for p in plans]
    # rows of different lengths are centred on the longest (equal rows: no shift)
    dxs = _centring(rows)
    rows = [_shifted(r, dx) for r, dx in zip(rows, dxs)]
    for r in rows:
        if r.cell.name not in {c.name for c in lib.cells}:
            lib.add(r.cell)
    # spines: nets with more than one track overall, left order mirrored on the right
    count: dict[str, int] = {}
    for p in plans:
        for n in p.sd_tracks + p.gate_tracks:
            count[n] = count.get(n, 0) + 1
    spine_nets = [n for n in spec.spine_left if count.get(n, 0) > 1]
    right_nets = [n for n in spec.spine_right if count.get(n, 0) > 1]
    x_lo_row = min(r.gates_x[0] for r in rows) - 1.0 * d.track_pitch
    x_hi_row = max(r.gates_x[-1] for r in rows) + 1.0 * d.track_pitch
    tw = d.track_w
    # spines carry two Via2 side by side on every track they join (half the via resistance)
    sw = snap(2 * d.vn + rule("Vn_b") + 2 * d.vn_end, up=True)
    sp = snap(sw + rule("Mn_e"), up=True)       # wide-metal space between neighbouring spines
    left = {n: snap(x_lo_row - d.m2_s - sw / 2 - k * sp) for k, n in enumerate(spine_nets)}
    right = {n: snap(x_hi_row + d.m2_s + sw / 2 + k * sp) for k, n in enumerate(right_nets)}
    x_lo = (min(left.values()) - sw / 2) if left else x_lo_row
    x_hi = (max(right.values()) + sw / 2) if right else x_hi_row
    # tracks reach at least over the end strips' Via1 with the Metal2 end enclosure
    # (Mn.c1): long gates put those strips beyond a track pitch from the end gates
    reach = d.v1 / 2 + d.vn_end
    x_lo = snap(min(x_lo, min(r.strips_x[0] for r in rows) - reach))
    x_hi = snap(max(x_hi, max(r.strips_x[-1] for r in rows) + reach))
    # rows: the first as drawn, the second mirrored below it across the shared channel
    wirings = [wire_row(r, p, x_lo, x_hi, d) for r, p in zip(rows, plans)]
    offsets, mirrors = _stack(wirings, d)
    for k, w in enumerate(wirings):
        if w.dummy_stubs_x and not _faces_ring(k, len(rows)):
            raise DrillError(f"{spec.name}: row {k} faces another row with its gates, so its "
                             "dummy gates need a gate track on their tie net")
    info = ArrayInfo(ring=None, rows=rows)  # type: ignore[arg-type]
    for r, w, dy, m, dx in zip(rows, wirings, offsets, mirrors, dxs):
        place_row_cell(top, r, dy, m, dx)
        place(top, w.shapes, dy, m)
        for t in w.sd_tracks + w.gate_tracks:
            ya, yb = sorted((to_top(t.y0, dy, m), to_top(t.y1, dy, m)))
            info.tracks.setdefault(t.net, []).append((x_lo, ya, x_hi, yb))
    if spec.fault == "d1_load":     # planted: 10 um of extra Metal2 on one drain only
        t = info.tracks["D1"][0]
        rect(top, "Metal2", x_hi, t[1], x_hi + 10.0, t[3])
    # spines (Metal3) with a Via2 on every track of their net, at both ends
    for n in spine_nets:
        ys = [y for t in info.tracks[n] for y in (t[1], t[3])]
        for x in (left[n], right[n]):
            rect(top, "Metal3", x - sw / 2, min(ys), x + sw / 2, max(ys))
            info.spines.setdefault(n, []).append((x - sw / 2, min(ys), x + sw / 2, max(ys)))
            off = (d.vn + rule("Vn_b")) / 2
            for t in info.tracks[n]:
                via2(top, x - off, (t[1] + t[3]) / 2, d)
                via2(top, x + off, (t[1] + t[3]) / 2, d)
    # tie ring around everything; the NWell of a pmos array covers it all
    inner = _ring_inner(top, pol)
    kind = "ptap" if pol == "n" else "ntap"
    ring = tap_ring(top, kind, inner, label=spec.bulk_pin, own_well=False)
    if pol == "p":
        e = rule("NW_e")
        o = ring.outer
        rect(top, "NWell", o[0] - e, o[1] - e, o[2] + e, o[3] + e)
    info.ring = ring
    if spec.fault == "finger_w":
        r, p = rows[0], plans[0]
        i = next(i for i, dev in enumerate(p.device) if dev != "MD")
        rect(top, "Activ", r.strips_x[i], r.act_y[1] - d.m1_w, r.strips_x[i + 1],
             r.act_y[1] + 10 * rule("grid"))
    # dummy gates out to the ring, on their gate side
    for r, w, dy, m in zip(rows, wirings, offsets, mirrors):
        for x in w.dummy_stubs_x:
            y_from = to_top(_stub_start(r, d), dy, m)
            y_to = ring.inner[3] + d.m1_w if not m else ring.inner[1] - d.m1_w
            rect(top, "Metal1", x - d.m1_w / 2, y_from, x + d.m1_w / 2, y_to)
    # pins on the tracks (left end of the first track of each net)
    # pins: on the middle of the left spine where there is one (equally far from every
    # row), else on the left end of the net's track
    for n in spec.pins:
        if n in info.spines:
            x0, y0, x1, y1 = info.spines[n][0]
            ym = min((t for t in info.tracks[n]), key=lambda t: abs((t[1] + t[3]) / 2 - (y0 + y1) / 2))
            pin(top, n, (x0 + x1) / 2, (ym[1] + ym[3]) / 2, "Metal3", tw / 2)
        else:
            t = info.tracks[n][0]
            pin(top, n, t[0] + tw / 2, (t[1] + t[3]) / 2, "Metal2", tw / 2)
    b = top.bounding_box()
    info.bbox = (b[0][0], b[0][1], b[1][0], b[1][1])
    return lib, info


def _centring(rows: list[Row]) -> list[float]:
    """x shift of each row putting its gate centre on the longest row's (on the grid)."""
    mid = [(r.gates_x[0] + r.gates_x[-1]) / 2 for r in rows]
    ref = mid[max(range(len(rows)), key=lambda k: r_len(rows[k]))]
    return [snap(ref - m) for m in mid]


def r_len(r: Row) -> float:
    return r.strips_x[-1] - r.strips_x[0]


def _shifted(r: Row, dx: float) -> Row:
    if not dx:
        return r
    return replace(r, gates_x=[g + dx for g in r.gates_x], strips_x=[x + dx for x in r.strips_x])


def _stack(wirings, d: Dims) -> tuple[list[float], list[bool]]:
    """Row offsets downward: odd rows mirrored, sharing the channel side with the row
    above; even rows below an odd one face it with their gate sides, M2 space apart."""
    offsets, mirrors = [0.0], [False]
    for k in range(1, len(wirings)):
        a, b = wirings[k - 1], wirings[k]
        if k % 2:
            offsets.append(snap(offsets[-1] + a.y_sd_edge - d.m2_s + b.y_sd_edge))
        else:
            offsets.append(snap(offsets[-1] - a.y_gate_edge - d.m2_s - b.y_gate_edge))
        mirrors.append(bool(k % 2))
    return offsets, mirrors


def _faces_ring(k: int, n: int) -> bool:
    """Whether row k's gate side looks at the ring (first row; last row when mirrored)."""
    return k == 0 or (k == n - 1 and k % 2 == 1)


def _stub_start(row: Row, d: Dims) -> float:
    from .mos import gate_contact_y
    return gate_contact_y(row, d) - d.m1_end


def _strip_dummies(p: RowPlan) -> RowPlan:
    """The same row without its dummy gates (planted fault): outer strips stay."""
    keep = [i for i, dev in enumerate(p.device) if dev != "MD"]
    lo, hi = keep[0], keep[-1]
    return RowPlan(p.gate_nets[lo:hi + 1], p.device[lo:hi + 1], p.strip_nets[lo:hi + 2],
                   p.sd_tracks, p.gate_tracks, p.dummy_tie, p.wf, p.l)
