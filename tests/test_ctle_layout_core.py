"""CTLE core cells (ctle_pair, ctle_bias): block contract, kit DRC, LVS, one planted fault."""
import tempfile
from pathlib import Path

import pytest

from drill.blocks.ctle.layout.core import ESC_SPACE, build_bias, build_pair
from drill.check.drc import run_drc_batch
from drill.check.lvs import run_lvs
from drill.files import write_atomic, write_gds_atomic
from drill.gen.mos import Dims

ROOT = Path(__file__).resolve().parents[1]
CTLE_CDL = ROOT / "src/drill/blocks/ctle/views/ctle.cdl"
WIDE_NETS = {"vdd", "vss", "s1", "s2", "outp", "outn"}


def _write(b, d: Path) -> tuple[Path, Path]:
    return write_gds_atomic(b.lib, d / f"{b.name}.gds"), write_atomic(d / f"{b.name}.cdl", b.cdl)


@pytest.fixture(scope="module")
def cells():
    base = ROOT / "build" / "ctle_layout"
    base.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="core_", dir=base))
    blocks = [build_pair(), build_bias()]
    return {b.name: (b, *_write(b, d)) for b in blocks}


def test_contract_and_devices(cells):
    design = {ln.split()[0]: ln.split() for ln in CTLE_CDL.read_text().splitlines()
              if ln[:1] in "MRC"}
    for b, _, _ in cells.values():
        assert b.check() == []
        x0, y0, x1, y1 = b.bbox
        esc = sorted(b.escapes, key=lambda e: e.x0)
        for e in esc:
            assert e.width >= (1.0 if e.net in WIDE_NETS else Dims().track_w) - 1e-9
            assert x0 <= e.x0 and e.x1 <= x1
        for a, c in zip(esc, esc[1:]):
            assert c.x0 - a.x1 >= ESC_SPACE - 1e-9, (a, c)
        # every non-dummy, non-tap device is the design's, line for line
        devs = [ln.split() for ln in b.cdl.splitlines() if ln[:1] in "MRC"]
        own = [t for t in devs if not t[0].startswith(("MD", "R1"))]
        assert own and all(design[t[0]] == t for t in own)


def test_drc_both_cells(cells):
    res = run_drc_batch({n: (g, n) for n, (_, g, _) in cells.items()})
    for r in res.values():
        assert r.clean, r.table()


@pytest.mark.parametrize("name", ["ctle_pair", "ctle_bias"])
def test_lvs(cells, name):
    _, g, c = cells[name]
    r = run_lvs(g, c, name)
    assert r.ok, r.summary()


def test_planted_wide_finger_fails_lvs(cells):
    """One Min1 finger drawn 50 nm wider than the rest: LVS must see the size mismatch."""
    b = build_pair(fault="finger_w")
    d = Path(tempfile.mkdtemp(prefix="core_fault_", dir=ROOT / "build" / "ctle_layout"))
    g, c = _write(b, d)
    r = run_lvs(g, c, b.name)
    assert not r.ok
