"""CTLE core cells: the input pair (ctle_pair) and the bias mirror (ctle_bias).

Both are drill.gen.mos_array arrays with our own RowPlans (the library's pair() and
mirror() share one source net; here the pair's sources are split and the bias has three
devices). The nets' Metal2 tracks span the whole array, so each Metal3 escape is dropped
straight onto its net's tracks over the array, Via2 on every one, and the escapes join the
rows; end spines (mirrored order at both ends) join the split sources s1/s2 of the pair and
the bias's vss tracks. vss escapes stand on the ptap ring (Via1/Via2 stack), which is the
only vss of the pair (dummy gates). Matching (shared/reference/001_7587417308e89003.txt):
same orientation, end dummies, cross-quad pair; the bias folded into as many rows of
two-finger units as keep it within the block width, each device point-symmetric about the
array centre (reference and tails share one centroid).
"""
from __future__ import annotations

import gdstk

from ....tech import layer, snap
from ....gen.mos import RowPlan, finger_width, load_row, um
from ....gen.mos_array import ArrayInfo, ArraySpec, build_array
from .. import design
from ....gen.floorplan import Block, em_width
from ....gen.floorplan.escapes import ESC_SPACE, WIDE  # noqa: F401  (block contract widths)
from ....gen.floorplan.escapes import array_escapes as _escapes
from ....gen.floorplan.escapes import cluster as _cluster
from ....gen.floorplan.escapes import ring_vss as _ring_vss
from ....gen.floorplan.escapes import tap_line as _tap_line

DEV = "sg13_lv_nmos"
END_DUMMIES = 2


# --------------------------------------------------------------------------- pair

def pair_rows(q: int, nd: int = END_DUMMIES) -> list[RowPlan]:
    """Cross-quad, q two-finger units per device per row: row 0 A..A|B..B, row 1 B..B|A..A.
    A = Min1 (outn, inp, s1), B = Min2 (outp, inn, s2); a dummy gate separates the split
    sources where the groups meet; end dummies on the group's source."""
    a = ("Min1", "inp", "outn", "s1")
    b = ("Min2", "inn", "outp", "s2")
    plans = []
    for k, (first, second) in enumerate(((a, b), (b, a))):
        gates = ["vss"] * nd + [first[1]] * 2 * q + ["vss"] + [second[1]] * 2 * q + ["vss"] * nd
        dev = ["MD"] * nd + [first[0]] * 2 * q + ["MD"] + [second[0]] * 2 * q + ["MD"] * nd
        strips = [first[3]] * (nd + 1)
        for _ in range(q):
            strips += [first[2], first[3]]
        strips += [second[3]]
        for _ in range(q):
            strips += [second[2], second[3]]
        strips += [second[3]] * nd
        sd = ["s1", "outn", "outp", "s2"] if k == 0 else ["s2", "outp", "outn", "s1"]
        gt = ["inp", "inn"] if k == 0 else ["inn", "inp"]
        plans.append(RowPlan(gates, dev, strips, sd, gt, "vss"))
    return plans


def _open_ring(top: gdstk.Cell, info: ArrayInfo) -> None:
    """Planted fault: the tap ring's diffusion (and contacts) cut across its left side."""
    o, i = info.ring.outer, info.ring.inner
    ym = (o[1] + o[3]) / 2
    cut = gdstk.rectangle((o[0] - 1, ym - 1), (i[0] + 0.01, ym + 1))
    for name in ("Activ", "Cont"):
        lay, dt = layer(name)
        for poly in [q for q in top.polygons if (q.layer, q.datatype) == (lay, dt)]:
            kept = gdstk.boolean(poly, cut, "not", layer=lay, datatype=dt)
            top.remove(poly)
            top.add(*kept)


def build_pair(p: dict | None = None, fault: str | None = None) -> Block:
    """Min1/Min2 as a cross-quad with split sources. fault: build_array's ('finger_w',
    'no_dummies', ...), 'cdl_w' (Min2 1 um wider in the CDL only), 'no_ring' (the guard
    ring's diffusion cut open on its left side) or 'em_narrow' (s1's escape too narrow for
    its current)."""
    p = p or design.load()
    s = p["pair"]
    ng, l = int(s["ng"]), float(s["l"])
    if ng % 4:
        raise ValueError(f"cross-quad pair needs ng divisible by 4, got {ng}")
    wf = finger_width(float(s["w"]), ng)
    name = "ctle_pair"
    plans = pair_rows(ng // 4)
    # end spines on the sources (both ends, mirrored order s1 s2 | s2 s1): the split
    # sources of the two rows are joined symmetrically, neither nearer the array
    spec = ArraySpec(name, DEV, wf, l, plans, ["s1", "s2"], ["s2", "s1"], [], "vss",
                     fault if fault not in ("cdl_w", "no_ring", "em_narrow") else None)
    lib, info = build_array(spec)
    top = next(c for c in lib.cells if c.name == name)
    if fault == "no_ring":
        _open_ring(top, info)
    hi = em_width(design.side_current_ma(), WIDE)       # each side's drain and source current
    width = {"s1": WIDE if fault == "em_narrow" else hi, "outn": hi, "inp": WIDE, "inn": WIDE,
             "outp": hi, "s2": hi}
    xs = info.tracks["s1"][0]
    xc = snap((xs[0] + xs[2]) / 2)
    plan = _cluster(["s1", "outn", "inp", "inn", "outp", "s2"], xc, width)
    if plan[0][1] < xs[0] or plan[-1][2] > xs[2]:
        raise ValueError("pair escapes do not fit over the array")
    # vss at the ring's corners: the degeneration's vss escapes face the pair's sources
    esc = _escapes(top, info, plan, _ring_vss(info, plan[0][1], plan[-1][2], at_ends=True), set())
    nd = 2 * END_DUMMIES * 2           # end dummies: per row 2 ends x END_DUMMIES
    w2 = float(s["w"]) + (1.0 if fault == "cdl_w" else 0.0)
    ports = ["inp", "inn", "outp", "outn", "s1", "s2", "vss"]
    cdl = "\n".join([
        f"* {name}: cross-quad input pair, split sources; rows "
        + " / ".join("".join({"Min1": "A", "Min2": "B", "MD": "d"}[x] for x in r.device) for r in plans),
        f".SUBCKT {name} {' '.join(ports)}",
        f"Min1 outn inp s1 sub! {DEV} w={um(float(s['w']))} l={um(l)} ng={ng} m=1",
        f"Min2 outp inn s2 sub! {DEV} w={um(w2)} l={um(l)} ng={ng} m=1",
        f"MD1 s1 vss s1 sub! {DEV} w={um(wf * nd / 2)} l={um(l)} ng={nd // 2} m=1",
        f"MD2 s2 vss s2 sub! {DEV} w={um(wf * nd / 2)} l={um(l)} ng={nd // 2} m=1",
        f"MD3 s1 vss s2 sub! {DEV} w={um(wf * 2)} l={um(l)} ng=2 m=1",
        _tap_line(info), ".ENDS", ""])
    i = design.side_current_ma()
    b = Block(name, lib, cdl, ports, esc,
              currents={"s1": i, "s2": i, "outn": i, "outp": i})
    x0, y0, x1, y1 = b.bbox
    b.notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)), "wf": wf,
               "rows": [r.device for r in plans], "escape_width": width}
    return b


# --------------------------------------------------------------------------- bias

MAX_W = 68.0               # block width budget (issue 9: the peaking bank's width)


def bias_orders(n_rows: int, units: int, ref_units: int, tail_units: int) -> list[str]:
    """Two-finger units (S-D-S, one finger each way) on an n_rows x units grid:
    'R' reference, 'A' tail1, 'B' tail2, 'D' dummy padding. Every device is point-
    symmetric about the grid centre (its centroid is the centre in x and y): the
    reference units pair across the centre of the two middle rows, the tails fill a
    checkerboard of the upper half (one flip balances the counts) and its point image."""
    if n_rows % 2 or ref_units % 2:
        raise ValueError("bias grid needs an even number of rows and of reference units")
    pad = n_rows * units - ref_units - 2 * tail_units
    if pad < 0 or pad % 2:
        raise ValueError(f"{n_rows} x {units} units cannot hold the bias devices")
    grid = [[""] * units for _ in range(n_rows)]

    def put(r, u, c):
        grid[r][u] = c
        grid[n_rows - 1 - r][units - 1 - u] = c

    h, c = n_rows // 2, (units - 1) // 2
    for k in range(ref_units // 2):          # outward from the centre along the middle rows
        u = c + (k + 1) // 2 * (1 if k % 2 else -1)
        put(h - 1, u, "R")
    # upper half, the free cells nearest the ends first for the padding dummies
    free = [(r, u) for r in range(h) for u in range(units) if not grid[r][u]]
    for r, u in sorted(free, key=lambda q: (min(q[1], units - 1 - q[1]), -q[0]))[:pad // 2]:
        put(r, u, "D")
    free = [(r, u) for r, u in free if not grid[r][u]]
    for r, u in free:
        grid[r][u] = "A" if (r + u) % 2 == 0 else "B"
    counts = {x: sum(grid[r][u] == x for r, u in free) for x in "AB"}
    more = max("AB", key=lambda x: counts[x])
    flip = (counts[more] - counts["AB".replace(more, "")]) // 2
    other = "AB".replace(more, "")
    for r, u in sorted(free, key=lambda q: (-q[0], abs(q[1] - c))):   # near the middle row centre
        if flip and grid[r][u] == more:
            grid[r][u] = other
            flip -= 1
    for r, u in free:
        put(r, u, grid[r][u])
    return ["".join(row) for row in grid]


def bias_rows(orders: list[str], nd: int = END_DUMMIES) -> list[RowPlan]:
    """Units side by side sharing their vss sources, end dummies; every row has gate
    tracks iref and vss (the dummies' gates, walled in between rows); vss's track between
    s1's and s2's, whose order alternates row by row so neither is always nearer the
    devices."""
    drain = {"A": "s1", "B": "s2", "R": "iref", "D": "vss"}
    dev = {"A": "Mtail1", "B": "Mtail2", "R": "Mref", "D": "MD"}
    plans = []
    for k, order in enumerate(orders):
        gates, devs, strips = ["vss"] * nd, ["MD"] * nd, ["vss"] * (nd + 1)
        for c in order:
            gates += ["vss" if c == "D" else "iref"] * 2
            devs += [dev[c]] * 2
            strips += [drain[c], "vss"]
        gates += ["vss"] * nd
        devs += ["MD"] * nd
        strips += ["vss"] * nd
        # vss between the two drain tracks: a coupling between s1 and s2 counts twice in the
        # differential half circuit (it is a floating capacitor), one to vss once
        sd = ["s1", "vss", "s2"] if k % 2 == 0 else ["s2", "vss", "s1"]
        if "R" in order:
            sd.append("iref")
        plans.append(RowPlan(gates, devs, strips, sd, ["iref", "vss"], "vss"))
    return plans


def _array(name: str, ref_units: int, tail_units: int, wf: float, l: float, fault):
    """The array in the fewest (even) rows whose width, ring included, fits MAX_W."""
    pitch = load_row(DEV, wf, l, 2).pitch
    total = ref_units + 2 * tail_units
    for n in range(2, total + 1, 2):
        units = -(-total // n)
        units += (n * units - total) % 2          # padding must be point-symmetric
        if (2 * units + 2 * END_DUMMIES) * pitch > MAX_W:   # the gates alone: no need to draw
            continue
        orders = bias_orders(n, units, ref_units, tail_units)
        plans = bias_rows(orders)
        spec = ArraySpec(name, DEV, wf, l, plans, ["vss"], ["vss"], [], "vss", fault)
        lib, info = build_array(spec)
        if info.bbox[2] - info.bbox[0] <= MAX_W:
            return orders, plans, lib, info
    raise ValueError(f"bias devices do not fit {MAX_W} um in any number of rows")


def _centroid(orders: list[str], ch: str) -> tuple[float, float]:
    pos = [(u, r) for r, o in enumerate(orders) for u, c in enumerate(o) if c == ch]
    n, m = len(orders), len(orders[0])
    return (sum(p[0] for p in pos) / len(pos) - (m - 1) / 2,
            sum(p[1] for p in pos) / len(pos) - (n - 1) / 2)


def build_bias(p: dict | None = None, fault: str | None = None) -> Block:
    """Mref + Mtail1/2 folded into rows of two-finger units, common centroid about the
    centre. fault: as build_pair ('cdl_w' widens Mtail2 in the CDL only)."""
    p = p or design.load()
    r, t = p["ref"], p["tail"]
    if float(r["l"]) != float(t["l"]):
        raise ValueError("reference and tails must share L")
    l = float(r["l"])
    wf = finger_width(float(r["w"]), int(r["ng"]))
    if finger_width(float(t["w"]), int(t["ng"])) != wf:
        raise ValueError("reference and tails must share the finger width")
    if int(r["ng"]) % 4 or int(t["ng"]) % 2:
        raise ValueError("layout drawn for a reference of 4k fingers and even-fingered tails")
    name = "ctle_bias"
    orders, plans, lib, info = _array(name, int(r["ng"]) // 2, int(t["ng"]) // 2, wf, l,
                                      fault if fault != "cdl_w" else None)   # see build_pair
    top = next(c for c in lib.cells if c.name == name)
    xs = info.tracks["s1"][0]
    xa, xb = xs[0], xs[2]
    width = {n: WIDE for n in ("s1", "s2", "vss", "iref")}
    plan = _cluster(["vss", "iref", "vss"], snap((xa + xb) / 2), width)
    # s1 on the left half, s2 its mirror image on the right (as the pair above them)
    for f, nets in ((0.125, ["s1", "vss"]), (0.375, ["s1", "vss"]),
                    (0.625, ["vss", "s2"]), (0.875, ["vss", "s2"])):
        plan += _cluster(nets, snap(xa + f * (xb - xa)), width)
    plan.sort(key=lambda e: e[1])
    if plan[0][1] < xa or plan[-1][2] > xb:
        raise ValueError("bias escapes do not fit over the array")
    esc = _escapes(top, info, plan, _ring_vss(info, plan[0][1], plan[-1][2]), {"vss"})
    ndum = sum(x == "MD" for pl in plans for x in pl.device)   # all-vss dummies
    wt = float(t["w"]) + (1.0 if fault == "cdl_w" else 0.0)
    ports = ["iref", "s1", "s2", "vss"]
    lw = f"l={um(l)}"
    cdl = "\n".join([
        f"* {name}: reference and tails, rows {' / '.join(orders)} (A tail1, B tail2, R ref, D dummy)",
        f".SUBCKT {name} {' '.join(ports)}",
        f"Mref iref iref vss sub! {DEV} w={um(float(r['w']))} {lw} ng={r['ng']} m=1",
        f"Mtail1 s1 iref vss sub! {DEV} w={um(float(t['w']))} {lw} ng={t['ng']} m=1",
        f"Mtail2 s2 iref vss sub! {DEV} w={um(wt)} {lw} ng={t['ng']} m=1",
        f"MD1 vss vss vss sub! {DEV} w={um(wf * ndum)} {lw} ng={ndum} m=1",
        _tap_line(info), ".ENDS", ""])
    i = design.side_current_ma()            # each tail's current, both to vss
    b = Block(name, lib, cdl, ports, esc, currents={"s1": i, "s2": i, "vss": 2 * i})
    x0, y0, x1, y1 = b.bbox
    pitch = info.rows[0].pitch * 2
    b.notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)), "wf": wf, "orders": orders,
               "centroid_offset_units": {c: _centroid(orders, c) for c in "ARB"},
               "unit_pitch_um": round(pitch, 3)}
    return b
