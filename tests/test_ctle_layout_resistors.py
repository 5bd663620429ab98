"""CTLE resistor blocks (loads, degeneration + gain trim): the block contract (kit DRC, LVS
and the planted trim fault: test_ctle_layout_blocks.py)."""
from drill.blocks.ctle.layout.resistors import build_degen, build_load


def test_contract():
    for b in (build_load(), build_degen()):
        assert b.check() == [], b.check()
        assert {e.net for e in b.escapes} == set(b.ports)
        for e in b.escapes:
            assert e.width >= (1.0 - 1e-9 if e.net in ("vss", "vdd", "s1", "s2", "outp", "outn")
                               else 0.29 - 1e-9)
