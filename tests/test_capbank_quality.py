"""The three quality figures of every bank in the sign-off set (drill.signoff.capbank):
linear-gradient and bowl error on the kit-model drawn capacitances, worst correlation; the
placement is no worse than either baseline on any figure the paper's rules let it meet."""
import pytest

from capbank_cases import swapped
from drill.gen.capbank import cc_array
from drill.signoff.capbank import BANKS
from drill.gen.capbank.views import drawn_weights, gradient_table


def _table(ratios, unit, shield=False, placement=None):
    b = cc_array(ratios, unit)
    if placement is not None:
        b.placement = placement
    b.route(shield=shield)
    fr = b.drawn.frame
    return gradient_table(b.placement, fr.col_pitch, fr.row_pitch, drawn_weights(b.drawn))


@pytest.mark.parametrize("label, ratios, unit, shield", BANKS, ids=[b[0] for b in BANKS])
def test_signoff_bank_no_worse_than_a_baseline(label, ratios, unit, shield):
    t = _table(ratios, unit, shield)
    assert [r.method for r in t["rows"]][:3] == ["common-centroid (this array)", "row-by-row",
                                                 "spiral"]
    assert t["worse"] == {"row-by-row": [], "spiral": []}, (label, t["rows"], t["floor"])
    assert t["ours"].bowl >= t["floor"] - 1e-9          # the floor is a floor


def test_check_fails_on_a_planted_bad_placement():
    ratios = [1, 2, 4, 8, 16, 32]
    t = _table(ratios, "cmim_u1", placement=swapped(ratios, 0, 5))
    assert t["worse"]["spiral"] == ["linear", "rho"]


def test_drawn_weights_are_the_kit_model_ratio_of_the_drawn_plates():
    b = cc_array([1, 1.05], "cmim_u1")
    b.route()
    (w,) = drawn_weights(b.drawn).values()
    assert w == pytest.approx(1.05, rel=5e-4) and w != 1.05


@pytest.mark.parametrize("ratios", [[1.99, 2], [1, 2, 4], [1, 2, 4, 8, 16, 32]])
def test_last_track_of_a_channel_avoids_its_own_plates(ratios):
    """The last track of a top-plate channel runs beside the plates of the column to its
    right: it belongs to the capacitor with the fewest plates there."""
    b = cc_array(ratios, "cmim_u1")
    b.route()
    d = b.drawn
    plates = {}
    for it in d.items:
        plates[(it.col, it.t_net)] = plates.get((it.col, it.t_net), 0) + it.span
    checked = 0
    for k, nets in d.tracks.items():
        signals = [n for n in nets if n != "VSS"]
        if k % 2 == 0 and len(signals) > 1:
            assert plates.get((k, nets[-1]), 0) == min(plates.get((k, n), 0) for n in signals)
            checked += 1
    assert checked
    if ratios == [1.99, 2]:
        assert d.tracks[2] == ["VSS", "T2", "T1"]       # T2's units are in column 2
