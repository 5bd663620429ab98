"""The CML driver's top level: its blocks stacked on one vertical axis (drill.gen.floorplan).

    tiers, bottom up      band (Metal4 tracks)            faces
    drv_bias        up    band 1: tails, iref, the        drv_ff1 drv_pre drv_ff2 (down)
                          flip-flops' and pre-driver's nets
    drv_out         up    band 3: outputs, gates,         drv_rlatch drv_rpm drv_rterm drv_rpp (down)
                          vdd and the loads' nets

Each facing pair shares one band. A net with tracks in both bands (the tails of the output
stage, the latch and pre-driver outputs, vss) climbs in vertical Metal5 trunks, mirror
images about the axis for the differential pairs. Escapes of a net shared by the two tiers
of a band are drawn one above the other (the bias block's under the flip-flops', the
resistors' over the output stage's) so no riser from below meets one from above. Track and
trunk widths come from each net's design current (cells.currents_ma) and the kit's
electromigration limits (drill.tech.em), checked by Floorplan.em_violations.
"""
from __future__ import annotations

from ....errors import DrillError
from ....gen.floorplan import Block, Routing, Tier, metal_space, stack, tier_origins, track_width
from ....gen.floorplan.arrayblock import place_free, spread_escapes, width_for
from ....gen.floorplan.escapes import ESC_SPACE
from ....tech import em, rule, snap
from ....tech.stack import CUTS
from .. import design
from . import cells

T1 = ("drv_ff1", "drv_pre", "drv_ff2")
T3 = ("drv_rlatch", "drv_rterm", "drv_rpm", "drv_rpp")
DIFF = [("q1p", "q1n"), ("m1p", "m1n"), ("m2p", "m2n"), ("q2p", "q2n"), ("gmp", "gmn")]


def _cuts_per(w: float, h: float) -> int:
    c = CUTS["Via3"]
    e = max(c.below_enc, c.above_enc)
    n = lambda L: max(0, int((L - 2 * e + c.space) // (c.size + c.space) + 1e-9))
    return n(w) * n(h)


def routing(p: dict, tiers: list[list[Block]]) -> Routing:
    """Track widths (um) of each current-carrying net: its design current within the kit's
    Metal4 limit (10 % margin), and tall enough that every riser landing on it holds the
    Via3 cuts for its share of the block's current (as stack() shares it)."""
    cur = cells.currents_ma(p)
    j4, via = em.jmax_ma_per_um("Metal4"), em.via_ma("Via3")
    share: dict[str, list[tuple[float, float]]] = {}        # net -> (riser width, mA)
    for b in (b for t in tiers for b in t):
        for e in b.escapes:
            if e.net in b.currents:
                n = sum(x.net == e.net for x in b.escapes)
                share.setdefault(e.net, []).append((e.width, b.currents[e.net] / n))
    wide = {}
    for net, i in cur.items():
        w = max(track_width(net), snap(1.1 * i / j4, up=True))
        # every riser's Via3 landing, and a trunk (as wide as the track) landing its Via4
        while any(_cuts_per(ew, w) * via < ma for ew, ma in share.get(net, [])) \
                or _cuts_per(w, w) * em.via_ma("Via4") < i:
            w = snap(w + rule("grid") * 10)
        if w > track_width(net) + 1e-9:
            wide[net] = w
    order = ("vss", "iref", "sm", "sp", "pp_s", "pm_s", "pl0", "pl1", "pl2", "outn", "outp", "vdd")
    return Routing(wide=wide, em_ma=dict(cur), order=order)


def _items(nets: list[str], cur: dict[str, float]) -> list[tuple[str, float]]:
    return [(n, cells.esc_width(n, cur)) for n in nets]


# escape order over each block, left to right (the p half of the circuit on the left)
ESC = {
    "drv_ff1": ["vss", "m1_s", "dp", "m1n", "q1n", "clkn", "clkp", "q1p", "m1p", "dn", "s1_s", "vss"],
    "drv_ff2": ["vss", "m2_s", "q1p", "m2n", "q2n", "clkn", "clkp", "q2p", "m2p", "q1n", "s2_s", "vss"],
    "drv_pre": ["vss", "de2", "pl2", "gmn", "q1p", "de0", "pl0", "sp", "pm_s", "pl1", "de1", "q1n", "gmp", "vss"],
    "drv_out": ["vss", "outn", "gpp", "q2p", "gmp", "sp", "sm", "pp_s", "gmn", "q2n", "gpn", "outp", "vss"],
}


def _array(arr, cur, faults_fixed=None) -> Block:
    items = _items(ESC[arr.name], cur)
    arr.min_fingers = width_for({n: [w] for n, w in items} | {"_": [w for n, w in items if n == "vss"]},
                                arr.model, arr.wf, arr.l)
    return arr.build(escapes=lambda x_lo, x_hi, _: spread_escapes(items, x_lo, x_hi),
                     currents={n: cur[n] for n in arr.ports if n in cur and n != "vss"})


def build_blocks(p: dict, faults: dict | None = None) -> list[list[Block]]:
    """The tiers bottom up: [bias], [ff1, pre, ff2], [out], [resistors]. `faults` maps a
    block name to its planted fault ('device:<inst>:<w>' sizes one instance differently in
    the drawing and its CDL alike; 'open:<k>' opens resistor k of a resistor block)."""
    f = faults or {}
    cur = cells.currents_ma(p)
    dev = {k: _device_fault(v) for k, v in f.items() if v.startswith("device:")}
    t1 = [_array(cells.ff_array(p, "ff1", dev.get("drv_ff1")), cur),
          _array(cells.pre_array(p, dev.get("drv_pre")), cur),
          _array(cells.ff_array(p, "ff2", dev.get("drv_ff2")), cur)]
    out = _array(cells.out_array(p, dev.get("drv_out")), cur)
    bias = _aligned_bias(p, t1, cur, dev.get("drv_bias"))
    res = _aligned_res(p, out, cur, f)
    return [[bias], t1, [out], res]


def _device_fault(text: str) -> dict:
    _, inst, w = text.split(":")
    return {inst: {"w": float(w)}}


def _top_escapes(blocks: list[Block]) -> list[tuple[str, float, float]]:
    """The tier's escapes in top-level x."""
    out = []
    for b, ox in zip(blocks, tier_origins([b.bbox for b in blocks])):
        out += [(e.net, snap(e.x0 + ox), snap(e.x1 + ox)) for e in b.escapes]
    return out


def _aligned_bias(p: dict, t1: list[Block], cur: dict, fault: dict | None) -> Block:
    """The bias block with each escape of a net it shares with the flip-flops and the
    pre-driver right under that block's escape; its other nets in the room left."""
    arr = cells.bias_array(p, faults=fault)
    above = _top_escapes(t1)
    mine = set(arr.ports)

    def choose(x_lo, x_hi, bbox):
        ox = tier_origins([bbox])[0]           # alone in its tier: centred on the axis
        fixed = [(n, snap(a - ox), snap(b - ox)) for n, a, b in above
                 if n in mine and x_lo <= a - ox and b - ox <= x_hi]
        rest = [("iref", cells.SIGNAL_W), ("pp_s", cells.esc_width("pp_s", cur))]
        rest += [("sm", cells.esc_width("sm", cur, 4))] * 4
        rest += [("vss", cells.esc_width("vss", cur, 12))] * 6    # the tails' return current
        missing = sorted(mine - {n for n, *_ in fixed} - {n for n, _ in rest})
        rest += _items(missing, cur)
        return place_free(fixed, rest, x_lo, x_hi)
    return arr.build(escapes=choose, currents={n: cur[n] for n in arr.ports if n in cur})


def _aligned_res(p: dict, out: Block, cur: dict, faults: dict) -> list[Block]:
    """The resistor tier, each escape of a net the output stage also escapes right over
    that escape when the string spans it; the other nets placed in the room left, off the
    output stage's escapes (no riser from above then meets one from below). A string too
    narrow for its escapes gets more end dummies."""
    below = _top_escapes([out])
    items = {}
    for n in T3:
        cb, k = cells.res_currents(p, n), cells.res_escapes(n)
        items[n] = [("vdd", cells.esc_width("vdd", cb, k))] * k + _items(cells.res_ports(n)[1:-1], cb)
    need = {n: sum(w for _, w in it) + ESC_SPACE * (len(it) + 3) + 2 * cells.WIDE for n, it in items.items()}
    for _ in range(40):
        cores = [cells.res_block_core(p, n, faults.get(n), need[n]) for n in T3]
        try:
            return [_res_block(p, core, ox, below, items[core.name])
                    for core, ox in zip(cores, tier_origins([c.bbox for c in cores]))]
        except _NoRoom as e:
            need[e.args[0]] += 6.0
    raise DrillError("resistor tier: no room for the escapes")


class _NoRoom(Exception):
    pass


def _res_block(p, core, ox, below, items) -> Block:
    wid = dict(items)
    ports = cells.res_ports(core.name)
    lo, hi = core.x_span
    nets = [n for n in ports if n != "vss"]
    edge = [("_", core.ring.outer[0], snap(core.ring.outer[0] + cells.WIDE)),
            ("_", snap(core.ring.outer[2] - cells.WIDE), core.ring.outer[2])]
    fixed = []
    for n, a, b in below:
        a, b = snap(a - ox), snap(a - ox + wid.get(n, 0))
        if n in nets and n not in {f[0] for f in fixed} and lo <= a and b <= hi and all(
                b + ESC_SPACE <= x0 or a >= x1 + ESC_SPACE for _, x0, x1 in edge + fixed):
            fixed.append((n, a, b))
    rest = [(n, w) for n, w in items if n not in {f[0] for f in fixed}]
    keep_off = [("_", snap(a - ox - ESC_SPACE), snap(b - ox + ESC_SPACE)) for n, a, b in below
                if (n, snap(a - ox), snap(a - ox + wid.get(n, 0))) not in fixed]
    try:
        esc = [e for e in place_free(edge + fixed + keep_off, rest, lo, hi) if e[0] != "_"]
    except DrillError:
        raise _NoRoom(core.name) from None
    lines = cells.design_lines(p, [i for i, _, _ in cells.RES[core.name][1]])
    return core.block(lines, esc, ports, cells.res_currents(p, core.name))


def trunk_plan(tiers: list[list[Block]], rt: Routing) -> dict[str, list[float]]:
    """Trunks of the nets with escapes in both bands: the main tail's on the axis, the
    differential pairs mirror images (p left), every other net a mirrored pair."""
    band1 = {e.net for b in tiers[0] + tiers[1] for e in b.escapes}
    band3 = {e.net for b in tiers[2] + tiers[3] for e in b.escapes}
    both = band1 & band3
    tw = {n: max(track_width(n, rt), snap(CUTS["Via4"].size + 2 * max(CUTS["Via4"].below_enc,
                                                                        CUTS["Via4"].above_enc)
                                           + 2 * rule("grid"), up=True)) for n in both}
    plan: dict[str, list[float]] = {}
    x, last = 0.0, 0.0
    if "sm" in both:
        plan["sm"] = [0.0]
        x, last = tw["sm"] / 2, tw["sm"]
    pairs = [(a, b) for a, b in DIFF if a in both and b in both]
    singles = sorted(both - {"sm"} - {n for pr in pairs for n in pr})
    for a, b in [(n, n) for n in singles] + pairs:
        w = max(tw[a], tw[b])
        c = snap(x + metal_space(last, w) + w / 2, up=True)
        last = w
        plan.setdefault(a, []).append(-c)
        plan.setdefault(b, []).append(c)
        x = c + w / 2
    return plan


def build(p: dict | None = None, faults: dict | None = None, top_fault: str | None = None):
    """(Floorplan, blocks) of the whole driver."""
    p = p or design.load()
    tiers = build_blocks(p, faults)
    rt = routing(p, tiers)
    trunks = trunk_plan(tiers, rt)
    down = [False, True, False, True]
    fp = stack([Tier(t, down=d) for t, d in zip(tiers, down)],
               [n for n in design.PINS], trunks, "cml_driver", rt, fault=top_fault)
    return fp, [b for t in tiers for b in t], trunks


__all__ = ["build", "build_blocks", "routing", "trunk_plan", "DrillError"]
