"""The primitives' sign-off set: at least three sizes of each, through the kit DRC (one
batch), both LVS comparisons and the post-layout benches; writes a short report.

    python -m drill.check.prims_report [-o build/prims]      (make prims)

The same CASES are what the tests check (tests/test_prims_signoff.py), so the report and
CI cover one set. Every figure in the report is measured in the run that writes it.
"""
from __future__ import annotations

import argparse
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DrillError

# name: (generator, kwargs). Ring cases name the case they enclose.
PAIRS = {
    "pair_stmt": dict(dev="sg13_lv_nmos", w="4u", l="0.13u", fingers=8, style="crossquad", dummies=2),
    "pair_p_cq": dict(dev="sg13_lv_pmos", w="2.4u", l="0.13u", fingers=8, style="crossquad", dummies=2),
    "pair_n_id": dict(dev="sg13_lv_nmos", w="0.6u", l="0.13u", fingers=4, style="interdigitated",
                      dummies=1),
    "pair_p_cc": dict(dev="sg13_lv_pmos", w="16u", l="0.2u", fingers=8, style="commoncentroid",
                      dummies=3),
}
MIRRORS = {
    "mirror_n4": dict(dev="sg13_lv_nmos", w="1u", l="0.5u", fingers=2, ratio=4, dummies=2),
    "mirror_p3": dict(dev="sg13_lv_pmos", w="2u", l="0.26u", fingers=4, ratio=3, dummies=1),
    "mirror_n8g": dict(dev="sg13_lv_nmos", w="4u", l="1u", fingers=2, ratio=8, dummies=2, diode=False),
}
RSTRINGS = {
    "rstring_124": dict(w="1u", l="4u", units="1,2,4", connect="series", dummies=1),
    "rstring_load": dict(w="2u", l="10u", units="4,4", connect="parallel", dummies=2),
    "rstring_112": dict(w="0.5u", l="2u", units="1,1,2", connect="series", dummies=1),
}
RINGS = {
    "ring_p_nmos": dict(around="nmos_case", kind="ptap"),
    "ring_n_nmos": dict(around="nmos_case", kind="ntap"),
    "ring_d_stmt": dict(around="pair_stmt", kind="double"),
}
ROUTES = {
    "route_m3": dict(points=[(0, 0), (40, 0), (40, 20)], nets=("SIG",), layer="Metal3", below=True),
    "route_m2_pair": dict(points=[(0, 0), (30, 0), (30, -15), (60, -15)], nets=("INP", "INN"),
                          layer="Metal2", below=True),
    "route_m4_pair": dict(points=[(0, 0), (0, 25)], nets=("INP", "INN"), layer="Metal4",
                          width=0.5, below=False),
}


@dataclass
class Built:
    name: str          # case name
    cell: str          # top cell
    kind: str          # pair, mirror, rstring, ring, route
    paths: dict
    params: dict
    info: dict = field(default_factory=dict)
    rules: list[str] = field(default_factory=list)   # own rule violations
    dummies: int | None = None
    rings: tuple = ()


def build_all(out: Path | str, only: set[str] | None = None) -> dict[str, Built]:
    """Generate every case (views written under out/); returns them by case name."""
    from ..gen.mirror import mirror
    from ..gen.pair import pair
    from ..gen.ring import guard_ring
    from ..gen.rstring import rstring
    from .rules_prims import check_prims

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    built: dict[str, Built] = {}

    def want(name):
        return only is None or name in only

    for name, kw in PAIRS.items():
        if want(name):
            v = pair(**kw)
            built[name] = Built(name, v.name, "pair", v.write(out / f"{v.name}.gds"), kw, v.info,
                                dummies=kw["dummies"],
                                rings=("ptap",) if kw["dev"].endswith("nmos") else ("ntap",))
    for name, kw in MIRRORS.items():
        if want(name):
            v = mirror(**kw)
            built[name] = Built(name, v.name, "mirror", v.write(out / f"{v.name}.gds"), kw, v.info,
                                dummies=kw["dummies"],
                                rings=("ptap",) if kw["dev"].endswith("nmos") else ("ntap",))
    for name, kw in RSTRINGS.items():
        if want(name):
            v = rstring(**kw)
            built[name] = Built(name, v.name, "rstring", v.write(out / f"{v.name}.gds"), kw, v.info,
                                dummies=kw["dummies"], rings=("ptap",))
    for name, kw in RINGS.items():
        if not want(name):
            continue
        if kw["around"] == "nmos_case":
            gds, cdl = _nmos_case(out)
        else:
            inner = built.get(kw["around"]) or build_all(out, {kw["around"]})[kw["around"]]
            gds, cdl = inner.paths["gds"], inner.paths["cdl"]
        v = guard_ring(gds, kw["kind"], netlist=cdl, name=f"{name}")
        built[name] = Built(name, v.name, "ring", v.write(out / f"{v.name}.gds"), kw, v.info,
                            rings=("ptap", "ntap") if kw["kind"] == "double" else (kw["kind"],))
    for name, kw in ROUTES.items():
        if want(name):
            built[name] = _route_case(out, name, kw)
    for b in built.values():
        res = check_prims(b.paths["gds"], b.cell, dummies=b.dummies, rings=list(b.rings))
        b.rules = [f"{v.rule}: {v.message}" for v in res.violations]
    return built


def _nmos_case(out: Path):
    """The foundation's hand-built nmos LVS case (tests/cases) as a block to enclose."""
    from nmos_lvs_cell import make_case   # tests/cases
    return make_case(out / "nmos_case")


def _route_case(out: Path, name: str, kw: dict) -> Built:
    from route_case import make_case      # tests/cases: route terminated on rppd for LVS

    from ..gen.route import ShieldStyle

    st = ShieldStyle(kw["layer"], kw.get("width"), None, None, kw["below"])
    gds, cdl, r = make_case(out, kw["points"], kw["nets"], st, name=name)
    return Built(name, name, "route", {"gds": gds, "cdl": cdl}, kw, {"route": r})


def _cases_on_path():
    import sys
    root = Path(__file__).resolve().parents[3]
    cases = root / "tests" / "cases"
    if not cases.is_dir():
        raise DrillError(f"the report needs the case generators in {cases}")
    sys.path.insert(0, str(cases))


def main(argv=None) -> int:
    from .drc import run_drc_batch
    from .lvs import run_lvs
    from . import prims_post as post

    ap = argparse.ArgumentParser(prog="python -m drill.check.prims_report")
    ap.add_argument("-o", "--out", default="build/prims")
    a = ap.parse_args(argv)
    _cases_on_path()
    out = Path(a.out)
    t0 = time.time()
    built = build_all(out / "cells")
    drc = run_drc_batch({n: (b.paths["gds"], b.cell) for n, b in built.items()})
    lvs = {n: run_lvs(b.paths["gds"], b.paths["cdl"], b.cell) for n, b in built.items()}
    figs = {}
    p = built["pair_stmt"]
    figs["pair_stmt"] = post.pair_post(p.paths["gds"], p.paths["cdl"], p.paths["spice"], p.cell, "n",
                                       out / "post" / "pair_stmt")
    figs["pair_stmt_vov0.25"] = post.pair_post(p.paths["gds"], p.paths["cdl"], p.paths["spice"], p.cell,
                                               "n", out / "post" / "pair_stmt_025", vov=0.25)
    p = built["pair_p_cq"]
    figs["pair_p_cq"] = post.pair_post(p.paths["gds"], p.paths["cdl"], p.paths["spice"], p.cell, "p",
                                       out / "post" / "pair_p_cq")
    for n, i_ref, pol in (("mirror_n4", 10e-6, "n"), ("mirror_p3", 20e-6, "p")):
        m = built[n]
        figs[n] = post.mirror_post(m.paths["gds"], m.paths["cdl"], m.paths["spice"], m.cell, pol,
                                   m.params["ratio"], i_ref, out / "post" / n)
    for n in ("rstring_124", "rstring_load"):
        r = built[n]
        figs[n] = post.rstring_post(r.paths["gds"], r.paths["cdl"], r.paths["spice"], r.cell,
                                    len(r.info["units"]), out / "post" / n)
    rg, inner = built["ring_d_stmt"], built["pair_stmt"]
    figs["ring_d_stmt"] = post.ring_post(rg.cell, rg.paths, inner.paths, inner.cell, "n",
                                         out / "post" / "ring")
    figs["route_m3"] = _route_coupling(out / "post" / "route")
    report = _report(built, drc, lvs, figs, time.time() - t0)
    (out / "report.md").write_text(report)
    (out / "figures.json").write_text(json.dumps(figs, indent=1, default=float))
    print(report)
    ok = all(d.clean for d in drc.values()) and all(v.ok for v in lvs.values()) and \
        not any(b.rules for b in built.values())
    return 0 if ok else 1


def _route_coupling(out: Path) -> dict:
    from ..gen.route import ShieldStyle, route_cell
    from . import prims_post as post

    kw = ROUTES["route_m3"]
    st = ShieldStyle(kw["layer"], below=kw["below"])
    sh = route_cell(kw["points"], kw["nets"], st, aggressor=0.5, name="route_m3_agg")
    pl = route_cell(kw["points"], kw["nets"], st, aggressor=0.5, name="route_m3_plain", shields=False)
    a = sh.write(out / "route_m3_agg.gds")
    b = pl.write(out / "route_m3_plain.gds")
    return post.route_post(a["gds"], b["gds"], sh.name, pl.name, kw["nets"][0], out)


def _fmt(v) -> str:
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def _report(built, drc, lvs, figs, seconds) -> str:
    lines = ["# Matched primitives: sign-off figures", "",
             "Generated by `make prims` (python -m drill.check.prims_report); every number below "
             "was measured in that run.", "",
             "| case | cell | parameters | kit DRC (non-final) | LVS klayout / netgen | own rules |",
             "|---|---|---|---|---|---|"]
    for n, b in built.items():
        params = ", ".join(f"{k}={_fmt(v)}" for k, v in b.params.items() if k != "points")
        d = drc[n]
        lv = lvs[n]
        lines.append(f"| {n} | {b.cell} | {params} | {d.total} errors | "
                     f"{'match' if lv.klayout_ok else 'FAIL'} / {'match' if lv.netgen_ok else 'FAIL'} | "
                     f"{'clean' if not b.rules else '; '.join(b.rules)} |")
    lines += ["", "## Post-layout (kpex 2.5D RC, typical corner, 27 C)", ""]
    for n, f in figs.items():
        lines.append(f"- **{n}**: " + ", ".join(f"{k} = {_fmt(v)}" for k, v in f.items()))
    lines += ["", f"Run time {seconds:.0f} s."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    raise SystemExit(main())
