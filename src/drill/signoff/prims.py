"""The primitives' sign-off set: at least three sizes of each, with their own rules and
post-layout benches, as `Cell`s of block "prims" (registered as `drill signoff prims`).

    python -m drill.signoff.prims [-o build/prims]      (make prims)

The same cells are what the tests check (tests/test_prims_signoff.py, test_prims_post.py),
so the report and CI cover one set. Every figure in the report is measured in the run
that writes it.
"""
from __future__ import annotations

import argparse
import sys
from functools import partial
from pathlib import Path

from ..errors import DrillError
from .cell import Bench, Cell, PexOptions, Spec
from .registry import register

# name: generator kwargs. Ring cases name the case they enclose.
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
CASES = [*PAIRS, *MIRRORS, *RSTRINGS, *RINGS, *ROUTES]

# Spec rows (issue 4): extracted drain current within 1 % of the schematic, the two drain
# capacitances within 2 %, mirror and string ratios within 0.5 % (the bank's ratio limit).
ID_TOL, CD_TOL, RATIO_TOL = 0.01, 0.02, 0.005
PAIR_SPECS = (Spec("id_err", f"< {ID_TOL}"), Spec("cd_mismatch_post", f"< {CD_TOL}"),
              Spec("cd1_wiring_ff", "> 1.0"))        # the wiring is really in the extraction
MIRROR_SPECS = (Spec("ratio_err_post_vs_pre", f"< {RATIO_TOL}"),)
RSTRING_SPECS = (Spec("ratio_err", f"< {RATIO_TOL}"),)
RING_SPECS = (Spec("id_change", "< 1e-3"), Spec("cd_change", "< 0.01"),
              Spec("cd_mismatch_ring", f"< {CD_TOL}"))
ROUTE_SPECS = (Spec("c_agg_plain_ff", "> 0.5"),      # the aggressor is seen unshielded
               Spec("coupling_reduction", "> 20"))
MIRROR_BIAS = {"mirror_n4": 10e-6, "mirror_p3": 20e-6}


def _pol(kw: dict) -> str:
    return "n" if kw["dev"].endswith("nmos") else "p"


def _own_rules(dummies, rings, cell: Cell) -> list[str]:
    from ..check.rules_prims import check_prims
    res = check_prims(cell.gds, cell.top, dummies=dummies, rings=list(rings))
    return [f"{v.rule}: {v.message}" for v in res.violations]


def _cell(name: str, paths: dict, top: str, kind: str, params: dict, info: dict,
          dummies=None, rings=(), benches=()) -> Cell:
    return Cell(name, "prims", paths["gds"], top, lvs_netlist=paths["cdl"],
                sim_netlist=paths.get("spice"), rules=partial(_own_rules, dummies, tuple(rings)),
                benches=tuple(benches), info={**info, "kind": kind, "params": params})


# ------------------------------------------------------------------- benches

def pair_bench(flow, cell: Cell, vov: float = 0.15) -> dict:
    from .prims_post import pair_post
    r = pair_post(flow.extract(cell), cell.sim_netlist, cell.top, _pol(cell.info["params"]),
                  flow.folder(cell, f"pair_vov{vov:g}"), vov=vov)
    return r | {"cd1_wiring_ff": r["cd1_post_ff"] - r["cd1_pre_ff"]}


def mirror_bench(flow, cell: Cell) -> dict:
    from .prims_post import mirror_post
    kw = cell.info["params"]
    return mirror_post(flow.extract(cell), cell.sim_netlist, cell.top, _pol(kw), kw["ratio"],
                       cell.info["i_ref"], flow.folder(cell, "mirror"))


def rstring_bench(flow, cell: Cell) -> dict:
    from .prims_post import rstring_post
    return rstring_post(flow.extract(cell), cell.sim_netlist, cell.top, len(cell.info["units"]),
                        flow.folder(cell, "rstring"))


def ring_bench(flow, cell: Cell) -> dict:
    from .prims_post import ring_post
    inner = cell.info["inner"]
    return ring_post(flow.extract(cell), flow.extract(inner), inner.sim_netlist, cell.top,
                     inner.top, _pol(inner.info["params"]), flow.folder(cell, "ring"))


def route_bench(flow, cell: Cell) -> dict:
    """Coupling from an aggressor line to the net, with the shields and without: two
    extraction-only cells drawn beside the case."""
    from ..gen.route import ShieldStyle, route_cell
    from .prims_post import route_post
    kw = cell.info["params"]
    st = ShieldStyle(kw["layer"], below=kw["below"])
    d = flow.folder(cell, "route")
    aux = []
    for tag, shields in (("agg", True), ("plain", False)):
        v = route_cell(kw["points"], kw["nets"], st, aggressor=0.5, name=f"{cell.name}_{tag}",
                       shields=shields)
        p = v.write(d / f"{v.name}.gds")
        aux.append(Cell(v.name, "prims", p["gds"], v.name, pex=PexOptions(schematic=False)))
    return route_post(flow.extract(aux[0]), flow.extract(aux[1]), kw["nets"][0])


BENCHES = {
    "pair_stmt": (Bench("pair", pair_bench, PAIR_SPECS),
                  Bench("pair_vov0.25", partial(pair_bench, vov=0.25))),
    "pair_p_cq": (Bench("pair", pair_bench, PAIR_SPECS),),
    "mirror_n4": (Bench("mirror", mirror_bench, MIRROR_SPECS),),
    "mirror_p3": (Bench("mirror", mirror_bench, MIRROR_SPECS),),
    "rstring_124": (Bench("rstring", rstring_bench, RSTRING_SPECS),),
    "rstring_load": (Bench("rstring", rstring_bench, RSTRING_SPECS),),
    "ring_d_stmt": (Bench("ring", ring_bench, RING_SPECS),),
    "route_m3": (Bench("coupling", route_bench, ROUTE_SPECS),),
}


# ------------------------------------------------------------------- the cells

def pair_cell(out: Path, name: str, fault: str | None = None, **over) -> Cell:
    from ..gen.pair import pair
    kw = PAIRS[name] | over
    v = pair(**kw, fault=fault, name=f"{name}_{fault}" if fault else None)
    return _cell(f"{name}_{fault}" if fault else name, v.write(Path(out) / f"{v.name}.gds"),
                 v.name, "pair", kw, v.info, kw["dummies"], ("ptap",) if _pol(kw) == "n" else ("ntap",),
                 BENCHES.get(name, ()))


def mirror_cell(out: Path, name: str, fault: str | None = None) -> Cell:
    from ..gen.mirror import mirror
    kw = MIRRORS[name]
    v = mirror(**kw, fault=fault, name=f"{name}_{fault}" if fault else None)
    info = v.info | {"i_ref": MIRROR_BIAS.get(name)}
    return _cell(f"{name}_{fault}" if fault else name, v.write(Path(out) / f"{v.name}.gds"),
                 v.name, "mirror", kw, info, kw["dummies"],
                 ("ptap",) if _pol(kw) == "n" else ("ntap",), BENCHES.get(name, ()))


def rstring_cell(out: Path, name: str, fault: str | None = None) -> Cell:
    from ..gen.rstring import rstring
    kw = RSTRINGS[name]
    v = rstring(**kw, fault=fault, name=f"{name}_{fault}" if fault else None)
    return _cell(f"{name}_{fault}" if fault else name, v.write(Path(out) / f"{v.name}.gds"),
                 v.name, "rstring", kw, v.info, kw["dummies"], ("ptap",), BENCHES.get(name, ()))


def ring_cell(out: Path, name: str, inner: Cell | None = None) -> Cell:
    from ..gen.ring import guard_ring
    kw = RINGS[name]
    if kw["around"] == "nmos_case":
        gds, cdl = _nmos_case(Path(out))
    else:
        inner = inner or pair_cell(out, kw["around"])
        gds, cdl = inner.gds, inner.lvs_netlist
    v = guard_ring(gds, kw["kind"], netlist=cdl, name=name)
    rings = ("ptap", "ntap") if kw["kind"] == "double" else (kw["kind"],)
    return _cell(name, v.write(Path(out) / f"{v.name}.gds"), v.name, "ring", kw,
                 v.info | ({"inner": inner} if inner else {}), None, rings, BENCHES.get(name, ()))


def route_case_cell(out: Path, name: str, fault: str | None = None) -> Cell:
    _cases_on_path()
    from route_case import make_case      # tests/cases: route terminated on rppd for LVS

    from ..gen.route import ShieldStyle
    kw = ROUTES[name]
    st = ShieldStyle(kw["layer"], kw.get("width"), None, None, kw["below"])
    cname = f"{name}_{fault}" if fault else name
    gds, cdl, r = make_case(Path(out), kw["points"], kw["nets"], st, fault=fault, name=cname)
    return Cell(cname, "prims", gds, cname, lvs_netlist=cdl, rules=partial(_own_rules, None, ()),
                benches=BENCHES.get(name, ()), info={"kind": "route", "params": kw, "route": r})


def cells(out: Path | str, only: set[str] | None = None) -> list[Cell]:
    """Every case (views written under out/), in CASES order."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    want = (lambda n: True) if only is None else (lambda n: n in only)
    built: dict[str, Cell] = {}
    for n in PAIRS:
        if want(n) or (only and any(RINGS.get(r, {}).get("around") == n for r in only)):
            built[n] = pair_cell(out, n)
    for n in MIRRORS:
        if want(n):
            built[n] = mirror_cell(out, n)
    for n in RSTRINGS:
        if want(n):
            built[n] = rstring_cell(out, n)
    for n in RINGS:
        if want(n):
            built[n] = ring_cell(out, n, built.get(RINGS[n]["around"]))
    for n in ROUTES:
        if want(n):
            built[n] = route_case_cell(out, n)
    return [c for n, c in built.items() if want(n)]


def _nmos_case(out: Path):
    """The foundation's hand-built nmos LVS case (tests/cases) as a block to enclose."""
    _cases_on_path()
    from nmos_lvs_cell import make_case   # tests/cases
    return make_case(out / "nmos_case")


def _cases_on_path():
    root = Path(__file__).resolve().parents[3]
    cases = root / "tests" / "cases"
    if not cases.is_dir():
        raise DrillError(f"the primitives' set needs the case generators in {cases}")
    if str(cases) not in sys.path:
        sys.path.insert(0, str(cases))


register("prims", cells, tuple(CASES))


def main(argv=None) -> int:
    from .flow import Flow

    ap = argparse.ArgumentParser(prog="python -m drill.signoff.prims")
    ap.add_argument("-o", "--out", default="build/prims")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    out = Path(a.out)
    report = Flow(out, jobs=a.jobs).run(cells(out / "cells"))
    md, _ = report.write(out, "Matched primitives: sign-off figures")
    print(md.read_text())
    return 1 if report.problems() else 0


if __name__ == "__main__":
    raise SystemExit(main())
