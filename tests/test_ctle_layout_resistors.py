"""CTLE resistor blocks (loads, degeneration + gain trim): contract, kit DRC (one batch for
both), LVS match for both, and a planted fault: one trim half drawn 10 % long -> mismatch."""
from pathlib import Path

import pytest

from drill.blocks.ctle.layout.resistors import build_degen, build_load
from drill.check.drc import run_drc_batch
from drill.check.lvs import run_lvs
from drill.files import write_atomic, write_gds_atomic


def _write(b, out):
    gds = write_gds_atomic(b.lib, out / f"{b.name}.gds")
    cdl = write_atomic(out / f"{b.name}.cdl", b.cdl)
    return gds, cdl


@pytest.fixture(scope="module")
def blocks():
    out = Path(__file__).resolve().parents[1] / "build" / "ctle_layout" / "resistors"
    out.mkdir(parents=True, exist_ok=True)
    return {b.name: (b, *_write(b, out)) for b in (build_load(), build_degen())}


def test_contract(blocks):
    for b, _, _ in blocks.values():
        assert b.check() == [], b.check()
        assert {e.net for e in b.escapes} == set(b.ports)
        for e in b.escapes:
            assert e.width >= (1.0 - 1e-9 if e.net in ("vss", "vdd", "s1", "s2", "outp", "outn")
                               else 0.29 - 1e-9)


def test_drc_both(blocks):
    res = run_drc_batch({n: (gds, n) for n, (_, gds, _) in blocks.items()})
    dirty = {n: r.table() for n, r in res.items() if not r.clean}
    assert not dirty, "\n".join(dirty.values())


@pytest.mark.parametrize("name", ["ctle_load", "ctle_degen"])
def test_lvs(blocks, name):
    _, gds, cdl = blocks[name]
    r = run_lvs(gds, cdl, name)
    assert r.ok, r.summary()


def test_lvs_catches_long_trim_half(out):
    b = build_degen(fault="trim_l")
    gds, cdl = _write(b, out)
    r = run_lvs(gds, cdl, b.name)
    assert not r.klayout_ok and not r.netgen_ok, r.summary()
