"""Offset calibration: pick the trim code from a simulated sweep of all offset codes.

The routine sees only what a production trim loop would: the differential output voltage
with the inputs shorted, at every offset code. It picks the code with the smallest
|Vout,diff|; ties go to the code nearer the mid (untrimmed) code.
"""
from __future__ import annotations

from collections.abc import Sequence

from ...errors import DrillError


def pick_code(vod_per_code: Sequence[float], mid: int) -> int:
    if not vod_per_code:
        raise DrillError("calibration: empty offset-code sweep")
    return min(range(len(vod_per_code)), key=lambda c: (abs(vod_per_code[c]), abs(c - mid)))


def at_rail(code: int, n_codes: int) -> bool:
    """A pick at either end of the DAC means the offset may be outside the trim range."""
    return code in (0, n_codes - 1)
