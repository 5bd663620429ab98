"""Each sign-off checker shown to pass a clean cell and fail a planted fault."""
import subprocess
import sys

import gdstk
import pytest

from drill.check.drc import run_drc_batch
from drill.check.lvs import run_lvs
from drill.check.pex import run_pex, subckt_ports
from drill.geom import via_stack
from drill.sim.ngspice import Corner, Job, run
from drill.tech import layer, rule
from nmos_lvs_cell import TOP, make_case

DRILL = [sys.executable, "-m", "drill.cli"]


def _m1_cells(path):
    """GOOD: an M1 line at the minimum width; BAD: the same line one grid step narrower;
    STACK: the library's via stacks from Metal1 to TopMetal1 (an array and a narrow one)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    m1, dt = layer("Metal1")
    for name, w in (("GOOD", rule("M1_a")), ("BAD", rule("M1_a") - rule("grid"))):
        lib.new_cell(name).add(gdstk.rectangle((0, 0), (5, w), layer=m1, datatype=dt))
    stack = lib.new_cell("STACK")
    assert via_stack(stack, "Metal1", "TopMetal1", 0, 0, 3, 3) >= 1
    assert via_stack(stack, "Metal1", "Metal5", 10, 0, 10.6, 3) >= 2
    lib.write_gds(str(path))
    return path


def test_drc_batch_flags_only_the_narrow_line(out):
    gds = _m1_cells(out / "m1.gds")
    res = run_drc_batch({"good": (gds, "GOOD"), "bad": (gds, "BAD"), "stack": (gds, "STACK"),
                         "nmos": make_case(out / "nmos")[0:1] + (TOP,)})
    assert res["good"].clean, res["good"].table()
    assert res["stack"].clean, res["stack"].table()
    assert res["nmos"].clean, res["nmos"].table()
    assert res["bad"].counts == {"M1.a": 1}, res["bad"].table()


def test_drc_cli_exit_codes(out):
    gds = _m1_cells(out / "m1.gds")
    bad = subprocess.run(DRILL + ["drc", str(gds), "--top", "BAD"], capture_output=True, text=True)
    assert bad.returncode == 1 and "M1.a" in bad.stdout


@pytest.mark.parametrize("fault, side", [
    (None, None), ("w", "both"), ("l", "both"), ("pin", "both"), ("short", "both"),
    ("ng", "netgen"),
])
def test_lvs_catches_planted_faults(out, fault, side):
    gds, cdl = make_case(out, fault)
    r = run_lvs(gds, cdl)
    if fault is None:
        assert r.ok, r.summary()
        return
    assert not r.ok, f"planted fault {fault} not caught"
    assert not r.netgen_ok, r.summary()
    if side == "both":
        assert not r.klayout_ok, r.summary()


def test_pex_gives_capacitance_and_simulates(out):
    gds, cdl = make_case(out)
    p = run_pex(gds, cdl=cdl, out_dir=out / "pex")
    for net in ("G", "D", "S"):
        assert p.net_c_ff.get(net, 0) > 0.05, p.table()
        assert p.magic_net_c_ff.get(net, 0) > 0.05, p.table()
    assert p.resistors > 0
    ports = subckt_ports(p.netlist, TOP)
    conn = {"G": "g", "D": "d", "S": "0", "B": "0", "SUB!": "0"}
    post = f""".include {p.netlist.name}
Vd d 0 0.6
Vg g 0 0.8
X1 {' '.join(conn[q.upper()] for q in ports)} {TOP}
.control
op
let id = -i(vd)
print id
.endc
"""
    pre = """Vd d 0 0.6
Vg g 0 0.8
XM1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
.control
op
let id = -i(vd)
print id
.endc
"""
    i_post = run(Job("pex_post", post, Corner(), (p.netlist,)), out / "post")["id"]
    i_pre = run(Job("pex_pre", pre), out / "pre")["id"]
    assert i_pre > 1e-4
    # source/drain wiring adds a few ohms: the extracted current stays within 2 %
    assert abs(i_post / i_pre - 1) < 0.02, (i_pre, i_post)


@pytest.mark.parametrize("args, message", [
    (["drc", "missing.gds"], "not found"),
    (["lvs", "missing.gds", "x.cdl"], "not found"),
    (["pex", "missing.gds"], "not found"),
])
def test_cli_missing_files(args, message):
    r = subprocess.run(DRILL + args, capture_output=True, text=True)
    assert r.returncode != 0 and message in r.stderr and len(r.stderr.strip().splitlines()) == 1


def test_cli_bad_inputs(out):
    text = out / "notgds.gds"
    text.write_text("hello")
    trunc = out / "trunc.gds"
    gds, cdl = make_case(out)
    trunc.write_bytes(gds.read_bytes()[:200])
    cases = [(["drc", str(text)], "not a GDS"),
             (["drc", str(trunc)], "malformed"),
             (["drc", str(gds), "--top", "NOPE"], "NOPE"),
             (["lvs", str(text), str(cdl)], "not a GDS"),
             (["lvs", str(gds), str(cdl), "--top", "NOPE"], "NOPE")]
    for args, message in cases:
        r = subprocess.run(DRILL + args, capture_output=True, text=True)
        assert r.returncode != 0, args
        assert message in r.stderr and len(r.stderr.strip().splitlines()) == 1, (args, r.stderr)


def test_lvs_when_file_and_top_cell_names_differ(out):
    gds, cdl = make_case(out)
    renamed = out / "some_other_name.gds"
    gds.rename(renamed)
    r = run_lvs(renamed, cdl, TOP)
    assert r.ok, r.summary()
