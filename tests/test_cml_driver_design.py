"""CML driver: parameter set, netlists, views, spec-table logic, measurement helpers; no
long simulation."""
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from drill.blocks.cml_driver import design, eye, mc, netlist, spec, views
from drill.errors import DrillError
from drill.tech import env, kit_file

ROOT = Path(__file__).resolve().parents[1]
KIT_SUBCKTS = {"sg13_lv_nmos", "rppd"}


def test_params_load_and_validate(tmp_path):
    p = design.load()
    assert design.PINS == ["vdd", "vss", "dp", "dn", "clkp", "clkn", "outp", "outn", "iref",
                           "de0", "de1", "de2"]
    f = tmp_path / "bad.json"
    f.write_text(json.dumps(dict(p, main={**p["main"], "pair": {**p["main"]["pair"], "w": -1}})))
    with pytest.raises(DrillError, match="main.pair.w must be > 0"):
        design.load(f)
    f.write_text("{not json")
    with pytest.raises(DrillError, match="cannot read CML driver parameter file"):
        design.load(f)
    with pytest.raises(DrillError, match="no entry"):
        design.mutate(p, "main.pair.wx", 1)
    for bad in (8, -1):
        with pytest.raises(DrillError, match="0..7"):
            design.check_code(bad)


def test_block_holds_kit_devices_only_and_pins_in_order():
    text = netlist.render()
    head = next(ln for ln in text.splitlines() if ln.startswith(".subckt"))
    assert head.split()[2:] == design.PINS
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    devices = [ln for ln in body if ln and not ln.startswith("*")]
    for ln in devices:
        assert ln.startswith("X"), f"not a kit subcircuit: {ln}"
        assert KIT_SUBCKTS & set(ln.split()), ln
    # the post tap: binary legs switched by de0..de2, and the termination is two rppd to vdd
    legs = [int(re.search(r"m=(\d+)", ln).group(1)) for ln in devices if ln.startswith("Xptail")]
    assert legs[1] == 2 * legs[0] and legs[2] == 4 * legs[0]
    assert [ln.split()[1:3] for ln in devices if ln.startswith("Xrt")] == [["vdd", "outp"], ["vdd", "outn"]]


def test_ideal_de_emphasis_grows_and_code_7_reaches_6_db():
    p = design.load()
    de = [design.ideal_de_db(p, c) for c in design.CODES]
    assert de[0] == 0 and all(b > a for a, b in zip(de, de[1:])) and de[7] > 6


def test_committed_views_are_rendered_from_params():
    p = design.load()
    for name, text in (("cml_driver.spice", netlist.render()), ("cml_driver.cdl", netlist.render(lvs=True)),
                       ("cml_driver.sym", views.symbol()), ("cml_driver.sch", views.schematic(p))):
        assert (views.VIEW_DIR / name).read_text() == text, f"{name} stale: run make driver-views"


def _xschem(sch: Path, out: Path, lvs: bool) -> str:
    tcl = ["--tcl", "set lvs_netlist 1; set top_is_subckt 1"] if lvs else []
    r = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit_file("xschem", "xschemrc")),
                        *tcl, "-o", str(out), "-N", "n.spice", str(sch)],
                       env=env(), cwd=out, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return (out / "n.spice").read_text()


def test_xschem_schematic_equals_the_cdl(out):
    got = views.normalise_cdl(_xschem(views.VIEW_DIR / "cml_driver.sch", out, lvs=True))
    assert got == views.normalise_cdl(netlist.render(lvs=True))
    wrong = netlist.render(design.mutate(design.load(), "post.pair.w", 40.0), lvs=True)
    assert got != views.normalise_cdl(wrong)


def test_xschem_symbol_pin_order(out):
    (out / "cml_driver.sym").write_text((views.VIEW_DIR / "cml_driver.sym").read_text())
    left = [n for n in design.PINS if n in views.LEFT]
    right = [n for n in design.PINS if n not in views.LEFT]
    sch = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "C {cml_driver.sym} 0 0 0 0 {name=x1}"]
    for i, n in enumerate(design.PINS):
        x, y = (-100, 20 * left.index(n)) if n in left else (100, 20 * right.index(n))
        sch.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{i} lab=net_{n}}}")
    (out / "top.sch").write_text("\n".join(sch) + "\n")
    got = re.sub(r"\n\+", " ", _xschem(out / "top.sch", out, lvs=False))
    line = next(ln for ln in got.splitlines() if ln.lower().startswith("x1 "))
    assert line.split()[1:-1] == [f"net_{n}" for n in design.PINS]


def test_spec_table_keeps_every_row_and_prints_the_statement_beside_a_revision(tmp_path):
    s = spec.load_spec()
    assert [r["id"] for r in s["rows"]] == list(spec.STATEMENT_ROWS)
    revised = [r for r in s["rows"] if r.get("revised")]
    assert [r["id"] for r in revised] == ["current"]
    assert "16 mA" in revised[0]["statement"] and "21 mA" in revised[0]["limit"]
    s2 = json.loads(spec.SPEC_FILE.read_text())
    s2["rows"] = [r for r in s2["rows"] if r["id"] != "swing"]
    f = tmp_path / "s.json"
    f.write_text(json.dumps(s2))
    with pytest.raises(DrillError, match="drops statement rows: swing"):
        spec.load_spec(f)
    s2 = json.loads(spec.SPEC_FILE.read_text())
    del s2["rows"][5]["reason"]
    f.write_text(json.dumps(s2))
    with pytest.raises(DrillError, match="written reason"):
        spec.load_spec(f)


GOOD = {"headroom_min_v": 0.05, "out_headroom_min_v": 0.1, "swing_code0_vppd": 0.45,
        "eye_far_width_code0_ui": 0.9, "de0_abs_db": 0.1, "de_top_db": 6.5, "de_step_min_db": 0.8,
        "de_step_max_db": 1.0, "rbt_min_ohm": 48.0, "rbt_max_ohm": 52.0, "current_max_a": 0.019,
        "eye_opening_gain_v": 0.1, "link_height_v": 0.2}
GOOD_MC = {"rbt_mc_min_ohm": 48.0, "rbt_mc_max_ohm": 52.0, "current_mc_max_a": 0.019,
           "offset_sigma_mv": 1.0, "dcd_max_ui": 0.02}


def _fake(**bad):
    return {"form": "short", "area_est_mm2": 0.01,
            "corners": {spec.TYPICAL: {"metrics": GOOD}, "ss_wcs_typ_125C": {"metrics": {**GOOD, **bad}}},
            "mc": {spec.TYPICAL: GOOD_MC}}


def test_spec_check_logic_fails_on_bad_numbers():
    assert not spec.failed(spec.check(_fake()))
    for metric, value in (("swing_code0_vppd", 0.39), ("de_top_db", 5.9), ("de_step_max_db", 1.3),
                          ("de_step_min_db", -0.1), ("rbt_min_ohm", 42.0), ("current_max_a", 0.022),
                          ("out_headroom_min_v", math.nan)):
        bad = spec.failed(spec.check(_fake(**{metric: value})))
        assert [ln.check["metric"] for ln in bad] == [metric]
        assert bad[0].worst_corner == "ss_wcs_typ_125C"
    r = _fake()
    r["mc"][spec.TYPICAL] = {**GOOD_MC, "dcd_max_ui": 0.08}
    assert [ln.check["metric"] for ln in spec.failed(spec.check(r))] == ["dcd_max_ui"]


def test_offset_and_dcd_of_a_synthetic_waveform():
    p = design.load()
    bits, first, tog = mc.pattern(p)
    ui = 200e-12
    t = np.arange(0, (len(bits) + 3) * ui, ui / 50)
    delay, skew = 130e-12, 10e-12           # rising edges 10 ps late: highs UI-10, lows UI+10 ps

    def level(tt):
        k = np.clip(((tt - delay) // ui).astype(int), 0, len(bits) - 1)
        return np.where(np.array(bits)[k] > 0, 0.2, -0.2)
    v = level(t) + 0.003
    # delay every rising edge of the toggle section by `skew`: high pulses shrink, low ones grow
    rise = np.array([k for k in range(tog, len(bits)) if bits[k] and not bits[k - 1]])
    for k in rise:
        sel = (t >= k * ui + delay) & (t < k * ui + delay + skew)
        v[sel] = -0.2 + 0.003
    off, dcd = mc.offset_dcd(p, t, v)
    assert off == pytest.approx(0.003, abs=1e-4)
    assert dcd == pytest.approx(skew, abs=1.5e-12)    # half the width difference
    _, dcd0 = mc.offset_dcd(p, t, level(t))
    assert dcd0 < 1e-12


def test_link_bench_accepts_an_extracted_ctle(tmp_path):
    sch = eye.ctle_dut()
    assert ".subckt ctle vdd vss inp inn" in sch
    from drill.blocks.ctle import design as cd
    pins = cd.pins(cd.load())
    ports = list(reversed(pins)) + ["sub!"]         # extractors order ports their own way
    pex = tmp_path / "ctle_pex.spice"
    pex.write_text(f".SUBCKT ctle {' '.join(ports)}\nR1 vdd vss 1k\n.ENDS ctle\n")
    text = eye.ctle_dut(pex)
    assert f".subckt ctle {' '.join(pins)}" in text and "ctle_pex" in text
    with pytest.raises(DrillError, match="not found"):
        eye.ctle_dut(tmp_path / "missing.spice")


@pytest.mark.parametrize("args, message", [
    (["driver", "CODE=8"], "CODE (de-emphasis) must be 0..7, got 8"),
    (["driver", "CODE=x"], "invalid int value"),
    (["driver", "CORNER=tx"], "unknown MOS corner 'tx'"),
    (["driver", "TEMP=200"], "TEMP must be within -40..125"),
    (["driver", "RES=abc"], "unknown RES corner 'abc'"),
])
def test_make_targets_reject_bad_input(args, message):
    r = subprocess.run(["make", "-s", "--no-print-directory", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0
    assert message in r.stderr


def test_benches_start_from_a_logic_state():
    """Every transient starts from the operating point with both clocks high (the clock's
    start step): each latch tracks, so the flip-flops hold the first data bit at full
    level, master and slave alike (ff/bcs/-40 C). Without the step (planted fault: the
    clock's own t = 0 levels) the slaves hold from no history and the operating point
    leaves them in a state of their own: FF1's slave against its master here, the state
    the old benches started from before the kick of the shared tail bias
    (hand_analysis.md section 6)."""
    from drill.blocks.cml_driver import benches
    from drill.sim.ngspice import run_many
    p = design.load()
    ff = benches.EXTREMES[1]
    good, bad = run_many([benches.start_state_job(p, ff), benches.start_state_job(p, ff, False)],
                         progress=False)
    swing = 0.5 * min(design.latch_ohm(p, x) * design.latch(p, x)["tail_units"] * design.UNIT_A
                      for x in design.LATCHES)

    def consistent(r):
        chain = [r["m10"], r["q10"], r["m20"], r["q20"]]
        return all(abs(v) > swing for v in chain) and len({v > 0 for v in chain}) == 1
    assert consistent(good), dict(good)
    assert not consistent(bad), dict(bad)


def test_q1_drives_only_the_main_pre_driver():
    """FF1's slave output q1 carries only the main pre-driver's pair (FF2's master samples
    the pre-driver's output gm, hand_analysis.md section 5, round 2): no gate on q1 but the
    slave's own cross pair and the pre-driver's."""
    lines = [ln.split() for ln in netlist.render(design.load(), lvs=True).splitlines()
             if ln.startswith("M")]
    on_q1 = sorted(t[0] for t in lines if t[2] in ("q1p", "q1n") and not t[0].startswith("Ms1_"))
    assert on_q1 == ["Mpm_inn", "Mpm_inp"], on_q1
    on_gm = {t[0] for t in lines if t[2] in ("gmp", "gmn")}
    assert {"Mm2_inp", "Mm2_inn", "Mmainp", "Mmainn"} == on_gm, on_gm
