"""CTLE layout and sign-off: build, DRC, LVS (both tools), design equivalence, own rules,
electromigration, extraction and post-layout benches; writes build/ctle/signoff/ (ctle.gds
with top cell ctle, ctle_pex.spice: the extracted view with the schematic's pins) and the
committed report beside this module.

    make signoff            (drill ctle signoff [--form full])
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ....files import build_dir, write_atomic, write_gds_atomic
from ....tech import rule, snap
from .. import design
from ....gen.floorplan import (Block, Floorplan, Routing, Tier, block_gap, joined, layout_cdl,
                               ports_only, stack, track_width)
from ....check.netcheck import compare_with_design, flatten

HERE = Path(__file__).resolve().parent


def signoff_dir() -> Path:
    return build_dir() / "ctle" / "signoff"


# Track widths (um): supplies and the high-current nets wide, signals at the via pad size;
# the source nets 3 um (twice their current's need): their wiring is in series with the
# peaking bank, and 1.5 um left the pair-to-plates path at 22.7 ohm (hand_analysis.md s. 11).
# Currents the wiring is sized for (mA): the specification's 5 mA supply limit for the
# supplies, half of it for each side's source and output net (the pair's and tails' current).
# Track order in a band, bottom up: vss between the two source nets and the two outputs
# apart (a coupling between the two sides counts twice in the differential half circuit,
# one to vss once); each output beside its own side's input and source.
ROUTING = Routing(
    wide={"vdd": 3.0, "vss": 3.0, "s1": 3.0, "s2": 3.0, "outp": 1.5, "outn": 1.5},
    em_ma={"vdd": 5.0, "vss": 5.0, "s1": 2.5, "s2": 2.5, "outp": 2.5, "outn": 2.5},
    order=("outn", "inp", "s1", "vss", "s2", "inn", "outp", "iref", "pk0", "pk1", "pk2",
           "g0", "g1", "g2", "os0", "os1", "os2", "os3", "os4", "vdd"))

# tiers bottom-up on the axis of symmetry, in facing pairs that share a band: the bank
# (Metal4/5 of its own: no trunk may cross it) under the tails; the degeneration under the
# pair, whose sources and drains face it; the offset DAC under the loads
ORDER = ("bank", "bias", "degen", "pair", "dac", "load")
DOWN = {"bias", "pair", "load"}


def build_blocks(p: dict, faults: dict[str, str] | None = None) -> list[Block]:
    """The blocks in floorplan order; `faults` maps a block key to its planted fault."""
    from . import bank, core, dac, resistors
    f = faults or {}
    makers = {"dac": dac.build, "load": resistors.build_load, "pair": core.build_pair,
              "degen": resistors.build_degen, "bank": bank.build, "bias": core.build_bias}
    return [makers[k](p, fault=f.get(k)) for k in ORDER]


def trunk_plan(blocks: list[Block]) -> dict[str, list[float]]:
    """x of each net's vertical trunk(s), mirror images about the axis for the differential
    nets: s1/s2 stand on the pair's source escapes (down to the tails and the bank),
    outn/outp on the loads' escapes (up from the pair's drains, far apart so the two
    outputs hardly couple). vss and vdd run on both sides and iref on the left, just
    inside the bank's width: they pass over the MOS and resistor blocks above it (which
    draw no Metal5), so the stack is as wide as its widest block."""
    pair = next(b for b in blocks if b.name == "ctle_pair")
    x0, _, x1, _ = pair.bbox
    xc = (x0 + x1) / 2
    at = {e.net: snap((e.x0 + e.x1) / 2 - xc) for e in pair.escapes}
    bank = next(b for b in blocks if b.name == "ctle_bank")
    x = snap((bank.bbox[2] - bank.bbox[0]) / 2, up=False)
    space = rule("Mn_e")
    side = {}
    for net in ("vss", "vdd", "iref"):
        w = track_width(net, ROUTING)
        side[net] = snap(x - w / 2, up=False)
        x = snap(x - w - space, up=False)
    load = next(b for b in blocks if b.name == "ctle_load")
    lc = (load.bbox[0] + load.bbox[2]) / 2
    out = {e.net: snap((e.x0 + e.x1) / 2 - lc) for e in load.escapes}
    return {"s1": [at["s1"]], "s2": [at["s2"]], "outn": [out["outn"]], "outp": [out["outp"]],
            "vss": [-side["vss"], side["vss"]], "vdd": [-side["vdd"], side["vdd"]],
            "iref": [-side["iref"]]}


@dataclass
class Built:
    fp: Floorplan
    blocks: list[Block]
    gds: Path
    flat_gds: Path
    cdl: Path
    equivalence: list[str] = field(default_factory=list)


def build(out: Path | None = None, p: dict | None = None, faults: dict[str, str] | None = None,
          top_fault: str | None = None) -> Built:
    """Draw the CTLE and write its GDS (hierarchical and flat) and flat layout netlist."""
    p = p or design.load()
    out = Path(out or signoff_dir())
    out.mkdir(parents=True, exist_ok=True)
    ports = design.pins(p)
    blocks = build_blocks(p, faults)
    tiers = [Tier([b], down=k in DOWN) for k, b in zip(ORDER, blocks)]
    fp = stack(tiers, ports, trunk_plan(blocks), "ctle", ROUTING, fault=top_fault)
    gds = write_gds_atomic(fp.lib, out / "ctle.gds")
    flat_lib = gdstk.Library(unit=1e-6, precision=1e-9)
    flat_lib.add(ports_only(fp.top.copy("ctle").flatten()))
    flat_gds = write_gds_atomic(flat_lib, out / "ctle_flat.gds")
    cdl_text = flatten(layout_cdl(blocks, ports, "ctle"), "ctle")
    cdl = write_atomic(out / "ctle_layout.cdl", cdl_text)
    from .. import netlist
    eq = compare_with_design(cdl_text, netlist.render(p, lvs=True))
    return Built(fp, blocks, gds, flat_gds, cdl, eq)


def area_mm2(fp: Floorplan) -> float:
    x0, y0, x1, y1 = fp.bbox
    return (x1 - x0) * (y1 - y0) * 1e-6


def summary(b: Built) -> dict:
    x0, y0, x1, y1 = b.fp.bbox
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3),
            "area_mm2": round(area_mm2(b.fp), 5),
            "blocks": {k.name: [round(v, 3) for v in k.bbox] for k in b.blocks},
            "equivalence": b.equivalence, "em": b.fp.em_violations(),
            "em_pieces": len(b.fp.pieces)}


def block_cell(blk: Block, folder: Path, name: str | None = None, mode: str = "RC"):
    """A layout block under its routing band (block.joined: a net's escapes joined as the top
    level joins them, ports labelled), written with its renamed CDL, as a sign-off cell."""
    from ....signoff import Cell, PexOptions
    fp = joined(blk, ROUTING)
    top = fp.top.name
    folder.mkdir(parents=True, exist_ok=True)
    gds = write_gds_atomic(fp.lib, folder / f"{top}.gds")
    cdl = write_atomic(folder / f"{top}.cdl",
                       blk.cdl.replace(f".SUBCKT {blk.name} ", f".SUBCKT {top} ")
                       .replace(f".ENDS {blk.name}", f".ENDS {top}"))
    return Cell(name or top, "ctle", gds, top, lvs_netlist=cdl, pex=PexOptions(mode=mode))


def bank_cell(out: Path, p: dict):
    """The bank block as a sign-off cell extracted in RC mode: the wiring resistance in
    series with each capacitor."""
    from . import bank
    return block_cell(bank.build(p), out / "bank_rc")


def ctle_cell(b: Built, p: dict):
    """The drawn CTLE as a sign-off cell: kit DRC on the hierarchical GDS, LVS and
    capacitance extraction on the flat copy (only the top's port labels)."""
    from ....signoff import Cell, PexOptions
    return Cell("ctle", "ctle", b.gds, "ctle", lvs_netlist=b.cdl, ports=tuple(design.pins(p)),
                lvs_gds=b.flat_gds, pex=PexOptions(mode="CC"), info={"built": b})


# TICER reduction of the whole block's RC extraction: nodes whose time constant is under
# 1 ps go (the peak sits near 3 GHz, tau 50 ps); 3.4 k resistors and 44 k capacitors remain
RC_TAU = "1p"


def rc_cell(b: Built, p: dict):
    """The drawn CTLE as the RC sign-off cell: the same flat layout extracted with its
    wiring resistance (kpex 2.5D RC, TICER-reduced), for the AC rows."""
    from ....signoff import Cell, PexOptions
    return Cell("ctle_rc", "ctle", b.gds, "ctle", lvs_netlist=b.cdl, ports=tuple(design.pins(p)),
                lvs_gds=b.flat_gds, pex=PexOptions(mode="RC", reduce_tau=RC_TAU),
                info={"built": b})


def rc_view(flow, cell, p: dict, out: Path) -> str:
    """The RC view (schematic pins, fingers merged), written beside the CC view as
    ctle_pex_rc.spice; it selects the KLU solver (`.options klu`), ~3x faster than ngspice's
    default SPARSE on this deck."""
    from . import post as post_mod
    net = flow.extract(cell).netlist
    core = write_atomic(out / "ctle_pex_rc_core.spice", post_mod.merge_fingers(net.read_text()))
    dut = ("* the CTLE's RC-extracted view: solve with KLU\n.options klu\n"
           + post_mod.wrap(core, "ctle", design.pins(p)))
    write_atomic(out / "ctle_pex_rc.spice", dut)
    return dut


def extracted_view(flow, cell, bank, p: dict, out: Path) -> tuple[str, dict]:
    """The extracted view (schematic pins, fingers merged, the bank path's resistance put
    back from the bank's RC extraction) and the parasitics measured on the way."""
    from . import parasitics
    from . import post as post_mod
    cc = flow.extract(cell).netlist
    path = parasitics.bank_path(flow.extract(bank).netlist)
    core = write_atomic(out / "ctle_pex_core.spice", post_mod.merge_fingers(
        parasitics.annotate(cc.read_text(), parasitics.worst_by_size(path))))
    dut = post_mod.wrap(core, "ctle", design.pins(p))
    write_atomic(out / "ctle_pex.spice", dut)
    return dut, {"wiring_ff": parasitics.wiring(cc), "bank_path": path,
                 "budget": parasitics.BUDGET}


def signoff(out: Path | None = None, post: bool = True, form: str = "short",
            report: Path | None = None, picture: Path | None = None, jobs: int = 2) -> dict:
    """Every check on the drawn CTLE through the one sign-off flow (drill.signoff.Flow: kit
    DRC, LVS on both tools, extraction, each cached by content so tests and `make signoff`
    share them), plus the CTLE's own rules, electromigration and its post-layout benches on
    both views; returns the figures (and writes the report if asked)."""
    from concurrent.futures import ThreadPoolExecutor
    from ....signoff import Flow
    from . import rules
    from . import post as post_mod
    t0 = time.time()
    p = design.load()
    b = build(out, p)
    out = b.gds.parent
    flow = Flow(out / "flow", jobs=jobs)
    cell, bank, rc = ctle_cell(b, p), bank_cell(out, p), rc_cell(b, p)
    res: dict = {"layout": summary(b), "seconds": {}, "form": form}

    def stage(name, fn):
        t = time.time()
        value = fn()
        res["seconds"][name] = round(time.time() - t, 1)
        print(f"[signoff] {name}: {res['seconds'][name]} s", flush=True)
        return value
    # the checks and the extractions are independent: run them side by side, the longest
    # (the whole block's RC extraction) first
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        if post:
            f_rc = pool.submit(stage, "pex_rc", lambda: flow.extract(rc))
        f_drc = pool.submit(stage, "drc", lambda: flow.drc([cell])["ctle"])
        f_lvs = pool.submit(stage, "lvs", lambda: flow.lvs(cell))
        f_rules = pool.submit(stage, "rules", lambda: rules.check_all(b, out))
        if post:
            f_pex = pool.submit(stage, "pex", lambda: flow.extract(cell))
            f_bank = pool.submit(stage, "pex_bank_rc", lambda: flow.extract(bank))
            # the schematic view needs no extraction: it fills the wait for kpex
            f_sch = pool.submit(stage, "post_sch", lambda: post_mod.run_view(p, None, form))
        res["drc"] = dict(f_drc.result().counts)
        lvs = f_lvs.result()
        res["lvs"] = {"match": lvs.ok, "klayout": lvs.klayout_ok, "netgen": lvs.netgen_ok,
                      "problems": lvs.problems[:20]}
        res["rules"] = f_rules.result()
        if post:
            f_pex.result()
            f_bank.result()
            f_rc.result()
    if post:
        dut, res["parasitics"] = extracted_view(flow, cell, bank, p, out)
        dut_rc = rc_view(flow, rc, p, out)
        from . import parasitics
        res["parasitics"]["resistance"] = parasitics.resistance(out / "ctle_pex_rc_core.spice")
        res["parasitics"]["r_budget"] = parasitics.R_BUDGET
        res["post"] = stage("post", lambda: post_mod.run_post(p, dut, form, sch=f_sch.result(),
                                                              dut_rc=dut_rc))
        res["post"]["rc_tau"] = RC_TAU
    res["seconds"]["total"] = round(time.time() - t0, 1)
    write_atomic(out / "signoff.json", json.dumps(res, indent=1))
    if picture:
        from ....signoff.picture import render
        x0, y0, x1, y1 = b.fp.bbox
        render(b.fp.top, picture, f"ctle layout {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if report:
        from .report import write_report
        write_report(res, report)
    return res


def passed(res: dict) -> list[str]:
    """Failures of a sign-off result (empty when it is clean and in spec)."""
    from .report import failures
    return failures(res)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="drill ctle signoff")
    ap.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    ap.add_argument("--form", choices=("short", "full"), default="short",
                    help="post-layout Monte Carlo N=100 (short) or 400 (full)")
    ap.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture beside this module")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="checks run side by side")
    a = ap.parse_args(argv)
    here = signoff_dir()
    res = signoff(post=not a.no_post, form=a.form, jobs=a.jobs,
                  report=HERE / "signoff.md" if a.commit_report else here / "signoff.md",
                  picture=HERE / "layout.png" if a.commit_report else here / "layout.png")
    from .report import print_summary
    print_summary(res)
    bad = passed(res)
    for line in bad:
        print(f"FAIL {line}")
    print(f"sign-off {'PASSED' if not bad else 'FAILED'} in {res['seconds']['total']:.0f} s "
          f"(stages: {', '.join(f'{k} {v} s' for k, v in res['seconds'].items() if k != 'total')})")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
