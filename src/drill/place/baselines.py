"""Placements the common-centroid one is compared against (same parts, same array shape).

  row-by-row:  each capacitor fills consecutive slots, row after row (no interleave);
  chessboard:  slots in row order, each given to the capacitor furthest behind its share
               (a fine, regular interleave without point symmetry);
  spiral:      slots in order of distance from the centre, units dealt out to the
               capacitor furthest behind its share (every capacitor at every radius, so
               nearly immune to a bowl, but with no centroid rule).
Non-unit dominos go first, at the first free vertical pair in the slot order.
"""
from __future__ import annotations

import math

from .placement import DUMMY, Part, Placement
from .ratios import decompose
from .shape import check_shape


def _order_rows(rows, cols):
    return [(r, c) for r in range(rows) for c in (range(cols) if r % 2 == 0 else reversed(range(cols)))]


def _order_spiral(rows, cols):
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    return sorted(((r, c) for r in range(rows) for c in range(cols)),
                  key=lambda s: ((s[0] - cy) ** 2 + (s[1] - cx) ** 2,
                                 math.atan2(s[0] - cy, s[1] - cx) % (2 * math.pi)))


def _build(ratios, shape, order_fn, interleave: bool, name="") -> Placement:
    specs, scale = decompose(ratios)
    slots = sum(s.slots for s in specs)
    min_rows = 2 if any(s.nonunit is not None for s in specs) else 1
    rows, cols = check_shape(shape, slots, min_rows)
    order = order_fn(rows, cols)
    used = set()
    parts = []
    caps = specs
    for s in caps:
        if s.nonunit is None:
            continue
        for r, c in order:
            if r + 1 < rows and (r, c) not in used and (r + 1, c) not in used:
                used |= {(r, c), (r + 1, c)}
                parts.append(Part(s.index, "nonunit", r, c, s.nonunit))
                break
        else:
            raise AssertionError("no room for a non-unit")
    free = [s for s in order if s not in used]
    need = {s.index: s.units for s in caps}
    total = sum(need.values())
    if interleave:
        got = {i: 0 for i in need}
        for k, slot in enumerate(free[:total], 1):
            cap = max((i for i in need if got[i] < need[i]),
                      key=lambda i: (need[i] * k / total - got[i], -i))
            got[cap] += 1
            parts.append(Part(cap, "unit", *slot, 1.0))
    else:
        it = iter(free)
        for s in caps:
            for _ in range(s.units):
                parts.append(Part(s.index, "unit", *next(it), 1.0))
    taken = {sl for p in parts for sl in p.slots}
    parts += [Part(DUMMY, "dummy", r, c, 0.0) for r in range(rows) for c in range(cols)
              if (r, c) not in taken]
    p = Placement(specs, scale, rows, cols, parts, name)
    p.check()
    return p


def row_by_row(ratios, shape) -> Placement:
    return _build(ratios, shape, _order_rows, False, name="row-by-row")


def chessboard(ratios, shape) -> Placement:
    return _build(ratios, shape, _order_rows, True, name="chessboard")


def spiral(ratios, shape) -> Placement:
    return _build(ratios, shape, _order_spiral, True, name="spiral")


BASELINES = {"row-by-row": row_by_row, "spiral": spiral}   # the ones a placement must beat
