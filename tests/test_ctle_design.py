"""CTLE: parameter set, netlists, views, spec-table logic, calibration; no long simulation."""
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from drill.blocks.ctle import calib, design, netlist, report, spec, views
from drill.errors import DrillError
from drill.tech import env, kit_file

ROOT = Path(__file__).resolve().parents[1]
KIT_SUBCKTS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def test_params_load_and_validate(tmp_path):
    p = design.load()
    assert design.pins(p)[:7] == ["vdd", "vss", "inp", "inn", "outp", "outn", "iref"]
    bad = dict(p, pair={**p["pair"], "w": -1})
    f = tmp_path / "bad.json"
    f.write_text(json.dumps(bad))
    with pytest.raises(DrillError, match="pair.w must be > 0"):
        design.load(f)
    f.write_text("{not json")
    with pytest.raises(DrillError, match="cannot read CTLE parameter file"):
        design.load(f)
    with pytest.raises(DrillError, match="no entry"):
        design.mutate(p, "pair.wx", 1)
    for bad_code in (8, -1):
        with pytest.raises(DrillError, match="0..7"):
            design.Codes(bad_code)
        with pytest.raises(DrillError, match="0..7"):
            design.Codes(7, bad_code)


def test_block_holds_kit_devices_only():
    text = netlist.render()
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    devices = [ln for ln in body if ln and not ln.startswith("*")]
    assert len(devices) == 54
    for ln in devices:
        assert ln.startswith("X"), f"not a kit subcircuit: {ln}"
        model = next(t for t in ln.split()[1:] if t in KIT_SUBCKTS)
        assert model in KIT_SUBCKTS
    # the bank is binary, switched per bit, one cap_cmim unit size
    caps = [ln for ln in devices if "cap_cmim" in ln]
    assert sorted(int(re.search(r"m=(\d+)", c).group(1)) for c in caps) == [1, 1, 2, 2, 4, 4]
    assert len({re.search(r"w=\S+ l=\S+", c).group(0) for c in caps}) == 1


def test_committed_views_are_rendered_from_params():
    for name, text in (("ctle.spice", netlist.render()), ("ctle.cdl", netlist.render(lvs=True)),
                       ("ctle.sym", views.symbol(design.load())),
                       ("ctle.sch", views.schematic(design.load()))):
        assert (views.VIEW_DIR / name).read_text() == text, f"{name} stale: run make ctle-views"


def _xschem(sch: Path, out: Path, lvs: bool) -> str:
    tcl = ["--tcl", "set lvs_netlist 1; set top_is_subckt 1"] if lvs else []
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                        str(kit_file("xschem", "xschemrc")), *tcl, "-o", str(out), "-N", "n.spice",
                        str(sch)], env=env(), cwd=out, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return (out / "n.spice").read_text()


def test_xschem_schematic_equals_the_cdl(out):
    got = _xschem(views.VIEW_DIR / "ctle.sch", out, lvs=True)
    assert views.normalise_cdl(got) == views.normalise_cdl(netlist.render(lvs=True))
    # and the comparison can fail: one device size changed
    wrong = netlist.render(design.mutate(design.load(), "tail.w", 300.0), lvs=True)
    assert views.normalise_cdl(got) != views.normalise_cdl(wrong)


def test_xschem_symbol_pin_order(out):
    (out / "ctle.sym").write_text((views.VIEW_DIR / "ctle.sym").read_text())
    pins = design.pins(design.load())
    sch = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "C {ctle.sym} 0 0 0 0 {name=x1}"]
    left = [n for n in pins if n in ("vdd", "vss", "inp", "inn", "iref")]
    right = [n for n in pins if n not in left]
    for i, n in enumerate(pins):
        x, y = (-100, 20 * left.index(n)) if n in left else (100, 20 * right.index(n))
        sch.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{i} lab=net_{n}}}")
    (out / "top.sch").write_text("\n".join(sch) + "\n")
    got = re.sub(r"\n\+", " ", _xschem(out / "top.sch", out, lvs=False))
    line = next(ln for ln in got.splitlines() if ln.lower().startswith("x1 "))
    assert line.split()[1:-1] == [f"net_{n}" for n in pins]


def test_spec_table_keeps_every_statement_row(tmp_path):
    s = spec.load_spec()
    assert [r["id"] for r in s["rows"]] == list(spec.STATEMENT_ROWS)
    for r in s["rows"]:
        assert r["statement"] and r["limit"] and r["checks"]
    s2 = json.loads(spec.SPEC_FILE.read_text())
    s2["rows"] = [r for r in s2["rows"] if r["id"] != "area"]
    f = tmp_path / "s.json"
    f.write_text(json.dumps(s2))
    with pytest.raises(DrillError, match="drops statement rows: area"):
        spec.load_spec(f)
    s2 = json.loads(spec.SPEC_FILE.read_text())
    s2["rows"][0]["revised"] = True
    f.write_text(json.dumps(s2))
    with pytest.raises(DrillError, match="written reason"):
        spec.load_spec(f)


def _fake_results(**metrics):
    good = {"headroom_min_v": 0.1, "current_max_a": 4e-3, "peaking_top_min_db": 7.0,
            "f_peak_min_hz": 3e9, "peaking_step_min_db": 0.3, "gain_step_min_db": 0.1,
            "bank_dnl_max_lsb": 0.05}
    bad = {**good, **metrics}
    return {"form": "short", "area_est_mm2": 0.017,
            "corners": {spec.TYPICAL: {"metrics": good}, "ss_wcs_wcs_125C": {"metrics": bad}},
            "mc": {spec.TYPICAL: {"sigma_raw_mv": 2.0, "sigma_trim_mv": 0.2, "trim_rail_hits": 0}}}


def test_spec_check_logic_fails_on_bad_numbers():
    assert not spec.failed(spec.evaluate(_fake_results()))
    for metric, value in (("current_max_a", 5.1e-3), ("peaking_top_min_db", 5.9),
                          ("f_peak_min_hz", 2.4e9), ("bank_dnl_max_lsb", math.inf),
                          ("headroom_min_v", math.nan)):
        bad = spec.failed(spec.evaluate(_fake_results(**{metric: value})))
        assert [ln.check["metric"] for ln in bad] == [metric]
        assert bad[0].worst_corner == "ss_wcs_wcs_125C"
    r = _fake_results()
    del r["corners"]["ss_wcs_wcs_125C"]["metrics"]["gain_step_min_db"]
    del r["corners"][spec.TYPICAL]["metrics"]["gain_step_min_db"]
    assert [ln.check["metric"] for ln in spec.failed(spec.evaluate(r))] == ["gain_step_min_db"]
    later = [ln for ln in spec.evaluate(_fake_results()) if ln.status == "LATER"]
    assert [ln.row["id"] for ln in later] == ["bank_ratio"]


def test_bank_dnl_sees_a_wrong_unit():
    cu, cpar, rs2 = 200e-15, 30e-15, 200.0
    def pts(units):
        return {(c, 0): {"fz": 1 / (2 * math.pi * rs2 * (cpar + cu * sum(u for k, u in enumerate(units) if c >> k & 1)))}
                for c in range(1, 8)}
    assert report.bank_dnl(pts([1, 2, 4]), 0) < 1e-9
    assert report.bank_dnl(pts([1.5, 2, 4]), 0) == pytest.approx(0.5, abs=0.1)
    assert report.bank_dnl(pts([1, 2, 2]), 0) > 0.25


def test_calibration_picks_the_smallest_output():
    assert calib.pick_code([0.3, 0.1, -0.05, -0.2], mid=2) == 2
    assert calib.pick_code([0.1, -0.1, 0.3], mid=1) == 1      # tie: nearer the mid code
    assert calib.at_rail(0, 32) and calib.at_rail(31, 32) and not calib.at_rail(5, 32)
    with pytest.raises(DrillError):
        calib.pick_code([], 16)


def test_area_estimate():
    p = design.load()
    parts = design.area_breakdown_um2(p)
    assert all(v > 0 for v in parts.values())
    a = design.area_estimate_mm2(p)
    assert 0.005 < a < 0.02
    assert design.area_estimate_mm2(design.mutate(p, "cap_bank.unit.w", 24.0)) > a


@pytest.mark.parametrize("args, message", [
    (["ctle", "CODE=8"], "CODE (peaking) must be 0..7, got 8"),
    (["ctle", "CODE=x"], "invalid int value"),
    (["ctle", "CORNER=tx"], "unknown MOS corner 'tx'"),
    (["ctle", "TEMP=200"], "TEMP must be within -40..125"),
    (["ctle", "GAIN=9"], "GAIN code must be 0..7"),
    (["mc", "N=0"], "N must be > 0"),
    (["mc", "N=-3"], "N must be > 0"),
])
def test_make_targets_reject_bad_input(args, message):
    p = subprocess.run(["make", "-s", "--no-print-directory", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    assert message in p.stderr
