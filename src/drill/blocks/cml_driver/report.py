"""Run the CML driver's benches over a set of corners and reduce them to the spec metrics.

Results are plain JSON (build/cml_driver/results_<form>.json): the spec check and the
datasheet read measured numbers only.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from ...errors import DrillError
from ...files import build_dir, write_atomic
from ...sim.ngspice import run_many
from . import benches, design, eye, mc

SHORT_CORNERS = (benches.TYPICAL,) + benches.EXTREMES
MC_CORNERS = SHORT_CORNERS
MC_CODE = 7                       # the largest current and both taps switching
EYE_CODES_SHORT = (0, 3, 5, 7)
LINK_PEAKS_SHORT = (0, 7)
OUTPUT_STAGE = {"mtail", "ptail0", "ptail1", "ptail2", *benches.OUT_PAIR}


def corner_metrics(per_code: dict[int, dict], term: dict) -> dict[str, float]:
    de = [per_code[c]["de_db"] for c in design.CODES]
    rel = [d - de[0] for d in de]
    steps = [b - a for a, b in zip(de, de[1:])]
    probed = all(m["headroom"] for m in per_code.values())     # not on an extracted view
    hr = [min(m["headroom"].values()) for m in per_code.values()] if probed else []
    out_hr = [min(v for k, v in m["headroom"].items() if k in OUTPUT_STAGE)
              for m in per_code.values()] if probed else []
    return {"swing_code0_vppd": per_code[0]["swing_vppd"],
            "de_db": de, "de_top_db": de[7], "de_top_rel_db": rel[7],
            "de0_abs_db": abs(de[0]),
            "de_step_max_db": max(steps), "de_step_min_db": min(steps),
            "current_max_a": max(max(m["idd_a"] for m in per_code.values()), term["itot"]),
            **({"headroom_min_v": min(hr), "out_headroom_min_v": min(out_hr)} if probed else {}),
            "rbt_min_ohm": min(term["zp"], term["zn"]), "rbt_max_ohm": max(term["zp"], term["zn"]),
            "vcm_min_v": min(m["vcm_min_v"] for m in per_code.values()),
            "offset_code0_mv": per_code[0]["offset_v"] * 1e3}


def run_corners(p: dict, corners, progress: bool = True, dut: str | None = None) -> dict[str, dict]:
    """Swing, de-emphasis, current, headroom and termination at each corner, on the
    schematic or (dut) an extracted view."""
    jobs = []
    for c in corners:
        jobs += [benches.swing_job(p, c, k, dut=dut) for k in design.CODES] + [benches.term_job(p, c, dut=dut)]
    res = run_many(jobs, progress=progress, label="driver corners")
    out = {}
    n = len(design.CODES) + 1
    for i, c in enumerate(corners):
        *sw, term = res[n * i:n * (i + 1)]
        per_code = {k: benches.swing_metrics(p, sw[k], k) for k in design.CODES}
        out[c.name] = {"codes": {str(k): v for k, v in per_code.items()},
                       "metrics": corner_metrics(per_code, dict(term))}
    return out


def run_mc_corners(p: dict, n: int, seed: int, corners=MC_CORNERS, progress=True) -> dict:
    keep = ("n", "seed", "code", "current_mc_max_a", "rbt_mc_min_ohm", "rbt_mc_max_ohm",
            "offset_sigma_mv", "dcd_max_ui", "offset_v", "dcd_s", "rbt_ohm", "itot_a")
    out = {}
    for c in corners:
        r = mc.run_mc(p, n, seed, c, code=MC_CODE, progress=progress)
        out[c.name] = {k: r[k] for k in keep}
    return out


def eye_metrics(eyes: dict, link: dict | None) -> dict[str, float]:
    best = eye.best_code(eyes)
    m = {"eye_best_code": best,
         "eye_code0_height_v": eyes["0"]["channel"]["height_v"],
         "eye_best_height_v": eyes[str(best)]["channel"]["height_v"],
         "eye_opening_gain_v": eyes[str(best)]["channel"]["height_v"] - eyes["0"]["channel"]["height_v"],
         "eye_far_width_code0_ui": eyes["0"]["far"]["width_ui"]}
    if link:
        m.update({"link_code": link["code"], "link_peak": link["peak"],
                  "link_height_v": link["eye"]["height_v"], "link_width_ui": link["eye"]["width_ui"]})
    return m


def collect(p: dict, form: str, mc_n: int, seed: int = 1, corners=None, progress: bool = True,
            ctle_netlist: Path | None = None) -> dict:
    """Everything the spec check and the datasheet need, measured."""
    if form not in ("short", "full"):
        raise DrillError(f"bench form must be short or full, got {form!r}")
    t0 = time.time()
    full = form == "full"
    corners = list(corners or (benches.all_corners() if full else SHORT_CORNERS))
    res = {"form": form, "params": p, "corners": run_corners(p, corners, progress)}
    res["mc"] = run_mc_corners(p, mc_n, seed, MC_CORNERS if full else (benches.TYPICAL,), progress)
    codes = tuple(design.CODES) if full else EYE_CODES_SHORT
    res["eye"] = eye.run_eyes(p, codes, full=full, keep_waves=full)
    best = eye.best_code(res["eye"])
    ctle = eye.ctle_dut(ctle_netlist)
    res["link"] = eye.pick_pair(p, ctle, list(design.CODES) if full else sorted({0, best}),
                                list(range(8)) if full else LINK_PEAKS_SHORT, best, full=False,
                                keep_wave=full)
    res["link"]["ctle_netlist"] = str(ctle_netlist or eye.CTLE_SCHEMATIC)
    typ = res["corners"].setdefault(benches.TYPICAL.name, {"metrics": {}})
    typ["metrics"].update(eye_metrics(res["eye"], res["link"]))
    res["area_est_mm2"] = design.area_estimate_mm2(p)
    res["area_breakdown_um2"] = design.area_breakdown_um2(p)
    res["seconds"] = time.time() - t0
    return res


def results_path(form: str) -> Path:
    return build_dir() / "cml_driver" / f"results_{form}.json"


def save(results: dict, path: Path | None = None) -> Path:
    path = path or results_path(results["form"])
    return write_atomic(path, json.dumps(results, indent=0, default=float))


def load_results(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read CML driver results {path}: {e}") from None
