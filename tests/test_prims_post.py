"""Post-layout benches of the primitives through the sign-off flow (kpex 2.5D RC against
the schematic subcircuit, extraction shared per cell), each with a planted layout fault
that the same bench's spec row must catch."""
import pytest

import signoff_session as session
from drill.signoff.openfigs import hold
from drill.signoff.prims import mirror_cell, pair_cell, rstring_cell


@pytest.fixture(scope="session", autouse=True)
def _session_drc_in_background():
    session.drc_started()


def _checked(cell):
    """The cell's benches through the flow; every spec row of a good cell must pass and
    hold against the open-figures list."""
    rep = session.post(cell)
    return rep, session.rows(rep)


@pytest.mark.parametrize("case", ["pair_stmt", "pair_p_cq"])
def test_pair_current_and_drain_capacitance(case):
    rep, rows = _checked(session.prims_cells()[case])
    figs = rep.post["figures"]["pair"]
    assert figs["id1_pre"] > 10e-6
    assert all(r["passed"] for r in rows.values()), rows
    assert hold("prims", rep.measured()) == []


def test_pair_check_catches_unbalanced_drain(out):
    rep, rows = _checked(pair_cell(out, "pair_stmt", fault="d1_load"))
    assert not rows[("pair", "cd_mismatch_post")]["passed"], rows
    assert any("cd_mismatch_post" in p for p in hold("prims", rep.measured()))


@pytest.mark.parametrize("fault", [None, "finger_w"])
def test_mirror_ratio(out, fault):
    cell = session.prims_cells()["mirror_n4"] if fault is None else \
        mirror_cell(out, "mirror_n4", fault=fault)
    rep, rows = _checked(cell)
    assert rep.post["figures"]["mirror"]["ratio_pre"] == pytest.approx(4, rel=1e-3)
    assert rows[("mirror", "ratio_err_post_vs_pre")]["passed"] == (fault is None), rows


@pytest.mark.parametrize("fault", [None, "unit_l"])
def test_rstring_ratios(out, fault):
    cell = session.prims_cells()["rstring_124"] if fault is None else \
        rstring_cell(out, "rstring_124", fault=fault)
    rep, rows = _checked(cell)
    figs = rep.post["figures"]["rstring"]
    assert figs["ratio2_pre"] == pytest.approx(2, rel=1e-3)
    assert figs["ratio3_pre"] == pytest.approx(4, rel=1e-3)
    assert rows[("rstring", "ratio_err")]["passed"] == (fault is None), rows


def test_ring_leaves_the_block_unchanged():
    rep, rows = _checked(session.prims_cells()["ring_d_stmt"])
    assert all(r["passed"] for r in rows.values()), rows


def test_route_shields_cut_coupling():
    rep, rows = _checked(session.prims_cells()["route_m3"])
    assert all(r["passed"] for r in rows.values()), rows


def test_extraction_is_shared_between_draws(out):
    """The same cell drawn again elsewhere (as the ring bench's inner pair, or by another
    test worker) reuses the one extraction: keyed by content, not by file."""
    flow = session.flow()
    a = flow.extract(session.prims_cells()["pair_stmt"])
    b = flow.extract(pair_cell(out, "pair_stmt"))
    assert a.netlist == b.netlist and b.cached
