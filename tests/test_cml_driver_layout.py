"""The CML driver laid out whole and signed off (make driver-signoff), and the planted
faults that must fail it.

One sign-off run (kit DRC batched with the spacing fault, LVS on both tools, design
equivalence, own rules, electromigration, CC extraction of the whole block and the
post-layout benches on the extracted view at typical and the two extreme corners) feeds
the first tests; every figure is held against spec.json, a failing one only if it is a row
of signoff/open-figures.toml. Each other planted fault runs only the check that must catch
it.
"""
from __future__ import annotations

import fcntl
import json
import os
import uuid

import pytest

from drill.blocks.cml_driver import design
from drill.blocks.cml_driver.layout import post, report, rules, signoff
from drill.check.pex import subckt_ports
from drill.files import build_dir
from drill.signoff import Flow
from drill.signoff.openfigs import Measured, hold

RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex
BLOCK = "cml_driver"


@pytest.fixture(scope="module")
def work():
    d = build_dir() / "tests" / "cml_driver_layout"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def flow(work):
    return Flow(work / "flow", jobs=2)


def _space_cell(work):
    b = signoff.build(work / "fault_space", top_fault="space")
    return signoff.driver_cell(b, "cml_driver_space")


@pytest.fixture(scope="module")
def signed(work):
    """The sign-off, once per session (xdist workers share it through a file lock)."""
    result = work / f"signoff-{RUN_ID}.json"
    with open(work / "signoff.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return json.loads(result.read_text())
        res = signoff.signoff(signoff.signoff_dir(), post=True, report=work / "signoff.md",
                              picture=work / "layout.png", schematic=False,
                              extra_drc=[_space_cell(work)])
        result.write_text(json.dumps(res, default=float))
        return res


def test_drc_clean(signed):
    assert signed["drc"] == {}, signed["drc"]


def test_lvs_matches_on_both_tools(signed):
    assert signed["lvs"]["klayout"] and signed["lvs"]["netgen"], signed["lvs"]["problems"]


def test_layout_netlist_is_the_designed_circuit(signed):
    assert signed["layout"]["equivalence"] == []


def test_electromigration_clean(signed):
    lay = signed["layout"]
    assert lay["em"] == [] and lay["em_pieces"] > 20


def test_own_rules_clean_or_listed(signed):
    assert set(signed["rules"]) == set(rules.PRIM_CELLS)
    measured = [Measured("own rules", cell, len(v["violations"]), not v["violations"])
                for cell, v in signed["rules"].items()]
    assert not hold(BLOCK, measured), hold(BLOCK, measured)


def test_post_layout_figures_meet_the_spec_or_are_listed(signed):
    rows = report.post_rows(signed) + report.layout_rows(signed)
    assert {r["corner"] for r in rows} >= {c.name for c in post.CORNERS}
    assert {r["metric"] for r in rows} >= set(post.CORNER_METRICS + post.EYE_METRICS)
    measured = [Measured(r["metric"], report.row_key(r), r["pex"], r["pass"]) for r in rows]
    assert not hold(BLOCK, measured), hold(BLOCK, measured)
    # the extraction loads the outputs and the fast internal nets: tens of fF on each
    pz = signed["parasitics"]
    assert all(10 < v < 1000 for k, v in pz.items() if k != "outp_outn_ff"), pz
    # the six fast differential nets found in the extracted view by their devices, each
    # side loaded, held against the budget (reported, hand_analysis.md section 9)
    fast = signed["fast_nets"]
    assert set(fast) == {"m1", "q1", "m2", "q2", "gm", "gp"}, fast
    assert all(10 < c < 1000 for v in fast.values() for c in v["ff"]), fast
    assert all(v["ok"] == (v["max_ff"] <= v["budget_ff"]) for v in fast.values()), fast


def test_extracted_view_has_the_schematic_pins_in_order(signed):
    view = signoff.signoff_dir() / "cml_driver_pex.spice"
    assert subckt_ports(view, BLOCK) == design.PINS
    assert "sg13_lv_nmos" in view.read_text() and "rppd" in view.read_text()


def test_ff1_chain_abuts_and_its_outputs_stay_short(signed):
    """FF1's master, its slave and the main pre-driver stand side by side in data order (no
    block between them), so m1 and q1 are each one short band track: their extracted wiring
    per side stays under half of round 1's array-latch drawing (41 and 69 fF)."""
    placed = signed["layout"]["placed"]
    order = sorted(placed, key=lambda n: placed[n][0])
    tier = [n for n in order if n != "drv_bias"]
    i = tier.index("drv_m1")
    assert tier[i:i + 3] == ["drv_m1", "drv_s1", "drv_pre"], tier
    fast = signed["fast_nets"]
    assert fast["m1"]["max_ff"] < 41 / 2 + 5 and fast["q1"]["max_ff"] < 69 / 2, fast


def test_floorplan_keeps_fast_nets_in_one_band(signed):
    """Only the tails' drains, iref (the latch cells' tail gates) and vss climb trunks (no
    fast net); the bias block, the widest, stands on the axis."""
    from drill.blocks.cml_driver.layout.cells import FAST
    tr = signed["layout"]["trunks"]
    assert tr and not set(tr) & FAST, tr
    x0, _, x1, _ = signed["layout"]["placed"]["drv_bias"]
    assert abs((x0 + x1) / 2) < 0.5, (x0, x1)


# ------------------------------------------------------------------ planted faults

def test_drc_catches_a_spacing_cut(signed, work, flow):
    """A Metal4 stub drawn one grid step under the Metal4 space from a band track (the DRC
    result comes from the sign-off's batch, cached by content)."""
    res = flow.drc([_space_cell(work)])["cml_driver_space"]
    assert any(r.startswith("M4.") for r in res.counts), res.counts


def test_lvs_catches_an_opened_termination_resistor(work, flow):
    b = signoff.build(work / "fault_open", faults={"drv_out_rterm": "open:0"})
    assert b.equivalence == []          # the reference is right; the drawing is not
    r = flow.lvs(signoff.driver_cell(b, "cml_driver_open"))
    assert not r.klayout_ok and not r.netgen_ok, r.problems


def test_spec_catches_a_mis_sized_tap_device(work, flow):
    """The post tap's largest leg drawn with half its unit fingers (and its layout netlist
    alike, so LVS matches: the drawing is what its netlist says): the design equivalence
    names the difference, and the drawn devices (Magic's extraction of the layout, the
    netgen side of LVS) in the de-emphasis bench miss the spec: CODE 7 falls under 6 dB."""
    p = design.load()
    half = design.mutate(p, "post.tail_units", [u if k < 2 else u // 2 for k, u in
                                                 enumerate(p["post"]["tail_units"])])
    b = signoff.build(work / "fault_tap", p=half, compare_to=p)
    assert b.equivalence, "the layout netlist must differ from the design"
    assert any("ptail2" in e or "pl2" in e for e in b.equivalence), b.equivalence
    r = flow.lvs(signoff.driver_cell(b, "cml_driver_tap"))
    assert r.ok, r.problems
    drawn = post.drawn_view((r.run_dir / "netgen" / "cml_driver_magic.spice").read_text())
    m = post.de_only(p, drawn)["tt_typ_typ_27C"]["metrics"]
    lim = report.limits()
    assert not report.ok(m["de_top_db"], *lim["de_top_db"][:2]), m["de_top_db"]


def test_own_rules_catch_an_odd_tail_leg(work):
    """The post tap's legs of the first layout (11, 22, 44 units: an odd leg cannot have
    half its fingers each way round): PRIM.orient on the bias block, and only there; the
    legs drawn now (10, 20, 40) are clean (test_own_rules_clean_or_listed)."""
    p = design.load()
    odd = design.mutate(p, "post.tail_units", [11, 22, 44])
    b = signoff.build(work / "fault_orient", p=odd)
    res = rules.check_blocks(b.gds)
    assert [v for v in res["drv_bias"]["violations"] if v.startswith("PRIM.orient")], res["drv_bias"]
    assert all(not v["violations"] for k, v in res.items() if k != "drv_bias"), res


def test_driver_signs_off_through_the_one_flow(work):
    """`drill signoff cml_driver`: the block registers its cell with its own rules (clean
    on the drawn layout) and one bench per
    post-layout corner holding spec.json's rows, keyed apart from the schematic's."""
    import drill.blocks.cml_driver.signoff_cells  # noqa: F401  (registers "cml_driver")
    from drill.signoff import registry
    (cell,) = registry.cells("cml_driver", work / "registry")
    assert cell.top == "cml_driver" and cell.pex.mode == "CC" and cell.lvs_gds is not None
    assert [b.name for b in cell.benches] == [f"post {c.name}" for c in post.CORNERS]
    assert all(s.corner.endswith("_pex") for b in cell.benches for s in b.specs)
    problems = cell.rules(cell)
    assert problems == [], problems
