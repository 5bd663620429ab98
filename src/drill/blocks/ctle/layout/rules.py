"""Own layout rules on the drawn CTLE (what DRC, LVS and RC extraction cannot see).

  * MOS and resistor blocks: end dummies on every row, closed tap rings, one orientation
    (drill.check.rules_prims), on each block cell as placed in ctle.gds;
  * the peaking bank: the capacitor-array rules (dummy ring, equal capacitors sharing a
    centroid, channel widths; drill.check.rules_capbank) and its extracted ratio error
    (kpex + AC bench, drill.gen.capbank.bench), on the library cell the block instantiates,
    rebuilt with its T<i>/B<i> labels (the block removes them to name its own nets).
"""
from __future__ import annotations

from pathlib import Path

from ....check.rules_capbank import check_capbank
from ....check.rules_prims import check_prims
from ....gen.capbank import cc_array
from ....gen.capbank.bench import measure
from .. import design
from .bank import unit_name

# block cell -> tap-ring kinds its arrays use
PRIM_BLOCKS = {"ctle_pair": ("ptap",), "ctle_bias": ("ptap",), "ctle_load": ("ptap",),
               "ctle_degen": ("ptap",), "ctle_dac": ("ptap", "ntap")}


def check_blocks(gds: Path) -> dict:
    out = {}
    for cell, rings in PRIM_BLOCKS.items():
        r = check_prims(gds, cell, dummies=1, rings=rings)
        out[cell] = {"checked": r.checked, "violations": [f"{v.rule} {v.message}" for v in r.violations]}
    return out


def check_bank(out_dir: Path, p: dict | None = None, extract: bool = True) -> dict:
    p = p or design.load()
    cb = p["cap_bank"]
    bank = cc_array(ratios=cb["ratios"] + cb["ratios"], unit=unit_name(cb), name="ctle_bank_caps")
    bank.place()
    bank.route(shield=False)
    folder = Path(out_dir) / "bank_rules"
    paths = bank.write(folder / "ctle_bank_caps.gds")
    c = check_capbank(paths["gds"], "ctle_bank_caps")
    res = {"checked": [r.name for r in c.results],
           "violations": [f"{r.name}: {r.detail}" for r in c.results if not r.ok]}
    if extract:
        m = measure(paths["gds"], "ctle_bank_caps", paths["cdl"], cb["ratios"] + cb["ratios"],
                    folder / "bench", "model")
        res["bank_ratio_error_pct"] = m.errors["worst"]
        res["c_ff"] = {f"C{i + 1}": round(v, 3) for i, v in m.c_tb.items()}
    return res


def check_all(built, out_dir: Path, extract: bool = True) -> dict:
    res = check_blocks(built.gds)
    res["bank"] = check_bank(out_dir, extract=extract)
    return res
