"""ctle_dac: the 5-bit current-steering offset trim of ctle.cdl, as one router-ready block.

Four tapped arrays (library build_array, one ring each), the switches centred on the block's
axis with the inverters beside them, the units below, a Metal2 bus channel between:

    [ Minvn row ] [ Mswp/Mswn row ] [ Minvp row, NWell ]      outp iref outn escapes on the axis
    ------------- os_k / osb_k / vss buses ------------
    [ Mdac units: rows of two-finger S-D-S units       ]

Mdac: every unit is two fingers (one with its source on each side), so every bit, the LSB
too, has half its fingers each way (own rule PRIM.orient). The units fill a grid of even
rows, each bit point-symmetric about the grid centre (centroid on the centre), the LSB
paired across the centre with a dummy unit (half a unit pitch off, reported in notes).
Metal3 columns drop straight onto their net's tracks in every array they cross (dn_k from
the units to the switches, iref from the units to the top edge); the buses join the
switches' and inverters' gate nets. Switches: unit pairs P|N sharing a dn strip, alternating
so outp/outn strips are shared. Inverters: one gate each, separated by off dummies (gate on
the ring net) so no two inverter outputs share a strip.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from ....errors import DrillError
from ....gen.mos import Dims, RowPlan, load_row, um, via2
from ....gen.mos_array import ArraySpec, build_array
from ....geom import rect
from ....tech import layer, rule, snap
from .. import design
from ....gen.floorplan import Block, draw_escape

NAME = "ctle_dac"
FAULTS = ("dac_unit_w",)          # one Mdac finger drawn 50 nm wide (LVS must fail)
WIDE = 1.0                         # supply / output escapes (contract)
ESC_GAP = 0.6                      # escape to escape (contract: router's Via3 pads)
GAP = 1.5                          # array bbox to array bbox (NWell/tap clearances)
MAX_W = 68.0                       # block width budget (issue 9: the peaking bank's width)
RING_W = 0.6                       # a column landing on a ring: its Metal2 pad meets M2 min area
DPR = {"dac": 1, "sw": 2, "inv": 3}   # end dummies per row side


# --------------------------------------------------------------------------- unit orders

def dac_orders(bits: int, n_rows: int, units: int) -> list[list[int]]:
    """Bit of each two-finger unit on an n_rows x units grid (-1: dummy unit). The upper
    half is filled from a checkerboard order (MSB on one colour, the rest spread over the
    other, alternate rows first) and the lower half is its point image, so every bit >= 1
    has its centroid on the grid centre; the LSB sits next to the centre, its point image a
    dummy."""
    if bits < 2 or n_rows % 2:
        raise DrillError(f"os_dac grid needs >= 2 bits and an even number of rows "
                         f"(got {bits} bits, {n_rows} rows)")
    half = n_rows * units // 2
    if half < 2 ** (bits - 1):
        raise DrillError(f"os_dac: {n_rows} x {units} units cannot hold {2 ** bits - 1} units")
    grid = [[-1] * units for _ in range(n_rows)]
    h = n_rows // 2
    lsb = (h - 1, (units - 1) // 2)
    grid[lsb[0]][lsb[1]] = 0
    cells = [(r, u) for r in range(h) for u in range(units) if (r, u) != lsb]
    first = 1 - sum(lsb) % 2                       # the colour the LSB is not on
    cells.sort(key=lambda q: ((q[0] + q[1]) % 2 != first, q[0] % 2, q[0], q[1]))
    i = 0
    for k in reversed(range(1, bits)):
        for r, u in cells[i:i + 2 ** (k - 1)]:
            grid[r][u] = k
        i += 2 ** (k - 1)
    for r in range(h):
        for u in range(units):
            if (r, u) != lsb:
                grid[n_rows - 1 - r][units - 1 - u] = grid[r][u]
    return grid


def dac_plan(order: list[int], bits: int) -> RowPlan:
    """Units (S-D-S, drain dn_k) side by side sharing vss sources, one end dummy each
    side; gate tracks iref and vss (the dummies' gates, rows walled in by rows)."""
    d = DPR["dac"]
    gates, dev, strips = ["vss"] * d, ["MD"] * d, ["vss"] * (d + 1)
    for k in order:
        dev += ["MD" if k < 0 else f"Mdac{k}"] * 2
        gates += ["vss" if k < 0 else "iref"] * 2
        strips += ["vss" if k < 0 else f"dn{k}", "vss"]
    gates += ["vss"] * d
    dev += ["MD"] * d
    strips += ["vss"] * d
    dn = [f"dn{k}" for k in range(bits) if k in order]
    return RowPlan(gates, dev, strips, ["vss"] + dn, ["iref", "vss"], "vss")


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
    # the dn tracks between the two outputs' tracks: outp-outn coupling counts twice in the
    # differential half circuit
    return RowPlan(gates, dev, strips, ["outp"] + [f"dn{k}" for k in range(bits)] + ["outn"], gt)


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


def centroids(grid: list[list[int]]) -> dict[int, tuple[float, float]]:
    """Per bit, (x, y) centroid offset from the grid centre in (unit pitch, row pitch)."""
    n, m = len(grid), len(grid[0])
    pts: dict[int, list[tuple[float, float]]] = {}
    for r, row in enumerate(grid):
        for u, k in enumerate(row):
            if k >= 0:
                pts.setdefault(k, []).append((u - (m - 1) / 2, (n - 1) / 2 - r))
    return {k: (round(sum(p[0] for p in v) / len(v), 3), round(sum(p[1] for p in v) / len(v), 3))
            for k, v in sorted(pts.items())}


# --------------------------------------------------------------------------- arrays

@dataclass
class Placed:
    """An array placed in the block; its info (tracks, ring, bbox) moved into block frame."""
    key: str
    info: object

    def move(self, dx: float, dy: float):
        i = self.info
        i.tracks = {n: [(a + dx, b + dy, c + dx, e + dy) for a, b, c, e in v]
                    for n, v in i.tracks.items()}
        r = i.ring
        r.inner = (r.inner[0] + dx, r.inner[1] + dy, r.inner[2] + dx, r.inner[3] + dy)
        r.outer = (r.outer[0] + dx, r.outer[1] + dy, r.outer[2] + dx, r.outer[3] + dy)
        i.bbox = (i.bbox[0] + dx, i.bbox[1] + dy, i.bbox[2] + dx, i.bbox[3] + dy)

    def tracks(self, net: str) -> list[tuple[float, float, float, float]]:
        return self.info.tracks.get(net, [])

    @property
    def track_x(self) -> tuple[float, float]:
        t = next(iter(self.info.tracks.values()))[0]
        return t[0], t[2]

    @property
    def ring_top(self) -> tuple[float, float]:
        return self.info.ring.inner[3], self.info.ring.outer[3]

    @property
    def bbox(self):
        return self.info.bbox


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

def _units_array(spec_name: str, bits: int, u: dict, fault: str | None):
    """The units in the fewest even rows whose width fits MAX_W (a row's end dummies in)."""
    n_units = 2 ** bits                       # the LSB's dummy partner included
    pitch = load_row("sg13_lv_nmos", u["w"] / 2, u["l"], 2).pitch
    for n in range(2, n_units + 1, 2):
        per_row = -(-n_units // n)
        if (2 * per_row + 2 * DPR["dac"]) * pitch > MAX_W:    # the gates alone: no need to draw
            continue
        grid = dac_orders(bits, n, per_row)
        spec = ArraySpec(spec_name, "sg13_lv_nmos", u["w"] / 2, u["l"],
                         [dac_plan(row, bits) for row in grid], [], [], [], "vss", fault)
        alib, info = build_array(spec)
        if info.bbox[2] - info.bbox[0] <= MAX_W:
            return grid, alib, info
    raise DrillError(f"{NAME}: the units do not fit {MAX_W} um in any number of rows")


def build(p: dict | None = None, fault: str | None = None) -> Block:
    if fault is not None and fault not in FAULTS:
        raise DrillError(f"unknown fault {fault!r} (known: {', '.join(FAULTS)})")
    p = p or design.load()
    od = p["os_dac"]
    bits = od["bits"]
    d = Dims()
    u, sw, ip, inn = od["unit"], od["switch"], od["inv_p"], od["inv_n"]
    if u["ng"] != 2:
        raise DrillError(f"os_dac.unit: the layout draws two-finger units, got ng={u['ng']}")
    for part, v in (("switch", sw), ("inv_p", ip), ("inv_n", inn)):
        if v["ng"] != 1:
            raise DrillError(f"os_dac.{part}: the layout draws ng=1 devices, got ng={v['ng']}")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(NAME)
    names: set[str] = {NAME}
    grid, ulib, uinfo = _units_array(f"{NAME}_units", bits, u,
                                     "finger_w" if fault == "dac_unit_w" else None)
    built = {"dac": (ulib, uinfo, f"{NAME}_units")}
    for key, spec in (
            ("invn", ArraySpec(f"{NAME}_invn", "sg13_lv_nmos", inn["w"], inn["l"],
                               [inv_plan(bits, "n")], [], [], [], "vss")),
            ("sw", ArraySpec(f"{NAME}_sw", "sg13_lv_nmos", sw["w"], sw["l"], [sw_plan(bits)],
                             [], [], [], "vss")),
            ("invp", ArraySpec(f"{NAME}_invp", "sg13_lv_pmos", ip["w"], ip["l"],
                               [inv_plan(bits, "p")], [], [], [], "vdd"))):
        built[key] = (*build_array(spec), spec.name)
    placed: dict[str, Placed] = {k: Placed(k, v[1]) for k, v in built.items()}
    dac, swa, ivn, ivp = placed["dac"], placed["sw"], placed["invn"], placed["invp"]
    # units centred on x = 0 at the bottom; the switches centred above, inverters beside
    bus_nets = ["vss"] + [f"{s}{k}" for k in range(bits) for s in ("os", "osb")]
    b = dac.bbox
    dac.move(-(b[0] + b[2]) / 2, -b[1])
    y_ch = snap(dac.bbox[3] + d.m2_s, up=True)
    y_t = snap(y_ch + len(bus_nets) * d.track_pitch, up=True)
    b = swa.bbox
    swa.move(snap(-(b[0] + b[2]) / 2), y_t - b[1])
    b = ivn.bbox
    ivn.move(snap(swa.bbox[0] - GAP - b[2]), y_t - b[1])
    b = ivp.bbox
    ivp.move(snap(swa.bbox[2] + GAP - b[0]), y_t - b[1])
    for key, (alib, info, cname) in built.items():
        for c in alib.cells:
            if c.name not in names:
                lib.add(c)
                names.add(c.name)
        cell = next(c for c in alib.cells if c.name == cname)
        _strip_labels(cell)
        # the info was moved by (dx, dy): the reference goes where the info now is
        (x0, y0), _ = cell.bounding_box()
        top.add(gdstk.Reference(cell, (info.bbox[0] - x0, info.bbox[1] - y0)))

    def on(pl: Placed, net: str) -> list[tuple[str, float, float]]:
        return [("via", t[1], t[3]) for t in pl.tracks(net)]

    def ring(pl: Placed) -> list[tuple[str, float, float]]:
        return [("ring", *pl.ring_top)]

    tw = d.track_w
    margin = tw / 2 + d.vn_end
    # switch region: outp | iref | outn on the axis, the rest packed on both sides
    lo = max(swa.track_x[0], dac.track_x[0]) + margin
    hi = min(swa.track_x[1], dac.track_x[1]) - margin
    centre = [Col("outp", WIDE, on(swa, "outp"), True), Col("iref", tw, on(dac, "iref"), True),
              Col("outn", WIDE, on(swa, "outn"), True)]
    half = snap((sum(c.w for c in centre) + 2 * ESC_GAP) / 2, up=True)
    side = [Col("vss", WIDE, ring(dac) + on(dac, "vss") + ring(swa), True)]
    for k in range(bits):
        side += [Col(f"dn{k}", tw, on(dac, f"dn{k}") + on(swa, f"dn{k}")),
                 Col(f"os{k}", tw, on(swa, f"os{k}"), True), Col(f"osb{k}", tw, on(swa, f"osb{k}"))]
    cut = len(side) // 2
    regions = [Region(-half, half, centre), Region(lo, -half - ESC_GAP, side[:cut]),
               Region(half + ESC_GAP, hi, side[cut:])]
    for pl, s in ((ivn, "vss"), (ivp, "vdd")):
        tx = pl.track_x
        r = Region(tx[0] + margin, tx[1] - margin)
        r.cols = ([Col(n, tw, on(pl, n)) for k in range(bits) for n in (f"os{k}", f"osb{k}")]
                  + [Col(s, WIDE if s == "vdd" else RING_W, ring(pl) + on(pl, s), s == "vdd")])
        regions.append(r)
    for reg in regions:
        _place_cols(reg, d)
    cols = [c for reg in regions for c in reg.cols]
    # bus channel between the units and the arrays above: nets with columns in several arrays
    for i, n in enumerate(bus_nets):
        y0 = snap(y_ch + i * d.track_pitch)
        mine = [c for c in cols if c.net == n]
        rect(top, "Metal2", min(c.x - c.w / 2 for c in mine), y0, max(c.x + c.w / 2 for c in mine), y0 + tw)
        for c in mine:
            c.lands.append(("via", y0, y0 + tw))
    y_top = snap(max(pl.bbox[3] for pl in placed.values()), up=True)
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
    cdl = _cdl(od, bits, placed, grid)
    x0, y0, x1, y1 = (lambda b: (b[0][0], b[0][1], b[1][0], b[1][1]))(top.bounding_box())
    notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)),
             "dac_grid": grid, "dac_centroid_offsets_pitch": centroids(grid),
             "dac_unit_pitch_um": round(2 * dac.info.rows[0].pitch, 3),
             "sw_row": "".join("D" if x == "MD" else x[3] for x in sw_plan(bits).device),
             "arrays_x": {k: (round(v.bbox[0], 3), round(v.bbox[2], 3)) for k, v in placed.items()},
             "buses": bus_nets, "fault": fault}
    return Block(NAME, lib, cdl, ports, escapes, notes)


# --------------------------------------------------------------------------- netlist

def _cdl(od: dict, bits: int, placed: dict[str, Placed], grid: list[list[int]]) -> str:
    u, sw, ip, inn = od["unit"], od["switch"], od["inv_p"], od["inv_n"]
    nw = f"{NAME}_nw"     # the NWell of the inverter pmos, tied to vdd by the ntap ring
    n, pm = "sg13_lv_nmos", "sg13_lv_pmos"

    def m(name, dd, g, s, b, dev, v, mult=1, ng=None, w=None):
        ng = ng or v["ng"]
        return (f"{name} {dd} {g} {s} {b} {dev} w={um(w if w is not None else v['w'])} "
                f"l={um(v['l'])} ng={ng} m={mult}")

    lines = [f"* {NAME}: offset trim DAC (ctle.cdl devices), dummies MD*, one tap per ring",
             f"* dac unit grid (bit, -1 dummy): {grid}",
             f".SUBCKT {NAME} iref outp outn " + " ".join(f"os{k}" for k in range(bits)) + " vdd vss"]
    for k in range(bits):
        lines += [m(f"Mdac{k}", f"dn{k}", "iref", "vss", "sub!", n, u, 2 ** k),
                  m(f"Mswp{k}", "outp", f"os{k}", f"dn{k}", "sub!", n, sw, 2 ** k),
                  m(f"Mswn{k}", "outn", f"osb{k}", f"dn{k}", "sub!", n, sw, 2 ** k),
                  m(f"Minvp{k}", f"osb{k}", f"os{k}", "vdd", nw, pm, ip),
                  m(f"Minvn{k}", f"osb{k}", f"os{k}", "vss", "sub!", n, inn)]
    # dummies: gate on the ring net; grouped by terminals (what LVS combines)
    wf = u["w"] / u["ng"]
    nd = 2 * DPR["dac"] * len(grid) + 2 * sum(row.count(-1) for row in grid)
    lines.append(m("MDdac", "vss", "vss", "vss", "sub!", n, u, ng=nd, w=wf * nd))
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
