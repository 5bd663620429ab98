"""MOS rows from the kit's nmos/pmos PCells, contacted and routed by our code.

A row is ONE kit PCell with all its gates sharing diffusion (matched fingers and the end
dummies alike), so every finger sees the same STI neighbourhood. The PCell has no gate
contact and no tap, and its 0.16 um source/drain strips on narrow fingers are below the
Metal1 minimum area (M1.d). This module adds, per row:

  * a gate contact on every gate (poly pad, Cont, Metal1 stub), on the "gate side";
  * every source/drain strip extended in Metal1 across its whole routing channel on the
    other side (which also cures M1.d), with one Via1 onto its net's Metal2 track;
  * Metal2 tracks, one per (net, position) in each channel, all of the same length.

Every S/D strip is the same Metal1 shape and every matched gate stub is the same Metal1
shape, whatever its net: wire length and via count per finger are equal by construction.
The channel order is given per row, so a two-row array can mirror it (D1 near in one row,
far in the other) and balance the residual via-position difference between devices.

Coordinates are um; a row is drawn in its own frame (gates up, channel down) and placed
with a transform (mirrored rows for two-row styles).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import gdstk

from ..errors import DrillError
from ..geom import rect
from ..pcell.export import export
from ..tech import layer, rule, snap

# device name (as netlisted) -> (kit PCell, polarity)
DEVICES = {"sg13_lv_nmos": ("nmos", "n"), "sg13_lv_pmos": ("pmos", "p")}


# --------------------------------------------------------------------------- sizes

def parse_um(text: str | float, what: str) -> float:
    """'4u', '4um', '400n', '4e-6' or a bare number in um -> um, on the grid."""
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)\s*(um|u|nm|n|m)?\s*", str(text))
        if not m:
            raise DrillError(f"{what}: not a size: {text!r} (give e.g. 4u or 0.13u)")
        value = float(m.group(1))
        unit = m.group(2)
        if unit in ("n", "nm"):
            value *= 1e-3
        elif unit == "m" or (unit is None and "e" in m.group(1).lower() and value < 1e-3):
            value *= 1e6           # SI metres
    if not math.isfinite(value) or value <= 0:
        raise DrillError(f"{what}: size must be positive, got {text!r}")
    if abs(snap(value) - value) > 1e-9:
        raise DrillError(f"{what}: {value:g} um is off the {rule('grid') * 1e3:g} nm grid")
    return snap(value)


def um(x: float) -> str:
    """A size for netlists: 4.0 -> '4u', 0.13 -> '0.13u'."""
    return f"{round(x, 6):g}u"


def check_device(dev: str) -> tuple[str, str]:
    if dev not in DEVICES:
        raise DrillError(f"unknown device {dev!r} (known: {', '.join(DEVICES)})")
    return DEVICES[dev]


def check_l(l: float) -> float:
    lmin = rule("Gat_a")   # minimum gate length of the low-voltage devices
    if l < lmin - 1e-9:
        raise DrillError(f"L = {l:g} um is below the kit minimum {lmin:g} um")
    return l


def finger_width(w_total: float, fingers: int) -> float:
    wf = w_total / fingers
    if abs(snap(wf) - wf) > 1e-9:
        raise DrillError(f"finger width W/fingers = {wf:g} um is off the grid; change W or fingers")
    if wf < rule("Act_a") - 1e-9:
        raise DrillError(f"finger width {wf:g} um is below the kit minimum {rule('Act_a'):g} um")
    return snap(wf)


# --------------------------------------------------------------------------- rules used

@dataclass(frozen=True)
class Dims:
    """Wiring dimensions, each derived from named kit rules (no bare numbers)."""
    cont: float = field(default_factory=lambda: rule("Cnt_a"))
    poly_enc: float = field(default_factory=lambda: rule("Cnt_d"))
    cont_poly_act: float = field(default_factory=lambda: rule("Cnt_e"))
    m1_w: float = field(default_factory=lambda: rule("M1_a"))
    m1_s: float = field(default_factory=lambda: rule("M1_b"))
    m1_end: float = field(default_factory=lambda: rule("M1_c1"))
    v1: float = field(default_factory=lambda: rule("V1_a"))
    v1_enc: float = field(default_factory=lambda: rule("V1_c"))
    v1_end: float = field(default_factory=lambda: rule("V1_c1"))
    m2_s: float = field(default_factory=lambda: rule("Mn_b"))
    vn: float = field(default_factory=lambda: rule("Vn_a"))
    vn_end: float = field(default_factory=lambda: rule("Mn_c1"))

    @property
    def track_w(self) -> float:
        """Metal2/3 line holding one via with end-of-line enclosure on both sides."""
        return snap(max(rule("Mn_a"), self.v1 + 2 * self.vn_end, self.vn + 2 * self.vn_end), up=True)

    @property
    def track_pitch(self) -> float:
        return snap(self.track_w + self.m2_s, up=True)

    @property
    def pad_w(self) -> float:   # Metal1 around a Via1, across the strip
        return snap(self.v1 + 2 * self.v1_enc, up=True)

    @property
    def pad_l(self) -> float:   # Metal1 around a Via1, along the strip
        return snap(self.v1 + 2 * self.v1_end, up=True)


# --------------------------------------------------------------------------- the kit PCell

@dataclass
class Row:
    """One kit PCell row: where its gates and strips are (row frame, um)."""
    dev: str
    wf: float
    l: float
    cell: gdstk.Cell
    gates_x: list[float]
    strips_x: list[float]
    act_y: tuple[float, float]       # Activ extent (dog-bones included)
    strip_y: tuple[float, float]     # Metal1 strip extent
    poly_y: tuple[float, float]      # GatPoly extent

    @property
    def pitch(self) -> float:
        return self.gates_x[1] - self.gates_x[0] if len(self.gates_x) > 1 else 0.0


def _boxes(cell: gdstk.Cell, name: str):
    lay, dt = layer(name)
    out = set()
    for p in cell.polygons:
        if p.layer == lay and p.datatype == dt:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.add((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(out)


def load_row(dev: str, wf: float, l: float, ngates: int) -> Row:
    """The kit PCell with `ngates` fingers of width wf, exported and read back."""
    pcell, _ = check_device(dev)
    (path,) = export([(pcell, {"w": um(wf * ngates), "l": um(l), "ng": str(ngates)})])
    cell = gdstk.read_gds(str(path)).top_level()[0]
    gates = [b for b in _boxes(cell, "GatPoly")]
    strips = [b for b in _boxes(cell, "Metal1")]
    acts = _boxes(cell, "Activ")
    gates_x = sorted({round((b[0] + b[2]) / 2, 4) for b in gates})
    strips_x = sorted({round((b[0] + b[2]) / 2, 4) for b in strips})
    if len(gates_x) != ngates or len(strips_x) != ngates + 1:
        raise DrillError(f"kit {pcell} PCell gave {len(gates_x)} gates / {len(strips_x)} strips, "
                         f"expected {ngates} / {ngates + 1}")
    return Row(dev, wf, l, cell, gates_x, strips_x,
               (min(b[1] for b in acts), max(b[3] for b in acts)),
               (min(b[1] for b in strips), max(b[3] for b in strips)),
               (min(b[1] for b in gates), max(b[3] for b in gates)))


# --------------------------------------------------------------------------- row wiring

@dataclass
class RowPlan:
    """What each gate and strip of one row connects to.

    gate_nets[i]: net of gate i; dummies have their tie net (e.g. 'B').
    device[i]:    device name of gate i ('M1', 'M2', ..., 'MD' for dummies).
    strip_nets[j]: net of strip j (len = gates + 1).
    sd_tracks / gate_tracks: channel nets from the row outward (near -> far).
    """
    gate_nets: list[str]
    device: list[str]
    strip_nets: list[str]
    sd_tracks: list[str]
    gate_tracks: list[str]
    dummy_tie: str = "B"
    # this row's own finger width / length (um); None: the array's. Rows of one array may
    # then hold different devices (a CML latch: tail, clock, tracking and cross pairs)
    wf: float | None = None
    l: float | None = None

    def check(self):
        if len(self.strip_nets) != len(self.gate_nets) + 1:
            raise ValueError("a row has one strip more than gates")
        for j, net in enumerate(self.strip_nets):
            if net not in self.sd_tracks:
                raise ValueError(f"strip {j} net {net} has no track")
        for i, net in enumerate(self.gate_nets):
            if self.device[i] != "MD" and net not in self.gate_tracks:
                raise ValueError(f"gate {i} net {net} has no track")


@dataclass
class Track:
    net: str
    y0: float
    y1: float

    @property
    def yc(self) -> float:
        return (self.y0 + self.y1) / 2


@dataclass
class RowWiring:
    """Shapes of one wired row in the row frame, and where things ended up."""
    shapes: gdstk.Cell
    sd_tracks: list[Track]
    gate_tracks: list[Track]
    dummy_stubs_x: list[float]     # dummy gate stubs end at y_gate_edge (outer edge)
    y_gate_edge: float             # outermost y of the gate side (before the ring)
    y_sd_edge: float               # outermost y of the channel side
    x_extent: tuple[float, float]  # x span of gates/strips incl. pads


def gate_contact_y(row: Row, d: Dims) -> float:
    """Bottom of the gate contacts: clear of the Activ (Cnt.e) and of the strips' Metal1
    corners (M1.b measured corner to corner). The gap is taken from the strips themselves,
    so a one-gate row (no pitch) still sees the strips on both sides of its gate."""
    reach = min(abs(s - g) for g in row.gates_x for s in row.strips_x)   # gate to nearest strip
    half_gap = reach - d.m1_w / 2 - d.m1_w / 2
    dy = math.sqrt(max(0.0, d.m1_s ** 2 - half_gap ** 2)) if half_gap < d.m1_s else 0.0
    return snap(max(row.act_y[1] + d.cont_poly_act, row.strip_y[1] + dy + d.m1_end), up=True)


def gate_poly_start(row: Row) -> float:
    """Bottom of the poly drawn from the PCell's gate up to the contact: it overlaps the
    gate's end by L/2 but never reaches below the Activ's top (a long, narrow finger would
    otherwise carry it across the diffusion into the channel, onto the next row's gates)."""
    return max(row.poly_y[1] - row.l / 2, row.act_y[1])


def wire_row(row: Row, plan: RowPlan, x_lo: float, x_hi: float, d: Dims | None = None) -> RowWiring:
    """Gate contacts, strip extensions, vias and tracks for one row (row frame).

    Tracks run from x_lo to x_hi (the caller's spine span), identical for every net.
    """
    d = d or Dims()
    plan.check()
    c = gdstk.Cell("wiring")
    tw, tp = d.track_w, d.track_pitch
    # ---- gate side (+y): poly pad, contact, Metal1 stub to the farthest gate track
    yc = gate_contact_y(row, d)
    pad_poly = max(row.l, d.cont + 2 * d.poly_enc)
    stub_bottom = yc - d.m1_end
    g_first = snap(yc + d.cont + d.m1_end + d.m2_s, up=True)   # first gate-track bottom
    gate_tracks = [Track(n, g_first + k * tp, g_first + k * tp + tw)
                   for k, n in enumerate(plan.gate_tracks)]
    g_top = gate_tracks[-1].y1 if gate_tracks else yc + d.cont + d.m1_end
    # matched stubs end inside the last track (its via pad), all the same length
    stub_top = g_top - (tw - d.pad_l) / 2
    dummy_x = []
    for i, gx in enumerate(row.gates_x):
        rect(c, "GatPoly", gx - row.l / 2, gate_poly_start(row), gx + row.l / 2, yc)
        rect(c, "GatPoly", gx - pad_poly / 2, yc - d.poly_enc, gx + pad_poly / 2,
             yc + d.cont + d.poly_enc)
        rect(c, "Cont", gx - d.cont / 2, yc, gx + d.cont / 2, yc + d.cont)
        if plan.device[i] == "MD" and plan.gate_nets[i] not in plan.gate_tracks:
            dummy_x.append(gx)   # the caller runs this stub out to the tie
            continue
        # matched gates, and dummies whose tie net has a gate track (rows walled in by
        # other rows), get the same stub and Via1
        rect(c, "Metal1", gx - d.m1_w / 2, stub_bottom, gx + d.m1_w / 2, stub_top)
        t = gate_tracks[plan.gate_tracks.index(plan.gate_nets[i])]
        _via1(c, gx, t.yc, d)
    # ---- channel side (-y): every strip down to the farthest track
    s_first = snap(row.poly_y[0] - d.m2_s, up=False)    # first track top, clear of the poly
    sd_tracks = [Track(n, s_first - k * tp - tw, s_first - k * tp)
                 for k, n in enumerate(plan.sd_tracks)]
    s_bot = sd_tracks[-1].y0 + (tw - d.pad_l) / 2
    for j, sx in enumerate(row.strips_x):
        rect(c, "Metal1", sx - d.m1_w / 2, s_bot, sx + d.m1_w / 2, row.strip_y[0] + d.m1_w)
        for t in sd_tracks:
            if t.net == plan.strip_nets[j]:
                _via1(c, sx, t.yc, d)
    for t in sd_tracks + gate_tracks:
        rect(c, "Metal2", x_lo, t.y0, x_hi, t.y1)
    half = max(pad_poly, d.pad_w) / 2
    return RowWiring(c, sd_tracks, gate_tracks, dummy_x, g_top, sd_tracks[-1].y0,
                     (row.gates_x[0] - half, row.gates_x[-1] + half))


def _via1(c: gdstk.Cell, x: float, y: float, d: Dims):
    rect(c, "Metal1", x - d.pad_w / 2, y - d.pad_l / 2, x + d.pad_w / 2, y + d.pad_l / 2)
    rect(c, "Via1", x - d.v1 / 2, y - d.v1 / 2, x + d.v1 / 2, y + d.v1 / 2)


def via2(c: gdstk.Cell, x: float, y: float, d: Dims | None = None):
    d = d or Dims()
    rect(c, "Via2", x - d.vn / 2, y - d.vn / 2, x + d.vn / 2, y + d.vn / 2)


# --------------------------------------------------------------------------- placing rows

def place(top: gdstk.Cell, shapes: gdstk.Cell, dy: float, mirror: bool):
    """Copy a row-frame drawing into `top`, shifted by dy, mirrored about y=0 first."""
    for p in shapes.polygons:
        q = p.copy()
        if mirror:
            q.mirror((0, 0), (1, 0))
        q.translate(0, dy)
        top.add(q)


def place_row_cell(top: gdstk.Cell, row: Row, dy: float, mirror: bool, dx: float = 0.0):
    top.add(gdstk.Reference(row.cell, (dx, dy), x_reflection=mirror))


def to_top(y: float, dy: float, mirror: bool) -> float:
    return dy + (-y if mirror else y)
