"""Common-centroid placement for arbitrary capacitor ratios (pure: no I/O, no kit).

Implements the placement of ../shared/reference/000_7d2c6d6403d922a6.txt, section II:
  1. classify each capacitor (ratios.decompose): even, odd, non-integer;
  2. put the non-even parts (non-unit dominos, then odd units) nearest the centre, in
     point-mirrored pairs so that what remains stays point-symmetric;
  3. fill the rest with the even parts as point-symmetric slot pairs, interleaved by a
     largest-deficit sequence from the centre outwards (equal capacitors have equal
     deficits, so they take turns: the same interleave);
  4. give equal integer capacitors exactly the same centroid: their odd units sit on slots
     congruent modulo two (so the moment difference is an even lattice vector), then unit
     swaps between them cancel the difference exactly;
  5. beyond the paper: swaps of slot pairs that keep every centroid lower the error under a
     bowl-shaped gradient and raise the worst correlation (drill.place.refine).
Everything runs in doubled integer coordinates (X = 2c - (C-1)), so "same centroid" is exact.
Equal non-integer capacitors cannot share a centroid exactly (each has one non-unit at its
own place); they get mirrored places and their offset is reported, not hidden.
"""
from __future__ import annotations

import math

import numpy as np

from ..errors import DrillError
from .placement import DUMMY, Part, Placement
from .ratios import MAX_SLOTS, CapSpec, decompose
from .refine import refine
from .shape import check_shape, ranked_shapes

FREE = -2


class _Grid:
    def __init__(self, rows: int, cols: int, aspect: float):
        self.rows, self.cols, self.aspect = rows, cols, aspect
        self.owner = np.full((rows, cols), FREE, dtype=int)
        self.kind = np.full((rows, cols), "", dtype=object)
        self.dominos: list[tuple[int, int, int]] = []   # (cap, row, col)
        # doubled coordinates of every slot
        self.X = (2 * np.arange(cols) - (cols - 1))[None, :].repeat(rows, 0)
        self.Y = (2 * np.arange(rows) - (rows - 1))[:, None].repeat(cols, 1)

    def mirror(self, s):
        return (self.rows - 1 - s[0], self.cols - 1 - s[1])

    def free(self, s) -> bool:
        return self.owner[s] == FREE

    def dist(self, X, Y) -> float:
        return (X * self.aspect) ** 2 + Y ** 2

    def key(self, s):
        """Nearest the centre first; ties broken by angle, then position (deterministic)."""
        X, Y = int(self.X[s]), int(self.Y[s])
        return (self.dist(X, Y), math.atan2(Y, X) % math.pi, s)

    def free_slots(self):
        return [tuple(map(int, s)) for s in np.argwhere(self.owner == FREE)]

    def take(self, s, cap, kind):
        assert self.owner[s] == FREE
        self.owner[s] = cap
        self.kind[s] = kind


# --------------------------------------------------------------------- 1. non-unit dominos

def _domino_key(g: _Grid, r: int, c: int):
    X, Y = int(g.X[r, c]), int(g.Y[r, c]) + 1
    return (g.dist(X, Y), math.atan2(Y, X) % math.pi, (r, c))


def _staggered(g: _Grid, r: int, c: int) -> bool:
    """A domino one row off a domino in the next column. Refused: the layout routes both
    contact strips (each R x the unit strip wide) through one row of the shared channel."""
    return any(cap_r in (r - 1, r + 1) and abs(cap_c - c) == 1 for _, cap_r, cap_c in g.dominos)


def _free_dominos(g: _Grid):
    out = []
    for r in range(g.rows - 1):
        for c in range(g.cols):
            if g.free((r, c)) and g.free((r + 1, c)) and not _staggered(g, r, c):
                out.append((r, c))
    return sorted(out, key=lambda d: _domino_key(g, *d))


def _put_domino(g: _Grid, cap: int, d):
    g.take(d, cap, "nonunit")
    g.take((d[0] + 1, d[1]), cap, "nonunit")
    g.dominos.append((cap, d[0], d[1]))


def _place_nonunits(g: _Grid, specs: list[CapSpec]):
    items = sorted((s for s in specs if s.nonunit is not None), key=lambda s: (s.ratio, s.index))
    # a domino centred on the array (even rows, odd columns) goes to the smallest capacitor,
    # whose centroid is its non-unit alone (or nearly)
    centred = [d for d in _free_dominos(g) if (g.rows - 2 - d[0], g.cols - 1 - d[1]) == d]
    if items and centred:
        _put_domino(g, items.pop(0).index, centred[0])
    i = 0
    while i < len(items):
        free = _free_dominos(g)
        if not free:
            raise _NoRoom()
        if i + 1 < len(items):
            for d in free:
                m = (g.rows - 2 - d[0], g.cols - 1 - d[1])
                overlaps = m[1] == d[1] and abs(m[0] - d[0]) < 2
                clash = abs(m[1] - d[1]) == 1 and abs(m[0] - d[0]) == 1
                if not overlaps and not clash and m in free:
                    _put_domino(g, items[i].index, d)
                    _put_domino(g, items[i + 1].index, m)
                    i += 2
                    break
            else:
                _put_domino(g, items[i].index, free[0])
                i += 1
        else:
            _put_domino(g, items[i].index, free[0])
            i += 1


# --------------------------------------------------------------------- 2. odd units

def _groups(specs: list[CapSpec]) -> list[list[CapSpec]]:
    """Capacitors of equal ratio, in order of first appearance."""
    groups: dict[float, list[CapSpec]] = {}
    for s in specs:
        groups.setdefault(round(s.ratio, 9), []).append(s)
    return list(groups.values())


def _pick_in_class(g: _Grid, k: int, residue) -> tuple[float, list]:
    cand = [s for s in g.free_slots()
            if (int(g.X[s]) % 4, int(g.Y[s]) % 4) == residue]
    cand.sort(key=g.key)
    chosen: list = []
    for s in cand:
        if len(chosen) == k:
            break
        if s in chosen:
            continue
        m = g.mirror(s)
        need = k - len(chosen)
        if need >= 2 and m != s and g.free(m) and m not in chosen \
                and (int(g.X[m]) % 4, int(g.Y[m]) % 4) == residue:
            chosen += [s, m]
        elif need % 2 == 1:
            chosen.append(s)
    for s in cand:  # not enough mirrored pairs in this class: nearest ones
        if len(chosen) < k and s not in chosen:
            chosen.append(s)
    if len(chosen) < k:
        return math.inf, []
    return sum(g.key(s)[0] for s in chosen), chosen


def _balanceable(g: _Grid, slots, k: int, residue) -> bool:
    S = np.array([sum(int(g.X[s]) for s in slots), sum(int(g.Y[s]) for s in slots)])
    if (S % k).any():
        return False
    return not ((S // k - np.array(residue)) % 4).any()


def _place_odd_units(g: _Grid, specs: list[CapSpec]):
    odd = [s for s in specs if s.odd]
    equal, single = [], []
    for grp in _groups(odd):
        # a lone unit each cannot share a centroid: those are simply placed near the centre
        if len(grp) > 1 and grp[0].nonunit is None and grp[0].units > 1:
            equal.append(grp)
        else:
            single.extend(grp)
    # equal integer capacitors: odd units on one residue class mod 4 (doubled coordinates)
    for grp in sorted(equal, key=lambda gr: gr[0].ratio):
        k = len(grp)
        residues = {(int(g.X[s]) % 4, int(g.Y[s]) % 4) for s in g.free_slots()}
        options = [_pick_in_class(g, k, r) + (r,) for r in sorted(residues)]
        # exact balance needs the members' common moment S/k to be a whole lattice moment in
        # their residue class (swaps among them move moment in steps of 4)
        exact = [o for o in options if o[1] and _balanceable(g, o[1], k, o[2])]
        usable = exact or [o for o in options if o[1]]   # else balanced with helper swaps
        if usable:
            best = min(usable, key=lambda t: t[0])
            for spec, s in zip(grp, best[1]):
                g.take(s, spec.index, "unit")
        else:                    # no class holds them all (tiny arrays): nearest the centre
            single.extend(grp)
    # the others: nearest the centre, smallest capacitors first, in mirrored pairs
    single.sort(key=lambda s: (s.ratio, s.index))
    i = 0
    while i < len(single):
        free = sorted(g.free_slots(), key=g.key)
        s = free[0]
        m = g.mirror(s)
        g.take(s, single[i].index, "unit")
        if i + 1 < len(single) and m != s and g.free(m):
            g.take(m, single[i + 1].index, "unit")
            i += 1
        i += 1


# --------------------------------------------------------------------- 3. even parts

def _fill_even(g: _Grid, specs: list[CapSpec]):
    need = {s.index: s.units - (1 if s.odd else 0) for s in specs}
    total = sum(need.values())
    free = g.free_slots()
    extra = len(free) - total
    assert extra >= 0
    # filler dummies: first on slots that lost their mirror partner, then outermost pairs
    orphans = sorted((s for s in free if not g.free(g.mirror(s)) or g.mirror(s) == s),
                     key=g.key)
    for s in orphans[:extra]:
        g.take(s, DUMMY, "dummy")
    extra -= min(extra, len(orphans))
    outer = sorted(g.free_slots(), key=g.key, reverse=True)
    for s in outer:
        if extra == 0:
            break
        if not g.free(s):
            continue
        g.take(s, DUMMY, "dummy")
        extra -= 1
        m = g.mirror(s)
        if extra and m != s and g.free(m):
            g.take(m, DUMMY, "dummy")
            extra -= 1
    # slot groups: leftover singles two at a time, then point-symmetric pairs from the centre
    free = g.free_slots()
    singles = sorted((s for s in free if not g.free(g.mirror(s)) or g.mirror(s) == s), key=g.key)
    pairs = sorted({tuple(sorted((s, g.mirror(s)))) for s in free if s not in singles},
                   key=lambda p: g.key(p[0]))
    singles_pairs = [tuple(singles[i:i + 2]) for i in range(0, len(singles), 2)]
    sequence = singles_pairs + pairs
    assigned = {i: 0 for i in need}
    # slots without a mirror partner go to capacitors outside groups of equal ones where
    # possible: they would upset the moment congruence that lets equal ones balance
    grouped = {s.index for grp in _groups(specs) if len(grp) > 1 for s in grp}
    done = 0
    for slots in sequence:
        size = len(slots)
        done += size
        cands = [i for i in need if need[i] - assigned[i] >= size]
        if size == 1 or slots in singles_pairs:
            free_caps = [i for i in cands if i not in grouped]
            cands = free_caps or cands
        if not cands:
            cands = [i for i in need if need[i] - assigned[i] > 0]
        cap = max(cands, key=lambda i: (need[i] * done / total - assigned[i], -i))
        for s in slots:
            g.take(s, cap, "unit")
        assigned[cap] += size
    assert all(assigned[i] == need[i] for i in need), (assigned, need)


# --------------------------------------------------------------------- 4. equal centroids

def _unit_slots(g: _Grid, cap: int) -> np.ndarray:
    kind = "dummy" if cap == DUMMY else "unit"
    return np.argwhere((g.owner == cap) & (g.kind == kind))


def _coords(g: _Grid, slots: np.ndarray) -> np.ndarray:
    return np.stack([g.X[slots[:, 0], slots[:, 1]], g.Y[slots[:, 0], slots[:, 1]]], 1)


def _moment(g: _Grid, cap: int) -> np.ndarray:
    return _coords(g, _unit_slots(g, cap)).sum(0)


def _swap(g: _Grid, s, t):
    s, t = tuple(s), tuple(t)
    g.owner[s], g.owner[t] = g.owner[t], g.owner[s]
    g.kind[s], g.kind[t] = g.kind[t], g.kind[s]


def _fix_congruence(g: _Grid, a: int, D: np.ndarray, helpers: list[int]) -> bool:
    """One swap of a unit of `a` with a helper's slot (a dummy first, else a capacitor
    outside the group) that makes the moment difference D a multiple of 4 again."""
    sa = _unit_slots(g, a)
    pa = _coords(g, sa)
    for h in helpers:
        sh = _unit_slots(g, h)
        if len(sh) == 0:
            continue
        ph = _coords(g, sh)
        new = D[None, None, :] + (ph[None, :, :] - pa[:, None, :])
        ok = (new % 4 == 0).all(2)
        if ok.any():
            cost = np.where(ok, np.abs(new).sum(2), np.inf)
            i, j = np.unravel_index(np.argmin(cost), cost.shape)
            _swap(g, sa[i], sh[j])
            return True
    return False


def _balance_equal(g: _Grid, specs: list[CapSpec]):
    grouped = {s.index for grp in _groups(specs) if len(grp) > 1 and grp[0].nonunit is None
               and grp[0].units > 1 for s in grp}
    others = sorted((s for s in specs if s.index not in grouped), key=lambda s: -s.units)
    helpers = [DUMMY] + [s.index for s in others]
    for grp in _groups(specs):
        if not _balanceable_group(grp):
            continue
        caps = [s.index for s in grp]
        saved = g.owner.copy(), g.kind.copy()
        for _ in range(64 * len(caps)):
            moments = {c: _moment(g, c) for c in caps}
            pairs = sorted(((a, b) for a in caps for b in caps if a < b),
                           key=lambda p: -np.abs(moments[p[0]] - moments[p[1]]).sum())
            if not np.abs(moments[pairs[0][0]] - moments[pairs[0][1]]).any():
                break
            if not any(_improve(g, a, b, moments[a] - moments[b], helpers) for a, b in pairs):
                break
        moments = [_moment(g, c) for c in caps]
        if any((m != moments[0]).any() for m in moments[1:]):
            g.owner, g.kind = saved          # not exact: keep the placement as it was


def _improve(g: _Grid, a: int, b: int, D: np.ndarray, helpers: list[int]) -> bool:
    """One swap that brings the moments of a and b closer (or makes them congruent)."""
    if not D.any():
        return False
    if (D % 4).any():
        return _fix_congruence(g, a, D, helpers)
    sa, sb = _unit_slots(g, a), _unit_slots(g, b)
    pa, pb = _coords(g, sa), _coords(g, sb)
    # swapping slot i of a with slot j of b moves 2*(pa_i - pb_j) of moment a -> b
    rest = np.abs(D[None, None, :] - 2 * (pa[:, None, :] - pb[None, :, :])).sum(2)
    i, j = np.unravel_index(np.argmin(rest), rest.shape)
    if rest[i, j] < np.abs(D).sum():
        _swap(g, sa[i], sb[j])
        return True
    # stuck between the two: move one unit of a to a helper's slot (a dummy first, else the
    # largest capacitor outside the group, whose centroid moves least)
    for h in helpers:
        sh = _unit_slots(g, h)
        if len(sh) == 0:
            continue
        ph = _coords(g, sh)
        new = np.abs(D[None, None, :] + (ph[None, :, :] - pa[:, None, :])).sum(2)
        i, j = np.unravel_index(np.argmin(new), new.shape)
        if new[i, j] < np.abs(D).sum():
            _swap(g, sa[i], sh[j])
            return True
    return False


def _balanceable_group(grp: list[CapSpec]) -> bool:
    """Equal integer capacitors of more than one unit can share a centroid exactly."""
    return len(grp) > 1 and grp[0].nonunit is None and grp[0].units > 1


def _balanced(g: _Grid, specs: list[CapSpec]) -> bool:
    for grp in _groups(specs):
        if _balanceable_group(grp):
            m = [_moment(g, s.index) for s in grp]
            if any((x != m[0]).any() for x in m[1:]):
                return False
    return True


# --------------------------------------------------------------------- entry point

def place(ratios, shape: tuple[int, int] | None = None, aspect: float = 1.0,
          max_slots: int = MAX_SLOTS) -> Placement:
    """Common-centroid placement of `ratios` (multiples of the unit capacitor).

    shape: (rows, cols) of the core array, or None to choose one (aspect = column pitch /
    row pitch on the chip). The dummy ring is not part of the core; the layout adds it.
    """
    specs, scale = decompose(ratios, max_slots)
    slots = sum(s.slots for s in specs)
    min_rows = 2 if any(s.nonunit is not None for s in specs) else 1
    shapes = ([check_shape(shape, slots, min_rows)] if shape is not None
              else ranked_shapes(slots, aspect, min_rows,
                                 centre_slot=any(x.odd for x in specs),
                                 centre_domino=min_rows == 2)[:12 if slots <= 256 else 3])
    # the best-ranked shapes are all placed; the first that balances equal capacitors and
    # keeps every centroid within half a slot diagonal of the centre wins
    best, best_key = None, None
    for rank, (rows, cols) in enumerate(shapes):
        g = _Grid(rows, cols, aspect)
        try:
            _place_nonunits(g, specs)
        except _NoRoom:
            continue            # non-unit dominos do not fit this shape: try the next
        _place_odd_units(g, specs)
        _fill_even(g, specs)
        _balance_equal(g, specs)
        p = _to_placement(g, specs, scale, "common-centroid")
        tol = 0.5 * math.hypot(aspect, 1.0)
        worst = max(math.hypot(x * aspect, y) for x, y in p.centroids()) / tol
        key = (not _balanced(g, specs), worst > 1 + 1e-9, rank)
        if best_key is None or key < best_key:
            best, best_key, best_grid = p, key, g
        if key[:2] == (False, False):
            break
    if best is not None:
        _refine(best_grid, specs)
        return _to_placement(best_grid, specs, scale, "common-centroid")
    raise DrillError(f"non-unit parts do not fit the array shape {shapes[0][0]}x{shapes[0][1]}"
                     if shape is not None else "no array shape fits the non-unit parts")


def _refine(g: _Grid, specs: list[CapSpec]):
    """Centroid-keeping swaps for the bowl and the correlation (drill.place.refine)."""
    n = len(specs)
    slots = [tuple(map(int, s)) for s in np.argwhere(g.kind != "nonunit")]
    X = [int(g.X[s]) for s in slots] + [int(g.X[r, c]) for _, r, c in g.dominos]
    Y = [int(g.Y[s]) for s in slots] + [int(g.Y[r, c]) + 1 for _, r, c in g.dominos]
    own = [int(g.owner[s]) if g.kind[s] == "unit" else n for s in slots]
    own += [cap for cap, _, _ in g.dominos]
    by_cap = {x.index: x for x in specs}
    w = [1.0 if o < n else 0.0 for o in own[:len(slots)]] + \
        [by_cap[cap].nonunit for cap, _, _ in g.dominos]
    movable = [True] * len(slots) + [False] * len(g.dominos)
    new = refine(X, Y, own, w, movable, n, g.aspect)
    for k, s in enumerate(slots):
        o = int(new[k])
        g.owner[s] = DUMMY if o == n else o
        g.kind[s] = "dummy" if o == n else "unit"


class _NoRoom(Exception):
    pass


def _to_placement(g: _Grid, specs, scale, method) -> Placement:
    by_cap = {s.index: s for s in specs}
    parts = [Part(cap, "nonunit", r, c, by_cap[cap].nonunit) for cap, r, c in g.dominos]
    for r in range(g.rows):
        for c in range(g.cols):
            if g.kind[r, c] == "unit":
                parts.append(Part(int(g.owner[r, c]), "unit", r, c, 1.0))
            elif g.kind[r, c] == "dummy" or g.owner[r, c] == FREE:
                parts.append(Part(DUMMY, "dummy", r, c, 0.0))
    p = Placement(specs, scale, g.rows, g.cols, parts, method)
    p.check()
    return p
