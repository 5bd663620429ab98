"""ctle_dac layout block: contract, device list against ctle.cdl, unit centroids, own rules,
kit DRC, LVS, planted faults (a wide unit finger: LVS; the old LSB-with-dummy pairing: PRIM.orient)."""
import tempfile
from pathlib import Path

import pytest

from drill.blocks.ctle.layout.dac import MAX_W, build, dac_orders, dac_plan
from drill.blocks.ctle import design
from drill.check.rules_prims import check_prims
from drill.gen.mos import RowPlan
from drill.gen.mos_array import ArraySpec, build_array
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
    """Every bit >= 1 is point-symmetric about the grid centre; the LSB and one dummy unit
    are each other's point image; counts are the bits' unit counts."""
    grid = dac_orders(5, 8, 4)
    flat = [k for row in grid for k in row]
    assert sorted(flat) == sorted([-1, 0] + [k for k in range(1, 5) for _ in range(2 ** k)])
    n, m = len(grid), len(grid[0])
    for r in range(n):
        for u in range(m):
            k, img = grid[r][u], grid[n - 1 - r][m - 1 - u]
            assert k == img or {k, img} == {0, -1}
    with pytest.raises(Exception):
        dac_orders(5, 7, 4)                 # odd rows: no point symmetry


def test_fits_and_outputs_mirror(block):
    x0, _, x1, _ = block.bbox
    assert x1 - x0 <= MAX_W
    xc = (x0 + x1) / 2
    e = {x.net: x for x in block.escapes if x.net in ("outp", "outn", "iref")}
    assert e["outp"].x0 - xc == pytest.approx(-(e["outn"].x1 - xc))
    assert e["iref"].x0 - xc == pytest.approx(-(e["iref"].x1 - xc))


def _units_with_old_lsb(out: Path) -> Path:
    """Planted: the pre-fix LSB, one finger beside a dummy in a shared-drain pair."""
    u = design.load()["os_dac"]["unit"]
    grid = dac_orders(5, 8, 4)
    plans = [dac_plan(row, 5) for row in grid]
    r = next(i for i, row in enumerate(grid) if 0 in row)
    pl = plans[r]
    i = pl.device.index("Mdac0")
    gates, dev = list(pl.gate_nets), list(pl.device)
    gates[i], dev[i] = "vss", "MD"
    plans[r] = RowPlan(gates, dev, pl.strip_nets, pl.sd_tracks, pl.gate_tracks, pl.dummy_tie)
    lib, _ = build_array(ArraySpec("old_lsb", "sg13_lv_nmos", u["w"] / u["ng"], u["l"], plans,
                                   [], [], [], "vss"))
    return write_gds_atomic(lib, out / "old_lsb.gds")


def test_own_rules_and_planted_pairing(block):
    gds, _ = _write(block)
    r = check_prims(gds, "ctle_dac_units", dummies=1, rings=("ptap",), orientation=True)
    assert r.clean, r.table()
    bad = check_prims(_units_with_old_lsb(gds.parent), "old_lsb", dummies=1, rings=("ptap",),
                      orientation=True)
    assert [v.rule for v in bad.violations] == ["PRIM.orient"], bad.table()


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
