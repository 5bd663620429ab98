"""The compact CML latch cell (drill.gen.cml_latch) standalone: kit DRC 0, LVS match on both
tools, own rules (end dummies, closed ptap ring, orientation) clean, outputs drawn as mirror
images and their extracted wiring under the budget of the phase detector's hand analysis
(s.9, 10 fF per output). Planted faults: one tracking finger drawn as a dummy (LVS must fail)
and the cell without its ring (own rules must fail)."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from drill.check.rules_prims import check_prims
from drill.errors import DrillError
from drill.gen.cml_latch import LatchNets, LatchSpec, Mos, Res, build_latch, pair_fingers
from drill.gen.floorplan import joined, layout_cdl
from drill.signoff import Cell, Flow, PexOptions
from drill.tech import layer

OUT = Path(__file__).resolve().parents[1] / "build" / "tests" / "cml_latch"
NETS = LatchNets("ip", "in", "op", "on", "ckt", "ckh", bias="bias", top="vdd")


def _spec(name="lt", **kw) -> LatchSpec:
    """The phase detector's regular latch (params.json: tail 40/0.5, clock 16/0.13, track
    5/0.13, cross 8/0.13, load 2 x 5.5 um)."""
    return LatchSpec(name, NETS, tail=Mos(40, 0.5, 10), clock=Mos(16, 0.13, 4), track=Mos(5, 0.13, 2),
                     cross=Mos(8, 0.13, 4), load=Res(2, 5.5), load_ohm=747.9, tail_ma=0.5, **kw)


def _cell(block, out: Path) -> Cell:
    """The latch under a top that joins its escapes in one band (what LVS and kpex see)."""
    out.mkdir(parents=True, exist_ok=True)
    fp = joined(block)
    top = f"{block.name}_joined"
    gds = out / f"{block.name}.gds"
    fp.lib.write_gds(str(gds))
    ports = [p for p in block.ports if p != "sub!"]
    cdl = out / f"{block.name}.cdl"
    cdl.write_text(layout_cdl([block], ports, top))
    return Cell(block.name, "test", gds, top, lvs_netlist=cdl, ports=tuple(ports),
                pex=PexOptions(mode="CC"))


@pytest.fixture(scope="module")
def flow():
    return Flow(OUT / "flow", jobs=2)


@pytest.fixture(scope="module")
def latch():
    return build_latch(_spec())


@pytest.fixture(scope="module")
def cell(latch):
    return _cell(latch, OUT / "plain")


def test_escapes_and_contract(latch):
    assert latch.check() == []
    nets = {e.net for e in latch.escapes}
    assert nets == {"ip", "in", "op", "on", "ckt", "ckh", "bias", "vdd", "vss"}   # no internal net leaves


def test_outputs_are_mirror_images(latch):
    """on's escape is op's mirror image, and so is every x extent of on's tracks (a track
    each in the load, drain and cross-gate rows, at their own heights) of one of op's."""
    e = {x.net: x for x in latch.escapes}
    assert e["on"].x0 == pytest.approx(-e["op"].x1) and e["on"].width == pytest.approx(e["op"].width)
    t = latch.notes["tracks"]
    assert len(t["on"]) == len(t["op"]) == 4
    mirror = sorted((round(-b, 3), round(-a, 3)) for a, _, b, _ in t["on"])
    assert mirror == sorted((round(a, 3), round(b, 3)) for a, _, b, _ in t["op"])
    assert sorted(round(y1 - y0, 3) for _, y0, _, y1 in t["on"]) == \
        sorted(round(y1 - y0, 3) for _, y0, _, y1 in t["op"])


def test_pair_rows_are_common_centroid():
    f = pair_fingers("A", "B", "da", "db", "s", "ga", "gb", 4)
    pos = {d: [k for k, x in enumerate(f) if x[0] == d] for d in "AB"}
    assert sum(pos["A"]) == sum(pos["B"]) and f[0][2] == "s" and f[-1][3] == "s"
    with pytest.raises(DrillError, match="even finger count"):
        pair_fingers("A", "B", "da", "db", "s", "ga", "gb", 3)


def test_drc_lvs_and_own_rules_clean(latch, cell, flow):
    assert sum(flow.drc([cell])[cell.name].counts.values()) == 0
    r = flow.lvs(cell)
    assert r.klayout_ok and r.netgen_ok, r.problems
    blk = OUT / "plain" / "block.gds"
    latch.lib.write_gds(str(blk))
    res = check_prims(blk, latch.name, dummies=1, rings=("ptap",), orientation=True)
    assert res.clean, res.table()
    assert res.resistors == 4 and res.fingers > 0


def test_output_wiring_within_budget_and_balanced(cell, flow):
    """kpex CC of the standalone cell (its band included): each output's wiring under the
    hand analysis's 10 fF, the two within 10 % of each other."""
    c = flow.extract(cell).net_c_ff
    assert c["on"] < 10.0 and c["op"] < 10.0, (c["on"], c["op"])
    assert abs(c["on"] - c["op"]) < 0.1 * max(c["on"], c["op"]), (c["on"], c["op"])


# ------------------------------------------------------------------ planted faults

def test_lvs_catches_a_mis_sized_tracking_device(flow):
    bad = build_latch(_spec("lt_tr", fault={"tr1": 1}))
    assert not flow.lvs(_cell(bad, OUT / "fault_tr")).ok


def test_own_rules_catch_a_missing_ring(latch):
    """The same cell with its tap ring's diffusion removed: PRIM.ring must fail."""
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "fault_ring.gds"
    latch.lib.write_gds(str(path))
    lib = gdstk.read_gds(str(path))                  # a copy: the fixture's cell stays intact
    top = next(c for c in lib.cells if c.name == latch.name)
    act = layer("Activ")
    rings = [p for p in top.polygons if (p.layer, p.datatype) == act]
    assert rings
    top.remove(*rings)
    lib.write_gds(str(path))
    res = check_prims(path, latch.name, dummies=1, rings=("ptap",), orientation=True)
    assert any(v.rule == "PRIM.ring" for v in res.violations), res.table()


def test_spec_refuses_what_it_cannot_draw():
    with pytest.raises(DrillError, match="cannot fold"):
        build_latch(_spec(tail_rows=20))          # 10 fingers cannot fold into 20 rows
    with pytest.raises(DrillError, match="fewer than"):
        build_latch(_spec(fault={"tr1": 3}))      # the device has 2 fingers
