"""ctle_dac: the 5-bit current-steering offset trim of ctle.cdl, as one router-ready block.

Four tapped arrays side by side (library build_array, one ring each), joined by Metal3
columns from a Metal2 bus channel above them; escapes continue columns to the top edge:

    [ Mdac units, 2 rows ] [ Mswp/Mswn row ] [ Minvn row ] [ Minvp row, NWell ]

Mdac: 31 unit gates (+1 dummy partner for the LSB) in S-D-S pairs, 8 pairs per row. Row 1
is row 0 reversed (point symmetry about the array centre), so every bit >= 2 has its
centroid exactly at the centre; bits 1 and 0 share the mirrored centre slot pair and sit
half a pair pitch off (reported in notes). Columns join the two rows' tracks (no spines).
Switches: unit pairs P|N sharing a dn strip, alternating so outp/outn strips are shared.
Inverters: one gate each, separated by off dummies (gate on the ring net) so no two
inverter outputs share a strip.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from ....errors import DrillError
from ....gen.mos import Dims, RowPlan, um, via2
from ....gen.mos_array import ArraySpec, build_array
from ....geom import rect
from ....tech import layer, rule, snap
from .. import design
from .block import Block, draw_escape

NAME = "ctle_dac"
FAULTS = ("dac_unit_w",)          # one Mdac finger drawn 50 nm wide (LVS must fail)
WIDE = 1.0                         # supply / output escapes (contract)
ESC_GAP = 0.6                      # escape to escape (contract: router's Via3 pads)
GAP = 1.5                          # array bbox to array bbox (NWell/tap clearances)
RING_W = 0.6                       # a column landing on a ring: its Metal2 pad meets M2 min area
DPR = {"dac": 1, "sw": 2, "inv": 3}   # end dummies per row side


# --------------------------------------------------------------------------- unit orders

def dac_orders(bits: int) -> tuple[list[int], list[int]]:
    """Bit of each S-D-S pair slot, row 0 and row 1 (0 = LSB with a dummy partner)."""
    if bits < 3:
        raise DrillError(f"os_dac needs >= 3 bits for the two-row centroid, got {bits}")
    n = 2 ** (bits - 2)                    # pair slots per row
    centre = n // 2
    want = {k: 2 ** (k - 2) for k in range(2, bits)}   # pairs per row for bit k
    row0: list[int | None] = [None] * n
    row0[centre] = 1
    free = [i for i in range(n) if i != centre]
    got = {k: 0 for k in want}
    for j, i in enumerate(free):           # spread each bit evenly (largest deficit first)
        k = max(want, key=lambda b: (want[b] * (j + 1) / len(free) - got[b], b))
        row0[i] = k
        got[k] += 1
    row1 = [0 if b == 1 else b for b in reversed(row0)]
    return row0, row1  # type: ignore[return-value]


def dac_plan(order: list[int]) -> RowPlan:
    d = DPR["dac"]
    gates, dev, strips = ["vss"] * d, ["MD"] * d, ["vss"] * (d + 1)
    for i, k in enumerate(order):
        if k == 0:   # LSB unit + dummy partner, the unit on the side nearer the centre
            pair = ["MD", "Mdac0"] if _lsb_right(i, len(order)) else ["Mdac0", "MD"]
        else:
            pair = [f"Mdac{k}"] * 2
        dev += pair
        gates += ["vss" if x == "MD" else "iref" for x in pair]
        strips += [f"dn{k}", "vss"]
    gates += ["vss"] * d
    dev += ["MD"] * d
    strips += ["vss"] * d
    bits = max(order) + 1
    return RowPlan(gates, dev, strips, ["vss"] + [f"dn{k}" for k in range(bits)], ["iref"])


def _lsb_right(slot: int, n: int) -> bool:
    return 2 * slot + 1 < n


def sw_plan(bits: int) -> RowPlan:
    """Unit pairs P|N (or N|P) sharing dn_k; the outer strips alternate outp/outn."""
    d = DPR["sw"]
    seq = [k for k in reversed(range(bits)) for _ in range(2 ** k)]
    gates, dev = ["vss"] * d, ["MD"] * d
    strips = ["outp"] * (d + 1)
    for k in seq:
        first = "p" if strips[-1] == "outp" else "n"
        for side in (first, "n" if first == "p" else "p"):
            dev.append(f"Msw{side}{k}")
            gates.append(f"os{k}" if side == "p" else f"osb{k}")
        strips += [f"dn{k}", "outn" if first == "p" else "outp"]
    end = strips[-1]
    gates += ["vss"] * d
    dev += ["MD"] * d
    strips += [end] * d
    gt = [n for k in range(bits) for n in (f"os{k}", f"osb{k}")]
    return RowPlan(gates, dev, strips, ["outp", "outn"] + [f"dn{k}" for k in range(bits)], gt)


def inv_plan(bits: int, pol: str) -> RowPlan:
    """One gate per inverter; an off dummy after each keeps the outputs apart."""
    d, s = DPR["inv"], ("vss" if pol == "n" else "vdd")
    gates, dev, strips = [s] * d, ["MD"] * d, [s] * (d + 1)
    for k in range(bits):
        gates += [f"os{k}", s]
        dev += [f"Minv{pol}{k}", "MD"]
        strips += [f"osb{k}", s]
    gates += [s] * d
    dev += ["MD"] * d
    strips += [s] * d
    return RowPlan(gates, dev, strips, [s] + [f"osb{k}" for k in range(bits)],
                   [f"os{k}" for k in range(bits)])


def centroids(row0: list[int], row1: list[int]) -> dict[int, tuple[float, float]]:
    """Per bit, (x, y) centroid offset from the array centre in (gate pitch, row pitch)."""
    n = len(row0)
    pts: dict[int, list[tuple[float, float]]] = {}
    for r, order in ((0, row0), (1, row1)):
        for i, k in enumerate(order):
            gx = [2 * i, 2 * i + 1]
            if k == 0:
                gx = [2 * i + 1] if _lsb_right(i, n) else [2 * i]
            for g in gx:
                pts.setdefault(k, []).append((g - (2 * n - 1) / 2, 0.5 - r))
    return {k: (round(sum(p[0] for p in v) / len(v), 3), round(sum(p[1] for p in v) / len(v), 3))
            for k, v in sorted(pts.items())}


# --------------------------------------------------------------------------- arrays

@dataclass
class Placed:
    key: str
    cell: gdstk.Cell
    info: object
    dx: float = 0.0

    def tracks(self, net: str) -> list[tuple[float, float, float, float]]:
        return [(a + self.dx, b, c + self.dx, e) for a, b, c, e in self.info.tracks.get(net, [])]

    @property
    def track_x(self) -> tuple[float, float]:
        t = next(iter(self.info.tracks.values()))[0]
        return t[0] + self.dx, t[2] + self.dx

    @property
    def ring_top(self) -> tuple[float, float]:
        return self.info.ring.inner[3], self.info.ring.outer[3]

    @property
    def bbox(self):
        b = self.info.bbox
        return b[0] + self.dx, b[1], b[2] + self.dx, b[3]


def _strip_labels(cell: gdstk.Cell):
    """Keep only the kit's tap-recognition texts; ports are the block's escapes."""
    keep = layer("TEXT")
    drop = [lb for lb in cell.labels if (lb.layer, lb.texttype) != keep]
    cell.remove(*drop)


@dataclass
class Col:
    net: str
    w: float
    lands: list[tuple[str, float, float]]      # ('via'|'ring', y0, y1)
    escape: bool = False
    x: float = 0.0


@dataclass
class Region:
    x0: float
    x1: float
    cols: list[Col] = field(default_factory=list)
    spread: bool = False                     # spread evenly (else pack at the centre)


def _place_cols(reg: Region, d: Dims):
    cols = reg.cols
    if reg.spread:
        step = (reg.x1 - reg.x0) / len(cols)
        for i, c in enumerate(cols):
            c.x = snap(reg.x0 + (i + 0.5) * step)
    else:
        gaps = [ESC_GAP if a.escape and b.escape else max(rule("Mn_e"), d.m2_s) + 0.1
                for a, b in zip(cols, cols[1:])]
        total = sum(c.w for c in cols) + sum(gaps)
        x = snap((reg.x0 + reg.x1 - total) / 2)
        if x < reg.x0 - 1e-9:
            raise DrillError(f"{NAME}: {len(cols)} columns need {total:.2f} um, "
                             f"have {reg.x1 - reg.x0:.2f} um")
        for i, c in enumerate(cols):
            c.x = snap(x + c.w / 2)
            x += c.w + (gaps[i] if i < len(gaps) else 0)
    for a, b in zip(cols, cols[1:]):
        need = ESC_GAP if a.escape and b.escape else d.m2_s
        if b.x - b.w / 2 - (a.x + a.w / 2) < need - 1e-9:
            raise DrillError(f"{NAME}: columns {a.net}/{b.net} too close")


def _vias(cell: gdstk.Cell, x: float, w: float, y0: float, y1: float, d: Dims):
    """Via2 row across a column on a 0.29 um landing (track or bus)."""
    n = max(1, math.floor((w - 2 * d.vn_end + rule("Vn_b")) / (d.vn + rule("Vn_b")) + 1e-9))
    p = d.vn + rule("Vn_b")
    for i in range(n):
        via2(cell, x + (i - (n - 1) / 2) * p, (y0 + y1) / 2, d)


def _ring_stack(cell: gdstk.Cell, x: float, w: float, y0: float, y1: float, d: Dims):
    """Ring Metal1 up to the column: Metal2 pad, Via1 and Via2 rows."""
    rect(cell, "Metal2", x - w / 2, y0, x + w / 2, y1)
    n = max(1, math.floor((w - 2 * d.v1_end + rule("V1_b")) / (d.v1 + rule("V1_b")) + 1e-9))
    p = d.v1 + rule("V1_b")
    yc = (y0 + y1) / 2
    for i in range(n):
        xc = x + (i - (n - 1) / 2) * p
        rect(cell, "Via1", xc - d.v1 / 2, yc - d.v1 / 2, xc + d.v1 / 2, yc + d.v1 / 2)
    _vias(cell, x, w, y0, y1, d)


# --------------------------------------------------------------------------- build

def build(p: dict | None = None, fault: str | None = None) -> Block:
    if fault is not None and fault not in FAULTS:
        raise DrillError(f"unknown fault {fault!r} (known: {', '.join(FAULTS)})")
    p = p or design.load()
    od = p["os_dac"]
    bits = od["bits"]
    d = Dims()
    u, sw, ip, inn = od["unit"], od["switch"], od["inv_p"], od["inv_n"]
    for part, v in (("unit", u), ("switch", sw), ("inv_p", ip), ("inv_n", inn)):
        if v["ng"] != 1:
            raise DrillError(f"os_dac.{part}: the layout draws ng=1 units, got ng={v['ng']}")
    row0, row1 = dac_orders(bits)
    specs = {
        "dac": ArraySpec(f"{NAME}_units", "sg13_lv_nmos", u["w"], u["l"],
                         [dac_plan(row0), dac_plan(row1)], [], [], [], "vss",
                         "finger_w" if fault == "dac_unit_w" else None),
        "sw": ArraySpec(f"{NAME}_sw", "sg13_lv_nmos", sw["w"], sw["l"], [sw_plan(bits)],
                        [], [], [], "vss"),
        "invn": ArraySpec(f"{NAME}_invn", "sg13_lv_nmos", inn["w"], inn["l"],
                          [inv_plan(bits, "n")], [], [], [], "vss"),
        "invp": ArraySpec(f"{NAME}_invp", "sg13_lv_pmos", ip["w"], ip["l"],
                          [inv_plan(bits, "p")], [], [], [], "vdd"),
    }
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(NAME)
    names: set[str] = {NAME}
    placed: dict[str, Placed] = {}
    x = 0.0
    for key, spec in specs.items():
        alib, info = build_array(spec)
        for c in alib.cells:
            if c.name not in names:
                lib.add(c)
                names.add(c.name)
        cell = next(c for c in alib.cells if c.name == spec.name)
        _strip_labels(cell)
        pl = Placed(key, cell, info)
        pl.dx = snap(x - info.bbox[0])
        top.add(gdstk.Reference(cell, (pl.dx, -info.bbox[1])))
        # align bottoms at y=0: shift every y we read by -bbox bottom
        shift = -info.bbox[1]
        info.tracks = {n: [(a, b + shift, c, e + shift) for a, b, c, e in v]
                       for n, v in info.tracks.items()}
        r = info.ring
        r.inner = (r.inner[0], r.inner[1] + shift, r.inner[2], r.inner[3] + shift)
        r.outer = (r.outer[0], r.outer[1] + shift, r.outer[2], r.outer[3] + shift)
        info.bbox = (info.bbox[0], 0.0, info.bbox[2], info.bbox[3] + shift)
        placed[key] = pl
        x = pl.bbox[2] + GAP

    def on(pl: Placed, net: str) -> list[tuple[str, float, float]]:
        return [("via", t[1], t[3]) for t in pl.tracks(net)]

    def ring(pl: Placed) -> list[tuple[str, float, float]]:
        return [("ring", *pl.ring_top)]

    tw = d.track_w
    margin = tw / 2 + d.vn_end
    regions = []
    dac, swa, ivn, ivp = placed["dac"], placed["sw"], placed["invn"], placed["invp"]
    tx = dac.track_x
    r = Region(tx[0] + margin, tx[1] - margin, spread=True)
    r.cols = ([Col(f"os{k}", tw, [], True) for k in range(bits)]
              + [Col("iref", tw, on(dac, "iref"), True), Col("vss", WIDE, ring(dac) + on(dac, "vss"), True)]
              + [Col(f"dn{k}", tw, on(dac, f"dn{k}")) for k in range(bits)])
    regions.append(r)
    tx = swa.track_x
    r = Region(tx[0] + margin, tx[1] - margin)
    r.cols = ([Col("outp", WIDE, on(swa, "outp"), True), Col("outn", WIDE, on(swa, "outn"), True)]
              + [Col(n, tw, on(swa, n)) for k in range(bits) for n in (f"dn{k}", f"os{k}", f"osb{k}")]
              + [Col("vss", RING_W, ring(swa))])
    regions.append(r)
    for pl, s in ((ivn, "vss"), (ivp, "vdd")):
        tx = pl.track_x
        r = Region(tx[0] + margin, tx[1] - margin)
        r.cols = ([Col(n, tw, on(pl, n)) for k in range(bits) for n in (f"os{k}", f"osb{k}")]
                  + [Col(s, WIDE if s == "vdd" else RING_W, ring(pl) + on(pl, s), s == "vdd")])
        regions.append(r)
    for reg in regions:
        _place_cols(reg, d)
    cols = [c for reg in regions for c in reg.cols]
    # bus channel: one Metal2 bus per net that has more than one column
    count: dict[str, int] = {}
    for c in cols:
        count[c.net] = count.get(c.net, 0) + 1
    bus_nets = [n for n in ["vss"] + [f"{s}{k}" for s in ("dn", "osb", "os") for k in range(bits)]
                if count.get(n, 0) > 1]
    y_ch = snap(max(pl.bbox[3] for pl in placed.values()) + d.m2_s, up=True)
    bus: dict[str, tuple[float, float]] = {}
    for i, n in enumerate(bus_nets):
        y0 = snap(y_ch + i * d.track_pitch)
        bus[n] = (y0, y0 + tw)
        mine = [c for c in cols if c.net == n]
        rect(top, "Metal2", min(c.x - c.w / 2 for c in mine), y0, max(c.x + c.w / 2 for c in mine), y0 + tw)
        for c in mine:
            c.lands.append(("via", y0, y0 + tw))
    y_top = snap(y_ch + len(bus_nets) * d.track_pitch + 1.0, up=True)
    escapes = []
    for c in cols:
        ys = [y for _, a, b in c.lands for y in (a, b)]
        if not ys:
            raise DrillError(f"{NAME}: column {c.net} lands nowhere")
        x0, x1 = c.x - c.w / 2, c.x + c.w / 2
        if c.escape:
            escapes.append(draw_escape(top, c.net, x0, x1, min(ys), y_top, tw))
        else:
            rect(top, "Metal3", x0, min(ys), x1, max(ys))
        for kind, a, b in c.lands:
            (_ring_stack if kind == "ring" else _vias)(top, c.x, c.w, a, b, d)
    esc_sorted = sorted(escapes, key=lambda e: e.x0)
    for a, b in zip(esc_sorted, esc_sorted[1:]):
        if b.x0 - a.x1 < ESC_GAP - 1e-9:
            raise DrillError(f"{NAME}: escapes {a.net}/{b.net} closer than {ESC_GAP} um")
    ports = ["iref", "outp", "outn"] + [f"os{k}" for k in range(bits)] + ["vdd", "vss"]
    cdl = _cdl(od, bits, placed, row0, row1)
    x0, y0, x1, y1 = (lambda b: (b[0][0], b[0][1], b[1][0], b[1][1]))(top.bounding_box())
    notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)),
             "dac_rows": [row0, row1], "dac_centroid_offsets_pitch": centroids(row0, row1),
             "dac_gate_pitch_um": round(dac.info.rows[0].pitch, 3),
             "sw_row": "".join("D" if x == "MD" else x[3] for x in sw_plan(bits).device),
             "arrays_x": {k: (round(v.bbox[0], 3), round(v.bbox[2], 3)) for k, v in placed.items()},
             "buses": bus_nets, "fault": fault}
    return Block(NAME, lib, cdl, ports, escapes, notes)


# --------------------------------------------------------------------------- netlist

def _cdl(od: dict, bits: int, placed: dict[str, Placed], row0, row1) -> str:
    u, sw, ip, inn = od["unit"], od["switch"], od["inv_p"], od["inv_n"]
    nw = f"{NAME}_nw"     # the NWell of the inverter pmos, tied to vdd by the ntap ring
    n, pm = "sg13_lv_nmos", "sg13_lv_pmos"

    def m(name, dd, g, s, b, dev, v, mult=1, ng=None, w=None):
        ng = ng or v["ng"]
        return (f"{name} {dd} {g} {s} {b} {dev} w={um(w if w is not None else v['w'])} "
                f"l={um(v['l'])} ng={ng} m={mult}")

    lines = [f"* {NAME}: offset trim DAC (ctle.cdl devices), dummies MD*, one tap per ring",
             f"* dac rows (pair slots, bit): {row0} / {row1}",
             f".SUBCKT {NAME} iref outp outn " + " ".join(f"os{k}" for k in range(bits)) + " vdd vss"]
    for k in range(bits):
        lines += [m(f"Mdac{k}", f"dn{k}", "iref", "vss", "sub!", n, u, 2 ** k),
                  m(f"Mswp{k}", "outp", f"os{k}", f"dn{k}", "sub!", n, sw, 2 ** k),
                  m(f"Mswn{k}", "outn", f"osb{k}", f"dn{k}", "sub!", n, sw, 2 ** k),
                  m(f"Minvp{k}", f"osb{k}", f"os{k}", "vdd", nw, pm, ip),
                  m(f"Minvn{k}", f"osb{k}", f"os{k}", "vss", "sub!", n, inn)]
    # dummies: gate on the ring net; grouped by terminals (what LVS combines)
    nd = 2 * 2 * DPR["dac"]
    lines.append(m("MDdac", "vss", "vss", "vss", "sub!", n, u, ng=nd, w=u["w"] * nd))
    lines.append(m("MDdac0", "dn0", "vss", "vss", "sub!", n, u))
    ds = DPR["sw"]
    sw_end = sw_plan(bits).strip_nets[-1]
    lines.append(m("MDswp", "outp", "vss", "outp", "sub!", n, sw, ng=ds, w=sw["w"] * ds))
    lines.append(m("MDswn", sw_end, "vss", sw_end, "sub!", n, sw, ng=ds, w=sw["w"] * ds))
    di = 2 * DPR["inv"]
    lines.append(m("MDinvn", "vss", "vss", "vss", "sub!", n, inn, ng=di, w=inn["w"] * di))
    lines.append(m("MDinvp", "vdd", "vdd", "vdd", nw, pm, ip, ng=di, w=ip["w"] * di))
    for k in range(bits):
        lines.append(m(f"MDinvn{k}", f"osb{k}", "vss", "vss", "sub!", n, inn))
        lines.append(m(f"MDinvp{k}", f"osb{k}", "vdd", "vdd", nw, pm, ip))
    for key in ("dac", "sw", "invn"):
        lines.append(f"R{key} vss sub! ptap1 {placed[key].info.ring.cdl_params()}")
    lines.append(f"Rinvp vdd {nw} ntap1 {placed['invp'].info.ring.cdl_params()}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
