"""The phase detector laid out (blocks/bbpd/layout) and signed off through the one flow, and
the planted faults that must fail it.

One sign-off run (kit DRC, LVS on both tools, own rules, kpex extraction once, post-layout
benches at typical and two extreme corners with a fixed-seed Monte Carlo, the clock-route
mismatch) feeds the first tests, shared by xdist workers through a file lock; each figure is
held against spec.json, a failing one only if it is a row of signoff/open-figures.toml.
Each planted fault runs only the check that must catch it.
"""
from __future__ import annotations

import fcntl
import json
import os
import uuid

import pytest

from drill.blocks.bbpd import benches, design, spec
from drill.blocks.bbpd.layout import floorplan, post, signoff
from drill.check.pex import subckt_ports, wrap
from drill.files import build_dir
from drill.signoff import Flow
from drill.signoff.openfigs import Measured, hold

RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex


@pytest.fixture(scope="module")
def work():
    d = build_dir() / "tests" / "bbpd_layout"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def flow(work):
    return Flow(work / "flow", jobs=2)


@pytest.fixture(scope="module")
def signed(work):
    result = work / f"signoff-{RUN_ID}.json"
    with open(work / "signoff.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return json.loads(result.read_text())
        res = signoff.signoff(floorplan.signoff_dir(), report=work / "signoff.md",
                              picture=work / "layout.png")
        result.write_text(json.dumps(res, default=float))
        return res


def _cell(b, name):
    c = signoff.bbpd_cell(b)
    c.name = name
    return c


def test_drc_clean(signed):
    assert sum(signed["drc"].values()) == 0, signed["drc"]


def test_lvs_matches_on_both_tools(signed):
    assert signed["lvs"]["klayout"] and signed["lvs"]["netgen"], signed["lvs"]["problems"]


def test_own_rules_electromigration_and_design_equivalence_clean(signed):
    rules = signed["rules"]
    assert len(rules) == 14 + 2              # every block (8 data-tier, 6 edge-tier), EM, equivalence
    assert signoff.rule_texts(rules) == []
    assert signed["layout"]["em_pieces"] > 0


def test_post_layout_figures_meet_the_spec_or_are_listed(signed):
    figs = post.figures(signed["post"]["pex"])
    assert set(figs) == {c.name for c in signoff.CORNERS}
    m = signoff.measured(figs)
    assert len(m) == 3 * len(signoff.CORNER_METRICS) + len(signoff.MC_METRICS)
    assert hold("bbpd", m) == [], "\n".join(hold("bbpd", m))
    # the extraction loads the latches: every corner's tau is longer than the schematic's
    # at typical (hand analysis s.4: 31.6 ps), where it is measured at all
    for name, c in signed["post"]["pex"]["corners"].items():
        tau = c["metrics"]["tau_ps"]
        assert tau != tau or tau > 31.6, (name, tau)


def test_area_within_the_limit_or_listed(signed):
    area = signed["layout"]["area_mm2"]
    m = [Measured("area_mm2", "layout", area, area <= signoff.limits()["area_est_mm2"][1])]
    assert hold("bbpd", m) == [], hold("bbpd", m)


def test_extracted_view_has_the_schematic_pins_in_order(signed):
    view = floorplan.signoff_dir() / "bbpd_pex.spice"
    assert subckt_ports(view, "bbpd") == design.PINS
    text = view.read_text()
    assert "bbpd_pex_core" in text and sum(ln.startswith("C") for ln in text.splitlines()) > 100


def test_clock_routes_matched_between_the_samplers(signed):
    """Data and edge samplers at the same x, mirrored about the one band, both fed from one
    clock track at the same x; the stated skew (the two risers' Elmore difference) within
    0.01 UI (2 ps), a fifth of the lock tolerance, and every riser landed (Via3)."""
    b = floorplan.build(build_dir() / "tests" / "bbpd_layout" / "plain")
    o = b.fp.origins
    d1m, e1m = next(k for k in b.blocks if k.name == "bbpd_d1m"), next(k for k in b.blocks if k.name == "bbpd_e1m")
    assert o["bbpd_d1m"][0] == o["bbpd_e1m"][0] and d1m.bbox == e1m.bbox
    assert not any(k.startswith("clk") and not k.endswith("@1") for k in b.fp.tracks)   # one band
    ck = signed["clock"]
    ui_ps = 1e12 / design.load()["bench"]["data_rate_bps"]
    for net in ("clkp", "clkn", "dp", "dn"):
        assert ck[net]["same_x"], ck[net]
        assert 0 <= ck[net]["skew_ps"] < 0.01 * ui_ps, ck[net]
        assert ck[net]["c_wire_ff"] > 0 and min(ck[net]["via3_cuts"]) >= 1 and min(ck[net]["riser_um"]) > 0


def test_latch_outputs_wiring_balanced_and_reported(signed):
    """Every latch output's extracted wiring is reported against its budget (hand analysis
    s.9, layout/parasitics.py); the two outputs of each latch within 10 % of each other (the
    cell and its band tracks are mirror images), the data and edge halves alike, and no
    master's output (a master-slave net: one cell, one short band track, the slave's input)
    above twice its budget (the array layout put 35 fF on the samplers')."""
    from drill.blocks.bbpd.layout.parasitics import budget
    w, b = signed["wiring"], budget(design.load())
    assert set(w) == set(b) and all(v == v for v in w.values()), w
    pairs = [("d1mp", "d1mn"), ("e1mp", "e1mn"), ("d2mp", "d2mn"), ("e2mp", "e2mn"),
             ("qp", "qn"), ("q2p", "q2n"), ("q3p", "q3n"), ("q4p", "q4n")]
    for a, c in pairs:
        assert abs(w[a] - w[c]) <= 0.1 * max(w[a], w[c]), (a, w[a], c, w[c])
    for a, c in (("d1mp", "e1mp"), ("d1mn", "e1mn"), ("d2mp", "e2mp"), ("d2mn", "e2mn")):
        assert abs(w[a] - w[c]) <= 0.05 * w[a], (a, w[a], c, w[c])
    masters = ("d1mp", "d1mn", "e1mp", "e1mn", "d2mp", "d2mn", "e2mp", "e2mn")
    assert all(w[n] <= 2 * b[n] for n in masters), {n: w[n] for n in masters}


# ------------------------------------------------------------------ planted faults

def test_lvs_catches_a_clock_net_opened(work, flow):
    b = floorplan.build(work / "fault_open", top_fault="open")
    assert not flow.lvs(_cell(b, "bbpd_open")).ok


def test_drc_catches_a_spacing_cut(work, flow):
    b = floorplan.build(work / "fault_space", top_fault="space")
    counts = flow.drc([_cell(b, "bbpd_space")])["bbpd_space"].counts
    assert any(r.startswith("M4.") for r in counts), counts


def _drawn_offset_mv(lvs) -> float:
    """Data-sampler offset (rms over a fixed-seed Monte Carlo of 3, seed 12) of the drawn circuit:
    netgen's Magic extraction of the layout (devices as drawn, wiring capacitance left
    out), the kit's mismatch models on its devices."""
    from drill.blocks.bbpd import mc
    p = design.load()
    drawn = wrap(lvs.run_dir / "netgen" / "bbpd_magic.spice", "bbpd", list(design.PINS), "bbpd",
                 internal=floorplan.PROBES)
    return mc.run_mc(p, 3, seed=12, progress=False, dut=post.dc_view(drawn)).metrics()["sigma_data_mv"]


def test_spec_catches_a_mis_sized_latch_device(work, flow):
    """Two of the data sampler's eight tracking fingers on one side drawn as dummies (that
    device 25 % narrow): LVS sees it, and the drawn circuit fails the offset row that the
    intact drawing meets."""
    op, limit, _ = signoff.limits()["sigma_data_mv"]
    intact = flow.lvs(_cell(floorplan.build(work / "plain"), "bbpd"))
    assert intact.ok
    assert spec._ok(_drawn_offset_mv(intact), op, limit)
    b = floorplan.build(work / "fault_tr", fault={"latch": "d1m", "device": "tr1", "off": 2})
    lvs = flow.lvs(_cell(b, "bbpd_tr"))
    assert not lvs.ok
    vos = _drawn_offset_mv(lvs)
    assert not spec._ok(vos, op, limit), vos


def test_bbpd_signs_off_through_the_one_flow(work):
    """`drill signoff bbpd`: the block registers its cell, with its own rules (clean on the
    drawn layout) and one bench per post-layout corner holding spec.json's rows under the
    extracted corners of the open-figures list."""
    import drill.blocks.bbpd.signoff_cells  # noqa: F401  (registers "bbpd")
    from drill.signoff import registry
    (cell,) = registry.cells("bbpd", work / "registry")
    assert cell.top == "bbpd" and cell.pex.mode == "CC" and cell.lvs_gds is not None
    assert [b.name for b in cell.benches] == [f"post {c.name}" for c in signoff.CORNERS]
    assert all(s.corner.endswith(" extracted") for b in cell.benches for s in b.specs)
    assert cell.rules(cell) == []
