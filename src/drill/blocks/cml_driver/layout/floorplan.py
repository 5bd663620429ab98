"""The CML driver's top level: its blocks stacked on one vertical axis (drill.gen.floorplan).

    tiers, bottom up                               faces
    drv_bias                                 up    band 1: the tails' drains, iref, vss
    drv_pre drv_ff1 drv_ff2 drv_out          up    band 2: every fast net, vdd, vss
    drv_rpm drv_rl1 drv_rl2 drv_rterm drv_rpp down band 2

Every fast net (the latch outputs, the pre-drivers' outputs, the outputs) lives in band 2
between the MOS tier and the resistor tier above it, each load over the block it loads: no
fast net climbs a trunk. The tails' drains (bias currents) and vss climb from band 1 to
band 2 in vertical Metal5 trunks, each standing on the escape of its net in the MOS tier.
Escapes of a net in both tiers of band 2 are drawn one above the other where the resistor
string spans them; every other resistor escape keeps off the MOS tier's escapes, so no
riser from above meets one from below. Track and trunk widths come from each net's design
current (cells.currents_ma) and the kit's electromigration limits (drill.tech.em),
checked by Floorplan.em_violations.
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

T1 = ("drv_pre", "drv_ff1", "drv_ff2", "drv_out")
T2 = ("drv_rpm", "drv_rl1", "drv_rl2", "drv_rterm", "drv_rpp")
FAST = {"m1p", "m1n", "q1p", "q1n", "m2p", "m2n", "q2p", "q2n", "gmp", "gmn", "gpp", "gpn",
        "outp", "outn"}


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


# escape order over each block, left to right (mirror images about each block's centre)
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


def build_blocks(p: dict, faults: dict | None = None):
    """The tiers bottom up ([bias], the MOS tier, the resistor tier) and the trunk plan.
    `faults` maps a resistor block to its planted fault ('open:<k>' opens resistor k)."""
    f = faults or {}
    cur = cells.currents_ma(p)
    t1 = [_array(cells.pre_array(p), cur), _array(cells.ff_array(p, "ff1"), cur),
          _array(cells.ff_array(p, "ff2"), cur), _array(cells.out_array(p), cur)]
    t2 = _aligned_res(p, t1, cur, f)
    trunks = trunk_plan(t1, routing(p, [t1, t2]))
    bias = _bias(p, trunks, cur)
    return [[bias], t1, t2], trunks


def _top_escapes(blocks: list[Block]) -> list[tuple[str, float, float]]:
    """The tier's escapes in top-level x."""
    out = []
    for b, ox in zip(blocks, tier_origins([b.bbox for b in blocks])):
        out += [(e.net, snap(e.x0 + ox), snap(e.x1 + ox)) for e in b.escapes]
    return out


def _bias(p: dict, trunks: dict[str, list[float]], cur: dict) -> Block:
    """The bias block, each escape as near the trunk of its net as the others leave room
    (the band-1 tracks then stay short); the tails' return current spread over vss escapes."""
    arr = cells.bias_array(p)

    def choose(x_lo, x_hi, bbox):
        ox = tier_origins([bbox])[0]           # alone in its tier: centred on the axis
        items, targets = [], []
        for n in arr.ports:
            k = 4 if n == "sm" else 1
            for x in (trunks.get(n) or [None]) * k:
                items.append((n, cells.esc_width(n, cur, 10 if n == "vss" else k)))
                targets.append(None if x is None else x - ox)
        items += [("vss", cells.esc_width("vss", cur, 10))] * 8
        targets += [None] * 8
        return place_free([], items, x_lo, x_hi, targets)
    return arr.build(escapes=choose, currents={n: cur[n] for n in arr.ports if n in cur})


def _aligned_res(p: dict, t1: list[Block], cur: dict, faults: dict) -> list[Block]:
    """The resistor tier, each escape of a net the MOS tier also escapes right over that
    escape when the string spans it; the other nets placed in the room left (the band's
    track order then keeps every riser from above clear of those from below: an aligned
    riser stands on its own net's escape, so the order's constraints have no cycle, once the
    free ones keep off the vss escapes below, vss being the one net whose escapes above
    (the rings') cannot move). A
    string too narrow for its escapes gets more end dummies."""
    below = _top_escapes(t1)
    items = {}
    for n in T2:
        cb, k = cells.res_currents(p, n), cells.res_escapes(n)
        items[n] = [("vdd", cells.esc_width("vdd", cb, k))] * k + _items(cells.res_ports(n)[1:-1], cb)
    need = {n: sum(w for _, w in it) + ESC_SPACE * (len(it) + 3) + 2 * cells.WIDE for n, it in items.items()}
    for _ in range(40):
        cores = [cells.res_block_core(p, n, faults.get(n), need[n]) for n in T2]
        try:
            return [_res_block(p, core, ox, below, items[core.name])
                    for core, ox in zip(cores, tier_origins([c.bbox for c in cores]))]
        except _NoRoom as e:
            need[e.args[0]] += 6.0
    raise DrillError("resistor tier: no room for the escapes")


class _NoRoom(Exception):
    pass


def _res_block(p, core, ox, below, items) -> Block:
    """One resistor block: each escape over the MOS tier's escape of its net where the
    string spans it (vss included: its escapes stand on the ring's top side, anywhere
    along it), the rest placed in the room left; the free ones keep off the vss escapes
    below, so the band's order has no cycle."""
    items = items + [("vss", cells.WIDE)] * 2
    wid = dict(items)
    ports = cells.res_ports(core.name)
    lo, hi = core.x_span
    fixed: list[tuple[str, float, float]] = []
    for n, a, b in below:
        a, b = snap(a - ox), snap(a - ox + wid.get(n, 0))
        if n in wid and sum(f[0] == n for f in fixed) < sum(i[0] == n for i in items) \
                and lo <= a and b <= hi and all(b + ESC_SPACE <= x0 or a >= x1 + ESC_SPACE
                                                for _, x0, x1 in fixed):
            fixed.append((n, a, b))
    rest = list(items)
    for f in fixed:
        rest.remove((f[0], wid[f[0]]))
    keep_off = [("_", snap(a - ox - ESC_SPACE), snap(b - ox + ESC_SPACE)) for n, a, b in below
                if n == "vss" and (n, snap(a - ox), snap(a - ox + wid["vss"])) not in fixed]
    try:
        esc = [e for e in place_free(fixed + keep_off, rest, lo, hi) if e[0] != "_"]
    except DrillError:
        raise _NoRoom(core.name) from None
    lines = cells.design_lines(p, [i for i, _, _ in cells.RES[core.name][1]])
    return core.block(lines, [e for e in esc if e[0] != "vss"], ports, cells.res_currents(p, core.name),
                      vss=[(a, b) for n, a, b in esc if n == "vss"])


def _trunk_w(net: str, rt: Routing) -> float:
    v4 = CUTS["Via4"]
    return max(track_width(net, rt), snap(v4.size + 2 * max(v4.below_enc, v4.above_enc)
                                          + 2 * rule("grid"), up=True))


def trunk_plan(t1: list[Block], rt: Routing) -> dict[str, list[float]]:
    """A trunk for each net with an escape in both bands (the bias block's ports: the tails'
    drains and vss), standing on the net's first escape in the MOS tier, pushed aside only
    as far as the wide-metal space from its neighbour asks; vss at both ends of the tier."""
    above = _top_escapes(t1)
    bias_nets = {n for _, n in cells.TAILS if n != "iref"}
    want: list[tuple[str, float]] = []
    for net in sorted(bias_nets):
        xs = [(a + b) / 2 for n, a, b in above if n == net]
        if xs:
            want.append((net, snap(xs[0])))
    lo = min(a for _, a, _ in above)
    hi = max(b for _, _, b in above)
    wv = _trunk_w("vss", rt)
    want += [("vss", snap(lo + wv / 2)), ("vss", snap(hi - wv / 2))]
    want.sort(key=lambda t: t[1])
    plan: dict[str, list[float]] = {}
    prev = None
    for net, x in want:
        w = _trunk_w(net, rt)
        if prev is not None:
            px, pw = prev
            x = max(x, snap(px + pw / 2 + metal_space(pw, w) + w / 2, up=True))
        plan.setdefault(net, []).append(x)
        prev = (x, w)
    return plan


def build(p: dict | None = None, faults: dict | None = None, top_fault: str | None = None):
    """(Floorplan, blocks, trunks) of the whole driver."""
    p = p or design.load()
    tiers, trunks = build_blocks(p, faults)
    rt = routing(p, tiers)
    fp = stack([Tier(t, down=d) for t, d in zip(tiers, (False, False, True))],
               list(design.PINS), trunks, "cml_driver", rt, fault=top_fault)
    return fp, [b for t in tiers for b in t], trunks
