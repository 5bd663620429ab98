"""A tiny hand-built LVS case: kit nmos (w=4u l=0.13u ng=2), a ptap1, a gate contact.

make_case(out_dir, fault=None) writes nmos_lvs.gds and nmos_lvs.cdl. Faults plant one
error in the layout or in the reference so each comparison can be shown to fail:
  "w"      reference W differs            "l"     reference L differs
  "pin"    a layout pin label renamed     "short" drain shorted to source in metal
  "ng"     reference finger count differs (the kit's LVS ignores ng; netgen must not)
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from drill.pcell.export import export
from drill.tech import layer, rule

TOP = "nmos_lvs"


def _rect(cell, name, x0, y0, x1, y1, purpose="drawing"):
    lay, dt = layer(name, purpose)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def _label(cell, text, x, y, metal="Metal1"):
    lay, tt = layer(metal, "text")
    cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=tt))


def make_case(out_dir: Path, fault: str | None = None) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    nmos_gds, tap_gds = export([("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
                                ("ptap1", {"w": "0.78u", "l": "0.78u"})])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    nmos = gdstk.read_gds(str(nmos_gds)).top_level()[0]
    tap = gdstk.read_gds(str(tap_gds)).top_level()[0]
    lib.add(nmos, tap)
    top = lib.new_cell(TOP)
    top.add(gdstk.Reference(nmos), gdstk.Reference(tap, (3.0, 0.0)))
    cnt, enc = rule("Cnt_a"), rule("Cnt_d")  # contact size, GatPoly enclosure of contact
    # gate strap over both fingers above the active, contact and an M1 pad of minimum area
    y0 = 2.18
    _rect(top, "GatPoly", 0.34, y0, 0.98, y0 + 0.42)
    cy = y0 + 0.42 - enc - cnt / 2
    _rect(top, "Cont", 0.66 - cnt / 2, cy - cnt / 2, 0.66 + cnt / 2, cy + cnt / 2)
    _rect(top, "Metal1", 0.51, y0 + 0.12, 0.81, y0 + 0.42)
    # source strap joining the two outer S/D strips below the active
    _rect(top, "Metal1", 0.07, -0.45, 0.23, 0.0)
    _rect(top, "Metal1", 1.09, -0.45, 1.25, 0.0)
    _rect(top, "Metal1", 0.07, -0.45, 1.25, -0.25)
    if fault == "short":
        _rect(top, "Metal1", 0.58, -0.25, 0.74, 0.0)
    _label(top, "G", 0.66, y0 + 0.27)
    _label(top, "D", 0.66, 1.0)
    _label(top, "SX" if fault == "pin" else "S", 0.66, -0.35)
    _label(top, "B", 3.39, 0.39)
    gds = out_dir / f"{TOP}.gds"
    lib.write_gds(str(gds))
    w = "3u" if fault == "w" else "4u"
    l = "0.15u" if fault == "l" else "0.13u"
    ng = "1" if fault == "ng" else "2"
    cdl = out_dir / f"{TOP}.cdl"
    cdl.write_text(f""".SUBCKT {TOP} D G S B
M1 D G S sub! sg13_lv_nmos w={w} l={l} ng={ng} m=1
R1 B sub! ptap1 A=0.6084p P=3.12u
.ENDS
""")
    return gds, cdl
