"""The phase detector's top level, drawn by the shared stacker (drill.gen.floorplan).

Two tiers facing each other across one routing band, mirror images about its axis:

    tier 1   e1m e1s xup e2m e2s xup_load              (mirrored: escapes down)
    band 1   edge-only nets | shared nets | data-only nets        Metal4 tracks
    tier 0   d1m d1s xdn d2m d2s xdn_load ref shift    (escapes up)

Every latch is one compact cell with its loads (drill.gen.cml_latch); each master stands
beside its slave, and the masters' outputs take the band tracks nearest their tier, so a
master-slave net is one short escape, riser and track. The data sampler d1m and the edge
sampler e1m, and every later latch with its counterpart, are the same drawing at the same x,
mirrored: their clock and data escapes land on one shared track at the same x, from below
and from above, so the two samplers get the clock by the same route but for their risers'
lengths (stated in ps, layout/clock.py). Nets of both halves (clocks, data, supplies, the
reference and the XORs' crossed inputs q3/q4) are one track each: no trunk.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ....check.netcheck import compare_with_design, flatten
from ....files import build_dir, write_atomic, write_gds_atomic
from ....gen.floorplan import Block, Floorplan, Routing, Tier, layout_cdl, ports_only, stack
from ....tech import snap
from .. import design, netlist
from . import cells

# left to right; each core with its loads on its right. The XORs stand mid-chain, so q1
# (d1s -> xdn, d2m), q3 (d2s -> xup) and q4 (e2s -> xup, xdn) all run about two blocks
DATA = ("d1m", "d1s", "xdn", "d2m", "d2s")
EDGE = ("e1m", "e1s", "xup", "e2m", "e2s")
SAMPLERS = ("d1m", "e1m")
SAMPLER_TAIL_ROWS = 2          # the samplers' 28-finger tails folded in two (cell width)
LATCH_TAIL_ROWS = 2            # and the other latches' 14-finger tails
# internal nets the benches probe (the samplers' outputs: tau, window, aperture, offsets);
# labelled on the flat layout, so LVS names them and the extraction keeps them as nodes
PROBES = ("d1mp", "d1mn", "e1mp", "e1mn",
          # and every other internal latch output, named in the extraction for the wiring
          # budget (layout/parasitics.py)
          "d2mp", "d2mn", "e2mp", "e2mn", "q2p", "q2n", "q3p", "q3n", "q4p", "q4n")


def signoff_dir() -> Path:
    return build_dir() / "bbpd" / "signoff"


def tail_ma(p: dict, n: str) -> float:
    """A latch's or XOR's design tail current (mA): the mirror ratio times iref."""
    w = p["sampler_tail"]["w"] if n in SAMPLERS else p["tail"]["w"]
    return round(p["iref_a"] * 1e3 * w / p["ref"]["w"], 3)


def routing(p: dict) -> Routing:
    """Supplies wide for the whole block's current (spec limit 8 mA, through one pin each);
    every latch output at least as wide as its average current needs (half the tail)."""
    total = 8.0
    # the clocks run the whole block's length to eight latches: wide, so their RC stays small
    wide = {"vdd": 4.0, "vss": 4.0, "clkp": 1.5, "clkn": 1.5}
    em = {"vdd": total, "vss": total}
    # the latches' outputs carry no bias current through the band (each latch holds its
    # loads): narrow tracks. The band reads (bottom up) the data half's own nets, the shared
    # ones, the edge half's own nets: each half's masters' outputs nearest its tier (the
    # master's slave stands beside it: the shortest risers), then its slaves' outputs and
    # the XOR outputs, one side of every latch before the other sides, so an output's
    # neighbour is another latch's track that does not overlap it (never its complement, a
    # clock or an input: an unequal coupling of the two outputs to a clock edge is an offset
    # kicked in at every sampling instant). The shared nets have the clocks in their middle,
    # so the two samplers' clock risers are about as long
    def outs(n):
        return output_nets(p, n)

    # a half's own nets from its tier outward: the masters' outputs (d1m's and d2m's tracks
    # do not overlap: each is its x-neighbour's only neighbour), then the first slave's
    # outputs with the XOR's outputs between them; the shared ones in the middle, each
    # complementary pair split by another net (q3 by vdd, q4 by vss)
    d1m, d2m, d1s, xdn = outs("d1m"), outs("d2m"), outs("d1s"), outs("xdn")
    e1m, e2m, e1s, xup = outs("e1m"), outs("e2m"), outs("e1s"), outs("xup")
    (q3a, q3b), (q4a, q4b) = outs("d2s"), outs("e2s")
    data = [d1m[0], d2m[0], d1m[1], d2m[1], d1s[0], xdn[0], d1s[1], xdn[1]]
    edge = [e1m[0], e2m[0], e1m[1], e2m[1], e1s[0], xup[0], e1s[1], xup[1]]
    shared = [q3a, "vdd", q3b, "iref", "dp", "clkp", "e2top", "clkn", "dn", q4a, "vss", q4b]
    order = tuple(data + shared + edge[::-1])
    return Routing(wide=wide, em_ma=em, order=order, outward=False)


def output_nets(p: dict, n: str) -> tuple[str, str]:
    devs = cells.design_devices(p)
    a, b = ("tr1", "tr2") if not n.startswith("x") else ("a1", "a2")
    return devs[f"{n}_{a}"].nodes[0], devs[f"{n}_{b}"].nodes[0]


def build_blocks(p: dict, fault: dict | None = None) -> tuple[list[Block], list[Block]]:
    """(data tier, edge tier) left to right. fault: {'latch': name, 'device': dev, 'off': k}
    draws k fingers of that latch device as dummies (a mis-sized device)."""
    devs = cells.design_devices(p)
    f = fault or {}

    def _ck_t(n):
        return devs[f"{n}_ck1"].nodes[1]

    def half(names, last: list):
        out, loads = [], []
        for n in names:
            if n.startswith("x"):
                # the XOR's loads after the last flip-flop: its inputs (q1 or q3, and q4)
                # stay short, its outputs (to the pins) take the length
                out.append(cells.xor_block(devs, n, tail_ma(p, n)))
                loads.append(cells.load_block(devs, n, tail_ma(p, n) / 2))
                continue
            mis = {f"{n}_{f['device']}": f["off"]} if f.get("latch") == n else None
            # the edge half's latches are transparent on the other phase: their clock
            # escapes swap sides, so each clock net stands at one x in both halves
            out.append(cells.latch_block(devs, n, tail_ma(p, n), mis,
                                         tail_rows=SAMPLER_TAIL_ROWS if n in SAMPLERS else LATCH_TAIL_ROWS,
                                         ck_t_right=n in EDGE and _ck_t(n) != _ck_t(DATA[EDGE.index(n)])))
        return out + loads + last
    # the reference and the level shift both at the data tier's right end: under either of
    # them an edge-tier block's risers of other nets would meet theirs in the band
    return (half(DATA, [cells.ref_block(devs), cells.shift_block(devs, tail_ma(p, "e2s"))]),
            half(EDGE, []))


def tier_x0(*tiers: list[Block]) -> float:
    """The common left edge of the tiers (the widest centred on x = 0): both halves start at
    the same x, so every block stands exactly over its counterpart."""
    from ....gen.floorplan import block_gap
    gap = block_gap()
    return snap(-max(sum(b.bbox[2] - b.bbox[0] for b in t) + gap * (len(t) - 1) for t in tiers) / 2)


def tier_origins(blocks: list[Block], x0: float) -> list[float]:
    """x offset of each block of a tier as the stacker places it (left edge x0)."""
    from ....gen.floorplan import block_gap
    gap = block_gap()
    x, out = snap(x0), []
    for b in blocks:
        ox = snap(x - b.bbox[0])
        out.append(ox)
        x = snap(ox + b.bbox[2] + gap)
    return out


@dataclass
class Built:
    fp: Floorplan
    blocks: list[Block]
    gds: Path
    flat_gds: Path
    cdl: Path
    equivalence: list[str] = field(default_factory=list)
    trunks: dict = field(default_factory=dict)


def build(out: Path | None = None, p: dict | None = None, fault: dict | None = None,
          top_fault: str | None = None) -> Built:
    """Draw the phase detector; write its GDS (hierarchical and flat) and layout netlist.
    fault: a latch device mis-sized (build_blocks); top_fault: the stacker's
    ('open' opens a clock riser, 'space' a Metal4 spacing cut)."""
    p = p or design.load()
    out = Path(out or signoff_dir())
    out.mkdir(parents=True, exist_ok=True)
    data, edge = build_blocks(p, fault)
    plan: dict[str, list[float]] = {}          # one band: no trunk
    x0 = tier_x0(data, edge)
    fp = stack([Tier(data, x0=x0), Tier(edge, down=True, x0=x0)], list(design.PINS), plan, "bbpd",
               routing(p), fault=top_fault, open_net="clkp")
    gds = write_gds_atomic(fp.lib, out / "bbpd.gds")
    flat = gdstk.Library(unit=1e-6, precision=1e-9)
    flat.add(ports_only(fp.top.copy("bbpd").flatten(), keep=set(design.PINS) | set(PROBES)))
    flat_gds = write_gds_atomic(flat, out / "bbpd_flat.gds")
    blocks = data + edge
    text = flatten(layout_cdl(blocks, list(design.PINS) + list(PROBES), "bbpd"), "bbpd")
    cdl = write_atomic(out / "bbpd_layout.cdl", text)
    eq = compare_with_design(text, netlist.render(p, lvs=True), top="bbpd")
    return Built(fp, blocks, gds, flat_gds, cdl, eq, plan)


def area_mm2(fp: Floorplan) -> float:
    x0, y0, x1, y1 = fp.bbox
    return (x1 - x0) * (y1 - y0) * 1e-6


def summary(b: Built) -> dict:
    x0, y0, x1, y1 = b.fp.bbox
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3),
            "area_mm2": round(area_mm2(b.fp), 5),
            "blocks": {k.name: k.notes.get("size_um") for k in b.blocks},
            "rows": {k.name: k.notes["rows"] for k in b.blocks if "rows" in k.notes},
            "equivalence": b.equivalence, "em": b.fp.em_violations(), "em_pieces": len(b.fp.pieces)}

