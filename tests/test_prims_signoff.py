"""Every primitive at three or more sizes (drill.check.prims_report.CASES): kit DRC with
zero errors (one batch run for all), LVS match in both comparisons, own rules clean; and
planted faults caught: one finger mis-sized (LVS), a shield shorted or a signal opened."""
import pytest

from drill.check.drc import run_drc_batch
from drill.check.lvs import run_lvs
from drill.check.prims_report import MIRRORS, PAIRS, RINGS, ROUTES, RSTRINGS, build_all
from drill.gen.mirror import mirror
from drill.gen.pair import pair
from drill.gen.route import ShieldStyle
from route_case import make_case as route_case

CASES = [*PAIRS, *MIRRORS, *RSTRINGS, *RINGS, *ROUTES]


@pytest.fixture(scope="session")
def cells(tmp_path_factory):
    """All cases built once per test process (generation is cheap; PCells are cached)."""
    return build_all(tmp_path_factory.mktemp("prims"))


def test_drc_all_primitives_one_batch(cells):
    """One kit DRC run for every case (the deck's start-up dominates its cost)."""
    res = run_drc_batch({n: (b.paths["gds"], b.cell) for n, b in cells.items()})
    dirty = {n: r.table() for n, r in res.items() if not r.clean}
    assert not dirty, "\n".join(dirty.values())
    assert len(res) == len(CASES) and len({b.kind for b in cells.values()}) == 5
    for kind in ("pair", "mirror", "rstring", "ring", "route"):
        assert sum(b.kind == kind for b in cells.values()) >= 3


@pytest.mark.parametrize("case", CASES)
def test_lvs_and_own_rules(cells, case):
    b = cells[case]
    r = run_lvs(b.paths["gds"], b.paths["cdl"], b.cell)
    assert r.ok, r.summary()
    assert not b.rules, b.rules


def test_statement_pair_is_in_the_set(cells):
    b = cells["pair_stmt"]
    assert b.params == dict(dev="sg13_lv_nmos", w="4u", l="0.13u", fingers=8, style="crossquad",
                            dummies=2)
    assert b.info["rows"] == ["DD AABB DD", "DD BBAA DD"]


@pytest.mark.parametrize("make", [
    lambda: pair("sg13_lv_nmos", "4u", "0.13u", 8, "crossquad", 2, fault="finger_w"),
    lambda: mirror("sg13_lv_pmos", "1u", "0.5u", 2, 4, 1, fault="finger_w"),
])
def test_lvs_catches_one_missized_finger(out, make):
    v = make()
    p = v.write(out / f"{v.name}.gds")
    r = run_lvs(p["gds"], p["cdl"], v.name)
    assert not r.klayout_ok and not r.netgen_ok, r.summary()


@pytest.mark.parametrize("fault", ["short", "open"])
def test_lvs_catches_route_faults(out, fault):
    kw = ROUTES["route_m3"]
    gds, cdl, _ = route_case(out, kw["points"], kw["nets"], ShieldStyle(kw["layer"], below=True),
                             fault=fault, name=f"route_{fault}")
    r = run_lvs(gds, cdl)
    assert not r.ok, r.summary()
    if fault == "short":
        assert not r.klayout_ok and not r.netgen_ok, r.summary()


def test_ring_as_the_statement_types_it_matches_lvs(out):
    """`drill ring --around pair.gds --kind ptap`, no --netlist: kit LVS on the CDL it wrote."""
    import subprocess
    import sys

    drill = [sys.executable, "-m", "drill.cli"]
    r = subprocess.run(drill + ["pair", "--dev", "sg13_lv_nmos", "--w", "4u", "--l", "0.13u",
                                "--fingers", "8", "--style", "crossquad", "--dummies", "2",
                                "-o", str(out / "pair.gds")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(drill + ["ring", "--around", str(out / "pair.gds"), "--kind", "ptap",
                                "--name", "pair_ptapring", "-o", str(out / "ring.gds")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lvs = run_lvs(out / "ring.gds", out / "ring.cdl", "pair_ptapring")
    assert lvs.ok, lvs.summary()
