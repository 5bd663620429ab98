"""Every primitive at three or more sizes (drill.signoff.prims.CASES) through the sign-off
flow: kit DRC with zero errors (the session's one batched run), LVS match in both
comparisons, own rules clean; and planted faults caught: one finger mis-sized (LVS), a
shield shorted or a signal opened."""
import pytest

import signoff_session as session
from drill.gen.mirror import mirror
from drill.signoff import Cell
from drill.signoff.openfigs import hold
from drill.signoff.prims import CASES, pair_cell, route_case_cell


@pytest.fixture(scope="session", autouse=True)
def _session_drc_in_background():
    session.drc_started()


@pytest.fixture(scope="session")
def cells():
    return session.prims_cells()


def test_drc_all_primitives_one_batch(cells):
    """One kit DRC run for every cell of the session (the deck's start-up dominates)."""
    res = session.drc()
    dirty = {n: res[n].table() for n in cells if not res[n].clean}
    assert not dirty, "\n".join(dirty.values())
    assert list(cells) == CASES and len({c.info["kind"] for c in cells.values()}) == 5
    for kind in ("pair", "mirror", "rstring", "ring", "route"):
        assert sum(c.info["kind"] == kind for c in cells.values()) >= 3


@pytest.mark.parametrize("case", CASES)
def test_lvs_and_own_rules(cells, case):
    rep = session.flow().run([cells[case]], ("lvs", "rules")).cells[0]
    assert rep.lvs["match"], rep.lvs["problems"]
    assert rep.rules == [], rep.rules
    assert hold("prims", rep.measured()) == []


def test_statement_pair_is_in_the_set(cells):
    c = cells["pair_stmt"]
    assert c.info["params"] == dict(dev="sg13_lv_nmos", w="4u", l="0.13u", fingers=8,
                                    style="crossquad", dummies=2)
    assert c.info["rows"] == ["DD AABB DD", "DD BBAA DD"]


def _mirror_finger_w(out):
    v = mirror("sg13_lv_pmos", "1u", "0.5u", 2, 4, 1, fault="finger_w")
    p = v.write(out / f"{v.name}.gds")
    return Cell(v.name, "prims", p["gds"], v.name, lvs_netlist=p["cdl"])


@pytest.mark.parametrize("make", [lambda out: pair_cell(out, "pair_stmt", fault="finger_w"),
                                  _mirror_finger_w], ids=["pair", "mirror"])
def test_lvs_catches_one_missized_finger(out, make):
    r = session.flow().lvs(make(out))
    assert not r.klayout_ok and not r.netgen_ok, r.summary()


@pytest.mark.parametrize("fault", ["short", "open"])
def test_lvs_catches_route_faults(out, fault):
    rep = session.flow().run([route_case_cell(out, "route_m3", fault=fault)], ("lvs",)).cells[0]
    assert not rep.lvs["match"], rep.lvs
    if fault == "short":
        assert not rep.lvs["klayout"] and not rep.lvs["netgen"], rep.lvs
    # through the open-figures list: an unlisted LVS failure is a problem
    assert any("LVS" in p for p in hold("prims", rep.measured()))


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
    cell = Cell("ring_statement", "prims", out / "ring.gds", "pair_ptapring",
                lvs_netlist=out / "ring.cdl")
    lvs = session.flow().lvs(cell)
    assert lvs.ok, lvs.summary()
