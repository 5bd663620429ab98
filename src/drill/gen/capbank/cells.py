"""Unit and non-unit MIM capacitor shapes (pure geometry; drawn by array.py).

Non-unit capacitors (1 < R < 2) keep the unit's perimeter-to-area ratio, inside the
footprint of two units (../shared/reference/000_7d2c6d6403d922a6.txt, section III.C):
  slotted rectangle, equations (1) and (2):  A/W + B/W + AB/W^2 = R - 1,  L/W = AB/W^2 + R
      a W x L plate with an A x B slot (A across, B along);
  stub, equation (3), when the slot would break a rule:  S/W = 2(R - 1)
      the unit square with a W/2-wide stub of length S on the edge away from the strip;
  plain rectangle, when neither is rule-clean (R near 1 on a small unit):
      a x b with a b = R W^2 and a + b = 2 R W (the unit's P/A), so
      a, b = W (R +- sqrt(R^2 - R)); b (<= W) across, centred on the unit's x centre.
Shapes are drawn with the contact strip at the bottom (y from 0); the array mirrors them
for columns whose strip is on top. The slot is as narrow as the MIM space rule allows
(A = MIM.b), which keeps L, and so the footprint, smallest.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ...errors import DrillError
from ...tech import rule, snap
from ...tech.capunits import UnitCap, min_side


@dataclass(frozen=True)
class Shape:
    """A MIM plate outline with its contact strip; coordinates in um, origin bottom-left."""
    style: str                                  # "unit", "slotted", "stub" or "rectangle"
    R: float                                    # requested ratio to the unit
    width: float                                # W (x extent of the body)
    length: float                               # y extent of the outline
    outline: tuple[tuple[float, float], ...]    # outer boundary
    hole: tuple[float, float, float, float] | None = None   # slot box x0, y0, x1, y1
    strip: tuple[float, float] = (0.0, 0.0)     # y range of the contact strip
    dims: tuple[tuple[str, float], ...] = ()    # A, B, L, S or a, b as drawn

    @property
    def x_range(self) -> tuple[float, float]:
        """x extent of the plate (a rectangle is narrower than the unit, centred on it)."""
        xs = [x for x, _ in self.outline]
        return min(xs), max(xs)

    @property
    def area(self) -> float:
        a = _shoelace(self.outline)
        if self.hole:
            x0, y0, x1, y1 = self.hole
            a -= (x1 - x0) * (y1 - y0)
        return a

    @property
    def perimeter(self) -> float:
        p = sum(math.dist(a, b) for a, b in zip(self.outline, self.outline[1:] + self.outline[:1]))
        if self.hole:
            x0, y0, x1, y1 = self.hole
            p += 2 * (x1 - x0 + y1 - y0)
        return p

    @property
    def drawn_R(self) -> float:
        return self.area / self.width ** 2

    @property
    def centroid_y(self) -> float:
        """Area centroid in y (x is the body centre by symmetry)."""
        cy = _centroid_y(self.outline) * _shoelace(self.outline)
        if self.hole:
            x0, y0, x1, y1 = self.hole
            cy -= (x1 - x0) * (y1 - y0) * (y0 + y1) / 2
        return cy / self.area


def _shoelace(pts) -> float:
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]))) / 2


def _centroid_y(pts) -> float:
    a = s = 0.0
    for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
        c = x0 * y1 - x1 * y0
        a += c
        s += (y0 + y1) * c
    return s / (3 * a)


def strip_height(unit: UnitCap, R: float = 1.0) -> float:
    """Contact strip width: the unit's, scaled by R over a non-unit (paper, III.C)."""
    return snap(unit.strip * R, up=True)


def unit_shape(unit: UnitCap) -> Shape:
    w = unit.side
    y0 = unit.inset
    return Shape("unit", 1.0, w, w, ((0, 0), (w, 0), (w, w), (0, w)),
                 strip=(y0, y0 + strip_height(unit)))


def slotted(unit: UnitCap, R: float) -> Shape | str:
    """The slotted rectangle for R, or the reason it cannot be drawn clean."""
    w = unit.side
    a = snap(rule("Mim_b"), up=True)
    b0 = ((R - 1) * w - a) / (1 + a / w)                           # equation (1)
    l0 = w * (R + a * b0 / w ** 2)                                 # equation (2)
    b, length = _nearest_on_grid(w, a, b0, l0, R)
    strip = (unit.inset, unit.inset + strip_height(unit, R))
    if b < rule("Mim_b"):
        return f"slot {b:.3f} um long, under MIM.b {rule('Mim_b')} um"
    if (w - a) / 2 < rule("Mim_a"):
        return "plate beside the slot under MIM.a"
    # the slot keeps MIM.e from the strip's TopMetal1 and leaves MIM.a of plate beyond it
    room = length - strip[1] - rule("Mim_e") - b
    if room < rule("Mim_a"):
        return "no room for the slot beside the contact strip"
    if length > 2 * w + unit.street:
        return "longer than two unit footprints"
    hx0 = snap((w - a) / 2)
    hy0 = snap(strip[1] + rule("Mim_e") + (room - rule("Mim_a")) / 2, up=True)
    return Shape("slotted", R, w, length, ((0, 0), (w, 0), (w, length), (0, length)),
                 hole=(hx0, hy0, hx0 + a, hy0 + b), strip=strip,
                 dims=(("A", a), ("B", b), ("L", length)))


def _nearest_on_grid(w, a, b0, l0, R):
    """Grid values of B and L next to the exact solution with the least error in R and in
    the perimeter-to-area ratio together (both equations are kept to the drawing grid)."""
    g = rule("grid")
    best = None
    for i in range(-3, 4):
        for j in range(-3, 4):
            b, length = snap(b0) + i * g, snap(l0) + j * g
            area = w * length - a * b
            err = abs(area / w ** 2 / R - 1) + abs((2 * (w + length + a + b)) / area * w / 4 - 1)
            if best is None or err < best[0]:
                best = (err, round(b, 6), round(length, 6))
    return best[1], best[2]


def stub(unit: UnitCap, R: float) -> Shape | str:
    w = unit.side
    s = snap(2 * (R - 1) * w)                                      # equation (3)
    half = snap(w / 2)
    strip = (unit.inset, unit.inset + strip_height(unit, R))
    if min(s, half) < rule("Mim_a"):
        return f"stub {s:.3f} x {half:.3f} um, under MIM.a {rule('Mim_a')} um"
    if w + s > 2 * w + unit.street:
        return "longer than two unit footprints"
    if strip[1] > w:
        return "contact strip wider than the unit"
    x0 = snap((w - half) / 2)
    outline = ((0, 0), (w, 0), (w, w), (x0 + half, w), (x0 + half, w + s), (x0, w + s),
               (x0, w), (0, w))
    return Shape("stub", R, w, w + s, outline, strip=strip, dims=(("S", s),))


def rectangle_sides(unit: UnitCap, R: float) -> tuple[float, float]:
    """Exact (a, b): a b = R W^2, a + b = 2 R W, a >= b (real for every R >= 1)."""
    w = unit.side
    root = w * math.sqrt(R * R - R)
    return R * w + root, R * w - root


def rectangle(unit: UnitCap, R: float) -> Shape | str:
    """The plain rectangle of the unit's P/A: b across (centred on the unit to half a grid
    step), a along the footprint; both on the grid, nearest the exact solution."""
    w, g = unit.side, rule("grid")
    a0, b0 = rectangle_sides(unit, R)
    best = None
    for i in range(-3, 4):
        b = round(snap(b0) + i * g, 6)
        for j in range(-3, 4):
            a = round(snap(a0) + j * g, 6)
            if b <= 0 or a <= 0:
                continue
            err = abs(a * b / w ** 2 / R - 1) + abs(2 * (a + b) / (a * b) * w / 4 - 1)
            if best is None or err < best[0]:
                best = (err, a, b)
    _, a, b = best
    strip = (unit.inset, unit.inset + strip_height(unit, R))
    if b < rule("Mim_a"):
        return f"rectangle {b:.3f} um wide, under MIM.a {rule('Mim_a')} um"
    if a > 2 * w + unit.street:
        return f"rectangle {a:.3f} um long, longer than two unit footprints"
    if strip[1] > w:
        return "contact strip wider than the unit"
    x0 = snap((w - b) / 2)
    outline = ((x0, 0), (x0 + b, 0), (x0 + b, a), (x0, a))
    return Shape("rectangle", R, w, a, outline, strip=strip, dims=(("a", a), ("b", b)))


def nonunit_shape(unit: UnitCap, R: float) -> Shape:
    """Slotted rectangle where it is rule-clean, else the stub (the paper's order), else
    the plain rectangle (R near 1 on a unit too small for a stub)."""
    if not 1.0 < R < 2.0:
        raise DrillError(f"non-unit ratio {R:g} outside (1, 2)")
    if unit.side < min_side():
        raise DrillError(f"non-unit R={R:.4g}: unit {unit.name} (W={unit.side:g} um) is for "
                         f"integer ratios only; the contact strips need W >= {min_side():.2f} um")
    shape = slotted(unit, R)
    if isinstance(shape, Shape):
        return shape
    why_slot = shape
    shape = stub(unit, R)
    if isinstance(shape, Shape):
        return shape
    why_stub = shape
    shape = rectangle(unit, R)
    if isinstance(shape, Shape):
        return shape
    raise DrillError(f"non-unit R={R:.4g} cannot be drawn rule-clean with unit {unit.name} "
                     f"(W={unit.side:g} um): {why_slot}; {why_stub}; {shape}")
