"""Two-device layouts for the orientation rule (PRIM.orient), drawn from kit nmos PCells.

make_case(out_dir, variant) -> gds. Device A is an ng=2 nmos (S D S: one finger each way).
Device B is
  'good'        the same, beside A;
  'rotated'     the same, turned by 90 degrees (its current runs along y);
  'unbalanced'  two ng=1 nmos with the source on the left in both (all one way).
Gates are strapped in poly, sources joined in Metal1 to A's; nothing here is DRC-clean:
it only has to carry the geometry the rule reads.
"""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from drill.geom import rect
from drill.pcell.export import export

W = 2.0


def make_case(out_dir, variant: str = "good") -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    p2, p1 = export([("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
                     ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"})])
    ng2 = gdstk.read_gds(str(p2)).top_level()[0]
    ng1 = gdstk.read_gds(str(p1)).top_level()[0]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(f"orient_{variant}")
    top.add(gdstk.Reference(ng2, (0, 0)))
    # A: gate strap above the active, sources (outer strips) joined below
    rect(top, "GatPoly", 0.34, W + 0.1, 0.98, W + 0.3)
    rect(top, "Metal1", 0.07, -0.6, 1.25, -0.4)
    rect(top, "Metal1", 0.07, -0.6, 0.23, 0.1)
    rect(top, "Metal1", 1.09, -0.6, 1.25, 0.1)
    if variant == "good":
        top.add(gdstk.Reference(ng2, (4, 0)))
        rect(top, "GatPoly", 4.34, W + 0.1, 4.98, W + 0.3)
        rect(top, "Metal1", 4.07, -0.6, 5.25, -0.4)
        rect(top, "Metal1", 4.07, -0.6, 4.23, 0.1)
        rect(top, "Metal1", 5.09, -0.6, 5.25, 0.1)
        rect(top, "Metal1", 1.25, -0.6, 4.07, -0.4)
    elif variant == "rotated":
        top.add(gdstk.Reference(ng2, (8, 0), rotation=math.pi / 2))   # strips now run along x
        rect(top, "GatPoly", 8 - W - 0.3, 0.34, 8 - W - 0.1, 0.98)
        rect(top, "Metal1", 8.4, 0.07, 8.6, 1.25)
        rect(top, "Metal1", 7.9, 0.07, 8.6, 0.23)
        rect(top, "Metal1", 7.9, 1.09, 8.6, 1.25)
        rect(top, "Metal1", 1.25, -0.6, 8.6, -0.4)
        rect(top, "Metal1", 8.4, -0.6, 8.6, 0.23)
    elif variant == "unbalanced":
        for x in (4.0, 6.0):
            top.add(gdstk.Reference(ng1, (x, 0)))
            rect(top, "Metal1", x + 0.07, -0.6, x + 0.23, 0.1)          # source on the left
            rect(top, "Metal1", x + 0.58, W - 0.1, x + 0.74, W + 0.6)   # drain up
        rect(top, "GatPoly", 4.34, W + 0.1, 6.47, W + 0.3)
        rect(top, "Metal1", 4.58, W + 0.4, 6.74, W + 0.6)
        rect(top, "Metal1", 1.25, -0.6, 6.23, -0.4)
    else:
        raise ValueError(variant)
    for c in top.dependencies(True):
        lib.add(c)
    gds = out_dir / f"orient_{variant}.gds"
    lib.write_gds(str(gds))
    return gds
