"""A MOS array block from a finger list: rows of kit-PCell fingers (drill.gen.mos_array),
its escapes and its CDL, for blocks whose devices share one finger width and length.

A row is a list of `Finger`s (device, gate net, left strip net, right strip net); `seg`
writes n fingers of one device alternating its two strip nets (two-finger units share
their outer strip), `mirror` reflects a half row (p and n names swapped), `join` puts a
dummy gate (gate on the tie net) wherever two neighbours' strips differ. Rows are padded
with end dummies to one length (at least `min_fingers`), so every row is the same PCell
width and the array is symmetric about its centre when the rows are.

Nets with tracks in more than one row are joined by their escapes (a Metal3 escape lands
a Via2 on every track of its net, block.py); internal nets (not ports) with tracks in
several rows get end spines instead.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

import gdstk

from ...errors import DrillError
from ...geom import rect, via_stack
from ...tech import layer, rule, snap
from ..mos import Dims, RowPlan, load_row, um
from ..mos_array import ArraySpec, build_array, ring_gap
from ..ring import tap_ring
from .block import Block, draw_escape
from .escapes import ESC_SPACE, array_escapes, ring_vss, tap_line, via2_row
from .stack import block_gap

DUMMY = "MD"


@dataclass(frozen=True)
class Finger:
    dev: str
    gate: str
    left: str
    right: str


def seg(dev: str, gate: str, outer: str, inner: str, n: int) -> list[Finger]:
    """n fingers of one device, strips outer, inner, outer, ... from the left."""
    out = []
    for k in range(n):
        a, b = (outer, inner) if k % 2 == 0 else (inner, outer)
        out.append(Finger(dev, gate, a, b))
    return out


def mirror(fingers: list[Finger], swap: dict[str, str]) -> list[Finger]:
    """The row reflected about its right end, every name in `swap` exchanged (p <-> n)."""
    s = lambda n: swap.get(n, n)
    return [Finger(s(f.dev), s(f.gate), s(f.right), s(f.left)) for f in reversed(fingers)]


def join(fingers: list[Finger], tie: str = "vss") -> list[Finger]:
    """A dummy gate between neighbours whose facing strips are different nets."""
    out: list[Finger] = []
    for f in fingers:
        if out and out[-1].right != f.left:
            out.append(Finger(DUMMY, tie, out[-1].right, f.left))
        out.append(f)
    return out


def pad(fingers: list[Finger], total: int, tie: str = "vss") -> list[Finger]:
    """End dummies up to `total` fingers, half at each end (strips: the end strip's net)."""
    extra = total - len(fingers)
    if extra < 0 or extra % 2:
        raise DrillError(f"row of {len(fingers)} fingers cannot be padded to {total}")
    a, b = fingers[0].left, fingers[-1].right
    return ([Finger(DUMMY, tie, a, a)] * (extra // 2) + fingers
            + [Finger(DUMMY, tie, b, b)] * (extra // 2))


def row_plan(fingers: list[Finger], tie: str, first: tuple[str, ...] = (),
             gate_first: tuple[str, ...] = ()) -> RowPlan:
    """The RowPlan of one row: channel tracks in `first` order and gate tracks in
    `gate_first` order (nearest the devices first; differential nets apart, so their
    tracks hardly couple), then the others (channel: by name; gate: in finger order, the
    dummies' tie last)."""
    strips = [fingers[0].left] + [f.right for f in fingers]
    for f, g in zip(fingers, fingers[1:]):
        if f.right != g.left:
            raise DrillError(f"fingers {f} and {g} disagree on their shared strip")
    nets = set(strips)
    sd = [n for n in first if n in nets] + sorted(nets - set(first))
    gates = [n for n in dict.fromkeys(f.gate for f in fingers if f.dev != DUMMY)]
    gates += [tie] if tie not in gates and any(f.dev == DUMMY for f in fingers) else []
    gate_tracks = [n for n in gate_first if n in gates] + [n for n in gates if n not in gate_first]
    return RowPlan([f.gate for f in fingers], [f.dev for f in fingers], strips, sd, gate_tracks, tie)


def dummy_lines(rows: list[list[Finger]], name: str, model: str, wf: float, l: float) -> list[str]:
    """CDL of the dummy gates, one line per pair of strip nets (fingers in parallel)."""
    count = Counter(tuple(sorted((f.left, f.right))) for r in rows for f in r if f.dev == DUMMY)
    tie = {tuple(sorted((f.left, f.right))): f.gate for r in rows for f in r if f.dev == DUMMY}
    return [f"MD{k}_{name} {a} {tie[(a, b)]} {b} sub! {model} w={um(wf * n)} l={um(l)} ng={n} m=1"
            for k, ((a, b), n) in enumerate(sorted(count.items()))]


def fingers_of(rows: list[list[Finger]]) -> Counter:
    return Counter(f.dev for r in rows for f in r if f.dev != DUMMY)


def width_for(escapes: dict[str, list[float]], model: str, wf: float, l: float,
              margin: int = 4) -> int:
    """Fingers a row needs so that the escapes (widths per net, ESC_SPACE apart) fit over it."""
    pitch = load_row(model, wf, l, 2).pitch
    widths = [w for ws in escapes.values() for w in ws]
    need = sum(widths) + ESC_SPACE * (len(widths) + 1)
    return int(-(-need // pitch)) + margin


@dataclass
class ArrayBlock:
    name: str
    model: str
    wf: float
    l: float
    rows: list[list[Finger]]
    ports: list[str]
    lines: list[str]                     # CDL lines of the real devices (the design's)
    tie: str = "vss"
    end_dummies: int = 2
    min_fingers: int = 0
    first: tuple[str, ...] = ()          # channel track order (nearest the devices first)
    gate_first: tuple[str, ...] = ()     # gate track order
    fault: str | None = None             # build_array's planted faults

    def planned_rows(self) -> list[list[Finger]]:
        """Rows joined, padded to one length (at least min_fingers) with end dummies."""
        rows = [join(r, self.tie) for r in self.rows]
        n = max(max(len(r) for r in rows), self.min_fingers - 2 * self.end_dummies)
        n += (n - len(rows[0])) % 2
        if any((n - len(r)) % 2 for r in rows):
            raise DrillError(f"{self.name}: rows of odd and even finger counts cannot share a length")
        return [pad(r, n + 2 * self.end_dummies, self.tie) for r in rows]

    def build(self, escapes, currents: dict[str, float] | None = None, loads=()) -> Block:
        """Draw the array with its escapes: a list (net, x0, x1), or a function of the
        array's escape span and bounding box (x_lo, x_hi, bbox) giving that list.

        loads: (ResCore, CDL lines) of resistor strings drawn above the array inside the
        block, centred on it (resblock.res_core), so a load sits next to the devices it
        loads. An escape lands a Via2 on every track of its net in the array and in the
        strings; a net that is not a port (a latch output with its load) is joined by a
        Metal3 line from its lowest to its highest track that stops short of the top edge."""
        rows = self.planned_rows()
        plans = [row_plan(r, self.tie, self.first, self.gate_first) for r in rows]
        count = Counter(n for p in plans for n in p.sd_tracks + p.gate_tracks)
        spines = [n for n in sorted(count) if count[n] > 1 and n not in self.ports]
        spec = ArraySpec(self.name, self.model, self.wf, self.l, plans, spines,
                         list(reversed(spines)), [], self.tie, self.fault)
        lib, info = build_array(spec)
        top = next(c for c in lib.cells if c.name == self.name)
        x_lo = min(r.gates_x[0] for r in info.rows)
        x_hi = max(r.gates_x[-1] for r in info.rows)
        (bx0, by0), (bx1, by1) = top.bounding_box()
        tracks = {n: [(t[1], t[3]) for t in ts] for n, ts in info.tracks.items()}
        rings = []                     # (inner top, outer top) of each load's ring
        spans = []
        y = by1 + block_gap()
        for core, _ in loads:
            dx = snap((x_lo + x_hi) / 2 - (core.x_span[0] + core.x_span[1]) / 2)
            dy = snap(y - core.bbox[1])
            _place(lib, top, core, dx, dy)
            for n, ts in core.tracks.items():
                tracks.setdefault(n, []).extend((t.y0 + dy, t.y1 + dy) for t in ts)
            rings.append((core.ring.inner[3] + dy, core.ring.outer[3] + dy))
            spans.append((core.x_span[0] + dx, core.x_span[1] + dx, {n for n in core.tracks}))
            y = core.bbox[3] + dy + block_gap()
        outer = None
        if loads:                      # one guard ring around the array and its loads
            (bx0, by0), (bx1, by1) = top.bounding_box()
            # clear of the inner rings' pSD (the ring's own pSD reaches pSD.c inside it)
            g = snap(max(ring_gap(), rule("pSD_b") + rule("pSD_c")), up=True)
            outer = tap_ring(top, "ptap", (bx0 - g, by0 - g, bx1 + g, by1 + g), own_well=False)
            rings.append((outer.inner[3], outer.outer[3]))
        (bx0, by0), (bx1, by1) = top.bounding_box()
        if callable(escapes):
            escapes = escapes(x_lo, x_hi, (bx0, by0, bx1, by1))
        ports = set(self.ports)
        for net, x0, x1 in escapes:
            if x0 < x_lo - 1e-6 or x1 > x_hi + 1e-6:
                raise DrillError(f"{self.name}: escape {net} at {x0:.3f}..{x1:.3f} leaves the "
                                 f"array {x_lo:.3f}..{x_hi:.3f}")
            if net not in tracks:
                raise DrillError(f"{self.name}: escape of {net}, which has no track")
            for a, b, nets in spans:
                if net in nets and (x0 < a - 1e-6 or x1 > b + 1e-6):
                    raise DrillError(f"{self.name}: escape {net} leaves a load's tracks")
        missing = [p for p in ports if p != self.tie and p not in {e[0] for e in escapes}]
        if missing:
            raise DrillError(f"{self.name}: ports without an escape: {', '.join(sorted(missing))}")
        y_top = snap(by1)
        pin_h = Dims().track_w
        esc = []
        for net, x0, x1 in escapes:
            for y0, y1 in tracks[net]:
                via2_row(top, x0, x1, y0, y1)
            if net == self.tie:
                via_stack(top, "Metal1", "Metal3", x0, info.ring.inner[3], x1, info.ring.outer[3])
                for r0, r1 in rings:
                    via_stack(top, "Metal1", "Metal3", x0, r0, x1, r1)
            y_from = min(y0 for y0, _ in tracks[net])
            if net in ports:
                esc.append(draw_escape(top, net, x0, x1, y_from, y_top, pin_h))
            else:
                rect(top, "Metal3", x0, y_from, x1, max(y1 for _, y1 in tracks[net]))
        if not any(e[0] == self.tie for e in escapes):
            esc += array_escapes(top, info, [], ring_vss(info, x_lo, x_hi, at_ends=True), set())
        res_lines = [ln for core, lines in loads for ln in list(lines) + core.extra_cdl]
        port_list = list(self.ports)
        cdl = "\n".join([f"* {self.name}: rows " + " / ".join(
            "".join("d" if f.dev == DUMMY else "x" for f in r) for r in rows)
            + "".join(f"; load {core.info['row']}" for core, _ in loads),
            f".SUBCKT {self.name} {' '.join(port_list)}", *self.lines,
            *dummy_lines(rows, self.name, self.model, self.wf, self.l), *res_lines,
            tap_line(info, f"RTAP_{self.name}"),
            *([f"RTAPO_{self.name} vss sub! {outer.device} {outer.cdl_params()}"] if outer else []),
            ".ENDS", ""])
        b = Block(self.name, lib, cdl, port_list, esc, currents=dict(currents or {}))
        x0, y0, x1, y1 = b.bbox
        b.notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)), "fingers": len(rows[0]),
                   "rows": len(rows), "array_x": (x_lo, x_hi)}
        return b


def _place(lib: gdstk.Library, top: gdstk.Cell, core, dx: float, dy: float) -> None:
    """A resistor string's shapes and PCell references into `top`, moved by (dx, dy); of
    its labels only the kit's tap markers (the block labels its own escapes)."""
    have = {c.name for c in lib.cells}
    for c in core.lib.cells:
        if c.name not in have and c is not core.top:
            lib.add(c)
            have.add(c.name)
    for poly in core.top.polygons:
        top.add(poly.copy().translate(dx, dy))
    for ref in core.top.references:
        r = ref.copy()
        r.origin = (ref.origin[0] + dx, ref.origin[1] + dy)
        top.add(r)
    text = layer("TEXT")
    for lb in core.top.labels:
        if (lb.layer, lb.texttype) == text:
            top.add(gdstk.Label(lb.text, (lb.origin[0] + dx, lb.origin[1] + dy),
                                layer=lb.layer, texttype=lb.texttype))


def spread_escapes(items: list[tuple[str, float]], x_lo: float, x_hi: float) -> list[tuple[str, float, float]]:
    """Escapes (net, width) in order, with equal gaps over [x_lo, x_hi]."""
    gap = (x_hi - x_lo - sum(w for _, w in items)) / (len(items) + 1)
    if gap < ESC_SPACE:
        raise DrillError(f"escapes need {sum(w for _, w in items) + ESC_SPACE * (len(items) + 1):.2f} um, "
                         f"the array is {x_hi - x_lo:.2f} um wide")
    out, x = [], x_lo + gap
    for n, w in items:
        out.append((n, snap(x), snap(x + w)))
        x += w + gap
    return out


def place_free(fixed: list[tuple[str, float, float]], items: list[tuple[str, float]],
               x_lo: float, x_hi: float, targets: list[float | None] | None = None
               ) -> list[tuple[str, float, float]]:
    """Escapes (net, width) placed as near their target centres as room allows (targets
    given first; None or no targets: evenly spread over [x_lo, x_hi]), each ESC_SPACE
    clear of the fixed ones and of each other; fixed + placed."""
    placed = list(fixed)
    step = (x_hi - x_lo) / (len(items) + 1)
    targets = targets or [None] * len(items)
    order = sorted(range(len(items)), key=lambda k: targets[k] is None)
    for k in order:
        net, w = items[k]
        t = targets[k]
        target = (x_lo + (k + 1) * step if t is None else min(max(t, x_lo + w / 2), x_hi - w / 2)) - w / 2
        fits = _candidates(placed, w, x_lo, x_hi, target)
        if not fits:
            raise DrillError(f"no room for the {net} escape ({w:.2f} um) over {x_lo:.2f}..{x_hi:.2f}")
        x = min(fits, key=lambda x: abs(x - target))
        placed.append((net, x, snap(x + w)))
    return placed


def _candidates(placed, w, x_lo, x_hi, target):
    """Left edges where an escape of width w fits: the span's left end and just right of
    every placed escape, kept where it clears all of them."""
    starts = [x_lo, target] + [b + ESC_SPACE for _, _, b in placed] + [a - ESC_SPACE - w for _, a, _ in placed]
    out = []
    for x in starts:
        x = snap(x, up=True)
        if x < x_lo - 1e-9 or x + w > x_hi + 1e-9:
            continue
        if all(x + w + ESC_SPACE <= a + 1e-9 or x >= b + ESC_SPACE - 1e-9 for _, a, b in placed):
            out.append(x)
    return out
