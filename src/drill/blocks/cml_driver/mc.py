"""Mismatch Monte Carlo (kit _mismatch sections, fixed seed) of the CML driver: supply
current and back-termination (operating point and AC), and, from one transient of a run
pattern followed by a 1010 clock pattern, the far-end differential offset and the
duty-cycle distortion. Samples run in chunks in parallel; sample k uses seed + k.
"""
from __future__ import annotations

import numpy as np

from ...sim.ngspice import Corner, Job, chunks, mc_loop, run_many
from . import benches

TOGGLES = 12


def pattern(p: dict) -> tuple[list[int], int, int]:
    """(bits, first run bit, first toggle bit)."""
    bits, first = benches.run_pattern(p)
    return bits + [1, 0] * (TOGGLES // 2), first, len(bits)


def _job(p: dict, corner: Corner, code: int, seed: int, first: int, n: int) -> Job:
    bits, _, _ = pattern(p)
    t_end = (len(bits) + 3) * benches.ui(p) + 2 * p["bench"]["line_td_s"]
    extra = "Iztp vdd outp dc 0 ac 0\nIztn vdd outn dc 0 ac 0\n"
    per = ["op", "let itot = -i(vdd)", 'echo "@@ itot[$&idx] $&itot"',
           # AC into the outputs: the lines are in place, so the far-end 50 ohm is in parallel
           *benches.zout_lines(), 'echo "@@ zp[$&idx] $&zp"', 'echo "@@ zn[$&idx] $&zn"',
           f"tran {benches.ui(p) / 25:g} {t_end:g}", "let vfar = v(farp)-v(farn)",
           "set fn = mc{$&idx}.txt", "wrdata $fn vfar", "destroy all"]
    text = (benches.bench(p, code, bits + [0, 0, 0], extra=extra) + ".save v(farp) v(farn) v(outp) v(outn) i(vdd)\n"
            + benches.CONTROL + "\nset wr_singlescale\n" + mc_loop(n, seed, "\n".join(per), first) + ".endc\n")
    mm = Corner(corner.mos, corner.res, corner.cap, corner.temp, mismatch=True)
    return Job(f"drv_mc_{corner.name}_s{seed}_{first}", text, mm, timeout=3600)


def offset_dcd(p: dict, t: np.ndarray, v: np.ndarray) -> tuple[float, float]:
    """Offset: mean of the settled high and low far-end levels (V). DCD: half the difference
    of the mean high and low pulse widths of the 1010 section (s)."""
    bits, first, tog = pattern(p)
    ui = benches.ui(p)
    cent = benches.bit_centres(p, t, v, bits, first)
    n = p["bench"]["run_bits"]
    runs = list(range(first, tog, n))
    hi = np.mean([cent[r + n - 1] for r in runs if bits[r]])
    lo = np.mean([cent[r + n - 1] for r in runs if not bits[r]])
    off = (hi + lo) / 2
    # crossings of the level midway between the two, inside the toggle section
    from ..ctle.eye import measure_eye
    d = measure_eye(t, v, bits, ui, first).delay_s
    sel = (t > tog * ui + d + ui / 2) & (t < (len(bits) - 0.5) * ui + d)
    tt, vv = t[sel], v[sel] - off
    idx = np.nonzero(np.sign(vv[1:]) != np.sign(vv[:-1]))[0]
    xs = tt[idx] - vv[idx] * (tt[idx + 1] - tt[idx]) / (vv[idx + 1] - vv[idx])
    rising = vv[idx + 1] > vv[idx]
    widths = np.diff(xs)
    high = widths[rising[:-1]]           # from a rising crossing to the next falling one
    low = widths[~rising[:-1]]
    if len(high) == 0 or len(low) == 0:
        return float(off), float("nan")
    return float(off), float(abs(high.mean() - low.mean()) / 2)


def run_mc(p: dict, n: int, seed: int, corner: Corner = benches.TYPICAL, code: int = 0,
           progress: bool = True, parts: int | None = None) -> dict:
    jobs = [_job(p, corner, code, seed, first, k) for first, k in chunks(n, parts)]
    res = run_many(jobs, progress=progress, label="driver mc")
    itot, zp, zn, off, dcd = [], [], [], [], []
    for (first, k), r in zip(chunks(n, parts), res):
        itot += r.vector("itot")
        zp += r.vector("zp")
        zn += r.vector("zn")
        for i in range(first, first + k):
            data = benches.uniform(np.loadtxt(r.folder / f"mc{i}.txt"), points_per_ui=25)
            o, d = offset_dcd(p, data[:, 0], data[:, 1])
            off.append(o)
            dcd.append(d)
    rfar = p["bench"]["rterm_ohm"]
    # the AC sees the back-termination in parallel with the line's 50 ohm: take it out
    rbt = [1 / (1 / z - 1 / rfar) for z in zp + zn]
    ui = benches.ui(p)
    return {"n": n, "seed": seed, "code": code, "itot_a": itot, "rbt_ohm": rbt,
            "offset_v": off, "dcd_s": dcd,
            "current_mc_max_a": max(itot), "rbt_mc_min_ohm": min(rbt), "rbt_mc_max_ohm": max(rbt),
            "offset_sigma_mv": float(np.sqrt(np.mean(np.square(off))) * 1e3),
            "dcd_max_ui": float(np.nanmax(dcd) / ui) if not np.all(np.isnan(dcd)) else float("nan")}
