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
