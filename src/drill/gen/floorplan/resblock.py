"""A block of equal rppd resistors from one interleaved string (drill.gen.rstring, parallel
connection, one segment per resistor, end dummies, ptap ring), its pins renamed to the
block's nets, escapes where the caller puts them (the floorplan aligns them with the
blocks they face), vss escapes on the ring.

    core = res_core("drv_rterm", 10, 1.74, [("vdd", "outp"), ("vdd", "outn")])
    block = core.block(lines, [("outp", x0, x1), ...], currents={...})

Faults (tests): rstring's ('unit_l', 'ring_gap'), and 'open:<k>' which leaves out the
Via1 of resistor k's second terminal (the resistor drawn but not connected).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from types import SimpleNamespace

import gdstk

from ...errors import DrillError
from ...geom import cut_array, via_stack
from ...tech import layer, rule, snap
from ...tech.stack import cut_between
from ..mos import Dims, Track
from ..mos_array import ring_gap
from ..ring import ring_width
from ..rstring import rstring
from .block import Block, Escape, draw_escape
from .escapes import ESC_SPACE, WIDE


@dataclass
class ResCore:
    name: str
    lib: gdstk.Library
    top: gdstk.Cell
    tracks: dict[str, list[Track]]
    ring: SimpleNamespace
    x_span: tuple[float, float]
    y_top: float
    extra_cdl: list[str]
    info: dict = field(default_factory=dict)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return (x0, y0, x1, y1)

    def ports(self) -> list[str]:
        """The nets of the string's terminals (vss is the ring's)."""
        return list(self.tracks)

    def block(self, lines: list[str], escapes: list[tuple[str, float, float]],
              ports: list[str], currents: dict[str, float] | None = None,
              vss: list[tuple[float, float]] | None = None) -> Block:
        """Escapes (net, x0, x1) from each net's lowest track to the top edge (Via2 on every
        track of the net); vss escapes standing on the ring's top side at vss (x0, x1), by
        default one at each end."""
        d = Dims()
        out: list[Escape] = []
        for net, x0, x1 in escapes:
            if net not in self.tracks:
                raise DrillError(f"{self.name}: no track of {net}")
            if x0 < self.x_span[0] - 1e-6 or x1 > self.x_span[1] + 1e-6:
                raise DrillError(f"{self.name}: escape {net} leaves the tracks")
            for t in self.tracks[net]:
                if not cut_array(self.top, cut_between("Metal2", "Metal3"), x0 + d.vn_end,
                                 t.y0 + d.vn_end, x1 - d.vn_end, t.y1 - d.vn_end):
                    raise DrillError(f"{self.name}: no Via2 fits on track {net}")
            out.append(draw_escape(self.top, net, x0, x1, min(t.y0 for t in self.tracks[net]),
                                   self.y_top, d.track_w))
        r = self.ring
        for x0, x1 in vss if vss is not None else [(r.outer[0], r.outer[0] + WIDE),
                                                   (r.outer[2] - WIDE, r.outer[2])]:
            x0, x1 = snap(x0), snap(x1)
            via_stack(self.top, "Metal1", "Metal3", x0, r.inner[3], x1, r.outer[3])
            out.append(draw_escape(self.top, "vss", x0, x1, r.inner[3], self.y_top,
                                   self.y_top - r.inner[3]))
        es = sorted(out, key=lambda e: e.x0)
        for a, b in zip(es, es[1:]):
            if b.x0 - a.x1 < ESC_SPACE - 1e-9:
                raise DrillError(f"{self.name}: escapes {a.net} and {b.net} only {b.x0 - a.x1:.3f} um apart")
        cdl = (f"* {self.name}: rppd string, row {self.info['row']} (D = dummy on vss)\n"
               f".SUBCKT {self.name} {' '.join(ports)}\n" + "\n".join(lines + self.extra_cdl) + "\n.ENDS\n")
        x0, y0, x1, y1 = self.bbox
        return Block(self.name, self.lib, cdl, ports, out, currents=dict(currents or {}),
                     notes={**self.info, "size_um": (round(x1 - x0, 3), round(y1 - y0, 3))})


def res_core(name: str, w: float, l: float, nets: list[tuple[str, str]],
             fault: str | None = None, dummies: int = 1) -> ResCore:
    """The string of len(nets) resistors (A terminal first) with `dummies` dummy segments
    at each end, flattened one level into the block cell (PCells stay referenced) with its
    pins renamed."""
    d = Dims()
    open_k = int(fault.split(":")[1]) if fault and fault.startswith("open:") else None
    v = rstring(w, l, [1] * len(nets), connect="parallel", dummies=dummies, name=f"{name}_core",
                fault=None if open_k is not None else fault)
    rename = {"B": "vss"}
    for i, (a, b) in enumerate(nets):
        rename[f"R{i + 1}A"], rename[f"R{i + 1}B"] = a, b
    core = v.lib[f"{name}_core"]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in v.lib.cells:
        if c is not core:
            lib.add(c)
    top = lib.new_cell(name)
    for poly in core.polygons:
        top.add(poly.copy())
    for ref in core.references:
        top.add(ref.copy())
    tracks: dict[str, list[Track]] = {}
    for lb in core.labels:
        text = rename.get(lb.text, lb.text)
        top.add(gdstk.Label(text, lb.origin, layer=lb.layer, texttype=lb.texttype))
        if lb.text in rename and lb.text != "B":
            y = lb.origin[1]
            tracks.setdefault(text, []).append(Track(text, snap(y - d.track_w / 2), snap(y + d.track_w / 2)))
    if open_k is not None:
        _open(top, v, open_k, rename[f"R{open_k + 1}B"], tracks)
    (X0, Y0), (X1, Y1) = core.bounding_box()
    rw, pe = ring_width(), rule("pSD_c")     # the ring's pSD is the outermost shape
    o = (X0 + pe, Y0 + pe, X1 - pe, Y1 - pe)
    ring = SimpleNamespace(inner=(o[0] + rw, o[1] + rw, o[2] - rw, o[3] - rw), outer=o)
    span = (snap(ring.inner[0] + ring_gap()), snap(ring.inner[2] - ring_gap()))
    extra = [ln.replace(" B B ", " vss vss ", 1).replace("RDUM", f"RDUM_{name}", 1)
             for ln in v.cdl.splitlines() if ln.startswith("RDUM")]
    extra += [ln.replace("R1 B sub!", f"RTAP_{name} vss sub!", 1)
              for ln in v.cdl.splitlines() if ln.startswith("R1 B sub!")]
    if len(extra) != 2:
        raise DrillError("rstring CDL: expected one RDUM and one ring line")
    return ResCore(name, lib, top, tracks, ring, span, Y1, extra,
                   {"row": v.info["row"], "order": v.info["order"], "r_unit": v.info["r_unit"]})


def _open(top: gdstk.Cell, v, k: int, net: str, tracks: dict[str, list[Track]]) -> None:
    """Planted fault: the one Via1 joining resistor k's B terminal to its track removed."""
    via = layer("Via1")
    ys = [(t.y0, t.y1) for t in tracks[net]]
    on = [p for p in top.polygons if (p.layer, p.datatype) == via
          and any(y0 <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= y1 for y0, y1 in ys)]
    if len(on) != 1:
        raise DrillError(f"fault open:{k}: expected one Via1 on {net}, found {len(on)}")
    top.remove(on[0])
