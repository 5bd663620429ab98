"""Capacitor-array test cases the project writes itself: good banks and planted faults.

bank(...) writes <out>/<name>.gds (+ .cdl, .spice, .sym, _report.md) with optional faults
planted by the generator (drill.gen.capbank.layout.FAULTS: no_ring, short, mim_space,
unit_size). The functions below plant the faults the generator cannot: a wider channel,
a non-unit plate without its slot, and two swapped units of equal capacitors.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from drill.gen.capbank import cc_array
from drill.place import Part, Placement, place
from drill.tech import layer

BANKS = {  # name: (ratios, unit)  -- the four banks of issue 3
    "cb_stmt": ([1.2, 5.8, 7, 7, 8], "cmim_u1"),
    "cb_bin3": ([1, 2, 4], "cmim_u1"),
    "cb_bin6": ([1, 2, 4, 8, 16, 32], "cmim_u1"),
    "cb_r105": ([1, 1.05], "cmim_u3"),
}
NEW_BANKS = {  # issue 11: R near 1 (the plain rectangle) and near 2 at the two smallest units
    "cb_u1_r105": ([1, 1.05], "cmim_u1"),
    "cb_u1_r101": ([1.01, 2], "cmim_u1"),
    "cb_u1_r199": ([1.99, 2], "cmim_u1"),
    "cb_u2_r105": ([1, 1.05], "cmim_u2"),
    "cb_u2_r101": ([1.01, 2], "cmim_u2"),
    "cb_u2_r199": ([1.99, 2], "cmim_u2"),
}


def bank(out: Path, name: str, ratios=None, unit=None, faults=(), shield=False,
         placement: Placement | None = None):
    ratios = ratios or {**BANKS, **NEW_BANKS}[name][0]
    unit = unit or {**BANKS, **NEW_BANKS}[name][1]
    b = cc_array(ratios, unit, name=name)
    b.faults = tuple(faults)
    if placement is not None:
        b.placement = placement
    else:
        b.place()
    b.route(shield=shield)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return b, b.write(out / f"{name}.gds")


def swapped(ratios, a: int, b: int) -> Placement:
    """The common-centroid placement with one unit of capacitor a and one of b swapped."""
    p = place(ratios)
    ua = next(q for q in p.parts if q.cap == a and q.kind == "unit")
    ub = next(q for q in p.parts if q.cap == b and q.kind == "unit")
    parts = [q for q in p.parts if q not in (ua, ub)]
    parts += [Part(b, "unit", ua.row, ua.col, 1.0), Part(a, "unit", ub.row, ub.col, 1.0)]
    p.parts = parts
    p.check()
    return p


def stretch_channel(src: Path, dst: Path, x_cut: float, d: float) -> Path:
    """Every shape right of x = x_cut moved right by d; shapes across the cut stretched:
    one routing channel wider than the others, nets unchanged."""
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    new = gdstk.Library(unit=lib.unit, precision=lib.precision)
    cell = new.new_cell(top.name)
    for poly in top.polygons:
        pts = poly.points.copy()
        pts[pts[:, 0] > x_cut, 0] += d
        cell.add(gdstk.Polygon(pts, poly.layer, poly.datatype))
    for lab in top.labels:
        x, y = lab.origin
        cell.add(gdstk.Label(lab.text, (x + d if x > x_cut else x, y), layer=lab.layer,
                             texttype=lab.texttype))
    new.write_gds(str(dst))
    return dst


def fill_slots(src: Path, dst: Path) -> Path:
    """Every slotted non-unit plate drawn without its slot (same outline, wrong P/A)."""
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    mim = layer("MIM")
    new = gdstk.Library(unit=lib.unit, precision=lib.precision)
    cell = new.new_cell(top.name)
    for poly in top.polygons:
        if (poly.layer, poly.datatype) == mim and _is_slotted(poly):
            (x0, y0), (x1, y1) = poly.bounding_box()
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), *mim))
        else:
            cell.add(poly.copy())
    for lab in top.labels:
        cell.add(lab.copy())
    new.write_gds(str(dst))
    return dst


def _is_slotted(poly) -> bool:
    (x0, y0), (x1, y1) = poly.bounding_box()
    return poly.area() < (x1 - x0) * (y1 - y0) - 1e-6 and len(poly.points) > 8   # keyhole
