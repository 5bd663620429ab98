"""Capacitor arrays signed off through drill.signoff, and every check shown to catch a fault.

The banks of issue 3 are the session's capbank cells (tests/cases/signoff_session.py); the
kit DRC runs once for every cell of the session, the MIM-space fault among them; LVS, own
rules and the extracted-ratio bench run through the same Flow the report uses.
"""
from pathlib import Path

import pytest

import signoff_session as session
from capbank_cases import BANKS, NEW_BANKS, bank, fill_slots, stretch_channel, swapped
from drill.check.rules_capbank import check_capbank
from drill.place.baselines import row_by_row
from drill.signoff import Cell, capbank
from drill.signoff.openfigs import hold

LIMIT = capbank.LIMIT_PCT     # extracted ratio error, %, statement of work


@pytest.fixture(scope="session", autouse=True)
def _session_drc_in_background():
    session.drc_started()


@pytest.fixture(scope="session")
def work() -> Path:
    return session.worker_dir() / "capbank_faults"


@pytest.fixture(scope="session")
def banks():
    return session.capbank_cells()


def _rules(gds, name) -> list[str]:
    """Failed own-rule names of a layout, through the flow's own-rule stage."""
    cell = Cell(name, "capbank", Path(gds), name, rules=capbank.own_rules)
    return [v.split(":")[0] for v in session.flow().rules(cell)]


def _fault_cell(paths, name, cdl=None) -> Cell:
    return Cell(f"{name}_fault", "capbank", paths["gds"], name, lvs_netlist=cdl or paths["cdl"])


# --------------------------------------------------------------------- own rules

def test_own_rules_pass_on_the_banks(banks):
    for name, cell in banks.items():
        assert session.flow().rules(cell) == [], name
        assert cell.info["bank"].check.ok      # the same check, run by write() for the report


@pytest.mark.parametrize("fault, rule", [("no_ring", "ring"), ("swap", "equal"),
                                         ("row_by_row", "centre"), ("channel", "channels"),
                                         ("square", "channels"),
                                         ("slot", "plates"), ("unit_size", "plates")])
def test_own_rules_catch_planted_faults(work, fault, rule):
    d = work / f"own_{fault}"
    name = "cb_stmt"
    ratios = BANKS[name][0]
    if fault in ("no_ring", "unit_size"):
        _, paths = bank(d, name, faults=(fault,))
        gds = paths["gds"]
    elif fault == "swap":           # one unit of capacitor 3 (a 7) traded with one of 5 (the 8)
        _, paths = bank(d, name, placement=swapped(ratios, 2, 4))
        gds = paths["gds"]
    elif fault == "row_by_row":
        p = row_by_row([1, 2, 4, 8, 16, 32], (13, 5))
        _, paths = bank(d, "cb_bin6", placement=p)
        gds, name = paths["gds"], "cb_bin6"
    elif fault == "channel":        # channel 1 and its mirror one track pitch wider
        b, paths = bank(d, name)
        fr = b.drawn.frame
        cut = fr.unit.channel_margin / 2
        wide = stretch_channel(paths["gds"], d / "wide1.gds", fr.channel_x0(fr.cols - 1) + cut,
                               fr.unit.track_pitch)
        gds = stretch_channel(wide, d / "wide.gds", fr.channel_x0(1) + cut, fr.unit.track_pitch)
    elif fault == "square":         # every channel one track pitch wider: x pitch != y pitch
        b, paths = bank(d, name)
        fr = b.drawn.frame
        gds = paths["gds"]
        for k in range(fr.cols - 1, 0, -1):
            gds = stretch_channel(gds, d / f"sq{k}.gds", fr.channel_x0(k) + fr.unit.channel_margin / 2,
                                  fr.unit.track_pitch)
    else:                           # the slot of every slotted non-unit filled in
        _, paths = bank(d, name)
        gds = fill_slots(paths["gds"], d / "noslot.gds")
    failed = _rules(gds, name)
    assert rule in failed, failed
    if fault != "unit_size":        # a unit drawn larger also moves its capacitor's centroid
        assert failed == [rule], failed


# --------------------------------------------------------------------- kit DRC (one run)

def test_kit_drc_clean_and_mim_space_cut_caught(banks):
    res = session.drc()             # the session's one batched run
    for name in banks:
        assert res[name].clean, res[name].table()
    assert res["cb_bin3_mim_space"].counts.get("MIM.b", 0) >= 1, res["cb_bin3_mim_space"].table()


# --------------------------------------------------------------------- kit LVS

@pytest.mark.parametrize("name", list(BANKS) + list(NEW_BANKS) + ["cb_stmt_sh"])
def test_lvs_matches(banks, name):
    r = session.flow().lvs(banks[name])
    assert r.ok, r.summary()


def test_lvs_catches_top_plate_shorted_to_bottom_plate(work):
    _, paths = bank(work / "lvs_short", "cb_bin3", faults=("short",))
    r = session.flow().lvs(_fault_cell(paths, "cb_bin3"))
    assert not r.ok and not r.klayout_ok and not r.netgen_ok, r.summary()


def test_lvs_catches_a_missing_dummy_ring(work):
    # netgen side: the dummies (both plates on VSS) are devices Magic extracts
    _, paths = bank(work / "lvs_ring", "cb_bin3", faults=("no_ring",))
    good = paths["cdl"].read_text()
    _, ref = bank(work / "lvs_ring_ref", "cb_bin3")
    r = session.flow().lvs(_fault_cell(paths, "cb_bin3", ref["cdl"]))
    assert "*netgen:" in good and not r.netgen_ok, r.summary()


# --------------------------------------------------------------------- extracted ratios

@pytest.mark.parametrize("name", list(BANKS))
def test_extracted_ratio_error_within_limit(banks, name):
    cell = banks[name]
    rep = session.post(cell)
    figs = rep.post["figures"]["ratio"]
    print(f"{name}: {figs}")
    assert session.rows(rep)[("ratio", "worst_err_pct")]["passed"], figs
    assert figs["resized"] == cell.info["nonunits"]     # every non-rectangular plate resized
    # the extraction sees every unit: within 2 % of the kit model on the drawn plates
    b = cell.info["bank"]
    assert figs["c1_ff"] == pytest.approx(b.unit.cap_ff() * b.placement.specs[0].ratio, rel=0.02)
    assert hold("capbank", rep.measured()) == []


def test_one_unit_at_the_wrong_size_leaves_the_limit(work):
    b, paths = bank(work / "bench_fault", "cb_bin3", faults=("unit_size",))
    cell = capbank.bank_cell(b, paths, "cb_bin3_unit_size")
    row = session.rows(session.post(cell))[("ratio", "worst_err_pct")]
    assert not row["passed"] and row["value"] > LIMIT, row


def test_field_solver_mim_agrees_with_the_kit_model(banks):
    # the R = 1.05 bank: a stub non-unit, which the kit model sees only through the resizing
    cell = banks["cb_r105"]
    model = capbank.ratio_bench(session.flow(), cell, "model")
    field = capbank.ratio_bench(session.flow(), cell, "field")
    assert field["resized"] == 0 and field["worst_err_pct"] <= LIMIT
    for k in ("c1_ff", "c2_ff"):
        assert field[k] == pytest.approx(model[k], rel=0.005)


def test_single_unit_equal_caps_sit_symmetric_about_the_centre(work):
    """Two equal one-unit capacitors cannot share a centroid: the rule wants them symmetric
    about the array centre, next to it; moving one of them away must fail it."""
    d = work / "single_units"
    ratios = [1, 1, 4]
    _, paths = bank(d, "cb_11", ratios=ratios, unit="cmim_u1")
    good = check_capbank(paths["gds"], "cb_11")
    assert {r.name: r.ok for r in good.results}["equal"], good.table()
    _, paths = bank(d / "bad", "cb_11", ratios=ratios, unit="cmim_u1", placement=swapped(ratios, 0, 2))
    bad = check_capbank(paths["gds"], "cb_11")
    assert not {r.name: r.ok for r in bad.results}["equal"], bad.table()


@pytest.mark.parametrize("name", list(NEW_BANKS))
def test_every_R_near_one_and_two_draws_within_the_drawn_limit(banks, name):
    """Drawn (kit model on the drawn plates) ratio error under 0.05 %; R near 1 is the plain
    rectangle, which both kit extractors size as drawn."""
    from drill.gen.capbank.views import drawn_capacitance, pairwise_errors

    b = banks[name].info["bank"]
    ratios = [s.ratio for s in b.placement.specs]
    drawn = pairwise_errors(drawn_capacitance(b.drawn), dict(enumerate(ratios)))
    assert drawn["worst"] < 0.05, drawn
    (R,) = [s.nonunit for s in b.placement.specs if s.nonunit]
    styles = {it.shape.style for it in b.drawn.items if it.span == 2}
    assert styles == ({"rectangle"} if R < 1.06 else {"slotted"}), (R, styles)


def test_extracted_ratio_of_the_plain_rectangle(banks, work):
    """Extraction for the one new shape only (the slotted and stub plates are extracted
    above): the rectangle at the smallest unit, sized by the kit extractor itself."""
    from drill.signoff.capbank_bench import measure

    cell = banks["cb_u1_r105"]
    b, paths = cell.info["bank"], cell.info["paths"]
    r = measure(paths["gds"], "cb_u1_r105", paths["cdl"], [s.ratio for s in b.placement.specs],
                work / "bench_rect", "model")
    assert r.errors["worst"] <= LIMIT and r.resized == 0, (r.errors, r.resized)
