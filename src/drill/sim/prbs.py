"""NRZ stimulus shared by the blocks' benches: PRBS7 bits and their ngspice PWL text."""
from __future__ import annotations


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """x^7 + x^6 + 1 maximal-length sequence (period 127)."""
    state, out = seed & 0x7F, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def nrz_pwl(bits: list[int], ui: float, rise: float, amp: float, jitter=None) -> str:
    """PWL points (time value ...) of +-amp NRZ with linear edges of `rise` seconds.
    `jitter`, if given, holds one time offset per bit boundary (seconds), added to each edge."""
    pts, prev = [(0.0, -amp if bits[0] == 0 else amp)], None
    for k, b in enumerate(bits):
        v = amp if b else -amp
        if prev is not None and v != prev:
            t = k * ui + (jitter[k] if jitter is not None else 0.0)
            pts.append((t, prev))
            pts.append((t + rise, v))
        prev = v
    pts.append((len(bits) * ui, prev))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
