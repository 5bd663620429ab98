"""Capacitor ratios split into the parts the common-centroid method places.

Method: Khalil et al., "Compensated layout for automated accurate common-centroid capacitor
arrays" (../shared/reference/000_7d2c6d6403d922a6.txt), section II: every capacitor is
classified by its ratio to the unit as even, odd or non-integer. Here a ratio r becomes
  * r integer:      r units (the odd unit, if any, is the part placed near the centre);
  * r non-integer:  one non-unit capacitor of R = 1 + frac(r) (1 < R < 2, drawn in the
                    footprint of two units) plus floor(r) - 1 units.
Ratios are relative: if the smallest is below one unit, all are scaled so that it is one.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import DrillError

# Fractions closer to an integer than this are taken as integers (1e-6 of a unit).
INTEGER_TOLERANCE = 1e-6
# A stated maximum: more unit slots than this is refused (the placer and the layout stay
# interactive well beyond 1024 units; beyond this the routing channels get unreasonable).
MAX_SLOTS = 4096


@dataclass(frozen=True)
class CapSpec:
    index: int             # 0-based, order given; pin names use index + 1
    ratio: float           # after scaling, in units
    units: int             # whole unit capacitors
    nonunit: float | None  # R of the non-unit part (1 < R < 2), or None

    @property
    def odd(self) -> bool:
        return self.units % 2 == 1

    @property
    def kind(self) -> str:
        if self.nonunit is not None:
            return "non-integer"
        return "odd" if self.odd else "even"

    @property
    def slots(self) -> int:
        return self.units + (2 if self.nonunit is not None else 0)


def parse_ratios(values) -> list[float]:
    """Ratios from a list or a comma-separated string; one-line errors for bad input."""
    if isinstance(values, str):
        items = [v.strip() for v in values.split(",")]
        if not values.strip() or any(v == "" for v in items):
            raise DrillError(f"ratios {values!r}: give comma-separated positive numbers, e.g. 1,2,4")
    else:
        items = list(values)
    if not items:
        raise DrillError("no ratios given")
    out = []
    for v in items:
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise DrillError(f"ratio {v!r} is not a number") from None
        if math.isnan(x) or math.isinf(x):
            raise DrillError(f"ratio {v!r} is not a finite number")
        if x <= 0:
            raise DrillError(f"ratio {v!r} must be positive")
        out.append(x)
    return out


def decompose(values, max_slots: int = MAX_SLOTS) -> tuple[list[CapSpec], float]:
    """(specs, scale): each ratio split into units and at most one non-unit part."""
    ratios = parse_ratios(values)
    scale = 1.0 / min(ratios) if min(ratios) < 1.0 else 1.0
    specs = []
    for i, r in enumerate(ratios):
        r *= scale
        n = math.floor(r + INTEGER_TOLERANCE)
        frac = r - n
        if abs(frac) <= INTEGER_TOLERANCE:
            specs.append(CapSpec(i, r, n, None))
        else:
            specs.append(CapSpec(i, r, n - 1, 1.0 + frac))
    slots = sum(s.slots for s in specs)
    if slots > max_slots:
        raise DrillError(f"ratios need {slots} unit slots, more than the maximum of {max_slots}")
    return specs, scale
