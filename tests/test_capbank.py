"""Capacitor arrays signed off with the kit's tools, and every check shown to catch a fault.

The four banks of issue 3 are generated once per test worker (cheap); the kit DRC runs once
for all of them and the DRC fault; LVS and the extracted-ratio bench run per bank.
"""
import os
from pathlib import Path

import pytest

from capbank_cases import BANKS, NEW_BANKS, bank, fill_slots, stretch_channel, swapped
from drill.check.drc import run_drc_batch
from drill.check.lvs import run_lvs
from drill.check.rules_capbank import check_capbank
from drill.gen.capbank.bench import measure
from drill.place.baselines import row_by_row

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 0.5     # extracted ratio error, %, statement of work


@pytest.fixture(scope="session")
def work() -> Path:
    d = ROOT / "build" / "tests" / f"capbank_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def banks(work):
    out = {name: bank(work, name) for name in {**BANKS, **NEW_BANKS}}
    out["cb_stmt_sh"] = bank(work, "cb_stmt_sh", *BANKS["cb_stmt"], shield=True)
    return out


def _ratios(b):
    return [s.ratio for s in b.placement.specs]


# --------------------------------------------------------------------- own rules

def test_own_rules_pass_on_the_banks(banks):
    for name, (b, paths) in banks.items():
        c = check_capbank(paths["gds"], name)
        assert c.ok, (name, c.table())
        assert b.check.ok            # the same check, run by write() for the report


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
    c = check_capbank(gds, name)
    assert rule in c.failed(), c.table()
    if fault != "unit_size":        # a unit drawn larger also moves its capacitor's centroid
        assert c.failed() == [rule], c.table()


# --------------------------------------------------------------------- kit DRC (one run)

def test_kit_drc_clean_and_mim_space_cut_caught(banks, work):
    _, fault = bank(work / "drc_fault", "cb_bin3", faults=("mim_space",))
    cells = {name: (paths["gds"], name) for name, (_, paths) in banks.items()}
    cells["fault"] = (fault["gds"], "cb_bin3")
    res = run_drc_batch(cells)
    for name in banks:
        assert res[name].clean, res[name].table()
    assert res["fault"].counts.get("MIM.b", 0) >= 1, res["fault"].table()


# --------------------------------------------------------------------- kit LVS

@pytest.mark.parametrize("name", list(BANKS) + list(NEW_BANKS) + ["cb_stmt_sh"])
def test_lvs_matches(banks, name):
    _, paths = banks[name]
    r = run_lvs(paths["gds"], paths["cdl"], name)
    assert r.ok, r.summary()


def test_lvs_catches_top_plate_shorted_to_bottom_plate(work):
    _, paths = bank(work / "lvs_short", "cb_bin3", faults=("short",))
    r = run_lvs(paths["gds"], paths["cdl"], "cb_bin3")
    assert not r.ok and not r.klayout_ok and not r.netgen_ok, r.summary()


def test_lvs_catches_a_missing_dummy_ring(work):
    # netgen side: the dummies (both plates on VSS) are devices Magic extracts
    _, paths = bank(work / "lvs_ring", "cb_bin3", faults=("no_ring",))
    good = paths["cdl"].read_text()
    _, ref = bank(work / "lvs_ring_ref", "cb_bin3")
    r = run_lvs(paths["gds"], ref["cdl"], "cb_bin3")
    assert "*netgen:" in good and not r.netgen_ok, r.summary()


# --------------------------------------------------------------------- extracted ratios

@pytest.mark.parametrize("name", list(BANKS))
def test_extracted_ratio_error_within_limit(banks, work, name):
    b, paths = banks[name]
    r = measure(paths["gds"], name, paths["cdl"], _ratios(b), work / f"bench_{name}", "model")
    print(f"{name}: extracted C (fF) {r.c_tb}, worst Error% {r.errors['worst']:.4f}, "
          f"non-rectangular plates resized from their extracted geometry: {r.resized}")
    assert r.errors["worst"] <= LIMIT, r.errors
    n_nonunits = sum(1 for s in b.placement.specs if s.nonunit is not None)
    assert r.resized == n_nonunits
    # the extraction sees every unit: within 2 % of the kit model on the drawn plates
    drawn = b.unit.cap_ff() * b.placement.specs[0].ratio
    assert r.c_tb[0] == pytest.approx(drawn, rel=0.02)


@pytest.mark.parametrize("name", list(NEW_BANKS))
def test_every_R_near_one_and_two_draws_within_the_drawn_limit(banks, name):
    """Drawn (kit model on the drawn plates) ratio error under 0.05 %; R near 1 is the plain
    rectangle, which both kit extractors size as drawn."""
    from drill.gen.capbank.views import drawn_capacitance, pairwise_errors

    b, paths = banks[name]
    drawn = pairwise_errors(drawn_capacitance(b.drawn), dict(enumerate(_ratios(b))))
    assert drawn["worst"] < 0.05, drawn
    (R,) = [s.nonunit for s in b.placement.specs if s.nonunit]
    styles = {it.shape.style for it in b.drawn.items if it.span == 2}
    assert styles == ({"rectangle"} if R < 1.06 else {"slotted"}), (R, styles)


def test_extracted_ratio_of_the_plain_rectangle(banks, work):
    """Extraction for the one new shape only (the slotted and stub plates are extracted
    above): the rectangle at the smallest unit, sized by the kit extractor itself."""
    b, paths = banks["cb_u1_r105"]
    r = measure(paths["gds"], "cb_u1_r105", paths["cdl"], _ratios(b), work / "bench_rect",
                "model")
    assert r.errors["worst"] <= LIMIT and r.resized == 0, (r.errors, r.resized)


def test_one_unit_at_the_wrong_size_leaves_the_limit(work):
    b, paths = bank(work / "bench_fault", "cb_bin3", faults=("unit_size",))
    r = measure(paths["gds"], "cb_bin3", paths["cdl"], _ratios(b), work / "bench_fault", "model")
    assert r.errors["worst"] > LIMIT, r.errors


def test_field_solver_mim_agrees_with_the_kit_model(banks, work):
    # the R = 1.05 bank: a stub non-unit, which the kit model sees only through the resizing
    b, paths = banks["cb_r105"]
    model = measure(paths["gds"], "cb_r105", paths["cdl"], _ratios(b), work / "bench_x", "model")
    field = measure(paths["gds"], "cb_r105", paths["cdl"], _ratios(b), work / "bench_x", "field")
    assert field.resized == 0 and field.errors["worst"] <= LIMIT
    for i in model.c_tb:
        assert field.c_tb[i] == pytest.approx(model.c_tb[i], rel=0.005)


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
