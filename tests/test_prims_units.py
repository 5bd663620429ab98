"""Matched primitives: placement algebra, input checking, netlist rewriting, symbols and
the library's own rules (each rule shown to fail when its feature is removed). Fast:
no DRC/LVS/PEX here (see test_prims_signoff.py, test_prims_post.py)."""
import subprocess
import sys

import pytest
from hypothesis import given, settings
from hypothesis import strategies as st

from drill.check.netlist import for_netgen
from drill.check.rules_prims import check_prims
from drill.errors import DrillError
from drill.gen.mirror import centroid_offset, group_order, mirror
from drill.gen.mos import parse_um
from drill.gen.pair import pair, row_plan, unit_rows
from drill.gen.ring import guard_ring
from drill.gen.route import ShieldStyle, offset_polyline, route_cell, shielded_route
from drill.gen.rstring import centroids, interleave, rstring
from nmos_lvs_cell import make_case as nmos_case
from orient_case import make_case as orient_case

DRILL = [sys.executable, "-m", "drill.cli"]


# --------------------------------------------------------------------------- placement

@pytest.mark.parametrize("style, fingers, rows", [
    ("interdigitated", 8, ["ABBAABBA"]),
    ("crossquad", 8, ["AABB", "BBAA"]),
    ("commoncentroid", 8, ["ABBA", "BAAB"]),
    ("crossquad", 4, ["AB", "BA"]),
])
def test_pair_unit_rows(style, fingers, rows):
    assert unit_rows(style, fingers) == rows
    # both devices: same unit count, same centroid (rows mirrored about the channel)
    flat = [(r, i, u) for r, row in enumerate(rows) for i, u in enumerate(row)]
    for dev in "AB":
        mine = [(r, i) for r, i, u in flat if u == dev]
        assert len(mine) * 2 == fingers
    ca = [sum(v) / len(v) for v in zip(*[(r, i) for r, i, u in flat if u == "A"])]
    cb = [sum(v) / len(v) for v in zip(*[(r, i) for r, i, u in flat if u == "B"])]
    assert ca == pytest.approx(cb)


def test_row_plan_strips_and_dummies():
    p = row_plan("ABBA", 2, 0)
    assert p.device[:2] == ["MD", "MD"] and p.device[-2:] == ["MD", "MD"]
    assert len(p.strip_nets) == len(p.gate_nets) + 1
    # every matched finger sits between S and its own drain: shared-drain units
    for i, dev in enumerate(p.device):
        if dev != "MD":
            assert sorted((p.strip_nets[i], p.strip_nets[i + 1])) == sorted(("S", "D" + dev[1]))
    assert row_plan("ABBA", 2, 1).sd_tracks == ["S", "D2", "D1", "S"]  # mirrored row


@settings(max_examples=200, deadline=None)
@given(st.integers(1, 12), st.integers(1, 40))
def test_mirror_group_order(ref, out):
    order = group_order(ref, out)
    assert order.count("R") == ref and order.count("O") == out
    if ref % 2 == 0 or (ref + out) % 2 == 1:
        assert centroid_offset(order) == pytest.approx(0, abs=1e-9)   # symmetric when possible


@settings(max_examples=200, deadline=None)
@given(st.lists(st.integers(1, 8), min_size=2, max_size=4))
def test_rstring_interleave_counts(units):
    order = interleave(units)
    assert [order.count(i) for i in range(len(units))] == units


@pytest.mark.parametrize("units, row", [([1, 2, 4], [2, 1, 2, 0, 2, 1, 2]),
                                        ([4, 4], [0, 1, 1, 0, 0, 1, 1, 0])])
def test_rstring_interleave_common_centroid(units, row):
    order = interleave(units)
    assert order == row
    assert len(set(centroids(order, len(units)))) == 1


def test_offset_polyline_corners():
    pts = [(0, 0), (10, 0), (10, 5)]
    assert offset_polyline(pts, 1) == [(0, 1), (9, 1), (9, 5)]
    assert offset_polyline(pts, -1) == [(0, -1), (11, -1), (11, 5)]


# --------------------------------------------------------------------------- bad input

@pytest.mark.parametrize("value, um", [("4u", 4.0), ("0.13u", 0.13), ("130n", 0.13), ("4e-6", 4.0),
                                       ("2", 2.0)])
def test_parse_um(value, um):
    assert parse_um(value, "--w") == pytest.approx(um)


@pytest.mark.parametrize("call, message", [
    (lambda: pair("nfet", "4u", "0.13u", 8), "unknown device"),
    (lambda: pair("sg13_lv_nmos", "4u", "0.13u", 6, "crossquad"), "divisible by 4"),
    (lambda: pair("sg13_lv_nmos", "4u", "0.13u", 12, "commoncentroid"), "divisible by 8"),
    (lambda: pair("sg13_lv_nmos", "4u", "0.1u", 8), "below the kit minimum"),
    (lambda: pair("sg13_lv_nmos", "four", "0.13u", 8), "not a size"),
    (lambda: pair("sg13_lv_nmos", "4u", "0.13u", 8, dummies=0), "end dummy"),
    (lambda: pair("sg13_lv_nmos", "4.001u", "0.13u", 8), "grid"),
    (lambda: mirror("sg13_lv_nmos", "1u", "0.5u", 3, 4), "even number"),
    (lambda: mirror("sg13_lv_nmos", "1u", "0.5u", 2, 0), "ratio"),
    (lambda: rstring("1u", "4u", "1"), "at least two"),
    (lambda: rstring("0.2u", "4u", "1,2"), "below the kit minimum"),
    (lambda: rstring("1u", "4u", "1,2", connect="star"), "--connect"),
    (lambda: guard_ring("missing.gds"), "not found"),
    (lambda: shielded_route(None, [(0, 0), (3, 4)]), "horizontal or vertical"),
    (lambda: shielded_route(None, [(0, 0), (3, 0)], style=ShieldStyle("Metal1")), "run on"),
    (lambda: shielded_route(None, [(0, 0), (3, 0)], style=ShieldStyle(space=0.1)), "below"),
])
def test_bad_input_raises_one_line(call, message):
    with pytest.raises(DrillError) as e:
        call()
    assert message in str(e.value) and "\n" not in str(e.value)


@pytest.mark.parametrize("args, message", [
    (["pair", "--dev", "nfet", "--w", "4u", "--l", "0.13u", "--fingers", "8"], "unknown device"),
    (["pair", "--w", "4u", "--l", "0.13u", "--fingers", "6"], "divisible"),
    (["pair", "--w", "4u", "--l", "0.1u", "--fingers", "8"], "kit minimum"),
    (["pair", "--w", "abc", "--l", "0.13u", "--fingers", "8"], "not a size"),
    (["pair", "--w", "4u", "--l", "0.13u", "--fingers", "eight"], "integers"),
    (["ring", "--around", "build/none/ctle_core.gds"], "not found"),
    (["mirror", "--w", "1u", "--l", "0.5u", "--ratio", "x"], "integers"),
    (["rstring", "--w", "1u", "--l", "4u", "--units", "1,a"], "whole numbers"),
    (["route", "--points", "0,0 3,4"], "horizontal or vertical"),
])
def test_cli_bad_input_writes_nothing(out, args, message):
    target = out / "cell.gds"
    r = subprocess.run(DRILL + args + ["-o", str(target)], capture_output=True, text=True)
    assert r.returncode != 0
    assert message in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert list(out.iterdir()) == []


def test_cli_ring_rejects_non_gds(out):
    bad = out / "core.gds"
    bad.write_text("not a layout")
    r = subprocess.run(DRILL + ["ring", "--around", str(bad), "-o", str(out / "r.gds")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "not a GDS" in r.stderr
    assert sorted(p.name for p in out.iterdir()) == ["core.gds"]


def test_ring_takes_the_cdl_beside_the_gds_or_refuses(out):
    """`drill ring --around X.gds` alone: the block's CDL beside its GDS is inlined (the
    ring's CDL defines every cell it uses); without one, a one-line error and no file."""
    v = pair("sg13_lv_nmos", "4u", "0.13u", 8, "crossquad", 2)
    p = v.write(out / "pair.gds")
    r = subprocess.run(DRILL + ["ring", "--around", str(p["gds"]), "--kind", "ptap",
                                "-o", str(out / "ring.gds")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    cdl = (out / "ring.cdl").read_text()
    assert f" {v.name}\n" not in cdl and "inlined" in cdl          # no undefined instance
    assert "M1 D1 G1 S sub! sg13_lv_nmos" in cdl and "RGR1 GRP sub! ptap1" in cdl
    p["cdl"].unlink()
    r = subprocess.run(DRILL + ["ring", "--around", str(p["gds"]), "-o", str(out / "r2.gds")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "pair.cdl not found" in r.stderr and "--netlist" in r.stderr
    assert not (out / "r2.gds").exists()


def test_cli_pair_statement_example(out):
    r = subprocess.run(DRILL + ["pair", "--dev", "sg13_lv_nmos", "--w", "4u", "--l", "0.13u",
                                "--fingers", "8", "--style", "crossquad", "--dummies", "2",
                                "-o", str(out / "p.gds")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert sorted(p.suffix for p in out.iterdir()) == [".cdl", ".gds", ".spice", ".sym"]
    assert "DD AABB DD / DD BBAA DD" in r.stdout and "0 violation(s)" in r.stdout


# --------------------------------------------------------------------------- netlists, symbols

def test_for_netgen_rewrites_rppd_and_merges_tap_pins():
    cdl = """.SUBCKT r A Z B GR
R1 A Z 1k $SUB=sub! $[rppd] w=1u l=4u b=0 m=2
RT B sub! ptap1 A=1p P=4u
RG GR sub! ptap1 A=1p P=4u
.ENDS
"""
    text = for_netgen(cdl, "r")
    assert ".subckt r A Z B\n" in text                     # GR joined B through the substrate
    assert "X1_0 A Z B rppd w=1u l=4u" in text and "X1_1 A Z B rppd w=1u l=4u" in text
    assert "ptap1" not in text and "$SUB" not in text


def test_symbol_pin_order_matches_subckt(out):
    """xschem netlists an instance of our symbol with pins in the .subckt order."""
    from drill.tech import env, kit_file

    v = pair("sg13_lv_nmos", "4u", "0.13u", 8)
    paths = v.write(out / f"{v.name}.gds")
    sch = out / "use.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                   f"C {{{paths['sym']}}} 0 0 0 0 {{name=x1}}\n")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                        str(kit_file("xschem", "xschemrc")), "-o", str(out), "-N", "use.spice",
                        str(sch)], capture_output=True, text=True, env=env(), cwd=out, check=True)
    net = (out / "use.spice").read_text()
    line = next(ln for ln in net.splitlines() if ln.lower().startswith("x1 "))
    assert line.split()[-1] == v.name and len(line.split()) == 2 + 6, line
    assert ".subckt" not in net.lower().replace("**.subckt", "")   # no empty expansion
    subckt = next(ln for ln in paths["spice"].read_text().splitlines() if ln.startswith(".subckt"))
    assert subckt.split()[2:] == ["D1", "D2", "G1", "G2", "S", "B"]
    sym = paths["sym"].read_text()
    assert "@@D1 @@D2 @@G1 @@G2 @@S @@B" in sym


# --------------------------------------------------------------------------- own rules

def test_rules_clean_on_generated_cells(out):
    v = pair("sg13_lv_nmos", "4u", "0.13u", 8, "crossquad", 2)
    p = v.write(out / f"{v.name}.gds")
    res = check_prims(p["gds"], dummies=2, rings=["ptap"])
    assert res.clean, res.table()
    assert res.fingers == 8 + 8 + 8   # 16 matched + 8 dummies


def test_rules_catch_removed_dummies(out):
    for v in (pair("sg13_lv_nmos", "4u", "0.13u", 8, "crossquad", 2, fault="no_dummies"),
              mirror("sg13_lv_pmos", "1u", "0.5u", 2, 4, 1, fault="no_dummies")):
        p = v.write(out / f"{v.name}.gds")
        res = check_prims(p["gds"], dummies=1, rings=["ptap" if "_n_" in v.name else "ntap"])
        assert {x.rule for x in res.violations} == {"PRIM.dummy"}, res.table()


def test_rules_count_dummies(out):
    v = pair("sg13_lv_nmos", "4u", "0.13u", 8, "crossquad", 1)
    p = v.write(out / f"{v.name}.gds")
    assert check_prims(p["gds"], dummies=1).clean
    res = check_prims(p["gds"], dummies=2)
    assert len(res.violations) == 4 and all(x.rule == "PRIM.dummy" for x in res.violations)


def test_rules_catch_ring_gap_and_missing_ring(out):
    gds, cdl = nmos_case(out / "core")
    missing = check_prims(gds, rings=["ptap"])
    assert [x.rule for x in missing.violations] == ["PRIM.ring"]
    whole = guard_ring(gds, "double", netlist=cdl)
    assert check_prims(whole.write(out / f"{whole.name}.gds")["gds"], rings=["ptap", "ntap"]).clean
    gap = guard_ring(gds, "double", netlist=cdl, name="gapped", fault="ring_gap")
    res = check_prims(gap.write(out / "gapped.gds")["gds"], rings=["ptap", "ntap"])
    assert [x.rule for x in res.violations] == ["PRIM.ring"] and "ptap" in res.violations[0].message
    s = rstring("1u", "4u", "1,2,4", fault="ring_gap")
    res = check_prims(s.write(out / f"{s.name}.gds")["gds"], dummies=1, rings=["ptap"])
    assert [x.rule for x in res.violations] == ["PRIM.ring"]


@pytest.mark.parametrize("variant, ok", [("good", True), ("rotated", False), ("unbalanced", False)])
def test_rules_orientation(out, variant, ok):
    res = check_prims(orient_case(out, variant))
    assert res.clean == ok, res.table()
    if not ok:
        assert {x.rule for x in res.violations} == {"PRIM.orient"}


def test_route_geometry(out):
    v = route_cell([(0, 0), (40, 0), (40, 20)], ("INP", "INN"), ShieldStyle("Metal3"))
    r = v.info["route"]
    assert r.length == 60 and r.vias > 20 and len(r.shield_polys) == 2 and r.plane_polys
    (a0, a1), (b0, b1) = r.ends["INP"], r.ends["INN"]
    assert a1[1] == 20 and b1[1] == 20 and abs(a0[1] - b0[1]) == pytest.approx(0.41)


@pytest.mark.parametrize("style", ["crossquad", "interdigitated", "commoncentroid"])
def test_pair_routing_is_equal_per_device(out, style):
    """Both devices get the same number of Via1 onto their drain and gate tracks, every
    S/D strip and every matched gate stub is the same Metal1 shape, and the two drain
    (and gate) tracks have the same total length."""
    import gdstk
    from drill.tech import layer

    v = pair("sg13_lv_nmos", "4u", "0.13u", 8, style, 2)
    cell = gdstk.read_gds(str(v.write(out / f"{v.name}.gds")["gds"])).cells
    top = next(c for c in cell if c.name == v.name)
    vias = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == layer("Via1")]

    def on(net):
        return sum(1 for (x0, y0), (x1, y1) in vias for t in v.info["tracks"][net]
                   if t[0] <= (x0 + x1) / 2 <= t[2] and t[1] <= (y0 + y1) / 2 <= t[3])

    assert on("D1") == on("D2") == 8 // 2 and on("G1") == on("G2") == 8
    length = {n: sum(t[2] - t[0] for t in v.info["tracks"][n]) for n in ("D1", "D2", "G1", "G2")}
    assert length["D1"] == length["D2"] and length["G1"] == length["G2"]
    m1 = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == layer("Metal1")]
    strips = {round(y1 - y0, 4) for (x0, y0), (x1, y1) in m1 if round(x1 - x0, 4) == 0.16}
    assert len(strips) <= 3     # S/D extension, matched gate stub, dummy gate stub
