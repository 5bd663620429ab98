"""CTLE core cells (ctle_pair, ctle_bias): block contract, kit DRC, LVS, own rules, planted faults."""
import tempfile
from pathlib import Path

import pytest

from drill.blocks.ctle.layout.core import ESC_SPACE, MAX_W, bias_orders, build_bias, build_pair
from drill.check.rules_prims import check_prims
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


def test_bias_orders_share_one_centroid():
    """Every device of the folded mirror is point-symmetric: its centroid is the grid's
    centre in x and y; counts are the devices' units; the padding is dummies only."""
    orders = bias_orders(6, 15, 2, 44)
    assert len({len(o) for o in orders}) == 1
    n, m = len(orders), len(orders[0])
    for ch, count in (("R", 2), ("A", 44), ("B", 44)):
        pos = [(r, u) for r, o in enumerate(orders) for u, c in enumerate(o) if c == ch]
        assert len(pos) == count
        assert sum(p[0] for p in pos) / count == pytest.approx((n - 1) / 2)
        assert sum(p[1] for p in pos) / count == pytest.approx((m - 1) / 2)
    padded = bias_orders(4, 24, 2, 44)          # 96 cells for 90 units: 6 dummies
    assert sum(o.count("D") for o in padded) == 6
    with pytest.raises(ValueError):
        bias_orders(6, 14, 2, 44)               # 84 cells cannot hold 90 units


def test_bias_fits_and_s1_s2_mirror(cells):
    """At most MAX_W wide; s1 escapes are the mirror images of s2's about the centre line,
    iref on it, vss symmetric; own rules (dummies, ring, orientation) clean."""
    b, g, _ = cells["ctle_bias"]
    x0, _, x1, _ = b.bbox
    assert x1 - x0 <= MAX_W
    xc = (x0 + x1) / 2

    def spans(net):
        return sorted((round(e.x0 - xc, 3), round(e.x1 - xc, 3)) for e in b.escapes if e.net == net)
    assert spans("s1") and spans("s2") == sorted((-b1, -a1) for a1, b1 in spans("s1"))
    assert all(a < 0 for a, _ in spans("s1"))
    assert spans("vss") == sorted((-b1, -a1) for a1, b1 in spans("vss"))
    assert spans("iref") == [(-0.5, 0.5)]
    r = check_prims(g, "ctle_bias", dummies=1, rings=("ptap",), orientation=True)
    assert r.clean, r.table()


def test_bias_planted_faults():
    """A tail finger 50 nm wider (drawn) and Mtail2 1 um wider in the CDL only: LVS fails;
    the rows drawn without end dummies: PRIM.dummy fails."""
    base = Path(tempfile.mkdtemp(prefix="bias_fault_", dir=ROOT / "build" / "ctle_layout"))
    for fault in ("finger_w", "cdl_w", "no_dummies"):
        (base / fault).mkdir()
    for fault in ("finger_w", "cdl_w"):
        g, c = _write(build_bias(fault=fault), base / fault)
        assert not run_lvs(g, c, "ctle_bias").ok, fault
    g, _ = _write(build_bias(fault="no_dummies"), base / "no_dummies")
    r = check_prims(g, "ctle_bias", dummies=1, rings=("ptap",), orientation=True)
    assert any(v.rule == "PRIM.dummy" for v in r.violations), r.table()
