"""Post-layout checks of the primitives (kpex 2.5D RC against the schematic subcircuit),
each with a planted layout fault that the same check must catch."""
import pytest

from drill.check.prims_post import mirror_post, pair_post, ring_post, route_post, rstring_post
from drill.check.prims_report import PAIRS, ROUTES
from drill.gen.mirror import mirror
from drill.gen.pair import pair
from drill.gen.ring import guard_ring
from drill.gen.route import ShieldStyle, route_cell
from drill.gen.rstring import rstring

ID_TOL = 0.01        # issue 4: extracted drain current within 1 % of the schematic
CD_TOL = 0.02        # drain capacitances of the two sides within 2 %
RATIO_TOL = 0.005    # mirror and string ratios: 0.5 %, the bank's extracted ratio limit


def _write(v, out):
    return v.write(out / f"{v.name}.gds")


@pytest.mark.parametrize("case", ["pair_stmt", "pair_p_cq"])
def test_pair_current_and_drain_capacitance(out, case):
    kw = PAIRS[case]
    v = pair(**kw)
    p = _write(v, out)
    pol = "n" if kw["dev"].endswith("nmos") else "p"
    r = pair_post(p["gds"], p["cdl"], p["spice"], v.name, pol, out)
    assert r["id1_pre"] > 10e-6
    assert r["id_err"] < ID_TOL, r
    assert r["cd_mismatch_post"] < CD_TOL, r
    assert r["cd1_post_ff"] > r["cd1_pre_ff"] + 1.0     # the wiring is really in there


def test_pair_check_catches_unbalanced_drain(out):
    v = pair(**PAIRS["pair_stmt"], fault="d1_load")
    p = _write(v, out)
    r = pair_post(p["gds"], p["cdl"], p["spice"], v.name, "n", out)
    assert r["cd_mismatch_post"] > CD_TOL, r


@pytest.mark.parametrize("fault", [None, "finger_w"])
def test_mirror_ratio(out, fault):
    v = mirror("sg13_lv_nmos", "1u", "0.5u", 2, 4, 2, fault=fault)
    p = _write(v, out)
    r = mirror_post(p["gds"], p["cdl"], p["spice"], v.name, "n", 4, 10e-6, out)
    assert r["ratio_pre"] == pytest.approx(4, rel=1e-3)    # drains at equal voltage
    if fault is None:
        assert r["ratio_err_post_vs_pre"] < RATIO_TOL, r
    else:
        assert r["ratio_err_post_vs_pre"] > RATIO_TOL, r


@pytest.mark.parametrize("fault", [None, "unit_l"])
def test_rstring_ratios(out, fault):
    v = rstring("1u", "4u", "1,2,4", fault=fault)
    p = _write(v, out)
    r = rstring_post(p["gds"], p["cdl"], p["spice"], v.name, 3, out)
    assert r["ratio2_pre"] == pytest.approx(2, rel=1e-3) and r["ratio3_pre"] == pytest.approx(4, rel=1e-3)
    if fault is None:
        assert r["ratio_err"] < RATIO_TOL, r
    else:
        assert r["ratio_err"] > RATIO_TOL, r


def test_ring_leaves_the_block_unchanged(out):
    v = pair(**PAIRS["pair_stmt"])
    inner = _write(v, out)
    rv = guard_ring(inner["gds"], "double", netlist=inner["cdl"])
    rp = _write(rv, out)
    r = ring_post(rv.name, rp, inner, v.name, "n", out)
    assert r["id_change"] < 1e-3 and r["cd_change"] < 0.01 and r["cd_mismatch_ring"] < CD_TOL, r


def test_route_shields_cut_coupling(out):
    kw = ROUTES["route_m3"]
    st = ShieldStyle(kw["layer"], below=True)
    sh = route_cell(kw["points"], kw["nets"], st, aggressor=0.5, name="route_agg")
    pl = route_cell(kw["points"], kw["nets"], st, aggressor=0.5, name="route_plain", shields=False)
    a, b = _write(sh, out), _write(pl, out)
    r = route_post(a["gds"], b["gds"], sh.name, pl.name, "SIG", out)
    assert r["c_agg_plain_ff"] > 0.5, r                      # the aggressor is seen unshielded
    assert r["c_agg_shielded_ff"] < r["c_agg_plain_ff"] / 20, r
