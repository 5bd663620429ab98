"""CML driver layout and sign-off: build, kit DRC, LVS (both tools), design equivalence,
own rules, electromigration, extraction (kpex, CC mode, the whole block) and the
post-layout benches; writes build/cml_driver/signoff/ (cml_driver.gds, top cell
cml_driver; cml_driver_pex.spice: the extracted view with the schematic's pins in the
schematic's order) and, with --commit-report, signoff.md and layout.png beside this module.

    make driver-signoff       (drill driver signoff; drill signoff cml_driver runs the same cell)
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ....files import build_dir, write_atomic, write_gds_atomic
from ....tech import layer
from ....gen.floorplan import Block, Floorplan
from ....check.netcheck import compare_with_design, flatten
from ....gen.floorplan import layout_cdl
from .. import design, netlist
from . import floorplan

HERE = Path(__file__).resolve().parent
TOP = "cml_driver"


def signoff_dir() -> Path:
    return build_dir() / "cml_driver" / "signoff"


@dataclass
class Built:
    fp: Floorplan
    blocks: list[Block]
    gds: Path
    flat_gds: Path
    cdl: Path
    trunks: dict
    equivalence: list[str] = field(default_factory=list)


def build(out: Path | None = None, p: dict | None = None, faults: dict | None = None,
          top_fault: str | None = None, compare_to: dict | None = None) -> Built:
    """Draw the driver; write its GDS (hierarchical and flat, the flat one with the top's
    port labels only) and the flat layout netlist, and compare that with the design
    (compare_to: the design to compare with when p is a planted fault's drawing)."""
    p = p or design.load()
    out = Path(out or signoff_dir())
    out.mkdir(parents=True, exist_ok=True)
    fp, blocks, trunks = floorplan.build(p, faults, top_fault)
    gds = write_gds_atomic(fp.lib, out / f"{TOP}.gds")
    flat_lib = gdstk.Library(unit=1e-6, precision=1e-9)
    flat_lib.add(ports_only(fp.top.copy(TOP).flatten()))
    flat_gds = write_gds_atomic(flat_lib, out / f"{TOP}_flat.gds")
    cdl_text = flatten(layout_cdl(blocks, design.PINS, top=TOP), TOP)
    cdl = write_atomic(out / f"{TOP}_layout.cdl", cdl_text)
    eq = compare_with_design(cdl_text, netlist.render(compare_to or p, lvs=True), top=TOP)
    return Built(fp, blocks, gds, flat_gds, cdl, trunks, eq)


def ports_only(cell: gdstk.Cell) -> gdstk.Cell:
    """The flat top keeps its own pin labels (Metal4, on the band tracks) and the kit's tap
    markers; the blocks' labels on Metal1-3 (escapes, the resistor strings' track pins)
    would name internal nets as ports, or join by name a net the routing left open."""
    drop = {layer(m, "text") for m in ("Metal1", "Metal2", "Metal3")}
    for lab in [x for x in cell.labels if (x.layer, x.texttype) in drop]:
        cell.remove(lab)
    return cell


def area_mm2(fp: Floorplan) -> float:
    x0, y0, x1, y1 = fp.bbox
    return (x1 - x0) * (y1 - y0) * 1e-6


def summary(b: Built) -> dict:
    x0, y0, x1, y1 = b.fp.bbox
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3),
            "area_mm2": round(area_mm2(b.fp), 5),
            "blocks": {k.name: [round(v, 3) for v in k.bbox] for k in b.blocks},
            "placed": {k.name: [round(v + b.fp.origins[k.name][i % 2], 3) for i, v in enumerate(k.bbox)]
                       for k in b.blocks},
            "equivalence": b.equivalence, "em": b.fp.em_violations(),
            "em_pieces": len(b.fp.pieces), "trunks": b.trunks}


def driver_cell(b: Built, name: str = TOP):
    """The drawn driver as a sign-off cell: kit DRC on the hierarchical GDS, LVS and
    capacitance extraction (CC: the whole block in minutes) on the flat copy."""
    from ....signoff import Cell, PexOptions
    return Cell(name, "cml_driver", b.gds, TOP, lvs_netlist=b.cdl, ports=tuple(design.PINS),
                lvs_gds=b.flat_gds, pex=PexOptions(mode="CC"), info={"built": b})


def extracted_view(flow, cell, out: Path) -> str:
    """The extracted view: the kpex netlist in canonical form (check.pex.canonical), fingers
    merged, under `cml_driver` with the schematic's pins in the schematic's order; written
    to out/cml_driver_pex.spice."""
    from ....check.pex import canonical
    from ....check.pex import merge_fingers, wrap
    cc = flow.extract(cell).netlist
    # canonical: kpex numbers nets differently from run to run, and the latches' operating
    # point (several solutions) with them; this view is the same for the same layout
    core = write_atomic(out / f"{TOP}_pex_core.spice", merge_fingers(canonical(cc.read_text())))
    dut = wrap(core, TOP, design.PINS, name=TOP)
    write_atomic(out / f"{TOP}_pex.spice", dut)
    return dut


def signoff(out: Path | None = None, post: bool = True, report: Path | None = None,
            picture: Path | None = None, jobs: int = 2, schematic: bool = True,
            extra_drc: list | None = None) -> dict:
    """Every check on the drawn driver through the one sign-off flow (drill.signoff.Flow:
    kit DRC, LVS on both tools, extraction, each cached by content), its own rules and
    electromigration, and the post-layout benches on the extracted view (and, with
    `schematic`, the same benches on the schematic beside it); returns the figures.
    `extra_drc` cells join the one DRC batch (the tests' planted faults)."""
    from concurrent.futures import ThreadPoolExecutor
    from ....signoff import Flow
    from . import post as post_mod, rules
    t0 = time.time()
    p = design.load()
    b = build(out, p)
    out = b.gds.parent
    flow = Flow(out / "flow", jobs=jobs)
    cell = driver_cell(b)
    res: dict = {"layout": summary(b), "seconds": {}}

    def stage(name, fn):
        t = time.time()
        value = fn()
        res["seconds"][name] = round(time.time() - t, 1)
        print(f"[signoff] {name}: {res['seconds'][name]} s", flush=True)
        return value
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        f_drc = pool.submit(stage, "drc", lambda: flow.drc([cell] + list(extra_drc or []))[TOP])
        f_lvs = pool.submit(stage, "lvs", lambda: flow.lvs(cell))
        f_pex = pool.submit(stage, "pex", lambda: flow.extract(cell)) if post else None
        res["rules"] = stage("rules", lambda: rules.check_blocks(b.gds))
        res["drc"] = dict(f_drc.result().counts)
        lvs = f_lvs.result()
        res["lvs"] = {"match": lvs.ok, "klayout": lvs.klayout_ok, "netgen": lvs.netgen_ok,
                      "problems": lvs.problems[:20]}
        if f_pex:
            f_pex.result()
    if post:
        dut = extracted_view(flow, cell, out)
        res["parasitics"] = post_mod.wiring(flow.extract(cell).netlist, dut, p)
        from .parasitics import table as fast_table
        res["fast_nets"] = fast_table(dut, p)
        res["post"] = stage("post", lambda: post_mod.run_post(p, dut, schematic))
    res["seconds"]["total"] = round(time.time() - t0, 1)
    write_atomic(out / "signoff.json", json.dumps(res, indent=1, default=float))
    if picture:
        from ....signoff.picture import render
        x0, y0, x1, y1 = b.fp.bbox
        render(b.fp.top, picture, f"cml_driver layout {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if report:
        from .report import write_report
        write_report(res, report)
    return res


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="drill driver signoff")
    ap.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    ap.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture beside this module")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="checks run side by side")
    a = ap.parse_args(argv)
    here = signoff_dir()
    res = signoff(post=not a.no_post, jobs=a.jobs,
                  report=HERE / "signoff.md" if a.commit_report else here / "signoff.md",
                  picture=HERE / "layout.png" if a.commit_report else here / "layout.png")
    from .report import failures, print_summary
    print_summary(res)
    bad = failures(res)
    for line in bad:
        print(f"FAIL {line}")
    print(f"sign-off {'PASSED' if not bad else 'FAILED'} in {res['seconds']['total']:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
