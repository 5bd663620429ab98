import pytest

from drill.tech import KitError, grid, layer, rule, snap


def test_layers_from_kit():
    assert layer("Metal5") == (67, 0)
    assert layer("Metal5", "text") == (67, 25)
    assert layer("Metal1", "pin") == (8, 2)
    assert layer("MIM") == (36, 0)
    assert layer("TopMetal1") == (126, 0)
    assert layer("TopVia1") == (125, 0)


def test_rules_from_kit():
    assert grid() == pytest.approx(0.005)
    assert rule("Mim_a") == pytest.approx(1.14)   # MIM minimum width
    assert rule("M1_a") == pytest.approx(0.16)
    assert rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_names_fail_clearly():
    with pytest.raises(KitError, match="Metal9"):
        layer("Metal9")
    with pytest.raises(KitError, match="Foo_a"):
        rule("Foo_a")


def test_snap_to_grid():
    assert snap(0.1234) == pytest.approx(0.125)
    assert snap(0.1201, up=True) == pytest.approx(0.125)
    assert snap(0.12, up=True) == pytest.approx(0.12)
