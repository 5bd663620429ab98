"""Placement quality under systematic gradients and spatially correlated variation.

Ratio error is the paper's Error% (equation 4 of ../shared/reference/000_7d2c6d6403d922a6.txt)
for every pair of capacitors; the worst pair is reported.

Correlation coefficient (the metric of the common-centroid literature, e.g. Lin et al.'s
capacitor-array generators): unit capacitances vary with correlation rho_u ** d between two
units d slot pitches apart; capacitors i and j then correlate with
    rho_ij = sum_{a in i, b in j} w_a w_b rho(d_ab) / sqrt(S_ii S_jj),
    S_ii   = sum_{a, a' in i} w_a w_a' rho(d_aa').
Higher is better (1 = the ratio cannot vary).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from .placement import Placement

SLOPE = 0.01 / 100.0        # 1 % per 100 um
RHO_U = 0.9                 # unit correlation per slot pitch
DIRECTIONS = 72           # over the full circle: a gradient and its reverse differ


def _parts(p: Placement, px: float, py: float, weights=None):
    """(cap, x_um, y_um, weight) of every capacitor part, from the array centre; weights
    maps a non-unit's R to its drawn capacitance in units (default: R itself)."""
    out = []
    for part in p.parts:
        if part.cap < 0:
            continue
        x, y = p.position(part)
        w = weights.get(part.weight, part.weight) if weights and part.kind == "nonunit" \
            else part.weight
        out.append((part.cap, x * px, y * py, w))
    return out


def ratio_errors(p: Placement, px: float, py: float, g, weights=None) -> float:
    """Worst pairwise Error% with unit capacitance scaled by (1 + g(x, y)), against the
    capacitances without the gradient (the drawn ones when weights are given)."""
    parts = _parts(p, px, py, weights)
    ideal = {s.index: 0.0 for s in p.specs}
    for cap, _, _, w in parts:
        ideal[cap] += w
    c = {i: 0.0 for i in ideal}
    for cap, x, y, w in parts:
        c[cap] += w * (1.0 + g(x, y))
    worst = 0.0
    for i, j in itertools.combinations(ideal, 2):
        err = (c[i] / c[j]) / (ideal[i] / ideal[j]) - 1.0
        worst = max(worst, abs(err) * 100)
    return worst


def half_extent(p: Placement, px: float, py: float) -> float:
    """Distance from the centre to the farthest slot centre (um)."""
    return float(np.hypot((p.cols - 1) / 2 * px, (p.rows - 1) / 2 * py))


def linear_error(p: Placement, px: float, py: float, slope: float = SLOPE,
                 weights=None) -> float:
    worst = 0.0
    for k in range(DIRECTIONS):
        a = 2 * np.pi * k / DIRECTIONS
        ca, sa = np.cos(a), np.sin(a)
        worst = max(worst, ratio_errors(p, px, py, lambda x, y: slope * (x * ca + y * sa),
                                        weights))
    return worst


def bowl_error(p: Placement, px: float, py: float, slope: float = SLOPE,
               weights=None) -> float:
    """Quadratic bowl with the linear gradient's depth across the array."""
    rmax = half_extent(p, px, py)
    depth = slope * rmax
    return ratio_errors(p, px, py, lambda x, y: depth * (x * x + y * y) / rmax ** 2, weights)


def correlation(p: Placement, px: float, py: float, rho_u: float = RHO_U,
                weights=None) -> tuple[float, float]:
    """(min, mean) of rho_ij over all capacitor pairs."""
    parts = _parts(p, px, py, weights)
    if len(p.specs) < 2:
        return 1.0, 1.0
    cap = np.array([q[0] for q in parts])
    xy = np.array([(q[1] / px, q[2] / py) for q in parts])
    w = np.array([q[3] for q in parts])
    d = np.sqrt(((xy[:, None, :] - xy[None, :, :]) ** 2).sum(-1))
    rho = rho_u ** d * np.outer(w, w)
    n = len(p.specs)
    onehot = np.zeros((len(parts), n))
    onehot[np.arange(len(parts)), cap] = 1.0
    s = onehot.T @ rho @ onehot
    r = s / np.sqrt(np.outer(np.diag(s), np.diag(s)))
    iu = np.triu_indices(n, 1)
    return float(r[iu].min()), float(r[iu].mean())


@dataclass(frozen=True)
class Figures:
    """The three quality figures of a placement: linear and bowl error (worst pair, %),
    worst pairwise correlation coefficient."""
    method: str
    linear: float
    bowl: float
    rho_min: float
    rho_mean: float

    def no_worse_than(self, other: "Figures", bowl_floor: float = 0.0) -> list[str]:
        """Figures on which this placement is worse than `other`; the bowl counts only
        where `other` is above bowl_floor (what the paper's rules allow, bowl_bound)."""
        eps = 1e-9
        out = []
        if self.linear > other.linear + eps:
            out.append("linear")
        if self.bowl > other.bowl + eps and other.bowl + eps >= bowl_floor:
            out.append("bowl")
        if self.rho_min < other.rho_min - eps:
            out.append("rho")
        return out


def figures(p: Placement, px: float, py: float, weights=None) -> Figures:
    rmin, rmean = correlation(p, px, py, weights=weights)
    return Figures(p.method, linear_error(p, px, py, weights=weights),
                   bowl_error(p, px, py, weights=weights), rmin, rmean)


def bowl_bound(p: Placement, px: float, py: float, slope: float = SLOPE, weights=None) -> float:
    """A lower bound (%) on the bowl error of any placement of the same parts in the same
    array that keeps the paper's centroid rules: non-unit parts and a capacitor's single
    unit stay where the placement put them (nearest the centre), two units form one
    point-mirrored pair. The other ("free") capacitors' aggregate mean r^2 lies between
    that of the innermost and that of the outermost free slots, and one free capacitor is
    at or above the aggregate, one at or below it; so a constrained capacitor whose every
    admissible mean r^2 lies outside that range has at least the error to its edge."""
    rmax = half_extent(p, px, py)
    depth = slope * rmax
    pos = {(r, c): ((c - (p.cols - 1) / 2) * px, (r - (p.rows - 1) / 2) * py)
           for r in range(p.rows) for c in range(p.cols)}
    r2 = {s: x * x + y * y for s, (x, y) in pos.items()}
    # parts that stay: non-unit dominos (their owners keep them)
    fixed_r2 = {s.index: 0.0 for s in p.specs}
    fixed_w = {s.index: 0.0 for s in p.specs}
    taken = set()
    for part in p.parts:
        if part.kind == "nonunit":
            x, y = p.position(part)
            w = weights.get(part.weight, part.weight) if weights else part.weight
            fixed_r2[part.cap] += w * ((x * px) ** 2 + (y * py) ** 2)
            fixed_w[part.cap] += w
            taken.update(part.slots)
    small, pairs, free = {}, [], []
    for s in p.specs:
        fr2, fw = fixed_r2[s.index], fixed_w[s.index]
        if s.units <= 1:            # no partner to move with: where the placement put it
            own = [(q.row, q.col) for q in p.parts if q.cap == s.index and q.kind == "unit"]
            taken.update(own)
            small[s.index] = (fr2 + sum(r2[k] for k in own)) / (fw + len(own))
        elif s.units == 2:          # one point-mirrored pair (equal r^2), anywhere
            pairs.append(s)
        else:
            free.append(s)
    if len(small) + len(pairs) == 0 or not free:
        return 0.0
    mirrored = sorted({tuple(sorted((k, (p.rows - 1 - k[0], p.cols - 1 - k[1])))) for k in pos
                       if k not in taken and pos[k] != (0.0, 0.0)})
    mirrored = [m for m in mirrored if m[0] != m[1] and m[1] not in taken]
    w_free = sum(s.units + fixed_w[s.index] for s in free)
    base = sum(fixed_r2[s.index] for s in free)
    units = sum(s.units for s in free)

    def err(u, v):
        a, b = depth * u / rmax ** 2, depth * v / rmax ** 2
        return abs((1 + a) / (1 + b) - 1) * 100

    def worst_for(choice) -> float:
        used = set(taken).union(*choice) if choice else set(taken)
        vals = list(small.values()) + [(fixed_r2[s.index] + 2 * r2[m[0]]) / (fixed_w[s.index] + 2)
                                       for s, m in zip(pairs, choice)]
        slots = sorted(r2[k] for k in pos if k not in used)
        if units > len(slots):
            return math.inf
        lo = (base + sum(slots[:units])) / w_free
        hi = (base + sum(slots[len(slots) - units:])) / w_free
        w = max((err(u, v) for u in vals for v in vals), default=0.0)
        for v in vals:
            if v < lo:
                w = max(w, err(v, lo))
            elif v > hi:
                w = max(w, err(v, hi))
        return w

    # every disjoint choice of pairs for the two-unit capacitors (at most two of them
    # jointly; more are taken one at a time, which still bounds from below)
    joint, alone = pairs[:2], pairs[2:]
    best = math.inf
    for choice in itertools.product(mirrored, repeat=len(joint)):
        if len(set(choice)) == len(choice) and not (len(choice) == 2 and set(choice[0]) & set(choice[1])):
            best = min(best, worst_for(list(choice)))
    bound = 0.0 if best == math.inf else best
    for s in alone:
        bound = max(bound, min((err((fixed_r2[s.index] + 2 * r2[m[0]]) / (fixed_w[s.index] + 2),
                                    v) for m in mirrored for v in small.values()), default=0.0))
    return bound
