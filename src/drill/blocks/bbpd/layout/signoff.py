"""Phase detector sign-off through the one flow (drill.signoff.Flow): kit DRC, LVS on KLayout
and netgen, own rules (matched arrays, electromigration, the layout netlist is the design),
kpex CC extraction, the extracted view build/bbpd/signoff/bbpd_pex.spice and the
post-layout benches at typical and the two extreme corners against spec.json.

    make bbpd-signoff          (drill bbpd signoff [--commit-report])
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from ....check.rules_prims import check_prims
from ....files import write_atomic
from ....signoff import Cell, PexOptions
from ....signoff.openfigs import Measured
from .. import benches, design, spec
from . import post
from .floorplan import Built, build, signoff_dir, summary

HERE = Path(__file__).resolve().parent
CORNERS = (benches.TYPICAL, *benches.EXTREMES)
# the figures the post-layout benches hold against spec.json at each corner, and once (MC)
CORNER_METRICS = ("q_swing_min_v", "data_errors", "tau_ps", "meta_window_ui", "sensitivity_mv",
                  "pd_reversal_max", "lock_err_max_ui", "current_max_a")
MC_METRICS = ("sigma_data_mv", "sigma_edge_mv", "lock_3sigma_ui")


def limits() -> dict[str, tuple[str, float, str]]:
    """metric -> (op, limit, unit) from spec.json."""
    return {c["metric"]: (c["op"], c["limit"], c["unit"])
            for row in spec.load_spec()["rows"] for c in row["checks"]}


def bbpd_cell(b: Built) -> Cell:
    """The drawn PD: kit DRC on the hierarchical GDS, LVS and extraction on the flat copy
    (the top's pins and the samplers' probed outputs labelled)."""
    return Cell("bbpd", "bbpd", b.gds, "bbpd", lvs_netlist=b.cdl, ports=tuple(design.PINS),
                lvs_gds=b.flat_gds, pex=PexOptions(mode="CC"), info={"built": b})


def own_rules(b: Built) -> dict[str, list[str]]:
    """Every array and resistor block: end dummies, a closed ptap ring, one orientation;
    the floorplan's electromigration; the layout netlist against the design."""
    out = {}
    for blk in b.blocks:
        r = check_prims(b.gds, blk.name, dummies=1, rings=("ptap",), orientation=True)
        out[blk.name] = [f"{v.rule} {v.message}" for v in r.violations]
    out["em"] = b.fp.em_violations()
    out["equivalence"] = list(b.equivalence)
    return out


def rule_texts(res: dict[str, list[str]]) -> list[str]:
    return [f"{k}: {v}" for k, vs in res.items() for v in vs]


def figures(views: dict) -> dict[str, dict[str, float]]:
    return post.figures(views)


def row_corner(corner: str) -> str:
    """The open-figures corner of an extracted figure (the schematic's rows keep theirs)."""
    return f"{corner} extracted"


def measured(figs: dict[str, dict[str, float]]) -> list[Measured]:
    """Every post-layout figure at every corner, with its own verdict."""
    lim = limits()
    out = []
    for corner, f in figs.items():
        for m in CORNER_METRICS + MC_METRICS:
            if m in f:
                op, limit, _ = lim[m]
                out.append(Measured(m, row_corner(corner), float(f[m]), spec._ok(f[m], op, limit)))
    return out


def signoff(out: Path | None = None, post_layout: bool = True, form: str = "short",
            schematic: bool = False, report: Path | None = None, picture: Path | None = None,
            jobs: int = 2) -> dict:
    """Every check on the drawn PD through the one flow; the figures (and the report if
    asked). schematic: also run the schematic's benches, printed beside the extracted ones."""
    from concurrent.futures import ThreadPoolExecutor
    from ....signoff import Flow
    t0 = time.time()
    p = design.load()
    b = build(out, p)
    out = b.gds.parent
    flow = Flow(out / "flow", jobs=jobs)
    cell = bbpd_cell(b)
    res: dict = {"layout": summary(b), "seconds": {}, "form": form}

    def stage(name, fn):
        t = time.time()
        value = fn()
        res["seconds"][name] = round(time.time() - t, 1)
        print(f"[bbpd signoff] {name}: {res['seconds'][name]} s", flush=True)
        return value
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        f_drc = pool.submit(stage, "drc", lambda: flow.drc([cell])["bbpd"])
        f_lvs = pool.submit(stage, "lvs", lambda: flow.lvs(cell))
        f_pex = pool.submit(stage, "pex", lambda: flow.extract(cell)) if post_layout else None
        res["rules"] = stage("rules", lambda: own_rules(b))
        res["drc"] = dict(f_drc.result().counts)
        lvs = f_lvs.result()
        res["lvs"] = {"match": lvs.ok, "klayout": lvs.klayout_ok, "netgen": lvs.netgen_ok,
                      "problems": lvs.problems[:20]}
        if f_pex:
            f_pex.result()
    if post_layout:
        dut = post.extracted_view(flow, cell, out)
        res["post"] = {"pex": stage("post", lambda: post.run_view(p, dut, form))}
        if schematic:
            res["post"]["sch"] = stage("post_sch", lambda: post.run_view(p, None, form))
        from .clock import clock_skew
        res["clock"] = stage("clock", lambda: clock_skew(b, flow, cell, out))
        from .parasitics import wiring
        res["wiring"] = wiring(flow.extract(cell).netlist, p)
    res["seconds"]["total"] = round(time.time() - t0, 1)
    write_atomic(out / "signoff.json", json.dumps(res, indent=1, default=float))
    if picture:
        from ....signoff.picture import render
        x0, y0, x1, y1 = b.fp.bbox
        render(b.fp.top, picture, f"bbpd layout {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if report:
        from .report import write_report
        write_report(res, report)
    return res


def failures(res: dict) -> list[str]:
    """What fails the sign-off (rows on the open-figures list are held by the tests)."""
    from ....signoff.openfigs import hold
    bad = []
    if sum(res["drc"].values()):
        bad.append(f"DRC {res['drc']}")
    if not res["lvs"]["match"]:
        bad.append(f"LVS {res['lvs']['problems'][:3]}")
    bad += rule_texts(res["rules"])
    if "post" in res:
        bad += hold("bbpd", measured(figures(res["post"]["pex"])))
    area = res["layout"]["area_mm2"]
    bad += hold("bbpd", [Measured("area_mm2", "layout", area, area <= limits()["area_est_mm2"][1])])
    return bad


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="drill bbpd signoff")
    ap.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    ap.add_argument("--form", choices=("short", "full"), default="short",
                    help="post-layout Monte Carlo N=6 (short) or 40 (full)")
    ap.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed signoff.md and layout.png beside this module")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="checks run side by side")
    a = ap.parse_args(argv)
    here = signoff_dir()
    res = signoff(post_layout=not a.no_post, form=a.form, schematic=a.commit_report, jobs=a.jobs,
                  report=HERE / "signoff.md" if a.commit_report else here / "signoff.md",
                  picture=HERE / "layout.png" if a.commit_report else here / "layout.png")
    bad = failures(res)
    for line in bad:
        print(f"FAIL {line}")
    print(f"bbpd sign-off {'PASSED' if not bad else 'FAILED'} in {res['seconds']['total']:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
