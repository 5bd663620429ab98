"""Unit and non-unit cap_cmim shapes: the paper's equations recomputed from what is drawn."""
import math

import pytest

from drill.errors import DrillError
from drill.gen.capbank.cells import (nonunit_shape, rectangle, rectangle_sides, slotted,
                                     strip_height, stub, unit_shape)
from drill.tech import rule
from drill.tech.capunits import UNITS, min_side, unit

GRID = rule("grid")
RS = [1.001, 1.01, 1.05, 1.08, 1.1, 1.15, 1.18, 1.2, 1.25, 1.3, 1.45, 1.5, 1.65, 1.8, 1.9, 1.99]


def _pa_error(shape, w):
    """|P/A of the shape - P/A of the unit| against what one grid step can move."""
    pa_unit = 4 / w
    pa = shape.perimeter / shape.area
    bound = 4 * GRID / shape.area + shape.perimeter * GRID * w / shape.area ** 2
    return abs(pa - pa_unit), bound


@pytest.mark.parametrize("name", list(UNITS))
def test_units_are_rule_clean_by_construction(name):
    u = unit(name)
    if u.side < min_side():                           # integer ratios only, and it says so
        assert "integer ratios only" in u.note
        with pytest.raises(DrillError, match=r"integer ratios only; .* W >= \d"):
            nonunit_shape(u, 1.5)
        return
    assert u.side >= rule("Mim_a") and u.side ** 2 >= rule("Mim_f")
    assert u.enclosure == rule("Mim_c") and u.strip >= rule("TM1_a")
    assert u.street - 2 * u.enclosure >= rule("Mn_f")  # bottom plates one wide-metal space apart
    s = unit_shape(u)
    assert s.area == pytest.approx(u.side ** 2) and s.perimeter == pytest.approx(4 * u.side)


@pytest.mark.parametrize("R", RS)
def test_non_unit_equations_and_perimeter_to_area(R):
    u = unit("cmim_u1")
    w = u.side
    s = nonunit_shape(u, R)
    dims = dict(s.dims)
    if s.style == "slotted":
        a, b, length = dims["A"], dims["B"], dims["L"]
        # equations (1) and (2), to the drawing grid
        assert a / w + b / w + a * b / w ** 2 == pytest.approx(R - 1, abs=4 * GRID / w)
        assert length / w == pytest.approx(a * b / w ** 2 + R, abs=4 * GRID / w)
        assert a >= rule("Mim_b") and b >= rule("Mim_b")
        assert length <= 2 * w + u.street                  # inside two unit footprints
    elif s.style == "stub":
        assert dims["S"] / w == pytest.approx(2 * (R - 1), abs=GRID / w)   # equation (3)
        assert min(dims["S"], w / 2) >= rule("Mim_a")
    else:
        a, b = dims["a"], dims["b"]
        # a b = R W^2 and a + b = 2 R W, to the drawing grid
        assert a * b / w ** 2 == pytest.approx(R, abs=(a + b) * GRID / w ** 2)
        assert (a + b) / w == pytest.approx(2 * R, abs=2 * GRID / w)
        assert b <= w and a <= 2 * w + u.street and b >= rule("Mim_a")
        x0, x1 = s.x_range                                # centred on the unit, to half a grid
        assert abs((x0 + x1) / 2 - w / 2) <= GRID / 2 + 1e-9
    err, bound = _pa_error(s, w)
    assert err <= bound, (R, s.style, err, bound)         # same P/A as the unit, to the grid
    assert s.drawn_R == pytest.approx(R, rel=2e-3)
    # the contact strip is R times the unit's, and stays clear of the slot by MIM.e
    assert s.strip[1] - s.strip[0] == pytest.approx(strip_height(u, R))
    if s.hole:
        assert s.hole[1] - s.strip[1] >= rule("Mim_e") - 1e-9


def test_slot_for_large_R_stub_near_one_and_a_clear_error_below():
    u = unit("cmim_u1")
    assert nonunit_shape(u, 1.8).style == "slotted"
    assert nonunit_shape(u, 1.12).style == "stub"
    assert isinstance(slotted(u, 1.12), str)              # the slot would break MIM.b
    assert isinstance(stub(u, 1.05), str)                  # a 7 um unit's stub breaks MIM.a
    s = nonunit_shape(u, 1.05)                              # the plain rectangle draws it
    assert s.style == "rectangle" and dict(s.dims) == {"a": 8.955, "b": 5.745}
    s = nonunit_shape(unit("cmim_u3"), 1.05)              # a 14 um unit draws R = 1.05
    assert s.style == "stub" and dict(s.dims)["S"] == pytest.approx(1.4)


def test_stub_perimeter_equation_exactly():
    u = unit("cmim_u3")
    s = stub(u, 1.05)
    w = u.side
    assert s.perimeter / s.area == pytest.approx(4 / w, rel=1e-9)
    assert math.isclose(s.area, 1.05 * w * w, rel_tol=1e-9)


@pytest.mark.parametrize("name", list(UNITS))
def test_every_R_in_one_to_two_draws_at_every_unit(name):
    """R on a fine grid over (1, 2) and at both ends: always a shape, always the unit's P/A,
    and the unit's description names the R where the shape changes (every unit but one
    described as for integer ratios only, which refuses non-units: test above)."""
    u = unit(name)
    if "integer ratios only" in u.note:
        assert u.side < min_side()
        return
    first = {}
    for k in range(1, 2000):
        R = 1 + k / 2000
        s = nonunit_shape(u, R)
        err, bound = _pa_error(s, u.side)
        assert err <= 2 * bound, (R, s.style)
        assert s.drawn_R == pytest.approx(R, rel=5e-4)
        first.setdefault(s.style, R)
    assert set(first) == {"rectangle", "stub", "slotted"}
    for style in ("stub", "slotted"):                      # as the description states them
        assert f"{first[style] - 5e-4:.2f}" in u.note or f"{first[style]:.2f}" in u.note, \
            (name, style, first[style], u.note)


def test_rectangle_equations_exactly():
    for R in (1.0, 1.05, 1.5, 2.0):
        a, b = rectangle_sides(unit("cmim_u1"), R)
        w = unit("cmim_u1").side
        assert a * b == pytest.approx(R * w * w) and a + b == pytest.approx(2 * R * w)
        assert 2 * (a + b) / (a * b) == pytest.approx(4 / w)          # the unit's P/A
    assert isinstance(rectangle(unit("cmim_u1"), 1.9), str)         # longer than two slots
