"""Unit and non-unit cap_cmim shapes: the paper's equations recomputed from what is drawn."""
import math

import pytest

from drill.errors import DrillError
from drill.gen.capbank.cells import nonunit_shape, slotted, strip_height, stub, unit_shape
from drill.tech import rule
from drill.tech.capunits import UNITS, min_side, unit

GRID = rule("grid")
RS = [1.1, 1.15, 1.18, 1.2, 1.25, 1.3, 1.45, 1.5, 1.65, 1.8, 1.9, 1.99]


def _pa_error(shape, w):
    """|P/A of the shape - P/A of the unit| against what one grid step can move."""
    pa_unit = 4 / w
    pa = shape.perimeter / shape.area
    bound = 4 * GRID / shape.area + shape.perimeter * GRID * w / shape.area ** 2
    return abs(pa - pa_unit), bound


@pytest.mark.parametrize("name", list(UNITS))
def test_units_are_rule_clean_by_construction(name):
    u = unit(name)
    assert u.side >= min_side()                       # every non-unit R < 2 fits its strips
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
    else:
        assert dims["S"] / w == pytest.approx(2 * (R - 1), abs=GRID / w)   # equation (3)
        assert min(dims["S"], w / 2) >= rule("Mim_a")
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
    with pytest.raises(DrillError, match=r"R=1\.05 .*stub needs W >= 11\.40"):
        nonunit_shape(u, 1.05)
    s = nonunit_shape(unit("cmim_u3"), 1.05)              # a 14 um unit draws R = 1.05
    assert s.style == "stub" and dict(s.dims)["S"] == pytest.approx(1.4)


def test_stub_perimeter_equation_exactly():
    u = unit("cmim_u3")
    s = stub(u, 1.05)
    w = u.side
    assert s.perimeter / s.area == pytest.approx(4 / w, rel=1e-9)
    assert math.isclose(s.area, 1.05 * w * w, rel_tol=1e-9)
