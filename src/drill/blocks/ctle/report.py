"""Run the CTLE benches over a set of corners and reduce them to the spec metrics.

Results are plain JSON (build/ctle/results_<form>.json) so the spec check and the
datasheet read measured numbers only.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from ...errors import DrillError
from ...files import build_dir, write_atomic
from ...sim.ngspice import Corner, run_many
from . import benches, design, eye, mc

PEAK = list(design.PEAK_CODES)
GAIN = list(design.GAIN_CODES)
PEAKING_FOR_FPEAK_DB = 1.0   # peak frequency is checked where the code really peaks

# CI's short form: typical and the extremes that bound the rows (found by the full sweep:
# slow/hot/high-R for headroom, fast/hot/high-R-high-C for the peak frequency,
# fast/hot/high-R-low-C for peaking, fast/cold/low-R for current)
SHORT_CORNERS = (benches.TYPICAL, Corner("ss", "wcs", "wcs", 125.0),
                 Corner("ff", "wcs", "wcs", 125.0), Corner("ff", "wcs", "bcs", 125.0),
                 Corner("ff", "bcs", "bcs", -40.0))
MC_CORNERS = (benches.TYPICAL, Corner("ss", "wcs", "wcs", 125.0), Corner("ff", "bcs", "bcs", -40.0))


def corner_from_name(name: str) -> Corner:
    mos, res, cap, t = name.split("_")[:4]
    return Corner(mos, res, cap, float(t.rstrip("C").replace("m", "-")))


def ac_metrics(ac: dict[str, dict]) -> dict[str, float]:
    """Spec metrics of one corner from its AC points keyed 'code_gain'."""
    pt = {tuple(map(int, k.split("_"))): v for k, v in ac.items()}
    peaking = {k: v["pk"] - v["dc"] for k, v in pt.items()}
    gains = sorted({g for _, g in pt})
    codes = sorted({c for c, _ in pt})
    m = {"peaking_top_min_db": min(peaking[(7, g)] for g in gains if (7, g) in pt),
         "dc_gain_top_db": pt[(7, design.DEFAULT_GAIN)]["dc"],
         "peak_gain_top_db": pt[(7, design.DEFAULT_GAIN)]["pk"]}
    f = [v["fpk"] for k, v in pt.items() if peaking[k] >= PEAKING_FOR_FPEAK_DB]
    m["f_peak_min_hz"] = min(f) if f else 0.0
    m["f_peak_top_hz"] = pt[(7, design.DEFAULT_GAIN)]["fpk"]
    steps = [peaking[(c + 1, g)] - peaking[(c, g)] for g in gains for c in codes
             if (c + 1, g) in pt and (c, g) in pt]
    if steps:
        m["peaking_step_min_db"] = min(steps)
    gsteps = [pt[(c, g + 1)]["dc"] - pt[(c, g)]["dc"] for c in codes for g in gains
              if (c, g + 1) in pt and (c, g) in pt]
    if gsteps:
        m["gain_step_min_db"] = min(gsteps)
    full = [g for g in gains if all((c, g) in pt for c in range(1, 8))]
    if full:
        m["bank_dnl_max_lsb"] = max(bank_dnl(pt, g) for g in full)
    return m


def bank_dnl(pt: dict, gain: int) -> float:
    """Largest code-step error of the bank in LSB: 1/f_zero is linear in the switched
    capacitance (f_zero = 1/(2 pi Rs/2 C)), so each step of 1/f_zero over CODE 1..7 should
    equal the straight-line slope."""
    x = np.arange(1, 8)
    inv = np.array([1.0 / pt[(c, gain)]["fz"] for c in x])
    if not np.all(np.isfinite(inv)):
        return float("inf")               # a code without a zero is a broken step
    slope = np.polyfit(x, inv, 1)[0]
    if slope <= 0:
        return float("inf")
    return float(np.max(np.abs(np.diff(inv) / slope - 1)))


def op_metrics(op: dict) -> dict[str, float]:
    hr = [v for k, v in op.items() if k.startswith("hr_") and k != "hr_swp4"]
    out = {"current_max_a": op["itot"]}
    if hr:
        out["headroom_min_v"] = min(hr)
    return out


# The extracted view's AC set: every peaking code at the gain codes that bound the peaking
# (0 and 7), and every gain code at the top peaking code (DC gain steps)
POST_POINTS = sorted({(c, g) for c in PEAK for g in (0, 7)} | {(7, g) for g in GAIN})


def run_corners(p: dict, corners, peak=PEAK, gain=GAIN, bode: bool = False,
                progress: bool = True, dut: str | None = None,
                points: list[tuple[int, int]] | None = None, tag: str | None = None,
                timeout: float = 600) -> dict[str, dict]:
    """AC and operating point per corner; `dut`: another view (the extracted one), `tag`
    its job names' suffix (default _pex), `timeout` the AC job's (s)."""
    jobs = []
    if tag is None:
        tag = "" if dut is None else "_pex"
    pts = points or benches.ac_points(peak, gain)
    for c in corners:
        jobs.append(benches.ac_job(p, c, peak, gain, bode=bode and c == benches.TYPICAL,
                                   tag=tag, dut=dut, points=pts, timeout=timeout))
        jobs += [benches.op_job(p, c, design.Codes(pk, 0), tag=f"_pk{pk}{tag}", dut=dut)
                 for pk in (0, 7)]
    res = run_many(jobs, progress=progress, label="ctle corners")
    out = {}
    for i, c in enumerate(corners):
        ac_res, op0, op7 = res[3 * i:3 * i + 3]
        ac = {f"{k[0]}_{k[1]}": {"dc": v.dc_db, "pk": v.peak_db, "fpk": v.f_peak,
                                 "fz": ac_res.get(f"fz_{k[0]}_{k[1]}", float("nan"))}
              for k, v in benches.parse_ac(ac_res, peak, gain, pts).items()}
        ops = [dict(o) for o in (op0, op7)]
        om = [op_metrics(o) for o in ops]
        metrics = ac_metrics(ac)
        if all("headroom_min_v" in o for o in om):
            metrics["headroom_min_v"] = min(o["headroom_min_v"] for o in om)
        metrics["current_max_a"] = max(o["current_max_a"] for o in om)
        out[c.name] = {"ac": ac, "op": ops[1], "metrics": metrics}
        if bode and c == benches.TYPICAL:
            out[c.name]["bode"] = {f"{pk}": [a.tolist() for a in benches.read_bode(ac_res, pk, design.DEFAULT_GAIN)]
                                   for pk in peak}
    return out


def run_mc_corners(p: dict, n: int, seed: int, corners=MC_CORNERS, progress=True,
                   dut: str | None = None) -> dict:
    out = {}
    for c in corners:
        r = mc.run_mc(p, n, seed, c, progress=progress, dut=dut)
        out[c.name] = {"n": r.n, "seed": r.seed, "sigma_raw_mv": r.sigma_raw_mv,
                       "sigma_trim_mv": r.sigma_trim_mv, "trim_rail_hits": r.rail_hits,
                       "vos_raw_mv": r.vos_raw_mv, "vos_trim_mv": r.vos_trim_mv, "codes": r.codes}
    return out


def run_eyes(p: dict, codes=(0, 7), full: bool = False, corner: Corner = benches.TYPICAL,
             keep_waves: bool = False, dut: str | None = None) -> dict:
    jobs, bits = [], []
    for c in codes:
        j, b = eye.eye_job(p, corner, c, full=full, dut=dut, tag="" if dut is None else "_pex")
        jobs.append(j)
        bits.append(b)
    res = run_many(jobs, label="ctle eye")
    out = {}
    for c, r, b in zip(codes, res, bits):
        without, with_ = eye.eyes(p, r, b)
        out[str(c)] = {"without": vars(without), "with": vars(with_)}
        if keep_waves:
            t, vout, vin = eye.read_eye(r)
            out[str(c)]["wave"] = {"t": t.tolist(), "vout": vout.tolist(), "vin": vin.tolist(),
                                   "delay_with": with_.delay_s, "delay_without": without.delay_s}
    return out


def run_psrr(p: dict, corners, samples: int, seed: int, peak=PEAK, dut: str | None = None) -> dict:
    tag = "" if dut is None else "_pex"
    res = run_many([benches.psrr_job(p, c, peak, seed, samples, tag=tag, dut=dut) for c in corners],
                   label="ctle psrr")
    return {c.name: {str(k): v for k, v in benches.parse_psrr(r, peak).items()}
            for c, r in zip(corners, res)}


def collect(p: dict, form: str, mc_n: int, seed: int = 1, corners=None,
            progress: bool = True) -> dict:
    """Everything the spec check and the datasheet need, measured."""
    if form not in ("short", "full"):
        raise DrillError(f"bench form must be short or full, got {form!r}")
    t0 = time.time()
    corners = list(corners or (SHORT_CORNERS if form == "short" else benches.all_corners()))
    full = form == "full"
    return {
        "form": form,
        "params": p,
        "corners": run_corners(p, corners, bode=full, progress=progress),
        "mc": run_mc_corners(p, mc_n, seed, progress=progress),
        "eye": run_eyes(p, codes=(0, 3, 5, 7) if full else (7,), full=full, keep_waves=full),
        "psrr": run_psrr(p, [benches.TYPICAL] + ([Corner("ss", "wcs", "wcs", 125.0)] if full else []),
                         samples=8 if full else 2, seed=seed, peak=PEAK if full else (0, 7)),
        "area_est_mm2": design.area_estimate_mm2(p),
        "area_breakdown_um2": design.area_breakdown_um2(p),
        "seconds": time.time() - t0,
    }


def results_path(form: str) -> Path:
    return build_dir() / "ctle" / f"results_{form}.json"


def save(results: dict, path: Path | None = None) -> Path:
    path = path or results_path(results["form"])
    return write_atomic(path, json.dumps(results, indent=0))


def load_results(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read CTLE results {path}: {e}") from None
