"""Run the phase detector's benches over a set of corners and reduce them to spec metrics.

Results are plain JSON (build/bbpd/results_<form>.json): the spec check and the datasheet
read measured numbers only.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from ...errors import DrillError
from ...files import build_dir, write_atomic
from ...sim.ngspice import Corner, run_many
from ..ctle import design as ctle_design
from . import benches, design, mc

SHORT_CORNERS = (benches.TYPICAL, *benches.EXTREMES)
MC_CORNERS_SHORT = (benches.TYPICAL,)
MC_CORNERS_FULL = SHORT_CORNERS
LOCK_STEPS = {"short": 3, "full": 4}     # within a grid step: 0.019 and 0.008 UI
LATCH_STEPS = {"short": 8, "full": 10}   # 0.6 and 0.16 ps


def forms(p: dict, form: str) -> dict:
    """Pattern length, phase grid and data amplitudes of each form."""
    b = p["bench"]
    if form not in ("short", "full"):
        raise DrillError(f"bench form must be short or full, got {form!r}")
    nominal = b["data_swing_vppd"] / 2
    if form == "short":
        return {"nbits": b["prbs_bits_short"], "phases": np.linspace(-0.3, 0.3, b["phases_short"]),
                "amps": [nominal, 0.02, 0.01, 0.005]}
    return {"nbits": b["prbs_bits_full"] + b["warmup_bits"], "phases": np.linspace(-0.4, 0.4, b["phases_full"]),
            "amps": [nominal, 0.02, 0.01, 0.005]}


# ---------------------------------------------------------------- reductions
def pd_reversal(phi, pd) -> float:
    """How far the characteristic is from monotonic (rising) through its lock point: the
    largest fall between neighbouring phases as a fraction of its range; 1.0 when it does
    not change sign exactly once."""
    pd = np.asarray(pd, float)
    if not np.all(np.isfinite(pd)) or len(pd) < 3:
        return 1.0
    span = pd.max() - pd.min()
    signs = np.sign(pd[np.abs(pd) > 0.02 * span]) if span > 0 else np.array([])
    if span <= 0 or np.count_nonzero(np.diff(signs)) != 1 or signs[0] > 0:
        return 1.0
    return float(max(0.0, np.max(pd[:-1] - pd[1:])) / span)


def decisions(p: dict, t: np.ndarray, vq: np.ndarray, bits: list[int]) -> tuple[int, float]:
    """(errors, smallest |qp - qn|) over the decided bits: q holds bit k from the rising edge
    at its centre for one UI; it is read 0.75 UI after that edge."""
    b, ui = p["bench"], design.ui(p)
    ks = np.arange(b["warmup_bits"], len(bits) - 1)
    t_read = ks * ui + b["data_rise_ui"] * ui / 2 + ui / 2 + 0.75 * ui
    v = np.interp(t_read, t, vq)
    want = np.where(np.array(bits)[ks] > 0, 1.0, -1.0)
    return int(np.sum(np.sign(v) != want)), float(np.min(np.abs(v)))


def sensitivity(amps, errors) -> float:
    """Smallest amplitude decided without error, every larger one also error-free."""
    best = math.inf
    for a, e in sorted(zip(amps, errors), reverse=True):
        if e:
            break
        best = a
    return best


# ---------------------------------------------------------------- runs
def run_corners(p: dict, corners, form: str, jitter_corners=None, progress: bool = True,
                dut: str | None = None) -> dict:
    f = forms(p, form)
    jit = p["bench"]["jitter_ui_rms"]
    jitter_corners = list(corners if jitter_corners is None else jitter_corners)
    jobs, keys = [], []
    for c in corners:
        jobs.append(benches.pd_job(p, c, f["phases"], f["nbits"], lock_steps=LOCK_STEPS[form], dut=dut))
        keys.append((c.name, "pd"))
        if c in jitter_corners:
            jobs.append(benches.pd_job(p, c, f["phases"], f["nbits"], jitter_ui=jit,
                                       lock_steps=LOCK_STEPS[form], dut=dut))
            keys.append((c.name, "pd_jitter"))
        jobs.append(benches.data_job(p, c, f["amps"], f["nbits"], dut=dut))
        keys.append((c.name, "data"))
        jobs.append(benches.latch_job(p, c, steps=LATCH_STEPS[form], dut=dut))
        keys.append((c.name, "latch"))
    res = dict(zip(keys, run_many(jobs, progress=progress, label="bbpd corners")))
    _, bits = benches.prbs_pattern(p, f["nbits"])
    out = {}
    for c in corners:
        entry = {}
        for kind in ("pd", "pd_jitter"):
            if (c.name, kind) in res:
                pd = benches.parse_pd(res[(c.name, kind)], f["phases"])
                pd["phi_ui"] = [float(x) for x in pd["phi_ui"]]
                entry[kind] = pd
        m = entry["metrics"] = {}
        apply_latch(p, entry, benches.parse_latch(p, res[(c.name, "latch")], LATCH_STEPS[form]))
        pds = [entry[k] for k in ("pd", "pd_jitter") if k in entry]
        m["pd_reversal_max"] = max(pd_reversal(d["phi_ui"], d["pd_v"]) for d in pds)
        m["current_max_a"] = max(d["idd_a"] for d in pds)
        dres = res[(c.name, "data")]
        errs, swings = [], []
        for k, a in enumerate(f["amps"]):
            t, vq = benches.read_q(dres, k)
            e, s = decisions(p, t, vq, bits)
            errs.append(e)
            swings.append(s)
        entry["data"] = {"amps_v": f["amps"], "errors": errs, "q_min_v": swings}
        m["data_errors"] = errs[0]
        m["q_swing_min_v"] = swings[0]
        m["sensitivity_mv"] = sensitivity(f["amps"], errs) * 1e3
        out[c.name] = entry
    return out


def apply_latch(p: dict, entry: dict, latch: dict) -> None:
    """A corner's latch-bench figures, and the lock errors judged against its aperture."""
    ui = design.ui(p)
    entry["latch"], entry["aperture_ui"] = latch, latch["aperture_s"] / ui
    m = entry["metrics"]
    m["tau_ps"] = latch["tau_s"] * 1e12
    m["meta_window_ui"] = latch["meta_window_s"] / ui
    for kind in ("pd", "pd_jitter"):
        if kind in entry:
            entry[kind]["lock_err_ui"] = entry[kind]["lock_ui"] - entry["aperture_ui"]
    m["lock_err_max_ui"] = max(abs(entry[k]["lock_err_ui"]) for k in ("pd", "pd_jitter") if k in entry)


def refresh_latch(res: dict, progress: bool = True) -> dict:
    """Re-run only the latch bench at every corner of saved results (after a change to that
    bench alone) and update what depends on it: tau, window, aperture, lock errors, the lock
    point at 3 sigma. The other benches' figures stay as measured."""
    p, form = res["params"], res["form"]
    corners = [corner_from_name(n) for n in res["corners"]]
    runs = run_many([benches.latch_job(p, c, steps=LATCH_STEPS[form]) for c in corners],
                    progress=progress, label="bbpd latch")
    for c, r in zip(corners, runs):
        apply_latch(p, res["corners"][c.name], benches.parse_latch(p, r, LATCH_STEPS[form]))
    for name, m in res["mc"].items():
        m["lock_3sigma_ui"] = res["corners"][name]["metrics"]["lock_err_max_ui"] + 3 * m["lock_sigma_ui"]
    res["latch_refreshed"] = True
    return res


def corner_from_name(name: str) -> Corner:
    mos, r, cap, t = name.split("_")[:4]
    return Corner(mos, r, cap, float(t.rstrip("C").replace("m", "-")))


def run_mc_corners(p: dict, n: int, seed: int, corners, nominal: dict, progress=True,
                   dut: str | None = None) -> dict:
    """Offsets per corner and the lock point at 3 sigma: |nominal lock error| + 3 sigma."""
    out = {}
    for c in corners:
        r = mc.run_mc(p, n, seed, c, progress=progress, dut=dut)
        m = r.metrics()
        m["lock_3sigma_ui"] = nominal[c.name]["metrics"]["lock_err_max_ui"] + 3 * r.lock_sigma_ui
        out[c.name] = m
    return out


def collect(p: dict, form: str, mc_n: int, seed: int = 1, corners=None, progress: bool = True,
            dut: str | None = None, mc_dut: str | None = None) -> dict:
    """Everything the spec check and the datasheet need, measured (on `dut`, None: the
    schematic; the Monte Carlo on `mc_dut` when given, e.g. an extracted view without its
    capacitors)."""
    forms(p, form)
    t0 = time.time()
    full = form == "full"
    corners = list(corners or (benches.all_corners(p) if full else SHORT_CORNERS))
    jitter = corners if full else [benches.TYPICAL]
    cres = run_corners(p, corners, form, jitter_corners=jitter, progress=progress, dut=dut)
    mc_corners = [c for c in (MC_CORNERS_FULL if full else MC_CORNERS_SHORT) if c.name in cres]
    return {"form": form, "params": p, "corners": cres,
            "mc": run_mc_corners(p, mc_n, seed, mc_corners, cres, progress=progress,
                                 dut=mc_dut if mc_dut is not None else dut),
            "area_est_mm2": area_estimate_mm2(p), "area_breakdown_um2": area_breakdown_um2(p),
            "seconds": time.time() - t0}


# ---------------------------------------------------------------- area estimate
def area_breakdown_um2(p: dict) -> dict[str, float]:
    """Device footprints (the CTLE's footprint model, ctle/design.py), per part."""
    mos, res = ctle_design.mos_area, ctle_design.res_area
    latch = lambda tr, cx, tl, rl: (2 * mos(tr) + 2 * mos(cx) + 2 * mos(p["clock"]) + mos(tl)
                                    + 2 * res(rl))
    return {"samplers (2 latches)": 2 * latch(p["sampler_track"], p["sampler_cross"],
                                             p["sampler_tail"], p["sampler_load"]),
            "latches (6)": 6 * latch(p["track"], p["cross"], p["tail"], p["load"]),
            "xors (2)": 2 * (2 * mos(p["xor_bottom"]) + 4 * mos(p["xor_top"]) + mos(p["tail"])
                             + 2 * res(p["load"])),
            "bias and level shift": mos(p["ref"]) + res(p["shift"])}


def area_estimate_mm2(p: dict) -> float:
    return sum(area_breakdown_um2(p).values()) * ctle_design.ROUTING_FACTOR * 1e-6


def results_path(form: str) -> Path:
    return build_dir() / "bbpd" / f"results_{form}.json"


def save(results: dict, path: Path | None = None) -> Path:
    path = path or results_path(results["form"])
    return write_atomic(path, json.dumps(results, indent=0, default=float))


def load_results(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read BBPD results {path}: {e}") from None
