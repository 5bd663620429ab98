"""A compact CML latch cell: loads directly over the pairs, every output net one short channel.

    top edge ─ escapes (Metal3): vss | ck_t bias in on | top | op ip bias ck_h | vss
                                 (st, sx and the tail node join their rows inside, unescaped)
               ring (ptap, closed; its Metal1 is vss)
    loads      rppd row   D R(on) R(op) D        heads: top track (vdd or `top`), on | op tracks
    track row  T  gates up   [ip, vss, in]        channel down [on, st, op]
    cross row  C  mirrored   channel up [on, sx, op]   gates down [op, vss, on]
    clock row  K  gates up   [ck_t, ck_h, vss]    channel down [st, t, sx]
    tail rows  TL folded     channel [t, vss]     gates [bias, vss]

The tracking and cross pairs face each other across one channel holding both rows' drain
tracks, the cross pair's gate tracks sit just below it and the loads just above, so each
output is one Metal3 line (left of the axis for `on`, its mirror image for `op`) dropping from
the load's track through the two drain tracks to the cross gate track, with tracks no wider
than their row. Pairs are common-centroid AABB BBAA units about the row's centre with the
shared source at both row ends, one end dummy per side (gate on vss), and the cell is a mirror
image about x = 0 but for its two internal sources' (st, sx) and the tail/bias lines' places.
Only the outputs, inputs, clocks, bias, supply and vss leave the cell, as Metal3 escapes to its
top edge (the floorplan block contract, gen/floorplan/block.py); the cell is a `Block`.

Drawn with the kit's nmos and rppd PCells (drill.gen.mos.load_row, drill.gen.rstring), wired by
drill.gen.mos.wire_row; every dimension from named kit rules.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ..errors import DrillError
from ..geom import label, rect, via_stack
from ..tech import rule, snap
from .floorplan.block import Block, draw_escape, em_width
from .floorplan.escapes import ESC_SPACE, WIDE, via2_row
from .mos import Dims, RowPlan, finger_width, load_row, place, place_row_cell, um, wire_row
from .mos_array import _ring_inner, _stack, _shifted
from .ring import ring_width, tap_ring

DEV = "sg13_lv_nmos"


@dataclass(frozen=True)
class Mos:
    """A device's total width, length (um) and finger count."""
    w: float
    l: float
    ng: int

    @property
    def wf(self) -> float:
        return finger_width(self.w, self.ng)


@dataclass(frozen=True)
class Res:
    """An rppd load: width, length (um)."""
    w: float
    l: float


@dataclass(frozen=True)
class LatchNets:
    """The latch's nets. Transparent while ck_t is high; op is high when ip was high
    (op = drain of the in-side tracking device and of the cross device gated by on)."""
    ip: str
    in_: str
    op: str
    on: str
    ck_t: str
    ck_h: str
    bias: str = "iref"       # the tail's gate (a mirror's reference line)
    top: str = "vdd"         # the loads' supply end
    tail: str = "t"          # internal: tail drain / clock pair source
    st: str = "st"           # internal: tracking pair source
    sx: str = "sx"           # internal: cross pair source
    vss: str = "vss"


@dataclass(frozen=True)
class LatchSpec:
    name: str
    nets: LatchNets
    tail: Mos
    clock: Mos
    track: Mos
    cross: Mos
    load: Res
    load_ohm: float                     # the rppd's value as the CDL writes it
    tail_rows: int = 1                  # the tail folded into this many rows
    inst: dict = field(default_factory=dict)    # role -> instance name (tl ck1 ck2 tr1 tr2 cx1 cx2 rl1 rl2)
    tail_ma: float = 1.0                # design tail current (escapes' electromigration width)
    fault: dict = field(default_factory=dict)   # role -> k fingers drawn as dummies (tests)
    # the clock escapes' sides: ck_t left of the axis (default) or right, so that latches
    # transparent on opposite phases can stand mirrored with each clock net at one x
    ck_t_right: bool = False

    def names(self) -> dict[str, str]:
        roles = ("tl", "ck1", "ck2", "tr1", "tr2", "cx1", "cx2", "rl1", "rl2")
        return {r: self.inst.get(r, f"{self.name}_{r}") for r in roles}


# --------------------------------------------------------------------------- finger plans

def pair_fingers(a: str, b: str, da: str, db: str, s: str, ga: str, gb: str, ng: int) -> list[tuple]:
    """Two devices sharing source s, ng fingers each: units AABB BBAA ... on strips
    S DA S DB S, so the row starts and ends on the source and each device's centroid is the
    row's centre for an even unit count. Fingers as (device, gate, left strip, right strip)."""
    if ng % 2:
        raise DrillError(f"{a}/{b}: a pair row needs an even finger count per device, got {ng}")
    unit_a = [(a, ga, s, da), (a, ga, da, s)]
    unit_b = [(b, gb, s, db), (b, gb, db, s)]
    out = []
    for k in range(ng // 2):
        out += unit_a + unit_b if k % 2 == 0 else unit_b + unit_a
    return out


def tail_fingers(t: str, d: str, g: str, s: str, ng: int) -> list[tuple]:
    return [(t, g, s, d) if k % 2 == 0 else (t, g, d, s) for k in range(ng)]


def _plan(fingers, sd, gt, wf, l, vss, nd=1) -> RowPlan:
    for (_, _, _, r), (_, _, left, _) in zip(fingers, fingers[1:]):
        if r != left:
            raise DrillError(f"finger plan: strip {r} meets {left}")
    first, last = fingers[0][2], fingers[-1][3]
    gates = [vss] * nd + [f[1] for f in fingers] + [vss] * nd
    dev = ["MD"] * nd + [f[0] for f in fingers] + ["MD"] * nd
    strips = [first] * (nd + 1) + [f[3] for f in fingers] + [last] * nd
    return RowPlan(gates, dev, strips, sd, gt, vss, wf, l)


def _off(fingers: list[tuple], device: str, k: int, vss: str) -> list[tuple]:
    """Planted fault: the first k fingers of `device` drawn as dummies (gate on vss)."""
    out, left = [], k
    for f in fingers:
        if f[0] == device and left:
            out.append(("MD", vss, f[2], f[3]))
            left -= 1
        else:
            out.append(f)
    if left:
        raise DrillError(f"fault: {device} has fewer than {k} fingers")
    return out


def _split(n: int, rows: int) -> list[int]:
    if rows < 1 or n < rows:
        raise DrillError(f"tail of {n} fingers cannot fold into {rows} rows")
    base, extra = divmod(n, rows)
    return [base + (1 if k < extra else 0) for k in range(rows)]


# --------------------------------------------------------------------------- the cell

def _dummy_lines(plans: list[RowPlan], tag: str, vss: str) -> list[str]:
    count: dict[tuple, int] = {}
    for pl in plans:
        for i, d in enumerate(pl.device):
            if d == "MD":
                a, b = sorted((pl.strip_nets[i], pl.strip_nets[i + 1]))
                key = (a, b, pl.wf, pl.l)
                count[key] = count.get(key, 0) + 1
    return [f"MD{k}_{tag} {a} {vss} {b} sub! {DEV} w={um(wf * n)} l={um(l)} ng={n} m=1"
            for k, ((a, b, wf, l), n) in enumerate(sorted(count.items()))]


def _rppd_unit(w: float, l: float):
    from .rstring import _unit_geometry
    return _unit_geometry(w, l)


def build_latch(spec: LatchSpec) -> Block:
    """Draw the latch; a Block whose escapes are its nets' (outputs, inputs, clocks, bias,
    load supply and two vss on the ring)."""
    n, names, d = spec.nets, spec.names(), Dims()
    vss = n.vss
    tw, tp = d.track_w, d.track_pitch
    # ---- rows, top down: tracking, cross (mirrored), clock, tail rows
    tr = pair_fingers(names["tr1"], names["tr2"], n.on, n.op, n.st, n.ip, n.in_, spec.track.ng)
    cx = pair_fingers(names["cx1"], names["cx2"], n.on, n.op, n.sx, n.op, n.on, spec.cross.ng)
    ck = pair_fingers(names["ck1"], names["ck2"], n.st, n.sx, n.tail, n.ck_t, n.ck_h, spec.clock.ng)
    for role, k in spec.fault.items():
        dev = names[role]
        tr, cx, ck = (_off(fs, dev, k, vss) if any(f[0] == dev for f in fs) else fs for fs in (tr, cx, ck))
    # complementary gate tracks never neighbours (their coupling counts twice in the
    # differential half circuit): the dummies' vss track between them
    plans = [_plan(tr, [n.on, n.st, n.op], [n.ip, vss, n.in_], spec.track.wf, spec.track.l, vss),
             _plan(cx, [n.on, n.sx, n.op], [n.op, vss, n.on], spec.cross.wf, spec.cross.l, vss),
             _plan(ck, [n.st, n.tail, n.sx], [n.ck_t, n.ck_h, vss], spec.clock.wf, spec.clock.l, vss)]
    for k, m in enumerate(_split(spec.tail.ng, spec.tail_rows)):
        fs = tail_fingers(names["tl"], n.tail, n.bias, vss, m)
        # every tail row faces the clock row's channel or another tail row alike
        plans.append(_plan(fs, [n.tail, vss], [n.bias, vss], spec.tail.wf, spec.tail.l, vss))
    raw = [load_row(DEV, p.wf, p.l, len(p.gate_nets)) for p in plans]
    dxs = [snap(-(r.gates_x[0] + r.gates_x[-1]) / 2) for r in raw]
    rows = [_shifted(r, dx) for r, dx in zip(raw, dxs)]
    # ---- vertical Metal3 lines: x slots from the axis outward (left, right)
    out_w = snap(max(tw, em_width(spec.tail_ma / 2, tw)), up=True)
    top_w = snap(max(WIDE, em_width(spec.tail_ma, tw)), up=True)
    widths = {n.on: out_w, n.op: out_w, n.ip: tw, n.in_: tw, n.st: tw, n.sx: tw,
              n.ck_t: tw, n.ck_h: tw, n.bias: tw, n.tail: tw, n.top: top_w}
    # each input on the side of the output it raises (ip high: on falls, op rises), so a
    # latch driven by its left neighbour's outputs (master -> slave) gets two equally long
    # band tracks: on (left) -> in (left), op (right) -> ip (right)
    # from the axis outward on each side; escapes keep ESC_SPACE between them (the router's
    # Via3 pads), the internal joins (st, sx: they stop short of the top edge) only the Metal3
    # space. The bias (DC) has an escape on each side between the inputs and the clocks: an
    # input's escape never runs beside a clock's (a clock edge would kick the driving latch's
    # two outputs unequally: an offset at every sampling instant); the tail node joins its
    # rows on the axis, under the load supply's escape
    sides = ([n.on, n.in_, n.bias, n.st, n.ck_t], [n.op, n.ip, n.bias, n.sx, n.ck_h])
    internal = {n.st, n.sx, n.tail}
    slots: list[tuple[str, float]] = [(n.top, 0.0), (n.tail, 0.0)]
    for sign, nets in ((-1, sides[0]), (1, sides[1])):
        esc_edge = line_edge = top_w / 2
        for net in nets:
            w = widths[net]
            c = max(line_edge + rule("Mn_b"), esc_edge + (0 if net in internal else ESC_SPACE)) + w / 2
            c = snap(c, up=True)
            slots.append((net, sign * c))
            line_edge = c + w / 2
            if net not in internal:
                esc_edge = line_edge
    if spec.ck_t_right:
        pos = {q: x for q, x in slots if q in (n.ck_t, n.ck_h)}
        slots = [(q, pos[n.ck_h] if q == n.ck_t else pos[n.ck_t] if q == n.ck_h else x) for q, x in slots]

    def xs_of(net: str) -> list[float]:
        return [x for q, x in slots if q == net]
    reach = d.v1 / 2 + d.vn_end
    wirings, spans = [], []
    for k, (r, p) in enumerate(zip(rows, plans)):
        lo, hi = r.strips_x[0] - reach, r.strips_x[-1] + reach
        for net in set(p.sd_tracks + p.gate_tracks):
            for x in xs_of(net):
                lo, hi = min(lo, x - widths[net] / 2), max(hi, x + widths[net] / 2)
        half = snap(max(-lo, hi), up=True)          # symmetric: both outputs' tracks mirror images
        spans.append((-half, half))
        wirings.append(wire_row(r, p, *spans[-1], d))
    offsets, mirrors = _stack(wirings, d)
    # the cross row's outer gate track (an output) would face the clock row's vss track at
    # the Metal2 space while its other output sits between the row and the middle vss
    # track: one track pitch more there, so both outputs see alike
    offsets = offsets[:2] + [snap(o - tp) for o in offsets[2:]]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(spec.name)
    tracks: dict[str, list[tuple[float, float, float, float]]] = {}
    for r, w, dy, m, dx, (x_lo, x_hi) in zip(rows, wirings, offsets, mirrors, dxs, spans):
        if r.cell.name not in {c.name for c in lib.cells}:
            lib.add(r.cell)
        place_row_cell(top, r, dy, m, dx)
        place(top, w.shapes, dy, m)
        for t in w.sd_tracks + w.gate_tracks:
            ya, yb = sorted((dy + (-t.y0 if m else t.y0), dy + (-t.y1 if m else t.y1)))
            tracks.setdefault(t.net, []).append((x_lo, ya, x_hi, yb))
    # ---- loads above the tracking row's gate tracks: D R(on) R(op) D
    ucell, pad_lo, pad_hi, r_unit, psd_ext = _rppd_unit(spec.load.w, spec.load.l)
    lib.add(ucell)
    y_g = offsets[0] + wirings[0].y_gate_edge
    lo_w = snap(max(tw, em_width(spec.tail_ma / 2, tw, "Metal2")), up=True)
    hi_w = snap(max(tw, em_width(spec.tail_ma, tw, "Metal2")), up=True)
    lo_y0 = snap(y_g + d.m2_s, up=True)
    lo_y1 = snap(lo_y0 + lo_w)
    ry = snap(lo_y1 + d.m2_s - pad_lo[1], up=True)          # the unit's origin
    hi_y0 = snap(ry + pad_hi[3] + d.m2_s, up=True)
    hi_y1 = snap(hi_y0 + hi_w)
    pitch = snap(spec.load.w + 2 * psd_ext, up=True)
    body_x = [snap((k - 1.5) * pitch - spec.load.w / 2) for k in range(4)]
    for x in body_x:
        top.add(gdstk.Reference(ucell, (x, ry)))
    cxs = [snap(x + spec.load.w / 2) for x in body_x]
    # lo tracks: on (left body) and op (right body) at one height, each to its output line
    for net, cxr in ((n.on, cxs[1]), (n.op, cxs[2])):
        (xo,) = xs_of(net)
        a = min(cxr - d.pad_w / 2, xo - widths[net] / 2)
        b = max(cxr + d.pad_w / 2, xo + widths[net] / 2)
        grow = snap(max(0.0, rule("Mn_d") / lo_w - (b - a)), up=True)   # minimum Metal2 area, outward
        a, b = (snap(a - grow), b) if net == n.on else (a, snap(b + grow))
        rect(top, "Metal2", a, lo_y0, b, lo_y1)
        tracks.setdefault(net, []).append((a, lo_y0, b, lo_y1))
        _head(top, cxr, ry + (pad_lo[1] + pad_lo[3]) / 2, (lo_y0 + lo_y1) / 2, d)
    a = min(cxs[1] - d.pad_w / 2, -top_w / 2)
    b = max(cxs[2] + d.pad_w / 2, top_w / 2)
    rect(top, "Metal2", a, hi_y0, b, hi_y1)
    tracks.setdefault(n.top, []).append((a, hi_y0, b, hi_y1))
    for cxr in cxs[1:3]:
        _head(top, cxr, ry + (pad_hi[1] + pad_hi[3]) / 2, (hi_y0 + hi_y1) / 2, d)
    # ---- internal joins (st, sx, tail): Metal3 between their tracks, Via2 on each
    for net in (n.st, n.sx, n.tail):
        ts = tracks[net]
        (xj,) = xs_of(net)
        x0, x1 = snap(xj - widths[net] / 2), snap(xj + widths[net] / 2)
        rect(top, "Metal3", x0, min(t[1] for t in ts), x1, max(t[3] for t in ts))
        for t in ts:
            via2_row(top, x0, x1, t[1], t[3])
    # ---- the ring around everything drawn, then what ties to it
    inner = list(_ring_inner(top, "n"))
    rw = snap(ring_width())
    # wide enough for the vss escapes on its top corners beside the others
    need = snap(max(abs(x) + widths[q] / 2 for q, x in slots if q not in internal) + ESC_SPACE + WIDE - rw,
                up=True)
    inner[0], inner[2] = min(inner[0], -need), max(inner[2], need)
    ring = tap_ring(top, "ptap", tuple(inner))
    # vss tracks (dummy gates, tail sources) run out to both sides of the ring, Via1 on it
    for t in tracks.get(vss, []):
        for xa, xb in ((ring.outer[0], t[0]), (t[2], ring.outer[2])):
            rect(top, "Metal2", xa, t[1], xb, t[3])
        for xc in (ring.outer[0] + rw / 2, ring.outer[2] - rw / 2):
            _via1(top, xc, (t[1] + t[3]) / 2, d)
    # dummy load heads: Metal1 out to the ring's sides
    for k, side in ((0, 0), (3, 2)):
        for pad in (pad_lo, pad_hi):
            y0, y1 = ry + pad[1], ry + pad[3]
            if side == 0:
                rect(top, "Metal1", ring.inner[0] - rw / 2, y0, body_x[k] + pad[2], y1)
            else:
                rect(top, "Metal1", body_x[k] + pad[0], y0, ring.inner[2] + rw / 2, y1)
    (_, _), (_, y_top) = top.bounding_box()
    y_top = snap(y_top)
    pin_h = tw
    escapes = []
    # vss escapes on the ring's top side, at its corners
    for x0 in (ring.outer[0], ring.outer[2] - WIDE):
        via_stack(top, "Metal1", "Metal3", x0, ring.inner[3], x0 + WIDE, ring.outer[3])
        escapes.append(draw_escape(top, vss, x0, x0 + WIDE, ring.inner[3], y_top, pin_h))
    for net, xe in sorted(((q, x) for q, x in slots if q not in internal), key=lambda qx: qx[1]):
        ts = tracks[net]
        x0, x1 = snap(xe - widths[net] / 2), snap(xe + widths[net] / 2)
        for t in ts:
            via2_row(top, x0, x1, t[1], t[3])
        escapes.append(draw_escape(top, net, x0, x1, min(t[1] for t in ts), y_top, pin_h))
    left = [e for e in escapes if e.net == vss][0]
    inner_l = min(e.x0 for e in escapes if e.net != vss)
    if inner_l - left.x1 < ESC_SPACE - 1e-9:
        raise DrillError(f"{spec.name}: escapes need {2 * (-inner_l) + 2 * ESC_SPACE + 2 * WIDE:.2f} um, "
                         f"the ring's top side is {ring.outer[2] - ring.outer[0]:.2f} um")
    # ---- netlist
    nm = names
    lines = [
        f"M{nm['tl']} {n.tail} {n.bias} {vss} sub! {DEV} w={um(spec.tail.w)} l={um(spec.tail.l)} ng={spec.tail.ng} m=1",
        f"M{nm['ck1']} {n.st} {n.ck_t} {n.tail} sub! {DEV} w={um(spec.clock.w)} l={um(spec.clock.l)} ng={spec.clock.ng} m=1",
        f"M{nm['ck2']} {n.sx} {n.ck_h} {n.tail} sub! {DEV} w={um(spec.clock.w)} l={um(spec.clock.l)} ng={spec.clock.ng} m=1",
        f"M{nm['tr1']} {n.on} {n.ip} {n.st} sub! {DEV} w={um(spec.track.w)} l={um(spec.track.l)} ng={spec.track.ng} m=1",
        f"M{nm['tr2']} {n.op} {n.in_} {n.st} sub! {DEV} w={um(spec.track.w)} l={um(spec.track.l)} ng={spec.track.ng} m=1",
        f"M{nm['cx1']} {n.on} {n.op} {n.sx} sub! {DEV} w={um(spec.cross.w)} l={um(spec.cross.l)} ng={spec.cross.ng} m=1",
        f"M{nm['cx2']} {n.op} {n.on} {n.sx} sub! {DEV} w={um(spec.cross.w)} l={um(spec.cross.l)} ng={spec.cross.ng} m=1",
        f"R{nm['rl1']} {n.top} {n.on} {spec.load_ohm:.4g} $SUB=sub! $[rppd] w={um(spec.load.w)} l={um(spec.load.l)} b=0 m=1",
        f"R{nm['rl2']} {n.top} {n.op} {spec.load_ohm:.4g} $SUB=sub! $[rppd] w={um(spec.load.w)} l={um(spec.load.l)} b=0 m=1",
    ]
    tag = spec.name
    lines += _dummy_lines(plans, tag, vss)
    lines.append(f"RDUM_{tag} {vss} {vss} {r_unit:.6g} $SUB=sub! $[rppd] w={um(spec.load.w)} "
                 f"l={um(spec.load.l)} b=0 m=2")
    lines.append(f"RTAP_{tag} {vss} sub! {ring.device} {ring.cdl_params()}")
    ports = list(dict.fromkeys([e.net for e in sorted(escapes, key=lambda e: e.x0)]))
    cdl = (f"* {spec.name}: CML latch (gen.cml_latch)\n.SUBCKT {spec.name} {' '.join(ports)}\n"
           + "\n".join(lines) + "\n.ENDS\n")
    b = Block(spec.name, lib, cdl, ports, escapes,
              currents={vss: spec.tail_ma, n.top: spec.tail_ma})
    x0, y0, x1, y1 = b.bbox
    b.notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)),
               "rows": ["".join("d" if x == "MD" else x.split("_")[-1][-1] for x in pl.device)
                        for pl in plans],
               "tracks": {k: v for k, v in tracks.items()},
               "x": {q: xs_of(q) for q, _ in slots}}
    return b


def _via1(cell, x, y, d: Dims):
    rect(cell, "Metal1", x - d.pad_w / 2, y - d.pad_l / 2, x + d.pad_w / 2, y + d.pad_l / 2)
    rect(cell, "Via1", x - d.v1 / 2, y - d.v1 / 2, x + d.v1 / 2, y + d.v1 / 2)


def _head(cell, x: float, y_pad: float, y_track: float, d: Dims):
    """A resistor head's Metal1 stub from its pad's centre to a track, Via1 on the track."""
    rect(cell, "Metal1", x - d.pad_w / 2, min(y_pad, y_track - d.pad_l / 2), x + d.pad_w / 2,
         max(y_pad, y_track + d.pad_l / 2))
    _via1(cell, x, y_track, d)


def probe_labels(block: Block, nets) -> None:
    """Metal3 labels of internal nets on their escapes (kept by a flat copy's ports_only)."""
    for e in block.escapes:
        if e.net in nets:
            label(block.cell, e.net, (e.x0 + e.x1) / 2, block.bbox[3] - Dims().track_w / 2, "Metal3")
