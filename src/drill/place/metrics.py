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

import numpy as np

from .placement import Placement

SLOPE = 0.01 / 100.0        # 1 % per 100 um
RHO_U = 0.9                 # unit correlation per slot pitch
DIRECTIONS = 36


def _parts(p: Placement, px: float, py: float):
    """(cap, x_um, y_um, weight) of every capacitor part, from the array centre."""
    out = []
    for part in p.parts:
        if part.cap < 0:
            continue
        x, y = p.position(part)
        out.append((part.cap, x * px, y * py, part.weight))
    return out


def ratio_errors(p: Placement, px: float, py: float, g) -> float:
    """Worst pairwise Error% with unit capacitance scaled by (1 + g(x, y))."""
    ideal = {s.index: s.ratio for s in p.specs}
    c = {i: 0.0 for i in ideal}
    for cap, x, y, w in _parts(p, px, py):
        c[cap] += w * (1.0 + g(x, y))
    worst = 0.0
    for i, j in itertools.combinations(ideal, 2):
        err = (c[i] / c[j]) / (ideal[i] / ideal[j]) - 1.0
        worst = max(worst, abs(err) * 100)
    return worst


def half_extent(p: Placement, px: float, py: float) -> float:
    """Distance from the centre to the farthest slot centre (um)."""
    return float(np.hypot((p.cols - 1) / 2 * px, (p.rows - 1) / 2 * py))


def linear_error(p: Placement, px: float, py: float, slope: float = SLOPE) -> float:
    worst = 0.0
    for k in range(DIRECTIONS):
        a = np.pi * k / DIRECTIONS
        ca, sa = np.cos(a), np.sin(a)
        worst = max(worst, ratio_errors(p, px, py, lambda x, y: slope * (x * ca + y * sa)))
    return worst


def bowl_error(p: Placement, px: float, py: float, slope: float = SLOPE) -> float:
    """Quadratic bowl with the linear gradient's depth across the array."""
    rmax = half_extent(p, px, py)
    depth = slope * rmax
    return ratio_errors(p, px, py, lambda x, y: depth * (x * x + y * y) / rmax ** 2)


def correlation(p: Placement, px: float, py: float, rho_u: float = RHO_U) -> tuple[float, float]:
    """(min, mean) of rho_ij over all capacitor pairs."""
    parts = _parts(p, px, py)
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
