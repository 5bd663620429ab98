"""ctle_dac layout block: contract, device list against ctle.cdl, kit DRC, LVS, planted fault."""
import tempfile
from pathlib import Path

import pytest

from drill.blocks.ctle.layout.dac import build, dac_orders
from drill.check.drc import run_drc
from drill.check.lvs import run_lvs
from drill.check.netlist import parse
from drill.files import build_dir, write_atomic, write_gds_atomic

CTLE_CDL = Path(__file__).parents[1] / "src/drill/blocks/ctle/views/ctle.cdl"


def _write(block) -> tuple[Path, Path]:
    base = build_dir() / "ctle_layout"
    base.mkdir(parents=True, exist_ok=True)
    out = Path(tempfile.mkdtemp(prefix="dac-", dir=base))
    gds = write_gds_atomic(block.lib, out / f"{block.name}.gds")
    cdl = write_atomic(out / f"{block.name}.cdl", block.cdl)
    return gds, cdl


@pytest.fixture(scope="module")
def block():
    return build()


def test_contract(block):
    assert block.check() == []
    nets = {e.net for e in block.escapes}
    assert nets == set(block.ports)
    wide = {"vdd", "vss", "outp", "outn"}
    assert all(e.width >= 1.0 - 1e-9 for e in block.escapes if e.net in wide)
    xs = sorted(block.escapes, key=lambda e: e.x0)
    assert all(b.x0 - a.x1 >= 0.6 - 1e-9 for a, b in zip(xs, xs[1:]))


def test_devices_are_ctle_cdl(block):
    """Without dummies and taps the block holds exactly ctle.cdl's DAC devices."""
    ref = parse(CTLE_CDL.read_text())["CTLE"].lines
    mine = parse(block.cdl)["CTLE_DAC"].lines
    keep = tuple(f"{p}{k} " for p in ("Mdac", "Mswp", "Mswn", "Minvp", "Minvn") for k in range(5))
    # pmos bulk: the NWell net here, vdd in ctle.cdl (the ntap ring joins them)
    strip = [ln.replace("ctle_dac_nw", "vdd") for ln in mine if ln.startswith(keep)]
    assert sorted(strip) == sorted(ln for ln in ref if ln.startswith(keep))


def test_dac_centroids():
    row0, row1 = dac_orders(5)
    assert sorted(row0 + row1) == sorted([0, 1] + [k for k in range(2, 5) for _ in range(2 ** (k - 1))])
    n = len(row0)
    for k in range(2, 5):   # point symmetry: bits >= 2 share the array centre
        xs = [i for i, b in enumerate(row0) if b == k] + [i for i, b in enumerate(row1) if b == k]
        assert sum(xs) / len(xs) == pytest.approx((n - 1) / 2)


def test_drc_lvs_and_fault(block):
    gds, cdl = _write(block)
    drc = run_drc(gds, block.name)
    assert drc.total == 0, drc.table()
    lvs = run_lvs(gds, cdl, block.name)
    assert lvs.ok, lvs.summary()
    # planted: one Mdac unit finger drawn 50 nm wide -> both comparisons must fail
    bad = build(fault="dac_unit_w")
    gds_b, _ = _write(bad)
    res = run_lvs(gds_b, cdl, bad.name)
    assert not res.klayout_ok and not res.netgen_ok, res.summary()
