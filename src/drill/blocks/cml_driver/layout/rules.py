"""Own layout rules on the drawn driver (what DRC and LVS cannot see): end dummies on every
row, a closed tap ring, one orientation (drill.check.rules_prims), on each block cell as
placed in cml_driver.gds. Every block is a matched array (the tails, each latch, the
pairs) with its matched loads (resistor strings) inside, so each gets every rule."""
from __future__ import annotations

from pathlib import Path

from ....check.rules_prims import check_prims

PRIM_CELLS = ("drv_bias", "drv_m1", "drv_s1", "drv_m2", "drv_s2", "drv_pre", "drv_out")


def check_blocks(gds: Path) -> dict:
    out = {}
    for cell in PRIM_CELLS:
        r = check_prims(gds, cell, dummies=1, rings=("ptap",), orientation=True)
        out[cell] = {"checked": r.checked, "violations": [f"{v.rule} {v.message}" for v in r.violations]}
    return out
