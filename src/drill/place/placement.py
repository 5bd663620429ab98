"""The result of a placement: which capacitor owns each slot of the core array.

Slots are (row, col), row 0 at the bottom. A non-unit part occupies two slots of one column
(rows r and r+1), its footprint being that of two units (paper, section III.C).
Coordinates used for centroids are slot pitches from the array centre; internally the
placer works in doubled integer coordinates X = 2c - (C-1), Y = 2r - (R-1), so that
centroid arithmetic is exact.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .ratios import CapSpec

DUMMY = -1


@dataclass(frozen=True)
class Part:
    cap: int          # capacitor index, or DUMMY for a filler slot inside the core
    kind: str         # "unit", "nonunit" or "dummy"
    row: int          # anchor row (a non-unit also covers row + 1)
    col: int
    weight: float     # capacitance in units (1 for a unit, R for a non-unit, 0 for a dummy)

    @property
    def slots(self) -> list[tuple[int, int]]:
        if self.kind == "nonunit":
            return [(self.row, self.col), (self.row + 1, self.col)]
        return [(self.row, self.col)]


@dataclass
class Placement:
    specs: list[CapSpec]
    scale: float
    rows: int
    cols: int
    parts: list[Part] = field(default_factory=list)
    method: str = "common-centroid"

    # ------------------------------------------------------------------ views
    def grid(self) -> np.ndarray:
        g = np.full((self.rows, self.cols), DUMMY, dtype=int)
        for p in self.parts:
            for r, c in p.slots:
                g[r, c] = p.cap
        return g

    def parts_of(self, cap: int) -> list[Part]:
        return [p for p in self.parts if p.cap == cap]

    def position(self, p: Part) -> tuple[float, float]:
        """Centre of a part in slot pitches from the array centre."""
        x = p.col - (self.cols - 1) / 2
        y = p.row - (self.rows - 1) / 2 + (0.5 if p.kind == "nonunit" else 0.0)
        return x, y

    def centroid(self, cap: int) -> tuple[float, float]:
        parts = self.parts_of(cap)
        w = sum(p.weight for p in parts)
        x = sum(p.weight * self.position(p)[0] for p in parts) / w
        y = sum(p.weight * self.position(p)[1] for p in parts) / w
        return x, y

    def centroids(self) -> list[tuple[float, float]]:
        return [self.centroid(s.index) for s in self.specs]

    def text_map(self) -> str:
        """The placement as text, top row first: capacitor numbers (1-based), '.' dummy,
        lower-case letters mark the two slots of a non-unit part (a = capacitor 1, ...)."""
        cells = [["." for _ in range(self.cols)] for _ in range(self.rows)]
        width = len(str(len(self.specs)))
        for p in self.parts:
            for r, c in p.slots:
                if p.kind == "nonunit":
                    cells[r][c] = chr(ord("a") + p.cap % 26)
                elif p.kind == "unit":
                    cells[r][c] = str(p.cap + 1)
        return "\n".join(" ".join(s.rjust(width) for s in row) for row in reversed(cells))

    def check(self) -> None:
        """Internal consistency: every slot used once, every capacitor complete."""
        seen = set()
        for p in self.parts:
            for s in p.slots:
                if s in seen or not (0 <= s[0] < self.rows and 0 <= s[1] < self.cols):
                    raise AssertionError(f"slot {s} used twice or outside the array")
                seen.add(s)
        if len(seen) != self.rows * self.cols:
            raise AssertionError("array not fully covered")
        for spec in self.specs:
            parts = self.parts_of(spec.index)
            units = sum(1 for p in parts if p.kind == "unit")
            nonunits = [p.weight for p in parts if p.kind == "nonunit"]
            expect = [spec.nonunit] if spec.nonunit is not None else []
            if units != spec.units or nonunits != expect:
                raise AssertionError(f"capacitor {spec.index + 1} incomplete")
