"""The CTLE laid out whole and signed off (make signoff), and the faults that must fail it.

One sign-off run (DRC, LVS on both tools, design equivalence, own rules, electromigration,
the bank's extracted ratios and code step, extraction of the whole block and the
post-layout benches at typical and four extreme corners, eye, PSRR and offset Monte Carlo)
feeds the first tests; each figure is held against the spec, a failing one only if it is a
row of the open-figures list. Each planted fault then runs only the check that must catch it.
"""
from __future__ import annotations

import fcntl
import json
import os
import uuid

import pytest

from drill.blocks.ctle.layout import post, report, rules, signoff
from drill.gen.floorplan import block_gap
from drill.check.rules_prims import check_prims
from drill.files import build_dir
from drill.blocks.ctle import design
from drill.signoff import Flow
from drill.signoff.openfigs import Measured, hold

# The sign-off runs once per test session even when xdist spreads this module over several
# workers: the first worker computes it under a file lock, the others read its result.
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex


def _cell(b, name):
    """A planted-fault build as a sign-off cell (checked through the one flow)."""
    c = signoff.ctle_cell(b, design.load())
    c.name = name
    return c


@pytest.fixture(scope="module")
def flow(work):
    return Flow(work / "flow", jobs=2)


@pytest.fixture(scope="module")
def work():
    d = build_dir() / "tests" / "ctle_layout"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def signed(work):
    result = work / f"signoff-{RUN_ID}.json"
    with open(work / "signoff.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return json.loads(result.read_text())
        res = signoff.signoff(signoff.signoff_dir(), post=True, report=work / "signoff.md",
                              picture=work / "layout.png")
        result.write_text(json.dumps(res))
        return res


def test_drc_clean(signed):
    assert sum(signed["drc"].values()) == 0, signed["drc"]


def test_lvs_matches_on_both_tools(signed):
    assert signed["lvs"]["klayout"] and signed["lvs"]["netgen"], signed["lvs"]["problems"]


def test_layout_netlist_is_the_designed_circuit(signed):
    assert signed["layout"]["equivalence"] == []


def test_own_rules_clean(signed):
    assert len(signed["rules"]) == len(rules.PRIM_CELLS) + 1
    measured = [Measured("own rules", cell, len(v["violations"]), not v["violations"])
                for cell, v in signed["rules"].items()]
    assert not hold("ctle", measured), hold("ctle", measured)


def test_electromigration_clean(signed):
    assert signed["layout"]["em"] == [] and signed["layout"]["em_pieces"] > 0


def test_extracted_bank_ratio_and_code_step_within_limits(signed):
    bank = signed["rules"]["bank"]
    assert bank["bank_ratio_error_pct"] <= 0.5
    assert bank["bank_code_step_lsb"] <= 0.25


def test_post_layout_figures_meet_the_spec_or_are_listed(signed):
    rows = report.post_rows(signed)
    assert {r["corner"] for r in rows} >= {c.name for c in post.CORNERS}
    measured = [Measured(r["metric"], r["corner"], r["pex"], r["pass"]) for r in rows]
    assert not hold("ctle", measured), hold("ctle", measured)
    # the extraction must load the circuit: the extracted peak frequency is lower
    views = signed["post"]
    for c in post.CORNERS:
        sch = views["sch"]["corners"][c.name]["metrics"]["f_peak_min_hz"]
        assert views["pex"]["corners"][c.name]["metrics"]["f_peak_min_hz"] < sch, c.name


def test_ac_rows_at_typical_and_the_slowest_corner_come_from_the_rc_view(signed):
    """The RC view (whole-block wiring resistance) signs the AC rows off at RC_CORNERS, and
    its resistance costs peak frequency against the capacitance-only view there."""
    views = signed["post"]
    assert sorted(views["rc"]["corners"]) == sorted(c.name for c in post.RC_CORNERS)
    rows = report.post_rows(signed)
    for c in post.RC_CORNERS:
        for r in rows:
            if r["corner"] == c.name and r["metric"] in post.RC_METRICS:
                assert r["view"] == "RC" and r["pex"] == views["rc"]["corners"][c.name]["metrics"][r["metric"]]
        rc = views["rc"]["corners"][c.name]["metrics"]["f_peak_min_hz"]
        assert rc < views["pex"]["corners"][c.name]["metrics"]["f_peak_min_hz"], c.name
    assert all(r["view"] == "CC" for r in rows if r["corner"] not in
               {c.name for c in post.RC_CORNERS} and r["metric"] != "headroom_min_v")
    assert set(signed["parasitics"]["resistance"]) == set(signed["parasitics"]["r_budget"])


def test_area_within_the_statement_or_listed(signed):
    area = signed["layout"]["area_mm2"]
    m = [Measured("area_mm2", "layout", area, area <= 0.02)]
    assert not hold("ctle", m), hold("ctle", m)


def test_extracted_view_has_the_schematic_pins_in_order(signed):
    from drill.blocks.ctle import design
    from drill.check.pex import subckt_ports
    view = signoff.signoff_dir() / "ctle_pex.spice"
    assert subckt_ports(view, "ctle") == design.pins(design.load())
    assert "cap_cmim" in view.read_text() and "Rbt" in view.read_text()
    rc = signoff.signoff_dir() / "ctle_pex_rc.spice"
    assert subckt_ports(rc, "ctle") == design.pins(design.load())
    text = rc.read_text()
    wiring = [ln for ln in text.splitlines() if ln[:1] in "Rr" and len(ln.split()) >= 4]
    assert len(wiring) > 1000 and ".options klu" in text and "Rbt" not in text


# ------------------------------------------------------------------ planted faults

@pytest.mark.parametrize("fault", ["short", "open"])
def test_lvs_catches_a_net_shorted_or_opened_in_a_band(work, flow, fault):
    b = signoff.build(work / f"fault_{fault}", top_fault=fault)
    assert not flow.lvs(_cell(b, f"ctle_{fault}")).ok


def test_lvs_catches_a_mis_sized_key_device(work, flow):
    b = signoff.build(work / "fault_pair_w", faults={"pair": "finger_w"})
    assert b.equivalence == []          # the reference is right; the drawing is not
    assert not flow.lvs(_cell(b, "ctle_pair_w")).ok


def test_lvs_catches_top_plate_shorted_to_bottom_plate(work, flow):
    b = signoff.build(work / "fault_bank_short", faults={"bank": "plate_short"})
    assert not flow.lvs(_cell(b, "ctle_bank_short")).ok


def test_drc_catches_spacing_cuts(work, flow):
    """A band track and a bank MIM plate each moved under their spacing rule."""
    space = _cell(signoff.build(work / "fault_space", top_fault="space"), "ctle_space")
    mim = _cell(signoff.build(work / "fault_mim", faults={"bank": "mim_space"}), "ctle_mim")
    res = flow.drc([space, mim])
    assert any(r.startswith("M4.") for r in res["ctle_space"].counts), res["ctle_space"].counts
    assert any(r.lower().startswith("mim") for r in res["ctle_mim"].counts), res["ctle_mim"].counts


def test_code_step_catches_a_bank_unit_of_the_wrong_value(work):
    bank = rules.check_bank(work, fault="unit_wrong")
    assert bank["bank_code_step_lsb"] > 0.25


def test_own_rules_catch_a_removed_dummy_ring_and_guard_ring(work):
    bank = rules.check_bank(work, extract=False, fault="no_ring")
    assert any(v.startswith("ring") for v in bank["violations"]), bank
    b = signoff.build(work / "fault_ring", faults={"pair": "no_ring"})
    r = check_prims(b.gds, "ctle_pair", dummies=1, rings=("ptap",))
    assert any(v.rule == "PRIM.ring" for v in r.violations), r.table()


def test_floorplan_is_symmetric_with_short_fast_nets(work):
    """The fast nets' trunks are mirror images about the axis; every track of a fast net
    spans at most the widest block (none runs across the block)."""
    b = signoff.build(work / "plain")
    plan = signoff.trunk_plan(b.blocks)
    assert plan["s1"] == [-x for x in plan["s2"]] and plan["outn"] == [-x for x in plan["outp"]]
    widest = max(k.bbox[2] - k.bbox[0] for k in b.blocks)
    x0, _, x1, _ = b.fp.bbox
    for key, t in b.fp.tracks.items():
        if key.split("@")[0] in ("s1", "s2", "outp", "outn"):
            assert t.x1 - t.x0 <= widest and t.x1 - t.x0 < (x1 - x0), key
    assert block_gap() > 0


def test_ctle_signs_off_through_the_one_flow(work):
    """`drill signoff ctle`: the block registers its cell, with its own rules (clean on the
    drawn layout) and one bench per post-layout corner holding spec.json's rows."""
    import drill.blocks.ctle.signoff_cells  # noqa: F401  (registers "ctle")
    from drill.signoff import registry
    (cell,) = registry.cells("ctle", work / "registry")
    assert cell.top == "ctle" and cell.pex.mode == "CC" and cell.lvs_gds is not None
    assert cell.info["rc"].pex.mode == "RC" and cell.info["rc"].pex.reduce_tau
    assert [b.name for b in cell.benches] == [f"post {c.name}" for c in post.CORNERS]
    assert all(s.corner for b in cell.benches for s in b.specs)
    assert cell.rules(cell) == []
