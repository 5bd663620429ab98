"""Post-layout benches: the schematic's benches run on the extracted view of the drawn CTLE.

The kpex netlist of the flat layout is wrapped as a subcircuit `ctle` with exactly the
schematic's pins in the schematic's order (the extracted view a user drops into a bench),
and the same benches as `make ctle-spec` run on both views: AC per peaking code (gain codes
0 and 7) and per gain code (CODE 7) with the supply current at typical and the four
extreme corners; the PRBS7 eye through the channel, PSRR and the offset Monte Carlo before
and after trim (mismatch models on the extracted devices, fixed seed) at typical.

Two extracted views of the same drawn block (hand_analysis.md section 11):

    RC   kpex 2.5D RC of the whole block (wiring resistance networks and capacitances,
         TICER-reduced at RC_TAU, MIM kept as cap_cmim), run with the KLU solver: the view
         of the AC rows (current, peaking, peak frequency, code and gain steps, bank code
         step) at typical and at the slowest corner (RC_CORNERS). The wiring resistance in
         series with the bank and on the source, output, input and supply nets costs peak
         frequency that no capacitance-only view sees.
    CC   kpex 2.5D capacitances only, with the bank path's resistance from an RC extraction
         of the bank block put back (parasitics.py): the view of the other corners' AC rows
         and of the eye, PSRR and offset Monte Carlo (the RC deck is several times slower).

The headroom row is carried from the schematic view (its operating point; the op bench
reads device headroom only on the schematic, whose device names it knows).
"""
from __future__ import annotations

from pathlib import Path

from ....check.pex import merge_fingers, run_kpex, wrap  # noqa: F401  (used as post.wrap / post.merge_fingers)
from ....sim.ngspice import Corner
from .. import benches, report

CORNERS = (benches.TYPICAL, Corner("ss", "wcs", "wcs", 125.0), Corner("ff", "bcs", "bcs", -40.0),
           Corner("sf", "typ", "typ", 27.0), Corner("fs", "typ", "typ", 27.0))
MC_N = {"short": 100, "full": 400}
# the RC view: typical and the slowest corner (the lowest peak frequency, hand_analysis.md
# section 11), every peaking code at the gain codes that bound the peaking (0 and 7); its
# deck runs with KLU (ngspice's default SPARSE is ~3x slower on the 45k-element RC network).
# The DC gain steps (every gain code at CODE 7) stay on the CC view: the wiring resistance
# moved them by under 0.003 dB (layout/signoff.md), and six more points cost CI 4 min.
RC_CORNERS = CORNERS[:2]
# the RC view's AC points: every peaking code at the gain codes that bound the peaking (full
# form); the short form (CI) every code at gain code 0 and CODE 7 at gain code 7, which
# still gives every row (the worst peaking over both bounds, the steps and the bank code
# step at gain 0) in a little over half the time of the slowest deck
RC_POINTS = {"full": sorted({(c, g) for c in report.PEAK for g in (0, 7)}),
             "short": sorted({(c, 0) for c in report.PEAK} | {(7, 7)})}
RC_METRICS = ("current_max_a", "peaking_top_min_db", "f_peak_min_hz", "peaking_step_min_db",
              "bank_dnl_max_lsb")
RC_TIMEOUT = 3600.0


def extract(gds: Path, cdl: Path, out: Path, top: str = "ctle") -> Path:
    (out / "pex").mkdir(parents=True, exist_ok=True)
    return run_kpex(gds, top, cdl, out / "pex", blackbox=True, mode="CC")


def dc_view(dut: str | None) -> str | None:
    """The view for DC-only benches (the offset Monte Carlo): the extraction's capacitors,
    open at DC, left out, which makes each re-parse of the netlist fast."""
    if dut is None:
        return None
    return "\n".join(ln for ln in dut.splitlines() if not ln[:1] in ("C", "c")) + "\n"


def schematic_mc(p: dict, form: str, seed: int) -> dict:
    """The schematic's offset Monte Carlo at typical as the schematic spec run (make ctle-spec,
    CI) measured it, when that run used these parameters, N and seed; else {} (the report
    shows no schematic figure). Sign-off spends its time on the extracted view."""
    import json
    path = report.results_path(form)
    try:
        r = json.loads(path.read_text())
        mc = r["mc"][benches.TYPICAL.name]
    except (OSError, ValueError, KeyError):
        return {}
    if r.get("params") != p or mc.get("n") != MC_N[form] or mc.get("seed") != seed:
        return {}
    return {benches.TYPICAL.name: mc}


def run_view(p: dict, dut: str | None, form: str = "short", seed: int = 1) -> dict:
    """Every post-layout bench on one view (None: the schematic, whose offset Monte Carlo
    is read from the schematic spec run when it matches, see schematic_mc)."""
    mc = (schematic_mc(p, form, seed) if dut is None else
          report.run_mc_corners(p, MC_N[form], seed, corners=(benches.TYPICAL,),
                                progress=False, dut=dc_view(dut)))
    return {
        "corners": report.run_corners(p, CORNERS, dut=dut, points=report.POST_POINTS,
                                      progress=False),
        "mc": mc,
        "eye": report.run_eyes(p, codes=(0, 7), dut=dut),
        "psrr": report.run_psrr(p, [benches.TYPICAL], samples=2, seed=seed, peak=(0, 7), dut=dut),
    }


def run_rc(p: dict, dut_rc: str, form: str = "short") -> dict:
    """The AC and operating-point benches on the RC view at RC_CORNERS."""
    return {"corners": report.run_corners(p, RC_CORNERS, dut=dut_rc, points=RC_POINTS[form],
                                          progress=False, tag="_rc", timeout=RC_TIMEOUT)}


def run_post(p: dict, dut: str, form: str = "short", seed: int = 1,
             sch: dict | None = None, dut_rc: str | None = None) -> dict:
    """The views: {'sch': ..., 'pex': ... (CC), 'rc': ...} (`sch`: the schematic view when
    already run; 'rc' only with `dut_rc`); the headroom row is the schematic's."""
    views = {"sch": sch or run_view(p, None, form, seed), "pex": run_view(p, dut, form, seed)}
    if dut_rc is not None:
        views["rc"] = run_rc(p, dut_rc, form)
    for name, c in views["pex"]["corners"].items():
        c["metrics"]["headroom_min_v"] = views["sch"]["corners"][name]["metrics"]["headroom_min_v"]
    return views


def signed(views: dict, corner: str) -> dict[str, tuple[float, str]]:
    """The figures a corner signs off with, each with its view ('RC' or 'CC'): the RC
    view's AC rows where that corner ran on it, else the CC view's."""
    out = {m: (v, "CC") for m, v in views["pex"]["corners"][corner]["metrics"].items()}
    rc = views.get("rc", {}).get("corners", {}).get(corner)
    if rc:
        out.update({m: (rc["metrics"][m], "RC") for m in RC_METRICS if m in rc["metrics"]})
    return out
