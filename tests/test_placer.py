"""The pure common-centroid placer (drill.place): classification, centroids, speed."""
import math
import time

import pytest
from hypothesis import given, settings
from hypothesis import strategies as st

from drill.errors import DrillError
from drill.place import MAX_SLOTS, decompose, place
from drill.place.baselines import chessboard, row_by_row, spiral
from drill.place.metrics import bowl_error, correlation, linear_error


def _offset(p, cap):
    x, y = p.centroid(cap)
    return math.hypot(x, y)


def test_classification_of_the_statement_example():
    specs, scale = decompose([1.2, 5.8, 7, 7, 8])
    assert scale == 1.0
    assert [s.kind for s in specs] == ["non-integer", "non-integer", "odd", "odd", "even"]
    assert [s.units for s in specs] == [0, 4, 7, 7, 8]
    assert [round(s.nonunit, 9) if s.nonunit else None for s in specs] == [1.2, 1.8, None, None, None]


def test_ratios_below_one_are_scaled():
    specs, scale = decompose([0.5, 1, 2])
    assert scale == 2.0 and [s.ratio for s in specs] == [1.0, 2.0, 4.0]


@pytest.mark.parametrize("ratios", [[1.2, 5.8, 7, 7, 8], [1, 2, 4], [1, 2, 4, 8, 16, 32],
                                    [1, 1.05], [5, 5, 5, 3], [7, 7, 7, 7, 2.5], [3, 3, 1.5, 1.5]])
def test_placement_complete_and_equal_integer_capacitors_share_a_centroid(ratios):
    p = place(ratios)
    p.check()                        # every slot once, every capacitor complete
    groups = {}
    for s in p.specs:
        groups.setdefault(round(s.ratio, 9), []).append(s)
    for grp in groups.values():
        if len(grp) > 1 and grp[0].nonunit is None:
            c = {p.centroid(s.index) for s in grp}
            assert len({(round(x, 12), round(y, 12)) for x, y in c}) == 1, (ratios, c)


def test_binary_banks_are_exactly_centred():
    for ratios in ([1, 2, 4], [1, 2, 4, 8, 16, 32]):
        p = place(ratios)
        assert all(_offset(p, s.index) < 1e-12 for s in p.specs), p.text_map()


def test_odd_and_fractional_parts_are_nearest_the_centre():
    p = place([1.2, 5.8, 7, 7, 8])
    # the smallest non-integer capacitor takes the centred domino; odd units come next
    nonunits = [q for q in p.parts if q.kind == "nonunit"]
    d = sorted(math.hypot(*p.position(q)) for q in nonunits)
    units = [math.hypot(*p.position(q)) for q in p.parts if q.kind == "unit"]
    assert d[0] == 0.0
    assert d[-1] <= sorted(units)[len(units) // 2]


def test_explicit_shape_is_used_and_checked():
    p = place([1, 2, 4], shape=(3, 3))
    assert (p.rows, p.cols) == (3, 3)
    with pytest.raises(DrillError, match="slots"):
        place([1, 2, 4], shape=(2, 3))


@pytest.mark.parametrize("bad, message", [
    ([], "no ratios"), ("", "comma-separated"), ("1,,2", "comma-separated"),
    ([0, 1], "positive"), ([-1, 2], "positive"), ([float("nan"), 1], "finite"),
    (["x", 1], "not a number"), ([1, MAX_SLOTS], "maximum"),
])
def test_bad_ratios(bad, message):
    with pytest.raises(DrillError, match=message):
        place(bad)


def test_1024_units_well_under_a_second():
    ratios = [2 ** k for k in range(10)] + [1]          # 1024 units
    t0 = time.process_time()          # CPU time: other test workers share the cores
    p = place(ratios)
    dt = time.process_time() - t0
    assert sum(q.weight for q in p.parts) == 1024
    assert dt < 0.5, dt
    t0 = time.process_time()
    place([100.3, 200.7, 300, 300, 123.5])              # non-integer and equal ones
    assert time.process_time() - t0 < 0.5


@settings(max_examples=60, deadline=None)
@given(st.lists(st.one_of(st.integers(1, 24), st.floats(1.2, 30.0)), min_size=1, max_size=6),
       st.booleans())
def test_random_ratio_sets(ratios, twin):
    if twin:
        ratios = ratios + ratios[:1]       # an equal pair
    p = place(ratios)
    p.check()
    specs = p.specs
    # a pair of equal integer capacitors: one centroid, exactly (a single unit each cannot;
    # groups of three or more are exact in most arrays, see test above, not all)
    for a in specs:
        same = [b for b in specs if round(b.ratio, 9) == round(a.ratio, 9)]
        if len(same) == 2 and a.nonunit is None and a.units > 1:
            b = same[1]
            assert p.centroid(a.index) == pytest.approx(p.centroid(b.index), abs=1e-12)
    # every capacitor with enough units to interleave sits within one slot pitch of the
    # centre in each axis (one made mostly of its non-unit sits where its domino could go)
    for s in specs:
        if s.units < 4:
            continue
        x, y = p.centroid(s.index)
        assert abs(x) <= 1.0 + 1e-9 and abs(y) <= 1.0 + 1e-9, (ratios, p.text_map())


def test_common_centroid_beats_row_by_row_under_a_linear_gradient():
    ratios = [1, 2, 4, 8, 16, 32]
    p = place(ratios)
    shape = (p.rows, p.cols)
    px, py = 20.0, 9.0
    ours = linear_error(p, px, py)
    assert ours < 1e-9                         # exact common centroid: no linear error
    assert linear_error(row_by_row(ratios, shape), px, py) > 0.1
    assert correlation(p, px, py)[0] > correlation(row_by_row(ratios, shape), px, py)[0]
    for q in (chessboard(ratios, shape), spiral(ratios, shape)):
        q.check()
        assert bowl_error(q, px, py) >= 0
    # the spiral deals units out by distance: every capacitor near every radius
    assert bowl_error(spiral(ratios, shape), px, py) < 0.5 * bowl_error(row_by_row(ratios, shape), px, py)


# --------------------------------------------------------------------------- curved gradients

def _unrefined(monkeypatch, ratios):
    import drill.place.common_centroid as cc

    monkeypatch.setattr(cc, "_refine", lambda g, specs: None)
    return place(ratios)


@pytest.mark.parametrize("ratios", [[1, 2, 4, 8, 16, 32], [4, 8, 16], [1.2, 5.8, 7, 7, 8],
                                    [3, 5, 8, 8], [6, 6, 8, 12]])
def test_refinement_keeps_every_centroid_and_improves(monkeypatch, ratios):
    from drill.place.metrics import figures

    p = place(ratios)
    q = _unrefined(monkeypatch, ratios)
    for s in p.specs:
        assert p.centroid(s.index) == pytest.approx(q.centroid(s.index), abs=1e-12)
    a, b = figures(p, 12.0, 12.0), figures(q, 12.0, 12.0)
    assert a.linear == pytest.approx(b.linear, abs=1e-9)
    assert a.bowl <= b.bowl + 1e-9 and a.rho_min >= b.rho_min - 1e-9
    assert a.bowl < b.bowl - 1e-6 or a.rho_min > b.rho_min + 1e-6, (a, b)


def test_refinement_sums_stay_exact():
    """The state is updated move by move; it must equal a fresh computation."""
    import numpy as np

    from drill.place.refine import _candidates, _State

    p = place([2, 4, 8, 16])
    X = np.array([2 * q.col - (p.cols - 1) for q in p.parts if q.kind != "nonunit"])
    Y = np.array([2 * q.row - (p.rows - 1) for q in p.parts if q.kind != "nonunit"])
    own = np.array([q.cap if q.cap >= 0 else 4 for q in p.parts if q.kind != "nonunit"])
    w = np.array([1.0 if q.cap >= 0 else 0.0 for q in p.parts if q.kind != "nonunit"])
    st = _State(X, Y, own, w, np.ones(len(X), bool), 4, 1.0)
    for k in range(5):
        P, Q = _candidates(st)
        s_pred, r_pred = st.evaluate(P[k:k + 1], Q[k:k + 1])
        st.apply(P[k], Q[k])
        S, KH, M2 = st.S.copy(), st.KH.copy(), st.M2.copy()
        st.restore(st.owner.copy(), st.w.copy())
        assert np.allclose(S, st.S) and np.allclose(KH, st.KH) and np.allclose(M2, st.M2)
        assert s_pred[0] == pytest.approx(st.spread()) and r_pred[0] == pytest.approx(st.rho_min())


def _worse(p, px=12.0, py=12.0):
    from drill.place.baselines import BASELINES
    from drill.place.metrics import bowl_bound, figures

    ratios, shape = [s.ratio for s in p.specs], (p.rows, p.cols)
    ours, floor = figures(p, px, py), bowl_bound(p, px, py)
    return {n: ours.no_worse_than(figures(f(ratios, shape), px, py), floor)
            for n, f in BASELINES.items()}


@pytest.mark.parametrize("ratios", [[4, 8, 16], [3, 5, 8, 8], [2, 3, 4, 6, 9], [2, 4, 8, 16],
                                    [6, 6, 8, 12], [5, 7, 9, 11], [1, 2, 4, 8], [1, 1, 2, 4, 8, 16]])
def test_beats_both_baselines_on_every_figure_it_can_meet(ratios):
    assert _worse(place(ratios)) == {"row-by-row": [], "spiral": []}


def test_baseline_check_fails_on_planted_bad_placements():
    from capbank_cases import swapped

    # the centre unit of capacitor 1 swapped with one of capacitor 6: linear and correlation
    assert _worse(swapped([1, 2, 4, 8, 16, 32], 0, 5))["spiral"] == ["linear", "rho"]
    # a baseline offered as the placement is worse than the other baseline
    ratios = [4, 8, 16]
    shape = (place(ratios).rows, place(ratios).cols)
    assert "linear" in _worse(row_by_row(ratios, shape))["spiral"]


def test_bowl_floor_of_the_paper_rules():
    """1:2:4 in 3 x 3: capacitor 1 on the centre, 2 on an edge pair, 4 then has mean r^2 of
    at least 1.5 pitch^2 against r_max^2 = 2: three quarters of the bowl depth."""
    from drill.place.metrics import SLOPE, bowl_bound, bowl_error

    p = place([1, 2, 4])
    depth = SLOPE * math.hypot(12.0, 12.0)
    floor = bowl_bound(p, 12.0, 12.0)
    b = 0.75 * depth
    assert floor == pytest.approx(100 * b / (1 + b), rel=1e-9)
    assert bowl_error(p, 12.0, 12.0) == pytest.approx(floor, rel=1e-9)   # on the floor
    assert bowl_bound(place([4, 8, 16]), 12.0, 12.0) == 0.0             # nothing pinned
