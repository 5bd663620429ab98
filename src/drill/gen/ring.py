"""Guard rings: closed tap rings (ptap, ntap, or both) around a block.

`tap_ring` draws one closed ring into a cell (used by the pairs, mirrors and strings for
their bulk tie too); `guard_ring` wraps an existing GDS cell in a new cell with the
original referenced inside, at a clearance from its bounding box.

A ring is one kit tap device for LVS: the kit deck recognises ptap1 by a Substrate marker
with a 'sub!' text, and ntap1 by an NWell carrying a 'well' text; the device's A and P are
the tap diffusion's area and perimeter (outer plus inner edge), computed here the same way.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..errors import DrillError
from ..geom import rect
from ..tech import layer, rule, snap
from ..tech.stack import CONT

KINDS = ("ptap", "ntap", "double")


@dataclass
class Ring:
    kind: str                        # 'ptap' or 'ntap'
    inner: tuple[float, float, float, float]
    outer: tuple[float, float, float, float]
    area: float                      # um^2 of tap diffusion
    perimeter: float                 # um, outer + inner edge
    well_outer: tuple[float, float, float, float] | None = None   # NWell ring of an ntap

    @property
    def device(self) -> str:
        return "ptap1" if self.kind == "ptap" else "ntap1"

    def cdl_params(self) -> str:
        return f"A={self.area:.6g}p P={self.perimeter:.6g}u"


def ring_width() -> float:
    """Tap diffusion width: one contact with the diffusion enclosure on both sides."""
    return snap(CONT.size + 2 * rule("Cnt_c"), up=True)


def _annulus(cell, name, inner, outer, purpose="drawing"):
    lay, dt = layer(name, purpose)
    o = gdstk.rectangle(outer[:2], outer[2:], layer=lay, datatype=dt)
    i = gdstk.rectangle(inner[:2], inner[2:])
    for p in gdstk.boolean(o, i, "not", layer=lay, datatype=dt):
        cell.add(p)


def _grow(box, d):
    return (snap(box[0] - d), snap(box[1] - d), snap(box[2] + d), snap(box[3] + d))


def _cont_row(cell, x0, y0, x1, y1, horizontal: bool):
    """One row of contacts centred in the box, at the minimum pitch."""
    size, space = CONT.size, CONT.space
    length = (x1 - x0) if horizontal else (y1 - y0)
    n = max(0, math.floor((length + space) / (size + space) + 1e-9))
    if n == 0:
        return 0
    start = snap((length - (n * (size + space) - space)) / 2, up=True)
    for k in range(n):
        a = start + k * (size + space)
        if horizontal:
            cy = (y0 + y1) / 2
            rect(cell, "Cont", x0 + a, cy - size / 2, x0 + a + size, cy + size / 2)
        else:
            cx = (x0 + x1) / 2
            rect(cell, "Cont", cx - size / 2, y0 + a, cx + size / 2, y0 + a + size)
    return n


def tap_ring(cell: gdstk.Cell, kind: str, inner: tuple[float, float, float, float],
             width: float | None = None, label: str | None = None, own_well: bool = True,
             gap_at: str | None = None) -> Ring:
    """A closed tap ring whose diffusion starts at `inner` (x0, y0, x1, y1).

    kind 'ptap': p+ diffusion in the substrate (pSD, Substrate marker, 'sub!' text);
    kind 'ntap': n+ diffusion in an NWell ring of its own (own_well) or in the caller's
    NWell. `label` puts the pin name on the ring's Metal1. gap_at ('left'...) is only for
    tests: it cuts the ring open on that side, as a planted fault.
    """
    if kind not in ("ptap", "ntap"):
        raise DrillError(f"unknown ring kind {kind!r}")
    w = width or ring_width()
    inner = tuple(snap(v) for v in inner)
    outer = _grow(inner, w)
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = outer
    _annulus(cell, "Activ", inner, outer)
    _annulus(cell, "Metal1", inner, outer)
    enc = rule("Cnt_c")
    # contacts: full rows on the horizontal sides, the vertical sides between them
    _cont_row(cell, X0 + enc, Y0, X1 - enc, y0, True)
    _cont_row(cell, X0 + enc, y1, X1 - enc, Y1, True)
    _cont_row(cell, X0, y0 + CONT.space, x0, y1 - CONT.space, False)
    _cont_row(cell, x1, y0 + CONT.space, X1, y1 - CONT.space, False)
    well_outer = None
    tl, tt = layer("TEXT")
    if kind == "ptap":
        pe = rule("pSD_c")
        _annulus(cell, "pSD", _grow(inner, -pe), _grow(outer, pe))
        _annulus(cell, "Substrate", inner, outer)
        cell.add(gdstk.Label("sub!", ((X0 + x0) / 2, (Y0 + y0) / 2), layer=tl, texttype=tt))
    else:
        ne = rule("NW_e")
        if own_well:
            well_outer = _grow(outer, ne)
            _annulus(cell, "NWell", _grow(inner, -ne), well_outer)
        cell.add(gdstk.Label("well", ((X0 + x0) / 2, (Y0 + y0) / 2), layer=tl, texttype=tt))
    if gap_at:
        _cut_gap(cell, gap_at, inner, outer)
    if label:
        from .pins import pin
        pin(cell, label, (X0 + x1) / 2, (Y1 + y1) / 2, "Metal1", w / 2)
    area = (X1 - X0) * (Y1 - Y0) - (x1 - x0) * (y1 - y0)
    perim = 2 * ((X1 - X0) + (Y1 - Y0)) + 2 * ((x1 - x0) + (y1 - y0))
    return Ring(kind, inner, outer, round(area, 6), round(perim, 6), well_outer)


def _cut_gap(cell, side, inner, outer):
    """Planted fault: remove every layer of the ring over a 2 um stretch of one side."""
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = outer
    cy, cx = (y0 + y1) / 2, (x0 + x1) / 2
    g = 1.0
    box = {"left": (X0 - 1, cy - g, x0 + 0.01, cy + g), "right": (x1 - 0.01, cy - g, X1 + 1, cy + g),
           "bottom": (cx - g, Y0 - 1, cx + g, y0 + 0.01), "top": (cx - g, y1 - 0.01, cx + g, Y1 + 1)}[side]
    cut = gdstk.rectangle(box[:2], box[2:])
    keep = []
    for p in cell.polygons:
        if p.layer in (layer("Activ")[0], layer("Metal1")[0], layer("Cont")[0], layer("pSD")[0],
                       layer("Substrate")[0], layer("NWell")[0]):
            keep.extend(gdstk.boolean(p, cut, "not", layer=p.layer, datatype=p.datatype))
        else:
            keep.append(p)
    cell.remove(*cell.polygons)
    cell.add(*keep)


# --------------------------------------------------------------------------- guard_ring

PIN = {"ptap": "GRP", "ntap": "GRN"}


def default_clearance() -> float:
    return snap(rule("NW_b1") + rule("NW_e"), up=True)


def _double_spacing() -> float:
    """ptap ring diffusion to the ntap ring diffusion: pSD enclosure, NWell space to a
    substrate tie (NW.f), NWell enclosure of its tie (NW.e)."""
    return snap(rule("pSD_c1") + rule("NW_f") + rule("NW_e"), up=True)


def guard_ring(around: Path | str, kind: str = "ptap", clearance=None, netlist=None,
               top: str | None = None, name: str | None = None, sub_pin: str | None = None,
               fault: str | None = None):
    """A new cell holding the cell of `around` and a closed guard ring (or two) around it."""
    from ..check.netlist import parse
    from ..files import require_file
    from ..gdsfile import read_layout, top_cell_name
    from .mos import parse_um
    from .views import Views, render, symbol

    if kind not in KINDS:
        raise DrillError(f"unknown ring kind {kind!r} (one of {', '.join(KINDS)})")
    around = require_file(around, "--around layout")
    read_layout(around)                                  # one-line error if not a layout
    inner_name = top_cell_name(around, top)
    # default: an NWell ring must clear an NWell of the block on another net (NW.b1)
    # beyond its own enclosure of the tie (NW.e); a ptap ring gets the same margin
    clearance = parse_um(clearance, "--clearance") if clearance is not None else default_clearance()
    src = gdstk.read_gds(str(around))
    cells = {c.name: c for c in src.cells}
    inner = cells[inner_name]
    name = name or f"{inner_name}_{kind}ring"
    if name in cells:
        raise DrillError(f"cell name {name} already used in {around}")
    netlist = _block_netlist(around, netlist)
    inner_text = require_file(netlist, "--netlist").read_text()
    subs = parse(inner_text)
    if inner_name.upper() not in subs:
        raise DrillError(f"{netlist} has no .SUBCKT {inner_name}")
    pins = subs[inner_name.upper()].pins
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in inner.dependencies(True):
        lib.add(c)
    lib.add(inner)
    cell = lib.new_cell(name)
    cell.add(gdstk.Reference(inner))
    # the block's pins, repeated in the new top so they stay top-level ports
    for lb in inner.get_labels(apply_repetitions=True, depth=0):
        cell.add(lb.copy())
    (x0, y0), (x1, y1) = inner.bounding_box()
    box = (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance)
    rings = []
    kinds = ["ptap", "ntap"] if kind == "double" else [kind]
    for k in kinds:
        pin = PIN[k]
        if pin in pins:
            raise DrillError(f"the block already has a pin named {pin}")
        gap = "left" if fault == "ring_gap" and not rings else None
        r = tap_ring(cell, k, box, label=pin, gap_at=gap)
        rings.append(r)
        box = _grow(r.outer, _double_spacing())
    ring_pins = [PIN[r.kind] for r in rings]
    ring_rows = [{"pin": PIN[r.kind], "kind": r.kind, "params": r.cdl_params(), "n": k + 1}
                 for k, r in enumerate(rings)]
    values = dict(name=name, inner=inner_name, pins=pins, ring_pins=ring_pins, rings=ring_rows,
                  inner_body=_inline(inner_text, inner_name) if inner_text else None,
                  others=_others(inner_text, inner_name) if inner_text else "",
                  sub_pin=sub_pin, kind=kind, clearance=clearance)
    views = Views(name, lib, render("ring.cdl.j2", **values), render("ring.spice.j2", **values),
                  symbol(name, pins[: (len(pins) + 1) // 2] + ring_pins, pins[(len(pins) + 1) // 2:],
                         f"{kind} guard ring", pins + ring_pins),
                  pins + ring_pins, {"kind": kind, "rings": rings, "inner": inner_name,
                                     "inner_bbox": (x0, y0, x1, y1), "clearance": clearance})
    return views


def _block_netlist(around: Path, netlist) -> Path:
    """The block's CDL: the one given, else the .cdl beside its GDS (every generator writes
    one there). Without it the ring's CDL could only reference an undefined cell, which no
    LVS can match, so that is refused."""
    if netlist is not None:
        return Path(netlist)
    beside = Path(around).with_suffix(".cdl")
    if not beside.is_file():
        raise DrillError(f"no netlist for {around}: {beside} not found; give the block's CDL "
                         "with --netlist")
    return beside


def _inline(text: str, inner: str) -> list[str]:
    from ..check.netlist import parse
    return parse(text)[inner.upper()].lines


def _others(text: str, inner: str) -> str:
    """Every subcircuit of the block's netlist except the block itself, as text."""
    from ..check.netlist import parse
    out = []
    for key, sub in parse(text).items():
        if key != inner.upper():
            out.append(f".SUBCKT {sub.name} {' '.join(sub.pins)}\n" + "\n".join(sub.lines) + "\n.ENDS")
    return "\n".join(out)
