"""CTLE layout block ctle_bank: contract and netlist (kit DRC, LVS and the planted switch
fault: test_ctle_layout_blocks.py)."""
from pathlib import Path

import pytest

from drill.blocks.ctle import netlist
from drill.blocks.ctle.layout.bank import build
from drill.check.netlist import parse
from drill.tech import layer



def _devices(text: str, sub: str) -> set[str]:
    return {" ".join(l.split()).lower() for l in parse(text)[sub.upper()].lines}


@pytest.fixture(scope="module")
def block():
    return build()


def test_contract_and_netlist(block):
    assert block.check() == []
    x0, y0, x1, y1 = block.bbox
    nets = {e.net for e in block.escapes}
    assert nets == set(block.ports)
    for e in block.escapes:
        wide = e.net in ("vss", "s1", "s2")
        assert e.width >= (1.0 if wide else 0.29) - 1e-9
    es = sorted(block.escapes, key=lambda e: e.x0)
    assert all(b.x0 - a.x1 >= 0.6 - 1e-9 for a, b in zip(es, es[1:]))
    # dummies (*netgen comments, the MD gate parting s2 | s1) and taps removed: exactly the
    # CTLE netlist's bank devices
    mine = {l for l in _devices(block.cdl, block.name) if "ptap1" not in l and not l.startswith("md")}
    ctle = {l for l in _devices(netlist.render(lvs=True), "ctle")
            if l.startswith(("cpk", "mswpk"))}
    assert mine == ctle
    assert "*netgen: CD0 vss vss cap_cmim" in block.cdl
    m3 = layer("Metal3")
    tops = [p for p in block.cell.get_polygons(layer=m3[0], datatype=m3[1])
            if p.bounding_box()[1][1] > y1 - 0.21 + 1e-9]
    assert len(tops) == len(block.escapes)
