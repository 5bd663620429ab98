"""The CML driver's top level: its blocks stacked on one vertical axis (drill.gen.floorplan).

    tiers, bottom up                          faces
    drv_bias                             up   band 1: the tails' drains, iref, vss
    drv_m1 drv_s1 drv_pre drv_m2 drv_s2 drv_out
                                         up   band 2: the inputs, clocks, codes, iref, the
                                              latches' and pre-drivers' outputs, vdd

FF1's master, its slave and the main pre-driver abut in data order, so m1 (master ->
slave) and q1 (slave -> pre-driver) are each one short band track; FF2's master takes the
pre-driver's output gm (the same bit, one buffer later: q1 carries nothing else), and FF2's
slave stands beside the output block, whose post pre-driver takes q2.

Each block carries its own rppd loads above its array (cells.loads_of; each latch cell its
own loads and tail, gen.cml_latch), so a latch output,
a pre-driver output or a driver output is wired inside its block and, where another block
takes it, over one short band-2 track. The tails' drains and vss climb from band 1 to
band 2 in vertical Metal5 trunks, each standing on its net's escape in the MOS tier. Track
and trunk widths come from each net's design current (cells.currents_ma) and the kit's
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

T1 = ("drv_m1", "drv_s1", "drv_pre", "drv_m2", "drv_s2", "drv_out")
# the tail array in two rows: about as wide as the MOS tier above it (174 um against 168),
# so the block's width is used and its height halves (0.0323 -> 0.0278 mm2); every tail's
# drain track runs in both rows, about the length it had in four rows of half the width
BIAS_ROWS = 2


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
    # band order bottom up: tails, the p side's fast nets, the slow signals, the n side's
    # fast nets, vdd: a differential pair's tracks far apart (their coupling counts twice)
    order = ("vss", "iref", "sm", "sp", "pp_s", "pm_s", "pl0", "pl1", "pl2", "m1_s", "s1_s",
             "m2_s", "s2_s", "outp", "gmp", "q1p", "q2p", "dp", "clkp", "de0", "de1", "de2",
             "clkn", "dn", "q2n", "q1n", "gmn", "outn", "vdd")
    # the tails' return current flows in band 1 only (the bias block to the vss pin): vss's
    # band-2 track and its trunks join the rings, which carry no bias current
    return Routing(wide=wide, em_ma=dict(cur), order=order, current_band={"vss": 1})


def _items(nets: list[str], cur: dict[str, float]) -> list[tuple[str, float]]:
    return [(n, cells.esc_width(n, cur)) for n in nets]


# escape order over each block, left to right (mirror images about each block's centre)
ESC = {
    # FF1's outputs (q1, the most sensitive net) at the block's ends beside vss, the clocks in
    # the centre between two vdd escapes: no fast latch output beside a clock
    # the pre-driver's inputs at its left end, facing FF1's slave (q1 one short track), vss
    # between them; its outputs apart from them
    "drv_pre": ["vss", "q1n", "vss", "q1p", "de2", "pl2", "gmn", "de0", "pl0", "vdd", "sp", "pm_s", "pl1", "gmp", "de1", "vss"],
    "drv_out": ["vss", "outn", "gpp", "q2p", "gmp", "vdd", "sp", "sm", "pp_s", "vdd", "gmn", "q2n", "gpn", "outp", "vss"],
}


def _array(p: dict, arr, cur: dict, faults: dict) -> Block:
    """An array block with its loads, escapes spread over it in ESC's order."""
    names = ESC[arr.name]
    vdd_ma = sum(cells.res_currents(p, n)["vdd"] for n in cells.res_names(p)
                 if n == arr.name or n.startswith(arr.name + "_"))
    k = names.count("vdd")
    items = [(n, cells.esc_width("vdd", {"vdd": vdd_ma}, k) if n == "vdd" else cells.esc_width(n, cur))
             for n in names]
    arr.min_fingers = width_for({f"{n}{i}": [w] for i, (n, w) in enumerate(items)}, arr.model, arr.wf, arr.l)
    loads = cells.loads_of(p, arr.name, faults, need_um=_span(arr) + 2 * ESC_SPACE)
    port_cur = {n: cur[n] for n in arr.ports if n in cur and n not in ("vss", "vdd")}
    if vdd_ma:
        port_cur["vdd"] = vdd_ma
    return arr.build(escapes=lambda x_lo, x_hi, _: spread_escapes(items, x_lo, x_hi),
                     currents=port_cur, loads=loads)


def _span(arr) -> float:
    """The x span of the array's gates (what its escapes spread over)."""
    from ....gen.mos import load_row
    n = len(arr.planned_rows()[0])
    return load_row(arr.model, arr.wf, arr.l, 2).pitch * (n - 1)


def build_blocks(p: dict, faults: dict | None = None):
    """The tiers bottom up ([bias], the MOS tier with its loads) and the trunk plan.
    `faults` maps a resistor string to its planted fault ('open:<k>' opens resistor k)."""
    f = faults or {}
    unknown = sorted(set(f) - set(cells.res_names(p)))
    if unknown:
        raise DrillError(f"no resistor string {', '.join(unknown)} (known: {', '.join(cells.res_names(p))})")
    cur = cells.currents_ma(p)
    lat = {x: cells.latch_block(p, x) for x in cells.LATCH_BLOCKS}
    t1 = [lat["m1"], lat["s1"], _array(p, cells.pre_array(p), cur, f), lat["m2"], lat["s2"],
          _array(p, cells.out_array(p), cur, f)]
    trunks = trunk_plan(t1, routing(p, [t1]))
    bias = _bias(p, trunks, cur)
    return [[bias], t1], trunks


def _top_escapes(blocks: list[Block]) -> list[tuple[str, float, float]]:
    """The tier's escapes in top-level x."""
    out = []
    for b, ox in zip(blocks, tier_origins([b.bbox for b in blocks])):
        out += [(e.net, snap(e.x0 + ox), snap(e.x1 + ox)) for e in b.escapes]
    return out


def _bias(p: dict, trunks: dict[str, list[float]], cur: dict) -> Block:
    """The bias block, each escape as near the trunk of its net as the others leave room
    (the band-1 tracks then stay short); the tails' return current spread over vss escapes."""
    arr = cells.bias_array(p, n_rows=BIAS_ROWS)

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


def _trunk_w(net: str, rt: Routing) -> float:
    """A trunk's width, as stack() draws it: the track width, or the via pad's for a net
    whose current stays in one band."""
    v4 = CUTS["Via4"]
    w = track_width(net) if net in rt.current_band else track_width(net, rt)
    return max(w, snap(v4.size + 2 * max(v4.below_enc, v4.above_enc) + 2 * rule("grid"), up=True))


def trunk_plan(t1: list[Block], rt: Routing) -> dict[str, list[float]]:
    """A trunk for each net with an escape in both bands (the bias block's ports: the tails'
    drains and vss), standing on the net's first escape in the MOS tier, pushed aside only
    as far as the wide-metal space from its neighbour asks; vss at both ends of the tier."""
    above = _top_escapes(t1)
    # the tails' drains, and iref (the latch cells' tail gates)
    bias_nets = {n for _, n in cells.TAILS}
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
    fp = stack([Tier(t) for t in tiers], list(design.PINS), trunks, "cml_driver", rt, fault=top_fault)
    return fp, [b for t in tiers for b in t], trunks
