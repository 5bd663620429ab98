"""The phase detector's layout blocks, drawn from its own LVS netlist (netlist.render(lvs=True)):

    bbpd_<latch>   one compact cell per CML latch with its two loads (drill.gen.cml_latch):
                   loads over the tracking and cross pairs (one channel of drain tracks
                   between them), clock pair and folded tail below; common-centroid pairs,
                   end dummies, one orientation, ptap ring.
    bbpd_<xor>     the Gilbert XOR the same way: tail | bottom pair | four top devices
                   (A B B A D C C D per unit, each device's centroid on the row's centre).
    bbpd_ref       the reference diode, one row.
    bbpd_<x>_load  each XOR's two rppd loads, interleaved (gen.floorplan.rload);
    bbpd_shift     the edge word's level-shift rppd.

Every port leaves as a Metal3 escape to the block's top edge (gen.floorplan block contract);
internal nets (tail, clock-pair drains, XOR middles) are joined by end spines. Device lines
in each block's CDL are the design's own, so the layout netlist reads as the design's.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ....errors import DrillError
from ....gen.floorplan import Block, em_width, track_width
from ....gen.floorplan.block import EM_MARGIN
from ....gen.floorplan.escapes import WIDE, array_escapes, cluster, ring_vss, tap_line
from ....gen.floorplan.rload import RLoad, rload_block
from ....gen.mos import RowPlan, finger_width, um
from ....gen.mos_array import ArraySpec, build_array
from ....tech import snap
from .. import design, netlist

DEV = "sg13_lv_nmos"
END_DUMMIES = 2


@dataclass(frozen=True)
class Dev:
    name: str           # design instance name without the M/R prefix (d1m_tl)
    nodes: tuple        # MOS: d g s; rppd: a b
    w: float
    l: float
    ng: int
    line: str           # the design's CDL line


def design_devices(p: dict) -> dict[str, Dev]:
    """Every device of the design's LVS netlist by instance name."""
    out = {}
    for ln in netlist.render(p, lvs=True).splitlines():
        tok = ln.split()
        if not tok or tok[0][:1] not in "MR" or len(tok) < 4:
            continue
        par = dict(t.split("=", 1) for t in tok if "=" in t)
        val = lambda k: float(par[k].rstrip("u"))           # noqa: E731
        if tok[0][0] == "M":
            out[tok[0][1:]] = Dev(tok[0][1:], tuple(tok[1:4]), val("w"), val("l"), int(par["ng"]), ln)
        else:
            out[tok[0][1:]] = Dev(tok[0][1:], tuple(tok[1:3]), val("w"), val("l"), 1, ln)
    return out


def esc_width(ma: float) -> float:
    """An escape (and its track) wide enough for `ma` (average, mA) in Metal3 and in the
    Via3 cuts the router lands side by side on it (kit EM limits, 20 % margin)."""
    from ....tech import em
    from ....tech.stack import CUTS
    cut = CUTS["Via3"]
    n = max(1, math.ceil(EM_MARGIN * ma / em.via_ma("Via3")))
    by_cuts = n * cut.size + (n - 1) * cut.space + 2 * max(cut.below_enc, cut.above_enc)
    return snap(max(em_width(ma, track_width("sig")), by_cuts), up=True)


# --------------------------------------------------------------------------- finger plans

def abba(a: Dev, b: Dev) -> list[tuple[str, str, str, str]]:
    """Two devices with a shared source, ABBA units: strips DA S DB S DA ...; fingers as
    (device, gate, left strip, right strip)."""
    (da, ga, sa), (db, gb, sb) = a.nodes, b.nodes
    if sa != sb or a.ng != b.ng or a.ng % 2:
        raise DrillError(f"{a.name}/{b.name}: ABBA needs a shared source and equal even fingers")
    out = []
    for _ in range(a.ng // 2):
        out += [(a.name, ga, da, sa), (b.name, gb, sa, db), (b.name, gb, db, sa), (a.name, ga, sa, da)]
    return out


def quad(a1: Dev, a2: Dev, a3: Dev, a4: Dev) -> list[tuple[str, str, str, str]]:
    """The XOR's top devices: a1/a2 share source x1, a4/a3 x2; units a1 a2 a2 a1 a4 a3 a3 a4
    on strips op x1 on x1 op x2 on x2 op, every other unit in the mirrored order, so each
    device's centroid is the row's centre."""
    out = []
    for k in range(a1.ng // 2):
        for u, v in ((a1, a2), (a4, a3))[::1 if k % 2 == 0 else -1]:
            (du, gu, su), (dv, gv, _) = u.nodes, v.nodes
            out += [(u.name, gu, du, su), (v.name, gv, su, dv), (v.name, gv, dv, su), (u.name, gu, su, du)]
    return out


def tail(t: Dev, ng: int | None = None) -> list[tuple[str, str, str, str]]:
    """`ng` fingers (default all) of a source-grounded device, sources at both row ends
    for an even count."""
    d, g, s = t.nodes
    return [(t.name, g, s, d) if k % 2 == 0 else (t.name, g, d, s) for k in range(ng or t.ng)]


def folded_tail(t: Dev, drawn: Dev) -> list[tuple]:
    """The tail folded into two rows of half its fingers each (the arrays stay as narrow as
    their pairs: every Metal2 track spans the widest row); rows as array_block takes them."""
    if t.ng % 2:
        raise DrillError(f"{t.name}: a folded tail needs an even finger count, got {t.ng}")
    g = t.nodes[1]
    half = tail(t, t.ng // 2)
    return [(half, drawn, ["vss", t.nodes[0]], [g, "vss"])] * 2


def row_plan(fingers, sd: list[str], gt: list[str], wf: float, l: float,
             nd: int = END_DUMMIES) -> RowPlan:
    """A RowPlan from a finger list, end dummies (gate vss) on the outer strips."""
    for (_, _, _, r), (_, _, left, _) in zip(fingers, fingers[1:]):
        if r != left:
            raise DrillError(f"finger plan: strip {r} meets {left}")
    first, last = fingers[0][2], fingers[-1][3]
    gates = ["vss"] * nd + [f[1] for f in fingers] + ["vss"] * nd
    dev = ["MD"] * nd + [f[0] for f in fingers] + ["MD"] * nd
    strips = [first] * (nd + 1) + [f[3] for f in fingers] + [last] * nd
    return RowPlan(gates, dev, strips, sd, gt, "vss", wf, l)


# --------------------------------------------------------------------------- array blocks

def _dummy_lines(plans: list[RowPlan], block: str) -> list[str]:
    """One CDL line per kind of dummy (its two strips, W, L): gate on vss, off."""
    count: dict[tuple, int] = {}
    for pl in plans:
        for i, d in enumerate(pl.device):
            if d == "MD":
                key = (pl.strip_nets[i], pl.strip_nets[i + 1], pl.wf, pl.l)
                key = (min(key[0], key[1]), max(key[0], key[1]), pl.wf, pl.l)
                count[key] = count.get(key, 0) + 1
    return [f"MD{k}_{block} {a} vss {b} sub! {DEV} w={um(wf * n)} l={um(l)} ng={n} m=1"
            for k, ((a, b, wf, l), n) in enumerate(sorted(count.items()))]


def array_block(name: str, rows: list[tuple[list, Dev, list[str], list[str]]], spines: list[str],
                escapes: list[str], devs: list[Dev], currents: dict, fault=None) -> Block:
    """rows: (fingers, a device of the row for its W/L/ng, sd tracks, gate tracks) top down.
    `escapes` left to right over the array; the ring's two vss escapes at its ends."""
    plans = [row_plan(f, sd, gt, finger_width(d.w, d.ng), d.l) for f, d, sd, gt in rows]
    right = spines[::-1]               # mirrored at the right end: no net always nearest
    spec = ArraySpec(name, DEV, plans[0].wf, plans[0].l, plans, spines, right, [], "vss")
    lib, info = build_array(spec)
    top = next(c for c in lib.cells if c.name == name)
    xs = info.tracks[escapes[0]][0]
    xa, xb = xs[0], xs[2]
    w = {n: (WIDE if n == "vss" else esc_width(currents[n]) if n in currents else track_width(n))
         for n in escapes}
    plan = cluster(escapes, snap((xa + xb) / 2), w)
    if plan[0][1] < xa or plan[-1][2] > xb:
        raise DrillError(f"{name}: escapes need {plan[-1][2] - plan[0][1]:.2f} um, "
                         f"the array's tracks {xb - xa:.2f} um")
    esc = array_escapes(top, info, plan, ring_vss(info, plan[0][1], plan[-1][2]), {"vss"})
    ports = list(dict.fromkeys(escapes + ["vss"]))
    lines = [d.line for d in devs] + _dummy_lines(plans, name.removeprefix("bbpd_")) \
        + [tap_line(info, f"RTAP_{name}")]
    cdl = f"* {name}\n.SUBCKT {name} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ENDS\n"
    b = Block(name, lib, cdl, ports, esc, currents=currents)
    x0, y0, x1, y1 = b.bbox
    b.notes = {"size_um": (round(x1 - x0, 3), round(y1 - y0, 3)),
               "rows": ["".join("d" if x == "MD" else x.split("_")[-1][-1] for x in pl.device)
                        for pl in plans]}
    return b


def latch_block(devs: dict[str, Dev], n: str, tail_ma: float, fault: dict | None = None,
                tail_rows: int = 1, ck_t_right: bool = False) -> Block:
    """CML latch `n` with its two loads as one compact cell (drill.gen.cml_latch): loads over
    the tracking and cross pairs, each output one short channel; only its outputs, inputs,
    clocks, bias, load supply and vss leave it. fault {device: k}: k fingers of that device
    (design name, e.g. d1m_tr1) drawn as dummies (the CDL keeps the design's: LVS and the
    drawn circuit's benches see it)."""
    from ....gen.cml_latch import LatchNets, LatchSpec, Mos, Res, build_latch
    roles = ("tl", "ck1", "ck2", "tr1", "tr2", "cx1", "cx2", "rl1", "rl2")
    g = {k: devs[f"{n}_{k}"] for k in roles}
    nets = LatchNets(ip=g["tr1"].nodes[1], in_=g["tr2"].nodes[1], op=g["tr2"].nodes[0],
                     on=g["tr1"].nodes[0], ck_t=g["ck1"].nodes[1], ck_h=g["ck2"].nodes[1],
                     bias=g["tl"].nodes[1], top=g["rl1"].nodes[0], tail=g["tl"].nodes[0],
                     st=g["ck1"].nodes[0], sx=g["ck2"].nodes[0], vss="vss")
    if g["rl2"].nodes != (nets.top, nets.op) or g["rl1"].nodes != (nets.top, nets.on):
        raise DrillError(f"{n}: loads not on the latch's outputs")
    mos = lambda d: Mos(d.w, d.l, d.ng)                       # noqa: E731
    ohm = float(g["rl1"].line.split()[3])
    spec = LatchSpec(f"bbpd_{n}", nets, tail=mos(g["tl"]), clock=mos(g["ck1"]), track=mos(g["tr1"]),
                     cross=mos(g["cx1"]), load=Res(g["rl1"].w, g["rl1"].l), load_ohm=ohm,
                     tail_rows=tail_rows, inst={k: f"{n}_{k}" for k in roles}, tail_ma=tail_ma,
                     fault={k.removeprefix(f"{n}_"): v for k, v in (fault or {}).items()},
                     ck_t_right=ck_t_right)
    return build_latch(spec)


def xor_block(devs: dict[str, Dev], n: str, tail_ma: float) -> Block:
    """Gilbert XOR `n`: rows top quad | bottom pair | tail (folded in two), from the escape
    edge down."""
    g = {k: devs[f"{n}_{k}"] for k in ("tl", "b1", "b2", "a1", "a2", "a3", "a4")}
    t, x1, x2 = g["b1"].nodes[2], g["b1"].nodes[0], g["b2"].nodes[0]
    bp, bn = g["b1"].nodes[1], g["b2"].nodes[1]
    op, on = g["a1"].nodes[0], g["a2"].nodes[0]
    ap, an = g["a1"].nodes[1], g["a2"].nodes[1]
    iref = g["tl"].nodes[1]
    # complementary inputs' gate tracks apart (a vss track between: their coupling counts
    # twice in the differential half circuit of the latch driving them)
    rows = [(quad(g["a1"], g["a2"], g["a3"], g["a4"]), g["a1"], [op, x1, x2, on], [ap, "vss", an]),
            (abba(g["b1"], g["b2"]), g["b1"], [t, x1, x2], [bp, "vss", bn]),
            ] + folded_tail(g["tl"], g["tl"])
    esc = [op, ap, bp, iref, "vss", bn, an, on]
    return array_block(f"bbpd_{n}", rows, [t, x1, x2], esc, list(g.values()),
                       {"vss": tail_ma, op: tail_ma / 2, on: tail_ma / 2})


def ref_block(devs: dict[str, Dev]) -> Block:
    r = devs["ref"]
    return array_block("bbpd_ref", [(tail(r), r, ["vss", "iref"], ["iref"])], [],
                       ["iref", "vss"], [r], {})


def load_block(devs: dict[str, Dev], n: str, ma: float) -> Block:
    """The two rppd loads of latch or XOR `n` (rl1 to its negative output, rl2 positive)."""
    r1, r2 = devs[f"{n}_rl1"], devs[f"{n}_rl2"]
    top = r1.nodes[0]
    sw = esc_width(ma)
    spec = RLoad(f"bbpd_{n}_load", r1.w, r1.l, (1, 1),
                 {"R1A": top, "R2A": top, "R1B": r1.nodes[1], "R2B": r2.nodes[1], "B": "vss"},
                 ((r1.nodes[1], sw), (top, WIDE), (r2.nodes[1], sw)), (r1.line, r2.line),
                 {top: 2 * ma, r1.nodes[1]: ma, r2.nodes[1]: ma}, (top, r2.nodes[1], r1.nodes[1], "vss"))
    return rload_block(spec)


def shift_block(devs: dict[str, Dev], ma: float) -> Block:
    """The level shift: its m parallel segments split in two interleaved halves of one
    resistor (a string matches two or more)."""
    r = devs["shift"]
    m = int(r.line.split("m=")[-1])
    if m % 2:
        raise DrillError(f"shift resistor drawn as two halves needs an even m, got {m}")
    spec = RLoad("bbpd_shift", r.w, r.l, (m // 2, m // 2),
                 {"R1A": r.nodes[0], "R2A": r.nodes[0], "R1B": r.nodes[1], "R2B": r.nodes[1], "B": "vss"},
                 ((r.nodes[0], esc_width(ma)), (r.nodes[1], esc_width(ma))), (r.line,),
                 {r.nodes[0]: ma, r.nodes[1]: ma}, (r.nodes[0], r.nodes[1], "vss"))
    return rload_block(spec)

