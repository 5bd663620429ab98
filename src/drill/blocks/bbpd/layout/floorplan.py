"""The phase detector's top level, drawn by the shared stacker (drill.gen.floorplan).

Two tiers, mirror images about the horizontal axis between them:

    band 2   (edge half's nets)                                  Metal4 tracks
    tier 1   e1m e1m_load e1s e1s_load xup xup_load e2m ... e2s_load shift   (escapes up)
    ------   axis
    tier 0   d1m d1m_load d1s d1s_load xdn xdn_load d2m ... d2s_load ref     (mirrored: escapes down)
    band 0   (data half's nets)

Each latch or XOR stands beside its loads and faces its own band, so a band's risers all
come from one side (none can meet). The data sampler d1m and the edge sampler e1m, and every
later latch with its counterpart, are the same drawing at the same x, mirrored: their clock
escapes, risers and tracks are mirror images. Nets of both halves (clocks, data, supplies,
the reference and the XORs' crossed inputs q3/q4) join their two tracks through vertical
Metal5 trunks; the clock and data trunks stand over the samplers' own clock and data
escapes, so the clock reaches both samplers by the same route, the edge's through the
trunk's length more (stated in ps from extraction, layout/clock.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ....check.netcheck import compare_with_design, flatten
from ....errors import DrillError
from ....files import build_dir, write_atomic, write_gds_atomic
from ....gen.floorplan import (Block, Floorplan, Routing, Tier, layout_cdl, ports_only, stack,
                               track_width, trunk_width)
from ....tech import rule, snap
from .. import design, netlist
from . import cells

# left to right; each core with its loads on its right. The XORs stand mid-chain, so q1
# (d1s -> xdn, d2m), q3 (d2s -> xup) and q4 (e2s -> xup, xdn) all run about two blocks
DATA = ("d1m", "d1s", "xdn", "d2m", "d2s")
EDGE = ("e1m", "e1s", "xup", "e2m", "e2s")
SAMPLERS = ("d1m", "e1m")
# internal nets the benches probe (the samplers' outputs: tau, window, aperture, offsets);
# labelled on the flat layout, so LVS names them and the extraction keeps them as nodes
PROBES = ("d1mp", "d1mn", "e1mp", "e1mn")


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
    # clocks and data reach the edge half through one trunk each: wide, so its resistance
    # (and the skew it makes, layout/clock.py) stays small
    wide = {"vdd": 4.0, "vss": 4.0, "clkp": 1.5, "clkn": 1.5, "dp": 1.5, "dn": 1.5}
    em = {"vdd": total, "vss": total}
    pos, neg = [], []
    for n in DATA + EDGE:
        a, b = output_nets(p, n)
        pos.append(a)
        neg.append(b)
        for net in (a, b):
            wide[net] = max(track_width(net), cells.esc_width(tail_ma(p, n) / 2))
    # from the tier outward: one output of every latch (latch order), vdd, the clocks, data
    # and reference, vss, the other outputs. Each output's neighbours are the same latch
    # outputs of the other side's group or a quiet supply, never its complement, a clock or
    # an input (an unequal coupling of the two outputs to a clock edge is an offset kicked
    # in at every sampling instant); read outward in both bands, the halves are mirrored
    order = (*pos, "vdd", "e2top", "clkp", "clkn", "dp", "dn", "iref", "vss", *neg)
    return Routing(wide=wide, em_ma=em, order=order, outward=True)


def output_nets(p: dict, n: str) -> tuple[str, str]:
    devs = cells.design_devices(p)
    a, b = ("tr1", "tr2") if not n.startswith("x") else ("a1", "a2")
    return devs[f"{n}_{a}"].nodes[0], devs[f"{n}_{b}"].nodes[0]


def build_blocks(p: dict, fault: dict | None = None) -> tuple[list[Block], list[Block]]:
    """(data tier, edge tier) left to right. fault: {'latch': name, 'device': dev, 'off': k}
    draws k fingers of that latch device as dummies (a mis-sized device)."""
    devs = cells.design_devices(p)
    f = fault or {}

    def core(n):
        if n.startswith("x"):
            return cells.xor_block(devs, n, tail_ma(p, n))
        mis = {f"{n}_{f['device']}": f["off"]} if f.get("latch") == n else None
        return cells.latch_block(devs, n, tail_ma(p, n), mis)

    def half(names, last):
        out = []
        for n in names:
            out += [core(n), cells.load_block(devs, n, tail_ma(p, n) / 2)]
        return out + [last]
    return (half(DATA, cells.ref_block(devs)),
            half(EDGE, cells.shift_block(devs, tail_ma(p, "e2s"))))


def _escape_x(fp_blocks: list[Block], xs: list[float], block: str, net: str) -> float:
    b = next(k for k in fp_blocks if k.name == block)
    ox = xs[fp_blocks.index(b)]
    e = next(e for e in b.escapes if e.net == net)
    return snap(ox + (e.x0 + e.x1) / 2)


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


def trunk_plan(data: list[Block], edge: list[Block], p: dict) -> dict[str, list[float]]:
    """x of each trunk joining a net's tracks in both bands. Clocks and data stand over the
    samplers' own escapes (d1m's clkp/clkn/dp/dn, which e1m mirrors at the same x);
    q3 (d2s -> xup) on xup's inputs, q4 (e2s -> xdn) on xdn's; vdd, vss and iref at the
    right end of the block."""
    x0 = tier_x0(data, edge)
    xd = tier_origins(data, x0)
    plan = {}
    r = routing(p)
    # the four wide trunks side by side over the sampler, in its escapes' order, centred on them
    fast = sorted(("clkp", "clkn", "dp", "dn"), key=lambda n: _escape_x(data, xd, "bbpd_d1m", n))
    xc = sum(_escape_x(data, xd, "bbpd_d1m", n) for n in fast) / len(fast)
    pitch = snap(max(trunk_width(n, r) for n in fast) + rule("Mn_e"), up=True)
    for k, net in enumerate(fast):
        plan[net] = [snap(xc + (k - (len(fast) - 1) / 2) * pitch)]
    xe = tier_origins(edge, x0)
    for net in ("q3p", "q3n"):
        plan[net] = [_escape_x(edge, xe, "bbpd_xup", net)]
    for net in ("q4p", "q4n"):
        plan[net] = [_escape_x(data, xd, "bbpd_xdn", net)]
    # supplies and the reference just inside the right end of the wider tier (the clock and
    # data trunks stand at the samplers on the left, q3/q4 mid-chain)
    hi = max(xd[-1] + data[-1].bbox[2], xe[-1] + edge[-1].bbox[2])
    x = snap(hi, up=False)
    for net in ("vss", "vdd", "iref"):
        w = trunk_width(net, r)
        plan[net] = [x - w / 2]
        x = snap(x - w - rule("Mn_e"), up=False)
    _check_apart(plan, r)
    return plan


def _check_apart(plan: dict[str, list[float]], r: Routing) -> None:
    """Trunks of different nets at least the wide-metal space apart (Metal5)."""
    xs = sorted((x, n) for n, v in plan.items() for x in v)
    for (xa, a), (xb, b) in zip(xs, xs[1:]):
        gap = (xb - trunk_width(b, r) / 2) - (xa + trunk_width(a, r) / 2)
        if a != b and gap < rule("Mn_e") - 1e-9:
            raise DrillError(f"trunks of {a} and {b} only {gap:.3f} um apart")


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
    plan = trunk_plan(data, edge, p)
    x0 = tier_x0(data, edge)
    fp = stack([Tier(data, down=True, x0=x0), Tier(edge, x0=x0)], list(design.PINS), plan, "bbpd", routing(p),
               fault=top_fault, open_net="clkp")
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

