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

# cell -> (end dummies required, tap rings, one orientation). Matched arrays (the pair, the
# tails with their reference, the loads, the DAC's binary units) get every rule; switch and
# inverter arrays, whose devices match nothing, and the gain-trim resistors (each half
# matched to its mirror image across the block, of different lengths per bit) get the ring.
PRIM_CELLS = {
    "ctle_pair": (1, ("ptap",), True),
    "ctle_bias": (1, ("ptap",), True),
    "ctle_load": (1, ("ptap",), True),
    "ctle_dac_units": (1, ("ptap",), True),
    "ctle_dac_sw": (None, ("ptap",), False),
    "ctle_dac_invn": (None, ("ptap",), False),
    "ctle_dac_invp": (None, ("ntap",), False),
    "ctle_degen": (None, ("ptap",), False),
    "ctle_bank_sw": (None, ("ptap",), False),
}


def check_blocks(gds: Path) -> dict:
    out = {}
    for cell, (dummies, rings, orient) in PRIM_CELLS.items():
        r = check_prims(gds, cell, dummies=dummies, rings=rings, orientation=orient)
        out[cell] = {"checked": r.checked, "violations": [f"{v.rule} {v.message}" for v in r.violations]}
    return out


def code_step_lsb(c_ff: list[float], bits: int) -> float:
    """Worst distance of the bank's capacitance per code from its straight line (end points
    0 and full scale), in LSB, over both sides: what the spec's code-step row holds."""
    worst = 0.0
    for side in (c_ff[:bits], c_ff[bits:]):
        full = sum(side)
        lsb = full / (2 ** bits - 1)
        for code in range(2 ** bits):
            c = sum(v for k, v in enumerate(side) if code >> k & 1)
            worst = max(worst, abs(c - code * lsb) / lsb)
    return worst


def check_bank(out_dir: Path, p: dict | None = None, extract: bool = True,
               fault: str | None = None) -> dict:
    """Own rules and extracted ratios of the bank; `fault` plants a capbank fault (tests)."""
    p = p or design.load()
    cb = p["cap_bank"]
    bank = cc_array(ratios=cb["ratios"] + cb["ratios"], unit=unit_name(cb), name="ctle_bank_caps")
    if fault:
        bank.faults = (fault,)
    bank.place()
    bank.route(shield="bottom")     # as the block draws it (bank.py)
    folder = Path(out_dir) / f"bank_rules{'_' + fault if fault else ''}"
    paths = bank.write(folder / "ctle_bank_caps.gds")
    c = check_capbank(paths["gds"], "ctle_bank_caps")
    res = {"checked": [r.name for r in c.results],
           "violations": [f"{r.name}: {r.detail}" for r in c.results if not r.ok]}
    if extract:
        m = measure(paths["gds"], "ctle_bank_caps", paths["cdl"], cb["ratios"] + cb["ratios"],
                    folder / "bench", "model")
        res["bank_ratio_error_pct"] = m.errors["worst"]
        res["c_ff"] = {f"C{i + 1}": round(v, 3) for i, v in m.c_tb.items()}
        res["bank_code_step_lsb"] = code_step_lsb([m.c_tb[i] for i in sorted(m.c_tb)], cb["bits"])
    return res


def check_all(built, out_dir: Path, extract: bool = True) -> dict:
    res = check_blocks(built.gds)
    res["bank"] = check_bank(out_dir, extract=extract)
    return res
