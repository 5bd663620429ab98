"""Refinement of a common-centroid placement under curved gradients (pure: no I/O, no kit).

The paper's placement (common_centroid.py) zeroes the error of a linear gradient: every
capacitor's centroid sits at the array centre. Under a bowl (capacitance growing with r^2)
the error between two capacitors is set by the difference of their mean r^2, which the
paper does not control; under spatially correlated variation the figure is the worst
pairwise correlation coefficient (metrics.correlation).

Moves keep every centroid exactly: two slots of one owner (a capacitor, or the filler
dummies) are exchanged with two slots of another owner whose positions have the same sum
(doubled integer coordinates), so both moments are unchanged. In small arrays every
same-owner pair is a candidate; in large ones the pairs mirrored about the centre or an
axis, a fixed-seed sample of the swaps each round. A move is taken only if the bowl
figure (spread of the capacitors' mean r^2) does not grow and the worst correlation stays
at least that of the paper's placement; the best move is taken each round. Small arrays
then get a few random kicks (fixed seed), each followed by the descent, and keep the best.
Non-unit parts never move, and a single unit has no partner to move with (the paper's rules
place both).
"""
from __future__ import annotations

import functools

import numpy as np
from scipy.signal import fftconvolve

from .metrics import RHO_U

MAX_ROUNDS = 40          # moves per descent: bounds the refinement's share of place()
KICKS = 8                # restarts in small arrays
ALL_PAIRS = 100          # movable slots up to which every same-owner pair is a candidate
MAX_CANDIDATES = 2000   # swaps evaluated per round (a fixed-seed sample beyond that)
TOL = 1e-12


class _State:
    """Owners of all parts, with the sums the figures need, updated move by move."""

    def __init__(self, X, Y, owner, weight, movable, ncaps, aspect):
        self.X, self.Y = X, Y                  # doubled coordinates of every part
        self.owner = owner.copy()              # capacitor index, or ncaps for the dummies
        self.w = weight.copy()                 # capacitance in units (0 for a dummy)
        self.movable = movable
        self.n = ncaps
        self.rng = np.random.default_rng(1)
        self.r2 = (X * aspect) ** 2 + Y.astype(float) ** 2
        # unit correlation rho_u^distance (slot pitches), one table over lattice offsets
        self.x0, self.y0 = int(X.min()), int(Y.min())
        nx, ny = int(X.max()) - self.x0 + 1, int(Y.max()) - self.y0 + 1
        self.table = RHO_U ** np.hypot(*np.meshgrid(np.arange(nx) / 2.0, np.arange(ny) / 2.0,
                                                    indexing="ij"))
        self._full()
        self.partners = self._partners()

    def k(self, i, j):
        """Correlation kernel between parts i and j (arrays of indices)."""
        return self.table[np.abs(self.X[i] - self.X[j]), np.abs(self.Y[i] - self.Y[j])]

    def _full(self):
        """K H by convolution of each owner's weights on the doubled lattice."""
        H = np.zeros((len(self.X), self.n + 1))
        H[np.arange(len(self.X)), self.owner] = self.w
        nx, ny = self.table.shape
        grid = np.zeros((self.n + 1, nx, ny))
        ix, iy = self.X - self.x0, self.Y - self.y0
        np.add.at(grid, (self.owner, ix, iy), self.w)
        kern = np.zeros((2 * nx - 1, 2 * ny - 1))
        kern[nx - 1:, ny - 1:] = self.table
        kern[:nx, ny - 1:] = self.table[::-1]
        kern[nx - 1:, :ny] = self.table[:, ::-1]
        kern[:nx, :ny] = self.table[::-1, ::-1]
        conv = fftconvolve(grid, kern[None], mode="same", axes=(1, 2))
        self.KH = conv[:, ix, iy].T
        self.S = H.T @ self.KH
        self.W = H.sum(0)
        self.M2 = H.T @ self.r2                # sum of w r^2 per owner

    def _partners(self):
        """Index of the slot mirrored about the centre, the y axis and the x axis."""
        at = {(int(x), int(y)): i for i, (x, y) in enumerate(zip(self.X, self.Y))
              if self.movable[i]}
        out = np.full((len(self.X), 3), -1)
        for (x, y), i in at.items():
            for k, m in enumerate(((-x, -y), (-x, y), (x, -y))):
                out[i, k] = at.get(m, -1)
        return out

    # ---------------------------------------------------------------- figures
    def spread(self, M2=None):
        M2 = self.M2 if M2 is None else M2
        m = M2[..., :self.n] / self.W[:self.n]
        return m.max(-1) - m.min(-1)

    def rho_min(self, S=None):
        S = (self.S if S is None else S)[..., :self.n, :self.n]
        d = np.sqrt(np.diagonal(S, axis1=-2, axis2=-1))
        r = S / (d[..., :, None] * d[..., None, :])
        iu = np.triu_indices(self.n, 1)
        return r[..., iu[0], iu[1]].min(-1)

    # ---------------------------------------------------------------- moves
    def deltas(self, P, Q):
        """For swaps of slot pairs P (owner a) and Q (owner b): owners, weights moved,
        d.KH per owner, d.K.d and the change of sum r^2 (d = 1_Q - 1_P)."""
        a, b = self.owner[P[:, 0]], self.owner[Q[:, 0]]
        wa = np.where(a == self.n, 0.0, 1.0)
        wb = np.where(b == self.n, 0.0, 1.0)
        kh, k = self.KH, self.k
        p0, p1, q0, q1 = P[:, 0], P[:, 1], Q[:, 0], Q[:, 1]
        dq = kh[q0] + kh[q1] - kh[p0] - kh[p1]
        dkd = (4 + 2 * k(q0, q1) + 2 * k(p0, p1)
               - 2 * (k(p0, q0) + k(p0, q1) + k(p1, q0) + k(p1, q1)))
        e = np.zeros((len(P), self.n + 1))
        e[np.arange(len(P)), a] += wa
        e[np.arange(len(P)), b] -= wb
        dr2 = self.r2[Q[:, 0]] + self.r2[Q[:, 1]] - self.r2[P[:, 0]] - self.r2[P[:, 1]]
        return e, dq, dkd, dr2

    def evaluate(self, P, Q):
        """Spread and worst correlation after each candidate swap. With H' = H + d e^T
        (e = w_a e_a - w_b e_b): S' = S + e (d.KH) + (d.KH)^T e^T + (d.K.d) e e^T."""
        e, dq, dkd, dr2 = self.deltas(P, Q)
        S = self.S[None] + e[:, :, None] * dq[:, None, :] + dq[:, :, None] * e[:, None, :] \
            + dkd[:, None, None] * e[:, :, None] * e[:, None, :]
        M2 = self.M2[None] + e * dr2[:, None]
        return self.spread(M2), self.rho_min(S)

    def apply(self, p, q):
        P, Q = p[None], q[None]
        e, dq, dkd, dr2 = self.deltas(P, Q)
        e, dq, dkd, dr2 = e[0], dq[0], dkd[0], dr2[0]
        a, b = int(self.owner[p[0]]), int(self.owner[q[0]])
        every = np.arange(len(self.X))
        kd = self.k(every, q[0]) + self.k(every, q[1]) - self.k(every, p[0]) - self.k(every, p[1])
        self.S = self.S + np.outer(e, dq) + np.outer(dq, e) + dkd * np.outer(e, e)
        self.KH = self.KH + np.outer(kd, e)
        self.M2 = self.M2 + e * dr2
        wa, wb = self.w[p[0]], self.w[q[0]]
        self.owner[p], self.owner[q] = b, a
        self.w[p], self.w[q] = wb, wa

    def restore(self, owner, w):
        self.owner[:], self.w[:] = owner, w
        self._full()


# --------------------------------------------------------------------- candidates

def _tokens(st: _State):
    """Same-owner slot pairs (t, 2) and the key of their position sum."""
    mov = np.flatnonzero(st.movable)
    if len(mov) <= ALL_PAIRS:
        i, j = _pairs(len(mov))
        t = np.stack([mov[i], mov[j]], 1)
    else:
        i = np.repeat(mov, 3)
        j = st.partners[mov].ravel()
        t = np.stack([np.minimum(i, j), np.maximum(i, j)], 1)[(j >= 0) & (j != i)]
        t = np.unique(t, axis=0)
    t = t[st.owner[t[:, 0]] == st.owner[t[:, 1]]]
    span = 4 * (int(np.abs(st.Y).max()) + 1) + 1
    key = (st.X[t[:, 0]] + st.X[t[:, 1]]) * span + st.Y[t[:, 0]] + st.Y[t[:, 1]]
    return t, key


@functools.lru_cache(maxsize=None)
def _pairs(n: int):
    return np.triu_indices(n, 1)


def _candidates(st: _State):
    """Swaps of two tokens with the same position sum and different owners (a fixed-seed
    sample of MAX_CANDIDATES when there are more)."""
    t, key = _tokens(st)
    if len(t) < 2:
        return None, None
    order = np.argsort(key, kind="stable")
    t, key = t[order], key[order]
    starts = np.flatnonzero(np.r_[True, key[1:] != key[:-1]])
    sizes = np.diff(np.r_[starts, len(key)])
    starts, sizes = starts[sizes > 1], sizes[sizes > 1]
    total = int((sizes * (sizes - 1) // 2).sum())
    if total == 0:
        return None, None
    P, Q = [], []
    for a, n in zip(starts, sizes):
        if total <= MAX_CANDIDATES:
            i, j = _pairs(int(n))
        else:
            k = max(1, round(MAX_CANDIDATES * n * (n - 1) / 2 / total))
            i, j = st.rng.integers(0, n, k), st.rng.integers(0, n, k)
        P.append(t[a + i])
        Q.append(t[a + j])
    P, Q = np.concatenate(P), np.concatenate(Q)
    keep = st.owner[P[:, 0]] != st.owner[Q[:, 0]]
    if not keep.any():
        return None, None
    return P[keep], Q[keep]


# --------------------------------------------------------------------- search

def _descend(st: _State, spread0: float, rho0: float):
    for _ in range(MAX_ROUNDS):
        P, Q = _candidates(st)
        if P is None:
            return
        spread, rho = st.spread(), st.rho_min()
        s_new, r_new = st.evaluate(P, Q)
        ok = (s_new <= spread + TOL) & (r_new >= rho0 - TOL)
        gain = (spread - s_new) / max(spread0, TOL) + 1e-3 * (r_new - rho) / max(1 - rho0, TOL)
        gain = np.where(ok, gain, -np.inf)
        k = int(np.argmax(gain))
        if gain[k] <= 1e-9:
            return
        st.apply(P[k], Q[k])


def refine(X, Y, owner, weight, movable, ncaps: int, aspect: float = 1.0):
    """New owners for the parts (owner ncaps = dummy); see the module text."""
    if ncaps < 2:
        return np.asarray(owner)
    st = _State(np.asarray(X), np.asarray(Y), np.asarray(owner), np.asarray(weight, float),
                np.asarray(movable, bool), ncaps, aspect)
    spread0, rho0 = st.spread(), st.rho_min()

    def score():
        return st.spread() / max(spread0, TOL) + (1 - st.rho_min()) / max(1 - rho0, TOL)

    _descend(st, spread0, rho0)
    if np.count_nonzero(st.movable) <= ALL_PAIRS:
        best = (score(), st.owner.copy(), st.w.copy())
        for _ in range(KICKS):
            for _ in range(3):
                P, Q = _candidates(st)
                if P is None:
                    break
                k = int(st.rng.integers(len(P)))
                st.apply(P[k], Q[k])
            _descend(st, spread0, rho0)
            if st.rho_min() >= rho0 - TOL and score() < best[0]:
                best = (score(), st.owner.copy(), st.w.copy())
        st.restore(best[1], best[2])
    return st.owner
