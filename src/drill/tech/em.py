"""Electromigration limits of the kit (process specification, section "Maximum Current
Densities", 11 years at 105 C), read from the kit's own PDF by parameter name.

    jmax_ma_per_um("Metal3") -> 2.0      line current per um of width (w above the narrow range)
    via_ma("Via3")           -> 0.4      current per cut
"""
from __future__ import annotations

import functools
import re

from ..errors import DrillError
from .kit import kit_dir

SPEC = ("libs.doc", "doc", "SG13G2_os_process_spec.pdf")
# the specification's parameter names
_LINE = {"Metal1": "JMAXM1", "Metal2": "JMAXM2", "Metal3": "JMAXM3", "Metal4": "JMAXM4",
         "Metal5": "JMAXM5", "TopMetal1": "JMAXM6", "TopMetal2": "JMAXM7"}
_CUT = {"Cont": "JMAXCNT", "Via1": "JMAXVIA1", "Via2": "JMAXVIA2", "Via3": "JMAXVIA3",
        "Via4": "JMAXVIA4", "TopVia1": "JMAXTVIA1", "TopVia2": "JMAXTVIA2"}


@functools.cache
def _table() -> dict[str, float]:
    try:
        import pypdf
        text = "\n".join(p.extract_text() for p in pypdf.PdfReader(kit_dir().joinpath(*SPEC)).pages)
    except (OSError, ValueError) as e:
        raise DrillError(f"cannot read the kit's process specification: {e}") from None
    out = {}
    for name in list(_LINE.values()) + list(_CUT.values()):
        m = re.search(rf"\b{name}\s+mA/(?:µm|um|Via|Cnt)\s+([0-9.]+)", text)
        if m:
            out[name] = float(m.group(1))
    missing = [n for n in list(_LINE.values()) + list(_CUT.values()) if n not in out]
    if missing:
        raise DrillError(f"process specification lacks current limits {', '.join(missing)}")
    return out


def jmax_ma_per_um(metal: str) -> float:
    try:
        return _table()[_LINE[metal]]
    except KeyError:
        raise DrillError(f"no current-density limit for layer {metal!r}") from None


def via_ma(cut: str) -> float:
    try:
        return _table()[_CUT[cut]]
    except KeyError:
        raise DrillError(f"no current limit for cut layer {cut!r}") from None
