"""A shielded route terminated on kit rppd resistors, so LVS has devices to compare.

make_case(out_dir, points, nets, style, fault=None) -> (gds, cdl, views_info).
The first net ends on a resistor beyond the route's end, the second (of a pair) beyond
its start (labels are at the start, so an open anywhere in the first net is seen); the far resistor terminal is a pin <net>_T. A kit ptap1 ties the substrate (pin B).
Faults: 'short' bridges the first signal to a shield in the middle; 'open' cuts it.
"""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from drill.geom import label, rect, via_stack
from drill.gen.route import ShieldStyle, offset_polyline, shielded_route
from drill.pcell.export import export
from drill.tech import layer, snap

LEAD = 2.0          # um beyond the shielded section, clear of the plane below


def _rppd_at(cell, rcell, pad_lo, pad_hi, at, angle):
    """Place the rppd so that its lower pad centre lands on `at`, body along `angle`."""
    c = ((pad_lo[0] + pad_lo[2]) / 2, (pad_lo[1] + pad_lo[3]) / 2)
    rot = angle - math.pi / 2
    ca, sa = math.cos(rot), math.sin(rot)
    origin = (snap(at[0] - (ca * c[0] - sa * c[1])), snap(at[1] - (sa * c[0] + ca * c[1])))
    cell.add(gdstk.Reference(rcell, origin, rotation=rot))
    h = ((pad_hi[0] + pad_hi[2]) / 2, (pad_hi[1] + pad_hi[3]) / 2)
    return (origin[0] + ca * h[0] - sa * h[1], origin[1] + sa * h[0] + ca * h[1])


def make_case(out_dir, points, nets=("SIG",), style=None, fault=None, name=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    st = (style or ShieldStyle()).resolved()
    name = name or f"routecase_{st.layer.lower()}_{len(nets)}"
    rpath, tpath = export([("rppd", {"w": "0.5u", "l": "1u"}), ("ptap1", {"w": "0.78u", "l": "0.78u"})])
    rcell = gdstk.read_gds(str(rpath)).top_level()[0]
    tcell = gdstk.read_gds(str(tpath)).top_level()[0]
    m1 = sorted({tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                 for p in rcell.polygons if (p.layer, p.datatype) == layer("Metal1")}, key=lambda b: b[1])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(rcell, tcell)
    cell = lib.new_cell(name)
    r = shielded_route(cell, points, nets, st, "VSS")
    lay = layer(st.layer)
    pins = []
    for k, net in enumerate(nets):
        (s0, s1) = r.ends[net]
        line = offset_polyline([tuple(p) for p in points], 0)  # direction only
        # the resistor sits at the far end from the net's label (put at the start by
        # shielded_route), so an open anywhere along the line separates pin and device
        a, b = (line[-1], line[-2]) if k == 0 else (line[0], line[1])
        end = s1 if k == 0 else s0
        ux, uy = (a[0] - b[0]), (a[1] - b[1])
        n = abs(ux) + abs(uy)
        ux, uy = ux / n, uy / n                     # pointing out of the route
        tip = (snap(end[0] + ux * LEAD), snap(end[1] + uy * LEAD))
        hw = st.width / 2
        rect(cell, st.layer, min(end[0], tip[0]) - hw * abs(uy), min(end[1], tip[1]) - hw * abs(ux),
             max(end[0], tip[0]) + hw * abs(uy), max(end[1], tip[1]) + hw * abs(ux))
        box = 0.3
        via_stack(cell, "Metal1", st.layer, tip[0] - box, tip[1] - box, tip[0] + box, tip[1] + box)
        far = _rppd_at(cell, rcell, m1[0], m1[1], tip, math.atan2(uy, ux))
        label(cell, f"{net}_T", far[0], far[1], "Metal1")
        pins.append(f"{net}_T")
    # substrate tie beside the first resistor's far end
    (s0, _) = r.ends[nets[0]]
    tx, ty = snap(s0[0] - 12.0), snap(s0[1] - 6.0)
    cell.add(gdstk.Reference(tcell, (tx, ty)))
    label(cell, "B", tx + 0.39, ty + 0.39, "Metal1")
    if fault in ("short", "open"):
        line = offset_polyline([tuple(p) for p in points], 0)
        mx, my = (line[0][0] + line[1][0]) / 2, (line[0][1] + line[1][1]) / 2
        sig = r.ends[nets[0]][0]
        off = (sig[0] - line[0][0], sig[1] - line[0][1])
        cx, cy = mx + off[0], my + off[1]
        if fault == "short":      # a bridge from the signal across to the nearest shield
            span = st.space + st.width + st.shield_width
            horizontal = line[0][1] == line[1][1]
            sgn = 1 if (off[1] if horizontal else off[0]) >= 0 else -1
            if horizontal:
                rect(cell, st.layer, cx - 0.5, cy, cx + 0.5, cy + sgn * span)
            else:
                rect(cell, st.layer, cx, cy - 0.5, cx + sgn * span, cy + 0.5)
        else:
            cut = gdstk.rectangle((cx - 0.3, cy - 0.3), (cx + 0.3, cy + 0.3))
            keep = []
            for p in [p for p in cell.polygons if (p.layer, p.datatype) == lay]:
                cell.remove(p)
                keep += gdstk.boolean(p, cut, "not", layer=lay[0], datatype=lay[1])
            cell.add(*keep)
    gds = out_dir / f"{name}.gds"
    lib.write_gds(str(gds))
    all_pins = list(nets) + pins + ["VSS", "B"]
    lines = [f".SUBCKT {name} {' '.join(all_pins)}"]
    for net in nets:
        lines.append(f"R{net} {net} {net}_T 1k $SUB=sub! $[rppd] w=0.5u l=1u b=0 m=1")
    lines.append("RB B sub! ptap1 A=0.6084p P=3.12u")
    lines.append(".ENDS")
    cdl = out_dir / f"{name}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    return gds, cdl, r
